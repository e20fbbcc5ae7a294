* sf_rect turn-off current, delay and delivered charge
* ------------------------------------------------------------------------------
* rect.sp
* Active rectifier on the transducer model
* ------------------------------------------------------------------------------

.include $ROOT/spice/sf_rect.spice

* Without a flip the transducer's 4.0 V open-circuit peak leaves almost no
* conduction at VS 4.0 V. VS is held at 2.5 V, or at the corner's VS where
* that is lower, so that every run has a full conduction window.
.param vrect = {min(vdd, 2.5)}

* ---------------------------------------------------------------- transducer
ipz     pz_n    pz_p    sin(0 40u 50)
cpz     pz_p    pz_n    32n
rpz     pz_p    pz_n    1meg
vsen_p  pz_p    pzr_p   0
vsen_n  pz_n    pzr_n   0

* ---------------------------------------------------------------- supplies
vhold   hold    0       {vrect}
rhold   hold    vs      10
cstore  vs      0       1u
vsen_vs vs      vsr     0
vlogic  logic   0       1.8
rlogic  logic   vdd18   100
clogic  vdd18   0       1n

* ---------------------------------------------------------------- rectifier
xrect   vsr 0 pzr_p pzr_n vdd18 off_p off_n  sf_rect
coff_p  off_p   0       2f
coff_n  off_n   0       2f

* ---------------------------------------------------------------- idle comparator
* A separate comparator at VS 2.5 V, input grounded as a still transducer
* leaves it, gives the idle current at every corner's temperature.
vidle   vs_idle 0       2.5
xidle   vs_idle 0 0 gate_idle  sf_cmp
cidle   gate_idle 0     20f

.control
set num_threads=1
save v(vs) v(pz_p) v(pz_n) v(xrect.gate_p) v(xrect.gate_n) v(off_p) v(off_n) i(vsen_p) i(vsen_n) i(vsen_vs) i(vidle)
tran 2u 30.5m 0 2u
meas tran vstore find v(vs) at=1m
let half = vstore/2

* turn-off events, gate crossing VS/2 rising
meas tran toff_n  when v(xrect.gate_n)=$&half rise=last
meas tran toff_p1 when v(xrect.gate_p)=$&half rise=1
meas tran toff_p2 when v(xrect.gate_p)=$&half rise=last

* forward current, 5 us ahead of the gate edge while the switch is fully on
let tprobe_p = toff_p2 - 5u
let tprobe_n = toff_n - 5u
meas tran ioff_p find i(vsen_p) at=$&tprobe_p
meas tran ioff_n find i(vsen_n) at=$&tprobe_n

* Delay is counted from the zero of the source current less RP's share. The
* pass current lags that zero by the pass resistance times CP (about 100 us)
* as CP discharges into CS, so a positive delay is not a reverse current.
let inet = 40u*sin(2*pi*50*time) - v(pz_p,pz_n)/1meg
meas tran tzero_p when inet=0 fall=2
meas tran tzero_n when inet=0 rise=1 td=12m

* charge into CS over each half-cycle
meas tran qhalf_n integ i(vsen_vs) from=$&toff_p1 to=$&toff_n
meas tran qhalf_p integ i(vsen_vs) from=$&toff_n to=$&toff_p2

meas tran iidle avg i(vidle) from=25m to=30m

let turnoff_ua_p   = ioff_p*1e6
let turnoff_ua_n   = ioff_n*1e6
let delay_us_p     = (toff_p2 - tzero_p)*1e6
let delay_us_n     = (toff_n - tzero_n)*1e6
let charge_nc_p    = -qhalf_p*1e9
let charge_nc_n    = -qhalf_n*1e9
let idle_na        = -iidle*1e9
print vstore turnoff_ua_p turnoff_ua_n delay_us_p delay_us_n charge_nc_p charge_nc_n idle_na
.endc

.end
