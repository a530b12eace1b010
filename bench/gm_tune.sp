tuned transconductor bench: Gm of gmq_tune and gmg_tune over the Q word, its straightness and monotonicity, and their output conductance

* Each cell has its bias from bench/gm_cell_bias.spice under its own names,
* its own supply, its outputs held at its common mode and a load servo that
* acts at DC only, as in bench/gm.sp. Both cells take the same word q[4:0];
* in the filter gmg_tune's outputs are crossed, which steps it by the
* complement. The word runs from 0 to 31, each code with its own operating
* point, and Gm is read at 100 kHz. The straight line runs through codes 0
* and 31, and its step is the LSB.

Vdd vdd 0 {vdd}
Vbias vbias 0 {vdd}
* each bit of the word is set as 0 or 1 on a source and driven at vdd
Vbit0 bit0 0 0
Vbit1 bit1 0 0
Vbit2 bit2 0 0
Vbit3 bit3 0 0
Vbit4 bit4 0 0
Bq0 q0 0 V = v(bit0)*v(vdd)
Bq1 q1 0 V = v(bit1)*v(vdd)
Bq2 q2 0 V = v(bit2)*v(vdd)
Bq3 q3 0 V = v(bit3)*v(vdd)
Bq4 q4 0 V = v(bit4)*v(vdd)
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
Xq qoutp qoutn qinp qinn qbn qcn qcp qcmc q0 q1 q2 q3 q4 vdd 0 gmq_tune

* gmg_tune
Xgbias vbias gcm gbn gcp gcn gmg_tune_bias
Egip ginp gcm vid 0 0.5
Egin ginn gcm vid 0 -0.5
Egcm gocm 0 gcm 0 1
Vgop goutp gocm 0 ac 0
Vgon goutn gocm 0 ac 0
Bgload gxcm 0 V = max(0, min({vdd}, {vdd} - 1.2 + 1e6*(i(Vgop) + i(Vgon))))
Rgload gxcm gcmc 1
Cgload gcmc 0 1
Xg goutp goutn ginp ginn gbn gcn gcp gcmc q0 q1 q2 q3 q4 vdd 0 gmg_tune

.control
* results first, in the constant plot, since each op and ac makes a plot
let q_gm = vector(32)
let g_gm = vector(32)
let q_gout = vector(3)
let g_gout = vector(3)
let code = 0
let index = 0

foreach b4 0 1
  alter Vbit4 dc = $b4
  foreach b3 0 1
    alter Vbit3 dc = $b3
    foreach b2 0 1
      alter Vbit2 dc = $b2
      foreach b1 0 1
        alter Vbit1 dc = $b1
        foreach b0 0 1
          alter Vbit0 dc = $b0
          op
          ac lin 1 100k 100k
          let q_gm[code] = 1e6*real(i(Vqop))
          let g_gm[code] = 1e6*real(i(Vgop))

          * output conductance at codes 0, 16 and 31
          if code = 0 | code = 16 | code = 31
            alter Vid acmag = 0
            alter Vqop acmag = 0.5
            alter Vqon acmag = 0.5
            alter Vqon acphase = 180
            alter Vgop acmag = 0.5
            alter Vgon acmag = 0.5
            alter Vgon acphase = 180
            ac lin 1 100k 100k
            let q_gout[index] = -1e6*real(i(Vqop))
            let g_gout[index] = -1e6*real(i(Vgop))
            let index = index + 1
            alter Vid acmag = 1
            alter Vqop acmag = 0
            alter Vqon acmag = 0
            alter Vgop acmag = 0
            alter Vgon acmag = 0
          end
          let code = code + 1
        end
      end
    end
  end
end

* straight line through codes 0 and 31, monotonicity
foreach cell q g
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
end
.endc

.end
