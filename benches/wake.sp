cinchclock wake-up testbench

.include macro_fixture.spice

* KLU runs the operating point and each time point faster than the sparse solver; it found the
* operating point of every run of this bench in a lab check on the circuit of commit 337b41b,
* where it lost a slow start-up sample and the span run at typical and -40 C; the README's CI
* section says which runs of this circuit found it
.option klu

.control
* The first wake runs 200 ns at the floor, so that a settling time up to the 150 ns limit still
* leaves the ten settled cycles that the script averages; the second runs to 12 ns after READY,
* which holds the first CLK_OUT pulse and eight clk_int cycles after it. Edge times resolve to a
* few ps, and the settling times to one output cycle. The step stays at 20 ps, because at 40 ps
* single periods at the fast top scatter by about 2%, the settling tolerance.

* operating point by Newton, falling back to a 1 us transient from the sources
optran 1 1 1 1n 1u 0

save v(clk_out) v(ready) v(vdd) v(pd) v(xdut.clk_int) v(xdut.xcore.p1) v(xdut.xcore.n1)

* first wake at the bottom of the range
alter vctrl dc = 0.3
stop when time > 5n
tran 20p 800n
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
let mark = time[length(time) - 1] + 12n
delete all
stop when time > $&mark
resume

set wr_singlescale
set wr_vecnames
wrdata wave.txt v(clk_out) v(ready) v(pd) v(xdut.clk_int) v(xdut.xcore.p1) v(xdut.xcore.n1)
.endc

.end
