* gmg bench bias for sg13g2: written by bin/gadsize netlist sg13g2 gmg from params/sg13g2/gmg.tcl, do not edit
.param gmg_allowance=0.243 gmg_vcn_offset=-0.03 gmg_replica_load=9 gmg_replica_cascode=1 gmg_iside=0.000106836 gmg_itail=6.91295e-05 gmg_iload=0.000106836 gmg_ireplica=1.57627e-05
.subckt gmg_pair d g s b
XM1 d g s b sg13_lv_nmos w=88.44u l=1u ng=22
.ends
.subckt gmg_tail d g s b
XM1 d g s b sg13_lv_nmos w=60.9u l=1u ng=15
.ends
.subckt gmg_replica_load d g s b
XM1 d g s b sg13_lv_pmos w=35.91u l=1u ng=9
.ends
.subckt gmg_replica_cascode d g s b
XM1 d g s b sg13_lv_pmos w=3.98u l=0.75u ng=1
.ends
.subckt gmg_resistor p m
XR1 p m 0 rppd w=1u l=14.46u b=0
.ends
.subckt gmg_pair_probe g s d p
Eg gate 0 g 0 1
Es source 0 s 0 1
Ed copy 0 p 0 1
Vcurrent copy drain 0
XM1 drain gate source 0 sg13_lv_nmos w=88.44u l=1u ng=22
.ends
.subckt gmg_load_probe g s d
Eg gate 0 g 0 1
Es source 0 s 0 1
Ed drain 0 d 0 1
XM1 drain gate source source sg13_lv_pmos w=243.39u l=1u ng=61
.ends
.subckt gmg_pcascode_probe g s d b
Eg gate 0 g 0 1
Es source 0 s 0 1
Ed drain 0 d 0 1
Eb bulk 0 b 0 1
XM1 drain gate source bulk sg13_lv_pmos w=262.68u l=0.75u ng=66
.ends
.control
set gmg_allowance = 0.243
set gmg_vcn_offset = -0.03
set gmg_replica_load = 9
set gmg_replica_cascode = 1
set gmg_iside = 0.000106836
set gmg_itail = 6.91295e-05
set gmg_iload = 0.000106836
set gmg_nmos_saturation_head = "@n.x"
set gmg_nmos_saturation_tail = ".xm1.nsg13_lv_nmos[vdss]"
set gmg_nmos_gm_head = "@n.x"
set gmg_nmos_gm_tail = ".xm1.nsg13_lv_nmos[gm]"
set gmg_nmos_gmb_head = "@n.x"
set gmg_nmos_gmb_tail = ".xm1.nsg13_lv_nmos[gmb]"
set gmg_pmos_saturation_head = "@n.x"
set gmg_pmos_saturation_tail = ".xm1.nsg13_lv_pmos[vdss]"
set gmg_pmos_gm_head = "@n.x"
set gmg_pmos_gm_tail = ".xm1.nsg13_lv_pmos[gm]"
set gmg_pmos_gmb_head = "@n.x"
set gmg_pmos_gmb_tail = ".xm1.nsg13_lv_pmos[gmb]"
.endc
* Bias of the gm_cell benches, from the replicas and parameters that
* bin/gadsize netlist writes beside it: the common mode (icm), the tail gate
* (vbn) and both cascode gates (vcp, vcn), drawn from vbias.
.subckt gmg_bias vbias icm vbn vcp vcn

* common-mode reference
Irep vbias icm {gmg_itail}
Vallow allow 0 {gmg_allowance}
Xrep icm icm allow 0 gmg_pair

* Tail mirror. An amplifier that acts at DC only holds the diode's drain at
* the tails' VDS, which a pair replica at the common mode and the tail
* current gives, because at 1.08 V a cascode over the diode has no room.
Iref vbias mirror {gmg_itail}
Xmirror mirror vbn 0 0 gmg_tail
Xmatch vbias icm match 0 gmg_pair
Imatch match 0 {gmg_itail}
Bmatch xbn 0 V = max(0, min({vdd}, 0.5 + 1e3*(v(mirror) - v(match))))
Rmatch xbn vbn 1
Cmatch vbn 0 1

* Hold of the tail gate. After its first operating point a bench moves vbn
* over to Vhold at the servo's value and opens Rmatch, because the servo's
* loop makes ngspice restart gmin stepping at every later point.
Vhold hold 0 0
Rhold hold vbn 1e15

* cascode gates
Xrload top vcp vbias vbias gmg_replica_load
Xrcascode vcp vcp top vbias gmg_replica_cascode
Ircascode vcp 0 {gmg_ireplica}
Vcn vcn icm {gmg_vcn_offset}
.ends
