cinchclock power-down testbench

.include macro_fixture.spice

* KLU runs the operating point and each time point faster than the sparse solver; it found the
* operating point of every run of this bench in a lab check on the circuit of commit 337b41b,
* where it lost a slow start-up sample and the span run at typical and -40 C; the README's CI
* section says which runs of this circuit found it
.option klu

* PD rises this fraction of a clk_int period after a rising edge
.param pd_phase=0.1
vphase phase 0 dc {pd_phase}
rphase phase 0 1meg

* the run ends this long after PD rises; the supply current needs the full 135 ns
.param pd_hold=135n
vhold hold 0 dc {pd_hold}
rhold hold 0 1meg

.control
* PD is timed from eight clk_int cycles read in the 12 ns before the launch, and the supply is
* read 110 to 130 ns after PD rises, once the park has settled. The late phases judge only the
* last pulse and the runts, so they hold 40 ns after PD, past the park (about 20 ns at typical).

* operating point by Newton, falling back to a 1 us transient from the sources
optran 1 1 1 1n 1u 0

save v(clk_out) v(ready) v(pd) v(vdd) v(phase) v(hold) i(vdd) v(xdut.clk_int)

* release PD with VCTRL at VDD
stop when time > 2n
tran 40p 800n
let supply = v(vdd)[length(time) - 1]
let half = supply / 2
let fraction = v(phase)[0]
let held = v(hold)[0]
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

* raise PD and hold through the park
alter vpd dc = $&supply
let mark = launch + held
delete all
stop when time > $&mark
resume

set wr_singlescale
set wr_vecnames
wrdata wave.txt v(clk_out) v(ready) v(pd) v(hold) i(vdd)
.endc

.end
