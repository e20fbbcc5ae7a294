.. ------------------------------------------------------------------------------
.. corners.rst
.. Records of the runs too long for CI
.. ------------------------------------------------------------------------------

=======
Corners
=======

The tables below are written by ``tcl/records.tcl`` from runs of
``records/records.toml``, a configuration outside sign-off. Every figure is
simulated on the transistor netlists at the corner named. Each table says
when it was generated; a table without that line has not been run yet.

1. Crossings
============

``make records-crossings`` runs each block's shortest bench at the crossings
of the specification's ranges: slow and cold (ss_cold: ss, 0 C, 2.0 V, res
and cap high), fast and hot at low supply (ff_hot_low: ff, 70 C, 2.0 V),
and passives against transistors (ss_rc_low: ss, 0 C, 2.0 V with res and
cap low; ff_rc_high: ff, 70 C, 5.0 V with res and cap high). "failed" means
that the run printed no such figure.

.. records: crossings begin
.. records: crossings end

2. Code sweeps
==============

``make records-sweeps`` runs the full sweep of all 32 codes at 33 and
500 uH at each sign-off corner, with VS held at 4.0 V. It ranks every code
by one falling flip at the calibrated code's CB balance, refuses a flip
during which the rectifier conducts, and judges the three best ranked
codes and the calibrated one at their own balance. The sign-off search
(``sweep.tcl local``) judges only the calibrated code, its neighbours and
at most three more, so it must find the same best code as this table.

.. records: sweeps begin
.. records: sweeps end

The ranking of every code at the calibrated code's balance, in percent:

.. records: ranking begin
.. records: ranking end

3. Calibration under mismatch
=============================

``make records-mismatch`` runs the calibration from reset at 33 and
500 uH over ten fixed mismatch seeds at tt. The loss is the typical
ranking's best efficiency less that of the sample's code.

.. records: mismatch begin
.. records: mismatch end
