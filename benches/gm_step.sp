cinchclock Gm cell output steps at the top frequency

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
xwsum sum 0 cparasitic c=5f
xwdump dump 0 cparasitic c=5f
xwref ref 0 cparasitic c=5f
xwa a 0 cparasitic c=3f
xwb b 0 cparasitic c=3f

* the summing load's own resistor, alone at 0.3 V, gives its resistance at the corner
vload load_top 0 dc 0.3
xrload load_top 0 0 rsil w=0.5u l=129u m=1 b=0

.control
set num_threads=1
save v(sum) v(dump) v(ref) v(xcore.p1) v(xcore.n1) v(xcore.p3) v(xcore.n3) v(xcore.p5) v(xcore.n5)
+ v(load_top) i(vload)
tran 20p 76n

* resample on the 20 ps grid, since the script reads levels sample by sample
linearize
set wr_singlescale
set wr_vecnames
wrdata gm_step.txt v(sum) v(dump) v(ref) v(xcore.p1) v(xcore.n1) v(xcore.p3) v(xcore.n3)
+ v(xcore.p5) v(xcore.n5) v(load_top) i(vload)
.endc

.end
