v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {current_amp: copies of the sum and reference currents into low-level loads} 40 -260 0 0 0.6 0.6 {}
T {unity copy of the sum current} 430 100 0 0 0.25 0.25 {}
T {unity copy of 1.5 I0} 760 100 0 0 0.25 0.25 {}
T {cascode, gate at VSS, hides the mirror drain from A} 1090 100 0 0 0.25 0.25 {}
T {triode load, about 4.5 kOhm, A near 0.3 V} 1867 100 0 0 0.25 0.25 {}
N 500 0 540 0 {lab=sum}
N 580 -70 580 -30 {lab=vdd}
N 580 30 580 70 {lab=ca}
N 580 0 670 0 {lab=vdd}
N 830 0 870 0 {lab=ref}
N 910 -70 910 -30 {lab=vdd}
N 910 30 910 70 {lab=cb}
N 910 0 1000 0 {lab=vdd}
N 1160 0 1200 0 {lab=vss}
N 1240 -70 1240 -30 {lab=ca}
N 1240 30 1240 70 {lab=a}
N 1240 0 1330 0 {lab=vdd}
N 1607 0 1647 0 {lab=vss}
N 1687 -70 1687 -30 {lab=cb}
N 1687 30 1687 70 {lab=b}
N 1687 0 1777 0 {lab=vdd}
N 1937 0 1977 0 {lab=vdd}
N 2017 -70 2017 -30 {lab=a}
N 2017 30 2017 70 {lab=vss}
N 2017 0 2107 0 {lab=vss}
N 2308 0 2348 0 {lab=vdd}
N 2388 -70 2388 -30 {lab=b}
N 2388 30 2388 70 {lab=vss}
N 2388 0 2478 0 {lab=vss}
C {ipin.sym} 120 0 0 0 {name=p1 lab=sum sim_pinnumber=1}
C {ipin.sym} 120 40 0 0 {name=p2 lab=ref sim_pinnumber=2}
C {opin.sym} 120 80 0 0 {name=p3 lab=a sim_pinnumber=3}
C {opin.sym} 120 120 0 0 {name=p4 lab=b sim_pinnumber=4}
C {iopin.sym} 120 160 0 0 {name=p5 lab=vdd sim_pinnumber=5}
C {iopin.sym} 120 200 0 0 {name=p6 lab=vss sim_pinnumber=6}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 0 0 0 {name=Mpa
l=0.13u
w=20u
ng=10
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 500 0 0 0 {name=l1 sig_type=std_logic lab=sum}
C {lab_pin.sym} 580 -70 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 70 0 1 {name=l3 sig_type=std_logic lab=ca}
C {lab_pin.sym} 670 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 890 0 0 0 {name=Mpb
l=0.13u
w=20u
ng=10
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 830 0 0 0 {name=l5 sig_type=std_logic lab=ref}
C {lab_pin.sym} 910 -70 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 910 70 0 1 {name=l7 sig_type=std_logic lab=cb}
C {lab_pin.sym} 1000 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 0 0 0 {name=Mqa
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1160 0 0 0 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1240 -70 0 1 {name=l10 sig_type=std_logic lab=ca}
C {lab_pin.sym} 1240 70 0 1 {name=l11 sig_type=std_logic lab=a}
C {lab_pin.sym} 1330 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1667 0 0 0 {name=Mqb
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1607 0 0 0 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1687 -70 0 1 {name=l14 sig_type=std_logic lab=cb}
C {lab_pin.sym} 1687 70 0 1 {name=l15 sig_type=std_logic lab=b}
C {lab_pin.sym} 1777 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1997 0 0 0 {name=Mra
l=0.35u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1937 0 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2017 -70 0 1 {name=l18 sig_type=std_logic lab=a}
C {lab_pin.sym} 2017 70 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2107 0 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2368 0 0 0 {name=Mrb
l=0.35u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2308 0 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2388 -70 0 1 {name=l22 sig_type=std_logic lab=b}
C {lab_pin.sym} 2388 70 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2478 0 0 1 {name=l24 sig_type=std_logic lab=vss}
