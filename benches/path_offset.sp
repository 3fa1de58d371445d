cinchclock output path offset after the sum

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

* ring taps through the ring cells' output resistance, about 3 kOhm
* Cells 1 and 3 hold their I0 in opposite loads; cell 5 is swept through its switching point
* by vsweep, which sits between its inputs.
v1p t1p_source 0 dc {tap_high}
v1n t1n_source 0 dc {tap_low}
v3p t3p_source 0 dc {tap_low}
v3n t3n_source 0 dc {tap_high}
v5n t5n_source 0 dc {tap_middle}
vsweep t5p_source t5n_source dc 0
r1p t1p_source t1p 3k
r1n t1n_source t1n 3k
r3p t3p_source t3p 3k
r3n t3n_source t3n 3k
r5p t5p_source t5p 3k
r5n t5n_source t5n 3k

* Gm cells, with cell 5's two outputs measured
xg1 t1p t1n sum dump vbn vbp tailb parkb vdd 0 gm_cell
xg3 t3p t3n sum dump vbn vbp tailb parkb vdd 0 gm_cell
vsum5 sum sum5 dc 0
vdump5 dump dump5 dc 0
xg5 t5p t5n sum5 dump5 vbn vbp tailb parkb vdd 0 gm_cell

* combiner loads and the output path
xc sum dump ref tailb parkb vdd 0 combiner
xa sum dump ref a b tailb parkb vdd 0 current_amp
xi a b clk_int tailb park parkb vdd 0 i2cmos
* The duty loop is held parked, so it loads a and b but sinks no current. In a DC sweep its
* filters follow clk_int and would feed the decision back; in use it removes a common offset.
vdlpark dl_park 0 {vdd}
vdlparkb dl_parkb 0 0
xd clk_int a b tailb dl_park dl_parkb vdd 0 duty_loop
xwsum sum 0 cparasitic c=5f
xwdump dump 0 cparasitic c=5f
xwref ref 0 cparasitic c=5f
xwa a 0 cparasitic c=3f
xwb b 0 cparasitic c=3f
xwclk clk_int 0 cparasitic c=10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* rising decision edge: cell 1 in dump, cell 3 in sum
echo "path_offset: sweep with cell 1 in dump"
dc vsweep -60m 60m 0.05m
wrdata path_offset_rise.txt v(clk_int) v(a) v(b) i(vsum5) i(vdump5) v(t1p) v(t3p)

* falling decision edge: the held cells swapped
echo "path_offset: sweep with cell 1 in sum"
let high = v(t1p_source)[0]
let low = v(t1n_source)[0]
alter v1p dc = $&low
alter v1n dc = $&high
alter v3p dc = $&high
alter v3n dc = $&low
dc vsweep -60m 60m 0.05m
wrdata path_offset_fall.txt v(clk_int) v(a) v(b) i(vsum5) i(vdump5) v(t1p) v(t3p)
.endc

.end
