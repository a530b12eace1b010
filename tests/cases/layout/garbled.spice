* gm_cell flat extraction, wiring only
.subckt gm_cell_flat outp outn inp inn vbn vcn vcp vcmc vdd vss
X0 d1 inp s1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.35
X1 d2 inn s2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.35
C0 d1 d2 1.5f
C1 d1 vss 8.5f
C2 d2 vss 8.9f
C3 s1 vss 10 fF
C4 s2 vss 12f **FLOATING
C5 p1 vss 17.6f
C6 p2 vss 17.6f
C7 p1 p2 0
.ends
