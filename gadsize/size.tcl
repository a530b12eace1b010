namespace eval gadsize::size {
    variable memo
    array set memo {}
    variable roles {tail pair ncascode pcascode load}
}

# Sizing of gm_cell from the gm/ID tables. Every device carries the tail
# current of its side (the pair and the cascode that takes its drain current
# swing by delta with the input), and the bias follows the cell bench: the
# common mode is a replica of the pair over an allowance, the outputs are
# held there, the NMOS cascode gate sits vcn_offset above it and the PMOS
# cascode gate comes from a replica of load and cascode. Each corner is
# checked at rest and at the peak of the swing.

# spec file, read like a parameter file
proc gadsize::size::read_spec {path} {
    set spec [gadsize::read_variables $path "spec file" \
        {cell gm itail gout_max swing swing_min margin reserve degeneration fold frequency lag_max \
            output_swing}]
    dict for {name value} $spec {
        if {$name in {cell degeneration}} {
            continue
        }
        if {![string is double -strict $value] || $value < 0} {
            error "gadsize: '$name' in $path is '$value', not a number of zero or more"
        }
    }
    lassign [dict get $spec degeneration] low high
    if {[llength [dict get $spec degeneration]] != 2 || ![string is double -strict $low]
            || ![string is double -strict $high] || $low <= 0 || $high < $low} {
        error "gadsize: 'degeneration' in $path must be two numbers, low and high"
    }
    foreach name {gm itail swing swing_min} {
        if {[dict get $spec $name] <= 0} {
            error "gadsize: '$name' in $path must be above zero"
        }
    }
    if {[dict get $spec swing_min] > [dict get $spec swing]} {
        error "gadsize: 'swing_min' in $path is above 'swing'"
    }
    return $spec
}

# Operating point of a whole device of total width w (um) carrying current
# (A), from the table of one finger. Lookups are remembered, with voltages
# rounded to 1 mV, because the search asks for the same points many times.
proc gadsize::size::device {kit type corner l w current vds vsb} {
    variable memo
    set vds [format %.3f [expr {max($vds, 0.005)}]]
    set vsb [format %.3f [expr {max($vsb, 0.0)}]]
    set idw [format %.6g [expr {$current / $w}]]
    set key [list $kit $type $corner $l $idw $vds $vsb]
    if {![info exists memo($key)]} {
        if {[catch {gadsize::lut::op $kit $type $corner -l $l -vds $vds -vsb $vsb -idw $idw} op]} {
            if {![string match "*ID/W*outside the table*" $op]} {
                return -code error -errorinfo $::errorInfo $op
            }

            # A device squeezed into triode by a trial bias carries its current
            # at no VGS of the table. It is given the top of the VGS axis and a
            # VDSAT of 1 V, so that its margin reads about -1 V and the bias
            # search moves away from it. A device that carries less than the
            # table's least current (deep under threshold at a hot corner)
            # is read at the bottom of the axis instead.
            set axis [dict get [gadsize::lut::table $kit $type $corner] grid vgs_V]
            set op [gadsize::lut::op $kit $type $corner -l $l -vds $vds -vsb $vsb -vgs [lindex $axis 0]]
            if {[value $op idw] < $idw} {
                set op [gadsize::lut::op $kit $type $corner -l $l -vds $vds -vsb $vsb -vgs [lindex $axis end]]
                dict set op vdsat_V 1.0
            }
        }
        set memo($key) $op
    }
    set op $memo($key)
    set scale [expr {$w / [dict get $op w_um]}]
    set result [dict create w $w l $l id $current vds $vds vsb $vsb]
    foreach key {gm gds gmb cgg cgs cgd cdd} {
        dict set result $key [expr {[value $op $key] * $scale}]
    }
    foreach key {vgs vth vdsat} {
        dict set result $key [value $op $key]
    }
    return $result
}

# a column of a lookup, named with or without its unit
proc gadsize::size::value {op key} {
    foreach name [list $key ${key}_A ${key}_S ${key}_F ${key}_V] {
        if {[dict exists $op $name]} {
            return [dict get $op $name]
        }
    }
    error "gadsize: the table lookup gave no '$key'"
}

proc gadsize::size::width {device} {
    return [expr {[dict get $device w] * [dict get $device nf]}]
}

# A source-bulk voltage held inside the table while a fixed-point loop is
# still settling. The last pass is not held, so that an operating point off
# the table fails there.
proc gadsize::size::inside {kit type corner vsb settling} {
    if {!$settling} {
        return $vsb
    }
    set top [lindex [dict get [gadsize::lut::table $kit $type $corner] grid vsb_V] end]
    return [expr {min(max($vsb, 0.0), $top)}]
}

# Gate-source voltage of the pair with its source at vcm + vin - VGS, so
# that the body effect follows the source.
proc gadsize::size::pair_at {kit corner device current vin vcm vds} {
    set vs [expr {$vcm + $vin - 0.5}]
    for {set k 0} {$k < 6} {incr k} {
        set op [device $kit nmos $corner [dict get $device l] [width $device] $current $vds \
            [inside $kit nmos $corner $vs [expr {$k < 5}]]]
        set vs [expr {$vcm + $vin - [dict get $op vgs]}]
    }
    dict set op node $vs
    return $op
}

# NMOS cascode with its gate at vcn and its drain at vout
proc gadsize::size::ncascode_at {kit corner device current vcn vout} {
    set d [expr {$vcn - 0.5}]
    for {set k 0} {$k < 6} {incr k} {
        set op [device $kit nmos $corner [dict get $device l] [width $device] $current \
            [expr {$vout - $d}] [inside $kit nmos $corner $d [expr {$k < 5}]]]
        set d [expr {$vcn - [dict get $op vgs]}]
    }
    dict set op node $d
    return $op
}

# PMOS cascode with its gate at vcp and its drain at vout, and the load
# above it; returns {load cascode}, the load op carrying its node p
proc gadsize::size::pmos_at {kit corner load pcascode load_current cascode_current vdd vcp vout} {
    set p [expr {$vdd - 0.3}]
    for {set k 0} {$k < 6} {incr k} {
        set cascode_op [device $kit pmos $corner [dict get $pcascode l] [width $pcascode] \
            $cascode_current [expr {$p - $vout}] [inside $kit pmos $corner [expr {$vdd - $p}] [expr {$k < 5}]]]
        set p [expr {$vcp + [dict get $cascode_op vgs]}]
    }
    set load_op [device $kit pmos $corner [dict get $load l] [width $load] $load_current \
        [expr {$vdd - $p}] 0]
    dict set cascode_op node $p
    return [list $load_op $cascode_op]
}

# The load gate that makes the load carry its current at rest, as the cell
# bench's common-mode servo does, with the PMOS cascode gate at vcp
proc gadsize::size::pmos_rest {kit corner load pcascode load_current cascode_current vdd vcp vout} {
    set p [expr {$vdd - 0.3}]
    for {set k 0} {$k < 6} {incr k} {
        set load_op [device $kit pmos $corner [dict get $load l] [width $load] $load_current \
            [expr {$vdd - $p}] 0]
        set cascode_op [device $kit pmos $corner [dict get $pcascode l] [width $pcascode] \
            $cascode_current [expr {$p - $vout}] [inside $kit pmos $corner [expr {$vdd - $p}] [expr {$k < 5}]]]
        set p [expr {$vcp + [dict get $cascode_op vgs]}]
    }
    set load_op [device $kit pmos $corner [dict get $load l] [width $load] $load_current \
        [expr {$vdd - $p}] 0]
    dict set cascode_op node $p
    return [list $load_op $cascode_op [expr {$vdd - [dict get $load_op vgs]}]]
}

# Drain current of a device at the given terminal voltages, magnitudes for
# the PMOS
proc gadsize::size::current_of {kit type corner device vgs vds vsb} {
    set op [gadsize::lut::op $kit $type $corner -l [dict get $device l] -vds [expr {max($vds, 0.005)}] \
        -vsb $vsb -vgs $vgs]
    return [expr {[value $op id] * [width $device] / [value $op w_um]}]
}

# PMOS cascode gate from the bias replica: replica_load fingers of the load
# with their gate on the diode node, over replica_cascode fingers of the
# PMOS cascode connected as a diode, carrying the load's current per finger.
# The load fingers run in triode, and the cascode fingers at a density
# replica_load/replica_cascode times the load's per finger, so the gate
# sits low enough to leave the loads their VDSAT and some room.
proc gadsize::size::vcp_replica {kit corner design vdd} {
    variable memo
    set bias [dict get $design bench]
    set load [dict replace [dict get $design devices load] nf [dict get $bias replica_load]]
    set cascode [dict replace [dict get $design devices pcascode] nf [dict get $bias replica_cascode]]
    set current [expr {[dict get $bias iload] * [dict get $load nf] / [dict get $design devices load nf]}]
    set key [list vcp $kit $corner $load $cascode $current $vdd]
    if {[info exists memo($key)]} {
        return $memo($key)
    }

    # Bisection on the VDS of the load fingers: with the cascode's VGS below
    # their drain, a larger VDS lowers vcp and raises their current.
    set low 0.03
    set high [expr {0.5 * $vdd}]
    set vgs [expr {0.5 * $vdd}]
    for {set k 0} {$k < 14} {incr k} {
        set vds [expr {($low + $high) / 2.0}]
        set vgs [dict get [device $kit pmos $corner [dict get $cascode l] [width $cascode] $current \
            $vgs [inside $kit pmos $corner $vds 1]] vgs]
        set vcp [expr {$vdd - $vds - $vgs}]
        if {$vcp < 0 || [current_of $kit pmos $corner $load [expr {$vdd - $vcp}] $vds 0] > $current} {
            set high $vds
        } else {
            set low $vds
        }
    }
    set vds [expr {($low + $high) / 2.0}]
    set vgs [dict get [device $kit pmos $corner [dict get $cascode l] [width $cascode] $current \
        $vgs [inside $kit pmos $corner $vds 1]] vgs]
    set memo($key) [expr {$vdd - $vds - $vgs}]
    return $memo($key)
}

# Tail and sink share vbn, which the bench sets for the current per side.
# Returns {tail_current sink_current}.
proc gadsize::size::split_at {kit corner tail sink total vs d} {
    set low 0.05
    set high 1.5
    for {set k 0} {$k < 40} {incr k} {
        set vgs [expr {($low + $high) / 2.0}]
        set sum [expr {[current_at $kit $corner $tail $vgs $vs] + [current_at $kit $corner $sink $vgs $d]}]
        if {$sum < $total} {
            set low $vgs
        } else {
            set high $vgs
        }
    }
    set tail_current [current_at $kit $corner $tail $vgs $vs]
    return [list $tail_current [expr {$total - $tail_current}]]
}

# drain current of an NMOS device with its source at vss
proc gadsize::size::current_at {kit corner device vgs vds} {
    return [current_of $kit nmos $corner $device $vgs $vds 0]
}

proc gadsize::size::margin_of {op} {
    return [expr {[dict get $op vds] - [dict get $op vdsat]}]
}

# The bench's common mode: a diode-connected replica of the pair at the tail
# current, its source at the allowance
proc gadsize::size::common_mode {kit corner pair current allowance} {
    set vgs 0.5
    for {set k 0} {$k < 4} {incr k} {
        set vgs [dict get [device $kit nmos $corner [dict get $pair l] [width $pair] $current $vgs $allowance] vgs]
    }
    return [expr {$allowance + $vgs}]
}

# Evaluates one design at one corner: the rest point, Gm, the differential
# output conductance, the non-dominant pole and the lag at rest, and the
# least VDS - VDSAT of each role over the rest point and the four peaks of
# the swing (input and output each up or down). The variants are cascode
# (the pair drains into NMOS cascodes), folded (the pair drains into the
# PMOS load node, NMOS cascodes and sinks below the outputs) and plain (the
# pair drains into the outputs, which is not drawn and serves the variant
# study only).
proc gadsize::size::evaluate {kit design corner_name spec} {
    set corner [gadsize::corner $kit $corner_name]
    set vdd [dict get $corner vdd]
    set variant [expr {[dict exists $design variant] ? [dict get $design variant] : "cascode"}]
    set devices [dict get $design devices]
    set bias [dict get $design bench]
    set side [dict get $bias iside]
    set vcm [common_mode $kit $corner_name [dict get $devices pair] [dict get $bias itail] \
        [dict get $bias allowance]]
    set vcn [expr {$vcm + [dict get $bias vcn_offset]}]
    set vcp [vcp_replica $kit $corner_name $design $vdd]
    set rs_device [dict get $devices rs]
    set rs [resistance $kit $corner_name $rs_device]
    set roles [dict keys [dict remove $devices rs cs]]
    set across [expr {[dict exists $devices cs] ? [capacitance $kit $corner_name [dict get $devices cs]] : 0.0}]
    foreach role $roles {
        set $role [dict get $devices $role]
    }

    # rest point, the folded variant starting from the split of tail and
    # sink by their W/L
    set tail_current $side
    set sink_current 0
    if {$variant eq "folded"} {
        set tail_share [expr {[width $tail] / [dict get $tail l]}]
        set sink_share [expr {[width $sink] / [dict get $sink l]}]
        set sink_current [expr {$side * $sink_share / ($tail_share + $sink_share)}]
        set tail_current [expr {$side - $sink_current}]
    }
    set pair_vds 0.2
    for {set k 0} {$k < 4} {incr k} {
        set pair_op [pair_at $kit $corner_name $pair $tail_current 0 $vcm $pair_vds]
        set vs [dict get $pair_op node]
        switch -- $variant {
            cascode {
                set cascode_op [ncascode_at $kit $corner_name $ncascode $tail_current $vcn $vcm]
                set pair_vds [expr {[dict get $cascode_op node] - $vs}]
                set load_current $tail_current
                set pcascode_current $tail_current
            }
            folded {
                set cascode_op [ncascode_at $kit $corner_name $ncascode $sink_current $vcn $vcm]
                lassign [split_at $kit $corner_name $tail $sink $side $vs [dict get $cascode_op node]] \
                    tail_current sink_current
                set load_current $side
                set pcascode_current $sink_current
            }
            plain {
                set pair_vds [expr {$vcm - $vs}]
                set load_current $tail_current
                set pcascode_current $tail_current
            }
        }
        lassign [pmos_rest $kit $corner_name $load $pcascode $load_current $pcascode_current \
            $vdd $vcp $vcm] load_op pcascode_op vcmc
        if {$variant eq "folded"} {
            set pair_vds [expr {[dict get $pcascode_op node] - $vs}]
        }
    }
    set pair_op [device $kit nmos $corner_name [dict get $pair l] [width $pair] $tail_current $pair_vds $vs]
    set rest [dict create pair $pair_op pcascode $pcascode_op load $load_op \
        tail [device $kit nmos $corner_name [dict get $tail l] [width $tail] $tail_current $vs 0]]
    if {$variant ne "plain"} {
        dict set rest ncascode $cascode_op
    }
    if {$variant eq "folded"} {
        dict set rest sink [device $kit nmos $corner_name [dict get $sink l] [width $sink] $sink_current \
            [dict get $cascode_op node] 0]
    }
    set margins {}
    foreach role $roles {
        dict set margins $role [margin_of [dict get $rest $role]]
    }

    set small [small_signal $variant $rest $rs [dict get $spec frequency] $across]
    set gm [dict get $small gm]

    # peaks: delta is the change of each side's pair current, Gm times the swing
    set swing [dict get $spec swing]
    set half [expr {$swing / 2.0}]
    set delta [expr {min($gm * $swing, 0.9 * $tail_current)}]
    foreach sign_in {1 -1} {
        set current [expr {$tail_current + $sign_in * $delta}]
        set vin [expr {$sign_in * $half}]
        foreach sign_out {1 -1} {
            set vout [expr {$vcm + $sign_out * $half}]
            set peak {}
            set pair_peak [pair_at $kit $corner_name $pair $current $vin $vcm $pair_vds]
            set vs_peak [dict get $pair_peak node]
            switch -- $variant {
                cascode {
                    set cascode_peak [ncascode_at $kit $corner_name $ncascode $current $vcn $vout]
                    dict set peak ncascode $cascode_peak
                    set top [dict get $cascode_peak node]
                    lassign [pmos_at $kit $corner_name $load $pcascode $tail_current $tail_current \
                        $vdd $vcp $vout] load_peak pcascode_peak
                }
                folded {
                    set cascode_peak [ncascode_at $kit $corner_name $ncascode $sink_current $vcn $vout]
                    dict set peak ncascode $cascode_peak
                    dict set peak sink [device $kit nmos $corner_name [dict get $sink l] [width $sink] \
                        $sink_current [dict get $cascode_peak node] 0]
                    lassign [pmos_at $kit $corner_name $load $pcascode $side \
                        [expr {max($sink_current - $sign_in * $delta, 0.02 * $sink_current)}] \
                        $vdd $vcp $vout] load_peak pcascode_peak
                    set top [dict get $pcascode_peak node]
                }
                plain {
                    set top $vout
                    lassign [pmos_at $kit $corner_name $load $pcascode $tail_current $tail_current \
                        $vdd $vcp $vout] load_peak pcascode_peak
                }
            }
            dict set peak pair [device $kit nmos $corner_name [dict get $pair l] [width $pair] \
                $current [expr {$top - $vs_peak}] $vs_peak]
            dict set peak tail [device $kit nmos $corner_name [dict get $tail l] [width $tail] \
                $tail_current $vs_peak 0]
            dict set peak load $load_peak
            dict set peak pcascode $pcascode_peak
            foreach role $roles {
                set value [margin_of [dict get $peak $role]]
                if {$value < [dict get $margins $role]} {
                    dict set margins $role $value
                }
            }
        }
    }

    # loads and PMOS cascodes with each output half the output swing off
    set room {}
    foreach sign_out {1 -1} {
        set vout [expr {$vcm + $sign_out * [dict get $spec output_swing] / 2.0}]
        lassign [pmos_at $kit $corner_name $load $pcascode $load_current $pcascode_current \
            $vdd $vcp $vout] load_out pcascode_out
        foreach role {load pcascode} op [list $load_out $pcascode_out] {
            set value [margin_of $op]
            if {![dict exists $room $role] || $value < [dict get $room $role]} {
                dict set room $role $value
            }
        }
    }
    foreach role {load pcascode} {
        dict set room $role [expr {min([dict get $room $role], [margin_of [dict get $rest $role]])}]
        dict set margins $role [expr {min([dict get $margins $role], [dict get $room $role])}]
    }

    set nodes [dict create vs $vs p [dict get $pcascode_op node] vcmc $vcmc vcp $vcp]
    if {$variant ne "plain"} {
        dict set nodes d [dict get $cascode_op node]
    }
    return [dict merge $small [dict create corner $corner_name variant $variant vdd $vdd rs $rs \
        idd [expr {2.0 * $side}] margins $margins room $room rest $rest nodes $nodes vcm $vcm \
        tail_current $tail_current sink_current $sink_current load_current $load_current \
        pcascode_current $pcascode_current]]
}

# Gm, output conductance, non-dominant pole and lag of one side at rest. The
# source sees 2/Rs and twice the capacitor across it (the middle of Rs is a
# virtual ground for a differential signal), the tail and the pair's
# source-side capacitance. The pair's drain node carries its own drain
# capacitance and the source side of the cascode that takes its current.
proc gadsize::size::small_signal {variant rest rs frequency {across 0.0}} {
    foreach key {gm gmb gds cgs cgd cdd} {
        set $key [dict get $rest pair $key]
    }
    set tail [dict get $rest tail]
    set pcascode [dict get $rest pcascode]
    set load [dict get $rest load]
    set cs [expr {[dict get $tail cdd] + $cdd + 2.0 * $across}]
    set ys [expr {2.0 / $rs + [dict get $tail gds]}]
    set source [expr {1.0 / $ys}]
    set pair_r [expr {(1 + ($gm + $gmb) * $source) / $gds + $source}]

    switch -- $variant {
        cascode {
            set ncascode [dict get $rest ncascode]
            set gc [expr {[dict get $ncascode gm] + [dict get $ncascode gmb] + [dict get $ncascode gds]}]
            set gnode [expr {$gc + 1.0 / $pair_r}]
            set cd [expr {$cdd + [dict get $ncascode cgs] + [junction $ncascode]}]
            set down [stack_r $ncascode $pair_r]
            set up [stack_r $pcascode [expr {1.0 / [dict get $load gds]}]]
        }
        folded {
            set ncascode [dict get $rest ncascode]
            set gc [expr {[dict get $pcascode gm] + [dict get $pcascode gmb] + [dict get $pcascode gds]}]
            set gnode [expr {$gc + [dict get $load gds] + 1.0 / $pair_r}]
            set cd [expr {$cdd + [dict get $load cdd] + [dict get $pcascode cgs] + [junction $pcascode]}]
            set down [stack_r $ncascode [expr {1.0 / [dict get $rest sink gds]}]]
            set up [stack_r $pcascode [expr {1.0 / ([dict get $load gds] + 1.0 / $pair_r)}]]
        }
        plain {
            set gc 1e30
            set gnode 1e30
            set cd 0
            set down $pair_r
            set up [stack_r $pcascode [expr {1.0 / [dict get $load gds]}]]
        }
    }
    set gout [expr {(1.0 / $down + 1.0 / $up) / 2.0}]

    set omega [expr {2 * acos(-1) * $frequency}]
    lassign [transconductance $gm $gmb $gds $cgs $cgd $ys $cs $gc $gnode $cd 0] low
    lassign [transconductance $gm $gmb $gds $cgs $cgd $ys $cs $gc $gnode $cd $omega] real imaginary
    set lag [expr {-atan2($imaginary, $real)}]
    set pole [expr {$cd > 0 ? $gnode / (2 * acos(-1) * $cd) : 1e30}]
    return [dict create gm $low gout $gout lag $lag n [expr {$gm * $rs / 2.0}] pole $pole \
        share [expr {$gc / $gnode}]]
}

# Source junction of a cascode, taken as its drain's capacitance less the
# drain-gate part, because the tables give the drain side only and the
# source's overlap is already in cgs
proc gadsize::size::junction {op} {
    return [expr {max(0.0, [dict get $op cdd] - [dict get $op cgd])}]
}

# output resistance of a cascode device over a resistance below it
proc gadsize::size::stack_r {cascode below} {
    set ro [expr {1.0 / [dict get $cascode gds]}]
    return [expr {$ro + $below * (1 + ([dict get $cascode gm] + [dict get $cascode gmb]) * $ro)}]
}

# Gm(j omega) of the half circuit as {real imaginary}: the channel current
# with the source node solved, less the pair's gate-drain current, shared at
# the drain node between the admittance gc of the device that takes it and
# the rest of the node's conductance (gnode in all) and capacitance cd.
proc gadsize::size::transconductance {gm gmb gds cgs cgd ys cs gc gnode cd omega} {
    # source voltage per gate volt: (gm + j w cgs) / (ys + gm + gmb + gds + j w (cgs + cs))
    set num_r $gm
    set num_i [expr {$omega * $cgs}]
    set den_r [expr {$ys + $gm + $gmb + $gds}]
    set den_i [expr {$omega * ($cgs + $cs)}]
    set mag [expr {$den_r * $den_r + $den_i * $den_i}]
    set vs_r [expr {($num_r * $den_r + $num_i * $den_i) / $mag}]
    set vs_i [expr {($num_i * $den_r - $num_r * $den_i) / $mag}]

    # drain current per gate volt, less the gate-drain current
    set id_r [expr {$gm - ($gm + $gmb + $gds) * $vs_r}]
    set id_i [expr {-($gm + $gmb + $gds) * $vs_i - $omega * $cgd}]

    # through gc / (gnode + j w cd); a gate volt is half the input
    set mag [expr {$gnode * $gnode + $omega * $omega * $cd * $cd}]
    set h_r [expr {$gc * $gnode / $mag}]
    set h_i [expr {-$gc * $omega * $cd / $mag}]
    return [list [expr {($id_r * $h_r - $id_i * $h_i) / 2.0}] [expr {($id_r * $h_i + $id_i * $h_r) / 2.0}]]
}

# The least of a dict of dicts {corner {role margin}}, as {role corner value}.
# Ties keep the first corner and role met.
proc gadsize::size::least_margin {margins} {
    set least {}
    dict for {corner roles} $margins {
        dict for {role value} $roles {
            if {![string is double -strict $value]} {
                error "gadsize: margin of $role at $corner is '$value', not a number"
            }
            if {$least eq "" || $value < [lindex $least 2]} {
                set least [list $role $corner $value]
            }
        }
    }
    if {$least eq ""} {
        error "gadsize: no margins to compare"
    }
    return $least
}

# Fails with the device and corner of the least margin when it is under the
# limit.
proc gadsize::size::check_stack {margins limit} {
    lassign [least_margin $margins] role corner value
    if {$value < $limit} {
        error [format "gadsize: VDS - VDSAT of the %s is %.1f mV at %s, under the %.0f mV limit" \
            $role [expr {1e3 * $value}] $corner [expr {1e3 * $limit}]]
    }
    return [list $role $corner $value]
}

# Total width to fingers of the table's width, because the kits' narrow
# fingers carry several per cent less current per um than the table's, while
# the current of equal fingers scales exactly with their count. The pair is
# drawn as two units, so its count is even.
proc gadsize::size::fingers {kit type total {even 0}} {
    set w [dict get [gadsize::lut::table $kit $type tt] w_um]
    set most [dict get $::kit::sizing max_fingers]
    set least [expr {$even ? 2 : 1}]

    # A device too small for the least count of table fingers gets narrower
    # fingers, halved down to the kit's narrowest.
    set narrowest [dict get $::kit::sizing narrowest]
    while {$total / $w < $least - 0.5 && $w / 2.0 >= $narrowest} {
        set w [expr {$w / 2.0}]
    }
    if {$even} {
        set nf [expr {max(2, 2 * round($total / (2.0 * $w)))}]
    } else {
        set nf [expr {max(1, round($total / $w))}]
    }
    if {$nf > $most} {
        error [format "gadsize: %.1f um of %s needs more than %d fingers" $total $type $most]
    }
    return [dict create type $type w $w l 0 nf $nf]
}

# A device of the given gm/ID at tt, length l, current and bias estimate
proc gadsize::size::device_for {kit type l gmid current vds vsb} {
    set op [gadsize::lut::op $kit $type tt -l $l -vds $vds -vsb $vsb -gmid $gmid]
    set device [fingers $kit $type [expr {$current / [value $op idw]}]]
    dict set device l $l
    return $device
}

proc gadsize::size::lengths {kit type {longest 1e9}} {
    set lengths {}
    foreach l [dict get [gadsize::lut::table $kit $type tt] grid l_um] {
        if {$l >= [dict get $::kit::sizing shortest] && $l <= $longest} {
            lappend lengths $l
        }
    }
    return $lengths
}

# the least margin of a set of corner evaluations, as {role corner value}
proc gadsize::size::least_of {evaluations} {
    set margins {}
    foreach evaluation $evaluations {
        dict set margins [dict get $evaluation corner] [dict get $evaluation margins]
    }
    return [least_margin $margins]
}

proc gadsize::size::evaluate_all {kit design spec} {
    set result {}
    foreach corner [gadsize::corners $kit] {
        lappend result [evaluate $kit $design [dict get $corner name] $spec]
    }
    return $result
}

# least margin of some roles over every corner
proc gadsize::size::least_role {evaluations roles} {
    set least ""
    foreach evaluation $evaluations {
        foreach role $roles {
            set value [dict get $evaluation margins $role]
            if {$least eq "" || $value < $least} {
                set least $value
            }
        }
    }
    return $least
}

# Sets the bias for the largest least margin. The NMOS cascode gate shares
# the room of the devices above and below its source, the PMOS cascode's
# bias replica that of the loads and their cascodes (chosen before and after
# the rounds), and the common mode that of the tails against the
# PMOS stack (and in the folded variant the NMOS output stack as well), by
# way of the allowance under the common-mode replica.
proc gadsize::size::balance {kit design spec {rounds 8}} {
    set variant [dict get $design variant]
    set design [choose_replica $kit $design $spec [evaluate_all $kit $design $spec]]
    for {set k 0} {$k < $rounds} {incr k} {
        set evaluations [evaluate_all $kit $design $spec]
        foreach role {tail pair ncascode pcascode load sink} {
            if {[dict exists $design devices $role]} {
                set $role [least_role $evaluations $role]
            }
        }
        set pmos [expr {min($load, $pcascode)}]
        if {$variant eq "cascode"} {
            set steps [list vcn_offset [expr {0.6 * ($ncascode - $pair)}] allowance [expr {0.5 * ($pmos - $tail)}]]
        } elseif {$variant eq "plain"} {
            set steps [list allowance [expr {0.5 * ($pmos - min($tail, $pair))}]]
        } else {
            set steps [list vcn_offset [expr {0.6 * ($ncascode - $sink)}] \
                allowance [expr {0.5 * ($pmos - min($tail, $ncascode, $sink))}]]
        }

        # steps of at most 50 mV, because a starved device reads -1 V
        foreach {name step} $steps {
            set step [expr {max(-0.05, min(0.05, $step))}]
            dict set design bench $name [expr {round(1e3 * ([dict get $design bench $name] + $step)) / 1e3}]
        }
    }
    return [choose_replica $kit $design $spec [evaluate_all $kit $design $spec]]
}

# The finger counts of the PMOS cascode's bias replica that balance the
# least margin of the loads at rest against that of the PMOS cascodes with
# each output half the output swing off, as far as the loads keep the stack
# check's margin. A higher ratio of load to cascode fingers lowers vcp,
# which gives the loads room and takes it from the cascodes, so the balance
# is found by bisection on the ratio.
proc gadsize::size::choose_replica {kit design spec evaluations} {
    set load_fingers [dict get $design devices load nf]
    set cascode_fingers [dict get $design devices pcascode nf]
    set choices {}
    set seen {}
    for {set cascode 1} {$cascode <= min(3, $cascode_fingers)} {incr cascode} {
        for {set load 1} {$load <= $load_fingers} {incr load} {
            set ratio [format %.6f [expr {double($load) / $cascode}]]
            if {![dict exists $seen $ratio]} {
                dict set seen $ratio 1
                lappend choices [list $ratio $load $cascode]
            }
        }
    }
    set choices [lsort -real -index 0 $choices]

    set low 0
    set high [expr {[llength $choices] - 1}]
    set at_low [pmos_balance $kit $design $spec $evaluations [lindex $choices $low]]
    set at_high [pmos_balance $kit $design $spec $evaluations [lindex $choices $high]]
    if {[lindex $at_low 0] >= [lindex $at_low 1]} {
        set high $low
        set at_high $at_low
    } elseif {[lindex $at_high 0] <= [lindex $at_high 1]} {
        set low $high
        set at_low $at_high
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        set at_middle [pmos_balance $kit $design $spec $evaluations [lindex $choices $middle]]
        if {[lindex $at_middle 0] < [lindex $at_middle 1]} {
            set low $middle
            set at_low $at_middle
        } else {
            set high $middle
            set at_high $at_middle
        }
    }
    set best [expr {[tcl::mathfunc::min {*}$at_low] >= [tcl::mathfunc::min {*}$at_high] ? $low : $high}]

    # The loads keep the stack check's margin and reserve first: where the
    # balance leaves them less, the ratio rises to the least that gives it.
    # The swing takes some of the loads' margin at rest (in the folded
    # variant the PMOS cascode's current moves with the input), and that
    # share is taken from the evaluations in hand.
    set swing_share 0.0
    foreach evaluation $evaluations {
        set swing_share [expr {max($swing_share, [margin_of [dict get $evaluation rest load]] - \
            [dict get $evaluation margins load])}]
    }
    set need [expr {[dict get $spec margin] + [dict get $spec reserve] + $swing_share}]
    if {[lindex [pmos_balance $kit $design $spec $evaluations [lindex $choices $best]] 0] < $need} {
        set low $best
        set high [expr {[llength $choices] - 1}]
        while {$high - $low > 1} {
            set middle [expr {($low + $high) / 2}]
            if {[lindex [pmos_balance $kit $design $spec $evaluations [lindex $choices $middle]] 0] < $need} {
                set low $middle
            } else {
                set high $middle
            }
        }
        set best $high
    }
    lassign [lindex $choices $best] ratio load cascode
    dict set design bench replica_load $load
    dict set design bench replica_cascode $cascode
    return $design
}

# least margin over the corners of the loads at rest and of the PMOS
# cascodes at the output swing, as {load cascode}, for one replica choice
proc gadsize::size::pmos_balance {kit design spec evaluations choice} {
    lassign $choice ratio load_fingers cascode_fingers
    dict set design bench replica_load $load_fingers
    dict set design bench replica_cascode $cascode_fingers
    set load [dict get $design devices load]
    set pcascode [dict get $design devices pcascode]
    set least_load 1e9
    set least_cascode 1e9
    foreach evaluation $evaluations {
        set corner [dict get $evaluation corner]
        set vdd [dict get $evaluation vdd]
        set vcm [dict get $evaluation vcm]
        set load_current [dict get $evaluation load_current]
        set cascode_current [dict get $evaluation pcascode_current]
        set vcp [vcp_replica $kit $corner $design $vdd]
        set load_op [lindex [pmos_rest $kit $corner $load $pcascode $load_current $cascode_current \
            $vdd $vcp $vcm] 0]
        set cascode_op [lindex [pmos_at $kit $corner $load $pcascode $load_current $cascode_current $vdd $vcp \
            [expr {$vcm + [dict get $spec output_swing] / 2.0}]] 1]
        set least_load [expr {min($least_load, [margin_of $load_op])}]
        set least_cascode [expr {min($least_cascode, [margin_of $cascode_op])}]
    }
    return [list $least_load $least_cascode]
}

# The pair's width for a degeneration N at tt, with the body effect of the
# source taken into the solve
proc gadsize::size::pair_for {kit spec l degeneration vsb} {
    set current [dict get $spec itail]
    set target [dict get $spec gm]
    set ratio 0.2
    for {set k 0} {$k < 4} {incr k} {
        set gmid [expr {2.0 * $target * (1 + $degeneration * (1 + $ratio)) / $current}]
        set op [gadsize::lut::op $kit nmos tt -l $l -vds 0.2 -vsb $vsb -gmid $gmid]
        set ratio [expr {[value $op gmb] / [value $op gm]}]
    }
    set device [fingers $kit nmos [expr {$current / [value $op idw]}] 1]
    dict set device l $l
    return $device
}

# Rs for the Gm target from the pair's operating point at tt and the share
# of its drain current that reaches the output, on the kit's length grid of
# the resistor
proc gadsize::size::resistor_for {kit spec evaluation} {
    set pair [dict get $evaluation rest pair]
    set gm [dict get $pair gm]
    set gain [expr {$gm * [dict get $evaluation share] / (2.0 * [dict get $spec gm])}]
    set ys [expr {([dict get $pair gmb] + [dict get $pair gds] + $gm) / ($gain - 1)}]
    set conductance [expr {$ys - [dict get $evaluation rest tail gds]}]
    if {$conductance <= 0} {
        error "gadsize: the pair gives no more than the Gm target without degeneration"
    }
    set rs [expr {2.0 / $conductance}]
    set w [dict get $::kit::sizing rs_width]
    if {[dict exists $spec rs_width]} {
        set w [dict get $spec rs_width]
    }
    set l [resistor_length $kit $w $rs]
    set device [dict create type rpoly w $w l $l]
    set count [pieces $l]
    if {$count > 1} {
        dict set device pieces $count
    }
    return $device
}

# Pieces in series of a resistor of length l as the layout draws it: one
# up to the kit's longest piece, else an even count of equal pieces
proc gadsize::size::pieces {l} {
    set longest [dict get $::kit::sizing rs_piece]
    if {$l <= $longest + 1e-9} {
        return 1
    }
    return [expr {2 * int(ceil($l / (2.0 * $longest) - 1e-9))}]
}

# Resistance of a resistor device at a corner: each piece in series brings
# the contact heads of the table's fit, the offset of its line.
proc gadsize::size::resistance {kit corner device} {
    set count [expr {[dict exists $device pieces] ? [dict get $device pieces] : 1}]
    set w [dict get $device w]
    set l [dict get $device l]
    set head [expr {2 * [gadsize::lut::resistor $kit $corner $w $l] - [gadsize::lut::resistor $kit $corner $w [expr {2 * $l}]]}]
    return [expr {[gadsize::lut::resistor $kit $corner $w $l] + ($count - 1) * $head}]
}

# length of a resistor of width w with resistance r at tt as the layout
# draws it, on a 10 nm grid
proc gadsize::size::resistor_length {kit w r} {
    set short 0.5
    set long 1000.0
    foreach {length sense} [list $short 1 $long -1] {
        set device [dict create w $w l $length pieces [pieces $length]]
        if {$sense * ([resistance $kit tt $device] - $r) > 0} {
            error [format "gadsize: no resistor of %g um width gives %.0f Ohm" $w $r]
        }
    }
    for {set k 0} {$k < 40} {incr k} {
        set middle [expr {($short + $long) / 2.0}]
        if {[resistance $kit tt [dict create w $w l $middle pieces [pieces $middle]]] < $r} {
            set short $middle
        } else {
            set long $middle
        }
    }
    return [expr {round(100.0 * ($short + $long) / 2.0) / 100.0}]
}

# capacitance of a MIM device (w and l in um) at a corner, from the kit's
# area and edge densities
proc gadsize::size::capacitance {kit corner device} {
    set which [dict get [gadsize::corner $kit $corner] cap]
    set densities [dict get $::kit::mim_capacitance $which]
    set w [dict get $device w]
    set l [dict get $device l]
    return [expr {[dict get $densities area] * $w * $l + [dict get $densities edge] * 2.0 * ($w + $l)}]
}

# The MIM square across Rs that puts the middle of the predicted lag's
# spread over the corners at half the spec's lag_max. Where even the
# smallest square leads too far, the smallest is kept.
proc gadsize::size::capacitor_for {kit spec design} {
    lassign [dict get $::kit::sizing mim_side] smallest largest
    set aim [expr {[dict get $spec lag_max] / 2.0}]
    dict set design devices [dict remove [dict get $design devices] cs]
    set evaluations [evaluate_all $kit $design $spec]
    set low $smallest
    set high $largest
    if {[lag_middle $kit $spec $evaluations $high] > $aim} {
        error [format "gadsize: a %g um MIM square across Rs leaves a lag of %.2f mrad" \
            $high [expr {1e3 * [lag_middle $kit $spec $evaluations $high]}]]
    }
    if {[lag_middle $kit $spec $evaluations $low] > $aim} {
        for {set k 0} {$k < 30} {incr k} {
            set middle [expr {($low + $high) / 2.0}]
            if {[lag_middle $kit $spec $evaluations $middle] > $aim} {
                set low $middle
            } else {
                set high $middle
            }
        }
    }
    set side [expr {round(100.0 * $low) / 100.0}]
    return [dict create type mim w $side l $side]
}

# middle of the lag's spread over the corners with a square of the given side
proc gadsize::size::lag_middle {kit spec evaluations side} {
    set lags {}
    foreach evaluation $evaluations {
        set across [capacitance $kit [dict get $evaluation corner] [dict create w $side l $side]]
        lappend lags [dict get [small_signal [dict get $evaluation variant] [dict get $evaluation rest] \
            [dict get $evaluation rs] [dict get $spec frequency] $across] lag]
    }
    return [expr {([tcl::mathfunc::min {*}$lags] + [tcl::mathfunc::max {*}$lags]) / 2.0}]
}

# Current of the folded branch: the spec's fold factor times the peak signal
# current Gm times the swing, on a 1 uA grid
proc gadsize::size::fold_current {spec} {
    return [expr {ceil(1e6 * [dict get $spec fold] * [dict get $spec gm] * [dict get $spec swing]) / 1e6}]
}

# Candidate designs of one variant. Those whose closed-form stack slack is
# within 15 mV of the best (or 0.1 V or more) come first, ranked by the lag
# at tt that their operating points at a guessed bias predict, and the rest
# follow by their slack. The choices that move the lag
# are searched here (length and N of the pair, length and gm/ID of the
# cascode that takes the pair's drain current), and with them the lengths
# that set the output conductance (the other cascode, tails, loads and
# sinks). Tails, loads and sinks start at gm/ID 10; complete sets it.
proc gadsize::size::candidates {kit spec variant} {
    set current [dict get $spec itail]
    set vdd [dict get [gadsize::corner $kit tt] vdd]
    set vsb [expr {0.17 * $vdd}]
    set mirror [dict get $::kit::sizing mirror]
    set longest [dict get $::kit::sizing cascode_longest]
    set fold [expr {$variant eq "folded" ? [fold_current $spec] : 0}]
    set branch [expr {$variant eq "folded" ? $fold : $current}]
    if {$variant eq "folded"} {
        lassign {pcascode pmos ncascode nmos} searched type other other_type
        set pair_longest [dict get $::kit::sizing pair_longest]
    } else {
        lassign {ncascode nmos pcascode pmos} searched type other other_type
        set pair_longest [lindex [dict get $mirror nmos] end]
    }

    # the searched cascode, one device per distinct size
    set cascodes {}
    foreach l [lengths $kit $type $longest] {
        foreach gmid {8 10 12 14 16 18 20 22} {
            if {![catch {device_for $kit $type $l $gmid $branch 0.2 0.3} cascode] && $cascode ni $cascodes} {
                lappend cascodes $cascode
            }
        }
    }

    # the other devices by their lengths
    set others {}
    foreach l [lengths $kit $other_type $longest] {
        foreach other_gmid {14 20} {
            foreach tail_l [dict get $mirror nmos] {
                foreach load_l [dict get $mirror pmos] {
                    if {[catch {
                        set devices [dict create \
                            tail [device_for $kit nmos $tail_l 10 $current $vsb 0] \
                            load [device_for $kit pmos $load_l 10 [expr {$current + $fold}] 0.3 0] \
                            $other [device_for $kit $other_type $l $other_gmid $branch 0.2 0.3]]
                        if {$variant eq "folded"} {
                            dict set devices sink [device_for $kit nmos $tail_l 10 $fold 0.2 0]
                        }
                    }] || $devices in $others} {
                        continue
                    }
                    lappend others $devices
                }
            }
        }
    }

    lassign [dict get $spec degeneration] low high
    set ranked {}
    set screened {}
    set seen {}
    set best_short -1e9
    foreach l [lengths $kit nmos $pair_longest] {
        for {set n $low} {$n <= $high + 1e-9} {set n [expr {$n + 0.25}]} {
            if {[catch {pair_for $kit $spec $l $n $vsb} pair] || [dict exists $seen $pair]} {
                continue
            }
            dict set seen $pair 1
            foreach cascode $cascodes {
                if {$variant eq "cascode" && ![stack_closes $kit $spec $pair $cascode $vsb]} {
                    dict incr screened "pair and NMOS cascode" [llength $others]
                    continue
                }
                foreach base $others {
                    set devices [dict replace $base pair $pair $searched $cascode]
                    set rest {}
                    foreach role [dict keys $devices] {
                        set device [dict get $devices $role]
                        set role_current [expr {$role in {tail pair} ? $current : $branch}]
                        if {$role eq "load"} {
                            set role_current [expr {$current + $fold}]
                        }
                        set vsb_role [expr {$role eq "pair" ? $vsb : ($role in {ncascode pcascode} ? 0.3 : 0)}]
                        dict set rest $role [device $kit [dict get $device type] tt [dict get $device l] \
                            [width $device] $role_current 0.2 $vsb_role]
                    }
                    set gm [dict get $rest pair gm]
                    set gmb [dict get $rest pair gmb]
                    set rs [expr {2.0 * ($gm / (2.0 * [dict get $spec gm]) - 1) / ($gm + $gmb)}]
                    set small [small_signal $variant $rest $rs [dict get $spec frequency]]
                    if {[dict get $small n] < $low - 0.05 || [dict get $small n] > $high + 0.05} {
                        dict incr screened "degeneration"
                        continue
                    }
                    if {[dict get $small gout] > [dict get $spec gout_max]} {
                        dict incr screened "output conductance"
                        continue
                    }
                    lassign [room $kit $spec $variant $devices $vsb] short slack
                    set best_short [expr {max($best_short, $slack)}]
                    if {$short ne ""} {
                        dict incr screened $short
                        continue
                    }
                    lappend ranked [list [dict get $small lag] $slack \
                        [dict create variant $variant devices $devices]]
                }
            }
        }
    }
    set [namespace current]::slack $best_short
    if {[llength $ranked] == 0} {
        if {[dict size $screened] == 0} {
            error "no pair reaches the degeneration range $low to $high"
        }
        set reasons [lmap {reason count} $screened {format "%s (%d)" $reason $count}]
        error "every candidate falls short before completion: [join $reasons {, }]"
    }
    set best [tcl::mathfunc::max {*}[lmap entry $ranked {lindex $entry 1}]]
    set ample [expr {min($best - 0.015, 0.1)}]
    set first {}
    set rest {}
    foreach entry $ranked {
        if {[lindex $entry 1] >= $ample} {
            lappend first $entry
        } else {
            lappend rest $entry
        }
    }
    return [lmap entry [concat [lsort -real -index 0 $first] [lsort -real -decreasing -index 1 $rest]] {
        lindex $entry 2
    }]
}

# VDSAT at a corner of a tail, load or sink of length l and the given
# current, sized at tt for the highest gm/ID of the grid that the layout draws
# The pair and its NMOS cascode share the pair's VGS less the swing: true
# where both keep the margin at every corner
proc gadsize::size::stack_closes {kit spec pair ncascode vsb} {
    set current [dict get $spec itail]
    set room [expr {[dict get $spec swing] + 2 * [dict get $spec margin]}]
    foreach corner [gadsize::corners $kit] {
        set name [dict get $corner name]
        set op [device $kit nmos $name [dict get $pair l] [width $pair] $current 0.3 $vsb]
        set cascode [device $kit nmos $name [dict get $ncascode l] [width $ncascode] $current 0.3 [expr {2 * $vsb}]]
        if {[dict get $op vgs] - [dict get $op vdsat] - [dict get $cascode vdsat] < $room} {
            return 0
        }
    }
    return 1
}

proc gadsize::size::best_vdsat {kit type corner l current} {
    variable memo
    set key [list best $kit $type $l $current]
    if {![info exists memo($key)]} {
        set memo($key) ""
        set gmid [drawable $kit $type $l $current 20]
        if {$gmid > 0} {
            set memo($key) [device_for $kit $type $l $gmid $current 0.3 0]
        }
    }
    if {$memo($key) eq ""} {
        return 1.0
    }
    set device $memo($key)
    return [dict get [device $kit $type $corner $l [width $device] $current 0.3 0] vdsat]
}

# Screens a candidate with the stack in closed form, at every corner and with
# tails, loads and sinks at the highest gm/ID that the layout draws, so that
# only candidates which cannot close are dropped. low and high bound the allowance under the common-mode
# replica. Returns {what falls short, or nothing; slack in V}.
proc gadsize::size::room {kit spec variant devices vsb} {
    set current [dict get $spec itail]
    set half [expr {[dict get $spec swing] / 2.0}]
    set margin [dict get $spec margin]
    set fold [expr {$variant eq "folded" ? [fold_current $spec] : 0}]
    set branch [expr {$variant eq "folded" ? $fold : $current}]
    set low -1e9
    set high 1e9
    set slack 1e9
    foreach corner [gadsize::corners $kit] {
        set name [dict get $corner name]
        set pair [dict get $devices pair]
        set op [device $kit nmos $name [dict get $pair l] [width $pair] $current 0.3 $vsb]
        set vgs [dict get $op vgs]
        set pair_vdsat [dict get $op vdsat]
        set ncascode [dict get $devices ncascode]
        set ncascode_vdsat [dict get [device $kit nmos $name [dict get $ncascode l] [width $ncascode] \
            $branch 0.3 [expr {2 * $vsb}]] vdsat]
        set pcascode [dict get $devices pcascode]
        set pcascode_vdsat [dict get [device $kit pmos $name [dict get $pcascode l] [width $pcascode] \
            $branch 0.3 0.3] vdsat]
        set best(nmos) [best_vdsat $kit nmos $name [dict get $devices tail l] $current]
        set best(pmos) [best_vdsat $kit pmos $name [dict get $devices load l] [expr {$current + $fold}]]
        set vdd [dict get $corner vdd]
        set low [expr {max($low, $best(nmos) + $half + $margin)}]
        set high [expr {min($high, $vdd - $vgs - $best(pmos) - $pcascode_vdsat - $half - 2 * $margin)}]
        if {$variant eq "cascode"} {
            set slack [expr {min($slack, $vgs - $pair_vdsat - $ncascode_vdsat - 2 * $half - 2 * $margin)}]
        } else {
            set low [expr {max($low, $best(nmos) + $ncascode_vdsat + $half + 2 * $margin - $vgs)}]
        }
    }
    if {$low > $high} {
        return [list "common mode" [expr {$high - $low}]]
    }
    return [list "" [expr {min($slack, $high - $low)}]]
}

# Completes one candidate: tails, loads and sinks share the lowest gm/ID that
# leaves the margin and its reserve at every corner, because their noise and
# mismatch fall with gm/ID, and the bias is balanced. Returns the design with
# its corner evaluations, or an error naming the shortfall.
proc gadsize::size::complete {kit spec candidate} {
    set current [dict get $spec itail]
    set vdd [dict get [gadsize::corner $kit tt] vdd]
    set variant [dict get $candidate variant]
    set fold [expr {$variant eq "folded" ? [fold_current $spec] : 0}]
    set design $candidate
    dict set design bench [dict create allowance [expr {round(180.0 * $vdd) / 1e3}] \
        vcn_offset [expr {$variant eq "folded" ? 0.0 : round(170.0 * $vdd) / 1e3}] \
        replica_load 1 replica_cascode 1 iside [expr {$current + $fold}] itail $current \
        iload [expr {$current + $fold}]]
    set need [expr {[dict get $spec margin] + [dict get $spec reserve]}]

    # Bisection on the gm/ID grid, since the margins grow with gm/ID. Tails
    # and sinks, and loads, each stop at the highest gm/ID that the layout
    # draws. The top of the grid is tried first: where it fails, nothing on
    # the grid closes.
    set grid {6 7 8 9 10 11 12 13 14 15 16 17 18 19 20}
    set low -1
    set high [expr {[llength $grid] - 1}]
    set result [complete_at $kit $spec $design [lindex $grid $high]]
    lassign [lindex $result 2] role corner value
    if {$value < $need} {
        error [format "the least VDS - VDSAT is %.1f mV (%s at %s) with tails and loads at their highest gm/ID" \
            [expr {1e3 * $value}] $role $corner]
    }

    # each step starts from the bias and Rs of the last design that closed
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        set attempt [complete_at $kit $spec [lindex $result 0] [lindex $grid $middle]]
        if {[lindex $attempt 2 2] >= $need} {
            set high $middle
            set result $attempt
        } else {
            set low $middle
        }
    }

    # Rs once more for the final operating point, then the capacitor across it
    lassign $result design evaluations
    dict set design devices rs [resistor_for $kit $spec [evaluate $kit $design tt $spec]]
    dict set design devices cs [capacitor_for $kit $spec $design]
    return [list $design [evaluate_all $kit $design $spec]]
}

# The highest gm/ID of the grid, up to top, at which a device of length l
# and the given current can be drawn, or 0
proc gadsize::size::drawable {kit type l current top} {
    variable memo
    set key [list drawable $kit $type $l $current $top]
    if {![info exists memo($key)]} {
        set memo($key) 0
        for {set gmid $top} {$gmid >= 6} {incr gmid -1} {
            if {![catch {device_for $kit $type $l $gmid $current 0.3 0}]} {
                set memo($key) $gmid
                break
            }
        }
    }
    return $memo($key)
}

# One completion with tails, sinks and loads at a gm/ID, each held to what
# the layout draws: {design evaluations least}
proc gadsize::size::complete_at {kit spec design gmid} {
    set current [dict get $spec itail]
    set vdd [dict get [gadsize::corner $kit tt] vdd]
    set fold [expr {[dict get $design variant] eq "folded" ? [fold_current $spec] : 0}]
    set tail_l [dict get $design devices tail l]
    set load_l [dict get $design devices load l]
    set tail_gmid [expr {min($gmid, [drawable $kit nmos $tail_l $current 20])}]
    set load_gmid [expr {min($gmid, [drawable $kit pmos $load_l [expr {$current + $fold}] 20])}]
    if {$tail_gmid < 6 || $load_gmid < 6} {
        return [list $design {} [list "tails and loads" tt -1.0]]
    }
    set tail [device_for $kit nmos $tail_l $tail_gmid $current [expr {0.17 * $vdd}] 0]
    dict set design devices tail $tail
    dict set design devices load [device_for $kit pmos $load_l $load_gmid [expr {$current + $fold}] 0.3 0]
    if {$fold > 0} {
        set fingers [expr {max(1, round([dict get $tail nf] * $fold / $current))}]
        dict set design devices sink [dict replace $tail nf $fingers]
        dict set design bench iside [expr {$current * (1.0 + double($fingers) / [dict get $tail nf])}]
        dict set design bench iload [dict get $design bench iside]
    }
    if {![dict exists $design devices rs]} {
        dict set design devices rs [dict create type rpoly w [dict get $::kit::sizing rs_width] l 10]
        if {[dict exists $spec rs_width]} {
            dict set design devices rs w [dict get $spec rs_width]
        }
        set design [balance $kit $design $spec]
        dict set design devices rs [resistor_for $kit $spec [evaluate $kit $design tt $spec]]
    }
    set design [balance $kit $design $spec 3]
    set evaluations [evaluate_all $kit $design $spec]
    return [list $design $evaluations [least_of $evaluations]]
}

# Checks a completed design against every budget of the spec at every
# corner, and returns the reasons it fails, empty when it closes.
proc gadsize::size::shortfalls {spec evaluations} {
    set reasons {}
    lassign [least_of $evaluations] role corner value
    if {$value < [dict get $spec margin]} {
        lappend reasons [format "VDS - VDSAT of the %s is %.1f mV at %s" $role [expr {1e3 * $value}] $corner]
    }
    lassign [dict get $spec degeneration] low high
    foreach evaluation $evaluations {
        set corner [dict get $evaluation corner]
        if {[dict get $evaluation gout] > [dict get $spec gout_max]} {
            lappend reasons [format "output conductance %.3f uS at %s" [expr {1e6 * [dict get $evaluation gout]}] $corner]
        }
        if {$corner ne "tt"} {
            continue
        }
        if {[dict get $evaluation n] < $low - 0.05 || [dict get $evaluation n] > $high + 0.05} {
            lappend reasons [format "N = %.2f at tt" [dict get $evaluation n]]
        }
        if {abs([dict get $evaluation gm] / [dict get $spec gm] - 1) > 0.01} {
            lappend reasons [format "Gm %.1f uS at tt" [expr {1e6 * [dict get $evaluation gm]}]]
        }
    }
    return $reasons
}

# Sizes gm_cell for one kit. The drawn variants are tried in order, cascode
# before folded because it takes less current, and within a variant the
# candidates in the order that candidates gives; the first design that
# closes is kept.
proc gadsize::size::size {kit spec_path {tries 3}} {
    return [size_with $kit [read_spec $spec_path] $tries]
}

proc gadsize::size::size_with {kit spec {tries 3}} {
    variable memo
    array unset memo
    gadsize::use_kit $kit
    if {![info exists ::kit::sizing]} {
        error "gadsize: kits/$kit.tcl has no sizing rules"
    }

    # The swing is cut in steps of 20 mV, and a cut swing stands for the
    # output swing too. Where no candidate passes the
    # closed-form screen, the next try jumps by the screen's shortfall,
    # since a millivolt of peak swing costs about a millivolt of its slack.
    # A slack under -1 V means that no candidate reached the screen.
    variable slack
    set reasons {}
    set target [dict get $spec swing]
    set floor [dict get $spec swing_min]
    set swing $target
    set closed {}
    set output_target [dict get $spec output_swing]
    while {$swing >= $floor - 1e-9} {
        dict set spec swing $swing
        dict set spec output_swing [expr {$swing < $target - 1e-9 ? $swing : $output_target}]
        set slack 1.0
        lassign [size_at $kit $spec $tries] closed failed
        lappend reasons {*}[lmap reason $failed {format "%s at a swing of %g V" $reason $swing}]
        if {$closed ne ""} {
            break
        }
        set step [expr {$slack < -1.0 ? 0.02 : max(0.02, 0.02 * ceil(-$slack / 0.02))}]
        set swing [expr {round(100 * ($swing - $step)) / 100.0}]
    }
    if {$closed eq ""} {
        error "gadsize: gm_cell does not close on $kit ([join [lrange $reasons 0 1] {; }]; ...\
            [join [lrange $reasons end-1 end] {; }])"
    }
    lassign $closed design evaluations
    dict set design kit $kit
    dict set design target [dict create gm_us [expr {1e6 * [dict get $spec gm]}] swing [dict get $spec swing] \
        output_swing [dict get $spec output_swing]]
    dict set spec swing_target $target
    return [list $design $evaluations $spec]
}

# The first design that closes at the spec's swing, as {{design evaluations}
# reasons}, with an empty first element where none does
proc gadsize::size::size_at {kit spec tries} {
    set reasons {}
    foreach variant {cascode folded} {
        if {[catch {candidates $kit $spec $variant} ranked]} {
            lappend reasons "$variant: $ranked"
            continue
        }
        foreach candidate [lrange $ranked 0 [expr {$tries - 1}]] {
            if {[catch {complete $kit $spec $candidate} result]} {
                lappend reasons "$variant: $result"
                continue
            }
            set failed [shortfalls $spec [lindex $result 1]]
            if {[llength $failed] > 0} {
                lappend reasons "$variant: [join $failed {, }]"
                continue
            }
            return [list $result $reasons]
        }
    }
    return [list {} $reasons]
}

proc gadsize::size::params_text {design command} {
    set kit [dict get $design kit]
    set cell [expr {[dict exists $design cell] ? [dict get $design cell] : "gm_cell"}]
    set lines [list "# $cell for $kit: written by $command, do not edit" \
        "set kit $kit" "set cell $cell" "set variant [dict get $design variant]" "" "set devices \{"]
    dict for {role device} [dict get $design devices] {
        set fields {}
        dict for {key value} $device {
            lappend fields $key [expr {[string is double -strict $value] ? [gadsize::number $value] : $value}]
        }
        lappend lines [format "    %-9s {%s}" $role $fields]
    }
    lappend lines "\}" "" "set bench \{"
    dict for {key value} [dict get $design bench] {
        lappend lines [format "    %-10s %s" $key [gadsize::number $value]]
    }
    lappend lines "\}" "" "set target \{"
    dict for {key value} [dict get $design target] {
        lappend lines "    $key [gadsize::number $value]"
    }
    lappend lines "\}"
    return [join $lines \n]\n
}

proc gadsize::size::report_text {design evaluations spec command} {
    set kit [dict get $design kit]
    foreach evaluation $evaluations {
        set at([dict get $evaluation corner]) $evaluation
    }
    set lines [list "gm_cell for $kit: written by $command, do not edit" ""]

    # figures against the spec
    lappend lines [format "%-28s %-14s %10s %10s  %s" figure target tt worst corner]
    set figures [list \
        "Gm (uS)" gm 1e6 [format "%.1f" [expr {1e6 * [dict get $spec gm]}]] none \
        "output conductance (uS)" gout 1e6 [format "at most %g" [expr {1e6 * [dict get $spec gout_max]}]] max \
        "non-dominant pole (GHz)" pole 1e-9 "" min \
        "lag at 10 MHz (mrad)" lag 1e3 [format "at most %g" [expr {1e3 * [dict get $spec lag_max]}]] max \
        "supply current (mA)" idd 1e3 "" max \
        "N = gm Rs/2" n 1 [join [dict get $spec degeneration] " to "] none]
    foreach {name key scale target sense} $figures {
        set tt [expr {$scale * [dict get $at(tt) $key]}]
        set worst $tt
        set where tt
        foreach evaluation $evaluations {
            set value [expr {$scale * [dict get $evaluation $key]}]
            if {($sense eq "max" && $value > $worst) || ($sense eq "min" && $value < $worst)} {
                set worst $value
                set where [dict get $evaluation corner]
            }
        }
        if {$sense eq "none"} {
            lappend lines [format "%-28s %-14s %10.4g" $name $target $tt]
        } else {
            lappend lines [format "%-28s %-14s %10.4g %10.4g  %s" $name $target $tt $worst $where]
        }
    }
    lassign [least_of $evaluations] role corner value
    lappend lines [format "%-28s %-14s %10s %10.1f  %s (%s)" "least VDS - VDSAT (mV)" \
        [format "at least %g" [expr {1e3 * [dict get $spec margin]}]] "" [expr {1e3 * $value}] $corner $role]
    lassign [least_margin [concat {*}[lmap evaluation $evaluations {
        list [dict get $evaluation corner] [dict get $evaluation room]}]]] role corner value
    set room_tt [expr {min([dict get $at(tt) room load], [dict get $at(tt) room pcascode])}]
    lappend lines [format "%-28s %-14s %10.1f %10.1f  %s (%s)" \
        [format "PMOS room at +-%g mV (mV)" [expr {500 * [dict get $spec output_swing]}]] \
        [format "at least %g" [expr {1e3 * [dict get $spec margin]}]] [expr {1e3 * $room_tt}] \
        [expr {1e3 * $value}] $corner $role]

    # corners
    set roles [lmap role {tail sink pair ncascode pcascode load} {
        if {![dict exists $design devices $role]} continue
        set role
    }]
    lappend lines "" [format "%-8s %5s %8s %8s %7s %6s %7s   %s" corner vdd "Gm uS" "gout uS" \
        "pole GHz" "lag mrad" "Rs kOhm" "VDS - VDSAT, mV: $roles"]
    foreach evaluation $evaluations {
        set margins [lmap role $roles {
            format %.0f [expr {1e3 * [dict get $evaluation margins $role]}]}]
        lappend lines [format "%-8s %5.2f %8.2f %8.3f %7.2f %6.2f %7.3f   %s" \
            [dict get $evaluation corner] [dict get $evaluation vdd] \
            [expr {1e6 * [dict get $evaluation gm]}] [expr {1e6 * [dict get $evaluation gout]}] \
            [expr {1e-9 * [dict get $evaluation pole]}] [expr {1e3 * [dict get $evaluation lag]}] \
            [expr {1e-3 * [dict get $evaluation rs]}] [join $margins " "]]
    }

    # devices at tt
    lappend lines "" [format "%-9s %-6s %8s %6s %3s %7s %8s %8s" role type "W um" "L um" nf \
        "gm/ID" "VGS V" "VDSAT V"]
    dict for {role device} [dict get $design devices] {
        if {$role in {rs cs}} {
            lappend lines [format "%-9s %-6s %8.2f %6.2f" $role [dict get $device type] \
                [dict get $device w] [dict get $device l]]
            continue
        }
        set op [dict get $at(tt) rest $role]
        lappend lines [format "%-9s %-6s %8.2f %6.2f %3d %7.1f %8.3f %8.3f" $role [dict get $device type] \
            [width $device] [dict get $device l] [dict get $device nf] \
            [expr {[dict get $op gm] / [dict get $op id]}] [dict get $op vgs] [dict get $op vdsat]]
    }
    set cs [dict get $design devices cs]
    lappend lines "" [format "%s variant; bias: vcm %.3f V at tt (replica VGS + %.3f V), NMOS cascode gate vcm %+.3f V, PMOS cascode gate %.3f V at tt from %d load and %d cascode fingers, %.1f uA per side from vss" \
        [dict get $design variant] [dict get $at(tt) vcm] [dict get $design bench allowance] \
        [dict get $design bench vcn_offset] [dict get $at(tt) nodes vcp] \
        [dict get $design bench replica_load] [dict get $design bench replica_cascode] \
        [expr {1e6 * [dict get $design bench iside]}]]
    lappend lines [format "capacitor across Rs: %.1f fF at tt (%g x %g um MIM)" \
        [expr {1e15 * [capacitance $kit tt $cs]}] [dict get $cs w] [dict get $cs l]]
    if {[dict get $spec swing] < [dict get $spec swing_target]} {
        lappend lines [format "swing: %g V peak differential on the inputs and the outputs at once, cut from the spec's %g V so that the stack closes" \
            [dict get $spec swing] [dict get $spec swing_target]]
    } else {
        lappend lines [format "swing: %g V peak differential on the inputs and the outputs at once" [dict get $spec swing]]
    }
    return [join $lines \n]\n
}

# Sizes and writes OUT/gm_cell.tcl and OUT/gm_cell.report, both or neither.
proc gadsize::size::write {kit spec_path outdir command} {
    lassign [size $kit $spec_path] design evaluations spec
    set params [params_text $design $command]
    set report [report_text $design $evaluations $spec $command]
    file mkdir $outdir
    set files [list [file join $outdir gm_cell.tcl] $params [file join $outdir gm_cell.report] $report]
    gadsize::write_together $files
    return $report
}
