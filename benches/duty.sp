cinchclock duty-cycle testbench

.include macro_fixture.spice

* window marker for the script: 1 at 1.0 GHz, 2 at 0.5 GHz
vwindow window 0 dc 0
rwindow window 0 1meg

.control
* The 1.0 GHz search runs on clk_int from 100 ns after release, while the sequencer counts
* towards READY, and its CLK_OUT window follows READY; the 0.5 GHz search and its window follow,
* so that the window is read before the frequency drifts from the value found. Each search step
* settles 18 ns and reads three cycles (one ring period, so the three output phases weigh
* equally); a search stops within 0.4% and the script refuses a window more than 1% off. The
* solver tolerance resolves the frequency to about 0.5% and the duty cycle to about 0.3 point
* (design notes).

* operating point by Newton, falling back to a 1 us transient from the sources
optran 1 1 1 1n 1u 0

save v(clk_out) v(ready) v(vdd) v(window) v(xdut.clk_int) v(xdut.sum)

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

* search each target by the secant method on clk_int
let index = 0
while index < 2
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
  alter vctrl dc = $&present_v
  if step > 7
    let mark = mark + 30n
    delete all
    stop when time > $&mark
    resume
  end
  if index eq 0
    let vctrl_1ghz_v = present_v

    * wait for READY, then mark the 1.0 GHz window from 5 ns after it, once GATE has opened
    delete all
    stop when v(ready) > $&half
    resume
    let mark = time[length(time) - 1] + 5n
    delete all
    stop when time > $&mark
    resume
    alter vwindow dc = 1
    let mark = mark + 14n
    delete all
    stop when time > $&mark
    resume
    alter vwindow dc = 0
    let guess = present_v - 0.19
  else
    let vctrl_500mhz_v = present_v

    * mark the 0.5 GHz window
    alter vwindow dc = 2
    let mark = mark + 24n
    delete all
    stop when time > $&mark
    resume
    alter vwindow dc = 0
  end
  let index = index + 1
end
print vctrl_1ghz_v vctrl_500mhz_v

set wr_singlescale
set wr_vecnames
wrdata wave.txt v(clk_out) v(window) v(xdut.sum)
.endc

.end
