# gm_cell spec, test case: a swing written with its unit

set cell gm_cell

# Gm is the current into outp per differential volt, and the output
# conductance is differential (Cint = Cg/2 convention)
set gm 126e-6
set itail 50e-6
set gout_max 1.1e-6

# swing: peak differential voltage, on the inputs and on the outputs at once
set swing 0.2V
set swing_min 0.08
set margin 0.05
set reserve 0.01

# N = gm Rs/2 of the pair
set degeneration {1.5 3.0}

# current of the folded variant's output branch over its peak signal
# current, Gm times the swing
set fold 2

# phase lag of Gm at the frequency below, an aim that is reported and not
# enforced, because the capacitor across Rs that closes it is not sized yet
set frequency 10e6
set lag_max 4e-3

# peak differential output swing of the PMOS check
set output_swing 0.3
