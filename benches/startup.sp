cinchclock start-up testbench

.include macro_fixture.spice

.control
* The settled frequency is read from 60 ns after release to 78 ns, over at least twelve clk_int
* cycles in whole ring periods, which fit down to about 0.7 GHz. The solver tolerance resolves
* it to about 0.5% (design notes).

* operating point by Newton, falling back to a 1 us transient from the sources
optran 1 1 1 1n 1u 0

save v(pd) v(xdut.clk_int) v(xdut.xcore.p1) v(xdut.xcore.n1)

* release PD with VCTRL at VDD
stop when time > 2n
tran 40p 80n
alter vpd dc = 0
delete all
resume

set wr_singlescale
set wr_vecnames
wrdata wave.txt v(pd) v(xdut.clk_int) v(xdut.xcore.p1) v(xdut.xcore.n1)
.endc

.end
