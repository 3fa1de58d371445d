cinchclock duty loop step response

* The converter and the duty loop on current_amp's loads (two 3 kOhm rsil bars to VDD), with
* a 1.0 GHz differential sine current of 15 uA peak a side on 50 uA, which gives a 90 mV peak
* decision signal. At 150 ns a 4 uA step into a (12 mV of offset) disturbs the duty cycle,
* and the script reads how the loop's filter difference and clk_int's duty recover.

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
istep a 0 pwl(0 0 150n 0 150.1n 4u)
xwa a 0 cparasitic c=13f
xwb b 0 cparasitic c=13f

xi a b clk iref park parkb vdd 0 i2cmos
xd clk a b iref park parkb vdd 0 duty_loop
xwclk clk 0 cparasitic c=10f

.control
save v(clk) v(xd.lp) v(xd.ln)
tran 5p 450n
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(clk) v(xd.lp) v(xd.ln)
.endc

.end
