* gm_cell stand-in with a known cubic transconductance: the differential
* output current is g1 v + g3 v^3 of the differential input v, half into
* each output, with g1 = 126 uS and g3 = -126 uA/V^3. The pair sources
* follow the inputs from the source of a replica of the bench's pair at the
* input common mode and the tail current, and the pair drains sit at vdd
* like the replica's, so that the operating-point check reads the target.
.subckt gm_cell outp outn inp inn vbn vcn vcp vcmc vdd vss
Bp outp vss I = -0.5*(126e-6*v(inp,inn) - 126e-6*v(inp,inn)^3)
Bn outn vss I = 0.5*(126e-6*v(inp,inn) - 126e-6*v(inp,inn)^3)
Bcm cm vss V = (v(inp) + v(inn))/2
Xreplica vdd cm r vss gm_cell_pair
Ireplica r vss {gm_cell_itail}
Bs1 s1 vss V = v(r) + v(inp) - v(cm)
Bs2 s2 vss V = v(r) + v(inn) - v(cm)
Rd1 d1 vdd 1k
Rd2 d2 vdd 1k
Rp1 p1 vss 1k
Rp2 p2 vss 1k
.ends
