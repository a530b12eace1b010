* gmg_tune bench bias for sg13g2: written by bin/gadsize netlist sg13g2 gmg_tune from params/sg13g2/gmg_tune.tcl, do not edit
.param gmg_tune_allowance=0.287 gmg_tune_vcn_offset=-0.024 gmg_tune_replica_load=9 gmg_tune_replica_cascode=1 gmg_tune_iside=4.69322e-05 gmg_tune_itail=3.03679e-05 gmg_tune_iload=4.69322e-05 gmg_tune_ireplica=1.05597e-05
.subckt gmg_tune_pair d g s b
XM1 d g s b sg13_lv_nmos w=144.2u l=0.5u ng=35
.ends
.subckt gmg_tune_tail d g s b
XM1 d g s b sg13_lv_nmos w=26.74u l=1u ng=7
.ends
.subckt gmg_tune_replica_load d g s b
XM1 d g s b sg13_lv_pmos w=36.09u l=1.5u ng=9
.ends
.subckt gmg_tune_replica_cascode d g s b
XM1 d g s b sg13_lv_pmos w=4.05u l=1u ng=1
.ends
.subckt gmg_tune_resistor p m
XR1 p m 0 rppd w=0.5u l=20.18u b=0
.ends
.subckt gmg_tune_pair_probe g s d p
Eg gate 0 g 0 1
Es source 0 s 0 1
Ed copy 0 p 0 1
Vcurrent copy drain 0
XM1 drain gate source 0 sg13_lv_nmos w=144.2u l=0.5u ng=35
.ends
.subckt gmg_tune_load_probe g s d
Eg gate 0 g 0 1
Es source 0 s 0 1
Ed drain 0 d 0 1
XM1 drain gate source source sg13_lv_pmos w=160.4u l=1.5u ng=40
.ends
.subckt gmg_tune_pcascode_probe g s d b
Eg gate 0 g 0 1
Es source 0 s 0 1
Ed drain 0 d 0 1
Eb bulk 0 b 0 1
XM1 drain gate source bulk sg13_lv_pmos w=153.9u l=1u ng=38
.ends
.control
set gmg_tune_allowance = 0.287
set gmg_tune_vcn_offset = -0.024
set gmg_tune_replica_load = 9
set gmg_tune_replica_cascode = 1
set gmg_tune_iside = 4.69322e-05
set gmg_tune_itail = 3.03679e-05
set gmg_tune_iload = 4.69322e-05
set gmg_tune_nmos_saturation_head = "@n.x"
set gmg_tune_nmos_saturation_tail = ".xm1.nsg13_lv_nmos[vdss]"
set gmg_tune_nmos_gm_head = "@n.x"
set gmg_tune_nmos_gm_tail = ".xm1.nsg13_lv_nmos[gm]"
set gmg_tune_nmos_gmb_head = "@n.x"
set gmg_tune_nmos_gmb_tail = ".xm1.nsg13_lv_nmos[gmb]"
set gmg_tune_pmos_saturation_head = "@n.x"
set gmg_tune_pmos_saturation_tail = ".xm1.nsg13_lv_pmos[vdss]"
set gmg_tune_pmos_gm_head = "@n.x"
set gmg_tune_pmos_gm_tail = ".xm1.nsg13_lv_pmos[gm]"
set gmg_tune_pmos_gmb_head = "@n.x"
set gmg_tune_pmos_gmb_tail = ".xm1.nsg13_lv_pmos[gmb]"
.endc
* Bias of the gm_cell benches, from the replicas and parameters that
* bin/gadsize netlist writes beside it: the common mode (icm), the tail gate
* (vbn) and both cascode gates (vcp, vcn), drawn from vbias.
.subckt gmg_tune_bias vbias icm vbn vcp vcn

* common-mode reference
Irep vbias icm {gmg_tune_itail}
Vallow allow 0 {gmg_tune_allowance}
Xrep icm icm allow 0 gmg_tune_pair

* Tail mirror. An amplifier that acts at DC only holds the diode's drain at
* the tails' VDS, which a pair replica at the common mode and the tail
* current gives, because at 1.08 V a cascode over the diode has no room.
Iref vbias mirror {gmg_tune_itail}
Xmirror mirror vbn 0 0 gmg_tune_tail
Xmatch vbias icm match 0 gmg_tune_pair
Imatch match 0 {gmg_tune_itail}
Bmatch xbn 0 V = max(0, min({vdd}, 0.5 + 1e3*(v(mirror) - v(match))))
Rmatch xbn vbn 1
Cmatch vbn 0 1

* Hold of the tail gate. After its first operating point a bench moves vbn
* over to Vhold at the servo's value and opens Rmatch, because the servo's
* loop makes ngspice restart gmin stepping at every later point.
Vhold hold 0 0
Rhold hold vbn 1e15

* cascode gates
Xrload top vcp vbias vbias gmg_tune_replica_load
Xrcascode vcp vcp top vbias gmg_tune_replica_cascode
Ircascode vcp 0 {gmg_tune_ireplica}
Vcn vcn icm {gmg_tune_vcn_offset}
.ends
