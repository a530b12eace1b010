* gmq_tune bench bias for sg13g2: written by bin/gadsize netlist sg13g2 gmq_tune from params/sg13g2/gmq_tune.tcl, do not edit
.param gmq_tune_allowance=0.325 gmq_tune_vcn_offset=-0.022 gmq_tune_replica_load=9 gmq_tune_replica_cascode=1 gmq_tune_iside=7.41015e-06 gmq_tune_itail=2.41015e-06 gmq_tune_iload=7.41015e-06 gmq_tune_ireplica=1.11152e-05
.subckt gmq_tune_pair d g s b
XM1 d g s b sg13_lv_nmos w=35u l=2u ng=35
.ends
.subckt gmq_tune_tail d g s b
XM1 d g s b sg13_lv_nmos w=2.12u l=1u ng=1
.ends
.subckt gmq_tune_replica_load d g s b
XM1 d g s b sg13_lv_pmos w=37.98u l=1.5u ng=9
.ends
.subckt gmq_tune_replica_cascode d g s b
XM1 d g s b sg13_lv_pmos w=3.87u l=1u ng=1
.ends
.subckt gmq_tune_resistor p m
XR1 p m 0 rppd w=0.5u l=263.64u b=0
.ends
.subckt gmq_tune_pair_probe g s d p
Eg gate 0 g 0 1
Es source 0 s 0 1
Ed copy 0 p 0 1
Vcurrent copy drain 0
XM1 drain gate source 0 sg13_lv_nmos w=35u l=2u ng=35
.ends
.subckt gmq_tune_load_probe g s d
Eg gate 0 g 0 1
Es source 0 s 0 1
Ed drain 0 d 0 1
XM1 drain gate source source sg13_lv_pmos w=25.32u l=1.5u ng=6
.ends
.subckt gmq_tune_pcascode_probe g s d b
Eg gate 0 g 0 1
Es source 0 s 0 1
Ed drain 0 d 0 1
Eb bulk 0 b 0 1
XM1 drain gate source bulk sg13_lv_pmos w=46.44u l=1u ng=12
.ends
.control
set gmq_tune_allowance = 0.325
set gmq_tune_vcn_offset = -0.022
set gmq_tune_replica_load = 9
set gmq_tune_replica_cascode = 1
set gmq_tune_iside = 7.41015e-06
set gmq_tune_itail = 2.41015e-06
set gmq_tune_iload = 7.41015e-06
set gmq_tune_nmos_saturation_head = "@n.x"
set gmq_tune_nmos_saturation_tail = ".xm1.nsg13_lv_nmos[vdss]"
set gmq_tune_nmos_gm_head = "@n.x"
set gmq_tune_nmos_gm_tail = ".xm1.nsg13_lv_nmos[gm]"
set gmq_tune_nmos_gmb_head = "@n.x"
set gmq_tune_nmos_gmb_tail = ".xm1.nsg13_lv_nmos[gmb]"
set gmq_tune_pmos_saturation_head = "@n.x"
set gmq_tune_pmos_saturation_tail = ".xm1.nsg13_lv_pmos[vdss]"
set gmq_tune_pmos_gm_head = "@n.x"
set gmq_tune_pmos_gm_tail = ".xm1.nsg13_lv_pmos[gm]"
set gmq_tune_pmos_gmb_head = "@n.x"
set gmq_tune_pmos_gmb_tail = ".xm1.nsg13_lv_pmos[gmb]"
.endc
* Bias of the gm_cell benches, from the replicas and parameters that
* bin/gadsize netlist writes beside it: the common mode (icm), the tail gate
* (vbn) and both cascode gates (vcp, vcn), drawn from vbias.
.subckt gmq_tune_bias vbias icm vbn vcp vcn

* common-mode reference
Irep vbias icm {gmq_tune_itail}
Vallow allow 0 {gmq_tune_allowance}
Xrep icm icm allow 0 gmq_tune_pair

* Tail mirror. An amplifier that acts at DC only holds the diode's drain at
* the tails' VDS, which a pair replica at the common mode and the tail
* current gives, because at 1.08 V a cascode over the diode has no room.
Iref vbias mirror {gmq_tune_itail}
Xmirror mirror vbn 0 0 gmq_tune_tail
Xmatch vbias icm match 0 gmq_tune_pair
Imatch match 0 {gmq_tune_itail}
Bmatch xbn 0 V = max(0, min({vdd}, 0.5 + 1e3*(v(mirror) - v(match))))
Rmatch xbn vbn 1
Cmatch vbn 0 1

* Hold of the tail gate. After its first operating point a bench moves vbn
* over to Vhold at the servo's value and opens Rmatch, because the servo's
* loop makes ngspice restart gmin stepping at every later point.
Vhold hold 0 0
Rhold hold vbn 1e15

* cascode gates
Xrload top vcp vbias vbias gmq_tune_replica_load
Xrcascode vcp vcp top vbias gmq_tune_replica_cascode
Ircascode vcp 0 {gmq_tune_ireplica}
Vcn vcn icm {gmq_tune_vcn_offset}
.ends
