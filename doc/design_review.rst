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
of the plan and the specification added cases 13 to 16. The first whole
circuit was then reviewed from its netlists and the data of a whole sign-off
run, which added cases 17 to 23, and cases 24 to 27 were met while fixing
them. Cases 28 to 31 were met while closing corners and the extracted
matrix, cases 32 to 34 while building the model and the logic's flow, and
case 35 in the whole run that followed. A review of the built interface,
from its netlists, its data files and a profiled run of the harvest
bench's calibration deck, added cases 36 to 40, and cases 41 and 42 were
met while fixing them. The plan was changed as each fix says. No limit was
eased.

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
   * - 17
     - A flip fires at the rectifier's turn-on: reverse, tt, mismatch
       samples 1 and 6 read 14.3 % and 3146 %, the half-cycle delivering
       0.07 and 0.007 nC.
     - Serious
     - Regenerative turn-on whose hysteresis engages before the pass gate
       moves; the logic arms a side only if it still conducts one timer
       period after turning on.
     - reverse (samples 1 and 6 at tt: 0.40 % and 0.39 %, scratch copies of
       the deck); logic test cases turn_on_glitch and turn_on_chatter
   * - 18
     - The reverse-charge window opened at the largest current into CS, a
       spike inside the flip, so figures read 2 to 70 times low; the deck
       forced code 16 at every corner.
     - Serious
     - The window runs from the first reversal of the pass-switch current
       before the comparator's own turn-off edge to the end of the flip, and
       fails when the half-cycle delivered under half of 2Ip/omega - CP dV.
       The bench calibrates from reset and measures at the calibrated code.
     - reverse; tcltest cases of the reverse window (spike inside the flip,
       late turn-off, short delivery, no edge)
   * - 19
     - At VS 2.0 V, ss, 0 C a flip reached 37.5 %: the mid-rail
       transmission gates had 253 to 374 ohm.
     - Serious
     - sa1, sa2 and sb1 are NMOS with bootstrapped gates; a project row
       holds the matrix to 65 % at each corner's own supply.
     - matrix_flip (rows matrix_flip_eff and matrix_flip_eff_own_vs)
   * - 20
     - Three enable pulses with VPN held count as a complete flip at 100 %;
       the start-up deck's latch state drained away in microseconds.
     - Serious
     - A flip counts only where VPN turns its sign; bench currents push
       every latch set until 25 ms.
     - tcltest case of enables with VPN held; startup
   * - 21
     - The start-up deck never used the corner's supply.
     - Serious
     - A shunt at the corner's supply beside the 2 Mohm holds VS at or
       below it.
     - startup
   * - 22
     - The slow VS ramp of the reference start-up bench (10 ms) was faster
       than a 1 uF store charges (about 40 V/s).
     - Minor
     - A 100 ms ramp is added; the 10 ms and 10 us ramps stay.
     - ref_start
   * - 23
     - A simulator by-product was committed; one driver was drawn six
       times; sheets joined devices by labels alone; the README said CB is
       never precharged while the benches start it at its balance.
     - Minor
     - By-products ignored; one driver cell used six times; the changed
       sheets drawn with wires; the README says how the benches set CB.
     - Reading of the files
   * - 24
     - vs_high tripped below 5.0 V in 2 of 10 samples at ff_hot and refused
       every flip.
     - Serious
     - A divider of VS against Vgs plus a reference-current drop, with
       hysteresis.
     - vreg (trip points at three corners); mismatch samples in scratch
       copies of the vreg deck
   * - 25
     - With NMOS-only mid-rail switches, a step ending with current in the
       inductor left it no path in the dead time, and the calibration run
       stopped with "Timestep too small".
     - Serious
     - Off PMOS clamp lx_a and lx_b to VS.
     - harvest, sweeps, cal_low_vs (calibration runs)
   * - 26
     - At ss_cold the start-up's first flip stopped after two steps: a
       flip's droop of vdd18 (1.50 to 1.47 V at VS 1.94 V) tripped the POR.
     - Serious
     - Hysteresis on the POR's vdd18 sensor once released.
     - startup at ss_cold
   * - 27
     - A restart held at VS 5.0 V from its first instant let vs_high come
       up set, whose hysteresis then kept it set, so no flip armed.
     - Minor (bench)
     - Restarts above 4.0 V raise VS from 4.0 V over their first
       millisecond, as a node reaches 5.0 V from below.
     - reverse at ff_hot, where samples 2 and 4 showed no flip until the
       vs_high spread was narrowed (case 30)
   * - 28
     - The timer's linear ramp let ngspice take 0.6 us steps, and the latch
       behind the timer comparator settled set inside one of them, up to
       0.4 us early: flip efficiency moved by up to 4 points with solver
       settings.
     - Serious (bench)
     - Whole-interface decks pace the simulator near 20 ns while a switch
       enable is high or the timer runs at the flip code, with KLU, trtol 7
       and reltol 1e-3.
     - Scratch runs of the reverse half-cycle deck at tt against reltol
       1e-4; every whole-interface bench
   * - 29
     - At trtol 7 the timer latch, of a few femtofarads, settled set within
       one 2.5 ns simulator step as the delayed tick fell: a 46 ns step and a
       6-point gap at ff_hot.
     - Serious (bench)
     - 50 fF on q and on qb; the period before the first step paced too.
     - Restart decks of the 33 uH full sweep and of the harvest bench at
       ff_hot against trtol 1; sweep33 and harvest at ff_hot; timer
   * - 30
     - vs_high spread over 5.06 to 5.37 V in 10 mismatch samples, sigma
       87 to 102 mV, so a sample could hold vs_high set at VS 5.0 V and
       refuse every flip; the row judged the nominal circuit only.
     - Serious
     - The devices that set ib_reg grow as series and parallel units at
       their former W/L (M3/M4, M1, M7 and the flag mirror), a start-up
       assist pulls ib_reg down until ref_ok rises, and Rs and the divider
       were set again. Sigma is now 47 to 50 mV.
     - vreg (row vs_high_window with 10 samples at each corner); startup
       at ss_cold; reverse at ff_hot
   * - 31
     - Magic wrote the matrix's wiring capacitors in another order at each
       extraction, which moved the round-off of every whole-interface run
       and turned each rectifier turn-off by up to 20 us; one whole run
       lost two reverse samples that the next met.
     - Moderate (bench)
     - The merge writes capacitors and devices in a sorted order, so that
       every build gives the same netlist.
     - tcltest merge-order; reverse in the whole run on 2fd2a1b
   * - 32
     - In the model, the rectifier comparator turned on again at the
       threshold where it had turned off, so the pass switch conducted
       again right after each turn-off.
     - Serious (model)
     - The model takes a turn-on threshold of its own (42.7 mV at tt
       against 4.9 mV at turn-off), as the comparator has.
     - logic (falling and rising flip cases); model
   * - 33
     - The enables are the step's configuration gated by the inverse of
       tick, and the flow's clock tree carries tick through that gate, so
       the race at tick's rising edge between the gate closing and the
       state register changing is not timed by OpenSTA, which infers no
       clock-gating check there.
     - Moderate
     - Each enable is a register loaded on the rising edge of tick with
       the coming step's switch set and gated by tick alone in one cell, a
       leaf of tick's tree. The flow's timing script finds every such gate,
       adds a data check from tick at the gate to the register output
       there, held against the same edge with the hold uncertainty, and
       checks that tick high alone holds every enable low. The clock
       tree's latency balancing put seven delay buffers in front of the
       gates (-0.73 ns at the slow corner) and is turned off. Reset drops
       the enables through the clear of their registers.
     - flow (gating_slack_ns, also in hold_slack_ns, 0.550 ns slow and
       0.137 ns fast); logic; logic test and reset test
   * - 34
     - The arming flags, set on edges of off_p and off_n, are sampled by
       several registers on tick without a synchroniser.
     - Moderate (open)
     - None. The first tick comes one whole timer period after run rises,
       and every flag raises run, so the flags are settled before they are
       sampled; the SDC makes them asynchronous on that ground.
     - logic (spurious edge and turn-on glitch cases); flow
   * - 35
     - At ff_hot the timer's latch and its reset delay rest at a balance
       half way up vdd18 after a flip, so the timer stops with run high,
       draws 25 to 27 uA, and the next turn-off is refused; the harvest
       bench at ff_hot lost its third flip.
     - Serious (open)
     - The step pacing also runs while tick is up, and the harvest deck
       then passed, but reverse ff_hot sample 1 of the next whole run
       still rested 4.8 ms at 40 ns steps, so the state is the circuit's:
       the timer's reset loop must be redesigned (Failures, section 6.8).
     - Not covered: no row fails on it, because the stall ends at the next
       turn-on; harvest at ff_hot and reverse at ff_hot show it when it
       strikes
   * - 36
     - Start-up at ss_cold: the first flip drew 1.9 nC from the 10 nF
       store, the POR fell and rose again while the pass switch already
       conducted, and the logic, which armed a side only on a turn-on
       edge, flipped no more. The start-up row, one flip, could not see it.
     - Serious
     - A side that conducts when reset releases asks for its qualifying
       period at once; the residual comparator is enabled only for a
       search flip's wait and first step; the start-up run goes on for
       five half-cycles after its first flip, and the charge a flip draws
       at VS 2.0 V is printed and held to 0.5 nC.
     - logic (case reset_while_conducting); startup (rows
       startup_late_flips at every corner, flip_charge at ss_cold)
   * - 37
     - The timer's stall was a state of the timer and sf_vreg together:
       the reset loop had a DC rest point half way up vdd18, its only
       hysteresis came from an hvt PMOS that is off at low vdd18, and the
       25 uA of the stalled timer pulled the 10 nA follower down to the
       1.40 V that kept it stalled.
     - Serious
     - The dead time is a one-shot on tick's rising edge, the devices
       that carry the loop's gain are standard Vt, and a second follower
       joins vdd18 while run is high, so vdd18 stays at or above 1.5 V
       through a flip.
     - timer (row timer_midrail at every corner, started from the stall's
       node voltages on the real sf_vreg and sf_ref; at nominal the old
       timer escapes that state too); reverse at ff_hot
   * - 38
     - At VS 2.0 V the search decided late: the sense switches, gated at
       VS, barely conducted with VS/2 on them and the residual comparator
       took up to 88 ns, and cal_low_vs judged only that the search had
       finished.
     - Serious
     - Sense switches gated from bootstraps of their own, a faster
       residual comparator, and cal_low_vs judging the code found at
       500 uH with VS held at 2.0 V against its neighbours at every
       corner.
     - cal_low_vs (row cal_low_vs at every corner); rescmp (rows
       rescmp_delay and rescmp_half_vs)
   * - 39
     - CI time: the whole run of the README took 52 minutes and a
       review run 95 minutes, against the 30 minutes that CI aims at and
       200 CPU minutes on two cores; a whole-interface flip cost about 70
       CPU seconds, with 28 % of the time points rejected.
     - Serious
     - Whole-interface decks save only the signals that a measurement
       reads, the reverse bench's calibration ends at its last decision,
       and the sweeps judge the calibrated code's neighbours along its
       lines (Corners, section on the bench cost).
     - the CI table of the README, from the last whole run
   * - 40
     - The residual comparator was biased through blanking, about 8.7 uA
       for 180 us after each flip, where the plan biases it only while a
       step runs; the quiescent row, with the transducer still, cannot
       see it.
     - Minor
     - The logic's sense output enables it only for the wait and the
       first step of a search flip.
     - startup (row flip_charge); logic
   * - 41
     - With the sense path mended, the search at VS 2.0 V still settled
       two codes short at 500 uH: with CB nearly empty pz_n lifts to
       about VS/2 in the first steps and sc1 and sc2, gated at VS,
       saturate.
     - Serious
     - sc1 and sc2 are gated from the bootstraps over their own source
       terminal.
     - cal_low_vs at every corner
   * - 42
     - The sense output depends on vs_cal through the recalibration
       request, and every output was held to the 50 ns dead time, so the
       flow reported -461 ns of setup slack.
     - Minor
     - sense is read a whole timer period after it rises, and is held
       to the next rising edge of tick.
     - flow (row logic_setup_slack)
   * - 43
     - Code 31, half-unit cell on, lasted 3.25 us at ff, 70 C, passives
       high: R x C moves widths -24 to +37 %, not +-20 %.
     - Minor
     - Threshold string 10 x 212 um.
     - timer_range (records, six corners)
   * - 44
     - Datasheet and README gave VS 2.0 to 5.0 V unconditionally; flips
       need a rectifier turn-off, so VS held from reset at or above the
       4.0 V peak harvests nothing.
     - Minor
     - Both now state the condition.
     - No bench: documents only
