cinchclock duty loop step response

* The converter and the duty loop on current_amp's loads (two 3 kOhm rsil bars to VDD), with
* a 1.0 GHz differential sine current of 15 uA peak a side on 50 uA, which gives a 90 mV peak
* decision signal. At 900 ns a 1 uA step into a (3 mV of offset, a third of the loop's range)
* disturbs the duty cycle, and the script reads how clk_int's duty recovers. The loop's filters
* start far from their working level and take about 800 ns to settle (200 kOhm and 0.9 pF), and
* a larger step would drive the loop to the end of its range.

.include ../build/i2cmos.spice
.include ../build/duty_loop.spice

vdd vdd 0 {vdd}
vbench bench 0 {vdd}
iref bench iref 20u
* a real reference has a finite output resistance, 10 MOhm here
riref bench iref 10meg
cref iref 0 1p
vpark park 0 0
vparkb parkb 0 {vdd}

* the IREF diode, as in vtoi: two 2u/4u units
xm1 iref iref 0 0 sg13_lv_nmos w=2u l=4u ng=1 m=1
xm2 iref iref 0 0 sg13_lv_nmos w=2u l=4u ng=1 m=1

* current_amp's loads and its signal currents
xra vdd a 0 rsil w=0.5u l=214u m=1 b=0
xrb vdd b 0 rsil w=0.5u l=214u m=1 b=0
ia a 0 sin(50u 15u 1g 0 0 0)
ib b 0 sin(50u 15u 1g 0 0 180)
istep a 0 pwl(0 0 900n 0 900.1n 1u)
xwa a 0 cparasitic c=13f
xwb b 0 cparasitic c=13f

xi a b clk iref park parkb vdd 0 i2cmos
xd clk a b iref park parkb vdd 0 duty_loop
xwclk clk 0 cparasitic c=10f

.control
save v(clk) v(xd.lp) v(xd.ln)
tran 10p 1500n
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(clk) v(xd.lp) v(xd.ln)
.endc

.end
