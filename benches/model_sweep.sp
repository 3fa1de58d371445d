cinchclock model comparison sweep

* The model bench fills in the include lines for each corner.
.include @HEADER@
.include @NETLIST@
.include @STDCELLS@
.include @TOP@
.include @SEQUENCER@

* supplies: macro, bench reference and PD driver, CLK_OUT load
vdd vdd 0 {vdd}
vbench bench 0 {vdd}
vload load 0 {vdd}

* bench reference, 20 uA with 1 pF of pin and wire capacitance
iref bench iref 20u
riref bench iref 10meg
cref iref 0 1p

* control voltage through 1 kOhm into the pin capacitance
vctrl ctrl_source 0 dc {vdd}
rctrl ctrl_source vctrl 1k
cctrl vctrl 0 1p

* PD from a kit buffer on the bench supply
vpd pd_source 0 dc {vdd}
xpdbuf pd pd_source bench 0 sg13g2_buf_1

xdut vdd 0 vctrl iref pd clk_out ready cinchclock

* CLK_OUT load: 50 fF of wire on the pin's net and the buffer, on its own supply
cclkwire clk_out 0 50f
xclkload clk_load clk_out load 0 sg13g2_buf_8

* window marker for the script: the number of the sweep point
vwindow window 0 dc 0
rwindow window 0 1meg

.control
set num_threads=1

* operating point by Newton, falling back to a 1 us transient from the sources
optran 1 1 1 1n 1u 0

save v(vctrl) v(window) v(xdut.clk_int) v(xdut.xcore.p1) v(xdut.xcore.n1)

* release PD at VDD, where the ring starts soonest, then step down
* The bias settles slowest at the bottom of the range, where its mirrors carry
* the least current, so the lower points hold longest. The bench fills in one
* line per point: its VCTRL level, its number for the script and its end time.
* A 50 ps step limit reads the frequencies to about 0.3% of a 20 ps one, in
* two thirds of the time.
stop when time > 2n
tran 50p 600n
alter vpd dc = 0
@POINTS@

set wr_singlescale
set wr_vecnames
wrdata sweep.txt v(vctrl) v(window) v(xdut.clk_int) v(xdut.xcore.p1) v(xdut.xcore.n1)
.endc

.end
