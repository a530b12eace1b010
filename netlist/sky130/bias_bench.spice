* bias bench entries for sky130: written by bin/gadsize netlist sky130 bias from params/sky130/bias.tcl, do not edit
.param bias_iref=5e-06 bias_legs=7 bias_tail_legs=5 bias_load_fraction=0.8 bias_ratio_gm_cell=10 bias_ratio_gm_unit=1.03061 bias_ratio_gmg=13.5133 bias_ratio_gmq_tune=0.470946 bias_ratio_gmg_tune=5.9339 bias_load_nominal=1 bias_fold=0 bias_iref_low=3.37007e-06 bias_iref_high=6.66861e-06 bias_vbn_low=0.562756 bias_vbn_high=0.860069 bias_vcm_low=0.931549 bias_vcm_high=1.17163 bias_vcn_low=1.23859 bias_vcn_high=1.7824 bias_vcp_low=0.170778 bias_vcp_high=0.764688 bias_vcmc_low=0.33711 bias_vcmc_high=0.927579
.subckt bias_leg d g s b
XM1 d g s b sky130_fd_pr__pfet_01v8 L=2 W=16 nf=4
.ends
.subckt bias_tail_gm_cell d g s b
XM1 d g s b sky130_fd_pr__nfet_01v8 L=1 W=24 nf=6
.ends
.subckt bias_pair_gm_cell d g s b
XM1 d g s b sky130_fd_pr__nfet_01v8 L=0.35 W=16 nf=4
.ends
.subckt bias_load d g s b
XM1 d g s b sky130_fd_pr__pfet_01v8 L=0.5 W=52 nf=13
.ends
.subckt bias_pcascode d g s b
XM1 d g s b sky130_fd_pr__pfet_01v8 L=0.35 W=52 nf=13
.ends
.subckt bias_tail_gm_unit d g s b
XM1 d g s b sky130_fd_pr__nfet_01v8 L=1 W=2.47 nf=1
.ends
.subckt bias_pair_gm_unit d g s b
XM1 d g s b sky130_fd_pr__nfet_01v8 L=0.35 W=1.64 nf=2
.ends
.subckt bias_tail_gmg d g s b
XM1 d g s b sky130_fd_pr__nfet_01v8 L=1 W=32.4 nf=8
.ends
.subckt bias_pair_gmg d g s b
XM1 d g s b sky130_fd_pr__nfet_01v8 L=0.35 W=21.6 nf=6
.ends
.subckt bias_tail_gmq_tune d g s b
XM1 d g s b sky130_fd_pr__nfet_01v8 L=1 W=1.13 nf=1
.ends
.subckt bias_pair_gmq_tune d g s b
XM1 d g s b sky130_fd_pr__nfet_01v8 L=2 W=35.35 nf=35
.ends
.subckt bias_tail_gmg_tune d g s b
XM1 d g s b sky130_fd_pr__nfet_01v8 L=1 W=14.24 nf=4
.ends
.subckt bias_pair_gmg_tune d g s b
XM1 d g s b sky130_fd_pr__nfet_01v8 L=0.5 W=207.55 nf=35
.ends
.control
set bias_iref = 5e-06
set bias_legs = 7
set bias_tail_legs = 5
set bias_load_fraction = 0.8
set bias_ratio_gm_cell = 10
set bias_ratio_gm_unit = 1.03061
set bias_ratio_gmg = 13.5133
set bias_ratio_gmq_tune = 0.470946
set bias_ratio_gmg_tune = 5.9339
set bias_load_nominal = 1
set bias_fold = 0
set bias_iref_low = 3.37007e-06
set bias_iref_high = 6.66861e-06
set bias_vbn_low = 0.562756
set bias_vbn_high = 0.860069
set bias_vcm_low = 0.931549
set bias_vcm_high = 1.17163
set bias_vcn_low = 1.23859
set bias_vcn_high = 1.7824
set bias_vcp_low = 0.170778
set bias_vcp_high = 0.764688
set bias_vcmc_low = 0.33711
set bias_vcmc_high = 0.927579
set bias_nmos_saturation_head = "@m.x"
set bias_nmos_saturation_tail = ".xm1.msky130_fd_pr__nfet_01v8[vdsat]"
set bias_pmos_saturation_head = "@m.x"
set bias_pmos_saturation_tail = ".xm1.msky130_fd_pr__pfet_01v8[vdsat]"
.endc
