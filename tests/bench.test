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

# R1: the simulated Gm of the sized cell against the hand-calculated target.
# The ideal-biquad tests share gadsize's formula, so only this one can catch a
# factor of 2 in it.
proc gm_against_target {name params} {
    set out [scratch $name]
    gadsize::netlist sky130 gm_cell $out $params
    set figures [gadsize::bench sky130 gm_cell gm {gm_us gout_us idd_ma} netlist $out \
        rundir [file join $out run]]
    set target 126.0
    set error [expr {abs([dict get $figures gm_us] / $target - 1.0)}]
    if {$error > 0.05} {
        return [format "Gm %.1f uS is %.0f %% from %g uS" [dict get $figures gm_us] [expr {100 * $error}] $target]
    }
    return ok
}

test gm-target-sky130 "gm_cell Gm at tt lies within 5 % of the hand-calculated 126 uS" -body {
    gm_against_target gm-target-sky130 [file join $root params sky130 gm_cell.tcl]
} -result ok

test gm-target-r1 "a cell sized with the plan's first Gm formula fails the same test" -body {
    gm_against_target gm-target-r1 [file join $cases params r1_formula.tcl]
} -match glob -result "Gm * uS is * % from 126 uS"

test gm-supply-positive "the cell bench prints its supply current as a positive number" -body {
    set out [file join $root build tests-work gm-target-sky130]
    set figures [gadsize::parse_figures [read [set file [open [file join $out run run.out]]]][close $file] \
        {idd_ma} bench]
    expr {[dict get $figures idd_ma] > 0.09 && [dict get $figures idd_ma] < 0.11}
} -result 1
