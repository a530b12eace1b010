* bank for sg13g2: netlisted by xschem from xschem/bank.sch with bin/gadsize netlist sg13g2 bank, do not edit
.subckt bank node fcal0 fcal1 fcal2 fcal3 fcal4 vdd vss
*.PININFO node:B fcal0:I fcal1:I fcal2:I fcal3:I fcal4:I vdd:B vss:B
XCF0 node vss cap_cmim w=17.2u l=17.2u
XCF1 node vss cap_cmim w=17.2u l=17.2u
XCF2 node vss cap_cmim w=17.2u l=17.2u
XCF3 node vss cap_cmim w=17.2u l=17.2u
XC0 node b0 cap_cmim w=7.71u l=7.71u
XMA0 b0 fcal0 m0 vss sg13_lv_nmos w=32u l=0.13u ng=8
XMB0 m0 fcal0 vss vss sg13_lv_nmos w=32u l=0.13u ng=8
XMP0 m0 fcal0 vdd vdd sg13_lv_pmos w=0.44u l=0.13u ng=1
XC1 node b1 cap_cmim w=10.92u l=10.92u
XMA1 b1 fcal1 m1 vss sg13_lv_nmos w=60u l=0.13u ng=15
XMB1 m1 fcal1 vss vss sg13_lv_nmos w=60u l=0.13u ng=15
XMP1 m1 fcal1 vdd vdd sg13_lv_pmos w=0.82u l=0.13u ng=1
XC2 node b2 cap_cmim w=15.47u l=15.47u
XMA2 b2 fcal2 m2 vss sg13_lv_nmos w=116u l=0.13u ng=29
XMB2 m2 fcal2 vss vss sg13_lv_nmos w=116u l=0.13u ng=29
XMP2 m2 fcal2 vdd vdd sg13_lv_pmos w=1.59u l=0.13u ng=1
XC3 node b3 cap_cmim w=21.9u l=21.9u
XMA3 b3 fcal3 m3 vss sg13_lv_nmos w=232u l=0.13u ng=29
XMB3 m3 fcal3 vss vss sg13_lv_nmos w=232u l=0.13u ng=29
XMP3 m3 fcal3 vdd vdd sg13_lv_pmos w=3.17u l=0.13u ng=1
XC4A node b4 cap_cmim w=21.9u l=21.9u
XC4B node b4 cap_cmim w=21.9u l=21.9u
XMA4 b4 fcal4 m4 vss sg13_lv_nmos w=468u l=0.13u ng=39
XMB4 m4 fcal4 vss vss sg13_lv_nmos w=468u l=0.13u ng=39
XMP4 m4 fcal4 vdd vdd sg13_lv_pmos w=6.4u l=0.13u ng=2
.ends
