# gm_cell for sky130: written by bin/gadsize size sky130, do not edit
set kit sky130
set cell gm_cell
set variant cascode

set devices {
    tail      {type nmos w 4 l 1 nf 6}
    load      {type pmos w 4 l 0.5 nf 13}
    pcascode  {type pmos w 4 l 0.35 nf 13}
    pair      {type nmos w 4 l 0.35 nf 4}
    ncascode  {type nmos w 4 l 0.35 nf 1}
    rs        {type rpoly w 1.41 l 18.68}
    cs        {type mim w 2 l 2}
}

set bench {
    allowance  0.278
    vcn_offset 0.512
    replica_load 10
    replica_cascode 1
    iside      5e-05
    itail      5e-05
    iload      5e-05
}

set target {
    gm_us 126
    swing 0.2
    output_swing 0.3
}
