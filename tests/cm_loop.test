source [file join [file dirname [info script]] common.tcl]

# The loop bench's measurement lines, cut from bench/cm_loop.sp between
# their begin and end comments, so that the tests run exactly what the
# bench runs
proc bench_lines {what} {
    set lines [split [fileutil::cat [file join $::root bench cm_loop.sp]] \n]
    set begin [lsearch -exact $lines "*   $what begin"]
    set end [lsearch -exact $lines "*   $what end"]
    if {$begin < 0 || $end < $begin} {
        error "bench/cm_loop.sp has no $what lines"
    }
    return [join [lrange $lines [expr {$begin + 1}] [expr {$end - 1}]] \n]
}

# the lines of the bench that take the least of both ends
proc least_lines {} {
    set lines [split [fileutil::cat [file join $::root bench cm_loop.sp]] \n]
    set found [lsearch -all -inline -regexp $lines {^let (ugf_min|pm_min|settle) = }]
    if {[llength $found] != 3} {
        error "bench/cm_loop.sp has [llength $found] of the three lines that take the least"
    }
    return [join $found \n]
}

proc run_case {name deck map figures} {
    set out [scratch cm_loop-$name]
    set text [string map $map [fileutil::cat [file join $::cases cm_loop $deck]]]
    gadsize::write_atomic [file join $out run.sp] $text
    set here [pwd]
    cd $out
    set status [catch {exec ngspice -b run.sp 2>@1} output]
    cd $here
    if {$status} {
        error "ngspice failed on $deck: [gadsize::last_line $output]"
    }
    return [gadsize::parse_figures $output $figures "the $name case"]
}

test cm_loop-gain-two-pole {UGF and phase margin of an ideal two-pole loop against the hand figures} -body {
    set figures [run_case two-pole two_pole.sp [list LOOP_GAIN [bench_lines "loop gain"] GAIN 1m] {ugf_mhz pm_deg}]
    list [within_band [dict get $figures ugf_mhz] 28.97 0.01 UGF] \
        [expr {abs([dict get $figures pm_deg] - 65.53) < 0.5 ? "" : "PM [dict get $figures pm_deg]"}]
} -result {{} {}}

test cm_loop-gain-no-crossing {a loop gain that never reaches 1 leaves both figures failing} -body {
    run_case no-crossing two_pole.sp [list LOOP_GAIN [bench_lines "loop gain"] GAIN 1n] {ugf_mhz pm_deg}
} -result {ugf_mhz -1E+09 pm_deg -1E+09}

test cm_loop-settle-first-order {settling of an ideal first-order node against tau ln 50} -body {
    set figures [run_case settle first_order.sp [list SETTLING [bench_lines settling] STEP 1u] settle_ns]
    expr {abs([dict get $figures settle_ns] - 39.12) < 0.5 ? "" : "settle [dict get $figures settle_ns]"}
} -result {}

test cm_loop-settle-no-step {a node that does not move leaves settling failing} -body {
    run_case no-step first_order.sp [list SETTLING [bench_lines settling] STEP 0] settle_ns
} -result {settle_ns 1E+09}

foreach {name values result} {
    first-less {UGF0 30 UGF31 40 PM0 61 PM31 70 SETTLE0 20 SETTLE31 30} {ugf_min_mhz 30 pm_min_deg 61 settle_ns 30}
    second-less {UGF0 40 UGF31 30 PM0 70 PM31 61 SETTLE0 30 SETTLE31 20} {ugf_min_mhz 30 pm_min_deg 61 settle_ns 30}
} {
    test cm_loop-least-$name "the bench keeps the lesser UGF and margin and the longer settling, $name" -body {
        run_case least-$name least.sp [dict merge $values [list LEAST [least_lines]]] \
            {ugf_min_mhz pm_min_deg settle_ns}
    } -result $result
}

foreach {name order} {first-less {0 1} second-less {1 0}} {
    test cm_loop-model-least-$name "the sizing reads the least UGF over the corners, $name" -body {
        set ends [list [dict create ugf 30e6 pm 61] [dict create ugf 40e6 pm 70]]
        set evaluations [list [dict create corner tt ends [list [lindex $ends [lindex $order 0]] {}]] \
            [dict create corner ss_hot ends [list [lindex $ends [lindex $order 1]] {}]]]
        lindex [gadsize::cm_loop::least $evaluations ugf 0] 0
    } -result 30e6
}

test cm_loop-output-missing {a bench output without a figure fails} -body {
    error_of {gadsize::parse_figures "op_ok = 1\nugf_c0_mhz = 40\n" {op_ok ugf_c0_mhz pm_c0_deg} "cm_loop"}
} -result {gadsize: cm_loop printed no pm_c0_deg}

test cm_loop-output-garbled {a garbled figure fails} -body {
    error_of {gadsize::parse_figures "op_ok = 1\nugf_min_mhz = 4o.2\n" {op_ok ugf_min_mhz} "cm_loop"}
} -result {gadsize: cm_loop printed ugf_min_mhz = '4o.2', not a number}

# The sizing's judgement one step either side of each demand, with the
# SKY130 aims on the spec's UGF, phase margin and, for the gdiode and the
# sources, stack margin
gadsize::use_kit sky130
set spec_loop [dict create cm_ugf 3 f0 10e6 cm_phase_margin 60 margin 0.05]
set ugf_aim [expr {[dict get $::kit::loop_aims ugf] * 30e6}]
set pmos_limit [expr {0.05 + [dict get $::kit::loop_aims pmos_extra]}]
set pm_limit [expr {60 + [dict get $::kit::loop_aims pm_extra]}]
proc evaluation_of {ugf pm source dda} {
    return [list [dict create corner tt ends [list [dict create ugf 1e9 pm $pm] [dict create ugf $ugf pm 90]] \
        margins [dict create dda $dda source $source]]]
}
foreach {name ugf pm source dda expected} [list \
    ugf-under [expr {0.999 * $ugf_aim}] 90 0.2 0.2 {its UGF*} \
    ugf-over [expr {1.001 * $ugf_aim}] 90 0.2 0.2 {} \
    pm-under 1e9 [expr {$pm_limit - 0.1}] 0.2 0.2 {its phase margin*} \
    pm-over 1e9 [expr {$pm_limit + 0.1}] 0.2 0.2 {} \
    source-under 1e9 90 [expr {$pmos_limit - 1e-4}] 0.2 {VDS - VDSAT of the source*} \
    source-over 1e9 90 [expr {$pmos_limit + 1e-4}] 0.2 {} \
    dda-under 1e9 90 0.2 0.0499 {VDS - VDSAT of the dda*} \
    dda-over 1e9 90 0.2 0.0501 {}] {
    test cm_loop-shortfall-$name "the sizing's judgement of a loop, $name" -body {
        set reason [gadsize::cm_loop::shortfall $spec_loop [evaluation_of $ugf $pm $source $dda]]
        expr {[string match $expected $reason] ? "ok" : $reason}
    } -result ok
}

# The lowpass loop's own phase-margin aim, one step either side, where the
# bandpass loop's is higher
set pm_limit_lp [expr {60 + [dict get $::kit::loop_aims pm_extra_lp]}]
test cm_loop-shortfall-lp-aim {the lowpass loop is judged by its own phase-margin aim} -body {
    list [gadsize::cm_loop::shortfall $spec_loop [evaluation_of 1e9 [expr {$pm_limit_lp + 0.1}] 0.2 0.2] lp] \
        [string match {its phase margin*} \
            [gadsize::cm_loop::shortfall $spec_loop [evaluation_of 1e9 [expr {$pm_limit_lp - 0.1}] 0.2 0.2] lp]] \
        [string match {its phase margin*} \
            [gadsize::cm_loop::shortfall $spec_loop [evaluation_of 1e9 [expr {$pm_limit_lp + 0.1}] 0.2 0.2] bp]]
} -result {{} 1 1}

test cm_loop-ng-wiring {the ng wiring counts the gdiode's fingers and both sources'} -body {
    set unit [expr {1e-15 * $::kit::ng_wiring_ff}]
    list [expr {abs([gadsize::cm_loop::ng_wiring {nf 4} {nf 24}] - 52 * $unit) < 1e-20}] \
        [expr {abs([gadsize::cm_loop::ng_wiring {nf 6} {nf 18}] - 42 * $unit) < 1e-20}]
} -result {1 1}

test cm_loop-size-phase-margin {the lowpass loop cannot keep a phase margin of 85 degrees} -body {
    gadsize::use_kit sky130
    set spec [gadsize::biquad::read_spec [file join $root spec if_biquad.tcl]]
    dict set spec cm_phase_margin 85
    set cells [gadsize::support::filter_cells sky130 [file join $root params sky130]]
    set message [error_of {gadsize::cm_loop::size_node sky130 $spec $cells lp}]
    list [string match "gadsize: no common-mode loop of the lowpass node meets its demands:*" $message] \
        [regexp "phase margin at the least side capacitance is \[0-9.\]+ degrees at \[a-z_\]+, under [expr {85 + [dict get $::kit::loop_aims pm_extra_lp]}]" $message]
} -result {1 1}

# The loop bench on copies of the committed SKY130 netlists at tt, each
# copy changed as the case says (a deliberate test fault in a copy only)
set loop_figures {op_ok ugf_min_mhz pm_min_deg cm_err_mv sense_gout_us settle_ns amp_room_mv}
proc loop_bench {name map} {
    set out [scratch cm_loop-bench-$name]
    foreach path [glob -directory [file join $::root netlist sky130] *.spice] {
        set text [string map $map [fileutil::cat $path]]
        gadsize::write_atomic [file join $out [file tail $path]] $text
    }
    gadsize::use_kit sky130
    gadsize::load_params sky130 bank
    return [gadsize::bench sky130 {cm_loop gm_cell gm_unit gmg gmq_tune gmg_tune bank bias cm_ref} cm_loop \
        $::loop_figures netlist $out rundir [file join $out run]]
}

test cm_loop-bench-sources-off {a loop whose sources are off fails its operating point and every figure} -body {
    set figures [loop_bench sources-off {"XMSP pp ng vdd" "XMSP pp vdd vdd" "XMSN pn ng vdd" "XMSN pn vdd vdd"}]
    list [dict get $figures op_ok] [dict get $figures ugf_min_mhz] [dict get $figures pm_min_deg] \
        [expr {[dict get $figures cm_err_mv] > 15}] [dict get $figures settle_ns]
} -result {0 -1E+09 -1E+09 1 1E+09}

test cm_loop-bench-probe-missing {a sensing probe whose operating-point vector is missing leaves the room failing} -body {
    set figures [loop_bench probe-missing {"[vdsat]" "[nosuch]"}]
    list [dict get $figures op_ok] [dict get $figures amp_room_mv]
} -result {1 -1E+09}

test cm_loop-size-sg13g2 {the SG13G2 loop of the bandpass node closes its stack and meets its demands} -body {
    gadsize::use_kit sg13g2
    set spec [gadsize::biquad::read_spec [file join $root spec if_biquad.tcl]]
    set cells [gadsize::support::filter_cells sg13g2 [file join $root params sg13g2]]
    dict get [gadsize::cm_loop::size_node sg13g2 $spec $cells bp] node
} -cleanup {
    gadsize::use_kit sky130
} -result bp

if {[info exists standalone]} {
    cleanupTests
}
