v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {i2cmos: pre-amp, common-gate fold, current-loaded gain and CMOS clock driver} 40 -260 0 0 0.6 0.6 {}
T {pre-amp, 80 uA from the reference} 420 -170 0 0 0.4 0.4 {}
T {0.8 um2 each, sets the offset} 430 100 0 0 0.25 0.25 {}
T {matched to M1a} 760 100 0 0 0.25 0.25 {}
T {park switch} 1090 100 0 0 0.25 0.25 {}
T {3 kOhm, pole above 4 GHz with the fold load} 1420 100 0 0 0.25 0.25 {}
T {matched to R1a} 1750 100 0 0 0.25 0.25 {}
T {10 uA unit of the reference} 430 440 0 0 0.25 0.25 {}
T {fold gate bias from the pre-amp common mode} 420 510 0 0 0.4 0.4 {}
T {one fold finger, 5 uA} 430 780 0 0 0.25 0.25 {}
T {one fold finger, 5 uA} 760 780 0 0 0.25 0.25 {}
T {park switch} 1090 780 0 0 0.25 0.25 {}
T {10 uA unit} 1420 780 0 0 0.25 0.25 {}
T {turns the fold off in park} 1750 780 0 0 0.25 0.25 {}
T {common-gate fold into nmos mirrors, y up from o1p and down from o1n} 420 850 0 0 0.4 0.4 {}
T {three fingers, 15 uA} 430 1120 0 0 0.25 0.25 {}
T {matched to Mcy} 760 1120 0 0 0.25 0.25 {}
T {mirror diode, 15 uA/um} 1090 1120 0 0 0.25 0.25 {}
T {mirror output} 1420 1120 0 0 0.25 0.25 {}
T {park pull-down} 1750 1120 0 0 0.25 0.25 {}
T {park pull-down} 2080 1120 0 0 0.25 0.25 {}
T {mirror image for yb} 420 1190 0 0 0.4 0.4 {}
T {three fingers, 15 uA} 430 1460 0 0 0.25 0.25 {}
T {matched to Mcyb} 760 1460 0 0 0.25 0.25 {}
T {mirror diode} 1090 1460 0 0 0.25 0.25 {}
T {mirror output} 1420 1460 0 0 0.25 0.25 {}
T {park pull-down} 1750 1460 0 0 0.25 0.25 {}
T {park pull-down} 2080 1460 0 0 0.25 0.25 {}
T {pmos current-source bias, 10 uA} 420 1530 0 0 0.4 0.4 {}
T {diode, long for output resistance} 430 1800 0 0 0.25 0.25 {}
T {park switch} 760 1800 0 0 0.25 0.25 {}
T {10 uA unit} 1090 1800 0 0 0.25 0.25 {}
T {turns every source off in park} 1420 1800 0 0 0.25 0.25 {}
T {transimpedance stages, 20 uA each} 420 1870 0 0 0.4 0.4 {}
T {10 uA} 430 2140 0 0 0.25 0.25 {}
T {10 uA} 760 2140 0 0 0.25 0.25 {}
T {same density as Mdn, so y sits on the mirror level} 1090 2140 0 0 0.25 0.25 {}
T {feedback, about 20 kOhm over corners} 1420 2140 0 0 0.25 0.25 {}
T {park pull-down} 1750 2140 0 0 0.25 0.25 {}
T {10 uA} 2080 2140 0 0 0.25 0.25 {}
T {10 uA} 2410 2140 0 0 0.25 0.25 {}
T {matched to Ma1} 2740 2140 0 0 0.25 0.25 {}
T {matched to Mf1} 3070 2140 0 0 0.25 0.25 {}
T {park pull-down} 3400 2140 0 0 0.25 0.25 {}
T {current-loaded gain stages, 15 uA each} 420 2210 0 0 0.4 0.4 {}
T {15 uA} 430 2480 0 0 0.25 0.25 {}
T {same density as Ma1, balanced at the y1 level} 760 2480 0 0 0.25 0.25 {}
T {park pull-up, so clk parks low} 1090 2480 0 0 0.25 0.25 {}
T {15 uA} 1420 2480 0 0 0.25 0.25 {}
T {matched to Ma2} 1750 2480 0 0 0.25 0.25 {}
T {park pull-up} 2080 2480 0 0 0.25 0.25 {}
T {inverters with keepers, switched off in park} 420 2550 0 0 0.4 0.4 {}
T {small, the keepers must steer it} 430 2820 0 0 0.25 0.25 {}
T {ratio 2 for a mid-rail threshold} 760 2820 0 0 0.25 0.25 {}
T {matched to Mi3p} 1090 2820 0 0 0.25 0.25 {}
T {matched to Mi3n} 1420 2820 0 0 0.25 0.25 {}
T {keeper switch} 1750 2820 0 0 0.25 0.25 {}
T {holds the keeper rail in park} 2080 2820 0 0 0.25 0.25 {}
T {half the inverter, averages the two phases} 2410 2820 0 0 0.25 0.25 {}
T {half the inverter} 2740 2820 0 0 0.25 0.25 {}
T {matched to Mk1p} 3070 2820 0 0 0.25 0.25 {}
T {matched to Mk1n} 3400 2820 0 0 0.25 0.25 {}
T {clock driver and matching load on yb} 420 2890 0 0 0.4 0.4 {}
T {fan-out of three} 430 3160 0 0 0.25 0.25 {}
T {fan-out of three} 760 3160 0 0 0.25 0.25 {}
T {dummy, equal load on y3b} 1090 3160 0 0 0.25 0.25 {}
T {dummy, equal load on y3b} 1420 3160 0 0 0.25 0.25 {}
T {ratio sets equal edges into 35 fF} 1750 3160 0 0 0.25 0.25 {}
T {drives the flops, clock gate and wire} 2080 3160 0 0 0.25 0.25 {}
N 500 0 540 0 {lab=a}
N 580 -70 580 -30 {lab=o1n}
N 580 30 580 70 {lab=s1}
N 580 0 670 0 {lab=vss}
N 830 0 870 0 {lab=b}
N 910 -70 910 -30 {lab=o1p}
N 910 30 910 70 {lab=s1}
N 910 0 1000 0 {lab=vss}
N 1160 0 1200 0 {lab=parkb}
N 1240 -70 1240 -30 {lab=s1}
N 1240 30 1240 70 {lab=t1}
N 1240 0 1330 0 {lab=vss}
N 1550 -70 1550 -30 {lab=vdd}
N 1550 30 1550 70 {lab=o1n}
N 1880 -70 1880 -30 {lab=vdd}
N 1880 30 1880 70 {lab=o1p}
N 500 340 540 340 {lab=iref}
N 580 270 580 310 {lab=t1}
N 580 370 580 410 {lab=vss}
N 580 340 670 340 {lab=vss}
N 830 340 870 340 {lab=iref}
N 910 270 910 310 {lab=t1}
N 910 370 910 410 {lab=vss}
N 910 340 1000 340 {lab=vss}
N 1160 340 1200 340 {lab=iref}
N 1240 270 1240 310 {lab=t1}
N 1240 370 1240 410 {lab=vss}
N 1240 340 1330 340 {lab=vss}
N 1490 340 1530 340 {lab=iref}
N 1570 270 1570 310 {lab=t1}
N 1570 370 1570 410 {lab=vss}
N 1570 340 1660 340 {lab=vss}
N 1820 340 1860 340 {lab=iref}
N 1900 270 1900 310 {lab=t1}
N 1900 370 1900 410 {lab=vss}
N 1900 340 1990 340 {lab=vss}
N 2150 340 2190 340 {lab=iref}
N 2230 270 2230 310 {lab=t1}
N 2230 370 2230 410 {lab=vss}
N 2230 340 2320 340 {lab=vss}
N 2480 340 2520 340 {lab=iref}
N 2560 270 2560 310 {lab=t1}
N 2560 370 2560 410 {lab=vss}
N 2560 340 2650 340 {lab=vss}
N 2810 340 2850 340 {lab=iref}
N 2890 270 2890 310 {lab=t1}
N 2890 370 2890 410 {lab=vss}
N 2890 340 2980 340 {lab=vss}
N 500 680 540 680 {lab=vc}
N 580 610 580 650 {lab=o1p}
N 580 710 580 750 {lab=vc}
N 580 680 670 680 {lab=vdd}
N 830 680 870 680 {lab=vc}
N 910 610 910 650 {lab=o1n}
N 910 710 910 750 {lab=vc}
N 910 680 1000 680 {lab=vdd}
N 1160 680 1200 680 {lab=parkb}
N 1240 610 1240 650 {lab=vc}
N 1240 710 1240 750 {lab=rt}
N 1240 680 1330 680 {lab=vss}
N 1490 680 1530 680 {lab=iref}
N 1570 610 1570 650 {lab=rt}
N 1570 710 1570 750 {lab=vss}
N 1570 680 1660 680 {lab=vss}
N 1820 680 1860 680 {lab=parkb}
N 1900 610 1900 650 {lab=vdd}
N 1900 710 1900 750 {lab=vc}
N 1900 680 1990 680 {lab=vdd}
N 500 1020 540 1020 {lab=vc}
N 580 950 580 990 {lab=o1p}
N 580 1050 580 1090 {lab=y}
N 580 1020 670 1020 {lab=vdd}
N 830 1020 870 1020 {lab=vc}
N 910 950 910 990 {lab=o1n}
N 910 1050 910 1090 {lab=ndn}
N 910 1020 1000 1020 {lab=vdd}
N 1160 1020 1200 1020 {lab=ndn}
N 1240 950 1240 990 {lab=ndn}
N 1240 1050 1240 1090 {lab=vss}
N 1240 1020 1330 1020 {lab=vss}
N 1490 1020 1530 1020 {lab=ndn}
N 1570 950 1570 990 {lab=y}
N 1570 1050 1570 1090 {lab=vss}
N 1570 1020 1660 1020 {lab=vss}
N 1820 1020 1860 1020 {lab=park}
N 1900 950 1900 990 {lab=ndn}
N 1900 1050 1900 1090 {lab=vss}
N 1900 1020 1990 1020 {lab=vss}
N 2150 1020 2190 1020 {lab=park}
N 2230 950 2230 990 {lab=y}
N 2230 1050 2230 1090 {lab=vss}
N 2230 1020 2320 1020 {lab=vss}
N 500 1360 540 1360 {lab=vc}
N 580 1290 580 1330 {lab=o1n}
N 580 1390 580 1430 {lab=yb}
N 580 1360 670 1360 {lab=vdd}
N 830 1360 870 1360 {lab=vc}
N 910 1290 910 1330 {lab=o1p}
N 910 1390 910 1430 {lab=ndp}
N 910 1360 1000 1360 {lab=vdd}
N 1160 1360 1200 1360 {lab=ndp}
N 1240 1290 1240 1330 {lab=ndp}
N 1240 1390 1240 1430 {lab=vss}
N 1240 1360 1330 1360 {lab=vss}
N 1490 1360 1530 1360 {lab=ndp}
N 1570 1290 1570 1330 {lab=yb}
N 1570 1390 1570 1430 {lab=vss}
N 1570 1360 1660 1360 {lab=vss}
N 1820 1360 1860 1360 {lab=park}
N 1900 1290 1900 1330 {lab=ndp}
N 1900 1390 1900 1430 {lab=vss}
N 1900 1360 1990 1360 {lab=vss}
N 2150 1360 2190 1360 {lab=park}
N 2230 1290 2230 1330 {lab=yb}
N 2230 1390 2230 1430 {lab=vss}
N 2230 1360 2320 1360 {lab=vss}
N 500 1700 540 1700 {lab=vbp}
N 580 1630 580 1670 {lab=vdd}
N 580 1730 580 1770 {lab=vbp}
N 580 1700 670 1700 {lab=vdd}
N 830 1700 870 1700 {lab=parkb}
N 910 1630 910 1670 {lab=vbp}
N 910 1730 910 1770 {lab=bu}
N 910 1700 1000 1700 {lab=vss}
N 1160 1700 1200 1700 {lab=iref}
N 1240 1630 1240 1670 {lab=bu}
N 1240 1730 1240 1770 {lab=vss}
N 1240 1700 1330 1700 {lab=vss}
N 1490 1700 1530 1700 {lab=parkb}
N 1570 1630 1570 1670 {lab=vdd}
N 1570 1730 1570 1770 {lab=vbp}
N 1570 1700 1660 1700 {lab=vdd}
N 500 2040 540 2040 {lab=vbp}
N 580 1970 580 2010 {lab=vdd}
N 580 2070 580 2110 {lab=y1}
N 580 2040 670 2040 {lab=vdd}
N 830 2040 870 2040 {lab=vbp}
N 910 1970 910 2010 {lab=vdd}
N 910 2070 910 2110 {lab=y1}
N 910 2040 1000 2040 {lab=vdd}
N 1160 2040 1200 2040 {lab=y}
N 1240 1970 1240 2010 {lab=y1}
N 1240 2070 1240 2110 {lab=vss}
N 1240 2040 1330 2040 {lab=vss}
N 1490 2040 1530 2040 {lab=vss}
N 1570 1970 1570 2010 {lab=y1}
N 1570 2070 1570 2110 {lab=y}
N 1570 2040 1660 2040 {lab=vdd}
N 1820 2040 1860 2040 {lab=park}
N 1900 1970 1900 2010 {lab=y1}
N 1900 2070 1900 2110 {lab=vss}
N 1900 2040 1990 2040 {lab=vss}
N 2150 2040 2190 2040 {lab=vbp}
N 2230 1970 2230 2010 {lab=vdd}
N 2230 2070 2230 2110 {lab=y1b}
N 2230 2040 2320 2040 {lab=vdd}
N 2480 2040 2520 2040 {lab=vbp}
N 2560 1970 2560 2010 {lab=vdd}
N 2560 2070 2560 2110 {lab=y1b}
N 2560 2040 2650 2040 {lab=vdd}
N 2810 2040 2850 2040 {lab=yb}
N 2890 1970 2890 2010 {lab=y1b}
N 2890 2070 2890 2110 {lab=vss}
N 2890 2040 2980 2040 {lab=vss}
N 3140 2040 3180 2040 {lab=vss}
N 3220 1970 3220 2010 {lab=y1b}
N 3220 2070 3220 2110 {lab=yb}
N 3220 2040 3310 2040 {lab=vdd}
N 3470 2040 3510 2040 {lab=park}
N 3550 1970 3550 2010 {lab=y1b}
N 3550 2070 3550 2110 {lab=vss}
N 3550 2040 3640 2040 {lab=vss}
N 500 2380 540 2380 {lab=vbp}
N 580 2310 580 2350 {lab=vdd}
N 580 2410 580 2450 {lab=y2}
N 580 2380 670 2380 {lab=vdd}
N 830 2380 870 2380 {lab=y1}
N 910 2310 910 2350 {lab=y2}
N 910 2410 910 2450 {lab=vss}
N 910 2380 1000 2380 {lab=vss}
N 1160 2380 1200 2380 {lab=parkb}
N 1240 2310 1240 2350 {lab=vdd}
N 1240 2410 1240 2450 {lab=y2}
N 1240 2380 1330 2380 {lab=vdd}
N 1490 2380 1530 2380 {lab=vbp}
N 1570 2310 1570 2350 {lab=vdd}
N 1570 2410 1570 2450 {lab=y2b}
N 1570 2380 1660 2380 {lab=vdd}
N 1820 2380 1860 2380 {lab=y1b}
N 1900 2310 1900 2350 {lab=y2b}
N 1900 2410 1900 2450 {lab=vss}
N 1900 2380 1990 2380 {lab=vss}
N 2150 2380 2190 2380 {lab=parkb}
N 2230 2310 2230 2350 {lab=vdd}
N 2230 2410 2230 2450 {lab=y2b}
N 2230 2380 2320 2380 {lab=vdd}
N 500 2720 540 2720 {lab=y2}
N 580 2650 580 2690 {lab=vdd}
N 580 2750 580 2790 {lab=y3}
N 580 2720 670 2720 {lab=vdd}
N 830 2720 870 2720 {lab=y2}
N 910 2650 910 2690 {lab=y3}
N 910 2750 910 2790 {lab=vss}
N 910 2720 1000 2720 {lab=vss}
N 1160 2720 1200 2720 {lab=y2b}
N 1240 2650 1240 2690 {lab=vdd}
N 1240 2750 1240 2790 {lab=y3b}
N 1240 2720 1330 2720 {lab=vdd}
N 1490 2720 1530 2720 {lab=y2b}
N 1570 2650 1570 2690 {lab=y3b}
N 1570 2750 1570 2790 {lab=vss}
N 1570 2720 1660 2720 {lab=vss}
N 1820 2720 1860 2720 {lab=park}
N 1900 2650 1900 2690 {lab=vdd}
N 1900 2750 1900 2790 {lab=kp}
N 1900 2720 1990 2720 {lab=vdd}
N 2150 2720 2190 2720 {lab=park}
N 2230 2650 2230 2690 {lab=kp}
N 2230 2750 2230 2790 {lab=vss}
N 2230 2720 2320 2720 {lab=vss}
N 2480 2720 2520 2720 {lab=y3b}
N 2560 2650 2560 2690 {lab=kp}
N 2560 2750 2560 2790 {lab=y3}
N 2560 2720 2650 2720 {lab=vdd}
N 2810 2720 2850 2720 {lab=y3b}
N 2890 2650 2890 2690 {lab=y3}
N 2890 2750 2890 2790 {lab=vss}
N 2890 2720 2980 2720 {lab=vss}
N 3140 2720 3180 2720 {lab=y3}
N 3220 2650 3220 2690 {lab=kp}
N 3220 2750 3220 2790 {lab=y3b}
N 3220 2720 3310 2720 {lab=vdd}
N 3470 2720 3510 2720 {lab=y3}
N 3550 2650 3550 2690 {lab=y3b}
N 3550 2750 3550 2790 {lab=vss}
N 3550 2720 3640 2720 {lab=vss}
N 500 3060 540 3060 {lab=y3}
N 580 2990 580 3030 {lab=vdd}
N 580 3090 580 3130 {lab=y4}
N 580 3060 670 3060 {lab=vdd}
N 830 3060 870 3060 {lab=y3}
N 910 2990 910 3030 {lab=y4}
N 910 3090 910 3130 {lab=vss}
N 910 3060 1000 3060 {lab=vss}
N 1160 3060 1200 3060 {lab=y3b}
N 1240 2990 1240 3030 {lab=vdd}
N 1240 3090 1240 3130 {lab=y4b}
N 1240 3060 1330 3060 {lab=vdd}
N 1490 3060 1530 3060 {lab=y3b}
N 1570 2990 1570 3030 {lab=y4b}
N 1570 3090 1570 3130 {lab=vss}
N 1570 3060 1660 3060 {lab=vss}
N 1820 3060 1860 3060 {lab=y4}
N 1900 2990 1900 3030 {lab=vdd}
N 1900 3090 1900 3130 {lab=clk}
N 1900 3060 1990 3060 {lab=vdd}
N 2150 3060 2190 3060 {lab=y4}
N 2230 2990 2230 3030 {lab=clk}
N 2230 3090 2230 3130 {lab=vss}
N 2230 3060 2320 3060 {lab=vss}
C {ipin.sym} 120 0 0 0 {name=p1 lab=a sim_pinnumber=1}
C {ipin.sym} 120 40 0 0 {name=p2 lab=b sim_pinnumber=2}
C {opin.sym} 120 80 0 0 {name=p3 lab=clk sim_pinnumber=3}
C {ipin.sym} 120 120 0 0 {name=p4 lab=iref sim_pinnumber=4}
C {ipin.sym} 120 160 0 0 {name=p5 lab=park sim_pinnumber=5}
C {ipin.sym} 120 200 0 0 {name=p6 lab=parkb sim_pinnumber=6}
C {iopin.sym} 120 240 0 0 {name=p7 lab=vdd sim_pinnumber=7}
C {iopin.sym} 120 280 0 0 {name=p8 lab=vss sim_pinnumber=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 0 0 0 {name=M1a
l=0.2u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 500 0 0 0 {name=l1 sig_type=std_logic lab=a}
C {lab_pin.sym} 580 -70 0 1 {name=l2 sig_type=std_logic lab=o1n}
C {lab_pin.sym} 580 70 0 1 {name=l3 sig_type=std_logic lab=s1}
C {lab_pin.sym} 670 0 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 890 0 0 0 {name=M1b
l=0.2u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 830 0 0 0 {name=l5 sig_type=std_logic lab=b}
C {lab_pin.sym} 910 -70 0 1 {name=l6 sig_type=std_logic lab=o1p}
C {lab_pin.sym} 910 70 0 1 {name=l7 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1000 0 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 0 0 0 {name=Msw1
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1160 0 0 0 {name=l9 sig_type=std_logic lab=parkb}
C {lab_pin.sym} 1240 -70 0 1 {name=l10 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1240 70 0 1 {name=l11 sig_type=std_logic lab=t1}
C {lab_pin.sym} 1330 0 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/rsil.sym} 1550 0 0 0 {name=R1a
w=0.5u
l=214u
model=rsil
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1550 -70 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1550 70 0 1 {name=l14 sig_type=std_logic lab=o1n}
C {sg13g2_pr/rsil.sym} 1880 0 0 0 {name=R1b
w=0.5u
l=214u
model=rsil
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1880 -70 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1880 70 0 1 {name=l16 sig_type=std_logic lab=o1p}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 340 0 0 {name=Mt1_1
l=4u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 500 340 0 0 {name=l17 sig_type=std_logic lab=iref}
C {lab_pin.sym} 580 270 0 1 {name=l18 sig_type=std_logic lab=t1}
C {lab_pin.sym} 580 410 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 670 340 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 890 340 0 0 {name=Mt1_2
l=4u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 830 340 0 0 {name=l21 sig_type=std_logic lab=iref}
C {lab_pin.sym} 910 270 0 1 {name=l22 sig_type=std_logic lab=t1}
C {lab_pin.sym} 910 410 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 340 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 340 0 0 {name=Mt1_3
l=4u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1160 340 0 0 {name=l25 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1240 270 0 1 {name=l26 sig_type=std_logic lab=t1}
C {lab_pin.sym} 1240 410 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1330 340 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 340 0 0 {name=Mt1_4
l=4u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1490 340 0 0 {name=l29 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1570 270 0 1 {name=l30 sig_type=std_logic lab=t1}
C {lab_pin.sym} 1570 410 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 340 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 340 0 0 {name=Mt1_5
l=4u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1820 340 0 0 {name=l33 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1900 270 0 1 {name=l34 sig_type=std_logic lab=t1}
C {lab_pin.sym} 1900 410 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1990 340 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2210 340 0 0 {name=Mt1_6
l=4u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2150 340 0 0 {name=l37 sig_type=std_logic lab=iref}
C {lab_pin.sym} 2230 270 0 1 {name=l38 sig_type=std_logic lab=t1}
C {lab_pin.sym} 2230 410 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2320 340 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2540 340 0 0 {name=Mt1_7
l=4u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2480 340 0 0 {name=l41 sig_type=std_logic lab=iref}
C {lab_pin.sym} 2560 270 0 1 {name=l42 sig_type=std_logic lab=t1}
C {lab_pin.sym} 2560 410 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2650 340 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2870 340 0 0 {name=Mt1_8
l=4u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2810 340 0 0 {name=l45 sig_type=std_logic lab=iref}
C {lab_pin.sym} 2890 270 0 1 {name=l46 sig_type=std_logic lab=t1}
C {lab_pin.sym} 2890 410 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2980 340 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 680 0 0 {name=Mpr1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 500 680 0 0 {name=l49 sig_type=std_logic lab=vc}
C {lab_pin.sym} 580 610 0 1 {name=l50 sig_type=std_logic lab=o1p}
C {lab_pin.sym} 580 750 0 1 {name=l51 sig_type=std_logic lab=vc}
C {lab_pin.sym} 670 680 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 890 680 0 0 {name=Mpr2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 830 680 0 0 {name=l53 sig_type=std_logic lab=vc}
C {lab_pin.sym} 910 610 0 1 {name=l54 sig_type=std_logic lab=o1n}
C {lab_pin.sym} 910 750 0 1 {name=l55 sig_type=std_logic lab=vc}
C {lab_pin.sym} 1000 680 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 680 0 0 {name=Mrsw
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1160 680 0 0 {name=l57 sig_type=std_logic lab=parkb}
C {lab_pin.sym} 1240 610 0 1 {name=l58 sig_type=std_logic lab=vc}
C {lab_pin.sym} 1240 750 0 1 {name=l59 sig_type=std_logic lab=rt}
C {lab_pin.sym} 1330 680 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 680 0 0 {name=Mrt
l=4u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1490 680 0 0 {name=l61 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1570 610 0 1 {name=l62 sig_type=std_logic lab=rt}
C {lab_pin.sym} 1570 750 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 680 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 680 0 0 {name=Mvcu
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1820 680 0 0 {name=l65 sig_type=std_logic lab=parkb}
C {lab_pin.sym} 1900 610 0 1 {name=l66 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1900 750 0 1 {name=l67 sig_type=std_logic lab=vc}
C {lab_pin.sym} 1990 680 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 1020 0 0 {name=Mcy
l=0.13u
w=1.5u
ng=3
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 500 1020 0 0 {name=l69 sig_type=std_logic lab=vc}
C {lab_pin.sym} 580 950 0 1 {name=l70 sig_type=std_logic lab=o1p}
C {lab_pin.sym} 580 1090 0 1 {name=l71 sig_type=std_logic lab=y}
C {lab_pin.sym} 670 1020 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 890 1020 0 0 {name=Mcn
l=0.13u
w=1.5u
ng=3
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 830 1020 0 0 {name=l73 sig_type=std_logic lab=vc}
C {lab_pin.sym} 910 950 0 1 {name=l74 sig_type=std_logic lab=o1n}
C {lab_pin.sym} 910 1090 0 1 {name=l75 sig_type=std_logic lab=ndn}
C {lab_pin.sym} 1000 1020 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 1020 0 0 {name=Mdn
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1160 1020 0 0 {name=l77 sig_type=std_logic lab=ndn}
C {lab_pin.sym} 1240 950 0 1 {name=l78 sig_type=std_logic lab=ndn}
C {lab_pin.sym} 1240 1090 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1330 1020 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 1020 0 0 {name=Myd
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1490 1020 0 0 {name=l81 sig_type=std_logic lab=ndn}
C {lab_pin.sym} 1570 950 0 1 {name=l82 sig_type=std_logic lab=y}
C {lab_pin.sym} 1570 1090 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 1020 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 1020 0 0 {name=Mdnp
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1820 1020 0 0 {name=l85 sig_type=std_logic lab=park}
C {lab_pin.sym} 1900 950 0 1 {name=l86 sig_type=std_logic lab=ndn}
C {lab_pin.sym} 1900 1090 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1990 1020 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2210 1020 0 0 {name=Myp
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2150 1020 0 0 {name=l89 sig_type=std_logic lab=park}
C {lab_pin.sym} 2230 950 0 1 {name=l90 sig_type=std_logic lab=y}
C {lab_pin.sym} 2230 1090 0 1 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2320 1020 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 1360 0 0 {name=Mcyb
l=0.13u
w=1.5u
ng=3
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 500 1360 0 0 {name=l93 sig_type=std_logic lab=vc}
C {lab_pin.sym} 580 1290 0 1 {name=l94 sig_type=std_logic lab=o1n}
C {lab_pin.sym} 580 1430 0 1 {name=l95 sig_type=std_logic lab=yb}
C {lab_pin.sym} 670 1360 0 1 {name=l96 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 890 1360 0 0 {name=Mcp
l=0.13u
w=1.5u
ng=3
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 830 1360 0 0 {name=l97 sig_type=std_logic lab=vc}
C {lab_pin.sym} 910 1290 0 1 {name=l98 sig_type=std_logic lab=o1p}
C {lab_pin.sym} 910 1430 0 1 {name=l99 sig_type=std_logic lab=ndp}
C {lab_pin.sym} 1000 1360 0 1 {name=l100 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 1360 0 0 {name=Mdp
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1160 1360 0 0 {name=l101 sig_type=std_logic lab=ndp}
C {lab_pin.sym} 1240 1290 0 1 {name=l102 sig_type=std_logic lab=ndp}
C {lab_pin.sym} 1240 1430 0 1 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1330 1360 0 1 {name=l104 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 1360 0 0 {name=Mybd
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1490 1360 0 0 {name=l105 sig_type=std_logic lab=ndp}
C {lab_pin.sym} 1570 1290 0 1 {name=l106 sig_type=std_logic lab=yb}
C {lab_pin.sym} 1570 1430 0 1 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 1360 0 1 {name=l108 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 1360 0 0 {name=Mdpp
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1820 1360 0 0 {name=l109 sig_type=std_logic lab=park}
C {lab_pin.sym} 1900 1290 0 1 {name=l110 sig_type=std_logic lab=ndp}
C {lab_pin.sym} 1900 1430 0 1 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1990 1360 0 1 {name=l112 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2210 1360 0 0 {name=Mybp
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2150 1360 0 0 {name=l113 sig_type=std_logic lab=park}
C {lab_pin.sym} 2230 1290 0 1 {name=l114 sig_type=std_logic lab=yb}
C {lab_pin.sym} 2230 1430 0 1 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2320 1360 0 1 {name=l116 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 1700 0 0 {name=Mbp
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 500 1700 0 0 {name=l117 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 580 1630 0 1 {name=l118 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 1770 0 1 {name=l119 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 670 1700 0 1 {name=l120 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 890 1700 0 0 {name=Mbsw
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 830 1700 0 0 {name=l121 sig_type=std_logic lab=parkb}
C {lab_pin.sym} 910 1630 0 1 {name=l122 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 910 1770 0 1 {name=l123 sig_type=std_logic lab=bu}
C {lab_pin.sym} 1000 1700 0 1 {name=l124 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 1700 0 0 {name=Mbu
l=4u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1160 1700 0 0 {name=l125 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1240 1630 0 1 {name=l126 sig_type=std_logic lab=bu}
C {lab_pin.sym} 1240 1770 0 1 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1330 1700 0 1 {name=l128 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1550 1700 0 0 {name=Mbpu
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1490 1700 0 0 {name=l129 sig_type=std_logic lab=parkb}
C {lab_pin.sym} 1570 1630 0 1 {name=l130 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1570 1770 0 1 {name=l131 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1660 1700 0 1 {name=l132 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 2040 0 0 {name=Ms1a
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 500 2040 0 0 {name=l133 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 580 1970 0 1 {name=l134 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 2110 0 1 {name=l135 sig_type=std_logic lab=y1}
C {lab_pin.sym} 670 2040 0 1 {name=l136 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 890 2040 0 0 {name=Ms1b
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 830 2040 0 0 {name=l137 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 910 1970 0 1 {name=l138 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 910 2110 0 1 {name=l139 sig_type=std_logic lab=y1}
C {lab_pin.sym} 1000 2040 0 1 {name=l140 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 2040 0 0 {name=Ma1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1160 2040 0 0 {name=l141 sig_type=std_logic lab=y}
C {lab_pin.sym} 1240 1970 0 1 {name=l142 sig_type=std_logic lab=y1}
C {lab_pin.sym} 1240 2110 0 1 {name=l143 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1330 2040 0 1 {name=l144 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1550 2040 0 0 {name=Mf1
l=0.3u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1490 2040 0 0 {name=l145 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1570 1970 0 1 {name=l146 sig_type=std_logic lab=y1}
C {lab_pin.sym} 1570 2110 0 1 {name=l147 sig_type=std_logic lab=y}
C {lab_pin.sym} 1660 2040 0 1 {name=l148 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 2040 0 0 {name=My1p
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1820 2040 0 0 {name=l149 sig_type=std_logic lab=park}
C {lab_pin.sym} 1900 1970 0 1 {name=l150 sig_type=std_logic lab=y1}
C {lab_pin.sym} 1900 2110 0 1 {name=l151 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1990 2040 0 1 {name=l152 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2210 2040 0 0 {name=Ms1c
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2150 2040 0 0 {name=l153 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2230 1970 0 1 {name=l154 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2230 2110 0 1 {name=l155 sig_type=std_logic lab=y1b}
C {lab_pin.sym} 2320 2040 0 1 {name=l156 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2540 2040 0 0 {name=Ms1d
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2480 2040 0 0 {name=l157 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2560 1970 0 1 {name=l158 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2560 2110 0 1 {name=l159 sig_type=std_logic lab=y1b}
C {lab_pin.sym} 2650 2040 0 1 {name=l160 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2870 2040 0 0 {name=Ma1b
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2810 2040 0 0 {name=l161 sig_type=std_logic lab=yb}
C {lab_pin.sym} 2890 1970 0 1 {name=l162 sig_type=std_logic lab=y1b}
C {lab_pin.sym} 2890 2110 0 1 {name=l163 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2980 2040 0 1 {name=l164 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 2040 0 0 {name=Mf1b
l=0.3u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3140 2040 0 0 {name=l165 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3220 1970 0 1 {name=l166 sig_type=std_logic lab=y1b}
C {lab_pin.sym} 3220 2110 0 1 {name=l167 sig_type=std_logic lab=yb}
C {lab_pin.sym} 3310 2040 0 1 {name=l168 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3530 2040 0 0 {name=My1bp
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3470 2040 0 0 {name=l169 sig_type=std_logic lab=park}
C {lab_pin.sym} 3550 1970 0 1 {name=l170 sig_type=std_logic lab=y1b}
C {lab_pin.sym} 3550 2110 0 1 {name=l171 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3640 2040 0 1 {name=l172 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 2380 0 0 {name=Ms2
l=0.5u
w=1.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 500 2380 0 0 {name=l173 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 580 2310 0 1 {name=l174 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 2450 0 1 {name=l175 sig_type=std_logic lab=y2}
C {lab_pin.sym} 670 2380 0 1 {name=l176 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 890 2380 0 0 {name=Ma2
l=0.13u
w=0.9u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 830 2380 0 0 {name=l177 sig_type=std_logic lab=y1}
C {lab_pin.sym} 910 2310 0 1 {name=l178 sig_type=std_logic lab=y2}
C {lab_pin.sym} 910 2450 0 1 {name=l179 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 2380 0 1 {name=l180 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 2380 0 0 {name=My2p
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1160 2380 0 0 {name=l181 sig_type=std_logic lab=parkb}
C {lab_pin.sym} 1240 2310 0 1 {name=l182 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1240 2450 0 1 {name=l183 sig_type=std_logic lab=y2}
C {lab_pin.sym} 1330 2380 0 1 {name=l184 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1550 2380 0 0 {name=Ms2b
l=0.5u
w=1.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1490 2380 0 0 {name=l185 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1570 2310 0 1 {name=l186 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1570 2450 0 1 {name=l187 sig_type=std_logic lab=y2b}
C {lab_pin.sym} 1660 2380 0 1 {name=l188 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 2380 0 0 {name=Ma2b
l=0.13u
w=0.9u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1820 2380 0 0 {name=l189 sig_type=std_logic lab=y1b}
C {lab_pin.sym} 1900 2310 0 1 {name=l190 sig_type=std_logic lab=y2b}
C {lab_pin.sym} 1900 2450 0 1 {name=l191 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1990 2380 0 1 {name=l192 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2210 2380 0 0 {name=My2bp
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2150 2380 0 0 {name=l193 sig_type=std_logic lab=parkb}
C {lab_pin.sym} 2230 2310 0 1 {name=l194 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2230 2450 0 1 {name=l195 sig_type=std_logic lab=y2b}
C {lab_pin.sym} 2320 2380 0 1 {name=l196 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 2720 0 0 {name=Mi3p
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 500 2720 0 0 {name=l197 sig_type=std_logic lab=y2}
C {lab_pin.sym} 580 2650 0 1 {name=l198 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 2790 0 1 {name=l199 sig_type=std_logic lab=y3}
C {lab_pin.sym} 670 2720 0 1 {name=l200 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 890 2720 0 0 {name=Mi3n
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 830 2720 0 0 {name=l201 sig_type=std_logic lab=y2}
C {lab_pin.sym} 910 2650 0 1 {name=l202 sig_type=std_logic lab=y3}
C {lab_pin.sym} 910 2790 0 1 {name=l203 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 2720 0 1 {name=l204 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 2720 0 0 {name=Mi3bp
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1160 2720 0 0 {name=l205 sig_type=std_logic lab=y2b}
C {lab_pin.sym} 1240 2650 0 1 {name=l206 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1240 2790 0 1 {name=l207 sig_type=std_logic lab=y3b}
C {lab_pin.sym} 1330 2720 0 1 {name=l208 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 2720 0 0 {name=Mi3bn
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1490 2720 0 0 {name=l209 sig_type=std_logic lab=y2b}
C {lab_pin.sym} 1570 2650 0 1 {name=l210 sig_type=std_logic lab=y3b}
C {lab_pin.sym} 1570 2790 0 1 {name=l211 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 2720 0 1 {name=l212 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 2720 0 0 {name=Mkh
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1820 2720 0 0 {name=l213 sig_type=std_logic lab=park}
C {lab_pin.sym} 1900 2650 0 1 {name=l214 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1900 2790 0 1 {name=l215 sig_type=std_logic lab=kp}
C {lab_pin.sym} 1990 2720 0 1 {name=l216 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2210 2720 0 0 {name=Mkl
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2150 2720 0 0 {name=l217 sig_type=std_logic lab=park}
C {lab_pin.sym} 2230 2650 0 1 {name=l218 sig_type=std_logic lab=kp}
C {lab_pin.sym} 2230 2790 0 1 {name=l219 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2320 2720 0 1 {name=l220 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2540 2720 0 0 {name=Mk1p
l=0.13u
w=0.22u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2480 2720 0 0 {name=l221 sig_type=std_logic lab=y3b}
C {lab_pin.sym} 2560 2650 0 1 {name=l222 sig_type=std_logic lab=kp}
C {lab_pin.sym} 2560 2790 0 1 {name=l223 sig_type=std_logic lab=y3}
C {lab_pin.sym} 2650 2720 0 1 {name=l224 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2870 2720 0 0 {name=Mk1n
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2810 2720 0 0 {name=l225 sig_type=std_logic lab=y3b}
C {lab_pin.sym} 2890 2650 0 1 {name=l226 sig_type=std_logic lab=y3}
C {lab_pin.sym} 2890 2790 0 1 {name=l227 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2980 2720 0 1 {name=l228 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 2720 0 0 {name=Mk2p
l=0.13u
w=0.22u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3140 2720 0 0 {name=l229 sig_type=std_logic lab=y3}
C {lab_pin.sym} 3220 2650 0 1 {name=l230 sig_type=std_logic lab=kp}
C {lab_pin.sym} 3220 2790 0 1 {name=l231 sig_type=std_logic lab=y3b}
C {lab_pin.sym} 3310 2720 0 1 {name=l232 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3530 2720 0 0 {name=Mk2n
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3470 2720 0 0 {name=l233 sig_type=std_logic lab=y3}
C {lab_pin.sym} 3550 2650 0 1 {name=l234 sig_type=std_logic lab=y3b}
C {lab_pin.sym} 3550 2790 0 1 {name=l235 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3640 2720 0 1 {name=l236 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 3060 0 0 {name=Md2p
l=0.13u
w=1.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 500 3060 0 0 {name=l237 sig_type=std_logic lab=y3}
C {lab_pin.sym} 580 2990 0 1 {name=l238 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 3130 0 1 {name=l239 sig_type=std_logic lab=y4}
C {lab_pin.sym} 670 3060 0 1 {name=l240 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 890 3060 0 0 {name=Md2n
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 830 3060 0 0 {name=l241 sig_type=std_logic lab=y3}
C {lab_pin.sym} 910 2990 0 1 {name=l242 sig_type=std_logic lab=y4}
C {lab_pin.sym} 910 3130 0 1 {name=l243 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 3060 0 1 {name=l244 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 3060 0 0 {name=Md2bp
l=0.13u
w=1.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1160 3060 0 0 {name=l245 sig_type=std_logic lab=y3b}
C {lab_pin.sym} 1240 2990 0 1 {name=l246 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1240 3130 0 1 {name=l247 sig_type=std_logic lab=y4b}
C {lab_pin.sym} 1330 3060 0 1 {name=l248 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 3060 0 0 {name=Md2bn
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1490 3060 0 0 {name=l249 sig_type=std_logic lab=y3b}
C {lab_pin.sym} 1570 2990 0 1 {name=l250 sig_type=std_logic lab=y4b}
C {lab_pin.sym} 1570 3130 0 1 {name=l251 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 3060 0 1 {name=l252 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 3060 0 0 {name=Md3p
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1820 3060 0 0 {name=l253 sig_type=std_logic lab=y4}
C {lab_pin.sym} 1900 2990 0 1 {name=l254 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1900 3130 0 1 {name=l255 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1990 3060 0 1 {name=l256 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2210 3060 0 0 {name=Md3n
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2150 3060 0 0 {name=l257 sig_type=std_logic lab=y4}
C {lab_pin.sym} 2230 2990 0 1 {name=l258 sig_type=std_logic lab=clk}
C {lab_pin.sym} 2230 3130 0 1 {name=l259 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2320 3060 0 1 {name=l260 sig_type=std_logic lab=vss}
