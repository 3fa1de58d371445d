v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gm_cell: saturating transconductor on one ring tap} 40 -260 0 0 0.6 0.6 {}
T {wide pair, overdrive under 70 mV at I0/2, switches hard} 430 100 0 0 0.25 0.25 {}
T {park switch between pair and tail} 1090 100 0 0 0.25 0.25 {}
T {tail, four half units, I0} 1420 100 0 0 0.25 0.25 {}
N 500 0 540 0 {lab=inp}
N 580 -70 580 -30 {lab=sum}
N 580 30 580 70 {lab=cs}
N 580 0 670 0 {lab=vss}
N 830 0 870 0 {lab=inn}
N 910 -70 910 -30 {lab=dump}
N 910 30 910 70 {lab=cs}
N 910 0 1000 0 {lab=vss}
N 1160 0 1200 0 {lab=parkb}
N 1240 -70 1240 -30 {lab=cs}
N 1240 30 1240 70 {lab=td}
N 1240 0 1330 0 {lab=vss}
N 1490 0 1530 0 {lab=iref}
N 1570 -70 1570 -30 {lab=td}
N 1570 30 1570 70 {lab=vss}
N 1570 0 1660 0 {lab=vss}
N 1820 0 1860 0 {lab=iref}
N 1900 -70 1900 -30 {lab=td}
N 1900 30 1900 70 {lab=vss}
N 1900 0 1990 0 {lab=vss}
N 2150 0 2190 0 {lab=iref}
N 2230 -70 2230 -30 {lab=td}
N 2230 30 2230 70 {lab=vss}
N 2230 0 2320 0 {lab=vss}
N 2480 0 2520 0 {lab=iref}
N 2560 -70 2560 -30 {lab=td}
N 2560 30 2560 70 {lab=vss}
N 2560 0 2650 0 {lab=vss}
C {ipin.sym} 120 0 0 0 {name=p1 lab=inp sim_pinnumber=1}
C {ipin.sym} 120 40 0 0 {name=p2 lab=inn sim_pinnumber=2}
C {opin.sym} 120 80 0 0 {name=p3 lab=sum sim_pinnumber=3}
C {opin.sym} 120 120 0 0 {name=p4 lab=dump sim_pinnumber=4}
C {ipin.sym} 120 160 0 0 {name=p5 lab=iref sim_pinnumber=5}
C {ipin.sym} 120 200 0 0 {name=p6 lab=parkb sim_pinnumber=6}
C {iopin.sym} 120 240 0 0 {name=p7 lab=vss sim_pinnumber=7}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 0 0 0 {name=M1
l=0.13u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 500 0 0 0 {name=l1 sig_type=std_logic lab=inp}
C {lab_pin.sym} 580 -70 0 1 {name=l2 sig_type=std_logic lab=sum}
C {lab_pin.sym} 580 70 0 1 {name=l3 sig_type=std_logic lab=cs}
C {lab_pin.sym} 670 0 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 890 0 0 0 {name=M2
l=0.13u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 830 0 0 0 {name=l5 sig_type=std_logic lab=inn}
C {lab_pin.sym} 910 -70 0 1 {name=l6 sig_type=std_logic lab=dump}
C {lab_pin.sym} 910 70 0 1 {name=l7 sig_type=std_logic lab=cs}
C {lab_pin.sym} 1000 0 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 0 0 0 {name=Msw
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1160 0 0 0 {name=l9 sig_type=std_logic lab=parkb}
C {lab_pin.sym} 1240 -70 0 1 {name=l10 sig_type=std_logic lab=cs}
C {lab_pin.sym} 1240 70 0 1 {name=l11 sig_type=std_logic lab=td}
C {lab_pin.sym} 1330 0 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 0 0 0 {name=Mt1
l=4u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1490 0 0 0 {name=l13 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1570 -70 0 1 {name=l14 sig_type=std_logic lab=td}
C {lab_pin.sym} 1570 70 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 0 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 0 0 0 {name=Mt2
l=4u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1820 0 0 0 {name=l17 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1900 -70 0 1 {name=l18 sig_type=std_logic lab=td}
C {lab_pin.sym} 1900 70 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1990 0 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2210 0 0 0 {name=Mt3
l=4u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2150 0 0 0 {name=l21 sig_type=std_logic lab=iref}
C {lab_pin.sym} 2230 -70 0 1 {name=l22 sig_type=std_logic lab=td}
C {lab_pin.sym} 2230 70 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2320 0 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2540 0 0 0 {name=Mt4
l=4u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2480 0 0 0 {name=l25 sig_type=std_logic lab=iref}
C {lab_pin.sym} 2560 -70 0 1 {name=l26 sig_type=std_logic lab=td}
C {lab_pin.sym} 2560 70 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2650 0 0 1 {name=l28 sig_type=std_logic lab=vss}
