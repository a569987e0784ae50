# GILFI integrator

set integrator_here [file dirname [file normalize [info script]]]
source [file join $integrator_here tgate.tcl]
source [file join $integrator_here caparray.tcl]
source [file join $integrator_here ota.tcl]

namespace eval integrator {
    variable pitch 1.34

    # Switch row, left to right: switch, units, net on the a landings, net on the b landings.
    # Neighbours share a net on one side, so each strap runs unbroken over them. A unit is
    # symmetric, so a switch may face either way.
    variable row {
        cmx 4 vcm cst
        sx 4 x cst
        az 1 x vres
        fb 2 f vres
        prf 4 f vrefl
        fin 2 f vin
        smp 2 csb vin
        rfl 4 csb vrefl
        rfh 4 csb vrefh
    }

    # Landings in the unit: a, b, en, en_b (x, y)
    variable landing {a {0.255 3.49} b {1.085 4.11} en {0.67 0.46} en_b {0.67 11.64}}

    # OTA base, which centres its vssa rail on the row's
    variable ota_base -0.5

    # Capacitor array corner, set where the array is placed
    variable array_x
    variable array_y
}

proc integrator::rect {layer x1 y1 x2 y2} {
    box values [format %.3fum [expr {min($x1, $x2)}]] [format %.3fum [expr {min($y1, $y2)}]] \
        [format %.3fum [expr {max($x1, $x2)}]] [format %.3fum [expr {max($y1, $y2)}]]
    paint $layer
}

# Wire of a given width between two points on one axis
proc integrator::wire {layer x1 y1 x2 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

# Via with its landing on both metals
proc integrator::via {cut lower upper x y} {
    rect $lower [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect $upper [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc integrator::stack {from to x y} {
    set layers {m1 via1 m2 via2 m3 via3 m4 via4 m5}
    set first [lsearch $layers $from]
    set last [lsearch $layers $to]
    for {set k $first} {$k < $last} {incr k 2} {
        via [lindex $layers [expr {$k + 1}]] [lindex $layers $k] [lindex $layers [expr {$k + 2}]] $x $y
    }
}

proc integrator::pin {name layer x1 y1 x2 y2} {
    variable index
    box values [format %.3fum [expr {min($x1, $x2)}]] [format %.3fum [expr {min($y1, $y2)}]] \
        [format %.3fum [expr {max($x1, $x2)}]] [format %.3fum [expr {max($y1, $y2)}]]
    label $name c $layer
    select area label
    port make [incr index]
    select clear
}

# From a Metal3 landing up on Metal4 to a channel level, across on Metal3, and on along Metal4
proc integrator::dogleg {x1 y1 level x2 y2} {
    via via3 m3 m4 $x1 $y1
    wire m4 $x1 $y1 $x1 $level
    via via3 m3 m4 $x1 $level
    wire m3 $x1 $level $x2 $level
    via via3 m3 m4 $x2 $level
    wire m4 $x2 $level $x2 $y2
}

# Position of a landing of unit u
proc integrator::at {u kind} {
    variable pitch
    variable landing
    lassign [dict get $landing $kind] x y
    return [list [expr {$u * $pitch + $x}] $y]
}

proc integrator::draw_row {} {
    variable row
    variable pitch

    # Place the units
    set u 0
    set units {}
    foreach {switch count anet bnet} $row {
        for {set k 1} {$k <= $count} {incr k} {
            box values 0 0 0 0
            getcell tgate child 0 0 parent [format %.3fum [expr {$u * $pitch}]] 0um
            identify x$switch$k
            lappend units [list $u $switch $anet $bnet]
            incr u
        }
    }

    # Land every a, b, en and en_b on Metal3
    foreach unit $units {
        set u [lindex $unit 0]
        foreach kind {a b en en_b} {
            lassign [at $u $kind] x y
            rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        }
    }

    # Strap runs of units that share a net
    foreach {kind column} {a 2 b 3} {
        set runs {}
        foreach unit $units {
            set net [lindex $unit $column]
            if {[llength $runs] && [lindex $runs end 0] eq $net} {
                lset runs end 2 [lindex $unit 0]
            } else {
                lappend runs [list $net [lindex $unit 0] [lindex $unit 0]]
            }
        }
        foreach run $runs {
            lassign $run net first last
            lassign [at $first $kind] x1 y
            lassign [at $last $kind] x2 y
            wire m3 $x1 $y $x2 $y
        }
    }

    # Strap each switch's gates and label them with its phase names
    foreach {switch count anet bnet} $row {
        set first [lsearch -index 1 $units $switch]
        set last [expr {$first + $count - 1}]
        foreach {kind suffix} {en "" en_b _b} {
            lassign [at $first $kind] x1 y
            lassign [at $last $kind] x2 y
            wire m3 $x1 $y $x2 $y 0.4
            pin $switch$suffix m3 [expr {$x1 - 0.2}] [expr {$y - 0.2}] [expr {$x1 + 0.2}] [expr {$y + 0.2}]
        }
    }
}

# Join the switch row to the capacitor array. Verticals run on Metal4 and the channel between
# row and array on Metal3, so no two nets share a layer where they cross.
proc integrator::draw_array {} {
    variable row
    variable pitch
    variable ota_base
    variable array_x
    variable array_y

    # Place the array above the OTA and the row, its right edge on the row's end, so that the
    # channel between the row and the array is left for its pins
    set units 0
    foreach {switch count anet bnet} $row {incr units $count}
    set array_x [expr {$units * $pitch - $caparray::width}]
    set array_y [expr {$ota_base + $ota::height + 1.0}]

    box values 0 0 0 0
    getcell caparray child 0 0 parent [format %.3fum $array_x] [format %.3fum $array_y]
    identify xcap

    # Route each net from one landing on its run through its own channel level to its array pin,
    # taking the Metal2 pins of the top plates up to Metal4 below the array
    set below [expr {$array_y - 0.8}]
    foreach {net unit kind level} {cst 3 b 14.0 x 7 a 15.0 f 13 a 16.0 csb 17 a 17.0} {
        lassign [dict get $caparray::pins $net] layer x1 y1 x2 y2
        set x [expr {$array_x + ($x1 + $x2) / 2.0}]
        lassign [at $unit $kind] x0 y0
        dogleg $x0 $y0 $level $x $below
        if {$layer eq "m2"} {
            stack m2 m4 $x $below
        }
        wire $layer $x $below $x [expr {$array_y + 0.6}]
    }

    # vrefl: join the prf and rfl runs over the units between them
    lassign [at 14 b] x1 y
    lassign [at 19 b] x2 y
    dogleg $x1 $y 12.6 $x2 $y
    via via3 m3 m4 $x2 $y
}

# Height of the middle of a pin box
proc integrator::centre {box} {
    lassign $box layer x1 y1 x2 y2
    return [expr {($y1 + $y2) / 2.0}]
}

# Place the OTA left of the row, its vssa rail on the row's, and join its pins
proc integrator::draw_ota {} {
    variable array_x
    variable array_y
    variable ota_base

    set right -4.0
    set left [expr {$right - $ota::width}]
    set base $ota_base
    box values 0 0 0 0
    getcell ota child 0 0 parent [format %.3fum $left] [format %.3fum $base]
    identify xota

    # Pin boxes of the OTA, moved to where it is placed
    foreach name {inp inn out ibias pd pd_b vdda} {
        lassign [dict get $ota::pins $name] layer x1 y1 x2 y2
        set pin($name) [list $layer [expr {$left + $x1}] [expr {$base + $y1}] [expr {$left + $x2}] [expr {$base + $y2}]]
    }
    # Rails: vssa along the row's bottom rail, vdda up the gap beside the row
    lassign $pin(vdda) layer x1 y1 x2 y2
    rect m1 $right -0.15 0.2 0.15
    wire m1 -2.0 12.1 0.2 12.1 0.3
    wire m1 -2.0 12.1 -2.0 $y2 0.6
    rect m1 [expr {$right - 0.5}] $y1 -1.7 $y2

    # vcm: the OTA's inp to the cmx run on Metal3
    set y [centre $pin(inp)]
    wire m2 [expr {$right - 0.2}] $y -2.5 $y
    via via2 m2 m3 -2.5 $y
    wire m3 -2.5 $y -2.5 3.49
    wire m3 -2.5 3.49 0.255 3.49

    # vres: the OTA's out down the gap and through the channel to the az and fb run
    set y [centre $pin(out)]
    wire m3 [expr {$right - 0.2}] $y -1.0 $y 0.4
    lassign [at 8 b] x by
    dogleg -1.0 $y 13.3 $x $by
    via via3 m3 m4 $x $by

    # vssa of the array's substrate tie, down beside the row's left end to the rail
    lassign [dict get $caparray::pins vssa] layer x1 y1 x2 y2
    set tie_x [expr {$array_x + ($x1 + $x2) / 2.0}]
    set tie_y [expr {$array_y + ($y1 + $y2) / 2.0}]
    wire m2 $tie_x $tie_y -0.3 $tie_y
    wire m2 -0.3 $tie_y -0.3 0
    via via1 m1 m2 -0.3 0

    # Label the OTA's own pins in the top cell: its inverting input is the integrator's xt
    foreach {name port} {inn xt out vres ibias ibias pd pd pd_b pd_b} {
        integrator::pin $port {*}$pin($name)
    }
}

proc integrator::draw {} {
    variable index 0

    # Start from an empty cell
    load integrator
    box values -200um -50um 300um 200um
    select area
    delete
    select clear

    draw_row
    draw_array
    draw_ota

    # Label the nets that the level above reaches on their runs
    foreach {name kind u} {vcm a 1 x a 6 f a 13 vin b 16 vrefl b 12 vrefh b 24} {
        lassign [at $u $kind] x y
        pin $name m3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    }
    pin vdda m1 0 11.95 1.0 12.25
    pin vssa m1 0 -0.15 1.0 0.15
    puts "Drew integrator"
}

integrator::draw
