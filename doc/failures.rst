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
