cm_loop test: the least of the two ends and the longer settling
v1 a 0 1
r1 a 0 1k
.control
op
let ugf0 = UGF0
let ugf31 = UGF31
let pm0 = PM0
let pm31 = PM31
let settle0 = SETTLE0
let settle31 = SETTLE31
LEAST
echo "ugf_min_mhz = $&ugf_min"
echo "pm_min_deg = $&pm_min"
echo "settle_ns = $&settle"
.endc
.end
