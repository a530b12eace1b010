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
    set text [fileutil::cat $model_lib]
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
    variable lut_fingers 2
    variable lut_lengths {0.15 0.35 0.5 0.75 1 1.5 2}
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
        mim   sky130::sky130_fd_pr__cap_mim_m3_1
    }
    variable magic_grid 0.005
    variable magic_layers {
        metal1 metal1
        metal2 metal2
        metal3 metal3
        metal4 metal4
        via1   via1
        via2   via2
        via3   via3
        well   nwell
    }

    # Widths and spaces in um. A via size is Magic's contact area, the cut
    # with its minimum metal enclosure. Spaces between devices and to taps
    # keep a margin over the rule so that the generator needs no per-case
    # checks.
    # mim_bottom is the metal of the MIM's bottom plate. The mim spaces run
    # from the plate's edge to the via stacks of the bottom and top plates,
    # and from the capacitor to other metal of the plate's level.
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
        via3_size      0.32
        stack_pad      0.50
        mim_bottom     3
        mim_bottom_space 0.50
        mim_top_space  1.45
        mim_metal_space 1.40
        metal1_space   0.14
    }

    # The pfet generator moves its gate contacts further out than the
    # kit's rule set says.
    variable magic_gate_offset {nmos 0.275 pmos 0.32}

    # shortest gate that magic_mos models
    variable magic_mos_limits {l 0.15}
}

# Sizing rules of gadsize size: the most fingers of a device, the shortest gate,
# the lengths of tails, loads and sinks, the longest cascode it draws without dogbone contacts, the
# length of tails and loads, and the width of the degeneration resistor
# switch_coupling is the drain-to-source capacitance per um of finger width
# that Magic extracts from the bank's drawn switches (F/um), and
# switch_widest the widest bank switch finger (um), since a 16 um finger
# leaves its middle more than 15 um from a substrate tap (LU.2).
namespace eval kit {
    variable sizing {
        max_fingers  24
        shortest     0.35
        mirror       {nmos 1 pmos 0.5}
        cascode_longest 1
        pair_longest 2
        rs_width     1.41
        mim_side     {2 30}
        narrowest    0.5
        switch_widest 12
        switch_coupling 0.17e-15
        rs_piece     25
    }
}

# Pelgrom coefficient of the threshold voltage (V um) from 200 samples of
# doc/studies/pelgrom.tcl at tt, NMOS at 1 um2 (3.7 mV um at 4 um2, since the
# kit scales the NMOS term by length and width)
namespace eval kit {
    variable mismatch {
        nmos {avt 4.6e-3}
        pmos {avt 6.1e-3}
    }
}

# Capacitance that the drawn bank adds to one side over its schematic, at
# every code (fixed) and more at code 0 (off), from the extracted bank at tt
# (bench/bank.sp in the signoff run of commit cd3f625)
namespace eval kit {
    variable bank_parasitics {fixed 0.27e-12 off 0.27e-12}
}

# Lag at f0 that the drawn tuned cells add to their step over their
# schematics, at tt: the schematic's step phase less the extracted cell's,
# both from bench/gm_tune.sp and bench/gm_tune_gain.sp in signoff sim on a
# sizing that nulled the schematic's step at tt (gmq_tune -2 and -134 mrad,
# gmg_tune 0 and -12 mrad). It comes from the wiring on the segments' cascode nodes, 40
# to 56 fF each, which carry tens of nA. With it the extracted step of
# commit 068ae73 lags 1 mrad at tt.
namespace eval kit {
    variable tuned_drawn_lag {qtune 0.136 gtune 0.012}
}

# Short PMOS of the common-mode loops' mirrors and sources: gate length and
# finger width (um). At L = 0.15 um a 0.5 um finger fails the model's bin
# check, so the fingers are 1 um.
namespace eval kit {
    variable short_pmos {0.15 1}
}

# Drawn wiring on a loop's ng node per gdiode or source finger (fF). The
# cm_loop of commit dbd9ccd (k 6, 4 gdiode and 48 source fingers), drawn by
# make layout and extracted by signoff's pex, carries 39 fF of wiring
# capacitance on ng, 0.75 fF a finger. The k 3 cell sized with it (6 gdiode
# and 36 source fingers) carries 44 fF, so the wiring does not scale with
# the fingers alone and the figure reads low there.
namespace eval kit {
    variable ng_wiring_ff 0.75
}

# Aims of the common-mode loops' sizing beyond the spec. On the loop bench
# with the filter's bias (bench/cm_loop.sp at every corner), the UGF at
# fcal 31 read 1.13 (ff_hot) to 1.48 (ff_cold) times the sizing model's at
# its most side capacitance. The extracted cm_loop of commit dbd9ccd (k 6,
# r 0.692, I_e 9.5 uA) read a phase margin at fcal 0 of 51.7 (tt), 47.0
# (ff_cold) and 55.7 (ss_hot) degrees, 3 to 12 under the model's with the
# ng wiring counted (least at ff_cold), so the bandpass loop aims 10
# degrees above the spec. The lowpass loop has no bench of its own and
# cannot reach that aim within its stack margins (D is about 3.5 times
# smaller), so it aims at the spec. The bias cell's PMOS cascode gate sat
# 55 mV above the gm_cell bench replica's that the model takes, which put
# the gdiode and the sources in triode at ff_hot in an earlier sizing, so
# the gdiode and the sources keep 40 mV above the spec's margin. The UGF
# aim is 0.9 of the spec's.
namespace eval kit {
    variable loop_aims {ugf 0.9 pm_extra 10 pm_extra_lp 0 pmos_extra 0.04}
}
