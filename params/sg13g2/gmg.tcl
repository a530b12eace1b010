# gmg for sg13g2: written by bin/gadsize size spec/if_biquad.tcl sg13g2, do not edit
set kit sg13g2
set cell gmg
set variant folded

set devices {
    tail      {type nmos w 4.06 l 1 nf 15}
    load      {type pmos w 3.99 l 1 nf 61}
    ncascode  {type nmos w 3.98 l 2 nf 25}
    sink      {type nmos w 3.9 l 2 nf 17}
    pair      {type nmos w 4.02 l 1 nf 22}
    pcascode  {type pmos w 3.98 l 0.75 nf 66}
    rs        {type rpoly w 1 l 14.46}
    cs        {type mim w 11.08 l 11.08}
}

set bench {
    allowance  0.243
    vcn_offset -0.03
    replica_load 9
    replica_cascode 1
    iside      0.000106836
    itail      6.91295e-05
    iload      0.000106836
}

set target {
    gm_us 173.309
    swing 0.1
    output_swing 0.1
}
