# ------------------------------------------------------------------------------
# cal_low_vs.tcl
# Code found at low VS against its neighbours
# ------------------------------------------------------------------------------

# Its row holds VS at 2.0 V at every corner, below vs_cal, so the code that
# the search finds from reset with CB empty is the one that such a node
# keeps. The bench is sweep500's sign-off search at that supply: the
# calibration must finish within five flips, and the calibrated code is
# judged against its neighbours.
exec tclsh [file join [pwd] benches sweep.tcl] 500 local >@ stdout 2>@ stderr
