cinchclock wake-up testbench

.include macro_fixture.spice

* KLU runs the operating point and each time point faster than the sparse solver; it found the
* operating point of every run of this bench in a lab check on the circuit of commit 337b41b,
* where it lost a slow start-up sample and the span run at typical and -40 C; the README's CI
* section says which runs of this circuit found it
.option klu

.control
* Each wake is a transient of its own, so each starts from the parked operating point, the
* state after a long park. The wake at the bottom of the range records 600 ns after release,
* and the script takes the mean frequency of its last 200 ns as settled; the wake at VDD runs to
* 12 ns after READY, which holds the first CLK_OUT pulse and eight clk_int cycles after it, and
* the script takes its last 50 ns. The script refuses a settled window whose two halves differ
* by more than a quarter of the tolerance. At the bottom of the range clk_int runs periods of
* 2.6 to 5.2 ns, so a 50 ps step limit is at most a fiftieth of a period; at VDD the step stays
* at 20 ps, because at 40 ps single periods at the fast top scatter by about 2%, the tolerance.

* operating point by Newton, falling back to a 1 us transient from the sources
optran 1 1 1 1n 1u 0

save v(clk_out) v(ready) v(vdd) v(pd) v(xdut.clk_int) v(xdut.xcore.p1) v(xdut.xcore.n1)
set wr_singlescale
set wr_vecnames

* wake at the bottom of the range
alter vctrl dc = 0.3
stop when time > 5n
tran 50p 605n
let supply = v(vdd)[length(time) - 1]
let half = supply / 2
set vsupply = "$&supply"
set vhalf = "$&half"
alter vpd dc = 0
delete all
resume
wrdata wake_low.txt v(pd) v(xdut.clk_int) v(xdut.xcore.p1) v(xdut.xcore.n1)

* wake at the top of the range, from a new parked operating point, on to READY
alter vpd dc = $vsupply
alter vctrl dc = $vsupply
stop when time > 5n
tran 20p 1u
alter vpd dc = 0
delete all
stop when v(ready) > $vhalf
resume
let mark = time[length(time) - 1] + 12n
delete all
stop when time > $&mark
resume
wrdata wake_high.txt v(clk_out) v(ready) v(pd) v(xdut.clk_int) v(xdut.xcore.p1) v(xdut.xcore.n1)
.endc

.end
