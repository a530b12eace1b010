* cm_ref for sky130: netlisted by xschem from xschem/cm_ref.sch with bin/gadsize netlist sky130 cm_ref, do not edit
.subckt cm_ref vcm vcn pb vdd vss
*.PININFO vcm:O vcn:O pb:I vdd:B vss:B
XMV1 vcn pb vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=16 nf=4
XMC1 vcm pb vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=16 nf=4
XMC2 vcm pb vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=16 nf=4
XMC3 vcm pb vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=16 nf=4
XMC4 vcm pb vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=16 nf=4
XRCA vcn vcm vss sky130_fd_pr__res_high_po_1p41 L=422.91
XMR vcm vcm sa vss sky130_fd_pr__nfet_01v8 L=0.35 W=8 nf=2
XRA sa vss vss sky130_fd_pr__res_high_po_1p41 L=45.87
.ends
