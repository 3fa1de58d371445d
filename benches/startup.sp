cinchclock start-up testbench

.include macro_fixture.spice

.control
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
