cinchclock linearity testbench

.include macro_fixture.spice

* KLU runs the operating point and each time point faster than the sparse solver; it found the
* operating point of every run of this bench in a lab check on the circuit of commit 337b41b,
* where it lost a slow start-up sample and the span run at typical and -40 C; the README's CI
* section says which runs of this circuit found it
.option klu

* window marker for the script: the number of the sweep point
vwindow window 0 dc 0
rwindow window 0 1meg

.control
* Each 15 mV point settles 12 ns and is read over the last 8 ns of its 20 ns window. The sweep
* runs on clk_int, so it needs no READY, and it stops once the clock passes the top of the
* span, above the band that the fit uses.

* operating point by Newton, falling back to a 1 us transient from the sources
optran 1 1 1 1n 1u 0

save v(vctrl) v(vdd) v(window) v(xdut.clk_int)

* release PD at the bottom of the sweep
alter vctrl dc = 0.55
stop when time > 2n
tran 40p 800n
let supply = v(vdd)[length(time) - 1]
let half = supply / 2
alter vpd dc = 0
let mark = 30n
delete all
stop when time > $&mark
resume

* step VCTRL up until the clock passes 1.0 GHz
let level = 0.55
let point = 1
let frequency = 0
while frequency < 1.0e9
  alter vwindow dc = $&point
  let mark = mark + 20n
  delete all
  stop when time > $&mark
  resume
  let start = mark - 8n
  meas tran period trig v(xdut.clk_int) val=$&half rise=1 td=$&start targ v(xdut.clk_int) val=$&half rise=3 td=$&start
  let frequency = 2 / period
  let level = level + 0.015
  if level > supply
    break
  end
  alter vctrl dc = $&level
  let point = point + 1
end
alter vwindow dc = 0

set wr_singlescale
set wr_vecnames
wrdata wave.txt v(vctrl) v(window) v(xdut.clk_int)
.endc

.end
