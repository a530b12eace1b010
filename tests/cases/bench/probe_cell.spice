* gm_cell stand-in for the probes of the cell benches. The pair sources
* follow the inputs from the source of a replica of the bench's pair, which
* carries the tail current at the input common mode with 0.5 V across it,
* and each pair's VDS falls from 0.5 V by 20 V/V of the differential input
* past its knee (KNEE1, KNEE2), so a pair leaves saturation within a few mV
* of its knee. The PMOS nodes p1 and p2 sit HIGH1 and HIGH2 above the input
* common mode. The outputs carry the cubic of cubic_cell.spice. The tests
* replace the capitalised names.
.subckt gm_cell outp outn inp inn vbn vcn vcp vcmc vdd vss
Bp outp vss I = -0.5*(126e-6*v(inp,inn) - 126e-6*v(inp,inn)^3)
Bn outn vss I = 0.5*(126e-6*v(inp,inn) - 126e-6*v(inp,inn)^3)
Bcm cm vss V = (v(inp) + v(inn))/2
Btop top vss V = v(r) + 0.5
Xreplica top cm r vss gm_cell_pair
Ireplica r vss {gm_cell_itail}
Bs1 s1 vss V = v(r) + v(inp) - v(cm)
Bs2 s2 vss V = v(r) + v(inn) - v(cm)
Bd1 d1 vss V = v(s1) + max(-0.2, min(0.5, 20*(KNEE1 - v(inp,inn))))
Bd2 d2 vss V = v(s2) + max(-0.2, min(0.5, 20*(KNEE2 - v(inp,inn))))
Bp1 p1 vss V = v(cm) + HIGH1
Bp2 p2 vss V = v(cm) + HIGH2
.ends
