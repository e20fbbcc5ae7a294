.. ------------------------------------------------------------------------------
.. design_review.rst
.. Findings against the plan and where each is covered
.. ------------------------------------------------------------------------------

=============
Design review
=============

1. Scope
========

The plan was reviewed before design work by working concrete cases through
it: headroom and start-up at the worst corner, the logic's sequences, the
calibration arithmetic and the CPU time of the longest runs. A second review
of the plan and the specification added cases 13 to 16. The plan was changed
as each fix says. No limit was eased.

2. Findings
===========

The table gives each failing case, its severity, the fix or the reason for
none, and the test or run that covers it. "harvest", "sweep500" and the other
bench names are the benches of the sign-off configuration.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Cold start at 47 uH: the search ran on the first flips with CB empty,
       where the sensed terminal of the residual comparator sits well above
       ground and a mid-rail TG has little drive, so decisions followed the
       offset.
     - Serious
     - sf_rescmp senses from -0.3 V to VS/2. The search is repeated once
       when vs_cal rises (see case 14), so a search made at low VS is
       replaced.
     - harvest (calibration from reset, CB at 0 V); logic test case
       recalibration
   * - 2
     - The search rounded toward the longer code, and residual offset added
       to it: up to 6.6 points of gap at 500 uH.
     - Serious
     - Half-unit timer cell and residual offset of at most 1.5 mV. The sense
       of the half-unit cell was corrected by case 15.
     - sweep500, offset (residual_offset), logic test case
       calibration_rounding
   * - 3
     - CB precharged to a fixed 0.59 VS hides a lossy loop: 75 % read where
       the true balance gives 71 %.
     - Serious
     - Each bench finds CB's balance from two short runs and fails above
       1 mV of drift a flip.
     - harvest, sweep33, sweep500
   * - 4
     - VS driven past 5 V on a small CS after the first flips.
     - Serious
     - vs_high blocks arming; the start-up run prints the highest VS.
     - startup (vs_max_v); logic test case vs_high_inhibit
   * - 5
     - A wrong-side edge after an overshooting flip chains flips.
     - Serious
     - Direction from the triggering side, no alternation rule, both inputs
       ignored for 40 timer periods after each flip.
     - logic test case spurious_edge; reverse
   * - 6
     - A level-shifter latch that powers up set shorts the transducer, so VS
       never rises.
     - Serious
     - Each latch is held off by a long-channel pull-down with no bias and
       by the VS-domain POR.
     - startup (every latch started on)
   * - 7
     - The 32-code sweeps were in no CPU budget.
     - Serious
     - Fixed-code runs restart from node voltages saved 1 ms before a
       turn-off and run as parallel jobs.
     - CI time recorded in the README
   * - 8
     - A turn-off threshold of +20 mV on a 1 kohm pass switch turns off at
       20 uA, costing about 10 % of the power.
     - Minor
     - Turn-off budgeted as a net forward current of 0.5 to 3 uA: about
       5 mV on 3.3 kohm.
     - rect (turn-off current), offset (rect_offset)
   * - 9
     - vdd18 rises to 2.05 to 2.2 V at light load.
     - Minor
     - Follower gate set through a matched native at the same density.
     - vreg
   * - 10
     - Code 0 at 16 us falls short of the 500 uH step at -20 % R x C.
     - Minor
     - Code 0 at least 17 us.
     - timer
   * - 11
     - The bridge drops about 0.85 to 1.15 V, so the power ratio is near 9,
       and RL draws more than is harvested at 4.0 V.
     - Minor
     - Budget corrected; harvested power is what reaches the held source,
       with no RL.
     - harvest
   * - 12
     - A dead timer with a running reference leaves a step on.
     - Minor
     - None yet: the POR covers a dead reference only. Listed as a risk.
     - Not covered
   * - 13
     - 500 uH, CB empty: code 10000 ends step A early with 24 mA flowing,
       and the dead time does not clear it, so the decisions at Z and the
       third step read a current left from the step before. The search then
       settles far from the right code.
     - Serious
     - One decision a flip, at the end of its first step, where the inductor
       current started from zero. Five flips still fit within eight
       crossings.
     - logic test case calibration_rounding (one decision a flip);
       harvest (cal_crossings); sweep500
   * - 14
     - A node whose load holds VS below 3.0 V never raises vs_cal, so the
       search never starts and every step stays at code 10000.
     - Serious
     - The search starts at the first flips whatever VS is, and runs once
       more if vs_cal rises later.
     - cal_low_vs (500 uH, VS held at 2.5 V, a row of the project's own
       configuration); logic test case recalibration
   * - 15
     - With the half-unit cell on during the search, the search finds the
       largest code c with c + 0.5 at most the ideal value, an error of 0.5
       to 1.5 codes (code 1 for an ideal of 1.96).
     - Serious
     - The half-unit cell is off during the search and on at all other
       times, forced codes included; I0 is lowered by half a unit.
     - logic test case calibration_rounding (ideal 1.96 gives 2); sweep500
   * - 16
     - The reverse-charge window opened at turn-off, so a late turn-off whose
       current had already reversed read near zero.
     - Serious
     - The window opens where the current into CS first turns negative after
       its peak and closes at the end of the flip.
     - reverse; tcltest case reverse-late-turn-off
