# gm_unit for sg13g2: written by bin/gadsize size spec/if_biquad.tcl sg13g2, do not edit
set kit sg13g2
set cell gm_unit
set variant folded

set devices {
    tail      {type nmos w 4.09 l 1 nf 1}
    load      {type pmos w 4.09 l 1 nf 4}
    ncascode  {type nmos w 3.34 l 2 nf 2}
    sink      {type nmos w 4.46 l 2 nf 1}
    pair      {type nmos w 2.97 l 1 nf 2}
    pcascode  {type pmos w 4.41 l 0.75 nf 4}
    rs        {type rpoly w 1 l 205.04 pieces 10}
    cs        {type mim w 2.87 l 2.87}
}

set bench {
    allowance  0.243
    vcn_offset -0.03
    replica_load 9
    replica_cascode 1
    iside      7.17457e-06
    itail      4.64237e-06
    iload      7.17457e-06
}

set target {
    gm_us 12.0418
    swing 0.1
    output_swing 0.1
}
