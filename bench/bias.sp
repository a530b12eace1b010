bias bench: reference current, tails and fixed loads against it, their room, supply current and start-up

* The bias and the common-mode reference run as in the filter. Every probe
* is a copy of a device that the bias sets in the filter's cells (from
* netlist/KIT/bias_bench.spice), driven through voltage copies of the bias
* nodes from a supply of its own, so that the probes load nothing and idd
* is the two cells' current alone. A tail probe is a cell's tail under its
* pair with the pair's gate at vcm and its drain held at vcm. The load
* probe is the Gmf cell's load and PMOS cascode at vcmc and vcp with the
* output held at vcm. In the folded variant a copy of the Gmf tail probe's
* current is drawn from the load's drain, as the pair does. The reference
* current is read on a copy of the PMOS mirror device with its gate and
* drain at pb, like the diode's.

Vdd vdd 0 dc {vdd} pwl(0 0 20u {vdd} 40u {vdd})
Eprobes vddp 0 vdd 0 1

Xbias vbn vcp vcmc pb vcm vdd 0 bias
Xref vcm vcn pb vdd 0 cm_ref

* copies of the bias nodes
Ebn bn 0 vbn 0 1
Ecm cm 0 vcm 0 1
Ecp cp 0 vcp 0 1
Ecmc cmc 0 vcmc 0 1
Epb gate 0 pb 0 1

* reference current
Edref dref 0 pb 0 1
Viref dref diode 0
Xiref diode gate vddp vddp bias_leg

* vcn leg: a leg with its drain at the higher of vcm and vcn
Btop top 0 V = max(v(vcm), v(vcn))
Vtop top legd 0
Xleg legd gate vddp vddp bias_leg

* tail probes
Xt1 s1 bn 0 0 bias_tail_gm_cell
Xp1 d1 cm s1 0 bias_pair_gm_cell
Vt1 h1 d1 0
Eh1 h1 0 vcm 0 1
Xt2 s2 bn 0 0 bias_tail_gm_unit
Xp2 d2 cm s2 0 bias_pair_gm_unit
Vt2 h2 d2 0
Eh2 h2 0 vcm 0 1
Xt3 s3 bn 0 0 bias_tail_gmg
Xp3 d3 cm s3 0 bias_pair_gmg
Vt3 h3 d3 0
Eh3 h3 0 vcm 0 1
Xt4 s4 bn 0 0 bias_tail_gmq_tune
Xp4 d4 cm s4 0 bias_pair_gmq_tune
Vt4 h4 d4 0
Eh4 h4 0 vcm 0 1
Xt5 s5 bn 0 0 bias_tail_gmg_tune
Xp5 d5 cm s5 0 bias_pair_gmg_tune
Vt5 h5 d5 0
Eh5 h5 0 vcm 0 1

* load probe
Xload lp cmc vddp vddp bias_load
Xcascode lo cp lp vddp bias_pcascode
Vlo lh lo 0
Elh lh 0 vcm 0 1
Ffold lp 0 Vt1 {bias_fold}

.control
set n_sat = {$bias_nmos_saturation_head}
set n_sat_tail = {$bias_nmos_saturation_tail}
set p_sat = {$bias_pmos_saturation_head}
set p_sat_tail = {$bias_pmos_saturation_tail}

* Every figure starts failing and is set only from vectors that exist.
let op_ok = 0
let iref = -1
let tail_error = 1e9
let load_ratio = -1
let tail_margin = -1e9
let pmos_room = -1e9
let vcn_margin = -1e9
let idd = 1e9
let start_ok = 0
let reference = 0

* Operating point. ngspice can land on the beta multiplier's off state or a
* wrong transient operating point, so the reference current and every bias
* node must lie within the windows of gadsize's corner predictions before
* anything is measured.
op
let iref = -1e6*i(viref)
let inside = (-i(viref) ge $bias_iref_low) and (-i(viref) le $bias_iref_high)
let inside = inside and (v(vbn) ge $bias_vbn_low) and (v(vbn) le $bias_vbn_high)
let inside = inside and (v(vcm) ge $bias_vcm_low) and (v(vcm) le $bias_vcm_high)
let inside = inside and (v(vcn) ge $bias_vcn_low) and (v(vcn) le $bias_vcn_high)
let inside = inside and (v(vcp) ge $bias_vcp_low) and (v(vcp) le $bias_vcp_high)
let inside = inside and (v(vcmc) ge $bias_vcmc_low) and (v(vcmc) le $bias_vcmc_high)
let op_ok = inside

if op_ok
  let reference = -i(viref)
  let error1 = abs(i(vt1)/($bias_ratio_gm_cell*reference) - 1)
  let error2 = abs(i(vt2)/($bias_ratio_gm_unit*reference) - 1)
  let error3 = abs(i(vt3)/($bias_ratio_gmg*reference) - 1)
  let error4 = abs(i(vt4)/($bias_ratio_gmq_tune*reference) - 1)
  let error5 = abs(i(vt5)/($bias_ratio_gmg_tune*reference) - 1)
  let tail_error = 100*max(max(max(error1, error2), max(error3, error4)), error5)
  let load_ratio = (-i(vlo) + $bias_fold*i(vt1))/(i(vt1)*$bias_load_nominal)
  let margin1 = v(s1) - abs({$n_sat}t1{$n_sat_tail})
  let margin2 = v(s2) - abs({$n_sat}t2{$n_sat_tail})
  let margin3 = v(s3) - abs({$n_sat}t3{$n_sat_tail})
  let margin4 = v(s4) - abs({$n_sat}t4{$n_sat_tail})
  let margin5 = v(s5) - abs({$n_sat}t5{$n_sat_tail})
  let tail_margin = 1e3*min(min(min(margin1, margin2), min(margin3, margin4)), margin5)
  let room_load = v(vdd) - v(lp) - abs({$p_sat}load{$p_sat_tail})
  let room_cascode = v(lp) - v(vcm) - abs({$p_sat}cascode{$p_sat_tail})
  let pmos_room = 1e3*min(room_load, room_cascode)
  let vcn_margin = 1e3*(v(vdd) - v(top) - abs({$p_sat}leg{$p_sat_tail}))
  let idd = -1e6*i(vdd)

  * VDD from 0 over 20 us, then 20 us more: the reference must end within
  * 10 % of its operating point
  destroy all
  tran 20n 40u
  meas tran settled find i(viref) at=39.5u
  if length(settled) > 0
    let start_ok = abs(-settled/reference - 1) le 0.1
  end
end

echo "op_ok = $&op_ok"
echo "iref_ua = $&iref"
echo "tail_error_pct = $&tail_error"
echo "load_ratio = $&load_ratio"
echo "tail_margin_mv = $&tail_margin"
echo "pmos_room_mv = $&pmos_room"
echo "vcn_margin_mv = $&vcn_margin"
echo "idd_ua = $&idd"
echo "start_ok = $&start_ok"
.endc

.end
