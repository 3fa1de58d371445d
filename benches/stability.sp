cinchclock replica-loop stability testbench

.include ../spice/cinchclock.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies, reference and control as in the macro fixture
vdd vdd 0 {vdd}
vbench bench 0 {vdd}
iref bench iref 20u
* a real reference has a finite output resistance, 10 MOhm here
riref bench iref 10meg
cref iref 0 1p
vctrl ctrl_source 0 dc 0
rctrl ctrl_source vctrl 1k
cctrl vctrl 0 1p
vpd pd_source 0 dc 0
xpdbuf pd pd_source bench 0 sg13g2_buf_1

* the blocks of the macro on the bias path, with the ring as the load on VBP
xpark pd park parkb boost vdd 0 park_delay
xv vctrl iref vbn tailb boost park parkb vdd 0 vtoi
xr vbn iref vbp vbp rep repf park parkb vdd 0 replica_bias
xcore vbn vbp tailb sum dump ref park parkb vdd 0 vco_core
xwvbn vbn 0 cparasitic c=10f
xwvbp vbp 0 cparasitic c=10f

* loop break at the follower gate, which every path of the loop passes
* The inductor closes the loop for the operating point and opens it for AC, and the
* capacitor brings the injection in, so the break sees only a gate.
lbreak rep repf 1e6
cbreak repf inject 10
vinject inject 0 dc 0 ac 1

.control
set num_threads=1
op

* inject at VCTRL = 0
ac dec 40 10k 20g
set wr_singlescale
set wr_vecnames
let loop = -v(rep) / v(repf)
wrdata loop_floor.txt loop

* inject at VCTRL = VDD
let supply = op1.v(vdd)
alter vctrl dc = $&supply
op
ac dec 40 10k 20g
let loop = -v(rep) / v(repf)
wrdata loop_top.txt loop
.endc

.end
