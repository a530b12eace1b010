bank bench: capacitance of one side at codes 0, 16 and 31, its phase error and off conductance at 10 MHz

* The node is held at its common mode by a source that also carries the
* 1 V test signal, so the bank's admittance is the current out of it.
Vdd vdd 0 {vdd}
Vnode node 0 {0.55*vdd} ac 1

* fcal word, all bits low
Vf0 fcal0 0 0
Vf1 fcal1 0 0
Vf2 fcal2 0 0
Vf3 fcal3 0 0
Vf4 fcal4 0 0

Xdut node fcal0 fcal1 fcal2 fcal3 fcal4 vdd 0 bank

.control
let omega = 2*pi*10e6
let supply = @vdd[dc]

* Figures start failing, as in bench/gm.sp, and the plots are destroyed
* before each analysis. Each admittance is read straight from i(vnode),
* so that a missing vector cannot leave the previous code's value.
let op_ok = 0
let op_middle = 1e9
let op_idd = 1e9
let c0 = -1e9
let c16 = -1e9
let c31 = -1e9
let span = -1e9
let phase = 1e9
let goff = 1e9

* Operating point with every switch off. Each T-switch's middle node must
* sit at vdd through its pull-up, and the bank must draw no supply current.
op
let op_middle = 1e3*max(max(max(abs(v(vdd) - v(xdut.m0)), abs(v(vdd) - v(xdut.m1))), max(abs(v(vdd) - v(xdut.m2)), abs(v(vdd) - v(xdut.m3)))), abs(v(vdd) - v(xdut.m4)))
let op_idd = 1e6*abs(i(vdd))
let op_ok = (op_middle le 10) and (op_idd le 10)

if op_ok
  * code 0: every switch off
  destroy all
  ac lin 1 10meg 10meg
  let c0 = 1e12*imag(-i(vnode))/omega
  let goff = 1e6*real(-i(vnode))

  * code 16
  alter vf4 dc = supply
  destroy all
  ac lin 1 10meg 10meg
  let c16 = 1e12*imag(-i(vnode))/omega

  * code 31
  alter vf0 dc = supply
  alter vf1 dc = supply
  alter vf2 dc = supply
  alter vf3 dc = supply
  destroy all
  ac lin 1 10meg 10meg
  let c31 = 1e12*imag(-i(vnode))/omega
  let phase = 1e3*abs(pi/2 - cph(-i(vnode)))

  if (c0 > 0) & (c31 > 0)
    let span = c31/c0
  end
end

echo "op_ok = $&op_ok"
echo "op_middle_mv = $&op_middle"
echo "op_idd_ua = $&op_idd"
echo "bank_c0_pf = $&c0"
echo "bank_c16_pf = $&c16"
echo "bank_c31_pf = $&c31"
echo "bank_span = $&span"
echo "bank_phase_mrad = $&phase"
echo "bank_goff_us = $&goff"
.endc

.end
