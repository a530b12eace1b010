* gm_cell bench bias for sg13g2: written by bin/gadsize netlist sg13g2 gm_cell from params/sg13g2/gm_cell.tcl, do not edit
.param gm_cell_allowance=0.243 gm_cell_vcn_offset=-0.03 gm_cell_replica_load=9 gm_cell_replica_cascode=1 gm_cell_iside=7.72727e-05 gm_cell_itail=5e-05 gm_cell_iload=7.72727e-05 gm_cell_ireplica=3.16116e-05
.subckt gm_cell_pair d g s b
XM1 d g s b sg13_lv_nmos w=64u l=1u ng=16
.ends
.subckt gm_cell_tail d g s b
XM1 d g s b sg13_lv_nmos w=44u l=1u ng=11
.ends
.subckt gm_cell_replica_load d g s b
XM1 d g s b sg13_lv_pmos w=36u l=0.5u ng=9
.ends
.subckt gm_cell_replica_cascode d g s b
XM1 d g s b sg13_lv_pmos w=4u l=0.3u ng=1
.ends
.subckt gm_cell_resistor p m
XR1 p m 0 rppd w=1u l=20.45u b=0
.ends
.subckt gm_cell_pair_probe g s d p
Eg gate 0 g 0 1
Es source 0 s 0 1
Ed copy 0 p 0 1
Vcurrent copy drain 0
XM1 drain gate source 0 sg13_lv_nmos w=64u l=1u ng=16
.ends
.subckt gm_cell_load_probe g s d
Eg gate 0 g 0 1
Es source 0 s 0 1
Ed drain 0 d 0 1
XM1 drain gate source source sg13_lv_pmos w=88u l=0.5u ng=22
.ends
.subckt gm_cell_pcascode_probe g s d b
Eg gate 0 g 0 1
Es source 0 s 0 1
Ed drain 0 d 0 1
Eb bulk 0 b 0 1
XM1 drain gate source bulk sg13_lv_pmos w=76u l=0.3u ng=19
.ends
.control
set gm_cell_allowance = 0.243
set gm_cell_vcn_offset = -0.03
set gm_cell_replica_load = 9
set gm_cell_replica_cascode = 1
set gm_cell_iside = 7.72727e-05
set gm_cell_itail = 5e-05
set gm_cell_iload = 7.72727e-05
set gm_cell_nmos_saturation_head = "@n.x"
set gm_cell_nmos_saturation_tail = ".xm1.nsg13_lv_nmos[vdss]"
set gm_cell_nmos_gm_head = "@n.x"
set gm_cell_nmos_gm_tail = ".xm1.nsg13_lv_nmos[gm]"
set gm_cell_nmos_gmb_head = "@n.x"
set gm_cell_nmos_gmb_tail = ".xm1.nsg13_lv_nmos[gmb]"
set gm_cell_pmos_saturation_head = "@n.x"
set gm_cell_pmos_saturation_tail = ".xm1.nsg13_lv_pmos[vdss]"
set gm_cell_pmos_gm_head = "@n.x"
set gm_cell_pmos_gm_tail = ".xm1.nsg13_lv_pmos[gm]"
set gm_cell_pmos_gmb_head = "@n.x"
set gm_cell_pmos_gmb_tail = ".xm1.nsg13_lv_pmos[gmb]"
.endc
* Bias of the gm_cell benches, from the replicas and parameters that
* bin/gadsize netlist writes beside it: the common mode (icm), the tail gate
* (vbn) and both cascode gates (vcp, vcn), drawn from vbias.
.subckt gm_cell_bias vbias icm vbn vcp vcn

* common-mode reference
Irep vbias icm {gm_cell_itail}
Vallow allow 0 {gm_cell_allowance}
Xrep icm icm allow 0 gm_cell_pair

* Tail mirror. An amplifier that acts at DC only holds the diode's drain at
* the tails' VDS, which a pair replica at the common mode and the tail
* current gives, because at 1.08 V a cascode over the diode has no room.
Iref vbias mirror {gm_cell_itail}
Xmirror mirror vbn 0 0 gm_cell_tail
Xmatch vbias icm match 0 gm_cell_pair
Imatch match 0 {gm_cell_itail}
Bmatch xbn 0 V = max(0, min({vdd}, 0.5 + 1e3*(v(mirror) - v(match))))
Rmatch xbn vbn 1
Cmatch vbn 0 1

* Hold of the tail gate. After its first operating point a bench moves vbn
* over to Vhold at the servo's value and opens Rmatch, because the servo's
* loop makes ngspice restart gmin stepping at every later point.
Vhold hold 0 0
Rhold hold vbn 1e15

* cascode gates
Xrload top vcp vbias vbias gm_cell_replica_load
Xrcascode vcp vcp top vbias gm_cell_replica_cascode
Ircascode vcp 0 {gm_cell_ireplica}
Vcn vcn icm {gm_cell_vcn_offset}
.ends
