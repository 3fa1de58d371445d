* Wake sequencer stand-in with a fixed READY

* READY rises 100 ns after the deck releases PD at 2 ns, instead of after the sequencer's count of
* 272 clk_int cycles (about 190 ns at VDD). The wake rows hold the clock within 2% of its final
* frequency by 44 ns at VDD, so the benches that read the running clock after READY see the same
* clock sooner. The wake, power-down, supply, start-up and step benches keep the co-simulated
* sequencer.
.subckt wake_sequencer clk_div8 pd ready vdd vss
vready ready vss pwl(0 0 102n 0 102.04n {vdd})
.ends wake_sequencer
