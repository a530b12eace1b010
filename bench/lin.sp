gm_cell bench: HD3 of the output current at 200 mV peak differential and 1 MHz, and the differential input at which the pair leaves saturation

* The bias is gm_cell_bias, as in bench/gm.sp. HD3 is read from one period of the
* differential output current, after one period of settling, by a discrete
* Fourier sum over 1000 equal steps. The pair leaves saturation where the
* VDS - VDSAT of either pair device, read on its probe, first falls below
* zero in a DC sweep of the differential input from 0 to 1 V; a cell that
* stays saturated over the sweep prints its end, 1000 mV.

Vdd vdd 0 {vdd}
Vbias vbias 0 {vdd}
Vsense vssd 0 0

* common mode, tail gate and cascode gates
Xbias vbias icm vbn vcp vcn gm_cell_bias

* inputs and outputs
Vid vid 0 0 sin(0 0.2 1meg)
Eip inp icm vid 0 0.5
Ein inn icm vid 0 -0.5
Eocm ocm 0 icm 0 1
Vop outp ocm 0
Von outn ocm 0

* Load servo. After the operating point the load gate is moved over to a
* source at the servo's value, because the servo's loop stalls the
* transient on SG13G2.
Bload xcm 0 V = max(0, min({vdd}, {vdd} - 1.2 + 1e6*(i(Vop) + i(Von))))
Rload xcm vcmc 1
Cload vcmc 0 1
Vhold hold 0 0
Rhold hold vcmc 1e15

Xdut outp outn inp inn vbn vcn vcp vcmc vdd vssd gm_cell

Xpair1 inp xdut.s1 xdut.d1 xdut.p1 gm_cell_pair_probe
Xpair2 inn xdut.s2 xdut.d2 xdut.p2 gm_cell_pair_probe

.options reltol=1e-5
.control
set n_sat = {$gm_cell_nmos_saturation_head}
set n_sat_tail = {$gm_cell_nmos_saturation_tail}

* Figures start failing, as in bench/gm.sp, and the plots are destroyed
* before each analysis.
let op_ok = 0
let op_tail = 1e9
let op_cm = 1e9
let op_room = -1e9
let hd3 = 1e9
let saturated = -1e9

* operating point, checked with the windows of bench/gm.sp
op
let target = $gm_cell_itail
let op_tail = 100*(i(v.xpair1.vcurrent)/target - 1)
let op_cm = 1e3*((v(xdut.s1) + v(xdut.s2))/2 - v(xbias.match))
let op_room = 1e3*min(v(vcmc), v(vdd) - v(vcmc))
let op_ok = (abs(op_tail) le 15) and (abs(op_cm) le 25) and (op_room ge 100)

* load gate and tail gate held at the servos' values
let gate = v(vcmc)
alter Vhold dc = gate
alter Rhold = 1
alter Rload = 1e15
let bn = v(vbn)
alter @v.xbias.vhold[dc] = bn
alter @r.xbias.rhold[resistance] = 1
alter @r.xbias.rmatch[resistance] = 1e15

if op_ok
  * HD3
  destroy all
  save i(Vop) i(Von)
  tran 1n 2u 1u
  linearize i(Vop) i(Von)
  let current = 0
  let current = (i(Vop) - i(Von))/2
  if length(current) > 1
    let last = length(current) - 2
    let period = current[0,last]
    let t = time[0,last] - time[0]
    let w = 2*pi*1e6
    let first_re = mean(period*cos(w*t))
    let first_im = mean(period*sin(w*t))
    let third_re = mean(period*cos(3*w*t))
    let third_im = mean(period*sin(3*w*t))
    let hd3 = 20*log10(sqrt(third_re^2 + third_im^2)/sqrt(first_re^2 + first_im^2))
  end

  * saturation of the pair
  destroy all
  save all {$n_sat}pair1{$n_sat_tail} {$n_sat}pair2{$n_sat_tail}
  dc Vid 0 1 0.005
  let input = v(vid)
  let margin1 = 0
  let margin1 = v(xpair1.drain) - v(xpair1.source) - abs({$n_sat}pair1{$n_sat_tail})
  let margin2 = 0
  let margin2 = v(xpair2.drain) - v(xpair2.source) - abs({$n_sat}pair2{$n_sat_tail})
  if (length(margin1) = length(input)) & (length(margin2) = length(input))
    let k = length(input) - 1
    let reach = 1e3*input[k]
    while k >= 0
      if (margin1[k] < 0) | (margin2[k] < 0)
        let reach = 1e3*input[k]
      end
      let k = k - 1
    end
    let saturated = reach
  end
end

echo "op_ok = $&op_ok"
echo "op_tail_pct = $&op_tail"
echo "op_cm_mv = $&op_cm"
echo "op_vcmc_room_mv = $&op_room"
echo "hd3_db = $&hd3"
echo "sat_in_mv = $&saturated"
.endc

.end
