# gm_cell parameters, test case: no device list
set kit sky130
set cell gm_cell
set bench {allowance 0.3 vcn_offset 0.25 replica_load 2 replica_cascode 1 iside 50e-6 itail 50e-6 iload 50e-6}
set target {gm_us 126}
