v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vtoi: control voltage to tail bias} 40 -260 0 0 0.6 0.6 {}
T {IREF diode, two half units} 420 -170 0 0 0.4 0.4 {}
T {half unit, long L for matching across the array} 430 100 0 0 0.25 0.25 {}
T {second half unit, 20 uA in the pair} 760 100 0 0 0.25 0.25 {}
T {PMOS reference for clamp, floor and the sense-node bias} 420 170 0 0 0.4 0.4 {}
T {two IREF units in parallel give 20 uA, so pb settles in a few ns} 430 440 0 0 0.25 0.25 {}
T {second unit, in parallel} 760 440 0 0 0.25 0.25 {}
T {park switch, opens the reference branch} 1090 440 0 0 0.25 0.25 {}
T {park pull-up, turns clamp, floor and the sense-node bias off} 1420 440 0 0 0.25 0.25 {}
T {reference diode, 16 fingers of 1u/1u, small gate area for a fast pb} 1750 440 0 0 0.25 0.25 {}
T {Clamp and control pair} 420 510 0 0 0.4 0.4 {}
T {16 fingers, as the reference: 20 uA limit, 80 uA at the output, under what the loads carry at slow} 430 780 0 0 0.25 0.25 {}
T {no reservoir here: a cap on this node fed current above the clamp after every step up of VCTRL} 760 780 0 0 0.25 0.25 {}
T {park switch, opens the VCTRL branch} 1090 780 0 0 0.25 0.25 {}
T {upper half of the VCTRL pair, wide so the lower half sets the current; 0.5u long because its gate charge kicks the stack low on a VCTRL step} 1420 780 0 0 0.25 0.25 {}
T {lower half, sets gain and the low end at fast} 1750 780 0 0 0.25 0.25 {}
T {Sense mirror, cascode gates on TAILB so their charge at release stays off IREF} 420 850 0 0 0.4 0.4 {}
T {input cascode, matches the output drain voltage; 16u, as its channel sits on ns in triode at the floor} 430 1120 0 0 0.25 0.25 {}
T {sense device of the control current} 760 1120 0 0 0.25 0.25 {}
T {output cascode, keeps VDD off the copy; the input cascode's size} 1090 1120 0 0 0.25 0.25 {}
T {unity copy into the PMOS diode} 1420 1120 0 0 0.25 0.25 {}
T {park pull-down on the sense gate} 1750 1120 0 0 0.25 0.25 {}
T {PMOS mirror, gain of four, and floor} 420 1190 0 0 0.4 0.4 {}
T {PMOS diode 5u/1u: a 1u length keeps the mirror pole near 2 ns at the mid range} 430 1460 0 0 0.25 0.25 {}
T {4 fingers of 5u/1u, gain of four; 2u lengths gave a 7 ns pole} 760 1460 0 0 0.25 0.25 {}
T {park pull-up, turns the mirror off} 1090 1460 0 0 0.25 0.25 {}
T {park switch, opens the floor} 1420 1460 0 0 0.25 0.25 {}
T {floor, 2 reference fingers, 2.5 uA} 1750 1460 0 0 0.25 0.25 {}
T {Tail diode and start-up boost} 420 1530 0 0 0.4 0.4 {}
T {same as a ring tail, so every tail copies I_cont} 430 1800 0 0 0.25 0.25 {}
T {park pull-down on VBN} 760 1800 0 0 0.25 0.25 {}
T {boost switch, closed for a few ns after release} 1090 1800 0 0 0.25 0.25 {}
T {60 uA pulls the PMOS diode down fast, gate on TAILB} 1420 1800 0 0 0.25 0.25 {}
N 500 0 540 0 {lab=iref}
N 580 -70 580 -30 {lab=iref}
N 580 30 580 70 {lab=vss}
N 580 0 670 0 {lab=vss}
N 830 0 870 0 {lab=iref}
N 910 -70 910 -30 {lab=iref}
N 910 30 910 70 {lab=vss}
N 910 0 1000 0 {lab=vss}
N 500 340 540 340 {lab=iref}
N 580 270 580 310 {lab=prs}
N 580 370 580 410 {lab=vss}
N 580 340 670 340 {lab=vss}
N 830 340 870 340 {lab=iref}
N 910 270 910 310 {lab=prs}
N 910 370 910 410 {lab=vss}
N 910 340 1000 340 {lab=vss}
N 1160 340 1200 340 {lab=parkb}
N 1240 270 1240 310 {lab=pb}
N 1240 370 1240 410 {lab=prs}
N 1240 340 1330 340 {lab=vss}
N 1490 340 1530 340 {lab=parkb}
N 1570 270 1570 310 {lab=vdd}
N 1570 370 1570 410 {lab=pb}
N 1570 340 1660 340 {lab=vdd}
N 1820 340 1860 340 {lab=pb}
N 1900 270 1900 310 {lab=vdd}
N 1900 370 1900 410 {lab=pb}
N 1900 340 1990 340 {lab=vdd}
N 500 680 540 680 {lab=pb}
N 580 610 580 650 {lab=vdd}
N 580 710 580 750 {lab=a}
N 580 680 670 680 {lab=vdd}
N 1160 680 1200 680 {lab=park}
N 1240 610 1240 650 {lab=a}
N 1240 710 1240 750 {lab=a2}
N 1240 680 1330 680 {lab=vdd}
N 1490 680 1530 680 {lab=vctrl}
N 1570 610 1570 650 {lab=a2}
N 1570 710 1570 750 {lab=m}
N 1570 680 1660 680 {lab=vss}
N 1820 680 1860 680 {lab=vctrl}
N 1900 610 1900 650 {lab=m}
N 1900 710 1900 750 {lab=ns}
N 1900 680 1990 680 {lab=vss}
N 500 1020 540 1020 {lab=tailb}
N 580 950 580 990 {lab=ns}
N 580 1050 580 1090 {lab=n2}
N 580 1020 670 1020 {lab=vss}
N 830 1020 870 1020 {lab=ns}
N 910 950 910 990 {lab=n2}
N 910 1050 910 1090 {lab=vss}
N 910 1020 1000 1020 {lab=vss}
N 1160 1020 1200 1020 {lab=tailb}
N 1240 950 1240 990 {lab=dsum}
N 1240 1050 1240 1090 {lab=nc}
N 1240 1020 1330 1020 {lab=vss}
N 1490 1020 1530 1020 {lab=ns}
N 1570 950 1570 990 {lab=nc}
N 1570 1050 1570 1090 {lab=vss}
N 1570 1020 1660 1020 {lab=vss}
N 1820 1020 1860 1020 {lab=park}
N 1900 950 1900 990 {lab=ns}
N 1900 1050 1900 1090 {lab=vss}
N 1900 1020 1990 1020 {lab=vss}
N 500 1360 540 1360 {lab=dsum}
N 580 1290 580 1330 {lab=vdd}
N 580 1390 580 1430 {lab=dsum}
N 580 1360 670 1360 {lab=vdd}
N 830 1360 870 1360 {lab=dsum}
N 910 1290 910 1330 {lab=vdd}
N 910 1390 910 1430 {lab=vbn}
N 910 1360 1000 1360 {lab=vdd}
N 1160 1360 1200 1360 {lab=parkb}
N 1240 1290 1240 1330 {lab=vdd}
N 1240 1390 1240 1430 {lab=dsum}
N 1240 1360 1330 1360 {lab=vdd}
N 1490 1360 1530 1360 {lab=park}
N 1570 1290 1570 1330 {lab=vdd}
N 1570 1390 1570 1430 {lab=fs}
N 1570 1360 1660 1360 {lab=vdd}
N 1820 1360 1860 1360 {lab=pb}
N 1900 1290 1900 1330 {lab=fs}
N 1900 1390 1900 1430 {lab=vbn}
N 1900 1360 1990 1360 {lab=vdd}
N 500 1700 540 1700 {lab=vbn}
N 580 1630 580 1670 {lab=vbn}
N 580 1730 580 1770 {lab=vss}
N 580 1700 670 1700 {lab=vss}
N 830 1700 870 1700 {lab=park}
N 910 1630 910 1670 {lab=vbn}
N 910 1730 910 1770 {lab=vss}
N 910 1700 1000 1700 {lab=vss}
N 1160 1700 1200 1700 {lab=boost}
N 1240 1630 1240 1670 {lab=dsum}
N 1240 1730 1240 1770 {lab=bst}
N 1240 1700 1330 1700 {lab=vss}
N 1490 1700 1530 1700 {lab=tailb}
N 1570 1630 1570 1670 {lab=bst}
N 1570 1730 1570 1770 {lab=vss}
N 1570 1700 1660 1700 {lab=vss}
C {ipin.sym} 120 0 0 0 {name=p1 lab=vctrl sim_pinnumber=1}
C {iopin.sym} 120 40 0 0 {name=p2 lab=iref sim_pinnumber=2}
C {opin.sym} 120 80 0 0 {name=p3 lab=vbn sim_pinnumber=3}
C {opin.sym} 120 320 0 0 {name=p9 lab=tailb sim_pinnumber=4}
C {ipin.sym} 120 120 0 0 {name=p4 lab=boost sim_pinnumber=5}
C {ipin.sym} 120 160 0 0 {name=p5 lab=park sim_pinnumber=6}
C {ipin.sym} 120 200 0 0 {name=p6 lab=parkb sim_pinnumber=7}
C {iopin.sym} 120 240 0 0 {name=p7 lab=vdd sim_pinnumber=8}
C {iopin.sym} 120 280 0 0 {name=p8 lab=vss sim_pinnumber=9}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 0 0 0 {name=Mref1
l=4u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 500 0 0 0 {name=l1 sig_type=std_logic lab=iref}
C {lab_pin.sym} 580 -70 0 1 {name=l2 sig_type=std_logic lab=iref}
C {lab_pin.sym} 580 70 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 670 0 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 890 0 0 0 {name=Mref2
l=4u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 830 0 0 0 {name=l5 sig_type=std_logic lab=iref}
C {lab_pin.sym} 910 -70 0 1 {name=l6 sig_type=std_logic lab=iref}
C {lab_pin.sym} 910 70 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 0 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 340 0 0 {name=Mpr1
l=4u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 500 340 0 0 {name=l9 sig_type=std_logic lab=iref}
C {lab_pin.sym} 580 270 0 1 {name=l10 sig_type=std_logic lab=prs}
C {lab_pin.sym} 580 410 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 670 340 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 890 340 0 0 {name=Mpr2
l=4u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 830 340 0 0 {name=l13 sig_type=std_logic lab=iref}
C {lab_pin.sym} 910 270 0 1 {name=l14 sig_type=std_logic lab=prs}
C {lab_pin.sym} 910 410 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 340 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 340 0 0 {name=Mprsw
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1160 340 0 0 {name=l17 sig_type=std_logic lab=parkb}
C {lab_pin.sym} 1240 270 0 1 {name=l18 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1240 410 0 1 {name=l19 sig_type=std_logic lab=prs}
C {lab_pin.sym} 1330 340 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1550 340 0 0 {name=Mpbu
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1490 340 0 0 {name=l21 sig_type=std_logic lab=parkb}
C {lab_pin.sym} 1570 270 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1570 410 0 1 {name=l23 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1660 340 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 340 0 0 {name=Mpref
l=1u
w=16u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1820 340 0 0 {name=l25 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1900 270 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1900 410 0 1 {name=l27 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1990 340 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 680 0 0 {name=Mclamp
l=1u
w=16u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 500 680 0 0 {name=l29 sig_type=std_logic lab=pb}
C {lab_pin.sym} 580 610 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 750 0 1 {name=l31 sig_type=std_logic lab=a}
C {lab_pin.sym} 670 680 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 680 0 0 {name=Mcsw
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1160 680 0 0 {name=l35 sig_type=std_logic lab=park}
C {lab_pin.sym} 1240 610 0 1 {name=l36 sig_type=std_logic lab=a}
C {lab_pin.sym} 1240 750 0 1 {name=l37 sig_type=std_logic lab=a2}
C {lab_pin.sym} 1330 680 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 680 0 0 {name=Mctop
l=0.5u
w=12u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1490 680 0 0 {name=l39 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1570 610 0 1 {name=l40 sig_type=std_logic lab=a2}
C {lab_pin.sym} 1570 750 0 1 {name=l41 sig_type=std_logic lab=m}
C {lab_pin.sym} 1660 680 0 1 {name=l42 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 680 0 0 {name=Mctrl
l=2u
w=3.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1820 680 0 0 {name=l43 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1900 610 0 1 {name=l44 sig_type=std_logic lab=m}
C {lab_pin.sym} 1900 750 0 1 {name=l45 sig_type=std_logic lab=ns}
C {lab_pin.sym} 1990 680 0 1 {name=l46 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1020 0 0 {name=Mscas
l=0.5u
w=16u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 500 1020 0 0 {name=l47 sig_type=std_logic lab=tailb}
C {lab_pin.sym} 580 950 0 1 {name=l48 sig_type=std_logic lab=ns}
C {lab_pin.sym} 580 1090 0 1 {name=l49 sig_type=std_logic lab=n2}
C {lab_pin.sym} 670 1020 0 1 {name=l50 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 890 1020 0 0 {name=Msense
l=2u
w=16u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 830 1020 0 0 {name=l51 sig_type=std_logic lab=ns}
C {lab_pin.sym} 910 950 0 1 {name=l52 sig_type=std_logic lab=n2}
C {lab_pin.sym} 910 1090 0 1 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 1020 0 1 {name=l54 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 1020 0 0 {name=Mccas
l=0.5u
w=16u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1160 1020 0 0 {name=l55 sig_type=std_logic lab=tailb}
C {lab_pin.sym} 1240 950 0 1 {name=l56 sig_type=std_logic lab=dsum}
C {lab_pin.sym} 1240 1090 0 1 {name=l57 sig_type=std_logic lab=nc}
C {lab_pin.sym} 1330 1020 0 1 {name=l58 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 1020 0 0 {name=Mcopy
l=2u
w=16u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1490 1020 0 0 {name=l59 sig_type=std_logic lab=ns}
C {lab_pin.sym} 1570 950 0 1 {name=l60 sig_type=std_logic lab=nc}
C {lab_pin.sym} 1570 1090 0 1 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 1020 0 1 {name=l62 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 1020 0 0 {name=Mnspd
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1820 1020 0 0 {name=l63 sig_type=std_logic lab=park}
C {lab_pin.sym} 1900 950 0 1 {name=l64 sig_type=std_logic lab=ns}
C {lab_pin.sym} 1900 1090 0 1 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1990 1020 0 1 {name=l66 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 1360 0 0 {name=Mpd
l=1u
w=5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 500 1360 0 0 {name=l67 sig_type=std_logic lab=dsum}
C {lab_pin.sym} 580 1290 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 1430 0 1 {name=l69 sig_type=std_logic lab=dsum}
C {lab_pin.sym} 670 1360 0 1 {name=l70 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 890 1360 0 0 {name=Mpm
l=1u
w=20u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 830 1360 0 0 {name=l71 sig_type=std_logic lab=dsum}
C {lab_pin.sym} 910 1290 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 910 1430 0 1 {name=l73 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1000 1360 0 1 {name=l74 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 1360 0 0 {name=Mpdu
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1160 1360 0 0 {name=l75 sig_type=std_logic lab=parkb}
C {lab_pin.sym} 1240 1290 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1240 1430 0 1 {name=l77 sig_type=std_logic lab=dsum}
C {lab_pin.sym} 1330 1360 0 1 {name=l78 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1550 1360 0 0 {name=Mfsw
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1490 1360 0 0 {name=l79 sig_type=std_logic lab=park}
C {lab_pin.sym} 1570 1290 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1570 1430 0 1 {name=l81 sig_type=std_logic lab=fs}
C {lab_pin.sym} 1660 1360 0 1 {name=l82 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 1360 0 0 {name=Mfloor
l=1u
w=2u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1820 1360 0 0 {name=l83 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1900 1290 0 1 {name=l84 sig_type=std_logic lab=fs}
C {lab_pin.sym} 1900 1430 0 1 {name=l85 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1990 1360 0 1 {name=l86 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1700 0 0 {name=Mnd
l=1u
w=4u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 500 1700 0 0 {name=l87 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 580 1630 0 1 {name=l88 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 580 1770 0 1 {name=l89 sig_type=std_logic lab=vss}
C {lab_pin.sym} 670 1700 0 1 {name=l90 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 890 1700 0 0 {name=Mnpd
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 830 1700 0 0 {name=l91 sig_type=std_logic lab=park}
C {lab_pin.sym} 910 1630 0 1 {name=l92 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 910 1770 0 1 {name=l93 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 1700 0 1 {name=l94 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 1700 0 0 {name=Mbsw
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1160 1700 0 0 {name=l95 sig_type=std_logic lab=boost}
C {lab_pin.sym} 1240 1630 0 1 {name=l96 sig_type=std_logic lab=dsum}
C {lab_pin.sym} 1240 1770 0 1 {name=l97 sig_type=std_logic lab=bst}
C {lab_pin.sym} 1330 1700 0 1 {name=l98 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 1700 0 0 {name=Mbst
l=4u
w=12u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1490 1700 0 0 {name=l99 sig_type=std_logic lab=tailb}
C {lab_pin.sym} 1570 1630 0 1 {name=l100 sig_type=std_logic lab=bst}
C {lab_pin.sym} 1570 1770 0 1 {name=l101 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 1700 0 1 {name=l102 sig_type=std_logic lab=vss}
T {Tail bias TAILB for the output path, the cascodes and the boost: its own diode at 40 uA, so the gate charge of those tails settles in ns and stays off IREF} 420 1870 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 2040 0 0 {name=Mtg1
l=4u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 500 2040 540 2040 {lab=iref}
N 580 1970 580 2010 {lab=tgd}
N 580 2070 580 2110 {lab=vss}
N 580 2040 670 2040 {lab=vss}
C {lab_pin.sym} 500 2040 0 0 {name=l300 sig_type=std_logic lab=iref}
C {lab_pin.sym} 580 1970 0 1 {name=l301 sig_type=std_logic lab=tgd}
C {lab_pin.sym} 580 2110 0 1 {name=l302 sig_type=std_logic lab=vss}
C {lab_pin.sym} 670 2040 0 1 {name=l303 sig_type=std_logic lab=vss}
T {four IREF units, 40 uA into the PMOS mirror} 430 2140 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 890 2040 0 0 {name=Mtgsw
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 830 2040 870 2040 {lab=parkb}
N 910 1970 910 2010 {lab=tgp}
N 910 2070 910 2110 {lab=tgd}
N 910 2040 1000 2040 {lab=vss}
C {lab_pin.sym} 830 2040 0 0 {name=l304 sig_type=std_logic lab=parkb}
C {lab_pin.sym} 910 1970 0 1 {name=l305 sig_type=std_logic lab=tgp}
C {lab_pin.sym} 910 2110 0 1 {name=l306 sig_type=std_logic lab=tgd}
C {lab_pin.sym} 1000 2040 0 1 {name=l307 sig_type=std_logic lab=vss}
T {park switch} 760 2140 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 2040 0 0 {name=Mtgp
l=1u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1160 2040 1200 2040 {lab=tgp}
N 1240 1970 1240 2010 {lab=vdd}
N 1240 2070 1240 2110 {lab=tgp}
N 1240 2040 1330 2040 {lab=vdd}
C {lab_pin.sym} 1160 2040 0 0 {name=l308 sig_type=std_logic lab=tgp}
C {lab_pin.sym} 1240 1970 0 1 {name=l309 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1240 2110 0 1 {name=l310 sig_type=std_logic lab=tgp}
C {lab_pin.sym} 1330 2040 0 1 {name=l311 sig_type=std_logic lab=vdd}
T {PMOS diode, 1:1 mirror} 1090 2140 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1550 2040 0 0 {name=Mtgpu
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1490 2040 1530 2040 {lab=parkb}
N 1570 1970 1570 2010 {lab=vdd}
N 1570 2070 1570 2110 {lab=tgp}
N 1570 2040 1660 2040 {lab=vdd}
C {lab_pin.sym} 1490 2040 0 0 {name=l312 sig_type=std_logic lab=parkb}
C {lab_pin.sym} 1570 1970 0 1 {name=l313 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1570 2110 0 1 {name=l314 sig_type=std_logic lab=tgp}
C {lab_pin.sym} 1660 2040 0 1 {name=l315 sig_type=std_logic lab=vdd}
T {park pull-up, turns the mirror off} 1420 2140 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 2040 0 0 {name=Mtgm
l=1u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1820 2040 1860 2040 {lab=tgp}
N 1900 1970 1900 2010 {lab=vdd}
N 1900 2070 1900 2110 {lab=tailb}
N 1900 2040 1990 2040 {lab=vdd}
C {lab_pin.sym} 1820 2040 0 0 {name=l316 sig_type=std_logic lab=tgp}
C {lab_pin.sym} 1900 1970 0 1 {name=l317 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1900 2110 0 1 {name=l318 sig_type=std_logic lab=tailb}
C {lab_pin.sym} 1990 2040 0 1 {name=l319 sig_type=std_logic lab=vdd}
T {40 uA into the tail diode} 1750 2140 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2210 2040 0 0 {name=Mtgdsw
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2150 2040 2190 2040 {lab=parkb}
N 2230 1970 2230 2010 {lab=tailb}
N 2230 2070 2230 2110 {lab=tgs}
N 2230 2040 2320 2040 {lab=vss}
C {lab_pin.sym} 2150 2040 0 0 {name=l320 sig_type=std_logic lab=parkb}
C {lab_pin.sym} 2230 1970 0 1 {name=l321 sig_type=std_logic lab=tailb}
C {lab_pin.sym} 2230 2110 0 1 {name=l322 sig_type=std_logic lab=tgs}
C {lab_pin.sym} 2320 2040 0 1 {name=l323 sig_type=std_logic lab=vss}
T {park switch on the diode} 2080 2140 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2540 2040 0 0 {name=Mtgd
l=4u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2480 2040 2520 2040 {lab=tailb}
N 2560 1970 2560 2010 {lab=tgs}
N 2560 2070 2560 2110 {lab=vss}
N 2560 2040 2650 2040 {lab=vss}
C {lab_pin.sym} 2480 2040 0 0 {name=l324 sig_type=std_logic lab=tailb}
C {lab_pin.sym} 2560 1970 0 1 {name=l325 sig_type=std_logic lab=tgs}
C {lab_pin.sym} 2560 2110 0 1 {name=l326 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2650 2040 0 1 {name=l327 sig_type=std_logic lab=vss}
T {tail diode, four units: 4x the gm of IREF} 2410 2140 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2870 2040 0 0 {name=Mtgh
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2810 2040 2850 2040 {lab=park}
N 2890 1970 2890 2010 {lab=tailb}
N 2890 2070 2890 2110 {lab=iref}
N 2890 2040 2980 2040 {lab=vss}
C {lab_pin.sym} 2810 2040 0 0 {name=l328 sig_type=std_logic lab=park}
C {lab_pin.sym} 2890 1970 0 1 {name=l329 sig_type=std_logic lab=tailb}
C {lab_pin.sym} 2890 2110 0 1 {name=l330 sig_type=std_logic lab=iref}
C {lab_pin.sym} 2980 2040 0 1 {name=l331 sig_type=std_logic lab=vss}
T {holds TAILB on IREF in PD} 2740 2140 0 0 0.25 0.25 {}
T {Sense-node bias and boost: at the floor the control device carries under 0.1 uA at typical, so ns needs a bias of its own to settle within tens of ns} 420 2210 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 2380 0 0 {name=Mka
l=1u
w=0.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 500 2380 540 2380 {lab=pb}
N 580 2310 580 2350 {lab=vdd}
N 580 2410 580 2450 {lab=ns}
N 580 2380 670 2380 {lab=vdd}
C {lab_pin.sym} 500 2380 0 0 {name=l900 sig_type=std_logic lab=pb}
C {lab_pin.sym} 580 2310 0 1 {name=l901 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 2450 0 1 {name=l902 sig_type=std_logic lab=ns}
C {lab_pin.sym} 670 2380 0 1 {name=l903 sig_type=std_logic lab=vdd}
T {keep-alive, 0.8 of a reference finger: 1 uA into ns, which the copy carries to the PMOS diode as well; no switch, as pb sits at VDD in PD} 430 2480 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 890 2380 0 0 {name=Mnbp
l=1u
w=8u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 830 2380 870 2380 {lab=pb}
N 910 2310 910 2350 {lab=vdd}
N 910 2410 910 2450 {lab=nbs}
N 910 2380 1000 2380 {lab=vdd}
C {lab_pin.sym} 830 2380 0 0 {name=l904 sig_type=std_logic lab=pb}
C {lab_pin.sym} 910 2310 0 1 {name=l905 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 910 2450 0 1 {name=l906 sig_type=std_logic lab=nbs}
C {lab_pin.sym} 1000 2380 0 1 {name=l907 sig_type=std_logic lab=vdd}
T {boost source, 8 reference fingers: 10 uA} 760 2480 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 2380 0 0 {name=Mnbsw
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1160 2380 1200 2380 {lab=boost}
N 1240 2310 1240 2350 {lab=ns}
N 1240 2410 1240 2450 {lab=nbs}
N 1240 2380 1330 2380 {lab=vss}
C {lab_pin.sym} 1160 2380 0 0 {name=l908 sig_type=std_logic lab=boost}
C {lab_pin.sym} 1240 2310 0 1 {name=l909 sig_type=std_logic lab=ns}
C {lab_pin.sym} 1240 2450 0 1 {name=l910 sig_type=std_logic lab=nbs}
C {lab_pin.sym} 1330 2380 0 1 {name=l911 sig_type=std_logic lab=vss}
T {boost switch: ns starts above its floor level and falls to it through the sense device} 1090 2480 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1550 2380 0 0 {name=Mnbu
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1490 2380 1530 2380 {lab=parkb}
N 1570 2310 1570 2350 {lab=vdd}
N 1570 2410 1570 2450 {lab=nbs}
N 1570 2380 1660 2380 {lab=vdd}
C {lab_pin.sym} 1490 2380 0 0 {name=l912 sig_type=std_logic lab=parkb}
C {lab_pin.sym} 1570 2310 0 1 {name=l913 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1570 2450 0 1 {name=l914 sig_type=std_logic lab=nbs}
C {lab_pin.sym} 1660 2380 0 1 {name=l915 sig_type=std_logic lab=vdd}
T {park pull-up, holds nbs at VDD in PD} 1420 2480 0 0 0.25 0.25 {}
