* bank for sg13g2: netlisted by xschem from xschem/bank.sch with bin/gadsize netlist sg13g2 bank, do not edit
.subckt bank node fcal0 fcal1 fcal2 fcal3 fcal4 vdd vss
*.PININFO node:B fcal0:I fcal1:I fcal2:I fcal3:I fcal4:I vdd:B vss:B
XCF0 node vss cap_cmim w=18u l=18u
XCF1 node vss cap_cmim w=18u l=18u
XCF2 node vss cap_cmim w=18u l=18u
XCF3 node vss cap_cmim w=18u l=18u
XC0 node b0 cap_cmim w=6.5u l=6.5u
XMA0 b0 fcal0 m0 vss sg13_lv_nmos w=8u l=0.13u ng=2
XMB0 m0 fcal0 vss vss sg13_lv_nmos w=8u l=0.13u ng=2
XMP0 m0 fcal0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XC1 node b1 cap_cmim w=9.2u l=9.2u
XMA1 b1 fcal1 m1 vss sg13_lv_nmos w=16u l=0.13u ng=4
XMB1 m1 fcal1 vss vss sg13_lv_nmos w=16u l=0.13u ng=4
XMP1 m1 fcal1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XC2 node b2 cap_cmim w=13u l=13u
XMA2 b2 fcal2 m2 vss sg13_lv_nmos w=32u l=0.13u ng=8
XMB2 m2 fcal2 vss vss sg13_lv_nmos w=32u l=0.13u ng=8
XMP2 m2 fcal2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XC3 node b3 cap_cmim w=18.3u l=18.3u
XMA3 b3 fcal3 m3 vss sg13_lv_nmos w=64u l=0.13u ng=16
XMB3 m3 fcal3 vss vss sg13_lv_nmos w=64u l=0.13u ng=16
XMP3 m3 fcal3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XC4 node b4 cap_cmim w=25.9u l=25.9u
XMA4 b4 fcal4 m4 vss sg13_lv_nmos w=128u l=0.13u ng=32
XMB4 m4 fcal4 vss vss sg13_lv_nmos w=128u l=0.13u ng=32
XMP4 m4 fcal4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
.ends
