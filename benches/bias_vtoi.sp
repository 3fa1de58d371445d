cinchclock vtoi block testbench

.include ../build/vtoi.spice
.include ../build/replica_bias.spice
.include ../build/delay_cell.spice
.include ../build/gm_cell.spice
.include ../build/combiner.spice
.include ../spice/vco_core.spice

.csparam supply = {vdd}

* supplies and bench reference
vdd vdd 0 {vdd}
vbench bench 0 {vdd}
iref bench iref 20u
* a real reference has a finite output resistance, 10 MOhm here
riref bench iref 10meg
cref iref 0 1p

* control voltage through 1 kOhm, parked inputs released
vctrl ctrl_source 0 dc 0
rctrl ctrl_source vctrl 1k
cctrl vctrl 0 1p
vpark park 0 0
vparkb parkb 0 {vdd}
vboost boost 0 0

* the block with its real loads on VBN
xv vctrl iref vbn tailb boost park parkb vdd 0 vtoi
xr vbn iref vbp vbp rep rep park parkb vdd 0 replica_bias
xcore vbn vbp tailb sum dump ref park parkb vdd 0 vco_core
xwvbn vbn 0 cparasitic c=10f
xwvbp vbp 0 cparasitic c=10f

.control
set num_threads=1
save all @n.xv.xmnd.nsg13_lv_nmos[ids] @n.xv.xmctop.nsg13_lv_nmos[vds] @n.xv.xmctop.nsg13_lv_nmos[vdss]
+ @n.xv.xmctrl.nsg13_lv_nmos[vds] @n.xv.xmctrl.nsg13_lv_nmos[vdss]

* sweep VCTRL over the whole supply
echo "sweeping VCTRL"
let sweep_end = supply + 0.01
dc vctrl 0 $&sweep_end 0.005
let icont = @n.xv.xmnd.nsg13_lv_nmos[ids]
let icont_ua = icont*1e6
meas dc icont_0v_ua find icont_ua at=0
meas dc icont_0v3_ua find icont_ua at=0.3
let near_top = supply - 0.1
meas dc icont_vddm_ua find icont_ua at=$&near_top
meas dc icont_vdd_ua find icont_ua at=$&supply
meas dc vctrl_12ua when icont_ua=12
meas dc vctrl_47ua when icont_ua=47
set at_47ua = "$&vctrl_47ua"
set wr_singlescale
set wr_vecnames
wrdata bias_vtoi_sweep.txt icont_ua
let gain_ua_per_v = 35/(vctrl_47ua - vctrl_12ua)
print gain_ua_per_v

* headroom of the VCTRL pair 0.1 V under VDD
echo "headroom at VDD - 0.1 V"
alter vctrl dc = $&near_top
op
let top_headroom_mv = (@n.xv.xmctop.nsg13_lv_nmos[vds] - @n.xv.xmctop.nsg13_lv_nmos[vdss])*1000
let top_vds_mv = @n.xv.xmctop.nsg13_lv_nmos[vds]*1000
let lower_headroom_mv = (@n.xv.xmctrl.nsg13_lv_nmos[vds] - @n.xv.xmctrl.nsg13_lv_nmos[vdss])*1000
print top_headroom_mv top_vds_mv lower_headroom_mv

* supply pushing from a 5% step at 47 uA
echo "supply step at 47 uA"
alter vctrl dc = $at_47ua
op
let before = @n.xv.xmnd.nsg13_lv_nmos[ids]
let stepped = supply*1.05
alter vdd dc = $&stepped
alter vbench dc = $&stepped
alter vparkb dc = $&stepped
op
let after = @n.xv.xmnd.nsg13_lv_nmos[ids]
let push_pct_per_v = (after/op2.before - 1)/(0.05*supply)*100
print push_pct_per_v
.endc

.end
