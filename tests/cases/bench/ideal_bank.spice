* bank stand-in of ideal elements: 2 pF fixed, a 25 MOhm leak, and five
* branches of 0.1 pF times 2^k, each reaching vss through 160 Ohm / 2^k
* and a conductance that fcalk switches between 1 kS and 1 pS. The
* T-switches' middle nodes m0 to m4 sit at vdd, m2 DROP below it, and LEAK
* flows from vdd to vss. The tests replace the capitalised names.
.subckt bank node fcal0 fcal1 fcal2 fcal3 fcal4 vdd vss
Cfixed node vss 2p
Rleak node vss 25meg
C0 node b0 0.1p
R0 b0 s0 160
B0 s0 vss I = v(s0,vss)*(v(fcal0,vss) > 0.5 ? 1e3 : 1e-12)
C1 node b1 0.2p
R1 b1 s1 80
B1 s1 vss I = v(s1,vss)*(v(fcal1,vss) > 0.5 ? 1e3 : 1e-12)
C2 node b2 0.4p
R2 b2 s2 40
B2 s2 vss I = v(s2,vss)*(v(fcal2,vss) > 0.5 ? 1e3 : 1e-12)
C3 node b3 0.8p
R3 b3 s3 20
B3 s3 vss I = v(s3,vss)*(v(fcal3,vss) > 0.5 ? 1e3 : 1e-12)
C4 node b4 1.6p
R4 b4 s4 10
B4 s4 vss I = v(s4,vss)*(v(fcal4,vss) > 0.5 ? 1e3 : 1e-12)
Rm0 m0 vdd 10k
Rm1 m1 vdd 10k
Bm2 m2 vss V = v(vdd) - DROP
Rm3 m3 vdd 10k
Rm4 m4 vdd 10k
Isupply vdd vss LEAK
.ends
