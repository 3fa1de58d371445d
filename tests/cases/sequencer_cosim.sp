Wake sequencer co-simulation smoke test

.param vdd=1.2
.param tclk=8n
.param tedge=100p
.param tpd_fall={5*tclk}
.param tpd_rise={90*tclk}
.param tstop={96*tclk}
.csparam tclk={tclk}
.csparam tpd_fall={tpd_fall}
.csparam tpd_rise={tpd_rise}
.csparam tstop={tstop}
.csparam supply={vdd}
.csparam vhalf={0.5*vdd}

.include $ROOT/benches/wake_sequencer.spice

* Supply and load
vsupply vdd 0 {vdd}
cready ready 0 5f

* Clock through a resistor, rising edges at (k + 0.5) * tclk
vclock clock_source 0 pulse(0 {vdd} {0.5*tclk-0.5*tedge} {tedge} {tedge} {0.5*tclk-tedge} {tclk})
rclock clock_source clk_div8 1k
cclock clk_div8 0 20f

* PD high, low, high, changing halfway between clock edges
vpd pd 0 pwl(0 {vdd} {tpd_fall} {vdd} {tpd_fall+tedge} 0 {tpd_rise} 0 {tpd_rise+tedge} {vdd})

xsequencer clk_div8 pd ready vdd 0 wake_sequencer

.control
set num_threads=1
let run = 0

foreach period 8n 13n
  alterparam tclk=$period
  reset
  tran 20p $&tstop 0 50p

  let run = run + 1
  echo "run = $&run"
  echo "tclk = $&tclk"
  echo "supply = $&supply"

  * Find the PD and READY edges
  meas tran pd_fall when v(pd)=$&vhalf fall=1
  meas tran pd_rise when v(pd)=$&vhalf rise=1
  meas tran ready_rise when v(ready)=$&vhalf rise=1
  meas tran ready_fall when v(ready)=$&vhalf fall=1

  * Count clock rising edges from PD falling to READY rising
  let samples = length(time)
  let last = samples - 1
  let before = samples - 2
  let clock_high = v(clk_div8) gt vhalf
  let rising = clock_high[1,$&last] * (1 - clock_high[0,$&before])
  let after_pd = time[1,$&last] gt pd_fall
  let before_ready = time[1,$&last] lt ready_rise
  let counted = rising * after_pd * before_ready
  let wake_edges = mean(counted) * length(counted)

  * Check READY levels in every phase
  let pd_settled = pd_rise + 1n
  let ready_settled = ready_rise + 1n
  meas tran ready_max_first_pd max v(ready) from=0 to=$&pd_fall
  meas tran ready_min_awake min v(ready) from=$&ready_settled to=$&pd_rise
  meas tran ready_max_second_pd max v(ready) from=$&pd_settled to=$&tstop

  let wake_time = ready_rise - pd_fall
  let wake_cycles = wake_time / tclk
  let sleep_delay = ready_fall - pd_rise
  echo "wake_time = $&wake_time"
  echo "wake_edges = $&wake_edges"
  echo "wake_cycles = $&wake_cycles"
  echo "sleep_delay = $&sleep_delay"
  echo "ready_max_first_pd = $&ready_max_first_pd"
  echo "ready_min_awake = $&ready_min_awake"
  echo "ready_max_second_pd = $&ready_max_second_pd"
end

echo "runs = $&run"
quit
.endc

.end
