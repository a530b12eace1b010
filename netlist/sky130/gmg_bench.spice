* gmg bench bias for sky130: written by bin/gadsize netlist sky130 gmg from params/sky130/gmg.tcl, do not edit
.param gmg_allowance=0.278 gmg_vcn_offset=0.512 gmg_replica_load=10 gmg_replica_cascode=1 gmg_iside=6.75663e-05 gmg_itail=6.75663e-05 gmg_iload=6.75663e-05 gmg_ireplica=3.75368e-05
.subckt gmg_pair d g s b
XM1 d g s b sky130_fd_pr__nfet_01v8 L=0.35 W=21.6 nf=6
.ends
.subckt gmg_tail d g s b
XM1 d g s b sky130_fd_pr__nfet_01v8 L=1 W=32.4 nf=8
.ends
.subckt gmg_replica_load d g s b
XM1 d g s b sky130_fd_pr__pfet_01v8 L=0.5 W=39 nf=10
.ends
.subckt gmg_replica_cascode d g s b
XM1 d g s b sky130_fd_pr__pfet_01v8 L=0.35 W=3.9 nf=1
.ends
.subckt gmg_resistor p m
XR1 p m 0 sky130_fd_pr__res_high_po_1p41 L=13.47
.ends
.subckt gmg_pair_probe g s d p
Eg gate 0 g 0 1
Es source 0 s 0 1
Ed copy 0 d 0 1
Vcurrent copy drain 0
XM1 drain gate source 0 sky130_fd_pr__nfet_01v8 L=0.35 W=21.6 nf=6
.ends
.subckt gmg_load_probe g s d
Eg gate 0 g 0 1
Es source 0 s 0 1
Ed drain 0 d 0 1
XM1 drain gate source source sky130_fd_pr__pfet_01v8 L=0.5 W=70.2 nf=18
.ends
.subckt gmg_pcascode_probe g s d b
Eg gate 0 g 0 1
Es source 0 s 0 1
Ed drain 0 d 0 1
Eb bulk 0 b 0 1
XM1 drain gate source bulk sky130_fd_pr__pfet_01v8 L=0.35 W=70.2 nf=18
.ends
.control
set gmg_allowance = 0.278
set gmg_vcn_offset = 0.512
set gmg_replica_load = 10
set gmg_replica_cascode = 1
set gmg_iside = 6.75663e-05
set gmg_itail = 6.75663e-05
set gmg_iload = 6.75663e-05
set gmg_nmos_saturation_head = "@m.x"
set gmg_nmos_saturation_tail = ".xm1.msky130_fd_pr__nfet_01v8[vdsat]"
set gmg_nmos_gm_head = "@m.x"
set gmg_nmos_gm_tail = ".xm1.msky130_fd_pr__nfet_01v8[gm]"
set gmg_nmos_gmb_head = "@m.x"
set gmg_nmos_gmb_tail = ".xm1.msky130_fd_pr__nfet_01v8[gmbs]"
set gmg_pmos_saturation_head = "@m.x"
set gmg_pmos_saturation_tail = ".xm1.msky130_fd_pr__pfet_01v8[vdsat]"
set gmg_pmos_gm_head = "@m.x"
set gmg_pmos_gm_tail = ".xm1.msky130_fd_pr__pfet_01v8[gm]"
set gmg_pmos_gmb_head = "@m.x"
set gmg_pmos_gmb_tail = ".xm1.msky130_fd_pr__pfet_01v8[gmbs]"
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
