cinchclock crossing probe: the whole output path after release at VCTRL = VDD

* Used for the crossings (doc/crossings.md). The macro is released at 2 ns with VCTRL at VDD,
* and the script reads clk_int, the decision signal a - b, the sum against 1.5 I0, the bias
* nodes and the duty loop's filters over the last 40 ns of a 200 ns run.

.include macro_fixture.spice

.control
* operating point by Newton, falling back to a 1 us transient from the sources; the transient
* alone lost it at fast, 1.08 V and -40 C
optran 1 1 1 1n 1u 0

save v(xdut.clk_int) v(xdut.a) v(xdut.b) v(xdut.sum) v(xdut.ref) v(xdut.vbn) v(xdut.vbp) v(xdut.rep)
+ v(xdut.xd.lp) v(xdut.xd.ln)
stop when time > 2n
tran 20p 200n
alter vpd dc = 0
delete all
resume
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(xdut.clk_int) v(xdut.a) v(xdut.b) v(xdut.sum) v(xdut.ref) v(xdut.vbn)
+ v(xdut.vbp) v(xdut.rep) v(xdut.xd.lp) v(xdut.xd.ln)
.endc

.end
