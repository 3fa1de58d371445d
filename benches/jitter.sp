cinchclock period-jitter estimate

.include ../spice/cinchclock.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies, reference and control as in the macro fixture
vdd vdd 0 {vdd}
vbench bench 0 {vdd}
iref bench iref 20u
* a real reference has a finite output resistance, 10 MOhm here
riref bench iref 10meg
cref iref 0 1p
vctrl ctrl_source 0 dc {vdd}
rctrl ctrl_source vctrl 1k
cctrl vctrl 0 1p
vpd pd_source 0 dc {vdd}
xpdbuf pd pd_source bench 0 sg13g2_buf_1

* the bias path and the running ring
xpark pd park parkb boost vdd 0 park_delay
xv vctrl iref vbn tailb boost park parkb vdd 0 vtoi
xr vbn iref vbp vbp rep rep park parkb vdd 0 replica_bias
xcore vbn vbp tailb sum dump ref park parkb vdd 0 vco_core
xwvbn vbn 0 cparasitic c=10f
xwvbp vbp 0 cparasitic c=10f

* one more delay cell at the balance point, loaded like a ring cell
vcm cm 0 dc 1
vnoise cm noise_in dc 0 ac 1
xcell noise_in cm outp outn vbn vbp park parkb vdd 0 delay_cell
xnext outp outn next_p next_n vbn vbp park parkb vdd 0 delay_cell
xgm outp outn vdd vdd vbn vbp 0 parkb vdd 0 gm_cell

* differential ring tap for the measures
bring ring 0 v = v(xcore.p1) - v(xcore.n1)
rring ring 0 1meg

.control
* The search reads one ring period 18 ns after each step, which resolves the ring frequency
* to about 0.1%, and stops within 0.5% of a third of 1.0 GHz.

* operating point by Newton, falling back to a 1 us transient from the sources
optran 1 1 1 1n 1u 0

save v(vdd) v(ring) v(pd)

* release PD at VDD, where the ring starts soonest at every corner
stop when time > 2n
tran 20p 400n
let supply = v(vdd)[length(time) - 1]
alter vpd dc = 0
let mark = 42n
delete all
stop when time > $&mark
resume
let start = mark - 12n
let period = 0
meas tran period trig v(ring) val=0 rise=1 td=$&start targ v(ring) val=0 rise=3 td=$&start
if period <= 0
  echo "search: the ring gave no period at VCTRL = VDD"
  let period = 1
end
let previous_v = supply
let previous_f = 2 / period

* search a 1.0 GHz output, a third of it on the ring, by the secant method
let target = 1.0e9 / 3
let present_v = 0.72 * supply
let step = 0
while step < 8
  alter vctrl dc = $&present_v
  let mark = mark + 30n
  delete all
  stop when time > $&mark
  resume
  let start = mark - 12n
  let period = 0
  meas tran period trig v(ring) val=0 rise=1 td=$&start targ v(ring) val=0 rise=3 td=$&start
  if period <= 0
    * under two ring periods in 12 ns (a step that landed near the floor): run 12 ns more and
    * take one period in the last 24 ns
    let mark = mark + 12n
    delete all
    stop when time > $&mark
    resume
    let start = mark - 24n
    let period = 0
    meas tran period trig v(ring) val=0 rise=1 td=$&start targ v(ring) val=0 rise=2 td=$&start
    let period = 2 * period
  end
  if period <= 0
    echo "search: the ring gave no period at VCTRL = $&present_v V"
    break
  end
  let present_f = 2 / period
  if abs(present_f / target - 1) < 0.005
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
print vctrl_1ghz_v
let ring_frequency_hz = present_f
print ring_frequency_hz
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(ring)

* noise of the extra cell at the same bias, its input held at the ring's balance point
delete all
op
let balance = v(xcore.p1)
alter vcm dc = $&balance
noise v(outp, outn) vnoise dec 20 1meg 30g
print onoise_total
.endc

.end
