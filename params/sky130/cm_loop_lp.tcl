# cm_loop_lp for sky130: written by bin/gadsize support spec/if_biquad.tcl sky130, do not edit
set kit sky130
set cell cm_loop_lp
set variant cm_loop

set devices {
    dda       {type nmos w 3.2 l 0.35 nf 1}
    dtail     {type nmos w 4.8 l 1 nf 2}
    hdiode    {type pmos w 1 l 0.15 nf 12}
    hmirror   {type pmos w 1 l 0.15 nf 11}
    gdiode    {type pmos w 1 l 0.15 nf 1}
    gcascode  {type pmos w 1.73 l 0.35 nf 1}
    source    {type pmos w 1 l 0.15 nf 6}
    scascode  {type pmos w 3.47 l 0.35 nf 3}
}

set bench {
    deficit    1e-05
    load_fraction 0.8
    ie         1e-05
    k          6
    r          0.916667
    c_low      2.63842e-12
    c_high     6.00738e-12
}

set target {
    ugf_mhz 43.6197
    pm_deg 60.3906
}
