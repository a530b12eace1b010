# gm_cell layout: NMOS row over the degeneration resistor, PMOS row in an n-well

namespace eval gm_cell {
    namespace export rule snap paint_layer paint tap via stack riser strips place
    variable cell gm_cell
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
    set lower [expr {$half + [rule via_pad]}]
    set upper $lower
    if {[dict exists $::kit::magic_rules via${level}_pad]} {
        set upper [expr {$half + [rule via${level}_pad]}]
    }
    paint metal$level [expr {$x - $lower}] [expr {$y - $lower}] [expr {$x + $lower}] [expr {$y + $lower}]
    paint metal[expr {$level + 1}] [expr {$x - $upper}] [expr {$y - $upper}] \
        [expr {$x + $upper}] [expr {$y + $upper}]
    paint via$level [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Vias from metal from up to metal to at one point. Metals between two
# vias get a pad of the kit's least metal area.
proc gm_cell::stack {x y from to} {
    set half [expr {[rule stack_pad] / 2.0}]
    for {set level $from} {$level < $to} {incr level} {
        if {$level > $from} {
            paint metal$level [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        }
        via $level $x $y
    }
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

# Horizontal second-metal track through the given x positions, reaching
# past the outer ones by a via's pad (a second-level via's by default), and
# at least as long as the kit's least metal area needs.
proc gm_cell::track {y xs {reach ""}} {
    set half [expr {[rule track_width] / 2.0}]
    if {$reach eq ""} {
        set reach [expr {[rule via2_size] / 2.0 + [rule via_pad]}]
    }
    set xs [lsort -real $xs]
    set x0 [expr {[lindex $xs 0] - $reach}]
    set x1 [expr {[lindex $xs end] + $reach}]
    set short [expr {[rule metal_area] / [rule track_width] - ($x1 - $x0)}]
    if {$short > 0} {
        set x0 [expr {$x0 - $short / 2.0}]
        set x1 [expr {$x1 + $short / 2.0}]
    }
    paint metal2 $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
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

# Limits of one MOS or resistor role before anything is drawn: sizes on
# the kit's grid, no gate shorter than the kit draws or sizes, and no more
# fingers than the sizing allows.
proc gm_cell::check {role spec} {
    foreach key {w l} {
        set value [dict get $spec $key]
        if {abs($value - [snap $value]) > 1e-6} {
            error "gm_cell: $key of $role is $value um, off the $::kit::magic_grid um grid"
        }
    }
    if {[dict get $spec type] ni {nmos pmos}} {
        return $spec
    }
    set shortest [dict get $::kit::sizing shortest]
    if {[info exists ::kit::magic_mos_limits]} {
        set shortest [expr {max($shortest, [dict get $::kit::magic_mos_limits l])}]
    }
    set l [dict get $spec l]
    if {$l < $shortest - 1e-9} {
        error "gm_cell: the gate of $role is $l um long, shorter than the $shortest um that\
            $::kit::name draws"
    }
    set most [dict get $::kit::sizing max_fingers]
    set fingers [dict get $spec nf]
    if {$fingers > $most} {
        error "gm_cell: $role has $fingers fingers, more than the $most that $::kit::name allows"
    }
    return $spec
}

proc gm_cell::spec {role} {
    variable cell
    return [check $role [gadsize::device $cell $role]]
}

# Finger counts of the two units of a device split for common centroid,
# the larger first. An odd count leaves the units one finger apart.
proc gm_cell::halves {role fingers} {
    if {$fingers < 2} {
        error "gm_cell: $role needs at least 2 fingers to be split into two units, not $fingers"
    }
    set small [expr {$fingers / 2}]
    return [list [expr {$fingers - $small}] $small]
}

# Tracks of a row inside its narrowest fingers where they fit; otherwise
# they leave the row on the side away from the gate contacts, and the strips
# are extended. Side is the gate side (top or bottom). Returns the track
# pitch, the offset of the first track from the row's centre (the one
# nearest the side away from the gates) and the row's far edge.
proc gm_cell::band {devices count pitch reach side} {
    set w [min_of $devices w]
    set row_pitch [expr {max($w / double($count), $pitch)}]
    if {$side eq "top"} {
        set first [expr {$w / 2.0 - ($count - 0.5) * $row_pitch}]
        set edge [expr {min([min_of $devices bottom], $first - $reach)}]
    } else {
        set first [expr {-$w / 2.0 + ($count - 0.5) * $row_pitch}]
        set edge [expr {max([max_of $devices top], $first + $reach)}]
        set row_pitch [expr {-$row_pitch}]
    }
    return [list $row_pitch $first $edge]
}

# The least x from start on that keeps clearance from every point in
# points and from every span {x0 x1} in spans.
proc gm_cell::free_x {start clearance points {spans {}}} {
    set x $start
    for {set round 0} {$round <= [llength $points] + [llength $spans]} {incr round} {
        set moved 0
        foreach point $points {
            if {abs($x - $point) < $clearance - 1e-9} {
                set x [expr {$point + $clearance}]
                set moved 1
            }
        }
        foreach span $spans {
            lassign $span x0 x1
            if {$x > $x0 - $clearance + 1e-9 && $x < $x1 + $clearance - 1e-9} {
                set x [expr {$x1 + $clearance}]
                set moved 1
            }
        }
        if {!$moved} {
            return $x
        }
    }
    error "gm_cell: no free x from $start with $clearance um clearance"
}

# Widens the tracks of two nets on their own rows to mirror images of
# each other, so that both cross the same strips on opposite sides.
proc gm_cell::mirrored {first second} {
    set low [expr {min([tcl::mathfunc::min {*}$first], -[tcl::mathfunc::max {*}$second])}]
    set high [expr {max([tcl::mathfunc::max {*}$first], -[tcl::mathfunc::min {*}$second])}]
    return [list [concat $first $low $high] [concat $second [expr {-$high}] [expr {-$low}]]]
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

# Dummy tied to a rail: its strips joined to the gate bar by a plate of
# first metal and by a short across the far edge, and dropped to the rail
# at rail_y. A plate leaves no notch against the gate contacts.
proc gm_cell::tie {device x y rail_y} {
    set strip_width [rule strip_width]
    set strips [lmap strip [dict get $device strips] {expr {$x + $strip}}]
    set gate_y [expr {$y + [dict get $device gate_y]}]
    set sign [expr {[dict get $device gate_y] > 0 ? 1 : -1}]
    set near [expr {$y + $sign * ([dict get $device strip_half] - $strip_width)}]
    set far [expr {$y - $sign * [dict get $device w] / 2.0}]
    set x0 [expr {[lindex $strips 0] - $strip_width / 2.0}]
    set x1 [expr {[lindex $strips end] + $strip_width / 2.0}]
    gate_bar $device $x0 $x1 $y
    paint metal1 $x0 [expr {min($near, $gate_y)}] $x1 [expr {max($near, $gate_y)}]
    paint metal1 $x0 [expr {$far - $strip_width}] $x1 [expr {$far + $strip_width}]
    foreach strip $strips {
        drop $strip $far $rail_y
    }
}

proc gm_cell::build {directory {name gm_cell}} {
    variable shift
    variable cell $name

    drc off
    cellname create $cell
    load $cell
    set shift 0

    # devices
    set folded [expr {[gadsize::variant $cell] eq "folded"}]
    set roles {tail pair ncascode pcascode load}
    if {$folded} {
        lappend roles sink
    }
    foreach role $roles {
        spec $role
    }
    set pair_fingers [dict get [gadsize::device $cell pair] nf]
    if {$pair_fingers % 2} {
        error "gm_cell: the pair needs an even finger count for two units, not $pair_fingers"
    }
    set unit [mos pair top [expr {$pair_fingers / 2}]]
    lassign [halves tail [dict get [spec tail] nf]] big small
    set tail_big [mos tail top $big]
    set tail_small [mos tail top $small]
    lassign [halves load [dict get [spec load] nf]] big small
    set load_big [mos load bottom $big]
    set load_small [mos load bottom $small]
    set ncascode [mos ncascode top]
    set pcascode [mos pcascode bottom]
    set rs_spec [spec rs]
    if {[dict exists $rs_spec pieces] && [dict get $rs_spec pieces] != 1} {
        error "gm_cell: Rs comes in [dict get $rs_spec pieces] pieces, and gm_cell draws it in one"
    }
    set resistor [kit::magic_resistor [dict get $rs_spec w] [dict get $rs_spec l]]
    set cs_spec [spec cs]
    set capacitor [kit::magic_capacitor [dict get $cs_spec w] [dict get $cs_spec l]]
    set nmos [list $tail_big $tail_small $unit $ncascode]
    if {$folded} {
        set sink [mos sink top]
        lappend nmos $sink
    }
    set pmos [list $pcascode $load_big $load_small]

    set tap_width [rule tap_width]
    set tap_space [rule tap_space]
    set device_space [rule device_space]
    set unit_space [rule unit_space]
    set strip_width [rule strip_width]
    set track_width [rule track_width]
    set track_pitch [expr {$track_width + [rule track_space]}]
    set via_reach [expr {[rule via2_size] / 2.0 + [rule via_pad]}]
    set wire_reach [expr {max([rule via1_size] / 2.0 + [rule via_pad], $via_reach, $track_width / 2.0)}]
    set clearance [expr {max([rule riser_width], 2 * $via_reach, [rule stack_pad]) + [rule track_space]}]

    # NMOS columns of the right half, mirrored for the left: the ABBA pair
    # and its dummy, the tap column clear of the resistor, the cascode,
    # and the tails in common centroid between two dummies. A dummy on the
    # axis gives the inner drains the same neighbours as the outer ones.
    set unit_width [dict get $unit width]
    set inner [expr {$unit_width / 2.0 + $unit_space}]
    set outer [expr {$inner + $unit_width + $unit_space}]
    set dummy [expr {$outer + $unit_width + $unit_space}]
    set tap_column [expr {max($dummy + $unit_width + $tap_space, \
        [dict get $resistor length] / 2.0 + [rule res_space] - ($tap_width - $strip_width) / 2.0)}]
    set ncascode_edge [expr {$tap_column + $tap_width + $tap_space}]
    set tail_slot [dict get $tail_big width]
    set tail_dummy_width [dict get $tail_small width]
    set tail_dummy_inner [expr {$ncascode_edge + [dict get $ncascode width] + $device_space}]
    set tail_inner [expr {$tail_dummy_inner + $tail_dummy_width + $unit_space}]
    set tail_outer [expr {$tail_inner + $tail_slot + $unit_space}]
    set tail_dummy_outer [expr {$tail_outer + $tail_slot + $unit_space}]
    set nmos_half [expr {$tail_dummy_outer + $tail_dummy_width}]
    if {$folded} {
        set sink_edge [expr {$nmos_half + $device_space}]
        set sink_x [expr {$sink_edge + [dict get $sink width] / 2.0}]
        set nmos_half [expr {$sink_edge + [dict get $sink width]}]
    }

    # PMOS columns: loads in common centroid at the centre, a dummy, the cascode
    set load_slot [dict get $load_big width]
    set load_dummy_width [dict get $load_small width]
    set load_inner [expr {$unit_space / 2.0}]
    set load_outer [expr {$load_inner + $load_slot + $unit_space}]
    set load_dummy [expr {$load_outer + $load_slot + $unit_space}]
    set pcascode_edge [expr {$load_dummy + $load_dummy_width + $device_space}]
    set pmos_half [expr {$pcascode_edge + [dict get $pcascode width]}]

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
    set tail_dummy_inner_x [expr {$tail_dummy_inner + $tail_dummy_width / 2.0}]
    set tail_inner_x [expr {$tail_inner + $tail_slot / 2.0}]
    set tail_outer_x [expr {$tail_outer + $tail_slot / 2.0}]
    set tail_dummy_outer_x [expr {$tail_dummy_outer + $tail_dummy_width / 2.0}]
    set load_inner_x [expr {$load_inner + $load_slot / 2.0}]
    set load_outer_x [expr {$load_outer + $load_slot / 2.0}]
    set load_dummy_x [expr {$load_dummy + $load_dummy_width / 2.0}]
    set pcascode_x [expr {$pcascode_edge + [dict get $pcascode width] / 2.0}]

    # The outputs rise over the tap columns, clear of the pair and the resistor.
    set output_x $tap_x
    set terminal_x [expr {([dict get $resistor pad_y0] + [dict get $resistor pad_y1]) / 2.0}]

    # four tracks along the NMOS row, three along the PMOS row
    lassign [band $nmos 4 $track_pitch $wire_reach top] row_pitch row_first nmos_low
    lassign [band $pmos 3 $track_pitch $wire_reach bottom] prow_pitch prow_first pmos_high

    # rows from the bottom of the guard ring
    set rs_y [expr {$tap_width + [rule res_space] + [dict get $resistor width] / 2.0}]
    set rs_top [expr {max([dict get $resistor width] / 2.0, $wire_reach)}]
    set nmos_y [expr {$rs_y + $rs_top + [rule res_space] - $nmos_low}]

    # The drain tracks sit between the source tracks, so that each has one
    # source neighbour. Folded, the pair drains take the outer two tracks,
    # so that p1 and p2 are not neighbours, and beyond the tap column each
    # side's cascode source and output reuse them.
    set order {s1 d1 d2 s2}
    if {$folded} {
        set order {p1 s1 s2 p2}
    }
    foreach net $order k {0 1 2 3} {
        set row($net) [snap [expr {$nmos_y + $row_first + $k * $row_pitch}]]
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
    set band_y [expr {$nmos_y + $row_first + 1.5 * $row_pitch}]

    set channel_y [expr {$nmos_y + [max_of $nmos top] + [rule channel_space] + $track_width / 2.0}]
    set channels {inp inn vcn vbn vcp vcmc}
    foreach net $channels k {0 1 2 3 4 5} {
        set channel($net) [snap [expr {$channel_y + $k * $track_pitch}]]
    }
    set ntap_bottom [expr {$channel(vcmc) + $track_width / 2.0 + [rule channel_space]}]
    set pmos_y [expr {$ntap_bottom + $tap_width + $tap_space - [min_of $pmos bottom]}]
    foreach net {p1 out p2} k {0 1 2} {
        set prow($net) [snap [expr {$pmos_y + $prow_first + $k * $prow_pitch}]]
    }
    set ntap_top [expr {$pmos_y + $pmos_high + $tap_space}]
    set well_bottom [expr {$ntap_bottom - [rule well_enclosure]}]
    set well_top [expr {$ntap_top + $tap_width + [rule well_enclosure]}]
    set height [expr {$well_top + [rule well_space] + $tap_width}]

    # MIM capacitor over the pair, its plates joined to the source tracks
    # beside it: the top plate to s1 on the left, the bottom plate to s2 on
    # the right
    set bottom [rule mim_bottom]
    set top [expr {$bottom + 1}]
    lassign [dict get $capacitor plate] plate_x0 plate_y0 plate_x1 plate_y1
    lassign [dict get $capacitor capacitor] cap_x0 cap_y0 cap_x1 cap_y1
    set stack_half [expr {[rule stack_pad] / 2.0}]
    set bottom_x [snap [expr {$plate_x1 + [rule mim_bottom_space] + $stack_half}]]
    set top_x [snap [expr {$plate_x0 - [rule mim_top_space]}]]
    set metal_space [rule mim_metal_space]
    set keep_out [list [expr {-$top_x}] $bottom_x]
    set spans {}
    if {$bottom <= 3} {
        lappend spans [list 0 [expr {max(abs($cap_x0), abs($cap_x1)) + $metal_space}]]
        foreach x [list $terminal_x $output_x] {
            if {$x - [rule riser_width] / 2.0 < max(abs($cap_x0), abs($cap_x1)) + $metal_space} {
                error "gm_cell: a riser at $x um is too close to the MIM capacitor, which reaches\
                    [format %.3f [expr {max(abs($cap_x0), abs($cap_x1))}]] um"
            }
        }
    }
    foreach x $keep_out {
        if {abs($x - $terminal_x) < $clearance} {
            error "gm_cell: the MIM capacitor's connection at $x um meets the resistor's at $terminal_x um"
        }
    }

    # guard ring and n-well taps
    set ring_y [expr {$tap_width / 2.0}]
    tap ptap -$half 0 $half $tap_width
    tap ptap -$half [expr {$height - $tap_width}] $half $height
    tap ptap -$half 0 [expr {-$ring_edge}] $height
    tap ptap $ring_edge 0 $half $height
    paint well -$well_half $well_bottom $well_half $well_top
    set ntap_outer [expr {$ntap_edge + $tap_width}]
    # the PMOS gates cross the lower n-well tap
    set via_half [expr {[rule via1_size] / 2.0}]
    set crossings {}
    foreach x [list -$pcascode_x 0 $pcascode_x] {
        lappend crossings [list [expr {$x - $via_half}] [expr {$x + $via_half}]]
    }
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

    # NMOS row
    foreach side {-1 1} index {1 2} {
        set s [expr {$side == -1 ? "s1" : "s2"}]
        set d [expr {$side == -1 ? "d1" : "d2"}]
        set out [expr {$side == -1 ? "outn" : "outp"}]

        # tails: T2 inside and T1 outside on both sides, the larger unit
        # of an odd count on the left for T1 and on the right for T2
        set first [expr {$side == -1 ? $tail_small : $tail_big}]
        set second [expr {$side == -1 ? $tail_big : $tail_small}]
        set ends {}
        foreach device [list $first $second] position {inner outer} net {2 1} {
            set x [expr {$side * [set tail_${position}_x]}]
            place $device tail${net}_$index $x $nmos_y
            foreach strip [strips $device $x 0] {
                drop $strip $ring_y [expr {$nmos_y - [dict get $device w] / 2.0 + $strip_width}]
            }
            lappend reach(s$net) {*}[strap $device $x $nmos_y 1 $row(s$net)]
            lappend ends [expr {$x + [dict get $device gate_x0]}] [expr {$x + [dict get $device gate_x1]}]
        }
        set ends [lsort -real $ends]
        set gate [gate_bar $tail_big [lindex $ends 0] [lindex $ends end] $nmos_y]
        lappend gates(vbn) [list [expr {$side * ($tail_inner_x + $tail_outer_x) / 2.0}] $gate]
        if {$side == -1} {
            set vss_x [lindex [strips $second [expr {-$tail_outer_x}] 0] 0]
        }
        foreach position {inner outer} {
            set x [expr {$side * [set tail_dummy_${position}_x]}]
            place $tail_small tail_dummy${position}_$index $x $nmos_y
            tie $tail_small $x $nmos_y $ring_y
        }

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

        # pair dummy: gate, source and drain to the tap column
        set x [expr {$side * $dummy_x}]
        place $unit dummy$index $x $nmos_y
        set ends [list [expr {$x + $side * [dict get $unit gate_x0]}] [expr {$side * $tap_x}]]
        gate_bar $unit {*}[lsort -real $ends] $nmos_y
        set far [expr {$x + $side * ([lindex [dict get $unit strips] 0] - $strip_width / 2.0)}]
        lassign [lsort -real [list $far [expr {$side * $tap_x}]]] x0 x1
        set edge [expr {$nmos_y - [dict get $unit w] / 2.0}]
        paint metal1 $x0 [expr {$edge - $strip_width}] $x1 [expr {$edge + $strip_width}]

        foreach position {outer inner} net {1 2} {
            set x [expr {$side * [set ${position}_x]}]
            place $unit pair${net}_$index $x $nmos_y
            set drain [gadsize::pair_drain $cell $net]
            lappend reach($drain) {*}[strap $unit $x $nmos_y 0 $row($drain)]
            lappend reach(s$net) {*}[strap $unit $x $nmos_y 1 $row(s$net)]
        }
        foreach position {outer inner} net {inp inn} {
            set x [expr {$side * [set ${position}_x]}]
            lappend gates($net) [list $x [gate $unit $x $nmos_y]]
        }

        set x [expr {$side * $output_x}]
        lappend reach($out) $x
        riser $x $row($out) $prow(out)
    }
    place $unit dummy0 0 $nmos_y
    tie $unit 0 $nmos_y $ring_y

    # Folded, the pair drains rise to the PMOS row near the axis, clear of
    # the resistor's and the capacitor's connections.
    if {$folded} {
        set fold_x [snap [free_x [expr {$clearance / 2.0}] $clearance \
            [concat $keep_out $terminal_x] $spans]]
        foreach net {p1 p2} side {-1 1} {
            lappend reach($net) [expr {$side * $fold_x}]
            riser [expr {$side * $fold_x}] $row($net) $prow($net)
        }
    }

    # capacitor and its connections
    set cap_y [snap $band_y]
    place $capacitor cs 0 $cap_y
    paint metal$bottom $plate_x1 [expr {min($cap_y, $row(s2)) - $stack_half}] \
        [expr {$bottom_x + $stack_half}] [expr {max($cap_y, $row(s2)) + $stack_half}]
    stack $bottom_x $row(s2) 2 $bottom
    lappend reach(s2) $bottom_x
    set top_pad [rule via_pad]
    if {[dict exists $::kit::magic_rules via${bottom}_pad]} {
        set top_pad [rule via${bottom}_pad]
    }
    set top_half [expr {max([rule via${bottom}_size] / 2.0 + $top_pad, $stack_half)}]
    lassign [dict get $capacitor contact] contact_x0 contact_y0 contact_x1 contact_y1
    paint metal$top [expr {$top_x - $top_half}] [expr {$cap_y - $top_half}] \
        $contact_x0 [expr {$cap_y + $top_half}]
    paint metal$top [expr {$top_x - $top_half}] [expr {min($cap_y, $row(s1)) - $top_half}] \
        [expr {$top_x + $top_half}] [expr {max($cap_y, $row(s1)) + $top_half}]
    stack $top_x $row(s1) 2 $top
    lappend reach(s1) $top_x

    # PMOS row: loads in common centroid, L2 inside and L1 outside
    foreach side {-1 1} index {1 2} {
        set out [expr {$side == -1 ? "outn" : "outp"}]
        set first [expr {$side == -1 ? $load_small : $load_big}]
        set second [expr {$side == -1 ? $load_big : $load_small}]
        foreach device [list $first $second] position {inner outer} net {2 1} {
            set x [expr {$side * [set load_${position}_x]}]
            place $device load${net}_$index $x $pmos_y
            foreach strip [strips $device $x 0] {
                drop $strip [expr {$pmos_y + [dict get $device w] / 2.0 - $strip_width}] $vdd_y
            }
            lappend preach(p$net) {*}[strap $device $x $pmos_y 1 $prow(p$net)]
            lappend load_ends [expr {$x + [dict get $device gate_x0]}] [expr {$x + [dict get $device gate_x1]}]
        }
        if {$side == -1} {
            set vdd_x [lindex [strips $second [expr {-$load_outer_x}] 0] 0]
        }
        set x [expr {$side * $load_dummy_x}]
        place $load_small load_dummy$index $x $pmos_y
        tie $load_small $x $pmos_y $vdd_y

        set x [expr {$side * $pcascode_x}]
        place $pcascode pcascode$index $x $pmos_y
        lappend preach(p$index) {*}[strap $pcascode $x $pmos_y 0 $prow(p$index)]
        set out_reach [strap $pcascode $x $pmos_y 1 $prow(out)]
        lappend out_reach [expr {$side * $output_x}]
        lappend gates(vcp) [list $x [gate $pcascode $x $pmos_y]]
        track $prow(out) $out_reach
        set out_end [tcl::mathfunc::min {*}[lmap value $out_reach {expr {abs($value)}}]]
        label_at $out metal2 [expr {$side * $out_end}] $prow(out) 1
    }
    set load_ends [lsort -real $load_ends]
    set gate [gate_bar $load_big [lindex $load_ends 0] [lindex $load_ends end] $pmos_y]
    lappend gates(vcmc) [list 0 $gate]
    if {$folded} {
        lappend preach(p1) [expr {-$fold_x}]
        lappend preach(p2) $fold_x
    }
    lassign [mirrored $preach(p1) $preach(p2)] preach(p1) preach(p2)
    foreach net {p1 p2} side {-1 1} {
        track $prow($net) $preach($net)
        label_at $net metal2 [expr {$side * ($load_dummy - $unit_space / 2.0)}] $prow($net)
    }

    # tracks along the NMOS row
    lassign [mirrored $reach(s1) $reach(s2)] reach(s1) reach(s2)
    if {$folded} {
        lassign [mirrored $reach(p1) $reach(p2)] reach(p1) reach(p2)
        track $row(p1) $reach(p1)
        track $row(p2) $reach(p2)
    } else {
        lassign [mirrored $reach(d1) $reach(d2)] reach(d1) reach(d2)
    }
    foreach net {s1 s2 d1 d2 outn outp} {
        track $row($net) $reach($net)
    }
    set between [expr {$tail_dummy_inner - $device_space / 2.0}]
    foreach net {s1 s2} side {-1 1} {
        label_at $net metal2 [expr {$side * $between}] $row($net)
    }
    foreach net {d1 d2} side {-1 1} {
        set x [expr {$tap_column - $tap_space / 2.0}]
        if {$folded} {
            set x $between
        }
        label_at $net metal2 [expr {$side * $x}] $row($net)
    }

    # gate channel between the rows
    set via_width [rule via1_size]
    foreach net $channels {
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

    label_at vdd metal1 $vdd_x [expr {($pmos_y + [dict get $load_big w] / 2.0 + $ntap_top) / 2.0}] 1
    label_at vss metal1 $vss_x [expr {($tap_width + $nmos_y - [dict get $tail_big w] / 2.0) / 2.0}] 1

    # outputs
    file mkdir $directory
    set here [pwd]
    cd $directory
    writeall force $cell {*}[cellname list children $cell]
    gds write $cell
    cd $here
    return [list [expr {2 * $half}] $height]
}
