# cm_loop for sky130: written by bin/gadsize support spec/if_biquad.tcl sky130, do not edit
set kit sky130
set cell cm_loop
set variant cm_loop

set devices {
    dda       {type nmos w 3.04 l 0.35 nf 1}
    dtail     {type nmos w 4.56 l 1 nf 2}
    hdiode    {type pmos w 1 l 0.5 nf 13}
    hmirror   {type pmos w 1 l 0.5 nf 9}
    gdiode    {type pmos w 1 l 0.15 nf 4}
    gcascode  {type pmos w 3.04 l 0.35 nf 2}
    source    {type pmos w 1 l 0.15 nf 24}
    scascode  {type pmos w 4.05 l 0.35 nf 9}
}

set bench {
    deficit    3.50712e-05
    load_fraction 0.8
    ie         9.49844e-06
    k          6
    r          0.692308
    c_low      2.65386e-12
    c_high     6.22282e-12
}

set target {
    ugf_mhz 28.569
    pm_deg 65.6484
}
