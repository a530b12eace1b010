# SKY130 kit table (sky130A)

namespace eval kit {
    variable name sky130
    variable pdk sky130A
    variable vdd 1.8
    variable models {
        nmos  sky130_fd_pr__nfet_01v8
        pmos  sky130_fd_pr__pfet_01v8
        rpoly sky130_fd_pr__res_high_po
        mim   sky130_fd_pr__cap_mim_m3_1
    }
    variable model_lib [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    variable spiceinit {
        set ngbehavior=hsa
        set ng_nomodcheck
    }
    variable magicrc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    variable limits signoff/if_biquad_sky130.limits.toml
}

# device line for xschem: model and sizes of one role of a cell
proc kit::line {cell role} {
    return [device_line [gadsize::device $cell $role]]
}

# device line of one device dict (type, w per finger, l, nf)
proc kit::device_line {device} {
    variable models
    set type [dict get $device type]
    set w [dict get $device w]
    set l [dict get $device l]
    switch -- $type {
        nmos - pmos {
            set nf [dict get $device nf]
            return [format "%s L=%s W=%s nf=%d" [dict get $models $type] \
                [gadsize::number $l] [gadsize::number [expr {$w * $nf}]] $nf]
        }
        rpoly {
            return [format "%s_%s L=%s" [dict get $models rpoly] \
                [width_suffix $w] [gadsize::number $l]]
        }
        mim {
            return [format "%s W=%s L=%s MF=1" [dict get $models mim] \
                [gadsize::number $w] [gadsize::number $l]]
        }
    }
}

# The high-resistance poly comes in fixed widths, named by the width.
proc kit::width_suffix {w} {
    foreach {width suffix} {0.35 0p35 0.69 0p69 1.41 1p41 2.85 2p85 5.73 5p73} {
        if {abs($w - $width) < 1e-6} {
            return $suffix
        }
    }
    error "gadsize: sky130 has no res_high_po of width $w um"
}

# ngspice lines that load the models of one corner. The kit pairs its
# passive corners with typical transistors only, so for a resistor and
# capacitor corner the section is written out with the passives swapped.
proc kit::spice_models {process {res typ}} {
    variable model_lib
    if {$res eq "typ"} {
        return [list ".lib $model_lib $process"]
    }
    if {$res ni {low high}} {
        error "gadsize: sky130 has no resistor corner '$res'"
    }
    set folder [file dirname $model_lib]
    set file [open $model_lib r]
    set text [read $file]
    close $file
    set start [lsearch -regexp [split $text \n] "^\\.lib $process\\s*\$"]
    if {$start < 0} {
        error "gadsize: sky130.lib.spice has no section $process"
    }
    set body {}
    foreach line [lrange [split $text \n] [expr {$start + 1}] end] {
        if {[string match .endl* $line]} {
            break
        }
        lappend body $line
    }
    set lines {}
    foreach line $body {
        if {[regexp {^\.include\s+"?([^"\s]+)"?} $line -> path]} {
            set path [string map [list res_nom res_$res cap_nom cap_$res \
                res_typical__cap_typical res_${res}__cap_$res] $path]
            lappend lines ".include [file join $folder $path]"
        } elseif {[string match .param* $line]} {
            lappend lines $line
        }
    }
    return $lines
}

# gm/ID tables

# VGS and VDS are swept from 0 V in steps of lut_step, and the tables keep
# the points of the {from to step} segments, which must lie on that sweep.
# Every VSB point has its own body source.
# BSIM4 reports cgg, cgs, cgd and cdd without the overlaps, and cgs and cgd
# as negative off-diagonal terms, so the columns add the overlaps and turn
# the signs round. capbd is the drain junction.
namespace eval kit {
    variable lut_width 4
    variable lut_lengths {0.35 0.5 0.75 1 1.5 2}
    variable lut_step 0.025
    variable lut_vgs {{0 0.3 0.05} {0.3 1.5 0.025} {1.5 2 0.05}}
    variable lut_vds {{0 0.6 0.025} {0.6 1.2 0.1} {1.2 2 0.4}}
    variable lut_vsb {{0 0.4 0.1} {0.4 1 0.2}}
    variable lut_parameters {id gm gds gmbs cgg cgs cgd cdd vth vdsat capbd cgso cgdo cgbo}
    variable lut_columns {
        id_A    {$id}
        gm_S    {$gm}
        gds_S   {$gds}
        gmb_S   {$gmbs}
        cgg_F   {$cgg + $cgso + $cgdo + $cgbo}
        cgs_F   {$cgso - $cgs}
        cgd_F   {$cgdo - $cgd}
        cdd_F   {$cdd + $cgdo + $capbd}
        vth_V   {$vth}
        vdsat_V {$vdsat}
    }
    variable lut_resistor_widths {0.35 0.69 1.41 2.85}
    variable lut_resistor_lengths {2 5 10 20}
}

# MIM capacitance per um2 of area and per um of edge at each capacitor
# corner, fitted to the kit's models at 10 MHz on 4 and 8 um squares
namespace eval kit {
    variable mim_capacitance {
        typ  {area 1.998e-15 edge 0.155e-15}
        low  {area 1.780e-15 edge 0.049e-15}
        high {area 2.226e-15 edge 0.286e-15}
    }
}

# vector of one operating-point parameter of instance X<instance>
proc kit::lut_probe {type instance parameter} {
    variable models
    return "@m.x$instance.m[dict get $models $type]\[$parameter\]"
}

# Magic layout generation

namespace eval kit {
    variable magic_generators {
        nmos  sky130::sky130_fd_pr__nfet_01v8
        pmos  sky130::sky130_fd_pr__pfet_01v8
        rpoly sky130::sky130_fd_pr__res_high_po
    }
    variable magic_grid 0.005
    variable magic_layers {
        metal1 metal1
        metal2 metal2
        metal3 metal3
        via1   via1
        via2   via2
        well   nwell
    }

    # Widths and spaces in um. A via size is Magic's contact area, the cut
    # with its minimum metal enclosure. Spaces between devices and to taps
    # keep a margin over the rule so that the generator needs no per-case
    # checks.
    variable magic_rules {
        via1_size      0.26
        via2_size      0.28
        via_pad        0.06
        strip_width    0.23
        gate_height    0.23
        track_width    0.40
        track_space    0.30
        riser_width    0.40
        tap_width      0.41
        unit_space     0.30
        device_space   0.50
        tap_space      0.40
        ring_space     0.50
        res_space      0.80
        well_enclosure 0.18
        well_space     0.30
        channel_space  0.40
        metal_area     0.0676
    }

    # The pfet generator moves its gate contacts further out than the
    # kit's rule set says.
    variable magic_gate_offset {nmos 0.275 pmos 0.32}
}

# Draws one MOS device with the kit's generator, gate contacts on one
# side only, and returns its geometry relative to the diffusion centre.
# The generator centres the device's outline, not its diffusion, so the
# cell origin sits off the diffusion centre by origin.
proc kit::magic_mos {type w l nf gate} {
    variable magic_generators
    variable magic_gate_offset
    set rules $::sky130::ruleset
    set contact [dict get $rules contact_size]
    set offset [dict get $rules gate_to_diffcont]
    set extension [dict get $rules diff_extension]
    set poly_surround [dict get $rules poly_surround]
    set shortest [expr {$contact + 2 * $poly_surround}]
    if {$l < $shortest} {
        error [format "kit: gates shorter than %.2f um get dogbone contacts,\
            which magic_mos does not model" $shortest]
    }

    set top [expr {$gate eq "top"}]
    set cell [magic::gencell_makecell [dict get $magic_generators $type] \
        w $w l $l nf $nf m 1 guard 0 topc $top botc [expr {!$top}]]
    set pitch [expr {$l + 2 * $offset}]
    set width [expr {$nf * $pitch + 2 * ($extension - $offset)}]
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [expr {-$width / 2.0 + $extension - $offset + $k * $pitch}]
    }
    set sign [expr {$top ? 1 : -1}]
    set gate_y [expr {$sign * ($w / 2.0 + [dict get $magic_gate_offset $type])}]
    set pad [expr {max($l - 2 * $poly_surround, $contact) / 2.0 + 0.06}]
    set first [expr {[lindex $strips 0] + $offset + $l / 2.0}]
    set last [expr {[lindex $strips end] - $offset - $l / 2.0}]
    set gate_edge [expr {abs($gate_y) + $contact / 2.0 + $poly_surround}]
    set far_edge [expr {$w / 2.0 + [dict get $rules gate_extension]}]
    set upper [expr {$top ? $gate_edge : $far_edge}]
    set lower [expr {$top ? -$far_edge : -$gate_edge}]
    return [dict create cell $cell width $width w [expr {double($w)}] strips $strips \
        strip_half [expr {$w / 2.0}] gate_y $gate_y \
        gate_x0 [expr {$first - $pad}] gate_x1 [expr {$last + $pad}] \
        top $upper bottom $lower origin [expr {($upper + $lower) / 2.0}]]
}

# Draws a high-resistance poly resistor, body along y, and returns its
# geometry relative to its centre. Terminals are the first-metal pads.
proc kit::magic_resistor {w l} {
    variable magic_generators
    set cell [magic::gencell_makecell \
        [dict get $magic_generators rpoly]_[width_suffix $w] w $w l $l guard 0]

    # As the generator draws it: the body 0.08 um short at each end, which
    # extraction adds back, the contact centre 1.985 um beyond the body, and
    # an mcon from 0.085 um past the body to 0.085 um past the contact centre.
    set body [expr {$l / 2.0 - 0.08}]
    set contact [expr {$body + 1.985}]
    set end [expr {$contact + 0.095 + 0.08}]
    set pad_width [expr {$w - 2 * 0.08 + 2 * 0.03}]
    return [dict create cell $cell width [expr {double($w)}] length [expr {2 * $end}] \
        pad_width $pad_width pad_y0 [expr {$body + 0.085 - 0.06}] \
        pad_y1 [expr {$contact + 0.085 + 0.06}]]
}

# Rectangles of a contacted substrate (ptap) or well (ntap) tap strip,
# as {layer x0 y0 x1 y1} in um. The strip carries first metal along it
# unless wires cross it (clear, a list of x spans), in which case its
# local interconnect alone joins the contacts.
proc kit::magic_tap {type x0 y0 x1 y1 {clear {}}} {
    switch -- $type {
        ptap { set diffusion psd; set contact psc }
        ntap { set diffusion nsd; set contact nsc }
    }
    set half_cut 0.085
    set enclosure 0.12
    set li_end 0.08
    set m1_side 0.03
    set m1_end 0.06

    set rectangles [list [list $diffusion $x0 $y0 $x1 $y1]]
    if {$x1 - $x0 >= $y1 - $y0} {
        set middle [expr {($y0 + $y1) / 2.0}]
        set cut [list [expr {$x0 + $enclosure}] [expr {$middle - $half_cut}] \
            [expr {$x1 - $enclosure}] [expr {$middle + $half_cut}]]
        set li_grow [list $li_end 0]
        set m1_grow [list $m1_end $m1_side]
    } else {
        set middle [expr {($x0 + $x1) / 2.0}]
        set cut [list [expr {$middle - $half_cut}] [expr {$y0 + $enclosure}] \
            [expr {$middle + $half_cut}] [expr {$y1 - $enclosure}]]
        set li_grow [list 0 $li_end]
        set m1_grow [list $m1_side $m1_end]
    }
    lassign $cut cx0 cy0 cx1 cy1
    lappend rectangles [list $contact {*}$cut]
    lassign $li_grow gx gy
    lappend rectangles [list li [expr {$cx0 - $gx}] [expr {$cy0 - $gy}] \
        [expr {$cx1 + $gx}] [expr {$cy1 + $gy}]]
    if {[llength $clear] == 0} {
        lappend rectangles [list mcon {*}$cut]
        lassign $m1_grow gx gy
        lappend rectangles [list metal1 [expr {$cx0 - $gx}] [expr {$cy0 - $gy}] \
            [expr {$cx1 + $gx}] [expr {$cy1 + $gy}]]
    }
    return $rectangles
}

# The GDS that Magic writes needs no fix-up on this kit.
proc kit::magic_finish {gds} {
    return $gds
}

# Sizing rules of gadsize size: the most fingers of a device, the shortest gate,
# the lengths of tails, loads and sinks, the longest cascode it draws without dogbone contacts, the
# length of tails and loads, and the width of the degeneration resistor
namespace eval kit {
    variable sizing {
        max_fingers  24
        shortest     0.35
        mirror       {nmos 1 pmos 0.5}
        cascode_longest 1
        pair_longest 2
        rs_width     1.41
        mim_side     {2 30}
    }
}
