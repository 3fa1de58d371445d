cinchclock model block characterisation

* The model bench fills in the three include lines for each corner.
.include @HEADER@
.include @NETLIST@
.include @WIRES@
.include @STDCELLS@

* supplies and bench reference
vdd vdd 0 {vdd}
vbench bench 0 {vdd}
iref bench iref 20u
riref bench iref 10meg
cref iref 0 1p

* control voltage, and the macro running with PD low
vctrl vctrl 0 dc {vdd}
vpark park 0 dc 0
vparkb parkb 0 dc {vdd}
vboost boost 0 dc 0

* bias chain as in the macro
xv vctrl iref vbn tailb 0 park parkb vdd 0 vtoi
xr vbn iref vbp vbp rep rep park parkb vdd 0 replica_bias

* one delay cell at its balance point, loaded like a ring cell
* Its supply current is the tail current I_cont. The AC source reads the
* output node's capacitance, and the noise source its output noise.
vcm cm 0 dc 1
vnoise cm noise_in dc 0 ac 0
vcell vdd cell_vdd dc 0
xcell noise_in cm outp outn vbn vbp park parkb cell_vdd 0 delay_cell
xnext outp outn next_p next_n vbn vbp park parkb vdd 0 delay_cell
xgm outp outn vdd vdd vbn vbp 0 parkb vdd 0 gm_cell
iprobe 0 outp dc 0 ac 0
cwire_cell outp 0 {wire_avg}
cwire_celln outn 0 {wire_avg}
cwire_pair outp outn {wire_pair}

* the drawn core, extracted, with its bias held at the vtoi's and the
* replica's DC levels, parked at first and released at 1 ns
vrbn ring_vbn 0 dc 0.6
vrbp ring_vbp 0 dc 0.3
vrtail ring_tailb 0 dc 0.55
vrpark ring_park 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
vrparkb ring_parkb 0 pwl(0 0 1n 0 1.05n {vdd})
xcore ring_vbn ring_vbp ring_tailb sum dump ref ring_park ring_parkb vdd 0 vco_core
xa sum dump ref a b ring_tailb ring_parkb vdd 0 current_amp
ca a 0 3f
cb b 0 3f

* clock gate, CLK_OUT driver and load, fed by a clean clock from a kit inverter
* The clock stays low until its own run, so the ring runs take long steps.
vclk clk_source 0 pulse(0 {vdd} 1 50p 50p 0.45n 1n)
xclkinv clk_int clk_source vdd 0 sg13g2_inv_2
vgate gate 0 dc {vdd}
xgate gclk clk_int gate vdd 0 sg13g2_lgcp_1
xdrv1 gclk_n gclk vdd 0 sg13g2_inv_1
xdrv2 clk_out gclk_n vdd 0 sg13g2_inv_8
cwire clk_out 0 50f
xload clk_load clk_out vdd 0 sg13g2_buf_8

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let supply = @VDD@

* transfer at 5% more supply first, then at VDD
save v(vctrl) i(vcell) v(rep) v(vbp) v(vbn)
let raised = 1.05 * supply
alter vdd dc = $&raised
alter vparkb dc = $&raised
dc vctrl 0 $&raised 0.01
wrdata transfer_raised.txt i(vcell) v(rep) v(vbp) v(vbn)
destroy all
alter vdd dc = $&supply
alter vparkb dc = $&supply
dc vctrl 0 $&supply 0.01
wrdata transfer.txt i(vcell) v(rep) v(vbp) v(vbn)

* five points: VCTRL = 0.3 V, 15, 40 and 70% of the way from the floor
* current to the clamp, and VCTRL = VDD
let floor = i(vcell)[0]
let top = i(vcell)[length(i(vcell)) - 1]
let first = floor + 0.15 * (top - floor)
let second = floor + 0.4 * (top - floor)
let third = floor + 0.7 * (top - floor)
meas dc level_first when i(vcell)=$&first
meas dc level_second when i(vcell)=$&second
meas dc level_third when i(vcell)=$&third
set levels = ( 0.3 $&level_first $&level_second $&level_third $&supply )
set longest = $&level_first
set upper = $&level_third
destroy all

* at each point: the balanced cell's node capacitance and output noise, then
* the drawn ring at the same bias
* The ring starts from its park, and the lower points run longer, so that
* each gives at least three whole periods after its first.
save all
foreach level $levels
  alter vctrl dc = $level
  op
  let balance = v(outp)
  alter vcm dc = $&balance
  op
  let bias_n = v(vbn)
  let bias_p = v(vbp)
  let bias_t = v(tailb)
  alter vrbn dc = $&bias_n
  alter vrbp dc = $&bias_p
  alter vrtail dc = $&bias_t
  alter iprobe ac = 1
  ac lin 1 5g 5g
  let capacitance = imag(1 / v(outp)) / (2 * pi * 5e9)
  echo "cell_capacitance $level $&capacitance"
  destroy all
  alter iprobe ac = 0
  alter vnoise ac = 1
  noise v(outp, outn) vnoise dec 10 1meg 30g
  let total = onoise_total
  echo "cell_noise $level $&total"
  destroy all
  alter vnoise ac = 0
  save v(xcore.p1) v(xcore.n1) i(vcell) v(rep)
  if $level < 0.31
    tran 20p 110n
  else
    if $level <= $longest
      tran 20p 60n
    else
      tran 20p 20n
    end
  end
  set file = ring_$level
  wrdata $file v(xcore.p1) v(xcore.n1) i(vcell) v(rep)
  echo "ring_point $level"
  destroy all

  * the ring at 5% more supply, biased by the vtoi and the replica at that
  * supply, at the point of 70% of the current
  if $level = $upper
    alter vdd dc = $&raised
    alter vparkb dc = $&raised
    save all
    op
    let raised_n = v(vbn)
    let raised_p = v(vbp)
    let raised_t = v(tailb)
    alter vrbn dc = $&raised_n
    alter vrbp dc = $&raised_p
    alter vrtail dc = $&raised_t
    destroy all
    save v(xcore.p1) v(xcore.n1) i(vcell) v(rep)
    tran 20p 20n
    wrdata ring_raised v(xcore.p1) v(xcore.n1) i(vcell) v(rep)
    destroy all
    alter vdd dc = $&supply
    alter vparkb dc = $&supply
  end
  save all
end

* clock gate and buffer at 1.0 GHz, with the ring held in its park
alter @vrpark[pwl] = [ 0 $&supply 1 $&supply ]
alter @vrparkb[pwl] = [ 0 0 1 0 ]
alter @vclk[pulse] = [ 0 $&supply 0.5n 50p 50p 0.45n 1n ]
save v(clk_int) v(clk_out)
tran 5p 6n
wrdata gate v(clk_int) v(clk_out)
.endc

.end
