# ------------------------------------------------------------------------------
# all.tcl
# Runs every tcltest file of the project
# ------------------------------------------------------------------------------

package require tcltest 2.5
tcltest::configure -testdir [file dirname [file normalize [info script]]] {*}$argv
set failed [tcltest::runAllTests]
exit [expr {$failed ? 1 : 0}]
