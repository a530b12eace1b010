* bank for sg13g2: netlisted by xschem from xschem/bank.sch with bin/gadsize netlist sg13g2 bank, do not edit
.subckt bank node fcal0 fcal1 fcal2 fcal3 fcal4 vdd vss
*.PININFO node:B fcal0:I fcal1:I fcal2:I fcal3:I fcal4:I vdd:B vss:B
XCF0 node vss cap_cmim w=17.46u l=17.46u
XCF1 node vss cap_cmim w=17.46u l=17.46u
XCF2 node vss cap_cmim w=17.46u l=17.46u
XCF3 node vss cap_cmim w=17.46u l=17.46u
XC0 node b0 cap_cmim w=7.73u l=7.73u
XMA0 b0 fcal0 m0 vss sg13_lv_nmos w=32u l=0.13u ng=8
XMB0 m0 fcal0 vss vss sg13_lv_nmos w=32u l=0.13u ng=8
XMP0 m0 fcal0 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
XC1 node b1 cap_cmim w=10.96u l=10.96u
XMA1 b1 fcal1 m1 vss sg13_lv_nmos w=60u l=0.13u ng=15
XMB1 m1 fcal1 vss vss sg13_lv_nmos w=60u l=0.13u ng=15
XMP1 m1 fcal1 vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1
XC2 node b2 cap_cmim w=15.52u l=15.52u
XMA2 b2 fcal2 m2 vss sg13_lv_nmos w=120u l=0.13u ng=30
XMB2 m2 fcal2 vss vss sg13_lv_nmos w=120u l=0.13u ng=30
XMP2 m2 fcal2 vdd vdd sg13_lv_pmos w=1.67u l=0.13u ng=1
XC3 node b3 cap_cmim w=21.97u l=21.97u
XMA3 b3 fcal3 m3 vss sg13_lv_nmos w=240u l=0.13u ng=30
XMB3 m3 fcal3 vss vss sg13_lv_nmos w=240u l=0.13u ng=30
XMP3 m3 fcal3 vdd vdd sg13_lv_pmos w=3.33u l=0.13u ng=1
XC4A node b4 cap_cmim w=21.97u l=21.97u
XC4B node b4 cap_cmim w=21.97u l=21.97u
XMA4 b4 fcal4 m4 vss sg13_lv_nmos w=468u l=0.13u ng=39
XMB4 m4 fcal4 vss vss sg13_lv_nmos w=468u l=0.13u ng=39
XMP4 m4 fcal4 vdd vdd sg13_lv_pmos w=6.48u l=0.13u ng=2
.ends
