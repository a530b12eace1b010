source [file join [file dirname [info script]] common.tcl]

# Runs SCRIPT with the tables of KIT read from FOLDER, then goes back to the
# built tables.
proc with_tables {kit folder script} {
    gadsize::lut::folder $kit $folder
    gadsize::lut::forget
    set status [catch {uplevel 1 $script} result options]
    gadsize::lut::folder $kit [file join $::root build lut $kit]
    gadsize::lut::forget
    return -options $options $result
}

proc off_grid {values points} {
    foreach value $values {
        foreach point $points {
            if {abs($value - $point) < 1e-6} {
                return 0
            }
        }
    }
    return 1
}

# Operating point of one device from its own ngspice deck, per finger and with the table's
# sign conventions: id, gm and gds, PMOS as magnitudes.
proc direct_op {kit type corner l vsb vgs vds} {
    gadsize::use_kit $kit
    set corner [gadsize::corner $kit $corner]
    set folder [scratch lut-op-$kit-$type-[dict get $corner name]]
    set lines [list "* $type operating point against the gm/ID table"]
    lappend lines {*}[kit::spice_models [dict get $corner process] [dict get $corner res]]
    lappend lines ".temp [dict get $corner temp]"
    if {$type eq "nmos"} {
        lappend lines "vg g 0 $vgs" "vd d 0 $vds" "vb 0 b $vsb"
    } else {
        lappend lines "vg 0 g $vgs" "vd 0 d $vds" "vb b 0 $vsb"
    }
    set fingers $::kit::lut_fingers
    lappend lines "X1 d g 0 b [kit::device_line [dict create type $type w $::kit::lut_width l $l nf $fingers]]" \
        .control op
    foreach column {id_A gm_S gds_S} {
        if {![regexp {^\$(\w+)$} [string trim [dict get $::kit::lut_columns $column]] -> parameter]} {
            error "the $column column of $kit is not a single op parameter"
        }
        lappend lines "let [string tolower $column] = abs([kit::lut_probe $type 1 $parameter]) / $fingers"
    }
    lappend lines "print id_a gm_s gds_s" .endc .end
    gadsize::write_atomic [file join $folder op.sp] [join $lines \n]\n
    gadsize::write_atomic [file join $folder .spiceinit] "[string trim $::kit::spiceinit]\nset num_threads=1\n"
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b op.sp 2>@1} output]
    cd $here
    gadsize::write_atomic [file join $folder op.out] $output
    if {$status} {
        error "ngspice failed on [file join $folder op.sp]"
    }
    return [gadsize::parse_figures $output {id_a gm_s gds_s} "the $type operating point"]
}

# The table against the direct operating point, within 2 % for id, gm and
# gds. Returns ok or every figure.
proc against_op {kit type corner l vsb vgs vds} {
    set table [gadsize::lut::table $kit $type $corner]
    foreach {axis value} [list vsb_V $vsb vgs_V $vgs vds_V $vds] {
        if {![off_grid $value [dict get $table grid $axis]]} {
            return "$axis = $value lies on the table's grid"
        }
    }
    if {[off_grid $l [dict get $table grid l_um]]} {
        return "L = $l um is not a table length"
    }
    set lookup [gadsize::lut::op $kit $type $corner -l $l -vsb $vsb -vgs $vgs -vds $vds]
    set direct [direct_op $kit $type $corner $l $vsb $vgs $vds]
    set worst 0.0
    set figures {}
    foreach column {id_A gm_S gds_S} {
        set simulated [dict get $direct [string tolower $column]]
        set error [expr {100.0 * ([dict get $lookup $column] / $simulated - 1.0)}]
        set worst [expr {max($worst, abs($error))}]
        lappend figures [format "%s table %.5g, op %.5g (%+.2f %%)" \
            $column [dict get $lookup $column] $simulated $error]
    }
    if {$worst > 2.0} {
        return [join $figures "; "]
    }
    return ok
}

# table against a second simulation, off every grid line but at a table length

test lut-op-sky130-nmos "sky130 nmos table within 2 % of a direct op at tt" -body {
    against_op sky130 nmos tt 0.5 0.253 0.713 0.637
} -result ok

test lut-op-sky130-pmos "sky130 pmos table within 2 % of a direct op at ss_hot" -body {
    against_op sky130 pmos ss_hot 1 0.137 1.087 0.763
} -result ok

test lut-op-sg13g2-nmos "sg13g2 nmos table within 2 % of a direct op at tt" -body {
    against_op sg13g2 nmos tt 0.5 0.217 0.431 0.553
} -result ok

test lut-op-sg13g2-pmos "sg13g2 pmos table within 2 % of a direct op at ff_cold" -body {
    against_op sg13g2 pmos ff_cold 0.3 0.083 0.517 0.391
} -result ok

# Deep in weak inversion the current grows by about ten times for every
# 0.1 V of VGS, and the VGS grid is 40 mV apart there
test lut-op-sg13g2-nmos-weak "sg13g2 nmos table within 2 % of a direct op in weak inversion at ff_hot" -body {
    against_op sg13g2 nmos ff_hot 1 0.07 0.025 0.025
} -result ok

# interpolation on a table of known values

set exact [file join $cases lut exact]

proc known {l vsb vgs vds} {
    set s [expr {1 + $l}]
    set id [expr {1e-9 * $s * exp(25 * $vgs - 5 * $vsb) * (1 + 0.5 * $vds)}]
    set gm [expr {$id * 25 * pow(0.8, ($vgs - 0.4) / 0.1)}]
    return [dict create id_A $id gm_S $gm gds_S [expr {1e-7 * $s * exp(10 * $vgs - 2 * $vds)}] \
        gmb_S [expr {0.2 * $gm}] cgg_F [expr {1e-14 * $s * (1 + $vgs)}] \
        vth_V [expr {0.4 + 0.1 * $vsb}] vdsat_V [expr {$vgs - 0.4 - 0.1 * $vsb}]]
}

proc worst_error {lookup expected} {
    set worst 0.0
    dict for {name value} $expected {
        set worst [expr {max($worst, abs([dict get $lookup $name] / $value - 1.0))}]
    }
    return $worst
}

test lut-exact-midpoint "log and linear interpolation are exact midway on every axis" -body {
    with_tables sky130 $exact {
        set lookup [gadsize::lut::op sky130 nmos tt -l 0.75 -vsb 0.1 -vgs 0.45 -vds 0.3]
    }
    expr {[worst_error $lookup [known 0.75 0.1 0.45 0.3]] < 1e-8}
} -result 1

test lut-exact-off-centre "interpolation is exact away from the middle of a cell" -body {
    with_tables sky130 $exact {
        set lookup [gadsize::lut::op sky130 nmos tt -l 0.6 -vsb 0.03 -vgs 0.573 -vds 0.21]
    }
    expr {[worst_error $lookup [known 0.6 0.03 0.573 0.21]] < 1e-8}
} -result 1

test lut-exact-derived "the derived figures follow from the columns" -body {
    with_tables sky130 $exact {
        set lookup [gadsize::lut::op sky130 nmos tt -l 1 -vsb 0 -vgs 0.5 -vds 0.4]
    }
    set expected [known 1 0 0.5 0.4]
    set id [dict get $expected id_A]
    set gm [dict get $expected gm_S]
    list [dict get $lookup w_um] [dict get $lookup vgs] \
        [expr {abs([dict get $lookup gmid] / 20.0 - 1) < 1e-8}] \
        [expr {abs([dict get $lookup idw] / ($id / 4) - 1) < 1e-8}] \
        [expr {abs([dict get $lookup gm_gds] / ($gm / [dict get $expected gds_S]) - 1) < 1e-8}] \
        [expr {abs([dict get $lookup ft_Hz] / ($gm / (2 * acos(-1) * [dict get $expected cgg_F])) - 1) < 1e-8}]
} -result {4 0.5 1 1 1 1}

test lut-outside-vgs "a VGS just above the grid fails" -body {
    with_tables sky130 $exact {
        error_of {gadsize::lut::op sky130 nmos tt -l 0.5 -vsb 0 -vgs 0.601 -vds 0.3}
    }
} -match glob -result "gadsize: VGS = 0.601 V is outside the table's 0.4 to 0.6 V in *exact/nmos.tt.txt"

test lut-outside-l "an L just below the grid fails" -body {
    with_tables sky130 $exact {
        error_of {gadsize::lut::op sky130 nmos tt -l 0.499 -vsb 0 -vgs 0.5 -vds 0.3}
    }
} -match glob -result "gadsize: L = 0.499 um is outside the table's 0.5 to 1 um in *"

test lut-outside-vds "a VDS just above the grid fails" -body {
    with_tables sky130 $exact {
        error_of {gadsize::lut::op sky130 nmos tt -l 0.5 -vsb 0 -vgs 0.5 -vds 0.401}
    }
} -match glob -result "gadsize: VDS = 0.401 V is outside *"

test lut-outside-vsb "a negative VSB fails" -body {
    with_tables sky130 $exact {
        error_of {gadsize::lut::op sky130 nmos tt -l 0.5 -vsb -0.001 -vgs 0.5 -vds 0.3}
    }
} -match glob -result "gadsize: VSB = -0.001 V is outside *"

# The other end of each axis, a small step past it (the tests above
# cover L below, VSB below, VGS above and VDS above), and every end itself,
# which must pass
foreach {name option past label} {
    l-above -l 1.001 L
    vsb-above -vsb 0.201 VSB
    vgs-below -vgs 0.399 VGS
    vds-below -vds 0.199 VDS
} {
    test lut-outside-$name "$label just past the other end of its grid fails" -body {
        set options [dict replace {-l 0.75 -vsb 0.1 -vgs 0.5 -vds 0.3} $option $past]
        with_tables sky130 $exact {
            error_of {gadsize::lut::op sky130 nmos tt {*}$options}
        }
    } -match glob -result "gadsize: $label = $past * is outside the table's *"
}

foreach {name option end} {
    l-low -l 0.5 l-high -l 1 vsb-low -vsb 0 vsb-high -vsb 0.2
    vgs-low -vgs 0.4 vgs-high -vgs 0.6 vds-low -vds 0.2 vds-high -vds 0.4
} {
    test lut-end-$name "the end $option $end of the grid passes" -body {
        set options [dict replace {-l 0.75 -vsb 0.1 -vgs 0.5 -vds 0.3} $option $end]
        with_tables sky130 $exact {
            set lookup [gadsize::lut::op sky130 nmos tt {*}$options]
        }
        expr {[worst_error $lookup [known {*}[lmap key {-l -vsb -vgs -vds} {dict get $options $key}]]] < 1e-8}
    } -result 1
}

# ID/W and gm/ID at the ends of the VGS grid (l 0.5, vsb 0, vds 0.3): the
# end passes and a step of 0.1 % past it fails
foreach {name vgs scale result} {
    idw-low 0.4 1.0 0.4
    idw-below 0.4 0.999 {gadsize: ID/W = * A/um is outside the table's *}
    idw-high 0.6 1.0 0.6
    idw-above 0.6 1.001 {gadsize: ID/W = * A/um is outside the table's *}
} {
    test lut-$name "an ID/W of $scale times that at VGS = $vgs V" -body {
        with_tables sky130 $exact {
            set end [dict get [gadsize::lut::op sky130 nmos tt -l 0.5 -vsb 0 -vgs $vgs -vds 0.3] idw]
            set message [error_of {set lookup [gadsize::lut::op sky130 nmos tt -l 0.5 -vsb 0 \
                -idw [expr {$end * $scale}] -vds 0.3]}]
        }
        expr {$message eq "no error" ? [format %.6f [dict get $lookup vgs]] + 0 : $message}
    } -match glob -result $result
}

# gm/ID falls from 25 /V at VGS = 0.4 V to 16 /V at 0.6 V
foreach {name gmid result} {
    gmid-top 25 0.4
    gmid-bottom 16 0.6
    gmid-below 15.98 {gadsize: gm/ID = 15.98 /V is below the smallest on the VGS grid, 16 /V, in *}
} {
    test lut-$name "a gm/ID of $gmid /V" -body {
        with_tables sky130 $exact {
            set message [error_of {set lookup [gadsize::lut::op sky130 nmos tt -l 0.5 -vsb 0 -gmid $gmid -vds 0.3]}]
        }
        expr {$message eq "no error" ? [format %.6f [dict get $lookup vgs]] + 0 : $message}
    } -match glob -result $result
}

test lut-gmid-round-trip "-gmid finds the VGS of that gm/ID" -body {
    with_tables sky130 $exact {
        set target [expr {25 * sqrt(0.8)}]
        set lookup [gadsize::lut::op sky130 nmos tt -l 0.75 -vsb 0.1 -gmid $target -vds 0.3]
    }
    list [expr {abs([dict get $lookup vgs] - 0.45) < 1e-9}] \
        [expr {abs([dict get $lookup gmid] / $target - 1) < 1e-9}]
} -result {1 1}

test lut-gmid-above "a gm/ID above the reachable maximum fails" -body {
    with_tables sky130 $exact {
        error_of {gadsize::lut::op sky130 nmos tt -l 0.75 -vsb 0.1 -gmid 30 -vds 0.3}
    }
} -match glob -result "gadsize: gm/ID = 30 /V is above the largest reachable, 25 /V at VGS = 0.4 V, in *"

test lut-idw-round-trip "-idw finds the VGS that -vgs gives that current for" -body {
    with_tables sky130 $exact {
        set forward [gadsize::lut::op sky130 nmos tt -l 0.9 -vsb 0.15 -vgs 0.47 -vds 0.25]
        set back [gadsize::lut::op sky130 nmos tt -l 0.9 -vsb 0.15 -idw [dict get $forward idw] -vds 0.25]
    }
    expr {abs([dict get $back vgs] - 0.47) < 1e-9}
} -result 1

test lut-idw-outside "a current beyond the table fails" -body {
    with_tables sky130 $exact {
        error_of {gadsize::lut::op sky130 nmos tt -l 0.5 -vsb 0 -idw 1 -vds 0.3}
    }
} -match glob -result "gadsize: ID/W = 1 A/um is outside the table's * A/um in *"

test lut-two-targets "-vgs and -gmid together fail" -body {
    with_tables sky130 $exact {
        error_of {gadsize::lut::op sky130 nmos tt -l 0.5 -vsb 0 -vgs 0.5 -gmid 20 -vds 0.3}
    }
} -result "gadsize: lut::op needs exactly one of -vgs, -gmid and -idw"

# table checks

test lut-missing "a missing table fails and names it" -body {
    with_tables sky130 $exact {
        error_of {gadsize::lut::op sky130 pmos tt -l 0.5 -vsb 0 -vgs 0.5 -vds 0.3}
    }
} -match glob -result "gadsize: no table *exact/pmos.tt.txt (gadsize lut sky130 makes it)"

test lut-garbled "a line with a garbled number fails with its line number" -body {
    with_tables sky130 [file join $cases lut garbled] {
        error_of {gadsize::lut::op sky130 nmos tt -l 0.5 -vsb 0 -vgs 0.5 -vds 0.3}
    }
} -match glob -result "gadsize: *garbled/nmos.tt.txt line 23: not 14 numbers: 0.500 0.2000 0.4000 0.2000 *1.2.3e-07*"

test lut-short-line "a line with a number missing fails with its line number" -body {
    with_tables sky130 [file join $cases lut short_line] {
        error_of {gadsize::lut::op sky130 nmos tt -l 0.5 -vsb 0 -vgs 0.5 -vds 0.3}
    }
} -match glob -result "gadsize: *short_line/nmos.tt.txt line 21: not 14 numbers: *"

test lut-other-kit "a table of another kit fails" -body {
    with_tables sky130 [file join $cases lut other_kit] {
        error_of {gadsize::lut::op sky130 nmos tt -l 0.5 -vsb 0 -vgs 0.5 -vds 0.3}
    }
} -match glob -result "gadsize: *other_kit/nmos.tt.txt line 3: the table is for kit 'sg13g2', not 'sky130'"

test lut-no-column "a table without the gds column fails" -body {
    with_tables sky130 [file join $cases lut no_column] {
        error_of {gadsize::lut::op sky130 nmos tt -l 0.5 -vsb 0 -vgs 0.5 -vds 0.3}
    }
} -match glob -result "gadsize: *no_column/nmos.tt.txt line 16: no column gds_S"

test lut-nokit-lookup "the kit name nokit fails in the lookup" -body {
    error_of {gadsize::lut::op nokit nmos tt -l 0.5 -vsb 0 -vgs 0.5 -vds 0.3}
} -match glob -result "gadsize: unknown kit 'nokit' (known: *sky130*)"

test lut-nokit-generate "the kit name nokit fails before anything is written" -body {
    set out [file join [scratch lut-nokit] out]
    list [error_of {gadsize::lut::generate nokit $out 2}] [file exists $out]
} -match glob -result {{gadsize: unknown kit 'nokit'*} 0}

test lut-nokit-command "gadsize lut nokit exits with an error and writes nothing" -body {
    set out [file join [scratch lut-nokit-command] out]
    set status [catch {exec tclsh [file join $root bin gadsize] lut -out $out nokit 2>@1} output]
    list $status $output [file exists $out]
} -match glob -result {1 {gadsize: unknown kit 'nokit'*} 0}

test lut-no-ngspice "generation without ngspice on PATH fails before anything is written" -setup {
    set path $env(PATH)
    array unset ::auto_execs
} -body {
    set out [file join [scratch lut-no-ngspice] out]
    set env(PATH) [file join $root build tests-work lut-no-ngspice]
    list [error_of {gadsize::lut::generate sg13g2 $out 2}] [file exists $out]
} -cleanup {
    set env(PATH) $path
    array unset ::auto_execs
} -result {{gadsize: ngspice is not on PATH} 0}

# An ngspice that fails in the pmos.tt run: the tables of the earlier nmos.tt
# run must not replace the old ones, and no .partial file may be left.
test lut-failed-run "a failed run names its folder and replaces no table" -setup {
    set path $env(PATH)
    set work [scratch lut-failed-run]
    set fake [file join $work bin]
    file mkdir $fake
    set script [file join $fake ngspice]
    set file [open $script w]
    puts $file "#!/bin/sh"
    puts $file "case \"\$(/bin/pwd)\" in */pmos.tt) echo 'Error: planted failure'; exit 1 ;; esac"
    puts $file "exec [auto_execok ngspice] \"\$@\""
    close $file
    file attributes $script -permissions 0755
    set out [file join $work out]
    file mkdir $out
    gadsize::write_atomic [file join $out nmos.tt.txt] "old table\n"
    set env(PATH) $fake:$path
} -body {
    set message [error_of {gadsize::lut::generate sg13g2 $out 1}]
    list $message [fileutil::cat [file join $out nmos.tt.txt]] \
        [glob -nocomplain -tails -directory $out *.txt *.partial]
} -cleanup {
    set env(PATH) $path
} -match glob -result {{gadsize: lut run */out/runs/pmos.tt failed: ngspice exited with an error (see run.out)} {old table
} nmos.tt.txt}

# degeneration resistor

test lut-resistor-line "the fitted resistor line within 0.5 % of a direct op at ss_hot" -body {
    set fitted [gadsize::lut::resistor sky130 ss_hot 0.69 7.3]
    gadsize::use_kit sky130
    set corner [gadsize::corner sky130 ss_hot]
    set folder [scratch lut-resistor]
    set lines [list "* one resistor against the fitted line"]
    lappend lines {*}[kit::spice_models [dict get $corner process] [dict get $corner res]]
    lappend lines ".temp [dict get $corner temp]" "vr r 0 0.1" \
        "XR1 r 0 0 [kit::device_line {type rpoly w 0.69 l 7.3}]"
    lappend lines .control op "let r_ohm = -0.1 / i(vr)" "print r_ohm" .endc .end
    gadsize::write_atomic [file join $folder op.sp] [join $lines \n]\n
    gadsize::write_atomic [file join $folder .spiceinit] "[string trim $::kit::spiceinit]\nset num_threads=1\n"
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b op.sp 2>@1} output]
    cd $here
    if {$status} {
        error "ngspice failed in $folder: $output"
    }
    set simulated [dict get [gadsize::parse_figures $output r_ohm resistor] r_ohm]
    set error [expr {100.0 * ($fitted / $simulated - 1.0)}]
    if {abs($error) > 0.5} {
        return [format "line %.2f ohm, op %.2f ohm (%+.2f %%)" $fitted $simulated $error]
    }
    return ok
} -result ok

test lut-resistor-width "a width the kit does not offer fails" -body {
    error_of {gadsize::lut::resistor sky130 tt 1 10}
} -match glob -result "gadsize: sky130 has no 1 um wide resistor in build/lut/sky130/rpoly.tt.txt (widths 0.35, 0.69, 1.41, 2.85 um)"
