cm_loop bench: common-mode loop of the bandpass node, its gain and phase margin at fcal 0 and 31, error, settling, sensing load and the sensing pairs' room

* The bandpass node as in the filter: gm_cell (Gmf2), five gm_unit (Gmh
* and the fixed part of Gmq), gmg, gmq_tune and gmg_tune at Q code 16,
* their inputs at vcm, a bank and 200 fF on each side, and the loop. The
* loop is broken at its sensing gates: a large inductor from the node
* carries the DC, and a large capacitor from the test sources carries the
* AC, so T = -v(node cm) / v(sense cm).

Vdd vdd 0 {vdd}

* the filter's bias and common-mode reference
Xbias vbn vcp vcmc pb vcm vdd 0 bias
Xref vcm vcn pb vdd 0 cm_ref

* Q word at code 16, fcal word
Vq0 q0 0 0
Vq4 q4 0 {vdd}
Vf0 f0 0 0
Vf1 f1 0 0
Vf2 f2 0 0
Vf3 f3 0 0
Vf4 f4 0 0

* cells on the node
Xgmf outp outn vcm vcm vbn vcn vcp vcmc vdd 0 gm_cell
Xunit1 outp outn vcm vcm vbn vcn vcp vcmc vdd 0 gm_unit
Xunit2 outn outp vcm vcm vbn vcn vcp vcmc vdd 0 gm_unit
Xunit3 outn outp vcm vcm vbn vcn vcp vcmc vdd 0 gm_unit
Xunit4 outp outn vcm vcm vbn vcn vcp vcmc vdd 0 gm_unit
Xunit5 outp outn vcm vcm vbn vcn vcp vcmc vdd 0 gm_unit
Xgmg outp outn vcm vcm vbn vcn vcp vcmc vdd 0 gmg
Xqtune outp outn vcm vcm vbn vcn vcp vcmc q0 q0 q0 q0 q4 vdd 0 gmq_tune
Xgtune outn outp vcm vcm vbn vcn vcp vcmc q0 q0 q0 q0 q4 vdd 0 gmg_tune
Xbankp outp f0 f1 f2 f3 f4 vdd 0 bank
Xbankn outn f0 f1 f2 f3 f4 vdd 0 bank
Cloadp outp 0 200f
Cloadn outn 0 200f

* the loop, broken at its sensing gates
Xloop outp outn sp sn vcm vbn vcp vdd 0 cm_loop
Lbreakp outp sp 1e6
Lbreakn outn sn 1e6
Vtp tp 0 0 ac 1
Vtn tn 0 0 ac 1
Cbreakp tp sp 1
Cbreakn tn sn 1

* Start-up hold of the node. The first operating point is found with the
* node held at vcm, and the hold is opened for the second, which starts
* from the first, because gmin and source stepping both fail on the open
* node.
Ehold nodehold 0 vcm 0 1
Rholdp outp nodehold 1
Rholdn outn nodehold 1

* common-mode current step into the node for the settling run
Istepp outp 0 pulse(0 {0.02*cm_loop_deficit} 20n 0.1n 0.1n 1 2)
Istepn outn 0 pulse(0 {0.02*cm_loop_deficit} 20n 0.1n 0.1n 1 2)

* sensing devices' probes
Xprobe1 sp xloop.sa xloop.nh cm_loop_dda_probe
Xprobe2 vcm xloop.sa xloop.ng cm_loop_dda_probe
Xprobe3 sn xloop.sb xloop.nh cm_loop_dda_probe
Xprobe4 vcm xloop.sb xloop.ng cm_loop_dda_probe

.control
set sat = {$cm_loop_saturation_head}
set sat_tail = {$cm_loop_saturation_tail}

* Every figure starts failing and is set only from vectors that exist. The
* figures live in the constant plot, and the plots are destroyed before
* each analysis, so that a failed one leaves nothing stale behind.
let op_ok = 0
let op_err = 1e9
let op_room = -1e9
let cm_err = 1e9
let room = -1e9
let ugf0 = -1e9
let pm0 = -1e9
let ugf31 = -1e9
let pm31 = -1e9
let gout = 1e9
let settle0 = 1e9
let settle31 = 1e9
let rail = 0

* Operating point. It is checked before anything is measured: the node's
* common mode within 50 mV of vcm, and ng, the sources' gate, at least
* 100 mV from either rail, so that the loop has range both ways.
op
alter @rholdp[resistance] = 1e15
alter @rholdn[resistance] = 1e15
destroy all
op
let rail = v(vdd)
let cm = (v(outp) + v(outn))/2
let op_err = 1e3*(cm - v(vcm))
let op_room = 1e3*min(v(xloop.ng), v(vdd) - v(xloop.ng))
let op_ok = (abs(op_err) le 50) and (op_room ge 100)
let cm_err = abs(op_err)
let room_a = min(v(xloop.nh) - v(xloop.sa) - {$sat}probe1{$sat_tail}, v(xloop.ng) - v(xloop.sa) - {$sat}probe2{$sat_tail})
let room_b = min(v(xloop.nh) - v(xloop.sb) - {$sat}probe3{$sat_tail}, v(xloop.ng) - v(xloop.sb) - {$sat}probe4{$sat_tail})
let room = 1e3*min(room_a, room_b)

if op_ok
  * loop gain at fcal 0, then 31
  foreach code 0 31
    if $code = 31
      alter Vf0 dc = rail
      alter Vf1 dc = rail
      alter Vf2 dc = rail
      alter Vf3 dc = rail
      alter Vf4 dc = rail
    end
    destroy all
    ac dec 40 100k 3g
*   loop gain begin
    let t = -(v(outp) + v(outn))/(v(sp) + v(sn))
    let t_db = db(t)
    let t_deg = 180/pi*cph(t)
    meas ac t_ugf when t_db=0 fall=1
    meas ac t_phase find t_deg when t_db=0 fall=1
    let t_ugf_mhz = 1e-6*t_ugf
    let t_pm_deg = 180 + t_phase
*   loop gain end
    if $code = 0
      let ugf0 = t_ugf_mhz
      let pm0 = t_pm_deg
    else
      let ugf31 = t_ugf_mhz
      let pm31 = t_pm_deg
    end
  end

  * differential conductance of the sensing gates at 10 MHz, either sign
  alter Vtn acphase = 180
  alter Vtp acmag = 0.5
  alter Vtn acmag = 0.5
  destroy all
  ac lin 1 10meg 10meg
  let gout = 1e6*abs(real(i(Vtp)))

  * settling after a common-mode step of 2 % of the deficit into each side
  * (Istepp, Istepn at 20 ns), with the loop closed, at fcal 31 and then 0
  alter @lbreakp[inductance] = 1e-12
  alter @lbreakn[inductance] = 1e-12
  alter @cbreakp[capacitance] = 1e-18
  alter @cbreakn[capacitance] = 1e-18
  foreach code 31 0
    if $code = 0
      alter Vf0 dc = 0
      alter Vf1 dc = 0
      alter Vf2 dc = 0
      alter Vf3 dc = 0
      alter Vf4 dc = 0
    end
    destroy all
    tran 0.1n 400n 0 0.1n
*   settling begin
    let s_dev = (v(outp) + v(outn))/2 - (v(outp)[0] + v(outn)[0])/2
    let s_final = s_dev[length(s_dev) - 1]
    let s_error = abs(s_dev - s_final)/abs(s_final)
    meas tran s_last when s_error=0.02 cross=last
    let s_ns = 1e9*(s_last - 20e-9)
*   settling end
    if $code = 31
      let settle31 = s_ns
    else
      let settle0 = s_ns
    end
  end
end

let ugf_min = min(ugf0, ugf31)
let pm_min = min(pm0, pm31)
let settle = max(settle0, settle31)
echo "op_ok = $&op_ok"
echo "op_cm_err_mv = $&op_err"
echo "op_ng_room_mv = $&op_room"
echo "ugf_c0_mhz = $&ugf0"
echo "pm_c0_deg = $&pm0"
echo "ugf_c31_mhz = $&ugf31"
echo "pm_c31_deg = $&pm31"
echo "ugf_min_mhz = $&ugf_min"
echo "pm_min_deg = $&pm_min"
echo "cm_err_mv = $&cm_err"
echo "sense_gout_us = $&gout"
echo "settle_ns = $&settle"
echo "amp_room_mv = $&room"
.endc

.end
