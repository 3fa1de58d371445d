cinchclock duty-cycle testbench

.include macro_fixture.spice

* window marker for the script: 3 at VDD, 1 at 1.0 GHz, 2 at 0.5 GHz
vwindow window 0 dc 0
rwindow window 0 1meg

* KLU runs the operating point and each time point faster than the sparse solver; it found the
* operating point of every run of this bench, the ten typical samples included, in a lab check
* on the circuit of commit 337b41b, where it lost a slow start-up sample and the span run at
* typical and -40 C; the README's CI section says which runs of this circuit found it
.option klu

* differential ring tap for the searches
bring ring 0 v = v(xdut.xcore.p1) - v(xdut.xcore.n1)
rring ring 0 1meg

.control
* The macro runs at VDD until READY and is read there first, before any VCTRL step, since the
* converter can fall into sub-rate states after a step. The searches then read the ring tap, whose
* frequency times three is the output's, so a converter that drops cycles cannot mislead them; the
* script still refuses a CLK_OUT window more than 1% off its target. The first step, from VDD to
* near 1.0 GHz, stops the ring at fast for about 15 ns, and the ring overshoots while it restarts
* (design notes, "Ring stops after a VCTRL step at fast"); a lab copy of this deck at fast (this
* revision) read 1.14 GHz 28 ns after the step, 0.978 GHz at 40 ns and 0.965 GHz, settled, from
* 60 ns, so the first reading waits 60 ns. Later corrections are small and were read 26 ns after
* their step. In lab step runs at the three corners (circuit of commit 337b41b) the ring came within
* 0.3% of its final frequency 40 ns after the step from 1.0 to 0.5 GHz, except at fast (1.8%),
* which the next correction absorbs. A correction at 0.5 GHz is small and settles in 24 ns. A step
* that reads within 0.5% opens its window at once. The solver tolerance resolves
* the frequency to about 0.5% and the duty cycle to about 0.3 point (design notes).

* operating point by Newton, falling back to a 1 us transient from the sources
optran 1 1 1 1n 1u 0

save v(clk_out) v(ready) v(vdd) v(window) v(ring) v(xdut.sum)

* release PD with VCTRL at VDD
stop when time > 2n
tran 20p 1000n
let supply = v(vdd)[length(time) - 1]
let half = supply / 2
alter vpd dc = 0

* wait for READY, then mark the window at VDD from 4 ns after it, once GATE has opened
delete all
stop when v(ready) > $&half
resume
let mark = time[length(time) - 1] + 4n
delete all
stop when time > $&mark
resume
alter vwindow dc = 3
let mark = mark + 10n
delete all
stop when time > $&mark
resume
alter vwindow dc = 0

* the ring period at VDD sets where each search starts: over the three corners the VCTRL of
* 1.0 GHz and of 0.5 GHz lie within 2 mV of straight lines in 1 / f_top, the output frequency
* at VDD in GHz (signoff sim duty at typical, slow and fast, nominal, this revision: f_top 1.435,
* 1.249 and 1.766 GHz, 1.0 GHz at 0.776, 0.932 and 0.577 V, 0.5 GHz at 0.594, 0.783 and 0.362 V)
let start = mark - 10n
let top_period = 0
meas tran top_period trig v(ring) val=0 rise=1 td=$&start targ v(ring) val=0 rise=2 td=$&start
if top_period <= 0
  echo "search: the ring gave no period at VCTRL = VDD"
  let top_period = 2n
end
let inverse_top = top_period / 3 * 1e9
let guess_1ghz_v = 0.577 + 1.517 * (inverse_top - 0.566)
let guess_500mhz_v = 0.362 + 1.797 * (inverse_top - 0.566)

* search each target by the secant method
let present_v = guess_1ghz_v
if present_v > supply
  let present_v = supply
end
let present_f = 0
let nominal_gain = 3e9
let index = 0
while index < 2
  let target = 1.0e9 / (index + 1)
  if index eq 0
    let steps = 5
    let first_settle = 60n
    let settle = 26n
    let reading = 7n
    let span = 12n
    let above_v = supply
    let known = 0
  else
    let steps = 4
    let first_settle = 40n
    let settle = 24n
    let reading = 14n
    let span = 24n
    let above_v = vctrl_1ghz_v
    let known = 0
  end
  let below_v = 0
  let step = 0
  while step < steps
    alter vctrl dc = $&present_v
    if step eq 0
      let mark = mark + first_settle + reading
    else
      let mark = mark + settle + reading
    end
    delete all
    stop when time > $&mark
    resume

    * read one ring period, which fits down to 0.86 GHz and 0.43 GHz, and wait up to twice
    * for a longer one where none fits
    let start = mark - reading
    let period = 0
    meas tran period trig v(ring) val=0 rise=1 td=$&start targ v(ring) val=0 rise=2 td=$&start
    let wait = 0
    while wait < 2
      if period > 0
        break
      end
      let mark = mark + 12n + wait * 18n
      delete all
      stop when time > $&mark
      resume
      let period = 0
      meas tran period trig v(ring) val=0 rise=1 td=$&start targ v(ring) val=0 rise=2 td=$&start
      let wait = wait + 1
    end
    if period <= 0
      echo "search: the ring gave no period at VCTRL = $&present_v V"
      break
    end
    let present_f = 3 / period
    let step = step + 1
    if abs(present_f / target - 1) < 0.005
      break
    end

    * keep the bracket that the readings give
    if present_f < target
      if present_v > below_v
        let below_v = present_v
      end
    else
      if present_v < above_v
        let above_v = present_v
      end
    end

    * secant of the last two readings, with the gain held within half and twice its nominal
    * value, because the curve is flat near the clamp at fast
    let gain = nominal_gain
    if known > 0
      if abs(present_v - previous_v) > 1m
        let gain = (present_f - previous_f) / (present_v - previous_v)
      end
    end
    if gain < 0.5 * nominal_gain
      let gain = 0.5 * nominal_gain
    end
    if gain > 2 * nominal_gain
      let gain = 2 * nominal_gain
    end
    let next_v = present_v + (target - present_f) / gain

    * bisect where the secant leaves the bracket, and limit each step to 0.2 V
    if below_v > 0
      if next_v <= below_v
        let next_v = (below_v + above_v) / 2
      end
      if next_v >= above_v
        let next_v = (below_v + above_v) / 2
      end
    end
    if next_v < present_v - 0.2
      let next_v = present_v - 0.2
    end
    if next_v > present_v + 0.2
      let next_v = present_v + 0.2
    end
    if next_v < 0.2
      let next_v = 0.2
    end
    if next_v > supply
      let next_v = supply
    end
    let previous_v = present_v
    let previous_f = present_f
    let known = 1
    let present_v = next_v
  end

  * a search that ran out of steps settles at its last level before the window
  if step eq steps
    alter vctrl dc = $&present_v
    let mark = mark + settle
    delete all
    stop when time > $&mark
    resume
  end
  let marker = index + 1
  alter vwindow dc = $&marker
  let mark = mark + span
  delete all
  stop when time > $&mark
  resume
  alter vwindow dc = 0

  if index eq 0
    let vctrl_1ghz_v = present_v
    let steps_1ghz = step

    * start 0.5 GHz on its line, moved by the error of the 1.0 GHz start
    let local_gain = nominal_gain
    if known > 0
      if abs(present_v - previous_v) > 5m
        let local_gain = (present_f - previous_f) / (present_v - previous_v)
      end
    end
    if local_gain < 0.5 * nominal_gain
      let local_gain = 0.5 * nominal_gain
    end
    if local_gain > 2 * nominal_gain
      let local_gain = 2 * nominal_gain
    end
    let next_v = guess_500mhz_v + present_v - guess_1ghz_v
    if next_v < 0.2
      let next_v = 0.2
    end
    let nominal_gain = 0.65 * local_gain
    let present_v = next_v
  else
    let vctrl_500mhz_v = present_v
    let steps_500mhz = step
  end
  let index = index + 1
end
print vctrl_1ghz_v vctrl_500mhz_v steps_1ghz steps_500mhz

set wr_singlescale
set wr_vecnames
wrdata wave.txt v(clk_out) v(window) v(xdut.sum)
.endc

.end
