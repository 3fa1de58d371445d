v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {current_amp: sum and dump each against 1.5 I0} 40 -260 0 0 0.6 0.6 {}
T {sum against the reference} 420 -170 0 0 0.4 0.4 {}
T {1.2 um2, offset under a tenth of the signal} 430 100 0 0 0.25 0.25 {}
T {park switch} 1090 100 0 0 0.25 0.25 {}
T {70 uA} 1420 100 0 0 0.25 0.25 {}
T {dump against the reference} 420 170 0 0 0.4 0.4 {}
T {park switch} 1090 440 0 0 0.25 0.25 {}
T {70 uA} 1420 440 0 0 0.25 0.25 {}
T {matched loads, 3 kOhm, pole above 3.5 GHz} 420 510 0 0 0.4 0.4 {}
N 500 0 540 0 {lab=sum}
N 580 -70 580 -30 {lab=b}
N 580 30 580 70 {lab=t1}
N 580 0 670 0 {lab=vss}
N 830 0 870 0 {lab=ref}
N 910 -70 910 -30 {lab=a}
N 910 30 910 70 {lab=t1}
N 910 0 1000 0 {lab=vss}
N 1160 0 1200 0 {lab=parkb}
N 1240 -70 1240 -30 {lab=t1}
N 1240 30 1240 70 {lab=d1}
N 1240 0 1330 0 {lab=vss}
N 1490 0 1530 0 {lab=iref}
N 1570 -70 1570 -30 {lab=d1}
N 1570 30 1570 70 {lab=vss}
N 1570 0 1660 0 {lab=vss}
N 500 340 540 340 {lab=dump}
N 580 270 580 310 {lab=a}
N 580 370 580 410 {lab=t2}
N 580 340 670 340 {lab=vss}
N 830 340 870 340 {lab=ref}
N 910 270 910 310 {lab=b}
N 910 370 910 410 {lab=t2}
N 910 340 1000 340 {lab=vss}
N 1160 340 1200 340 {lab=parkb}
N 1240 270 1240 310 {lab=t2}
N 1240 370 1240 410 {lab=d2}
N 1240 340 1330 340 {lab=vss}
N 1490 340 1530 340 {lab=iref}
N 1570 270 1570 310 {lab=d2}
N 1570 370 1570 410 {lab=vss}
N 1570 340 1660 340 {lab=vss}
N 560 610 560 650 {lab=vdd}
N 560 710 560 750 {lab=a}
N 890 610 890 650 {lab=vdd}
N 890 710 890 750 {lab=b}
C {ipin.sym} 120 0 0 0 {name=p1 lab=sum sim_pinnumber=1}
C {ipin.sym} 120 40 0 0 {name=p2 lab=dump sim_pinnumber=2}
C {ipin.sym} 120 80 0 0 {name=p3 lab=ref sim_pinnumber=3}
C {opin.sym} 120 120 0 0 {name=p4 lab=a sim_pinnumber=4}
C {opin.sym} 120 160 0 0 {name=p5 lab=b sim_pinnumber=5}
C {ipin.sym} 120 200 0 0 {name=p6 lab=iref sim_pinnumber=6}
C {ipin.sym} 120 240 0 0 {name=p7 lab=parkb sim_pinnumber=7}
C {iopin.sym} 120 280 0 0 {name=p8 lab=vdd sim_pinnumber=8}
C {iopin.sym} 120 320 0 0 {name=p9 lab=vss sim_pinnumber=9}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 0 0 0 {name=M1
l=0.3u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 500 0 0 0 {name=l1 sig_type=std_logic lab=sum}
C {lab_pin.sym} 580 -70 0 1 {name=l2 sig_type=std_logic lab=b}
C {lab_pin.sym} 580 70 0 1 {name=l3 sig_type=std_logic lab=t1}
C {lab_pin.sym} 670 0 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 890 0 0 0 {name=M2
l=0.3u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 830 0 0 0 {name=l5 sig_type=std_logic lab=ref}
C {lab_pin.sym} 910 -70 0 1 {name=l6 sig_type=std_logic lab=a}
C {lab_pin.sym} 910 70 0 1 {name=l7 sig_type=std_logic lab=t1}
C {lab_pin.sym} 1000 0 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 0 0 0 {name=Msw1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1160 0 0 0 {name=l9 sig_type=std_logic lab=parkb}
C {lab_pin.sym} 1240 -70 0 1 {name=l10 sig_type=std_logic lab=t1}
C {lab_pin.sym} 1240 70 0 1 {name=l11 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1330 0 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 0 0 0 {name=Mt1
l=4u
w=14u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1490 0 0 0 {name=l13 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1570 -70 0 1 {name=l14 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1570 70 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 0 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 340 0 0 {name=M3
l=0.3u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 500 340 0 0 {name=l17 sig_type=std_logic lab=dump}
C {lab_pin.sym} 580 270 0 1 {name=l18 sig_type=std_logic lab=a}
C {lab_pin.sym} 580 410 0 1 {name=l19 sig_type=std_logic lab=t2}
C {lab_pin.sym} 670 340 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 890 340 0 0 {name=M4
l=0.3u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 830 340 0 0 {name=l21 sig_type=std_logic lab=ref}
C {lab_pin.sym} 910 270 0 1 {name=l22 sig_type=std_logic lab=b}
C {lab_pin.sym} 910 410 0 1 {name=l23 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1000 340 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 340 0 0 {name=Msw2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1160 340 0 0 {name=l25 sig_type=std_logic lab=parkb}
C {lab_pin.sym} 1240 270 0 1 {name=l26 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1240 410 0 1 {name=l27 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1330 340 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 340 0 0 {name=Mt2
l=4u
w=14u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1490 340 0 0 {name=l29 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1570 270 0 1 {name=l30 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1570 410 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 340 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/rsil.sym} 560 680 0 0 {name=Ra
w=0.5u
l=214u
model=rsil
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 560 610 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 560 750 0 1 {name=l34 sig_type=std_logic lab=a}
C {sg13g2_pr/rsil.sym} 890 680 0 0 {name=Rb
w=0.5u
l=214u
model=rsil
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 890 610 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 890 750 0 1 {name=l36 sig_type=std_logic lab=b}
