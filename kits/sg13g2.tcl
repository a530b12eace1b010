# SG13G2 kit table (ihp-sg13g2)

namespace eval kit {
    variable name sg13g2
    variable pdk ihp-sg13g2
    variable vdd 1.2
    variable models {
        nmos  sg13_lv_nmos
        pmos  sg13_lv_pmos
        rpoly rppd
        mim   cap_cmim
    }
    variable model_dir [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    variable osdi_dir [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
    variable spiceinit [join [list \
        "set ng_nomodcheck" \
        "osdi [file join $osdi_dir psp103.osdi]" \
        "osdi [file join $osdi_dir r3_cmc.osdi]"] \n]
    variable magicrc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    variable limits signoff/if_biquad_sg13g2.limits.toml
}

# ngspice lines that load the models of one corner
proc kit::spice_models {process {res typ}} {
    variable model_dir
    if {$process ni {tt ss ff sf fs}} {
        error "gadsize: sg13g2 has no process corner '$process'"
    }
    if {$res ni {typ bcs wcs}} {
        error "gadsize: sg13g2 has no resistor corner '$res'"
    }
    return [list \
        ".lib [file join $model_dir cornerMOSlv.lib] mos_$process" \
        ".lib [file join $model_dir cornerRES.lib] res_$res" \
        ".lib [file join $model_dir cornerCAP.lib] cap_$res"]
}

# gm/ID tables

# VGS and VDS are swept from 0 V in steps of lut_step, and the tables keep
# the points of the {from to step} segments, which must lie on that sweep.
# Every VSB point has its own body source.
# PSP reports cgg, cgs, cgd and cdd without the overlaps (cgsol, cgdol), so
# the columns add them. cjd is the drain junction.
namespace eval kit {
    variable lut_width 4
    variable lut_fingers 2
    variable lut_lengths {0.13 0.2 0.3 0.5 0.75 1 1.5 2 3}
    variable lut_step 0.02
    variable lut_vgs {{0 0.2 0.04} {0.2 0.9 0.02} {0.9 1.34 0.04}}
    variable lut_vds {{0 0.1 0.02} {0.1 0.5 0.04} {0.5 1.34 0.12}}
    variable lut_vsb {{0 0.6 0.15} {0.6 0.9 0.3}}
    variable lut_parameters {ids gm gds gmb cgg cgs cgd cdd vth vdss cjd cgsol cgdol}
    variable lut_columns {
        id_A    {$ids}
        gm_S    {$gm}
        gds_S   {$gds}
        gmb_S   {$gmb}
        cgg_F   {$cgg + $cgsol + $cgdol}
        cgs_F   {$cgs + $cgsol}
        cgd_F   {$cgd + $cgdol}
        cdd_F   {$cdd + $cgdol + $cjd}
        vth_V   {$vth}
        vdsat_V {$vdss}
    }
    variable lut_resistor_widths {0.5 1 2}
    variable lut_resistor_lengths {2 5 10 20}
}

# MIM capacitance per um2 of area and per um of edge at each capacitor
# corner, fitted to the kit's models at 10 MHz on 4 and 8 um squares
namespace eval kit {
    variable mim_capacitance {
        typ {area 1.50e-15 edge 0.04e-15}
        bcs {area 1.35e-15 edge 0.04e-15}
        wcs {area 1.65e-15 edge 0.04e-15}
    }
}

# vector of one operating-point parameter of instance X<instance>
proc kit::lut_probe {type instance parameter} {
    variable models
    return "@n.x$instance.n[dict get $models $type]\[$parameter\]"
}

# device line for xschem: model and sizes of one role of a cell, with the
# total width of all fingers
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
            return [format "%s w=%su l=%su ng=%d" [dict get $models $type] \
                [gadsize::number [expr {$w * $nf}]] [gadsize::number $l] $nf]
        }
        rpoly {
            return [format "%s w=%su l=%su b=0" [dict get $models rpoly] \
                [gadsize::number $w] [gadsize::number $l]]
        }
        mim {
            return [format "%s w=%su l=%su" [dict get $models mim] \
                [gadsize::number $w] [gadsize::number $l]]
        }
    }
}

# Magic layout generation

namespace eval kit {
    variable magic_generators {
        nmos  sg13g2::sg13_lv_nmos
        pmos  sg13g2::sg13_lv_pmos
        rpoly sg13g2::rppd
        mim   sg13g2::cap_cmim
    }
    variable magic_grid 0.005
    variable magic_layers {
        metal1 metal1
        metal2 metal2
        metal3 metal3
        metal4 metal4
        metal5 metal5
        metal6 metal6
        via1   via1
        via2   via2
        via3   via3
        via4   via4
        via5   via5
        well   nwell
    }

    # Widths and spaces in um, as for sky130. A via size is Magic's via
    # area, the 0.19 um cut with 5 nm of metal around it.
    # mim_bottom is the metal of the MIM's bottom plate. The mim spaces run
    # from the plate's edge to the via stacks of the bottom and top plates,
    # and from the capacitor to other metal of the plate's level.
    variable magic_rules {
        via1_size      0.20
        via2_size      0.20
        via_pad        0.05
        strip_width    0.26
        gate_height    0.18
        track_width    0.30
        track_space    0.30
        riser_width    0.30
        tap_width      0.40
        unit_space     0.30
        device_space   0.50
        tap_space      0.40
        ring_space     0.50
        res_space      0.80
        well_enclosure 0.31
        well_space     0.40
        channel_space  0.40
        metal_area     0.144
        via3_size      0.20
        via4_size      0.20
        via5_size      0.62
        via5_pad       0.51
        stack_pad      0.40
        mim_bottom     5
        mim_bottom_space 0.40
        mim_top_space  1.70
        mim_metal_space 0.60
        metal1_space   0.18
    }

    # shortest gate and narrowest finger that magic_mos models
    variable magic_mos_limits {l 0.13 w 0.30}
}

# Sizing rules of gadsize size: the most fingers of a device, the shortest gate,
# the lengths of tails, loads and sinks, the longest cascode, the length of tails and loads, and the
# width of the degeneration resistor
# switch_coupling is the drain-to-source capacitance per um of finger width
# that Magic extracts from the bank's drawn switches (F/um), and
# switch_widest the widest bank switch finger (um), since a 16 um finger
# leaves its middle more than 15 um from a substrate tap (LU.2).
namespace eval kit {
    variable sizing {
        max_fingers  24
        shortest     0.13
        mirror       {nmos {1} pmos {0.5 1}}
        cascode_longest 1
        pair_longest 2
        rs_width     1
        mim_side     {2 30}
        narrowest    0.3
        switch_widest 12
        switch_coupling 0.16e-15
        rs_piece     25
    }
}

# Pelgrom coefficient of the threshold voltage (V um) from 200 samples of
# doc/studies/pelgrom.tcl at tt, both types
namespace eval kit {
    variable mismatch {
        nmos {avt 3.8e-3}
        pmos {avt 2.24e-3}
    }
}

# Capacitance that the drawn bank adds to one side over its schematic, at
# every code (fixed) and more at code 0 (off), from the extracted bank at tt
# (bench/bank.sp in the signoff run of commit cd3f625)
namespace eval kit {
    variable bank_parasitics {fixed 0.05e-12 off 0.14e-12}
}

# Lag at f0 that the drawn tuned cells add to their step over their
# schematics, at tt: the schematic's step phase less the extracted cell's,
# both from bench/gm_tune.sp and bench/gm_tune_gain.sp in signoff sim on a
# sizing that aimed at 150 and 20 mrad, with gmq_tune's fold current at
# 5 uA (gmq_tune 146 and 64 mrad, gmg_tune 18 and -29 mrad). It comes from
# the wiring on the fold nodes, about 100 fF each. With it the extracted
# step of commit 068ae73 lags 4 mrad at tt.
namespace eval kit {
    variable tuned_drawn_lag {qtune 0.083 gtune 0.046}
}

# Short PMOS of the common-mode loops' mirrors and sources: gate length and
# finger width (um). PSP takes any width at L = 0.13 um, but fingers under
# 1 um lose current per um to the narrow-width effect (0.5 um gives 8 % less
# than 2 um at VGS = VDS = -0.6 V, tt), so the fingers are 1 um as on SKY130.
namespace eval kit {
    variable short_pmos {0.13 1}
}

# Drawn wiring on a loop's ng node per gdiode or source finger (fF), the
# SKY130 figure until an SG13G2 loop is extracted
namespace eval kit {
    variable ng_wiring_ff 0.7
}

# Aims of the common-mode loops' sizing beyond the spec (see kits/sky130.tcl).
# The loop bench has not been run on SG13G2 yet, so the sizing aims at the
# spec itself.
namespace eval kit {
    variable loop_aims {ugf 1 pm_extra 0 pm_extra_lp 0 pmos_extra 0}

    # Support cells that this kit does not size yet, with the reason that
    # bin/gadsize support prints in their place
    variable unsized {
        bias "the bias stack does not close at 1.08 V: the tails keep 31 mV at ss_cold, where the reference's I R falls to 0.17 V"
        cm_loop "no common-mode loop of the cascoded-diode topology closes at 1.08 V: the diode keeps at most 46 mV, and a diode at a VSG low enough for 50 mV leaves its cascode 32 mV at ff_hot"
    }
}
