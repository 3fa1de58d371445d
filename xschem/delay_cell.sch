v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {delay_cell: current-mode ring stage} 40 -260 0 0 0.6 0.6 {}
T {pair, wide for gain at the smallest swing} 430 100 0 0 0.25 0.25 {}
T {tail, long against supply pushing} 1090 100 0 0 0.25 0.25 {}
T {load, reaches the top current at slow} 1420 100 0 0 0.25 0.25 {}
T {park switches with dummies, so both outputs see the same junctions} 420 170 0 0 0.4 0.4 {}
T {park pulls OUTP to VDD} 430 440 0 0 0.25 0.25 {}
T {dummy} 760 440 0 0 0.25 0.25 {}
T {park pulls OUTN to VSS} 1090 440 0 0 0.25 0.25 {}
T {dummy} 1420 440 0 0 0.25 0.25 {}
N 500 0 540 0 {lab=inp}
N 580 -70 580 -30 {lab=outn}
N 580 30 580 70 {lab=tail}
N 580 0 670 0 {lab=vss}
N 830 0 870 0 {lab=inn}
N 910 -70 910 -30 {lab=outp}
N 910 30 910 70 {lab=tail}
N 910 0 1000 0 {lab=vss}
N 1160 0 1200 0 {lab=vbn}
N 1240 -70 1240 -30 {lab=tail}
N 1240 30 1240 70 {lab=vss}
N 1240 0 1330 0 {lab=vss}
N 1490 0 1530 0 {lab=vbp}
N 1570 -70 1570 -30 {lab=vdd}
N 1570 30 1570 70 {lab=outn}
N 1570 0 1660 0 {lab=vdd}
N 1820 0 1860 0 {lab=vbp}
N 1900 -70 1900 -30 {lab=vdd}
N 1900 30 1900 70 {lab=outp}
N 1900 0 1990 0 {lab=vdd}
N 500 340 540 340 {lab=parkb}
N 580 270 580 310 {lab=vdd}
N 580 370 580 410 {lab=outp}
N 580 340 670 340 {lab=vdd}
N 830 340 870 340 {lab=vdd}
N 910 270 910 310 {lab=vdd}
N 910 370 910 410 {lab=outn}
N 910 340 1000 340 {lab=vdd}
N 1160 340 1200 340 {lab=park}
N 1240 270 1240 310 {lab=outn}
N 1240 370 1240 410 {lab=vss}
N 1240 340 1330 340 {lab=vss}
N 1490 340 1530 340 {lab=vss}
N 1570 270 1570 310 {lab=outp}
N 1570 370 1570 410 {lab=vss}
N 1570 340 1660 340 {lab=vss}
C {ipin.sym} 120 0 0 0 {name=p1 lab=inp sim_pinnumber=1}
C {ipin.sym} 120 40 0 0 {name=p2 lab=inn sim_pinnumber=2}
C {opin.sym} 120 80 0 0 {name=p3 lab=outp sim_pinnumber=3}
C {opin.sym} 120 120 0 0 {name=p4 lab=outn sim_pinnumber=4}
C {ipin.sym} 120 160 0 0 {name=p5 lab=vbn sim_pinnumber=5}
C {ipin.sym} 120 200 0 0 {name=p6 lab=vbp sim_pinnumber=6}
C {ipin.sym} 120 240 0 0 {name=p7 lab=park sim_pinnumber=7}
C {ipin.sym} 120 280 0 0 {name=p8 lab=parkb sim_pinnumber=8}
C {iopin.sym} 120 320 0 0 {name=p9 lab=vdd sim_pinnumber=9}
C {iopin.sym} 120 360 0 0 {name=p10 lab=vss sim_pinnumber=10}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 0 0 0 {name=M1
l=0.13u
w=10u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 500 0 0 0 {name=l1 sig_type=std_logic lab=inp}
C {lab_pin.sym} 580 -70 0 1 {name=l2 sig_type=std_logic lab=outn}
C {lab_pin.sym} 580 70 0 1 {name=l3 sig_type=std_logic lab=tail}
C {lab_pin.sym} 670 0 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 890 0 0 0 {name=M2
l=0.13u
w=10u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 830 0 0 0 {name=l5 sig_type=std_logic lab=inn}
C {lab_pin.sym} 910 -70 0 1 {name=l6 sig_type=std_logic lab=outp}
C {lab_pin.sym} 910 70 0 1 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1000 0 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 0 0 0 {name=Mt
l=1u
w=4u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1160 0 0 0 {name=l9 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1240 -70 0 1 {name=l10 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1240 70 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1330 0 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1550 0 0 0 {name=Ml1
l=0.13u
w=1.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1490 0 0 0 {name=l13 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1570 -70 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1570 70 0 1 {name=l15 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1660 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 0 0 0 {name=Ml2
l=0.13u
w=1.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1820 0 0 0 {name=l17 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1900 -70 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1900 70 0 1 {name=l19 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1990 0 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 340 0 0 {name=Mpu
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 500 340 0 0 {name=l21 sig_type=std_logic lab=parkb}
C {lab_pin.sym} 580 270 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 410 0 1 {name=l23 sig_type=std_logic lab=outp}
C {lab_pin.sym} 670 340 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 890 340 0 0 {name=Mpud
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 830 340 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 910 270 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 910 410 0 1 {name=l27 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1000 340 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 340 0 0 {name=Mpd
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1160 340 0 0 {name=l29 sig_type=std_logic lab=park}
C {lab_pin.sym} 1240 270 0 1 {name=l30 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1240 410 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1330 340 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 340 0 0 {name=Mpdd
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1490 340 0 0 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1570 270 0 1 {name=l34 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1570 410 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 340 0 1 {name=l36 sig_type=std_logic lab=vss}
