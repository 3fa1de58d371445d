cinchclock core crossing frequency over ring frequency

.include ../build/vtoi.spice
.include ../build/replica_bias.spice
.include ../build/park_delay.spice
.include ../build/current_amp.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies: core and bias, bench reference and PD driver
vdd vdd 0 {vdd}
vbench bench 0 {vdd}

* bench reference, 20 uA with 1 pF of pin and wire capacitance
iref bench iref 20u
* a real reference has a finite output resistance, 10 MOhm here
riref bench iref 10meg
cref iref 0 1p

* control voltage at the top of the range through 1 kOhm into the pin capacitance
vctrl ctrl_source 0 dc {vdd}
rctrl ctrl_source vctrl 1k
cctrl vctrl 0 1p

* PD from a kit buffer, released at 2 ns so that the ring starts from its park
vpd pd_source 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
xpdbuf pd pd_source bench 0 sg13g2_buf_1

* bias blocks, the core and its load
xpark pd park parkb boost vdd 0 park_delay
xv vctrl iref vbn tailb boost park parkb vdd 0 vtoi
xr vbn iref vbp vbp rep rep park parkb vdd 0 replica_bias
xcore vbn vbp tailb sum dump ref park parkb vdd 0 vco_core
xa sum dump ref a b tailb parkb vdd 0 current_amp
xwa a 0 cparasitic c=3f
xwb b 0 cparasitic c=3f

.control
* The ratio is read from 24 crossings over eight ring periods; the 20 ps step resolves it to
* about 0.1%.
set num_threads=1

* operating point by Newton, falling back to a 1 us transient from the sources, because the
* default transient fallback loses the parked operating point of the tiled core at slow
optran 1 1 1 1n 1u 0

save v(sum) v(ref) v(xcore.p1) v(xcore.n1)
tran 20p 70n

* eight ring periods from 40 ns and the first 24 rises of sum over ref after their start
* The frequency still creeps up after the wake, so the ratio corrects the 24 rises by the
* change in their delay behind the ring, in periods at the end of the window.
let ring = v(xcore.p1) - v(xcore.n1)
let cross = v(sum) - v(ref)
meas tran ring_0 when ring=0 rise=1 td=40n
meas tran ring_8 when ring=0 rise=9 td=40n
meas tran ring_9 when ring=0 rise=10 td=40n
meas tran out_0 when cross=0 rise=1 td=$&ring_0
meas tran out_24 when cross=0 rise=25 td=$&ring_0
let slip = ((out_24 - ring_8) - (out_0 - ring_0)) / (ring_9 - ring_8)
let f_ring_ghz = 8 / (ring_8 - ring_0) / 1e9
let f_out_ghz = 24 / (out_24 - out_0) / 1e9
let ratio = 24 / (8 + slip)
print f_ring_ghz f_out_ghz ratio
.endc

.end
