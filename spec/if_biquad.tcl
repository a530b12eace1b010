# IF channel filter of the wake-up receiver: what gadsize size must meet on every kit

set block if_biquad

# Centre frequency, Q and peak gain at the mid code (16) of the Q word, and
# the aims of Q at codes 0 and 31. Gm is the current into outp per
# differential volt and Cint the differential node capacitance (Cg/2 of
# each side), so Gmf = 2 pi f0 Cint.
set f0 10e6
set q 10
set gain 12.6
set q_low 7
set q_high 17
set cint 2e-12

# Gmh over Gmf/Q. Gmh and the fixed part of Gmq are built from one unit
# cell, three and two of them.
set gmh_ratio 3

# output load on each side, least and most; the lowpass node carries a
# capacitor of half the most on each side
set load {0 200e-15}

# peak differential swing on the nodes, and the supply current of the
# whole block
set swing 0.18
set current 1e-3

# Tuned cells: fixed units beside the 31 steered ones, and the least
# mismatch margin of the step at the most significant bit in sigmas
set fixed_units 4
set step_sigmas 3

# Lag of each tuned cell at f0, at most. A lagging step has a real part
# that moves with the code, so Q(31) and the gain drift.
set tune_lag 0.1

# Least folded current of a folded tuned cell, each side. The fold nodes
# carry the wiring of every segment, and at its share of the Gmf cell's
# current alone (about 1.3 uA in gmq_tune) their pole lags the step by
# about 0.5 rad.
set tune_fold_least 5e-6

# Capacitor bank: codes kept free at each end of the 5-bit word at the
# extreme corners, phase error of a switched branch at f0, loss of one side
# through its pull-ups with every switch off, and an allowance of wiring
# capacitance on each side of each node
set bank_margin 2
set branch_phase 0.5e-3
set pull_loss 0.02e-6
set wiring 50e-15

# budgets of the node conductances: their spread over corners against
# Gmf/Q, and the stack margin of every device
set gout_spread 0.05
set margin 0.05

# Common-mode loops. The fixed loads of the cells on a node carry this share
# of their tails' current, and each node's loop supplies the rest through
# its own PMOS sources. The loop's unity-gain frequency over f0, its phase
# margin in degrees at both ends of the bank, and the differential
# conductance its sensing may add to a node.
set load_fraction 0.8
set cm_ugf 3
set cm_phase_margin 60
set cm_sense 0.05e-6

# reference current of the constant-gm bias
set bias_current 5e-6
