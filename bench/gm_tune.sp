tuned transconductor bench: Gm of gmq_tune over the Q word, its straightness and monotonicity, its output conductance and its Gm at 10 MHz

* The cell has its bias from bench/gm_cell_bias.spice under its own names,
* its outputs held at its common mode and a load servo that acts at DC
* only, as in bench/gm.sp. bench/gm_tune_gain.sp is the same bench for
* gmg_tune. The straight line runs through codes 0 and 31, and its step
* is the LSB.

Vdd vdd 0 {vdd}
Vbias vbias 0 {vdd}
Vid vid 0 0 ac 1

* The word comes from one source, code, as whole numbers, and each bit
* drives its input at 0 V or vdd.
Vcode code 0 0
Bq0 q0 0 V = v(vdd)*(floor(v(code) + 0.25) - 2*floor((v(code) + 0.25)/2))
Bq1 q1 0 V = v(vdd)*(floor((v(code) + 0.25)/2) - 2*floor((v(code) + 0.25)/4))
Bq2 q2 0 V = v(vdd)*(floor((v(code) + 0.25)/4) - 2*floor((v(code) + 0.25)/8))
Bq3 q3 0 V = v(vdd)*(floor((v(code) + 0.25)/8) - 2*floor((v(code) + 0.25)/16))
Bq4 q4 0 V = v(vdd)*(floor((v(code) + 0.25)/16) - 2*floor((v(code) + 0.25)/32))

* gmq_tune, its ground through a sense source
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
Vqss qss 0 0
Xq qoutp qoutn qinp qinn qbn qcn qcp qcmc q0 q1 q2 q3 q4 vdd qss gmq_tune

.control
* Results and counters go in the constant plot, made before any analysis,
* because every analysis makes a plot of its own. Every figure starts
* failing. The plots are destroyed before each analysis, so that after a
* failed one no vector is left to read.
let q_op_ok = 0
let q_iss_error_pct = 1e9
let q_cm_error_mv = 1e9
let q_gate_room_mv = -1e9
let q_gm = 1e9*unitvec(32)
let q_lsb = 1e9
let q_inl = 1e9
let q_monotonic = 0
let q_gout = 1e9*unitvec(3)
let q_re = 1e9*unitvec(3)
let q_im = 1e9*unitvec(3)
let q_lag = 1e9
let gm_read = 0
let slot = 0
let word = 0
let points = 1
compose words values 0 16 31

* Operating-point windows: the cell's current from vss against its two
* tails and sinks, the pair's source common mode against the bias's pair
* replica, which runs at the tail current, and the load gate's room to
* either rail. The current window is wide because each tail is one small
* device, which spreads by about 4 % sigma under mismatch (up to 19.5 % in
* 30 samples at tt); a wrong operating point leaves the tails nearly off.
let iss_window = 30
let cm_window = 25
let room_least = 50

* Stage 0 is the first operating point, at code 0, stage 1 the DC sweep
* over the word and stages 2 to 4 the operating points of codes 0, 16 and
* 31. Each is checked before anything is measured on it.
foreach stage 0 1 2 3 4
  if $stage = 0
    op
  end

  * The servos set the load gates and the tail gate once, at code 0, and
  * sources hold them there, since the DC current into each output does
  * not move with the code and the servos' loops make every later point
  * restart gmin stepping.
  if $stage = 1
    let gate = v(qcmc)
    alter Vqhold dc = gate
    alter Rqhold = 1
    alter Rqload = 1e15
    let bn = v(qbn)
    alter @v.xqbias.vhold[dc] = bn
    alter @r.xqbias.rhold[resistance] = 1
    alter @r.xqbias.rmatch[resistance] = 1e15
    destroy all
    dc Vid -1m 1m 2m Vcode 0 31 1
  end

  if $stage > 1
    let word = words[$stage - 2]
    alter Vcode dc = word
    destroy all
    op
  end

  * operating-point check, at every point of the sweep too
  let iss_all = 1e9
  let iss_all = 100*(i(Vqss)/(2*$gmq_tune_iside) - 1)
  let cm_all = 1e9
  let cm_all = 1e3*((v(xq.s1) + v(xq.s2))/2 - v(xqbias.match))
  let room_all = -1e9
  let room_all = 1e3*min(v(qcmc), v(vdd) - v(qcmc))
  let points = 1
  if $stage = 1
    let points = 64
  end
  let iss = 1e9
  let cm = 1e9
  let room = -1e9
  if (length(iss_all) = points) & (length(cm_all) = points) & (length(room_all) = points)
    let iss = vecmax(abs(iss_all))
    let cm = vecmax(abs(cm_all))
    let room = vecmin(room_all)
  end
  if $stage = 0
    let q_iss_error_pct = iss
    let q_cm_error_mv = cm
    let q_gate_room_mv = room
  else
    let q_iss_error_pct = max(q_iss_error_pct, iss)
    let q_cm_error_mv = max(q_cm_error_mv, cm)
    let q_gate_room_mv = min(q_gate_room_mv, room)
  end
  if (iss < iss_window) & (cm < cm_window) & (room > room_least)
    let q_op_ok = 1
  else
    let q_op_ok = 0
    break
  end

  * Gm of every code from DC steps of 2 mV of the input, and the
  * whole-word figures only when every code was read
  if $stage = 1
    let current = 0
    let current = i(Vqop)
    if length(current) = 64
      let n = 0
      while n < 32
        let q_gm[n] = 1e6*(current[2*n + 1] - current[2*n])/2m
        let n = n + 1
      end
      let q_lsb = (q_gm[31] - q_gm[0])/31
      let q_inl = 0
      let q_monotonic = 1
      let n = 1
      while n < 32
        let q_inl = max(q_inl, abs(q_gm[n] - q_gm[0] - n*q_lsb)/abs(q_lsb))
        if q_gm[n] <= q_gm[n - 1]
          let q_monotonic = 0
        end
        let n = n + 1
      end
    end
  end

  * Gm at 10 MHz with the outputs held, then the output conductance from
  * the outputs moved apart at 100 kHz. Each reading starts as two points,
  * so that a read that failed is told from one that worked.
  if $stage > 1
    let slot = $stage - 2
    alter Vid acmag = 1
    alter Vqop acmag = 0
    alter Vqon acmag = 0
    destroy all
    ac lin 1 10meg 10meg
    let gm_ac = vector(2)
    let gm_ac = 1e6*i(Vqop)
    if length(gm_ac) = 1
      let q_re[slot] = real(gm_ac)
      let q_im[slot] = imag(gm_ac)
      let gm_read = gm_read + 1
    end
    alter Vid acmag = 0
    alter Vqop acmag = 0.5
    alter Vqon acmag = 0.5
    alter Vqon acphase = 180
    destroy all
    ac lin 1 100k 100k
    let gout_ac = vector(2)
    let gout_ac = -1e6*real(i(Vqop))
    if length(gout_ac) = 1
      let q_gout[slot] = gout_ac
    end
  end
end

* lag of the tuned step at 10 MHz
if (q_op_ok = 1) & (gm_read = 3)
  let q_lag = -1e3*ph((q_re[2] - q_re[0]) + j(q_im[2] - q_im[0]))
end

* A check that failed after a stage had measured leaves that stage's
* figures failing too.
if q_op_ok = 0
  let q_gm = 1e9*unitvec(32)
  let q_lsb = 1e9
  let q_inl = 1e9
  let q_monotonic = 0
  let q_gout = 1e9*unitvec(3)
  let q_re = 1e9*unitvec(3)
  let q_im = 1e9*unitvec(3)
  let q_lag = 1e9
end

echo "q_op_ok = $&q_op_ok"
echo "q_iss_error_pct = $&q_iss_error_pct"
echo "q_cm_error_mv = $&q_cm_error_mv"
echo "q_gate_room_mv = $&q_gate_room_mv"
foreach code 0 1 15 16 31
  let value = q_gm[$code]
  echo "q_gm{$code}_us = $&value"
end
echo "q_lsb_us = $&q_lsb"
echo "q_inl_lsb = $&q_inl"
echo "q_monotonic = $&q_monotonic"
foreach slot 0 1 2
  let word = words[$slot]
  let value = q_gout[$slot]
  echo "q_gout{$&word}_us = $&value"
end
let value = vecmax(q_gout)
echo "q_gout_max_us = $&value"
foreach slot 0 1 2
  let word = words[$slot]
  let value = q_re[$slot]
  echo "q_re{$&word}_us = $&value"
  let value = q_im[$slot]
  echo "q_im{$&word}_us = $&value"
end
echo "q_lag_mrad = $&q_lag"
.endc

.end
