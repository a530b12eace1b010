ideal fully differential biquad: transconductors as controlled sources, delays as lossless lines, grounded capacitors

* Each transconductor drives current Gm*vd into the positive output and out
* of the negative one, where vd is its differential input, so with Cg on
* each side the node's differential capacitance is Cg/2. The delays of the
* resonator's integrators are matched lossless lines on the controlling
* voltage. The values are set by the test through .param lines.

Vin inp inn dc 0 ac 1
Rinp inp 0 1g
Rinn inn 0 1g

* bandpass node
Cbp1 bp 0 {2*cbp}
Cbp2 bn 0 {2*cbp}
Rbp1 bp 0 {0.5/gbp}
Rbp2 bn 0 {0.5/gbp}

* lowpass node
Clp1 lp 0 {2*clp}
Clp2 ln 0 {2*clp}
Rlp1 lp 0 {0.5/glp}
Rlp2 ln 0 {0.5/glp}

* Gmg from the input
Gg1 0 bp inp inn {gmg}
Gg2 bn 0 inp inn {gmg}

* Gmh, negative feedback, and Gmq, positive feedback
Gh1 bp 0 bp bn {gmh}
Gh2 0 bn bp bn {gmh}
Gq1 0 bp bp bn {gmq}
Gq2 bn 0 bp bn {gmq}

* Gmf1 from the bandpass node, delayed
Ef1 f1 0 bp bn 1
Tf1 f1 0 f1d 0 z0=50 td={tau1}
Rf1 f1d 0 50
Gf11 0 lp f1d 0 {gmf1}
Gf12 ln 0 f1d 0 {gmf1}

* Gmf2 from the lowpass node, delayed and inverted
Ef2 f2 0 lp ln 1
Tf2 f2 0 f2d 0 z0=50 td={tau2}
Rf2 f2d 0 50
Gf21 bp 0 f2d 0 {gmf2}
Gf22 0 bn f2d 0 {gmf2}

.control
ac lin 40001 5meg 20meg
let mag = mag(v(bp) - v(bn))
let peak = vecmax(mag)
let edge = peak/sqrt(2)
meas ac low when mag=edge rise=1
meas ac high when mag=edge fall=1
let f0 = sqrt(low*high)
let q = f0/(high - low)
echo "f0_hz = $&f0"
echo "q = $&q"
echo "gain = $&peak"
.endc
.end
