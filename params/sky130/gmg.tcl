# gmg for sky130: written by bin/gadsize size spec/if_biquad.tcl sky130, do not edit
set kit sky130
set cell gmg
set variant cascode

set devices {
    tail      {type nmos w 4.05 l 1 nf 8}
    load      {type pmos w 3.9 l 0.5 nf 18}
    pcascode  {type pmos w 3.9 l 0.35 nf 18}
    pair      {type nmos w 3.6 l 0.35 nf 6}
    ncascode  {type nmos w 5.41 l 0.35 nf 1}
    rs        {type rpoly w 1.41 l 13.47}
    cs        {type mim w 2.32 l 2.32}
}

set bench {
    allowance  0.278
    vcn_offset 0.512
    replica_load 10
    replica_cascode 1
    iside      6.75663e-05
    itail      6.75663e-05
    iload      6.75663e-05
}

set target {
    gm_us 170.571
    swing 0.2
    output_swing 0.3
}
