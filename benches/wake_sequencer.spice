* Wake sequencer co-simulation model

* The supply parameter vdd must be set by the calling deck. The vdd pin sets
* no level, so the bridges follow the parameter and not the node.
.subckt wake_sequencer clk_div8 pd ready vdd vss

* Convert inputs to digital
abridge_in [%vd(clk_div8 vss) %vd(pd vss)] [clk_digital pd_digital] wake_input
.model wake_input adc_bridge
+ in_low={0.3*vdd} in_high={0.7*vdd}
+ rise_delay=1p fall_delay=1p

* Run the compiled RTL
* Input order is [clk_div8 pd], matching in[1] and in[0] of the wrapper.
* The library path must stay on the .model line itself, because ngspice
* lower-cases quoted strings on continuation lines.
* Place only one instance in a circuit. A second one crashes ngspice with a
* duplicate irreversible value, and with its own value it still shares the
* library's output state, so its READY never changes.
asequencer [clk_digital pd_digital] [ready_digital] wake_rtl
.model wake_rtl d_cosim simulation="$ROOT/build/rtl/wake_sequencer_cosim.so"
+ delay=100p irreversible=1

* Drive READY
abridge_out [ready_digital] [%vd(ready vss)] wake_output
.model wake_output dac_bridge
+ out_low=0 out_high={vdd} out_undef={0.5*vdd}
+ input_load=1f t_rise=40p t_fall=40p

.ends wake_sequencer
