# Magic drawing procedures of the SKY130 kit, read after kits/sky130.tcl

# Draws one MOS device with the kit's generator, gate contacts on one
# side (gate top or bottom) or on both, and returns its geometry relative
# to the diffusion centre. The generator centres the device's outline, not
# its diffusion, so the cell origin sits off the diffusion centre by origin.
# Several gates shorter than a poly contact take their contacts on
# alternate sides, so they must be drawn with gate both.
proc kit::magic_mos {type w l nf gate} {
    variable magic_generators
    variable magic_gate_offset
    variable magic_grid
    set rules $::sky130::ruleset
    set contact [dict get $rules contact_size]
    set offset [dict get $rules gate_to_diffcont]
    set extension [dict get $rules diff_extension]
    set poly_surround [dict get $rules poly_surround]
    set shortest [expr {$contact + 2 * $poly_surround}]
    variable magic_mos_limits
    if {$l < [dict get $magic_mos_limits l] - 1e-9} {
        error "kit: sky130 has no gate shorter than [dict get $magic_mos_limits l] um, not $l"
    }
    set both [expr {$gate eq "both"}]
    if {$l < $shortest && $nf > 1 && !$both} {
        error [format "kit: several gates shorter than %.2f um get dogbone contacts on\
            alternate sides, which magic_mos models only with gate contacts on both sides" $shortest]
    }

    set top [expr {$gate eq "top"}]
    set cell [magic::gencell_makecell [dict get $magic_generators $type] \
        w $w l $l nf $nf m 1 guard 0 topc [expr {$top || $both}] botc [expr {!$top || $both}]]

    # The generator stretches the finger pitch of gates under 0.185 um
    # (its min_effl), rounding the half length up to the grid.
    set length $l
    if {$nf > 1} {
        set half [expr {ceil(0.185 / 2.0 / $magic_grid - 1e-6) * $magic_grid}]
        set length [expr {max($l, 2 * $half)}]
    }
    set pitch [expr {$length + 2 * $offset}]
    set width [expr {$nf * $pitch + 2 * ($extension - $offset)}]
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [expr {-$width / 2.0 + $extension - $offset + $k * $pitch}]
    }
    set sign [expr {$top || $both ? 1 : -1}]
    set gate_y [expr {$sign * ($w / 2.0 + [dict get $magic_gate_offset $type])}]
    set pad [expr {max($l - 2 * $poly_surround, $contact) / 2.0 + 0.06}]
    set first [expr {[lindex $strips 0] + $pitch / 2.0}]
    set last [expr {[lindex $strips end] - $pitch / 2.0}]
    set gate_edge [expr {abs($gate_y) + $contact / 2.0 + $poly_surround}]
    set far_edge [expr {$w / 2.0 + [dict get $rules gate_extension]}]
    set upper [expr {$top || $both ? $gate_edge : $far_edge}]
    set lower [expr {$top && !$both ? -$far_edge : -$gate_edge}]
    return [dict create cell $cell width $width w [expr {double($w)}] strips $strips \
        strip_half [expr {$w / 2.0}] gate_y $gate_y \
        gate_x0 [expr {$first - $pad}] gate_x1 [expr {$last + $pad}] \
        top $upper bottom $lower origin [expr {($upper + $lower) / 2.0}]]
}

# Draws a high-resistance poly resistor, body along y, and returns its
# geometry relative to its centre. Terminals are the first-metal pads.
proc kit::magic_resistor {w l} {
    variable magic_generators
    set cell [magic::gencell_makecell \
        [dict get $magic_generators rpoly]_[width_suffix $w] w $w l $l guard 0]

    # As the generator draws it: the body 0.08 um short at each end, which
    # extraction adds back, the contact centre 1.985 um beyond the body, and
    # an mcon from 0.085 um past the body to 0.085 um past the contact centre.
    set body [expr {$l / 2.0 - 0.08}]
    set contact [expr {$body + 1.985}]
    set end [expr {$contact + 0.095 + 0.08}]
    set pad_width [expr {$w - 2 * 0.08 + 2 * 0.03}]
    return [dict create cell $cell width [expr {double($w)}] length [expr {2 * $end}] \
        pad_width $pad_width pad_y0 [expr {$body + 0.085 - 0.06}] \
        pad_y1 [expr {$contact + 0.085 + 0.06}]]
}

# Draws a MIM capacitor and returns its geometry relative to the cell's
# origin as {x0 y0 x1 y1} boxes: plate (the metal3 bottom plate),
# capacitor (capm) and contact (the top contact, joined on metal4). The
# generator puts capm off centre, to make room for the bottom plate's
# contact to metal4 on the right.
proc kit::magic_capacitor {w l} {
    variable magic_generators
    set cell [magic::gencell_makecell [dict get $magic_generators mim] \
        w $w l $l nx 1 ny 1 dummy 0 square 0 bconnect 1 tconnect 1 ccov 100]
    set x [expr {$w / 2.0}]
    set y [expr {$l / 2.0}]
    return [dict create cell $cell \
        plate [list [expr {-$x - 0.93}] [expr {-$y - 0.2}] [expr {$x + 0.93}] [expr {$y + 0.2}]] \
        capacitor [list [expr {-$x - 0.73}] -$y [expr {$x - 0.73}] $y] \
        contact [list [expr {-$x - 0.53}] [expr {-$y + 0.2}] [expr {$x - 0.93}] [expr {$y - 0.2}]]]
}

# Rectangles of a contacted substrate (ptap) or well (ntap) tap strip,
# as {layer x0 y0 x1 y1} in um. The strip carries first metal along it
# unless wires cross it (clear, a list of x spans), in which case its
# local interconnect alone joins the contacts.
proc kit::magic_tap {type x0 y0 x1 y1 {clear {}}} {
    switch -- $type {
        ptap { set diffusion psd; set contact psc }
        ntap { set diffusion nsd; set contact nsc }
    }
    set half_cut 0.085
    set enclosure 0.12
    set li_end 0.08
    set m1_side 0.03
    set m1_end 0.06

    set rectangles [list [list $diffusion $x0 $y0 $x1 $y1]]
    if {$x1 - $x0 >= $y1 - $y0} {
        set middle [expr {($y0 + $y1) / 2.0}]
        set cut [list [expr {$x0 + $enclosure}] [expr {$middle - $half_cut}] \
            [expr {$x1 - $enclosure}] [expr {$middle + $half_cut}]]
        set li_grow [list $li_end 0]
        set m1_grow [list $m1_end $m1_side]
    } else {
        set middle [expr {($x0 + $x1) / 2.0}]
        set cut [list [expr {$middle - $half_cut}] [expr {$y0 + $enclosure}] \
            [expr {$middle + $half_cut}] [expr {$y1 - $enclosure}]]
        set li_grow [list 0 $li_end]
        set m1_grow [list $m1_side $m1_end]
    }
    lassign $cut cx0 cy0 cx1 cy1
    lappend rectangles [list $contact {*}$cut]
    lassign $li_grow gx gy
    lappend rectangles [list li [expr {$cx0 - $gx}] [expr {$cy0 - $gy}] \
        [expr {$cx1 + $gx}] [expr {$cy1 + $gy}]]
    if {[llength $clear] == 0} {
        lappend rectangles [list mcon {*}$cut]
        lassign $m1_grow gx gy
        lappend rectangles [list metal1 [expr {$cx0 - $gx}] [expr {$cy0 - $gy}] \
            [expr {$cx1 + $gx}] [expr {$cy1 + $gy}]]
    }
    return $rectangles
}

# The GDS that Magic writes needs no fix-up on this kit.
proc kit::magic_finish {gds {resistors 1}} {
    return $gds
}
