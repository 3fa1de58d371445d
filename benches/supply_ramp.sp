cinchclock supply-ramp wake testbench

* VDD, the bench rails and IREF ramp from zero to their values in 40 ns while PD is held high
* (PD's buffer sits on the ramping bench rail, so PD follows VDD). PD falls at 100 ns and the
* run goes on until READY has been high for 20 ns. The script counts CLK_OUT edges and runts
* before READY, from the moment VDD reaches 90% of its value, and the clk_int cycles from
* release to READY.

.include ../spice/cinchclock.spice
.include wake_sequencer.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies and the reference ramp together
vdd vdd 0 pwl(0 0 40n {vdd})
vbench bench 0 pwl(0 0 40n {vdd})
vload load 0 pwl(0 0 40n {vdd})
iref bench iref pwl(0 0 40n 20u)
* a real reference has a finite output resistance, 10 MOhm here
riref bench iref 10meg
cref iref 0 1p

* control voltage at VDD through 1 kOhm
vctrl ctrl_source 0 pwl(0 0 40n {vdd})
rctrl ctrl_source vctrl 1k
cctrl vctrl 0 1p

* PD high through the ramp, from a kit buffer on the bench rail
vpd pd_source 0 pwl(0 0 40n {vdd} 100n {vdd} 100.1n 0)
xpdbuf pd pd_source bench 0 sg13g2_buf_1

xdut vdd 0 vctrl iref pd clk_out ready cinchclock
cclkwire clk_out 0 50f
xclkload clk_load clk_out load 0 sg13g2_buf_8

.control
save v(clk_out) v(ready) v(pd) v(vdd) v(xdut.clk_int)
stop when time > 101n
tran 40p 800n uic
let supply = v(vdd)[length(time) - 1]
let half = supply / 2
delete all
stop when v(ready) > $&half
resume
let mark = time[length(time) - 1] + 20n
delete all
stop when time > $&mark
resume
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(clk_out) v(ready) v(pd) v(vdd) v(xdut.clk_int)
.endc

.end
