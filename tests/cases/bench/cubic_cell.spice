* gm_cell stand-in with a known cubic transconductance: the differential
* output current is g1 v + g3 v^3 of the differential input v, half into
* each output, with g1 = 126 uS and g3 = -126 uA/V^3
.subckt gm_cell outp outn inp inn vbn vcn vcp vcmc vdd vss
Bp outp vss I = -0.5*(126e-6*v(inp,inn) - 126e-6*v(inp,inn)^3)
Bn outn vss I = 0.5*(126e-6*v(inp,inn) - 126e-6*v(inp,inn)^3)
Rs1 s1 vss 1k
Rs2 s2 vss 1k
Rd1 d1 vss 1k
Rd2 d2 vss 1k
Rp1 p1 vss 1k
Rp2 p2 vss 1k
.ends
