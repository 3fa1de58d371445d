v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {duty_loop: holds the average of clk at half the supply} 40 -260 0 0 0.6 0.6 {}
T {sense gates, low in power-down so both filters start equal} 420 -170 0 0 0.4 0.4 {}
T {rise and fall balanced} 430 100 0 0 0.25 0.25 {}
T {drives the first filter} 430 440 0 0 0.25 0.25 {}
T {same gate drives the second filter} 430 780 0 0 0.25 0.25 {}
T {filters, 200 kOhm and 0.9 pF: at 0.3 GHz the ripple reaching a and b stays near 1 mV, so the loop and the converter cannot oscillate together} 420 850 0 0 0.4 0.4 {}
T {error pair: a low clk average pulls a below b, which widens the high phase; 3 uA tail gives up to 9 mV of offset, under the converter's hysteresis, so a static input never toggles} 420 1190 0 0 0.4 0.4 {}
T {long, for a small offset} 430 1460 0 0 0.25 0.25 {}
T {park switch} 1090 1460 0 0 0.25 0.25 {}
T {3 uA from TAILB} 1420 1460 0 0 0.25 0.25 {}
T {Hysteresis pair: clk high pulls a, holding the converter's state by about 15 mV} 420 1530 0 0 0.4 0.4 {}
T {full-swing gates, no filter} 430 1800 0 0 0.25 0.25 {}
T {park switch} 1090 1800 0 0 0.25 0.25 {}
T {5 uA from TAILB} 1420 1800 0 0 0.25 0.25 {}
N 500 0 540 0 {lab=clk}
N 580 -70 580 -30 {lab=vdd}
N 580 30 580 70 {lab=m1}
N 580 0 670 0 {lab=vdd}
N 830 0 870 0 {lab=park}
N 910 -70 910 -30 {lab=m1}
N 910 30 910 70 {lab=clkb}
N 910 0 1000 0 {lab=vdd}
N 1160 0 1200 0 {lab=clk}
N 1240 -70 1240 -30 {lab=clkb}
N 1240 30 1240 70 {lab=vss}
N 1240 0 1330 0 {lab=vss}
N 1490 0 1530 0 {lab=park}
N 1570 -70 1570 -30 {lab=clkb}
N 1570 30 1570 70 {lab=vss}
N 1570 0 1660 0 {lab=vss}
N 500 340 540 340 {lab=clkb}
N 580 270 580 310 {lab=vdd}
N 580 370 580 410 {lab=m2}
N 580 340 670 340 {lab=vdd}
N 830 340 870 340 {lab=park}
N 910 270 910 310 {lab=m2}
N 910 370 910 410 {lab=clkd}
N 910 340 1000 340 {lab=vdd}
N 1160 340 1200 340 {lab=clkb}
N 1240 270 1240 310 {lab=clkd}
N 1240 370 1240 410 {lab=vss}
N 1240 340 1330 340 {lab=vss}
N 1490 340 1530 340 {lab=park}
N 1570 270 1570 310 {lab=clkd}
N 1570 370 1570 410 {lab=vss}
N 1570 340 1660 340 {lab=vss}
N 500 680 540 680 {lab=clkd}
N 580 610 580 650 {lab=vdd}
N 580 710 580 750 {lab=m3}
N 580 680 670 680 {lab=vdd}
N 830 680 870 680 {lab=park}
N 910 610 910 650 {lab=m3}
N 910 710 910 750 {lab=clkbb}
N 910 680 1000 680 {lab=vdd}
N 1160 680 1200 680 {lab=clkd}
N 1240 610 1240 650 {lab=clkbb}
N 1240 710 1240 750 {lab=vss}
N 1240 680 1330 680 {lab=vss}
N 1490 680 1530 680 {lab=park}
N 1570 610 1570 650 {lab=clkbb}
N 1570 710 1570 750 {lab=vss}
N 1570 680 1660 680 {lab=vss}
N 560 950 560 990 {lab=clkd}
N 560 1050 560 1090 {lab=lp}
N 890 950 890 990 {lab=clkbb}
N 890 1050 890 1090 {lab=ln}
N 1220 950 1220 990 {lab=lp}
N 1220 1050 1220 1090 {lab=vss}
N 1550 950 1550 990 {lab=ln}
N 1550 1050 1550 1090 {lab=vss}
N 500 1360 540 1360 {lab=ln}
N 580 1290 580 1330 {lab=a}
N 580 1390 580 1430 {lab=et}
N 580 1360 670 1360 {lab=vss}
N 830 1360 870 1360 {lab=lp}
N 910 1290 910 1330 {lab=b}
N 910 1390 910 1430 {lab=et}
N 910 1360 1000 1360 {lab=vss}
N 1160 1360 1200 1360 {lab=parkb}
N 1240 1290 1240 1330 {lab=et}
N 1240 1390 1240 1430 {lab=td}
N 1240 1360 1330 1360 {lab=vss}
N 1820 1360 1860 1360 {lab=park}
N 1900 1290 1900 1330 {lab=et}
N 1900 1390 1900 1430 {lab=vss}
N 1900 1360 1990 1360 {lab=vss}
N 1490 1360 1530 1360 {lab=iref}
N 1570 1290 1570 1330 {lab=td}
N 1570 1390 1570 1430 {lab=vss}
N 1570 1360 1660 1360 {lab=vss}
C {ipin.sym} 120 0 0 0 {name=p1 lab=clk sim_pinnumber=1}
C {iopin.sym} 120 40 0 0 {name=p2 lab=a sim_pinnumber=2}
C {iopin.sym} 120 80 0 0 {name=p3 lab=b sim_pinnumber=3}
C {ipin.sym} 120 120 0 0 {name=p4 lab=iref sim_pinnumber=4}
C {ipin.sym} 120 160 0 0 {name=p5 lab=park sim_pinnumber=5}
C {ipin.sym} 120 200 0 0 {name=p6 lab=parkb sim_pinnumber=6}
C {iopin.sym} 120 240 0 0 {name=p7 lab=vdd sim_pinnumber=7}
C {iopin.sym} 120 280 0 0 {name=p8 lab=vss sim_pinnumber=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 0 0 0 {name=Mp1a
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 500 0 0 0 {name=l1 sig_type=std_logic lab=clk}
C {lab_pin.sym} 580 -70 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 70 0 1 {name=l3 sig_type=std_logic lab=m1}
C {lab_pin.sym} 670 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 890 0 0 0 {name=Mp1b
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 830 0 0 0 {name=l5 sig_type=std_logic lab=park}
C {lab_pin.sym} 910 -70 0 1 {name=l6 sig_type=std_logic lab=m1}
C {lab_pin.sym} 910 70 0 1 {name=l7 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1000 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 0 0 0 {name=Mn1a
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1160 0 0 0 {name=l9 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1240 -70 0 1 {name=l10 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1240 70 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1330 0 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 0 0 0 {name=Mn1b
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1490 0 0 0 {name=l13 sig_type=std_logic lab=park}
C {lab_pin.sym} 1570 -70 0 1 {name=l14 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1570 70 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 0 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 340 0 0 {name=Mp2a
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 500 340 0 0 {name=l17 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 580 270 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 410 0 1 {name=l19 sig_type=std_logic lab=m2}
C {lab_pin.sym} 670 340 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 890 340 0 0 {name=Mp2b
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 830 340 0 0 {name=l21 sig_type=std_logic lab=park}
C {lab_pin.sym} 910 270 0 1 {name=l22 sig_type=std_logic lab=m2}
C {lab_pin.sym} 910 410 0 1 {name=l23 sig_type=std_logic lab=clkd}
C {lab_pin.sym} 1000 340 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 340 0 0 {name=Mn2a
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1160 340 0 0 {name=l25 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1240 270 0 1 {name=l26 sig_type=std_logic lab=clkd}
C {lab_pin.sym} 1240 410 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1330 340 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 340 0 0 {name=Mn2b
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1490 340 0 0 {name=l29 sig_type=std_logic lab=park}
C {lab_pin.sym} 1570 270 0 1 {name=l30 sig_type=std_logic lab=clkd}
C {lab_pin.sym} 1570 410 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 340 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 680 0 0 {name=Mp3a
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 500 680 0 0 {name=l33 sig_type=std_logic lab=clkd}
C {lab_pin.sym} 580 610 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 750 0 1 {name=l35 sig_type=std_logic lab=m3}
C {lab_pin.sym} 670 680 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 890 680 0 0 {name=Mp3b
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 830 680 0 0 {name=l37 sig_type=std_logic lab=park}
C {lab_pin.sym} 910 610 0 1 {name=l38 sig_type=std_logic lab=m3}
C {lab_pin.sym} 910 750 0 1 {name=l39 sig_type=std_logic lab=clkbb}
C {lab_pin.sym} 1000 680 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 680 0 0 {name=Mn3a
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1160 680 0 0 {name=l41 sig_type=std_logic lab=clkd}
C {lab_pin.sym} 1240 610 0 1 {name=l42 sig_type=std_logic lab=clkbb}
C {lab_pin.sym} 1240 750 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1330 680 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 680 0 0 {name=Mn3b
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1490 680 0 0 {name=l45 sig_type=std_logic lab=park}
C {lab_pin.sym} 1570 610 0 1 {name=l46 sig_type=std_logic lab=clkbb}
C {lab_pin.sym} 1570 750 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 680 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 560 1020 0 0 {name=R1
w=0.5u
l=37u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 560 950 0 1 {name=l49 sig_type=std_logic lab=clkd}
C {lab_pin.sym} 560 1090 0 1 {name=l50 sig_type=std_logic lab=lp}
C {sg13g2_pr/rhigh.sym} 890 1020 0 0 {name=R2
w=0.5u
l=37u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 890 950 0 1 {name=l51 sig_type=std_logic lab=clkbb}
C {lab_pin.sym} 890 1090 0 1 {name=l52 sig_type=std_logic lab=ln}
C {sg13g2_pr/cap_cmim.sym} 1220 1020 0 0 {name=C1
model=cap_cmim
w=25u
l=25u
m=1
spiceprefix=X
}
C {lab_pin.sym} 1220 950 0 1 {name=l53 sig_type=std_logic lab=lp}
C {lab_pin.sym} 1220 1090 0 1 {name=l54 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1550 1020 0 0 {name=C2
model=cap_cmim
w=25u
l=25u
m=1
spiceprefix=X
}
C {lab_pin.sym} 1550 950 0 1 {name=l55 sig_type=std_logic lab=ln}
C {lab_pin.sym} 1550 1090 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1360 0 0 {name=M1
l=1u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 500 1360 0 0 {name=l57 sig_type=std_logic lab=ln}
C {lab_pin.sym} 580 1290 0 1 {name=l58 sig_type=std_logic lab=a}
C {lab_pin.sym} 580 1430 0 1 {name=l59 sig_type=std_logic lab=et}
C {lab_pin.sym} 670 1360 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 890 1360 0 0 {name=M2
l=1u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 830 1360 0 0 {name=l61 sig_type=std_logic lab=lp}
C {lab_pin.sym} 910 1290 0 1 {name=l62 sig_type=std_logic lab=b}
C {lab_pin.sym} 910 1430 0 1 {name=l63 sig_type=std_logic lab=et}
C {lab_pin.sym} 1000 1360 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 1360 0 0 {name=Msw
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1160 1360 0 0 {name=l65 sig_type=std_logic lab=parkb}
C {lab_pin.sym} 1240 1290 0 1 {name=l66 sig_type=std_logic lab=et}
C {lab_pin.sym} 1240 1430 0 1 {name=l67 sig_type=std_logic lab=td}
C {lab_pin.sym} 1330 1360 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 1360 0 0 {name=Mt
l=4u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1490 1360 0 0 {name=l69 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1570 1290 0 1 {name=l70 sig_type=std_logic lab=td}
C {lab_pin.sym} 1570 1430 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 1360 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 1360 0 0 {name=Metpd
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1820 1360 0 0 {name=l73 sig_type=std_logic lab=park}
C {lab_pin.sym} 1900 1290 0 1 {name=l74 sig_type=std_logic lab=et}
C {lab_pin.sym} 1900 1430 0 1 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1990 1360 0 1 {name=l76 sig_type=std_logic lab=vss}
T {park pull-down: the pair's source has no other path in PD} 1750 1460 0 0 0.25 0.25 {}
N 580 1630 580 1670 {lab=a}
N 580 1730 580 1770 {lab=ht}
N 500 1700 540 1700 {lab=clkd}
N 580 1700 670 1700 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1700 0 0 {name=Mh1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 500 1700 0 0 {name=l901 sig_type=std_logic lab=clkd}
C {lab_pin.sym} 580 1630 0 1 {name=l902 sig_type=std_logic lab=a}
C {lab_pin.sym} 580 1770 0 1 {name=l903 sig_type=std_logic lab=ht}
C {lab_pin.sym} 670 1700 0 1 {name=l904 sig_type=std_logic lab=vss}
N 910 1630 910 1670 {lab=b}
N 910 1730 910 1770 {lab=ht}
N 830 1700 870 1700 {lab=clkbb}
N 910 1700 1000 1700 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 890 1700 0 0 {name=Mh2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 830 1700 0 0 {name=l905 sig_type=std_logic lab=clkbb}
C {lab_pin.sym} 910 1630 0 1 {name=l906 sig_type=std_logic lab=b}
C {lab_pin.sym} 910 1770 0 1 {name=l907 sig_type=std_logic lab=ht}
C {lab_pin.sym} 1000 1700 0 1 {name=l908 sig_type=std_logic lab=vss}
N 1240 1630 1240 1670 {lab=ht}
N 1240 1730 1240 1770 {lab=hd}
N 1160 1700 1200 1700 {lab=parkb}
N 1240 1700 1330 1700 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 1700 0 0 {name=Mhsw
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1160 1700 0 0 {name=l909 sig_type=std_logic lab=parkb}
C {lab_pin.sym} 1240 1630 0 1 {name=l910 sig_type=std_logic lab=ht}
C {lab_pin.sym} 1240 1770 0 1 {name=l911 sig_type=std_logic lab=hd}
C {lab_pin.sym} 1330 1700 0 1 {name=l912 sig_type=std_logic lab=vss}
N 1570 1630 1570 1670 {lab=hd}
N 1570 1730 1570 1770 {lab=vss}
N 1490 1700 1530 1700 {lab=iref}
N 1570 1700 1660 1700 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 1700 0 0 {name=Mht
l=4u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1490 1700 0 0 {name=l913 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1570 1630 0 1 {name=l914 sig_type=std_logic lab=hd}
C {lab_pin.sym} 1570 1770 0 1 {name=l915 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 1700 0 1 {name=l916 sig_type=std_logic lab=vss}
