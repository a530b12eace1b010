gain cell bench: Gm of gmg_tune over its word, its straightness and monotonicity, its output conductance and its Gm at 10 MHz

* The same bench as bench/gm_tune.sp, for gmg_tune. The cell takes the word
* as it is here; in the filter its outputs are crossed, which steps it by
* the complement. The straight line runs through codes 0 and 31, and its step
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

* gmg_tune, its ground through a sense source
Xgbias vbias gcm gbn gcp gcn gmg_tune_bias
Egip ginp gcm vid 0 0.5
Egin ginn gcm vid 0 -0.5
Egcm gocm 0 gcm 0 1
Vgop goutp gocm 0 ac 0
Vgon goutn gocm 0 ac 0
Bgload gxcm 0 V = max(0, min({vdd}, {vdd} - 1.2 + 1e6*(i(Vgop) + i(Vgon))))
Rgload gxcm gcmc 1
Cgload gcmc 0 1
Vghold ghold 0 0
Rghold ghold gcmc 1e15
Vgss gss 0 0
Xg goutp goutn ginp ginn gbn gcn gcp gcmc q0 q1 q2 q3 q4 vdd gss gmg_tune

.control
* Results and counters go in the constant plot, made before any analysis,
* because every analysis makes a plot of its own. Every figure starts
* failing. The plots are destroyed before each analysis, so that after a
* failed one no vector is left to read.
let g_op_ok = 0
let g_iss_error_pct = 1e9
let g_cm_error_mv = 1e9
let g_gate_room_mv = -1e9
let g_gm = 1e9*unitvec(32)
let g_lsb = 1e9
let g_inl = 1e9
let g_monotonic = 0
let g_gout = 1e9*unitvec(3)
let g_re = 1e9*unitvec(3)
let g_im = 1e9*unitvec(3)
let g_lag = 1e9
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
    let gate = v(gcmc)
    alter Vghold dc = gate
    alter Rghold = 1
    alter Rgload = 1e15
    let bn = v(gbn)
    alter @v.xgbias.vhold[dc] = bn
    alter @r.xgbias.rhold[resistance] = 1
    alter @r.xgbias.rmatch[resistance] = 1e15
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
  let iss_all = 100*(i(Vgss)/(2*$gmg_tune_iside) - 1)
  let cm_all = 1e9
  let cm_all = 1e3*((v(xg.s1) + v(xg.s2))/2 - v(xgbias.match))
  let room_all = -1e9
  let room_all = 1e3*min(v(gcmc), v(vdd) - v(gcmc))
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
    let g_iss_error_pct = iss
    let g_cm_error_mv = cm
    let g_gate_room_mv = room
  else
    let g_iss_error_pct = max(g_iss_error_pct, iss)
    let g_cm_error_mv = max(g_cm_error_mv, cm)
    let g_gate_room_mv = min(g_gate_room_mv, room)
  end
  if (iss < iss_window) & (cm < cm_window) & (room > room_least)
    let g_op_ok = 1
  else
    let g_op_ok = 0
    break
  end

  * Gm of every code from DC steps of 2 mV of the input, and the
  * whole-word figures only when every code was read
  if $stage = 1
    let current = 0
    let current = i(Vgop)
    if length(current) = 64
      let n = 0
      while n < 32
        let g_gm[n] = 1e6*(current[2*n + 1] - current[2*n])/2m
        let n = n + 1
      end
      let g_lsb = (g_gm[31] - g_gm[0])/31
      let g_inl = 0
      let g_monotonic = 1
      let n = 1
      while n < 32
        let g_inl = max(g_inl, abs(g_gm[n] - g_gm[0] - n*g_lsb)/abs(g_lsb))
        if g_gm[n] <= g_gm[n - 1]
          let g_monotonic = 0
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
    alter Vgop acmag = 0
    alter Vgon acmag = 0
    destroy all
    ac lin 1 10meg 10meg
    let gm_ac = vector(2)
    let gm_ac = 1e6*i(Vgop)
    if length(gm_ac) = 1
      let g_re[slot] = real(gm_ac)
      let g_im[slot] = imag(gm_ac)
      let gm_read = gm_read + 1
    end
    alter Vid acmag = 0
    alter Vgop acmag = 0.5
    alter Vgon acmag = 0.5
    alter Vgon acphase = 180
    destroy all
    ac lin 1 100k 100k
    let gout_ac = vector(2)
    let gout_ac = -1e6*real(i(Vgop))
    if length(gout_ac) = 1
      let g_gout[slot] = gout_ac
    end
  end
end

* lag of the tuned step at 10 MHz
if (g_op_ok = 1) & (gm_read = 3)
  let g_lag = -1e3*ph((g_re[2] - g_re[0]) + j(g_im[2] - g_im[0]))
end

* A check that failed after a stage had measured leaves that stage's
* figures failing too.
if g_op_ok = 0
  let g_gm = 1e9*unitvec(32)
  let g_lsb = 1e9
  let g_inl = 1e9
  let g_monotonic = 0
  let g_gout = 1e9*unitvec(3)
  let g_re = 1e9*unitvec(3)
  let g_im = 1e9*unitvec(3)
  let g_lag = 1e9
end

echo "g_op_ok = $&g_op_ok"
echo "g_iss_error_pct = $&g_iss_error_pct"
echo "g_cm_error_mv = $&g_cm_error_mv"
echo "g_gate_room_mv = $&g_gate_room_mv"
foreach code 0 1 15 16 31
  let value = g_gm[$code]
  echo "g_gm{$code}_us = $&value"
end
echo "g_lsb_us = $&g_lsb"
echo "g_inl_lsb = $&g_inl"
echo "g_monotonic = $&g_monotonic"
foreach slot 0 1 2
  let word = words[$slot]
  let value = g_gout[$slot]
  echo "g_gout{$&word}_us = $&value"
end
let value = vecmax(g_gout)
echo "g_gout_max_us = $&value"
foreach slot 0 1 2
  let word = words[$slot]
  let value = g_re[$slot]
  echo "g_re{$&word}_us = $&value"
  let value = g_im[$slot]
  echo "g_im{$&word}_us = $&value"
end
echo "g_lag_mrad = $&g_lag"
.endc

.end
