v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {combiner: summing loads and the 1.5 I0 reference} 40 -260 0 0 0.6 0.6 {}
T {matched loads, 1.8 kOhm} 420 -170 0 0 0.4 0.4 {}
T {sum} 430 100 0 0 0.25 0.25 {}
T {dump} 760 100 0 0 0.25 0.25 {}
T {reference} 1090 100 0 0 0.25 0.25 {}
T {1.5 I0 under a replica of the steering device} 420 170 0 0 0.4 0.4 {}
T {replica, holds the tail drains at the Gm tail voltage} 430 440 0 0 0.25 0.25 {}
T {park switch} 760 440 0 0 0.25 0.25 {}
T {half unit} 1090 440 0 0 0.25 0.25 {}
T {half unit} 1420 440 0 0 0.25 0.25 {}
T {half unit} 1750 440 0 0 0.25 0.25 {}
N 560 -70 560 -30 {lab=vdd}
N 560 30 560 70 {lab=sum}
N 890 -70 890 -30 {lab=vdd}
N 890 30 890 70 {lab=dump}
N 1220 -70 1220 -30 {lab=vdd}
N 1220 30 1220 70 {lab=ref}
N 500 340 540 340 {lab=vdd}
N 580 270 580 310 {lab=ref}
N 580 370 580 410 {lab=rcs}
N 580 340 670 340 {lab=vss}
N 830 340 870 340 {lab=parkb}
N 910 270 910 310 {lab=rcs}
N 910 370 910 410 {lab=rtd}
N 910 340 1000 340 {lab=vss}
N 1160 340 1200 340 {lab=iref}
N 1240 270 1240 310 {lab=rtd}
N 1240 370 1240 410 {lab=vss}
N 1240 340 1330 340 {lab=vss}
N 1490 340 1530 340 {lab=iref}
N 1570 270 1570 310 {lab=rtd}
N 1570 370 1570 410 {lab=vss}
N 1570 340 1660 340 {lab=vss}
N 1820 340 1860 340 {lab=iref}
N 1900 270 1900 310 {lab=rtd}
N 1900 370 1900 410 {lab=vss}
N 1900 340 1990 340 {lab=vss}
C {iopin.sym} 120 0 0 0 {name=p1 lab=sum sim_pinnumber=1}
C {iopin.sym} 120 40 0 0 {name=p2 lab=dump sim_pinnumber=2}
C {opin.sym} 120 80 0 0 {name=p3 lab=ref sim_pinnumber=3}
C {ipin.sym} 120 120 0 0 {name=p4 lab=iref sim_pinnumber=4}
C {ipin.sym} 120 160 0 0 {name=p5 lab=parkb sim_pinnumber=5}
C {iopin.sym} 120 200 0 0 {name=p6 lab=vdd sim_pinnumber=6}
C {iopin.sym} 120 240 0 0 {name=p7 lab=vss sim_pinnumber=7}
C {sg13g2_pr/rsil.sym} 560 0 0 0 {name=Rsum
w=0.5u
l=129u
model=rsil
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 560 -70 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 560 70 0 1 {name=l2 sig_type=std_logic lab=sum}
C {sg13g2_pr/rsil.sym} 890 0 0 0 {name=Rdump
w=0.5u
l=129u
model=rsil
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 890 -70 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 890 70 0 1 {name=l4 sig_type=std_logic lab=dump}
C {sg13g2_pr/rsil.sym} 1220 0 0 0 {name=Rref
w=0.5u
l=129u
model=rsil
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1220 -70 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 70 0 1 {name=l6 sig_type=std_logic lab=ref}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 340 0 0 {name=Mrp
l=0.2u
w=9u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 500 340 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 270 0 1 {name=l8 sig_type=std_logic lab=ref}
C {lab_pin.sym} 580 410 0 1 {name=l9 sig_type=std_logic lab=rcs}
C {lab_pin.sym} 670 340 0 1 {name=l10 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 890 340 0 0 {name=Msw
l=0.13u
w=12u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 830 340 0 0 {name=l11 sig_type=std_logic lab=parkb}
C {lab_pin.sym} 910 270 0 1 {name=l12 sig_type=std_logic lab=rcs}
C {lab_pin.sym} 910 410 0 1 {name=l13 sig_type=std_logic lab=rtd}
C {lab_pin.sym} 1000 340 0 1 {name=l14 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 340 0 0 {name=Mt1
l=4u
w=12.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1160 340 0 0 {name=l15 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1240 270 0 1 {name=l16 sig_type=std_logic lab=rtd}
C {lab_pin.sym} 1240 410 0 1 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1330 340 0 1 {name=l18 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 340 0 0 {name=Mt2
l=4u
w=12.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1490 340 0 0 {name=l19 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1570 270 0 1 {name=l20 sig_type=std_logic lab=rtd}
C {lab_pin.sym} 1570 410 0 1 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 340 0 1 {name=l22 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 340 0 0 {name=Mt3
l=4u
w=12.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1820 340 0 0 {name=l23 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1900 270 0 1 {name=l24 sig_type=std_logic lab=rtd}
C {lab_pin.sym} 1900 410 0 1 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1990 340 0 1 {name=l26 sig_type=std_logic lab=vss}
