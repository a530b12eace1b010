#!/usr/bin/env tclsh
# Pelgrom coefficients of the core NMOS and PMOS from the kits' own mismatch models

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path $root
package require gadsize
package require math::statistics

set samples [expr {$argc ? [lindex $argv 0] : 200}]
set slots 2
set sides {1 2 4}

# Each device is held at a moderate-inversion VGS (gm/ID of 10 to 14),
# where we read the VT mismatch, and at a strong-inversion VGS (gm/ID of
# about 3 to 4), so that the current factor can be told apart from VT in
# the same sample.
set bias {
    sky130 {vds 0.6 nmos {0.7 1.1} pmos {1.1 1.6}}
    sg13g2 {vds 0.4 nmos {0.35 0.7} pmos {0.45 0.8}}
}

# The mismatch sections are the ones that signoff loads for a sample. The
# nominal run (seed 0) loads the plain sections.
proc model_lines {kit mismatch} {
    if {$kit eq "sky130"} {
        return [kit::spice_models [expr {$mismatch ? "tt_mm" : "tt"}]]
    }
    return [list ".lib [file join $::kit::model_dir cornerMOSlv.lib] mos_tt[expr {$mismatch ? "_mismatch" : ""}]"]
}

proc write_deck {kit folder seed} {
    global sides bias
    set lines [list "* pelgrom $kit [expr {$seed ? "seed $seed" : "nominal"}]" \
        {*}[model_lines $kit [expr {$seed > 0}]] ".option seed=[expr {max($seed, 1)}]" ".temp 27"]
    set control {}
    set figures {}
    set alters {}
    foreach type {nmos pmos} {
        set sign [expr {$type eq "nmos" ? 1 : -1}]
        lassign [dict get $bias $kit $type] moderate strong
        lappend lines "Vg_$type g_$type 0 [expr {$sign * $moderate}]"
        lappend alters "alter vg_$type dc = [expr {$sign * $strong}]"
        foreach side $sides {
            set name ${type}_$side
            lappend lines "X$name d_$name g_$type 0 0 [kit::device_line [list type $type w $side l $side nf 1]]" \
                "Vd_$name d_$name 0 [expr {$sign * [dict get $bias $kit vds]}]"
            lappend control "let value = abs(i(vd_$name))" "echo \"id_${name}_POINT = \$&value\"" \
                "let value = abs([kit::lut_probe $type $name gm])" "echo \"gm_${name}_POINT = \$&value\""
            lappend figures id_${name}_moderate gm_${name}_moderate id_${name}_strong gm_${name}_strong
        }
    }
    lappend lines .control op {*}[string map {POINT moderate} $control] {*}$alters \
        op {*}[string map {POINT strong} $control] .endc .end
    gadsize::write_atomic [file join $folder run.sp] [join $lines \n]\n
    gadsize::write_atomic [file join $folder .spiceinit] "[string trim $::kit::spiceinit]\nset num_threads=1\n"
    return $figures
}

# Runs ngspice in every folder, a few at a time, and keeps each output.
proc run_all {folders} {
    set ::running 0
    set ::failures {}
    foreach folder $folders {
        while {$::running >= $::slots} {
            vwait ::running
        }
        set pipe [open [list | sh -c {cd "$1" && exec ngspice -b run.sp} sh $folder 2>@1] r]
        fconfigure $pipe -blocking 0
        set ::output($pipe) ""
        fileevent $pipe readable [list collect $pipe $folder]
        incr ::running
    }
    while {$::running > 0} {
        vwait ::running
    }
    if {[llength $::failures]} {
        error [join $::failures \n]
    }
}

proc collect {pipe folder} {
    append ::output($pipe) [read $pipe]
    if {![eof $pipe]} {
        return
    }
    fconfigure $pipe -blocking 1
    set status [catch {close $pipe}]
    set ::log($folder) $::output($pipe)
    unset ::output($pipe)
    gadsize::write_atomic [file join $folder run.out] $::log($folder)
    if {$status || [regexp -line {^\s*(Error|ERROR|Fatal|FATAL)\M|error:|aborted|Timestep too small|Undefined parameter|Unable to open} $::log($folder)]} {
        lappend ::failures "pelgrom: ngspice failed in $folder (see run.out there)"
    }
    incr ::running -1
}

# simulation
set started [clock milliseconds]
set results {}
foreach kit {sky130 sg13g2} {
    gadsize::use_kit $kit
    set out [file join $root build studies pelgrom $kit]
    file delete -force $out
    set folders {}
    for {set seed 0} {$seed <= $samples} {incr seed} {
        lappend folders [file join $out [expr {$seed ? [format seed%03d $seed] : "nominal"}]]
        set figures [write_deck $kit [lindex $folders end] $seed]
    }
    run_all $folders
    for {set seed 0} {$seed <= $samples} {incr seed} {
        set folder [lindex $folders $seed]
        dict set results $kit $seed [gadsize::parse_figures $log($folder) $figures $folder]
    }
}

# Least squares of sigma = A / sqrt(W L) through the origin, and the
# largest departure of one size from it
proc fit {sides sigmas unit} {
    set numerator 0.0
    set denominator 0.0
    foreach side $sides sigma $sigmas {
        set numerator [expr {$numerator + $sigma / $side}]
        set denominator [expr {$denominator + 1.0 / ($side * $side)}]
    }
    set coefficient [expr {$numerator / $denominator}]
    set worst 0.0
    foreach side $sides sigma $sigmas {
        set worst [expr {max($worst, abs($sigma * $side / $coefficient - 1))}]
    }
    return [format "%.3f %s, worst size %.0f %% off" $coefficient $unit [expr {100 * $worst}]]
}

# At each point ln(ID/ID0) = dbeta - dVT gm/ID, against the nominal run. The
# gm/ID is the mean of the nominal and the sample values, which keeps the
# error of the moderate-inversion curvature to third order in dVT.
puts [format "%-7s %-5s %-6s %8s %10s %8s %11s  %s" kit type "W x L" "sVT mV" "AVT mV um" "sbeta %" "Abeta % um" samples]
foreach kit {sky130 sg13g2} {
    set nominal [dict get $results $kit 0]
    foreach type {nmos pmos} {
        set vt_sigmas {}
        set beta_sigmas {}
        foreach side $sides {
            set key ${type}_$side
            set thresholds {}
            set factors {}
            for {set seed 1} {$seed <= $samples} {incr seed} {
                set sample [dict get $results $kit $seed]
                foreach point {moderate strong} {
                    set id [dict get $nominal id_${key}_$point]
                    set shift($point) [expr {log([dict get $sample id_${key}_$point] / $id)}]
                    set slope($point) [expr {([dict get $nominal gm_${key}_$point] / $id + \
                        [dict get $sample gm_${key}_$point] / [dict get $sample id_${key}_$point]) / 2}]
                }
                set threshold [expr {($shift(moderate) - $shift(strong)) / ($slope(strong) - $slope(moderate))}]
                lappend thresholds $threshold
                lappend factors [expr {$shift(moderate) + $slope(moderate) * $threshold}]
            }
            set sigma_vt [expr {1e3 * [math::statistics::stdev $thresholds]}]
            set sigma_beta [expr {1e2 * [math::statistics::stdev $factors]}]
            if {!($sigma_vt > 0)} {
                error "pelgrom: the $kit $type of $side x $side um shows no VT mismatch, so the mismatch models did not act"
            }
            lappend vt_sigmas $sigma_vt
            lappend beta_sigmas $sigma_beta
            puts [format "%-7s %-5s %-6s %8.3f %10.3f %8.3f %11.3f  %d, seeds 1 to %d" $kit $type "$side x $side" \
                $sigma_vt [expr {$sigma_vt * $side}] $sigma_beta [expr {$sigma_beta * $side}] $samples $samples]
        }
        puts "$kit $type fit: AVT [fit $sides $vt_sigmas {mV um}], Abeta [fit $sides $beta_sigmas {% um}]"
    }
}
puts "[expr {2 * ($samples + 1)}] ngspice runs, one thread each, $slots at a time, [format %.0f [expr {([clock milliseconds] - $started) / 1e3}]] s"
