* Tuned-cell stand-in for bench/gm_tune.sp and bench/gm_tune_gain.sp, of
* ideal elements but for a copy of the bench's pair replica on each side.
* The tests replace the capitalised names.
.subckt CELL outp outn inp inn vbn vcn vcp vcmc q0 q1 q2 q3 q4 vdd vss

* code from the bits
Bcode code vss V = (v(q0) + 2*v(q1) + 4*v(q2) + 8*v(q3) + 16*v(q4))/{vdd}

* The fixed and the tuned part each see the input through a pole of their
* own, 1 kohm with C_FIXED and C_TUNED.
Bfixed xf vss V = v(inp, inn)
Rfixed xf yf 1k
Cfixed yf vss C_FIXED
Btuned xt vss V = v(inp, inn)
Rtuned xt yt 1k
Ctuned yt vss C_TUNED

* Gm(code) = FIXED_US + STEP_US code + BOW_US code (31 - code), less
* DROP_US while bit 4 is set, into outp and out of outn. The loads give
* 1 mS times (GATE_V - vcmc) into each output, so the load servo settles
* near GATE_V. The output conductance moves linearly from GOUT_FIRST at
* code 0 to GOUT_LAST at code 31.
Bp vdd outp I = 1e-6*(FIXED_US*v(yf) + (STEP_US*v(code) + BOW_US*v(code)*(31 - v(code)) - DROP_US*v(q4)/{vdd})*v(yt)) + 1e-3*(GATE_V - v(vcmc))
Bn vdd outn I = -1e-6*(FIXED_US*v(yf) + (STEP_US*v(code) + BOW_US*v(code)*(31 - v(code)) - DROP_US*v(q4)/{vdd})*v(yt)) + 1e-3*(GATE_V - v(vcmc))
Bgout outp outn I = 1e-6*(GOUT_FIRST + (GOUT_LAST - GOUT_FIRST)*v(code)/31)*v(outp, outn)

* Pair sources CM_OFFSET above the replica's at the tail current, and
* I_SCALE times the cell's two sides from vss
XR1 vdd inp r1 vss CELL_pair
XR2 vdd inn r2 vss CELL_pair
I1 r1 vss {CELL_itail}
I2 r2 vss {CELL_itail}
B1 SIDE1 vss V = v(r1) + CM_OFFSET
B2 s2 vss V = v(r2) + CM_OFFSET
Iextra vdd vss {2*I_SCALE*CELL_iside - 2*CELL_itail}
.ends
