* Bias of the gm_cell benches, from the replicas and parameters that
* bin/gadsize netlist writes beside it: the common mode (icm), the tail gate
* (vbn) and both cascode gates (vcp, vcn), drawn from vbias.
.subckt gm_cell_bias vbias icm vbn vcp vcn

* common-mode reference
Irep vbias icm {gm_cell_itail}
Vallow allow 0 {gm_cell_allowance}
Xrep icm icm allow 0 gm_cell_pair

* Tail mirror. An amplifier that acts at DC only holds the diode's drain at
* the tails' VDS, which a pair replica at the common mode and the tail
* current gives, because at 1.08 V a cascode over the diode has no room.
Iref vbias mirror {gm_cell_itail}
Xmirror mirror vbn 0 0 gm_cell_tail
Xmatch vbias icm match 0 gm_cell_pair
Imatch match 0 {gm_cell_itail}
Bmatch xbn 0 V = max(0, min({vdd}, 0.5 + 1e3*(v(mirror) - v(match))))
Rmatch xbn vbn 1
Cmatch vbn 0 1

* Hold of the tail gate. After its first operating point a bench moves vbn
* over to Vhold at the servo's value and opens Rmatch, because the servo's
* loop makes ngspice restart gmin stepping at every later point.
Vhold hold 0 0
Rhold hold vbn 1e15

* cascode gates
Xrload top vcp vbias vbias gm_cell_replica_load
Xrcascode vcp vcp top vbias gm_cell_replica_cascode
Ircascode vcp 0 {gm_cell_ireplica}
Vcn vcn icm {gm_cell_vcn_offset}
.ends
