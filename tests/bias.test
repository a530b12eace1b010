source [file join [file dirname [info script]] common.tcl]

set bias_figures {op_ok iref_ua tail_error_pct load_ratio tail_margin_mv pmos_room_mv vcn_margin_mv idd_ua start_ok}

# A netlist folder for bench/bias.sp with stand-in cells, the committed
# SKY130 bench includes, and with probes set, the stand-in probes in place
# of the bias include's own tail, pair and leg probes.
proc bias_folder {name cell {tails {}}} {
    set out [scratch $name]
    file copy [file join $::cases bias $cell.spice] [file join $out bias.spice]
    file copy [file join $::cases bias cm_ref.spice] [file join $out cm_ref.spice]
    file copy [file join $::root netlist sky130 cm_ref_bench.spice] $out
    set text [fileutil::cat [file join $::root netlist sky130 bias_bench.spice]]
    if {[llength $tails]} {
        regsub -all {\.subckt bias_(tail_|pair_)?(leg|gm_cell|gm_unit|gmg|gmq_tune|gmg_tune) [^\n]*\n[^\n]*\n\.ends\n} \
            $text {} text
        set values [lmap {cell value} $tails {string cat tail_$cell = $value}]
        append text ".param [join $values { }]\n" [fileutil::cat [file join $::cases bias probes.spice]]
    }
    set file [open [file join $out bias_bench.spice] w]
    puts -nonewline $file $text
    close $file
    return $out
}

proc bias_bench {folder} {
    return [gadsize::bench sky130 {bias cm_ref} bias $::bias_figures netlist $folder \
        rundir [file join $folder run]]
}

# start-up

test bias-start-off "a reference that stays off after the VDD ramp reads as not started" -body {
    set figures [bias_bench [bias_folder bias-start-off bias_off]]
    list [dict get $figures op_ok] [dict get $figures start_ok]
} -result {1 0}

test bias-start-on "a reference that comes up with VDD reads as started" -body {
    set figures [bias_bench [bias_folder bias-start-on bias_on]]
    list [dict get $figures op_ok] [dict get $figures start_ok]
} -result {1 1}

test bias-output-missing "a bench output without start_ok fails" -body {
    error_of {gadsize::parse_figures [fileutil::cat [file join $cases bias no_start.out]] $bias_figures bias}
} -result "gadsize: bias printed no start_ok"

test bias-output-garbled "a garbled start_ok fails" -body {
    error_of {gadsize::parse_figures [fileutil::cat [file join $cases bias garbled.out]] $bias_figures bias}
} -result "gadsize: bias printed start_ok = '1.0.0', not a number"

# worst tail

set even {gm_cell 0 gm_unit 0 gmg 0 gmq_tune 0 gmg_tune 0}

test bias-tail-worst-first "the worst tail is found ahead of a smaller error" -body {
    set tails [dict merge $even {gm_cell 0.03 gmq_tune -0.01}]
    set figures [bias_bench [bias_folder bias-tail-first bias_on $tails]]
    within_band [dict get $figures tail_error_pct] 3.0 0.01 tail_error_pct
} -result ""

test bias-tail-worst-last "the worst tail is found behind a smaller error" -body {
    set tails [dict merge $even {gm_cell 0.01 gmq_tune -0.03}]
    set figures [bias_bench [bias_folder bias-tail-last bias_on $tails]]
    within_band [dict get $figures tail_error_pct] 3.0 0.01 tail_error_pct
} -result ""

test bias-load-ratio "the load ratio reads the load probe against the Gmf cell's tail probe" -body {
    set tails [dict merge $even {gm_cell 0.25}]
    set figures [bias_bench [bias_folder bias-load bias_on $tails]]
    set unit [dict get [bias_bench [bias_folder bias-load-even bias_on $even]] load_ratio]
    within_band [dict get $figures load_ratio] [expr {$unit / 1.25}] 0.001 load_ratio
} -result ""

# sizing

proc bias_design {kit {margin ""}} {
    gadsize::use_kit $kit
    set spec [gadsize::biquad::read_spec [file join $::root spec if_biquad.tcl]]
    if {$margin ne ""} {
        dict set spec margin $margin
    }
    set cells [gadsize::support::filter_cells $kit [file join $::root params $kit]]
    return [gadsize::bias::design $kit $spec $cells test]
}

# In weak inversion the beta multiplier gives I R = n UT ln K. bn1 carries
# 1.25 uA/um at tt, in moderate inversion, so the slope factor that the
# tables' resistance implies must lie between 1.2 and 1.8.
test bias-rb-weak-inversion "rb lies near n UT ln 4 / I" -body {
    gadsize::use_kit sky130
    set bn1 {type nmos w 4 l 1 nf 1}
    set r [gadsize::bias::solve_rb sky130 tt $bn1 [dict replace $bn1 nf 4] {type pmos w 4 l 2 nf 4} 5e-6 1.8]
    set n [expr {$r * 5e-6 / (1.380649e-23 * 300.15 / 1.602176634e-19 * log(4))}]
    expr {$n > 1.2 && $n < 1.8 ? "" : "n = $n"}
} -result ""

test bias-rb-ngspice "the sized beta multiplier gives the reference current in ngspice at tt" -body {
    set figures [gadsize::bench sky130 {bias cm_ref} bias $bias_figures \
        rundir [file join [scratch bias-rb-ngspice] run]]
    within_band [dict get $figures iref_ua] 5.0 0.05 iref_ua
} -result ""

# The least margin of the SKY130 sizing is lload's at ss_cold, 59 mV.
test bias-margin-met "the sizing closes with a margin just under its least" -body {
    llength [bias_design sky130 0.058]
} -result 6

test bias-margin-missed "the sizing fails with a margin just over its least" -body {
    string match "*does not close*lload at ss_cold*" [error_of {bias_design sky130 0.060}]
} -result 1

test bias-sizes-sg13g2 "the SG13G2 bias closes its stack at every corner" -body {
    llength [bias_design sg13g2]
} -result 6

# A stand-in prediction gives each corner its own least tail margin, so
# the least must be found wherever it lies.
proc bias_least {values} {
    set corners [lmap corner [gadsize::corners sky130] {dict get $corner name}]
    rename gadsize::bias::predict bias_predict_saved
    proc gadsize::bias::predict {kit corner design cells spec} [string map [list VALUES [list $values] CORNERS [list $corners]] {
        return [list margins [list tail_gm_cell [lindex VALUES [lsearch CORNERS $corner]] pcascode 0.3]]
    }]
    catch {gadsize::bias::least_margin sky130 {} {} {} tail} result
    rename gadsize::bias::predict {}
    rename bias_predict_saved gadsize::bias::predict
    return $result
}

test bias-least-margin-first "the least tail margin is found at the first corner" -body {
    gadsize::use_kit sky130
    bias_least {0.031 0.08 0.09 0.1 0.2}
} -result 0.031

test bias-least-margin-last "the least tail margin is found at the last corner" -body {
    gadsize::use_kit sky130
    bias_least {0.2 0.1 0.09 0.08 0.031}
} -result 0.031

test bias-least-margin-role "a role that the prediction lacks is skipped, the others read" -body {
    gadsize::use_kit sky130
    bias_least {0.2 0.1 0.09 0.08 0.07}
} -result 0.07

# SKY130 keeps the VDS-matched tail mirror, whose pair replica has room at
# every corner.
test bias-mirror-matched "the SKY130 bias keeps the pair replica" -body {
    set text [lindex [bias_design sky130] 1]
    list [regexp {set variant bias\n} $text] [regexp {tpair } $text]
} -result {1 1}

# Without the pair replica the tail replica is a diode on vbn.
test bias-mirror-diode "the diode variant netlists the tail replica with its drain on vbn" -body {
    set out [scratch bias-mirror-diode]
    foreach cell {gm_cell gm_unit gmg gmq_tune gmg_tune} {
        file copy [file join $::root params sky130 $cell.tcl] $out
    }
    set text [fileutil::cat [file join $::root params sky130 bias.tcl]]
    regsub {set variant bias\n} $text "set variant bias_diode\n" text
    regsub {\n *tpair +\{[^\n]*\}} $text "" text
    set file [open [file join $out bias.tcl] w]
    puts -nonewline $file $text
    close $file
    exec [file join $::root bin gadsize] netlist -out $out -params [file join $out bias.tcl] sky130 bias
    set netlist [fileutil::cat [file join $out bias.spice]]
    list [regexp {\nXMTT vbn vbn vss vss } $netlist] [regexp {XMTP} $netlist] [regexp {\sm\s} $netlist]
} -result {1 0 0}

# Without the cascode replica the load replica is a diode on vcmc.
test bias-load-diode "the plain variant netlists the load replica as a diode on vcmc" -body {
    set out [scratch bias-load-diode]
    foreach cell {gm_cell gm_unit gmg gmq_tune gmg_tune} {
        file copy [file join $::root params sky130 $cell.tcl] $out
    }
    set text [fileutil::cat [file join $::root params sky130 bias.tcl]]
    regsub {set variant bias\n} $text "set variant bias_plain\n" text
    regsub {\n *tpair +\{[^\n]*\}} $text "" text
    regsub {\n *lcasc +\{[^\n]*\}} $text "" text
    set file [open [file join $out bias.tcl] w]
    puts -nonewline $file $text
    close $file
    exec [file join $::root bin gadsize] netlist -out $out -params [file join $out bias.tcl] sky130 bias
    set netlist [fileutil::cat [file join $out bias.spice]]
    list [regexp {\nXMLL vcmc vcmc vdd vdd } $netlist] [regexp {XMLC} $netlist] [regexp {\sq\s} $netlist]
} -result {1 0 0}

test bias-load-cascoded "the SKY130 bias keeps the cascode replica of the fixed loads" -body {
    regexp {lcasc } [lindex [bias_design sky130] 1]
} -result 1

test bias-legs-whole "a replica that cannot carry whole legs fails" -body {
    error_of {gadsize::bias::whole_legs 4.2e-6 5e-6 3}
} -result "gadsize: no replica of up to 3 fingers of 4.2 uA carries whole legs of 5 uA (best 1 fingers, 19.0 % off)"

if {[info exists standalone]} {
    cleanupTests
}
