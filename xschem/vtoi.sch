v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vtoi: control voltage to tail bias} 40 -260 0 0 0.6 0.6 {}
T {IREF diode, two half units} 420 -120 0 0 0.4 0.4 {}
T {half unit, long L for matching across the array} 430 150 0 0 0.25 0.25 {}
T {second half unit, 20 uA in the pair} 847 150 0 0 0.25 0.25 {}
T {floor current} 420 220 0 0 0.4 0.4 {}
T {about IREF/10, keeps the ring running at VCTRL = 0} 430 490 0 0 0.25 0.25 {}
T {park switch, opens the floor branch} 870 490 0 0 0.25 0.25 {}
T {control device over its clamp} 420 560 0 0 0.4 0.4 {}
T {two half units, saturates at the clamp current} 430 830 0 0 0.25 0.25 {}
T {short L keeps it off at 0.3 V at fast and hot} 854 830 0 0 0.25 0.25 {}
T {park switch, opens the VCTRL branch} 1256 830 0 0 0.25 0.25 {}
T {start-up boost} 420 900 0 0 0.4 0.4 {}
T {boost switch, closed for a few ns after release} 430 1170 0 0 0.25 0.25 {}
T {half unit of boost current} 847 1170 0 0 0.25 0.25 {}
T {half unit of boost current} 1177 1170 0 0 0.25 0.25 {}
T {PMOS mirror into the tail diode} 420 1240 0 0 0.4 0.4 {}
T {sum diode, L for matching with the mirror} 430 1510 0 0 0.25 0.25 {}
T {park pull-up, turns the mirror off} 801 1510 0 0 0.25 0.25 {}
T {unity mirror into the tail diode} 1131 1510 0 0 0.25 0.25 {}
T {same as a ring tail, so every tail copies I_cont} 1461 1510 0 0 0.25 0.25 {}
T {park pull-down on VBN} 1885 1510 0 0 0.25 0.25 {}
N 500 50 540 50 {lab=iref}
N 580 -20 580 20 {lab=iref}
N 580 80 580 120 {lab=vss}
N 580 50 670 50 {lab=vss}
N 917 50 957 50 {lab=iref}
N 997 -20 997 20 {lab=iref}
N 997 80 997 120 {lab=vss}
N 997 50 1087 50 {lab=vss}
N 500 390 540 390 {lab=iref}
N 580 320 580 360 {lab=fl}
N 580 420 580 460 {lab=vss}
N 580 390 670 390 {lab=vss}
N 940 390 980 390 {lab=parkb}
N 1020 320 1020 360 {lab=dsum}
N 1020 420 1020 460 {lab=fl}
N 1020 390 1110 390 {lab=vss}
N 500 730 540 730 {lab=iref}
N 580 660 580 700 {lab=src}
N 580 760 580 800 {lab=vss}
N 580 730 670 730 {lab=vss}
N 924 730 964 730 {lab=vctrl}
N 1004 660 1004 700 {lab=dv}
N 1004 760 1004 800 {lab=src}
N 1004 730 1094 730 {lab=vss}
N 1326 730 1366 730 {lab=parkb}
N 1406 660 1406 700 {lab=dsum}
N 1406 760 1406 800 {lab=dv}
N 1406 730 1496 730 {lab=vss}
N 500 1070 540 1070 {lab=boost}
N 580 1000 580 1040 {lab=dsum}
N 580 1100 580 1140 {lab=bst}
N 580 1070 670 1070 {lab=vss}
N 917 1070 957 1070 {lab=iref}
N 997 1000 997 1040 {lab=bst}
N 997 1100 997 1140 {lab=vss}
N 997 1070 1087 1070 {lab=vss}
N 1247 1070 1287 1070 {lab=iref}
N 1327 1000 1327 1040 {lab=bst}
N 1327 1100 1327 1140 {lab=vss}
N 1327 1070 1417 1070 {lab=vss}
N 500 1410 540 1410 {lab=dsum}
N 580 1340 580 1380 {lab=vdd}
N 580 1440 580 1480 {lab=dsum}
N 580 1410 670 1410 {lab=vdd}
N 871 1410 911 1410 {lab=parkb}
N 951 1340 951 1380 {lab=vdd}
N 951 1440 951 1480 {lab=dsum}
N 951 1410 1041 1410 {lab=vdd}
N 1201 1410 1241 1410 {lab=dsum}
N 1281 1340 1281 1380 {lab=vdd}
N 1281 1440 1281 1480 {lab=vbn}
N 1281 1410 1371 1410 {lab=vdd}
N 1531 1410 1571 1410 {lab=vbn}
N 1611 1340 1611 1380 {lab=vbn}
N 1611 1440 1611 1480 {lab=vss}
N 1611 1410 1701 1410 {lab=vss}
N 1955 1410 1995 1410 {lab=park}
N 2035 1340 2035 1380 {lab=vbn}
N 2035 1440 2035 1480 {lab=vss}
N 2035 1410 2125 1410 {lab=vss}
C {ipin.sym} 120 0 0 0 {name=p1 lab=vctrl sim_pinnumber=1}
C {iopin.sym} 120 40 0 0 {name=p2 lab=iref sim_pinnumber=2}
C {opin.sym} 120 80 0 0 {name=p3 lab=vbn sim_pinnumber=3}
C {ipin.sym} 120 120 0 0 {name=p4 lab=boost sim_pinnumber=4}
C {ipin.sym} 120 160 0 0 {name=p5 lab=park sim_pinnumber=5}
C {ipin.sym} 120 200 0 0 {name=p6 lab=parkb sim_pinnumber=6}
C {iopin.sym} 120 240 0 0 {name=p7 lab=vdd sim_pinnumber=7}
C {iopin.sym} 120 280 0 0 {name=p8 lab=vss sim_pinnumber=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 50 0 0 {name=Mref1
l=4u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 500 50 0 0 {name=l1 sig_type=std_logic lab=iref}
C {lab_pin.sym} 580 -20 0 1 {name=l2 sig_type=std_logic lab=iref}
C {lab_pin.sym} 580 120 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 670 50 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 977 50 0 0 {name=Mref2
l=4u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 917 50 0 0 {name=l5 sig_type=std_logic lab=iref}
C {lab_pin.sym} 997 -20 0 1 {name=l6 sig_type=std_logic lab=iref}
C {lab_pin.sym} 997 120 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1087 50 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 390 0 0 {name=Mfloor
l=4u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 500 390 0 0 {name=l9 sig_type=std_logic lab=iref}
C {lab_pin.sym} 580 320 0 1 {name=l10 sig_type=std_logic lab=fl}
C {lab_pin.sym} 580 460 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 670 390 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 390 0 0 {name=Mfsw
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 940 390 0 0 {name=l13 sig_type=std_logic lab=parkb}
C {lab_pin.sym} 1020 320 0 1 {name=l14 sig_type=std_logic lab=dsum}
C {lab_pin.sym} 1020 460 0 1 {name=l15 sig_type=std_logic lab=fl}
C {lab_pin.sym} 1110 390 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 730 0 0 {name=Mclamp
l=4u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 500 730 0 0 {name=l17 sig_type=std_logic lab=iref}
C {lab_pin.sym} 580 660 0 1 {name=l18 sig_type=std_logic lab=src}
C {lab_pin.sym} 580 800 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 670 730 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 984 730 0 0 {name=Mctrl
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 924 730 0 0 {name=l21 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1004 660 0 1 {name=l22 sig_type=std_logic lab=dv}
C {lab_pin.sym} 1004 800 0 1 {name=l23 sig_type=std_logic lab=src}
C {lab_pin.sym} 1094 730 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1386 730 0 0 {name=Mcsw
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1326 730 0 0 {name=l25 sig_type=std_logic lab=parkb}
C {lab_pin.sym} 1406 660 0 1 {name=l26 sig_type=std_logic lab=dsum}
C {lab_pin.sym} 1406 800 0 1 {name=l27 sig_type=std_logic lab=dv}
C {lab_pin.sym} 1496 730 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1070 0 0 {name=Mbsw
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 500 1070 0 0 {name=l29 sig_type=std_logic lab=boost}
C {lab_pin.sym} 580 1000 0 1 {name=l30 sig_type=std_logic lab=dsum}
C {lab_pin.sym} 580 1140 0 1 {name=l31 sig_type=std_logic lab=bst}
C {lab_pin.sym} 670 1070 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 977 1070 0 0 {name=Mbst1
l=4u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 917 1070 0 0 {name=l33 sig_type=std_logic lab=iref}
C {lab_pin.sym} 997 1000 0 1 {name=l34 sig_type=std_logic lab=bst}
C {lab_pin.sym} 997 1140 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1087 1070 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1307 1070 0 0 {name=Mbst2
l=4u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1247 1070 0 0 {name=l37 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1327 1000 0 1 {name=l38 sig_type=std_logic lab=bst}
C {lab_pin.sym} 1327 1140 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1417 1070 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 1410 0 0 {name=Mpd
l=0.5u
w=8u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 500 1410 0 0 {name=l41 sig_type=std_logic lab=dsum}
C {lab_pin.sym} 580 1340 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 1480 0 1 {name=l43 sig_type=std_logic lab=dsum}
C {lab_pin.sym} 670 1410 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 931 1410 0 0 {name=Mppu
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 871 1410 0 0 {name=l45 sig_type=std_logic lab=parkb}
C {lab_pin.sym} 951 1340 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 951 1480 0 1 {name=l47 sig_type=std_logic lab=dsum}
C {lab_pin.sym} 1041 1410 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1261 1410 0 0 {name=Mpm
l=0.5u
w=8u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1201 1410 0 0 {name=l49 sig_type=std_logic lab=dsum}
C {lab_pin.sym} 1281 1340 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1281 1480 0 1 {name=l51 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1371 1410 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1591 1410 0 0 {name=Mnd
l=0.26u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1531 1410 0 0 {name=l53 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1611 1340 0 1 {name=l54 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1611 1480 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1701 1410 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2015 1410 0 0 {name=Mnpd
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1955 1410 0 0 {name=l57 sig_type=std_logic lab=park}
C {lab_pin.sym} 2035 1340 0 1 {name=l58 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2035 1480 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2125 1410 0 1 {name=l60 sig_type=std_logic lab=vss}
