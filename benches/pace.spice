* ------------------------------------------------------------------------------
* pace.spice
* Simulator step pacing through each flip
* ------------------------------------------------------------------------------

* The flip timer's ramp is a straight line, so ngspice lets its step grow to
* some tenths of a microsecond, and the timer comparator's trip then lands
* inside one step: the latch behind it can settle set early, which cut steps
* by up to 0.4 us and moved flip efficiency by up to 4 points between solver
* settings. A 5 MHz sine on a node of its own, switched on while a switch
* enable is high, holds the step near 20 ns through each flip step. The
* dead time between steps, from tick until the delayed tick falls again,
* resolves the timer latch within nanoseconds, and a 20 ns step there let
* the latch drop back or set again, so a 50 MHz sine paces it. The source
* loads no node of the interface. The reset gates it, because before the
* POR releases the logic its six enables sit near 0.27 V each, and their sum
* would pace 120 us of the VS ramp.
bpace    0      pace   i = (v(xtop.rst_n) > 0.9)
+                          * ((v(xtop.en_sa1) + v(xtop.en_sa2) + v(xtop.en_sb1) + v(xtop.en_sb2)
+                              + v(xtop.en_sc1) + v(xtop.en_sc2) > 0.9) * sin(6.2831853 * 5e6 * time)
+                             + (v(xtop.tick) + v(xtop.xtmr.dly) > 0.9) * sin(6.2831853 * 50e6 * time))
+                          * 1u
cpace    pace   0      1p
rpace    pace   0      1g
