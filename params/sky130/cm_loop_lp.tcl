# cm_loop_lp for sky130: written by bin/gadsize support spec/if_biquad.tcl sky130, do not edit
set kit sky130
set cell cm_loop_lp
set variant cm_loop

set devices {
    dda       {type nmos w 5.44 l 0.35 nf 1}
    dtail     {type nmos w 4.08 l 1 nf 4}
    hdiode    {type pmos w 1 l 0.5 nf 17}
    hmirror   {type pmos w 1 l 0.5 nf 16}
    gdiode    {type pmos w 1 l 0.15 nf 1}
    gcascode  {type pmos w 2.08 l 0.35 nf 1}
    source    {type pmos w 1 l 0.15 nf 5}
    scascode  {type pmos w 3.47 l 0.35 nf 3}
}

set bench {
    deficit    1e-05
    load_fraction 0.8
    ie         1.7e-05
    k          5
    r          0.941176
    c_low      2.63842e-12
    c_high     6.00738e-12
}

set target {
    ugf_mhz 27.663
    pm_deg 61.4465
}
