v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {combiner: summing diodes and the 1.5 I0 reference} 40 -260 0 0 0.6 0.6 {}
T {diodes, wide so the Gm drains keep their headroom} 420 -120 0 0 0.4 0.4 {}
T {holds the other Gm drains at the same voltage} 760 150 0 0 0.25 0.25 {}
T {quadrature sum, loads cells 2, 4, 6 alike} 1162 150 0 0 0.25 0.25 {}
T {twin of the sum diode, carries 1.5 I0} 1863 150 0 0 0.25 0.25 {}
T {park pull-ups} 420 220 0 0 0.4 0.4 {}
T {1.5 I0 under a pair replica, so its tails see the Gm tail drain voltage} 420 560 0 0 0.4 0.4 {}
T {1.5 Gm pair devices, gate at the high level} 430 830 0 0 0.25 0.25 {}
T {1.5 park switches} 816 830 0 0 0.25 0.25 {}
T {six half units, 1.5 I0} 1146 830 0 0 0.25 0.25 {}
N 500 50 540 50 {lab=sum}
N 580 -20 580 20 {lab=vdd}
N 580 80 580 120 {lab=sum}
N 580 50 670 50 {lab=vdd}
N 830 50 870 50 {lab=dump}
N 910 -20 910 20 {lab=vdd}
N 910 80 910 120 {lab=dump}
N 910 50 1000 50 {lab=vdd}
N 1232 50 1272 50 {lab=qsum}
N 1312 -20 1312 20 {lab=vdd}
N 1312 80 1312 120 {lab=qsum}
N 1312 50 1402 50 {lab=vdd}
N 1603 50 1643 50 {lab=qdump}
N 1683 -20 1683 20 {lab=vdd}
N 1683 80 1683 120 {lab=qdump}
N 1683 50 1773 50 {lab=vdd}
N 1933 50 1973 50 {lab=ref}
N 2013 -20 2013 20 {lab=vdd}
N 2013 80 2013 120 {lab=ref}
N 2013 50 2103 50 {lab=vdd}
N 500 390 540 390 {lab=parkb}
N 580 320 580 360 {lab=vdd}
N 580 420 580 460 {lab=sum}
N 580 390 670 390 {lab=vdd}
N 830 390 870 390 {lab=parkb}
N 910 320 910 360 {lab=vdd}
N 910 420 910 460 {lab=dump}
N 910 390 1000 390 {lab=vdd}
N 1160 390 1200 390 {lab=parkb}
N 1240 320 1240 360 {lab=vdd}
N 1240 420 1240 460 {lab=qsum}
N 1240 390 1330 390 {lab=vdd}
N 1490 390 1530 390 {lab=parkb}
N 1570 320 1570 360 {lab=vdd}
N 1570 420 1570 460 {lab=qdump}
N 1570 390 1660 390 {lab=vdd}
N 1820 390 1860 390 {lab=parkb}
N 1900 320 1900 360 {lab=vdd}
N 1900 420 1900 460 {lab=ref}
N 1900 390 1990 390 {lab=vdd}
N 500 730 540 730 {lab=vdd}
N 580 660 580 700 {lab=ref}
N 580 760 580 800 {lab=rcs}
N 580 730 670 730 {lab=vss}
N 886 730 926 730 {lab=parkb}
N 966 660 966 700 {lab=rcs}
N 966 760 966 800 {lab=rtd}
N 966 730 1056 730 {lab=vss}
N 1216 730 1256 730 {lab=iref}
N 1296 660 1296 700 {lab=rtd}
N 1296 760 1296 800 {lab=vss}
N 1296 730 1386 730 {lab=vss}
N 1546 730 1586 730 {lab=iref}
N 1626 660 1626 700 {lab=rtd}
N 1626 760 1626 800 {lab=vss}
N 1626 730 1716 730 {lab=vss}
N 1876 730 1916 730 {lab=iref}
N 1956 660 1956 700 {lab=rtd}
N 1956 760 1956 800 {lab=vss}
N 1956 730 2046 730 {lab=vss}
N 2206 730 2246 730 {lab=iref}
N 2286 660 2286 700 {lab=rtd}
N 2286 760 2286 800 {lab=vss}
N 2286 730 2376 730 {lab=vss}
N 2536 730 2576 730 {lab=iref}
N 2616 660 2616 700 {lab=rtd}
N 2616 760 2616 800 {lab=vss}
N 2616 730 2706 730 {lab=vss}
N 2866 730 2906 730 {lab=iref}
N 2946 660 2946 700 {lab=rtd}
N 2946 760 2946 800 {lab=vss}
N 2946 730 3036 730 {lab=vss}
C {iopin.sym} 120 0 0 0 {name=p1 lab=sum sim_pinnumber=1}
C {iopin.sym} 120 40 0 0 {name=p2 lab=dump sim_pinnumber=2}
C {iopin.sym} 120 80 0 0 {name=p3 lab=qsum sim_pinnumber=3}
C {iopin.sym} 120 120 0 0 {name=p4 lab=qdump sim_pinnumber=4}
C {opin.sym} 120 160 0 0 {name=p5 lab=ref sim_pinnumber=5}
C {ipin.sym} 120 200 0 0 {name=p6 lab=iref sim_pinnumber=6}
C {ipin.sym} 120 240 0 0 {name=p7 lab=parkb sim_pinnumber=7}
C {iopin.sym} 120 280 0 0 {name=p8 lab=vdd sim_pinnumber=8}
C {iopin.sym} 120 320 0 0 {name=p9 lab=vss sim_pinnumber=9}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 50 0 0 {name=Msum
l=0.13u
w=20u
ng=10
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 500 50 0 0 {name=l1 sig_type=std_logic lab=sum}
C {lab_pin.sym} 580 -20 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 120 0 1 {name=l3 sig_type=std_logic lab=sum}
C {lab_pin.sym} 670 50 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 890 50 0 0 {name=Mdump
l=0.13u
w=20u
ng=10
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 830 50 0 0 {name=l5 sig_type=std_logic lab=dump}
C {lab_pin.sym} 910 -20 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 910 120 0 1 {name=l7 sig_type=std_logic lab=dump}
C {lab_pin.sym} 1000 50 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1292 50 0 0 {name=Mqsum
l=0.13u
w=20u
ng=10
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1232 50 0 0 {name=l9 sig_type=std_logic lab=qsum}
C {lab_pin.sym} 1312 -20 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1312 120 0 1 {name=l11 sig_type=std_logic lab=qsum}
C {lab_pin.sym} 1402 50 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1663 50 0 0 {name=Mqdump
l=0.13u
w=20u
ng=10
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1603 50 0 0 {name=l13 sig_type=std_logic lab=qdump}
C {lab_pin.sym} 1683 -20 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1683 120 0 1 {name=l15 sig_type=std_logic lab=qdump}
C {lab_pin.sym} 1773 50 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1993 50 0 0 {name=Mref
l=0.13u
w=20u
ng=10
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1933 50 0 0 {name=l17 sig_type=std_logic lab=ref}
C {lab_pin.sym} 2013 -20 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2013 120 0 1 {name=l19 sig_type=std_logic lab=ref}
C {lab_pin.sym} 2103 50 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 390 0 0 {name=Mpus
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 500 390 0 0 {name=l21 sig_type=std_logic lab=parkb}
C {lab_pin.sym} 580 320 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 460 0 1 {name=l23 sig_type=std_logic lab=sum}
C {lab_pin.sym} 670 390 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 890 390 0 0 {name=Mpud
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 830 390 0 0 {name=l25 sig_type=std_logic lab=parkb}
C {lab_pin.sym} 910 320 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 910 460 0 1 {name=l27 sig_type=std_logic lab=dump}
C {lab_pin.sym} 1000 390 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 390 0 0 {name=Mpuqs
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1160 390 0 0 {name=l29 sig_type=std_logic lab=parkb}
C {lab_pin.sym} 1240 320 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1240 460 0 1 {name=l31 sig_type=std_logic lab=qsum}
C {lab_pin.sym} 1330 390 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1550 390 0 0 {name=Mpuqd
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1490 390 0 0 {name=l33 sig_type=std_logic lab=parkb}
C {lab_pin.sym} 1570 320 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1570 460 0 1 {name=l35 sig_type=std_logic lab=qdump}
C {lab_pin.sym} 1660 390 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 390 0 0 {name=Mpur
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1820 390 0 0 {name=l37 sig_type=std_logic lab=parkb}
C {lab_pin.sym} 1900 320 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1900 460 0 1 {name=l39 sig_type=std_logic lab=ref}
C {lab_pin.sym} 1990 390 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 730 0 0 {name=Mrp
l=0.13u
w=12u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 500 730 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 660 0 1 {name=l42 sig_type=std_logic lab=ref}
C {lab_pin.sym} 580 800 0 1 {name=l43 sig_type=std_logic lab=rcs}
C {lab_pin.sym} 670 730 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 946 730 0 0 {name=Mrsw
l=0.13u
w=6u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 886 730 0 0 {name=l45 sig_type=std_logic lab=parkb}
C {lab_pin.sym} 966 660 0 1 {name=l46 sig_type=std_logic lab=rcs}
C {lab_pin.sym} 966 800 0 1 {name=l47 sig_type=std_logic lab=rtd}
C {lab_pin.sym} 1056 730 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1276 730 0 0 {name=Mrt1
l=4u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1216 730 0 0 {name=l49 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1296 660 0 1 {name=l50 sig_type=std_logic lab=rtd}
C {lab_pin.sym} 1296 800 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1386 730 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1606 730 0 0 {name=Mrt2
l=4u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1546 730 0 0 {name=l53 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1626 660 0 1 {name=l54 sig_type=std_logic lab=rtd}
C {lab_pin.sym} 1626 800 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1716 730 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1936 730 0 0 {name=Mrt3
l=4u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1876 730 0 0 {name=l57 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1956 660 0 1 {name=l58 sig_type=std_logic lab=rtd}
C {lab_pin.sym} 1956 800 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2046 730 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2266 730 0 0 {name=Mrt4
l=4u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2206 730 0 0 {name=l61 sig_type=std_logic lab=iref}
C {lab_pin.sym} 2286 660 0 1 {name=l62 sig_type=std_logic lab=rtd}
C {lab_pin.sym} 2286 800 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2376 730 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2596 730 0 0 {name=Mrt5
l=4u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2536 730 0 0 {name=l65 sig_type=std_logic lab=iref}
C {lab_pin.sym} 2616 660 0 1 {name=l66 sig_type=std_logic lab=rtd}
C {lab_pin.sym} 2616 800 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2706 730 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2926 730 0 0 {name=Mrt6
l=4u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2866 730 0 0 {name=l69 sig_type=std_logic lab=iref}
C {lab_pin.sym} 2946 660 0 1 {name=l70 sig_type=std_logic lab=rtd}
C {lab_pin.sym} 2946 800 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3036 730 0 1 {name=l72 sig_type=std_logic lab=vss}
