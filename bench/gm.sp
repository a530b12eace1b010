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

* Rest, then each output 150 mV off the common mode one way and the
* other (steps 0, 1 and 2). Each op makes a plot of its own, so the results
* are made first, in the constant plot.
let idd = 0
let tail = 0
let gm_pair = 0
let gmb_pair = 0
let rs_kohm = 0
let pmos_rest = 0
let pmos_swing = 1e9
let gate = 0
foreach step 0 1 2
  let apart = 0.15*(2.5*$step - 1.5*$step*$step)
  alter Vop dc = apart
  let other = -apart
  alter Von dc = other
  op
  let least = min(v(vdd) - v(xdut.p1) - abs({$p_sat}load1{$p_sat_tail}), v(vdd) - v(xdut.p2) - abs({$p_sat}load2{$p_sat_tail}))
  let least = min(least, v(xdut.p1) - v(outn) - abs({$p_sat}cascode1{$p_sat_tail}))
  let least = min(least, v(xdut.p2) - v(outp) - abs({$p_sat}cascode2{$p_sat_tail}))
  if $step = 0
    let idd = -1e3*i(Vdd)
    let tail = 1e6*i(v.xpair1.vcurrent)
    let gm_pair = 1e6*{$gm_cell_nmos_gm_head}pair1{$gm_cell_nmos_gm_tail}
    let gmb_pair = 1e6*{$gm_cell_nmos_gmb_head}pair1{$gm_cell_nmos_gmb_tail}
    let rs_kohm = -1e-6/i(Vrs)
    let pmos_rest = 1e3*least
    let gate = v(vcp)
  else
    let pmos_swing = min(pmos_swing, 1e3*least)
  end
end
alter Vop dc = 0
alter Von dc = 0
let tail_error = 100*abs(tail/(1e6*$gm_cell_itail) - 1)
echo "idd_ma = $&idd"
echo "tail_ua = $&tail"
echo "tail_error_pct = $&tail_error"
echo "pmos_rest_mv = $&pmos_rest"
echo "pmos_swing_mv = $&pmos_swing"
echo "pair_gm_us = $&gm_pair"
echo "pair_gmb_us = $&gmb_pair"
echo "rs_kohm = $&rs_kohm"
echo "vcp_v = $&gate"

ac lin 1 100k 100k
let gm = 1e6*real(i(Vop))
echo "gm_us = $&gm"

ac lin 1 10meg 10meg
let lag = -1e3*cph(i(Vop))
echo "gm_lag_mrad = $&lag"

alter Vid acmag = 0
alter Vop acmag = 0.5
alter Von acmag = 0.5
alter Von acphase = 180
ac lin 1 100k 100k
let gout = -1e6*real(i(Vop))
echo "gout_us = $&gout"
.endc

.end
