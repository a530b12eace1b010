# bank for sg13g2: written by bin/gadsize size spec/if_biquad.tcl sg13g2, do not edit
set kit sg13g2
set cell bank
set variant bank

set devices {
    fixed     {type mim w 17.2 l 17.2}
    c0        {type mim w 7.71 l 7.71}
    c1        {type mim w 10.92 l 10.92}
    c2        {type mim w 15.47 l 15.47}
    c3        {type mim w 21.9 l 21.9}
    c4        {type mim w 21.9 l 21.9}
    sw0       {type nmos w 4 l 0.13 nf 8}
    sw1       {type nmos w 4 l 0.13 nf 15}
    sw2       {type nmos w 4 l 0.13 nf 29}
    sw3       {type nmos w 8 l 0.13 nf 29}
    sw4       {type nmos w 12 l 0.13 nf 39}
    pull0     {type pmos w 0.44 l 0.13 nf 1}
    pull1     {type pmos w 0.82 l 0.13 nf 1}
    pull2     {type pmos w 1.59 l 0.13 nf 1}
    pull3     {type pmos w 3.17 l 0.13 nf 1}
    pull4     {type pmos w 3.2 l 0.13 nf 2}
}

set bench {
    step_ff    90.3838
    fixed_ff   1785.07
    residual   0.223578
}

set target {
    least_ff 2602.48
    most_ff 4496.66
}
