# gm_unit for sky130: written by bin/gadsize size spec/if_biquad.tcl sky130, do not edit
set kit sky130
set cell gm_unit
set variant cascode

set devices {
    tail      {type nmos w 2.47 l 1 nf 1}
    load      {type pmos w 5.36 l 0.5 nf 1}
    pcascode  {type pmos w 5.36 l 0.35 nf 1}
    pair      {type nmos w 0.82 l 0.35 nf 2}
    ncascode  {type nmos w 0.5 l 0.35 nf 1}
    rs        {type rpoly w 1.41 l 184.49 pieces 8}
    cs        {type mim w 2 l 2}
}

set bench {
    allowance  0.278
    vcn_offset 0.512
    replica_load 10
    replica_cascode 1
    iside      5.15306e-06
    itail      5.15306e-06
    iload      5.15306e-06
}

set target {
    gm_us 12.9489
    swing 0.2
    output_swing 0.3
}
