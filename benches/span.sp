cinchclock span testbench

.include macro_fixture.spice

.control
* find the parked operating point by a 2 us transient from the sources, because
* gmin and source stepping miss it at slow and in some mismatch samples
optran 0 0 0 1n 2u 0

save v(clk_out) v(ready) v(vctrl) v(pd) v(vdd) v(xdut.clk_int)

* release PD with VCTRL at VDD
stop when time > 2n
tran 20p 1200n
let supply = v(vdd)[length(time) - 1]
let half = supply / 2
alter vpd dc = 0
delete all

* wait for READY, then hold the top of the range
stop when v(ready) > $&half
resume
let mark = time[length(time) - 1] + 40n
delete all
stop when time > $&mark
resume

* step VCTRL to 0.3 V and let the floor settle
alter vctrl dc = 0.3
let mark = mark + 200n
delete all
stop when time > $&mark
resume

set wr_singlescale
set wr_vecnames
wrdata wave.txt v(clk_out) v(ready) v(vctrl) v(pd) v(xdut.clk_int)
.endc

.end
