cinchclock stopped-ring testbench

.include ../spice/cinchclock.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies, reference and control as in the macro fixture
vdd vdd 0 {vdd}
vbench bench 0 {vdd}
iref bench iref 20u
* a real reference has a finite output resistance, 10 MOhm here
riref bench iref 10meg
cref iref 0 1p
vctrl ctrl_source 0 dc {vdd}
rctrl ctrl_source vctrl 1k
cctrl vctrl 0 1p
vpd pd_source 0 dc {vdd}
xpdbuf pd pd_source bench 0 sg13g2_buf_1

* the macro's analog chain, with the core's tail bias held at VSS so that the ring and the Gm
* pre-stages carry no current; the bias blocks keep their own VBN
xpark pd park parkb boost vdd 0 park_delay
xv vctrl iref vbn tailb boost park parkb vdd 0 vtoi
xr vbn iref vbp vbp rep rep park parkb vdd 0 replica_bias
vstop vbn_core 0 dc 0
xcore vbn_core vbp tailb sum dump ref park parkb vdd 0 vco_core
xa sum dump ref a b tailb parkb vdd 0 current_amp
xi a b clk_int tailb park parkb vdd 0 i2cmos
xd clk_int a b tailb park parkb vdd 0 duty_loop

* wire loads as in the macro
xwvbn vbn 0 cparasitic c=10f
xwvbp vbp 0 cparasitic c=10f
xwtailb tailb 0 cparasitic c=10f
xwsum sum 0 cparasitic c=5f
xwdump dump 0 cparasitic c=5f
xwref ref 0 cparasitic c=5f
xwa a 0 cparasitic c=3f
xwb b 0 cparasitic c=3f
xwclk clk_int 0 cparasitic c=10f
xwpark park 0 cparasitic c=10f
xwparkb parkb 0 cparasitic c=10f

* the divider's first flop as clk_int's load
xdiv1 q1 q1n clk_int q1n parkb vdd 0 sg13g2_dfrbp_1

.control
* clk_int is watched for 1 us after release. The run stops at the first 100 ns mark after ten
* rising edges, because the row allows none; the script counts what the record holds.

* operating point by Newton, falling back to a 1 us transient from the sources
optran 1 1 1 1n 1u 0

save v(pd) v(vdd) v(clk_int) v(xcore.p1) v(xcore.n1)

* release PD with the ring's tails off
* A 100 ps step limit is enough to count full-swing edges, and a quiet 1 us runs in a fifth
* of the time that 20 ps takes.
stop when time > 2n
tran 100p 1010n
let supply = v(vdd)[length(time) - 1]
let half = supply / 2
alter vpd dc = 0

* watch clk_int in 100 ns pieces
let mark = 2n
let piece = 0
while piece < 10
  let mark = mark + 100n
  delete all
  stop when time > $&mark
  resume
  let tenth = 0
  meas tran tenth when v(clk_int)=$&half rise=10
  if tenth > 0
    break
  end
  let piece = piece + 1
end

set wr_singlescale
set wr_vecnames
wrdata wave.txt v(pd) v(clk_int) v(xcore.p1) v(xcore.n1)
.endc

.end
