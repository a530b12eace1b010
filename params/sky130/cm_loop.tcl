# cm_loop for sky130: written by bin/gadsize support spec/if_biquad.tcl sky130, do not edit
set kit sky130
set cell cm_loop
set variant cm_loop

set devices {
    dda       {type nmos w 3.27 l 0.35 nf 2}
    dtail     {type nmos w 3.93 l 1 nf 5}
    hdiode    {type pmos w 1 l 0.5 nf 21}
    hmirror   {type pmos w 1 l 0.5 nf 15}
    gdiode    {type pmos w 1 l 0.15 nf 6}
    gcascode  {type pmos w 4.05 l 0.35 nf 3}
    source    {type pmos w 1 l 0.15 nf 18}
    scascode  {type pmos w 4.05 l 0.35 nf 9}
}

set bench {
    deficit    3.50712e-05
    load_fraction 0.8
    ie         2.04582e-05
    k          3
    r          0.714286
    c_low      2.65386e-12
    c_high     6.22282e-12
}

set target {
    ugf_mhz 27.7744
    pm_deg 70.6359
}
