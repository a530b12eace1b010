# gmq_tune for sg13g2: written by bin/gadsize size spec/if_biquad.tcl sg13g2, do not edit
set kit sg13g2
set cell gmq_tune
set variant tuned_folded

set devices {
    tail      {type nmos w 2.12 l 1 nf 1}
    segf      {type nmos w 1 l 2 nf 4}
    seg0      {type nmos w 1 l 2 nf 1}
    seg1      {type nmos w 1 l 2 nf 2}
    seg2      {type nmos w 1 l 2 nf 4}
    seg3      {type nmos w 1 l 2 nf 8}
    seg4      {type nmos w 1 l 2 nf 16}
    steerf    {type pmos w 0.6 l 0.13 nf 4}
    steer0    {type pmos w 0.6 l 0.13 nf 1}
    steer1    {type pmos w 0.6 l 0.13 nf 2}
    steer2    {type pmos w 0.6 l 0.13 nf 4}
    steer3    {type pmos w 0.6 l 0.13 nf 8}
    steer4    {type pmos w 0.6 l 0.13 nf 16}
    pcascode  {type pmos w 3.87 l 1 nf 12}
    load      {type pmos w 4.22 l 1.5 nf 6}
    ncascode  {type nmos w 3.3 l 1 nf 2}
    sink      {type nmos w 4.4 l 1 nf 1}
    rs        {type rpoly w 0.5 l 263.64 pieces 12}
    cs        {type mim w 5.78 l 5.78}
    invn      {type nmos w 0.3 l 0.13 nf 1}
    invp      {type pmos w 0.6 l 0.13 nf 1}
}

set bench {
    allowance  0.325
    vcn_offset -0.022
    replica_load 9
    replica_cascode 1
    iside      7.41015e-06
    itail      2.41015e-06
    iload      7.41015e-06
}

set target {
    gm_us 5.97083
    swing 0.1
    output_swing 0.1
    units 35
    fixed 4
}
