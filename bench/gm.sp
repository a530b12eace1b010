gm_cell bench: transconductance, its phase lag at 10 MHz, differential output conductance and supply current

* Both outputs are held at the common mode. Two servos that act at DC only
* stand in for the bias block and the common-mode loop: one sets the current
* per side drawn from vss, the other trims the load gate until the holding
* sources carry no DC current. The common mode comes from a replica of the
* pair device at the tail current with its source at an allowance, as the
* block's reference will, and the cascode gates track it and the load gate.

Vdd vdd 0 {vdd}
Vsense vssd 0 0

* common-mode reference
Irep 0 icm {gm_cell_itail}
Vallow allow 0 {gm_cell_allowance}
Xrep icm icm allow 0 gm_cell_replica

Vid vid 0 0 ac 1
Eip inp icm vid 0 0.5
Ein inn icm vid 0 -0.5

Eocm ocm 0 icm 0 1
Vop outp ocm 0 ac 0
Von outn ocm 0 ac 0

Vcn vcn icm {gm_cell_vcn_offset}
Vcp vcmc vcp {gm_cell_vcp_offset}

* tail servo
Btail xbn 0 V = max(0, min({vdd}, 0.6 + 1e6*({2*gm_cell_iside} - i(Vsense))))
Rtail xbn vbn 1
Ctail vbn 0 1

* load servo
Bload xcm 0 V = max(0, min({vdd}, {vdd} - 1.2 + 1e6*(i(Vop) + i(Von))))
Rload xcm vcmc 1
Cload vcmc 0 1

Xdut outp outn inp inn vbn vcn vcp vcmc vdd vssd gm_cell

.control
op
let idd = -1e3*i(Vdd)
echo "idd_ma = $&idd"

ac lin 1 100k 100k
let gm = 1e6*real(i(Vop))
echo "gm_us = $&gm"

ac lin 1 10meg 10meg
let lag = -1e3*cph(i(Vop))
echo "gm_lag_mrad = $&lag"

alter Vid acmag = 0
alter Vop acmag = 0.5
alter Von acmag = 0.5
alter Von acphase = 180
ac lin 1 100k 100k
let gout = -1e6*real(i(Vop))
echo "gout_us = $&gout"
.endc

.end
