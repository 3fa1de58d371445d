# cinchclock ring core layout

set out [file normalize [file join [file dirname [info script]] .. build layout]]
file mkdir $out
units microns
snap internal
drc off

# ---------------------------------------------------------------- drawing helpers

proc g {v} { expr {round($v * 200.0) / 200.0} }
proc um {v} { format %.3fum [g $v] }

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# draw wires centred on y or x
proc hw {layer x1 x2 y {w 0.3}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}
proc vw {layer x y1 y2 {w 0.3}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

# drop one via from metal n+1 to metal n, with square pads
proc via {n x y} {
    set lower [expr {$n == 1 ? 0.15 : 0.19}]
    rect m$n [expr {$x - $lower}] [expr {$y - $lower}] [expr {$x + $lower}] [expr {$y + $lower}]
    set upper m[expr {$n + 1}]
    rect $upper [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect via$n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# stack vias from metal a up to metal b
proc stack {x y a b} {
    for {set n $a} {$n < $b} {incr n} { via $n $x $y }
}

# label a port on a pad of its own metal, because Magic attaches a label only to paint in its own cell
proc lab {name layer x y} {
    rect $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    box values [um $x] [um $y] [um $x] [um $y]
    label $name FreeSans 0.3um 0 0 0 c $layer
}

# ---------------------------------------------------------------- devices

# generate a device and record its diffusion, contact and gate-contact extents
proc device {key type args} {
    global dev
    if {[string match sg13_* $type]} {
        lappend args conn_gates 1 viasrc 0 viadrn 0 viagate 0
    }
    set cell [magic::gencell_makecell sg13g2::$type {*}$args doports 0 guard 0]
    load $cell
    box values -200um -200um 200um 200um
    set p [dict create cell $cell {*}$args]
    foreach {name layers} {diff {ndiff pdiff rsil} cont {ndc pdc} gate polycont} {
        select clear
        foreach layer $layers { select more area $layer }
        dict set p $name [select bbox]
    }
    select clear
    set dev($key) $p
}

proc geo {key field} {
    global dev
    set p $dev($key)
    switch $field {
        dx1 { lindex [dict get $p diff] 0 }
        dx2 { lindex [dict get $p diff] 2 }
        dy1 { lindex [dict get $p diff] 1 }
        dy2 { lindex [dict get $p diff] 3 }
        cy1 { lindex [dict get $p cont] 1 }
        cy2 { lindex [dict get $p cont] 3 }
        gy1 { lindex [dict get $p gate] 1 }
        gy2 { lindex [dict get $p gate] 3 }
        pitch { expr {[dict get $p l] + 0.38} }
        default { dict get $p $field }
    }
}

# place a device with its origin at x y
proc put {key x y {orient 0}} {
    global dev
    box values 0 0 0 0
    getcell [dict get $dev($key) cell] $orient child 0 0 parent [um $x] [um $y]
}

# find source/drain column k of a device placed at x
proc col {key x k} { expr {$x + [geo $key dx1] + 0.15 + $k * [geo $key pitch]} }

# find the origin of a device whose diffusion starts at y
proc base {key y} { expr {$y - [geo $key dy1]} }

# carry a source or drain column on metal 1 to y
proc colwire {x y1 y2} { rect m1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2 }

# short a dummy on metal 1 over its whole footprint, from its gate contact to y
proc dummy {key x y ty} {
    set gy [expr {[geo $key gy1] < 0 ? $y + [geo $key gy1] : $y + [geo $key gy2]}]
    rect m1 [expr {$x + [geo $key dx1] + 0.02}] $ty [expr {$x + [geo $key dx2] - 0.02}] $gy
}

# ---------------------------------------------------------------- generated devices

proc make_devices {} {
    device dp sg13_lv_nmos w 2.5 l 0.13 nf 2 topc 1 botc 0
    device dt sg13_lv_nmos w 1 l 1 nf 4 topc 1 botc 0
    device ds sg13_lv_nmos w 0.5 l 0.13 nf 1 topc 1 botc 0
    device pl sg13_lv_pmos w 1.4 l 0.13 nf 1 topc 0 botc 1
    device ps sg13_lv_pmos w 0.5 l 0.13 nf 1 topc 0 botc 1
    device g1 sg13_lv_nmos w 4 l 0.5 nf 1 topc 0 botc 1
    device g2 sg13_lv_nmos w 2 l 0.4 nf 1 topc 0 botc 1
    device g3 sg13_lv_nmos w 3 l 0.2 nf 1 topc 0 botc 1
    device gt1 sg13_lv_nmos w 1 l 1 nf 4 topc 0 botc 1
    device gt2 sg13_lv_nmos w 1 l 0.5 nf 2 topc 0 botc 1
    device gsw sg13_lv_nmos w 2 l 0.13 nf 4 topc 0 botc 1
    device gl1 sg13_lv_pmos w 1.6 l 0.26 nf 1 topc 1 botc 0
    device gl3 sg13_lv_pmos w 1 l 0.26 nf 1 topc 1 botc 0
    device gpu sg13_lv_pmos w 0.3 l 0.13 nf 1 topc 1 botc 0
    device ar sg13_lv_nmos w 12.5 l 4 nf 1 topc 1 botc 0
    device rs sg13_lv_nmos w 2 l 0.13 nf 6 topc 1 botc 0
    device rp sg13_lv_nmos w 3 l 0.2 nf 3 topc 1 botc 0
    device rl rsil w 0.5 l 129 bar 0
}

# ---------------------------------------------------------------- delay cell

array set D {
    tail 0.75  src 2.45  pair 2.72  yop 3.32  yon 4.62  inn 5.75  inp 6.55  ln 3.5  lp 5.5
    prow 7.37  vbp 7.15  parkb 7.75  pyop 8.3  pyon 9.7  vdd 10.35  vbn 1.97  park 1.2
    xu0 1.0  upitch 1.82  xmt 5.55  xtail 5.55  xvbn 2.2  xpdd 9.2  xpd 10.31
    xpark 11.06  dtie 1.8  xop 8.945  xon 10.055  xinn -0.5  xinp -1.1
    xvdd 0.75  xpud 1.5  xl1 2.7  xvbp 3.45  xl2 4.2  xpu 5.3  xparkb 6.1  width 11.4
}

# Local frame: x = 0 at the input side, y = 0 on the VSS rail, the VDD rail at D(vdd).
# The pair row is dummy A B B A dummy, with A = XM1 (gate inp, drain outn) and B = XM2.
proc delay_cell {} {
    global D
    load vco_delay

    # place the tail row: XMt, the park switch dummy and the park switch
    set yt [base dt $D(tail)]
    set ys [base ds $D(tail)]
    put dt $D(xmt) $yt
    put ds $D(xpdd) $ys
    put ds $D(xpd) $ys
    foreach k {1 3} { colwire [col dt $D(xmt) $k] 0 [expr {$yt + [geo dt cy1] + 0.1}] }
    foreach x [list $D(xpdd) $D(xpd)] { colwire [col ds $x 1] 0 [expr {$ys + [geo ds cy1] + 0.1}] }

    # join the tail drains and take them up to the pair sources
    set ytd [expr {$yt + ([geo dt cy1] + [geo dt cy2]) / 2.0}]
    foreach k {0 2 4} { via 1 [col dt $D(xmt) $k] $ytd }
    hw m2 [col dt $D(xmt) 0] [col dt $D(xmt) 4] $ytd
    vw m2 $D(xtail) $ytd $D(src)
    via 1 $D(xtail) $D(src)

    # tie the tail gate to VBN
    set ytg [expr {$yt + ([geo dt gy1] + [geo dt gy2]) / 2.0}]
    hw m1 [expr {$D(xmt) - 2.5}] $D(xvbn) $ytg 0.16
    stack $D(xvbn) $D(vbn) 1 4
    vw m1 $D(xvbn) $ytg $D(vbn)

    # wire the park switches to the outputs, VSS and PARK
    set ysd [expr {$ys + ([geo ds cy1] + [geo ds cy2]) / 2.0}]
    set ysg [expr {$ys + ([geo ds gy1] + [geo ds gy2]) / 2.0}]
    stack $D(xop) $ysd 1 3
    stack $D(xon) $ysd 1 3
    rect m1 [expr {[col ds $D(xpdd) 1] - 0.13}] [expr {$ys + [geo ds cy1]}] \
        [expr {[col ds $D(xpdd) 1] + 0.13}] [expr {$D(dtie) + 0.3}]
    hw m1 $D(xpdd) [col ds $D(xpdd) 1] $ysg 0.16
    hw m1 $D(xpd) $D(xpark) $ysg 0.16
    stack $D(xpark) $D(park) 1 4
    vw m1 $D(xpark) $ysg $D(park)

    # place the pair row
    set yp [base dp $D(pair)]
    for {set i 0} {$i < 6} {incr i} {
        set x [expr {$D(xu0) + $i * $D(upitch)}]
        put dp $x $yp
        if {$i == 0} {
            dummy dp $x $yp 0
            continue
        }
        if {$i == 5} {
            # The park switches lie under this dummy, so it reaches VSS through XMpdd's tied gate.
            dummy dp $x $yp $D(dtie)
            continue
        }
        colwire [col dp $x 1] $D(src) [expr {$yp + [geo dp cy1] + 0.1}]
        if {$i == 1 || $i == 4} {
            set yd $D(yon)
            set yg $D(inp)
        } else {
            set yd $D(yop)
            set yg $D(inn)
        }
        via 1 [col dp $x 0] $yd
        via 1 [col dp $x 2] $yd
        vw m1 $x [expr {$yp + [geo dp gy2]}] $yg
        via 1 $x $yg
    }
    set x1 [expr {$D(xu0) + $D(upitch)}]
    set x4 [expr {$D(xu0) + 4 * $D(upitch)}]
    hw m1 [col dp $x1 1] [col dp $x4 1] $D(src)
    hw m2 [col dp $x1 0] $D(xon) $D(yon)
    hw m2 [col dp [expr {$x1 + $D(upitch)}] 0] $D(xop) $D(yop)
    via 2 $D(xon) $D(yon)
    via 2 $D(xop) $D(yop)
    hw m2 $D(xinp) $x4 $D(inp)
    hw m2 $D(xinn) [expr {$x4 - $D(upitch)}] $D(inn)

    # place the PMOS row: XMpud XMl1 XMl2 XMpu
    set yl [base pl $D(prow)]
    set yu [base ps $D(prow)]
    put ps $D(xpud) $yu
    put pl $D(xl1) $yl
    put pl $D(xl2) $yl
    put ps $D(xpu) $yu
    foreach {key x y net} [list ps $D(xpud) $yu yon pl $D(xl1) $yl yon pl $D(xl2) $yl yop ps $D(xpu) $yu yop] {
        colwire [col $key $x 1] [expr {$y + [geo $key cy2] - 0.1}] $D(vdd)
        set yd $D(p$net)
        colwire [col $key $x 0] [expr {$y + [geo $key cy2] - 0.1}] $yd
        via 1 [col $key $x 0] $yd
    }
    hw m2 [col ps $D(xpud) 0] $D(xon) $D(pyon)
    hw m2 [col pl $D(xl2) 0] $D(xop) $D(pyop)
    via 2 $D(xon) $D(pyon)
    via 2 $D(xop) $D(pyop)

    # tie the loads to VBP, the pull-up to PARKB and its dummy to VDD
    set ypg [expr {$yl + ([geo pl gy1] + [geo pl gy2]) / 2.0}]
    hw m1 $D(xl1) $D(xl2) $ypg 0.16
    stack $D(xvbp) $ypg 1 4
    hw m1 $D(xpu) $D(xparkb) $ypg 0.16
    vw m1 $D(xparkb) $ypg $D(parkb)
    stack $D(xparkb) $D(parkb) 1 4
    hw m1 $D(xvdd) $D(xpud) $ypg 0.16
    vw m1 $D(xvdd) $ypg $D(vdd) 0.26

    # run the output verticals up to the Gm cell
    vw m3 $D(xop) $ysd $D(vdd)
    vw m3 $D(xon) $ysd $D(vdd)

    # draw the well
    rect nwell [expr {$D(xvdd) - 0.5}] [expr {$yl + [geo pl dy1] - 0.31}] $D(width) $D(vdd)
}

# ---------------------------------------------------------------- Gm tile

# Local frame: x as in the delay cell below, y = 0 on the VDD rail, rising away from the ring.
# Three pair rows side by side, S3 S2 S1, with S1 over the delay cell's outputs, then the VSS
# rail and the tile's own tail row beyond it. The levels below the PMOS row follow the device
# heights (gm_levels), so that a resized device needs only its line in make_devices.
array set G {
    pbase 1.8  t1 0.75  t2 1.35  left -17.15  width 28.3
    s1x 2.03  s2x -6.92  s3x -14.80  s1p 1.58  s2p 1.48  s3p 1.28
    xn 1.81  xp 2.41  yn -7.22  yp -6.62  exit -15.6  corr 10.36
    xpu1 3.3  xl1 4.7  xvbp1 5.6  xl2 6.5  xpu2 7.9
    xpu3 -5.0  xl3 -3.7  xvbp3 -2.8  xl4 -1.9  xpu4 -0.6
    xmt1 6.2  xvbn1 2.95  xmt2 -2.9  xvbn2 -0.9  xsw -11.6  xsw2 -9.98
}

# Tail row: dummy, unit, combiner unit, unit, dummy, centred on T(center), sources on the VSS
# rail; the other entries are heights above the rail.
array set T {center -3.0  gap 0.5  rail 0.75  td 1.6  rtd 3.0  over 0.55}

# Sum and dump cross every tile on metal 5, apart and clear of the metal 4 bias lines, because
# they swing in antiphase and coupling between them counts twice.
array set B {xs -15.95  xd -16.55  apart 4.0}

# find the centre of a placed device's gate contact, and a device's diffusion height
proc gate_y {key y} { expr {$y + ([geo $key gy1] + [geo $key gy2]) / 2.0} }
proc height {key} { expr {[geo $key dy2] - [geo $key dy1]} }

proc gm_levels {} {
    global G T B

    # stack the rows from the PMOS gates out to the VSS rail
    set top 0
    set gates {}
    foreach key {gl1 gl3 gpu} {
        set top [expr {max($top, $G(pbase) + [height $key])}]
        lappend gates [gate_y $key [base $key $G(pbase)]]
    }
    set G(vbp) [tcl::mathfunc::max {*}$gates]
    set G(well) [expr {$top + 0.4}]
    set G(parkb) [expr {$G(vbp) + 0.6}]
    set G(gt1) [expr {$G(vbp) + 0.63}]
    set G(gt2) [expr {$G(gt1) + 0.6}]
    set G(nbase) [expr {$G(gt2) + 0.45}]
    set G(da) [expr {$G(nbase) + 0.9}]
    set G(db) [expr {$G(da) + 0.6}]
    foreach k {1 2 3} { set G(src$k) [expr {$G(nbase) + [height g$k] + 0.26}] }
    set G(tbase) [expr {max($G(src1), $G(src2), $G(src3)) + 0.84}]
    set G(vbn) [expr {$G(tbase) - 0.22}]
    set G(parkb2) [expr {$G(tbase) + 0.38}]
    set G(cs) [expr {$G(tbase) + 0.6}]
    set G(td) [expr {$G(tbase) + 1.4}]
    set G(vss) [expr {$G(tbase) + 2.6}]

    # set the tail row and the tracks over it
    set T(pitch) [expr {[geo ar dx2] - [geo ar dx1] + $T(gap)}]
    set T(y) [base ar [expr {$G(vss) + $T(rail)}]]
    set T(ytd) [expr {$G(vss) + $T(td)}]
    set T(yrtd) [expr {$G(vss) + $T(rtd)}]
    set T(yiref) [expr {$T(y) + [geo ar gy2] + $T(over)}]
    set middle [expr {($G(parkb) + $G(vbn)) / 2.0}]
    set B(sum) [expr {$middle - $B(apart) / 2.0}]
    set B(dump) [expr {$middle + $B(apart) / 2.0}]
}

# find the centre of tail k, 0 to 4 from the left
proc tail_x {k} { global T; expr {$T(center) + ($k - 2) * $T(pitch)} }

# draw one pair row, dummy A B B A dummy, A on gate track gt2 and drain track da
proc gm_pair {key x0 pitch ybase xa xb xsrc} {
    global G
    set y [base $key $ybase]
    for {set i 0} {$i < 6} {incr i} {
        set x [expr {$x0 + $i * $pitch}]
        put $key $x $y
        if {$i == 0 || $i == 5} {
            dummy $key $x $y $G(vss)
            continue
        }
        set a [expr {$i == 1 || $i == 4}]
        set yd [expr {$a ? $G(da) : $G(db)}]
        set yt [expr {$a ? $G(gt2) : $G(gt1)}]
        via 1 [col $key $x 0] $yd
        colwire [col $key $x 1] [expr {$y + [geo $key cy2] - 0.1}] $xsrc
        vw m1 $x [expr {$y + [geo $key gy1] + 0.01}] $yt
        via 1 $x $yt
    }
    set x1 [expr {$x0 + $pitch}]
    set x2 [expr {$x0 + 2 * $pitch}]
    set x4 [expr {$x0 + 4 * $pitch}]
    hw m1 [col $key $x1 1] [col $key $x4 1] $xsrc
    hw m2 $xa [col $key $x4 0] $G(da)
    hw m2 $xb [col $key [expr {$x0 + 3 * $pitch}] 0] $G(db)
    return [list $x1 $x2 $x4]
}

proc gm_cell {} {
    global G D T B
    load vco_gm

    # place the input stage S1: A = XM1 (inp, xn), B = XM2 (inn, xp)
    set s1 [gm_pair g1 $G(s1x) $G(s1p) $G(nbase) $G(xn) $G(xp) $G(src1)]
    hw m2 [lindex $s1 0] $G(corr) $G(gt2)
    hw m2 [lindex $s1 1] $G(corr) $G(gt1)
    foreach x [list $D(xop) $D(xon)] { vw m3 $x 0 $G(gt2) }

    # place the second stage S2: A = XM3 (xp, yn), B = XM4 (xn, yp)
    set s2 [gm_pair g2 $G(s2x) $G(s2p) $G(nbase) $G(yn) $G(yp) $G(src2)]
    hw m2 [lindex $s2 0] $G(xp) $G(gt2)
    hw m2 [lindex $s2 1] $G(xn) $G(gt1)
    via 2 $G(xp) $G(gt2)
    via 2 $G(xn) $G(gt1)

    # place the steering pair S3: A = XM5 (yn, sum), B = XM6 (yp, dump)
    set s3 [gm_pair g3 $G(s3x) $G(s3p) $G(nbase) $G(exit) $G(exit) $G(src3)]
    hw m2 [lindex $s3 0] $G(yn) $G(gt2)
    hw m2 [lindex $s3 1] $G(yp) $G(gt1)
    via 2 $G(yn) $G(gt2)
    via 2 $G(yp) $G(gt1)

    # join loads, pair drains and next gates
    foreach {x ytrack} [list $G(xn) $G(t2) $G(xp) $G(t1) $G(yn) $G(t2) $G(yp) $G(t1)] {
        via 2 $x $ytrack
    }
    vw m3 $G(xn) $G(t2) $G(da)
    vw m3 $G(xp) $G(t1) $G(db)
    vw m3 $G(yn) $G(t2) $G(da)
    vw m3 $G(yp) $G(t1) $G(db)
    foreach x [list $G(xn) $G(yn)] { via 2 $x $G(da) }
    foreach x [list $G(xp) $G(yp)] { via 2 $x $G(db) }

    # place the PMOS loads and pull-ups, drains onto t1 and t2
    set yl1 [base gl1 $G(pbase)]
    set yl3 [base gl3 $G(pbase)]
    set yu [base gpu $G(pbase)]
    foreach {key x y track} [list gpu $G(xpu1) $yu t2 gl1 $G(xl1) $yl1 t2 gl1 $G(xl2) $yl1 t1 gpu $G(xpu2) $yu t1 \
                                 gpu $G(xpu3) $yu t2 gl3 $G(xl3) $yl3 t2 gl3 $G(xl4) $yl3 t1 gpu $G(xpu4) $yu t1] {
        put $key $x $y
        colwire [col $key $x 1] 0 [expr {$y + [geo $key cy1] + 0.1}]
        colwire [col $key $x 0] $G($track) [expr {$y + [geo $key cy1] + 0.1}]
        via 1 [col $key $x 0] $G($track)
    }
    hw m2 $G(xn) [col gl1 $G(xl1) 0] $G(t2)
    hw m2 $G(xp) [col gpu $G(xpu2) 0] $G(t1)
    hw m2 $G(yn) [col gl3 $G(xl3) 0] $G(t2)
    hw m2 $G(yp) [col gpu $G(xpu4) 0] $G(t1)

    # tie the load gates to VBP
    foreach {key left right xv y} [list gl1 $G(xl1) $G(xl2) $G(xvbp1) $yl1 gl3 $G(xl3) $G(xl4) $G(xvbp3) $yl3] {
        set yg [gate_y $key $y]
        hw m1 $left $right $yg 0.16
        stack $xv $yg 1 3
        vw m3 $xv $yg $G(vbp)
        via 3 $xv $G(vbp)
    }

    # tie the pull-up gates to PARKB
    set ygu [gate_y gpu $yu]
    foreach x [list $G(xpu1) $G(xpu2) $G(xpu3) $G(xpu4)] {
        vw m1 $x [expr {$ygu + 0.08}] [expr {$ygu + 0.4}]
        stack $x [expr {$ygu + 0.4}] 1 3
        vw m3 $x [expr {$ygu + 0.4}] $G(parkb)
        via 3 $x $G(parkb)
    }

    # place the tails XMt1 and XMt2 and join them to the pair sources
    set yt [base gt1 $G(tbase)]
    set ytg [gate_y gt1 $yt]
    set ytd [expr {$yt + ([geo gt1 cy1] + [geo gt1 cy2]) / 2.0}]
    put gt1 $G(xmt1) $yt
    put gt2 $G(xmt2) $yt
    foreach k {1 3} { colwire [col gt1 $G(xmt1) $k] [expr {$yt + [geo gt1 cy2] - 0.1}] $G(vss) }
    colwire [col gt2 $G(xmt2) 1] [expr {$yt + [geo gt2 cy2] - 0.1}] $G(vss)
    foreach k {0 2 4} { via 1 [col gt1 $G(xmt1) $k] $ytd }
    foreach k {0 2} { via 1 [col gt2 $G(xmt2) $k] $ytd }
    hw m2 [col gt1 $G(xmt1) 0] [col gt1 $G(xmt1) 4] $ytd
    hw m2 [col gt2 $G(xmt2) 0] [col gt2 $G(xmt2) 2] $ytd
    vw m2 $G(xmt1) $ytd $G(src1)
    via 1 $G(xmt1) $G(src1)
    vw m2 [col gt2 $G(xmt2) 0] $ytd $G(src2)
    via 1 [col gt2 $G(xmt2) 0] $G(src2)
    hw m1 $G(xvbn1) [col gt1 $G(xmt1) 0] $ytg 0.16
    hw m1 [col gt2 $G(xmt2) 0] $G(xvbn2) $ytg 0.16
    stack $G(xvbn1) $G(vbn) 1 4
    stack $G(xvbn2) $G(vbn) 1 4

    # place the park switch XMsw between the S3 sources and td
    set ys [base gsw $G(tbase)]
    put gsw $G(xsw) $ys
    foreach k {0 2 4} { via 1 [col gsw $G(xsw) $k] $G(cs) }
    foreach k {1 3} { via 1 [col gsw $G(xsw) $k] $G(td) }
    hw m2 [col gsw $G(xsw) 0] [col gsw $G(xsw) 4] $G(cs)
    vw m2 $G(xsw) $G(cs) $G(src3)
    via 1 $G(xsw) $G(src3)
    hw m1 [col gsw $G(xsw) 0] $G(xsw2) $ytg 0.16
    stack $G(xsw2) $ytg 1 3
    vw m3 $G(xsw2) $ytg $G(parkb2)
    via 3 $G(xsw2) $G(parkb2)

    # place the tail row across the VSS rail
    foreach k {0 1 2 3 4} {
        set x [tail_x $k]
        put ar $x $T(y)
        if {$k == 0 || $k == 4} {
            dummy ar $x $T(y) $G(vss)
        } else {
            colwire [col ar $x 1] $G(vss) [expr {$T(y) + [geo ar cy1] + 0.1}]
        }
    }

    # join the park switch to the unit drains, so that td stays inside the tile
    set left [col ar [tail_x 1] 0]
    set right [col ar [tail_x 3] 0]
    hw m2 [col gsw $G(xsw) 1] $right $G(td)
    foreach x [list $left $right] {
        vw m2 $x $G(td) $T(ytd)
        via 1 $x $T(ytd)
    }

    # run the tracks that pass every tile: rtd and iref on metal 2, sum and dump on metal 5
    set edge [expr {$G(left) + $G(width)}]
    hw m2 $G(left) $edge $T(yrtd)
    hw m2 $G(left) $edge $T(yiref)
    hw m5 $G(left) $edge $B(sum)
    hw m5 $G(left) $edge $B(dump)

    # draw the well
    rect nwell -5.8 -0.6 8.7 $G(well)
}

# Active tiles steer into sum and dump and bias their units and the combiner unit from iref.
# Dummy tiles tie sum and dump to VDD, their unit gates to VSS, and short the combiner unit.
proc gm_variant {name active} {
    global G T B
    load $name
    box values 0 0 0 0
    getcell vco_gm child 0 0 parent 0 0

    # take S3's drains to the buses, or to VDD
    if {$active} {
        foreach {track xv bus} [list da $B(xs) sum db $B(xd) dump] {
            hw m2 $G(exit) $xv $G($track)
            via 2 $xv $G($track)
            vw m3 $xv $G($track) $B($bus) 0.38
            stack $xv $B($bus) 3 5
        }
    } else {
        hw m2 $G(exit) $B(xs) $G(da)
        hw m2 $G(exit) $B(xs) $G(db)
        vw m2 $B(xs) $G(db) 0
        via 1 $B(xs) 0
    }

    # bias the tail units and the combiner unit, or tie them off
    set top [expr {$T(y) + [geo ar gy2]}]
    foreach k {1 2 3} {
        set x [tail_x $k]
        if {$active} {
            vw m1 $x $top $T(yiref)
            via 1 $x $T(yiref)
        } elseif {$k == 2} {
            dummy ar $x $T(y) $G(vss)
        } else {
            set xs [col ar $x 1]
            rect m1 [expr {$xs - 0.3}] [expr {$T(y) + [geo ar cy2] - 0.1}] [expr {$xs + 0.13}] $top
        }
    }

    # take the combiner unit's drain to rtd
    if {$active} { via 1 [col ar [tail_x 2] 0] $T(yrtd) }
}

# ---------------------------------------------------------------- core

# Ring columns at X(c), one tile wide, the VSS rail between the delay rows at Y(mid). The top row
# holds cells 1 2 3 from the left, the bottom row cells 6 5 4, turned by 180 degrees so that the
# inputs face right.
array set X {0 60.0 turn 10.9}

# map a delay-cell or Gm-cell level into the top (1) or bottom (-1) row
proc dy {row y} { global Y; expr {$Y(mid) + $row * $y} }
proc gy {row y} { global Y; expr {$row > 0 ? $Y(gtop) + $y : $Y(gbot) - $y} }
# map a cell-local x into column c
proc cx {row c x} { global X; expr {$row > 0 ? $X($c) + $x : $X($c) + $X(turn) - $x} }

# set the columns and the rows, the lowest tail row just clear of the loads
proc core_levels {} {
    global D G T R X Y
    foreach c {1 2} { set X($c) [expr {$X(0) + $c * $G(width)}] }
    set Y(mid) [expr {$R(sum) + $R(clear) + $T(yiref) + $D(vdd)}]
    set Y(gtop) [expr {$Y(mid) + $D(vdd)}]
    set Y(gbot) [expr {$Y(mid) - $D(vdd)}]
    set Y(vtop) [expr {$Y(gtop) + $G(vss)}]
    set Y(vbot) [expr {$Y(gbot) - $G(vss)}]
}

proc place_ring {} {
    global X Y
    foreach {c top bottom} {0 vco_gm_on vco_gm_off  1 vco_gm_off vco_gm_on  2 vco_gm_on vco_gm_off} {
        box values 0 0 0 0
        getcell vco_delay child 0 0 parent [um $X($c)] [um $Y(mid)]
        getcell $top child 0 0 parent [um $X($c)] [um $Y(gtop)]
        getcell vco_delay 180 child 0 0 parent [um [cx -1 $c 0]] [um $Y(mid)]
        getcell $bottom 180 child 0 0 parent [um [cx -1 $c 0]] [um $Y(gbot)]
    }
}

# Ring links run on metal 4, p on level lp and n on level ln, 2 um apart to keep the pair's
# coupling low. The turn (cell 3 to 4) and the crossed link (cell 6 to 1) are as long as the others.
proc output {row c side} {
    global D
    set level [expr {$side eq "p" ? $D(lp) : $D(ln)}]
    set x [cx $row $c $D(xo$side)]
    via 3 $x [dy $row $level]
    return $x
}
proc input {row c side} {
    global D
    set level [expr {$side eq "p" ? $D(lp) : $D(ln)}]
    set x [cx $row $c $D(xin$side)]
    set y [dy $row $D(in$side)]
    stack $x $y 2 3
    vw m3 $x $y [dy $row $level]
    via 3 $x [dy $row $level]
    return $x
}
proc link_wires {} {
    global D X
    foreach {row c next} {1 0 1  1 1 2  -1 2 1  -1 1 0} {
        foreach side {p n} {
            set level [expr {$side eq "p" ? $D(lp) : $D(ln)}]
            hw m4 [output $row $c $side] [input $row $next $side] [dy $row $level]
        }
    }

    # turn from cell 3 down to cell 4
    foreach {side xv} [list p [expr {$X(2) + 14.0}] n [expr {$X(2) + 16.0}]] {
        set level [expr {$side eq "p" ? $D(lp) : $D(ln)}]
        hw m4 [output 1 2 $side] $xv [dy 1 $level]
        via 3 $xv [dy 1 $level]
        vw m3 $xv [dy 1 $level] [dy -1 $level]
        via 3 $xv [dy -1 $level]
        hw m4 $xv [input -1 2 $side] [dy -1 $level]
    }

    # cross from cell 6 up to cell 1: outn6 to inp1 and outp6 to inn1
    foreach {out in xv} [list n p [expr {$X(0) - 4.5}] p n [expr {$X(0) - 3.3}]] {
        set from [expr {$out eq "p" ? $D(lp) : $D(ln)}]
        set to [expr {$in eq "p" ? $D(lp) : $D(ln)}]
        hw m4 [output -1 0 $out] $xv [dy -1 $from]
        via 3 $xv [dy -1 $from]
        vw m3 $xv [dy -1 $from] [dy 1 $to]
        via 3 $xv [dy 1 $to]
        hw m4 $xv [input 1 0 $in] [dy 1 $to]
    }
}

# connect the Gm inputs, inverted at cells 3 and 4
proc gm_inputs {} {
    global D G
    foreach {row c crossed} {1 0 0  1 1 0  1 2 1  -1 2 1  -1 1 0  -1 0 0} {
        set a [expr {$crossed ? "xon" : "xop"}]
        set b [expr {$crossed ? "xop" : "xon"}]
        via 2 [cx $row $c $D($a)] [gy $row $G(gt2)]
        via 2 [cx $row $c $D($b)] [gy $row $G(gt1)]
    }
}

# Both rows' rtd and iref tracks are joined at the left end, where rtd meets the combiner.
array set J {iref 39.2  rtd 40.4}
proc tail_joins {} {
    global G T J
    set edges [list 1 [cx 1 0 $G(left)] -1 [cx -1 0 [expr {$G(left) + $G(width)}]]]
    foreach net {iref rtd} {
        foreach {row edge} $edges {
            hw m2 $J($net) $edge [gy $row $T(y$net)]
            via 2 $J($net) [gy $row $T(y$net)]
        }
        vw m3 $J($net) [gy -1 $T(y$net)] [gy 1 $T(y$net)]
    }
}

# ---------------------------------------------------------------- combiner and loads

# Combiner levels are above the bottom VSS rail.
array set C {xsw 31.0  xrp 35.5  base 0.9  rcs 1.45  rtd 2.35  ref 2.95  xref 33.8  xparkb 28.6  xvdd 37.6}
proc combiner {} {
    global C G J Y
    foreach level {base rcs rtd ref} { set C(y$level) [expr {$Y(vbot) + $C($level)}] }
    set ys [base rs $C(ybase)]
    set yr [base rp $C(ybase)]
    put rs $C(xsw) $ys
    put rp $C(xrp) $yr
    foreach k {0 2 4 6} { via 1 [col rs $C(xsw) $k] $C(yrcs) }
    foreach k {1 3 5} { via 1 [col rs $C(xsw) $k] $C(yrtd) }
    foreach k {1 3} { via 1 [col rp $C(xrp) $k] $C(yrcs) }
    foreach k {0 2} { via 1 [col rp $C(xrp) $k] $C(yref) }
    hw m2 [col rs $C(xsw) 0] [col rp $C(xrp) 3] $C(yrcs)
    hw m2 [col rs $C(xsw) 1] $J(rtd) $C(yrtd)
    via 2 $J(rtd) $C(yrtd)
    hw m2 $C(xref) [col rp $C(xrp) 2] $C(yref)
    via 2 $C(xref) $C(yref)

    # tie XMsw to PARKB and XMrp to VDD
    set yg [gate_y rs $ys]
    hw m1 $C(xparkb) [col rs $C(xsw) 0] $yg 0.16
    vw m1 $C(xparkb) $yg [gy -1 $G(parkb2)]
    stack $C(xparkb) [gy -1 $G(parkb2)] 1 4
    set yg [gate_y rp $yr]
    hw m1 [col rp $C(xrp) 3] $C(xvdd) $yg 0.16
    stack $C(xvdd) $yg 1 4
    set C(yvdd) $yg
}

# place the rsil loads side by side, sum, ref and dump from the top, VDD on the left
array set R {xh 147.1  sum 3.6  ref 2.6  dump 1.6  vdd 0.6  len 129.4  clear 2.15}
proc loads {} {
    global R
    set xc [expr {$R(xh) - $R(len) / 2.0}]
    set xl [expr {$R(xh) - $R(len)}]
    foreach net {sum ref dump} {
        put rl $xc $R($net) 90
        via 2 $xl $R($net)
    }
    vw m3 $xl $R(vdd) $R(sum)
    via 3 $xl $R(vdd)
}

# ---------------------------------------------------------------- supplies

proc tap_rail {x1 x2 y} {
    rect m1 $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    rect psd [expr {$x1 + 0.1}] [expr {$y - 0.15}] [expr {$x2 - 0.1}] [expr {$y + 0.15}]
    rect psc [expr {$x1 + 0.2}] [expr {$y - 0.08}] [expr {$x2 - 0.2}] [expr {$y + 0.08}]
}
proc well_rail {x1 x2 y} {
    rect nwell [expr {$x1 - 0.4}] [expr {$y - 0.7}] [expr {$x2 + 0.4}] [expr {$y + 0.7}]
    rect m1 $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    rect nsd [expr {$x1 + 0.1}] [expr {$y - 0.15}] [expr {$x2 - 0.1}] [expr {$y + 0.15}]
    rect nsc [expr {$x1 + 0.2}] [expr {$y - 0.08}] [expr {$x2 - 0.2}] [expr {$y + 0.08}]
}

# ---------------------------------------------------------------- top cell

# straps on metal 5 at the right edge, supplies on metal 3 at both edges
array set S {sum 145.8  vbn 146.5  vbp 147.2  park 147.9  parkb 148.6  dump 149.3
             vss 145.4  vdd 146.0  lvss 42.2  lvdd 41.6  left 18.0  right 149.8  lines 49.0}

proc core {} {
    global D G X Y B C R S T J
    load vco_core
    core_levels
    place_ring
    link_wires
    gm_inputs
    tail_joins
    combiner
    loads

    # draw rails and supply straps
    tap_rail [expr {$S(lvss) - 0.3}] [expr {$S(vss) + 0.3}] $Y(mid)
    tap_rail $S(left) $S(right) $Y(vtop)
    tap_rail $S(left) $S(right) $Y(vbot)
    well_rail [expr {$S(lvdd) - 0.3}] [expr {$S(vdd) + 0.3}] $Y(gtop)
    well_rail [expr {$S(lvdd) - 0.3}] [expr {$S(vdd) + 0.3}] $Y(gbot)
    foreach x [list $S(lvss) $S(vss)] {
        vw m3 $x $Y(vbot) $Y(vtop)
        foreach y [list $Y(vbot) $Y(mid) $Y(vtop)] { stack $x $y 1 3 }
    }
    vw m3 $S(vdd) $Y(gbot) $Y(gtop)
    vw m3 $S(lvdd) $R(vdd) $Y(gtop)
    foreach x [list $S(lvdd) $S(vdd)] {
        foreach y [list $Y(gbot) $Y(gtop)] { stack $x $y 1 3 }
    }
    via 3 $S(lvdd) $R(vdd)
    hw m4 [expr {$R(xh) - $R(len)}] $S(lvdd) $R(vdd)
    via 3 $S(lvdd) $C(yvdd)
    hw m4 $C(xvdd) $S(lvdd) $C(yvdd)

    # run the bias lines on metal 4 and join them on the straps
    set lines {
        vbn  {d vbn  g vbn}
        vbp  {d vbp  g vbp}
        park {d park}
        parkb {d parkb  g parkb  g parkb2}
    }
    foreach {net levels} $lines {
        set ys {}
        foreach {kind level} $levels {
            foreach row {1 -1} {
                set y [expr {$kind eq "d" ? [dy $row $D($level)] : [gy $row $G($level)]}]
                hw m4 $S(lines) $S($net) $y
                via 4 $S($net) $y
                lappend ys $y
            }
        }
        vw m5 $S($net) [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
    }
    hw m4 $C(xparkb) $S(lines) [gy -1 $G(parkb2)]

    # carry sum and dump from the row ends down to the loads
    set ends [list 1 [cx 1 2 [expr {$G(left) + $G(width)}]] -1 [cx -1 2 $G(left)]]
    foreach net {sum dump} {
        foreach {row end} $ends {
            hw m4 $end $S($net) [gy $row $B($net)]
            via 4 $end [gy $row $B($net)]
            via 4 $S($net) [gy $row $B($net)]
        }
        vw m5 $S($net) $R($net) [gy 1 $B($net)]
        hw m2 $R(xh) $S($net) $R($net)
        stack $S($net) $R($net) 2 5
    }
    stack $R(xh) $R(ref) 2 4
    hw m4 $C(xref) $R(xh) $R(ref)
    vw m3 $C(xref) $R(ref) $C(yref)
    via 3 $C(xref) $R(ref)

    # label the ports
    foreach net {vbn vbp park parkb sum dump} { lab $net metal5 $S($net) [dy 1 0.5] }
    lab ref metal4 [expr {$C(xref) + 1.0}] $R(ref)
    lab iref metal3 $J(iref) $Y(mid)
    lab vdd metal3 $S(vdd) [dy 1 2.0]
    lab vss metal3 $S(vss) [dy 1 4.5]
}

# ---------------------------------------------------------------- build

puts "generating devices"
make_devices
gm_levels
puts "drawing the delay cell and the Gm tile"
delay_cell
gm_cell
gm_variant vco_gm_on 1
gm_variant vco_gm_off 0
puts "drawing the core"
core
select top cell
gds write $out/vco_core.gds
puts "wrote $out/vco_core.gds"
quit -noprompt
