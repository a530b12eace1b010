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

# Text with the names in replace put in, which must change it
proc replaced {text replace what} {
    set result [string map $replace $text]
    if {[llength $replace] > 0 && $result eq $text} {
        error "none of '[dict keys $replace]' is in $what"
    }
    return $result
}

# A bench of the committed SKY130 cell's bias run on a gm_cell netlist text.
# Options: corner, params (names replaced in the bench include) and deck
# (names replaced in a copy of the bench deck).
proc cell_run {name text bench figures args} {
    set options [dict merge {corner tt params {} deck {}} $args]
    set out [scratch $name]
    gadsize::write_atomic [file join $out gm_cell.spice] $text
    gadsize::use_kit sky130
    gadsize::load_params sky130 gm_cell
    gadsize::write_bench_params sky130 gm_cell $out params/sky130/gm_cell.tcl
    set include [file join $out gm_cell_bench.spice]
    gadsize::write_atomic $include [replaced [fileutil::cat $include] [dict get $options params] "the bench include"]
    set deck [file join $::root bench $bench.sp]
    if {[llength [dict get $options deck]] > 0} {
        set copy [file join $out $bench.sp]
        gadsize::write_atomic $copy [replaced [fileutil::cat $deck] [dict get $options deck] $bench.sp]
        set deck $copy
    }
    return [gadsize::bench sky130 gm_cell $bench $figures corner [dict get $options corner] \
        netlist $out rundir [file join $out run] deck $deck]
}

# the same on a stand-in cell from tests/cases/bench, with the names in
# replace put into its text
proc stand_in_run {name file bench figures {replace {}} args} {
    set text [replaced [fileutil::cat [file join $::cases bench $file]] $replace $file]
    return [cell_run $name $text $bench $figures {*}$args]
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
set bank_figures {op_ok op_middle_mv op_idd_ua bank_c0_pf bank_c16_pf bank_c31_pf bank_span bank_phase_mrad bank_goff_us}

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

# The bank bench on a bank netlist text (by default the ideal stand-in with
# its middle nodes at vdd and no supply current). Options: corner, replace
# (names put into the text) and deck (names replaced in a copy of the deck).
proc bank_run {name args} {
    set options [dict merge [list corner tt text [fileutil::cat [file join $::cases bench ideal_bank.spice]] \
        replace {DROP 0 LEAK 0} deck {}] $args]
    set out [scratch $name]
    gadsize::write_atomic [file join $out bank.spice] \
        [replaced [dict get $options text] [dict get $options replace] "the bank netlist"]
    set deck [file join $::root bench bank.sp]
    if {[llength [dict get $options deck]] > 0} {
        set copy [file join $out bank.sp]
        gadsize::write_atomic $copy [replaced [fileutil::cat $deck] [dict get $options deck] bank.sp]
        set deck $copy
    }
    gadsize::use_kit sky130
    gadsize::load_params sky130 bank
    return [gadsize::bench sky130 bank bank $::bank_figures corner [dict get $options corner] \
        netlist $out rundir [file join $out run] deck $deck]
}

test bank-by-hand "the bank bench reads every figure of an ideal bank within 1 % of the hand values" -body {
    set figures [bank_run bank-by-hand]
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

# Rows of the project's SKY130 configuration that judge one bench's
# figures, each a dict with figure and min and/or max. Rows over mismatch
# samples and rows without a limit are left out.
proc bench_rows {bench} {
    set rows {}
    set row ""
    foreach line [split [fileutil::cat [file join $::root signoff if_biquad_sky130.toml]] \n] {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            lappend rows $row
            set row [expr {$line eq "\[\[spec\]\]" ? {spec 1} : ""}]
        } elseif {$row ne "" && [regexp {^([a-z_]+)\s*=\s*"?([^"]*)"?$} $line -> key value]} {
            dict set row $key $value
        }
    }
    lappend rows $row
    set judged {}
    foreach row $rows {
        if {$row eq "" || [dict exists $row samples] || ![dict exists $row figure] ||
                !([dict exists $row min] || [dict exists $row max])} {
            continue
        }
        if {[string match $bench.* [dict get $row figure]]} {
            dict set row figure [string range [dict get $row figure] [string length $bench.] end]
            lappend judged [dict filter $row key figure min max]
        }
    }
    if {[llength $judged] == 0} {
        error "no row of the SKY130 configuration judges $bench"
    }
    return $judged
}

# The figures of a run that meet their rows, as name = value, for every
# figure or those in names
proc meeting_rows {bench figures {names {}}} {
    set rows [bench_rows $bench]
    foreach name $names {
        if {[lsearch -index 1 $rows $name] < 0} {
            error "no row of the SKY130 configuration judges $bench.$name"
        }
    }
    set meeting {}
    foreach row $rows {
        set name [dict get $row figure]
        if {[llength $names] > 0 && $name ni $names} {
            continue
        }
        set value [dict get $figures $name]
        if {!(([dict exists $row min] && $value < [dict get $row min]) ||
                ([dict exists $row max] && $value > [dict get $row max]))} {
            lappend meeting "$name = $value"
        }
    }
    return $meeting
}

set gm_figures {op_ok op_tail_pct op_cm_mv op_vcmc_room_mv idd_ma tail_ua tail_error_pct pmos_rest_mv
    pmos_swing_mv pair_gm_us pair_gmb_us rs_kohm vcp_v gm_us gm_lag_mrad gout_us}
set lin_figures {op_ok op_tail_pct op_cm_mv op_vcmc_room_mv hd3_db sat_in_mv}

test rows-read "the rows of the SKY130 configuration read for the gm bench hold Gm from 107.2 to 150.1 uS" -body {
    lsearch -inline [bench_rows gm] {figure gm_us *}
} -result {figure gm_us min 107.2 max 150.1}

test rows-meeting "a figure on the failing side of a lone min, of a lone max and of a band is not meeting" -body {
    list [meeting_rows gm {gm_us 107.1 gout_us 1.2 pmos_rest_mv 49} {gm_us gout_us pmos_rest_mv}] \
        [meeting_rows gm {gm_us 150.2 gout_us 1.0 pmos_rest_mv 51} {gm_us gout_us pmos_rest_mv}]
} -result {{} {{gout_us = 1.0} {pmos_rest_mv = 51}}}

test rows-unjudged "a figure that no row judges fails the row check" -body {
    error_of {meeting_rows gm {vcp_v 0.5} vcp_v}
} -result "no row of the SKY130 configuration judges gm.vcp_v"

# A probe or source that a bench reads, renamed, on the committed SKY130
# gm_cell. These runs and those below use ss_hot, whose model files load in a
# fraction of the time that tt's full library takes.
set cell_text [fileutil::cat [file join $root netlist sky130 gm_cell.spice]]

test gm-clean "the committed gm_cell meets every row of the gm bench at ss_hot" -body {
    set figures [cell_run gm-clean $cell_text gm $gm_figures corner ss_hot]
    list [dict get $figures op_ok] [llength [meeting_rows gm $figures]] [llength [bench_rows gm]]
} -result {1 8 8}

test gm-pmos-vdsat-renamed "with the PMOS VDSAT vector renamed, both PMOS room figures fail" -body {
    set figures [cell_run gm-pmos-vdsat-renamed $cell_text gm $gm_figures corner ss_hot \
        params {pfet_01v8[vdsat] pfet_01v8[vdsat_renamed]}]
    list [dict get $figures op_ok] [meeting_rows gm $figures {pmos_rest_mv pmos_swing_mv}]
} -result {1 {}}

test gm-current-renamed "with the output current renamed in the small-signal readings, Gm, its lag and gout fail" -body {
    set figures [cell_run gm-current-renamed $cell_text gm $gm_figures corner ss_hot \
        deck {real(i(Vop)) real(i(Vrenamed)) cph(i(Vop)) cph(i(Vrenamed))}]
    list [dict get $figures op_ok] [meeting_rows gm $figures {gm_us gm_lag_mrad gout_us}]
} -result {1 {}}

foreach bench {gm lin} {
    test $bench-tail-probe-renamed "with the pair probe's current source renamed, $bench.sp reads op_ok = 0 and every figure fails" -body {
        set figures [cell_run $bench-tail-probe-renamed $cell_text $bench [set ${bench}_figures] corner ss_hot \
            params {{Vcurrent copy} {Vrenamed copy}}]
        list [dict get $figures op_ok] [meeting_rows $bench $figures]
    } -result {0 {}}
}

test lin-nmos-vdsat-renamed "with the NMOS VDSAT vector renamed, the pair's saturation figure fails" -body {
    set figures [cell_run lin-nmos-vdsat-renamed $cell_text lin $lin_figures corner ss_hot \
        params {nfet_01v8[vdsat] nfet_01v8[vdsat_renamed]}]
    list [dict get $figures op_ok] [meeting_rows lin $figures sat_in_mv]
} -result {1 {}}

test lin-current-renamed "with the output current renamed in the HD3 reading, HD3 fails" -body {
    set figures [cell_run lin-current-renamed $cell_text lin $lin_figures corner ss_hot \
        deck {{(i(Vop) - i(Von))/2} {(i(Vrenamed) - i(Von))/2}}]
    list [dict get $figures op_ok] [meeting_rows lin $figures hd3_db]
} -result {1 {}}

# Deliberate test bug: the tails' gates of a copy of the committed gm_cell
# tied to vss, so that its operating point lands in the off state.
foreach bench {gm lin} {
    test $bench-tails-off "a gm_cell with its tails off reads op_ok = 0 in $bench.sp and every figure fails" -body {
        set text [replaced $cell_text {{s1 vbn vss} {s1 vss vss} {s2 vbn vss} {s2 vss vss}} "gm_cell"]
        set figures [cell_run $bench-tails-off $text $bench [set ${bench}_figures] corner ss_hot]
        list [dict get $figures op_ok] [meeting_rows $bench $figures]
    } -result {0 {}}
}

# The operating-point windows of the cell benches on tests/cases/bench/op_cell.spice,
# just inside and just past each side: the tail current within 15 % of its
# target, the sources' common mode within 25 mV of the bias's replica, and
# the load gate at least 100 mV from either rail.
foreach bench {gm lin} {
    foreach {case replace reading expected} {
        tail-low-inside {TAIL 0.851} op_tail_pct {1 -14.9}
        tail-low-past {TAIL 0.849} op_tail_pct {0 -15.1}
        tail-high-inside {TAIL 1.149} op_tail_pct {1 14.9}
        tail-high-past {TAIL 1.151} op_tail_pct {0 15.1}
        cm-low-inside {SHIFT -0.0249} op_cm_mv {1 -24.9}
        cm-low-past {SHIFT -0.0251} op_cm_mv {0 -25.1}
        cm-high-inside {SHIFT 0.0249} op_cm_mv {1 24.9}
        cm-high-past {SHIFT 0.0251} op_cm_mv {0 25.1}
        gate-vss-inside {GATE 0.101} op_vcmc_room_mv {1 101.0}
        gate-vss-past {GATE 0.099} op_vcmc_room_mv {0 99.0}
        gate-vdd-inside {GATE {v(vdd) - 0.101}} op_vcmc_room_mv {1 101.0}
        gate-vdd-past {GATE {v(vdd) - 0.099}} op_vcmc_room_mv {0 99.0}
    } {
        test $bench-op-$case "$bench.sp on a stand-in whose $reading is [lindex $expected 1] reads op_ok = [lindex $expected 0]" -body {
            set figures [stand_in_run $bench-op-$case op_cell.spice $bench [set ${bench}_figures] \
                [dict merge {TAIL 1 SHIFT 0 GATE {v(vdd)/2}} $replace] corner ss_hot]
            set result [list [dict get $figures op_ok] [format %.1f [dict get $figures $reading]]]
            if {[lindex $result 0] == 0} {
                lappend result [meeting_rows $bench $figures]
            }
            set result
        } -result [expr {[lindex $expected 0] ? $expected : [list {*}$expected {}]}]
    }
}

# The bank's operating point with every switch off: each middle node within
# 10 mV of vdd, and at most 10 uA of supply current either way
test bank-clean "the committed bank reads op_ok = 1 at ss_hot and meets every row of the bank bench" -body {
    set figures [bank_run bank-clean corner ss_hot text [fileutil::cat [file join $root netlist sky130 bank.spice]] replace {}]
    list [dict get $figures op_ok] [llength [meeting_rows bank $figures]] [llength [bench_rows bank]]
} -result {1 4 4}

# Deliberate test bug (design review H4): the pull-up of bit 2 of a copy of
# the committed bank held off, which leaves the off branch's middle node
# without a DC path.
test bank-pullup-off "a bank whose bit 2 pull-up is held off reads op_ok = 0 and every figure fails" -body {
    set text [replaced [fileutil::cat [file join $root netlist sky130 bank.spice]] {{XMP2 m2 fcal2} {XMP2 m2 vdd}} bank]
    set figures [bank_run bank-pullup-off corner ss_hot text $text replace {}]
    list [dict get $figures op_ok] [meeting_rows bank $figures]
} -result {0 {}}

test bank-middle-not-pulled-up "a stand-in whose middle node 2 only leaks to vss reads op_ok = 0" -body {
    set figures [bank_run bank-middle-not-pulled-up corner ss_hot \
        replace {{Bm2 m2 vss V = v(vdd) - DROP} {Rm2 m2 vss 1meg} LEAK 0}]
    list [dict get $figures op_ok] [meeting_rows bank $figures]
} -result {0 {}}

test bank-middle-missing "a stand-in without middle node 4 reads op_ok = 0 and every figure fails" -body {
    set figures [bank_run bank-middle-missing corner ss_hot replace {{Rm4 m4} {Rm4 n4} DROP 0 LEAK 0}]
    list [dict get $figures op_ok] [meeting_rows bank $figures]
} -result {0 {}}

test bank-current-renamed "with the node source renamed in the admittance readings, every bank figure fails" -body {
    set figures [bank_run bank-current-renamed corner ss_hot deck {-i(vnode) -i(vrenamed)}]
    list [dict get $figures op_ok] [meeting_rows bank $figures {bank_span bank_phase_mrad bank_goff_us}] \
        [expr {[dict get $figures bank_c0_pf] < 0 && [dict get $figures bank_c16_pf] < 0 && [dict get $figures bank_c31_pf] < 0}]
} -result {1 {} 1}

foreach {case replace reading expected} {
    middle-low-inside {DROP 0.0099 LEAK 0} op_middle_mv {1 9.9}
    middle-low-past {DROP 0.0101 LEAK 0} op_middle_mv {0 10.1}
    middle-high-inside {DROP -0.0099 LEAK 0} op_middle_mv {1 9.9}
    middle-high-past {DROP -0.0101 LEAK 0} op_middle_mv {0 10.1}
    supply-drawn-inside {DROP 0 LEAK 9.9u} op_idd_ua {1 9.9}
    supply-drawn-past {DROP 0 LEAK 10.1u} op_idd_ua {0 10.1}
    supply-fed-inside {DROP 0 LEAK -9.9u} op_idd_ua {1 9.9}
    supply-fed-past {DROP 0 LEAK -10.1u} op_idd_ua {0 10.1}
} {
    test bank-op-$case "the bank bench on a stand-in whose $reading is [lindex $expected 1] reads op_ok = [lindex $expected 0]" -body {
        set figures [bank_run bank-op-$case corner ss_hot replace $replace]
        set result [list [dict get $figures op_ok] [format %.1f [dict get $figures $reading]]]
        if {[lindex $result 0] == 0} {
            lappend result [meeting_rows bank $figures]
        }
        set result
    } -result [expr {[lindex $expected 0] ? $expected : [list {*}$expected {}]}]
}

if {[info exists standalone]} {
    cleanupTests
}
