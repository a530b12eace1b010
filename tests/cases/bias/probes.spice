* Stand-in probes for the bench tests: a reference leg of exactly 5 uA, each tail probe carrying its cell's ratio to it times 1 + tail_CELL, and each pair probe a 1 Ohm short
.subckt bias_leg d g s b
I1 s d 5u
.ends
.subckt bias_tail_gm_cell d g s b
I1 d s {bias_ratio_gm_cell*5u*(1 + tail_gm_cell)}
.ends
.subckt bias_tail_gm_unit d g s b
I1 d s {bias_ratio_gm_unit*5u*(1 + tail_gm_unit)}
.ends
.subckt bias_tail_gmg d g s b
I1 d s {bias_ratio_gmg*5u*(1 + tail_gmg)}
.ends
.subckt bias_tail_gmq_tune d g s b
I1 d s {bias_ratio_gmq_tune*5u*(1 + tail_gmq_tune)}
.ends
.subckt bias_tail_gmg_tune d g s b
I1 d s {bias_ratio_gmg_tune*5u*(1 + tail_gmg_tune)}
.ends
.subckt bias_pair_gm_cell d g s b
R1 d s 1
.ends
.subckt bias_pair_gm_unit d g s b
R1 d s 1
.ends
.subckt bias_pair_gmg d g s b
R1 d s 1
.ends
.subckt bias_pair_gmq_tune d g s b
R1 d s 1
.ends
.subckt bias_pair_gmg_tune d g s b
R1 d s 1
.ends
