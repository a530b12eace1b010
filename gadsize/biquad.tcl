namespace eval gadsize::biquad {
    variable pi [expr {acos(-1)}]
}

# The biquad in the project's conventions: every Gm is the current into
# outp per differential volt, and every node capacitance and conductance
# is differential, half of what each side carries to ground. A model is a
# dict of the five transconductors {gm G tau T}, where T is a pure delay,
# and of the two nodes {c C g G}:
#
#   bp: (g + j w c) v = Gmg vin - (Gmh - Gmq) v - Gmf2 vlp
#   lp: (g + j w c) vlp = Gmf1 v

proc gadsize::biquad::read_spec {path} {
    set names {block f0 q gain q_low q_high cint gmh_ratio load swing current fixed_units step_sigmas tune_lag
        tune_fold_least bank_margin branch_phase pull_loss wiring gout_spread margin
        load_fraction cm_ugf cm_phase_margin cm_sense bias_current}
    set spec [gadsize::read_variables $path "spec file" $names]
    dict for {name value} $spec {
        if {$name in {block load}} {
            continue
        }
        if {![string is double -strict $value] || $value <= 0} {
            error "gadsize: '$name' in $path is '$value', not a number above zero"
        }
    }
    lassign [dict get $spec load] least most
    if {[llength [dict get $spec load]] != 2 || ![string is double -strict $least]
            || ![string is double -strict $most] || $least < 0 || $most < $least} {
        error "gadsize: 'load' in $path must be two capacitances, least and most"
    }
    if {!([dict get $spec q_low] < [dict get $spec q] && [dict get $spec q] < [dict get $spec q_high])} {
        error "gadsize: $path must aim q_low below q below q_high"
    }
    foreach name {fixed_units bank_margin} {
        if {![string is integer -strict [dict get $spec $name]]} {
            error "gadsize: '$name' in $path must be a whole number"
        }
    }
    if {[dict get $spec bank_margin] >= 15} {
        error "gadsize: 'bank_margin' in $path leaves no codes"
    }
    return $spec
}

# Gmf, from f0 and Cint
proc gadsize::biquad::gmf {spec} {
    variable pi
    return [expr {2 * $pi * [dict get $spec f0] * [dict get $spec cint]}]
}

# complex numbers as {real imaginary}
proc gadsize::biquad::add {a b} {
    return [list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]]
}

proc gadsize::biquad::multiply {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc gadsize::biquad::divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set magnitude [expr {$br * $br + $bi * $bi}]
    return [list [expr {($ar * $br + $ai * $bi) / $magnitude}] [expr {($ai * $br - $ar * $bi) / $magnitude}]]
}

# admittance of a transconductor with its delay at angular frequency w; a
# transconductor of several cells in parallel is {parts {{gm G tau T} ...}}
proc gadsize::biquad::delayed {cell w} {
    if {[dict exists $cell parts]} {
        set sum {0.0 0.0}
        foreach part [dict get $cell parts] {
            set sum [add $sum [delayed $part $w]]
        }
        return $sum
    }
    set gm [dict get $cell gm]
    set phase [expr {-$w * [dict get $cell tau]}]
    return [list [expr {$gm * cos($phase)}] [expr {$gm * sin($phase)}]]
}

# vbp/vin at frequency f
proc gadsize::biquad::response {model f} {
    variable pi
    set w [expr {2 * $pi * $f}]
    foreach name {gmg gmh gmq gmf1 gmf2} {
        set y($name) [delayed [dict get $model $name] $w]
    }
    set bp [list [dict get $model bp g] [expr {$w * [dict get $model bp c]}]]
    set lp [list [dict get $model lp g] [expr {$w * [dict get $model lp c]}]]
    set loss [add $y(gmh) [multiply {-1 0} $y(gmq)]]
    set resonator [divide [multiply $y(gmf1) $y(gmf2)] $lp]
    return [divide $y(gmg) [add [add $bp $loss] $resonator]]
}

proc gadsize::biquad::magnitude {model f} {
    lassign [response $model $f] real imaginary
    return [expr {hypot($real, $imaginary)}]
}

proc gadsize::biquad::phase {model f} {
    lassign [response $model $f] real imaginary
    return [expr {atan2($imaginary, $real)}]
}

# Centre frequency (geometric mean of the -3 dB points), Q from the
# bandwidth, Q from the +-45 degree points about the phase at the peak, and
# the peak gain, as the ac bench reads them. The search is by counts: a log
# grid of 400 points over a decade each way of the lossless resonance, 60
# golden-section steps for the peak and 60 halvings for each edge.
proc gadsize::biquad::measure {model {phases 1}} {
    variable pi
    set c_bp [dict get $model bp c]
    set c_lp [dict get $model lp c]
    set product [expr {[dict get $model gmf1 gm] * [dict get $model gmf2 gm]}]
    if {$product <= 0 || $c_bp <= 0 || $c_lp <= 0} {
        error "gadsize: a biquad model needs positive Gmf1 Gmf2 and node capacitances"
    }
    set guess [expr {sqrt($product / ($c_bp * $c_lp)) / (2 * $pi)}]

    set best 0.0
    set peak_at $guess
    set count 400
    for {set k 0} {$k <= $count} {incr k} {
        set f [expr {$guess * 10 ** (2.0 * $k / $count - 1)}]
        set value [magnitude $model $f]
        if {$value > $best} {
            set best $value
            set peak_at $f
        }
    }
    set step [expr {10 ** (2.0 / $count)}]
    set low [expr {$peak_at / $step}]
    set high [expr {$peak_at * $step}]
    set ratio [expr {(sqrt(5.0) - 1) / 2}]
    for {set k 0} {$k < 60} {incr k} {
        set a [expr {$high - $ratio * ($high - $low)}]
        set b [expr {$low + $ratio * ($high - $low)}]
        if {[magnitude $model $a] > [magnitude $model $b]} {
            set high $b
        } else {
            set low $a
        }
    }
    set peak_at [expr {($low + $high) / 2}]
    set peak [magnitude $model $peak_at]

    set edge [expr {$peak / sqrt(2.0)}]
    set lower [edge $model $peak_at [expr {$peak_at / 10}] $edge]
    set upper [edge $model $peak_at [expr {$peak_at * 10}] $edge]
    set f0 [expr {sqrt($lower * $upper)}]

    set result [dict create f0 $f0 q [expr {$f0 / ($upper - $lower)}] \
        gain $peak gain_db [expr {20 * log10($peak)}] peak $peak_at]
    if {$phases} {
        set centre [phase $model $peak_at]
        set minus [edge_phase $model $peak_at [expr {$peak_at / 10}] [expr {$centre + $pi / 4}]]
        set plus [edge_phase $model $peak_at [expr {$peak_at * 10}] [expr {$centre - $pi / 4}]]
        dict set result q_phase [expr {sqrt($minus * $plus) / ($plus - $minus)}]
    }
    return $result
}

# frequency between inside and outside where the magnitude falls to edge
proc gadsize::biquad::edge {model inside outside edge} {
    if {[magnitude $model $outside] > $edge} {
        error "gadsize: the response does not fall 3 dB within a decade of its peak"
    }
    for {set k 0} {$k < 60} {incr k} {
        set middle [expr {sqrt($inside * $outside)}]
        if {[magnitude $model $middle] > $edge} {
            set inside $middle
        } else {
            set outside $middle
        }
    }
    return [expr {sqrt($inside * $outside)}]
}

# frequency between inside and outside where the phase passes target
proc gadsize::biquad::edge_phase {model inside outside target} {
    variable pi
    set sense [expr {[wrap [expr {[phase $model $inside] - $target}]] > 0 ? 1 : -1}]
    if {[wrap [expr {[phase $model $outside] - $target}]] * $sense > 0} {
        error "gadsize: the phase does not pass 45 degrees within a decade of the peak"
    }
    for {set k 0} {$k < 60} {incr k} {
        set middle [expr {sqrt($inside * $outside)}]
        if {[wrap [expr {[phase $model $middle] - $target}]] * $sense > 0} {
            set inside $middle
        } else {
            set outside $middle
        }
    }
    return [expr {sqrt($inside * $outside)}]
}

proc gadsize::biquad::wrap {angle} {
    variable pi
    return [expr {atan2(sin($angle), cos($angle))}]
}

# The ideal biquad of the spec at the mid code: equal nodes of Cint, no
# delay, no output conductance, Gmh = gmh_ratio Gmf/Q, Gmq = Gmh - Gmf/Q
# and Gmg = H0 Gmf/Q
proc gadsize::biquad::ideal {spec} {
    set gmf [gmf $spec]
    set damping [expr {$gmf / [dict get $spec q]}]
    set gmh [expr {[dict get $spec gmh_ratio] * $damping}]
    set cint [dict get $spec cint]
    return [dict create \
        gmg [dict create gm [expr {[dict get $spec gain] * $damping}] tau 0] \
        gmh [dict create gm $gmh tau 0] gmq [dict create gm [expr {$gmh - $damping}] tau 0] \
        gmf1 [dict create gm $gmf tau 0] gmf2 [dict create gm $gmf tau 0] \
        bp [dict create c $cint g 0] lp [dict create c $cint g 0]]
}

# Cells of the filter

# spec of a cell of transconductance gm, from the Gmf cell's spec: the same
# Gm per tail current and swing, an output conductance budget in proportion
# (a quarter of Gmf's at least), and a loose lag. A fixed cell's lag adds a
# susceptance to the bandpass node, which the bank absorbs, and the node
# model carries it; a tuned cell's lag is held by tune_lag.
proc gadsize::biquad::cell_spec {base gm} {
    set ratio [expr {$gm / [dict get $base gm]}]
    dict set base gm $gm
    dict set base itail [expr {[dict get $base itail] * $ratio}]
    dict set base gout_max [expr {[dict get $base gout_max] * max($ratio, 0.25)}]
    dict set base lag_max 20e-3
    return $base
}

# Figures of one cell at one corner from its evaluation, per instance:
# Gm, its delay at the spec's frequency, the differential output
# conductance, and each side's input and output capacitance. The input
# sees cgd and the part of cgs that the source does not follow.
proc gadsize::biquad::cell_figures {evaluation frequency {outputs 1}} {
    variable pi
    set rest [dict get $evaluation rest]
    set pair [dict get $rest pair]
    set ys [expr {2.0 / [dict get $evaluation rs] + [dict get $rest tail gds]}]
    set follow [expr {([dict get $pair gm] + [dict get $pair gmb]) / ($ys + [dict get $pair gm] + [dict get $pair gmb])}]
    set cin [expr {[dict get $pair cgd] + [dict get $pair cgs] * (1 - $follow)}]
    set cout [expr {$outputs * [dict get $rest ncascode cdd] + [dict get $rest pcascode cdd]}]
    return [dict create gm [dict get $evaluation gm] tau [expr {[dict get $evaluation lag] / (2 * $pi * $frequency)}] \
        gout [dict get $evaluation gout] cin $cin cout $cout idd [dict get $evaluation idd] \
        margin [lindex [gadsize::size::least_margin [dict create x [dict get $evaluation margins]]] 2]]
}

# figures of a cell scaled from another, for the first guess of the node
proc gadsize::biquad::scaled {figures ratio} {
    foreach key {gm gout cin cout idd} {
        dict set figures $key [expr {[dict get $figures $key] * $ratio}]
    }
    return $figures
}

# The transconductors and nodes of the filter at one corner, Q code, bank
# side capacitance (or a sized bank and its fcal code) and output load.
# cells holds, per corner, the figures of gmf, unit, gmg, qtune and gtune,
# each with the correction that its bench gave where it has one. Gmq is
# the fixed units in parallel with gmq_tune at the code, and Gmg is gmg
# with gmg_tune at the code, crossed, each tuned cell with its own Gm at f0.
proc gadsize::biquad::model_at {spec cells corner code bank load} {
    variable pi
    set w [expr {2 * $pi * [dict get $spec f0]}]
    set fixed [dict get $spec fixed_units]
    set at [dict get $cells $corner]
    set unit [corrected [dict get $at unit] $w]
    set gmg [corrected [dict get $at gmg] $w]
    set gmf [corrected [dict get $at gmf] $w]
    lassign [tuned_at [dict get $at qtune] $code $fixed $w] q_gm q_gout
    lassign [tuned_at [dict get $at gtune] $code $fixed $w] g_gm g_gout
    set ratio [dict get $spec gmh_ratio]
    set fixed_units [expr {$ratio - 1}]

    set model [dict create \
        gmf1 [dict create gm [dict get $gmf gm] tau [dict get $gmf tau]] \
        gmf2 [dict create gm [dict get $gmf gm] tau [dict get $gmf tau]] \
        gmh [dict create gm [expr {$ratio * [dict get $unit gm]}] tau [dict get $unit tau]] \
        gmq [dict create parts [list [dict create gm [expr {$fixed_units * [dict get $unit gm]}] tau [dict get $unit tau]] \
            [as_delay $q_gm $w]]] \
        gmg [dict create parts [list [dict create gm [dict get $gmg gm] tau [dict get $gmg tau]] \
            [as_delay [multiply {-1 0} $g_gm] $w]]]]

    # each side of each node
    lassign [bank_side $bank $corner [dict get $spec f0]] bank_c bank_g
    set units_on_bp [expr {$ratio + $fixed_units}]
    set bp_c [expr {$load + [dict get $spec wiring] + $bank_c \
        + $units_on_bp * ([dict get $unit cout] + [dict get $unit cin]) \
        + [dict get $at qtune cout] + [dict get $at qtune cin] + [dict get $at gtune cout] \
        + [dict get $gmg cout] + [dict get $gmf cout] + [dict get $gmf cin]}]
    set bp_g [expr {$units_on_bp * [dict get $unit gout] + $q_gout + $g_gout \
        + [dict get $gmg gout] + [dict get $gmf gout] + $bank_g / 2.0}]
    set lp_c [expr {[lindex [dict get $spec load] 1] / 2.0 + [dict get $spec wiring] + $bank_c \
        + [dict get $gmf cout] + [dict get $gmf cin]}]
    set lp_g [expr {[dict get $gmf gout] + $bank_g / 2.0}]
    dict set model bp [dict create c [expr {$bp_c / 2.0}] g $bp_g]
    dict set model lp [dict create c [expr {$lp_c / 2.0}] g $lp_g]
    return $model
}

# Capacitance and conductance of one bank side at f: a plain number is an
# ideal capacitance; a sized bank is {bank DESIGN code CODE}.
proc gadsize::biquad::bank_side {bank corner f} {
    variable pi
    if {[string is double -strict $bank]} {
        return [list $bank 0.0]
    }
    set w [expr {2 * $pi * $f}]
    set code [dict get $bank code]
    set at [dict get $bank design corners $corner]
    set y [list 0.0 [expr {$w * [dict get $at fixed]}]]
    foreach k {0 1 2 3 4} branch [dict get $at branches] {
        lassign $branch c r cj goff
        set series [list 0.0 [expr {-1.0 / ($w * $c)}]]
        if {($code >> $k) & 1} {
            set z [add [list $r 0.0] $series]
        } else {
            set z [add [divide {1 0} [list $goff [expr {$w * $cj}]]] $series]
            set y [add $y [list 0.0 [expr {$w * [dict get $at extra_off] * (1 << $k) / 31.0}]]]
        }
        set y [add $y [divide {1 0} $z]]
    }
    return [list [expr {[lindex $y 1] / $w}] [lindex $y 0]]
}

# Halves [low, high] 50 times for the x at which the figure that script
# returns for x meets goal; the figure must fall as x rises.
proc gadsize::biquad::solve {low high goal script} {
    set at_low [uplevel 1 [list apply [list x $script ::gadsize::biquad] $low]]
    set at_high [uplevel 1 [list apply [list x $script ::gadsize::biquad] $high]]
    if {!($at_low >= $goal && $at_high <= $goal)} {
        error [format "gadsize: %g is not between %g and %g over %g to %g" $goal $at_low $at_high $low $high]
    }
    for {set k 0} {$k < 50} {incr k} {
        set middle [expr {($low + $high) / 2.0}]
        if {[uplevel 1 [list apply [list x $script ::gadsize::biquad] $middle]] > $goal} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}

# Side capacitance of an ideal bank that puts f0 on the spec's at one
# corner, Q code and load
proc gadsize::biquad::bank_need {spec cells corner code load} {
    set cint [dict get $spec cint]
    return [solve [expr {0.5 * $cint}] [expr {8 * $cint}] [dict get $spec f0] {
        upvar spec spec cells cells corner corner code code load load
        dict get [measure [model_at $spec $cells $corner $code $x $load] 0] f0
    }]
}

# Targets at tt with the bank at its need and the load at the middle of its
# range: the unit that puts Q(16) on q, the tuned unit step that puts Q(0)
# on q_low, and Gmg at code 16 for the gain. Returns the cells with the
# targets set on their tt figures, and the targets.
proc gadsize::biquad::targets {spec cells} {
    set units [expr {[dict get $spec fixed_units] + 31}]
    lassign [dict get $spec load] least most
    set load [expr {($least + $most) / 2.0}]
    set damping [expr {[gmf $spec] / [dict get $spec q]}]
    for {set round 0} {$round < 3} {incr round} {
        set need [bank_need $spec $cells tt 16 $load]
        set unit [solve [expr {0.2 * $damping}] [expr {4 * $damping}] [dict get $spec q] {
            upvar spec spec cells cells need need load load
            dict set cells tt unit gm $x
            dict get [measure [model_at $spec $cells tt 16 $need $load] 0] q
        }]
        dict set cells tt unit gm $unit
        set step [solve [expr {0.001 * $damping * $units}] [expr {$damping * $units}] [dict get $spec q_low] {
            upvar spec spec cells cells need need load load
            dict set cells tt qtune gm $x
            dict get [measure [model_at $spec $cells tt 0 $need $load] 0] q
        }]
        dict set cells tt qtune gm $step
        dict set cells tt gtune gm [expr {[dict get $spec gain] * $step}]
        set gain [solve [expr {0.2 * [dict get $spec gain] * $damping}] [expr {4 * [dict get $spec gain] * $damping}] \
            [expr {-[dict get $spec gain]}] {
            upvar spec spec cells cells need need load load
            dict set cells tt gmg gm $x
            expr {-[dict get [measure [model_at $spec $cells tt 16 $need $load] 0] gain]}
        }]
        dict set cells tt gmg gm $gain
    }
    return $cells
}

# A device of the Gmf cell scaled by ratio in width, at the same length
# and current density. Finger counts round to the nearest (even for the
# pair), and the finger width takes up the rest on a 10 nm grid.
proc gadsize::biquad::scale_device {device ratio {even 0}} {
    set total [expr {[dict get $device w] * [dict get $device nf] * $ratio}]
    set nf [expr {$even ? max(2, 2 * round([dict get $device nf] * $ratio / 2.0)) \
        : max(1, round([dict get $device nf] * $ratio))}]
    set narrowest [dict get $::kit::sizing narrowest]
    while {$nf > ($even ? 2 : 1) && $total / $nf < $narrowest} {
        incr nf [expr {$even ? -2 : -1}]
    }
    set w [expr {max($narrowest, round(100.0 * $total / $nf) / 100.0)}]
    return [dict replace $device w $w nf $nf]
}

# The Gmf cell scaled to another Gm: every device at its current density,
# so the bias voltages and margins stay those of the Gmf cell and one bias
# serves both, Rs set again for the target and the MIM across it scaled
# in area down to the kit's smallest square
proc gadsize::biquad::scale_cell {kit gmf_design spec {longer 1}} {
    set ratio [expr {[dict get $spec gm] / (1e-6 * [dict get $gmf_design target gm_us])}]
    set design [dict create variant [dict get $gmf_design variant] devices {}]
    dict for {role device} [dict get $gmf_design devices] {
        switch -- [dict get $device type] {
            nmos - pmos {
                dict set design devices $role [lengthen $kit $role $device $ratio $longer]
            }
            default { dict set design devices $role $device }
        }
    }
    set side [expr {max([lindex [dict get $::kit::sizing mim_side] 0], \
        round(100.0 * [dict get $gmf_design devices cs w] * sqrt($ratio)) / 100.0)}]
    dict set design devices cs [dict create type mim w $side l $side]
    set bench [dict get $gmf_design bench]
    foreach key {iside itail iload} {
        dict set bench $key [expr {[dict get $bench $key] * $ratio}]
    }
    dict set design bench $bench
    dict set spec itail [dict get $bench itail]
    return [fit_resistor $kit $design $spec]
}

# Rs for the spec's Gm, found again from the operating point that each Rs
# gives, because the share of the drain current that reaches the output
# depends on Rs
proc gadsize::biquad::fit_resistor {kit design spec} {
    for {set k 0} {$k < 3} {incr k} {
        dict set design devices rs [gadsize::size::resistor_for $kit $spec \
            [gadsize::size::evaluate $kit $design tt $spec]]
    }
    return $design
}

# A device scaled by ratio in width; a device of one of roles is drawn
# longer times as long, at its width over length
proc gadsize::biquad::lengthen {kit role device ratio longer {roles {load pcascode ncascode sink}}} {
    set scale $ratio
    if {$longer > 1 && $role in $roles} {
        set l [longer_length $kit [dict get $device type] [expr {$longer * [dict get $device l]}]]
        set scale [expr {$ratio * $l / [dict get $device l]}]
        dict set device l $l
    }
    return [scale_device $device $scale [expr {$role eq "pair"}]]
}

# the table's least length at or above l
proc gadsize::biquad::longer_length {kit type l} {
    foreach length [dict get [gadsize::lut::table $kit $type tt] grid l_um] {
        if {$length >= $l - 1e-9} {
            return $length
        }
    }
    error "gadsize: the $type table of $kit has no length of $l um or more"
}

# A tuned cell of full-scale transconductance gm_full (every segment
# straight): the Gmf cell's tails, loads and cascodes scaled by a current
# ratio, and a pair of equal unit fingers whose area keeps the mismatch of
# each unit's share of the current, (gm/ID) A_VT / sqrt(W L), within
# limit. The current ratio starts at that of Gm and rises in steps where
# no unit fits or the stack does not close.
proc gadsize::biquad::tuned_cell {kit gmf_design spec units limit {longer 1} {fold_least 0}} {
    set avt [dict get $::kit::mismatch nmos avt]
    set narrowest [dict get $::kit::sizing narrowest]
    set vdd [dict get [gadsize::corner $kit tt] vdd]
    set vsb [expr {0.17 * $vdd}]
    set gm_full [dict get $spec gm]
    set gmf_gm [expr {1e-6 * [dict get $gmf_design target gm_us]}]
    dict set spec rs_width [tcl::mathfunc::min {*}$::kit::lut_resistor_widths]
    dict set spec degeneration {1.5 5.0}
    set bench [dict get $gmf_design bench]
    set common_mode [gadsize::size::common_mode $kit tt [dict get $gmf_design devices pair] \
        [dict get $bench itail] [dict get $bench allowance]]
    set reasons {}
    foreach {common factor} {shared 1 shared 1.5 shared 2 shared 3 own 1 own 1.5 own 2 own 3 own 4} {
        set ratio [expr {$factor * $gm_full / $gmf_gm}]
        set current [expr {$ratio * [dict get $gmf_design bench itail]}]
        dict set spec itail $current
        foreach l [gadsize::size::lengths $kit nmos [dict get $::kit::sizing pair_longest]] {
            foreach n {1.5 2.0 3.0 4.0} {
                if {[catch {unit_pair $kit $spec $l $n $vsb $units} pair]} {
                    continue
                }
                set gmid [dict get $pair gmid]
                set pair [dict remove $pair gmid]
                set unit_w [dict get $pair w]
                if {$unit_w < $narrowest} {
                    lappend reasons "unit narrower than $narrowest um"
                    continue
                }
                if {$gmid * $avt / sqrt($unit_w * $l) > $limit} {
                    lappend reasons "unit mismatch over the limit"
                    continue
                }
                set design [tuned_base $kit $gmf_design $current $longer $fold_least]
                set folded [expr {[dict get $design variant] eq "folded"}]
                set cascode [dict get $design devices ncascode]
                set cascode_w [expr {max($narrowest, round(100.0 * [gadsize::size::width $cascode] / $units) / 100.0)}]
                dict set design devices pair $pair

                # The common mode is the Gmf cell's, which the filter's
                # nodes share, and the steering cascodes' gate is balanced
                # against the pair, since they run at another density than
                # the Gmf cell's. Where no shared design closes, the cell
                # gets a common mode of its own.
                set allowance [dict get $bench allowance]
                for {set k 0} {$k < 4} {incr k} {
                    set vgs [expr {[gadsize::size::common_mode $kit tt $pair [dict get $design bench itail] \
                        $allowance] - $allowance}]
                    set allowance [expr {$common_mode - $vgs}]
                }
                dict set design bench allowance [expr {round(1e3 * $allowance) / 1e3}]
                foreach cascode_l [gadsize::size::lengths $kit nmos] {
                    if {$cascode_l < [dict get $cascode l] || ($folded && $cascode_l > [dict get $cascode l])} {
                        continue
                    }
                    if {!$folded} {
                        dict set design devices ncascode [dict replace $cascode w $cascode_w l $cascode_l nf $units]
                    }
                    if {[catch {
                        if {$common eq "shared"} {
                            set design [balance_cascode $kit $design $spec]
                        } else {
                            set design [gadsize::size::balance $kit $design $spec]
                        }
                        set design [fit_resistor $kit $design $spec]
                        set evaluations [gadsize::size::evaluate_all $kit $design $spec]
                    } message]} {
                        lappend reasons $message
                        continue
                    }
                    set failed [gadsize::size::shortfalls $spec $evaluations]
                    if {[llength $failed] == 0} {
                        return [list $design $evaluations $spec]
                    }
                    lappend reasons {*}$failed
                }
            }
        }
    }
    error "gadsize: no tuned cell of [format %.2f [expr {1e6 * $gm_full}]] uS closes on $kit\
        ([join [lrange [lsort -unique $reasons] 0 3] {; }])"
}

# The cascoded cell around a tuned pair, from the Gmf cell's devices at
# their current densities for a tail current of current. A folded Gmf cell
# gives its cascodes, which carry the folded current there, and its loads;
# the folded current is the Gmf cell's share or fold_least, whichever is
# more, because the fold nodes carry the wiring of every segment and their
# pole is the PMOS cascode's gm over it. Loads and PMOS cascodes are drawn
# longer times as long.
proc gadsize::biquad::tuned_base {kit gmf_design current {longer 1} {fold_least 0}} {
    set bench [dict get $gmf_design bench]
    set devices [dict get $gmf_design devices]
    set itail [dict get $bench itail]
    set iload [dict get $bench iload]

    # A folded Gmf cell gives a folded tuned cell at its own densities,
    # whose segments are steered between the load nodes by switches.
    if {[dict get $gmf_design variant] eq "folded"} {
        set ratio [expr {$current / $itail}]
        set fold [expr {$iload - $itail}]
        set fold_gain [expr {max(1.0, $fold_least / ($ratio * $fold))}]
        set load_ratio [expr {$ratio * ($itail + $fold_gain * $fold) / $iload}]
        set design [dict create variant folded devices {}]
        dict for {role device} $devices {
            if {[dict get $device type] in {nmos pmos}} {
                switch -- $role {
                    sink - ncascode - pcascode { set scale $fold_gain }
                    load { set scale [expr {$load_ratio / $ratio}] }
                    default { set scale 1.0 }
                }
                dict set design devices $role [lengthen $kit $role $device [expr {$ratio * $scale}] $longer {load pcascode}]
            }
        }
        dict set design devices rs [dict get $devices rs]
        set side [lindex [dict get $::kit::sizing mim_side] 0]
        dict set design devices cs [dict create type mim w $side l $side]
        dict set bench itail [expr {$itail * $ratio}]
        foreach key {iside iload} {
            dict set bench $key [expr {$ratio * ($itail + $fold_gain * $fold)}]
        }
        dict set design bench $bench
        return $design
    }
    set branch [expr {[dict get $gmf_design variant] eq "folded" ? $iload - $itail : $itail}]
    set design [dict create variant cascode devices [dict create \
        tail [scale_device [dict get $devices tail] [expr {$current / $itail}]] \
        load [lengthen $kit load [dict get $devices load] [expr {$current / $iload}] $longer] \
        pcascode [lengthen $kit pcascode [dict get $devices pcascode] [expr {$current / $branch}] $longer] \
        ncascode [scale_device [dict get $devices ncascode] [expr {$current / $branch}]] \
        rs [dict get $devices rs] \
        cs [dict create type mim w [lindex [dict get $::kit::sizing mim_side] 0] l [lindex [dict get $::kit::sizing mim_side] 0]]]]
    set vdd [dict get [gadsize::corner $kit tt] vdd]
    dict set design bench [dict create allowance [dict get $bench allowance] \
        vcn_offset [expr {round(170.0 * $vdd) / 1e3}] replica_load [dict get $bench replica_load] \
        replica_cascode [dict get $bench replica_cascode] iside $current itail $current iload $current]
    return $design
}

# The NMOS cascode gate of a design moved in steps of at most 50 mV until
# the least margins over the corners of the cascode and the device under
# it (the pair, or the folded variant's sink) meet
proc gadsize::biquad::balance_cascode {kit design spec {rounds 6}} {
    set below [expr {[dict get $design variant] eq "folded" ? "sink" : "pair"}]
    for {set k 0} {$k < $rounds} {incr k} {
        set evaluations [gadsize::size::evaluate_all $kit $design $spec]
        set step [expr {0.6 * ([gadsize::size::least_role $evaluations ncascode] \
            - [gadsize::size::least_role $evaluations $below])}]
        set step [expr {max(-0.05, min(0.05, $step))}]
        dict set design bench vcn_offset [expr {round(1e3 * ([dict get $design bench vcn_offset] + $step)) / 1e3}]
    }
    return $design
}

# Pair of the tuned cell at length l and degeneration n: its gm/ID from the
# Gm target, and its width shared by the units on a 10 nm grid
proc gadsize::biquad::unit_pair {kit spec l n vsb units} {
    set current [dict get $spec itail]
    set ratio 0.2
    for {set k 0} {$k < 4} {incr k} {
        set gmid [expr {2.0 * [dict get $spec gm] * (1 + $n * (1 + $ratio)) / $current}]
        set op [gadsize::lut::op $kit nmos tt -l $l -vds 0.2 -vsb $vsb -gmid $gmid]
        set ratio [expr {[gadsize::size::value $op gmb] / [gadsize::size::value $op gm]}]
    }
    set w [expr {round(100.0 * $current / [gadsize::size::value $op idw] / $units) / 100.0}]
    return [dict create type nmos w $w l $l nf $units gmid $gmid]
}

# The roles of the tuned schematic from a sized cascoded design: the pair
# and its cascode split into the fixed segment and the binary ones, and
# the inverters at the kit's narrowest width and shortest length
proc gadsize::biquad::tuned_devices {design fixed} {
    set devices [dict get $design devices]
    set pair [dict get $devices pair]
    set ncascode [dict get $devices ncascode]
    set shortest [dict get $::kit::sizing shortest]
    set narrowest [dict get $::kit::sizing narrowest]
    set result [dict create tail [dict get $devices tail] segf [dict replace $pair nf $fixed]]
    foreach k {0 1 2 3 4} {
        dict set result seg$k [dict replace $pair nf [expr {1 << $k}]]
    }
    if {[dict get $design variant] eq "folded"} {
        set switch [dict create type pmos w [expr {2 * $narrowest}] l $shortest nf 1]
        dict set result steerf [dict replace $switch nf $fixed]
        foreach k {0 1 2 3 4} {
            dict set result steer$k [dict replace $switch nf [expr {1 << $k}]]
        }
        foreach role {pcascode load ncascode sink rs cs} {
            dict set result $role [dict get $devices $role]
        }
    } else {
        dict set result cascf [dict replace $ncascode nf $fixed]
        foreach k {0 1 2 3 4} {
            dict set result casc$k [dict replace $ncascode nf [expr {1 << $k}]]
        }
        foreach role {pcascode load rs cs} {
            dict set result $role [dict get $devices $role]
        }
        dict set result drvn [dict create type nmos w $narrowest l $shortest nf 1]
        dict set result drvp [dict create type pmos w [expr {2 * $narrowest}] l $shortest nf 1]
    }
    dict set result invn [dict create type nmos w $narrowest l $shortest nf 1]
    dict set result invp [dict create type pmos w [expr {2 * $narrowest}] l $shortest nf 1]
    return $result
}

# Capacitor bank

# fcal code that an ideal bank of fixed part fixed, step step and off
# residual rho (the share of a branch left by its off switch's junction)
# needs for a side capacitance need. A corner that needs code 0 or 31 has
# no room left, and fails.
proc gadsize::biquad::bank_code {need fixed step rho} {
    set code [expr {round(($need - $fixed - 31 * $rho * $step) / ((1 - $rho) * $step))}]
    if {$code <= 0 || $code >= 31} {
        error [format "gadsize: the bank needs fcal code %d for %.1f fF a side (fixed %.1f fF, step %.2f fF)" \
            [expr {max(0, min(31, $code))}] [expr {1e15 * $need}] [expr {1e15 * $fixed}] [expr {1e15 * $step}]]
    }
    return $code
}

# side of a MIM square of capacitance c at tt, on a 10 nm grid
proc gadsize::biquad::mim_square {kit c} {
    set densities [dict get $::kit::mim_capacitance typ]
    set area [dict get $densities area]
    set edge [dict get $densities edge]
    set side [expr {(-4 * $edge + sqrt(16 * $edge * $edge + 4 * $area * $c)) / (2 * $area)}]
    set side [expr {round(100.0 * $side) / 100.0}]
    lassign [dict get $::kit::sizing mim_side] smallest largest
    if {$side < $smallest || $side > $largest} {
        error [format "gadsize: a MIM square of %.1f fF has a side of %.2f um, outside %g to %g um" \
            [expr {1e15 * $c}] $side $smallest $largest]
    }
    return $side
}

# MIM capacitance at a corner over that at tt, for a 20 um square
proc gadsize::biquad::mim_scale {kit corner} {
    set square [dict create w 20 l 20]
    return [expr {[gadsize::size::capacitance $kit $corner $square] / [gadsize::size::capacitance $kit tt $square]}]
}

# A switch device of the bank per finger at a corner: on resistance (gate
# at vdd, 25 mV across), and off conductance and drain capacitance (gate
# at 0 V, the source lifted by the table's largest VSB, as the pulled-up
# middle node of a T-switch lifts it)
proc gadsize::biquad::switch_finger {kit corner l} {
    set vdd [dict get [gadsize::corner $kit $corner] vdd]
    set table [gadsize::lut::table $kit nmos $corner]
    set vsb [tcl::mathfunc::max {*}[dict get $table grid vsb_V]]
    set on [gadsize::lut::op $kit nmos $corner -l $l -vds 0.025 -vsb 0 -vgs $vdd]
    set off [gadsize::lut::op $kit nmos $corner -l $l -vds 0.025 -vsb $vsb -vgs 0]
    set junction [gadsize::lut::op $kit nmos $corner -l $l -vds [expr {$vdd / 2.0}] -vsb 0 -vgs 0]
    return [dict create r [expr {1.0 / [gadsize::size::value $on gds]}] \
        goff [gadsize::size::value $off gds] cj [gadsize::size::value $junction cdd]]
}

# MIM squares of a branch: the largest branch is two squares, each the size
# of the next branch's, because one square of its size passes the kits'
# largest MIM side
proc gadsize::biquad::branch_squares {k} {
    return [expr {$k == 4 ? 2 : 1}]
}

# Sizes the bank from the side capacitance that each corner needs: the
# span between the least and the most need leaves bank_margin codes at
# each end, each switch keeps its branch's phase error at f0 within 80 % of
# branch_phase at the worst corner, and the fixed part makes up the rest.
proc gadsize::biquad::bank_for {kit spec needs} {
    variable pi
    set w [expr {2 * $pi * [dict get $spec f0]}]
    set margin [dict get $spec bank_margin]
    set drawn {}
    dict for {corner need} $needs {
        dict set drawn $corner [expr {$need / [mim_scale $kit $corner]}]
    }
    set least [tcl::mathfunc::min {*}[dict values $drawn]]
    set most [tcl::mathfunc::max {*}[dict values $drawn]]
    set table [gadsize::lut::table $kit nmos tt]
    set finger [dict get $table w_um]
    set l [lindex [dict get $table grid l_um] 0]

    # The drawn bank adds capacitance of its own at every code (extra) and
    # more on its off branches' bottom plates (extra_off at code 0), which
    # the kit table gives from an extracted bank.
    set extra [dict get $::kit::bank_parasitics fixed]
    set extra_off [dict get $::kit::bank_parasitics off]
    set rho 0.0
    set rho_drawn 0.0
    for {set round 0} {$round < 3} {incr round} {
        set step [expr {($most - $least) / ((31 - 2 * $margin) * (1 - $rho))}]
        set fixed [expr {$least - $margin * (1 - $rho) * $step - 31 * $rho * $step - $extra}]
        if {$fixed <= 0} {
            error [format "gadsize: the bank's span of %.0f to %.0f fF a side leaves no fixed part" \
                [expr {1e15 * $least}] [expr {1e15 * $most}]]
        }

        # switches, branch by branch
        set devices {}
        set residual 0.0
        foreach k {0 1 2 3 4} {
            set c [expr {(1 << $k) * $step}]
            set side [mim_square $kit [expr {$c / [branch_squares $k]}]]
            set square [dict create type mim w $side l $side]
            set fingers 1
            dict for {corner unused} $needs {
                set figures [switch_finger $kit $corner $l]
                set r_target [expr {0.8 * [dict get $spec branch_phase] / ($w * [branch_squares $k] \
                    * [gadsize::size::capacitance $kit $corner $square])}]
                set fingers [expr {max($fingers, int(ceil(2 * [dict get $figures r] / $r_target)))}]
            }
            dict set devices c$k $square

            # wider fingers where the table's would pass 48, up to the
            # widest the kit keeps within reach of its substrate taps
            set widest [expr {int([dict get $::kit::sizing switch_widest] / $finger)}]
            set widen [expr {min($widest, int(ceil($fingers / 48.0)))}]
            set fingers [expr {int(ceil(double($fingers) / $widen))}]
            dict set devices sw$k [dict create type nmos w [expr {$widen * $finger}] l $l nf $fingers]
            set cj [expr {$widen * $fingers * [dict get [switch_finger $kit tt $l] cj]}]
            set residual [expr {$residual + $c * $cj / ($c + $cj)}]
        }
        set rho_drawn [expr {$residual / (31 * $step)}]
        set rho [expr {($residual + $extra_off) / (31 * $step)}]
    }

    # Pull-ups. An off switch couples bk to mk through the drain-source
    # capacitance of its drawn fingers, so the pull-up's on-resistance Rp
    # shows at the node as a loss of about (w Cc)^2 Rp. Pull-ups in
    # proportion to their switches give the least total width for a given
    # loss, and the proportion keeps the five within pull_loss at the
    # worst corner.
    set switch_width 0.0
    foreach k {0 1 2 3 4} {
        set switch_width [expr {$switch_width + [dict get $devices sw$k w] * [dict get $devices sw$k nf]}]
    }
    set pull_ohm_um 0.0
    dict for {corner unused} $needs {
        set vdd [dict get [gadsize::corner $kit $corner] vdd]
        set on [gadsize::lut::op $kit pmos $corner -l $l -vds 0.025 -vsb 0 -vgs $vdd]
        set pull_ohm_um [expr {max($pull_ohm_um, [gadsize::size::value $on w_um] / [gadsize::size::value $on gds])}]
    }
    set coupling [dict get $::kit::sizing switch_coupling]
    set share [expr {($w * $coupling) ** 2 * $pull_ohm_um * $switch_width / [dict get $spec pull_loss]}]
    set narrowest [dict get $::kit::sizing narrowest]
    set pull_finger [dict get [gadsize::lut::table $kit pmos tt] w_um]
    foreach k {0 1 2 3 4} {
        set width [expr {max($narrowest, $share * [dict get $devices sw$k w] * [dict get $devices sw$k nf])}]
        set fingers [expr {int(ceil($width / $pull_finger - 1e-9))}]
        set finger_width [expr {max($narrowest, ceil(100.0 * $width / $fingers) / 100.0)}]
        dict set devices pull$k [dict create type pmos w $finger_width l $l nf $fingers]
    }

    set fixed_side [mim_square $kit [expr {$fixed / 4.0}]]
    set ordered [dict create fixed [dict create type mim w $fixed_side l $fixed_side]]
    foreach prefix {c sw pull} {
        foreach k {0 1 2 3 4} {
            dict set ordered $prefix$k [dict get $devices $prefix$k]
        }
    }
    set devices $ordered

    # each corner's capacitances and switches, for the node model
    set corners {}
    foreach corner [dict keys $needs] {
        set figures [switch_finger $kit $corner $l]
        set branches {}
        foreach k {0 1 2 3 4} {
            set nf [expr {[dict get $devices sw$k nf] * [dict get $devices sw$k w] / $finger}]
            lappend branches [list [expr {[branch_squares $k] * [gadsize::size::capacitance $kit $corner [dict get $devices c$k]]}] \
                [expr {2 * [dict get $figures r] / $nf}] [expr {$nf * [dict get $figures cj]}] \
                [expr {$nf * [dict get $figures goff]}]]
        }
        dict set corners $corner [dict create \
            fixed [expr {4 * [gadsize::size::capacitance $kit $corner [dict get $devices fixed]] + $extra}] \
            extra_off $extra_off branches $branches]
    }
    return [dict create devices $devices corners $corners fixed $fixed step $step rho $rho \
        rho_drawn $rho_drawn extra $extra extra_off $extra_off drawn $drawn least $least most $most]
}

# Sizing of the filter

# per-corner figures of a design, for the node model
proc gadsize::biquad::figures_of {kit design spec frequency outputs} {
    set result {}
    foreach evaluation [gadsize::size::evaluate_all $kit $design $spec] {
        dict set result [dict get $evaluation corner] [cell_figures $evaluation $frequency $outputs]
    }
    return $result
}

# Rs of a sized design set again for a new Gm target, and its figures
proc gadsize::biquad::retarget {kit design spec gm frequency outputs} {
    dict set spec gm $gm
    set design [fit_resistor $kit $design $spec]
    return [list $design [figures_of $kit $design $spec $frequency $outputs] $spec]
}

# Sizes the filter's cells for one kit around the Gmf cell that `gadsize
# size KIT` wrote into outdir. Returns a dict of the sized designs, the
# bank, the per-corner figures and the predictions.
proc gadsize::biquad::size {kit spec_path outdir {longer {1 1}}} {
    variable pi
    set spec [read_spec $spec_path]
    gadsize::use_kit $kit
    if {![info exists ::kit::mismatch]} {
        error "gadsize: kits/$kit.tcl has no mismatch coefficients"
    }
    set gmf_path [file join $outdir gm_cell.tcl]
    if {![file exists $gmf_path]} {
        error "gadsize: $gmf_path does not exist; size gm_cell first (bin/gadsize size $kit)"
    }
    set gmf_design [gadsize::read_params $gmf_path]
    if {[dict get $gmf_design kit] ne $kit} {
        error "gadsize: $gmf_path is for kit '[dict get $gmf_design kit]', not '$kit'"
    }
    set base [gadsize::size::read_spec [file join $gadsize::root spec gm_cell.tcl]]
    set gmf [gmf $spec]
    set gmf_target [expr {1e-6 * [dict get $gmf_design target gm_us]}]
    if {abs($gmf_target / $gmf - 1) > 0.01} {
        error [format "gadsize: gm_cell is sized for %.1f uS, not the %.1f uS that f0 and Cint give" \
            [expr {1e6 * $gmf_target}] [expr {1e6 * $gmf}]]
    }
    set frequency [dict get $spec f0]
    set gmf_spec [dict merge $base [dict create swing [dict get $gmf_design target swing] \
        output_swing [dict get $gmf_design target output_swing]]]
    set gmf_figures [figures_of $kit $gmf_design $gmf_spec $frequency 1]

    # first guess: every cell scaled from the Gmf cell
    set damping [expr {$gmf / [dict get $spec q]}]
    set units [expr {[dict get $spec fixed_units] + 31}]
    set cells {}
    dict for {corner figures} $gmf_figures {
        dict set cells $corner [dict create gmf $figures unit [scaled $figures 0.1] gmg [scaled $figures 1.3] \
            qtune [scaled $figures 0.05] gtune [scaled $figures 0.6]]
    }
    set cells [targets $spec $cells]

    # cells sized for the targets at tt, at the Gmf cell's bias
    set gm_of [cell_targets $cells]
    set specs {}
    foreach name {unit gmg qtune gtune} {
        dict set specs $name [cell_spec $gmf_spec [dict get $gm_of $name]]
    }
    lassign $longer fixed_longer tuned_longer
    set unit_design [scale_cell $kit $gmf_design [dict get $specs unit] $fixed_longer]
    set gmg_design [scale_cell $kit $gmf_design [dict get $specs gmg] $fixed_longer]
    set limit [expr {1.0 / ([dict get $spec step_sigmas] * sqrt(15.5))}]
    set fold [dict get $spec tune_fold_least]
    lassign [tuned_cell $kit $gmf_design [dict get $specs qtune] $units $limit $tuned_longer $fold] \
        qtune_design unused qtune_spec
    lassign [tuned_cell $kit $gmf_design [dict get $specs gtune] $units $limit $tuned_longer $fold] \
        gtune_design unused gtune_spec
    dict set specs qtune $qtune_spec
    dict set specs gtune $gtune_spec

    # targets again with the sized cells' figures, and Rs set for them
    set designs [dict create unit $unit_design gmg $gmg_design qtune $qtune_design gtune $gtune_design]
    set outputs [dict create unit 1 gmg 1 qtune 2 gtune 2]
    lassign [retarget_rounds $kit $spec $gmf_figures $designs $specs $frequency $outputs {}] designs specs cells

    # The benches only raise the tables' output conductances, so a node
    # whose tables already spread too far goes no further.
    node_spread $spec $cells

    # The tuned cells' lead capacitors and every cell's bench at every
    # corner, in a folder beside the parameter files, and the targets once
    # more with the benches' corrections
    set workdir [file join $outdir .cells]
    file delete -force $workdir
    set fixed [dict get $spec fixed_units]
    foreach name {qtune gtune} {
        dict set designs $name [lead_capacitor $kit $name [dict get $designs $name] [dict get $specs $name] \
            $fixed $workdir]
    }
    set views [dict create gmf $gmf_design]
    dict for {name design} $designs {
        dict set views $name [cell_view $kit $name $design [dict get $specs $name] $fixed]
    }
    set cells [assemble $kit $gmf_figures $designs $specs $frequency $outputs]
    set measured [measure_cells $kit $views $workdir]
    check_phases $spec $measured
    set corrections [corrections $spec $cells $measured]
    lassign [retarget_rounds $kit $spec $gmf_figures $designs $specs $frequency $outputs $corrections 1] \
        designs specs
    set cells [assemble $kit $gmf_figures $designs $specs $frequency $outputs $corrections]

    # the bank, from each corner's need at code 16 and the most load
    set most [lindex [dict get $spec load] 1]
    set needs {}
    foreach corner [dict keys $cells] {
        dict set needs $corner [bank_need $spec $cells $corner 16 $most]
    }
    set bank [bank_for $kit $spec $needs]
    dict for {corner need} [dict get $bank drawn] {
        bank_code $need [expr {[dict get $bank fixed] + [dict get $bank extra]}] [dict get $bank step] [dict get $bank rho]
    }

    return [dict create spec $spec designs $designs specs $specs cells $cells bank $bank longer $longer \
        gmf_design $gmf_design predictions [predict $spec $cells $bank]]
}

# Two rounds of the targets from the cells' figures (with the benches'
# corrections, if any) and of each cell's Rs set for its target. With
# follow set, a tuned cell's lead capacitor follows its Rs. Returns the
# designs, their specs and the cells' figures that the last targets set.
proc gadsize::biquad::retarget_rounds {kit spec gmf_figures designs specs frequency outputs corrections
        {follow 0}} {
    for {set round 0} {$round < 2} {incr round} {
        set cells [assemble $kit $gmf_figures $designs $specs $frequency $outputs $corrections]
        set cells [targets $spec $cells]
        set gm_of [cell_targets $cells]
        dict for {name design} $designs {
            lassign [retarget $kit $design [dict get $specs $name] [dict get $gm_of $name] $frequency \
                [dict get $outputs $name]] retargeted unused cell_spec
            if {$follow && $name in {qtune gtune}} {
                set retargeted [keep_zero $kit $design $retargeted]
            }
            dict set designs $name $retargeted
            dict set specs $name $cell_spec
        }
    }
    return [list $designs $specs $cells]
}

# Gm targets of the cells from the tt figures that targets set
proc gadsize::biquad::cell_targets {cells} {
    set result {}
    foreach name {unit gmg qtune gtune} {
        dict set result $name [dict get $cells tt $name gm]
    }
    return $result
}

# the cells' figures at every corner, each with its bench's correction
# where corrections has one
proc gadsize::biquad::assemble {kit gmf_figures designs specs frequency outputs {corrections {}}} {
    set cells {}
    dict for {corner figures} $gmf_figures {
        dict set cells $corner gmf $figures
    }
    dict for {name design} $designs {
        dict for {corner figures} [figures_of $kit $design [dict get $specs $name] $frequency \
                [dict get $outputs $name]] {
            dict set cells $corner $name $figures
        }
    }
    dict for {corner at} $corrections {
        dict for {name correction} $at {
            dict set cells $corner $name correction $correction
        }
    }
    return $cells
}

# index of the f0 nearest target; a tie keeps the lower code
proc gadsize::biquad::nearest_code {f0s target} {
    if {[llength $f0s] == 0} {
        error "gadsize: no f0 to pick a code from"
    }
    set best 0
    for {set code 1} {$code < [llength $f0s]} {incr code} {
        if {abs([lindex $f0s $code] - $target) < abs([lindex $f0s $best] - $target)} {
            set best $code
        }
    }
    return $best
}

# the reading of a and b further from target; a tie gives a
proc gadsize::biquad::furthest {a b target} {
    return [expr {abs($a - $target) >= abs($b - $target) ? $a : $b}]
}

# Every corner: fcal calibrated at Q code 16 with the most load (the code
# whose f0 is nearest the spec's), f0 before (fcal 16) and after, Q at code
# 16 with the least and the most load, and Q and gain at every code.
proc gadsize::biquad::predict {spec cells bank} {
    lassign [dict get $spec load] least most
    set result {}
    foreach corner [dict keys $cells] {
        set f0s {}
        for {set fcal 0} {$fcal < 32} {incr fcal} {
            set model [model_at $spec $cells $corner 16 [dict create design $bank code $fcal] $most]
            lappend f0s [dict get [measure $model 0] f0]
        }
        set raw [lindex $f0s 16]
        set fcal [nearest_code $f0s [dict get $spec f0]]
        set f0 [lindex $f0s $fcal]
        set side [dict create design $bank code $fcal]
        set codes {}
        for {set code 0} {$code < 32} {incr code} {
            lappend codes [measure [model_at $spec $cells $corner $code $side $most] [expr {$code == 16}]]
        }
        set unloaded [measure [model_at $spec $cells $corner 16 $side $least] 0]
        set qs [lmap figures $codes {dict get $figures q}]
        set gains [lmap figures $codes {dict get $figures gain_db}]
        set monotonic 1
        for {set code 1} {$code < 32} {incr code} {
            if {[lindex $qs $code] <= [lindex $qs [expr {$code - 1}]]} {
                set monotonic 0
            }
        }
        set q16 [dict get [lindex $codes 16] q]
        set q_unloaded [dict get $unloaded q]
        set furthest [furthest $q16 $q_unloaded [dict get $spec q]]
        dict set result $corner [dict create fcal $fcal f0_raw $raw f0 $f0 q_mid $furthest q16 $q16 \
            q16_unloaded $q_unloaded q_phase [dict get [lindex $codes 16] q_phase] \
            q0 [lindex $qs 0] q31 [lindex $qs 31] gain_min [tcl::mathfunc::min {*}$gains] \
            gain_max [tcl::mathfunc::max {*}$gains] monotonic $monotonic qs $qs gains $gains \
            bp_g [dict get [model_at $spec $cells $corner 16 $side $most] bp g]]
    }
    return $result
}

# Views

# the parameter designs of the cells, by cell name
proc gadsize::biquad::cell_designs {kit result} {
    set spec [dict get $result spec]
    set designs [dict get $result designs]
    set specs [dict get $result specs]
    set fixed [dict get $spec fixed_units]
    set views {}
    foreach name {unit gmg qtune gtune} {
        set view [cell_view $kit $name [dict get $designs $name] [dict get $specs $name] $fixed]
        dict set views [dict get $view cell] $view
    }
    set bank [dict get $result bank]
    dict set views bank [dict create kit $kit cell bank variant bank devices [dict get $bank devices] \
        bench [dict create step_ff [expr {1e15 * [dict get $bank step]}] fixed_ff [expr {1e15 * [dict get $bank fixed]}] \
            residual [dict get $bank rho]] \
        target [dict create least_ff [expr {1e15 * [dict get $bank least]}] most_ff [expr {1e15 * [dict get $bank most]}]]]
    return $views
}

proc gadsize::biquad::report_text {kit result command} {
    set spec [dict get $result spec]
    set cells [dict get $result cells]
    set predictions [dict get $result predictions]
    set bank [dict get $result bank]
    set lines [list "if_biquad for $kit: written by $command, do not edit" ""]

    # targets at tt
    set gmf [gmf $spec]
    lappend lines [format "Gmf %.1f uS (Cint %.2f pF, f0 %.1f MHz); Gmf/Q %.2f uS" [expr {1e6 * $gmf}] \
        [expr {1e12 * [dict get $spec cint]}] [expr {1e-6 * [dict get $spec f0]}] \
        [expr {1e6 * $gmf / [dict get $spec q]}]]
    set units [expr {[dict get $spec fixed_units] + 31}]
    set unit [dict get $cells tt unit gm]
    set qtune [dict get $cells tt qtune gm]
    set gtune [dict get $cells tt gtune gm]
    set ratio [dict get $spec gmh_ratio]
    lappend lines [format "Gmh %.2f uS (%d units of gm_unit), Gmq %.2f uS fixed (%d units) and %.3f uS per code (gmq_tune)" \
        [expr {1e6 * $ratio * $unit}] $ratio [expr {1e6 * ($ratio - 1) * $unit}] [expr {$ratio - 1}] \
        [expr {2e6 * $qtune / $units}]]
    lappend lines [format "Gmg %.2f uS fixed (gmg) and %.3f uS per code, by the complement (gmg_tune, outputs crossed)" \
        [expr {1e6 * [dict get $cells tt gmg gm]}] [expr {2e6 * $gtune / $units}]]
    lappend lines "tuned cells: $units units each, [dict get $spec fixed_units] fixed and 31 steered"
    lassign [dict get $result longer] fixed_longer tuned_longer
    if {$fixed_longer > 1} {
        lappend lines "gm_unit and gmg: loads, cascodes and sinks $fixed_longer times longer than the Gmf cell's,\
            for the spread of the node's conductance"
    }
    if {$tuned_longer > 1} {
        lappend lines "gmq_tune and gmg_tune: loads and PMOS cascodes $tuned_longer times longer than the Gmf cell's"
    }
    lappend lines ""

    # cells
    lappend lines "cells at tt from the tables:"
    lappend lines [format "%-9s %9s %9s %9s %9s %9s  %s" cell "Gm uS" "gout uS" "lag mrad" "idd uA" "margin mV" "worst corner of the margin"]
    set idd 0.0
    foreach {name cell count} [list gmf gm_cell 2 unit gm_unit [expr {2 * $ratio - 1}] gmg gmg 1 qtune gmq_tune 1 gtune gmg_tune 1] {
        set least ""
        dict for {corner at} $cells {
            set margin [dict get $at $name margin]
            if {$least eq "" || $margin < [lindex $least 0]} {
                set least [list $margin $corner]
            }
        }
        set tt [dict get $cells tt $name]
        set idd [expr {$idd + $count * [dict get $tt idd]}]
        lappend lines [format "%-9s %9.3f %9.4f %9.3f %9.1f %9.1f  %s (%d in the filter)" $cell [expr {1e6 * [dict get $tt gm]}] \
            [expr {1e6 * [dict get $tt gout]}] [expr {2e3 * acos(-1) * [dict get $spec f0] * [dict get $tt tau]}] \
            [expr {1e6 * [dict get $tt idd]}] [expr {1e3 * [lindex $least 0]}] [lindex $least 1] $count]
    }
    lappend lines [format "supply current of the cells: %.3f mA at tt (budget %.2f mA with the CM loops and bias)" \
        [expr {1e3 * $idd}] [expr {1e3 * [dict get $spec current]}]] ""

    # the node model's cells, with their benches' corrections
    set w [expr {2 * acos(-1) * [dict get $spec f0]}]
    set fixed [dict get $spec fixed_units]
    lappend lines "cells in the node model at f0, tables corrected by the cell benches (tuned cells at codes 0, 16 and 31,"
    lappend lines "on the schematic, and the phase of the drawn step with the kit table's lag of the drawing):"
    lappend lines [format "%-9s %-8s %9s %9s %9s %10s %9s %9s %9s %10s" cell corner "re0 uS" "re16 uS" "re31 uS" \
        "phase mrad" "gout0 uS" "gout16 uS" "gout31 uS" "drawn mrad"]
    foreach {name cell} {qtune gmq_tune gtune gmg_tune} {
        dict for {corner at} $cells {
            set values {}
            set gouts {}
            foreach code {0 16 31} {
                lassign [tuned_at [dict get $at $name] $code $fixed $w 1] value gout
                lappend values $value
                lappend gouts [expr {1e6 * $gout}]
            }
            lassign [add [lindex $values 2] [multiply {-1 0} [lindex $values 0]]] real imaginary
            set phase [expr {atan2($imaginary, $real)}]
            lappend lines [format "%-9s %-8s %9.4f %9.4f %9.4f %10.1f %9.4f %9.4f %9.4f %10.1f" $cell $corner \
                {*}[lmap value $values {expr {1e6 * [lindex $value 0]}}] [expr {1e3 * $phase}] {*}$gouts \
                [expr {1e3 * ($phase - [drawn_lag $name])}]]
        }
    }
    lappend lines [format "%-9s %-8s %9s %10s %9s" cell corner "Gm uS" "phase mrad" "gout uS"]
    foreach {name cell} {gmf gm_cell unit gm_unit gmg gmg} {
        dict for {corner at} $cells {
            set figures [corrected [dict get $at $name] $w]
            lappend lines [format "%-9s %-8s %9.4f %10.1f %9.4f" $cell $corner [expr {1e6 * [dict get $figures gm]}] \
                [expr {-1e3 * $w * [dict get $figures tau]}] [expr {1e6 * [dict get $figures gout]}]]
        }
    }
    lappend lines ""

    # bank
    lappend lines [format "bank, each side of each node: fixed %.1f fF (4 squares of %.2f um), step %.2f fF, off residual %.1f %% (%.1f %% from the switches)" \
        [expr {1e15 * [dict get $bank fixed]}] [dict get $bank devices fixed w] [expr {1e15 * [dict get $bank step]}] \
        [expr {100 * [dict get $bank rho]}] [expr {100 * [dict get $bank rho_drawn]}]]
    lappend lines [format "  with the drawn bank's own %.0f fF at every code and %.0f fF more at code 0 (kit table)" \
        [expr {1e15 * [dict get $bank extra]}] [expr {1e15 * [dict get $bank extra_off]}]]
    set branches {}
    foreach k {0 1 2 3 4} {
        lappend branches [format "c%d %.2f um sw %d x %g/%g" $k [dict get $bank devices c$k w] \
            [dict get $bank devices sw$k nf] [dict get $bank devices sw$k w] [dict get $bank devices sw$k l]]
    }
    lappend lines "  [join $branches {, }]"
    lappend lines [format "  need over corners %.1f to %.1f fF a side (MIM at tt), codes %d to %d kept free of the ends" \
        [expr {1e15 * [dict get $bank least]}] [expr {1e15 * [dict get $bank most]}] [dict get $spec bank_margin] \
        [expr {31 - [dict get $spec bank_margin]}]]
    set lowpass [expr {[lindex [dict get $spec load] 1] / 2.0}]
    lappend lines [format "lowpass node: %.0f fF a side to match half the most load (a %.2f um MIM square), Cint %.2f pF" \
        [expr {1e15 * $lowpass}] [mim_square $kit $lowpass] [expr {1e12 * [dict get $spec cint]}]] ""

    # predictions against the specification
    set rows {f0 {f0 1e-6 "%.3f"} q_bw {q_mid 1 "%.2f"} q_phase {q_phase 1 "%.2f"} gain_min {gain_min 1 "%.2f"} \
        gain_max {gain_max 1 "%.2f"} q_low {q0 1 "%.2f"} q_high {q31 1 "%.2f"} q_monotonic {monotonic 1 "%d"}}
    lappend lines [format "%-11s %-14s %s" row limit [join [lmap corner [dict keys $predictions] {format %8s $corner}] ""]]
    dict for {row entry} $rows {
        lassign $entry key scale form
        set limit [gadsize::limit $kit $row]
        set text [join [lmap {bound value} $limit {format "%s %g" $bound $value}] ", "]
        set values [lmap corner [dict keys $predictions] {
            format %8s [format $form [expr {$scale * [dict get $predictions $corner $key]}]]}]
        lappend lines [format "%-11s %-14s %s" $row $text [join $values ""]]
    }
    set extra {f0_raw {untrimmed f0, MHz} fcal {fcal code} q16 {Q(16), most load} q16_unloaded {Q(16), no load}}
    dict for {key label} $extra {
        set values [lmap corner [dict keys $predictions] {
            set value [dict get $predictions $corner $key]
            format %8s [expr {$key eq "f0_raw" ? [format %.3f [expr {1e-6 * $value}]] : ($key eq "fcal" ? $value : [format %.2f $value])}]
        }]
        lappend lines [format "%-26s %s" $label [join $values ""]]
    }
    set values [lmap corner [dict keys $predictions] {format %8.3f [expr {1e6 * [dict get $predictions $corner bp_g]}]}]
    lappend lines [format "%-26s %s" "bandpass node gout, uS" [join $values ""]]
    lappend lines "" "Q is read at code 16 with no load and with the most load, and the reading furthest from [dict get $spec q] is shown;\
        f0, Q at the codes and the gains with the most load after calibration."
    return [join $lines \n]\n
}

# Sizes the filter and writes one parameter file per cell and the report
# into outdir, all or none.
proc gadsize::biquad::write {kit spec_path outdir command} {
    # Where the bandpass node's conductance spreads too far, the output
    # devices of Gmh, Gmq and Gmg are drawn longer, first those of the
    # fixed cells and then the tuned cells' PMOS side, which alone isolates
    # their segments from the output (design review G6). Their lag grows,
    # which the node model carries, while Gmf keeps its short devices.
    set steps {{1 1} {2 2} {2 3} {3 3}}
    foreach longer $steps {
        if {[catch {size $kit $spec_path $outdir $longer} result options]} {
            if {![string match "*spreads*" $result] || $longer eq [lindex $steps end]} {
                return -options $options $result
            }
            continue
        }
        if {![catch {check $kit $result} message] || ![string match "*spreads*" $message]} {
            break
        }
    }
    check $kit $result
    set files {}
    dict for {cell design} [cell_designs $kit $result] {
        lappend files [file join $outdir $cell.tcl] [gadsize::size::params_text $design $command]
    }
    set report [report_text $kit $result $command]
    lappend files [file join $outdir if_biquad.report] $report
    file mkdir $outdir
    gadsize::write_together $files
    return $report
}

# Spread of conductances over the corners and its budget, gout_spread of
# Gmf/Q
proc gadsize::biquad::spread_budget {spec conductances} {
    set spread [expr {[tcl::mathfunc::max {*}$conductances] - [tcl::mathfunc::min {*}$conductances]}]
    return [list $spread [expr {[dict get $spec gout_spread] * [gmf $spec] / [dict get $spec q]}]]
}

# Each cell's output conductance on the bandpass node at code 16 at one
# corner, corrected by its bench where it has one, as text in uS
proc gadsize::biquad::node_cells {spec at} {
    variable pi
    set w [expr {2 * $pi * [dict get $spec f0]}]
    set result {}
    dict for {name figures} $at {
        if {$name in {qtune gtune}} {
            set gout [lindex [tuned_at $figures 16 [dict get $spec fixed_units] $w] 1]
        } else {
            set gout [dict get [corrected $figures $w] gout]
        }
        lappend result [format "%s %.3f" $name [expr {1e6 * $gout}]]
    }
    return [join $result ", "]
}

# Fails where the cells' output conductance on the bandpass node at code
# 16, without the bank, spreads over the corners by more than its budget
proc gadsize::biquad::node_spread {spec cells} {
    set conductances [lmap corner [dict keys $cells] {
        dict get [model_at $spec $cells $corner 16 [dict get $spec cint] 0] bp g
    }]
    lassign [spread_budget $spec $conductances] spread budget
    if {$spread > $budget} {
        error [format "gadsize: the cells' conductance on the bandpass node spreads by %.3f uS over the corners, more than %.3f uS" \
            [expr {1e6 * $spread}] [expr {1e6 * $budget}]]
    }
}

# The budgets that fail the sizing: a corner that needs fcal code 0 or 31,
# a spread of the bandpass node's conductance over the corners above
# gout_spread of Gmf/Q, and a stack margin under the spec's.
proc gadsize::biquad::check {kit result} {
    set spec [dict get $result spec]
    dict for {corner prediction} [dict get $result predictions] {
        set fcal [dict get $prediction fcal]
        if {$fcal <= 0 || $fcal >= 31} {
            error "gadsize: $corner needs fcal code $fcal, at the end of the bank"
        }
    }
    set conductances [lmap prediction [dict values [dict get $result predictions]] {dict get $prediction bp_g}]
    lassign [spread_budget $spec $conductances] spread budget
    if {$spread > $budget} {
        set cells [lmap {corner at} [dict get $result cells] {format "%s %s" $corner [node_cells $spec $at]}]
        error [format "gadsize: the bandpass node's conductance spreads by %.3f uS over the corners, more than %.3f uS (output conductance in uS: %s)" \
            [expr {1e6 * $spread}] [expr {1e6 * $budget}] [join $cells "; "]]
    }
    dict for {corner at} [dict get $result cells] {
        dict for {name figures} $at {
            if {[dict get $figures margin] < [dict get $spec margin]} {
                error [format "gadsize: VDS - VDSAT in %s is %.1f mV at %s" $name [expr {1e3 * [dict get $figures margin]}] $corner]
            }
        }
    }
}

# A tuned cell's parameters as the cascoded or folded design that
# gadsize::size::evaluate reads, its segments joined into one pair (and
# one NMOS cascode), and the spec that goes with it
proc gadsize::biquad::evaluable {params} {
    set devices [dict get $params devices]
    set fingers [tcl::mathop::+ {*}[lmap role {segf seg0 seg1 seg2 seg3 seg4} {dict get $devices $role nf}]]
    set design [dict create bench [dict get $params bench] devices [dict create \
        pair [dict replace [dict get $devices seg0] nf $fingers]]]
    if {[dict get $params variant] eq "tuned_folded"} {
        dict set design variant folded
        foreach role {tail load pcascode ncascode sink rs cs} {
            dict set design devices $role [dict get $devices $role]
        }
    } else {
        dict set design variant cascode
        dict set design devices ncascode [dict replace [dict get $devices casc0] nf $fingers]
        foreach role {tail load pcascode rs cs} {
            dict set design devices $role [dict get $devices $role]
        }
    }
    set target [dict get $params target]
    set spec [dict create gm [expr {1e-6 * [dict get $target gm_us]}] swing [dict get $target swing] \
        output_swing [dict get $target output_swing] frequency 10e6]
    return [list $design $spec]
}
