v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {park_delay: delayed park and start-up boost} 40 -260 0 0 0.6 0.6 {}
T {slow rise after PD rises} 420 170 0 0 0.4 0.4 {}
T {weak pull-up, sets the park delay with the capacitor} 430 440 0 0 0.25 0.25 {}
T {fast reset when PD falls} 885 440 0 0 0.25 0.25 {}
T {park = PD and delayed PD, then drivers} 420 510 0 0 0.4 0.4 {}
T {drives every park gate} 1750 780 0 0 0.25 0.25 {}
T {slow rise after PD falls, for the start-up boost; reset by the park, so a PD pulse shorter than the park delay gives no boost} 420 850 0 0 0.4 0.4 {}
T {sets the boost length, a few ns} 430 1120 0 0 0.25 0.25 {}
T {boost = not PD and not yet released} 420 1190 0 0 0.4 0.4 {}
N 500 0 540 0 {lab=pd}
N 580 -70 580 -30 {lab=vdd}
N 580 30 580 70 {lab=pdb}
N 580 0 670 0 {lab=vdd}
N 830 0 870 0 {lab=pd}
N 910 -70 910 -30 {lab=pdb}
N 910 30 910 70 {lab=vss}
N 910 0 1000 0 {lab=vss}
N 500 340 540 340 {lab=pdb}
N 580 270 580 310 {lab=vdd}
N 580 370 580 410 {lab=dly}
N 580 340 670 340 {lab=vdd}
N 955 340 995 340 {lab=pdb}
N 1035 270 1035 310 {lab=dly}
N 1035 370 1035 410 {lab=vss}
N 1035 340 1125 340 {lab=vss}
N 1505 270 1505 310 {lab=dly}
N 1505 370 1505 410 {lab=vss}
N 1775 340 1815 340 {lab=dly}
N 1855 270 1855 310 {lab=vdd}
N 1855 370 1855 410 {lab=dlb}
N 1855 340 1945 340 {lab=vdd}
N 2105 340 2145 340 {lab=dly}
N 2185 270 2185 310 {lab=dlb}
N 2185 370 2185 410 {lab=vss}
N 2185 340 2275 340 {lab=vss}
N 2435 340 2475 340 {lab=dlb}
N 2515 270 2515 310 {lab=vdd}
N 2515 370 2515 410 {lab=dlbb}
N 2515 340 2605 340 {lab=vdd}
N 2765 340 2805 340 {lab=dlb}
N 2845 270 2845 310 {lab=dlbb}
N 2845 370 2845 410 {lab=vss}
N 2845 340 2935 340 {lab=vss}
N 500 680 540 680 {lab=pd}
N 580 610 580 650 {lab=vdd}
N 580 710 580 750 {lab=pn}
N 580 680 670 680 {lab=vdd}
N 830 680 870 680 {lab=dlbb}
N 910 610 910 650 {lab=vdd}
N 910 710 910 750 {lab=pn}
N 910 680 1000 680 {lab=vdd}
N 1160 680 1200 680 {lab=pd}
N 1240 610 1240 650 {lab=pn}
N 1240 710 1240 750 {lab=nn}
N 1240 680 1330 680 {lab=vss}
N 1490 680 1530 680 {lab=dlbb}
N 1570 610 1570 650 {lab=nn}
N 1570 710 1570 750 {lab=vss}
N 1570 680 1660 680 {lab=vss}
N 1820 680 1860 680 {lab=pn}
N 1900 610 1900 650 {lab=vdd}
N 1900 710 1900 750 {lab=park}
N 1900 680 1990 680 {lab=vdd}
N 2150 680 2190 680 {lab=pn}
N 2230 610 2230 650 {lab=park}
N 2230 710 2230 750 {lab=vss}
N 2230 680 2320 680 {lab=vss}
N 2480 680 2520 680 {lab=park}
N 2560 610 2560 650 {lab=vdd}
N 2560 710 2560 750 {lab=parkb}
N 2560 680 2650 680 {lab=vdd}
N 2810 680 2850 680 {lab=park}
N 2890 610 2890 650 {lab=parkb}
N 2890 710 2890 750 {lab=vss}
N 2890 680 2980 680 {lab=vss}
N 500 1020 540 1020 {lab=pd}
N 580 950 580 990 {lab=vdd}
N 580 1050 580 1090 {lab=rel}
N 580 1020 670 1020 {lab=vdd}
N 830 1020 870 1020 {lab=park}
N 910 950 910 990 {lab=rel}
N 910 1050 910 1090 {lab=vss}
N 910 1020 1000 1020 {lab=vss}
N 1380 950 1380 990 {lab=rel}
N 1380 1050 1380 1090 {lab=vss}
N 1650 1020 1690 1020 {lab=rel}
N 1730 950 1730 990 {lab=vdd}
N 1730 1050 1730 1090 {lab=relb}
N 1730 1020 1820 1020 {lab=vdd}
N 1980 1020 2020 1020 {lab=rel}
N 2060 950 2060 990 {lab=relb}
N 2060 1050 2060 1090 {lab=vss}
N 2060 1020 2150 1020 {lab=vss}
N 2310 1020 2350 1020 {lab=relb}
N 2390 950 2390 990 {lab=vdd}
N 2390 1050 2390 1090 {lab=relbb}
N 2390 1020 2480 1020 {lab=vdd}
N 2640 1020 2680 1020 {lab=relb}
N 2720 950 2720 990 {lab=relbb}
N 2720 1050 2720 1090 {lab=vss}
N 2720 1020 2810 1020 {lab=vss}
N 500 1360 540 1360 {lab=pd}
N 580 1290 580 1330 {lab=vdd}
N 580 1390 580 1430 {lab=bn1}
N 580 1360 670 1360 {lab=vdd}
N 830 1360 870 1360 {lab=relbb}
N 910 1290 910 1330 {lab=bn1}
N 910 1390 910 1430 {lab=boost}
N 910 1360 1000 1360 {lab=vdd}
N 1160 1360 1200 1360 {lab=pd}
N 1240 1290 1240 1330 {lab=boost}
N 1240 1390 1240 1430 {lab=vss}
N 1240 1360 1330 1360 {lab=vss}
N 1490 1360 1530 1360 {lab=relbb}
N 1570 1290 1570 1330 {lab=boost}
N 1570 1390 1570 1430 {lab=vss}
N 1570 1360 1660 1360 {lab=vss}
C {ipin.sym} 120 0 0 0 {name=p1 lab=pd sim_pinnumber=1}
C {opin.sym} 120 40 0 0 {name=p2 lab=park sim_pinnumber=2}
C {opin.sym} 120 80 0 0 {name=p3 lab=parkb sim_pinnumber=3}
C {opin.sym} 120 120 0 0 {name=p4 lab=boost sim_pinnumber=4}
C {iopin.sym} 120 160 0 0 {name=p5 lab=vdd sim_pinnumber=5}
C {iopin.sym} 120 200 0 0 {name=p6 lab=vss sim_pinnumber=6}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 0 0 0 {name=Mi0p
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 500 0 0 0 {name=l1 sig_type=std_logic lab=pd}
C {lab_pin.sym} 580 -70 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 70 0 1 {name=l3 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 670 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 890 0 0 0 {name=Mi0n
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 830 0 0 0 {name=l5 sig_type=std_logic lab=pd}
C {lab_pin.sym} 910 -70 0 1 {name=l6 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 910 70 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 0 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 340 0 0 {name=Mdr
l=2u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 500 340 0 0 {name=l9 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 580 270 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 410 0 1 {name=l11 sig_type=std_logic lab=dly}
C {lab_pin.sym} 670 340 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1015 340 0 0 {name=Mdd
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 955 340 0 0 {name=l13 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 1035 270 0 1 {name=l14 sig_type=std_logic lab=dly}
C {lab_pin.sym} 1035 410 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1125 340 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1505 340 0 0 {name=Cd
model=cap_cmim
w=8u
l=8u
m=1
spiceprefix=X
}
C {lab_pin.sym} 1505 270 0 1 {name=l17 sig_type=std_logic lab=dly}
C {lab_pin.sym} 1505 410 0 1 {name=l18 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1835 340 0 0 {name=Md1p
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1775 340 0 0 {name=l19 sig_type=std_logic lab=dly}
C {lab_pin.sym} 1855 270 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1855 410 0 1 {name=l21 sig_type=std_logic lab=dlb}
C {lab_pin.sym} 1945 340 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2165 340 0 0 {name=Md1n
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2105 340 0 0 {name=l23 sig_type=std_logic lab=dly}
C {lab_pin.sym} 2185 270 0 1 {name=l24 sig_type=std_logic lab=dlb}
C {lab_pin.sym} 2185 410 0 1 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2275 340 0 1 {name=l26 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2495 340 0 0 {name=Md2p
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2435 340 0 0 {name=l27 sig_type=std_logic lab=dlb}
C {lab_pin.sym} 2515 270 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2515 410 0 1 {name=l29 sig_type=std_logic lab=dlbb}
C {lab_pin.sym} 2605 340 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2825 340 0 0 {name=Md2n
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2765 340 0 0 {name=l31 sig_type=std_logic lab=dlb}
C {lab_pin.sym} 2845 270 0 1 {name=l32 sig_type=std_logic lab=dlbb}
C {lab_pin.sym} 2845 410 0 1 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2935 340 0 1 {name=l34 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 680 0 0 {name=Mnap
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 500 680 0 0 {name=l35 sig_type=std_logic lab=pd}
C {lab_pin.sym} 580 610 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 750 0 1 {name=l37 sig_type=std_logic lab=pn}
C {lab_pin.sym} 670 680 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 890 680 0 0 {name=Mnbp
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 830 680 0 0 {name=l39 sig_type=std_logic lab=dlbb}
C {lab_pin.sym} 910 610 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 910 750 0 1 {name=l41 sig_type=std_logic lab=pn}
C {lab_pin.sym} 1000 680 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 680 0 0 {name=Mnan
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1160 680 0 0 {name=l43 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1240 610 0 1 {name=l44 sig_type=std_logic lab=pn}
C {lab_pin.sym} 1240 750 0 1 {name=l45 sig_type=std_logic lab=nn}
C {lab_pin.sym} 1330 680 0 1 {name=l46 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 680 0 0 {name=Mnbn
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1490 680 0 0 {name=l47 sig_type=std_logic lab=dlbb}
C {lab_pin.sym} 1570 610 0 1 {name=l48 sig_type=std_logic lab=nn}
C {lab_pin.sym} 1570 750 0 1 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 680 0 1 {name=l50 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 680 0 0 {name=Mpkp
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1820 680 0 0 {name=l51 sig_type=std_logic lab=pn}
C {lab_pin.sym} 1900 610 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1900 750 0 1 {name=l53 sig_type=std_logic lab=park}
C {lab_pin.sym} 1990 680 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2210 680 0 0 {name=Mpkn
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2150 680 0 0 {name=l55 sig_type=std_logic lab=pn}
C {lab_pin.sym} 2230 610 0 1 {name=l56 sig_type=std_logic lab=park}
C {lab_pin.sym} 2230 750 0 1 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2320 680 0 1 {name=l58 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2540 680 0 0 {name=Mpbp
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2480 680 0 0 {name=l59 sig_type=std_logic lab=park}
C {lab_pin.sym} 2560 610 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2560 750 0 1 {name=l61 sig_type=std_logic lab=parkb}
C {lab_pin.sym} 2650 680 0 1 {name=l62 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2870 680 0 0 {name=Mpbn
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2810 680 0 0 {name=l63 sig_type=std_logic lab=park}
C {lab_pin.sym} 2890 610 0 1 {name=l64 sig_type=std_logic lab=parkb}
C {lab_pin.sym} 2890 750 0 1 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2980 680 0 1 {name=l66 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 1020 0 0 {name=Mrr
l=0.7u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 500 1020 0 0 {name=l67 sig_type=std_logic lab=pd}
C {lab_pin.sym} 580 950 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 1090 0 1 {name=l69 sig_type=std_logic lab=rel}
C {lab_pin.sym} 670 1020 0 1 {name=l70 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 890 1020 0 0 {name=Mrd
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 830 1020 0 0 {name=l71 sig_type=std_logic lab=park}
C {lab_pin.sym} 910 950 0 1 {name=l72 sig_type=std_logic lab=rel}
C {lab_pin.sym} 910 1090 0 1 {name=l73 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 1020 0 1 {name=l74 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1380 1020 0 0 {name=Cr
model=cap_cmim
w=7u
l=7u
m=1
spiceprefix=X
}
C {lab_pin.sym} 1380 950 0 1 {name=l75 sig_type=std_logic lab=rel}
C {lab_pin.sym} 1380 1090 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1710 1020 0 0 {name=Mr1p
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1650 1020 0 0 {name=l77 sig_type=std_logic lab=rel}
C {lab_pin.sym} 1730 950 0 1 {name=l78 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1730 1090 0 1 {name=l79 sig_type=std_logic lab=relb}
C {lab_pin.sym} 1820 1020 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 1020 0 0 {name=Mr1n
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1980 1020 0 0 {name=l81 sig_type=std_logic lab=rel}
C {lab_pin.sym} 2060 950 0 1 {name=l82 sig_type=std_logic lab=relb}
C {lab_pin.sym} 2060 1090 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2150 1020 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2370 1020 0 0 {name=Mr2p
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2310 1020 0 0 {name=l85 sig_type=std_logic lab=relb}
C {lab_pin.sym} 2390 950 0 1 {name=l86 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2390 1090 0 1 {name=l87 sig_type=std_logic lab=relbb}
C {lab_pin.sym} 2480 1020 0 1 {name=l88 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 1020 0 0 {name=Mr2n
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2640 1020 0 0 {name=l89 sig_type=std_logic lab=relb}
C {lab_pin.sym} 2720 950 0 1 {name=l90 sig_type=std_logic lab=relbb}
C {lab_pin.sym} 2720 1090 0 1 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2810 1020 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 1360 0 0 {name=Mbp1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 500 1360 0 0 {name=l93 sig_type=std_logic lab=pd}
C {lab_pin.sym} 580 1290 0 1 {name=l94 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 1430 0 1 {name=l95 sig_type=std_logic lab=bn1}
C {lab_pin.sym} 670 1360 0 1 {name=l96 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 890 1360 0 0 {name=Mbp2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 830 1360 0 0 {name=l97 sig_type=std_logic lab=relbb}
C {lab_pin.sym} 910 1290 0 1 {name=l98 sig_type=std_logic lab=bn1}
C {lab_pin.sym} 910 1430 0 1 {name=l99 sig_type=std_logic lab=boost}
C {lab_pin.sym} 1000 1360 0 1 {name=l100 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 1360 0 0 {name=Mbn1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1160 1360 0 0 {name=l101 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1240 1290 0 1 {name=l102 sig_type=std_logic lab=boost}
C {lab_pin.sym} 1240 1430 0 1 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1330 1360 0 1 {name=l104 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 1360 0 0 {name=Mbn2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1490 1360 0 0 {name=l105 sig_type=std_logic lab=relbb}
C {lab_pin.sym} 1570 1290 0 1 {name=l106 sig_type=std_logic lab=boost}
C {lab_pin.sym} 1570 1430 0 1 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 1360 0 1 {name=l108 sig_type=std_logic lab=vss}
