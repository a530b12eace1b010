# Row layouts of the support cells: units in rows, tracks beside each row, risers between them

source [file join [file dirname [info script]] gm_cell.tcl]

# A cell is a stack of rows from the bottom up. Every row keeps its own
# second-metal tracks, one per net: under a MOS row for its strips (inside
# the fingers where they fit) and over it for its gates, under and over a
# resistor row for the terminals at either end. Third-metal risers join
# the tracks of a net across rows and land on the rings, so second metal
# only runs along x and third metal only along y.
namespace eval rows {
    namespace import ::gm_cell::rule ::gm_cell::snap ::gm_cell::paint ::gm_cell::via \
        ::gm_cell::place ::gm_cell::tap ::gm_cell::stack
    variable cell ""
    variable generated {}
    variable rows {}
}

proc rows::reset {name ports} {
    variable cell $name
    variable generated {}
    variable rows {}
    set gm_cell::cell $name
    set gm_cell::ports $ports
    set gm_cell::shift 0
}

# Sizes of one role, on the kit's grid, and for a MOS no shorter than the
# kit draws and with no more fingers than it sizes
proc rows::spec {role} {
    variable cell
    set spec [gadsize::device $cell $role]
    foreach key {w l} {
        set value [dict get $spec $key]
        if {abs($value - [snap $value]) > 1e-6} {
            error "$cell: $key of $role is $value um, off the $::kit::magic_grid um grid"
        }
    }
    if {[dict get $spec type] ni {nmos pmos}} {
        return $spec
    }
    set shortest [dict get $::kit::magic_mos_limits l]
    if {[dict get $spec l] < $shortest - 1e-9} {
        error "$cell: the gate of $role is [dict get $spec l] um long, shorter than the\
            $shortest um that $::kit::name draws"
    }
    set most [dict get $::kit::sizing max_fingers]
    if {[dict get $spec nf] > $most} {
        error "$cell: $role has [dict get $spec nf] fingers, more than the $most that\
            $::kit::name allows"
    }
    return $spec
}

# Whether the kit's generator gives several fingers of this length their
# gate contacts on alternate sides, which a row with its gates on one side
# can't take: such a device is drawn one finger to a unit.
proc rows::single {spec} {
    if {$::kit::name ne "sky130"} {
        return 0
    }
    if {![info exists ::sky130::ruleset]} {
        error "rows: the sky130 rule set of Magic's device generators is not loaded"
    }
    set rules $::sky130::ruleset
    set shortest [expr {[dict get $rules contact_size] + 2 * [dict get $rules poly_surround]}]
    return [expr {[dict get $spec l] < $shortest - 1e-9}]
}

# Finger counts of the units a device is drawn in: two halves, the larger
# first, a single finger whole, or one finger each where the kit needs it
proc rows::units {spec} {
    set fingers [dict get $spec nf]
    if {[single $spec]} {
        return [lrepeat $fingers 1]
    }
    if {$fingers == 1} {
        return {1}
    }
    set small [expr {$fingers / 2}]
    return [list [expr {$fingers - $small}] $small]
}

# Common-centroid order of units. Counts is a list of key and unit count.
# Half of each key's units go left, spread evenly among the others, the
# right half is their mirror image, and odd units left over sit in the
# middle in the order given.
proc rows::centroid {counts} {
    set placed {}
    set middle {}
    set rank 0
    foreach {key count} $counts {
        if {![string is integer -strict $count] || $count < 1} {
            error "rows: $key has '$count' units, not a whole number above zero"
        }
        set half [expr {$count / 2}]
        for {set k 0} {$k < $half} {incr k} {
            lappend placed [list [expr {($k + 0.5) / $half}] $rank $key]
        }
        if {$count % 2} {
            lappend middle $key
        }
        incr rank
    }
    set left [lmap entry [lsort -real -index 0 [lsort -integer -index 1 $placed]] {lindex $entry 2}]
    return [concat $left $middle [lreverse $left]]
}

# A generated MOS cell, shared by every unit of the same size
proc rows::mos {spec fingers} {
    variable generated
    set key [list [dict get $spec type] [dict get $spec w] [dict get $spec l] $fingers top]
    if {![dict exists $generated $key]} {
        dict set generated $key [kit::magic_mos {*}$key]
    }
    return [dict get $generated $key]
}

proc rows::resistor_cell {spec length} {
    variable generated
    set key [list rpoly [dict get $spec w] $length]
    if {![dict exists $generated $key]} {
        dict set generated $key [kit::magic_resistor [dict get $spec w] $length]
    }
    return [dict get $generated $key]
}

# Slots of a MOS row. A unit's even strips take net s and its odd strips
# net d, or the other way round when flipped, which mirrors a unit of an
# odd finger count.
proc rows::unit {role fingers g s d {flip 0}} {
    return [dict create kind mos role $role fingers $fingers g $g s $s d $d flip $flip space unit]
}

proc rows::dummy {role rail {fingers 1}} {
    return [unit $role $fingers $rail $rail $rail]
}

# Units of one device side by side, nets {g s d}
proc rows::whole {role nets} {
    return [lmap fingers [units [spec $role]] {unit $role $fingers {*}$nets}]
}

# wider space before the next slot
proc rows::apart {slots} {
    set first [lindex $slots 0]
    dict set first space device
    return [lreplace $slots 0 0 $first]
}

# Units of matched devices in common centroid between two dummies. Devices
# is a list of key, role and nets {g s d}, and copies gives the number of
# repeated instances of a key where there are more than one. Units right of
# the middle are flipped.
proc rows::group {devices rail {copies {}}} {
    set counts {}
    foreach {key role nets} $devices {
        set fingers($key) [key_units $key $role $copies]
        set next($key) 0
        set roles($key) $role
        set wiring($key) $nets
        lappend counts $key [llength $fingers($key)]
    }
    set order [centroid $counts]
    set total [llength $order]
    set first_role $roles([lindex $order 0])
    set slots [list [dummy $first_role $rail]]
    set position 0
    foreach key $order {
        set count [lindex $fingers($key) $next($key)]
        incr next($key)
        set flip [expr {2 * $position + 1 > $total}]
        lappend slots [unit $roles($key) $count {*}$wiring($key) $flip]
        incr position
    }
    lappend slots [dummy $roles([lindex $order end]) $rail]
    return $slots
}

# Units of one key of a group, for every copy
proc rows::key_units {key role copies} {
    set count 1
    if {[dict exists $copies $key]} {
        set count [dict get $copies $key]
    }
    if {![string is integer -strict $count] || $count < 1} {
        error "rows: $key has '$count' copies, not a whole number above zero"
    }
    return [concat {*}[lrepeat $count [units [spec $role]]]]
}

# Whether every key of a group has an even number of units, which two rows
# can share
proc rows::shareable {devices {copies {}}} {
    foreach {key role nets} $devices {
        if {[llength [key_units $key $role $copies]] % 2} {
            return 0
        }
    }
    return 1
}

# Matched devices over two rows, each device's units dealt to the rows in
# turn. The second row takes the first row's order reversed, so that a
# device off the middle of one row sits as far the other way in the other.
# Returns the two rows' slots.
proc rows::cross {devices rail {copies {}}} {
    foreach {key role nets} $devices {
        set all [key_units $key $role $copies]
        foreach index {0 1} {
            set fingers($key,$index) {}
        }
        set k 0
        foreach unit $all {
            lappend fingers($key,[expr {$k % 2}]) $unit
            incr k
        }
        if {[llength $fingers($key,0)] != [llength $fingers($key,1)]} {
            error "rows: $key has [llength $all] units, which two rows can't share evenly"
        }
        set roles($key) $role
        set wiring($key) $nets
    }
    set counts {}
    foreach {key role nets} $devices {
        lappend counts $key [llength $fingers($key,0)]
    }
    set order [centroid $counts]
    set result {}
    foreach index {0 1} {
        set sequence [expr {$index ? [lreverse $order] : $order}]
        array unset next
        set total [llength $sequence]
        set slots [list [dummy $roles([lindex $sequence 0]) $rail]]
        set position 0
        foreach key $sequence {
            if {![info exists next($key)]} {
                set next($key) 0
            }
            set count [lindex $fingers($key,$index) $next($key)]
            incr next($key)
            set flip [expr {2 * $position + 1 > $total}]
            lappend slots [unit $roles($key) $count {*}$wiring($key) $flip]
            incr position
        }
        lappend slots [dummy $roles([lindex $sequence end]) $rail]
        lappend result $slots
    }
    return $result
}

# A resistor in pieces side by side, joined at alternate ends, from
# terminal a at the bottom of the first piece. In a row of type across the
# pieces lie along x, one over the other, from a at the left of the lowest.
proc rows::resistor {role a b} {
    return [dict create kind res role $role a $a b $b space device]
}

proc rows::row {type slots} {
    variable rows
    if {$type ni {nmos pmos res across}} {
        error "rows: no row of type '$type'"
    }
    lappend rows [dict create type $type slots $slots]
}

# width of a row of the given type and slots, as it would be drawn
proc rows::width {type slots} {
    set row [dict create type $type slots $slots]
    return [measure row]
}

# Nets in order of first appearance
proc rows::distinct {nets} {
    set result {}
    foreach net $nets {
        if {$net ni $result} {
            lappend result $net
        }
    }
    return $result
}

# Strap from a strip to a track: the strip is extended to the track where
# the track lies beyond it, and the first-metal pad keeps to the via's width
# across the strip, so that it clears the neighbouring strips.
proc rows::strap {x y0 y1 y} {
    set x [snap $x]
    set y [snap $y]
    set half [expr {[rule via1_size] / 2.0}]
    set pad [expr {$half + [rule via_pad]}]
    set strip [expr {[rule strip_width] / 2.0}]
    if {$y < $y0 || $y > $y1} {
        paint metal1 [expr {$x - $strip}] [expr {min($y, $y0)}] [expr {$x + $strip}] [expr {max($y, $y1)}]
    }
    set side [expr {max($half, $strip)}]
    paint metal1 [expr {$x - $side}] [expr {$y - $pad}] [expr {$x + $side}] [expr {$y + $pad}]
    paint metal2 [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    paint via1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# vertical first-metal wire of a via's width ending in a via to a track
proc rows::drop {x y0 y} {
    set x [snap $x]
    set half [expr {[rule via1_size] / 2.0}]
    paint metal1 [expr {$x - $half}] [expr {min($y0, $y)}] [expr {$x + $half}] [expr {max($y0, $y)}]
    via 1 $x $y
}

# Geometry of every slot and its x from the row's left end; returns the
# row's width.
proc rows::measure {row_name} {
    upvar 1 $row_name row
    set x 0
    set first 1
    set placed {}
    foreach slot [dict get $row slots] {
        if {!$first} {
            set space [expr {[dict get $slot space] eq "unit" ? "unit_space" : "device_space"}]
            if {[dict get $slot kind] eq "res"} {
                set space res_space
            }
            set x [expr {$x + [rule $space]}]
        }
        if {[dict get $slot kind] eq "res"} {
            set spec [spec [dict get $slot role]]
            set pieces [expr {[dict exists $spec pieces] ? [dict get $spec pieces] : 1}]
            set length [snap [expr {double([dict get $spec l]) / $pieces}]]
            set device [resistor_cell $spec $length]
            set pitch [expr {[dict get $device width] + [rule res_space]}]
            set width [expr {($pieces - 1) * $pitch + [dict get $device width]}]
            dict set slot height [dict get $device length]
            if {[dict get $row type] eq "across"} {
                dict set slot height $width
                set width [dict get $device length]
            }
            dict set slot pieces $pieces
            dict set slot pitch $pitch
        } else {
            set device [mos [spec [dict get $slot role]] [dict get $slot fingers]]
            set width [dict get $device width]
        }
        dict set slot device $device
        dict set slot x [expr {$x + $width / 2.0}]
        dict set slot width $width
        lappend placed $slot
        set x [expr {$x + $width}]
        set first 0
    }
    dict set row slots $placed
    dict set row width $x
    return $x
}

# Nets of the strips of a MOS slot, from the left
proc rows::strip_nets {slot} {
    set fingers [dict get $slot fingers]
    set nets {}
    for {set k 0} {$k <= $fingers} {incr k} {
        set parity [expr {[dict get $slot flip] ? ($fingers - $k) % 2 : $k % 2}]
        lappend nets [dict get $slot [expr {$parity ? "d" : "s"}]]
    }
    return $nets
}

# Terminal nets of a resistor slot at its bottom and top ends
proc rows::terminals {slot across} {
    set bottom [list [dict get $slot a]]
    set top {}
    if {$across ? [dict get $slot pieces] > 1 : [dict get $slot pieces] % 2} {
        lappend top [dict get $slot b]
    } else {
        lappend bottom [dict get $slot b]
    }
    return [list $bottom $top]
}

# Tracks below and above one row, relative to its centre: {net y} lists,
# and the row's extent below and above its centre
proc rows::plan {row_name} {
    upvar 1 $row_name row
    set pitch [expr {[rule track_width] + [rule track_space]}]
    set half_track [expr {[rule track_width] / 2.0}]
    set reach [expr {max([rule via1_size] / 2.0 + [rule via_pad], [rule via2_size] / 2.0 + [rule via_pad], $half_track)}]
    set space [rule channel_space]
    set below {}
    set above {}
    if {[dict get $row type] in {res across}} {
        set low 0
        set high 0
        foreach slot [dict get $row slots] {
            lassign [terminals $slot [expr {[dict get $row type] eq "across"}]] bottom top
            lappend below {*}$bottom
            lappend above {*}$top
            set half [expr {[dict get $slot height] / 2.0}]
            set low [expr {min($low, -$half)}]
            set high [expr {max($high, $half)}]
        }
        set below [distinct $below]
        set above [distinct $above]
        set lower {}
        set k 0
        foreach net $below {
            lappend lower $net [expr {$low - $space - $half_track - $k * $pitch}]
            incr k
        }
        set upper {}
        set k 0
        foreach net $above {
            lappend upper $net [expr {$high + $space + $half_track + $k * $pitch}]
            incr k
        }
        set bottom_edge [expr {[llength $below] ? $low - $space - $half_track - ([llength $below] - 1) * $pitch - $reach : $low}]
        set top_edge [expr {[llength $above] ? $high + $space + $half_track + ([llength $above] - 1) * $pitch + $reach : $high}]
    } else {
        set devices {}
        foreach slot [dict get $row slots] {
            lappend devices [dict get $slot device]
            lappend below {*}[strip_nets $slot]
            lappend above [dict get $slot g]
        }
        set below [distinct $below]
        set above [distinct $above]
        lassign [gm_cell::band $devices [llength $below] $pitch $reach top] row_pitch first bottom_edge
        set lower {}
        set k 0
        foreach net $below {
            lappend lower $net [expr {$first + $k * $row_pitch}]
            incr k
        }
        set high [gm_cell::max_of $devices top]
        set upper {}
        set k 0
        foreach net $above {
            lappend upper $net [expr {$high + $space + $half_track + $k * $pitch}]
            incr k
        }
        set top_edge [expr {$high + $space + $half_track + ([llength $above] - 1) * $pitch + $reach}]
    }
    dict set row lower $lower
    dict set row upper $upper
    dict set row bottom $bottom_edge
    dict set row top $top_edge
}

# Draws the rows at their y, and returns the tracks as {net y xs} lists
proc rows::draw_row {row y} {
    set tracks {}
    set lower [dict get $row lower]
    set upper [dict get $row upper]
    set index 0
    foreach slot [dict get $row slots] {
        set x [dict get $slot x]
        set device [dict get $slot device]
        set name [dict get $slot role]_[incr index]
        if {[dict get $slot kind] eq "res" && [dict get $row type] eq "across"} {
            set pitch [dict get $slot pitch]
            set pad [expr {([dict get $device pad_y0] + [dict get $device pad_y1]) / 2.0}]
            set pad_half [expr {([dict get $device pad_y1] - [dict get $device pad_y0]) / 2.0}]
            set pieces [dict get $slot pieces]
            set start [expr {$y - [dict get $slot height] / 2.0 + [dict get $device width] / 2.0}]
            for {set k 0} {$k < $pieces} {incr k} {
                set py [expr {$start + $k * $pitch}]
                place $device ${name}_$k $x $py 90
                if {$k + 1 < $pieces} {
                    set link [expr {$x + ($k % 2 ? -1 : 1) * $pad}]
                    paint metal1 [expr {$link - $pad_half}] $py [expr {$link + $pad_half}] [expr {$py + $pitch}]
                }
            }
            set ends [list [dict get $slot a] [expr {$x - $pad}] $start lower]
            set last [expr {$start + ($pieces - 1) * $pitch}]
            set side [expr {($pieces - 1) % 2 ? -1 : 1}]
            lappend ends [dict get $slot b] [expr {$x + $side * $pad}] $last \
                [expr {$pieces > 1 ? "upper" : "lower"}]
            foreach {net px py level} $ends {
                set track [expr {$y + [dict get [set $level] $net]}]
                drop $px $py $track
                lappend tracks [list $net $track $px]
            }
            continue
        }
        if {[dict get $slot kind] eq "res"} {
            set pitch [dict get $slot pitch]
            set start [expr {$x - [dict get $slot width] / 2.0 + [dict get $device width] / 2.0}]
            set pad [expr {([dict get $device pad_y0] + [dict get $device pad_y1]) / 2.0}]
            set pad_half [expr {([dict get $device pad_y1] - [dict get $device pad_y0]) / 2.0}]
            set pieces [dict get $slot pieces]
            for {set k 0} {$k < $pieces} {incr k} {
                set px [expr {$start + $k * $pitch}]
                place $device ${name}_$k $px $y
                if {$k + 1 < $pieces} {
                    set end [expr {$k % 2 ? -1 : 1}]
                    set link [expr {$y + $end * $pad}]
                    paint metal1 $px [expr {$link - $pad_half}] [expr {$px + $pitch}] [expr {$link + $pad_half}]
                }
            }
            set ends [list [dict get $slot a] $start -1]
            set last [expr {$start + ($pieces - 1) * $pitch}]
            lappend ends [dict get $slot b] $last [expr {$pieces % 2 ? 1 : -1}]
            foreach {net px side} $ends {
                set from [expr {$y + $side * $pad}]
                set track [expr {$y + ($side < 0 ? [dict get $lower $net] : [dict get $upper $net])}]
                drop $px $from $track
                lappend tracks [list $net $track $px]
            }
            continue
        }
        place $device $name $x $y
        set strips [dict get $device strips]
        set half [dict get $device strip_half]
        foreach strip $strips net [strip_nets $slot] {
            set track [expr {$y + [dict get $lower $net]}]
            strap [expr {$x + $strip}] [expr {$y - $half}] [expr {$y + $half}] $track
            lappend tracks [list $net $track [expr {$x + $strip}]]
        }
        set gate [gm_cell::gate $device $x $y]
        set net [dict get $slot g]
        set track [expr {$y + [dict get $upper $net]}]
        drop $x $gate $track
        lappend tracks [list $net $track $x]
    }
    return $tracks
}

# Third-metal riser through the given y, with a via to second metal at each
# and a via stack from first metal at a ring
proc rows::riser {x ys rings} {
    set x [snap $x]
    set half [expr {[rule riser_width] / 2.0}]
    set all [concat $ys $rings]
    foreach y $ys {
        via 2 $x $y
    }
    foreach y $rings {
        stack $x $y 1 3
    }
    paint metal3 [expr {$x - $half}] [expr {[tcl::mathfunc::min {*}$all] - $half}] \
        [expr {$x + $half}] [expr {[tcl::mathfunc::max {*}$all] + $half}]
}

# Riser positions: each net's riser starts where its tracks overlap, or
# between them, and moves out either way to the nearest x that keeps its
# clearance from the risers already placed over the same heights. Nets are
# a list of net, preferred x and {low high}; returns net and x pairs.
proc rows::riser_places {nets clearance} {
    set placed {}
    set result {}
    foreach {net preferred span} $nets {
        lassign $span low high
        set taken {}
        foreach entry $placed {
            lassign $entry x a b
            if {$a <= $high + $clearance && $b >= $low - $clearance} {
                lappend taken $x
            }
        }
        set x [snap $preferred]
        for {set step 0} {$step < 1000} {incr step} {
            set offset [expr {($step + 1) / 2 * $clearance * ($step % 2 ? 1 : -1)}]
            set candidate [snap [expr {$preferred + $offset}]]
            set free 1
            foreach other $taken {
                if {abs($candidate - $other) < $clearance - 1e-6} {
                    set free 0
                    break
                }
            }
            if {$free} {
                set x $candidate
                break
            }
        }
        if {$step == 1000} {
            error "rows: no room for the riser of $net"
        }
        lappend placed [list $x $low $high]
        lappend result $net $x
    }
    return $result
}

# Port label on a track, midway in its widest gap between vias, or on a
# stub past its last via where no gap is wide enough
proc rows::port_label {net y xs} {
    set reach [expr {max([rule via1_size], [rule via2_size]) / 2.0 + [rule via_pad]}]
    set xs [lsort -real -unique $xs]
    set best ""
    set widest 0
    foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
        if {$b - $a > $widest} {
            set widest [expr {$b - $a}]
            set best [expr {($a + $b) / 2.0}]
        }
    }
    if {$widest > 2 * $reach + 0.2} {
        gm_cell::label_at $net metal2 $best $y 1
        return
    }
    set end [expr {[lindex $xs end] + $reach}]
    set half [expr {[rule track_width] / 2.0}]
    paint metal2 [expr {$end - 0.1}] [expr {$y - $half}] [expr {$end + 0.5}] [expr {$y + $half}]
    gm_cell::label_at $net metal2 [expr {$end + 0.3}] $y 1
}

# Draws the rows from the bottom up inside a substrate ring, the PMOS rows
# in an n-well with its own tap ring, and returns the cell's width and height.
proc rows::draw {directory} {
    variable cell
    variable rows

    drc off
    cellname create $cell
    load $cell

    set tap_width [rule tap_width]
    set tap_space [rule tap_space]
    set track_pitch [expr {[rule track_width] + [rule track_space]}]
    set reach [expr {[rule via2_size] / 2.0 + [rule via_pad]}]
    set clearance [expr {max([rule riser_width], 2 * $reach, [rule stack_pad]) + [rule track_space]}]

    # rows across, centred on the axis
    set planned {}
    set nmos_half 0
    set pmos_half 0
    foreach row $rows {
        set width [measure row]
        set slots {}
        foreach slot [dict get $row slots] {
            dict set slot x [expr {[dict get $slot x] - $width / 2.0}]
            lappend slots $slot
        }
        dict set row slots $slots
        plan row
        if {[dict get $row type] eq "pmos"} {
            set pmos_half [expr {max($pmos_half, $width / 2.0)}]
        } elseif {[dict get $row type] in {res across}} {
            set nmos_half [expr {max($nmos_half, $width / 2.0 + [rule res_space] - [rule ring_space])}]
        } else {
            set nmos_half [expr {max($nmos_half, $width / 2.0)}]
        }
        lappend planned $row
    }
    set ntap_edge [expr {$pmos_half + $tap_space}]
    set well_half [expr {$ntap_edge + $tap_width + [rule well_enclosure]}]
    set ring_edge [expr {max($nmos_half + [rule ring_space], $well_half + [rule well_space])}]
    set half [snap [expr {$ring_edge + $tap_width}]]
    set gm_cell::shift $half

    # Rows up from the bottom of the ring. A run of PMOS rows sits in a well,
    # and a substrate strip under every other NMOS row keeps it within the
    # latch-up distance of a tap.
    set y [expr {$tap_width + $tap_space}]
    set previous ring
    set wells {}
    set strips {}
    set drawn {}
    foreach row $planned {
        set type [dict get $row type]
        if {$type eq "pmos" && $previous ne "pmos"} {
            set ntap_bottom [expr {$y + [rule channel_space] - $tap_space}]
            if {$previous eq "ring"} {
                set ntap_bottom [expr {$tap_width + [rule well_space] + [rule well_enclosure]}]
            }
            set y [expr {$ntap_bottom + $tap_width + $tap_space}]
            set well_start $ntap_bottom
        } elseif {$type ne "pmos" && $previous eq "pmos"} {
            set ntap_top [expr {$y - [rule channel_space] + $tap_space}]
            lappend wells [list $well_start $ntap_top]
            set y [expr {$ntap_top + $tap_width + [rule well_enclosure] + [rule ring_space]}]
        } elseif {$type in {res across} || $previous in {res across}} {
            set y [expr {$y + [rule res_space] - [rule channel_space]}]
        }
        if {$type eq "nmos" && $previous ne "ring"} {
            lappend strips [expr {$y - [rule channel_space] + $tap_space}]
            set y [expr {$y + $tap_width + $tap_space}]
        }
        set centre [snap [expr {$y - [dict get $row bottom]}]]
        dict set row y $centre
        lappend drawn $row
        set y [expr {$centre + [dict get $row top] + [rule channel_space]}]
        set previous $type
    }
    if {$previous eq "pmos"} {
        set ntap_top [expr {$y - [rule channel_space] + $tap_space}]
        lappend wells [list $well_start $ntap_top]
        set y [expr {$ntap_top + $tap_width + [rule well_enclosure] + [rule well_space]}]
    } else {
        set y [expr {$y - [rule channel_space] + $tap_space}]
    }
    set height [snap [expr {$y + $tap_width}]]

    # substrate ring, and the wells with their tap rings
    tap ptap -$half 0 $half $tap_width
    tap ptap -$half [expr {$height - $tap_width}] $half $height
    tap ptap -$half 0 [expr {-$half + $tap_width}] $height
    tap ptap [expr {$half - $tap_width}] 0 $half $height
    set rings(vss) [list [expr {$tap_width / 2.0}]]
    foreach bottom $strips {
        tap ptap -$half $bottom $half [expr {$bottom + $tap_width}]
        lappend rings(vss) [expr {$bottom + $tap_width / 2.0}]
    }
    set rings(vdd) {}
    set ntap_outer [expr {$ntap_edge + $tap_width}]
    foreach well $wells {
        lassign $well bottom top
        paint well -$well_half [expr {$bottom - [rule well_enclosure]}] $well_half \
            [expr {$top + $tap_width + [rule well_enclosure]}]
        tap ntap -$ntap_outer $bottom $ntap_outer [expr {$bottom + $tap_width}]
        tap ntap -$ntap_outer $top $ntap_outer [expr {$top + $tap_width}]
        tap ntap -$ntap_outer $bottom [expr {-$ntap_edge}] [expr {$top + $tap_width}]
        tap ntap $ntap_edge $bottom $ntap_outer [expr {$top + $tap_width}]
        lappend rings(vdd) [expr {$bottom + $tap_width / 2.0}]
    }

    # devices, and the tracks they reach
    set tracks {}
    foreach row $drawn {
        lappend tracks {*}[draw_row $row [dict get $row y]]
    }
    set points [dict create]
    foreach entry $tracks {
        lassign $entry net y x
        dict lappend points [list $net [snap $y]] $x
    }

    # risers of nets with more than one track, or a track and a ring
    set wanted {}
    set nets [distinct [lmap key [dict keys $points] {lindex $key 0}]]
    foreach net $nets {
        set levels {}
        set lows {}
        set highs {}
        dict for {key xs} $points {
            lassign $key name y
            if {$name ne $net} continue
            lappend levels $y
            lappend lows [tcl::mathfunc::min {*}$xs]
            lappend highs [tcl::mathfunc::max {*}$xs]
        }
        set ring_levels {}
        if {[info exists rings($net)]} {
            set ring_levels $rings($net)
        }
        if {[llength $levels] + [llength $ring_levels] < 2} {
            continue
        }
        set low [tcl::mathfunc::max {*}$lows]
        set high [tcl::mathfunc::min {*}$highs]
        set preferred [expr {($low + $high) / 2.0}]
        set all [concat $levels $ring_levels]
        lappend wanted $net $preferred [list [tcl::mathfunc::min {*}$all] [tcl::mathfunc::max {*}$all]]
        set riser_levels($net) $levels
        set riser_rings($net) $ring_levels
    }
    set riser_xs {}
    foreach {net x} [riser_places $wanted $clearance] {
        riser $x $riser_levels($net) $riser_rings($net)
        lappend riser_xs $x
        foreach y $riser_levels($net) {
            dict lappend points [list $net $y] $x
        }
    }

    # tracks, and the ports on them
    set labelled {}
    dict for {key xs} $points {
        lassign $key net y
        gm_cell::track $y $xs [expr {max([rule via1_size], [rule via2_size]) / 2.0 + [rule via_pad]}]
        if {$net in $gm_cell::ports && $net ni {vdd vss} && $net ni $labelled} {
            port_label $net $y $xs
            lappend labelled $net
        }
    }
    foreach net $gm_cell::ports {
        if {$net ni {vdd vss} && $net ni $labelled} {
            error "$cell: port $net reaches no track"
        }
    }

    # supplies on the edge of the tap metal, clear of its contacts and of
    # the risers' via stacks
    set edge [expr {[rule strip_width] / 2.0 - 0.01}]
    if {[llength $rings(vdd)] == 0} {
        error "$cell: no well for vdd"
    }
    set x [gm_cell::free_x 0 $clearance $riser_xs]
    gm_cell::label_at vdd metal1 $x [expr {[lindex $rings(vdd) 0] + $edge}] 1
    gm_cell::label_at vss metal1 $x [expr {[lindex $rings(vss) 0] + $edge}] 1

    file mkdir $directory
    set here [pwd]
    cd $directory
    writeall force $cell {*}[cellname list children $cell]
    gds write $cell
    cd $here
    return [list [expr {2 * $half}] $height]
}
