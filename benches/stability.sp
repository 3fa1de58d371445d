cinchclock replica-loop stability testbench

.include ../spice/cinchclock.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies, reference and control as in the macro fixture
vdd vdd 0 {vdd}
vbench bench 0 {vdd}
iref bench iref 20u
cref iref 0 1p
vctrl ctrl_source 0 dc 0
rctrl ctrl_source vctrl 1k
cctrl vctrl 0 1p
vpd pd_source 0 dc 0
xpdbuf pd pd_source bench 0 sg13g2_buf_1

* the blocks of the macro on the bias path, with the ring as the load on VBP
xpark pd park parkb boost vdd 0 park_delay
xv vctrl iref vbn boost park parkb vdd 0 vtoi
xr vbn iref vbp vbpo park parkb vdd 0 replica_bias
xcore vbn vbp iref sum ref park parkb vdd 0 vco_core
xwvbn vbn 0 cparasitic c=10f
xwvbp vbp 0 cparasitic c=10f

* loop break between the OTA output and VBP, for the two injections
vprobe vbp vbpo dc 0 ac 1
iprobe 0 vbp dc 0 ac 0

.control
op

* inject at VCTRL = 0, voltage then current
ac dec 40 10k 20g
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 40 10k 20g

* inject at VCTRL = VDD
let supply = op1.v(vdd)
alter vctrl dc = $&supply
alter vprobe ac = 1
alter iprobe ac = 0
ac dec 40 10k 20g
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 40 10k 20g

* combine each pair into the return ratio
set wr_singlescale
set wr_vecnames
let voltage_ratio = -ac1.v(vbpo) / ac1.v(vbp)
let current_ratio = ac2.vprobe#branch / (1 - ac2.vprobe#branch)
let loop = (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)
wrdata loop_floor.txt loop
let voltage_ratio = -ac3.v(vbpo) / ac3.v(vbp)
let current_ratio = ac4.vprobe#branch / (1 - ac4.vprobe#branch)
let loop = (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)
wrdata loop_top.txt loop
.endc

.end
