cinchclock power-down testbench

.include macro_fixture.spice

* PD rises this fraction of a clk_int period after a rising edge
.param pd_phase=0.1
vphase phase 0 dc {pd_phase}
rphase phase 0 1meg

.control
* PD is timed from eight clk_int cycles read in the 12 ns before the launch, and the supply is
* read 110 to 130 ns after PD rises, once the park has settled.

* operating point by Newton, falling back to a 1 us transient from the sources
optran 1 1 1 1n 1u 0

save v(clk_out) v(ready) v(pd) v(vdd) v(phase) i(vdd) v(xdut.clk_int)

* release PD with VCTRL at VDD
stop when time > 2n
tran 20p 800n
let supply = v(vdd)[length(time) - 1]
let half = supply / 2
let fraction = v(phase)[0]
alter vpd dc = 0
delete all

* run on past READY, then time the PD edge from the clock
stop when v(ready) > $&half
resume
let mark = time[length(time) - 1] + 22n
delete all
stop when time > $&mark
resume
let start = mark - 12n
meas tran period trig v(xdut.clk_int) val=$&half rise=1 td=$&start targ v(xdut.clk_int) val=$&half rise=9 td=$&start
meas tran edge when v(xdut.clk_int)=$&half rise=9 td=$&start
let cycle = period / 8
let cycles = ceil((mark - edge) / cycle) + 1
let launch = edge + (cycles + fraction) * cycle
delete all
stop when time > $&launch
resume

* raise PD and read the supply after the park has settled
alter vpd dc = $&supply
let mark = launch + 135n
delete all
stop when time > $&mark
resume

set wr_singlescale
set wr_vecnames
wrdata wave.txt v(clk_out) v(ready) v(pd) i(vdd)
.endc

.end
