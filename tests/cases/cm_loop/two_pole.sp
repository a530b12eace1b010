cm_loop test: ideal two-pole loop, 1 mS into 5 pF a side, second pole at 63.66 MHz
* Hand figures: the single-pole crossing is 1 mS / (2 pi 5 pF) = 31.83 MHz,
* half the second pole, so |T| = 1 where y^4 + y^2 = 0.25 with y = f/63.66 MHz,
* y = 0.4551, f = 28.97 MHz, and the margin is 90 - atan(0.4551) = 65.53 degrees.
Vtp sp 0 0 ac 1
Vtn sn 0 0 ac 1
Ex xi 0 sp 0 1
Rx xi x 1k
Cx x 0 2.5p
Gp outp 0 x 0 GAIN
Gn outn 0 x 0 GAIN
Cp outp 0 5p
Cn outn 0 5p
Rp outp 0 1e12
Rn outn 0 1e12
.control
let ugf = -1e9
let pm = -1e9
ac dec 40 100k 3g
LOOP_GAIN
let ugf = t_ugf_mhz
let pm = t_pm_deg
echo "ugf_mhz = $&ugf"
echo "pm_deg = $&pm"
.endc
.end
