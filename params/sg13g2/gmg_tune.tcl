# gmg_tune for sg13g2: written by bin/gadsize size spec/if_biquad.tcl sg13g2, do not edit
set kit sg13g2
set cell gmg_tune
set variant tuned_folded

set devices {
    tail      {type nmos w 3.82 l 1 nf 7}
    segf      {type nmos w 4.12 l 0.5 nf 4}
    seg0      {type nmos w 4.12 l 0.5 nf 1}
    seg1      {type nmos w 4.12 l 0.5 nf 2}
    seg2      {type nmos w 4.12 l 0.5 nf 4}
    seg3      {type nmos w 4.12 l 0.5 nf 8}
    seg4      {type nmos w 4.12 l 0.5 nf 16}
    steerf    {type pmos w 0.6 l 0.13 nf 4}
    steer0    {type pmos w 0.6 l 0.13 nf 1}
    steer1    {type pmos w 0.6 l 0.13 nf 2}
    steer2    {type pmos w 0.6 l 0.13 nf 4}
    steer3    {type pmos w 0.6 l 0.13 nf 8}
    steer4    {type pmos w 0.6 l 0.13 nf 16}
    pcascode  {type pmos w 4.05 l 1 nf 38}
    load      {type pmos w 4.01 l 1.5 nf 40}
    ncascode  {type nmos w 4.37 l 1 nf 5}
    sink      {type nmos w 3.64 l 1 nf 4}
    rs        {type rpoly w 0.5 l 20.18}
    cs        {type mim w 16.34 l 16.34}
    invn      {type nmos w 0.3 l 0.13 nf 1}
    invp      {type pmos w 0.6 l 0.13 nf 1}
}

set bench {
    allowance  0.287
    vcn_offset -0.024
    replica_load 9
    replica_cascode 1
    iside      4.69322e-05
    itail      3.03679e-05
    iload      4.69322e-05
}

set target {
    gm_us 75.2325
    swing 0.1
    output_swing 0.1
    units 35
    fixed 4
}
