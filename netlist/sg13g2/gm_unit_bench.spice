* gm_unit bench bias for sg13g2: written by bin/gadsize netlist sg13g2 gm_unit from params/sg13g2/gm_unit.tcl, do not edit
.param gm_unit_allowance=0.243 gm_unit_vcn_offset=-0.03 gm_unit_replica_load=9 gm_unit_replica_cascode=1 gm_unit_iside=7.17457e-06 gm_unit_itail=4.64237e-06 gm_unit_iload=7.17457e-06 gm_unit_ireplica=1.61428e-05
.subckt gm_unit_pair d g s b
XM1 d g s b sg13_lv_nmos w=5.94u l=1u ng=2
.ends
.subckt gm_unit_tail d g s b
XM1 d g s b sg13_lv_nmos w=4.09u l=1u ng=1
.ends
.subckt gm_unit_replica_load d g s b
XM1 d g s b sg13_lv_pmos w=36.81u l=1u ng=9
.ends
.subckt gm_unit_replica_cascode d g s b
XM1 d g s b sg13_lv_pmos w=4.41u l=0.75u ng=1
.ends
.subckt gm_unit_resistor p m
XR1 p m 0 rppd w=1u l=205.04u b=0
.ends
.subckt gm_unit_pair_probe g s d p
Eg gate 0 g 0 1
Es source 0 s 0 1
Ed copy 0 p 0 1
Vcurrent copy drain 0
XM1 drain gate source 0 sg13_lv_nmos w=5.94u l=1u ng=2
.ends
.subckt gm_unit_load_probe g s d
Eg gate 0 g 0 1
Es source 0 s 0 1
Ed drain 0 d 0 1
XM1 drain gate source source sg13_lv_pmos w=16.36u l=1u ng=4
.ends
.subckt gm_unit_pcascode_probe g s d b
Eg gate 0 g 0 1
Es source 0 s 0 1
Ed drain 0 d 0 1
Eb bulk 0 b 0 1
XM1 drain gate source bulk sg13_lv_pmos w=17.64u l=0.75u ng=4
.ends
.control
set gm_unit_allowance = 0.243
set gm_unit_vcn_offset = -0.03
set gm_unit_replica_load = 9
set gm_unit_replica_cascode = 1
set gm_unit_iside = 7.17457e-06
set gm_unit_itail = 4.64237e-06
set gm_unit_iload = 7.17457e-06
set gm_unit_nmos_saturation_head = "@n.x"
set gm_unit_nmos_saturation_tail = ".xm1.nsg13_lv_nmos[vdss]"
set gm_unit_nmos_gm_head = "@n.x"
set gm_unit_nmos_gm_tail = ".xm1.nsg13_lv_nmos[gm]"
set gm_unit_nmos_gmb_head = "@n.x"
set gm_unit_nmos_gmb_tail = ".xm1.nsg13_lv_nmos[gmb]"
set gm_unit_pmos_saturation_head = "@n.x"
set gm_unit_pmos_saturation_tail = ".xm1.nsg13_lv_pmos[vdss]"
set gm_unit_pmos_gm_head = "@n.x"
set gm_unit_pmos_gm_tail = ".xm1.nsg13_lv_pmos[gm]"
set gm_unit_pmos_gmb_head = "@n.x"
set gm_unit_pmos_gmb_tail = ".xm1.nsg13_lv_pmos[gmb]"
.endc
* Bias of the gm_cell benches, from the replicas and parameters that
* bin/gadsize netlist writes beside it: the common mode (icm), the tail gate
* (vbn) and both cascode gates (vcp, vcn), drawn from vbias.
.subckt gm_unit_bias vbias icm vbn vcp vcn

* common-mode reference
Irep vbias icm {gm_unit_itail}
Vallow allow 0 {gm_unit_allowance}
Xrep icm icm allow 0 gm_unit_pair

* Tail mirror. An amplifier that acts at DC only holds the diode's drain at
* the tails' VDS, which a pair replica at the common mode and the tail
* current gives, because at 1.08 V a cascode over the diode has no room.
Iref vbias mirror {gm_unit_itail}
Xmirror mirror vbn 0 0 gm_unit_tail
Xmatch vbias icm match 0 gm_unit_pair
Imatch match 0 {gm_unit_itail}
Bmatch xbn 0 V = max(0, min({vdd}, 0.5 + 1e3*(v(mirror) - v(match))))
Rmatch xbn vbn 1
Cmatch vbn 0 1

* Hold of the tail gate. After its first operating point a bench moves vbn
* over to Vhold at the servo's value and opens Rmatch, because the servo's
* loop makes ngspice restart gmin stepping at every later point.
Vhold hold 0 0
Rhold hold vbn 1e15

* cascode gates
Xrload top vcp vbias vbias gm_unit_replica_load
Xrcascode vcp vcp top vbias gm_unit_replica_cascode
Ircascode vcp 0 {gm_unit_ireplica}
Vcn vcn icm {gm_unit_vcn_offset}
.ends
