v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {i2cmos: limiting amplifier and CMOS clock driver} 40 -260 0 0 0.6 0.6 {}
T {tail bias} 420 -120 0 0 0.4 0.4 {}
T {half unit} 430 150 0 0 0.25 0.25 {}
T {half unit, 20 uA} 760 150 0 0 0.25 0.25 {}
T {park switch} 1090 150 0 0 0.25 0.25 {}
T {tail mirror diode} 1420 150 0 0 0.25 0.25 {}
T {park pull-up, turns every tail off} 1750 150 0 0 0.25 0.25 {}
T {first stage, B on the side that makes a parked ring read low} 420 220 0 0 0.4 0.4 {}
T {80 uA tail} 430 490 0 0 0.25 0.25 {}
T {triode load, long enough to hold its resistance at slow} 1420 490 0 0 0.25 0.25 {}
T {second stage} 420 560 0 0 0.4 0.4 {}
T {two mirror-image comparators, so both phases see the same loads} 420 900 0 0 0.4 0.4 {}
T {park holds Y low} 1090 1430 0 0 0.25 0.25 {}
T {and YB low} 1420 1430 0 0 0.25 0.25 {}
T {inverters with cross-coupled keepers} 420 1500 0 0 0.4 0.4 {}
T {ratio sets the threshold near mid-swing of Y} 430 1770 0 0 0.25 0.25 {}
T {weak keepers hold the phases complementary} 1814 1770 0 0 0.25 0.25 {}
T {NOR with park} 420 2100 0 0 0.4 0.4 {}
T {matching load on the other phase} 420 2440 0 0 0.4 0.4 {}
T {clock driver} 420 2780 0 0 0.4 0.4 {}
T {drives the divider, retiming flops and clock gate} 1090 3050 0 0 0.25 0.25 {}
N 500 50 540 50 {lab=iref}
N 580 -20 580 20 {lab=bd}
N 580 80 580 120 {lab=vss}
N 580 50 670 50 {lab=vss}
N 830 50 870 50 {lab=iref}
N 910 -20 910 20 {lab=bd}
N 910 80 910 120 {lab=vss}
N 910 50 1000 50 {lab=vss}
N 1160 50 1200 50 {lab=parkb}
N 1240 -20 1240 20 {lab=bp}
N 1240 80 1240 120 {lab=bd}
N 1240 50 1330 50 {lab=vss}
N 1490 50 1530 50 {lab=bp}
N 1570 -20 1570 20 {lab=vdd}
N 1570 80 1570 120 {lab=bp}
N 1570 50 1660 50 {lab=vdd}
N 1820 50 1860 50 {lab=parkb}
N 1900 -20 1900 20 {lab=vdd}
N 1900 80 1900 120 {lab=bp}
N 1900 50 1990 50 {lab=vdd}
N 500 390 540 390 {lab=bp}
N 580 320 580 360 {lab=vdd}
N 580 420 580 460 {lab=t1}
N 580 390 670 390 {lab=vdd}
N 830 390 870 390 {lab=b}
N 910 320 910 360 {lab=t1}
N 910 420 910 460 {lab=c1n}
N 910 390 1000 390 {lab=vdd}
N 1160 390 1200 390 {lab=a}
N 1240 320 1240 360 {lab=t1}
N 1240 420 1240 460 {lab=c1p}
N 1240 390 1330 390 {lab=vdd}
N 1490 390 1530 390 {lab=vdd}
N 1570 320 1570 360 {lab=c1n}
N 1570 420 1570 460 {lab=vss}
N 1570 390 1660 390 {lab=vss}
N 1831 390 1871 390 {lab=vdd}
N 1911 320 1911 360 {lab=c1p}
N 1911 420 1911 460 {lab=vss}
N 1911 390 2001 390 {lab=vss}
N 500 730 540 730 {lab=bp}
N 580 660 580 700 {lab=vdd}
N 580 760 580 800 {lab=t2}
N 580 730 670 730 {lab=vdd}
N 830 730 870 730 {lab=c1p}
N 910 660 910 700 {lab=t2}
N 910 760 910 800 {lab=c2n}
N 910 730 1000 730 {lab=vdd}
N 1160 730 1200 730 {lab=c1n}
N 1240 660 1240 700 {lab=t2}
N 1240 760 1240 800 {lab=c2p}
N 1240 730 1330 730 {lab=vdd}
N 1490 730 1530 730 {lab=vdd}
N 1570 660 1570 700 {lab=c2n}
N 1570 760 1570 800 {lab=vss}
N 1570 730 1660 730 {lab=vss}
N 1820 730 1860 730 {lab=vdd}
N 1900 660 1900 700 {lab=c2p}
N 1900 760 1900 800 {lab=vss}
N 1900 730 1990 730 {lab=vss}
N 500 1070 540 1070 {lab=bp}
N 580 1000 580 1040 {lab=vdd}
N 580 1100 580 1140 {lab=t3}
N 580 1070 670 1070 {lab=vdd}
N 830 1070 870 1070 {lab=c2p}
N 910 1000 910 1040 {lab=t3}
N 910 1100 910 1140 {lab=e1}
N 910 1070 1000 1070 {lab=vdd}
N 1160 1070 1200 1070 {lab=c2n}
N 1240 1000 1240 1040 {lab=t3}
N 1240 1100 1240 1140 {lab=y}
N 1240 1070 1330 1070 {lab=vdd}
N 1490 1070 1530 1070 {lab=e1}
N 1570 1000 1570 1040 {lab=e1}
N 1570 1100 1570 1140 {lab=vss}
N 1570 1070 1660 1070 {lab=vss}
N 1820 1070 1860 1070 {lab=e1}
N 1900 1000 1900 1040 {lab=y}
N 1900 1100 1900 1140 {lab=vss}
N 1900 1070 1990 1070 {lab=vss}
N 2150 1070 2190 1070 {lab=bp}
N 2230 1000 2230 1040 {lab=vdd}
N 2230 1100 2230 1140 {lab=t4}
N 2230 1070 2320 1070 {lab=vdd}
N 2480 1070 2520 1070 {lab=c2n}
N 2560 1000 2560 1040 {lab=t4}
N 2560 1100 2560 1140 {lab=e2}
N 2560 1070 2650 1070 {lab=vdd}
N 2810 1070 2850 1070 {lab=c2p}
N 2890 1000 2890 1040 {lab=t4}
N 2890 1100 2890 1140 {lab=yb}
N 2890 1070 2980 1070 {lab=vdd}
N 500 1330 540 1330 {lab=e2}
N 580 1260 580 1300 {lab=e2}
N 580 1360 580 1400 {lab=vss}
N 580 1330 670 1330 {lab=vss}
N 830 1330 870 1330 {lab=e2}
N 910 1260 910 1300 {lab=yb}
N 910 1360 910 1400 {lab=vss}
N 910 1330 1000 1330 {lab=vss}
N 1160 1330 1200 1330 {lab=park}
N 1240 1260 1240 1300 {lab=y}
N 1240 1360 1240 1400 {lab=vss}
N 1240 1330 1330 1330 {lab=vss}
N 1490 1330 1530 1330 {lab=park}
N 1570 1260 1570 1300 {lab=yb}
N 1570 1360 1570 1400 {lab=vss}
N 1570 1330 1660 1330 {lab=vss}
N 500 1670 540 1670 {lab=y}
N 580 1600 580 1640 {lab=vdd}
N 580 1700 580 1740 {lab=y1}
N 580 1670 670 1670 {lab=vdd}
N 894 1670 934 1670 {lab=y}
N 974 1600 974 1640 {lab=y1}
N 974 1700 974 1740 {lab=vss}
N 974 1670 1064 1670 {lab=vss}
N 1224 1670 1264 1670 {lab=yb}
N 1304 1600 1304 1640 {lab=vdd}
N 1304 1700 1304 1740 {lab=y1b}
N 1304 1670 1394 1670 {lab=vdd}
N 1554 1670 1594 1670 {lab=yb}
N 1634 1600 1634 1640 {lab=y1b}
N 1634 1700 1634 1740 {lab=vss}
N 1634 1670 1724 1670 {lab=vss}
N 1884 1670 1924 1670 {lab=y1b}
N 1964 1600 1964 1640 {lab=vdd}
N 1964 1700 1964 1740 {lab=y1}
N 1964 1670 2054 1670 {lab=vdd}
N 2263 1670 2303 1670 {lab=y1b}
N 2343 1600 2343 1640 {lab=y1}
N 2343 1700 2343 1740 {lab=kn}
N 2343 1670 2433 1670 {lab=vss}
N 2593 1670 2633 1670 {lab=y1}
N 2673 1600 2673 1640 {lab=vdd}
N 2673 1700 2673 1740 {lab=y1b}
N 2673 1670 2763 1670 {lab=vdd}
N 500 1930 540 1930 {lab=y1}
N 580 1860 580 1900 {lab=y1b}
N 580 1960 580 2000 {lab=kn}
N 580 1930 670 1930 {lab=vss}
N 500 2270 540 2270 {lab=y1}
N 580 2200 580 2240 {lab=vdd}
N 580 2300 580 2340 {lab=y5a}
N 580 2270 670 2270 {lab=vdd}
N 830 2270 870 2270 {lab=park}
N 910 2200 910 2240 {lab=y5a}
N 910 2300 910 2340 {lab=y2}
N 910 2270 1000 2270 {lab=vdd}
N 1160 2270 1200 2270 {lab=y1}
N 1240 2200 1240 2240 {lab=y2}
N 1240 2300 1240 2340 {lab=vss}
N 1240 2270 1330 2270 {lab=vss}
N 1490 2270 1530 2270 {lab=park}
N 1570 2200 1570 2240 {lab=y2}
N 1570 2300 1570 2340 {lab=vss}
N 1570 2270 1660 2270 {lab=vss}
N 500 2610 540 2610 {lab=y1b}
N 580 2540 580 2580 {lab=vdd}
N 580 2640 580 2680 {lab=y6a}
N 580 2610 670 2610 {lab=vdd}
N 830 2610 870 2610 {lab=vss}
N 910 2540 910 2580 {lab=y6a}
N 910 2640 910 2680 {lab=y6}
N 910 2610 1000 2610 {lab=vdd}
N 1160 2610 1200 2610 {lab=y1b}
N 1240 2540 1240 2580 {lab=y6}
N 1240 2640 1240 2680 {lab=vss}
N 1240 2610 1330 2610 {lab=vss}
N 1490 2610 1530 2610 {lab=vss}
N 1570 2540 1570 2580 {lab=y6}
N 1570 2640 1570 2680 {lab=vss}
N 1570 2610 1660 2610 {lab=vss}
N 500 2950 540 2950 {lab=y2}
N 580 2880 580 2920 {lab=vdd}
N 580 2980 580 3020 {lab=y3}
N 580 2950 670 2950 {lab=vdd}
N 830 2950 870 2950 {lab=y2}
N 910 2880 910 2920 {lab=y3}
N 910 2980 910 3020 {lab=vss}
N 910 2950 1000 2950 {lab=vss}
N 1160 2950 1200 2950 {lab=y3}
N 1240 2880 1240 2920 {lab=vdd}
N 1240 2980 1240 3020 {lab=clk}
N 1240 2950 1330 2950 {lab=vdd}
N 1592 2950 1632 2950 {lab=y3}
N 1672 2880 1672 2920 {lab=clk}
N 1672 2980 1672 3020 {lab=vss}
N 1672 2950 1762 2950 {lab=vss}
C {ipin.sym} 120 0 0 0 {name=p1 lab=a sim_pinnumber=1}
C {ipin.sym} 120 40 0 0 {name=p2 lab=b sim_pinnumber=2}
C {opin.sym} 120 80 0 0 {name=p3 lab=clk sim_pinnumber=3}
C {ipin.sym} 120 120 0 0 {name=p4 lab=iref sim_pinnumber=4}
C {ipin.sym} 120 160 0 0 {name=p5 lab=park sim_pinnumber=5}
C {ipin.sym} 120 200 0 0 {name=p6 lab=parkb sim_pinnumber=6}
C {iopin.sym} 120 240 0 0 {name=p7 lab=vdd sim_pinnumber=7}
C {iopin.sym} 120 280 0 0 {name=p8 lab=vss sim_pinnumber=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 50 0 0 {name=Mbn1
l=4u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 500 50 0 0 {name=l1 sig_type=std_logic lab=iref}
C {lab_pin.sym} 580 -20 0 1 {name=l2 sig_type=std_logic lab=bd}
C {lab_pin.sym} 580 120 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 670 50 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 890 50 0 0 {name=Mbn2
l=4u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 830 50 0 0 {name=l5 sig_type=std_logic lab=iref}
C {lab_pin.sym} 910 -20 0 1 {name=l6 sig_type=std_logic lab=bd}
C {lab_pin.sym} 910 120 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 50 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 50 0 0 {name=Mbsw
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1160 50 0 0 {name=l9 sig_type=std_logic lab=parkb}
C {lab_pin.sym} 1240 -20 0 1 {name=l10 sig_type=std_logic lab=bp}
C {lab_pin.sym} 1240 120 0 1 {name=l11 sig_type=std_logic lab=bd}
C {lab_pin.sym} 1330 50 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1550 50 0 0 {name=Mbp
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1490 50 0 0 {name=l13 sig_type=std_logic lab=bp}
C {lab_pin.sym} 1570 -20 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1570 120 0 1 {name=l15 sig_type=std_logic lab=bp}
C {lab_pin.sym} 1660 50 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 50 0 0 {name=Mbpu
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1820 50 0 0 {name=l17 sig_type=std_logic lab=parkb}
C {lab_pin.sym} 1900 -20 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1900 120 0 1 {name=l19 sig_type=std_logic lab=bp}
C {lab_pin.sym} 1990 50 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 390 0 0 {name=Mt1
l=0.5u
w=8u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 500 390 0 0 {name=l21 sig_type=std_logic lab=bp}
C {lab_pin.sym} 580 320 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 460 0 1 {name=l23 sig_type=std_logic lab=t1}
C {lab_pin.sym} 670 390 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 890 390 0 0 {name=M1a
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 830 390 0 0 {name=l25 sig_type=std_logic lab=b}
C {lab_pin.sym} 910 320 0 1 {name=l26 sig_type=std_logic lab=t1}
C {lab_pin.sym} 910 460 0 1 {name=l27 sig_type=std_logic lab=c1n}
C {lab_pin.sym} 1000 390 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 390 0 0 {name=M1b
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1160 390 0 0 {name=l29 sig_type=std_logic lab=a}
C {lab_pin.sym} 1240 320 0 1 {name=l30 sig_type=std_logic lab=t1}
C {lab_pin.sym} 1240 460 0 1 {name=l31 sig_type=std_logic lab=c1p}
C {lab_pin.sym} 1330 390 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 390 0 0 {name=Mr1a
l=0.5u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1490 390 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1570 320 0 1 {name=l34 sig_type=std_logic lab=c1n}
C {lab_pin.sym} 1570 460 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 390 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1891 390 0 0 {name=Mr1b
l=0.5u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1831 390 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1911 320 0 1 {name=l38 sig_type=std_logic lab=c1p}
C {lab_pin.sym} 1911 460 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2001 390 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 730 0 0 {name=Mt2
l=0.5u
w=8u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 500 730 0 0 {name=l41 sig_type=std_logic lab=bp}
C {lab_pin.sym} 580 660 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 800 0 1 {name=l43 sig_type=std_logic lab=t2}
C {lab_pin.sym} 670 730 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 890 730 0 0 {name=M2a
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 830 730 0 0 {name=l45 sig_type=std_logic lab=c1p}
C {lab_pin.sym} 910 660 0 1 {name=l46 sig_type=std_logic lab=t2}
C {lab_pin.sym} 910 800 0 1 {name=l47 sig_type=std_logic lab=c2n}
C {lab_pin.sym} 1000 730 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 730 0 0 {name=M2b
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1160 730 0 0 {name=l49 sig_type=std_logic lab=c1n}
C {lab_pin.sym} 1240 660 0 1 {name=l50 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1240 800 0 1 {name=l51 sig_type=std_logic lab=c2p}
C {lab_pin.sym} 1330 730 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 730 0 0 {name=Mr2a
l=0.5u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1490 730 0 0 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1570 660 0 1 {name=l54 sig_type=std_logic lab=c2n}
C {lab_pin.sym} 1570 800 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 730 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 730 0 0 {name=Mr2b
l=0.5u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1820 730 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1900 660 0 1 {name=l58 sig_type=std_logic lab=c2p}
C {lab_pin.sym} 1900 800 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1990 730 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 1070 0 0 {name=Mt3
l=0.5u
w=8u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 500 1070 0 0 {name=l61 sig_type=std_logic lab=bp}
C {lab_pin.sym} 580 1000 0 1 {name=l62 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 1140 0 1 {name=l63 sig_type=std_logic lab=t3}
C {lab_pin.sym} 670 1070 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 890 1070 0 0 {name=M3a
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 830 1070 0 0 {name=l65 sig_type=std_logic lab=c2p}
C {lab_pin.sym} 910 1000 0 1 {name=l66 sig_type=std_logic lab=t3}
C {lab_pin.sym} 910 1140 0 1 {name=l67 sig_type=std_logic lab=e1}
C {lab_pin.sym} 1000 1070 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 1070 0 0 {name=M3b
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1160 1070 0 0 {name=l69 sig_type=std_logic lab=c2n}
C {lab_pin.sym} 1240 1000 0 1 {name=l70 sig_type=std_logic lab=t3}
C {lab_pin.sym} 1240 1140 0 1 {name=l71 sig_type=std_logic lab=y}
C {lab_pin.sym} 1330 1070 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 1070 0 0 {name=M3c
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1490 1070 0 0 {name=l73 sig_type=std_logic lab=e1}
C {lab_pin.sym} 1570 1000 0 1 {name=l74 sig_type=std_logic lab=e1}
C {lab_pin.sym} 1570 1140 0 1 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 1070 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 1070 0 0 {name=M3d
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1820 1070 0 0 {name=l77 sig_type=std_logic lab=e1}
C {lab_pin.sym} 1900 1000 0 1 {name=l78 sig_type=std_logic lab=y}
C {lab_pin.sym} 1900 1140 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1990 1070 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2210 1070 0 0 {name=Mt4
l=0.5u
w=8u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2150 1070 0 0 {name=l81 sig_type=std_logic lab=bp}
C {lab_pin.sym} 2230 1000 0 1 {name=l82 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2230 1140 0 1 {name=l83 sig_type=std_logic lab=t4}
C {lab_pin.sym} 2320 1070 0 1 {name=l84 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2540 1070 0 0 {name=M4a
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2480 1070 0 0 {name=l85 sig_type=std_logic lab=c2n}
C {lab_pin.sym} 2560 1000 0 1 {name=l86 sig_type=std_logic lab=t4}
C {lab_pin.sym} 2560 1140 0 1 {name=l87 sig_type=std_logic lab=e2}
C {lab_pin.sym} 2650 1070 0 1 {name=l88 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2870 1070 0 0 {name=M4b
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2810 1070 0 0 {name=l89 sig_type=std_logic lab=c2p}
C {lab_pin.sym} 2890 1000 0 1 {name=l90 sig_type=std_logic lab=t4}
C {lab_pin.sym} 2890 1140 0 1 {name=l91 sig_type=std_logic lab=yb}
C {lab_pin.sym} 2980 1070 0 1 {name=l92 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1330 0 0 {name=M4c
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 500 1330 0 0 {name=l93 sig_type=std_logic lab=e2}
C {lab_pin.sym} 580 1260 0 1 {name=l94 sig_type=std_logic lab=e2}
C {lab_pin.sym} 580 1400 0 1 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 670 1330 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 890 1330 0 0 {name=M4d
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 830 1330 0 0 {name=l97 sig_type=std_logic lab=e2}
C {lab_pin.sym} 910 1260 0 1 {name=l98 sig_type=std_logic lab=yb}
C {lab_pin.sym} 910 1400 0 1 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 1330 0 1 {name=l100 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 1330 0 0 {name=Mypd
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1160 1330 0 0 {name=l101 sig_type=std_logic lab=park}
C {lab_pin.sym} 1240 1260 0 1 {name=l102 sig_type=std_logic lab=y}
C {lab_pin.sym} 1240 1400 0 1 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1330 1330 0 1 {name=l104 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 1330 0 0 {name=Mybpd
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1490 1330 0 0 {name=l105 sig_type=std_logic lab=park}
C {lab_pin.sym} 1570 1260 0 1 {name=l106 sig_type=std_logic lab=yb}
C {lab_pin.sym} 1570 1400 0 1 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 1330 0 1 {name=l108 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 1670 0 0 {name=Miap
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 500 1670 0 0 {name=l109 sig_type=std_logic lab=y}
C {lab_pin.sym} 580 1600 0 1 {name=l110 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 1740 0 1 {name=l111 sig_type=std_logic lab=y1}
C {lab_pin.sym} 670 1670 0 1 {name=l112 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 954 1670 0 0 {name=Mian
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 894 1670 0 0 {name=l113 sig_type=std_logic lab=y}
C {lab_pin.sym} 974 1600 0 1 {name=l114 sig_type=std_logic lab=y1}
C {lab_pin.sym} 974 1740 0 1 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1064 1670 0 1 {name=l116 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1284 1670 0 0 {name=Mibp
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1224 1670 0 0 {name=l117 sig_type=std_logic lab=yb}
C {lab_pin.sym} 1304 1600 0 1 {name=l118 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1304 1740 0 1 {name=l119 sig_type=std_logic lab=y1b}
C {lab_pin.sym} 1394 1670 0 1 {name=l120 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1614 1670 0 0 {name=Mibn
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1554 1670 0 0 {name=l121 sig_type=std_logic lab=yb}
C {lab_pin.sym} 1634 1600 0 1 {name=l122 sig_type=std_logic lab=y1b}
C {lab_pin.sym} 1634 1740 0 1 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1724 1670 0 1 {name=l124 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1944 1670 0 0 {name=Mkp1
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1884 1670 0 0 {name=l125 sig_type=std_logic lab=y1b}
C {lab_pin.sym} 1964 1600 0 1 {name=l126 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1964 1740 0 1 {name=l127 sig_type=std_logic lab=y1}
C {lab_pin.sym} 2054 1670 0 1 {name=l128 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2323 1670 0 0 {name=Mkn1
l=0.13u
w=0.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2263 1670 0 0 {name=l129 sig_type=std_logic lab=y1b}
C {lab_pin.sym} 2343 1600 0 1 {name=l130 sig_type=std_logic lab=y1}
C {lab_pin.sym} 2343 1740 0 1 {name=l131 sig_type=std_logic lab=kn}
C {lab_pin.sym} 2433 1670 0 1 {name=l132 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2653 1670 0 0 {name=Mkp2
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2593 1670 0 0 {name=l133 sig_type=std_logic lab=y1}
C {lab_pin.sym} 2673 1600 0 1 {name=l134 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2673 1740 0 1 {name=l135 sig_type=std_logic lab=y1b}
C {lab_pin.sym} 2763 1670 0 1 {name=l136 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1930 0 0 {name=Mkn2
l=0.13u
w=0.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 500 1930 0 0 {name=l137 sig_type=std_logic lab=y1}
C {lab_pin.sym} 580 1860 0 1 {name=l138 sig_type=std_logic lab=y1b}
C {lab_pin.sym} 580 2000 0 1 {name=l139 sig_type=std_logic lab=kn}
C {lab_pin.sym} 670 1930 0 1 {name=l140 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 2270 0 0 {name=Mn5pa
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 500 2270 0 0 {name=l141 sig_type=std_logic lab=y1}
C {lab_pin.sym} 580 2200 0 1 {name=l142 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 2340 0 1 {name=l143 sig_type=std_logic lab=y5a}
C {lab_pin.sym} 670 2270 0 1 {name=l144 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 890 2270 0 0 {name=Mn5pb
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 830 2270 0 0 {name=l145 sig_type=std_logic lab=park}
C {lab_pin.sym} 910 2200 0 1 {name=l146 sig_type=std_logic lab=y5a}
C {lab_pin.sym} 910 2340 0 1 {name=l147 sig_type=std_logic lab=y2}
C {lab_pin.sym} 1000 2270 0 1 {name=l148 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 2270 0 0 {name=Mn5na
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1160 2270 0 0 {name=l149 sig_type=std_logic lab=y1}
C {lab_pin.sym} 1240 2200 0 1 {name=l150 sig_type=std_logic lab=y2}
C {lab_pin.sym} 1240 2340 0 1 {name=l151 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1330 2270 0 1 {name=l152 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 2270 0 0 {name=Mn5nb
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1490 2270 0 0 {name=l153 sig_type=std_logic lab=park}
C {lab_pin.sym} 1570 2200 0 1 {name=l154 sig_type=std_logic lab=y2}
C {lab_pin.sym} 1570 2340 0 1 {name=l155 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 2270 0 1 {name=l156 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 2610 0 0 {name=Mn6pa
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 500 2610 0 0 {name=l157 sig_type=std_logic lab=y1b}
C {lab_pin.sym} 580 2540 0 1 {name=l158 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 2680 0 1 {name=l159 sig_type=std_logic lab=y6a}
C {lab_pin.sym} 670 2610 0 1 {name=l160 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 890 2610 0 0 {name=Mn6pb
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 830 2610 0 0 {name=l161 sig_type=std_logic lab=vss}
C {lab_pin.sym} 910 2540 0 1 {name=l162 sig_type=std_logic lab=y6a}
C {lab_pin.sym} 910 2680 0 1 {name=l163 sig_type=std_logic lab=y6}
C {lab_pin.sym} 1000 2610 0 1 {name=l164 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 2610 0 0 {name=Mn6na
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1160 2610 0 0 {name=l165 sig_type=std_logic lab=y1b}
C {lab_pin.sym} 1240 2540 0 1 {name=l166 sig_type=std_logic lab=y6}
C {lab_pin.sym} 1240 2680 0 1 {name=l167 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1330 2610 0 1 {name=l168 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 2610 0 0 {name=Mn6nb
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1490 2610 0 0 {name=l169 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1570 2540 0 1 {name=l170 sig_type=std_logic lab=y6}
C {lab_pin.sym} 1570 2680 0 1 {name=l171 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 2610 0 1 {name=l172 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 2950 0 0 {name=Md1p
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 500 2950 0 0 {name=l173 sig_type=std_logic lab=y2}
C {lab_pin.sym} 580 2880 0 1 {name=l174 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 3020 0 1 {name=l175 sig_type=std_logic lab=y3}
C {lab_pin.sym} 670 2950 0 1 {name=l176 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 890 2950 0 0 {name=Md1n
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 830 2950 0 0 {name=l177 sig_type=std_logic lab=y2}
C {lab_pin.sym} 910 2880 0 1 {name=l178 sig_type=std_logic lab=y3}
C {lab_pin.sym} 910 3020 0 1 {name=l179 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 2950 0 1 {name=l180 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 2950 0 0 {name=Md2p
l=0.13u
w=6u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1160 2950 0 0 {name=l181 sig_type=std_logic lab=y3}
C {lab_pin.sym} 1240 2880 0 1 {name=l182 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1240 3020 0 1 {name=l183 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1330 2950 0 1 {name=l184 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1652 2950 0 0 {name=Md2n
l=0.13u
w=2.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1592 2950 0 0 {name=l185 sig_type=std_logic lab=y3}
C {lab_pin.sym} 1672 2880 0 1 {name=l186 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1672 3020 0 1 {name=l187 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1762 2950 0 1 {name=l188 sig_type=std_logic lab=vss}
N 830 1930 870 1930 {lab=parkb}
N 910 1860 910 1900 {lab=kn}
N 910 1960 910 2000 {lab=vss}
N 910 1930 1000 1930 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 890 1930 0 0 {name=Mksw
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 830 1930 0 0 {name=l400 sig_type=std_logic lab=parkb}
C {lab_pin.sym} 910 1860 0 1 {name=l401 sig_type=std_logic lab=kn}
C {lab_pin.sym} 910 2000 0 1 {name=l402 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 1930 0 1 {name=l403 sig_type=std_logic lab=vss}
T {park opens the keepers, so both phases can sit high} 860 2030 0 0 0.25 0.25 {}
