v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {replica_bias: replica loop for the load gate} 40 -260 0 0 0.6 0.6 {}
T {Swing reference, flat in temperature} 420 -170 0 0 0.4 0.4 {}
T {7.9 kOhm, its IREF term rises with temperature} 430 100 0 0 0.25 0.25 {}
T {10.1 kOhm to the diode, string 18 kOhm} 760 100 0 0 0.25 0.25 {}
T {wide diode in weak inversion, falling VSG cancels rsil} 1090 100 0 0 0.25 0.25 {}
T {Reference sinks} 420 170 0 0 0.4 0.4 {}
T {park switch at the tap} 430 440 0 0 0.25 0.25 {}
T {half unit at the tap} 760 440 0 0 0.25 0.25 {}
T {half unit at the tap} 1090 440 0 0 0.25 0.25 {}
T {park switch at the diode} 1420 440 0 0 0.25 0.25 {}
T {four half units at the diode} 1750 440 0 0 0.25 0.25 {}
T {Replica half cell, twice a ring half cell} 420 510 0 0 0.4 0.4 {}
T {two fingers of the ring load, 1.4u each} 430 780 0 0 0.25 0.25 {}
T {pair device held on} 760 780 0 0 0.25 0.25 {}
T {two ring tails} 1090 780 0 0 0.25 0.25 {}
T {park pull-down, so the loop pulls VBP down from release} 1420 780 0 0 0.25 0.25 {}
T {Level shifters into the OTA} 420 850 0 0 0.4 0.4 {}
T {follower, moves the replica node down by one VGS} 430 1120 0 0 0.25 0.25 {}
T {matched follower on the reference} 760 1120 0 0 0.25 0.25 {}
T {park switch} 1090 1120 0 0 0.25 0.25 {}
T {half unit} 1420 1120 0 0 0.25 0.25 {}
T {park switch} 1750 1120 0 0 0.25 0.25 {}
T {half unit} 2080 1120 0 0 0.25 0.25 {}
T {OTA tail bias, half of I_cont plus floor} 420 1190 0 0 0.4 0.4 {}
T {two fingers of a ring tail, I_cont/2: slews VBP in ns} 430 1460 0 0 0.25 0.25 {}
T {2.5 uA floor: helps VBP follow a step to the floor; 10 uA left 22 degrees of margin at slow} 760 1460 0 0 0.25 0.25 {}
T {park switch} 1090 1460 0 0 0.25 0.25 {}
T {tail diode} 1420 1460 0 0 0.25 0.25 {}
T {park pull-up} 1750 1460 0 0 0.25 0.25 {}
T {Five-transistor OTA, PMOS input} 420 1530 0 0 0.4 0.4 {}
T {tail, copy of the tail diode} 430 1800 0 0 0.25 0.25 {}
T {input, 16 um2 per device; wide so ot keeps headroom at the top} 760 1800 0 0 0.25 0.25 {}
T {input on the reference side} 1090 1800 0 0 0.25 0.25 {}
T {mirror diode, 2u/2u: L of 2u for the gain that holds the swing against VDD, pole still over the loop} 1420 1800 0 0 0.25 0.25 {}
T {mirror output, reaches 0.1 V on VBP} 1750 1800 0 0 0.25 0.25 {}
T {Park and compensation} 420 1870 0 0 0.4 0.4 {}
T {park pull-up on VBP} 430 2140 0 0 0.25 0.25 {}
T {park pull-down on the OTA tail node} 760 2140 0 0 0.25 0.25 {}
T {Miller cap, 0.15 pF: sets the loop near 20 MHz at the floor} 1090 2140 0 0 0.25 0.25 {}
T {ties VBP to VDD at high frequency} 1420 2140 0 0 0.25 0.25 {}
N 560 -70 560 -30 {lab=vdd}
N 560 30 560 70 {lab=vswref}
N 890 -70 890 -30 {lab=vswref}
N 890 30 890 70 {lab=sd}
N 1160 0 1200 0 {lab=sd}
N 1240 -70 1240 -30 {lab=vdd}
N 1240 30 1240 70 {lab=sd}
N 1240 0 1330 0 {lab=vdd}
N 500 340 540 340 {lab=parkb}
N 580 270 580 310 {lab=vswref}
N 580 370 580 410 {lab=tsk}
N 580 340 670 340 {lab=vss}
N 830 340 870 340 {lab=iref}
N 910 270 910 310 {lab=tsk}
N 910 370 910 410 {lab=vss}
N 910 340 1000 340 {lab=vss}
N 1160 340 1200 340 {lab=iref}
N 1240 270 1240 310 {lab=tsk}
N 1240 370 1240 410 {lab=vss}
N 1240 340 1330 340 {lab=vss}
N 1490 340 1530 340 {lab=parkb}
N 1570 270 1570 310 {lab=sd}
N 1570 370 1570 410 {lab=dsk}
N 1570 340 1660 340 {lab=vss}
N 1820 340 1860 340 {lab=iref}
N 1900 270 1900 310 {lab=dsk}
N 1900 370 1900 410 {lab=vss}
N 1900 340 1990 340 {lab=vss}
N 2150 340 2190 340 {lab=iref}
N 2230 270 2230 310 {lab=dsk}
N 2230 370 2230 410 {lab=vss}
N 2230 340 2320 340 {lab=vss}
N 2480 340 2520 340 {lab=iref}
N 2560 270 2560 310 {lab=dsk}
N 2560 370 2560 410 {lab=vss}
N 2560 340 2650 340 {lab=vss}
N 2810 340 2850 340 {lab=iref}
N 2890 270 2890 310 {lab=dsk}
N 2890 370 2890 410 {lab=vss}
N 2890 340 2980 340 {lab=vss}
N 500 680 540 680 {lab=vbp}
N 580 610 580 650 {lab=vdd}
N 580 710 580 750 {lab=rep}
N 580 680 670 680 {lab=vdd}
N 830 680 870 680 {lab=vdd}
N 910 610 910 650 {lab=rep}
N 910 710 910 750 {lab=rtail}
N 910 680 1000 680 {lab=vss}
N 1160 680 1200 680 {lab=vbn}
N 1240 610 1240 650 {lab=rtail}
N 1240 710 1240 750 {lab=vss}
N 1240 680 1330 680 {lab=vss}
N 500 1020 540 1020 {lab=repf}
N 580 950 580 990 {lab=vdd}
N 580 1050 580 1090 {lab=repl}
N 580 1020 670 1020 {lab=vss}
N 830 1020 870 1020 {lab=vswref}
N 910 950 910 990 {lab=vdd}
N 910 1050 910 1090 {lab=refl}
N 910 1020 1000 1020 {lab=vss}
N 1160 1020 1200 1020 {lab=parkb}
N 1240 950 1240 990 {lab=repl}
N 1240 1050 1240 1090 {lab=frs}
N 1240 1020 1330 1020 {lab=vss}
N 1490 1020 1530 1020 {lab=iref}
N 1570 950 1570 990 {lab=frs}
N 1570 1050 1570 1090 {lab=vss}
N 1570 1020 1660 1020 {lab=vss}
N 1820 1020 1860 1020 {lab=parkb}
N 1900 950 1900 990 {lab=refl}
N 1900 1050 1900 1090 {lab=ffs}
N 1900 1020 1990 1020 {lab=vss}
N 2150 1020 2190 1020 {lab=iref}
N 2230 950 2230 990 {lab=ffs}
N 2230 1050 2230 1090 {lab=vss}
N 2230 1020 2320 1020 {lab=vss}
N 500 1360 540 1360 {lab=vbn}
N 580 1290 580 1330 {lab=tcs}
N 580 1390 580 1430 {lab=vss}
N 580 1360 670 1360 {lab=vss}
N 830 1360 870 1360 {lab=iref}
N 910 1290 910 1330 {lab=tcs}
N 910 1390 910 1430 {lab=vss}
N 910 1360 1000 1360 {lab=vss}
N 1160 1360 1200 1360 {lab=parkb}
N 1240 1290 1240 1330 {lab=tb}
N 1240 1390 1240 1430 {lab=tcs}
N 1240 1360 1330 1360 {lab=vss}
N 1490 1360 1530 1360 {lab=tb}
N 1570 1290 1570 1330 {lab=vdd}
N 1570 1390 1570 1430 {lab=tb}
N 1570 1360 1660 1360 {lab=vdd}
N 1820 1360 1860 1360 {lab=parkb}
N 1900 1290 1900 1330 {lab=vdd}
N 1900 1390 1900 1430 {lab=tb}
N 1900 1360 1990 1360 {lab=vdd}
N 500 1700 540 1700 {lab=tb}
N 580 1630 580 1670 {lab=vdd}
N 580 1730 580 1770 {lab=ot}
N 580 1700 670 1700 {lab=vdd}
N 830 1700 870 1700 {lab=repl}
N 910 1630 910 1670 {lab=ot}
N 910 1730 910 1770 {lab=d1}
N 910 1700 1000 1700 {lab=vdd}
N 1160 1700 1200 1700 {lab=refl}
N 1240 1630 1240 1670 {lab=ot}
N 1240 1730 1240 1770 {lab=vbpo}
N 1240 1700 1330 1700 {lab=vdd}
N 1490 1700 1530 1700 {lab=d1}
N 1570 1630 1570 1670 {lab=d1}
N 1570 1730 1570 1770 {lab=vss}
N 1570 1700 1660 1700 {lab=vss}
N 1820 1700 1860 1700 {lab=d1}
N 1900 1630 1900 1670 {lab=vbpo}
N 1900 1730 1900 1770 {lab=vss}
N 1900 1700 1990 1700 {lab=vss}
N 500 2040 540 2040 {lab=parkb}
N 580 1970 580 2010 {lab=vdd}
N 580 2070 580 2110 {lab=vbpo}
N 580 2040 670 2040 {lab=vdd}
N 830 2040 870 2040 {lab=park}
N 910 1970 910 2010 {lab=ot}
N 910 2070 910 2110 {lab=vss}
N 910 2040 1000 2040 {lab=vss}
N 1220 1970 1220 2010 {lab=vbpo}
N 1220 2070 1220 2110 {lab=cz}
N 2210 1970 2210 2010 {lab=cz}
N 2210 2070 2210 2110 {lab=rep}
N 1550 1970 1550 2010 {lab=vbpo}
N 1550 2070 1550 2110 {lab=vdd}
N 1490 680 1530 680 {lab=park}
N 1570 610 1570 650 {lab=rep}
N 1570 710 1570 750 {lab=vss}
N 1570 680 1660 680 {lab=vss}
N 2480 1020 2520 1020 {lab=park}
N 2560 950 2560 990 {lab=repl}
N 2560 1050 2560 1090 {lab=vss}
N 2560 1020 2650 1020 {lab=vss}
C {ipin.sym} 120 0 0 0 {name=p1 lab=vbn sim_pinnumber=1}
C {ipin.sym} 120 40 0 0 {name=p2 lab=iref sim_pinnumber=2}
C {ipin.sym} 120 80 0 0 {name=p3 lab=vbp sim_pinnumber=3}
C {opin.sym} 120 120 0 0 {name=p4 lab=vbpo sim_pinnumber=4}
C {opin.sym} 120 160 0 0 {name=p5 lab=rep sim_pinnumber=5}
C {ipin.sym} 120 200 0 0 {name=p6 lab=repf sim_pinnumber=6}
C {ipin.sym} 120 240 0 0 {name=p7 lab=park sim_pinnumber=7}
C {ipin.sym} 120 280 0 0 {name=p8 lab=parkb sim_pinnumber=8}
C {iopin.sym} 120 320 0 0 {name=p9 lab=vdd sim_pinnumber=9}
C {iopin.sym} 120 360 0 0 {name=p10 lab=vss sim_pinnumber=10}
C {sg13g2_pr/rsil.sym} 560 0 0 0 {name=Rtop
w=0.5u
l=564u
model=rsil
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 560 -70 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 560 70 0 1 {name=l2 sig_type=std_logic lab=vswref}
C {sg13g2_pr/rsil.sym} 890 0 0 0 {name=Rbot
w=0.5u
l=721u
model=rsil
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 890 -70 0 1 {name=l3 sig_type=std_logic lab=vswref}
C {lab_pin.sym} 890 70 0 1 {name=l4 sig_type=std_logic lab=sd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 0 0 0 {name=Mdio
l=0.5u
w=100u
ng=10
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1160 0 0 0 {name=l5 sig_type=std_logic lab=sd}
C {lab_pin.sym} 1240 -70 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1240 70 0 1 {name=l7 sig_type=std_logic lab=sd}
C {lab_pin.sym} 1330 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 340 0 0 {name=Mtsw
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 500 340 0 0 {name=l9 sig_type=std_logic lab=parkb}
C {lab_pin.sym} 580 270 0 1 {name=l10 sig_type=std_logic lab=vswref}
C {lab_pin.sym} 580 410 0 1 {name=l11 sig_type=std_logic lab=tsk}
C {lab_pin.sym} 670 340 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 890 340 0 0 {name=Mtap1
l=4u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 830 340 0 0 {name=l13 sig_type=std_logic lab=iref}
C {lab_pin.sym} 910 270 0 1 {name=l14 sig_type=std_logic lab=tsk}
C {lab_pin.sym} 910 410 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 340 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 340 0 0 {name=Mtap2
l=4u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1160 340 0 0 {name=l17 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1240 270 0 1 {name=l18 sig_type=std_logic lab=tsk}
C {lab_pin.sym} 1240 410 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1330 340 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 340 0 0 {name=Mdsw
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1490 340 0 0 {name=l21 sig_type=std_logic lab=parkb}
C {lab_pin.sym} 1570 270 0 1 {name=l22 sig_type=std_logic lab=sd}
C {lab_pin.sym} 1570 410 0 1 {name=l23 sig_type=std_logic lab=dsk}
C {lab_pin.sym} 1660 340 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 340 0 0 {name=Mdsk1
l=4u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1820 340 0 0 {name=l25 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1900 270 0 1 {name=l26 sig_type=std_logic lab=dsk}
C {lab_pin.sym} 1900 410 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1990 340 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2210 340 0 0 {name=Mdsk2
l=4u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2150 340 0 0 {name=l29 sig_type=std_logic lab=iref}
C {lab_pin.sym} 2230 270 0 1 {name=l30 sig_type=std_logic lab=dsk}
C {lab_pin.sym} 2230 410 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2320 340 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2540 340 0 0 {name=Mdsk3
l=4u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2480 340 0 0 {name=l33 sig_type=std_logic lab=iref}
C {lab_pin.sym} 2560 270 0 1 {name=l34 sig_type=std_logic lab=dsk}
C {lab_pin.sym} 2560 410 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2650 340 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2870 340 0 0 {name=Mdsk4
l=4u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2810 340 0 0 {name=l37 sig_type=std_logic lab=iref}
C {lab_pin.sym} 2890 270 0 1 {name=l38 sig_type=std_logic lab=dsk}
C {lab_pin.sym} 2890 410 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2980 340 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 680 0 0 {name=Mrl
l=0.13u
w=2.8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 500 680 0 0 {name=l41 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 580 610 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 750 0 1 {name=l43 sig_type=std_logic lab=rep}
C {lab_pin.sym} 670 680 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 890 680 0 0 {name=Mrp
l=0.13u
w=20u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 830 680 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 910 610 0 1 {name=l46 sig_type=std_logic lab=rep}
C {lab_pin.sym} 910 750 0 1 {name=l47 sig_type=std_logic lab=rtail}
C {lab_pin.sym} 1000 680 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 680 0 0 {name=Mrt
l=1u
w=8u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1160 680 0 0 {name=l49 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1240 610 0 1 {name=l50 sig_type=std_logic lab=rtail}
C {lab_pin.sym} 1240 750 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1330 680 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1020 0 0 {name=Mfr
l=1u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 500 1020 0 0 {name=l57 sig_type=std_logic lab=repf}
C {lab_pin.sym} 580 950 0 1 {name=l58 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 1090 0 1 {name=l59 sig_type=std_logic lab=repl}
C {lab_pin.sym} 670 1020 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 890 1020 0 0 {name=Mff
l=1u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 830 1020 0 0 {name=l61 sig_type=std_logic lab=vswref}
C {lab_pin.sym} 910 950 0 1 {name=l62 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 910 1090 0 1 {name=l63 sig_type=std_logic lab=refl}
C {lab_pin.sym} 1000 1020 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 1020 0 0 {name=Mfrsw
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1160 1020 0 0 {name=l65 sig_type=std_logic lab=parkb}
C {lab_pin.sym} 1240 950 0 1 {name=l66 sig_type=std_logic lab=repl}
C {lab_pin.sym} 1240 1090 0 1 {name=l67 sig_type=std_logic lab=frs}
C {lab_pin.sym} 1330 1020 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 1020 0 0 {name=Mfrs
l=4u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1490 1020 0 0 {name=l69 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1570 950 0 1 {name=l70 sig_type=std_logic lab=frs}
C {lab_pin.sym} 1570 1090 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 1020 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 1020 0 0 {name=Mffsw
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1820 1020 0 0 {name=l73 sig_type=std_logic lab=parkb}
C {lab_pin.sym} 1900 950 0 1 {name=l74 sig_type=std_logic lab=refl}
C {lab_pin.sym} 1900 1090 0 1 {name=l75 sig_type=std_logic lab=ffs}
C {lab_pin.sym} 1990 1020 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2210 1020 0 0 {name=Mffs
l=4u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2150 1020 0 0 {name=l77 sig_type=std_logic lab=iref}
C {lab_pin.sym} 2230 950 0 1 {name=l78 sig_type=std_logic lab=ffs}
C {lab_pin.sym} 2230 1090 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2320 1020 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1360 0 0 {name=Mtc
l=1u
w=2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 500 1360 0 0 {name=l81 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 580 1290 0 1 {name=l82 sig_type=std_logic lab=tcs}
C {lab_pin.sym} 580 1430 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 670 1360 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 890 1360 0 0 {name=Mtf
l=4u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 830 1360 0 0 {name=l85 sig_type=std_logic lab=iref}
C {lab_pin.sym} 910 1290 0 1 {name=l86 sig_type=std_logic lab=tcs}
C {lab_pin.sym} 910 1430 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 1360 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 1360 0 0 {name=Mtsw2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1160 1360 0 0 {name=l89 sig_type=std_logic lab=parkb}
C {lab_pin.sym} 1240 1290 0 1 {name=l90 sig_type=std_logic lab=tb}
C {lab_pin.sym} 1240 1430 0 1 {name=l91 sig_type=std_logic lab=tcs}
C {lab_pin.sym} 1330 1360 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1550 1360 0 0 {name=Mtb
l=1u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1490 1360 0 0 {name=l93 sig_type=std_logic lab=tb}
C {lab_pin.sym} 1570 1290 0 1 {name=l94 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1570 1430 0 1 {name=l95 sig_type=std_logic lab=tb}
C {lab_pin.sym} 1660 1360 0 1 {name=l96 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 1360 0 0 {name=Mtbu
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1820 1360 0 0 {name=l97 sig_type=std_logic lab=parkb}
C {lab_pin.sym} 1900 1290 0 1 {name=l98 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1900 1430 0 1 {name=l99 sig_type=std_logic lab=tb}
C {lab_pin.sym} 1990 1360 0 1 {name=l100 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 1700 0 0 {name=Mot
l=1u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 500 1700 0 0 {name=l101 sig_type=std_logic lab=tb}
C {lab_pin.sym} 580 1630 0 1 {name=l102 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 1770 0 1 {name=l103 sig_type=std_logic lab=ot}
C {lab_pin.sym} 670 1700 0 1 {name=l104 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 890 1700 0 0 {name=Mi1
l=1u
w=16u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 830 1700 0 0 {name=l105 sig_type=std_logic lab=repl}
C {lab_pin.sym} 910 1630 0 1 {name=l106 sig_type=std_logic lab=ot}
C {lab_pin.sym} 910 1770 0 1 {name=l107 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1000 1700 0 1 {name=l108 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 1700 0 0 {name=Mi2
l=1u
w=16u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1160 1700 0 0 {name=l109 sig_type=std_logic lab=refl}
C {lab_pin.sym} 1240 1630 0 1 {name=l110 sig_type=std_logic lab=ot}
C {lab_pin.sym} 1240 1770 0 1 {name=l111 sig_type=std_logic lab=vbpo}
C {lab_pin.sym} 1330 1700 0 1 {name=l112 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 1700 0 0 {name=Mm1
l=2u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1490 1700 0 0 {name=l113 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1570 1630 0 1 {name=l114 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1570 1770 0 1 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 1700 0 1 {name=l116 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 1700 0 0 {name=Mm2
l=2u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1820 1700 0 0 {name=l117 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1900 1630 0 1 {name=l118 sig_type=std_logic lab=vbpo}
C {lab_pin.sym} 1900 1770 0 1 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1990 1700 0 1 {name=l120 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 2040 0 0 {name=Mvpu
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 500 2040 0 0 {name=l121 sig_type=std_logic lab=parkb}
C {lab_pin.sym} 580 1970 0 1 {name=l122 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 2110 0 1 {name=l123 sig_type=std_logic lab=vbpo}
C {lab_pin.sym} 670 2040 0 1 {name=l124 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 890 2040 0 0 {name=Motpd
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 830 2040 0 0 {name=l125 sig_type=std_logic lab=park}
C {lab_pin.sym} 910 1970 0 1 {name=l126 sig_type=std_logic lab=ot}
C {lab_pin.sym} 910 2110 0 1 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 2040 0 1 {name=l128 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1220 2040 0 0 {name=Cmil
model=cap_cmim
w=10u
l=10u
m=1
spiceprefix=X
}
C {lab_pin.sym} 1220 1970 0 1 {name=l129 sig_type=std_logic lab=vbpo}
C {lab_pin.sym} 1220 2110 0 1 {name=l130 sig_type=std_logic lab=cz}
C {sg13g2_pr/cap_cmim.sym} 1550 2040 0 0 {name=Cvdd
model=cap_cmim
w=5u
l=5u
m=1
spiceprefix=X
}
C {lab_pin.sym} 1550 1970 0 1 {name=l131 sig_type=std_logic lab=vbpo}
C {lab_pin.sym} 1550 2110 0 1 {name=l132 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rhigh.sym} 2210 2040 0 0 {name=Rz
w=1u
l=22u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2210 1970 0 1 {name=l200 sig_type=std_logic lab=cz}
C {lab_pin.sym} 2210 2110 0 1 {name=l201 sig_type=std_logic lab=rep}
T {nulling resistor, 30 kOhm: zero near the floor's second pole} 2080 2140 0 0 0.25 0.25 {}
T {park pull-down on the follower, no floating source in PD} 2410 1120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 680 0 0 {name=Mrpd
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1490 680 0 0 {name=l202 sig_type=std_logic lab=park}
C {lab_pin.sym} 1570 610 0 1 {name=l203 sig_type=std_logic lab=rep}
C {lab_pin.sym} 1570 750 0 1 {name=l204 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 680 0 1 {name=l205 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2540 1020 0 0 {name=Mflpd
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2480 1020 0 0 {name=l206 sig_type=std_logic lab=park}
C {lab_pin.sym} 2560 950 0 1 {name=l207 sig_type=std_logic lab=repl}
C {lab_pin.sym} 2560 1090 0 1 {name=l208 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2650 1020 0 1 {name=l209 sig_type=std_logic lab=vss}
