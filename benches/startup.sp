cinchclock start-up testbench

.include macro_fixture.spice

.control
* find the parked operating point by a 2 us transient from the sources, because
* gmin and source stepping miss it at slow and in some mismatch samples
optran 0 0 0 1n 2u 0

save v(pd) v(vdd) v(xdut.clk_int) v(xdut.xcore.p1) v(xdut.xcore.n1)

* release PD with VCTRL at VDD
stop when time > 2n
tran 20p 92n
alter vpd dc = 0
delete all
resume

set wr_singlescale
set wr_vecnames
wrdata wave.txt v(pd) v(xdut.clk_int) v(xdut.xcore.p1) v(xdut.xcore.n1)
.endc

.end
