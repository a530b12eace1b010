# bank layout: one column per MIM, T-switches of each branch under its capacitor

# gm_cell's drawing procedures, drawn here with no shift
source [file join [file dirname [info script]] gm_cell.tcl]

namespace eval bank {
    namespace import ::gm_cell::rule ::gm_cell::snap ::gm_cell::paint_layer ::gm_cell::paint \
        ::gm_cell::tap ::gm_cell::via ::gm_cell::stack ::gm_cell::riser ::gm_cell::strips ::gm_cell::place

    variable cell bank
    variable ports {node fcal0 fcal1 fcal2 fcal3 fcal4 vdd vss}
    variable generated {}

    # The node bus and its taps are drawn 2 um wide, which also meets
    # SG13G2's TopMetal1 minimum of 1.64 um.
    variable node_width 2.0

    # The fixed plates and the switch sources return to a 3 um fourth-metal
    # vss bus, because a second-metal track across the cell adds tens of
    # ohms in series with the far capacitors.
    variable vss_level 4
    variable vss_width 3.0
}

# gm_cell's second-metal track, ending far enough for a via of either level
proc bank::track {y xs} {
    gm_cell::track $y $xs [expr {max([rule via1_size], [rule via2_size]) / 2.0 + [rule via_pad]}]
}

# vertical first-metal wire
proc bank::drop {x y0 y1 width} {
    set half [expr {$width / 2.0}]
    paint metal1 [expr {$x - $half}] [expr {min($y0, $y1)}] [expr {$x + $half}] [expr {max($y0, $y1)}]
}

# Vias from the strips of one parity to a track at y; returns their x.
# The first-metal pad grows along the strip only, because short gates put
# the strips too close for a square pad.
proc bank::strap {device x parity y} {
    set xs [strips $device $x $parity]
    set half [expr {[rule via1_size] / 2.0}]
    set pad [expr {$half + [rule via_pad]}]
    foreach strip $xs {
        set strip [snap $strip]
        set y [snap $y]
        paint metal1 [expr {$strip - $half}] [expr {$y - $pad}] [expr {$strip + $half}] [expr {$y + $pad}]
        paint metal2 [expr {$strip - $pad}] [expr {$y - $pad}] [expr {$strip + $pad}] [expr {$y + $pad}]
        paint via1 [expr {$strip - $half}] [expr {$y - $half}] [expr {$strip + $half}] [expr {$y + $half}]
    }
    return $xs
}

# Via from the drains of a pull-up placed at (x, y) to second metal; returns
# the via's y. A finger too short for the via's pad, or for the kit's least
# metal area under it, takes the via just below its contact, on a pad that
# reaches down to that area, because the gate contacts above leave no room
# for a pad there.
proc bank::drain_via {device x y} {
    set half [expr {[rule via1_size] / 2.0}]
    set reach [expr {$half + [rule via_pad]}]
    set strip_half [dict get $device strip_half]
    if {$strip_half >= $reach - 1e-9 && 4 * $strip_half * $reach >= [rule metal_area] - 1e-9} {
        strap $device $x 1 $y
        return $y
    }
    set top [expr {$y + $strip_half}]
    set via_y [snap [expr {$top - $reach}]]
    set bottom [expr {$top - max(2 * $reach, [rule metal_area] / (2 * $reach))}]
    foreach strip [strips $device $x 1] {
        set strip [snap $strip]
        paint metal1 [expr {$strip - $reach}] $bottom [expr {$strip + $reach}] $top
        paint metal2 [expr {$strip - $reach}] [expr {$via_y - $reach}] [expr {$strip + $reach}] [expr {$via_y + $reach}]
        paint via1 [expr {$strip - $half}] [expr {$via_y - $half}] [expr {$strip + $half}] [expr {$via_y + $half}]
    }
    return $via_y
}

# gate bar over every finger of a device placed at x
proc bank::gate_bar {device x y} {
    set half [expr {[rule gate_height] / 2.0}]
    paint metal1 [expr {$x + [dict get $device gate_x0]}] [expr {$y - $half}] \
        [expr {$x + [dict get $device gate_x1]}] [expr {$y + $half}]
}

proc bank::label_at {name layer x y} {
    variable ports
    set x [format %.3fum [snap $x]]
    set y [format %.3fum [snap $y]]
    box values $x $y $x $y
    label $name c [dict get $::kit::magic_layers $layer]
    port make [expr {[lsearch -exact $ports $name] + 1}]
}

# Sizes of one role, checked against the kit's grid and, for a MIM, the
# sides that its generator draws
proc bank::spec {role} {
    variable cell
    set spec [gadsize::device $cell $role]
    foreach key {w l} {
        set value [dict get $spec $key]
        if {abs($value - [snap $value]) > 1e-6} {
            error "bank: $key of $role is $value um, off the $::kit::magic_grid um grid"
        }
    }
    if {[dict get $spec type] eq "mim"} {
        lassign [dict get $::kit::sizing mim_side] least most
        foreach key {w l} {
            set value [dict get $spec $key]
            if {$value < $least - 1e-9 || $value > $most + 1e-9} {
                error "bank: $key of $role is $value um, outside the $least to $most um\
                    that the $::kit::name MIM generator draws"
            }
        }
    }
    return $spec
}

# Generated cells, one for each size
proc bank::device {role {gate both}} {
    variable generated
    set spec [spec $role]
    set type [dict get $spec type]
    if {$type eq "mim"} {
        set key [list mim [dict get $spec w] [dict get $spec l]]
    } else {
        set key [list $type [dict get $spec w] [dict get $spec l] [dict get $spec nf] $gate]
    }
    if {![dict exists $generated $key]} {
        if {$type eq "mim"} {
            dict set generated $key [kit::magic_capacitor {*}[lrange $key 1 end]]
        } else {
            dict set generated $key [kit::magic_mos {*}$key]
        }
    }
    return [dict get $generated $key]
}

# MIM squares of branch k: c4 is two squares of c3's size in parallel,
# because one square of its size passes the kits' largest MIM side
proc bank::squares {k} {
    return [expr {$k == 4 ? 2 : 1}]
}

proc bank::plate_size {capacitor} {
    lassign [dict get $capacitor plate] x0 y0 x1 y1
    return [list [expr {$x1 - $x0}] [expr {$y1 - $y0}]]
}

# Positions across a span at a pitch, centred, at least one
proc bank::spread {x0 x1 pitch} {
    set count [expr {max(1, int(floor(($x1 - $x0) / $pitch)) + 1)}]
    set start [expr {($x0 + $x1) / 2.0 - ($count - 1) * $pitch / 2.0}]
    set result {}
    for {set k 0} {$k < $count} {incr k} {
        lappend result [snap [expr {$start + $k * $pitch}]]
    }
    return $result
}

proc bank::build {directory {name bank}} {
    variable cell $name
    variable generated {}
    variable node_width
    variable vss_level
    variable vss_width

    drc off
    cellname create $cell
    load $cell

    set tap_width [rule tap_width]
    set tap_space [rule tap_space]
    set unit_space [rule unit_space]
    set device_space [rule device_space]
    set strip_width [rule strip_width]
    set wire_width [rule via1_size]
    set track_pitch [expr {[rule track_width] + [rule track_space]}]
    set gap [rule track_space]
    set via_reach [expr {[rule via1_size] / 2.0 + [rule via_pad]}]
    set stack_half [expr {[rule stack_pad] / 2.0}]
    set riser_reach [expr {max([rule riser_width] / 2.0, [rule via2_size] / 2.0 + [rule via_pad])}]
    set stack_pitch [expr {[rule stack_pad] + [rule track_space]}]
    set bottom [rule mim_bottom]
    set top [expr {$bottom + 1}]

    # devices, and three tracks inside every switch: mk, vss and bk
    set fixed [device fixed]
    for {set k 0} {$k < 5} {incr k} {
        set capacitor($k) [device c$k]
        set switch($k) [device sw$k]
        set pull_gate_side($k) [expr {[dict get [spec pull$k] nf] > 1 ? "both" : "top"}]
        set pull($k) [device pull$k $pull_gate_side($k)]
        if {[dict get $switch($k) strip_half] - $via_reach < $track_pitch - 1e-9} {
            error "bank: sw$k is [dict get [spec sw$k] w] um wide per finger, too narrow\
                for three tracks at a [format %.2f $track_pitch] um pitch"
        }
    }

    # Branch columns about the gap between the switch pair: first switch
    # (bk to mk) on the left, second (mk to vss) on the right, the link of
    # its two gate bars and the riser from the pull-up beyond it, and the
    # pull-up under the gap. The two squares of c4 are centred over the
    # first switch, so the bottom-plate drop there reaches both.
    set column_space [expr {max([rule mim_metal_space], $device_space) + $gap}]
    for {set k 0} {$k < 5} {incr k} {
        set device $switch($k)
        set half_width [expr {[dict get $device width] / 2.0}]
        set first_x($k) [expr {-$unit_space / 2.0 - $half_width}]
        set second_x($k) [expr {$unit_space / 2.0 + $half_width}]
        set link_x($k) [expr {$second_x($k) + $half_width + $gap + $wire_width / 2.0}]
        set riser_x($k) [expr {$link_x($k) + $wire_width / 2.0 + $gap + $riser_reach}]
        set pull_half [expr {[dict get $pull($k) width] / 2.0}]
        set pull_left $pull_half
        if {$pull_gate_side($k) eq "both"} {
            set pull_left [expr {$pull_half + 2 * $gap + $wire_width + 2 * $via_reach}]
        }
        set left [expr {min($first_x($k) - $half_width, -$pull_left)}]
        set right [expr {max($riser_x($k) + $riser_reach, $pull_half)}]
        lassign [plate_size $capacitor($k)] plate_width
        set plate_pitch($k) [expr {$plate_width + $column_space}]
        set group [expr {[squares $k] * $plate_pitch($k) - $column_space}]
        if {[squares $k] > 1} {
            set cap_x($k) $first_x($k)
        } else {
            set cap_x($k) [expr {($left + $right) / 2.0}]
        }
        set extent(c$k) [list [expr {min($left, $cap_x($k) - $group / 2.0)}] \
            [expr {max($right, $cap_x($k) + $group / 2.0)}]]
    }
    lassign [plate_size $fixed] plate_width
    set extent(fixed) [list [expr {-$plate_width / 2.0}] [expr {$plate_width / 2.0}]]

    # Columns from the left, two fixed capacitors at each end. Plates of
    # neighbouring columns keep the MIM's space to other metal of its level.
    set columns {f0 f1 c0 c1 c2 c3 c4 f2 f3}
    set well_x0 [expr {$tap_width + [rule well_space]}]
    set x [expr {$well_x0 + [rule well_enclosure] + $tap_width + $tap_space}]
    foreach column $columns {
        set key [expr {[string index $column 0] eq "f" ? "fixed" : $column}]
        lassign $extent($key) left right
        set centre($column) [snap [expr {$x - $left}]]
        set x [expr {$centre($column) + $right + $column_space}]
    }
    set width [snap [expr {$x - $column_space + $tap_space + $tap_width + [rule well_enclosure] + \
        [rule well_space] + $tap_width}]]
    set well_x1 [expr {$width - $tap_width - [rule well_space]}]

    # rows from the bottom of the guard ring
    set pull_bottom 0
    set pull_top 0
    set switch_bottom 0
    set switch_top 0
    set plate_height 0
    for {set k 0} {$k < 5} {incr k} {
        set pull_bottom [expr {min($pull_bottom, [dict get $pull($k) bottom])}]
        set pull_top [expr {max($pull_top, [dict get $pull($k) top])}]
        set switch_bottom [expr {min($switch_bottom, [dict get $switch($k) bottom])}]
        set switch_top [expr {max($switch_top, [dict get $switch($k) top])}]
        set plate_height [expr {max($plate_height, [lindex [plate_size $capacitor($k)] 1])}]
    }
    set plate_height [expr {max($plate_height, [lindex [plate_size $fixed] 1])}]
    set well_y0 [expr {$tap_width + [rule well_space]}]
    set ntap_y0 [expr {$well_y0 + [rule well_enclosure]}]
    set ntap_y [expr {$ntap_y0 + $tap_width / 2.0}]
    set pull_y [snap [expr {$ntap_y0 + $tap_width + $tap_space - $pull_bottom}]]
    set well_y1 [expr {$pull_y + $pull_top + [rule well_enclosure]}]
    set switch_y [snap [expr {$well_y1 + [rule well_space] + $device_space - $switch_bottom}]]
    set row(mk) [expr {$switch_y - $track_pitch}]
    set row(vss) $switch_y
    set row(bk) [expr {$switch_y + $track_pitch}]
    set row_tap_y0 [snap [expr {$switch_y + $switch_top + $tap_space}]]
    set vss_y0 [snap [expr {$row_tap_y0 + $tap_width + $gap}]]
    set vss_y1 [expr {$vss_y0 + $vss_width}]
    set vss_y [expr {($vss_y0 + $vss_y1) / 2.0}]
    set plate_top [snap [expr {$vss_y1 + [rule mim_metal_space] + $plate_height}]]
    set bus_y0 [expr {$plate_top + 1.0}]
    set bus_y1 [expr {$bus_y0 + $node_width}]
    set height [snap [expr {$bus_y1 + [rule ring_space] + $tap_width}]]

    # guard ring, n-well and its tap
    tap ptap 0 0 $width $tap_width
    tap ptap 0 [expr {$height - $tap_width}] $width $height
    tap ptap 0 0 $tap_width $height
    tap ptap [expr {$width - $tap_width}] 0 $width $height
    # The n-well parts the switches from the ring below, so a substrate
    # tap runs over them to stay within the kit's latch-up distance.
    tap ptap 0 $row_tap_y0 $width [expr {$row_tap_y0 + $tap_width}]
    paint well $well_x0 $well_y0 $well_x1 $well_y1
    set ntap_x0 [expr {$well_x0 + [rule well_enclosure]}]
    tap ntap $ntap_x0 $ntap_y0 [expr {$well_x1 - [rule well_enclosure]}] [expr {$ntap_y0 + $tap_width}]

    # vss track along the switch row, into both sides of the ring
    set ring_xs [list [expr {$tap_width / 2.0}] [expr {$width - $tap_width / 2.0}]]
    foreach x $ring_xs {
        via 1 $x $row(vss)
    }
    track $row(vss) $ring_xs
    paint metal$vss_level $tap_width $vss_y0 [expr {$width - $tap_width}] $vss_y1

    # capacitors, top edges of the plates in line under the node bus
    set node_xs {}
    foreach column $columns {
        set x $centre($column)
        if {[string index $column 0] eq "f"} {
            set capacitor_device $fixed
            set plate_xs [list $x]
        } else {
            set k [string index $column 1]
            set capacitor_device $capacitor($k)
            set plate_xs {}
            for {set square 0} {$square < [squares $k]} {incr square} {
                lappend plate_xs [expr {$x + $cap_x($k) + ($square - ([squares $k] - 1) / 2.0) * $plate_pitch($k)}]
            }
        }
        lassign [dict get $capacitor_device plate] x0 y0 x1 y1
        lassign [dict get $capacitor_device contact] cx0 cy0 cx1 cy1
        set origin_y [expr {$plate_top - $y1}]
        set plate_y0 [expr {$origin_y + $y0}]
        set tap_half [expr {$node_width / 2.0}]
        set square 0
        foreach plate_x $plate_xs {
            set origin_x [expr {$plate_x - ($x0 + $x1) / 2.0}]
            set name cap_$column
            if {[llength $plate_xs] > 1} {
                append name _$square
            }
            place $capacitor_device $name $origin_x $origin_y
            incr square
            if {$square == 1} {
                set plate_x0 [expr {$origin_x + $x0}]
            }
            set plate_x1 [expr {$origin_x + $x1}]

            # top plate up to the node bus
            set contact_x [expr {$origin_x + ($cx0 + $cx1) / 2.0}]
            paint metal$top [expr {$contact_x - $tap_half}] [expr {$origin_y + $cy0}] \
                [expr {$contact_x + $tap_half}] $bus_y1
            lappend node_xs $contact_x
        }

        # bottom plate down to its track, through a row of via stacks
        if {[string index $column 0] eq "f"} {
            set net vss
            set span [list [expr {$plate_x0 + $stack_half + [rule mim_bottom_space]}] \
                [expr {$plate_x1 - $stack_half - [rule mim_bottom_space]}]]
        } else {
            set net bk
            set first_centre [expr {$x + $first_x($k)}]
            set half_width [expr {[dict get $switch($k) width] / 2.0}]
            set span [list [expr {$first_centre - $half_width + $stack_half}] \
                [expr {$first_centre + $half_width - $stack_half}]]
        }
        set stacks [spread {*}$span $stack_pitch]
        paint metal$bottom [expr {[lindex $stacks 0] - $stack_half}] [expr {$row($net) - $stack_half}] \
            [expr {[lindex $stacks end] + $stack_half}] [expr {$plate_y0 + 0.1}]
        foreach stack_x $stacks {
            stack $stack_x $row($net) 2 $bottom
            if {$net eq "vss"} {
                stack $stack_x $vss_y [expr {min($bottom, $vss_level)}] [expr {max($bottom, $vss_level)}]
            }
        }
        if {$net eq "bk"} {
            set bk_xs($k) $stacks
        }
    }
    set node_xs [lsort -real $node_xs]
    paint metal$top [expr {[lindex $node_xs 0] - $node_width / 2.0}] $bus_y0 \
        [expr {[lindex $node_xs end] + $node_width / 2.0}] $bus_y1
    label_at node metal$top [expr {$width / 2.0}] [expr {($bus_y0 + $bus_y1) / 2.0}]

    # switches and pull-ups
    set gate_half [expr {[rule gate_height] / 2.0}]
    for {set k 0} {$k < 5} {incr k} {
        set x $centre(c$k)
        set device $switch($k)
        set first [expr {$x + $first_x($k)}]
        set second [expr {$x + $second_x($k)}]
        set link [expr {$x + $link_x($k)}]
        place $device first$k $first $switch_y
        place $device second$k $second $switch_y

        # tracks inside the switches
        set bk [strap $device $first 1 $row(bk)]
        track $row(bk) [concat $bk $bk_xs($k)]
        set mk [concat [strap $device $first 0 $row(mk)] [strap $device $second 0 $row(mk)]]
        strap $device $second 1 $row(vss)

        # second switch's sources up to the vss bus
        set half_width [expr {[dict get $device width] / 2.0}]
        set stacks [spread [expr {$second - $half_width + $stack_half}] \
            [expr {$second + $half_width - $stack_half}] $stack_pitch]
        foreach stack_x $stacks {
            stack $stack_x $row(vss) 2 $vss_level
        }
        paint metal$vss_level [expr {[lindex $stacks 0] - $stack_half}] [expr {$row(vss) - $stack_half}] \
            [expr {[lindex $stacks end] + $stack_half}] $vss_y1

        # gate bars on both sides of both switches, joined beyond the second
        set bar_x0 [expr {$first + [dict get $device gate_x0]}]
        set bar_x1 [expr {$link + $wire_width / 2.0}]
        set gate_y [dict get $device gate_y]
        foreach y [list [expr {$switch_y + $gate_y}] [expr {$switch_y - $gate_y}]] {
            paint metal1 $bar_x0 [expr {$y - $gate_half}] $bar_x1 [expr {$y + $gate_half}]
        }
        drop $link [expr {$switch_y - $gate_y}] [expr {$switch_y + $gate_y}] $wire_width

        # pull-up: sources down to the n-well tap, drains to a riser beyond
        # the second switch
        set device $pull($k)
        place $device pull$k $x $pull_y
        set pull_gate [expr {$pull_y + [dict get $device gate_y]}]
        if {$pull_gate_side($k) eq "top"} {
            foreach strip [strips $device $x 0] {
                drop $strip $pull_y $ntap_y $strip_width
            }
            set drain_y [drain_via $device $x $pull_y]
        } else {
            # Gate contacts on both sides close the way down, so the sources
            # leave on a track of their own to a drop left of the gate link.
            set drain_y [expr {$pull_y + $track_pitch / 2.0}]
            set source_y [expr {$pull_y - $track_pitch / 2.0}]
            strap $device $x 1 $drain_y
            set sources [strap $device $x 0 $source_y]
            set pull_link [expr {$x - [dict get $device width] / 2.0 - $gap - $wire_width / 2.0}]
            set source_x [snap [expr {$pull_link - $wire_width / 2.0 - $gap - $via_reach}]]
            via 1 $source_x $source_y
            track $source_y [concat $sources $source_x]
            drop $source_x $source_y $ntap_y $strip_width

            set pull_bar [expr {$pull_y - [dict get $device gate_y]}]
            gate_bar $device $x $pull_bar
            foreach y [list $pull_gate $pull_bar] {
                paint metal1 [expr {$pull_link - $wire_width / 2.0}] [expr {$y - $gate_half}] \
                    [expr {$x + [dict get $device gate_x0]}] [expr {$y + $gate_half}]
            }
            drop $pull_link $pull_bar $pull_gate $wire_width
        }
        set riser [snap [expr {$x + $riser_x($k)}]]
        track $drain_y [concat [strips $device $x 1] $riser]
        riser $riser $drain_y $row(mk)
        track $row(mk) [concat $mk $riser]

        # gate link from the pull-up up to the switches
        gate_bar $device $x $pull_gate
        set switch_bar [expr {$switch_y - $gate_y}]
        drop $x $pull_gate $switch_bar $wire_width
        label_at fcal$k metal1 $x [expr {($pull_gate + $switch_bar) / 2.0}]
    }

    label_at vdd metal1 [expr {$ntap_x0 + $tap_width}] $ntap_y
    label_at vss metal$vss_level [expr {$width / 2.0}] $vss_y

    # outputs
    file mkdir $directory
    set here [pwd]
    cd $directory
    writeall force $cell {*}[cellname list children $cell]
    gds write $cell
    cd $here
    return [list $width $height]
}
