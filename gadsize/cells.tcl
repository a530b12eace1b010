namespace eval gadsize::biquad {
    variable cell_names {gmf gm_cell unit gm_unit gmg gmg qtune gmq_tune gtune gmg_tune}
    variable views_written 0
}

# The sizing runs the cells' own benches on their schematic netlists and
# takes from them what the tables predict worst: each tuned cell's complex
# Gm at f0 over the word, and every cell's output conductance. Each figure
# enters the node model as a correction of the table's figure for the same
# design (a ratio, or a phase shift), so that the targets can still move
# the Gm of a cell and keep its measured shape.

# The parameter view of one sized cell, as the parameter file holds it
proc gadsize::biquad::cell_view {kit name design cell_spec fixed} {
    variable cell_names
    set units [expr {$fixed + 31}]
    dict set design kit $kit
    dict set design cell [dict get $cell_names $name]
    dict set design target [dict create gm_us [expr {1e6 * [dict get $cell_spec gm]}] \
        swing [dict get $cell_spec swing] output_swing [dict get $cell_spec output_swing]]
    if {$name in {qtune gtune}} {
        dict set design devices [tuned_devices $design $fixed]
        dict set design variant [expr {[dict get $design variant] eq "folded" ? "tuned_folded" : "tuned"}]
        dict set design target units $units
        dict set design target fixed $fixed
    }
    return $design
}

# Writes a view's parameter file and netlists it into a folder of its own
# under workdir, and returns that folder
proc gadsize::biquad::netlist_view {kit view workdir} {
    variable views_written
    set cell [dict get $view cell]
    set folder [file join $workdir [format "%03d.%s" [incr views_written] $cell]]
    file delete -force $folder
    file mkdir $folder
    set path [file join $folder $cell.tcl]
    gadsize::write_atomic $path [gadsize::size::params_text $view "gadsize::biquad::netlist_view"]
    gadsize::netlist $kit $cell $folder $path
    return $folder
}

# Figures of one netlisted cell at one corner: the gm bench for a fixed
# cell, the tuned bench over the word for a tuned one. A bench whose
# operating point is off fails here, since its figures mean nothing.
proc gadsize::biquad::bench_view {kit name folder corner} {
    variable cell_names
    set cell [dict get $cell_names $name]
    switch -- $name {
        qtune { lassign {gm_tune q_} bench prefix }
        gtune { lassign {gm_tune_gain g_} bench prefix }
        default { lassign {gm ""} bench prefix }
    }
    if {$name in {qtune gtune}} {
        set names [list op_ok]
        foreach code {0 16 31} {
            lappend names re${code}_us im${code}_us gout${code}_us
        }
    } else {
        set names {op_ok gm_us gm_lag_mrad gout_us}
    }
    set figures [gadsize::bench $kit $cell $bench [lmap name $names {string cat $prefix $name}] \
        corner $corner netlist $folder rundir [file join $folder run.$corner] \
        deck_cell [expr {$bench eq "gm" ? "gm_cell" : ""}]]
    set result {}
    foreach key $names {
        dict set result $key [dict get $figures $prefix$key]
    }
    if {[dict get $result op_ok] != 1} {
        error "gadsize: $cell's operating point is off at $corner on its bench (see [file join $folder run.$corner run.out])"
    }
    return $result
}

# Phase of a tuned cell's step at f0 (radians, a lag is negative), from
# the tuned bench's Gm at codes 0 and 31
proc gadsize::biquad::step_phase {figures} {
    return [expr {atan2([dict get $figures im31_us] - [dict get $figures im0_us], \
        [dict get $figures re31_us] - [dict get $figures re0_us])}]
}

# Fails where a tuned cell's drawn step turns by more than tune_lag at f0
# at some corner, either way: its bench's phase less the drawing's lag
proc gadsize::biquad::check_phases {spec measured} {
    variable cell_names
    dict for {corner at} $measured {
        foreach name {qtune gtune} {
            set phase [expr {[step_phase [dict get $at $name]] - [drawn_lag $name]}]
            if {abs($phase) > [dict get $spec tune_lag]} {
                error [format "gadsize: %s's drawn step turns by %.1f mrad at f0 at %s, more than %.1f mrad" \
                    [dict get $cell_names $name] [expr {1e3 * $phase}] $corner [expr {1e3 * [dict get $spec tune_lag]}]]
            }
        }
    }
}

# The lag at f0 that a tuned cell's drawing adds over its schematic, from
# the kit table
proc gadsize::biquad::drawn_lag {name} {
    if {![info exists ::kit::tuned_drawn_lag] || ![dict exists $::kit::tuned_drawn_lag $name]} {
        error "gadsize: the kit table has no drawn lag of the tuned cell '$name'"
    }
    return [dict get $::kit::tuned_drawn_lag $name]
}

# The MIM square across Rs of a tuned cell that nulls the phase of its
# drawn step at f0 at tt, so that on the cell bench the schematic leads by
# the drawing's own lag. Its zero leads the pair's pole, which at the
# unit's current and area lags a few hundred mrad. The tables miss that lag
# by a third either way, so the square is found on the bench by the secant
# method on the capacitance, at most six runs.
proc gadsize::biquad::lead_capacitor {kit name design cell_spec fixed workdir} {
    lassign [mim_range $kit] least most
    set aim [drawn_lag $name]
    set tried {}
    set best ""
    set c $least
    for {set k 0} {$k < 6} {incr k} {
        dict set design devices cs [lead_square $kit $c]
        set folder [netlist_view $kit [cell_view $kit $name $design $cell_spec $fixed] $workdir]
        set phase [expr {[step_phase [bench_view $kit $name $folder tt]] - $aim}]
        set c [gadsize::size::capacitance $kit tt [dict get $design devices cs]]
        lappend tried $c $phase
        if {$best eq "" || abs($phase) < abs([lindex $best 0])} {
            set best [list $phase $design]
        }
        if {abs($phase) < 5e-3 || ($k == 0 && $phase > 0)} {
            break
        }
        if {[llength $tried] == 2} {
            set next [expr {2.0 * $c}]
        } else {
            lassign [lrange $tried end-3 end] c1 p1 c2 p2
            if {$p1 == $p2} {
                break
            }
            set next [expr {$c2 - $p2 * ($c2 - $c1) / ($p2 - $p1)}]
        }
        if {($c >= $most && $next > $c) || (abs($next - $c) < 0.2e-15)} {
            break
        }
        set c $next
    }
    return [lindex $best 1]
}

# A retargeted tuned cell with its lead capacitor scaled against its new
# Rs, so that the zero they make stays where the bench put it
proc gadsize::biquad::keep_zero {kit before after} {
    set ratio [expr {[gadsize::size::resistance $kit tt [dict get $before devices rs]] \
        / [gadsize::size::resistance $kit tt [dict get $after devices rs]]}]
    set c [expr {$ratio * [gadsize::size::capacitance $kit tt [dict get $before devices cs]]}]
    dict set after devices cs [lead_square $kit $c]
    return $after
}

# capacitance at tt of the kit's smallest and largest MIM squares
proc gadsize::biquad::mim_range {kit} {
    lassign [dict get $::kit::sizing mim_side] smallest largest
    return [lmap side [list $smallest $largest] {
        gadsize::size::capacitance $kit tt [dict create w $side l $side]
    }]
}

# the MIM square nearest capacitance c at tt within the kit's sides
proc gadsize::biquad::lead_square {kit c} {
    lassign [mim_range $kit] least most
    set side [mim_square $kit [expr {max($least, min($most, $c))}]]
    return [dict create type mim w $side l $side]
}

# Bench figures of every cell at every corner, {corner {name figures}}
proc gadsize::biquad::measure_cells {kit views workdir} {
    set folders {}
    dict for {name view} $views {
        dict set folders $name [netlist_view $kit $view $workdir]
    }
    set result {}
    foreach corner [gadsize::corners $kit] {
        set corner [dict get $corner name]
        dict for {name folder} $folders {
            dict set result $corner $name [bench_view $kit $name $folder $corner]
        }
    }
    return $result
}

# Corrections of the table's figures by the benches' for the same
# designs, {corner {name correction}}. A fixed cell's Gm and output
# conductance are scaled and its lag shifted. A tuned cell keeps its
# measured Gm at code 0, its step and its bow (in steps) at f0, scaled
# later with the table's Gm, and its output conductance is scaled at codes
# 0, 16 and 31. The phase of a tuned cell is the bench's alone, because
# the tables miss it by far more than a retargeted Rs moves it.
proc gadsize::biquad::corrections {spec cells measured} {
    variable pi
    set w [expr {2 * $pi * [dict get $spec f0]}]
    set result {}
    dict for {corner at} $measured {
        dict for {name figures} $at {
            set table [dict get $cells $corner $name]
            if {$name in {qtune gtune}} {
                set g0 [list [expr {1e-6 * [dict get $figures re0_us]}] [expr {1e-6 * [dict get $figures im0_us]}]]
                set g16 [list [expr {1e-6 * [dict get $figures re16_us]}] [expr {1e-6 * [dict get $figures im16_us]}]]
                set g31 [list [expr {1e-6 * [dict get $figures re31_us]}] [expr {1e-6 * [dict get $figures im31_us]}]]
                set step [multiply [add $g31 [multiply {-1 0} $g0]] [list [expr {1 / 31.0}] 0.0]]
                set bow [divide [add $g16 [multiply {-1 0} [add $g0 [multiply $step {16 0}]]]] $step]
                dict set result $corner $name [dict create zero $g0 step $step bow $bow gm [dict get $table gm] \
                    drawn [drawn_lag $name] \
                    gout_ratios [lmap code {0 16 31} {
                        expr {1e-6 * [dict get $figures gout${code}_us] / [dict get $table gout]}}]]
            } else {
                dict set result $corner $name [dict create \
                    gm_ratio [expr {1e-6 * [dict get $figures gm_us] / [dict get $table gm]}] \
                    lag_shift [expr {1e-3 * [dict get $figures gm_lag_mrad] - $w * [dict get $table tau]}] \
                    gout_ratio [expr {1e-6 * [dict get $figures gout_us] / [dict get $table gout]}]]
            }
        }
    }
    return $result
}

# A fixed cell's figures with its correction: Gm, delay and output
# conductance
proc gadsize::biquad::corrected {figures w} {
    if {![dict exists $figures correction]} {
        return $figures
    }
    set correction [dict get $figures correction]
    dict set figures gm [expr {[dict get $figures gm] * [dict get $correction gm_ratio]}]
    dict set figures tau [expr {[dict get $figures tau] + [dict get $correction lag_shift] / $w}]
    dict set figures gout [expr {[dict get $figures gout] * [dict get $correction gout_ratio]}]
    return $figures
}

# A tuned cell at a code of its own word: its complex Gm at w as
# {real imaginary}, and its output conductance. Without a bench the cell
# is the table's straight line with the table's delay. With one it is the
# bench's, turned by the drawing's own lag unless schematic is set.
proc gadsize::biquad::tuned_at {figures code fixed w {schematic 0}} {
    set gout [dict get $figures gout]
    if {[dict exists $figures correction]} {
        set correction [dict get $figures correction]
        set along [add [list $code 0.0] [multiply [dict get $correction bow] \
            [list [expr {$code * (31 - $code) / 240.0}] 0.0]]]
        set value [add [dict get $correction zero] [multiply [dict get $correction step] $along]]
        set value [multiply $value [list [expr {[dict get $figures gm] / [dict get $correction gm]}] 0.0]]
        if {!$schematic} {
            set drawn [dict get $correction drawn]
            set value [multiply $value [list [expr {cos(-$drawn)}] [expr {sin(-$drawn)}]]]
        }
        set ratio [quadratic {0 16 31} [dict get $correction gout_ratios] $code]
        return [list $value [expr {$gout * $ratio}]]
    }
    set phase [expr {-$w * [dict get $figures tau]}]
    set scale [expr {[dict get $figures gm] * ($fixed + 2 * $code - 31) / ($fixed + 31.0)}]
    return [list [list [expr {$scale * cos($phase)}] [expr {$scale * sin($phase)}]] $gout]
}

# value at x of the parabola through three points
proc gadsize::biquad::quadratic {xs ys x} {
    set result 0.0
    foreach i {0 1 2} {
        set term [lindex $ys $i]
        foreach j {0 1 2} {
            if {$i != $j} {
                set term [expr {$term * ($x - [lindex $xs $j]) / double([lindex $xs $i] - [lindex $xs $j])}]
            }
        }
        set result [expr {$result + $term}]
    }
    return $result
}

# a complex Gm at w as a transconductor of the model, {gm G tau T}, with
# the sign of its real part
proc gadsize::biquad::as_delay {value w} {
    lassign $value real imaginary
    set sign [expr {$real < 0 ? -1.0 : 1.0}]
    set angle [expr {atan2($sign * $imaginary, $sign * $real)}]
    return [dict create gm [expr {$sign * hypot($real, $imaginary)}] tau [expr {-$angle / $w}]]
}
