* gm_cell bench bias for sky130: written by bin/gadsize netlist sky130 gm_cell from tests/cases/netlist/gm_cell_small.tcl, do not edit
.param gm_cell_vcm=1 gm_cell_vcn_offset=0.2 gm_cell_vcp_offset=0.25 gm_cell_iside=2e-05
