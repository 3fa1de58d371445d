cinchclock wake-up testbench

.include macro_fixture.spice

.control
* find the parked operating point by a 2 us transient from the sources, because
* gmin and source stepping miss it at slow and in some mismatch samples
optran 0 0 0 1n 2u 0

save v(clk_out) v(ready) v(vctrl) v(pd) v(vdd) v(xdut.clk_int) v(xdut.xcore.p1) v(xdut.xcore.n1)

* first wake at the bottom of the range
alter vctrl dc = 0.3
stop when time > 5n
tran 20p 1400n
let supply = v(vdd)[length(time) - 1]
let half = supply / 2
alter vpd dc = 0
delete all
stop when time > 205n
resume

* park again and move VCTRL to VDD
alter vpd dc = $&supply
alter vctrl dc = $&supply
delete all
stop when time > 265n
resume

* second wake at the top of the range, on to READY and the first CLK_OUT pulses
alter vpd dc = 0
delete all
stop when v(ready) > $&half
resume
let mark = time[length(time) - 1] + 20n
delete all
stop when time > $&mark
resume

set wr_singlescale
set wr_vecnames
wrdata wave.txt v(clk_out) v(ready) v(vctrl) v(pd) v(xdut.clk_int) v(xdut.xcore.p1) v(xdut.xcore.n1)
.endc

.end
