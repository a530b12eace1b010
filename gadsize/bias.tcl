namespace eval gadsize::bias {
    variable ratio 4
    variable filter_cells {gm_cell gm_unit gmg gmq_tune gmg_tune}
    variable drawn_legs 12
}

# Sizing of the bias and common-mode reference cells around the filter's
# sized cells. A beta multiplier of the degeneration resistor's material
# sets the reference current, and every other voltage comes from a replica
# of the device in the cells that it biases, at that device's length,
# finger width and current density, so the cells' tails, loads and common
# mode follow the replicas over corners.

proc gadsize::bias::width {device} {
    return [expr {[dict get $device w] * [dict get $device nf]}]
}

proc gadsize::bias::op {kit type corner device current vds vsb} {
    return [gadsize::size::device $kit $type $corner [dict get $device l] [width $device] \
        $current $vds $vsb]
}

proc gadsize::bias::margin {op} {
    return [expr {[dict get $op vds] - [dict get $op vdsat]}]
}

# drain current of a device at given terminal voltages (magnitudes for PMOS)
proc gadsize::bias::current {kit type corner device vgs vds vsb} {
    return [gadsize::size::current_of $kit $type $corner $device $vgs $vds $vsb]
}

# The pair of a tuned cell is its segments side by side
proc gadsize::bias::pair_of {design} {
    set devices [dict get $design devices]
    if {[dict exists $devices pair]} {
        return [dict get $devices pair]
    }
    set fingers 0
    foreach role {segf seg0 seg1 seg2 seg3 seg4} {
        incr fingers [dict get $devices $role nf]
    }
    return [dict replace [dict get $devices seg0] nf $fingers]
}

# Fewest fingers of a device carrying a whole number of legs at the
# density of the cell's device, within 0.5 %. Returns {fingers legs}.
proc gadsize::bias::whole_legs {finger_current leg most} {
    set best {}
    for {set fingers 1} {$fingers <= $most} {incr fingers} {
        set legs [expr {max(1, round($fingers * $finger_current / $leg))}]
        set error [expr {abs($legs * $leg / ($fingers * $finger_current) - 1.0)}]
        if {$error < 0.005} {
            return [list $fingers $legs]
        }
        if {$best eq "" || $error < [lindex $best 2]} {
            set best [list $fingers $legs $error]
        }
    }
    error [format "gadsize: no replica of up to %d fingers of %.3g uA carries whole legs of %.3g uA\
        (best %d fingers, %.1f %% off)" $most [expr {$finger_current * 1e6}] [expr {$leg * 1e6}] \
        [lindex $best 0] [expr {100 * [lindex $best 2]}]]
}

# An NMOS at the tails' length with gate vbn carrying current, drawn in
# fingers no wider than the tail's
proc gadsize::bias::sink {tail density current} {
    set w [expr {$current / $density}]
    set fingers [expr {max(1, int(ceil($w / [dict get $tail w] - 1e-9)))}]
    return [dict create type nmos w [expr {round(100.0 * $w / $fingers) / 100.0}] \
        l [dict get $tail l] nf $fingers]
}

# Resistance of the beta multiplier at the reference current, from the
# tables at tt: VGS(bn1, I) = VGS(bn2, I, VSB = I R) + I R
proc gadsize::bias::solve_rb {kit corner bn1 bn2 bpmos current vdd} {
    set diode [op $kit nmos $corner $bn1 $current 0.5 0]
    set pmos [op $kit pmos $corner $bpmos $current 0.5 0]
    for {set k 0} {$k < 4} {incr k} {
        set diode [op $kit nmos $corner $bn1 $current [dict get $diode vgs] 0]
        set pmos [op $kit pmos $corner $bpmos $current [dict get $pmos vgs] 0]
    }
    set vgs1 [dict get $diode vgs]
    set pb [expr {$vdd - [dict get $pmos vgs]}]
    set low 0.0
    set high [expr {$vgs1 / $current}]
    for {set k 0} {$k < 50} {incr k} {
        set r [expr {($low + $high) / 2.0}]
        set drop [expr {$current * $r}]
        set vgs2 [dict get [op $kit nmos $corner $bn2 $current [expr {$pb - $drop}] $drop] vgs]
        if {$vgs2 + $drop < $vgs1} {
            set low $r
        } else {
            set high $r
        }
    }
    return [expr {($low + $high) / 2.0}]
}

# Reference current of the beta multiplier at one corner, by bisection on
# the current with the resistor at that corner's value
proc gadsize::bias::reference {kit corner devices vdd} {
    set r [gadsize::size::resistance $kit $corner [dict get $devices rb]]
    set bn1 [dict get $devices bn1]
    set bn2 [dict get $devices bn2]
    set low 0.1e-6
    set high 50e-6
    for {set k 0} {$k < 40} {incr k} {
        set current [expr {sqrt($low * $high)}]
        set vgs1 0.5
        for {set j 0} {$j < 4} {incr j} {
            set vgs1 [dict get [op $kit nmos $corner $bn1 $current $vgs1 0] vgs]
        }
        set drop [expr {$current * $r}]
        set vsg [dict get [op $kit pmos $corner [dict get $devices bpmos] $current 1.0 0] vgs]
        set vgs2 [dict get [op $kit nmos $corner $bn2 $current [expr {max($vdd - $vsg - $drop, 0.05)}] $drop] vgs]
        if {$vgs2 + $drop < $vgs1} {
            set low $current
        } else {
            set high $current
        }
    }
    set current [expr {sqrt($low * $high)}]
    set pmos [op $kit pmos $corner [dict get $devices bpmos] $current 0.5 0]
    for {set j 0} {$j < 4} {incr j} {
        set pmos [op $kit pmos $corner [dict get $devices bpmos] $current [dict get $pmos vgs] 0]
    }
    set diode [op $kit nmos $corner $bn1 $current $vgs1 0]
    set pb [expr {$vdd - [dict get $pmos vgs]}]
    set source [expr {$current * $r}]
    set bn2_op [op $kit nmos $corner $bn2 $current [expr {$pb - $source}] $source]
    return [dict create current $current r $r nb1 $vgs1 pb $pb vsg [dict get $pmos vgs] \
        pmos $pmos bn1 $diode bn2 $bn2_op]
}

# Source node of a pair device with its gate at vg, by fixed point on the
# body effect
proc gadsize::bias::source_under {kit corner pair current vg vds} {
    set s [expr {$vg - 0.5}]
    for {set k 0} {$k < 8} {incr k} {
        set pair_op [op $kit nmos $corner $pair $current $vds [expr {min(max($s, 0.0), 0.9)}]]
        set s [expr {$vg - [dict get $pair_op vgs]}]
    }
    dict set pair_op node $s
    return $pair_op
}

# Drain-source voltage at which a device carries the current with its gate
# fixed, by bisection (the device in triode below its saturation)
proc gadsize::bias::vds_for {kit type corner device vgs current vsb top} {
    set low 0.005
    set high $top
    if {[current $kit $type $corner $device $vgs $high $vsb] < $current} {
        return -1
    }
    for {set k 0} {$k < 30} {incr k} {
        set vds [expr {($low + $high) / 2.0}]
        if {[current $kit $type $corner $device $vgs $vds $vsb] < $current} {
            set low $vds
        } else {
            set high $vds
        }
    }
    return [expr {($low + $high) / 2.0}]
}

# The operating point of every bias and reference device at one corner, and
# the stack margins of the devices they bias in the filter's cells
proc gadsize::bias::predict {kit corner_name design cells spec} {
    set corner [gadsize::corner $kit $corner_name]
    set vdd [dict get $corner vdd]
    set devices [dict get $design bias devices]
    set reference_devices [dict get $design cm_ref devices]
    set plan [dict get $design plan]
    set margins {}

    # reference current
    set ref [reference $kit $corner_name $devices $vdd]
    set iref [dict get $ref current]
    set nb1 [dict get $ref nb1]
    set pb [dict get $ref pb]
    set bpmos [dict get $devices bpmos]
    set bpmos_op [dict get $ref pmos]
    set bn2_op [dict get $ref bn2]
    dict set margins bn2 [margin $bn2_op]
    dict set margins bpmos_nb1 [expr {$vdd - $nb1 - [dict get $bpmos_op vdsat]}]

    # common-mode reference
    set pair [dict get $reference_devices pair]
    set pair_current [expr {[dict get $plan cm_legs] * $iref}]
    set rallow [gadsize::size::resistance $kit $corner_name [dict get $reference_devices rallow]]
    set allowance [expr {$pair_current * $rallow}]
    set vgs 0.5
    for {set k 0} {$k < 5} {incr k} {
        set pair_op [op $kit nmos $corner_name $pair $pair_current $vgs [expr {min($allowance, 0.9)}]]
        set vgs [dict get $pair_op vgs]
    }
    set vcm [expr {$allowance + $vgs}]
    set offset_role [expr {[dict exists $reference_devices rcn_above] ? "rcn_above" : "rcn_below"}]
    set rcn [gadsize::size::resistance $kit $corner_name [dict get $reference_devices $offset_role]]
    set leg_vdsat [dict get [op $kit pmos $corner_name $bpmos $iref 0.3 0] vdsat]
    set vsg [expr {$vdd - $pb}]
    set vcn_target [expr {$vcm + [dict get $plan vcn_offset]}]
    if {$offset_role eq "rcn_above"} {

        # the vcn leg leaves saturation where vcn nears vdd, and vcn then
        # settles where its triode current across rcn_above gives the offset
        set low $vcm
        set high $vdd
        for {set k 0} {$k < 30} {incr k} {
            set vcn [expr {($low + $high) / 2.0}]
            set leg [current $kit pmos $corner_name $bpmos $vsg [expr {$vdd - $vcn}] 0]
            if {$leg * [dict get $plan vcn_legs] * $rcn > $vcn - $vcm} {
                set low $vcn
            } else {
                set high $vcn
            }
        }
        set top $vcn
    } else {
        set vcn [expr {$vcm - $pair_current * $rcn}]
        set top $vcm
        set pair_op [op $kit nmos $corner_name $pair $pair_current [expr {$vcn - $allowance}] \
            [expr {min($allowance, 0.9)}]]
        dict set margins cm_pair [margin $pair_op]
    }
    set vcn_margin [expr {$vdd - $top - $leg_vdsat}]
    dict set margins cm_leg [expr {$vdd - $vcm - $leg_vdsat}]

    # tail mirror, VDS-matched by the pair replica where the variant has it
    set ttail [dict get $devices ttail]
    set tail_current [expr {[dict get $plan tail_legs] * $iref}]
    set vbn [dict get [op $kit nmos $corner_name $ttail $tail_current 0.3 0] vgs]
    if {[dict exists $devices tpair]} {
        set tpair [dict get $devices tpair]
        set m [expr {$vcm - 0.5}]
        for {set k 0} {$k < 8} {incr k} {
            set tpair_op [source_under $kit $corner_name $tpair $tail_current $vcm [expr {max($vbn - $m, 0.1)}]]
            set m [expr {max([dict get $tpair_op node], 0.05)}]
            set ttail_op [op $kit nmos $corner_name $ttail $tail_current $m 0]
            set vbn [dict get $ttail_op vgs]
        }
        set tpair_op [source_under $kit $corner_name $tpair $tail_current $vcm [expr {max($vbn - $m, 0.005)}]]
        dict set margins ttail [margin $ttail_op]
        dict set margins tpair [margin $tpair_op]
    } else {
        for {set k 0} {$k < 8} {incr k} {
            set ttail_op [op $kit nmos $corner_name $ttail $tail_current $vbn 0]
            set vbn [dict get $ttail_op vgs]
        }
        set m $vbn
        dict set margins ttail [margin $ttail_op]
    }
    dict set margins bpmos_vbn [expr {$vdd - $vbn - $leg_vdsat}]
    set density [expr {$tail_current / [width $ttail]}]

    # tails of the filter's cells under their pairs at vcm, the input at
    # the bottom of the swing
    foreach name [dict keys $cells] {
        set cell [dict get $cells $name]
        set swing [expr {[dict get $cell target swing] / 2.0}]
        set tail [dict get $cell devices tail]
        set current [expr {$density * [width $tail]}]
        set cell_pair [pair_of $cell]

        # the pair's current moves by Gm times the differential input
        set delta [expr {min([dict get $cell target gm_us] * 1e-6 * 2.0 * $swing, 0.9 * $current)}]
        set least 1.0
        foreach sign {-1 1} {
            set cell_pair_op [source_under $kit $corner_name $cell_pair [expr {$current + $sign * $delta}] \
                [expr {$vcm + $sign * $swing}] 0.3]
            set tail_op [op $kit nmos $corner_name $tail $current [dict get $cell_pair_op node] 0]
            set least [expr {min($least, [margin $tail_op])}]
        }
        dict set margins tail_$name $least
    }

    # PMOS cascode gate: load replica in triode under a cascode diode, fed
    # by a sink at vbn whose drain sits at vcp itself
    set vload [dict get $devices vload]
    set vcasc [dict get $devices vcasc]
    set vsink [dict get $devices vsink]
    set saturated [current $kit nmos $corner_name $vsink $vbn 0.6 0]
    set low 0.005
    set high [expr {0.6 * $vdd}]
    for {set k 0} {$k < 30} {incr k} {
        set vcp [expr {($low + $high) / 2.0}]
        set sunk [current $kit nmos $corner_name $vsink $vbn $vcp 0]
        set load_vds [vds_for $kit pmos $corner_name $vload [expr {$vdd - $vcp}] $sunk 0 [expr {$vdd - $vcp}]]
        if {$load_vds < 0} {
            set high $vcp
            continue
        }
        set cascode_op [op $kit pmos $corner_name $vcasc $sunk 0.5 [expr {min($load_vds, 0.9)}]]
        set cascode_op [op $kit pmos $corner_name $vcasc $sunk [dict get $cascode_op vgs] [expr {min($load_vds, 0.9)}]]
        if {$vdd - $load_vds - [dict get $cascode_op vgs] > $vcp} {
            set low $vcp
        } else {
            set high $vcp
        }
    }
    set vsink_error [expr {100.0 * ($sunk / $saturated - 1.0)}]
    set vsink_op [op $kit nmos $corner_name $vsink $sunk $vcp 0]

    # fixed loads' gate: cascoded load replica over a sink at vbn
    set lload [dict get $devices lload]
    set lsink [dict get $devices lsink]
    set load_current [current $kit nmos $corner_name $lsink $vbn [expr {0.5 * $vdd}] 0]
    if {[dict exists $devices lcasc]} {
        set lcasc [dict get $devices lcasc]
        set q [expr {$vdd - 0.2}]
        for {set k 0} {$k < 8} {incr k} {
            set lcasc_op [op $kit pmos $corner_name $lcasc $load_current 0.3 [expr {min($vdd - $q, 0.9)}]]
            set q [expr {$vcp + [dict get $lcasc_op vgs]}]
            set lload_op [op $kit pmos $corner_name $lload $load_current [expr {$vdd - $q}] 0]
        }
        set vcmc [expr {$vdd - [dict get $lload_op vgs]}]
        set lcasc_op [op $kit pmos $corner_name $lcasc $load_current [expr {$q - $vcmc}] [expr {min($vdd - $q, 0.9)}]]
    } else {

        # plain diode replica
        set vsg 0.5
        for {set k 0} {$k < 8} {incr k} {
            set lload_op [op $kit pmos $corner_name $lload $load_current $vsg 0]
            set vsg [dict get $lload_op vgs]
        }
        set vcmc [expr {$vdd - $vsg}]
    }
    set lsink_op [op $kit nmos $corner_name $lsink $load_current $vcmc 0]
    set load_current [current $kit nmos $corner_name $lsink $vbn $vcmc 0]
    dict set margins lload [margin $lload_op]
    if {[info exists lcasc_op]} {
        dict set margins lcasc [margin $lcasc_op]
    }
    dict set margins lsink [margin $lsink_op]

    # the Gmf cell's load and PMOS cascode at vcmc and vcp, the output at
    # the top of its swing
    set gmf [dict get $cells gm_cell]
    set swing [expr {[dict get $gmf target output_swing] / 2.0}]
    set load [dict get $gmf devices load]
    set pcascode [dict get $gmf devices pcascode]
    set cell_load [expr {$load_current * [width $load] / [width $lload]}]
    set cell_cascode $cell_load
    if {[dict get $gmf variant] eq "folded"} {
        set cell_cascode [expr {$cell_load - $density * [width [dict get $gmf devices tail]]}]
    }
    set p [expr {$vdd - 0.2}]
    for {set k 0} {$k < 8} {incr k} {
        set cascode_op [op $kit pmos $corner_name $pcascode $cell_cascode 0.3 [expr {min($vdd - $p, 0.9)}]]
        set p [expr {$vcp + [dict get $cascode_op vgs]}]
    }
    set cascode_op [op $kit pmos $corner_name $pcascode $cell_cascode [expr {$p - $vcm - $swing}] \
        [expr {min($vdd - $p, 0.9)}]]
    set load_op [op $kit pmos $corner_name $load $cell_load [expr {$vdd - $p}] 0]
    dict set margins load [margin $load_op]
    dict set margins pcascode [margin $cascode_op]

    return [dict create corner $corner_name iref $iref rb [dict get $ref r] pb $pb nb1 $nb1 \
        vbn $vbn m $m vcm $vcm vcn $vcn vcn_error [expr {$vcn - $vcn_target}] vcn_margin $vcn_margin vcp $vcp vcmc $vcmc allowance $allowance \
        vsink_error $vsink_error vsink_margin [margin $vsink_op] \
        load_ratio [expr {$load_current / ([dict get $plan load_fraction] * [dict get $plan load_nominal] \
            * $density / [dict get $plan density])}] \
        margins $margins]
}

# Sizes both cells, predicts them at every corner and returns
# {bias params report cm_ref params ""}.
proc gadsize::bias::design {kit spec cells command} {
    variable ratio
    variable filter_cells
    set current [dict get $spec bias_current]
    set fraction [dict get $spec load_fraction]
    set limit [dict get $spec margin]
    set gmf [dict get $cells gm_cell]
    set devices [dict get $gmf devices]
    set bench [dict get $gmf bench]
    set tail [dict get $devices tail]
    set pair [dict get $devices pair]
    set load [dict get $devices load]
    set pcascode [dict get $devices pcascode]
    set rs [dict get $devices rs]
    set most [dict get $::kit::sizing max_fingers]

    # densities of the Gmf cell
    set itail [dict get $bench itail]
    set iload [dict get $bench iload]
    set tail_finger [expr {$itail / [dict get $tail nf]}]
    set pair_finger [expr {$itail / [dict get $pair nf]}]
    set load_finger [expr {$iload / [dict get $load nf]}]
    set density [expr {$itail / [width $tail]}]

    # beta multiplier at the tails' length and finger width
    set bn1 [dict create type nmos w [dict get $tail w] l [dict get $tail l] nf 1]
    set bn2 [dict replace $bn1 nf $ratio]
    set bpmos [dict create type pmos w 4 l 2 nf 4]
    set r [solve_rb $kit tt $bn1 $bn2 $bpmos $current [dict get [gadsize::corner $kit tt] vdd]]
    set w [dict get $rs w]
    set length [gadsize::size::resistor_length $kit $w $r]
    set rb [dict create type rpoly w $w l $length]
    if {[gadsize::size::pieces $length] > 1} {
        dict set rb pieces [gadsize::size::pieces $length]
    }

    # start-up: a weak PMOS pulls x up, bn1's gate pulls it down once the
    # core runs, and x high pulls pb down
    set su1 [dict create type pmos w [dict get $::kit::sizing narrowest] l 20 nf 1]
    if {$kit eq "sg13g2"} {
        dict set su1 l 10
    }
    set su2 [dict create type nmos w 4 l [dict get $tail l] nf 1]
    set su3 [dict create type nmos w [dict get $::kit::sizing narrowest] l [dict get $tail l] nf 1]

    # tail mirror, VDS-matched by a pair replica at vcm
    lassign [whole_legs $tail_finger $current $most] tail_fingers tail_legs
    set ttail [dict replace $tail nf $tail_fingers]
    set pair_fingers [expr {round($tail_legs * $current / $pair_finger)}]
    if {$pair_fingers < 1 || abs($pair_fingers * $pair_finger / ($tail_legs * $current) - 1.0) > 0.005} {
        error [format "gadsize: the tail mirror's %d legs need %.2f fingers of the pair replica, not a whole number" \
            $tail_legs [expr {$tail_legs * $current / $pair_finger}]]
    }
    set tpair [dict replace $pair nf $pair_fingers]

    # PMOS cascode gate: the cell bench's replica of load and cascode
    # fingers at the fixed loads' current, which the PMOS cascodes carry. A
    # cascode finger a tenth as wide under two load fingers put vcp 37 mV
    # above the tables' value in bench/bias.sp at tt on SKY130, from its
    # narrow-width effect.
    set replica_fingers 2
    set vload [dict replace $load nf [dict get $bench replica_load]]
    set vcasc [dict replace $pcascode nf [dict get $bench replica_cascode]]
    set vsink [sink $tail $density [expr {$fraction * [dict get $vload nf] * $load_finger}]]

    # fixed loads' gate at load_fraction of the load density, the cascode
    # replica at the density of the cell's PMOS cascode, which in the folded
    # variant carries what the pair leaves of the load's current
    set lload [dict replace $load nf $replica_fingers]
    set cascode_current [expr {$fraction * $iload - ([dict get $gmf variant] eq "folded" ? $itail : 0.0)}]
    if {$cascode_current <= 0} {
        error "gadsize: the fixed loads at load_fraction $fraction leave the folded Gmf cell's PMOS cascodes no current"
    }
    set lcasc [dict replace $pcascode nf [expr {max(1, round($fraction * $replica_fingers * $load_finger \
        / ($cascode_current / [dict get $pcascode nf])))}]]
    set lsink [sink $tail $density [expr {$fraction * $replica_fingers * $load_finger}]]

    # common-mode reference: the pair replica diode over the allowance
    lassign [whole_legs $pair_finger $current $most] cm_fingers cm_legs
    set cm_pair [dict replace $pair nf $cm_fingers]
    set pair_current [expr {$cm_legs * $current}]
    set allowance [dict get $bench allowance]
    set offset [dict get $bench vcn_offset]
    set rallow [resistor $kit $w [expr {$allowance / $pair_current}]]
    if {$offset >= 0} {
        set variant cm_ref
        set vcn_legs 1
        set role rcn_above
        set rcn [resistor $kit $w [expr {$offset / ($vcn_legs * $current)}]]
    } else {
        set variant cm_ref_below
        set vcn_legs 0
        set role rcn_below
        set rcn [resistor $kit $w [expr {-$offset / $pair_current}]]
    }
    if {$cm_legs - $vcn_legs < 1} {
        error "gadsize: the common-mode reference's $cm_legs legs leave none for vcm"
    }

    variable drawn_legs
    foreach {what count} [list "tail mirror" $tail_legs "common-mode reference" $cm_legs] {
        if {$count > $drawn_legs} {
            error "gadsize: the $what needs $count legs, and the schematics draw $drawn_legs"
        }
    }

    set bias_devices [dict create bn1 $bn1 bn2 $bn2 rb $rb bpmos $bpmos su1 $su1 su2 $su2 su3 $su3 \
        tpair $tpair ttail $ttail vload $vload vcasc $vcasc vsink $vsink lload $lload lcasc $lcasc lsink $lsink]
    set cm_devices [dict create leg $bpmos pair $cm_pair rallow $rallow $role $rcn]
    set load_nominal [expr {$replica_fingers * $load_finger}]
    set plan [dict create tail_legs $tail_legs cm_legs $cm_legs vcn_legs $vcn_legs vcn_offset $offset \
        load_fraction $fraction load_nominal $load_nominal density $density]
    set design [dict create bias [dict create devices $bias_devices] \
        cm_ref [dict create devices $cm_devices] plan $plan]

    set filter [dict filter $cells script {name value} {expr {$name in $filter_cells}}]

    # Where the pair replica has no room at some corner, the tail mirror is
    # a plain diode, and the tails then carry the error of their own VDS
    # against vbn.
    set bias_variant bias
    foreach corner [gadsize::corners $kit] {
        set prediction [predict $kit [dict get $corner name] $design $filter $spec]
        if {[dict get $prediction margins tpair] < $limit} {
            set bias_variant bias_diode
            dict unset bias_devices tpair
            dict set design bias devices $bias_devices
            break
        }
    }

    # The cascode replica's drain is vcmc, far above the cells' outputs.
    # Where it has no room at the PMOS cascodes' density it runs denser, in
    # fewer fingers, as far as the load replica under it keeps its own
    # margin, because the two share the load replica's VSG.
    while {[dict get $bias_devices lcasc nf] > 1
           && [least_margin $kit $design $filter $spec lcasc] < $limit} {
        set trial $design
        dict set trial bias devices lcasc nf [expr {[dict get $bias_devices lcasc nf] - 1}]
        if {[least_margin $kit $trial $filter $spec lload] < $limit} {
            break
        }
        set design $trial
        set bias_devices [dict get $design bias devices]
    }

    # Where even that leaves the cascode replica no room, the load replica
    # is a plain diode, and the fixed loads then carry the error of their
    # own VSD against its VSG.
    if {[least_margin $kit $design $filter $spec lcasc] < $limit} {
        if {$bias_variant ne "bias_diode"} {
            error "gadsize: the fixed loads' cascode replica has no room, and no variant of the bias has a plain load replica beside the VDS-matched tail mirror"
        }
        set bias_variant bias_plain
        dict unset bias_devices lcasc
        dict set design bias devices $bias_devices
    }

    # The sinks' drains sit far above the tail replica's, so their widths
    # take the tables' current at their own VDS at tt.
    set tt [predict $kit tt $design $filter $spec]
    foreach {role node replica} {vsink vcp vload lsink vcmc lload} {
        set device [dict get $bias_devices $role]
        set per_um [expr {[current $kit nmos tt $device [dict get $tt vbn] [dict get $tt $node] 0] / [width $device]}]
        set wanted [expr {$fraction * [dict get $bias_devices $replica nf] * $load_finger * [dict get $tt iref] / $current}]
        dict set bias_devices $role [sink $tail $per_um $wanted]
    }
    dict set design bias devices $bias_devices

    # The allowance is the reference's I R, which falls with temperature,
    # while vcm's rise with it takes room from the PMOS side. rallow grows
    # until the tails keep their margin at every corner, as far as cm_pair
    # and the Gmf cell's load and PMOS cascode keep theirs.
    if {[least_margin $kit $design $filter $spec tail] < $limit} {
        set low 1.0
        set high 2.0
        for {set k 0} {$k < 10} {incr k} {
            set scale [expr {($low + $high) / 2.0}]
            dict set cm_devices rallow [resistor $kit $w [expr {$scale * $allowance / $pair_current}]]
            dict set design cm_ref devices $cm_devices
            set tails [least_margin $kit $design $filter $spec tail]
            if {$tails < $limit && [least_margin $kit $design $filter $spec top] >= $limit} {
                set low $scale
            } else {
                set high $scale
            }
        }
        set rallow [resistor $kit $w [expr {$high * $allowance / $pair_current}]]
        dict set cm_devices rallow $rallow
        dict set design cm_ref devices $cm_devices
        if {[least_margin $kit $design $filter $spec top] < $limit} {
            set rallow [resistor $kit $w [expr {$low * $allowance / $pair_current}]]
            dict set cm_devices rallow $rallow
        }
        dict set design cm_ref devices $cm_devices
    }

    # every corner
    set predictions {}
    set failures {}
    foreach corner [gadsize::corners $kit] {
        set name [dict get $corner name]
        set prediction [predict $kit $name $design $filter $spec]
        lappend predictions $prediction
        dict for {role value} [dict get $prediction margins] {
            if {$value < $limit} {
                lappend failures [format "%s at %s (%.1f mV)" $role $name [expr {1000 * $value}]]
            }
        }
    }
    if {[llength $failures]} {
        error "gadsize: the bias stack does not close with $limit V of margin: [join $failures {, }]"
    }

    # Bench targets. The windows of the operating point reject the beta
    # multiplier's off state and a wrong operating point, and leave room for
    # mismatch, which moved vcn 20 mV past a 50 mV window at tt. The
    # reference's spread over mismatch (6 % one sigma on SKY130) scales
    # vcn's offset from vcm, so its window widens with the offset.
    set bias_bench [dict create iref $current legs [expr {2 + $tail_legs}] tail_legs $tail_legs \
        load_fraction $fraction]
    foreach name $filter_cells {
        set cell [dict get $cells $name]
        dict set bias_bench ratio_$name [expr {[dict get $cell bench itail] / $current}]
    }
    dict set bias_bench load_nominal [expr {$iload / $itail}]
    dict set bias_bench fold [expr {[dict get $gmf variant] eq "folded" ? 1 : 0}]
    foreach key {iref vbn vcm vcn vcp vcmc} {
        set values [lmap prediction $predictions {dict get $prediction $key}]
        set low [tcl::mathfunc::min {*}$values]
        set high [tcl::mathfunc::max {*}$values]
        switch -- $key {
            iref { set slack [expr {0.25 * $high}] }
            vcn { set slack [expr {0.1 + 0.25 * abs($offset)}] }
            default { set slack 0.1 }
        }
        dict set bias_bench ${key}_low [expr {$low - $slack}]
        dict set bias_bench ${key}_high [expr {$high + $slack}]
    }
    set cm_bench [dict create legs $cm_legs vcn_legs $vcn_legs vcm_legs [expr {$cm_legs - $vcn_legs}] \
        allowance $allowance vcn_offset $offset]

    set bias_params [gadsize::size::params_text [dict create kit $kit cell bias variant $bias_variant \
        devices $bias_devices bench $bias_bench target [dict create iref_ua [expr {$current * 1e6}]]] $command]
    set cm_params [gadsize::size::params_text [dict create kit $kit cell cm_ref variant $variant \
        devices $cm_devices bench $cm_bench target [dict create vcn_offset $offset]] $command]
    set report [report_text $kit $design $predictions $r $command]
    return [list bias $bias_params $report cm_ref $cm_params ""]
}

# Least margin over the corners of the filter cells' tails (roles tail),
# of the devices above vcm (roles top) or of one role
proc gadsize::bias::least_margin {kit design filter spec roles} {
    switch -- $roles {
        tail { set roles [lmap name $gadsize::bias::filter_cells {string cat tail_ $name}] }
        top { set roles {cm_pair load pcascode} }
    }
    set least 1.0
    foreach corner [gadsize::corners $kit] {
        set margins [dict get [predict $kit [dict get $corner name] $design $filter $spec] margins]
        foreach role $roles {
            if {[dict exists $margins $role]} {
                set least [expr {min($least, [dict get $margins $role])}]
            }
        }
    }
    return $least
}

# resistor of the degeneration material and width with resistance r at tt
proc gadsize::bias::resistor {kit w r} {
    set length [gadsize::size::resistor_length $kit $w $r]
    set device [dict create type rpoly w $w l $length]
    if {[gadsize::size::pieces $length] > 1} {
        dict set device pieces [gadsize::size::pieces $length]
    }
    return $device
}

proc gadsize::bias::report_text {kit design predictions r command} {
    set devices [dict get $design bias devices]
    set plan [dict get $design plan]
    set lines [list "# bias and cm_ref for $kit: written by $command, do not edit" ""]
    lappend lines [format "beta multiplier: K = 4, rb %.0f Ohm at tt (%s), %d tail legs, %d reference legs (%d into vcn)" \
        $r [kit::device_line [dict get $devices rb]] [dict get $plan tail_legs] [dict get $plan cm_legs] \
        [dict get $plan vcn_legs]]
    lappend lines "" [format "%-8s %8s %7s %7s %7s %7s %7s %7s %7s %7s %7s %9s" corner iref_uA vbn vcm vcn \
        vcn_err vcn_room vcp vcmc allow load vsink_err]
    foreach prediction $predictions {
        lappend lines [format "%-8s %8.3f %7.3f %7.3f %7.3f %7.3f %7.3f %7.3f %7.3f %7.3f %7.3f %8.1f%%" \
            [dict get $prediction corner] [expr {1e6 * [dict get $prediction iref]}] \
            {*}[lmap key {vbn vcm vcn vcn_error vcn_margin vcp vcmc allowance load_ratio vsink_error} {
                dict get $prediction $key}]]
    }
    lappend lines "" "VDS - VDSAT (mV), least at each corner and by role:"
    set roles [dict keys [dict get [lindex $predictions 0] margins]]
    lappend lines [format "%-14s%s" role [join [lmap prediction $predictions {format %8s [dict get $prediction corner]}] ""]]
    foreach role $roles {
        lappend lines [format "%-14s %s" $role [join [lmap prediction $predictions {
            format %8.0f [expr {1000 * [dict get $prediction margins $role]}]}] ""]]
    }
    lappend lines "" "Voltages in V. vcn_err is vcn less vcm + vcn_offset, and vcn_room the VDS - VDSAT of the vcn leg,\
        which is not held to the margin: where vcm + vcn_offset comes within a VDSAT of vdd the leg enters\
        triode and vcn settles short of it. load is the fixed loads' current over load_fraction of their\
        nominal, both at the tail replica's density. The vcp sink runs at VDS = vcp, and its current is off its\
        saturated value by vsink_err."
    return [join $lines \n]\n
}

# The bench include of the bias or common-mode reference cell: its bench
# entries as .param lines and ngspice variables, and for the bias the probe
# devices of bench/bias.sp, copies of the devices that the bias sets in the
# filter's cells, read from the parameter files beside the cell's.
proc gadsize::bias::write_bench {kit cell outdir source} {
    variable filter_cells
    set design $gadsize::params($cell)
    set bench [dict get $design bench]
    set values {}
    dict for {key value} $bench {
        lappend values ${cell}_$key=[gadsize::number $value]
    }
    set lines [list "* $cell bench entries for $kit: written by bin/gadsize netlist $kit $cell from $source, do not edit" \
        ".param [join $values { }]"]

    if {$cell eq "bias"} {
        set folder [file dirname [file join $gadsize::root $source]]
        set probes [list leg [dict get $design devices bpmos]]
        foreach name $filter_cells {
            set path [file join $folder $name.tcl]
            if {![file exists $path]} {
                error "gadsize: no parameter file [gadsize::relative $path] beside $source for the bias probes"
            }
            set filter [gadsize::read_params $path]
            lappend probes tail_$name [dict get $filter devices tail] pair_$name [pair_of $filter]
            if {$name eq "gm_cell"} {
                lappend probes load [dict get $filter devices load] pcascode [dict get $filter devices pcascode]
            }
        }
        foreach {name device} $probes {
            lappend lines ".subckt ${cell}_$name d g s b" "XM1 d g s b [kit::device_line $device]" ".ends"
        }
    }

    # operating-point vectors of a probe X<name>: head, name, tail
    lappend lines .control
    dict for {key value} $bench {
        lappend lines "set ${cell}_$key = [gadsize::number $value]"
    }
    foreach type {nmos pmos} {
        set column [dict get $::kit::lut_columns vdsat_V]
        if {![regexp {\$([a-z]+)} $column -> parameter]} {
            error "gadsize: the vdsat_V column of $kit names no operating-point parameter"
        }
        set path [kit::lut_probe $type NAME.xm1 $parameter]
        set at [string first NAME $path]
        lappend lines "set ${cell}_${type}_saturation_head = \"[string range $path 0 [expr {$at - 1}]]\"" \
            "set ${cell}_${type}_saturation_tail = \"[string range $path [expr {$at + 4}] end]\""
    }
    lappend lines .endc
    gadsize::write_atomic [file join $outdir ${cell}_bench.spice] [join $lines \n]\n
}
