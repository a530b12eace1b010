# gmg_tune for sky130: written by bin/gadsize size spec/if_biquad.tcl sky130, do not edit
set kit sky130
set cell gmg_tune
set variant tuned

set devices {
    tail      {type nmos w 3.56 l 1 nf 4}
    segf      {type nmos w 5.93 l 0.5 nf 4}
    seg0      {type nmos w 5.93 l 0.5 nf 1}
    seg1      {type nmos w 5.93 l 0.5 nf 2}
    seg2      {type nmos w 5.93 l 0.5 nf 4}
    seg3      {type nmos w 5.93 l 0.5 nf 8}
    seg4      {type nmos w 5.93 l 0.5 nf 16}
    cascf     {type nmos w 0.5 l 0.35 nf 4}
    casc0     {type nmos w 0.5 l 0.35 nf 1}
    casc1     {type nmos w 0.5 l 0.35 nf 2}
    casc2     {type nmos w 0.5 l 0.35 nf 4}
    casc3     {type nmos w 0.5 l 0.35 nf 8}
    casc4     {type nmos w 0.5 l 0.35 nf 16}
    pcascode  {type pmos w 3.86 l 0.35 nf 8}
    load      {type pmos w 3.86 l 0.5 nf 8}
    rs        {type rpoly w 0.35 l 10.22}
    cs        {type mim w 7.8 l 7.8}
    drvn      {type nmos w 0.5 l 0.35 nf 1}
    drvp      {type pmos w 1 l 0.35 nf 1}
    invn      {type nmos w 0.5 l 0.35 nf 1}
    invp      {type pmos w 1 l 0.35 nf 1}
}

set bench {
    allowance  0.403
    vcn_offset 0.435
    replica_load 10
    replica_cascode 1
    iside      2.96695e-05
    itail      2.96695e-05
    iload      2.96695e-05
}

set target {
    gm_us 62.5767
    swing 0.2
    output_swing 0.3
    units 35
    fixed 4
}
