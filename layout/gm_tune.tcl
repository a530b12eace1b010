# gm_tune layout: pair segments over Rs, their steering cascodes or switches above, PMOS row and bit logic

source [file join [file dirname [info script]] gm_cell.tcl]

namespace eval gm_tune {
    namespace path ::gm_cell
    variable cell gmq_tune
    variable devices {}
    variable ports {outp outn inp inn vbn vcn vcp vcmc q0 q1 q2 q3 q4 vdd vss}
    variable most_fingers 48
    variable logic_roles {invn invp drvn drvp}
    variable bits {0 1 2 3 4}
}

# Limits of one role before anything is drawn: sizes on the kit's grid,
# gates no shorter than the kit sizes (the bit logic: no shorter than it
# draws), and no more fingers than this generator splits.
proc gm_tune::check {role spec} {
    variable most_fingers
    variable logic_roles
    foreach key {w l} {
        set value [dict get $spec $key]
        if {abs($value - [snap $value]) > 1e-6} {
            error "gm_tune: $key of $role is $value um, off the $::kit::magic_grid um grid"
        }
    }
    if {[dict get $spec type] ni {nmos pmos}} {
        return $spec
    }
    set drawn [dict get $::kit::magic_mos_limits l]
    set shortest [expr {max([dict get $::kit::sizing shortest], $drawn)}]
    if {$role in $logic_roles} {
        set shortest $drawn
    }
    set l [dict get $spec l]
    if {$l < $shortest - 1e-9} {
        error "gm_tune: the gate of $role is $l um long, shorter than the $shortest um that\
            $::kit::name allows for it"
    }
    set fingers [dict get $spec nf]
    if {$fingers > $most_fingers} {
        error "gm_tune: $role has $fingers fingers, more than the $most_fingers that gm_tune draws"
    }
    return $spec
}

# every role of a loaded cell, checked
proc gm_tune::specs {name} {
    set result {}
    dict for {role spec} [dict get $gadsize::params($name) devices] {
        dict set result $role [check $role $spec]
    }
    return $result
}

# Finger counts of the two halves of a split device, the larger first. A
# single finger stays whole in the first half.
proc gm_tune::split {fingers} {
    set small [expr {$fingers / 2}]
    return [list [expr {$fingers - $small}] $small]
}

# A generated device, shared by every use of the same size; none for
# an empty half
proc gm_tune::mos {spec fingers gate} {
    variable devices
    if {$fingers == 0} {
        return {}
    }
    set key [list [dict get $spec type] [dict get $spec w] [dict get $spec l] $fingers $gate]
    if {![dict exists $devices $key]} {
        dict set devices $key [kit::magic_mos {*}$key]
    }
    return [dict get $devices $key]
}

# Via from a strip of a short-gate device to second metal. The first-metal
# pad is narrowed across the strip so that it keeps its space to the
# neighbouring strip at the pitch of the shortest gates.
proc gm_tune::slim_via {device x y} {
    set x [snap $x]
    set y [snap $y]
    set strips [dict get $device strips]
    set pitch [expr {[lindex $strips 1] - [lindex $strips 0]}]
    set half [expr {[rule via1_size] / 2.0}]
    set pad [rule via_pad]
    set room [expr {$pitch - [rule strip_width] / 2.0 - [rule metal1_space] - $half}]
    set side [expr {max(0.0, min($pad, $room))}]
    paint metal1 [expr {$x - $half - $side}] [expr {$y - $half - $pad}] \
        [expr {$x + $half + $side}] [expr {$y + $half + $pad}]
    paint metal2 [expr {$x - $half - $pad}] [expr {$y - $half - $pad}] \
        [expr {$x + $half + $pad}] [expr {$y + $half + $pad}]
    paint via1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Strips of one parity extended to y, without vias
proc gm_tune::extend {device x centre parity y} {
    set end [expr {$centre + ($y > $centre ? 1 : -1) * [dict get $device strip_half]}]
    set xs [strips $device $x $parity]
    foreach strip $xs {
        drop $strip $end $y
    }
    return $xs
}

# strap of one strip of a logic device to a track at y
proc gm_tune::slim_strap {device x centre index y} {
    set strip [expr {$x + [lindex [dict get $device strips] $index]}]
    set end [expr {$centre + ($y > $centre ? 1 : -1) * [dict get $device strip_half]}]
    drop $strip $end $y
    slim_via $device $strip $y
    return $strip
}

# Dummy tied to a rail under one plate of first metal from its gate bar
# to a short across its far edge. On narrow fingers a plate and a short
# apart would leave a notch between them.
proc gm_tune::tie {device x y rail_y} {
    set strip_width [rule strip_width]
    set strips [lmap strip [dict get $device strips] {expr {$x + $strip}}]
    set sign [expr {[dict get $device gate_y] > 0 ? 1 : -1}]
    set far [expr {$y - $sign * [dict get $device w] / 2.0}]
    set x0 [expr {[lindex $strips 0] - $strip_width / 2.0}]
    set x1 [expr {[lindex $strips end] + $strip_width / 2.0}]
    set gate_y [gate_bar $device $x0 $x1 $y]
    set edge [expr {$far - $sign * $strip_width}]
    set bar [expr {$gate_y + $sign * [rule gate_height] / 2.0}]
    paint metal1 $x0 [expr {min($edge, $bar)}] $x1 [expr {max($edge, $bar)}]
    foreach strip $strips {
        drop $strip $far $rail_y
    }
}

# Port label on a second-metal track, between two of its vias, or on a
# stub beyond its last via where they sit too close
proc gm_tune::port_label {name xs y} {
    set reach [expr {max([rule via1_size], [rule via2_size]) / 2.0 + [rule via_pad]}]
    set xs [lsort -real -unique $xs]
    foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
        if {$b - $a > 2 * $reach + 0.2} {
            label_at $name metal2 [expr {($a + $b) / 2.0}] $y 1
            return
        }
    }
    set end [expr {[lindex $xs end] + $reach}]
    set half [expr {[rule track_width] / 2.0}]
    paint metal2 [expr {$end - 0.1}] [expr {$y - $half}] [expr {$end + 0.5}] [expr {$y + $half}]
    label_at $name metal2 [expr {$end + 0.3}] $y 1
}

# Pieces of Rs as sized, one where the entry names none. An odd count
# above one would leave the terminals at opposite ends of the row.
proc gm_tune::pieces {spec} {
    set count 1
    if {[dict exists $spec pieces]} {
        set count [dict get $spec pieces]
    }
    if {$count > 1 && $count % 2} {
        error "gm_tune: Rs comes in $count pieces; gm_tune draws one piece or an even count"
    }
    return $count
}

# Levels of a group of tracks, from first outwards by pitch
proc gm_tune::levels {names first pitch} {
    set result {}
    foreach name $names {
        dict set result $name [snap $first]
        set first [expr {$first + $pitch}]
    }
    return $result
}

proc gm_tune::build {directory name} {
    variable cell $name
    variable ports
    variable bits
    variable logic_roles
    set gm_cell::cell $name
    set gm_cell::ports $ports
    set gm_cell::shift 0

    drc off
    cellname create $cell
    load $cell

    set specs [specs $cell]
    set tap_width [rule tap_width]
    set tap_space [rule tap_space]
    set device_space [rule device_space]
    set unit_space [rule unit_space]
    set strip_width [rule strip_width]
    set track_width [rule track_width]
    set track_pitch [expr {$track_width + [rule track_space]}]
    set channel_space [rule channel_space]
    set via_width [rule via1_size]
    set via_half [expr {$via_width / 2.0}]
    set via_reach [expr {[rule via2_size] / 2.0 + [rule via_pad]}]
    set wire_reach [expr {max($via_half + [rule via_pad], $via_reach, $track_width / 2.0)}]
    set pad_half [expr {$via_half + [rule via_pad]}]
    set clearance [expr {max([rule riser_width], 2 * $via_reach, [rule stack_pad]) + [rule track_space]}]

    # Devices. Each segment is steered by NMOS cascodes, or in the folded
    # variant by PMOS switches, drawn in the same places over it.
    set folded [expr {[gadsize::variant $cell] eq "tuned_folded"}]
    set steer_role [expr {$folded ? "steer" : "casc"}]
    set logic_present [lmap role $logic_roles {
        if {![dict exists $specs $role]} continue
        set role
    }]
    foreach group {f 0 1 2 3 4} {
        set seg [dict get $specs seg$group]
        set steer [dict get $specs $steer_role$group]
        set whole($group) [expr {$group eq "0" || [dict get $seg nf] == 1}]
        if {$whole($group)} {
            set halves [list [dict get $seg nf] [dict get $seg nf]]
            set steer_halves [list [dict get $steer nf] [dict get $steer nf]]
        } else {
            set halves [split [dict get $seg nf]]
            set steer_halves [split [dict get $steer nf]]
        }
        foreach count $halves part {big small} {
            set segment($group,$part) [mos $seg $count bottom]
        }
        foreach count $steer_halves part {big small} {
            set steering($group,$part) [mos $steer $count top]
        }
    }
    set pair_dummy [mos [dict get $specs seg0] [dict get $specs seg0 nf] bottom]
    lassign [split [dict get $specs tail nf]] big small
    set tail_big [mos [dict get $specs tail] $big bottom]
    set tail_small [mos [dict get $specs tail] $small bottom]
    set tail_dummy [mos [dict get $specs tail] [expr {max($small, 1)}] bottom]
    lassign [split [dict get $specs load nf]] big small
    set load_big [mos [dict get $specs load] $big bottom]
    set load_small [mos [dict get $specs load] $small bottom]
    set load_dummy [mos [dict get $specs load] [expr {max($small, 1)}] bottom]
    set pcascode [mos [dict get $specs pcascode] [dict get $specs pcascode nf] bottom]
    foreach role $logic_present {
        set gate [expr {[dict get $specs $role type] eq "nmos" ? "top" : "bottom"}]
        set logic($role) [mos [dict get $specs $role] [dict get $specs $role nf] $gate]
    }
    foreach role $logic_present {
        if {[dict get $specs $role nf] != 1} {
            error "gm_tune: $role has [dict get $specs $role nf] fingers; the bit logic is drawn\
                with single fingers"
        }
    }

    # Pair columns from the axis outwards, the same on both sides. Segment
    # 0 has one finger group per side and straddles the axis, as does any
    # segment of a single finger. Every other group is split in halves, and
    # side 1 and side 2 take the inner and outer columns in turn, so each
    # side's centroid lies on the axis. The larger half of an odd split
    # goes left on side 1 and right on side 2, and a cascode of a single
    # finger stays in that half.
    set order {0 4 3 2 1 f}
    set slots {}
    foreach group $order index {0 1 2 3 4 5} {
        if {$whole($group)} {
            lappend slots [list $group {1 2}]
            continue
        }
        set inner [expr {$index % 2 ? 1 : 2}]
        set outer [expr {3 - $inner}]
        lappend slots [list $group [list $inner $inner]] [list $group [list $outer $outer]]
    }
    set column_edge [expr {$unit_space / 2.0}]
    set columns {}
    foreach slot $slots {
        lassign $slot group sides
        set width 0
        foreach part {big small} {
            set seg_width [dict get $segment($group,$part) width]
            set steer_width 0
            if {$steering($group,$part) ne ""} {
                set steer_width [dict get $steering($group,$part) width]
            }
            if {$group ne "f"} {
                set steer_width [expr {2 * $steer_width + $unit_space}]
            }
            set width [expr {max($width, $seg_width, $steer_width)}]
        }
        lappend columns [expr {$column_edge + $width / 2.0}]
        set column_edge [expr {$column_edge + $width + $unit_space}]
    }
    set pair_dummy_x [expr {$column_edge + [dict get $pair_dummy width] / 2.0}]
    set tail_edge [expr {$column_edge + [dict get $pair_dummy width] + $device_space}]
    set tail_slot [dict get $tail_big width]
    set tail_dummy_width [dict get $tail_dummy width]
    set tail_dummy_inner_x [expr {$tail_edge + $tail_dummy_width / 2.0}]
    set tail_inner_x [expr {$tail_edge + $tail_dummy_width + $unit_space + $tail_slot / 2.0}]
    set tail_outer_x [expr {$tail_inner_x + $tail_slot + $unit_space}]
    set tail_dummy_outer_x [expr {$tail_outer_x + $tail_slot / 2.0 + $unit_space + $tail_dummy_width / 2.0}]
    set nmos_half [expr {$tail_dummy_outer_x + $tail_dummy_width / 2.0}]

    # folded: a sink and the NMOS cascode over it beyond the tails, on each side
    if {$folded} {
        set sink [mos [dict get $specs sink] [dict get $specs sink nf] bottom]
        set ncascode [mos [dict get $specs ncascode] [dict get $specs ncascode nf] bottom]
        set sink_x [expr {$nmos_half + $device_space + [dict get $sink width] / 2.0}]
        set ncascode_x [expr {$sink_x + [dict get $sink width] / 2.0 + $unit_space \
            + [dict get $ncascode width] / 2.0}]
        set nmos_half [expr {$ncascode_x + [dict get $ncascode width] / 2.0}]
    }

    # PMOS columns: loads in common centroid at the centre, a dummy, the cascode
    set load_slot [dict get $load_big width]
    set load_dummy_width [dict get $load_dummy width]
    set load_inner_x [expr {$unit_space / 2.0 + $load_slot / 2.0}]
    set load_outer_x [expr {$load_inner_x + $load_slot + $unit_space}]
    set load_dummy_x [expr {$load_outer_x + $load_slot / 2.0 + $unit_space + $load_dummy_width / 2.0}]
    set pcascode_x [expr {$load_dummy_x + $load_dummy_width / 2.0 + $device_space \
        + [dict get $pcascode width] / 2.0}]
    set pmos_half [expr {$pcascode_x + [dict get $pcascode width] / 2.0}]

    # Degeneration resistor in the pieces that gadsize sized it for: one
    # across the cell, or an even count side by side and joined at
    # alternate ends, so that both terminals face the pair. The length of
    # a piece is snapped to the grid.
    set rs_spec [dict get $specs rs]
    set pieces [pieces $rs_spec]
    set piece [snap [expr {double([dict get $rs_spec l]) / $pieces}]]
    set resistor [kit::magic_resistor [dict get $rs_spec w] $piece]
    if {$pieces == 1} {
        set rs_pitch 0
        set terminal_x [expr {([dict get $resistor pad_y0] + [dict get $resistor pad_y1]) / 2.0}]
        set rs_half [expr {[dict get $resistor width] / 2.0}]
        set terminal_offset 0
        set rs_reach [expr {max($rs_half, $wire_reach)}]
    } else {
        set rs_pitch [expr {[dict get $resistor width] + [rule res_space]}]
        set terminal_x [expr {($pieces - 1) * $rs_pitch / 2.0}]
        set rs_half [expr {[dict get $resistor length] / 2.0}]
        set terminal_offset [expr {([dict get $resistor pad_y0] + [dict get $resistor pad_y1]) / 2.0}]
        set rs_reach [expr {max($rs_half, [dict get $resistor pad_y1] + $wire_reach)}]
    }

    # capacitor across Rs, over the pair on the axis
    set cs_spec [dict get $specs cs]
    set capacitor [kit::magic_capacitor [dict get $cs_spec w] [dict get $cs_spec l]]
    set bottom [rule mim_bottom]
    set top [expr {$bottom + 1}]
    lassign [dict get $capacitor plate] plate_x0 plate_y0 plate_x1 plate_y1
    lassign [dict get $capacitor capacitor] cap_x0 cap_y0 cap_x1 cap_y1
    set stack_half [expr {[rule stack_pad] / 2.0}]
    set bottom_x [snap [expr {$plate_x1 + [rule mim_bottom_space] + $stack_half}]]
    set top_x [snap [expr {$plate_x0 - [rule mim_top_space]}]]
    set keep_out [list [expr {-$top_x}] $bottom_x]
    set spans {}
    if {$bottom <= 3} {
        lappend spans [list 0 [expr {max(abs($cap_x0), abs($cap_x1)) + [rule mim_metal_space] \
            + [rule riser_width] / 2.0}]]
    }
    set rise_x [snap [free_x $terminal_x $clearance $keep_out $spans]]
    set output_start $pcascode_x
    if {$folded} {
        set output_start [expr {max($pcascode_x, $ncascode_x)}]
    }
    set output_x [snap [free_x $output_start $clearance $keep_out $spans]]

    # Folded, the switches' sources rise to the load nodes just beyond the
    # pair columns.
    if {$folded} {
        set fold_x [snap [free_x $column_edge $clearance \
            [concat $keep_out $rise_x $output_x] $spans]]
    }

    # bit logic: three inverters a bit (one when folded), each an NMOS over its PMOS
    set logic_width 0
    foreach role $logic_present {
        set logic_width [expr {max($logic_width, [dict get $logic($role) width])}]
    }
    set logic_pitch [expr {max($logic_width + $device_space, $clearance + $via_width)}]
    set vcn_x [expr {max($nmos_half, $pmos_half, $output_x + $clearance) + $device_space + $clearance / 2.0}]
    set logic_x [expr {$vcn_x + $clearance / 2.0 + $device_space + $logic_width / 2.0}]
    set stages {inv drive_straight drive_crossed}
    if {$folded} {
        set stages {inv}
    }
    foreach bit $bits {
        foreach stage $stages {
            set stage_x($bit,$stage) [snap $logic_x]
            set logic_x [expr {$logic_x + $logic_pitch}]
        }
    }
    set logic_end [expr {$logic_x - $logic_pitch + $logic_width / 2.0}]

    # wells and rings
    set ntap_left [expr {$pmos_half + $tap_space}]
    set ntap_right [expr {$logic_end + $tap_space}]
    set well_left [expr {$ntap_left + $tap_width + [rule well_enclosure]}]
    set well_right [expr {$ntap_right + $tap_width + [rule well_enclosure]}]
    set ring_left [expr {max($nmos_half + [rule ring_space], $well_left + [rule well_space], \
        $rise_x + $clearance)}]
    if {$folded} {
        set ring_left [expr {max($ring_left, $output_x + $clearance)}]
    }
    set ring_right [expr {max($logic_end + [rule ring_space], $well_right + [rule well_space])}]
    set left [snap [expr {$ring_left + $tap_width}]]
    set right [snap [expr {$ring_right + $tap_width}]]
    set gm_cell::shift $left

    # rows from the bottom of the ring
    set rs_y [expr {$tap_width + [rule res_space] + $rs_half}]
    set terminal_y [expr {$rs_y + $terminal_offset}]
    set rs_top [expr {$rs_y + $rs_reach}]
    set lower_tap [expr {$rs_top + [rule res_space]}]
    set lower_names {inp inn vbn}
    if {$folded} {
        lappend lower_names vcn
    }
    set level [levels $lower_names [expr {$lower_tap + $tap_width + $channel_space + $wire_reach}] \
        $track_pitch]
    set nmos [list $pair_dummy $tail_big $tail_dummy]
    foreach group {f 0 1 2 3 4} {
        lappend nmos $segment($group,big) $segment($group,small)
    }
    if {$folded} {
        lappend nmos $sink $ncascode
    }
    set nmos_y [expr {[dict get $level [lindex $lower_names end]] + $track_width / 2.0 + $channel_space \
        - [min_of $nmos bottom]}]

    # Band over the pair: sources first, then the segment drains that the
    # cascodes share, then the outputs between empty levels, and the
    # supply last. outn then sees the last drain track three levels away
    # and outp sees vss two levels away, which leaves their wiring within
    # a few per cent of each other. Folded, the outputs and the sinks'
    # drains only run beyond the tails, each side on the same level, and
    # the switches' sources take the levels over the drains.
    set drains {}
    foreach group [lrange $order 1 end] {
        lappend drains a1$group a2$group
    }
    set band_names [concat s1 s2 a0 $drains far near outn outp above vss]
    if {$folded} {
        set band_names [concat s1 s2 a0 $drains d out p1 p2 vss]
    }
    set band_first [expr {$nmos_y + [max_of $nmos top] + $channel_space + $track_width / 2.0}]
    set level [dict merge $level [levels $band_names $band_first $track_pitch]]
    dict set level a10 [dict get $level a0]
    dict set level a20 [dict get $level a0]
    if {$folded} {
        foreach net {d1 d2} {
            dict set level $net [dict get $level d]
        }
        foreach net {outn outp} {
            dict set level $net [dict get $level out]
        }
    }
    set band_top [expr {[dict get $level vss] + $track_width / 2.0}]

    set upper {}
    set switches {}
    foreach group {f 0 1 2 3 4} {
        foreach part {big small} {
            if {$steering($group,$part) ne ""} {
                lappend upper $steering($group,$part)
                lappend switches $steering($group,$part)
            }
        }
    }
    foreach role $logic_present {
        if {[dict get $specs $role type] eq "nmos"} {
            lappend upper $logic($role)
        }
    }
    set upper_y [expr {$band_top + $channel_space - [min_of $upper bottom]}]

    # Gate channel. Folded, the switch gates take both words across the
    # pair, and the fixed switches' gates a vss track of their own (low).
    if {$folded} {
        set channel_names {}
        foreach bit $bits {
            lappend channel_names q$bit qb$bit
        }
        lappend channel_names low vcp vcmc
    } else {
        set channel_names {vcn}
        foreach bit $bits {
            lappend channel_names gs$bit gx$bit
        }
        lappend channel_names vcp vcmc
    }
    set upper_tap [expr {$upper_y + [max_of $upper top] + $tap_space}]
    set channel_first [expr {$upper_tap + $tap_width + $channel_space + $wire_reach}]
    set level [dict merge $level [levels $channel_names $channel_first $track_pitch]]
    if {!$folded} {
        foreach bit $bits {
            dict set level q$bit [dict get $level vcp]
            dict set level qb$bit [dict get $level vcmc]
        }
    }

    set pmos [list $load_big $load_dummy $pcascode]
    foreach role $logic_present {
        if {[dict get $specs $role type] eq "pmos"} {
            lappend pmos $logic($role)
        }
    }
    set ntap_bottom [expr {[dict get $level vcmc] + $track_width / 2.0 + $channel_space}]
    set pmos_y [expr {$ntap_bottom + $tap_width + $tap_space - [min_of $pmos bottom]}]
    set pband_first [expr {$pmos_y + [max_of $pmos top] + $channel_space + $track_width / 2.0}]
    set plevel [levels {p1 out p2} $pband_first $track_pitch]
    set ntap_top [expr {[dict get $plevel p2] + $wire_reach + $tap_space}]
    set well_bottom [expr {$ntap_bottom - [rule well_enclosure]}]
    set well_top [expr {$ntap_top + $tap_width + [rule well_enclosure]}]
    set height [snap [expr {$well_top + [rule well_space] + $tap_width}]]
    set ring_y [expr {$tap_width / 2.0}]
    set vdd_y [expr {$ntap_top + $tap_width / 2.0}]

    # substrate ring and n-well
    tap ptap -$left 0 $right $tap_width
    tap ptap -$left [expr {$height - $tap_width}] $right $height
    tap ptap -$left 0 [expr {-$ring_left}] $height
    tap ptap $ring_right 0 $right $height
    paint well -$well_left $well_bottom $well_right $well_top

    # Folded, the switches sit in an n-well of their own over the pair,
    # joined to the PMOS row's well across the gate channel.
    if {$folded} {
        set switch_well_bottom [expr {$upper_y + [min_of $switches bottom] - [rule well_enclosure]}]
        set switch_well_half [expr {$column_edge + [rule well_enclosure]}]
        paint well -$switch_well_half $switch_well_bottom $switch_well_half $well_bottom
    }

    # degeneration resistor
    if {$pieces == 1} {
        place $resistor rs0 0 $rs_y 90
    }
    for {set k 0} {$pieces > 1 && $k < $pieces} {incr k} {
        set x [expr {$k * $rs_pitch - $terminal_x}]
        place $resistor rs$k $x $rs_y
        if {$k + 1 < $pieces} {
            set sign [expr {$k % 2 ? 1 : -1}]
            set y0 [expr {$rs_y + $sign * [dict get $resistor pad_y0]}]
            set y1 [expr {$rs_y + $sign * [dict get $resistor pad_y1]}]
            paint metal1 $x [expr {min($y0, $y1)}] [expr {$x + $rs_pitch}] [expr {max($y0, $y1)}]
        }
    }
    foreach side {-1 1} net {s1 s2} {
        set x [expr {$side * $terminal_x}]
        via 1 $x $terminal_y
        landing $x $terminal_y
        if {$rise_x != $terminal_x} {
            track $terminal_y [list $x [expr {$side * $rise_x}]]
        }
        riser [expr {$side * $rise_x}] $terminal_y [dict get $level $net]
        lappend reach($net) [expr {$side * $rise_x}]
    }

    # pair segments and their cascodes
    foreach side {-1 1} {
        foreach slot $slots centre $columns {
            lassign $slot group sides
            set half [expr {$side == -1 ? 1 : 2}]
            set owner [lindex $sides [expr {$half - 1}]]
            if {$whole($group)} {
                set part big
            } else {
                set part [expr {($owner == 1) == ($side == -1) ? "big" : "small"}]
            }
            set x [expr {$side * $centre}]
            set input [expr {$owner == 1 ? "inp" : "inn"}]
            set drain a$owner$group
            set device $segment($group,$part)
            place $device seg${group}_${owner}_$half $x $nmos_y
            set drain_y [dict get $level $drain]
            set joined [strap $device $x $nmos_y 0 $drain_y]
            lappend reach($drain) {*}$joined
            lappend reach(s$owner) {*}[strap $device $x $nmos_y 1 [dict get $level s$owner]]
            set gate_y [gate $device $x $nmos_y]
            drop $x $gate_y [dict get $level $input] $via_width
            via 1 $x [dict get $level $input]
            lappend reach($input) $x

            # straight and crossed cascodes or switches, mirrored on the left
            if {$folded} {
                set straight p$owner
                set crossed p[expr {3 - $owner}]
                set fixed_gate low
                set straight_gate qb$group
                set crossed_gate q$group
            } else {
                set straight [expr {$owner == 1 ? "outn" : "outp"}]
                set crossed [expr {$owner == 1 ? "outp" : "outn"}]
                set fixed_gate vcn
                set straight_gate gs$group
                set crossed_gate gx$group
            }
            if {$group eq "f"} {
                set stack [list [list $fixed_gate $straight]]
            } else {
                set stack [list [list $straight_gate $straight] [list $crossed_gate $crossed]]
            }
            set device $steering($group,$part)
            if {$device eq ""} {
                set stack {}
            }
            set count [llength $stack]
            set k 0
            foreach entry $stack {
                lassign $entry gate_net out
                set span [expr {$count * [dict get $device width] + ($count - 1) * $unit_space}]
                set offset [expr {-$span / 2.0 + ($k + 0.5) * [dict get $device width] + $k * $unit_space}]
                set cx [expr {$x + $side * $offset}]
                place $device casc${group}_${owner}_${half}_$k $cx $upper_y
                lappend joined {*}[extend $device $cx $upper_y 0 $drain_y]
                lappend reach($out) {*}[strap $device $cx $upper_y 1 [dict get $level $out]]
                set gate_y [gate $device $cx $upper_y]
                drop $cx $gate_y [dict get $level $gate_net] $via_width
                lappend upper_crossings $cx
                via 1 $cx [dict get $level $gate_net]
                lappend reach($gate_net) $cx
                incr k
            }

            # The segment's drains and the strips over it meet on a bar of
            # first metal, and only the segment's strips take vias, because
            # vias from above and below would crowd each other.
            set joined [lsort -real $joined]
            paint metal1 [expr {[lindex $joined 0] - $pad_half}] [expr {$drain_y - $pad_half}] \
                [expr {[lindex $joined end] + $pad_half}] [expr {$drain_y + $pad_half}]
        }
    }

    # pair dummies, and the tails in common centroid between two dummies:
    # T2 inside and T1 outside, the larger half of an odd count on the
    # left for T1 and on the right for T2
    set vss_y [dict get $level vss]
    foreach side {-1 1} index {1 2} {
        set x [expr {$side * $pair_dummy_x}]
        place $pair_dummy pair_dummy$index $x $nmos_y
        tie $pair_dummy $x $nmos_y $vss_y
        foreach parity {0 1} {
            foreach strip [strips $pair_dummy $x $parity] {
                via 1 $strip $vss_y
            }
        }
        set first [expr {$side == -1 ? $tail_small : $tail_big}]
        set second [expr {$side == -1 ? $tail_big : $tail_small}]
        foreach device [list $first $second] position {inner outer} net {2 1} {
            if {$device eq ""} {
                continue
            }
            set x [expr {$side * [set tail_${position}_x]}]
            place $device tail${net}_$index $x $nmos_y
            strap $device $x $nmos_y 0 $vss_y
            lappend reach(s$net) {*}[strap $device $x $nmos_y 1 [dict get $level s$net]]
            set gate_y [gate $device $x $nmos_y]
            drop $x $gate_y [dict get $level vbn] $via_width
            via 1 $x [dict get $level vbn]
            lappend reach(vbn) $x
        }
        foreach position {inner outer} {
            set x [expr {$side * [set tail_dummy_${position}_x]}]
            place $tail_dummy tail_dummy${position}_$index $x $nmos_y
            tie $tail_dummy $x $nmos_y $vss_y
            foreach parity {0 1} {
                foreach strip [strips $tail_dummy $x $parity] {
                    via 1 $strip $vss_y
                }
            }
        }
    }

    # Folded output stacks, each side the mirror image of the other. With
    # an odd finger count that swaps the strips that take source and drain.
    if {$folded} {
        foreach side {-1 1} index {1 2} {
            set out [expr {$side == -1 ? "outn" : "outp"}]
            set net d$index
            set x [expr {$side * $sink_x}]
            set drain [expr {$side == -1 && [dict get $specs sink nf] % 2 ? 0 : 1}]
            place $sink sink$index $x $nmos_y
            strap $sink $x $nmos_y [expr {1 - $drain}] $vss_y
            lappend reach($net) {*}[strap $sink $x $nmos_y $drain [dict get $level $net]]
            set gate_y [gate $sink $x $nmos_y]
            drop $x $gate_y [dict get $level vbn] $via_width
            via 1 $x [dict get $level vbn]
            lappend reach(vbn) $x

            set x [expr {$side * $ncascode_x}]
            set drain [expr {$side == -1 && [dict get $specs ncascode nf] % 2 ? 0 : 1}]
            place $ncascode ncascode$index $x $nmos_y
            lappend reach($net) {*}[strap $ncascode $x $nmos_y [expr {1 - $drain}] [dict get $level $net]]
            lappend reach($out) {*}[strap $ncascode $x $nmos_y $drain [dict get $level $out]]
            set gate_y [gate $ncascode $x $nmos_y]
            drop $x $gate_y [dict get $level vcn] $via_width
            via 1 $x [dict get $level vcn]
            lappend reach(vcn) $x
        }
    }

    # capacitor over the pair, its plates joined to the source tracks
    set cap_y [snap [expr {($band_first + $band_top) / 2.0}]]
    set s1_y [dict get $level s1]
    set s2_y [dict get $level s2]
    place $capacitor cs 0 $cap_y
    paint metal$bottom $plate_x1 [expr {min($cap_y, $s2_y) - $stack_half}] \
        [expr {$bottom_x + $stack_half}] [expr {max($cap_y, $s2_y) + $stack_half}]
    stack $bottom_x $s2_y 2 $bottom
    lappend reach(s2) $bottom_x
    set top_pad [rule via_pad]
    if {[dict exists $::kit::magic_rules via${bottom}_pad]} {
        set top_pad [rule via${bottom}_pad]
    }
    set top_half [expr {max([rule via${bottom}_size] / 2.0 + $top_pad, $stack_half)}]
    lassign [dict get $capacitor contact] contact_x0 contact_y0 contact_x1 contact_y1
    paint metal$top [expr {$top_x - $top_half}] [expr {$cap_y - $top_half}] \
        $contact_x0 [expr {$cap_y + $top_half}]
    paint metal$top [expr {$top_x - $top_half}] [expr {min($cap_y, $s1_y) - $top_half}] \
        [expr {$top_x + $top_half}] [expr {max($cap_y, $s1_y) + $top_half}]
    stack $top_x $s1_y 2 $top
    lappend reach(s1) $top_x

    # PMOS row: loads in common centroid, L2 inside and L1 outside
    set via_crossings {}
    foreach side {-1 1} index {1 2} {
        set out [expr {$side == -1 ? "outn" : "outp"}]
        set first [expr {$side == -1 ? $load_small : $load_big}]
        set second [expr {$side == -1 ? $load_big : $load_small}]
        foreach device [list $first $second] position {inner outer} net {2 1} {
            if {$device eq ""} {
                continue
            }
            set x [expr {$side * [set load_${position}_x]}]
            place $device load${net}_$index $x $pmos_y
            foreach strip [strips $device $x 0] {
                drop $strip [expr {$pmos_y + [dict get $device w] / 2.0 - $strip_width}] $vdd_y
            }
            lappend preach(p$net) {*}[strap $device $x $pmos_y 1 [dict get $plevel p$net]]
            set gate_y [gate $device $x $pmos_y]
            drop $x $gate_y [dict get $level vcmc] $via_width
            via 1 $x [dict get $level vcmc]
            lappend reach(vcmc) $x
            lappend via_crossings $x
        }
        set x [expr {$side * $load_dummy_x}]
        place $load_dummy load_dummy$index $x $pmos_y
        tie $load_dummy $x $pmos_y $vdd_y

        set x [expr {$side * $pcascode_x}]
        place $pcascode pcascode$index $x $pmos_y
        lappend preach(p$index) {*}[strap $pcascode $x $pmos_y 0 [dict get $plevel p$index]]
        set out_reach [strap $pcascode $x $pmos_y 1 [dict get $plevel out]]
        lappend out_reach [expr {$side * $output_x}]
        track [dict get $plevel out] $out_reach
        set output_reach($out) $out_reach
        set gate_y [gate $pcascode $x $pmos_y]
        drop $x $gate_y [dict get $level vcp] $via_width
        via 1 $x [dict get $level vcp]
        lappend reach(vcp) $x
        lappend via_crossings $x

        # output riser from the NMOS cascodes' drains
        riser [expr {$side * $output_x}] [dict get $level $out] [dict get $plevel out]
        lappend reach($out) [expr {$side * $output_x}]
    }
    if {$folded} {
        foreach net {p1 p2} side {-1 1} {
            set x [expr {$side * $fold_x}]
            riser $x [dict get $level $net] [dict get $plevel $net]
            lappend reach($net) $x
            lappend preach($net) $x
        }
    }
    lassign [mirrored $preach(p1) $preach(p2)] preach(p1) preach(p2)
    foreach net {p1 p2} side {-1 1} {
        track [dict get $plevel $net] $preach($net)
        label_at $net metal2 [expr {$side * ($load_dummy_x - $load_dummy_width / 2.0 - $unit_space / 2.0)}] \
            [dict get $plevel $net]
    }

    # bit logic: an inverter from vdd, then the straight and crossed gate
    # drivers from vcn
    set nmos_role {inv invn drive_straight drvn drive_crossed drvn}
    set pmos_role {inv invp drive_straight drvp drive_crossed drvp}
    set vcn_reach [list $vcn_x]
    foreach bit $bits {
        set wiring [list inv [list q$bit qb$bit vdd] drive_straight [list qb$bit gs$bit vcn] \
            drive_crossed [list q$bit gx$bit vcn]]
        foreach stage $stages {
            lassign [dict get $wiring $stage] input output supply
            set x $stage_x($bit,$stage)
            set n $logic([dict get $nmos_role $stage])
            set p $logic([dict get $pmos_role $stage])
            place $n ${stage}_n$bit $x $upper_y
            place $p ${stage}_p$bit $x $pmos_y
            slim_strap $n $x $upper_y 0 $vss_y
            set drain_x [slim_strap $n $x $upper_y 1 [dict get $level a0]]
            slim_strap $p $x $pmos_y 1 [dict get $plevel out]
            landing $drain_x [dict get $level a0]
            landing $drain_x [dict get $plevel out]
            if {$supply eq "vdd"} {
                set strip [expr {$x + [lindex [dict get $p strips] 0]}]
                drop $strip [expr {$pmos_y + [dict get $p strip_half]}] $vdd_y
            } else {
                lappend vcn_reach [slim_strap $p $x $pmos_y 0 [dict get $plevel p1]]
            }
            set low [gate $n $x $upper_y]
            set high [gate $p $x $pmos_y]
            drop $x $low $high $via_width
            lappend upper_crossings $x
            via 1 $x [dict get $level $input]
            lappend reach($input) $x
            lappend via_crossings $x
            riser $drain_x [dict get $level a0] [dict get $plevel out]
            via 2 $drain_x [dict get $level $output]
            lappend reach($output) $drain_x
        }
    }
    if {!$folded} {
        track [dict get $plevel p1] $vcn_reach
        riser $vcn_x [dict get $level vcn] [dict get $plevel p1]
        lappend reach(vcn) $vcn_x
    }

    # Substrate taps under and over the NMOS rows keep every NMOS within
    # the kit's latch-up distance of a tap. The cascode gates cross the
    # upper one.
    set crossings [lmap x $upper_crossings {list [expr {$x - $via_half}] [expr {$x + $via_half}]}]
    tap ptap -$left $lower_tap $right [expr {$lower_tap + $tap_width}]
    if {$folded} {
        # an n-well tap over the switches, and substrate on either side
        set gap [expr {$switch_well_half + [rule well_space]}]
        foreach piece [list [list ntap -$column_edge $column_edge] [list ptap -$left -$gap] \
                [list ptap $gap $right]] {
            lassign $piece type x0 x1
            set clear [lmap span $crossings {
                if {[lindex $span 1] < $x0 || [lindex $span 0] > $x1} continue
                set span
            }]
            tap $type $x0 $upper_tap $x1 [expr {$upper_tap + $tap_width}] $clear
        }
    } else {
        tap ptap -$left $upper_tap $right [expr {$upper_tap + $tap_width}] $crossings
    }

    # n-well taps, the lower one crossed by the gates
    set crossings [lmap x $via_crossings {list [expr {$x - $via_half}] [expr {$x + $via_half}]}]
    set ntap_outer_left [expr {$ntap_left + $tap_width}]
    set ntap_outer_right [expr {$ntap_right + $tap_width}]
    tap ntap -$ntap_outer_left $ntap_bottom $ntap_outer_right [expr {$ntap_bottom + $tap_width}] $crossings
    tap ntap -$ntap_outer_left $ntap_top $ntap_outer_right [expr {$ntap_top + $tap_width}]
    tap ntap -$ntap_outer_left $ntap_bottom [expr {-$ntap_left}] [expr {$ntap_top + $tap_width}]
    tap ntap $ntap_right $ntap_bottom $ntap_outer_right [expr {$ntap_top + $tap_width}]

    # tracks, with pairs of nets mirrored about the axis
    set pairs [concat s1 s2 outn outp {*}[lmap group [lrange $order 1 end] {list a1$group a2$group}]]
    if {$folded} {
        lappend pairs d1 d2 p1 p2
    }
    foreach {one two} $pairs {
        lassign [mirrored $reach($one) $reach($two)] reach($one) reach($two)
    }
    # The gate tracks that run to the bit logic cross the outp riser, so
    # they reach as far past the outn riser.
    foreach net [lrange $channel_names 0 end-2] {
        lappend reach($net) [expr {-$output_x - $clearance}]
    }
    lappend reach(vss) [expr {-$ring_left - $tap_width / 2.0}] [expr {$ring_right + $tap_width / 2.0}]
    foreach x [lrange $reach(vss) end-1 end] {
        via 1 $x $vss_y
    }
    if {$folded} {
        foreach x [lrange $reach(vss) end-1 end] {
            via 1 $x [dict get $level low]
            lappend reach(low) $x
        }
    }
    foreach net [array names reach] {
        track [dict get $level $net] $reach($net)
    }
    foreach net {s1 s2} side {-1 1} {
        label_at $net metal2 [expr {$side * ($tail_edge - $device_space / 2.0)}] [dict get $level $net]
    }
    if {$folded} {
        foreach net {d1 d2} side {-1 1} {
            label_at $net metal2 [expr {$side * ($sink_x + $ncascode_x) / 2.0}] [dict get $level $net]
        }
    }

    # ports
    foreach net {inp inn vbn vcn vcp vcmc} {
        port_label $net $reach($net) [dict get $level $net]
    }
    foreach bit $bits {
        port_label q$bit $reach(q$bit) [dict get $level q$bit]
    }
    foreach net {outn outp} {
        port_label $net $output_reach($net) [dict get $plevel out]
    }

    # supplies on the edge of the tap metal, clear of its contacts
    set edge [expr {$strip_width / 2.0 - 0.01}]
    label_at vdd metal1 0 [expr {$vdd_y + $edge}] 1
    label_at vss metal1 0 [expr {$ring_y + $edge}] 1

    file mkdir $directory
    set here [pwd]
    cd $directory
    writeall force $cell {*}[cellname list children $cell]
    gds write $cell
    cd $here
    return [list [expr {$left + $right}] $height]
}
