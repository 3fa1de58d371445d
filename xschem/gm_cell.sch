v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gm_cell: limiting transconductor on one ring tap} 40 -260 0 0 0.6 0.6 {}
T {first stage, sized for offset} 420 -170 0 0 0.4 0.4 {}
T {4 um2 a device: the first stage's gain divides the later offsets} 430 100 0 0 0.25 0.25 {}
T {tail, a copy of I_cont} 1090 100 0 0 0.25 0.25 {}
T {two-thirds-width load: more gain, but its Miller loss stalled the ring after a step to the floor at fast} 1420 100 0 0 0.25 0.25 {}
T {second stage, squares the edges} 420 170 0 0 0.4 0.4 {}
T {small pair, so the first stage stays fast} 430 440 0 0 0.25 0.25 {}
T {short tail, 1.3 to 1.6 times half of I_cont from ss to ff, so I0 switches fully at fast} 1090 440 0 0 0.25 0.25 {}
T {load, larger swing than the first stage} 1420 440 0 0 0.25 0.25 {}
T {steering pair and unit tail} 420 510 0 0 0.4 0.4 {}
T {small, keeps the sum node fast} 430 780 0 0 0.25 0.25 {}
T {park switch} 1090 780 0 0 0.25 0.25 {}
T {half unit, 62.5 uA} 1420 780 0 0 0.25 0.25 {}
T {half unit} 1750 780 0 0 0.25 0.25 {}
T {park pull-ups, so no stage output floats in power-down} 420 850 0 0 0.4 0.4 {}
N 500 0 540 0 {lab=inp}
N 580 -70 580 -30 {lab=xn}
N 580 30 580 70 {lab=t1}
N 580 0 670 0 {lab=vss}
N 830 0 870 0 {lab=inn}
N 910 -70 910 -30 {lab=xp}
N 910 30 910 70 {lab=t1}
N 910 0 1000 0 {lab=vss}
N 1160 0 1200 0 {lab=vbn}
N 1240 -70 1240 -30 {lab=t1}
N 1240 30 1240 70 {lab=vss}
N 1240 0 1330 0 {lab=vss}
N 1490 0 1530 0 {lab=vbp}
N 1570 -70 1570 -30 {lab=vdd}
N 1570 30 1570 70 {lab=xn}
N 1570 0 1660 0 {lab=vdd}
N 1820 0 1860 0 {lab=vbp}
N 1900 -70 1900 -30 {lab=vdd}
N 1900 30 1900 70 {lab=xp}
N 1900 0 1990 0 {lab=vdd}
N 500 340 540 340 {lab=xp}
N 580 270 580 310 {lab=yn}
N 580 370 580 410 {lab=t2}
N 580 340 670 340 {lab=vss}
N 830 340 870 340 {lab=xn}
N 910 270 910 310 {lab=yp}
N 910 370 910 410 {lab=t2}
N 910 340 1000 340 {lab=vss}
N 1160 340 1200 340 {lab=vbn}
N 1240 270 1240 310 {lab=t2}
N 1240 370 1240 410 {lab=vss}
N 1240 340 1330 340 {lab=vss}
N 1490 340 1530 340 {lab=vbp}
N 1570 270 1570 310 {lab=vdd}
N 1570 370 1570 410 {lab=yn}
N 1570 340 1660 340 {lab=vdd}
N 1820 340 1860 340 {lab=vbp}
N 1900 270 1900 310 {lab=vdd}
N 1900 370 1900 410 {lab=yp}
N 1900 340 1990 340 {lab=vdd}
N 500 680 540 680 {lab=yn}
N 580 610 580 650 {lab=sum}
N 580 710 580 750 {lab=cs}
N 580 680 670 680 {lab=vss}
N 830 680 870 680 {lab=yp}
N 910 610 910 650 {lab=dump}
N 910 710 910 750 {lab=cs}
N 910 680 1000 680 {lab=vss}
N 1160 680 1200 680 {lab=parkb}
N 1240 610 1240 650 {lab=cs}
N 1240 710 1240 750 {lab=td}
N 1240 680 1330 680 {lab=vss}
N 1490 680 1530 680 {lab=iref}
N 1570 610 1570 650 {lab=td}
N 1570 710 1570 750 {lab=vss}
N 1570 680 1660 680 {lab=vss}
N 1820 680 1860 680 {lab=iref}
N 1900 610 1900 650 {lab=td}
N 1900 710 1900 750 {lab=vss}
N 1900 680 1990 680 {lab=vss}
N 500 1020 540 1020 {lab=parkb}
N 580 950 580 990 {lab=vdd}
N 580 1050 580 1090 {lab=xn}
N 580 1020 670 1020 {lab=vdd}
N 830 1020 870 1020 {lab=parkb}
N 910 950 910 990 {lab=vdd}
N 910 1050 910 1090 {lab=xp}
N 910 1020 1000 1020 {lab=vdd}
N 1160 1020 1200 1020 {lab=parkb}
N 1240 950 1240 990 {lab=vdd}
N 1240 1050 1240 1090 {lab=yn}
N 1240 1020 1330 1020 {lab=vdd}
N 1490 1020 1530 1020 {lab=parkb}
N 1570 950 1570 990 {lab=vdd}
N 1570 1050 1570 1090 {lab=yp}
N 1570 1020 1660 1020 {lab=vdd}
C {ipin.sym} 120 0 0 0 {name=p1 lab=inp sim_pinnumber=1}
C {ipin.sym} 120 40 0 0 {name=p2 lab=inn sim_pinnumber=2}
C {opin.sym} 120 80 0 0 {name=p3 lab=sum sim_pinnumber=3}
C {opin.sym} 120 120 0 0 {name=p4 lab=dump sim_pinnumber=4}
C {ipin.sym} 120 160 0 0 {name=p5 lab=vbn sim_pinnumber=5}
C {ipin.sym} 120 200 0 0 {name=p6 lab=vbp sim_pinnumber=6}
C {ipin.sym} 120 240 0 0 {name=p7 lab=iref sim_pinnumber=7}
C {ipin.sym} 120 280 0 0 {name=p8 lab=parkb sim_pinnumber=8}
C {iopin.sym} 120 320 0 0 {name=p9 lab=vdd sim_pinnumber=9}
C {iopin.sym} 120 360 0 0 {name=p10 lab=vss sim_pinnumber=10}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 0 0 0 {name=M1
l=0.5u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 500 0 0 0 {name=l1 sig_type=std_logic lab=inp}
C {lab_pin.sym} 580 -70 0 1 {name=l2 sig_type=std_logic lab=xn}
C {lab_pin.sym} 580 70 0 1 {name=l3 sig_type=std_logic lab=t1}
C {lab_pin.sym} 670 0 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 890 0 0 0 {name=M2
l=0.5u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 830 0 0 0 {name=l5 sig_type=std_logic lab=inn}
C {lab_pin.sym} 910 -70 0 1 {name=l6 sig_type=std_logic lab=xp}
C {lab_pin.sym} 910 70 0 1 {name=l7 sig_type=std_logic lab=t1}
C {lab_pin.sym} 1000 0 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 0 0 0 {name=Mt1
l=1u
w=4u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1160 0 0 0 {name=l9 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1240 -70 0 1 {name=l10 sig_type=std_logic lab=t1}
C {lab_pin.sym} 1240 70 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1330 0 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1550 0 0 0 {name=Ml1
l=0.26u
w=1.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1490 0 0 0 {name=l13 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1570 -70 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1570 70 0 1 {name=l15 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1660 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 0 0 0 {name=Ml2
l=0.26u
w=1.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1820 0 0 0 {name=l17 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1900 -70 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1900 70 0 1 {name=l19 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1990 0 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 340 0 0 {name=M3
l=0.4u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 500 340 0 0 {name=l21 sig_type=std_logic lab=xp}
C {lab_pin.sym} 580 270 0 1 {name=l22 sig_type=std_logic lab=yn}
C {lab_pin.sym} 580 410 0 1 {name=l23 sig_type=std_logic lab=t2}
C {lab_pin.sym} 670 340 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 890 340 0 0 {name=M4
l=0.4u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 830 340 0 0 {name=l25 sig_type=std_logic lab=xn}
C {lab_pin.sym} 910 270 0 1 {name=l26 sig_type=std_logic lab=yp}
C {lab_pin.sym} 910 410 0 1 {name=l27 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1000 340 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 340 0 0 {name=Mt2
l=0.5u
w=2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1160 340 0 0 {name=l29 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1240 270 0 1 {name=l30 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1240 410 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1330 340 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1550 340 0 0 {name=Ml3
l=0.26u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1490 340 0 0 {name=l33 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1570 270 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1570 410 0 1 {name=l35 sig_type=std_logic lab=yn}
C {lab_pin.sym} 1660 340 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 340 0 0 {name=Ml4
l=0.26u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1820 340 0 0 {name=l37 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1900 270 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1900 410 0 1 {name=l39 sig_type=std_logic lab=yp}
C {lab_pin.sym} 1990 340 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 680 0 0 {name=M5
l=0.2u
w=6u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 500 680 0 0 {name=l41 sig_type=std_logic lab=yn}
C {lab_pin.sym} 580 610 0 1 {name=l42 sig_type=std_logic lab=sum}
C {lab_pin.sym} 580 750 0 1 {name=l43 sig_type=std_logic lab=cs}
C {lab_pin.sym} 670 680 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 890 680 0 0 {name=M6
l=0.2u
w=6u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 830 680 0 0 {name=l45 sig_type=std_logic lab=yp}
C {lab_pin.sym} 910 610 0 1 {name=l46 sig_type=std_logic lab=dump}
C {lab_pin.sym} 910 750 0 1 {name=l47 sig_type=std_logic lab=cs}
C {lab_pin.sym} 1000 680 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 680 0 0 {name=Msw
l=0.13u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1160 680 0 0 {name=l49 sig_type=std_logic lab=parkb}
C {lab_pin.sym} 1240 610 0 1 {name=l50 sig_type=std_logic lab=cs}
C {lab_pin.sym} 1240 750 0 1 {name=l51 sig_type=std_logic lab=td}
C {lab_pin.sym} 1330 680 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 680 0 0 {name=Mt3
l=4u
w=12.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1490 680 0 0 {name=l53 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1570 610 0 1 {name=l54 sig_type=std_logic lab=td}
C {lab_pin.sym} 1570 750 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 680 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 680 0 0 {name=Mt4
l=4u
w=12.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1820 680 0 0 {name=l57 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1900 610 0 1 {name=l58 sig_type=std_logic lab=td}
C {lab_pin.sym} 1900 750 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1990 680 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 1020 0 0 {name=Mpu1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 500 1020 0 0 {name=l61 sig_type=std_logic lab=parkb}
C {lab_pin.sym} 580 950 0 1 {name=l62 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 1090 0 1 {name=l63 sig_type=std_logic lab=xn}
C {lab_pin.sym} 670 1020 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 890 1020 0 0 {name=Mpu2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 830 1020 0 0 {name=l65 sig_type=std_logic lab=parkb}
C {lab_pin.sym} 910 950 0 1 {name=l66 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 910 1090 0 1 {name=l67 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1000 1020 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 1020 0 0 {name=Mpu3
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1160 1020 0 0 {name=l69 sig_type=std_logic lab=parkb}
C {lab_pin.sym} 1240 950 0 1 {name=l70 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1240 1090 0 1 {name=l71 sig_type=std_logic lab=yn}
C {lab_pin.sym} 1330 1020 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1550 1020 0 0 {name=Mpu4
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1490 1020 0 0 {name=l73 sig_type=std_logic lab=parkb}
C {lab_pin.sym} 1570 950 0 1 {name=l74 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1570 1090 0 1 {name=l75 sig_type=std_logic lab=yp}
C {lab_pin.sym} 1660 1020 0 1 {name=l76 sig_type=std_logic lab=vdd}
