# tests of the biquad step of gadsize
source [file join [file dirname [file normalize [info script]]] common.tcl]

proc model_of {values} {
    dict with values {}
    return [dict create gmg [dict create gm $gmg tau 0] gmh [dict create gm $gmh tau 0] \
        gmq [dict create gm $gmq tau 0] gmf1 [dict create gm $gmf1 tau $tau1] \
        gmf2 [dict create gm $gmf2 tau $tau2] bp [dict create c $cbp g $gbp] lp [dict create c $clp g $glp]]
}

# By hand, with Gm the current into outp per differential volt and Cint
# the differential capacitance of a node: w0 = Gmf/Cint, Q = Gmf/(Gmh - Gmq)
# and H0 = Gmg/(Gmh - Gmq). Here f0 = 100 uS/(2 pi 1.5 pF) = 10.610 MHz,
# Q = 100/(30 - 22) = 12.5 and H0 = 90/8 = 11.25.
test biquad-hand "the ideal biquad reads the f0, Q and gain worked by hand" -body {
    set values {cbp 1.5e-12 clp 1.5e-12 gbp 0 glp 0 gmg 90e-6 gmh 30e-6 gmq 22e-6
        gmf1 100e-6 gmf2 100e-6 tau1 0 tau2 0}
    set figures [gadsize::biquad::measure [model_of $values]]
    set f0 [expr {100e-6 / (2 * acos(-1) * 1.5e-12)}]
    concat [within_band [dict get $figures f0] $f0 1e-6 f0] [within_band [dict get $figures q] 12.5 1e-6 Q] \
        [within_band [dict get $figures q_phase] 12.5 1e-6 "Q from the phase"] \
        [within_band [dict get $figures gain] 11.25 1e-6 gain]
} -result ""

test biquad-spec-ideal "the spec's own ideal biquad sits at 10 MHz, Q 10 and 22 dB" -body {
    set spec [gadsize::biquad::read_spec [file join $root spec if_biquad.tcl]]
    set figures [gadsize::biquad::measure [gadsize::biquad::ideal $spec]]
    concat [within_band [dict get $figures f0] 10e6 1e-6 f0] [within_band [dict get $figures q] 10 1e-6 Q] \
        [within_band [dict get $figures gain] 12.6 1e-6 gain]
} -result ""

# The prediction against ngspice on a fully differential deck of ideal
# elements (tests/cases/biquad/ideal.sp): 80 ps in each integrator of the
# resonator, unequal node capacitors, and conductance on both nodes.
proc ideal_run {name values} {
    set out [scratch $name]
    set lines [split [fileutil::cat [file join $::cases biquad ideal.sp]] \n]
    set params [lmap {key value} $values {format ".param %s=%s" $key $value}]
    gadsize::write_atomic [file join $out run.sp] [join [concat [lrange $lines 0 0] $params [lrange $lines 1 end]] \n]
    gadsize::write_atomic [file join $out .spiceinit] "set num_threads=1\n"
    set here [pwd]
    cd $out
    set status [catch {exec ngspice -b run.sp 2>@1} output]
    cd $here
    if {$status} {
        error "ngspice failed on $name: [lindex [split $output \n] end]"
    }
    return [gadsize::parse_figures $output {f0_hz q gain} $name]
}

test biquad-delay-deck "the predicted Q of a biquad with delays and unequal nodes is within 2 % of ngspice" -body {
    set values {cbp 2.1e-12 clp 1.9e-12 gbp 0.5e-6 glp 0.2e-6 gmg 150e-6 gmh 40e-6 gmq 27e-6
        gmf1 125.66e-6 gmf2 125.66e-6 tau1 80e-12 tau2 80e-12}
    set simulated [ideal_run biquad-delay-deck $values]
    set predicted [gadsize::biquad::measure [model_of $values]]
    concat [within_band [dict get $predicted q] [dict get $simulated q] 0.02 Q] \
        [within_band [dict get $predicted f0] [dict get $simulated f0_hz] 0.005 f0] \
        [within_band [dict get $predicted gain] [dict get $simulated gain] 0.02 gain]
} -result ""

# The delays raise Q. ngspice on the same deck gives Q = 9.629 without them
# and 10.662 with them (tau1 and tau2 at 0 and 80 ps, commit 4765ddc), 10.7 %
# apart, so a prediction that dropped them would miss the 2 % band five
# times over. Both readings must be within that band of ngspice's.
test biquad-delay-matters "the delays move Q by far more than the 2 % band" -body {
    set values {cbp 2.1e-12 clp 1.9e-12 gbp 0.5e-6 glp 0.2e-6 gmg 150e-6 gmh 40e-6 gmq 27e-6
        gmf1 125.66e-6 gmf2 125.66e-6 tau1 80e-12 tau2 80e-12}
    set with [dict get [gadsize::biquad::measure [model_of $values]] q]
    set without [dict get [gadsize::biquad::measure [model_of [dict replace $values tau1 0 tau2 0]]] q]
    concat [within_band $without 9.629 0.02 "Q without the delays"] [within_band $with 10.662 0.02 "Q with the delays"]
} -result ""

# The measurement's failures on the hand biquad of biquad-hand. With no
# delays the -3 dB points are f0 (sqrt(1 + 1/4Q^2) +- 1/2Q), a decade
# either side of the peak at Q = 0.101, so Q = 0.1 (Gmh - Gmq = 1000 uS)
# fails and Q = 0.102 (980 uS) passes. At Q = 0.12 the phase is 49.9
# degrees off at a decade, and a lead on Gmg of 0.14 ns takes 4.9 degrees
# of it back there without touching the magnitude.
set hand {cbp 1.5e-12 clp 1.5e-12 gbp 0 glp 0 gmg 90e-6 gmh 30e-6 gmq 0 gmf1 100e-6 gmf2 100e-6 tau1 0 tau2 0}
foreach {name changes lead result} {
    decade-past {gmh 1000e-6} 0 {gadsize: the response does not fall 3 dB within a decade of its peak}
    decade-inside {gmh 980e-6} 0 {no error}
    phase-past {gmh 833.3e-6} -0.2e-9 {gadsize: the phase does not pass 45 degrees within a decade of the peak}
    phase-inside {gmh 833.3e-6} -0.1e-9 {no error}
    gmf1-zero {gmf1 0} 0 {gadsize: a biquad model needs positive*}
    gmf1-negative {gmf1 -100e-6} 0 {gadsize: a biquad model needs positive*}
    gmf2-zero {gmf2 0} 0 {gadsize: a biquad model needs positive*}
    gmf2-negative {gmf2 -100e-6} 0 {gadsize: a biquad model needs positive*}
    cbp-zero {cbp 0} 0 {gadsize: a biquad model needs positive*}
    cbp-negative {cbp -1.5e-12} 0 {gadsize: a biquad model needs positive*}
    clp-zero {clp 0} 0 {gadsize: a biquad model needs positive*}
    clp-negative {clp -1.5e-12} 0 {gadsize: a biquad model needs positive*}
} {
    test biquad-measure-$name "the measurement with [join $changes { = }] and a lead of $lead s on Gmg" -body {
        set model [model_of [dict merge $hand $changes]]
        dict set model gmg tau $lead
        error_of {gadsize::biquad::measure $model}
    } -match glob -result $result
}

# fcal code nearest the target f0, in both orders and on both sides
foreach {name f0s code} {
    nearest-above-first {10.1 9.7 9.4} 0
    nearest-above-last {9.4 9.7 10.1} 2
    nearest-below-first {9.95 10.2 10.4} 0
    nearest-below-last {10.4 10.2 9.95} 2
    nearest-middle {10.3 9.98 9.6} 1
    tie {9.5 10.5 11.0} 0
    tie-reversed {11.0 10.5 9.5} 1
    one {12.0} 0
} {
    test biquad-fcal-$name "the fcal pick among $f0s MHz for 10 MHz" -body {
        gadsize::biquad::nearest_code $f0s 10.0
    } -result $code
}

test biquad-fcal-empty "an fcal pick with no f0 fails" -body {
    error_of {gadsize::biquad::nearest_code {} 10.0}
} -result "gadsize: no f0 to pick a code from"

# the Q reading furthest from the target, in both orders and on both sides
foreach {name a b result} {
    first-above 10.4 9.8 10.4
    second-above 9.8 10.4 10.4
    first-below 9.5 10.2 9.5
    second-below 10.2 9.5 9.5
    both-above 10.1 10.6 10.6
    both-below 9.2 9.9 9.2
    tie 10.5 9.5 10.5
    tie-reversed 9.5 10.5 9.5
} {
    test biquad-furthest-$name "Q $a and $b, the one further from 10" -body {
        gadsize::biquad::furthest $a $b 10.0
    } -result $result
}

# fcal code of an ideal bank of 2 pF fixed and 100 fF steps: a need of
# 5.1 pF is code 31 and 2.0 pF code 0, both at the ends, and one step in
# from each is inside.
foreach {name need result} {
    past-top 5.1e-12 {gadsize: the bank needs fcal code 31*}
    inside-top 5.0e-12 30
    past-bottom 2.0e-12 {gadsize: the bank needs fcal code 0*}
    inside-bottom 2.1e-12 1
} {
    test biquad-bank-$name "a side that needs [expr {1e12 * $need}] pF against a bank of codes 0 to 31" -body {
        error_of {return [gadsize::biquad::bank_code $need 2e-12 1e-13 0.0]}
    } -match glob -result $result
}

test biquad-bank-residual "the off switches' residual lifts code 0 by 31 residual steps" -body {
    gadsize::biquad::bank_code [expr {2e-12 + 31 * 0.1 * 1e-13 + 10 * 0.9 * 1e-13}] 2e-12 1e-13 0.1
} -result 10

# The sizing's own checks on a result of hand-made figures
proc check_case {fcal conductances margin} {
    set spec [gadsize::biquad::read_spec [file join $::root spec if_biquad.tcl]]
    set predictions {}
    foreach corner {tt ss_hot ff_cold} conductance $conductances code $fcal {
        dict set predictions $corner [dict create fcal $code bp_g $conductance]
    }
    set cells [dict create tt [dict create unit [dict create margin $margin gout 1e-7]] \
        ss_hot [dict create unit [dict create margin 0.1 gout 1e-7]]]
    return [error_of {gadsize::biquad::check sky130 [dict create spec $spec predictions $predictions cells $cells]}]
}

# The spread budget is 5 % of Gmf/Q, 0.6283 uS.
foreach {name conductances result} {
    spread-past-up {1.0e-6 1.5e-6 1.6293e-6} {gadsize: the bandpass node's conductance spreads by 0.629*}
    spread-past-down {1.6293e-6 1.5e-6 1.0e-6} {gadsize: the bandpass node's conductance spreads by 0.629*}
    spread-inside-up {1.0e-6 1.5e-6 1.6273e-6} {no error}
    spread-inside-down {1.6273e-6 1.5e-6 1.0e-6} {no error}
} {
    test biquad-$name "the conductance spread over corners in both orders" -body {
        check_case {16 10 20} $conductances 0.1
    } -match glob -result $result
}

foreach {name fcal margin result} {
    code-31 {16 31 20} 0.1 {gadsize: ss_hot needs fcal code 31*}
    code-30 {16 30 20} 0.1 {no error}
    code-0 {0 16 20} 0.1 {gadsize: tt needs fcal code 0*}
    code-1 {1 16 20} 0.1 {no error}
    margin-past {16 16 16} 0.0499 {gadsize: VDS - VDSAT in unit is 49.9 mV at tt}
    margin-inside {16 16 16} 0.0501 {no error}
} {
    test biquad-check-$name "the sizing's check of fcal codes and margins" -body {
        check_case $fcal {1e-6 1e-6 1e-6} $margin
    } -match glob -result $result
}

# Failing inputs, each with nothing written
test biquad-spec-garbled "a spec file with a text number fails and writes nothing" -body {
    set out [scratch biquad-garbled]
    file copy [file join $root params sky130 gm_cell.tcl] $out
    set spec [file join [scratch biquad-garbled-spec] if_biquad.tcl]
    set text [fileutil::cat [file join $root spec if_biquad.tcl]]
    gadsize::write_atomic $spec [regsub -line {^set q 10$} $text {set q ten}]
    list [error_of {gadsize::biquad::write sky130 $spec $out test}] \
        [lsort [glob -nocomplain -tails -directory $out *]]
} -match glob -result {{gadsize: 'q' in * is 'ten', not a number above zero} gm_cell.tcl}

test biquad-spec-missing "a missing spec file fails" -body {
    error_of {gadsize::biquad::read_spec [file join $cases biquad none.tcl]}
} -match glob -result {gadsize: spec file * does not exist}

test biquad-nokit "the kit name nokit fails and writes nothing" -body {
    set out [scratch biquad-nokit]
    list [error_of {gadsize::biquad::write nokit [file join $root spec if_biquad.tcl] $out test}] \
        [glob -nocomplain -directory $out *]
} -match glob -result {{gadsize: unknown kit 'nokit'*} {}}

test biquad-no-table "sizing without tables fails and writes nothing" -body {
    set out [scratch biquad-no-table]
    file copy [file join $root params sky130 gm_cell.tcl] $out
    set tables [scratch biquad-no-table-lut]
    gadsize::lut::folder sky130 $tables
    set message [error_of {gadsize::biquad::write sky130 [file join $root spec if_biquad.tcl] $out test}]
    gadsize::lut::folder sky130 [file join $root build lut sky130]
    list $message [lsort [glob -nocomplain -tails -directory $out *]]
} -match glob -result {{*nmos.tt*} gm_cell.tcl}

test biquad-no-gmf "sizing without the Gmf cell's parameters fails and writes nothing" -body {
    set out [scratch biquad-no-gmf]
    list [error_of {gadsize::biquad::write sky130 [file join $root spec if_biquad.tcl] $out test}] \
        [glob -nocomplain -directory $out *]
} -match glob -result {{gadsize: * does not exist; size gm_cell first*} {}}

# Bench figures of a committed cell at one corner, run once per test file
proc cell_run {kit cell corner} {
    global cell_runs
    if {![info exists cell_runs($kit,$cell,$corner)]} {
        gadsize::load_params $kit $cell
        set rundir [file join [scratch biquad-cell-$kit-$cell-$corner] run]
        switch -- $cell {
            gmq_tune - gmg_tune {
                set prefix [expr {$cell eq "gmq_tune" ? "q_" : "g_"}]
                set names {gm0_us gm16_us gm31_us re0_us re16_us re31_us im0_us im31_us gout0_us gout16_us gout31_us}
                set figures [gadsize::bench $kit $cell [expr {$cell eq "gmq_tune" ? "gm_tune" : "gm_tune_gain"}] \
                    [lmap name $names {string cat $prefix $name}] corner $corner rundir $rundir]
                set result {}
                foreach name $names {
                    dict set result $name [dict get $figures $prefix$name]
                }
            }
            default {
                set result [gadsize::bench $kit $cell gm {gm_us gout_us} corner $corner rundir $rundir \
                    deck_cell [expr {$cell eq "gm_cell" ? "" : "gm_cell"}]]
            }
        }
        set cell_runs($kit,$cell,$corner) $result
    }
    return $cell_runs($kit,$cell,$corner)
}

# The node model's cells in the committed report, {cell {corner {column value}}}
proc report_cells {kit} {
    set lines [split [fileutil::cat [file join $::root params $kit if_biquad.report]] \n]
    set start [lsearch -glob $lines "cells in the node model at f0*"]
    if {$start < 0} {
        error "params/$kit/if_biquad.report has no table of the node model's cells"
    }
    set start [lsearch -start $start -glob $lines "cell *"]
    set result {}
    foreach line [lrange $lines [expr {$start + 1}] end] {
        if {[string trim $line] eq ""} {
            break
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[lindex $fields 0] eq "cell"} {
            continue
        }
        switch -- [llength $fields] {
            10 { set columns {re0 re16 re31 phase gout0 gout16 gout31 drawn} }
            5 { set columns {gm phase gout} }
            default { error "params/$kit/if_biquad.report: cannot read '$line'" }
        }
        lassign $fields cell corner
        foreach column $columns value [lrange $fields 2 end] {
            if {![string is double -strict $value]} {
                error "params/$kit/if_biquad.report: '$value' in '$line' is not a number"
            }
            dict set result $cell $corner $column $value
        }
    }
    return $result
}

# the corner of a cell whose figure is greatest in size in the report
proc worst_corner {figures column} {
    set worst ""
    dict for {corner values} $figures {
        set value [expr {abs([dict get $values $column])}]
        if {$worst eq "" || $value > [lindex $worst 1]} {
            set worst [list $corner $value]
        }
    }
    return [lindex $worst 0]
}

# The tuned cells' DC Gm on their bench against the tables' straight line,
# Gm_full (F + 2 code - 31)/(F + 31) with F fixed units, at codes 0, 16
# and 31, one case per cell and code. The schematic draws Rs in one piece
# where the layout may draw several, so Gm_full is predicted here for one
# piece.
foreach kit {sky130 sg13g2} {
    foreach cell {gmq_tune gmg_tune} {
        foreach code {0 16 31} {
            test biquad-tuned-$kit-$cell-$code "$cell's DC Gm at code $code within 5 % of the tables' line on $kit" -body {
                set figures [cell_run $kit $cell tt]
                gadsize::load_params $kit $cell
                set target [dict get $gadsize::params($cell) target]
                lassign [gadsize::biquad::evaluable $gadsize::params($cell)] design spec
                dict set design devices rs [dict remove [dict get $design devices rs] pieces]
                set full [expr {1e6 * [dict get [gadsize::size::evaluate $kit $design tt $spec] gm]}]
                set predicted [expr {$full * ([dict get $target fixed] + 2 * $code - 31) / double([dict get $target units])}]
                within_band [dict get $figures gm${code}_us] $predicted 0.05 "$cell code $code"
            } -result ""
        }
    }
}

# The node model's cells against their benches on the committed netlists:
# the real part of each tuned cell's Gm at f0 at codes 0, 16 and 31 within
# 2 %, and every cell's output conductance within 10 %, at tt and at the
# corner where the report puts the tuned step's phase (or the output
# conductance) furthest from zero
foreach kit {sky130 sg13g2} {
    foreach cell {gmq_tune gmg_tune} {
        foreach which {tt worst} {
            foreach code {0 16 31} {
                test biquad-f0-$kit-$cell-$which-$code "$cell's real Gm at f0 at code $code, $which corner, within 2 % of its bench on $kit" -body {
                    set predicted [dict get [report_cells $kit] $cell]
                    set corner [expr {$which eq "tt" ? "tt" : [worst_corner $predicted phase]}]
                    within_band [dict get [cell_run $kit $cell $corner] re${code}_us] \
                        [dict get $predicted $corner re$code] 0.02 "$cell at $corner, code $code"
                } -result ""
                test biquad-gout-$kit-$cell-$which-$code "$cell's output conductance at code $code, $which corner, within 10 % of its bench on $kit" -body {
                    set predicted [dict get [report_cells $kit] $cell]
                    set corner [expr {$which eq "tt" ? "tt" : [worst_corner $predicted gout$code]}]
                    within_band [dict get [cell_run $kit $cell $corner] gout${code}_us] \
                        [dict get $predicted $corner gout$code] 0.10 "$cell at $corner, code $code"
                } -result ""
            }
        }
    }
    foreach cell {gm_cell gm_unit gmg} {
        foreach which {tt worst} {
            test biquad-gout-$kit-$cell-$which "$cell's output conductance, $which corner, within 10 % of its bench on $kit" -body {
                set predicted [dict get [report_cells $kit] $cell]
                set corner [expr {$which eq "tt" ? "tt" : [worst_corner $predicted gout]}]
                within_band [dict get [cell_run $kit $cell $corner] gout_us] [dict get $predicted $corner gout] 0.10 \
                    "$cell at $corner"
            } -result ""
        }
    }
}

# The straight line of a tuned cell by hand: with Gm_full 35 uS over 35
# units (4 fixed) and 1 ns of delay, code c gives (2 c - 27) uS turned by
# -62.83 mrad at 10 MHz: -27 uS at code 0, 5 uS at 16 and 35 uS at 31.
test biquad-tuned-line "a tuned cell without a bench follows the tables' straight line and delay" -body {
    set w [expr {2 * acos(-1) * 10e6}]
    set figures [dict create gm 35e-6 tau 1e-9 gout 1e-8]
    set result {}
    foreach code {0 16 31} unit {-27 5 35} {
        lassign [gadsize::biquad::tuned_at $figures $code 4 $w] value gout
        lassign $value real imaginary
        lappend result [format "%.4f %.4f %.0e" [expr {1e6 * $real}] [expr {1e6 * $imaginary}] $gout]
    }
    set result
} -result [list [format "%.4f %.4f 1e-08" [expr {-27 * cos(0.0628319)}] [expr {27 * sin(0.0628319)}]] \
    [format "%.4f %.4f 1e-08" [expr {5 * cos(0.0628319)}] [expr {-5 * sin(0.0628319)}]] \
    [format "%.4f %.4f 1e-08" [expr {35 * cos(0.0628319)}] [expr {-35 * sin(0.0628319)}]]]

# A bench at codes 0, 16 and 31 (bowed, with a lead) gives back its own
# figures there through the corrections, and scales with the tables' Gm.
# Halfway between, at code 8, the step's line plus 8 x 23/240 of the bow.
proc tuned_case {gm {schematic 1}} {
    gadsize::use_kit sky130
    set spec [dict create f0 10e6 fixed_units 4]
    set measured [dict create tt [dict create qtune [dict create re0_us -4.6 im0_us -0.2 re16_us 0.95 im16_us 0.01 \
        re31_us 6.0 im31_us 0.3 gout0_us 0.008 gout16_us 0.012 gout31_us 0.006]]]
    set cells [dict create tt [dict create qtune [dict create gm 6e-6 tau 1e-9 gout 0.01e-6]]]
    set correction [dict get [gadsize::biquad::corrections $spec $cells $measured] tt qtune]
    set figures [dict create gm $gm tau 1e-9 gout 0.01e-6 correction $correction]
    set w [expr {2 * acos(-1) * 10e6}]
    return [lmap code {0 8 16 31} {
        lassign [gadsize::biquad::tuned_at $figures $code 4 $w $schematic] value gout
        format "%.4f %.4f %.4f" [expr {1e6 * [lindex $value 0]}] [expr {1e6 * [lindex $value 1]}] [expr {1e6 * $gout}]
    }]
}

test biquad-tuned-bench "the corrections give back the bench's Gm at f0 and output conductance at codes 0, 16 and 31" -body {
    set result [tuned_case 6e-6]
    list [lindex $result 0] [lindex $result 2] [lindex $result 3]
} -result {{-4.6000 -0.2000 0.0080} {0.9500 0.0100 0.0120} {6.0000 0.3000 0.0060}}

test biquad-tuned-bow "between the bench's codes the step's line carries the bow" -body {
    set step [expr {(6.0 + 4.6) / 31}]
    set bow [expr {0.95 - (-4.6 + 16 * $step)}]
    set expected [expr {-4.6 + 8 * $step + $bow * 8 * 23 / 240.0}]
    format %.4f [expr {[lindex [tuned_case 6e-6] 1 0] - $expected}]
} -result 0.0000

test biquad-tuned-scale "the bench's figures scale with the tables' Gm and keep their phase" -body {
    lrange [lindex [tuned_case 3e-6] 3] 0 1
} -result {3.0000 0.1500}

# In the filter the drawn cell lags the schematic by the kit table's lag
# (136 mrad for gmq_tune on SKY130): 6 + 0.3j uS turns to 5.9853 - 0.5163j.
test biquad-tuned-drawn "the node model turns the bench's step by the drawing's own lag" -body {
    lrange [lindex [tuned_case 6e-6 0] 3] 0 1
} -result {5.9853 -0.5163}

test biquad-quadratic "the parabola through three points gives them back and 16 x 15/240 between" -body {
    list [gadsize::biquad::quadratic {0 16 31} {1.0 5.0 2.0} 0] [gadsize::biquad::quadratic {0 16 31} {1.0 5.0 2.0} 16] \
        [gadsize::biquad::quadratic {0 16 31} {1.0 5.0 2.0} 31] [gadsize::biquad::quadratic {0 16 31} {0.0 1.0 0.0} 8]
} -result [list 1.0 5.0 2.0 [expr {8.0 * 23 / (16 * 15)}]]

# A Gm at f0 as a delay, either sign: -4 + 1j uS is -4.123 uS lagging by
# atan(1/4) = 245.0 mrad, a delay of 3.899 ns at 10 MHz, and so is 4 - 1j.
test biquad-as-delay "a complex Gm keeps the sign of its real part and its phase as a delay" -body {
    set w [expr {2 * acos(-1) * 10e6}]
    lmap value {{-4e-6 1e-6} {4e-6 -1e-6}} {
        set cell [gadsize::biquad::as_delay $value $w]
        format "%.3f %.3f" [expr {1e6 * [dict get $cell gm]}] [expr {1e9 * [dict get $cell tau]}]
    }
} -result {{-4.123 3.899} {4.123 3.899}}

test biquad-parts "a transconductor of parts is the sum of their admittances" -body {
    set w [expr {2 * acos(-1) * 10e6}]
    set whole [gadsize::biquad::delayed [dict create parts [list [dict create gm 10e-6 tau 1e-9] \
        [dict create gm -3e-6 tau 5e-9]]] $w]
    set first [gadsize::biquad::delayed [dict create gm 10e-6 tau 1e-9] $w]
    set second [gadsize::biquad::delayed [dict create gm -3e-6 tau 5e-9] $w]
    expr {abs([lindex $whole 0] - [lindex $first 0] - [lindex $second 0]) < 1e-18
        && abs([lindex $whole 1] - [lindex $first 1] - [lindex $second 1]) < 1e-18}
} -result 1

# The filter's cells at one corner without benches: Gmq must rise and Gmg
# fall with the Q word, since Gmg is gmg_tune crossed
proc sense_cells {} {
    set cell [dict create gm 10e-6 tau 0 gout 1e-8 cin 1e-14 cout 1e-14]
    return [dict create tt [dict create gmf [dict replace $cell gm 125e-6] unit $cell gmg [dict replace $cell gm 170e-6] \
        qtune [dict replace $cell gm 6e-6] gtune [dict replace $cell gm 75e-6]]]
}

test biquad-sense "Gmq rises and Gmg falls with the code, by the tuned cells' steps" -body {
    set spec [gadsize::biquad::read_spec [file join $root spec if_biquad.tcl]]
    set w [expr {2 * acos(-1) * 10e6}]
    lmap code {0 31} {
        set model [gadsize::biquad::model_at $spec [sense_cells] tt $code 4e-12 0]
        format "%.3f %.3f" [expr {1e6 * [lindex [gadsize::biquad::delayed [dict get $model gmq] $w] 0]}] \
            [expr {1e6 * [lindex [gadsize::biquad::delayed [dict get $model gmg] $w] 0]}]
    }
} -result {{15.371 227.857} {26.000 95.000}}

# The step's phase from the bench, and the check of the drawn step against
# tune_lag (100 mrad), either way and on either cell
test biquad-step-phase "the step from -1 to 1 + 0.1j uS turns by atan(0.1/2), a lead" -body {
    format %.3f [expr {1e3 * [gadsize::biquad::step_phase [dict create re0_us -1 im0_us 0 re31_us 1 im31_us 0.1]]}]
} -result 49.958

# bench figures of a step from -1 uS at code 0 turned by phase
proc turned_step {phase} {
    return [dict create re0_us -1 im0_us 0 re31_us [expr {-1 + 2 * cos($phase)}] im31_us [expr {2 * sin($phase)}]]
}

# Each cell's bench leads by the drawing's own lag from the SKY130 kit
# table, and one cell at ss_cold by phase more.
proc phases_case {cell phase} {
    gadsize::use_kit sky130
    set spec [dict create tune_lag 0.1]
    set at {}
    foreach name {qtune gtune} {
        dict set at $name [turned_step [gadsize::biquad::drawn_lag $name]]
    }
    set turned $at
    dict set turned $cell [turned_step [expr {[gadsize::biquad::drawn_lag $cell] + $phase}]]
    return [error_of {gadsize::biquad::check_phases $spec [dict create tt $at ss_cold $turned]}]
}

foreach {name cell phase result} {
    q-lead-inside qtune 0.0999 {no error}
    q-lead-past qtune 0.1001 {gadsize: gmq_tune's drawn step turns by 100.1 mrad at f0 at ss_cold*}
    q-lag-inside qtune -0.0999 {no error}
    q-lag-past qtune -0.1001 {gadsize: gmq_tune's drawn step turns by -100.1 mrad at f0 at ss_cold*}
    g-lag-past gtune -0.1001 {gadsize: gmg_tune's drawn step turns by -100.1 mrad at f0 at ss_cold*}
} {
    test biquad-phases-$name "a tuned step turned by [expr {1e3 * $phase}] mrad against 100 mrad" -body {
        phases_case $cell $phase
    } -match glob -result $result
}

# The cells' conductance on the bandpass node at code 16: 5 units, gmg,
# Gmf and both tuned cells. With every cell at 0.1 uS but gmg, the spread
# is gmg's, against 5 % of Gmf/Q (0.6283 uS), in both orders of corners.
proc spread_case {first second} {
    set spec [gadsize::biquad::read_spec [file join $::root spec if_biquad.tcl]]
    set cells {}
    foreach corner {tt ss_cold} gout [list $first $second] {
        set cell [dict create gm 10e-6 tau 0 gout 0.1e-6 cin 1e-14 cout 1e-14]
        dict set cells $corner [dict create gmf $cell unit $cell qtune $cell gtune $cell gmg [dict replace $cell gout $gout]]
    }
    return [error_of {gadsize::biquad::node_spread $spec $cells}]
}

foreach {name first second result} {
    past-up 0.1e-6 0.7284e-6 {gadsize: the cells' conductance on the bandpass node spreads by 0.628*}
    past-down 0.7284e-6 0.1e-6 {gadsize: the cells' conductance on the bandpass node spreads by 0.628*}
    inside-up 0.1e-6 0.7282e-6 {no error}
    inside-down 0.7282e-6 0.1e-6 {no error}
} {
    test biquad-node-spread-$name "the cells' conductance spread against its budget, $name" -body {
        spread_case $first $second
    } -match glob -result $result
}
