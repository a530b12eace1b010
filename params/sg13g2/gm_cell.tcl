# gm_cell for sg13g2: written by bin/gadsize size sg13g2, do not edit
set kit sg13g2
set cell gm_cell
set variant folded

set devices {
    tail      {type nmos w 4 l 1 nf 11}
    load      {type pmos w 4 l 0.5 nf 22}
    ncascode  {type nmos w 4 l 1 nf 9}
    sink      {type nmos w 4 l 1 nf 6}
    pair      {type nmos w 4 l 1 nf 16}
    pcascode  {type pmos w 4 l 0.3 nf 19}
    rs        {type rpoly w 1 l 20.45}
    cs        {type mim w 9.42 l 9.42}
}

set bench {
    allowance  0.243
    vcn_offset -0.03
    replica_load 9
    replica_cascode 1
    iside      7.72727e-05
    itail      5e-05
    iload      7.72727e-05
}

set target {
    gm_us 126
    swing 0.1
    output_swing 0.1
}
