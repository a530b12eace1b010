# bank for sg13g2: placeholder written by hand for the layout generator, to be replaced by bin/gadsize size spec/if_biquad.tcl sg13g2
set kit sg13g2
set cell bank
set variant bank

set devices {
    fixed     {type mim w 18 l 18}
    c0        {type mim w 6.5 l 6.5}
    c1        {type mim w 9.2 l 9.2}
    c2        {type mim w 13 l 13}
    c3        {type mim w 18.3 l 18.3}
    c4        {type mim w 25.9 l 25.9}
    sw0       {type nmos w 4 l 0.13 nf 2}
    sw1       {type nmos w 4 l 0.13 nf 4}
    sw2       {type nmos w 4 l 0.13 nf 8}
    sw3       {type nmos w 4 l 0.13 nf 16}
    sw4       {type nmos w 4 l 0.13 nf 32}
    pull0     {type pmos w 1 l 0.13 nf 1}
    pull1     {type pmos w 1 l 0.13 nf 1}
    pull2     {type pmos w 1 l 0.13 nf 1}
    pull3     {type pmos w 1 l 0.13 nf 1}
    pull4     {type pmos w 1 l 0.13 nf 1}
}

set bench {
    step_ff 84
}

set target {
    span 1.87
}
