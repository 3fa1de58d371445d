cinchclock function testbench

.include macro_fixture.spice

* KLU runs the operating point and each time point faster than the sparse solver; it found the
* operating point of every run of this bench in a lab check on the circuit of commit 337b41b,
* where it lost a slow start-up sample and the span run at typical and -40 C; the README's CI
* section says which runs of this circuit found it
.option klu

.control
* CLK_OUT and the ring tap are compared over at least twelve output cycles at each end: from
* 10 ns after READY at VDD, and from 70 ns after the step at 0.3 V, where twelve cycles at the
* lowest floor of any corner (0.17 GHz) take 72 ns. Both clocks come from one run, so the
* solver tolerance moves them together and the ratio resolves to about 0.1%.

* operating point by Newton, falling back to a 1 us transient from the sources
optran 1 1 1 1n 1u 0

save v(clk_out) v(ready) v(vctrl) v(vdd) v(xdut.xcore.p1) v(xdut.xcore.n1)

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

* step VCTRL to 0.3 V
alter vctrl dc = 0.3
let mark = mark + 145n
delete all
stop when time > $&mark
resume

set wr_singlescale
set wr_vecnames
wrdata wave.txt v(clk_out) v(ready) v(vctrl) v(xdut.xcore.p1) v(xdut.xcore.n1)
.endc

.end
