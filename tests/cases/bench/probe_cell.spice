* gm_cell stand-in for the probes of the cell benches. The pair sources sit
* 0.3 V under their gates, and each pair's VDS falls by 20 V/V of the
* differential input past its knee (KNEE1, KNEE2), so a pair leaves
* saturation within a few mV of its knee. The PMOS nodes p1 and p2 sit
* HIGH1 and HIGH2 above the input common mode. The outputs carry the cubic
* of cubic_cell.spice. The tests replace the capitalised names.
.subckt gm_cell outp outn inp inn vbn vcn vcp vcmc vdd vss
Bp outp vss I = -0.5*(126e-6*v(inp,inn) - 126e-6*v(inp,inn)^3)
Bn outn vss I = 0.5*(126e-6*v(inp,inn) - 126e-6*v(inp,inn)^3)
Bs1 s1 vss V = v(inp) - 0.3
Bs2 s2 vss V = v(inn) - 0.3
Bd1 d1 vss V = v(inp) - 0.3 + max(-0.2, min(0.5, 20*(KNEE1 - v(inp,inn))))
Bd2 d2 vss V = v(inn) - 0.3 + max(-0.2, min(0.5, 20*(KNEE2 - v(inp,inn))))
Bp1 p1 vss V = (v(inp) + v(inn))/2 + HIGH1
Bp2 p2 vss V = (v(inp) + v(inn))/2 + HIGH2
.ends
