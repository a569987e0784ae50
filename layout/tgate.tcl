# Unit transmission gate

# Paint one rectangle in um
proc tgate_rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Place one generated device and flatten it into the unit
# Flattening lets Magic build the thick-oxide layer from one level, where it otherwise reports that parent and child disagree.
proc tgate_device {generator x y args} {
    set device [magic::gencell_makecell $generator {*}$args]
    box values ${x}um ${y}um ${x}um ${y}um
    flatten -doinplace [getcell $device child 0 0 parent ${x}um ${y}um]
    select clear

    # Drop the generated cell unless another cell uses it
    if {[cellname list parents $device] eq ""} {
        cellname delete $device
    }
}

proc tgate_draw {} {
    set width 1.34
    set height 12.87
    set cx [expr {$width / 2}]
    set xa [expr {$cx - 0.415}]
    set xb [expr {$cx + 0.415}]

    # Start from an empty cell
    if {[cellname list exists tgate] == 0} {
        cellname create tgate
    }
    pushbox
    magic::pushstack tgate
    box values -10um -10um 20um 30um
    select area
    delete
    select clear

    # Place the devices
    tgate_device sg13g2::sg13_hv_nmos $cx 1.835 \
        w 2.5 l 0.45 nf 1 m 1 guard 0 topc 0 botc 1 \
        viasrc 0 viadrn 0 viagate 0 doports 0
    tgate_device sg13g2::sg13_hv_pmos $cx 8.015 \
        w 7 l 0.45 nf 1 m 1 guard 0 topc 1 botc 0 \
        viasrc 0 viadrn 0 viagate 0 doports 0

    # Center the vssa rail and ptap on the lower edge, so rows mirrored there share them
    tgate_rect metal1 0 -0.15 $width 0.15
    tgate_rect hvpsd 0 -0.15 $width 0.15
    tgate_rect hvpsc 0.17 -0.08 [expr {$width - 0.17}] 0.08

    # Draw the NWell, ntap and vdda rail
    # The NWell runs 0.515 um past both sides and the ntap stops 0.105 um short of them, which keeps the 0.62 um HV well enclosures at the ends of a row.
    tgate_rect nwell -0.515 3.80 [expr {$width + 0.515}] $height
    tgate_rect metal1 0 11.95 $width 12.25
    tgate_rect hvnsd 0.105 11.95 [expr {$width - 0.105}] 12.25
    tgate_rect hvnsc 0.175 12.02 [expr {$width - 0.175}] 12.18

    # Join NMOS and PMOS sides
    tgate_rect metal1 [expr {$xa - 0.13}] 2.95 [expr {$xa + 0.13}] 4.65
    tgate_rect metal1 [expr {$xb - 0.13}] 2.95 [expr {$xb + 0.13}] 4.65

    # Widen the gate contacts
    tgate_rect metal1 [expr {$cx - 0.18}] 0.33 [expr {$cx + 0.18}] 0.59
    tgate_rect metal1 [expr {$cx - 0.18}] 11.51 [expr {$cx + 0.18}] 11.77

    # Drop Metal2 landings and label the ports
    set index 1
    foreach {net layer x y w h} [list \
            a metal2 $xa 3.49 0.30 0.50 \
            b metal2 $xb 4.11 0.30 0.50 \
            en metal2 $cx 0.46 0.40 0.40 \
            en_b metal2 $cx 11.64 0.40 0.40 \
            vdda metal1 $cx 12.10 $width 0.30 \
            vssa metal1 $cx 0 $width 0.30] {
        if {$layer eq "metal2"} {
            tgate_rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        }
        tgate_rect $layer [expr {$x - $w / 2}] [expr {$y - $h / 2}] [expr {$x + $w / 2}] [expr {$y + $h / 2}]
        label $net c $layer
        select area label
        port make $index
        select clear
        incr index
    }

    magic::popstack
    popbox
    puts "Drew tgate, pitch $width x $height um"
}

tgate_draw
