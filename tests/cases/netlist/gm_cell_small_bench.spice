* gm_cell bench bias for sky130: written by bin/gadsize netlist sky130 gm_cell from tests/cases/netlist/gm_cell_small.tcl, do not edit
.param gm_cell_allowance=0.3 gm_cell_vcn_offset=0.2 gm_cell_vcp_offset=0.25 gm_cell_iside=2e-05 gm_cell_itail=2e-05
.subckt gm_cell_replica d g s b
XM1 d g s b sky130_fd_pr__nfet_01v8 L=0.5 W=3 nf=2
.ends
