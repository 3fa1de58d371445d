* cinchclock macro

.include vco_core.spice
.include ../build/vtoi.spice
.include ../build/replica_bias.spice
.include ../build/current_amp.spice
.include ../build/i2cmos.spice
.include ../build/park_delay.spice
.include ../build/duty_loop.spice

* The wake_sequencer subcircuit is not defined here. Every testbench defines
* it from the RTL through d_cosim, so this netlist holds transistors and kit
* cells only.

.subckt cinchclock vdd vss vctrl iref pd clk_out ready

* power-down timing
xpark pd park parkb boost vdd vss park_delay

* analog chain: IREF biases only the references that set the frequency (clamp,
* swing, replica sinks); TAILB, made in vtoi, biases the cascodes and the output path
xv vctrl iref vbn tailb boost park parkb vdd vss vtoi
xr vbn iref vbp vbp rep rep park parkb vdd vss replica_bias
xcore vbn vbp tailb sum dump ref park parkb vdd vss vco_core
xa sum dump ref a b tailb parkb vdd vss current_amp
xi a b clk_int tailb park parkb vdd vss i2cmos
xd clk_int a b tailb park parkb vdd vss duty_loop

* estimated wire loads between blocks
xwvbn vbn vss cparasitic c=10f
xwvbp vbp vss cparasitic c=10f
xwtailb tailb vss cparasitic c=10f
xwsum sum vss cparasitic c=5f
xwdump dump vss cparasitic c=5f
xwref ref vss cparasitic c=5f
xwa a vss cparasitic c=3f
xwb b vss cparasitic c=3f
xwclk clk_int vss cparasitic c=10f
xwpark park vss cparasitic c=10f
xwparkb parkb vss cparasitic c=10f

* divide by 8 for the sequencer
xdiv1 q1 q1n clk_int q1n parkb vdd vss sg13g2_dfrbp_1
xdiv2 q2 q2n q1n q2n parkb vdd vss sg13g2_dfrbp_1
xdiv3 clk_div8 q3n q2n q3n parkb vdd vss sg13g2_dfrbp_1
xseq clk_div8 pd ready_seq vdd vss wake_sequencer

* drive the READY port from a kit buffer
xready ready ready_seq vdd vss sg13g2_buf_2

* retime READY into GATE on rising edges of clk_int
* Only the delayed park resets these flops, so a READY that falls with PD
* reaches GATE on a clock edge and the last CLK_OUT pulse stays whole.
xret1 ready_sync ready_sync_n clk_int ready_seq parkb vdd vss sg13g2_dfrbp_1
xret2 gate gate_n clk_int ready_sync parkb vdd vss sg13g2_dfrbp_1

* clock gate
xgate gclk clk_int gate vdd vss sg13g2_lgcp_1

* CLK_OUT driver
* The gate drives only an inv_1, whose fanout into the inv_8 matches the inv_8's fanout into
* the pin's load, so each stage's slow rise is offset by the next stage's fast fall.
xdrv1 gclk_n gclk vdd vss sg13g2_inv_1
xdrv2 clk_out gclk_n vdd vss sg13g2_inv_8
xwgclk gclk vss cparasitic c=2f
xwgclkn gclk_n vss cparasitic c=2f

.ends cinchclock
