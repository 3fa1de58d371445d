cinchclock swing reference testbench

.include ../build/vtoi.spice
.include ../build/replica_bias.spice
.include ../build/delay_cell.spice
.include ../build/gm_cell.spice
.include ../build/combiner.spice
.include ../spice/vco_core.spice

* supplies, reference and control
vdd vdd 0 {vdd}
vbench bench 0 {vdd}
iref bench iref 20u
* a real reference has a finite output resistance, 10 MOhm here
riref bench iref 10meg
cref iref 0 1p
vctrl ctrl_source 0 dc 0.3
rctrl ctrl_source vctrl 1k
cctrl vctrl 0 1p
vpark park 0 0
vparkb parkb 0 {vdd}
vboost boost 0 0

* bias blocks with the core as their load
xv vctrl iref vbn tailb boost park parkb vdd 0 vtoi
xr vbn iref vbp vbp rep rep park parkb vdd 0 replica_bias
xcore vbn vbp tailb sum dump ref park parkb vdd 0 vco_core
xwvbn vbn 0 cparasitic c=10f
xwvbp vbp 0 cparasitic c=10f

.control
set num_threads=1

* sweep temperature at VCTRL = 0.3 V
echo "temperature sweep at VCTRL = 0.3 V"
dc temp -40 85 5
let ref_mv = (v(vdd) - v(xr.vswref))*1000
let low_mv = (v(vdd) - v(rep))*1000
meas dc ref_cold_mv find ref_mv at=-40
meas dc ref_room_mv find ref_mv at=27
meas dc ref_hot_mv find ref_mv at=85
meas dc ref_max_mv max ref_mv
meas dc ref_min_mv min ref_mv
meas dc replica_low_cold_mv find low_mv at=-40
meas dc replica_low_room_mv find low_mv at=27
meas dc replica_low_hot_mv find low_mv at=85
let ref_spread_mv = ref_max_mv - ref_min_mv
print ref_spread_mv
set wr_singlescale
set wr_vecnames
wrdata bias_swing_low.txt ref_mv low_mv

* repeat at VCTRL = 0.75 V
echo "temperature sweep at VCTRL = 0.75 V"
alter vctrl dc = 0.75
dc temp -40 85 5
let mid_mv = (v(vdd) - v(rep))*1000
meas dc replica_mid_cold_mv find mid_mv at=-40
meas dc replica_mid_room_mv find mid_mv at=27
meas dc replica_mid_hot_mv find mid_mv at=85
wrdata bias_swing_mid.txt mid_mv
.endc

.end
