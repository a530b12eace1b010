source [file join [file dirname [info script]] common.tcl]
source [file join $root layout gm_cell.tcl]
source [file join $root layout balance.tcl]

proc read_case {name} {
    return [fileutil::cat [file join $::cases layout $name]]
}

proc mos_spec {args} {
    return [dict merge {type nmos w 4 l 1 nf 4} $args]
}

# geometry of a drawn device as magic_mos returns it, enough for the bands
proc drawn {w top bottom} {
    return [dict create w $w top $top bottom $bottom]
}

# gate length and finger limits of the generator

foreach {kit shortest} {sky130 0.35 sg13g2 0.13} {
    test layout-shortest-$kit "a gate just shorter than $kit draws fails" -setup {
        gadsize::use_kit $kit
    } -body {
        error_of {gm_cell::check pair [mos_spec l [expr {$shortest - 0.005}]]}
    } -match glob -result "gm_cell: the gate of pair is * um long, shorter than the $shortest um that $kit draws"

    test layout-shortest-inside-$kit "the shortest gate of $kit passes" -setup {
        gadsize::use_kit $kit
    } -body {
        dict get [gm_cell::check pair [mos_spec l $shortest]] l
    } -result $shortest

    test layout-fingers-$kit "one finger more than $kit allows fails" -setup {
        gadsize::use_kit $kit
    } -body {
        error_of {gm_cell::check load [mos_spec type pmos nf 25]}
    } -result "gm_cell: load has 25 fingers, more than the 24 that $kit allows"

    test layout-fingers-inside-$kit "the most fingers that $kit allows pass" -setup {
        gadsize::use_kit $kit
    } -body {
        dict get [gm_cell::check load [mos_spec type pmos nf 24]] nf
    } -result 24
}

# limits of gm_tune, on copies of gmq_tune's parameters with one role changed

source [file join $root layout gm_tune.tcl]

proc tune_specs {kit role key value} {
    set folder [scratch layout-tune-$kit]
    set path [file join $folder gmq_tune.tcl]
    set text [fileutil::cat [file join $::root params $kit gmq_tune.tcl]]
    if {![regexp "\n\\s+$role\\s+\\{(\[^\}\]*)\\}" $text -> device]} {
        error "no $role in the parameters of gmq_tune for $kit"
    }
    set changed [dict replace $device $key $value]
    set text [regsub "(\n\\s+$role\\s+)\\{\[^\}\]*\\}" $text "\\1{$changed}"]
    fileutil::writeFile $path $text
    gadsize::load_params $kit gmq_tune $path
    return [gm_tune::specs gmq_tune]
}

# SKY130 draws the cascoded variant and SG13G2 the folded one, so the
# cases below cover both.
test layout-tune-variants "the tuned cells are cascoded on SKY130 and folded on SG13G2" -body {
    lmap kit {sky130 sg13g2} {
        dict get [gadsize::read_params [file join $root params $kit gmq_tune.tcl]] variant
    }
} -result {tuned tuned_folded}

foreach {kit shortest drawn} {sky130 0.35 0.15 sg13g2 0.13 0.13} {
    test layout-tune-shortest-$kit "a segment just shorter than $kit sizes fails" -body {
        error_of {tune_specs $kit seg4 l [expr {$shortest - 0.005}]}
    } -match glob -result "gm_tune: the gate of seg4 is * um long, shorter than the $shortest um that $kit allows for it"

    test layout-tune-shortest-inside-$kit "a segment as short as $kit sizes passes" -body {
        dict get [tune_specs $kit seg4 l $shortest] seg4 l
    } -result $shortest

    test layout-tune-logic-$kit "a logic gate just shorter than $kit draws fails" -body {
        error_of {tune_specs $kit invn l [expr {$drawn - 0.005}]}
    } -match glob -result "gm_tune: the gate of invn is * um long, shorter than the $drawn um that $kit allows for it"

    test layout-tune-logic-inside-$kit "a logic gate as short as $kit draws passes" -body {
        dict get [tune_specs $kit invn l $drawn] invn l
    } -result $drawn

    test layout-tune-fingers-$kit "one finger more than gm_tune draws fails" -body {
        error_of {tune_specs $kit seg4 nf 49}
    } -result "gm_tune: seg4 has 49 fingers, more than the 48 that gm_tune draws"

    test layout-tune-fingers-inside-$kit "the most fingers that gm_tune draws pass" -body {
        dict get [tune_specs $kit tail nf 48] tail nf
    } -result 48
}

# the steering switches of the folded variant

test layout-tune-steer-shortest-sg13g2 "a switch just shorter than sg13g2 sizes fails" -body {
    error_of {tune_specs sg13g2 steer4 l 0.125}
} -match glob -result "gm_tune: the gate of steer4 is * um long, shorter than the 0.13 um that sg13g2 allows for it"

test layout-tune-steer-shortest-inside-sg13g2 "a switch as short as sg13g2 sizes passes" -body {
    dict get [tune_specs sg13g2 steer4 l 0.13] steer4 l
} -result 0.13

test layout-tune-steer-fingers-sg13g2 "a switch with one finger more than gm_tune draws fails" -body {
    error_of {tune_specs sg13g2 steer4 nf 49}
} -result "gm_tune: steer4 has 49 fingers, more than the 48 that gm_tune draws"

test layout-tune-steer-fingers-inside-sg13g2 "a fixed switch with the most fingers that gm_tune draws passes" -body {
    dict get [tune_specs sg13g2 steerf nf 48] steerf nf
} -result 48

test layout-tune-sink-fingers-sg13g2 "a sink with one finger more than gm_tune draws fails" -body {
    error_of {tune_specs sg13g2 sink nf 49}
} -result "gm_tune: sink has 49 fingers, more than the 48 that gm_tune draws"

# pieces of Rs

test layout-tune-pieces-absent "an Rs entry without pieces is one piece" -body {
    gm_tune::pieces {type rpoly w 0.5 l 18.54}
} -result 1

test layout-tune-pieces-even "an even count is drawn as sized" -body {
    gm_tune::pieces {type rpoly w 0.5 l 235.8 pieces 12}
} -result 12

test layout-tune-pieces-odd "an odd count above one fails" -body {
    error_of {gm_tune::pieces {type rpoly w 0.5 l 60 pieces 3}}
} -result "gm_tune: Rs comes in 3 pieces; gm_tune draws one piece or an even count"

test layout-tune-split-odd "an odd count puts the extra finger in the first half" -body {
    gm_tune::split 5
} -result {3 2}

test layout-tune-split-one "a single finger stays whole in the first half" -body {
    gm_tune::split 1
} -result {1 0}

test layout-grid "a width off the kit's grid fails" -setup {
    gadsize::use_kit sky130
} -body {
    error_of {gm_cell::check tail [mos_spec w 4.002]}
} -result "gm_cell: w of tail is 4.002 um, off the 0.005 um grid"

test layout-resistor-unchecked "a resistor is not held to the gate limits" -setup {
    gadsize::use_kit sky130
} -body {
    dict get [gm_cell::check rs {type rpoly w 1.41 l 0.2}] l
} -result 0.2

# units of common-centroid devices

test layout-halves-even "an even count splits in two equal units" -body {
    gm_cell::halves tail 4
} -result {2 2}

test layout-halves-odd "an odd count puts the extra finger in the first unit" -body {
    gm_cell::halves tail 13
} -result {7 6}

test layout-halves-one "a single finger cannot be split" -body {
    error_of {gm_cell::halves load 1}
} -result "gm_cell: load needs at least 2 fingers to be split into two units, not 1"

# least and greatest of the devices of a row, narrow one in each position

set narrow [drawn 2 1.6 -1.2]
set wide [drawn 4 2.6 -2.2]
foreach {position devices} [list first [list $narrow $wide $wide] \
        middle [list $wide $narrow $wide] last [list $wide $wide $narrow]] {
    test layout-min-$position "min_of finds the narrow device $position" -body {
        list [gm_cell::min_of $devices w] [gm_cell::max_of $devices w]
    } -result {2 4}

    test layout-band-nmos-$position "NMOS tracks sit in the narrow device, $position" -setup {
        gadsize::use_kit sky130
    } -body {
        lmap value [gm_cell::band $devices 4 0.4 0.2 top] {format %.3f $value}
    } -result {0.500 -0.750 -2.200}

    test layout-band-pmos-$position "PMOS tracks sit in the narrow device, $position" -setup {
        gadsize::use_kit sky130
    } -body {
        lmap value [gm_cell::band $devices 2 0.4 0.2 bottom] {format %.3f $value}
    } -result {-1.000 0.500 2.600}
}

test layout-band-wide-pitch "tracks that do not fit leave the row away from the gates" -body {
    lmap value [gm_cell::band [list $narrow] 4 0.7 0.25 top] {format %.3f $value}
} -result {0.700 -1.450 -1.700}

# placement helpers

test layout-free-clear "a free x is kept where nothing is near" -body {
    gm_cell::free_x 0.5 0.8 {3.0} {}
} -result 0.5

test layout-free-point "a free x steps past a riser" -body {
    format %.3f [gm_cell::free_x 0.5 0.8 {1.0 1.8} {}]
} -result 2.600

test layout-free-span "a free x steps past a plate" -body {
    format %.3f [gm_cell::free_x 0.5 0.8 {} {{0 2.5}}]
} -result 3.300

test layout-mirrored "two tracks become mirror images" -body {
    lmap list [gm_cell::mirrored {-5 1} {-1 4}] {
        list [tcl::mathfunc::min {*}$list] [tcl::mathfunc::max {*}$list]
    }
} -result {{-5 1} {-1 5}}

# wiring balance of the extracted cell

test layout-totals "totals add every capacitor on its two nets" -body {
    set totals [balance::totals [read_case balanced.spice] {d1 d2 s1 s2 p1 p2}]
    lmap net {d1 d2 s1 s2 p1 p2} {format %.2f [dict get $totals $net]}
} -result {10.00 10.40 10.00 12.00 17.60 17.60}

test layout-totals-units "a capacitance in pF is read in fF" -body {
    format %.2f [dict get [balance::totals [read_case picofarads.spice] {p2}] p2]
} -result 17.60

test layout-totals-missing "a net that the deck lacks fails" -body {
    error_of {balance::totals [read_case no_p1.spice] {d1 d2 p1 p2}}
} -result "balance: the deck has no net p1"

test layout-totals-garbled "an unparsed capacitor line fails" -body {
    error_of {balance::totals [read_case garbled.spice] {d1 d2}}
} -match glob -result "balance: line * is not a capacitor: C3 s1 vss 10 fF"

test layout-totals-unknown "an unknown line fails" -body {
    error_of {balance::totals "* deck\nL1 d1 d2 1n\n" {d1}}
} -result "balance: line 2 is not understood: L1 d1 d2 1n"

test layout-compare-balanced "drains 4 % apart pass" -body {
    lindex [balance::compare [balance::totals [read_case balanced.spice] {d1 d2 s1 s2 p1 p2}]] 1
} -result {}

test layout-compare-unbalanced "drains 9 % apart fail, and the sources are only printed" -body {
    balance::compare [balance::totals [read_case unbalanced.spice] {d1 d2 s1 s2 p1 p2}]
} -match glob -result {{{d1 * 9.500 fF  d2 * 10.400 fF    9.5 %  over} * {s1 *  printed only}} {{d1 and d2 differ by 9.5 %, more than 5 %}}}

test layout-compare-limit "the limit holds at 5 % and fails just above" -body {
    list [lindex [balance::compare {a 1.0 b 1.05} {{a b}} {{a b}} 0.05] 1] \
        [llength [lindex [balance::compare {a 1.0 b 1.051} {{a b}} {{a b}} 0.05] 1]]
} -result {{} 1}

# the cell's own pairs and limit, with d1 or p1 over its partner and the
# other way round, just past and just inside 5 %
foreach {name totals result} {
    d1-past {d1 10.51 d2 10.0 p1 20.0 p2 20.0 s1 18.0 s2 18.0} {{d1 and d2 differ by 5.1 %, more than 5 %}}
    d2-past {d1 10.0 d2 10.51 p1 20.0 p2 20.0 s1 18.0 s2 18.0} {{d1 and d2 differ by 5.1 %, more than 5 %}}
    d1-inside {d1 10.49 d2 10.0 p1 20.0 p2 20.0 s1 18.0 s2 18.0} {}
    d2-inside {d1 10.0 d2 10.49 p1 20.0 p2 20.0 s1 18.0 s2 18.0} {}
    p1-past {d1 10.0 d2 10.0 p1 21.02 p2 20.0 s1 18.0 s2 18.0} {{p1 and p2 differ by 5.1 %, more than 5 %}}
    p2-past {d1 10.0 d2 10.0 p1 20.0 p2 21.02 s1 18.0 s2 18.0} {{p1 and p2 differ by 5.1 %, more than 5 %}}
    p1-inside {d1 10.0 d2 10.0 p1 20.98 p2 20.0 s1 18.0 s2 18.0} {}
    p2-inside {d1 10.0 d2 10.0 p1 20.0 p2 20.98 s1 18.0 s2 18.0} {}
} {
    test layout-compare-$name "the cell's wiring check with $totals fF" -body {
        lindex [balance::compare $totals] 1
    } -result $result
}

test layout-compare-zero "a net without wiring fails" -body {
    error_of {balance::compare {a 0.0 b 1.0} {{a b}} {{a b}} 0.05}
} -result "balance: net a has no wiring capacitance"

# The wiring check on Magic's own extraction: a missing layout fails, and
# a generator patched to put the inner pair units side by side on the axis,
# without the dummy between them, gives unbalanced drains.

proc wiring_run {kit folder} {
    set command [list [file join $::root layout wiring] $kit]
    set status [catch {exec env GADSIZE_OUT=$folder {*}$command 2>@1} output]
    return [list $status $output]
}

test layout-wiring-no-layout "the wiring check fails without a layout" -body {
    lassign [wiring_run sky130 [scratch layout-wiring-empty]] status output
    list $status [regexp {wiring: no layout at \S+gm_cell.gds} $output]
} -result {1 1}

test layout-wiring-axis-dummy "inner pair units side by side fail the wiring check" -body {
    set copy [scratch layout-axis-dummy]
    foreach folder {layout kits gadsize} {
        file copy [file join $root $folder] $copy
    }
    exec patch -s -p1 -d $copy -i [file join $cases layout no_axis_dummy.patch]
    gadsize::use_kit sky130
    set out [file join $copy build]
    exec env GADSIZE_KIT=sky130 GADSIZE_OUT=$out \
        GADSIZE_PARAMS=[file join $root params sky130 gm_cell.tcl] \
        magic -dnull -noconsole -rcfile $::kit::magicrc [file join $copy layout build.tcl] \
        </dev/null 2>@1
    if {![file exists [file join $out gm_cell.gds]]} {
        error "the patched generator built no layout"
    }
    set status [catch {exec env GADSIZE_OUT=$out [file join $copy layout wiring] sky130 2>@1} output]
    list $status [regexp {wiring: d1 and d2 differ by [0-9.]+ %, more than 5 %} $output]
} -result {1 1}

# row layouts of the support cells

source [file join $root layout rows.tcl]

# Magic's rule set of the sky130 generators, the two values that decide
# whether a gate is too short for contacts on one side
proc with_ruleset {script} {
    namespace eval ::sky130 {variable ruleset {contact_size 0.17 poly_surround 0.08}}
    set status [catch {uplevel 1 $script} result]
    namespace delete ::sky130
    return -code $status $result
}

# the parameters of a support cell with one entry of a role changed
proc support_params {kit cell role key value} {
    set folder [scratch layout-rows-$kit]
    set path [file join $folder $cell.tcl]
    set text [fileutil::cat [file join $::root params $kit $cell.tcl]]
    if {![regexp "\n\\s+$role\\s+\\{(\[^\}\]*)\\}" $text -> device]} {
        error "no $role in the parameters of $cell for $kit"
    }
    set changed [dict replace $device $key $value]
    fileutil::writeFile $path [regsub "(\n\\s+$role\\s+)\\{\[^\}\]*\\}" $text "\\1{$changed}"]
    gadsize::load_params $kit $cell $path
    rows::reset $cell {}
    return $path
}

# x of each key's units in a sequence, averaged
proc centres {sequence} {
    set sums {}
    set position 0
    foreach key $sequence {
        dict lappend sums $key $position
        incr position
    }
    set result {}
    dict for {key positions} $sums {
        lappend result $key [expr {([tcl::mathfunc::max 0 {*}$positions] + [tcl::mathfunc::min {*}$positions]) / 2.0}]
    }
    return $result
}

test layout-centroid-abba "two keys of two units each sit about the middle" -body {
    rows::centroid {a 2 b 2}
} -result {a b b a}

test layout-centroid-odd "an odd unit sits in the middle" -body {
    rows::centroid {bn2 4 bn1 1}
} -result {bn2 bn2 bn1 bn2 bn2}

test layout-centroid-interleaved "unequal counts interleave, and every key's centre is the middle" -body {
    set sequence [rows::centroid {p 8 d 2 n 8}]
    list [llength $sequence] [lsort -unique [dict values [centres $sequence]]] \
        [expr {$sequence eq [lreverse $sequence]}]
} -result {18 8.5 1}

test layout-centroid-order "the larger count first or last gives the same spread" -body {
    list [rows::centroid {a 4 b 2}] [rows::centroid {b 2 a 4}]
} -result {{a b a a b a} {a b a a b a}}

foreach count {0 -1 x 2.5} {
    test layout-centroid-count-$count "a unit count of '$count' fails" -body {
        error_of {rows::centroid [list a 2 b $count]}
    } -result "rows: b has '$count' units, not a whole number above zero"
}

test layout-units-halves "an even device splits in two halves" -setup {
    gadsize::use_kit sg13g2
} -body {
    rows::units {type nmos w 4 l 1 nf 4}
} -result {2 2}

test layout-units-odd "an odd device puts the extra finger in the first unit" -setup {
    gadsize::use_kit sg13g2
} -body {
    rows::units {type nmos w 4 l 1 nf 9}
} -result {5 4}

test layout-units-one "a single finger stays whole" -setup {
    gadsize::use_kit sg13g2
} -body {
    rows::units {type pmos w 4 l 2 nf 1}
} -result {1}

test layout-units-short-sg13g2 "sg13g2's shortest gates keep their fingers together" -setup {
    gadsize::use_kit sg13g2
} -body {
    rows::units {type pmos w 1 l 0.13 nf 4}
} -result {2 2}

test layout-units-short-sky130 "a sky130 gate just shorter than a contact takes one finger a unit" -setup {
    gadsize::use_kit sky130
} -body {
    with_ruleset {rows::units {type pmos w 1 l 0.325 nf 4}}
} -result {1 1 1 1}

test layout-units-contact-sky130 "a sky130 gate as long as a contact keeps its fingers together" -setup {
    gadsize::use_kit sky130
} -body {
    with_ruleset {rows::units {type pmos w 1 l 0.33 nf 4}}
} -result {2 2}

test layout-units-no-ruleset "sky130 without Magic's rule set fails" -setup {
    gadsize::use_kit sky130
} -body {
    error_of {rows::units {type pmos w 1 l 0.15 nf 4}}
} -result "rows: the sky130 rule set of Magic's device generators is not loaded"

# limits of a role, on copies of the bias cell's parameters

test layout-rows-shortest "a gate just shorter than sky130 draws fails" -body {
    support_params sky130 bias su3 l 0.145
    error_of {rows::spec su3}
} -result "bias: the gate of su3 is 0.145 um long, shorter than the 0.15 um that sky130 draws"

test layout-rows-shortest-inside "the shortest gate that sky130 draws passes" -body {
    support_params sky130 bias su3 l 0.15
    dict get [rows::spec su3] l
} -result 0.15

test layout-rows-fingers "one finger more than sky130 allows fails" -body {
    support_params sky130 bias vload nf 25
    error_of {rows::spec vload}
} -result "bias: vload has 25 fingers, more than the 24 that sky130 allows"

test layout-rows-fingers-inside "the most fingers that sky130 allows pass" -body {
    support_params sky130 bias vload nf 24
    dict get [rows::spec vload] nf
} -result 24

test layout-rows-grid "a width off the grid fails" -body {
    support_params sky130 bias lsink w 2.792
    error_of {rows::spec lsink}
} -result "bias: w of lsink is 2.792 um, off the 0.005 um grid"

# groups of units between dummies

set ruleset {namespace eval ::sky130 {variable ruleset {contact_size 0.17 poly_surround 0.08}}}

proc slot_summary {slots} {
    return [lmap slot $slots {list [dict get $slot role] [dict get $slot fingers] [dict get $slot flip] \
        [dict get $slot g] [dict get $slot s] [dict get $slot d]}]
}

test layout-group-flip "units right of the middle are flipped, between two dummies" -setup $ruleset -cleanup {namespace delete ::sky130} -body {
    support_params sky130 bias bn2 nf 5
    slot_summary [rows::group {k bn2 {nb1 rbn pb} one bn1 {nb1 vss nb1}} vss]
} -result {{bn2 1 0 vss vss vss} {bn2 3 0 nb1 rbn pb} {bn1 1 0 nb1 vss nb1} {bn2 2 1 nb1 rbn pb} {bn2 1 0 vss vss vss}}

test layout-group-copies "repeated instances add their units" -setup $ruleset -cleanup {namespace delete ::sky130} -body {
    support_params sky130 bias bpmos nf 4
    llength [rows::group {diode bpmos {pb vdd pb} tail bpmos {pb vdd vbn}} vdd {tail 5}]
} -result 14

test layout-group-copies-garbled "a copy count of zero fails" -setup $ruleset -cleanup {namespace delete ::sky130} -body {
    support_params sky130 bias bpmos nf 4
    error_of {rows::group {tail bpmos {pb vdd vbn}} vdd {tail 0}}
} -result "rows: tail has '0' copies, not a whole number above zero"

test layout-cross-reversed "the second of two rows takes the first's order reversed" -setup $ruleset -cleanup {namespace delete ::sky130} -body {
    support_params sky130 bias bpmos nf 4
    lmap slots [rows::cross {diode bpmos {pb vdd pb} leg bpmos {pb vdd nb1} tail bpmos {pb vdd vbn}} vdd {tail 3}] {
        lmap slot [lrange $slots 1 end-1] {dict get $slot d}
    }
} -result {{vbn pb nb1 vbn vbn} {vbn vbn nb1 pb vbn}}

test layout-cross-uneven "a key with an odd number of units fails over two rows" -setup $ruleset -cleanup {namespace delete ::sky130} -body {
    support_params sky130 bias bpmos nf 1
    list [rows::shareable {leg bpmos {pb vdd nb1}} {}] [rows::shareable {leg bpmos {pb vdd nb1}} {leg 2}] \
        [error_of {rows::cross {leg bpmos {pb vdd nb1}} vdd}]
} -result {0 1 {rows: leg has 1 units, which two rows can't share evenly}}

# resistor terminals at the ends of the pieces

foreach {pieces upright across} {1 {vss sa} {{vss sa} {}} 2 {{vss sa} {}} {vss sa} 3 {vss sa} {vss sa}} {
    test layout-terminals-$pieces "terminals of $pieces pieces, upright and across" -body {
        set slot [dict merge [rows::resistor rallow vss sa] [list pieces $pieces]]
        list [rows::terminals $slot 0] [rows::terminals $slot 1]
    } -result [list $upright $across]
}

# risers: a riser moves off another only where their heights overlap

test layout-risers-overlap "the second of two overlapping risers moves by the clearance" -body {
    rows::riser_places {a 1.0 {0 5} b 1.0 {4 9}} 0.8
} -result {a 1.0 b 1.8}

test layout-risers-order "either riser placed first keeps its x" -body {
    rows::riser_places {b 1.0 {4 9} a 1.0 {0 5}} 0.8
} -result {b 1.0 a 1.8}

test layout-risers-apart "risers over separate heights share an x" -body {
    rows::riser_places {a 1.0 {0 3} b 1.0 {4.5 9}} 0.8
} -result {a 1.0 b 1.0}

test layout-risers-edge "a riser just past the clearance stays" -body {
    rows::riser_places {a 1.0 {0 5} b 1.805 {2 9}} 0.8
} -result {a 1.0 b 1.805}

test layout-risers-inside "a riser just inside the clearance moves" -body {
    rows::riser_places {a 1.0 {0 5} b 1.795 {2 9}} 0.8
} -result {a 1.0 b 2.595}

test layout-row-type "a row of an unknown type fails" -body {
    error_of {rows::row diagonal {}}
} -result "rows: no row of type 'diagonal'"

# legs of the common-mode reference

test layout-cm-ref-legs "a reference without a count of its vcn legs fails" -body {
    source [file join $root layout cm_ref.tcl]
    gadsize::load_params sky130 cm_ref [file join $cases layout cm_ref_no_legs.tcl]
    list [cm_ref::legs cm_ref vcm] [error_of {cm_ref::legs cm_ref vcn}]
} -result {4 {cm_ref: the parameters give no count of the legs into vcn}}

# A support cell drawn by Magic from its committed parameters, and the
# same cell from parameters that name no legs, which must fail.
proc draw_support {kit cell params folder} {
    gadsize::use_kit $kit
    set status [catch {exec env GADSIZE_KIT=$kit GADSIZE_CELL=$cell GADSIZE_OUT=$folder \
        GADSIZE_PARAMS=$params magic -dnull -noconsole -rcfile $::kit::magicrc \
        [file join $::root layout build.tcl] </dev/null 2>@1} output]
    return [list $status [regexp -inline "$cell: \[0-9.\]+ x \[0-9.\]+ um" $output] \
        [file exists [file join $folder $cell.gds]]]
}

test layout-draw-cm-ref "cm_ref is drawn from its sky130 parameters" -body {
    set result [draw_support sky130 cm_ref [file join $root params sky130 cm_ref.tcl] [scratch layout-draw-cm-ref]]
    list [lindex $result 0] [llength [lindex $result 1]] [lindex $result 2]
} -result {0 1 1}

test layout-draw-cm-ref-no-legs "cm_ref without a count of legs draws nothing" -body {
    set result [draw_support sky130 cm_ref [file join $cases layout cm_ref_no_legs.tcl] [scratch layout-draw-no-legs]]
    list [lindex $result 0] [llength [lindex $result 1]] [lindex $result 2]
} -result {1 0 0}

if {[info exists standalone]} {
    cleanupTests
}
