# Folded-cascode OTA

namespace eval ota {
    # The NMOS core and both cascode pairs are centred on xn, branch 1 on its left and
    # branch 2 on its right. The top current sources are centred on xm.
    variable xn 51.5
    variable xm 61.5
    variable width 103.4
    variable height 49.45
}

proc ota::rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc ota::square {layer x y {h 0.2}} {
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Stack one cut per level from metal a up to metal b, with square landings
proc ota::stack {x y a b} {
    for {set m $a} {$m <= $b} {incr m} {
        square metal$m $x $y
        if {$m < $b} {
            square via$m $x $y 0.1
        }
    }
}

# Draw a substrate (p) or well (n) tie with its contact strip 0.07 um inside
proc ota::tap {kind x1 y1 x2 y2} {
    rect hv${kind}sd $x1 $y1 $x2 $y2
    rect hv${kind}sc [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
}

# Label a port and keep its box in ota::pins for the level above
proc ota::pin {name index layer x1 y1 x2 y2} {
    variable pins
    dict set pins $name [list $layer {*}[lmap v [list $x1 $y1 $x2 $y2] {format %.3f $v}]]
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
    select area label
    port make $index
    select clear
}

# Locate source/drain column k and gate finger f of an nf-finger device centred on x
proc ota::col {x l nf k} {
    return [expr {$x + ($k - $nf / 2.0) * ($l + 0.38)}]
}

proc ota::gate {x l nf f} {
    return [expr {$x + ($f + 0.5 - $nf / 2.0) * ($l + 0.38)}]
}

# Place a generated device with its active area centred on (x, y) and flatten it
# Flattening lets Magic build the thick oxide, wells and implants from one level.
# Devices with joined gates are asked for viagate 0, because the generator's Metal2
# gate bar lands 0.15 um from the source and drain Metal2 (M2.b).
proc ota::device {generator x y args} {
    set params [dict merge {m 1 guard 0 gate_ring 0 doports 0} $args]
    set shift 0
    if {[dict exists $params botc] && [dict get $params botc] == 0} {set shift 0.095}
    if {[dict exists $params topc] && [dict get $params topc] == 0} {set shift -0.095}
    place [magic::gencell_makecell $generator {*}$params] $x [expr {$y + $shift}]
}

proc ota::place {cell x y} {
    set x [format %.3fum $x]
    set y [format %.3fum $y]
    box values $x $y $x $y
    flatten -doinplace [getcell $cell child 0 0 parent $x $y]
    select clear
    if {[cellname list parents $cell] eq ""} {
        cellname delete $cell
    }
}

proc ota::nmos {x y args} {
    device sg13g2::sg13_hv_nmos $x $y {*}$args
}

proc ota::pmos {x y args} {
    device sg13g2::sg13_hv_pmos $x $y {*}$args
}

# Draw straight rppd segments at 0.98 um pitch, to be joined in series
# Magic writes no EXTBlock over rppd, so the block is kept as a mask hint for the cell.
proc ota::resistor {x y l nx} {
    variable extblock
    device sg13g2::rppd $x $y w 0.5 l $l nx $nx bar 0 vias 0
    set hx [expr {($nx - 1) * 0.49 + 0.43}]
    set hy [expr {$l / 2.0 + 0.61}]
    lappend extblock [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
}

# Join the heads of the segment at x and its right neighbour at height y
proc ota::link {x y} {
    rect metal1 [expr {$x - 0.23}] [expr {$y - 0.145}] [expr {$x + 1.21}] [expr {$y + 0.145}]
}

# Run a Metal3 bus over a device row, with Via2 down to the given columns and Via3 up at xf
proc ota::bus {y xs xf {half 0.4}} {
    set left [tcl::mathfunc::min $xf {*}$xs]
    set right [tcl::mathfunc::max $xf {*}$xs]
    rect metal3 [expr {$left - 0.3}] [expr {$y - $half}] [expr {$right + 0.3}] [expr {$y + $half}]
    foreach x $xs {
        square via2 $x $y 0.1
    }
    square via3 $xf $y 0.1
}

proc ota::draw {} {
    variable xn
    variable xm
    variable width
    variable height
    variable extblock {}
    variable pins {}

    # Set the row centres and the fold columns
    set ytail 2.5
    set ypair1 7.0
    set ypair2 12.85
    set ybot 18.7
    set yncas 24.55
    set ypcas 34.35
    set ytop1 42.7
    set ytop2 46.14
    set ydio 38.2
    set fold1 [expr {$xn - 2.38}]
    set fold2 [expr {$xn + 2.38}]
    set rail [expr {$height - 1.45}]

    # Start from an empty cell
    if {[cellname list exists ota] == 0} {
        cellname create ota
    }
    pushbox
    magic::pushstack ota
    box values -10um -10um 120um 70um
    select area
    delete
    select clear

    # Draw the vssa rail and the ptap ring round the input pair and tail
    rect metal1 0 0 $width 1.0
    tap p 0.3 0.3 [expr {$width - 0.3}] 0.75
    foreach x [list [expr {$xn - 23.4}] [expr {$xn + 22.8}]] {
        tap p $x 0.3 [expr {$x + 0.6}] 16.4
        rect metal1 [expr {$x - 0.1}] 0 [expr {$x + 0.7}] 16.55
    }
    tap p [expr {$xn - 23.4}] 16.0 [expr {$xn + 23.4}] 16.4
    rect metal1 [expr {$xn - 23.5}] 15.9 [expr {$xn + 23.5}] 16.55

    # Draw the NWell, vdda rail and ntaps
    # The bias PMOS strip on the left joins the top sources' left tie, which runs down to it.
    rect nwell 9.0 28.7 [expr {$xm + 27.86}] $height
    rect metal1 0 $rail $width [expr {$rail + 1.0}]
    tap n 9.7 [expr {$rail + 0.2}] [expr {$xm + 27.24}] [expr {$rail + 0.8}]
    tap n [expr {$xm - 27.24}] 40.2 [expr {$xm + 27.24}] 40.6
    rect metal1 [expr {$xm - 27.34}] 40.05 [expr {$xm + 27.34}] 40.75
    tap n 9.7 35.2 [expr {$xm - 26.64}] 35.6
    rect metal1 9.6 35.05 [expr {$xm - 26.54}] 35.75
    foreach {x bottom} [list [expr {$xm - 27.24}] 35.2 [expr {$xm + 26.64}] 40.2] {
        tap n $x $bottom [expr {$x + 0.6}] [expr {$rail + 0.8}]
        rect metal1 [expr {$x - 0.1}] [expr {$bottom - 0.15}] [expr {$x + 0.7}] [expr {$rail + 1.0}]
    }
    puts "ota: rails and ties drawn"

    # Place the tail row, one MNdio finger at each end of MNtail and all gates on ibias
    nmos $xn $ytail w 2 l 2 nf 18 conn_gates 1 viagate 0 topc 1 botc 0
    set tails {}
    for {set k 0} {$k <= 18} {incr k} {
        set x [col $xn 2 18 $k]
        if {$k % 2} {
            rect metal1 [expr {$x - 0.15}] 0.5 [expr {$x + 0.15}] 1.6
        } elseif {$k == 0 || $k == 18} {
            rect metal1 [expr {$x - 0.15}] 3.4 [expr {$x + 0.15}] 3.7
        } else {
            lappend tails $x
        }
    }
    bus $ytail $tails $xn

    # Bring ibias out past the left end of the row
    rect metal1 [expr {$xn - 22.35}] 3.615 [col $xn 2 18 0] 3.825
    stack [expr {$xn - 22.15}] 3.72 1 2

    # Place the input pair as two rows of ABBA units, each two fingers round its drain
    # A is MNin1 (inp, fold1) and B is MNin2 (inn, fold2). Every finger is contacted on one
    # side only, inp along the outer edges of the rows and inn on the bus between them,
    # which keeps unused gate pads away from inn. The fingers are 3 um wide, so the three
    # Metal3 buses over each row are narrow.
    array set column [list A $fold1 B $fold2]
    set row1 [lrepeat 4 A B B A]
    set row2 [lrepeat 4 B A A B]
    foreach {y units below above} [list $ypair1 [concat {*}$row1] A B $ypair2 [concat {*}$row2] B A] {
        set drains(A) {}
        set drains(B) {}
        for {set u 0} {$u < 16} {incr u} {
            set kind [lindex $units $u]
            set x [col $xn 0.6 32 [expr {2 * $u + 1}]]
            lappend drains($kind) $x
            if {$kind eq $below} {
                nmos $x $y w 3 l 0.6 nf 2 topc 0 botc 1
            } else {
                nmos $x $y w 3 l 0.6 nf 2 topc 1 botc 0
            }
        }

        # Add dummies contacted on the outer side and strap them to the ring
        set side [expr {$below eq "A" ? -1 : 1}]
        foreach x [list [expr {$xn - 16.77}] [expr {$xn + 16.77}]] {
            if {$side < 0} {
                nmos $x $y w 3 l 0.6 nf 1 viagate 0 topc 0 botc 1
            } else {
                nmos $x $y w 3 l 0.6 nf 1 viagate 0 topc 1 botc 0
            }
            rect metal1 [expr {$x - 0.64}] [expr {$y + $side * 1.3}] [expr {$x + 0.64}] [expr {$y + $side * 1.825}]
        }
        rect metal1 [expr {$xn - 22.7}] [expr {$y - 0.5}] [expr {$xn - 17.1}] [expr {$y + 0.5}]
        rect metal1 [expr {$xn + 17.1}] [expr {$y - 0.5}] [expr {$xn + 22.7}] [expr {$y + 0.5}]

        # Collect tail, fold1 and fold2 on Metal3
        set sources {}
        for {set k 0} {$k <= 32} {incr k 2} {
            lappend sources [col $xn 0.6 32 $k]
        }
        bus $y $sources $xn 0.2
        bus [expr {$y - 0.95}] $drains($below) $column($below) 0.2
        bus [expr {$y + 0.95}] $drains($above) $column($above) 0.2
    }

    # Run the input buses on Metal2 and join the two inp buses past the left end of inn
    rect metal2 [expr {$xn - 18.5}] [expr {$ypair1 - 2.0}] $width [expr {$ypair1 - 1.69}]
    rect metal2 [expr {[gate $xn 0.6 32 0] - 0.39}] [expr {$ypair1 + 1.69}] $width [expr {$ypair2 - 1.69}]
    rect metal2 [expr {$xn - 18.5}] [expr {$ypair2 + 1.69}] [expr {[gate $xn 0.6 32 29] + 0.39}] [expr {$ypair2 + 2.0}]
    rect metal3 [expr {$xn - 18.5}] [expr {$ypair1 - 2.0}] [expr {$xn - 18.1}] [expr {$ypair2 + 2.0}]
    square via2 [expr {$xn - 18.3}] [expr {$ypair1 - 1.845}] 0.1
    square via2 [expr {$xn - 18.3}] [expr {$ypair2 + 1.845}] 0.1
    puts "ota: input pair and tail drawn"

    # Place the bottom mirror, MNbot1 and MNbot2 sharing their source, with dummies at both ends
    nmos $xn $ybot w 2 l 1 nf 2 conn_gates 1 viagate 0 topc 1 botc 0
    rect metal1 [expr {$xn - 0.15}] 16.2 [expr {$xn + 0.15}] 18.0
    foreach x [list [expr {$xn - 2.67}] [expr {$xn + 2.67}]] {
        nmos $x $ybot w 2 l 1 nf 1 topc 1 botc 0
        rect metal1 [expr {$x - 0.84}] [expr {$ybot + 0.8}] [expr {$x + 0.84}] [expr {$ybot + 1.325}]
        foreach s {-0.69 0.69} {
            rect metal1 [expr {$x + $s - 0.15}] 16.2 [expr {$x + $s + 0.15}] 18.0
        }
    }

    # Stack each branch's cascodes over its mirror device and raise src1 and src2 on Metal3
    # The mirror's drains sit 1 um inside the fold columns, so each rises through a short jog.
    foreach c [list $fold1 $fold2] d [list [col $xn 1 2 0] [col $xn 1 2 2]] {
        nmos $c $yncas w 7 l 1 nf 2 conn_gates 1 viagate 0 topc 1 botc 0
        pmos $c $ypcas w 10 l 0.45 nf 2 conn_gates 1 viagate 0 topc 1 botc 0
        square via2 $d [expr {$ybot - 0.3}] 0.1
        rect metal3 [expr {min($c, $d) - 0.2}] [expr {$ybot - 0.5}] [expr {max($c, $d) + 0.2}] [expr {$ybot - 0.1}]
        square via2 $c [expr {$yncas - 3.2}] 0.1
        rect metal3 [expr {$c - 0.2}] [expr {$ybot - 0.5}] [expr {$c + 0.2}] [expr {$yncas - 3.0}]
        foreach s {-1.38 1.38} {
            square via2 [expr {$c + $s}] [expr {$yncas + 2.85}] 0.1
        }
        foreach s {-0.83 0.83} {
            square via2 [expr {$c + $s}] [expr {$ypcas - 4.35}] 0.1
        }
        stack $c [expr {$ypcas + 4.25}] 2 4
    }

    # Route mir and out on Metal3 and drop mir to the mirror gates
    set mirror [gate $xn 1 2 0]
    set ncas_drains [expr {$yncas + 2.85}]
    set pcas_drains [expr {$ypcas - 4.35}]
    rect metal3 [expr {$xn - 7.46}] [expr {$ncas_drains - 0.4}] [expr {$xn - 0.8}] [expr {$ncas_drains + 0.4}]
    rect metal3 [expr {$xn + 0.8}] [expr {$ncas_drains - 0.4}] $width [expr {$ncas_drains + 0.4}]
    rect metal3 [expr {$xn - 3.41}] [expr {$pcas_drains - 0.4}] [expr {$mirror + 0.2}] [expr {$pcas_drains + 0.4}]
    rect metal3 [expr {$xn + 0.99}] [expr {$pcas_drains - 0.4}] [expr {$xn + 3.41}] [expr {$pcas_drains + 0.4}]
    rect metal3 [expr {$mirror - 0.2}] [expr {$ybot + 1.02}] [expr {$mirror + 0.2}] [expr {$pcas_drains + 0.4}]
    rect metal3 [expr {$xn + 0.99}] [expr {$ncas_drains - 0.4}] [expr {$xn + 1.39}] [expr {$pcas_drains + 0.4}]
    rect metal1 [expr {$mirror - 0.3}] [expr {$ybot + 1.06}] [expr {$mirror + 0.3}] [expr {$ybot + 1.38}]
    rect metal2 [expr {$mirror - 0.3}] [expr {$ybot + 1.075}] [expr {$mirror + 0.3}] [expr {$ybot + 1.365}]
    square via1 $mirror [expr {$ybot + 1.22}] 0.1
    square via2 $mirror [expr {$ybot + 1.22}] 0.1

    # Join the cascode gate bars across the centre and land them left of branch 1
    set vbnc [expr {$yncas + 3.72}]
    set vbpc [expr {$ypcas + 5.22}]
    rect metal1 [expr {$xn - 4.65}] [expr {$vbnc - 0.105}] [expr {$xn + 1.0}] [expr {$vbnc + 0.105}]
    stack [expr {$xn - 4.4}] $vbnc 1 2
    rect metal1 [expr {$xn - 4.25}] [expr {$vbpc - 0.105}] [expr {$xn + 1.55}] [expr {$vbpc + 0.105}]
    stack [expr {$xn - 4.0}] $vbpc 1 3

    # Place MNoff3 on mir
    set xoff3 [expr {$xn - 7.7}]
    nmos $xoff3 [expr {$yncas - 1.45}] w 1 l 0.5 nf 1 topc 1 botc 0
    rect metal1 [expr {$xoff3 - 0.59}] 16.2 [expr {$xoff3 - 0.29}] [expr {$yncas - 1.85}]
    square via2 [expr {$xoff3 + 0.44}] [expr {$yncas - 1.45}] 0.1
    rect metal3 [expr {$xoff3 + 0.24}] [expr {$yncas - 1.65}] [expr {$xoff3 + 0.64}] [expr {$ncas_drains + 0.4}]
    puts "ota: mirror and cascodes drawn"

    # Place the top current sources as rows AABBAABBAABBA and BBAABBAABBAAB (A is MPtop1 on fold1)
    # The rows share one gate contact row. Row 1 sources drop to the ntap strip and
    # row 2 sources rise to the rail.
    pmos $xm $ytop1 w 3 l 3 nf 13 conn_gates 1 viagate 0 topc 1 botc 0
    pmos $xm $ytop2 w 3 l 3 nf 13 conn_gates 1 viagate 0 topc 0 botc 1
    foreach x [list [expr {$xm - 24.26}] [expr {$xm + 24.26}]] {
        pmos $x $ytop1 w 3 l 3 nf 1 topc 1 botc 0
        pmos $x $ytop2 w 3 l 3 nf 1 topc 0 botc 1
        rect metal1 [expr {$x - 1.84}] [expr {$ytop1 + 1.3}] [expr {$x + 1.84}] [expr {$ytop2 - 1.34}]
        foreach s {-1.69 1.69} {
            rect metal1 [expr {$x + $s - 0.15}] 40.6 [expr {$x + $s + 0.15}] 41.3
            rect metal1 [expr {$x + $s - 0.15}] [expr {$rail - 0.5}] [expr {$x + $s + 0.15}] [expr {$rail + 0.1}]
        }
    }
    foreach {y units} [list $ytop1 {A A B B A A B B A A B B A} $ytop2 {B B A A B B A A B B A A B}] {
        set drains(A) {}
        set drains(B) {}
        for {set k 0} {$k <= 13} {incr k} {
            set x [col $xm 3 13 $k]
            if {$k % 2} {
                lappend drains([lindex $units [expr {$k - 1}]]) $x
            } elseif {$y < $ytop2} {
                rect metal1 [expr {$x - 0.15}] 40.6 [expr {$x + 0.15}] 41.3
            } else {
                rect metal1 [expr {$x - 0.15}] [expr {$rail - 0.5}] [expr {$x + 0.15}] [expr {$rail + 0.1}]
            }
        }
        bus [expr {$y - 0.8}] $drains(B) $fold2
        bus [expr {$y + 0.8}] $drains(A) $fold1
    }
    set vbp [expr {$ytop1 + 1.72}]
    set landing [expr {[col $xm 3 13 0] + 0.83}]
    rect metal1 [expr {$landing - 0.2}] [expr {$vbp - 0.16}] [expr {$landing + 0.2}] [expr {$vbp + 0.16}]
    square via1 $landing $vbp 0.1
    stack $landing $vbp 2 3

    # Run fold1, tail and fold2 up the core on Metal4
    rect metal4 [expr {$fold1 - 0.25}] [expr {$ypair1 - 1.3}] [expr {$fold1 + 0.25}] [expr {$ytop2 + 1.6}]
    rect metal4 [expr {$xn - 0.25}] [expr {$ytail - 0.3}] [expr {$xn + 0.25}] [expr {$ypair2 + 0.3}]
    rect metal4 [expr {$fold2 - 0.25}] [expr {$ypair1 - 1.3}] [expr {$fold2 + 0.25}] [expr {$ytop2 + 1.6}]
    puts "ota: top sources drawn"

    # Place MPdio and MPsn
    set vbp_dio [expr {$ydio + 1.72}]
    pmos 20.77 $ydio w 3 l 3 nf 2 conn_gates 1 viagate 0 topc 1 botc 0
    rect metal1 17.24 [expr {$ydio + 1.3}] 17.54 [expr {$vbp_dio + 0.1}]
    rect metal1 20.62 35.6 20.92 36.8
    square via2 24.15 [expr {$ydio - 0.6}] 0.1
    rect metal3 23.95 [expr {$vbnc - 0.2}] 24.35 [expr {$ydio - 0.4}]
    square via2 24.15 $vbnc 0.1
    rect metal1 17.8 [expr {$vbp_dio - 0.16}] 18.2 [expr {$vbp_dio + 0.16}]
    square via1 18.0 $vbp_dio 0.1
    stack 18.0 $vbp_dio 2 3

    # Take vbp from MPdio up round the top sources' left tie to their gate row
    rect metal3 12.91 [expr {$vbp_dio - 0.2}] 26.3 [expr {$vbp_dio + 0.2}]
    rect metal3 25.9 [expr {$vbp_dio - 0.2}] 26.3 [expr {$vbp + 0.2}]
    rect metal3 25.9 [expr {$vbp - 0.2}] [expr {$landing + 0.2}] [expr {$vbp + 0.2}]

    # Place MPoff1 and MPoff2
    # vbpc crosses to the core below the bias PMOS and rises to the cascode gates there.
    set pd_b [expr {$ydio - 0.78}]
    set vbpc_route 34.57
    pmos 12.23 [expr {$ydio - 1.5}] w 1 l 0.5 nf 2 conn_gates 1 viagate 0 topc 1 botc 0
    rect metal1 12.08 35.6 12.38 36.3
    rect metal2 11.25 [expr {$vbpc_route - 0.15}] 11.45 36.3
    square via2 13.11 [expr {$ydio - 1.5}] 0.1
    rect metal1 10.1 [expr {$pd_b - 0.105}] 11.35 [expr {$pd_b + 0.105}]
    stack 10.3 $pd_b 1 2

    # Place MNoff1, MNoff2, MNsp and MNrep
    nmos 4.5 2.0 w 1 l 0.5 nf 2 conn_gates 1 viagate 0 topc 1 botc 0
    rect metal1 4.35 0.5 4.65 1.6
    rect metal2 3.52 2.4 3.72 4.0
    square via2 5.38 2.0 0.1
    rect metal1 5.38 2.615 6.45 2.825
    stack 6.2 2.72 1 3

    nmos 8.0 $ytail w 2 l 2 nf 1 topc 1 botc 0
    rect metal1 6.66 0.5 6.96 1.6
    square via2 9.19 $ytail 0.1

    nmos 22.7 2.0 w 1 l 2 nf 1 topc 1 botc 0
    rect metal1 23.74 0.5 24.04 1.6
    rect metal1 21.36 2.3 21.8 2.825
    rect metal1 20.25 2.3 21.66 3.475

    # Chain Rbp (5 x 15.4 um, vbpc at the lower left, vbp at the upper right) and
    # Rbn (7 x 22 um, vbnc at the upper left, nbd at the lower right)
    resistor 11.15 15.97 15.4 5
    resistor 17.54 14.57 22 7
    for {set p 0} {$p < 4} {incr p} {
        link [expr {9.19 + $p * 0.98}] [expr {$p % 2 ? 8.03 : 23.91}]
    }
    for {set p 0} {$p < 6} {incr p} {
        link [expr {14.6 + $p * 0.98}] [expr {$p % 2 ? 25.81 : 3.33}]
    }
    stack 9.19 8.03 1 3
    rect metal1 12.96 23.8 13.26 25.7
    stack 13.11 25.5 1 3
    stack 14.6 25.81 1 2
    rect metal2 14.4 25.61 14.8 [expr {$vbnc + 0.15}]
    puts "ota: bias branches drawn"

    # Route the bias lines
    set pd [expr {$yncas - 0.6}]
    rect metal2 0 3.7 [expr {$xn - 21.95}] 4.0
    rect metal2 0 [expr {$pd - 0.15}] [expr {$xoff3 + 0.14}] [expr {$pd + 0.15}]
    rect metal2 5.18 [expr {$vbnc - 0.15}] [expr {$xn - 4.2}] [expr {$vbnc + 0.15}]
    rect metal2 8.99 [expr {$vbpc_route - 0.15}] [expr {$xn - 3.8}] [expr {$vbpc_route + 0.15}]
    stack [expr {$xn - 4.0}] $vbpc_route 2 3
    rect metal3 [expr {$xn - 4.2}] [expr {$vbpc_route - 0.2}] [expr {$xn - 3.8}] [expr {$vbpc + 0.2}]
    rect metal2 0 [expr {$pd_b - 0.15}] 10.5 [expr {$pd_b + 0.15}]
    rect metal3 5.18 1.8 5.58 [expr {$vbnc + 0.2}]
    square via2 5.38 $vbnc 0.1
    rect metal3 6.0 2.52 6.4 [expr {$pd + 0.2}]
    square via2 6.2 $pd 0.1
    rect metal3 8.99 2.3 9.39 [expr {$vbpc_route + 0.2}]
    square via2 9.19 $vbpc_route 0.1
    rect metal3 12.91 25.3 13.31 [expr {$vbp_dio + 0.2}]

    # Place CBN over the bias branches and drop its top plate to ibias at the lower left
    # Its bottom plate ties to vssa at the rail and on the ring's left side.
    place [magic::gencell_makecell sg13g2::cap_cmim w 36.5 l 36.5 m 1 guard 0 doports 0] 19.15 21.45
    rect metal6 1.1 0.5 2.74 3.6
    rect metal5 1.2 0.6 3.2 2.0
    rect via5 1.61 0.9 2.23 1.52
    stack 2.85 1.3 2 5
    rect metal2 2.65 1.1 3.05 4.0
    foreach x {0.9 26.0} {
        rect metal1 [expr {$x - 0.2}] 0.5 [expr {$x + 0.2}] 3.1
        stack $x 2.9 1 5
    }
    foreach y {8.0 13.0} {
        stack [expr {$xn - 23.1}] $y 1 5
    }

    # Place CC right of the core, its bottom plate on vssa and its top plate up to out
    set xc [expr {$width - 14.6}]
    set yc [expr {$ncas_drains - 12.3}]
    place [magic::gencell_makecell sg13g2::cap_cmim w 27 l 21 m 1 guard 0 doports 0] $xc $yc
    rect metal6 [expr {$xc - 0.82}] [expr {$yc + 8.5}] [expr {$xc + 0.82}] [expr {$yc + 13.2}]
    rect metal5 [expr {$xc - 1.0}] [expr {$yc + 11.7}] [expr {$xc + 1.0}] [expr {$yc + 13.1}]
    rect via5 [expr {$xc - 0.31}] [expr {$yc + 12.0}] [expr {$xc + 0.31}] [expr {$yc + 12.62}]
    stack $xc $ncas_drains 3 5
    foreach x [list [expr {$xc - 8.0}] $xc [expr {$xc + 8.0}]] {
        rect metal1 [expr {$x - 0.2}] 0.5 [expr {$x + 0.2}] [expr {$yc - 10.4}]
        stack $x [expr {$yc - 10.6}] 1 5
    }

    # Label the ports
    set right [expr {$width - 0.4}]
    pin inp 1 metal2 $right [expr {$ypair1 - 2.0}] $width [expr {$ypair1 - 1.69}]
    pin inn 2 metal2 $right [expr {$ypair1 + 1.69}] $width [expr {$ypair2 - 1.69}]
    pin out 3 metal3 $right [expr {$ncas_drains - 0.4}] $width [expr {$ncas_drains + 0.4}]
    pin ibias 4 metal2 0 3.7 0.4 4.0
    pin pd 5 metal2 0 [expr {$pd - 0.15}] 0.4 [expr {$pd + 0.15}]
    pin pd_b 6 metal2 0 [expr {$pd_b - 0.15}] 0.4 [expr {$pd_b + 0.15}]
    pin vdda 7 metal1 0 $rail $width [expr {$rail + 1.0}]
    pin vssa 8 metal1 0 0 $width 1.0

    # Attach the EXTBlock hints in um
    set units [units]
    units microns
    property MASKHINTS_EXTBLOCK $extblock
    units {*}$units

    magic::popstack
    popbox
    puts "Drew ota, $width x $height um"
}

ota::draw
