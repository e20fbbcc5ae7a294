* ------------------------------------------------------------------------------
* sf_rect.spice
* Active full-wave rectifier, both sides
* ------------------------------------------------------------------------------

.subckt sf_rect vs gnd pz_p pz_n vdd18 off_p off_n

* comparators
xcmp_p  vs gnd pz_p gate_p                       sf_cmp
xcmp_n  vs gnd pz_n gate_n                       sf_cmp

* switches
xsw_p   vs gnd pz_p pz_n gate_p vdd18 off_p      sf_rectsw
xsw_n   vs gnd pz_n pz_p gate_n vdd18 off_n      sf_rectsw

* estimated wire loads
cw_gp   gate_p  gnd  20f
cw_gn   gate_n  gnd  20f
cw_pp   pz_p    gnd  100f
cw_pn   pz_n    gnd  100f

.ends sf_rect
