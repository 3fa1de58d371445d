cinchclock supply-current testbench

.include macro_fixture.spice

* KLU runs the operating point and each time point faster than the sparse solver; it found the
* operating point of every run of this bench in a lab check on the circuit of commit 337b41b,
* where it lost a slow start-up sample and the span run at typical and -40 C; the README's CI
* section says which runs of this circuit found it
.option klu

* window marker for the script: 1 at 1.0 GHz, 3 at the same VCTRL with VDD 5% higher
vwindow window 0 dc 0
rwindow window 0 1meg

.control
* The search runs on clk_int from 100 ns after release, while the sequencer counts towards
* READY. The supply current is averaged over whole ring periods of CLK_OUT in a
* 16 ns window from 5 ns after READY, and the frequency after the VDD step is read after 40 ns,
* over a 14 ns window.

* operating point by Newton, falling back to a 1 us transient from the sources
optran 1 1 1 1n 1u 0

save v(clk_out) v(ready) v(vdd) v(window) v(xdut.clk_int) i(vdd)

* release PD with VCTRL at VDD
stop when time > 2n
tran 20p 1000n
let supply = v(vdd)[length(time) - 1]
let half = supply / 2
alter vpd dc = 0

* frequency at VDD, 100 ns after release, once the bias and the duty loop have settled
let mark = 102n
delete all
stop when time > $&mark
resume
let start = mark - 8n
let period = 0
meas tran period trig v(xdut.clk_int) val=$&half rise=1 td=$&start targ v(xdut.clk_int) val=$&half rise=4 td=$&start
if period <= 0
  echo "search: clk_int gave no period at VCTRL = VDD"
  let period = 1
end
let previous_v = supply
let previous_f = 3 / period
let guess = 0.65 * supply

* search 1.0 GHz by the secant method on clk_int
let index = 0
while index < 1
  let target = 1.0e9 / (index + 1)
  let present_v = guess
  let step = 0
  while step < 8
    alter vctrl dc = $&present_v
    let mark = mark + 30n
    delete all
    stop when time > $&mark
    resume
    let start = mark - 12n
    let period = 0
    meas tran period trig v(xdut.clk_int) val=$&half rise=1 td=$&start targ v(xdut.clk_int) val=$&half rise=4 td=$&start
    if period <= 0
      * under three cycles in 12 ns (a step that landed near the floor): run 12 ns more and
      * take one cycle in the last 24 ns, which reads down to about 0.08 GHz
      let mark = mark + 12n
      delete all
      stop when time > $&mark
      resume
      let start = mark - 24n
      let period = 0
      meas tran period trig v(xdut.clk_int) val=$&half rise=1 td=$&start targ v(xdut.clk_int) val=$&half rise=2 td=$&start
      let period = 3 * period
    end
    if period <= 0
      echo "search: clk_int gave no period at VCTRL = $&present_v V"
      break
    end
    let present_f = 3 / period
    if abs(present_f / target - 1) < 0.004
      break
    end
    if present_f = previous_f
      echo "search: no frequency change between two steps"
      break
    end
    let next_v = present_v + (target - present_f) * (present_v - previous_v) / (present_f - previous_f)
    let previous_v = present_v
    let previous_f = present_f
    let present_v = next_v

    * limit each step to 0.15 V, because the curve is flat near the clamp at fast
    if present_v < previous_v - 0.15
      let present_v = previous_v - 0.15
    end
    if present_v > previous_v + 0.15
      let present_v = previous_v + 0.15
    end
    if present_v < 0.2
      let present_v = 0.2
    end
    if present_v > supply
      let present_v = supply
    end
    let step = step + 1
  end
  let vctrl_1ghz_v = present_v
  let index = index + 1
end
print vctrl_1ghz_v

* wait for READY with at least 30 ns to settle at the value found
alter vctrl dc = $&vctrl_1ghz_v
let mark = mark + 30n
delete all
stop when time > $&mark
resume
delete all
stop when v(ready) > $&half
resume

* mark the 1.0 GHz window from 5 ns after READY, once GATE has opened
let mark = time[length(time) - 1] + 5n
delete all
stop when time > $&mark
resume
alter vwindow dc = 1
let mark = mark + 16n
delete all
stop when time > $&mark
resume
alter vwindow dc = 0

* step VDD up by 5% and mark a second window at the same VCTRL
let stepped = supply * 1.05
alter vdd dc = $&stepped
let mark = mark + 40n
delete all
stop when time > $&mark
resume
alter vwindow dc = 3
let mark = mark + 14n
delete all
stop when time > $&mark
resume
alter vwindow dc = 0

set wr_singlescale
set wr_vecnames
wrdata wave.txt v(clk_out) v(window) i(vdd)
.endc

.end
