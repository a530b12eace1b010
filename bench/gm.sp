gm_cell bench: transconductance, its phase lag at 10 MHz, differential output conductance, supply and tail current, PMOS room

* The cell has its own supply, so that idd is the cell's current alone.
* gm_cell_bias (bench/gm_cell_bias.spice) makes the common mode, mirrors the
* tails from a fixed reference with the mirror's VDS held at the tails', and
* biases the PMOS cascode from load and cascode replicas. The tail current is
* read on the pair's probe, which carries the pair's current at rest. A
* servo that acts at DC only stands in for the common-mode loop: it trims the
* load gate until the sources that hold the outputs carry no DC current.

Vdd vdd 0 {vdd}
Vbias vbias 0 {vdd}
Vsense vssd 0 0

* common mode, tail gate and cascode gates
Xbias vbias icm vbn vcp vcn gm_cell_bias

* inputs and outputs
Vid vid 0 0 ac 1
Eip inp icm vid 0 0.5
Ein inn icm vid 0 -0.5
Eocm ocm 0 icm 0 1
Vop outp ocm 0 ac 0
Von outn ocm 0 ac 0

* load servo
Bload xcm 0 V = max(0, min({vdd}, {vdd} - 1.2 + 1e6*(i(Vop) + i(Von))))
Rload xcm vcmc 1
Cload vcmc 0 1

Xdut outp outn inp inn vbn vcn vcp vcmc vdd vssd gm_cell

* probes of the pair, loads and PMOS cascodes, and Rs at 1 mV
Xpair1 inp xdut.s1 xdut.d1 xdut.p1 gm_cell_pair_probe
Xload1 vcmc vdd xdut.p1 gm_cell_load_probe
Xload2 vcmc vdd xdut.p2 gm_cell_load_probe
Xcascode1 vcp xdut.p1 outn vdd gm_cell_pcascode_probe
Xcascode2 vcp xdut.p2 outp vdd gm_cell_pcascode_probe
Vrs rs 0 1m
Xrs rs 0 gm_cell_resistor

.control
set n_sat = {$gm_cell_nmos_saturation_head}
set n_sat_tail = {$gm_cell_nmos_saturation_tail}
set p_sat = {$gm_cell_pmos_saturation_head}
set p_sat_tail = {$gm_cell_pmos_saturation_tail}

* Every figure starts failing and is set only from vectors that exist: a let
* that reads a missing vector prints an error and keeps the old value. The
* figures are made here, in the constant plot, because every analysis makes
* a plot of its own. The plots are destroyed before each analysis, so that
* one that failed leaves nothing stale behind.
let op_ok = 0
let op_tail = 1e9
let op_cm = 1e9
let op_room = -1e9
let idd = 1e9
let tail = -1e9
let tail_error = 1e9
let gm_pair = -1e9
let gmb_pair = -1e9
let rs_kohm = -1e9
let pmos_rest = -1e9
let pmos_swing = -1e9
let swing = 1e9
let gate = -1e9
let gm = -1e9
let lag = 1e9
let gout = 1e9

* Operating point at rest. Where gmin and source stepping both fail, ngspice
* falls back to a transient operating point that can be wrong (tails off),
* so it is checked before anything is measured: the tail current on the
* pair's probe within 15 % of its target, the pair's source common mode
* within 25 mV of the bias's pair replica (which carries the tail current at
* the common mode), and the load gate at least 100 mV from either rail. The
* tail window is wide because the probe is a device of its own, whose
* mismatch moves the reading by 3 % (one sigma) on SKY130.
op
let target = $gm_cell_itail
let op_tail = 100*(i(v.xpair1.vcurrent)/target - 1)
let op_cm = 1e3*((v(xdut.s1) + v(xdut.s2))/2 - v(xbias.match))
let op_room = 1e3*min(v(vcmc), v(vdd) - v(vcmc))
let op_ok = (abs(op_tail) le 15) and (abs(op_cm) le 25) and (op_room ge 100)

* tail gate held at its servo's value from here on
let bn = v(vbn)
alter @v.xbias.vhold[dc] = bn
alter @r.xbias.rhold[resistance] = 1
alter @r.xbias.rmatch[resistance] = 1e15

* Rest, then each output 150 mV off the common mode one way and the other
* (steps 0, 1 and 2). A cell whose operating point is off is measured no
* further.
if op_ok
  foreach step 0 1 2
    if $step > 0
      let apart = 0.15*(3 - 2*$step)
      alter Vop dc = apart
      let other = -apart
      alter Von dc = other
      destroy all
      op
    end
    let loads = -1e6
    let loads = min(v(vdd) - v(xdut.p1) - abs({$p_sat}load1{$p_sat_tail}), v(vdd) - v(xdut.p2) - abs({$p_sat}load2{$p_sat_tail}))
    let cascodes = -1e6
    let cascodes = min(v(xdut.p1) - v(outn) - abs({$p_sat}cascode1{$p_sat_tail}), v(xdut.p2) - v(outp) - abs({$p_sat}cascode2{$p_sat_tail}))
    let least = 1e3*min(loads, cascodes)
    if $step = 0
      let idd = -1e3*i(Vdd)
      let tail = 1e6*i(v.xpair1.vcurrent)
      let tail_error = abs(op_tail)
      let gm_pair = 1e6*{$gm_cell_nmos_gm_head}pair1{$gm_cell_nmos_gm_tail}
      let gmb_pair = 1e6*{$gm_cell_nmos_gmb_head}pair1{$gm_cell_nmos_gmb_tail}
      let rs_kohm = -1e-6/i(Vrs)
      let pmos_rest = least
      let gate = v(vcp)
    else
      let swing = min(swing, least)
    end
  end
  let pmos_swing = swing
  alter Vop dc = 0
  alter Von dc = 0

  destroy all
  ac lin 1 100k 100k
  let gm = 1e6*real(i(Vop))

  destroy all
  ac lin 1 10meg 10meg
  let lag = -1e3*cph(i(Vop))

  alter Vid acmag = 0
  alter Vop acmag = 0.5
  alter Von acmag = 0.5
  alter Von acphase = 180
  destroy all
  ac lin 1 100k 100k
  let gout = -1e6*real(i(Vop))
end

echo "op_ok = $&op_ok"
echo "op_tail_pct = $&op_tail"
echo "op_cm_mv = $&op_cm"
echo "op_vcmc_room_mv = $&op_room"
echo "idd_ma = $&idd"
echo "tail_ua = $&tail"
echo "tail_error_pct = $&tail_error"
echo "pmos_rest_mv = $&pmos_rest"
echo "pmos_swing_mv = $&pmos_swing"
echo "pair_gm_us = $&gm_pair"
echo "pair_gmb_us = $&gmb_pair"
echo "rs_kohm = $&rs_kohm"
echo "vcp_v = $&gate"
echo "gm_us = $&gm"
echo "gm_lag_mrad = $&lag"
echo "gout_us = $&gout"
.endc

.end
