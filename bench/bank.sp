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
* Results live in the constant plot, because every ac run makes a plot of its own.
let omega = 2*pi*10e6
let supply = @vdd[dc]
let c0 = 0
let c16 = 0
let c31 = 0
let goff = 0
let phase = 0

* code 0: every switch off
ac lin 1 10meg 10meg
let y = -i(vnode)
let c0 = 1e12*imag(y)/omega
let goff = 1e6*real(y)

* code 16
alter vf4 dc = supply
ac lin 1 10meg 10meg
let y = -i(vnode)
let c16 = 1e12*imag(y)/omega

* code 31
alter vf0 dc = supply
alter vf1 dc = supply
alter vf2 dc = supply
alter vf3 dc = supply
ac lin 1 10meg 10meg
let y = -i(vnode)
let c31 = 1e12*imag(y)/omega
let phase = 1e3*abs(pi/2 - cph(y))

let span = c31/c0
echo "bank_c0_pf = $&c0"
echo "bank_c16_pf = $&c16"
echo "bank_c31_pf = $&c31"
echo "bank_span = $&span"
echo "bank_phase_mrad = $&phase"
echo "bank_goff_us = $&goff"
.endc

.end
