* gm_cell bench bias for sky130: written by bin/gadsize netlist sky130 gm_cell from tests/cases/netlist/gm_cell_small.tcl, do not edit
.param gm_cell_allowance=0.3 gm_cell_vcn_offset=0.2 gm_cell_replica_load=2 gm_cell_replica_cascode=1 gm_cell_iside=2e-05 gm_cell_itail=2e-05 gm_cell_iload=2e-05 gm_cell_ireplica=1e-05
.subckt gm_cell_pair d g s b
XM1 d g s b sky130_fd_pr__nfet_01v8 L=0.5 W=3 nf=2
.ends
.subckt gm_cell_tail d g s b
XM1 d g s b sky130_fd_pr__nfet_01v8 L=1 W=4 nf=2
.ends
.subckt gm_cell_replica_load d g s b
XM1 d g s b sky130_fd_pr__pfet_01v8 L=0.75 W=5 nf=2
.ends
.subckt gm_cell_replica_cascode d g s b
XM1 d g s b sky130_fd_pr__pfet_01v8 L=0.5 W=3 nf=1
.ends
.subckt gm_cell_resistor p m
XR1 p m 0 sky130_fd_pr__res_high_po_0p35 L=3.3
.ends
.subckt gm_cell_pair_probe g s d p
Eg gate 0 g 0 1
Es source 0 s 0 1
Ed copy 0 d 0 1
Vcurrent copy drain 0
XM1 drain gate source 0 sky130_fd_pr__nfet_01v8 L=0.5 W=3 nf=2
.ends
.subckt gm_cell_load_probe g s d
Eg gate 0 g 0 1
Es source 0 s 0 1
Ed drain 0 d 0 1
XM1 drain gate source source sky130_fd_pr__pfet_01v8 L=0.75 W=10 nf=4
.ends
.subckt gm_cell_pcascode_probe g s d b
Eg gate 0 g 0 1
Es source 0 s 0 1
Ed drain 0 d 0 1
Eb bulk 0 b 0 1
XM1 drain gate source bulk sky130_fd_pr__pfet_01v8 L=0.5 W=6 nf=2
.ends
.control
set gm_cell_allowance = 0.3
set gm_cell_vcn_offset = 0.2
set gm_cell_replica_load = 2
set gm_cell_replica_cascode = 1
set gm_cell_iside = 2e-05
set gm_cell_itail = 2e-05
set gm_cell_iload = 2e-05
set gm_cell_nmos_saturation_head = "@m.x"
set gm_cell_nmos_saturation_tail = ".xm1.msky130_fd_pr__nfet_01v8[vdsat]"
set gm_cell_nmos_gm_head = "@m.x"
set gm_cell_nmos_gm_tail = ".xm1.msky130_fd_pr__nfet_01v8[gm]"
set gm_cell_nmos_gmb_head = "@m.x"
set gm_cell_nmos_gmb_tail = ".xm1.msky130_fd_pr__nfet_01v8[gmbs]"
set gm_cell_pmos_saturation_head = "@m.x"
set gm_cell_pmos_saturation_tail = ".xm1.msky130_fd_pr__pfet_01v8[vdsat]"
set gm_cell_pmos_gm_head = "@m.x"
set gm_cell_pmos_gm_tail = ".xm1.msky130_fd_pr__pfet_01v8[gm]"
set gm_cell_pmos_gmb_head = "@m.x"
set gm_cell_pmos_gmb_tail = ".xm1.msky130_fd_pr__pfet_01v8[gmbs]"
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
