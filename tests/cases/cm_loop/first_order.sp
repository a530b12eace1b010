cm_loop test: ideal first-order node, 1 kOhm and 10 pF a side, current step at 20 ns
* Hand figure: tau = 10 ns, and the step is within 2 % of its final
* deviation after tau ln 50 = 39.12 ns.
Istepp outp 0 pulse(0 STEP 20n 0.1n 0.1n 1 2)
Istepn outn 0 pulse(0 STEP 20n 0.1n 0.1n 1 2)
Rp outp 0 1k
Rn outn 0 1k
Cp outp 0 10p
Cn outn 0 10p
.control
let settle = 1e9
tran 0.1n 400n 0 0.1n
SETTLING
let settle = s_ns
echo "settle_ns = $&settle"
.endc
.end
