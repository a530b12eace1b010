source [file join [file dirname [info script]] common.tcl]

test params-good "the committed sky130 parameter file reads" -body {
    dict get [gadsize::read_params [file join $root params sky130 gm_cell.tcl]] devices pair type
} -result nmos

test params-missing "a missing parameter file fails" -body {
    error_of {gadsize::read_params [file join $cases params absent.tcl]}
} -match glob -result "*absent.tcl does not exist"

test params-unbalanced "a parameter file with an open brace fails" -body {
    error_of {gadsize::read_params [file join $cases params unbalanced.tcl]}
} -match glob -result "*unbalanced.tcl does not parse*"

test params-command "a parameter file that runs a command fails" -body {
    error_of {gadsize::read_params [file join $cases params command.tcl]}
} -match glob -result "*command.tcl does not parse*"

test params-no-devices "a parameter file without devices fails" -body {
    error_of {gadsize::read_params [file join $cases params no_devices.tcl]}
} -match glob -result "*sets no 'devices'"

test params-text-width "a width that is not a number fails" -body {
    error_of {gadsize::read_params [file join $cases params text_width.tcl]}
} -match glob -result "*device 'pair'*'w' = '4u', not a positive number"

test params-zero-length "a zero length fails" -body {
    error_of {gadsize::read_params [file join $cases params zero_length.tcl]}
} -match glob -result "*device 'tail'*'l' = '0', not a positive number"

test params-half-finger "a fractional finger count fails" -body {
    error_of {gadsize::read_params [file join $cases params half_finger.tcl]}
} -match glob -result "*device 'load'*fractional finger count"

test params-type "an unknown device type fails" -body {
    error_of {gadsize::read_params [file join $cases params unknown_type.tcl]}
} -match glob -result "*device 'rs'*unknown type 'capacitor'"

test params-other-kit "a parameter file of another kit is refused" -body {
    error_of {gadsize::load_params sky130 gm_cell [file join $cases params other_kit.tcl]}
} -match glob -result "*is for kit 'sg13g2', not 'sky130'"

test params-nokit "the kit name nokit is refused" -body {
    error_of {gadsize::use_kit nokit}
} -match glob -result "gadsize: unknown kit 'nokit' (known: *sky130*)"

test params-variant-default "a parameter file without a variant is the cascoded cell" -body {
    dict get [gadsize::read_params [file join $cases netlist gm_cell_small.tcl]] variant
} -result cascode

test params-variant-unknown "a variant that gm_cell does not draw fails" -body {
    error_of {gadsize::read_params [file join $cases params unknown_variant.tcl]}
} -match glob -result "*unknown_variant.tcl names an unknown variant 'telescopic'"

test params-variant-roles "a folded cell without sinks fails" -body {
    error_of {gadsize::read_params [file join $cases params folded_no_sink.tcl]}
} -match glob -result "*folded_no_sink.tcl has no 'sink', which the folded variant needs"

test params-kit-width "a res_high_po width that sky130 does not make is refused on loading" -body {
    gadsize::load_params sky130 gm_cell [file join $cases netlist gm_cell_small.tcl]
    set message [error_of {gadsize::load_params sky130 gm_cell [file join $cases params rpoly_width.tcl]}]
    list $message [dict get [gadsize::device gm_cell rs] w]
} -match glob -result {{gadsize: device 'rs' in *rpoly_width.tcl: sky130 has no res_high_po of width 1.0 um} 0.35}
