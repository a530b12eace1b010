* gm_cell stand-in with an operating point set by the tests. A replica of
* the bench's pair, biased like the bias's own (drain at vdd, gate at the
* input common mode), carries TAIL times the tail current, and the pair's
* probe sees its source and a drain at vdd, so that it reads TAIL times the
* target. Source 2 sits 2 SHIFT above source 1, which moves the sources'
* common mode by SHIFT, and the load gate is held at GATE. The tests
* replace the capitalised names.
.subckt gm_cell outp outn inp inn vbn vcn vcp vcmc vdd vss
Bcm cm vss V = (v(inp) + v(inn))/2
Xreplica vdd cm r vss gm_cell_pair
Ireplica r vss {TAIL*gm_cell_itail}
Bs1 s1 vss V = v(r) + v(inp) - v(cm)
Bs2 s2 vss V = v(r) + v(inn) - v(cm) + 2*SHIFT
Rd1 d1 vdd 1k
Rd2 d2 vdd 1k
Rp1 p1 vss 1k
Rp2 p2 vss 1k
Bgate vcmc vss V = GATE
.ends
