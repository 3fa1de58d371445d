cinchclock output path poles and edge rates after the sum

.include ../build/vtoi.spice
.include ../build/replica_bias.spice
.include ../build/gm_cell.spice
.include ../build/combiner.spice
.include ../build/current_amp.spice
.include ../build/i2cmos.spice
.include ../build/duty_loop.spice

* ring tap levels: high at VDD, low one replica swing under it, crossing halfway
.param swing = 0.25
.param tap_high = {vdd}
.param tap_low = {vdd - swing}
.param tap_middle = {vdd - swing/2}
* the top output frequency at fast, and a differential tap amplitude near the ring's there
.param f_top = 1.53g
.param tap_amp = 0.2

* supplies and bench reference
vdd vdd 0 {vdd}
vbench bench 0 {vdd}
iref bench iref 20u
* a real reference has a finite output resistance, 10 MOhm here
riref bench iref 10meg
cref iref 0 1p

* control at the top of the range, parked inputs released
vctrl ctrl_source 0 dc {vdd}
rctrl ctrl_source vctrl 1k
cctrl vctrl 0 1p
vpark park 0 0
vparkb parkb 0 {vdd}
vboost boost 0 0

* bias blocks
xv vctrl iref vbn tailb boost park parkb vdd 0 vtoi
xr vbn iref vbp vbp rep rep park parkb vdd 0 replica_bias
xwvbn vbn 0 cparasitic c=10f
xwvbp vbp 0 cparasitic c=10f
xwtailb tailb 0 cparasitic c=10f

* ring taps for the Gm cells through the ring cells' output resistance, about 3 kOhm
* Cell 1 holds its I0 in sum and cell 3 in dump; cell 5 sits at its switching point in the
* operating point and switches at f_top in the transient.
v1p t1p_source 0 dc {tap_low}
v1n t1n_source 0 dc {tap_high}
v3p t3p_source 0 dc {tap_high}
v3n t3n_source 0 dc {tap_low}
v5p t5p_source 0 dc {tap_middle} sin({tap_middle} {tap_amp/2} {f_top})
v5n t5n_source 0 dc {tap_middle} sin({tap_middle} {-tap_amp/2} {f_top})
r1p t1p_source t1p 3k
r1n t1n_source t1n 3k
r3p t3p_source t3p 3k
r3n t3n_source t3n 3k
r5p t5p_source t5p 3k
r5n t5n_source t5n 3k

* Gm cells, combiner loads and the output path
xg1 t1p t1n sum dump vbn vbp tailb parkb vdd 0 gm_cell
xg3 t3p t3n sum dump vbn vbp tailb parkb vdd 0 gm_cell
xg5 t5p t5n sum dump vbn vbp tailb parkb vdd 0 gm_cell
xc sum dump ref tailb parkb vdd 0 combiner
xa sum dump ref a b tailb parkb vdd 0 current_amp
xi a b clk_int tailb park parkb vdd 0 i2cmos
* The duty loop is held parked, so it loads a and b but sinks no current. Its filters follow
* clk_int's DC level, not its average, and would unbalance a and b by up to its whole tail.
vdlpark dl_park 0 {vdd}
vdlparkb dl_parkb 0 0
xd clk_int a b tailb dl_park dl_parkb vdd 0 duty_loop
xwsum sum 0 cparasitic c=5f
xwdump dump 0 cparasitic c=5f
xwref ref 0 cparasitic c=5f
xwa a 0 cparasitic c=3f
xwb b 0 cparasitic c=3f
xwclk clk_int 0 cparasitic c=10f

* small-signal current into sum and out of dump
iac dump sum dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* transfer from the sum current at the switching point
echo "path_poles: AC analysis at the switching point"
op
print v(sum) v(dump) v(ref) v(a) v(b)
ac dec 40 10meg 200g
wrdata path_poles_ac.txt v(sum) v(dump) v(a) v(b) v(xi.o1n) v(xi.o1p) v(xi.ndn) v(xi.ndp)
+ v(xi.y) v(xi.yb) v(xi.y1) v(xi.y1b)

* edges with cell 5 switching at f_top
echo "path_poles: transient at the top frequency"
tran 2p 12n
linearize
wrdata path_poles_tran.txt v(sum) v(dump) v(a) v(b) v(xi.o1n) v(xi.o1p) v(xi.y) v(xi.y1) v(xi.y2)
+ v(xi.y3) v(xi.y4) v(clk_int)
.endc

.end
