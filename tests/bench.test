source [file join [file dirname [info script]] common.tcl]

set printed "Circuit: gm_cell bench\nidd_ma = 0.09995\nv(vbn) = 7.4e-01\ngm_us = 127.29\ngout_us = 0.1063\n"

test figures-read "figures are read from name = number lines" -body {
    gadsize::parse_figures $printed {gm_us gout_us idd_ma} test
} -result {idd_ma 0.09995 gm_us 127.29 gout_us 0.1063}

test figures-missing "a figure that was not printed fails" -body {
    error_of {gadsize::parse_figures $printed {gm_us gout_us idd_ma gm_phase} test}
} -result "gadsize: test printed no gm_phase"

test figures-empty "a figure printed without a value fails" -body {
    error_of {gadsize::parse_figures "gm_us = \ngout_us = 1\n" {gm_us gout_us} test}
} -result "gadsize: test printed gm_us = '', not a number"

test figures-nan "a figure printed as nan fails" -body {
    error_of {gadsize::parse_figures "gm_us = nan\n" {gm_us} test}
} -result "gadsize: test printed gm_us = 'nan', not a number"

test figures-garbled "a garbled number fails" -body {
    error_of {gadsize::parse_figures "gm_us = 1.2.7e+02\n" {gm_us} test}
} -result "gadsize: test printed gm_us = '1.2.7e+02', not a number"

test figures-twice "a figure printed twice fails" -body {
    error_of {gadsize::parse_figures "gm_us = 127\ngm_us = 128\n" {gm_us} test}
} -result "gadsize: test printed gm_us twice"

# R1: the simulated Gm of the sized cell against (gm/2)/(1 + N), with
# N = (gm + gmb) Rs/2, from the pair's operating point and Rs in the same
# run. The formula of design review R1, gm/(1 + N), is twice that, and the
# same comparison must reject it.
proc gm_formula {name {scale 0.5}} {
    set out [scratch $name]
    gadsize::netlist sky130 gm_cell $out
    set figures [gadsize::bench sky130 gm_cell gm {gm_us pair_gm_us pair_gmb_us rs_kohm idd_ma} \
        netlist $out rundir [file join $out run]]
    dict with figures {
        set expected [expr {$scale * $pair_gm_us / (1 + ($pair_gm_us + $pair_gmb_us) * $rs_kohm / 2e3)}]
    }
    return [within_band [dict get $figures gm_us] $expected 0.05 "Gm"]
}

test gm-formula-sky130 "gm_cell Gm at tt lies within 5 % of (gm/2)/(1 + N) from its own operating point" -body {
    gm_formula gm-formula-sky130
} -result ""

test gm-formula-r1 "the formula gm/(1 + N) of design review R1 fails the same comparison" -body {
    gm_formula gm-formula-r1 1.0
} -match glob -result "Gm * is * % from *"

test gm-supply-positive "the cell bench prints its supply current as a positive number" -body {
    set out [file join $root build tests-work gm-formula-sky130]
    set figures [gadsize::parse_figures [fileutil::cat [file join $out run run.out]] {idd_ma} bench]
    expr {[dict get $figures idd_ma] > 0.09 && [dict get $figures idd_ma] < 0.11}
} -result 1

# the 5 % band of these comparisons at its edges, from above and from below
foreach {ratio expected} {0.949 fails 0.951 passes 1.049 passes 1.051 fails} {
    test band-$ratio "a value at $ratio of its reference $expected the 5 % band" -body {
        set message [within_band [expr {126.0 * $ratio}] 126.0 0.05 "Gm"]
        expr {$message eq "" ? "passes" : "fails"}
    } -result $expected
}

test band-garbled "a reference that is not a number fails the band check" -body {
    error_of {within_band 126.0 nan 0.05 "Gm"}
} -match glob -result "*not a number*"

# A bench of the committed SKY130 cell's bias run on a stand-in cell from
# tests/cases/bench, with the names in replace put into its text
proc stand_in_run {name file bench figures {replace {}}} {
    set out [scratch $name]
    set text [fileutil::cat [file join $::cases bench $file]]
    gadsize::write_atomic [file join $out gm_cell.spice] [string map $replace $text]
    gadsize::use_kit sky130
    gadsize::load_params sky130 gm_cell
    gadsize::write_bench_params sky130 gm_cell $out params/sky130/gm_cell.tcl
    return [gadsize::bench sky130 gm_cell $bench $figures netlist $out rundir [file join $out run]]
}

# HD3 of bench/lin.sp on a stand-in cell with i = g1 v + g3 v^3 at 200 mV
# peak: the third harmonic is g3 A^3/4 over a fundamental of
# g1 A + 3 g3 A^3/4, which with g3 = -g1 is 0.01/0.97, or -39.74 dB.
test hd3-cubic "the linearity bench reads HD3 of a known cubic within 0.1 dB" -body {
    set figures [stand_in_run hd3-cubic cubic_cell.spice lin {hd3_db}]
    set expected [expr {20 * log10(0.01 / 0.97)}]
    expr {abs([dict get $figures hd3_db] - $expected) < 0.1 ? "" : "HD3 [dict get $figures hd3_db] dB against $expected"}
} -result ""

# The probes' readings on a stand-in cell whose nodes are set by sources:
# a pair whose VDS falls by 20 V/V past a knee of 0.3 V leaves saturation
# within 10 mV under it, whichever side it is, and a PMOS cascode 170 mV
# over the common mode keeps its margin at rest and loses it with its
# output 150 mV up, whichever side it is.
proc probe_run {name knee1 knee2 high1 high2 bench figures} {
    return [stand_in_run $name probe_cell.spice $bench $figures \
        [list KNEE1 $knee1 KNEE2 $knee2 HIGH1 $high1 HIGH2 $high2]]
}

foreach {side knee1 knee2} {1 0.3 0.5 2 0.5 0.3} {
    test saturation-side-$side "the pair on side $side leaving saturation at a 0.3 V knee reads 290 to 300 mV" -body {
        set saturated [dict get [probe_run saturation-side-$side $knee1 $knee2 0.35 0.35 lin {sat_in_mv}] sat_in_mv]
        expr {$saturated >= 290 && $saturated <= 300 ? "" : "read $saturated mV"}
    } -result ""
}

test saturation-none "a pair that stays saturated over the sweep reads its end, 1000 mV" -body {
    dict get [probe_run saturation-none 2 2 0.35 0.35 lin {sat_in_mv}] sat_in_mv
} -result 1000

foreach {side high1 high2} {1 0.17 0.35 2 0.35 0.17} {
    test pmos-swing-side-$side "a PMOS cascode short of room on side $side fails only with the outputs moved" -body {
        set figures [probe_run pmos-swing-side-$side 2 2 $high1 $high2 gm {pmos_rest_mv pmos_swing_mv}]
        expr {[dict get $figures pmos_rest_mv] > 0 && [dict get $figures pmos_swing_mv] < 0 ? "" : $figures}
    } -result ""
}

# The bank bench on a stand-in of ideal elements (tests/cases/bench) against
# its admittance worked by hand. A branch of C in series with R has
# Y = (w^2 C^2 R + j w C)/(1 + (w C R)^2), and the switch adds its ron or
# roff to R.
set bank_figures {bank_c0_pf bank_c16_pf bank_c31_pf bank_span bank_phase_mrad bank_goff_us}

proc bank_by_hand {} {
    set omega [expr {2 * acos(-1) * 10e6}]
    set results {}
    foreach code {0 16 31} {
        set real [expr {1 / 25e6}]
        set imaginary [expr {$omega * 2e-12}]
        for {set k 0} {$k < 5} {incr k} {
            set capacitance [expr {0.1e-12 * (1 << $k)}]
            set resistance [expr {160.0 / (1 << $k) + ($code >> $k & 1 ? 1e-3 : 1e12)}]
            set a [expr {$omega * $capacitance}]
            set b [expr {$a * $resistance}]
            set real [expr {$real + $a * $b / (1 + $b * $b)}]
            set imaginary [expr {$imaginary + $a / (1 + $b * $b)}]
        }
        dict set results bank_c${code}_pf [expr {1e12 * $imaginary / $omega}]
        if {$code == 0} {
            dict set results bank_goff_us [expr {1e6 * $real}]
        }
        if {$code == 31} {
            dict set results bank_phase_mrad [expr {1e3 * abs(acos(-1) / 2 - atan2($imaginary, $real))}]
        }
    }
    dict set results bank_span [expr {[dict get $results bank_c31_pf] / [dict get $results bank_c0_pf]}]
    return $results
}

proc bank_stand_in_run {name} {
    set out [scratch $name]
    file copy [file join $::cases bench ideal_bank.spice] [file join $out bank.spice]
    gadsize::use_kit sky130
    gadsize::load_params sky130 bank
    return [gadsize::bench sky130 bank bank $::bank_figures netlist $out rundir [file join $out run]]
}

test bank-by-hand "the bank bench reads every figure of an ideal bank within 1 % of the hand values" -body {
    set figures [bank_stand_in_run bank-by-hand]
    set outside {}
    dict for {name expected} [bank_by_hand] {
        set message [within_band [dict get $figures $name] $expected 0.01 $name]
        if {$message ne ""} {
            lappend outside $message
        }
    }
    join $outside "; "
} -result ""

test bank-hand-values "the hand values are those of the stand-in: 2 pF at code 0, 0.04 uS, about 0.74 mrad" -body {
    set values [bank_by_hand]
    list [format %.3f [dict get $values bank_c0_pf]] [format %.4f [dict get $values bank_goff_us]] \
        [format %.2f [dict get $values bank_phase_mrad]]
} -result {2.000 0.0400 0.74}

test bank-missing "a bank bench output without its off conductance fails" -body {
    set text [fileutil::cat [file join $root build tests-work bank-by-hand run run.out]]
    set text [join [lsearch -all -inline -not -glob [split $text \n] "bank_goff_us*"] \n]
    error_of {gadsize::parse_figures $text $bank_figures bank}
} -result "gadsize: bank printed no bank_goff_us"

test bank-garbled "a bank bench output with a garbled phase fails" -body {
    set text [fileutil::cat [file join $root build tests-work bank-by-hand run run.out]]
    regsub -line {^bank_phase_mrad = .*$} $text {bank_phase_mrad = 0.7.3} text
    error_of {gadsize::parse_figures $text $bank_figures bank}
} -result "gadsize: bank printed bank_phase_mrad = '0.7.3', not a number"
