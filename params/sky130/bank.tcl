# bank for sky130: written by bin/gadsize size spec/if_biquad.tcl sky130, do not edit
set kit sky130
set cell bank
set variant bank

set devices {
    fixed     {type mim w 14.61 l 14.61}
    c0        {type mim w 7.04 l 7.04}
    c1        {type mim w 10.02 l 10.02}
    c2        {type mim w 14.23 l 14.23}
    c3        {type mim w 20.19 l 20.19}
    c4        {type mim w 20.19 l 20.19}
    sw0       {type nmos w 4 l 0.15 nf 10}
    sw1       {type nmos w 4 l 0.15 nf 19}
    sw2       {type nmos w 4 l 0.15 nf 37}
    sw3       {type nmos w 8 l 0.15 nf 37}
    sw4       {type nmos w 12 l 0.15 nf 49}
    pull0     {type pmos w 1.04 l 0.15 nf 1}
    pull1     {type pmos w 1.98 l 0.15 nf 1}
    pull2     {type pmos w 3.85 l 0.15 nf 1}
    pull3     {type pmos w 3.85 l 0.15 nf 2}
    pull4     {type pmos w 3.83 l 0.15 nf 4}
}

set bench {
    step_ff    103.334
    fixed_ff   1742.96
    residual   0.205897
}

set target {
    least_ff 2825.44
    most_ff 5051.41
}
