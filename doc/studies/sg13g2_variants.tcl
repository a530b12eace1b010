#!/usr/bin/env tclsh
# SG13G2 gm_cell variants through gadsize's model: the cascoded pair, a
# longer pair without the NMOS cascode, and the folded cell that gadsize size
# chose, each at its best bias, at 0.2 and 0.1 V of peak differential swing

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path $root
package require gadsize

set kit sg13g2
gadsize::use_kit $kit
set spec [gadsize::size::read_spec [file join $root spec gm_cell.tcl]]
set chosen [dict remove [gadsize::read_params [file join $root params $kit gm_cell.tcl]] kit cell target]
set current [dict get $spec itail]

# The cascoded and plain cells reuse the chosen cell's tail and PMOS sizes
# at the cascoded current, with a pair at N of about 2 and the NMOS cascode
# at gm/ID 20 and the shortest length, the PMOS cascode at gm/ID 16 and
# 0.3 um. Tails and loads then go to the
# highest gm/ID that the layout draws.
proc variant_design {variant pair_l} {
    global kit spec chosen current
    set pair [gadsize::size::pair_for $kit $spec $pair_l 2.0 0.2]
    set devices [dict create pair $pair \
        tail [dict get $chosen devices tail] \
        pcascode [gadsize::size::device_for $kit pmos 0.3 16 $current 0.2 0.3] \
        load [dict get $chosen devices load]]
    if {$variant eq "cascode"} {
        dict set devices ncascode [gadsize::size::device_for $kit nmos 0.13 20 $current 0.2 0.3]
    }
    set design [dict create variant $variant devices $devices bench [dict create \
        allowance 0.22 vcn_offset 0.2 replica_load 1 replica_cascode 1 iside $current itail $current \
        iload $current]]
    return [lindex [gadsize::size::complete_at $kit $spec $design 20] 0]
}

set rows {}
foreach swing {0.2 0.1} {
    dict set spec swing $swing
    dict set spec output_swing $swing
    set designs [list "cascoded, pair L 0.5" [variant_design cascode 0.5] \
        "no NMOS cascode, pair L 2" [variant_design plain 2] \
        "folded, as sized" [gadsize::size::balance $kit $chosen $spec 4]]
    foreach {name design} $designs {
        foreach corner {ss_cold ff_hot ss_hot} {
            set evaluation [gadsize::size::evaluate $kit $design $corner $spec]
            lassign [gadsize::size::least_margin [dict create $corner [dict get $evaluation margins]]] role
            lappend rows [format "%-26s %5.2f  %-8s %8.1f  %-9s %8.3f %8.1f %7.3f" $name $swing $corner \
                [expr {1e3 * [dict get $evaluation margins $role]}] $role \
                [expr {1e6 * [dict get $evaluation gout]}] [expr {1e3 * [dict get $evaluation lag]}] \
                [expr {1e3 * [dict get $evaluation idd]}]]
        }
    }
}
puts [format "%-26s %5s  %-8s %8s  %-9s %8s %8s %7s" variant swing corner "margin" "at" "gout uS" "lag mrad" "idd mA"]
puts [join $rows \n]
