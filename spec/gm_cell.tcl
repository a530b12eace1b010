# gm_cell of Gmf size: what gadsize size must meet on every kit

set cell gm_cell

# Gm is the current into outp per differential volt, and the output
# conductance is differential (Cint = Cg/2 convention)
set gm 126e-6
set itail 50e-6
set gout_max 1.1e-6

# swing: peak differential voltage, on the inputs and on the outputs at once.
# Where the stack does not close, the swing is cut in steps of 20 mV down to
# swing_min before the sizing fails.
set swing 0.2
set swing_min 0.08
set margin 0.05
set reserve 0.01

# N = gm Rs/2 of the pair
set degeneration {1.5 3.0}

# current of the folded variant's output branch over its peak signal
# current, Gm times the swing
set fold 2

# Phase lag of Gm at the frequency below. gadsize sizes the MIM capacitor
# across Rs so that the spread of the lag over the corners is centred on
# half of lag_max.
set frequency 10e6
set lag_max 4e-3

# peak differential output swing at which the loads and PMOS cascodes are
# checked (150 mV per side); where the swing is cut, the cut swing is used
set output_swing 0.3
