# Scuttle-Flip

Scuttle-Flip is a self-powered piezoelectric energy-harvesting interface in SKY130. It is a
synchronized triple bias-flip (S3BF) rectifier: when the active rectifier turns off at the
transducer's current zero, an off-chip inductor and bias capacitor CB are switched across the
transducer three times, at +VB, 0 and -VB, so that its 32 nF is flipped with a third of the
inductor current that a single flip would need. The width of each step is set by a
capacitor-charge timer whose 5-bit current code is found at start-up by a binary search, so the
same die works with any board inductor from 33 to 500 uH. The interface wakes from an empty
storage capacitor with no supply of its own.

## 1. Block diagram

```
           pz_p ──┬──────────────┬──────────────┐
   transducer     │  sf_rect      │  sf_matrix    │ lx_a ── L ── lx_b
   Ip, CP, RP     │  2 x sf_cmp   │  6 switches,  │ cb_p ── CB ── cb_n
           pz_n ──┴── sf_rectsw ──┴── drivers ────┘
                          │ off_p/off_n  ▲ en[5:0]     │ switch drop (sense)
                          ▼              │             ▼
   vs ── CS, load     sf_ctrl (logic) ◄─ tick ─ sf_timer ◄─ code   sf_rescmp
          │           sequencer + search ─ run ─►  CT + 5-bit DAC
          ├─ sf_ref (beta multiplier, start-up) ── nA bias to the blocks
          └─ sf_vreg (native follower, POR, VS flags) ── vdd18
```

The blocks are listed below. Leaf cells are xschem schematics in `xschem/`; the levels above
them are SPICE in `spice/`; the logic is SystemVerilog in `rtl/`.

| Block | Cells | Function |
|---|---|---|
| Active rectifier | sf_cmp, sf_rectsw, sf_rect | self-biased common-gate comparators, pass PMOS, cross-coupled low side |
| Switch matrix | sf_matrix, sf_drv, sf_boot | six NMOS switches, the three that pass mid-rail nodes with bootstrapped gates; one level shifter and driver used six times; POR hold-off, sense switches, clamps to VS |
| Flip timing | sf_timer, sf_rescmp | relaxation timer with a 5-bit current DAC and a one-shot dead time; residual-current comparator |
| Reference | sf_ref | weak-inversion beta multiplier with start-up |
| Logic supply | sf_vreg, sf_vsdet | native NMOS follower with a second follower joined while run is high, POR, vs_cal and vs_high flags from a divider of VS with hysteresis |
| Logic | sf_ctrl, sf_logic | sequencer and calibration, run in ngspice through d_cosim and Verilator |

## 2. Operation

The active rectifier charges CS through two pass PMOS, each switched by a self-biased
common-gate comparator that compares its transducer terminal with VS. The comparator turns the
switch off when the forward current falls to about 2 uA, and that turn-off arms a flip in the
logic. Flips start only after the rectifier has conducted, so from reset, or after the
transducer has been still, harvesting begins only while VS is below the transducer's
open-circuit peak. A side is armed only if its switch still conducts one timer period (about
17 us at code 0) after it turned on, so a glitch at turn-on starts no flip. A side that already
conducts when reset releases is taken as turned on at that moment, because at low VS on a small
CS the POR can fall and rise within one half-cycle. The logic then runs the timer: the first
period is a wait, and the next three are the steps A, Z and B of a falling flip (B, Z and A of
a rising one), separated by the timer's tick, which keeps every switch open for 50 to 200 ns.
The tick is a one-shot started by its own rising edge, so the timer's loop has no rest point
half way up vdd18. Ten periods of blanking at the timer's longest code follow, during which
both comparators are ignored.

At start-up the logic searches the 5-bit code from 10000, one decision a flip at the end of the
flip's first step, where the inductor current started from zero. The residual comparator reads
the sign of the current through the grounded CB switch at that instant: current still flowing
forward means the step was short and the code must come down. The comparator is biased only
for the wait and the first step of a search flip (the logic's sense output), and draws nothing
at other times. A half-unit timer cell is off
during the search and on afterwards, so the search settles on the nearest code. The search runs
whatever VS is and once more when VS rises past vs_cal. code_force holds the code at code_in.

In operation CB is never precharged: it settles by itself where a flip leaves its charge
unchanged, near 0.6 of VS at 47 uH. Settling from 0 V takes hundreds of flips, so the benches
start CB at that balance instead. Each finds it from short restarts at 0.55 and 0.63 of VS,
because the drift a flip is linear in VB. The reverse bench starts CB at 0.6 of VS.

sa1, sa2 and sb1 pass nodes near 0.6 VS, where a transmission gate has little drive at VS
2.0 V. Each is one NMOS whose gate is bootstrapped: a 14 pF capacitor charged to VS while the
switch is off is placed between its gate and its terminal, so the gate drive is about 0.86 VS
at any terminal voltage. sc1 and sc2 share two more bootstraps with the sense switches beside
them, over their pz_n and pz_p terminals, because with CB nearly empty those terminals lift to
about VS/2 in the first steps. Two off PMOS clamp lx_a and lx_b to VS, because a step that ends with
current in the inductor leaves it no other path in the dead time.

## 3. Ports

The IP has the ports below. Digital ports are in the vdd18 domain.

| Port | Kind | Description |
|---|---|---|
| vs, gnd | supply | storage node (CS and load) and ground; VS 2.0 to 5.0 V, cold start from 0 V |
| pz_p, pz_n | analog | transducer terminals |
| lx_a, lx_b | analog | flip inductor, both ends switched |
| cb_p, cb_n | analog | bias capacitor, both ends switched |
| code_force, code_in[4:0] | in | hold the flip code at code_in instead of calibrating |
| code_out[4:0], cal_done | out | code in use; calibration finished |
| vdd18 | out | logic rail, for probing only |

## 4. Verification

Every bench simulates the transistor netlists at the corner it is run at, with the logic in
the loop through d_cosim. The switch matrix is simulated as drawn and the other blocks from
their schematics. `make extracted` reads the matrix's GDS into Magic, extracts it flat with
its wiring capacitance, and merges each set of parallel fingers or capacitor units into one
device with m. Its 536 devices become the schematic's 163, and its 628 wiring capacitors
(10.46 pF) are kept, with 52 of zero value dropped. Inner nets take their flat schematic names (xdrv_sa1.x becomes
xdrv_sa1_x), from a point on each net that the layout script writes beside the GDS.
Sign-off matches this netlist against the schematic before it simulates it.

The whole-interface benches are listed below.

| Bench | Content |
|---|---|
| harvest | 47 uH: calibration from reset with CB empty; CB balance from restarts of a falling and a rising flip; three measured flips from that balance, judged for CB drift over a full cycle; power into VS held at 4.0 V over one cycle against eight held loads of the diode-NMOS bridge in the same run |
| sweep33, sweep500 | calibration from reset, then the calibrated code from restarts 1 ms before a rising and a falling turn-off at 0.55 and 0.63 of VS, judged at its own CB balance; each neighbour from one restart per direction at that balance, carried to its own balance along the calibrated code's lines of drift and efficiency over VB (its own four restarts where it is carried more than 50 mV and comes within 1 point); the search walks on while the best code lies at an edge (at most three more); a flip during which the IP delivers more than 1 nC into VS is one in which the rectifier conducted, and its code is refused |
| cal_low_vs | 500 uH with VS held at 2.0 V, below vs_cal, at every corner: calibration from reset with CB empty, then the calibrated code and its neighbours judged as sweep500 judges them |
| startup | 10 nF from 0 V with 2 Mohm and the node's shunt at the corner's supply, every level-shifter latch pushed set until 25 ms, then on for five half-cycles after the first triple flip: the triple flips that turn the sign of VPN, those in the last four of the five half-cycles, and the charge each flip after the latches' release draws from VS over its wait, steps and blanking |
| reverse | calibration from reset at the corner's supply (4.0 V where that is higher), ended after its last decision, then one half-cycle and its flip at the calibrated code, with the charge drawn back from CS counted from the first reversal of the pass-switch current before the comparator's turn-off edge to the end of the flip |
| quiescent | mean current from VS at 2.5 V with the transducer still |
| timer | the timer on sf_ref and sf_vreg from VS at the corner's supply, run high at code 0 through kit cells, started from the state in which the earlier timer stalled (latch, tick and delay nodes near 0.65 V, vdd18 at 1.40 V): tick periods in 100 us and the lowest vdd18; and on a 1.8 V rail, the widths of codes 0 and 31 |
| matrix_flip | the matrix alone (configuration sf_matrix): a falling and a rising triple flip at 47 uH from 1.8 V kit buffers with real edges, CB at its balance, at VS 4.0 V and at each corner's own supply |

A command bench runs its decks one at a time, because sign-off gives each run one core; the
record runs below may ask for more through SF_JOBS.

The whole-interface decks run KLU with reltol 1e-3 and trtol 7, and pace the simulator near
20 ns while a switch enable is high or the timer runs at the flip code (`benches/pace.spice`).
Without the pacing the flip timer's trip fell inside one long simulator step and flip
efficiency moved by up to 4 points with solver settings (Failures, sections 3.9 and 5.12).

Runs too long for CI are make targets, written into `doc/corners.rst` by `tcl/records.tcl` from
the configuration `records/records.toml`: `make records-crossings` (each block's bench at the
crossings of the specification's ranges, and the flip timer's span on its own supply there and
at the sign-off corners, whose two rows hold its widths at codes 31 and 0 to the specification's
3.2 and 12.6 us), `make records-sweeps` (all 32 codes at each corner),
`make records-sweep47` (all 32 codes at 47 uH, typical), `make records-mismatch` (calibration
over ten mismatch seeds) and `make records-model` (the model over the board inductor, the
timer's R x C and VS, also kept as `records/model.csv`).

The real-number model (`model/sf_model.sv`, run by `model/sf_model_run.sv` in Icarus) holds
sf_ctrl itself and integrates the rest of the interface: the transducer, the rectifier with
its turn-on and turn-off thresholds, each flip step as the series RLC of the inductor, the
step's switch resistance and CP (with CB in series for A and B), the timer's 64 widths (search
and calibrated), CB's balance, the quiescent current and the diode bridge at its best held
voltage. Its parameters come from a plain text file of measured block figures.

Two command benches measure those figures at the corner that they run at, write the file into
their run folder and run the model on it. Their block runs are listed below.

| Block run | Parameters |
|---|---|
| one falling flip of the extracted matrix from kit buffers, with sf_rect, the transducer, the board inductor and CB at 0.6 of VS | r_a, r_b, r_z: the drops of each step's switches over the inductor current at its peak |
| sf_rect on the transducer into VS held through 10 ohm, from VPN at half of VS | r_pass at the source's peak; v_turn_on; i_off_threshold, the pass current at the last sample before the comparator opens the switch, and t_off_delay, from there to the logic's off edge |
| sf_timer on sf_ref over every code with half high and low, driven through the logic's kit cells by a counter clocked by tick | 64 step widths, each the second period at its code; t_dead |
| sf_rescmp on sf_ref, inputs through 500 ohm from a triangle of 20 mV about ground | v_res_offset, positive where res reads high (current still forward) early |
| the whole interface with the transducer still | i_quiescent |
| a conducting pair of bridge diodes into 1.1 V held through 10 ohm | bridge_iv, each point half the pair's drop, so that the upper diode's body effect is in it |

The timer runs from 1.8 V rather than from sf_vreg, which would double the run's time; at tt
that moved the widths by 10 to 30 ns. `model` then runs the model from reset and prints
power_ratio. `agree` takes the model's calibrated code, restarts the whole interface 1 ms
before a falling turn-off at that code (twice for CB's balance, once from it), runs the
model's flip at the same code and CB, and prints the difference of the two flip efficiencies.

The logic is checked three ways, none of them at a process corner.

| Bench | Content |
|---|---|
| logic | the Icarus reset test (no X or Z output after reset), then the self-checking bench `tests/logic/sf_logic_tb.sv` around the model: falling and rising flips, a spurious edge, vs_high, reset mid-flip, code_force, calibration from reset at 33, 47 and 500 uH against the model's best code over all 32, recalibration when vs_cal rises, a turn-on glitch, and a reset released while a pass switch conducts |
| flow | `flow/flow.tcl`: sf_ctrl through the stock OpenROAD flow on sky130hd with `flow/sf_ctrl.sdc` (tick as the clock, off_p and off_n as asynchronous clocks, 5 % derate), timed on the routed design at the slow and fast Liberty corners, each alone, and the detailed router's violations |

The board inductor is modelled with its winding resistance, a self-capacitance for a
resonance at 15, 12 and 3.5 MHz (33, 47 and 500 uH) and a loss resistance for a Q of 5 there.
These values are typical of shielded SMD parts, not of a chosen part number.

## 5. Results

The tables below are the specification tables of the last whole sign-off run, from a fresh clone
of b6575e4 (the CI row below), which ended SIGNOFF OPEN for scuttle_flip and SIGNOFF PASS for
sf_matrix. Every row was met but flip_charge, whose largest flip at ss_cold draws 0.605 nC against
at most 0.5 nC. It stands on the open list with the planted fault that the quiescent row does not
catch (Failures, section 6.7). Every figure is simulated at the corner it names; none is typed in.
The rows of power_ratio and model_agreement come from the real-number model, fed with block runs
of the transistor netlists at the same corner; the others are transistor runs. In the whole
interface the switch matrix is its merged extraction and the other blocks are schematics, which
sign-off's Status column calls "on the schematic". Every figure of the matrix's own table comes
from the same extraction. The datasheet (`doc/datasheet.rst`) is built from the same run.

<!-- results: begin -->
Generated by tcl/readme_results.tcl from the tables of the last `signoff run` of each
configuration. The Status column says whether each figure comes from the schematic, the
extracted layout or the model.

The table of `signoff run signoff/scuttle_flip.toml`, the whole interface, its matrix extracted, was written at 2026-12-23 06:23 UTC.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| harvested power into CS held at VS 4.0 V, 47 uH, over the bridge of diode-connected 5 V NMOS at its best load in the same deck; transistors | at least 4 | 7.344 | x | tt vdd=4.0 | 7.344 | 7.344 | met on the schematic |
| the same at every corner; transistors | at least 4 | 6.246 | x | ff_hot vdd=4.0 | 6.246 | 8.261 | met on the schematic |
| \|V after\| / \|V before\| across one triple flip, 47 uH with 10 Ohm, VS 4.0 V; transistors with the extracted matrix | at least 65 | 78.23 | % | ff_hot vdd=4.0 | 78.23 | 79.66 | met on the schematic |
| flip efficiency of the best fixed code from a sweep of all 32 codes minus that of the calibrated code, 33 uH with 6 Ohm; transistors | at least -4, at most 4 | 0.0008226 | points | ss_cold vdd=4.0 | 0 | 0.0008226 | met on the schematic |
| the same at 500 uH with 25 Ohm; transistors | at least -4, at most 4 | 0 | points | tt vdd=4.0 | 0 | 0 | met on the schematic |
| zero crossings of the transducer current from reset until the 5-bit code takes its final value; transistors | at most 8 | 4 | crossings | tt vdd=4.0 | 4 | 4 | met on the schematic |
| 47 uH, CS of 10 nF from 0 V with 2 MOhm, the node holding VS at or below the corner's supply: passive charging wakes the reference, comparators and logic, then complete triple flips follow, each turning the sign of VPN; transistors | at least 1 | 8 | flips | tt | 8 | 8 | met on the schematic |
| charge drawn back from CS from rectifier turn-off to the end of the flip, over the charge delivered in that half-cycle; transistors | at most 2 | 0.611 | % | ff_hot sample 3 | 0.06094 | 0.611 | met on the schematic |
| mean current from VS with the transducer still, taken from a transient after the reference has settled; transistors | at most 0.8 | 0.15265 | uA | tt vdd=2.5 | 0.15265 | 0.15265 | met on the schematic |
| harvested power with VS held at 4.0 V over the diode-connected NMOS bridge at its best load; model with parameters from block runs at the corner | at least 4 | 6.142 | x | ff_hot vdd=4.0 | 6.142 | 8.261 | met on the schematic |
| flip efficiency with the calibrated code at 500 uH; transistors with the extracted matrix | at least 80 | 84.54 | % | ff_hot vdd=4.0 | 84.54 | 87.37 | met on the schematic (stretch) |
| model flip efficiency minus transistor flip efficiency at 47 uH, VS 4.0 V | at least -3, at most 3 | 0.05855 | points | tt vdd=4.0 | 0.05855 | 0.05855 | met on the schematic |
| peak magnitude over frequency of the beta multiplier's positive-feedback loop gain, loop broken at a high-impedance gate | at most 0.7 | 0.35846 | V/V | ff_hot | 0.34729 | 0.35846 | met on the schematic |
| the reference reaches its operating current after a 10 ms VS ramp from 0 V to the corner's supply, and after a 10 us one | at least 1 | 1 | flag | tt | 1 | 1 | met on the schematic |
| each self-biased rectifier comparator reaches its operating bias after the same two VS ramps | at least 1 | 1 | flag | tt | 1 | 1 | met on the schematic |
| turn-off threshold VP - VS of the rectifier comparator, untrimmed | no limit | 5.077 | mV | tt sample 1 | 4.388 | 5.598 | measured on the schematic (stretch) |
| input offset of the residual comparator, untrimmed | no limit | -0.27287 | mV | tt sample 1 | -0.27287 | 1.0242 | measured on the schematic (stretch) |
| self-checking bench of the sequencer and calibration against the real-number model | at most 0 | 0 | failures | tt | 0 | 0 | met |
| outputs that are X or Z after reset in Icarus | at most 0 | 0 | outputs | tt | 0 | 0 | met |
| worst setup slack of the routed logic at the slow and fast corners with a 5 % derate | at least 0 | 33.912 | ns | tt | 33.912 | 33.912 | met |
| worst hold slack of the routed logic at the slow and fast corners with a 5 % derate | at least 0 | 0.1514 | ns | tt | 0.1514 | 0.1514 | met |
| detailed-router violations of the routed logic | at most 0 | 0 | violations | tt | 0 | 0 | met |
| flip efficiency of the best clean code near the calibrated one minus that of the calibrated code, 500 uH with 25 Ohm, VS held at 2.0 V, calibration from reset with CB empty finished within five flips; transistors | at least -4, at most 4 | 0.7177 | points | ff_hot vdd=2.0 | 0 | 0.7177 | met on the schematic |
| complete triple flips, each turning the sign of VPN, in the last four of the five half-cycles after the first flip of the start-up run; transistors | at least 3 | 4 | flips | tt | 4 | 4 | met on the schematic |
| largest charge drawn from VS by the interface over a flip's wait, steps and blanking in the start-up run, among the flips after the bench stops pushing the level-shifter latches set; transistors | at most 0.5 | 0.6046 | nC | ss_cold | 0.6046 | 0.6046 | missed on the schematic |
| the residual comparator trips with both inputs near VS/2 at the corner's supply (VS 2.0 V at ss_cold); transistors | at least 1 | 1 | flag | tt | 1 | 1 | met on the schematic |
| worst delay of the residual comparator for 10 mV of overdrive through 500 Ohm with both inputs at -0.3 V and at VS/2, having decided by the end of the 2.6 us wait after en rises, at the corner's supply (VS 2.0 V at ss_cold); transistors | at most 50 | 43.165 | ns | ss_cold | 35.745 | 43.165 | met on the schematic |
| tick periods in 100 us at code 0 with run high, the timer on sf_ref and sf_vreg from VS at the corner's supply and its inputs from kit cells, started from the stall's state half way up vdd18 (q 0.67 V, tick 0.69 V, vdd18 1.40 V); transistors | at least 4 | 6 | ticks | tt | 6 | 8 | met on the schematic |
| VS at which vs_high rises on a slow VS ramp, in every mismatch sample; transistors | at least 5, at most 5.5 | 5.1457 | V | tt sample 4 | 5.1457 | 5.3117 | met on the schematic |

The table of `signoff run signoff/sf_matrix.toml`, the drawn switch matrix alone, extracted, was written at 2026-12-23 06:32 UTC.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| \|V after\| / \|V before\| across one falling and one rising triple flip made by the extracted matrix alone: 32 nF with 1 Mohm, CB of 1 uF at its balance, 47 uH with 10 ohm, VS 4.0 V, enables from 1.8 V drivers with real edges at the step width of 47 uH | at least 65 | 78.51 | % | ff_hot vdd=4.0 | 78.51 | 79.71 | met |
| area of the drawn switch matrix and its drivers | no limit | 2.1491e+05 | um2 | the bounding box of sf_matrix | 2.1491e+05 | 2.1491e+05 | measured (stretch) |
| as matrix_flip_eff, at each corner's own supply: VS 4.0 V at tt, 2.0 V at ss_cold, 5.0 V at ff_hot | at least 65 | 71.32 | % | ss_cold | 71.32 | 79.43 | met |
<!-- results: end -->

## 6. Use

Two commands do all the set-up on a fresh machine of this project's kind.

| Command | What it does |
|---|---|
| `make typical` | builds the netlists and the logic library, then runs the whole interface at 47 uH and typical, and prints its figures |
| `make check` | builds everything from source, runs the tests, runs `signoff run` on every configuration in `signoff/`, and prints the open items |

`bash .ci/run` installs what a fresh machine lacks and then runs `make check`. The tests alone
are `make test`: the tcltest suite of the measurement package and the Icarus test of the logic.
The other targets are listed below.

| Command | What it does |
|---|---|
| `make model` | builds the real-number model |
| `make logic-bench` | runs the logic's self-checking bench around the model |
| `make logic-flow` | runs sf_ctrl through the OpenROAD flow in `build/flow` and prints its slack and violations |
| `make datasheet-flip` | simulates one calibrated triple flip at 47 uH, typical, for the datasheet |
| `make datasheet SIGNOFF_RUN=DIR` | writes `doc/datasheet.rst` and `doc/plots/` from a sign-off run folder, the records and the flip run; needs gnuplot (Debian's gnuplot-nox) |

## 7. Sign-off

The project needs the `signoff` command, which judges what the project has built; the project
writes no check of its own for what it checks. It is run on two configurations:
`signoff/scuttle_flip.toml` (the whole interface, kind models, with the matrix simulated from its
extraction) and `signoff/sf_matrix.toml` (the drawn matrix alone, kind analog: DRC, LVS,
extraction, its own flip bench and a planted layout fault). Each run ends with one verdict line,
and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the
list of open items in `signoff/pending`, which CI prints. Each row there gives the best figure
reached and what was tried.

The locked limits in `signoff/scuttle_flip.limits.toml` and `signoff/sf_matrix.limits.toml` are
copies of the specification's and are never edited here.

The matrix is drawn by `layout/sf_matrix.tcl` with Magic's device generators, and `make layout`
builds its GDS. `doc/sf_matrix_layout.png` is generated from that GDS by
`layout/sf_matrix_png.py`.

## 8. CI time

CI aims at 30 minutes on 8 cores. Each calibration from reset simulates five flips with the
logic in the loop, and the reverse row calibrates thirty times (ten mismatch samples at three
corners). A command bench runs its decks one at a time, so that no more ngspice runs than cores
run at once. The run before the step pacing took 78 min 5 s (482 CPU minutes).

| Run | Wall time | CPU time |
|---|---|---|
| `.ci/run` on a fresh clone of b6575e4, 8 cores | 91 min 36 s | 507 CPU minutes (user and system of the check) |
| `.ci/run` on a fresh clone of 2c7ecb0, 8 cores | 100 min 35 s | 567 CPU minutes (user and system of the check) |
| CI on 545a87b, the CI machine; failed, its start-up run likely past its 30-minute time-out (Failures, section 8.14) | 104 min 14 s | 580 CPU minutes (user and system of the check) |
| `.ci/run` on a fresh clone of 6529c5e, 8 cores | 79 min 4 s | 450 CPU minutes (user and system of the check) |
| `.ci/run` on a fresh clone of 657a070, 8 cores | 52 min 13 s | 279 CPU minutes (user and system of the check) |
| `.ci/run` on a fresh clone of 2fd2a1b, 8 cores | 33 min 46 s | 200 CPU minutes |
| `.ci/run` on a fresh clone of 2ed1405, 8 cores | 28 min 30 s | 176 CPU minutes |

The run of 657a070 added the model, agree, logic and flow benches and two planted faults, and that
of 6529c5e adds cal_low_vs at every corner at VS 2.0 V and the start-up run to 81 ms. Both are far
over the 30 minutes and the 200 CPU minutes that CI aims at. Failures, sections 6.4 and 6.8, has the
causes. The faster decks of Corners, section 6, cut the time points of the sweeps and the reverse
bench by a quarter at tt; no deck change halved the cost of a flip without moving a figure
(Failures, section 8.8).

The time of each bench in the run of b6575e4 is below. Its figures are those of the runs of
6529c5e and 2c7ecb0, the circuits being the same; only the times of the runs differ.

<!-- ci-time: begin -->
Generated by tcl/readme_results.tcl at 2026-12-23 06:35 UTC from the run folders of the last whole run.

| Configuration | Bench | Runs | Longest run (min) | Sum of runs (min) |
|---|---|---|---|---|
| scuttle_flip | agree | 1 | 8.1 | 8.1 |
| scuttle_flip | cal_low_vs | 3 | 22.3 | 64.9 |
| scuttle_flip | cmp_start | 3 | 0.1 | 0.2 |
| scuttle_flip | flow | 1 | 3.9 | 3.9 |
| scuttle_flip | harvest | 3 | 17.1 | 48.6 |
| scuttle_flip | logic | 1 | 0.9 | 0.9 |
| scuttle_flip | model | 3 | 4.3 | 11.5 |
| scuttle_flip | offset | 10 | 0.1 | 0.4 |
| scuttle_flip | quiescent | 1 | 0.5 | 0.5 |
| scuttle_flip | ref_loop | 3 | 0.0 | 0.0 |
| scuttle_flip | ref_start | 3 | 0.0 | 0.1 |
| scuttle_flip | rescmp | 3 | 0.1 | 0.2 |
| scuttle_flip | reverse | 30 | 16.1 | 249.9 |
| scuttle_flip | startup | 3 | 25.8 | 53.1 |
| scuttle_flip | sweep33 | 3 | 16.2 | 46.9 |
| scuttle_flip | sweep500 | 3 | 20.7 | 60.4 |
| scuttle_flip | timer | 3 | 2.9 | 8.7 |
| scuttle_flip | vreg | 10 | 0.6 | 4.5 |
| sf_matrix | matrix_flip | 6 | 2.3 | 13.3 |
<!-- ci-time: end -->

## 9. Documents

- `doc/design_review.rst`: the review findings, their fixes and the runs that cover them.
- `doc/failures.rst`: design failures met on the way, with their fixes.
- `doc/datasheet.rst`: the datasheet, generated by `tcl/datasheet.tcl`.
- `doc/corners.rst`: records of the runs too long for CI.
