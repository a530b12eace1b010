source [file join [file dirname [info script]] common.tcl]

# The tuned-cell benches on the stand-in of tests/cases/bench, with the
# committed SKY130 bench bias of the cell at tt. A case names the stand-in's
# values that differ from these.
set tune_defaults {
    FIXED_US -4.8 STEP_US 0.35 BOW_US 0 DROP_US 0 GOUT_FIRST 0.3 GOUT_LAST 0.1
    C_FIXED 1p C_TUNED 5p I_SCALE 1 CM_OFFSET 0 GATE_V 0.9 SIDE1 s1
}

proc tune_figures {prefix} {
    set names {op_ok iss_error_pct cm_error_mv gate_room_mv gm0_us gm1_us gm15_us gm16_us gm31_us
        lsb_us inl_lsb monotonic gout0_us gout16_us gout31_us gout_max_us
        re0_us im0_us re16_us im16_us re31_us im31_us lag_mrad}
    return [lmap name $names {string cat ${prefix}_ $name}]
}

proc tune_run {name cell values {deck ""}} {
    set out [scratch $name]
    set map [dict merge $::tune_defaults $values [list CELL $cell]]
    set text [fileutil::cat [file join $::cases bench tuned_cell.spice]]
    gadsize::write_atomic [file join $out $cell.spice] [string map $map $text]
    gadsize::use_kit sky130
    gadsize::load_params sky130 $cell
    gadsize::write_bench_params sky130 $cell $out params/sky130/$cell.tcl
    set bench [dict get {gmq_tune gm_tune gmg_tune gm_tune_gain} $cell]
    set prefix [dict get {gmq_tune q gmg_tune g} $cell]
    return [gadsize::bench sky130 $cell $bench [tune_figures $prefix] \
        netlist $out rundir [file join $out run] deck $deck]
}

# a copy of the bench deck with a deliberate test bug from tests/cases/bench
proc patched_deck {name bench patch} {
    set copy [scratch $name-deck]
    file mkdir [file join $copy bench]
    file copy [file join $::root bench $bench.sp] [file join $copy bench]
    exec patch -s -p1 -d $copy -i [file join $::cases bench $patch]
    return [file join $copy bench $bench.sp]
}

# The measured figures that do not read failing: monotonic at 0, every
# other at 1e9 or more. The operating-point check and its readings are left
# out.
proc not_failing {figures} {
    set passing {}
    dict for {name value} $figures {
        if {[regexp {_(op_ok|iss_error_pct|cm_error_mv|gate_room_mv)$} $name]} {
            continue
        }
        if {[regexp {_monotonic$} $name]} {
            if {$value != 0} {
                lappend passing "$name = $value"
            }
        } elseif {abs($value) < 1e9} {
            lappend passing "$name = $value"
        }
    }
    return $passing
}

# Each figure against the stand-in worked by hand, within a band
proc outside_band {figures expected band} {
    set outside {}
    dict for {name value} $expected {
        set message [within_band [dict get $figures $name] $value $band $name]
        if {$message ne ""} {
            lappend outside $message
        }
    }
    return [join $outside "; "]
}

# The stand-in by hand. Each part sees the input through 1 kohm and its
# own capacitor, H = 1/(1 + j a) with a = 2 pi 10 MHz 1 kohm C, which is
# 0.0628 for the fixed part (1 pF) and 0.3142 for the tuned part (5 pF).
# With Gm(code) = -4.8 + 0.35 code uS at DC, code 31 reads 6.05 uS at DC
# and 5.094 - j 2.802 uS at 10 MHz, code 0 reads -4.781 + j 0.300 uS, and
# the tuned step lags by atan(0.3142), 304.4 mrad. The output conductance
# runs from 0.3 uS at code 0 to 0.1 uS at code 31, 0.1968 uS at code 16.
proc tune_by_hand {prefix} {
    set omega [expr {2 * acos(-1) * 10e6}]
    set fixed_pole [expr {$omega * 1e3 * 1e-12}]
    set tuned_pole [expr {$omega * 1e3 * 5e-12}]
    set expected {}
    foreach code {0 16 31} {
        set tuned [expr {0.35 * $code}]
        dict set expected ${prefix}_gm${code}_us [expr {-4.8 + $tuned}]
        dict set expected ${prefix}_re${code}_us [expr {-4.8 / (1 + $fixed_pole ** 2) + $tuned / (1 + $tuned_pole ** 2)}]
        dict set expected ${prefix}_im${code}_us [expr {4.8 * $fixed_pole / (1 + $fixed_pole ** 2) \
            - $tuned * $tuned_pole / (1 + $tuned_pole ** 2)}]
        dict set expected ${prefix}_gout${code}_us [expr {0.3 - 0.2 * $code / 31.0}]
    }
    dict set expected ${prefix}_lsb_us 0.35
    dict set expected ${prefix}_gout_max_us 0.3
    dict set expected ${prefix}_lag_mrad [expr {1e3 * atan($tuned_pole)}]
    return $expected
}

test tune-hand-values "the hand values are those of the comment" -body {
    set values [tune_by_hand q]
    lmap name {q_re0_us q_im0_us q_re31_us q_im31_us q_gout16_us q_lag_mrad} {
        format %.4g [dict get $values $name]
    }
} -result {-4.781 0.3004 5.094 -2.802 0.1968 304.4}

foreach cell {gmq_tune gmg_tune} prefix {q g} {
    test tune-by-hand-$prefix "the $prefix deck reads Gm, the LSB, gout and Gm at 10 MHz of a straight stand-in within 2 %" -body {
        set figures [tune_run tune-by-hand-$prefix $cell {}]
        list [dict get $figures ${prefix}_op_ok] [dict get $figures ${prefix}_monotonic] \
            [expr {[dict get $figures ${prefix}_inl_lsb] < 1e-3}] [outside_band $figures [tune_by_hand $prefix] 0.02]
    } -result {1 1 1 {}}

    test tune-off-$prefix "the $prefix deck on a stand-in with its tails nearly off reads op_ok 0 and every figure failing" -body {
        set figures [tune_run tune-off-$prefix $cell {I_SCALE 0.05 CM_OFFSET 0.15}]
        list [dict get $figures ${prefix}_op_ok] [not_failing $figures]
    } -result {0 {}}
}

# the greatest output conductance, once at code 0 (tune-by-hand-q) and
# once at code 31
test tune-gout-last "the largest output conductance at code 31 is read as the greatest" -body {
    set figures [tune_run tune-gout-last gmq_tune {GOUT_FIRST 0.1 GOUT_LAST 0.3}]
    outside_band $figures {q_gout0_us 0.1 q_gout31_us 0.3 q_gout_max_us 0.3} 0.01
} -result ""

# Bit 4 takes DROP_US off the tuned part, so the step from code 15 to 16 is
# 0.35 - DROP_US: 0.05 uS up with 0.3, 0.15 uS down with 0.5.
foreach {drop monotonic} {0.3 1 0.5 0} {
    test tune-step-$drop "a step of [expr {0.35 - $drop}] uS at the most significant bit reads monotonic $monotonic" -body {
        dict get [tune_run tune-step-$drop gmq_tune [list DROP_US $drop]] q_monotonic
    } -result $monotonic
}

# A bow of B code (31 - code) leaves codes 0 and 31 on the straight line,
# so the LSB stays 0.35 uS, and is largest at codes 15 and 16, 240 B. With
# B = 0.4 x 0.35/240 uS the INL is 0.4 LSB.
test tune-bow "a stand-in bowed by 0.4 LSB at mid code reads 0.4 LSB within 2 %" -body {
    set bow [expr {0.4 * 0.35 / 240}]
    set figures [tune_run tune-bow gmq_tune [list BOW_US $bow]]
    outside_band $figures {q_inl_lsb 0.4 q_lsb_us 0.35} 0.02
} -result ""

# missing probes and sources
test tune-no-output-probe "a bench that reads a missing output current vector reads every figure failing" -body {
    set deck [patched_deck tune-no-output-probe gm_tune no_output_probe.patch]
    set figures [tune_run tune-no-output-probe gmq_tune {} $deck]
    list [dict get $figures q_op_ok] [not_failing $figures]
} -result {1 {}}

test tune-no-sense-source "a bench that reads a missing vss sense current fails its operating point" -body {
    set deck [patched_deck tune-no-sense-source gm_tune no_sense_source.patch]
    set figures [tune_run tune-no-sense-source gmq_tune {} $deck]
    list [dict get $figures q_op_ok] [dict get $figures q_iss_error_pct] [not_failing $figures]
} -result {0 1E+09 {}}

test tune-no-source-node "a cell without the pair source node s1 fails its operating point" -body {
    set figures [tune_run tune-no-source-node gmq_tune {SIDE1 s1x}]
    list [dict get $figures q_op_ok] [dict get $figures q_cm_error_mv] [not_failing $figures]
} -result {0 1E+09 {}}

# The operating-point windows at their edges: the cell's current 30 % off
# its two sides, the pair sources 25 mV off the replica and the load gate
# 50 mV from a rail. The servo settles the gate at
# (vdd - 1.2 + 2000 GATE_V)/2001, so GATE_V of 0.055 and 1.745 leave 55 mV
# of room at 1.8 V, 0.045 and 1.755 leave 45 mV.
foreach {case values} {
    inside-high {I_SCALE 1.29 CM_OFFSET 0.024 GATE_V 0.055}
    inside-low {I_SCALE 0.71 CM_OFFSET -0.024 GATE_V 1.745}
} {
    test tune-op-$case "a stand-in just inside every operating-point window passes the check" -body {
        set figures [tune_run tune-op-$case gmq_tune $values]
        list [dict get $figures q_op_ok] [dict get $figures q_monotonic]
    } -result {1 1}
}

foreach {case values} {
    current-high {I_SCALE 1.31}
    current-low {I_SCALE 0.69}
    sources-high {CM_OFFSET 0.026}
    sources-low {CM_OFFSET -0.026}
    gate-low {GATE_V 0.045}
    gate-high {GATE_V 1.755}
} {
    test tune-op-$case "a stand-in just past one operating-point window ($values) fails the check" -body {
        set figures [tune_run tune-op-$case gmq_tune $values]
        list [dict get $figures q_op_ok] [not_failing $figures]
    } -result {0 {}}
}

if {[info exists standalone]} {
    cleanupTests
}
