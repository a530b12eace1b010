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

# The tuned cells on the cell bench against the Gm that gadsize predicts,
# Gm_full (F + 2 code - 31)/(F + 31) with F fixed units, at codes 0, 16
# and 31. The schematic draws Rs in one piece where the layout may draw
# several, so Gm_full is predicted here for one piece.
foreach kit {sky130 sg13g2} {
    test biquad-tuned-$kit "the tuned cells' Gm at codes 0, 16 and 31 within 5 % of the prediction on $kit" -body {
        set result {}
        foreach cell {gmq_tune gmg_tune} prefix {q g} bench {gm_tune gm_tune_gain} {
            gadsize::load_params $kit $cell
            set figures [gadsize::bench $kit $cell $bench [list ${prefix}_gm0_us ${prefix}_gm16_us ${prefix}_gm31_us] \
                rundir [file join [scratch biquad-tuned-$kit-$cell] run]]
            set target [dict get $gadsize::params($cell) target]
            lassign [gadsize::biquad::evaluable $gadsize::params($cell)] design spec
            dict set design devices rs [dict remove [dict get $design devices rs] pieces]
            set full [expr {1e6 * [dict get [gadsize::size::evaluate $kit $design tt $spec] gm]}]
            set fixed [dict get $target fixed]
            set units [dict get $target units]
            foreach code {0 16 31} {
                set predicted [expr {$full * ($fixed + 2 * $code - 31) / double($units)}]
                lappend result {*}[within_band [dict get $figures ${prefix}_gm${code}_us] $predicted 0.05 "$cell code $code"]
            }
        }
        set result
    } -result ""
}
