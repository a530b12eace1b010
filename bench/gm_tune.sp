tuned transconductor bench: Gm of gmq_tune over the Q word, its straightness and monotonicity, and its output conductance

* The cell has its bias from bench/gm_cell_bias.spice under its own names,
* its outputs held at its common mode and a load servo that acts at DC
* only, as in bench/gm.sp. bench/gm_tune_gain.sp is the same bench for
* gmg_tune. The straight line runs through codes 0 and 31, and its step
* is the LSB.

Vdd vdd 0 {vdd}
Vbias vbias 0 {vdd}
* The word comes from one source, code, as whole numbers, and each bit
* drives its input at 0 V or vdd.
Vcode code 0 0
Bq0 q0 0 V = v(vdd)*(floor(v(code) + 0.25) - 2*floor((v(code) + 0.25)/2))
Bq1 q1 0 V = v(vdd)*(floor((v(code) + 0.25)/2) - 2*floor((v(code) + 0.25)/4))
Bq2 q2 0 V = v(vdd)*(floor((v(code) + 0.25)/4) - 2*floor((v(code) + 0.25)/8))
Bq3 q3 0 V = v(vdd)*(floor((v(code) + 0.25)/8) - 2*floor((v(code) + 0.25)/16))
Bq4 q4 0 V = v(vdd)*(floor((v(code) + 0.25)/16) - 2*floor((v(code) + 0.25)/32))
Vid vid 0 0 ac 1

* gmq_tune
Xqbias vbias qcm qbn qcp qcn gmq_tune_bias
Eqip qinp qcm vid 0 0.5
Eqin qinn qcm vid 0 -0.5
Eqcm qocm 0 qcm 0 1
Vqop qoutp qocm 0 ac 0
Vqon qoutn qocm 0 ac 0
Bqload qxcm 0 V = max(0, min({vdd}, {vdd} - 1.2 + 1e6*(i(Vqop) + i(Vqon))))
Rqload qxcm qcmc 1
Cqload qcmc 0 1
Vqhold qhold 0 0
Rqhold qhold qcmc 1e15
Xq qoutp qoutn qinp qinn qbn qcn qcp qcmc q0 q1 q2 q3 q4 vdd 0 gmq_tune

.control
* results first, in the constant plot, since every analysis makes a plot
* of its own
let q_gm = vector(32)
let q_gout = vector(3)
let slot = 0

* The servos set the load gates and the tail gate once, at code 0, and
* sources hold them there, since the DC current into each output does not
* move with the code and the servos' loops make every later point restart
* gmin stepping.
op
let gate = v(qcmc)
alter Vqhold dc = gate
alter Rqhold = 1
alter Rqload = 1e15
let bn = v(qbn)
alter @v.xqbias.vhold[dc] = bn
alter @r.xqbias.rhold[resistance] = 1
alter @r.xqbias.rmatch[resistance] = 1e15

* Gm of every code from DC steps of 2 mV of the input
dc Vid -1m 1m 2m Vcode 0 31 1
let q_current = i(Vqop)
let code = 0
while code < 32
  let q_gm[code] = 1e6*(q_current[2*code + 1] - q_current[2*code])/2m
  let code = code + 1
end

* output conductance at codes 0, 16 and 31, from the outputs moved apart
alter Vid acmag = 0
alter Vqop acmag = 0.5
alter Vqon acmag = 0.5
alter Vqon acphase = 180
foreach word 0 16 31
  alter Vcode dc = $word
  op
  ac lin 1 100k 100k
  let q_gout[slot] = -1e6*real(i(Vqop))
  let slot = slot + 1
end

* straight line through codes 0 and 31, monotonicity
foreach cell q
  let gms = {$cell}_gm
  let lsb = (gms[31] - gms[0])/31
  let worst = 0
  let rising = 1
  let step = 1
  while step < 32
    let line = gms[0] + step*lsb
    let worst = max(worst, abs(gms[step] - line)/abs(lsb))
    if gms[step] <= gms[step - 1]
      let rising = 0
    end
    let step = step + 1
  end
  let value = gms[0]
  echo "{$cell}_gm0_us = $&value"
  let value = gms[1]
  echo "{$cell}_gm1_us = $&value"
  let value = gms[15]
  echo "{$cell}_gm15_us = $&value"
  let value = gms[16]
  echo "{$cell}_gm16_us = $&value"
  let value = gms[31]
  echo "{$cell}_gm31_us = $&value"
  echo "{$cell}_lsb_us = $&lsb"
  echo "{$cell}_inl_lsb = $&worst"
  echo "{$cell}_monotonic = $&rising"
  let gouts = {$cell}_gout
  let value = gouts[0]
  echo "{$cell}_gout0_us = $&value"
  let value = gouts[1]
  echo "{$cell}_gout16_us = $&value"
  let value = gouts[2]
  echo "{$cell}_gout31_us = $&value"
  let value = vecmax(gouts)
  echo "{$cell}_gout_max_us = $&value"
end
.endc

.end
