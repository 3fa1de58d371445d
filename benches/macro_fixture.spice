* cinchclock testbench fixture

.include ../spice/cinchclock.spice
.include wake_sequencer.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies: macro, bench reference and PD driver, CLK_OUT load
vdd vdd 0 {vdd}
vbench bench 0 {vdd}
vload load 0 {vdd}

* bench reference, 20 uA with 1 pF of pin and wire capacitance
iref bench iref 20u
* a real reference has a finite output resistance, 10 MOhm here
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
