# gm_cell layout: NMOS row over the degeneration resistor, PMOS row in an n-well

namespace eval gm_cell {
    variable shift 0
    variable devices {}
    variable ports {outp outn inp inn vbn vcn vcp vcmc vdd vss}
}

proc gm_cell::rule {name} {
    return [dict get $::kit::magic_rules $name]
}

proc gm_cell::snap {value} {
    set grid $::kit::magic_grid
    return [expr {round($value / $grid) * $grid}]
}

# Paints a Magic layer of the kit over a rectangle in um, on the kit's grid.
proc gm_cell::paint_layer {layer x0 y0 x1 y1} {
    set box {}
    foreach value [list $x0 $y0 $x1 $y1] {
        lappend box [format %.3fum [snap $value]]
    }
    box values {*}$box
    magic::paint $layer
}

# Cell coordinates are drawn about the symmetry axis and shifted so that
# the lower left corner of the cell lands on the origin.
proc gm_cell::paint {layer x0 y0 x1 y1} {
    variable shift
    paint_layer [dict get $::kit::magic_layers $layer] \
        [expr {$x0 + $shift}] $y0 [expr {$x1 + $shift}] $y1
}

# Contacted tap strip. First metal leaves the x spans in clear free, for
# wires of other nets that cross the strip.
proc gm_cell::tap {type x0 y0 x1 y1 {clear {}}} {
    variable shift
    set spans [lmap span $clear {lmap x $span {expr {$x + $shift}}}]
    foreach rectangle [kit::magic_tap $type [expr {$x0 + $shift}] $y0 \
            [expr {$x1 + $shift}] $y1 $spans] {
        paint_layer {*}$rectangle
    }
}

proc gm_cell::via {level x y} {
    set x [snap $x]
    set y [snap $y]
    set half [expr {[rule via${level}_size] / 2.0}]
    set pad [expr {$half + [rule via_pad]}]
    paint metal$level [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    paint metal[expr {$level + 1}] [expr {$x - $pad}] [expr {$y - $pad}] \
        [expr {$x + $pad}] [expr {$y + $pad}]
    paint via$level [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# A second-metal via pad that joins no track is stretched along x to the
# kit's minimum metal area.
proc gm_cell::landing {x y} {
    set side [expr {[rule via1_size] + 2 * [rule via_pad]}]
    set length [expr {[rule metal_area] / $side}]
    if {$length > $side} {
        set x [snap $x]
        set y [snap $y]
        paint metal2 [expr {$x - $length / 2.0}] [expr {$y - $side / 2.0}] \
            [expr {$x + $length / 2.0}] [expr {$y + $side / 2.0}]
    }
}

# horizontal second-metal track through the given x positions
proc gm_cell::track {y xs} {
    set half [expr {[rule track_width] / 2.0}]
    set reach [expr {[rule via2_size] / 2.0 + [rule via_pad]}]
    set xs [lsort -real $xs]
    paint metal2 [expr {[lindex $xs 0] - $reach}] [expr {$y - $half}] \
        [expr {[lindex $xs end] + $reach}] [expr {$y + $half}]
}

# vertical third-metal riser between two tracks
proc gm_cell::riser {x y0 y1} {
    set x [snap $x]
    set half [expr {[rule riser_width] / 2.0}]
    via 2 $x $y0
    via 2 $x $y1
    paint metal3 [expr {$x - $half}] [expr {min($y0, $y1) - $half}] \
        [expr {$x + $half}] [expr {max($y0, $y1) + $half}]
}

# vertical first-metal wire of one strip width
proc gm_cell::drop {x y0 y1 {width {}}} {
    if {$width eq ""} {
        set width [rule strip_width]
    }
    set x [snap $x]
    set half [expr {$width / 2.0}]
    paint metal1 [expr {$x - $half}] [expr {min($y0, $y1)}] \
        [expr {$x + $half}] [expr {max($y0, $y1)}]
}

proc gm_cell::place {device name x y {orientation 0}} {
    variable shift
    if {[dict exists $device origin]} {
        set y [expr {$y + [dict get $device origin]}]
    }
    getcell [dict get $device cell] $orientation child 0 0 \
        parent [format %.3fum [snap [expr {$x + $shift}]]] [format %.3fum [snap $y]]
    identify $name
}

# strip positions of a placed device, by parity of the strip index
proc gm_cell::strips {device x parity} {
    set result {}
    set k 0
    foreach strip [dict get $device strips] {
        if {$k % 2 == $parity} {
            lappend result [expr {$x + $strip}]
        }
        incr k
    }
    return $result
}

# Vias from the strips of one parity to a track at y; returns their x. A
# track beyond the end of a strip is reached by extending the strip.
proc gm_cell::strap {device x centre parity y} {
    set xs [strips $device $x $parity]
    set reach [expr {[dict get $device strip_half] - [rule via1_size] / 2.0 - [rule via_pad]}]
    set offset [expr {$y - $centre}]
    foreach strip $xs {
        if {abs($offset) > $reach} {
            set end [expr {$centre + ($offset > 0 ? 1 : -1) * [dict get $device strip_half]}]
            drop $strip $end $y
        }
        via 1 $strip $y
    }
    return $xs
}

# gate bar over every finger of a device placed at x
proc gm_cell::gate {device x y} {
    return [gate_bar $device [expr {$x + [dict get $device gate_x0]}] \
        [expr {$x + [dict get $device gate_x1]}] $y]
}

proc gm_cell::gate_bar {device x0 x1 y} {
    set half [expr {[rule gate_height] / 2.0}]
    set gate [expr {$y + [dict get $device gate_y]}]
    paint metal1 $x0 [expr {$gate - $half}] $x1 [expr {$gate + $half}]
    return $gate
}

proc gm_cell::label_at {name layer x y {port 0}} {
    variable shift
    variable ports
    set x [format %.3fum [snap [expr {$x + $shift}]]]
    set y [format %.3fum [snap $y]]
    box values $x $y $x $y
    label $name c [dict get $::kit::magic_layers $layer]
    if {$port} {
        port make [expr {[lsearch -exact $ports $name] + 1}]
    }
}

proc gm_cell::max_of {devices key} {
    return [tcl::mathfunc::max {*}[lmap device $devices {dict get $device $key}]]
}

proc gm_cell::min_of {devices key} {
    return [tcl::mathfunc::min {*}[lmap device $devices {dict get $device $key}]]
}

# Sizes off the kit's grid would leave the strips and gates computed here
# apart from those that the kit's generator draws.
proc gm_cell::spec {role} {
    set spec [gadsize::device gm_cell $role]
    foreach key {w l} {
        set value [dict get $spec $key]
        if {abs($value - [snap $value]) > 1e-6} {
            error "gm_cell: $key of $role is $value um, off the $::kit::magic_grid um grid"
        }
    }
    return $spec
}

# Roles of equal size share one generated cell.
proc gm_cell::mos {role gate {fingers {}}} {
    variable devices
    set spec [spec $role]
    if {$fingers eq ""} {
        set fingers [dict get $spec nf]
    }
    set key [list [dict get $spec type] [dict get $spec w] [dict get $spec l] $fingers $gate]
    if {![dict exists $devices $key]} {
        dict set devices $key [kit::magic_mos {*}$key]
    }
    return [dict get $devices $key]
}

proc gm_cell::build {directory} {
    variable shift

    drc off
    cellname create gm_cell
    load gm_cell
    set shift 0

    # devices
    set pair_fingers [dict get [gadsize::device gm_cell pair] nf]
    if {$pair_fingers % 2} {
        error "gm_cell: the pair needs an even finger count for two units, not $pair_fingers"
    }
    set tail [mos tail top]
    set unit [mos pair top [expr {$pair_fingers / 2}]]
    set ncascode [mos ncascode top]
    set pcascode [mos pcascode bottom]
    set load [mos load bottom]
    set rs_spec [spec rs]
    set resistor [kit::magic_resistor [dict get $rs_spec w] [dict get $rs_spec l]]
    set nmos [list $tail $unit $ncascode]
    set folded [expr {[gadsize::variant gm_cell] eq "folded"}]
    if {$folded} {
        set sink [mos sink top]
        lappend nmos $sink
    }
    set pmos [list $pcascode $load]

    set tap_width [rule tap_width]
    set tap_space [rule tap_space]
    set device_space [rule device_space]
    set unit_space [rule unit_space]
    set strip_width [rule strip_width]
    set track_width [rule track_width]
    set track_pitch [expr {$track_width + [rule track_space]}]
    set via_reach [expr {[rule via2_size] / 2.0 + [rule via_pad]}]
    set wire_reach [expr {max([rule via1_size] / 2.0 + [rule via_pad], $via_reach, $track_width / 2.0)}]

    # columns of the right half, mirrored for the left
    set unit_width [dict get $unit width]
    set inner [expr {$unit_space / 2.0}]
    set outer [expr {$inner + $unit_width + $unit_space}]
    set dummy [expr {$outer + $unit_width + $unit_space}]
    set tap_column [expr {max($dummy + $unit_width + $tap_space, \
        [dict get $resistor length] / 2.0 + [rule res_space] - ($tap_width - $strip_width) / 2.0)}]
    set ncascode_edge [expr {$tap_column + $tap_width + $tap_space}]
    set tail_edge [expr {$ncascode_edge + [dict get $ncascode width] + $device_space}]
    set nmos_half [expr {$tail_edge + [dict get $tail width]}]
    if {$folded} {
        set sink_edge [expr {$nmos_half + $device_space}]
        set sink_x [expr {$sink_edge + [dict get $sink width] / 2.0}]
        set nmos_half [expr {$sink_edge + [dict get $sink width]}]
    }

    set pcascode_edge [expr {$device_space / 2.0}]
    set load_edge [expr {$pcascode_edge + [dict get $pcascode width] + $device_space}]
    set pmos_half [expr {$load_edge + [dict get $load width]}]
    set ntap_edge [expr {$pmos_half + $tap_space}]
    set well_half [expr {$ntap_edge + $tap_width + [rule well_enclosure]}]
    set ring_edge [expr {max($nmos_half + [rule ring_space], $well_half + [rule well_space])}]
    set half [snap [expr {$ring_edge + $tap_width}]]
    set shift $half

    set inner_x [expr {$inner + $unit_width / 2.0}]
    set outer_x [expr {$outer + $unit_width / 2.0}]
    set dummy_x [expr {$dummy + $unit_width / 2.0}]
    set tap_x [expr {$tap_column + $tap_width / 2.0}]
    set ncascode_x [expr {$ncascode_edge + [dict get $ncascode width] / 2.0}]
    set tail_x [expr {$tail_edge + [dict get $tail width] / 2.0}]
    set pcascode_x [expr {$pcascode_edge + [dict get $pcascode width] / 2.0}]
    set load_x [expr {$load_edge + [dict get $load width] / 2.0}]

    # The output risers sit between the NMOS cascode and the PMOS cascode,
    # but never over the pair, whose drain tracks share their rows.
    set output_x [expr {max(($ncascode_edge + $pcascode_edge + [dict get $pcascode width]) / 2.0, \
        $outer + $unit_width + $via_reach + [rule track_space])}]
    set terminal_x [expr {([dict get $resistor pad_y0] + [dict get $resistor pad_y1]) / 2.0}]

    # Four tracks run along the NMOS row and two along the PMOS row, inside
    # the narrowest fingers where they fit. Otherwise they leave the row on
    # the side away from the gate contacts and the strips are extended.
    set nmos_w [min_of $nmos w]
    set row_pitch [expr {max($nmos_w / 4.0, $track_pitch)}]
    set band_bottom [expr {$nmos_w / 2.0 - 4 * $row_pitch}]
    set nmos_low [expr {min([min_of $nmos bottom], $band_bottom + 0.5 * $row_pitch - $wire_reach)}]
    set pmos_w [min_of $pmos w]
    set prow_pitch [expr {max($pmos_w / 2.0, $track_pitch)}]
    set pband_top [expr {-$pmos_w / 2.0 + 2 * $prow_pitch}]
    set pmos_high [expr {max([max_of $pmos top], $pband_top - 0.5 * $prow_pitch + $wire_reach)}]

    # rows from the bottom of the guard ring
    set rs_y [expr {$tap_width + [rule res_space] + [dict get $resistor width] / 2.0}]
    set rs_top [expr {max([dict get $resistor width] / 2.0, $wire_reach)}]
    set nmos_y [expr {$rs_y + $rs_top + [rule res_space] - $nmos_low}]

    # Folded, the pair drains take the outer two tracks, so that p1 and p2
    # are not neighbours, and beyond the tap column each side's cascode
    # source and output reuse them.
    set order {s1 s2 d1 d2}
    if {$folded} {
        set order {p1 s1 s2 p2}
    }
    foreach net $order k {0 1 2 3} {
        set row($net) [expr {$nmos_y + $band_bottom + ($k + 0.5) * $row_pitch}]
    }
    if {$folded} {
        set row(d1) $row(p1)
        set row(d2) $row(p1)
        set row(outn) $row(p2)
        set row(outp) $row(p2)
    } else {
        set row(outn) $row(d2)
        set row(outp) $row(d1)
    }

    set channel_y [expr {$nmos_y + [max_of $nmos top] + [rule channel_space] + $track_width / 2.0}]
    foreach net {inp inn vcn vbn vcmc} k {0 1 2 3 4} {
        set channel($net) [expr {$channel_y + $k * $track_pitch}]
    }
    set ntap_bottom [expr {$channel(vcmc) + $track_width / 2.0 + [rule channel_space]}]
    set pmos_y [expr {$ntap_bottom + $tap_width + $tap_space - [min_of $pmos bottom]}]
    set prow(p) [expr {$pmos_y - $pmos_w / 2.0 + 0.5 * $prow_pitch}]
    set prow(out) [expr {$pmos_y - $pmos_w / 2.0 + 1.5 * $prow_pitch}]
    set ntap_top [expr {$pmos_y + $pmos_high + $tap_space}]
    set well_bottom [expr {$ntap_bottom - [rule well_enclosure]}]
    set well_top [expr {$ntap_top + $tap_width + [rule well_enclosure]}]
    set height [expr {$well_top + [rule well_space] + $tap_width}]

    # guard ring and n-well taps
    set ring_y [expr {$tap_width / 2.0}]
    tap ptap -$half 0 $half $tap_width
    tap ptap -$half [expr {$height - $tap_width}] $half $height
    tap ptap -$half 0 [expr {-$ring_edge}] $height
    tap ptap $ring_edge 0 $half $height
    paint well -$well_half $well_bottom $well_half $well_top
    set ntap_outer [expr {$ntap_edge + $tap_width}]
    # the load gates cross the lower n-well tap
    set via_half [expr {[rule via1_size] / 2.0}]
    set crossings [list [list [expr {-$load_x - $via_half}] [expr {-$load_x + $via_half}]] \
        [list [expr {$load_x - $via_half}] [expr {$load_x + $via_half}]]]
    tap ntap -$ntap_outer $ntap_bottom $ntap_outer [expr {$ntap_bottom + $tap_width}] $crossings
    tap ntap -$ntap_outer $ntap_top $ntap_outer [expr {$ntap_top + $tap_width}]
    tap ntap -$ntap_outer $ntap_bottom [expr {-$ntap_edge}] [expr {$ntap_top + $tap_width}]
    tap ntap $ntap_edge $ntap_bottom $ntap_outer [expr {$ntap_top + $tap_width}]
    set vdd_y [expr {$ntap_top + $tap_width / 2.0}]

    # degeneration resistor, body across the cell
    place $resistor rs 0 $rs_y 90
    foreach side {-1 1} net {s1 s2} {
        set x [expr {$side * $terminal_x}]
        via 1 $x $rs_y
        landing $x $rs_y
        riser $x $rs_y $row($net)
    }

    # NMOS row: tail, cascode, tap column, dummy and the ABBA pair per side
    foreach side {-1 1} index {1 2} {
        set s [expr {$side == -1 ? "s1" : "s2"}]
        set d [expr {$side == -1 ? "d1" : "d2"}]
        set out [expr {$side == -1 ? "outn" : "outp"}]

        set x [expr {$side * $tail_x}]
        place $tail tail$index $x $nmos_y
        foreach strip [strips $tail $x 0] {
            drop $strip $ring_y [expr {$nmos_y - [dict get $tail w] / 2.0 + $strip_width}]
        }
        set vss_x [lindex [strips $tail $x 0] 0]
        lappend reach($s) {*}[strap $tail $x $nmos_y 1 $row($s)]
        lappend gates(vbn) [list $x [gate $tail $x $nmos_y]]

        set x [expr {$side * $ncascode_x}]
        place $ncascode ncascode$index $x $nmos_y
        lappend reach($d) {*}[strap $ncascode $x $nmos_y 0 $row($d)]
        lappend reach($out) {*}[strap $ncascode $x $nmos_y 1 $row($out)]
        lappend gates(vcn) [list $x [gate $ncascode $x $nmos_y]]

        if {$folded} {
            set x [expr {$side * $sink_x}]
            place $sink sink$index $x $nmos_y
            foreach strip [strips $sink $x 0] {
                drop $strip $ring_y [expr {$nmos_y - [dict get $sink w] / 2.0 + $strip_width}]
            }
            lappend reach($d) {*}[strap $sink $x $nmos_y 1 $row($d)]
            lappend gates(vbn) [list $x [gate $sink $x $nmos_y]]
        }

        set x [expr {$side * $tap_x}]
        tap ptap [expr {$x - $tap_width / 2.0}] [expr {$nmos_y - [dict get $unit w] / 2.0}] \
            [expr {$x + $tap_width / 2.0}] [expr {$nmos_y + [dict get $unit w] / 2.0}]
        set dummy_gate [expr {$nmos_y + [dict get $unit gate_y]}]
        drop $x $ring_y [expr {$dummy_gate + [rule gate_height] / 2.0}]

        # dummy: gate, source and drain to the tap column
        set x [expr {$side * $dummy_x}]
        place $unit dummy$index $x $nmos_y
        set ends [list [expr {$x + $side * [dict get $unit gate_x0]}] [expr {$side * $tap_x}]]
        gate_bar $unit {*}[lsort -real $ends] $nmos_y
        set far [expr {$x + $side * ([lindex [dict get $unit strips] 0] - $strip_width / 2.0)}]
        lassign [lsort -real [list $far [expr {$side * $tap_x}]]] x0 x1
        set bottom [expr {$nmos_y - [dict get $unit w] / 2.0}]
        paint metal1 $x0 [expr {$bottom - $strip_width}] $x1 [expr {$bottom + $strip_width}]

        foreach position {outer inner} net {1 2} {
            set x [expr {$side * [set ${position}_x]}]
            place $unit pair${net}_$index $x $nmos_y
            set drain [gadsize::pair_drain gm_cell $net]
            lappend reach($drain) {*}[strap $unit $x $nmos_y 0 $row($drain)]
            lappend reach(s$net) {*}[strap $unit $x $nmos_y 1 $row(s$net)]
        }
        set x [expr {$side * $outer_x}]
        set gate [gate $unit $x $nmos_y]
        lappend gates(inp) [list $x $gate]
        lappend gates(inn) [list [expr {$side * $inner_x}] $gate]

        set x [expr {$side * $output_x}]
        lappend reach($out) $x
        riser $x $row($out) $prow(out)
    }
    gate_bar $unit [expr {-$inner_x + [dict get $unit gate_x0]}] \
        [expr {$inner_x + [dict get $unit gate_x1]}] $nmos_y

    # Folded, both pair drain tracks span the whole pair, so that p1 and p2
    # cross the same strips. They rise to the PMOS row over the PMOS
    # cascodes, clear of the resistor's risers.
    if {$folded} {
        set pair_end [tcl::mathfunc::max {*}[lmap x [concat $reach(p1) $reach(p2)] {expr {abs($x)}}]]
        set clearance [expr {max([rule riser_width], 2 * $via_reach) + [rule track_space]}]
        set fold_x [expr {max(min($pcascode_x, $pair_end), $clearance / 2.0)}]
        if {abs($fold_x - $terminal_x) < $clearance} {
            set fold_x [expr {$terminal_x - $clearance}]
            if {$fold_x < $clearance / 2.0} {
                set fold_x [expr {$terminal_x + $clearance}]
            }
        }
        set fold_x [snap $fold_x]
        foreach net {p1 p2} side {-1 1} {
            lappend reach($net) -$pair_end $pair_end [expr {$side * $fold_x}]
            riser [expr {$side * $fold_x}] $row($net) $prow(p)
        }
    }

    # PMOS row: cascodes at the centre, loads outside
    foreach side {-1 1} index {1 2} {
        set p [expr {$side == -1 ? "p1" : "p2"}]
        set out [expr {$side == -1 ? "outn" : "outp"}]
        set p_reach {}
        set out_reach [list [expr {$side * $output_x}]]

        set x [expr {$side * $load_x}]
        place $load load$index $x $pmos_y
        foreach strip [strips $load $x 0] {
            drop $strip [expr {$pmos_y + [dict get $load w] / 2.0 - $strip_width}] $vdd_y
        }
        set vdd_x [lindex [strips $load $x 0] 0]
        lappend p_reach {*}[strap $load $x $pmos_y 1 $prow(p)]
        lappend gates(vcmc) [list $x [gate $load $x $pmos_y]]

        set x [expr {$side * $pcascode_x}]
        place $pcascode pcascode$index $x $pmos_y
        lappend p_reach {*}[strap $pcascode $x $pmos_y 0 $prow(p)]
        if {$folded} {
            lappend p_reach [expr {$side * $fold_x}]
        }
        lappend out_reach {*}[strap $pcascode $x $pmos_y 1 $prow(out)]
        track $prow(p) $p_reach
        track $prow(out) $out_reach
        label_at $p metal2 [expr {$side * ($load_edge - $device_space / 2.0)}] $prow(p)
        set out_end [tcl::mathfunc::max {*}[lmap x $out_reach {expr {abs($x)}}]]
        label_at $out metal2 [expr {$side * min($pcascode_edge + [dict get $pcascode width], \
            $out_end)}] $prow(out) 1
    }
    set vcp_y [gate_bar $pcascode [expr {-$pcascode_x + [dict get $pcascode gate_x0]}] \
        [expr {$pcascode_x + [dict get $pcascode gate_x1]}] $pmos_y]
    label_at vcp metal1 0 $vcp_y 1

    # tracks along the NMOS row
    foreach net {s1 s2 d1 d2 outn outp} {
        track $row($net) $reach($net)
    }
    if {$folded} {
        track $row(p1) $reach(p1)
        track $row(p2) $reach(p2)
    }
    set between [expr {$tap_column - $tap_space / 2.0}]
    foreach net {s1 d1 s2 d2} side {-1 -1 1 1} {
        set x $between
        if {$folded && $net in {d1 d2}} {
            set x [expr {$tail_edge - $device_space / 2.0}]
        }
        label_at $net metal2 [expr {$side * $x}] $row($net)
    }

    # gate channel between the rows
    set via_width [rule via1_size]
    foreach net {inp inn vcn vbn vcmc} {
        set xs {}
        foreach gate $gates($net) {
            lassign $gate x y
            drop $x $y $channel($net) $via_width
            via 1 $x $channel($net)
            lappend xs $x
        }
        if {$net in {inp inn}} {
            set xs [list [expr {-$outer_x}] $outer_x]
        }
        track $channel($net) $xs
        label_at $net metal2 0 $channel($net) 1
    }

    label_at vdd metal1 $vdd_x [expr {($pmos_y + [dict get $load w] / 2.0 + $ntap_top) / 2.0}] 1
    label_at vss metal1 $vss_x [expr {($tap_width + $nmos_y - [dict get $tail w] / 2.0) / 2.0}] 1

    # outputs
    file mkdir $directory
    set here [pwd]
    cd $directory
    writeall force gm_cell {*}[cellname list children gm_cell]
    gds write gm_cell
    cd $here
    return [list [expr {2 * $half}] $height]
}
