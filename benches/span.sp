cinchclock span testbench

.include macro_fixture.spice

.control
* CLK_OUT is read over at least twelve cycles at each end: from 10 ns after READY at VDD, and
* from 70 ns after the step at 0.3 V, where twelve cycles at the lowest floor of any corner
* (0.17 GHz) take 72 ns. The script takes whole ring periods, so the three output phases weigh
* equally. The solver tolerance resolves the frequency to about 0.5% (design notes).

* operating point by Newton, falling back to a 1 us transient from the sources
optran 1 1 1 1n 1u 0

save v(clk_out) v(ready) v(vctrl) v(vdd)

* release PD with VCTRL at VDD
stop when time > 2n
tran 40p 800n
let supply = v(vdd)[length(time) - 1]
let half = supply / 2
alter vpd dc = 0
delete all

* wait for READY, then hold the top of the range
stop when v(ready) > $&half
resume
let mark = time[length(time) - 1] + 24n
delete all
stop when time > $&mark
resume

* step VCTRL to 0.3 V and read the floor
alter vctrl dc = 0.3
let mark = mark + 145n
delete all
stop when time > $&mark
resume

set wr_singlescale
set wr_vecnames
wrdata wave.txt v(clk_out) v(ready) v(vctrl)
.endc

.end
