v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {replica_bias: load bias for a constant swing} 40 -260 0 0 0.6 0.6 {}
T {swing reference} 420 -120 0 0 0.4 0.4 {}
T {12.5 kOhm at typical, 250 mV with 20 uA} 430 150 0 0 0.25 0.25 {}
T {park switch, cuts the reference} 930 150 0 0 0.25 0.25 {}
T {half unit} 1260 150 0 0 0.25 0.25 {}
T {half unit, IREF in the pair} 1590 150 0 0 0.25 0.25 {}
T {replica half cell} 420 220 0 0 0.4 0.4 {}
T {twice a ring load, doubles gm of the second stage} 430 490 0 0 0.25 0.25 {}
T {twice a ring pair device, gate at the high level} 862 490 0 0 0.25 0.25 {}
T {twice a ring tail, 2 I_cont} 1286 490 0 0 0.25 0.25 {}
T {park pull-up} 1616 490 0 0 0.25 0.25 {}
T {Miller capacitor across the replica load, about 100 fF} 2106 490 0 0 0.25 0.25 {}
T {OTA, replica on the inverting side} 420 560 0 0 0.4 0.4 {}
T {narrow pair, large VGS leaves room for a low VBP} 430 830 0 0 0.25 0.25 {}
T {mirror load} 1184 830 0 0 0.25 0.25 {}
T {tail copies I_cont, so gm tracks the replica} 1844 830 0 0 0.25 0.25 {}
T {park switch on the floor} 2238 830 0 0 0.25 0.25 {}
T {tail floor, about 2 uA} 2568 830 0 0 0.25 0.25 {}
T {park pull-up, turns every load off} 430 1090 0 0 0.25 0.25 {}
N 560 -20 560 20 {lab=vdd}
N 560 80 560 120 {lab=vswref}
N 1000 50 1040 50 {lab=parkb}
N 1080 -20 1080 20 {lab=vswref}
N 1080 80 1080 120 {lab=sw}
N 1080 50 1170 50 {lab=vss}
N 1330 50 1370 50 {lab=iref}
N 1410 -20 1410 20 {lab=sw}
N 1410 80 1410 120 {lab=vss}
N 1410 50 1500 50 {lab=vss}
N 1660 50 1700 50 {lab=iref}
N 1740 -20 1740 20 {lab=sw}
N 1740 80 1740 120 {lab=vss}
N 1740 50 1830 50 {lab=vss}
N 500 390 540 390 {lab=vbp}
N 580 320 580 360 {lab=vdd}
N 580 420 580 460 {lab=rep}
N 580 390 670 390 {lab=vdd}
N 932 390 972 390 {lab=vdd}
N 1012 320 1012 360 {lab=rep}
N 1012 420 1012 460 {lab=rtail}
N 1012 390 1102 390 {lab=vss}
N 1356 390 1396 390 {lab=vbn}
N 1436 320 1436 360 {lab=rtail}
N 1436 420 1436 460 {lab=vss}
N 1436 390 1526 390 {lab=vss}
N 1686 390 1726 390 {lab=parkb}
N 1766 320 1766 360 {lab=vdd}
N 1766 420 1766 460 {lab=rep}
N 1766 390 1856 390 {lab=vdd}
N 2236 320 2236 360 {lab=vbp}
N 2236 420 2236 460 {lab=rep}
N 500 730 540 730 {lab=rep}
N 580 660 580 700 {lab=d1}
N 580 760 580 800 {lab=ot}
N 580 730 670 730 {lab=vss}
N 924 730 964 730 {lab=vswref}
N 1004 660 1004 700 {lab=vbpo}
N 1004 760 1004 800 {lab=ot}
N 1004 730 1094 730 {lab=vss}
N 1254 730 1294 730 {lab=d1}
N 1334 660 1334 700 {lab=vdd}
N 1334 760 1334 800 {lab=d1}
N 1334 730 1424 730 {lab=vdd}
N 1584 730 1624 730 {lab=d1}
N 1664 660 1664 700 {lab=vdd}
N 1664 760 1664 800 {lab=vbpo}
N 1664 730 1754 730 {lab=vdd}
N 1914 730 1954 730 {lab=vbn}
N 1994 660 1994 700 {lab=ot}
N 1994 760 1994 800 {lab=vss}
N 1994 730 2084 730 {lab=vss}
N 2308 730 2348 730 {lab=parkb}
N 2388 660 2388 700 {lab=ot}
N 2388 760 2388 800 {lab=of}
N 2388 730 2478 730 {lab=vss}
N 2638 730 2678 730 {lab=iref}
N 2718 660 2718 700 {lab=of}
N 2718 760 2718 800 {lab=vss}
N 2718 730 2808 730 {lab=vss}
N 500 990 540 990 {lab=parkb}
N 580 920 580 960 {lab=vdd}
N 580 1020 580 1060 {lab=vbpo}
N 580 990 670 990 {lab=vdd}
C {ipin.sym} 120 0 0 0 {name=p1 lab=vbn sim_pinnumber=1}
C {ipin.sym} 120 40 0 0 {name=p2 lab=iref sim_pinnumber=2}
C {ipin.sym} 120 80 0 0 {name=p3 lab=vbp sim_pinnumber=3}
C {opin.sym} 120 120 0 0 {name=p4 lab=vbpo sim_pinnumber=4}
C {ipin.sym} 120 160 0 0 {name=p5 lab=park sim_pinnumber=5}
C {ipin.sym} 120 200 0 0 {name=p6 lab=parkb sim_pinnumber=6}
C {iopin.sym} 120 240 0 0 {name=p7 lab=vdd sim_pinnumber=7}
C {iopin.sym} 120 280 0 0 {name=p8 lab=vss sim_pinnumber=8}
C {sg13g2_pr/rsil.sym} 560 50 0 0 {name=Rsw
w=0.5u
l=930u
model=rsil
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 560 -20 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 560 120 0 1 {name=l2 sig_type=std_logic lab=vswref}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 50 0 0 {name=Mssw
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1000 50 0 0 {name=l3 sig_type=std_logic lab=parkb}
C {lab_pin.sym} 1080 -20 0 1 {name=l4 sig_type=std_logic lab=vswref}
C {lab_pin.sym} 1080 120 0 1 {name=l5 sig_type=std_logic lab=sw}
C {lab_pin.sym} 1170 50 0 1 {name=l6 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1390 50 0 0 {name=Msr1
l=4u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1330 50 0 0 {name=l7 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1410 -20 0 1 {name=l8 sig_type=std_logic lab=sw}
C {lab_pin.sym} 1410 120 0 1 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1500 50 0 1 {name=l10 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 50 0 0 {name=Msr2
l=4u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1660 50 0 0 {name=l11 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1740 -20 0 1 {name=l12 sig_type=std_logic lab=sw}
C {lab_pin.sym} 1740 120 0 1 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1830 50 0 1 {name=l14 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 390 0 0 {name=Mrl
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 500 390 0 0 {name=l15 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 580 320 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 460 0 1 {name=l17 sig_type=std_logic lab=rep}
C {lab_pin.sym} 670 390 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 992 390 0 0 {name=Mrp
l=0.13u
w=16u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 932 390 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1012 320 0 1 {name=l20 sig_type=std_logic lab=rep}
C {lab_pin.sym} 1012 460 0 1 {name=l21 sig_type=std_logic lab=rtail}
C {lab_pin.sym} 1102 390 0 1 {name=l22 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1416 390 0 0 {name=Mrt
l=0.26u
w=16u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1356 390 0 0 {name=l23 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1436 320 0 1 {name=l24 sig_type=std_logic lab=rtail}
C {lab_pin.sym} 1436 460 0 1 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1526 390 0 1 {name=l26 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1746 390 0 0 {name=Mrpu
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1686 390 0 0 {name=l27 sig_type=std_logic lab=parkb}
C {lab_pin.sym} 1766 320 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1766 460 0 1 {name=l29 sig_type=std_logic lab=rep}
C {lab_pin.sym} 1856 390 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 2236 390 0 0 {name=Ccomp
model=cap_cmim
w=8u
l=8u
m=1
spiceprefix=X
}
C {lab_pin.sym} 2236 320 0 1 {name=l31 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2236 460 0 1 {name=l32 sig_type=std_logic lab=rep}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 730 0 0 {name=Mo1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 500 730 0 0 {name=l33 sig_type=std_logic lab=rep}
C {lab_pin.sym} 580 660 0 1 {name=l34 sig_type=std_logic lab=d1}
C {lab_pin.sym} 580 800 0 1 {name=l35 sig_type=std_logic lab=ot}
C {lab_pin.sym} 670 730 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 984 730 0 0 {name=Mo2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 924 730 0 0 {name=l37 sig_type=std_logic lab=vswref}
C {lab_pin.sym} 1004 660 0 1 {name=l38 sig_type=std_logic lab=vbpo}
C {lab_pin.sym} 1004 800 0 1 {name=l39 sig_type=std_logic lab=ot}
C {lab_pin.sym} 1094 730 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1314 730 0 0 {name=Mo3
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1254 730 0 0 {name=l41 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1334 660 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1334 800 0 1 {name=l43 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1424 730 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1644 730 0 0 {name=Mo4
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1584 730 0 0 {name=l45 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1664 660 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1664 800 0 1 {name=l47 sig_type=std_logic lab=vbpo}
C {lab_pin.sym} 1754 730 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1974 730 0 0 {name=Mot
l=0.26u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1914 730 0 0 {name=l49 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1994 660 0 1 {name=l50 sig_type=std_logic lab=ot}
C {lab_pin.sym} 1994 800 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2084 730 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2368 730 0 0 {name=Mofsw
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2308 730 0 0 {name=l53 sig_type=std_logic lab=parkb}
C {lab_pin.sym} 2388 660 0 1 {name=l54 sig_type=std_logic lab=ot}
C {lab_pin.sym} 2388 800 0 1 {name=l55 sig_type=std_logic lab=of}
C {lab_pin.sym} 2478 730 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2698 730 0 0 {name=Mof
l=8u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2638 730 0 0 {name=l57 sig_type=std_logic lab=iref}
C {lab_pin.sym} 2718 660 0 1 {name=l58 sig_type=std_logic lab=of}
C {lab_pin.sym} 2718 800 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2808 730 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 990 0 0 {name=Mvpu
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 500 990 0 0 {name=l61 sig_type=std_logic lab=parkb}
C {lab_pin.sym} 580 920 0 1 {name=l62 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 1060 0 1 {name=l63 sig_type=std_logic lab=vbpo}
C {lab_pin.sym} 670 990 0 1 {name=l64 sig_type=std_logic lab=vdd}
