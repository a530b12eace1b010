namespace eval gadsize::cm_loop {
    variable pi [expr {acos(-1)}]
    variable roles {dda dtail hdiode hmirror gdiode gcascode source scascode}
}

# Common-mode loop of one node. Two NMOS pairs (dda) on their own tails
# (dtail) compare each side of the node with vcm. The node-side drains meet
# at nh, a PMOS diode (hdiode) whose mirror (hmirror, r = its fingers over
# the diode's) feeds ng, and ng carries a cascoded PMOS diode (gdiode under
# gcascode) that the node's sources (source under scascode, k times gdiode)
# mirror. A rise of the node by v takes (1 + r) gm_e v out of ng, so each
# side loses G = k (1 + r) gm_e, less the shares that the conductances on ng
# and at the sources' drains take (k is the sources' gm over the gdiode's),
# and the loop gain is
#
#   T(f) = G / (j w C) * 1 / (1 + j f/p_ng) * (1 + r / (1 + j f/p_nh)) / (1 + r) / (1 + j f/p_s)
#
# with p_ng = g(ng) / C(ng), p_nh = gm(hdiode) / C(nh) on the mirror's
# share and p_s at the sources' drains under scascode. Hdiode, hmirror and
# gdiode run at one current per finger, so ng and nh sit at the same VSG
# and the short mirror is matched in VDS.

# cells on each node and how many of each, their outputs there
proc gadsize::cm_loop::node_cells {spec node} {
    set units [expr {2 * [dict get $spec gmh_ratio] - 1}]
    switch -- $node {
        bp { return [list gm_cell 1 gm_unit $units gmg 1 gmq_tune 1 gmg_tune 1] }
        lp { return {gm_cell 1} }
    }
    error "gadsize: no node '$node'"
}

# cells whose inputs are on each node
proc gadsize::cm_loop::node_inputs {spec node} {
    switch -- $node {
        bp { return [list gm_cell 1 gm_unit [expr {2 * [dict get $spec gmh_ratio] - 1}] gmq_tune 1] }
        lp { return {gm_cell 1} }
    }
    error "gadsize: no node '$node'"
}

# Current each side of a node lacks from its cells' fixed loads, which
# carry load_fraction of their nominal current
proc gadsize::cm_loop::deficit {spec cells node} {
    set total 0.0
    foreach {cell count} [node_cells $spec $node] {
        set total [expr {$total + $count * [dict get $cells $cell bench iload]}]
    }
    return [expr {(1.0 - [dict get $spec load_fraction]) * $total}]
}

# Common-mode capacitance of the cells on one side of a node at tt from the
# tables: the drains of their output devices and the gate-drain part of the
# pairs that read the node (the sources follow a common-mode step).
proc gadsize::cm_loop::cells_capacitance {kit spec cells node} {
    set total 0.0
    foreach {cell count} [node_cells $spec $node] {
        set devices [dict get $cells $cell devices]
        set outputs {pcascode ncascode cascf casc0 casc1 casc2 casc3 casc4}
        foreach role $outputs {
            if {![dict exists $devices $role]} continue
            set device [dict get $devices $role]
            set type [dict get $device type]
            set op [gadsize::lut::op $kit $type tt -l [dict get $device l] -vds 0.4 -vsb 0 -gmid 12]
            set c [expr {[gadsize::size::value $op cdd] * [width $device] / [dict get $op w_um]}]
            set total [expr {$total + $count * $c}]
        }
    }
    foreach {cell count} [node_inputs $spec $node] {
        set devices [dict get $cells $cell devices]
        set pair [expr {[dict exists $devices pair] ? [dict get $devices pair] : [dict get $devices segf]}]
        set fingers [expr {[dict exists $devices pair] ? [dict get $pair nf] :
            [tcl::mathop::+ {*}[lmap role {segf seg0 seg1 seg2 seg3 seg4} {dict get $devices $role nf}]]}]
        set op [gadsize::lut::op $kit nmos tt -l [dict get $pair l] -vds 0.2 -vsb 0.2 -gmid 12]
        set c [expr {[gadsize::size::value $op cgd] * $fingers * [dict get $pair w] / [dict get $op w_um]}]
        set total [expr {$total + $count * $c}]
    }
    return $total
}

# MIM capacitance at a corner over tt
proc gadsize::cm_loop::mim_scale {kit corner} {
    set square [dict create w 20 l 20]
    return [expr {[gadsize::size::capacitance $kit $corner $square] / [gadsize::size::capacitance $kit tt $square]}]
}

# Least and most capacitance of one side of a node without the loop's own:
# the bank at code 0 at the corner of least MIM, no load on the bandpass
# node, and code 31 at the corner of most MIM with the most load. The
# bank's off residual and its drawn parasitics do not scale with the MIM.
proc gadsize::cm_loop::side_range {kit spec cells node} {
    set bank [dict get $cells bank bench]
    set fixed [expr {1e-15 * [dict get $bank fixed_ff]}]
    set step [expr {1e-15 * [dict get $bank step_ff]}]
    set rho [dict get $bank residual]
    set extra [dict get $::kit::bank_parasitics fixed]
    set scales [lmap corner [gadsize::corners $kit] {mim_scale $kit [dict get $corner name]}]
    set least [tcl::mathfunc::min {*}$scales]
    set most [tcl::mathfunc::max {*}$scales]
    set others [expr {[cells_capacitance $kit $spec $cells $node] + [dict get $spec wiring]}]
    lassign [dict get $spec load] load_least load_most
    if {$node eq "lp"} {
        set load_least [expr {$load_most / 2.0}]
        set load_most $load_least
    }
    set low [expr {$least * $fixed + $extra + 31 * $rho * $step + $others + $load_least}]
    set high [expr {$most * ($fixed + 31 * $step) + $extra + $others + $load_most}]
    return [list $low $high]
}

# PMOS of the loop's mirrors and sources: the kit's shortest gate and the
# finger width its models take there
proc gadsize::cm_loop::short_pmos {} {
    return $::kit::short_pmos
}

# a device of a total width in fingers of about finger um, at most the
# kit's most fingers
proc gadsize::cm_loop::device_of {type l total finger} {
    set most [dict get $::kit::sizing max_fingers]
    set narrowest [dict get $::kit::sizing narrowest]
    set nf [expr {max(1, int(round($total / $finger)))}]
    set nf [expr {min($nf, $most)}]
    set w [expr {max($narrowest, round(100.0 * $total / $nf) / 100.0)}]
    return [dict create type $type w $w l $l nf $nf]
}

# The sizes of one loop from its free choices: k, the gdiode's fingers
# (n_g), the hdiode's (n_d, so r = (n_d - n_g) / n_d), and the deficit D
proc gadsize::cm_loop::devices {kit cells k n_g n_d deficit} {
    set gmf [dict get $cells gm_cell]
    set pair [dict get $gmf devices pair]
    set tail [dict get $gmf devices tail]
    set pcascode [dict get $gmf devices pcascode]
    set bench [dict get $gmf bench]
    set pair_density [expr {[dict get $bench itail] / [width $pair]}]
    set tail_density [expr {[dict get $bench itail] / [width $tail]}]
    set through [expr {[dict get $gmf variant] eq "folded" ?
        [dict get $bench iload] - [dict get $bench itail] : [dict get $bench iload]}]
    set cascode_density [expr {$through / [width $pcascode]}]
    lassign [short_pmos] l_short w_short

    # The hmirror's drain sits on ng, where its output conductance takes a
    # share of the signal from the gdiode, so the nh mirror is drawn at the
    # kit's PMOS mirror length rather than short.
    set l_mirror [lindex [dict get $::kit::sizing mirror pmos] 0]

    set finger [expr {$deficit / ($k * $n_g)}]
    set ie [expr {$n_d * $finger / 2.0}]
    set devices [dict create \
        dda [device_of nmos [dict get $pair l] [expr {$ie / $pair_density}] [dict get $pair w]] \
        dtail [device_of nmos [dict get $tail l] [expr {2 * $ie / $tail_density}] [dict get $tail w]] \
        hdiode [dict create type pmos w $w_short l $l_mirror nf $n_d] \
        hmirror [dict create type pmos w $w_short l $l_mirror nf [expr {$n_d - $n_g}]] \
        gdiode [dict create type pmos w $w_short l $l_short nf $n_g] \
        gcascode [device_of pmos [dict get $pcascode l] [expr {$deficit / $k / $cascode_density}] [dict get $pcascode w]] \
        source [dict create type pmos w $w_short l $l_short nf [expr {$k * $n_g}]] \
        scascode [device_of pmos [dict get $pcascode l] [expr {$deficit / $cascode_density}] [dict get $pcascode w]]]
    return [dict create devices $devices k $k r [expr {double($n_d - $n_g) / $n_d}] ie $ie deficit $deficit]
}

# total width of a device in um, as a real number, because the tables'
# finger width is a whole number and the scaling divides by it
proc gadsize::cm_loop::width {device} {
    return [expr {double([dict get $device w]) * [dict get $device nf]}]
}

# Peak differential swing of the nodes: the spec's, cut to the Gmf cell's
# own output swing where the cells were sized for less (SG13G2)
proc gadsize::cm_loop::node_swing {spec cells} {
    set swing [dict get $spec swing]
    set target [dict get $cells gm_cell target]
    if {[dict exists $target output_swing]} {
        set swing [expr {min($swing, [dict get $target output_swing])}]
    }
    return $swing
}

# PMOS diode carrying current: its op with VDS = VSG
proc gadsize::cm_loop::diode {kit corner device current} {
    set vgs 0.6
    for {set k 0} {$k < 5} {incr k} {
        set op [gadsize::size::device $kit pmos $corner [dict get $device l] [width $device] \
            $current $vgs 0]
        set vgs [dict get $op vgs]
    }
    return $op
}

# Drawn wiring on ng, which runs to every gdiode and source finger
proc gadsize::cm_loop::ng_wiring {gdiode source} {
    set fingers [expr {[dict get $gdiode nf] + 2 * [dict get $source nf]}]
    return [expr {1e-15 * $::kit::ng_wiring_ff * $fingers}]
}

# Operating point and loop gain of one loop at one corner for side
# capacitances (without the loop's own) at both ends. Margins are VDS -
# VDSAT at rest, the node swing taken off the source cascodes.
proc gadsize::cm_loop::evaluate {kit spec cells design corner_name sides} {
    variable pi
    set corner [gadsize::corner $kit $corner_name]
    set vdd [dict get $corner vdd]
    set gmf [dict get $cells gm_cell]
    set bench [dict get $gmf bench]
    set vcm [gadsize::size::common_mode $kit $corner_name [dict get $gmf devices pair] \
        [dict get $bench itail] [dict get $bench allowance]]
    set vcp [gadsize::size::vcp_replica $kit $corner_name $gmf $vdd]
    set half_swing [expr {[node_swing $spec $cells] / 2.0}]
    set devices [dict get $design devices]
    foreach role [dict keys $devices] {
        set $role [dict get $devices $role]
    }
    set k [dict get $design k]
    set r [dict get $design r]
    set ie [dict get $design ie]
    set deficit [dict get $design deficit]

    # PMOS side: nh and ng at one VSG, gdiode and sources under cascodes at vcp
    set hdiode_op [diode $kit $corner_name $hdiode [expr {2 * $ie}]]
    set nh [expr {$vdd - [dict get $hdiode_op vgs]}]
    set gdiode_current [expr {$deficit / $k}]
    lassign [gadsize::size::pmos_at $kit $corner_name $gdiode $gcascode $gdiode_current $gdiode_current \
        $vdd $vcp [expr {$vdd - 0.5}]] gdiode_op gcascode_op
    set qg [dict get $gcascode_op node]
    set ng $vdd
    for {set pass 0} {$pass < 4} {incr pass} {
        set gdiode_op [gadsize::size::device $kit pmos $corner_name [dict get $gdiode l] \
            [width $gdiode] $gdiode_current [expr {$vdd - $qg}] 0]
        set ng [expr {$vdd - [dict get $gdiode_op vgs]}]
        lassign [gadsize::size::pmos_at $kit $corner_name $gdiode $gcascode $gdiode_current $gdiode_current \
            $vdd $vcp $ng] unused gcascode_op
        set qg [dict get $gcascode_op node]
    }
    set hmirror_op [gadsize::size::device $kit pmos $corner_name [dict get $hmirror l] \
        [width $hmirror] [expr {2 * $r * $ie}] [expr {$vdd - $ng}] 0]
    set rest [gadsize::size::pmos_at $kit $corner_name $source $scascode $deficit $deficit $vdd $vcp $vcm]
    lassign $rest source_op scascode_op
    set ps [dict get $scascode_op node]
    set low_op [lindex [gadsize::size::pmos_at $kit $corner_name $source $scascode $deficit $deficit \
        $vdd $vcp [expr {$vcm + $half_swing}]] 1]

    # sensing pairs
    set dda_op [gadsize::size::pair_at $kit $corner_name $dda $ie 0 $vcm [expr {$nh - $vcm + 0.5}]]
    set s [dict get $dda_op node]
    set dda_op [gadsize::size::pair_at $kit $corner_name $dda $ie 0 $vcm [expr {min($nh, $ng) - $s}]]
    set s [dict get $dda_op node]
    set dtail_op [gadsize::size::device $kit nmos $corner_name [dict get $dtail l] \
        [width $dtail] [expr {2 * $ie}] $s 0]

    set margins [dict create \
        dda [gadsize::size::margin_of $dda_op] \
        dtail [gadsize::size::margin_of $dtail_op] \
        hdiode [gadsize::size::margin_of $hdiode_op] \
        hmirror [gadsize::size::margin_of $hmirror_op] \
        gdiode [gadsize::size::margin_of $gdiode_op] \
        gcascode [gadsize::size::margin_of $gcascode_op] \
        source [gadsize::size::margin_of $source_op] \
        scascode [gadsize::size::margin_of $low_op]]

    # poles
    # ng is loaded by the short hmirror's and the pairs' output conductance
    # besides the gdiode, and the sources' own output conductance takes a
    # share of their current from the scascode
    set g_ng [expr {[dict get $gdiode_op gm] + [dict get $hmirror_op gds] + 2 * [dict get $dda_op gds]}]
    set cascode_gm [expr {[dict get $scascode_op gm] + [dict get $scascode_op gmb]}]
    set g [expr {(1 + $r) * [dict get $dda_op gm] * [dict get $source_op gm] / $g_ng \
        * $cascode_gm / ($cascode_gm + [dict get $source_op gds])}]
    set c_ng [expr {[dict get $gdiode_op cgg] + 2 * [dict get $source_op cgg] + [dict get $hmirror_op cdd] \
        + 2 * [dict get $dda_op cdd] + [dict get $gcascode_op cdd] \
        + [ng_wiring $gdiode $source]}]
    set c_nh [expr {[dict get $hdiode_op cgg] + [dict get $hmirror_op cgg] + [dict get $hdiode_op cdd] \
        + 2 * [dict get $dda_op cdd]}]
    set c_ps [expr {[dict get $source_op cdd] + [dict get $scascode_op cgs]}]
    set p_ng [expr {$g_ng / (2 * $pi * $c_ng)}]
    set p_nh [expr {[dict get $hdiode_op gm] / (2 * $pi * $c_nh)}]
    set p_s [expr {$cascode_gm / (2 * $pi * $c_ps)}]
    set own [expr {[dict get $scascode_op cdd] + [dict get $dda_op cgd]}]

    set ends {}
    foreach c $sides {
        set c [expr {$c + $own}]
        lassign [crossing $g $c $r $p_ng $p_nh $p_s] ugf pm
        lappend ends [dict create c $c ugf $ugf pm $pm]
    }
    return [dict create corner $corner_name vdd $vdd vcm $vcm vcp $vcp nh $nh ng $ng ps $ps \
        gm_e [dict get $dda_op gm] g $g p_ng $p_ng p_nh $p_nh p_s $p_s margins $margins ends $ends]
}

# phase of the loop gain in degrees, and its magnitude
proc gadsize::cm_loop::loop_gain {g c r p_ng p_nh p_s f} {
    variable pi
    set magnitude [expr {$g / (2 * $pi * $f * $c) / hypot(1, $f / $p_ng) / hypot(1, $f / $p_s)}]
    set mirror_re [expr {1 + $r / (1 + ($f / $p_nh) ** 2)}]
    set mirror_im [expr {-$r * ($f / $p_nh) / (1 + ($f / $p_nh) ** 2)}]
    set magnitude [expr {$magnitude * hypot($mirror_re, $mirror_im) / (1 + $r)}]
    set phase [expr {-90 - 180 / $pi * (atan($f / $p_ng) + atan($f / $p_s) - atan2($mirror_im, $mirror_re))}]
    return [list $magnitude $phase]
}

# Frequency where |T| crosses 1 (bisection on log f) and the phase margin
# there
proc gadsize::cm_loop::crossing {g c r p_ng p_nh p_s} {
    set low 1e3
    set high 1e11
    if {[lindex [loop_gain $g $c $r $p_ng $p_nh $p_s $low] 0] < 1 ||
            [lindex [loop_gain $g $c $r $p_ng $p_nh $p_s $high] 0] > 1} {
        error "gadsize: the common-mode loop gain does not cross 1 between 1 kHz and 100 GHz"
    }
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        if {[lindex [loop_gain $g $c $r $p_ng $p_nh $p_s $middle] 0] > 1} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set f [expr {sqrt($low * $high)}]
    return [list $f [expr {180 + [lindex [loop_gain $g $c $r $p_ng $p_nh $p_s $f] 1]}]]
}

proc gadsize::cm_loop::evaluate_all {kit spec cells design sides} {
    return [lmap corner [gadsize::corners $kit] {
        evaluate $kit $spec $cells $design [dict get $corner name] $sides
    }]
}

# The least of a figure over corners and ends, as {value corner}
proc gadsize::cm_loop::least {evaluations key end} {
    set least {}
    foreach evaluation $evaluations {
        set value [dict get [lindex [dict get $evaluation ends] $end] $key]
        if {$least eq "" || $value < [lindex $least 0]} {
            set least [list $value [dict get $evaluation corner]]
        }
    }
    return $least
}

proc gadsize::cm_loop::margins {evaluations} {
    set result {}
    foreach evaluation $evaluations {
        dict set result [dict get $evaluation corner] [dict get $evaluation margins]
    }
    return $result
}

# Phase margin aimed at beyond the spec's on one node
proc gadsize::cm_loop::pm_extra {node} {
    return [dict get $::kit::loop_aims [expr {$node eq "lp" ? "pm_extra_lp" : "pm_extra"}]]
}

# The reason a design misses, or "" where it meets every demand
proc gadsize::cm_loop::shortfall {spec evaluations {node bp}} {
    set ugf_aim [dict get $::kit::loop_aims ugf]
    set ugf_min [expr {$ugf_aim * [dict get $spec cm_ugf] * [dict get $spec f0]}]
    lassign [least $evaluations ugf 1] ugf corner
    if {$ugf < $ugf_min} {
        return [format "its UGF at the most side capacitance is %.1f MHz at %s, under the aim of %.1f MHz" \
            [expr {1e-6 * $ugf}] $corner [expr {1e-6 * $ugf_min}]]
    }
    lassign [least $evaluations pm 0] pm corner
    set pm_min [expr {[dict get $spec cm_phase_margin] + [pm_extra $node]}]
    if {$pm < $pm_min} {
        return [format "its phase margin at the least side capacitance is %.1f degrees at %s, under %g" \
            $pm $corner $pm_min]
    }
    set pmos_extra [dict get $::kit::loop_aims pmos_extra]
    foreach evaluation $evaluations {
        dict for {role value} [dict get $evaluation margins] {
            set limit [dict get $spec margin]
            if {$role in {gdiode source}} {
                set limit [expr {$limit + $pmos_extra}]
            }
            if {$value < $limit} {
                return [format "VDS - VDSAT of the %s is %.1f mV at %s, under the %.0f mV limit" \
                    $role [expr {1e3 * $value}] [dict get $evaluation corner] [expr {1e3 * $limit}]]
            }
        }
    }
    return ""
}

# Sizes the loop of one node. For each k and gdiode finger count the
# hdiode grows until the UGF at the most side capacitance is met (more
# fingers raise r and I_e, and with them G), and the design of least
# supply current that also keeps its phase margin and every margin wins.
proc gadsize::cm_loop::size_node {kit spec cells node} {
    set ugf_aim [dict get $::kit::loop_aims ugf]
    set deficit [deficit $spec $cells $node]
    set sides [side_range $kit $spec $cells $node]
    set ugf_min [expr {$ugf_aim * [dict get $spec cm_ugf] * [dict get $spec f0]}]
    set most [dict get $::kit::sizing max_fingers]
    set best {}
    set reasons {}
    foreach k {2 3 4 5 6 8 10 12} {
        foreach n_g {1 2 3 4 5 6 8} {
            if {$k * $n_g > $most} continue
            for {set n_d [expr {$n_g + 1}]} {$n_d <= $most} {incr n_d} {
                set design [devices $kit $cells $k $n_g $n_d $deficit]
                if {[catch {evaluate_all $kit $spec $cells $design $sides} evaluations]} {
                    dict set reasons "k $k, n_g $n_g" [regsub {^gadsize: } $evaluations {}]
                    continue
                }
                if {[lindex [least $evaluations ugf 1] 0] < $ugf_min} {
                    dict set reasons "k $k, n_g $n_g" [shortfall $spec $evaluations $node]
                    continue
                }
                set reason [shortfall $spec $evaluations $node]
                if {$reason ne ""} {
                    dict set reasons "k $k, n_g $n_g, n_d $n_d" $reason
                    break
                }
                set current [expr {4 * [dict get $design ie]}]
                set pm [lindex [least $evaluations pm 0] 0]
                if {$best eq "" || $current < [dict get $best current] - 1e-9 ||
                        (abs($current - [dict get $best current]) < 1e-9 && $pm > [dict get $best pm])} {
                    set best [dict create design $design evaluations $evaluations current $current pm $pm]
                }
                break
            }
        }
    }
    if {$best eq ""} {
        set lines [lmap {choice reason} $reasons {string cat "  " $choice ": " $reason}]
        error "gadsize: no common-mode loop of the [node_name $node] meets its demands:\n[join $lines \n]"
    }
    dict set best sides $sides
    dict set best node $node
    dict set best cells $cells
    return $best
}

proc gadsize::cm_loop::node_name {node} {
    return [dict get {bp "bandpass node" lp "lowpass node"} $node]
}

proc gadsize::cm_loop::params_text {kit cell spec result command} {
    set design [dict get $result design]
    lassign [dict get $result sides] low high
    set text [gadsize::size::params_text [dict create kit $kit cell $cell variant cm_loop \
        devices [dict get $design devices] \
        bench [dict create deficit [dict get $design deficit] load_fraction [dict get $spec load_fraction] \
            ie [dict get $design ie] \
            k [dict get $design k] r [dict get $design r] c_low $low c_high $high] \
        target [dict create ugf_mhz [expr {1e-6 * [lindex [least [dict get $result evaluations] ugf 1] 0]}] \
            pm_deg [lindex [least [dict get $result evaluations] pm 0] 0]]] $command]
    return $text
}

proc gadsize::cm_loop::report_text {kit cell spec result command} {
    set ugf_aim [dict get $::kit::loop_aims ugf]
    set design [dict get $result design]
    set evaluations [dict get $result evaluations]
    lassign [dict get $result sides] low high
    set lines [list "$cell for $kit: written by $command, do not edit" ""]
    lappend lines [format "%s: deficit D %.2f uA a side (%g of the cells' load current), side capacitance %.2f to %.2f pF without the loop's own" \
        [string totitle [node_name [dict get $result node]] 0 0] [expr {1e6 * [dict get $design deficit]}] \
        [expr {1.0 - [dict get $spec load_fraction]}] [expr {1e12 * $low}] [expr {1e12 * $high}]]
    lappend lines [format "k %d, r %.3f, I_e %.2f uA, loop current %.1f uA from vdd with both sides' sources" \
        [dict get $design k] [dict get $design r] [expr {1e6 * [dict get $design ie]}] \
        [expr {1e6 * (4 * [dict get $design ie] + 2 * [dict get $design deficit])}]]
    lappend lines "model: T = G / (j w C) / (1 + j f/p_ng) (1 + r/(1 + j f/p_nh)) / (1 + r) / (1 + j f/p_s)," \
        "G = (1 + r) gm_e gm(source) / (gm(gdiode) + gds(hmirror) + 2 gds(dda)) gm(scascode) / (gm(scascode) + gds(source))" ""
    lappend lines [format "%-8s %5s %6s %6s %7s %8s %8s %8s %9s %7s %9s %7s" corner vdd "vcm V" "vcp V" \
        "G uS" "p_ng MHz" "p_nh MHz" "p_s MHz" "UGF lo" "PM lo" "UGF hi" "PM hi"]
    foreach evaluation $evaluations {
        lassign [dict get $evaluation ends] lo hi
        lappend lines [format "%-8s %5.2f %6.3f %6.3f %7.1f %8.0f %8.0f %8.0f %9.1f %7.1f %9.1f %7.1f" \
            [dict get $evaluation corner] [dict get $evaluation vdd] [dict get $evaluation vcm] \
            [dict get $evaluation vcp] [expr {1e6 * [dict get $evaluation g]}] \
            [expr {1e-6 * [dict get $evaluation p_ng]}] [expr {1e-6 * [dict get $evaluation p_nh]}] \
            [expr {1e-6 * [dict get $evaluation p_s]}] [expr {1e-6 * [dict get $lo ugf]}] [dict get $lo pm] \
            [expr {1e-6 * [dict get $hi ugf]}] [dict get $hi pm]]
    }
    lassign [least $evaluations ugf 1] ugf ugf_corner
    lassign [least $evaluations pm 0] pm pm_corner
    lappend lines [format "UGF and PM in MHz and degrees at %.2f pF (lo) and %.2f pF (hi) with the loop's own; least UGF at hi %.1f MHz (%s, aimed at least %.1f), least PM at lo %.1f (%s, at least %g)" \
        [expr {1e12 * [dict get [lindex [dict get [lindex $evaluations 0] ends] 0] c]}] \
        [expr {1e12 * [dict get [lindex [dict get [lindex $evaluations 0] ends] 1] c]}] \
        [expr {1e-6 * $ugf}] $ugf_corner [expr {1e-6 * $ugf_aim * [dict get $spec cm_ugf] * [dict get $spec f0]}] \
        $pm $pm_corner [dict get $spec cm_phase_margin]] ""

    variable roles
    lappend lines "VDS - VDSAT at rest, mV (scascode with the node [format %g [expr {500 * [node_swing $spec [dict get $result cells]]}]] mV up):"
    lappend lines [format "%-8s %s" corner $roles]
    foreach evaluation $evaluations {
        lappend lines [format "%-8s %s" [dict get $evaluation corner] \
            [join [lmap role $roles {format %6.0f [expr {1e3 * [dict get $evaluation margins $role]}]}] " "]]
    }
    lassign [gadsize::size::least_margin [margins $evaluations]] role corner value
    set pmos_extra [dict get $::kit::loop_aims pmos_extra]
    lappend lines [format "least %.1f mV (%s, %s), at least %g (%g for gdiode and source)" [expr {1e3 * $value}] \
        $role $corner [expr {1e3 * [dict get $spec margin]}] [expr {1e3 * ([dict get $spec margin] + $pmos_extra)}]] ""

    lappend lines [format "%-9s %-5s %7s %6s %3s" role type "W um" "L um" nf]
    dict for {role device} [dict get $design devices] {
        lappend lines [format "%-9s %-5s %7.2f %6.2f %3d" $role [dict get $device type] \
            [width $device] [dict get $device l] [dict get $device nf]]
    }
    return [join $lines \n]\n
}

# Sizes both loops: cm_loop on the bandpass node, cm_loop_lp on the lowpass
# node, one schematic
proc gadsize::cm_loop::design {kit spec cells command} {
    set result {}
    foreach {cell node} {cm_loop bp cm_loop_lp lp} {
        set sized [size_node $kit $spec $cells $node]
        lappend result $cell [params_text $kit $cell $spec $sized $command] \
            [report_text $kit $cell $spec $sized $command]
    }
    return $result
}
