cinchclock output phase testbench

.include macro_fixture.spice

.control
* The three phases are read from 80 to 120 ns after release, where the frequency has settled
* within the solver's resolution; the run goes on 3 ns past that window.

* operating point by Newton, falling back to a 1 us transient from the sources
optran 1 1 1 1n 1u 0

save v(pd) v(xdut.clk_int)

* release PD with VCTRL at VDD
stop when time > 2n
tran 20p 125n
alter vpd dc = 0
delete all
resume

set wr_singlescale
set wr_vecnames
wrdata wave.txt v(pd) v(xdut.clk_int)
.endc

.end
