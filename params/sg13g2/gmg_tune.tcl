# gmg_tune for sg13g2: placeholder sizes for the layout generator, to be replaced by bin/gadsize size spec/if_biquad.tcl sg13g2
set kit sg13g2
set cell gmg_tune
set variant tuned

set devices {
    tail      {type nmos w 1 l 1 nf 8}
    segf      {type nmos w 1.2 l 2 nf 4}
    seg0      {type nmos w 1.2 l 2 nf 1}
    seg1      {type nmos w 1.2 l 2 nf 2}
    seg2      {type nmos w 1.2 l 2 nf 4}
    seg3      {type nmos w 1.2 l 2 nf 8}
    seg4      {type nmos w 1.2 l 2 nf 16}
    cascf     {type nmos w 1.2 l 0.5 nf 4}
    casc0     {type nmos w 1.2 l 0.5 nf 1}
    casc1     {type nmos w 1.2 l 0.5 nf 2}
    casc2     {type nmos w 1.2 l 0.5 nf 4}
    casc3     {type nmos w 1.2 l 0.5 nf 8}
    casc4     {type nmos w 1.2 l 0.5 nf 16}
    pcascode  {type pmos w 2 l 0.5 nf 8}
    load      {type pmos w 2 l 1 nf 8}
    rs        {type rpoly w 1 l 37.5}
    cs        {type mim w 2 l 2}
    invn      {type nmos w 0.3 l 0.13 nf 1}
    invp      {type pmos w 0.6 l 0.13 nf 1}
    drvn      {type nmos w 0.3 l 0.13 nf 1}
    drvp      {type pmos w 0.6 l 0.13 nf 1}
}

set bench {
    allowance  0.3
    vcn_offset 0.4
    replica_load 1
    replica_cascode 1
    iside      3e-06
    itail      3e-06
    iload      3e-06
}

set target {
    gm_us 6
    swing 0.2
    output_swing 0.3
}
