# Capacitor array

namespace eval caparray {
    # 190 fF units. The gap lets the TopMetal1 join of the two Cint halves pass between two rows
    # of top plates, 1.64 um wide and 1.64 um clear of each (TM1.a, TM1.b), which takes 4.52 um.
    variable side 11.2
    variable gap 4.8
    variable pitch [expr {$side + $gap}]

    # Plate half widths: the generator puts Metal5 0.6 um round the MIM (MIM.c) and the
    # TopMetal1 plate on the Vmim, 0.2 um inside it
    variable top [expr {$side / 2.0 - 0.2}]
    variable bottom [expr {$side / 2.0 + 0.6}]

    # Units by row from the top: S = Cs, I = Cint, D = dummy
    variable plan {
        {D D D D D D}
        {D I S I I D}
        {D I S S I D}
        {D I I S I D}
        {D D D D D D}
    }

    variable width [expr {([llength [lindex $plan 0]] - 1) * $pitch + 2 * $bottom}]
    variable height [expr {([llength $plan] - 1) * $pitch + 2 * $bottom}]

    # Pin boxes in the array's own coordinates, kept for the level above
    variable pins {}
}

proc caparray::rect {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc caparray::tag {name layer x1 y1 x2 y2 index} {
    variable pins
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
    select area label
    port make $index
    select clear
    dict set pins $name [list $layer {*}[lmap v [list $x1 $y1 $x2 $y2] {format %.3f $v}]]
}

# Unit centre, with the cell origin at the lower left corner of the bottom plates
proc caparray::cx {i} {
    variable pitch
    variable bottom
    return [expr {$bottom + $i * $pitch}]
}

proc caparray::cy {j} {
    return [cx $j]
}

proc caparray::kind {i j} {
    variable plan
    set rows [llength $plan]
    if {$i < 0 || $j < 0 || $j >= $rows} {return ""}
    return [lindex $plan [expr {$rows - 1 - $j}] $i]
}

# Point beside unit (i, j): a runs from the unit centre towards the given edge
# (n, s, e or w) and b runs along that edge
proc caparray::spot {i j edge a b} {
    set x [cx $i]
    set y [cy $j]
    switch $edge {
        n {return [list [expr {$x + $b}] [expr {$y + $a}]]}
        s {return [list [expr {$x + $b}] [expr {$y - $a}]]}
        e {return [list [expr {$x + $a}] [expr {$y + $b}]]}
        w {return [list [expr {$x - $a}] [expr {$y + $b}]]}
    }
}

proc caparray::beside {layer i j edge a1 b1 a2 b2} {
    lassign [spot $i $j $edge $a1 $b1] x1 y1
    lassign [spot $i $j $edge $a2 $b2] x2 y2
    rect $layer [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
}

# Join two neighbouring units of one capacitor. The Metal5 strap runs 3 um off
# the TopMetal1 strap, so that no top plate wire lies over a bottom plate wire.
proc caparray::strap {i j dir} {
    variable pitch
    variable top
    variable bottom
    set x [cx $i]
    set y [cy $j]
    if {$dir eq "h"} {
        rect m6 [expr {$x + $top - 0.5}] [expr {$y - 1.0}] [expr {$x + $pitch - $top + 0.5}] [expr {$y + 1.0}]
        rect m5 [expr {$x + $bottom - 0.5}] [expr {$y + 2.0}] [expr {$x + $pitch - $bottom + 0.5}] [expr {$y + 4.0}]
    } else {
        rect m6 [expr {$x - 1.0}] [expr {$y + $top - 0.5}] [expr {$x + 1.0}] [expr {$y + $pitch - $top + 0.5}]
        rect m5 [expr {$x + 2.0}] [expr {$y + $bottom - 0.5}] [expr {$x + 4.0}] [expr {$y + $pitch - $bottom + 0.5}]
    }
}

# Tie two neighbouring dummies, with both plates on vssa through a TopVia1 in the gap
proc caparray::tie {i j dir {via_shift 0.0}} {
    variable pitch
    variable top
    set half [expr {$pitch / 2.0}]
    set x [cx $i]
    set y [cy $j]
    if {$dir eq "h"} {
        set area [list [expr {$x + $top - 0.5}] [expr {$y - 1.0}] [expr {$x + $pitch - $top + 0.5}] [expr {$y + 1.0}]]
        set vx [expr {$x + $half + $via_shift}]
        set vy $y
    } else {
        set area [list [expr {$x - 1.0}] [expr {$y + $top - 0.5}] [expr {$x + 1.0}] [expr {$y + $pitch - $top + 0.5}]]
        set vx $x
        set vy [expr {$y + $half + $via_shift}]
    }
    rect m5 {*}$area
    rect m6 {*}$area
    rect via5 [expr {$vx - 0.31}] [expr {$vy - 0.31}] [expr {$vx + 0.31}] [expr {$vy + 0.31}]
}

# Take a top plate down to Metal2 in the gap beyond one edge of its unit, at
# offset u along that edge, and return the centre of the via stack. The TopMetal1
# tab stops 1.64 um short of the next top plate and its Metal5 landing 0.6 um
# short of both bottom plates.
proc caparray::drop {i j edge u} {
    variable pitch
    variable top
    variable bottom
    set mid [expr {$pitch / 2.0}]
    beside m6 $i $j $edge [expr {$top - 0.5}] [expr {$u - 1.25}] [expr {$pitch - $top - 1.64}] [expr {$u + 1.25}]
    beside m5 $i $j $edge [expr {$bottom + 0.6}] [expr {$u - 1.25}] [expr {$pitch - $bottom - 0.6}] [expr {$u + 1.25}]
    beside via5 $i $j $edge [expr {$mid - 0.31}] [expr {$u - 0.8}] [expr {$mid + 0.31}] [expr {$u - 0.18}]
    foreach layer {via4 via3 via2} {
        beside $layer $i $j $edge [expr {$mid - 0.3}] [expr {$u + 0.2}] [expr {$mid + 0.3}] [expr {$u + 0.8}]
    }
    return [spot $i $j $edge $mid [expr {$u + 0.5}]]
}

# Take a bottom plate down to Metal4 in the gap beyond one edge of its unit
proc caparray::dive {i j edge u} {
    variable pitch
    variable bottom
    set mid [expr {$pitch / 2.0}]
    beside m5 $i $j $edge [expr {$bottom - 0.5}] [expr {$u - 1.0}] [expr {$mid + 0.4}] [expr {$u + 1.0}]
    beside via4 $i $j $edge [expr {$mid - 0.3}] [expr {$u - 0.3}] [expr {$mid + 0.3}] [expr {$u + 0.3}]
    return [spot $i $j $edge $mid $u]
}

# Run a pin from a via stack straight down to the lower edge of the array
proc caparray::lead {name layer half x y index} {
    rect $layer [expr {$x - $half}] 0 [expr {$x + $half}] $y
    tag $name $layer [expr {$x - $half}] 0 [expr {$x + $half}] 1.0 $index
}

proc caparray::draw {} {
    variable pitch
    variable side
    variable top
    variable plan

    # Draw once a session, since a second pass would stack every unit twice
    if {[cellname list exists caparray] != 0} {return}
    load caparray
    box values 0 0 0 0

    # Make one unit cell and place it everywhere
    set unit [magic::gencell_makecell sg13g2::cap_cmim w $side l $side]
    set rows [llength $plan]
    set cols [llength [lindex $plan 0]]
    array set count {S 0 I 0 D 0}
    for {set j 0} {$j < $rows} {incr j} {
        for {set i 0} {$i < $cols} {incr i} {
            set k [kind $i $j]
            incr count($k)
            box values 0 0 0 0
            getcell $unit child 0 0 parent [format %.3fum [cx $i]] [format %.3fum [cy $j]]
            identify C$k$count($k)
        }
    }

    # Strap neighbours of the same kind
    for {set j 0} {$j < $rows} {incr j} {
        for {set i 0} {$i < $cols} {incr i} {
            set k [kind $i $j]
            foreach {di dj dir} {1 0 h 0 1 v} {
                if {[kind [expr {$i + $di}] [expr {$j + $dj}]] ne $k} {continue}
                if {$k ne "D"} {
                    strap $i $j $dir
                } elseif {$i == 2 && $j == 0 && $dir eq "h"} {
                    # Leave room for the substrate contact beside the TopVia1
                    tie $i $j $dir -0.9
                } else {
                    tie $i $j $dir
                }
            }
        }
    }

    set half [expr {$pitch / 2.0}]
    set tm1 1.64

    # Offset of a drop beside a plate corner, whose TopMetal1 tab ends 0.15 um inside the plate
    set corner [expr {$top - 1.4}]

    # Tie the substrate under the strap left of the Cs pins
    set x [expr {[cx 2] + $half + 0.8}]
    set y [cy 0]
    box values [format %.3fum [expr {$x - 0.25}]] [format %.3fum [expr {$y - 1.45}]] \
        [format %.3fum [expr {$x + 0.25}]] [format %.3fum [expr {$y - 0.95}]]
    sg13g2::subconn_draw
    rect m1 [expr {$x - 0.3}] [expr {$y - 1.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    foreach layer {via1 via2 via3 via4} {
        rect $layer [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    }
    tag vssa m2 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}] 5

    # Join the two Cint halves over the top of Cs, keeping to the dummy side
    set y0 [expr {[cy 3] + $pitch - $top - 2 * $tm1}]
    set y1 [expr {$y0 + $tm1}]
    set xa [expr {[cx 1] + $top - $tm1}]
    set xb [expr {[cx 3] - $top + $tm1}]
    rect m6 $xa [expr {[cy 3] + $top - 0.5}] [expr {$xa + $tm1}] $y1
    rect m6 [expr {$xb - $tm1}] [expr {[cy 3] + $top - 0.5}] $xb $y1
    rect m6 $xa $y0 $xb $y1

    # Join their bottom plates in Metal4 under the top dummy row
    foreach {i u} {1 -2.5 3 2.5} {
        lassign [dive $i 3 n $u] x y
        rect m4 [expr {$x - 0.2}] [expr {$y - 0.4}] [expr {$x + 0.2}] [expr {[cy 4] + 0.2}]
    }
    rect m4 [expr {[cx 1] - 2.7}] [expr {[cy 4] - 0.2}] [expr {[cx 3] + 2.7}] [expr {[cy 4] + 0.2}]

    # Bring cst down under the dummy below the lowest Cs unit
    lassign [drop 3 1 s $corner] x y
    lead cst m2 0.2 $x [expr {$y + 0.3}] 1

    # Bring x and f down under the dummy below the Cint unit to its right
    lassign [drop 4 1 s [expr {-$corner}]] x y
    lead x m2 0.2 $x [expr {$y + 0.3}] 3
    lassign [dive 4 1 s 1.5] x y
    lead f m4 0.5 $x [expr {$y + 0.4}] 4

    # Take csb under that Cint unit's bottom plate and down the next gap. Its pin then lies right
    # of x and f, in the order of their runs in the switch row, so that no top plate wire crosses it.
    lassign [dive 3 1 e -3.0] x y
    set right [expr {$x + $pitch}]
    rect m4 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$right + 0.5}] [expr {$y + 0.5}]
    lead csb m4 0.5 $right [expr {$y + 0.5}] 2

    select clear
    box values 0 0 0 0
}

caparray::draw
