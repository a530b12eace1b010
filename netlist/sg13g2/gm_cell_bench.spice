* gm_cell bench bias for sg13g2: written by bin/gadsize netlist sg13g2 gm_cell from params/sg13g2/gm_cell.tcl, do not edit
.param gm_cell_allowance=0.24 gm_cell_vcn_offset=-0.03 gm_cell_vcp_offset=0.215 gm_cell_iside=7.69231e-05 gm_cell_itail=5e-05
.subckt gm_cell_replica d g s b
XM1 d g s b sg13_lv_nmos w=64u l=1u ng=16
.ends
