source [file join [file dirname [info script]] common.tcl]

proc read_text {path} {
    return [fileutil::cat $path]
}

# least margin and the stack check

test size-least-first "the least margin is found when it comes first" -body {
    gadsize::size::least_margin {tt {tail 0.081 pair 0.062} ss_cold {tail 0.074 pair 0.093}}
} -result {pair tt 0.062}

test size-least-last "the least margin is found when it comes last" -body {
    gadsize::size::least_margin {tt {tail 0.081 pair 0.093} ss_cold {tail 0.074 pair 0.062}}
} -result {pair ss_cold 0.062}

test size-least-roles "the least margin is found between roles in both orders" -body {
    list [gadsize::size::least_margin {tt {load 0.07 pcascode 0.06}}] \
        [gadsize::size::least_margin {tt {pcascode 0.06 load 0.07}}]
} -result {{pcascode tt 0.06} {pcascode tt 0.06}}

test size-least-garbled "a margin that is not a number fails" -body {
    error_of {gadsize::size::least_margin {tt {tail 0.08 pair 6.2e-2x}}}
} -result "gadsize: margin of pair at tt is '6.2e-2x', not a number"

test size-least-empty "no margins fails" -body {
    error_of {gadsize::size::least_margin {}}
} -result "gadsize: no margins to compare"

test size-stack-past "a margin just under 50 mV fails the stack check" -body {
    error_of {gadsize::size::check_stack {tt {tail 0.09} ff_hot {tail 0.0499 pair 0.07}} 0.05}
} -result "gadsize: VDS - VDSAT of the tail is 49.9 mV at ff_hot, under the 50 mV limit"

test size-stack-inside "a margin just over 50 mV passes the stack check" -body {
    gadsize::size::check_stack {tt {tail 0.09} ff_hot {tail 0.0501 pair 0.07}} 0.05
} -result {tail ff_hot 0.0501}

# Gm of the half circuit against hand calculations

test size-gm-degenerated "Gm without capacitance is (gm/2)/(1 + (gm + gmb) Rs/2)" -body {
    # gm 700 uS, gmb 140 uS, Rs 4 kOhm: (350 uS)/(1 + 840e-6 * 2000) = 130.597 uS
    lassign [gadsize::size::transconductance 700e-6 140e-6 0 0 0 [expr {2.0 / 4000}] 0 1e30 1e30 0 0] real imaginary
    list [format "%.3f" [expr {1e6 * $real}]] [expr {abs($imaginary) < 1e-15}]
} -result "130.597 1"

test size-gm-pole "the drain node alone lags by atan(w cd / gc)" -body {
    # gc 700 uS and cd 100 fF at 10 MHz: atan(6.2832e7 * 1e-13 / 7e-4) = 8.976 mrad
    set omega [expr {2 * acos(-1) * 10e6}]
    lassign [gadsize::size::transconductance 700e-6 140e-6 0 0 0 [expr {2.0 / 4000}] 0 700e-6 700e-6 100e-15 $omega] real imaginary
    format "%.3f" [expr {-1e3 * atan2($imaginary, $real)}]
} -result "8.976"

test size-gm-lead "capacitance on the sources leads the phase" -body {
    set omega [expr {2 * acos(-1) * 10e6}]
    lassign [gadsize::size::transconductance 700e-6 140e-6 0 0 0 [expr {2.0 / 4000}] 100e-15 1e30 1e30 0 $omega] real imaginary
    expr {atan2($imaginary, $real) > 0}
} -result 1

# spec file

test size-spec-missing "a missing spec file fails" -body {
    error_of {gadsize::size::read_spec [file join $cases size absent.tcl]}
} -match glob -result "*absent.tcl does not exist"

test size-spec-garbled "a spec file with a text number fails" -body {
    error_of {gadsize::size::read_spec [file join $cases size text_swing.tcl]}
} -match glob -result "*'swing' in *text_swing.tcl is '0.2V', not a number of zero or more"

test size-spec-short "a spec file without a swing fails" -body {
    error_of {gadsize::size::read_spec [file join $cases size no_swing.tcl]}
} -match glob -result "*sets no 'swing'"

# whole sizing runs

test size-nokit "sizing for the kit name nokit fails and writes nothing" -body {
    set out [scratch size-nokit]
    list [error_of {gadsize::size::write nokit [file join $root spec gm_cell.tcl] $out test}] \
        [glob -nocomplain -directory $out *]
} -match glob -result {{gadsize: unknown kit 'nokit'*} {}}

test size-no-table "sizing without tables fails and writes nothing" -body {
    set out [scratch size-no-table]
    set tables [scratch size-no-table-lut]
    gadsize::lut::folder sky130 $tables
    set message [error_of {gadsize::size::write sky130 [file join $root spec gm_cell.tcl] $out test}]
    gadsize::lut::folder sky130 [file join $root build lut sky130]
    list $message [glob -nocomplain -directory $out *]
} -match glob -result {{*nmos.tt*} {}}

test size-budget-fails "a budget that cannot close fails with its reason and writes nothing" -body {
    set out [scratch size-budget]
    list [error_of {gadsize::size::write sky130 [file join $cases size tight_gout.tcl] $out test}] \
        [glob -nocomplain -directory $out *]
} -match glob -result {{gadsize: gm_cell does not close on sky130*output conductance*} {}}

# The committed design just past and just inside the 50 mV limit: the NMOS
# cascode gate is moved until the least margin of the pair, over every
# corner, sits 1 mV either side of it. The memory of lookups rounds
# voltages to 1 mV, so the margin moves in small steps and the gate is
# found by bisection.
proc design_of {kit} {
    set params [gadsize::read_params [file join $::root params $kit gm_cell.tcl]]
    return [dict remove $params kit cell target]
}

# the spec at the swing that the committed design was sized for
proc spec_of {kit} {
    set spec [gadsize::size::read_spec [file join $::root spec gm_cell.tcl]]
    set params [gadsize::read_params [file join $::root params $kit gm_cell.tcl]]
    dict set spec swing [dict get $params target swing]
    dict set spec output_swing [dict get $params target output_swing]
    return $spec
}

proc pair_least {kit design spec} {
    set least 1.0
    foreach evaluation [gadsize::size::evaluate_all $kit $design $spec] {
        dict for {role value} [dict get $evaluation margins] {
            if {$role in {pair ncascode sink} && $value < $least} {
                set least $value
            }
        }
    }
    return $least
}

proc stack_at {kit goal} {
    gadsize::use_kit $kit
    set spec [spec_of $kit]
    set design [design_of $kit]
    set offset [dict get $design bench vcn_offset]

    # bracket the goal in 10 mV steps of the cascode gate, then bisect
    set sign [expr {[dict get $design variant] eq "cascode" ? 1 : -1}]
    set high $offset
    set low [expr {$offset - $sign * 0.01}]
    for {set k 0} {$k < 30} {incr k} {
        dict set design bench vcn_offset $low
        if {[pair_least $kit $design $spec] < $goal} {
            break
        }
        set high $low
        set low [expr {$low - $sign * 0.01}]
    }
    for {set k 0} {$k < 20} {incr k} {
        set middle [expr {($low + $high) / 2.0}]
        dict set design bench vcn_offset $middle
        set least [pair_least $kit $design $spec]
        if {abs($least - $goal) < 0.0003} {
            break
        }
        if {$least < $goal} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set margins {}
    foreach evaluation [gadsize::size::evaluate_all $kit $design $spec] {
        dict set margins [dict get $evaluation corner] [dict get $evaluation margins]
    }
    return [list [format %.4f $least] [error_of {gadsize::size::check_stack $margins 0.05}]]
}

foreach kit {sky130 sg13g2} {
    test size-stack-design-past-$kit "the sized $kit cell with its least stack margin just under 50 mV fails" -body {
        lassign [stack_at $kit 0.049] least message
        expr {$least < 0.05 && $least > 0.0475 && [string match "*under the 50 mV limit" $message]}
    } -result 1

    test size-stack-design-inside-$kit "the sized $kit cell with its least stack margin just over 50 mV passes" -body {
        lassign [stack_at $kit 0.051] least message
        expr {$least >= 0.05 && $least < 0.0525 && $message eq "no error"}
    } -result 1
}

# The sized cell in ngspice against gadsize's prediction (design review R1
# and R2): the simulation shares nothing with the prediction but the models,
# so it catches a factor of 2 in the Gm formula and a wrong conductance.
foreach kit {sky130 sg13g2} {
    foreach corner {tt ss_cold} {
        test size-bench-$kit-$corner "the $kit cell at $corner in ngspice agrees with gadsize within 5 %" -body {
            gadsize::use_kit $kit
            set spec [spec_of $kit]
            set predicted [gadsize::size::evaluate $kit [design_of $kit] $corner $spec]
            set out [scratch size-bench-$kit-$corner]
            gadsize::netlist $kit gm_cell $out
            set simulated [gadsize::bench $kit gm_cell gm {gm_us gout_us gm_lag_mrad idd_ma} \
                netlist $out corner $corner rundir [file join $out run]]
            set errors {}
            foreach {figure key scale} {gm_us gm 1e6 gout_us gout 1e6} {
                set message [within_band [dict get $simulated $figure] \
                    [expr {$scale * [dict get $predicted $key]}] 0.05 "simulated $figure"]
                if {$message ne ""} {
                    lappend errors $message
                }
            }
            join $errors "; "
        } -result ""
    }
}

# The lag and the supply current are compared at tt only, to catch a factor
# of 2 or a sign. The lag of the committed cell is a small remainder once
# the capacitor across Rs has led most of it away, so the model is held
# twice: with the smallest capacitor the kit draws, where the lag is mostly
# the cell's own, within 30 %, and as committed within 1 mrad. The supply
# current must agree within 2 %.
proc lag_against_bench {kit design name} {
    set spec [spec_of $kit]
    set predicted [gadsize::size::evaluate $kit $design tt $spec]
    set out [scratch $name]
    set params [file join $out gm_cell.tcl]
    gadsize::write_atomic $params [gadsize::size::params_text [dict merge $design \
        [dict create kit $kit target [dict create gm_us 126 swing [dict get $spec swing] \
            output_swing [dict get $spec output_swing]]]] test]
    gadsize::netlist $kit gm_cell $out $params
    set simulated [gadsize::bench $kit gm_cell gm {gm_lag_mrad idd_ma} netlist $out \
        rundir [file join $out run]]
    return [list [expr {1e3 * [dict get $predicted lag]}] [dict get $simulated gm_lag_mrad] \
        [expr {1e3 * [dict get $predicted idd]}] [dict get $simulated idd_ma]]
}

foreach kit {sky130 sg13g2} {
    test size-lag-small-$kit "the $kit cell's lag with the smallest capacitor agrees with ngspice within 30 %" -body {
        gadsize::use_kit $kit
        set design [design_of $kit]
        set side [lindex [dict get $::kit::sizing mim_side] 0]
        dict set design devices cs [dict create type mim w $side l $side]
        lassign [lag_against_bench $kit $design size-lag-small-$kit] predicted simulated
        expr {abs($simulated / $predicted - 1) <= 0.3 ? "" : "lag simulated $simulated mrad, predicted $predicted"}
    } -result ""

    test size-lag-$kit "the $kit cell's lag as sized agrees with ngspice within 1 mrad, its supply within 2 %" -body {
        gadsize::use_kit $kit
        lassign [lag_against_bench $kit [design_of $kit] size-lag-$kit] lag simulated_lag idd simulated_idd
        set errors {}
        if {abs($simulated_lag - $lag) > 1.0} {
            lappend errors [format "lag simulated %.3g mrad, predicted %.3g" $simulated_lag $lag]
        }
        if {abs($simulated_idd / $idd - 1) > 0.02} {
            lappend errors [format "supply simulated %.4g mA, predicted %.4g" $simulated_idd $idd]
        }
        join $errors "; "
    } -result ""
}

# The PMOS cascode gate of the bias replica, solved from the tables, against
# the bench's replica in ngspice within 15 mV, at tt and at ss_cold where the
# loads have least room
foreach kit {sky130 sg13g2} {
    foreach corner {tt ss_cold} {
        test size-vcp-$kit-$corner "the $kit replica's PMOS cascode gate at $corner agrees with ngspice" -body {
            gadsize::use_kit $kit
            set design [design_of $kit]
            set vdd [dict get [gadsize::corner $kit $corner] vdd]
            set predicted [gadsize::size::vcp_replica $kit $corner $design $vdd]
            set out [scratch size-vcp-$kit-$corner]
            gadsize::netlist $kit gm_cell $out
            set simulated [dict get [gadsize::bench $kit gm_cell gm {vcp_v} netlist $out corner $corner \
                rundir [file join $out run]] vcp_v]
            expr {abs($simulated - $predicted) <= 0.015 ? "" : "vcp simulated $simulated V, predicted $predicted V"}
        } -result ""
    }
}

# The MIM capacitance of the report against an AC simulation of the kit's
# model at 10 MHz, within 2 %, at tt and at one corner of each sense
foreach kit {sky130 sg13g2} {
    foreach corner {tt ss_hot ff_cold} {
        test size-mim-$kit-$corner "the $kit MIM capacitance at $corner agrees with its model" -body {
            gadsize::use_kit $kit
            set device [dict get [design_of $kit] devices cs]
            set predicted [gadsize::size::capacitance $kit $corner $device]
            set corner_dict [gadsize::corner $kit $corner]
            set out [scratch size-mim-$kit-$corner]
            set lines [list "* MIM capacitance against the kit table"]
            lappend lines {*}[kit::spice_models [dict get $corner_dict process] [dict get $corner_dict res]]
            lappend lines ".temp [dict get $corner_dict temp]" "Va a 0 0 ac 1" \
                "X1 a 0 [kit::device_line $device]" .control "ac lin 1 10meg 10meg" \
                "let c = -imag(i(Va))/(2*pi*1e7)" {echo "c_f = $&c"} .endc .end
            gadsize::write_atomic [file join $out mim.sp] [join $lines \n]\n
            gadsize::write_atomic [file join $out .spiceinit] "[string trim $::kit::spiceinit]\nset num_threads=1\n"
            set here [pwd]
            cd $out
            set status [catch {exec ngspice -b mim.sp 2>@1} output]
            cd $here
            if {$status} {
                error "ngspice failed on [file join $out mim.sp]"
            }
            set simulated [dict get [gadsize::parse_figures $output {c_f} mim] c_f]
            within_band $predicted $simulated 0.02 "MIM capacitance"
        } -result ""
    }
}
