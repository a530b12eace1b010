namespace eval gadsize {}

# Reads the variables of a Tcl file in a safe interpreter, so that a stray
# command in it can neither run nor pass silently. Every name in required
# must be set; a name in optional that is not set keeps its default.
proc gadsize::read_variables {path what required {optional {}}} {
    if {![file exists $path]} {
        error "gadsize: $what $path does not exist"
    }
    set text [fileutil::cat $path]
    set child [interp create -safe]
    if {[catch {$child eval $text} message]} {
        interp delete $child
        error "gadsize: $what $path does not parse: $message"
    }
    set result $optional
    foreach name [concat $required [dict keys $optional]] {
        if {[$child eval [list info exists $name]]} {
            dict set result $name [$child eval [list set $name]]
        } elseif {$name in $required} {
            interp delete $child
            error "gadsize: $what $path sets no '$name'"
        }
    }
    interp delete $child
    return $result
}

# Reads a parameter file and checks every entry before use.
proc gadsize::read_params {path} {
    set result [read_variables $path "parameter file" {kit cell devices bench target} \
        {variant cascode schematic ""}]
    set variant [dict get $result variant]
    if {[dict get $result schematic] eq "" && [dict exists $gadsize::schematics $variant]} {
        dict set result schematic [dict get $gadsize::schematics $variant]
    }
    check_params $path $result
    return $result
}

# The roles of each variant. The folded variant of gm_cell sends the pair's
# drain current into the PMOS load node and adds an NMOS sink under each
# NMOS cascode, so one schematic draws both. cs is the MIM capacitor across
# Rs that leads the phase of Gm. The tuned variant (xschem/gm_tune.sch)
# splits the pair into a fixed segment and five binary ones (seg0 to seg4),
# each with a straight and a crossed cascode, and drives the cascode gates
# through inverters (inv: from vdd, drv: from vcn). Its folded variant
# steers each segment's drain to one load node or the other through two
# PMOS switches (steer), driven by the vdd inverter. The bank (xschem/bank.sch)
# is one side of one node: four fixed MIM squares, five binary branches c0 to
# c4, and a T-switch of two sw devices and a pull-up for each branch.
namespace eval gadsize {
    variable variants {
        cascode {tail pair ncascode pcascode load rs cs}
        folded  {tail pair ncascode pcascode load rs cs sink}
        tuned   {tail segf seg0 seg1 seg2 seg3 seg4 cascf casc0 casc1 casc2 casc3 casc4
                 pcascode load rs cs invn invp drvn drvp}
        tuned_folded {tail segf seg0 seg1 seg2 seg3 seg4 steerf steer0 steer1 steer2 steer3 steer4
                 pcascode load ncascode sink rs cs invn invp}
        bank    {fixed c0 c1 c2 c3 c4 sw0 sw1 sw2 sw3 sw4 pull0 pull1 pull2 pull3 pull4}
        cm_loop {dda dtail hdiode hmirror gdiode gcascode source scascode}
        bias    {bn1 bn2 rb bpmos su1 su2 su3 tpair ttail vload vcasc vsink lload lcasc lsink}
        bias_diode {bn1 bn2 rb bpmos su1 su2 su3 ttail vload vcasc vsink lload lcasc lsink}
        bias_plain {bn1 bn2 rb bpmos su1 su2 su3 ttail vload vcasc vsink lload lsink}
        cm_ref  {leg pair rallow rcn_above}
        cm_ref_below {leg pair rallow rcn_below}
    }
    variable schematics {cascode gm_cell folded gm_cell tuned gm_tune tuned_folded gm_tune bank bank
        cm_loop cm_loop bias bias bias_diode bias bias_plain bias cm_ref cm_ref cm_ref_below cm_ref}
}

proc gadsize::check_params {path params} {
    set kit [dict get $params kit]
    if {![regexp {^[a-z0-9_]+$} $kit]} {
        error "gadsize: parameter file $path names a malformed kit '$kit'"
    }
    set devices [dict get $params devices]
    if {[catch {dict size $devices}] || [dict size $devices] == 0} {
        error "gadsize: parameter file $path has no device list"
    }
    dict for {role device} $devices {
        if {[catch {dict size $device}]} {
            error "gadsize: device '$role' in $path is not a list of keys and values"
        }
        if {![dict exists $device type]} {
            error "gadsize: device '$role' in $path has no type"
        }
        set type [dict get $device type]
        switch -- $type {
            nmos - pmos { set keys {w l nf} }
            rpoly - mim { set keys {w l} }
            default {
                error "gadsize: device '$role' in $path has unknown type '$type'"
            }
        }
        foreach key $keys {
            if {![dict exists $device $key]} {
                error "gadsize: device '$role' in $path has no '$key'"
            }
            set value [dict get $device $key]
            if {![string is double -strict $value] || $value <= 0} {
                error "gadsize: device '$role' in $path has '$key' = '$value', not a positive number"
            }
        }
        if {[dict exists $device nf] && ![string is integer -strict [dict get $device nf]]} {
            error "gadsize: device '$role' in $path has a fractional finger count"
        }
        if {[dict exists $device pieces] && (![string is integer -strict [dict get $device pieces]]
                || [dict get $device pieces] < 1)} {
            error "gadsize: device '$role' in $path has '[dict get $device pieces]' pieces, not a whole number above zero"
        }
    }
    set variant [dict get $params variant]
    if {![dict exists $gadsize::variants $variant]} {
        error "gadsize: parameter file $path names an unknown variant '$variant'"
    }
    foreach role [dict get $gadsize::variants $variant] {
        if {![dict exists $devices $role]} {
            error "gadsize: parameter file $path has no '$role', which the $variant variant needs"
        }
    }
    set schematic [dict get $params schematic]
    if {$schematic ne [dict get $gadsize::schematics $variant]} {
        error "gadsize: parameter file $path draws the $variant variant with xschem/$schematic.sch,\
            not xschem/[dict get $gadsize::schematics $variant].sch"
    }
    foreach group {bench target} {
        set values [dict get $params $group]
        if {[catch {dict size $values}]} {
            error "gadsize: '$group' in $path is not a list of keys and values"
        }
        dict for {key value} $values {
            if {![string is double -strict $value]} {
                error "gadsize: '$group' entry '$key' in $path is '$value', not a number"
            }
        }
    }
}

# Loads the parameters of one cell for one kit into gadsize::params, and
# checks that the kit has a device line for every role. xschem would write
# "?" in the netlist for a role that fails here.
proc gadsize::load_params {kit cell {path ""}} {
    variable root
    variable params
    if {$path eq ""} {
        set path [file join $root params $kit $cell.tcl]
    }
    set loaded [read_params $path]
    if {[dict get $loaded kit] ne $kit} {
        error "gadsize: parameter file $path is for kit '[dict get $loaded kit]', not '$kit'"
    }
    if {[dict get $loaded cell] ne $cell} {
        error "gadsize: parameter file $path is for cell '[dict get $loaded cell]', not '$cell'"
    }
    if {![namespace exists ::kit] || $::kit::name ne $kit} {
        use_kit $kit
    }

    set previous [array get params $cell]
    set params($cell) $loaded
    foreach role [dict keys [dict get $loaded devices]] {
        if {[catch {kit::line $cell $role} line] || [string trim $line] eq ""} {
            unset params($cell)
            array set params $previous
            if {$line eq ""} {
                set line "no device line"
            }
            error "gadsize: device '$role' in $path: [regsub {^gadsize: } $line {}]"
        }
    }
    return $loaded
}

proc gadsize::device {cell role} {
    variable params
    if {![info exists params($cell)]} {
        error "gadsize: no parameters loaded for cell '$cell'"
    }
    set devices [dict get $params($cell) devices]
    if {![dict exists $devices $role]} {
        error "gadsize: cell '$cell' has no device '$role'"
    }
    return [dict get $devices $role]
}

# The cell being netlisted, which xschem's preinit names. In the editor the
# first loaded cell drawn by the open schematic stands in.
proc gadsize::current_cell {} {
    variable params
    if {[info exists ::gadsize_cell]} {
        return $::gadsize_cell
    }
    set schematic [file rootname [file tail [xschem get current_name]]]
    foreach name [lsort [array names params]] {
        if {[dict get $params($name) schematic] eq $schematic} {
            return $name
        }
    }
    error "gadsize: no parameters loaded for a cell drawn by xschem/$schematic.sch"
}

# device line of a role of the cell being netlisted
proc gadsize::line {role} {
    return [kit::line [current_cell] $role]
}

proc gadsize::variant {cell} {
    variable params
    if {![info exists params($cell)]} {
        error "gadsize: no parameters loaded for cell '$cell'"
    }
    return [dict get $params($cell) variant]
}

# Net of the pair drain on one side (1 or 2): the NMOS cascode's source, or
# in the folded variant the PMOS load's drain
proc gadsize::pair_drain {cell side} {
    return [expr {[variant $cell] eq "folded" ? "p$side" : "d$side"}]
}

# spice_ignore of a role that only some variants have
proc gadsize::absent {cell role} {
    variable variants
    return [expr {$role in [dict get $variants [variant $cell]] ? "false" : "true"}]
}

# Net of a pin that only the devices of some variants reach. Where the
# cell has no such role its label is tied to vss instead, because xschem
# refuses to netlist a net that is left without a device.
proc gadsize::role_net {cell role net} {
    return [expr {[absent $cell $role] ? "vss" : $net}]
}

# spice_ignore of the index-th of a row of repeated instances, whose count
# the bench entry key of the cell's parameters gives
proc gadsize::beyond {cell key index} {
    variable params
    if {![info exists params($cell)]} {
        error "gadsize: no parameters loaded for cell '$cell'"
    }
    set bench [dict get $params($cell) bench]
    if {![dict exists $bench $key]} {
        error "gadsize: the bench entry of cell '$cell' has no '$key'"
    }
    return [expr {$index > [dict get $bench $key] ? "true" : "false"}]
}

# net of a pin that differs between variants: present where the cell has
# the role, absent where it has not
proc gadsize::variant_net {cell role present absent} {
    return [expr {[absent $cell $role] ? $absent : $present}]
}
