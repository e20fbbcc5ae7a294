* ------------------------------------------------------------------------------
* pace.spice
* Simulator step pacing while the flip timer runs a step
* ------------------------------------------------------------------------------

* The flip timer's ramp is a straight line, so ngspice lets its step grow to
* some tenths of a microsecond, and the timer comparator's trip and the
* latch's set and reset then land inside one step. The latch could settle
* early or only half way, which cut a step by up to 0.4 us or left CT above
* vdd18 and lengthened the next step by 1.3 us. A 5 MHz sine on a node of
* its own holds the step near 20 ns while a switch enable is high, and while
* the timer runs at the flip's code in the period before the first step.
* The trip lies anywhere in that period, so the whole of it is paced. At
* 2 MHz a restart took a quarter fewer Newton iterations, but at ff_hot the
* dead times came out 68 to 102 ns against 93 to 103 ns at reltol 1e-4, and
* the reverse bench's calibration at tt, sample 1, fell into the stall of
* the timer as it was before its one-shot dead time (Failures, section 6.8).
* Blanking and qualification run at code 0 and are left unpaced, at the
* cost of the same pacing for a flip at code 0, except while tick is up,
* so that a flip at code 0 still has its dead times resolved. With the
* one-shot dead time the reverse bench at ff_hot gave the same figures
* without that term, but it ran no flip at code 0 (scratch runs). The
* source loads no node of the interface. The reset gates it, because
* before the POR releases the logic its outputs sit near 0.27 V each.
bpace    0      pace   i = (v(xtop.rst_n) > 0.9)
+                          * (v(xtop.en_sa1) + v(xtop.en_sa2) + v(xtop.en_sb1) + v(xtop.en_sb2)
+                             + v(xtop.en_sc1) + v(xtop.en_sc2) + 2 * (v(xtop.tick) > 0.1)
+                             + (v(xtop.run) > 0.9) * (v(xtop.timer_code4) + v(xtop.timer_code3)
+                                + v(xtop.timer_code2) + v(xtop.timer_code1) + v(xtop.timer_code0)) > 0.9)
+                          * 1u * sin(6.2831853 * 5e6 * time)
cpace    pace   0      1p
rpace    pace   0      1g
