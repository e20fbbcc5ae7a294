.. ------------------------------------------------------------------------------
.. failures.rst
.. Design failures met during the work, with their fixes
.. ------------------------------------------------------------------------------

========
Failures
========

Each note gives the symptom, the cause, the fix and the run that showed it.
Runs named "scratch" were made outside the sign-off configuration on a copy
of the deck; all others are ``signoff sim`` runs of the named bench.

1. Reference and logic supply
=============================

1.1 vdd18 overshoot on a fast VS ramp
   On a 10 us ramp to 5 V, vdd18 reached 2.38 V at tt and 2.55 V at ss and
   took about 1 ms to fall back (scratch run of the ramp). VS coupled onto
   the follower's gate through its gate-drain capacitance. A 1.8 pF MIM
   from the gate to ground holds it; the peak now equals the settled value
   at every corner (vreg, all three corners).

1.2 Reset released too late at ss_cold
   The first vdd18 sensor tripped near 1.5 V, so at ss the reset released
   only at VS 1.96 V, at the edge of the corner's 2.0 V (scratch DC sweep).
   Wider sensor devices (8/2) moved the release to VS 1.75 V (vreg,
   ss_cold).

1.3 vs_high below 5.05 V at ff
   Four PMOS diodes over a 10 nA sink tripped at 4.94 V at ff (scratch DC
   sweep): weak inversion spreads by about 10 % over the corners. Three long
   narrow diodes over a 50 nA sink sit near their zero-TC point and trip at
   5.14 to 5.30 V (vreg, all three corners).

1.4 vs_high asserted at VS 5.0 V under mismatch
   In 2 of 10 mismatch samples at ff_hot the reverse bench saw no flip at
   all (reverse, ff_hot, samples 3 and one other, whole sign-off run). A rerun
   of sample 3 with the flags saved showed vs_high high throughout at VS
   5.0 V, so every turn-off was refused. A stack of diodes over a sink
   spreads too far with mismatch. The flags now come from one poly divider
   of VS, each compared against the Vgs of a large NMOS plus a drop made by
   twice the reference current in a resistor matched to the reference's
   own, which cancels Vgs over the corners to about 0.2 %, with hysteresis
   by a switch across the top of the divider. Over 10 mismatch samples
   vs_high rises at 5.08 to 5.41 V at ff_hot and 5.06 to 5.33 V at ss_cold,
   and falls well above vs_cal (scratch copies of the vreg bench).

1.5 Reference current rose with VS
   ib_reg went from 9.9 to 15.2 nA between VS 2.3 and 5.6 V (scratch runs
   at tt), so every threshold made from it followed VS. Channel-length
   modulation of the mirror devices caused it. Self-cascoded mirrors hold
   ib_reg at 8.7 to 10.4 nA over the same range (vreg, tt). A stacked
   cascode tried first cost one Vgs of headroom and moved the reset release
   to 2.33 V at tt and 2.50 V at ss_cold (vreg), so it was replaced.

1.6 Flag detector output stuck near the inverter threshold
   vs_cal fell at VS 5.45 V at ff_hot (scratch run of the detector). The
   trip node only fell to I x Rs, 0.6 to 0.8 V, which the inverter read as
   high, and the ground-side hysteresis switches were never fully off. A
   gain stage before the inverter and PMOS hysteresis switches at the top
   of the divider fixed it (vreg, all three corners).

1.7 vs_high spread too wide under mismatch
   In a whole run, mismatch samples 2 and 4 of the reverse bench at ff_hot
   calibrated but showed no flip in the measured half-cycle at VS 5.0 V.
   Over the sign-off seeds vs_high rose at 5.08 to 5.35 V at tt, 5.06 to
   5.32 V at ss_cold and 5.07 to 5.37 V at ff_hot, sigma 94, 87 and 102 mV,
   with samples 2 and 4 the lowest at each corner (vreg, 10 samples). A
   scratch copy of the vreg deck with a gate offset on each matched device
   in turn, weighted by the kit's mismatch constants, gave a sigma of
   119 mV at tt. The reference's PMOS mirror M3/M4 gave 56 and 67 mV of it,
   because ib_reg copies the diode branch of the beta multiplier, where a
   mirror error counts 1 + 1/ln K times. The diode M1 gave 50 mV, the sink
   M7 37 mV, and the flag mirror of sf_vreg (M1 and Mload) 44 and 27 mV.
   One percent of ib_reg moves vs_high by about 33 mV.

   These devices now grow as units in series and in parallel at their
   former W/L, since the kit's models stop at L = 20 um: M3/M4 four times,
   M1 and M7 nine times and the flag mirror 6.25 times, for a sigma of
   56 to 61 mV by the same scratch method. A larger M3/M4 (nine to 14
   times) held the core over-driven after a 10 us VS ramp for so long that
   vdd18 peaked at 1.84 to 2.2 V, and the larger flag mirror slewed its
   gate so slowly on 10 nA that the reset released 1.6 ms late. The logic
   then never saw the pass switch turn on in the first half-cycle, and the
   start-up run at ss_cold gave no flip (scratch copies of the vreg and
   start-up decks, startup at ss_cold). A start-up assist, a copy of R1
   switched by ref_bad, now pulls ib_reg down until ref_ok rises. The
   models give a series stack about 10 % less current than one device of
   its W/L, so M5, M6 and the vreg mirrors M2, M8 and M10 were widened to
   keep their currents. Rs went from 4.1 to 4.9 times R1, which holds the
   trip within 17 mV over the three corners and within 47 mV from 0 to
   70 C at tt, and the divider was set again for vs_cal at 3.10 V and
   vs_high at 5.25 V.

   Over the same seeds vs_high now rises at 5.15 to 5.31 V at tt, 5.15 to
   5.31 V at ss_cold and 5.13 to 5.30 V at ff_hot, sigma 49, 47 and 50 mV
   (vreg, 10 samples). The start-up run flips at 27.2 ms (startup,
   ss_cold), and every sample of the reverse bench at ff_hot flips at
   VS 5.0 V, at codes 11 to 14 and 0.64 to 0.76 %, samples 2 and 4 at
   0.68 and 0.72 % (reverse, ff_hot, 10 samples). An earlier run, made
   before the timer's first period was paced (note 5.12), had sample 7
   search down to code 0 and read 2.03 %. Its decision at code 8 sat on a
   knife edge, since scratch reruns of that calibration settled on 12 to
   14 whenever the reference's currents moved by about 1 %. After a 10 us
   ramp vdd18 still peaks 84 mV above its settled 1.65 V at ff_hot (vreg).

2. Rectifier
============

2.1 Comparator threshold moved with VS and matched poorly
   The first comparator shared the bias loop's own diode and mirror. Its
   threshold went from 4.5 mV at VS 2.5 V to 8.5 mV at 4.0 V (scratch), and
   sigma over 10 mismatch samples was 2.86 mV (offset, tt). The drain
   voltages of the pair did not match and the devices were small. A separate
   bias loop, sinks with matched drain voltages and a 400/250 um2 pair gave
   sigma 0.31 mV and a threshold nearly flat over VS (offset, tt).

2.2 Turn-off too late
   With a 5 kohm pass resistance the switch turned off at 0.57 uA, 104 us
   after the zero of the net current (rect, tt). The Schmitt feedback pulled
   its falling threshold to about VS/2, and pass resistance times CP added
   about 160 us of lag. A strong pull-up with weak feedback in the Schmitt
   stage and a 3.3 kohm pass path, mostly poly, gave 1.8 uA and -11 us
   (rect, tt).

2.3 A flip fired at the rectifier's turn-on
   In mismatch samples 1 and 6 of the reverse bench at tt the half-cycle
   delivered 0.07 and 0.007 nC instead of about 171 nC, and the row read
   14.3 % and 3146 % (whole sign-off run of the first circuit). At turn-on
   VPN sat at VS + 50 mV, the current into CS turned negative, and a flip
   started 2 us later. The Schmitt inverter drove the pass gate directly
   through long pull-downs, and the hysteresis switch was gated by that same
   slow gate, so the hysteresis engaged only once the gate had fallen below
   about 1 V, and off_p fell again meanwhile. The Schmitt output now drives
   the hysteresis switch and a two-inverter gate driver, so the hysteresis
   holds within nanoseconds, and the logic arms a side only if its switch
   still conducts one timer period after it turned on. Samples 1 and 6 then
   read 0.40 % and 0.39 % (scratch copies of the reverse deck, tt); the
   logic test cases turn_on_glitch and turn_on_chatter cover the rule.

3. Flip timing
==============

3.1 Timer widths doubled at some codes
   Code 15 gave 9.74 us and code 24 gave 7.84 us, and the current with run
   high read 42 uA (timer, tt). The dead-time reset came from a slow RC node
   through plain inverters, so a runt pulse left the tick latch stuck near
   0.86 V. A Schmitt trigger on the RC node fixed it (timer, tt).

3.2 Timer threshold moved and the comparator chattered
   The threshold moved by 15 to 50 mV around the trip (scratch run of the
   timer). The comparator shared the DAC bias node and its large devices
   kicked it. The comparator got its own bias diode and the threshold node a
   10x10 um MIM.

3.3 False tick just after run rose
   A tick came about 0.23 us after run (scratch run of the timer). At start
   both CT and the threshold sit at vdd18, and a second-stage sink weaker
   than the tail read equal inputs as crossed. The sink was sized equal to
   the tail.

3.4 Timer idle current of 94 nA at ff_hot
   Leakage of minimum-length logic PMOS (scratch run at ff_hot). The logic
   PMOS are now pfet_01v8_hvt: 10.4 nA, 10 nA of it the reference input
   (timer, ff_hot).

3.5 Residual comparator fall delay of 300 to 780 ns
   The internal high-impedance node swung from 0 to VS on a large
   capacitance (rescmp, tt). Cascodes and clamps now hold its swing; the
   first clamp follower drew 4 uA with en low until its gate was moved to en.

3.6 Residual comparator slow at ss_cold
   It drew 1 uA and took 200 to 330 ns (rescmp, ss_cold): the 1.8 V enable
   gave its NMOS feeder switch too little drive at 0 C. A PMOS switch driven
   from en shifted up to VS replaced it.

3.7 Blanking shorter than 100 us at high codes
   Forty timer periods at code 31 last 40 x 2.37 us = 95 us at tt and
   76 us at ff_hot (timer widths, tt and ff_hot), below the 100 us that
   keeps a wrong-side edge out. Blanking now runs the timer at code 0 for
   ten periods, 183 us at tt and 149 us at ff_hot, whatever the flip code;
   the logic test checks the code during blanking.

3.8 Timer stalled in a metastable latch during calibration
   In the harvest calibration run at tt, the first decision changed the code
   from 16 to 8, and the Z step then never ended: the transducer stayed
   shorted through the inductor for the rest of the run and the search never
   finished (harvest, tt; scratch rerun under signoff's start-up file with
   the timer's inner nodes saved). CT had crossed its threshold by about
   1 mV, the comparator gave a runt pulse, and the tick latch settled with
   both sides near 0.76 V. Because CT was reset from the latch node itself,
   the half-set latch pulled CT back to vdd18 and removed the very input
   that would have resolved it. CT is now reset from the buffered tick, so
   it stays below the threshold, and the comparator keeps setting the latch,
   until the latch has resolved.

3.9 Timer latch settled within one simulator step
   In the full 33 uH sweep at ff_hot, one restart of the calibrated code 17
   flipped 109 %, its Z step lasting 46 ns, which moved the code's CB
   balance to 2.26 V and its figure to 73.3 % against 79.7 % for code 16
   (records sweep, ff_hot). Inside one 2.5 ns step, as the delayed tick
   fell, the timer latch settled set with the comparator low. The same deck
   at trtol 1 flips 80.1 % with steady steps, so the simulator's step
   control at the benches' trtol of 7 let it happen, not the circuit
   (scratch reruns of the restart deck). A latch of a few femtofarads gives
   it that freedom, so q and qb now carry 50 fF of MIM capacitance each,
   and at trtol 7 with the pacing of note 5.12 the deck flips 80.05 % with
   steps within 0.01 us of the trtol 1 run. The timer's widths moved by under 0.1 % (timer, tt).

4. Switch matrix
================

4.1 Mid-rail switches starved at VS 2.0 V
   At VS 2.0 V, ss, 0 C every reverse sample flipped 2.006 V to -0.751 V,
   37.5 % (reverse, ss_cold, whole sign-off run of the first circuit). The
   transmission gates of sa1, sa2 and sb1 pass nodes near 0.63 VS, where
   the NMOS is off under body bias and the PMOS has about its threshold of
   drive: 374 ohm in a scratch DC run at 1.26 V, against 4.0 ohm for an
   NMOS whose gate is held at the node plus VS. The three switches are now
   single NMOS with bootstrapped gates, 6.6 ohm at mid-rail at VS 2.0 V, ss,
   0 C and 2.3 ohm at VS 4.0 V, tt (scratch DC runs), and the matrix alone
   flips 71.6 % at VS 2.0 V and 79.0 % at 4.0 V (matrix_flip, ss_cold and
   tt, schematic).

4.2 Bootstrapped gate held half on
   The off gate of sa2 sat at 1.6 V and shorted lx_a, so sa1 read 221 ohm
   (scratch DC run, tt, VS 4.0). The charging PMOS and the top-plate switch
   held the gate up against the discharge cascode while a device gated by
   the switch gate kept the top-plate switch on. A pull-up gated by the off
   signal now overpowers it while off; sa1 reads 2.27 ohm.

4.3 Transducer terminal overshoot at flip start
   pz_p reached VS + 0.88 V, 5.88 V on off gates, at the start of a flip
   (matrix_flip, ff_hot, VS 5.0). The sc1 and sc2 gates, driven in about
   1 ns, pushed about 6 pC into pads whose common mode only the rectifier's
   low side holds. The driver's output PMOS went from W=60 to W=4, a 10 to
   30 ns turn-on, and the efficiency did not move.

4.4 Latch node kicked below ground
   xb fell 0.56 V below ground when en fell, putting 5.56 V on a latch PMOS
   at VS 5.0 (scratch stress scan, ff_hot). A longer latch PMOS made it
   worse (-0.63 V), and an NMOS clamp gated by x broke the power-up skew
   (three gates rose to 2.18 V at ff, 70 C). Narrower latch NMOS (4 to
   2 um) and 12 fF of PMOS gate capacitance from xb to VS keep the worst
   gate voltage at 5.30 V with power-up still passing.

4.5 Timestep too small in the calibration run
   The harvest calibration at tt stopped with "Timestep too small" at
   29.666 ms, on a node of sb1's bootstrap cell, and scratch reruns with a
   capacitor on that node, a narrower discharge device or another matrix
   solver stopped within 2 us of the same time on other matrix nodes. It is
   the change from step A to Z of the third search flip, with CB at 0.43 V:
   the short search code ends step A with current still in the inductor,
   and in the dead time with every switch open, the NMOS-only matrix left
   that current no path up, since no PMOS drain junction to VS remains on
   lx_a or lx_b. Two off PMOS from lx_a and lx_b to VS now clamp those nodes,
   and the same 50 ms calibration run finished at code 16 (scratch rerun of
   the harvest calibration deck at tt).

5. Benches
==========

5.1 Switch nodes ringing after every flip
   A restart run of 1.5 ms at 47 uH took 14,769 timepoints, 8,000 of them
   after the flip (scratch restart run, tt). With every switch open, lx_a and
   lx_b rang in antiphase at 27 MHz and 60 mV through 47 uH and about
   0.7 pF with no loss, for tens of microseconds. A real inductor has a
   self-resonance and losses: the board inductor model now carries a
   self-capacitance for a resonance at 12 MHz (47 uH) and a loss resistance
   for a Q of 5 there. The same run took 3,585 timepoints, and the flip's
   end voltage moved by 0.2 %.

5.2 A power-up glitch counted as a flip
   Every whole-interface run failed its flip count: the enables' kit buffers
   sit near 0.3 V each while vdd18 comes up, and their sum crossed the 0.9 V
   threshold for 90 us (harvest, sweep33, sweep500, cal_low_vs at tt). The
   matrix held every switch off through the POR, so the circuit was right
   and the measurement wrong. A step is now counted from each enable
   crossing half the nominal rail on its own.

5.3 CB drift of 2 mV a flip at ff_hot
   The harvest bench refused its measured run at ff_hot: one flip moved CB by
   -2.07 mV against the 1 mV allowed (harvest, ff_hot, first whole run). The
   balance had been found from falling flips alone, while the measured run
   alternates falling and rising flips, whose drifts differ. The balance now
   comes from restarts of both kinds, and the drift is judged over a full
   cycle, a falling and a rising flip: -0.18 mV a flip, 74.9 % and a power
   ratio of 6.05 at ff_hot (scratch rerun of the harvest bench from the same
   calibration run).

5.4 Reverse-charge window opened inside the flip
   The window began after the largest current into CS, which is a 0.25 to
   3 mA spike inside the flip rather than the rectifier's 36 uA peak, so the
   printed ratios were 2 to 70 times low (reverse, first circuit, sample 4
   at 0.0053 % against 0.39 %). The window now runs from the first reversal
   of the pass-switch current before the comparator's own turn-off edge to
   the end of the flip (tcltest cases with a spike inside the flip and with
   a late turn-off).

5.5 A flip counted from the enables alone
   Three enable pulses with VPN held at 2.0 V counted as a complete triple
   flip at 100 % (a case worked through the flip measurement). A flip now
   counts only where VPN turns its sign (tcltest case).

5.6 Start-up latches released at once
   The start-up deck set each latch with .ic and uic at VS 0, which is no
   latch state and drained within microseconds. Bench currents now push
   every latch set until 25 ms. At first they were tied to the old node
   names and, once the matrix was redrawn, pushed floating nodes of their
   own: latch_sa1_held_v read 0.4 uV (startup, ss_cold). They now name the
   driver cell's nodes as the matrix's extraction gives them.

5.7 Diode shunt lost its clamp at 0 C
   VS reached 2.10 V at ss_cold against the 2.0 V shunt (startup). A diode
   with an emission coefficient of 0.02 loses its saturation current at
   0 C. The shunt is now a behavioural exponential, 1 uA at 50 mV below the
   corner's supply and ten times more every 23 mV.

5.8 Search flips at 1 kHz gave another code
   A first reverse deck ran its four search flips at 1 kHz to save time,
   and the comparator then turned off about 80 us after the current's zero,
   with several hundred microamperes of transducer current still flowing
   during the steps; the search settled on code 11 at tt (scratch run),
   where the harvest bench's 50 Hz calibration gives 15 to 17. The reverse
   bench now calibrates at 50 Hz.

5.9 vs_high set from the first instant of a restart
   Mismatch sample 2 of the reverse bench at ff_hot saw no flip at VS 5.0 V
   (reverse, ff_hot, two samples). The restart held VS at 5.0 V from its
   first instant, so the operating point could leave vs_high set, and its
   hysteresis then kept it set. Restarts above 4.0 V now raise VS from
   4.0 V over their first millisecond, and the same sample flips at 75.8 %
   (scratch rerun of its half-cycle deck).

5.10 POR tripped by a flip at VS 2.0 V
   The start-up at ss_cold stopped its first flip after two steps (startup,
   ss_cold): vdd18 sat at 1.50 V with VS at 1.94 V, a step's load pulled it
   to 1.47 V, and the POR's vdd18 sensor, whose trip lies just below that,
   reset the logic in the Z step. The sensor now gets about 120 mV of
   hysteresis once released, from a wider diode switched in by por_n, and
   the same run completes a triple flip at 27.2 ms (startup, ss_cold).

5.11 Sweep refused its own calibration run
   In a whole run both 500 uH sweeps that had finished, at tt and ss_cold,
   stopped with fewer than five flips in their calibration runs (sweep500,
   whole run stopped early). The flip measurement now drops a flip that
   leaves VPN on its own side, as the first search flips with CB empty do
   at 500 uH, and the sweep required all five. It now needs only the last
   two, from which its restarts start; the calibration's end is still
   judged by cal_done.

5.12 Flip steps cut short inside one simulator step
   The same half-cycle deck gave flip efficiencies from 73.9 to 78.1 % and
   a third step of 3.25 to 3.79 us under solver settings that should agree,
   KLU or Sparse, trtol 1 or 7, vntol 1e-6 or 1e-5 (scratch runs of the
   reverse half-cycle deck at tt, code 17). The timer's ramp is a straight
   line, so ngspice grew its step to 0.6 us, and in the step that crossed
   the threshold the timer's latch settled set with CT still 36 mV above
   it. A run at reltol 1e-4 gave 3.97, 3.93 and 3.93 us, close to the
   3.90 us that the timer bench gives at code 17. The whole-interface decks
   now pace the simulator at about 20 ns while a switch enable is high
   (benches/pace.spice), use KLU and keep trtol at 7, and return to
   reltol 1e-3: the same deck then gives 3.95, 3.93 and 3.94 us and
   77.58 %, within 0.2 points of the reltol 1e-4 run, in 22 s against 34 s.
   trtol 1 would take 2.7 times as long. At ff_hot a first step then still
   lasted 5.4 us against 4.1 us (harvest, ff_hot, a CB balance restart and
   the measured run's first flip): the timer's period at the flip code
   before the first step was unpaced, its trip and reset fell inside one
   26 ns step, and CT was left 0.16 V above vdd18. That period is now paced
   too (blanking and qualification, at code 0, are not), and the restart's
   steps read 4.08, 4.08 and 4.08 us against 4.09, 4.08 and 4.08 us at
   trtol 1 (scratch reruns). Figures of earlier whole runs carry errors of
   up to about 4 points from this.

5.13 Sweeps ranked on flips during which the rectifier conducts
   In the 33 uH sweep, single codes far from the calibrated one read 84 to
   94 % against about 75 % for the calibrated code (sweep33, first two whole
   runs, all corners), and code 0 read 98 % at 500 uH (sweep500, tt). In
   the flip inspected (code 10, 33 uH, tt) the last step lasted so long that
   VPN swung past -VS and the rectifier conducted during the flip. The sweep
   now refuses a code whose flips deliver more than 1 nC into VS, measured
   on the IP's own supply current. In the full sweeps it refused 4 to 12
   codes a run, the short codes past the best one (21 to 31 at 33 uH and
   ff_hot, 1.3 to 3.7 nC), and no refused code was the best (records sweep,
   all six runs).

5.14 Calibrated code at 500 uH conducted at ss_cold
   In the whole run before note 5.12 the 500 uH calibration at ss_cold (VS
   held at 4.0 V) settled on code 8, whose restarted flips delivered
   1.44 nC into VS, so the sweep refused the calibrated code itself
   (sweep500, ss_cold). With the step pacing the calibrations settle on
   codes 2, 4 and 1 at tt, ss_cold and ff_hot, none is refused, and the gap
   is 0 to 0.03 points at every corner on both boards (sweep33 and
   sweep500, last whole run), as the full sweeps also show (records sweep). The likely
   cause is the steps cut short inside one simulator step, which moved the
   search's decisions; the old run was not taken apart flip by flip.

6. Open
=======

Sections 6.2, 6.5 and 6.8 were mended later (sections 8.5 to 8.7, 8.1 and
8.4). Section 6.4 is still open.

6.1 Residual comparator offset
   Over 10 mismatch samples at tt the first comparator's offset spanned
   -2.5 to 7.0 mV (offset, tt), against a budget of 1.5 mV. The redrawn
   comparator spans -2.42 to 1.79 mV, sigma 1.37 mV (offset, tt, seeds 1 to
   10), and three of ten samples are still outside 1.5 mV. The row is
   reported, not bound. The calibration decides on this comparator, but
   over ten mismatch seeds at tt its codes lost at most 2.72 points against
   the typical sweep's best (500 uH, sample 10) and at most 0.21 points at
   33 uH (records mismatch), inside the specification's 4 points, so it
   was not mended further.

6.2 Residual comparator at VS 2.0 V
   With VS at 2.0 V and the inputs at VS/2 the first comparator never
   tripped (rescmp, ss_cold): its NMOS common-gate input needed about 2.1 V
   at its gate. The redrawn comparator has native common-gate inputs, a
   PMOS fold and a clamped detector, and trips at both ends of the common
   mode at tt, ss_cold and ff_hot (rescmp), but 9 of its 12 delays are over
   the 50 ns budget, the worst 88 ns at ss_cold, and it still draws the
   10 nA reference current with en low. The matrix's sense switches, 5 V
   NMOS with their gate at VS, barely conduct at VS 2.0 V with VS/2 on them.

6.3 vdd18 outside its window off the corners
   DC sweeps gave 1.644 V at ff with VS 2.2 V and about 2.00 V at ss with
   VS 5.0 V (scratch sweeps of the first sf_vreg), against 1.65 to 1.95 V.
   With the self-cascoded reference, the crossing runs read 1.62 V at
   ff_hot_low (VS 2.0 V) and 1.61 V at ff_rc_high (VS 5.0 V, res and cap
   high) on the vreg bench, and 1.58 V at ff_rc_high with the transducer
   still (quiescent); see the records of runs outside CI. The follower's
   gate is set by the 10 nA reference current, which falls at ff with high
   resistors. The same records show sf_vreg drawing 115 to 120 nA at
   ff_hot_low and ss_rc_low, over its budget of 100 nA. Not fixed yet.

6.4 CI time
   The whole run before the step pacing took 78 min on 8 cores against the
   30 minutes that CI aims at. Every calibration from reset simulates five
   flips with the logic in the loop, and the reverse row alone calibrates
   thirty times (ten samples at three corners). With KLU, trtol 7 and the
   step pacing of note 5.12 whole runs of both configurations took 28.5 and 30 min
   on this machine's 8 cores (see the README's CI table), at the aim with
   no margin; a slower machine will take longer. A third run took 33.8 min
   and 200 CPU minutes while other jobs shared the machine (whole run on
   2fd2a1b). In that run the reverse bench ran from minute 9.7 to 31.2,
   and cal_low_vs, a single 3.7 min calibration whose row sign-off takes
   last, started at minute 28.1 and ended the scuttle_flip run. With the
   model, agree, flow and logic benches and their faults added, the run of
   657a070 took 52.2 min and 279 CPU minutes: the reverse bench alone
   summed 178 run minutes, of which one calibration (ff_hot sample 1)
   took 20 min because of the timer's stall (section 6.8), and the other
   whole-interface runs took 25 to 40 % longer each than in the run of
   2fd2a1b on the same decks. Not fixed yet.

6.5 Start-up at ss_cold rests on one half-cycle
   In the start-up run at ss_cold the triple flip comes in the first
   half-cycle after the forced latches are released; in the later
   half-cycles VS sags to about 1.5 V and the POR resets the logic again
   (startup, ss_cold, waveform of the same run). The row is met, but with
   little margin in time. Not fixed yet.

6.6 Calibration short of five flips in two mismatch samples, once
   In one whole run, mismatch sample 9 at ss_cold and sample 5 at ff_hot
   of the reverse bench made only three and two flips in the 50 ms
   calibration run, so the search never finished and the row had no value
   there; the other 28 met it (reverse, whole run on f72633c). The next
   whole run, on a commit that changed only documents and the open list,
   calibrated both samples (codes 28 and 13) and met the row at all 30
   samples (reverse, whole run on 2ed1405).

   Cause found in part: the extracted matrix changed from one build to the
   next. Magic writes the matrix's 515 wiring capacitors in an order that
   differs between two extractions of the same GDS (the set of capacitors
   and the devices were equal, the order was not), and the order of a
   netlist moves the round-off of every step. Rerunning the two calibration
   decks of the 2ed1405 run gave the same waveform byte for byte, so
   ngspice and the logic's co-simulation are repeatable; four shuffles of
   the capacitor order moved each turn-off by up to 20 us (the pass switch
   turns off where the source current crosses zero at 12.6 mA/s) but
   every one of the eight runs made its five flips (scratch reruns of the
   calibration decks of ss_cold sample 9 and ff_hot sample 5). The run of
   f72633c was not kept, so its three and two flips were not reproduced.
   Fix: tcl/sfmerge.tcl writes the capacitors and merged devices in a
   sorted order, so that every build gives the same netlist (tcltest
   merge-order). The five flips of a 50.2 ms calibration leave no spare
   half-cycle: a half-cycle missed at start-up ends a run with the search
   undone. That margin is open.
   The whole run on 2fd2a1b, with the sorted netlist, met the row at all
   30 samples (worst 0.77 % at ff_hot sample 6).

6.7 Reference resistor at a tenth not caught by the quiescent row
   The planted fault draws the reference's resistor at a tenth of its
   length. It raises the quiescent current from 0.161 to 0.760 uA at VS
   2.5 V, under the 0.8 uA limit, so the quiescent row passes with the
   fault in (fault ref_resistor_tenth_quiescent, whole runs on 2ed1405 and
   2fd2a1b). The interface draws 0.161 uA against the plan's budget of
   0.34 uA, so a fault that adds 0.6 uA still passes. The ref_startup row catches the same patch
   (the reference leaves its current window, started = 0). The fault is
   kept as a listed miss, and the design is not made weaker to catch it.

6.8 Flip timer held half way with run high at ff_hot
   At ff_hot the harvest bench's measured run made two flips where three
   were due, and failed (harvest, ff_hot, whole run on ae5965f). After the
   rising flip the timer's latch and the delay loop that resets it sat at
   a balance half way up vdd18 (tick 0.69 V, q 0.67 V, the delay's output
   0.63 V, vdd18 1.40 V) with run high, so the timer stopped and drew
   27 uA, and no turn-off was accepted again (scratch rerun of the
   measured deck). The logic of the commit before the registered enables
   stopped the same way, so the logic change is not the cause. That period
   runs at code 0, then unpaced, with 20 us steps, so the step pacing now
   also runs while tick is above 0.1 V, and the same deck then made its
   three flips (scratch rerun).

   The pacing does not cure it. In the next whole run (657a070) every row
   was met, but the calibration of reverse ff_hot sample 1 drew 25 uA from
   VS for 4.8 ms after its third flip while the simulator kept 40 ns steps
   (the pacing, so tick or a running flip code was up), until the next
   turn-on of the N side; it then calibrated and met the row. A balance
   that holds for 4.8 ms at 40 ns steps is a state of the circuit, not of
   the solver: at 70 C with vdd18 near 1.4 to 1.5 V the tick's delay loop
   (RC, Schmitt inverter, latch reset) can rest half way. The timer's
   reset loop must be redesigned so that it has no such state (for example
   a reset pulse from an edge rather than a level, or the Schmitt inverter
   sized for hysteresis at 1.4 V), and the block bench must show the
   stall's absence at ff_hot with vdd18 at its lowest. Not fixed yet; it
   also cost that run 20 CPU minutes of paced steps.

7. Model and logic
==================

7.1 Model's rectifier switched on again after each turn-off
   In the first runs of the logic's bench around the real-number model,
   the pass switch conducted again right after every turn-off, so a flip
   started from a conducting side. The model turned the comparator on at
   the same threshold at which it turned it off, whereas the transistor
   comparator turns on about 43 mV above VS and off about 5 mV above it
   (comparator alone, tt). Fix: the model takes a turn-on threshold of
   its own, v_turn_on, which the model bench measures at each corner
   (logic, make logic-bench; model at tt, ss_cold and ff_hot).

7.2 Timer widths cut short in the model bench's timer run
   With the simulator paced only near the end of each ramp, some of the
   64 widths came out up to 1 us short, as in Benches, section 5.12. The
   timer's run is now paced at 5 MHz from start to end, which makes it the
   longest block run of the bench at about 75 s (model, tt, signoff sim).

7.3 Blanking span judged to 2 ps
   With the parameters that the model bench measured at tt, the falling
   and rising flip cases of the logic bench failed on a blanking span
   that printed equal to the expected one to 1 ns: ten periods of 20
   rounded edges differ from the sum of the real widths by more than the
   2 ps allowed for one width (make logic-bench). The span is now judged
   to 1 ps an edge.

7.4 Timer slip hidden by calibration
   The planted timer slip first drew the half-unit cell at the symbol's
   default size. That moved the calibrated widths by only 2 to 11 %, and
   power_ratio stayed above 4 (model, each corner, on a patched copy).
   The slip now draws the cell at the comparator tail's size then (W=50
   L=0.5), which cuts
   every calibrated step to about 1.2 us, and power_ratio falls to 3.07,
   3.44 and 2.52 at tt, ss_cold and ff_hot (same runs).

7.5 Planted search fault gave no value
   In the whole run on ae5965f the fault sar_inverted was not counted as
   caught: the logic bench printed each failed check as a line starting
   with "error:", which voids a command bench's run, so the row had no
   value to miss (faults, sar_inverted). The bench now prints a failed
   check as "check failed:", and the patched copy then gives failures = 5
   and a missed logic_bench row (signoff sim of the logic bench on a
   patched copy); the next whole run (657a070) counted the fault as caught.

8. Edges of the operating range
===============================

8.1 Start-up stopped flipping after a POR cycle
   In the start-up run at ss_cold the first triple flip came at 30.0 ms
   with CB empty and drew 1.9 nC from the 10 nF store, VS fell to the POR's
   fall point 3 ms later, and rst_n rose again at VS 1.88 V while the pass
   switch already conducted. The logic armed a side only on a turn-on
   edge, so no flip followed in any later half-cycle (startup, ss_cold, in
   the review of the whole run on 550379d). Fix: a side that conducts when
   reset releases asks for its qualifying period at once, as if its
   turn-on edge had come (logic case reset_while_conducting, which fails
   on the old logic), and the residual comparator is enabled only for a
   search flip's wait and first step. The longer start-up run then made
   seven flips, all four of the late half-cycles among them (startup,
   ss_cold, scratch run on 90c47cb).

8.2 A flip drew more than 0.5 nC at VS 2.0 V
   With the residual comparator off outside the search, a flip still drew
   0.48 to 0.53 nC from VS at 1.94 V: 0.03 nC in the wait, 0.14 nC in the
   steps and 0.33 to 0.36 nC in the 240 to 257 us of blanking, where the
   flip timer runs ten periods at code 0 and its comparator draws about
   1.4 uA through vdd18 (startup, ss_cold, scratch run on 90c47cb, split
   by the run windows of the same waveform).

8.3 The sense output timed against the dead time
   The flow's first run with the sense output gave -461 ns of setup slack
   at both corners: sense depends on vs_cal through the recalibration
   request, and every output was held to settle within the 50 ns dead
   time after tick falls (make logic-flow on 90c47cb). sense is read a
   whole timer period after it rises, so the constraints now hold it to
   the next rising edge of tick, and the slack is 33.9 ns slow and 37.7 ns
   fast (make logic-flow on the next commit).

8.4 Timer stall: the timer and sf_vreg together
   The analysis of section 6.8 was incomplete. The reset loop of the timer
   (latch, tick, the dead-time RC, the Schmitt inverter, the latch again)
   had five inversions and one dominant pole, so at DC it was a
   negative-feedback amplifier that only the Schmitt's hysteresis made
   switch, and that hysteresis came from an hvt PMOS that is off when
   vdd18 sags. vdd18 came from a follower biased by about 10 nA, so the
   25 uA of the stalled timer pulled it down by n Vt ln(25 uA / 10 nA),
   about 0.27 V, which was the 1.40 V of the stall. Fix: the dead-time RC
   is emptied while tick is low (M68), so the delay starts only on a whole
   rising edge of tick and the loop has no rest half way; the latch, the
   Schmitt and the inverters that are on between flips are standard-Vt
   devices, which keep their gain at vdd18 1.3 V; and a second native
   follower joins the first while run is high. Widths moved at most
   0.08 % at any code and corner (timer, 1.8 V rail) and tick high
   1 to 4 %. vdd18 through the reverse bench's measured flip reads
   1.683, 1.531 and 1.512 V at tt, ss_cold and ff_hot (1.424 V before at
   ff_hot), and reverse ff_hot samples 1 and 2 calibrated in their five
   flips at code 12 with 0.74 and 0.69 % (scratch runs of the reverse
   bench at ff_hot on 34a0461). The new timer bench starts the loop from
   the stall's node voltages on the real sf_vreg and sf_ref and counts 6,
   6 and 7 tick periods in 100 us (timer, each corner), but the old timer
   also escapes that state within 5 ns at nominal, with its hysteresis
   removed and in 20 mismatch seeds on a 1.40 V rail (scratch runs): the
   stall needed sample 1's mismatch inside the whole interface, so the
   row guards the new design and does not reproduce the old failure.

8.5 Residual comparator slow at VS 2.0 V
   Section 6.2 left 9 of 12 delays over the 50 ns budget, the worst 88 ns
   at ss_cold, and the comparator drew the reference's 10 nA with en low.
   The comparator is redrawn as a symmetric folded cascode with cascoded
   native common-gate inputs, biased from en through a poly resistor, so
   nothing is drawn with en low. Worst delays are 36.8, 43.2 and 35.7 ns at
   tt, ss_cold and ff_hot at both ends of the common mode, every case
   decided within the 2.6 us after en rises, and the offset over ten
   samples at tt is -0.27 to 1.02 mV (rescmp at each corner; offset, tt).
   On the way, four drafts failed (scratch decks of the comparator alone):
   gating the reference at ib_res moved the reference's current by 10 %
   for 30 us; a cascode gate two native gate-source drops above the input
   left no headroom under VS 2.0 V (833 ns delay and over 10 mV of
   offset); a diode-connected native input ran in triode at -0.3 V at
   ff_hot and never tripped; and a single-diode clamp on the detector
   node leaked 0.33 mV of offset. The comparator now draws 22 to 31 uA
   while enabled, against 8.7 uA before, which the logic's enable limits
   to the search flips' wait and first step.

8.6 Sense switches shut at VS 2.0 V
   The sense switches, 5 V NMOS gated at VS, measured 25.7 kohm at VS
   2.0 V, ss_cold, with both terminals at 1.0 V (scratch deck). Each pair
   now has a bootstrap of its own over the power switch's source terminal,
   drawn in the empty bootstrap slots beside sc1 and sc2, and measures
   436 ohm there (same deck).

8.7 Search at VS 2.0 V settled two codes short
   With the comparator and the sense switches mended, cal_low_vs still
   calibrated 500 uH at VS 2.0 V to code 6 against a best code of 4 at
   ss_cold (gap 11.68 points) and to 4 against 2 at tt (14.31 points)
   (cal_low_vs at ss_cold and tt on e43010a). The comparator read the
   true current sign at all five decisions (probed rerun). In the first
   steps CB is nearly empty, pz_n lifts to about VS/2, and sc1 and sc2,
   gated at VS, saturate with about 1.7 V across them, so the step's
   current reverses about 3 us early and the search settles on shorter
   steps. A scratch run with sc1 and sc2 gated from the sense switches'
   bootstraps calibrated ss_cold to the best code, gap 0 points.

8.8 Bench cost halved in no measured way
   Profiles of the harvest calibration deck cut at 12 ms and of one
   restart at tt showed where a flip's time goes: about 1000 of its 1940
   time points are the five switching transitions, at steps of 20 to
   300 ps, where most rejected points fall too, and the 5 MHz pacing adds
   about 880; reading the corner's models and cells costs about 14 s a
   deck. Saving only the signals that a measurement reads cut the peak
   memory of a run from 550 to 340 MB and its CPU time by at most 5 %.
   Pacing at 2 MHz took a quarter fewer Newton iterations and kept every
   tt figure of Corners, section 6, but at ff_hot a restart's dead times
   came out 68 to 102 ns against 93 to 103 ns at reltol 1e-4, and a flip
   at code 17 read 70.66 % against 70.30 % (70.51 % at 5 MHz); with the
   timer as it was before section 8.4, the reverse calibration at tt,
   sample 1, also fell into the stall for 5 ms. The pacing stays at
   5 MHz (scratch restart decks; reverse at tt on 0182797). The cost
   comes down only by simulating fewer flips: the sweeps judge a
   neighbour code from two restarts at the calibrated code's balance, and
   the reverse bench's calibration ends at its last decision (Corners,
   section 6). The same bench took 12.1 and 10.3 CPU minutes an hour
   apart on the shared machine, so time points, not CPU minutes, compare
   decks.

8.9 Flip charge over budget after the timer's redesign
   With the one-shot timer, the boosted follower and the new residual
   comparator merged, a flip drew 0.525 to 0.586 nC at VS 1.93 to 1.95 V,
   0.31 to 0.37 nC of it in blanking, because the timer's comparator tail
   alone drew 1 uA (startup, ss_cold, scratch run on the merge). Cutting
   the tail to 200 nA lengthened code 31 by only 3 % at tt, so the
   comparator had been far over-biased. The tail, the DAC's feeder and the
   threshold's current were cut (the threshold's resistor string doubled
   to hold the threshold 0.5 V below vdd18), and the boost's level shifter
   draws a few nA. Blanking now takes 0.12 to 0.15 nC and the worst flip
   0.409 nC; code 31 reads 2.447 us and code 0 18.44 us at tt (startup,
   ss_cold, and timer at each corner, on 3fc4728). In the same start-up
   run vdd18 still dips to 1.488 to 1.506 V in the steps, with VS at 1.93
   to 1.95 V, just below the corner's 2.0 V; this is not fixed.

8.10 Flip charge read while the bench forced the latches
   With sc1 and sc2 on their bootstraps the start-up run at ss_cold
   flipped from 10.2 ms on, while the bench still pushed every
   level-shifter latch set (until 25 ms), and the first two flips read
   0.650 and 0.669 nC: 0.41 to 0.43 nC in blanking, and about 1.2 uA drawn
   from VS between flips against 0.085 uA after the release, so the
   drivers were fighting the bench's forcing currents (startup, ss_cold,
   whole run on 308da95, not finished). The flips after the release read
   0.228 to 0.410 nC. The bench now takes the charge from the flips after
   the release only.

8.11 Calibrations far slower in the whole run with the timer's bias cut
   In the whole run on 308da95 (interrupted before its end), the
   calibration deck of harvest at ff_hot ran for more than 27 CPU minutes
   and was stopped at the bench's 40 minutes, the calibration of sweep500
   at ff_hot ran past 38 CPU minutes, and reverse at tt, sample 8, past
   22, where the other 19 reverse calibrations at tt and ss_cold took 7 to
   9 minutes. The harvest deck rerun alone took 5.5 CPU minutes without
   the sign-off's simulator settings (ngbehavior=hsa among them) and more
   than 12 with them, so the slow run is a state of the simulation, not of
   the machine's load. The cause was not found in the time left. The
   timer's bias cut of section 8.9 was the last change that no whole-
   interface run at VS 4.0 V had exercised, and it narrowed the timer
   comparator's pulse to 5 to 8 ns at ff_hot, so it was taken out; the
   flip-charge row is listed as open again with its earlier figure. With
   it taken out, the same harvest calibration at ff_hot ran in 4.5
   minutes and calibrated to code 12 (harvest, ff_hot, signoff sim on
   the commit after it), while the run of reverse at tt, sample 8, with
   the cut in, rerun alone with the sign-off's settings, was still going
   after 14 CPU minutes. No whole run was made after the change.

8.12 sc1 and sc2 held only by the end of the latch push
   In the start-up run at ss_cold before sc1 and sc2 were bootstrapped,
   VS sat near 0.8 V until the bench stopped pushing the latches set at
   25 ms, and the first flip came at 26.9 ms (startup, ss_cold, scratch
   run on the merge of the timer's redesign): the gates of sc1 and sc2,
   driven straight from their drivers, rose to 0.67 to 0.94 V on a slow
   VS ramp with the latches pushed (scratch ramp runs of the matrix
   alone), enough to short the transducer. Behind the bootstraps
   those gates peak at 0.09 to 0.17 V on 10 us and 1 ms ramps, VS reaches
   1.89 V by 4 ms at ss_cold, and the POR releases at 4.4 ms with the
   latches still pushed (same runs on 4ab0cd5).

8.13 Shortest step over 3.2 us with the passives high at ff
   Code 31 with the half-unit cell on lasted 3.246 us at ff, 70 C, VS
   5.0 V with res and cap high (ff_rc_high), against the specification's
   3.2 us, while code 0 with the half-unit cell on lasted 13.59 us at its
   tightest corner, ss_rc_low (timer_range, all six corners of the
   records configuration, on 6d43654). Every width is CT times the
   threshold string's drop over a DAC current mirrored from the same bias
   as the string's, so it follows the product of res_high_po and the MIM
   capacitor. Over the sign-off corners and the crossings that product
   moves the widths by -24 to +37 % against tt, where +-20 % had been
   budgeted, and the 1.8 V-rail timer bench at the sign-off corners never
   met passives high at ff. Fix: the ten threshold resistors are 212 um
   long instead of 225 um, which cuts the drop to 0.40 V at tt and every
   width by some 5.5 %. Code 31 now lasts at most 3.068 us (ff_rc_high)
   and code 0 at least 13.13 us (ss_rc_low), 4.1 and 4.2 % inside the
   limits (same bench and corners, on 9c0425d). The flip charge at
   ss_cold moved from 0.600 to 0.605 nC at its largest flip (startup,
   ss_cold, on 6d43654 and 9c0425d). Lengths of 215 and 209 um were first
   compared on a form of the bench that paced the step near 20 ns while
   run was high. Its widths fell up to 50 ns short of those with a 5 ns
   step, and faster pacing scattered them by up to 0.27 us, so the bench
   now holds the step at 5 ns throughout.

8.14 Start-up run near its time-out
   The CI run on 545a87b ended with the sign-off target failing after
   104 min 14 s and 580 CPU minutes; the part of its log that was read
   shows sf_matrix passing and not the verdict line of scuttle_flip. The
   same check on an 8-core machine here took 450 CPU minutes (.ci/run on
   6529c5e), and in it, and in the part of a run on 545a87b that ended,
   the start-up run at ss_cold took 25.9 and 24.3 minutes against the
   bench's 30-minute time-out, the only run within a fifth of its own.
   At the CI machine's pace (some 1.3 times slower) it comes near 33
   minutes, and a run that times out fails. Fix: the start-up bench's
   time-out is 60 minutes. The cause is inferred from those times: the
   failing run's own start-up log was not seen. In the next whole run
   here (.ci/run on 2c7ecb0, exit 0, 100 min 35 s) the same run took
   30.1 minutes.
