bias and cm_ref
===============

One bias block sets every tail and cascode gate of the filter, and one
common-mode reference sets the level that every node's loop holds.

The reference current comes from a beta multiplier: bn1 as a diode, bn2
four times wider with rb in its source, and a long PMOS mirror (bpmos) on
top. rb is the degeneration resistor's material, so gm of bn1 tracks 1/R,
N = gm Rs/2 stays put, and Gm of every cell tracks 1/R as well. The centre
frequency then depends on R times C, which the bank absorbs. In weak
inversion the current is n UT ln 4 / rb, about 5 uA for 12.2 kOhm on
SKY130. A start-up (su1 to su3) pulls pb down while bn1's gate is low: su1
is a weak PMOS that lifts node x, su2 pulls x to ground once the loop
conducts, and su3, gated by x, draws current from pb. The block has no
power-down input.

Repeated bpmos instances make the legs, each carrying the reference current:

* The tail gate vbn comes from a VDS-matched mirror (design review F8). The
  legs feed vbn, which is the drain of tpair, a copy of the Gmf cell's pair
  with its gate at vcm, and the gate of ttail, a copy of the tail below it.
  ttail's drain therefore sits where each cell's tail drain sits, under a
  pair at the same density with its gate at vcm.
* The PMOS cascode gate vcp comes from a copy of the Gmf cell's load and
  cascode (design review F5): vload, gated by vcp, runs in triode under
  vcasc, a diode ten times denser, and vsink (gated by vbn) pulls the
  current. At ss_cold vcp falls to about 0.27 V, where vsink is 4.7 % off
  its saturated current, which the report lists.
* The fixed loads' gate vcmc comes from a load copy (lload) under a cascode
  copy (lcasc, gated by vcp) with vcmc on the cascode's drain, pulled by
  lsink at the tails' density. lsink is sized for 0.8 of the copy's nominal
  current, so the loads carry ``load_fraction`` of the tails' current by
  geometry, and the common-mode loops supply the rest.

``cm_ref`` makes the common-mode reference vcm from a diode copy of the Gmf
cell's pair on rallow, fed by four legs from pb (design review R3). vcm is
then the pair's VGS at its density plus I rallow, the allowance that keeps
the tails and the source swing inside the stack. It follows VGS over
process and temperature rather than VDD. With the constant-gm current, I R
tracks the tails' overdrive. A fifth leg feeds vcn through rcn_above into
vcm, so that vcn = vcm + 0.512 V on SKY130, the NMOS cascode gate that keeps
the pair saturated over the swing (design review F4).

Ports
-----

.. list-table::
   :header-rows: 1

   * - cell
     - port
     - direction
     - description
   * - bias
     - vbn
     - output
     - every tail's gate
   * - bias
     - vcp
     - output
     - every PMOS cascode's gate
   * - bias
     - vcmc
     - output
     - every fixed load's gate
   * - bias
     - pb
     - output
     - the PMOS mirror's gate, for cm_ref's legs
   * - bias
     - vcm
     - input
     - the common-mode reference, for the tail mirror
   * - cm_ref
     - vcm
     - output
     - the common-mode reference
   * - cm_ref
     - vcn
     - output
     - every NMOS cascode's gate
   * - cm_ref
     - pb
     - input
     - the PMOS mirror's gate
   * - both
     - vdd, vss
     - supply
     -

Sizing
------

``bin/gadsize support spec/if_biquad.tcl KIT`` sizes both cells after the
filter's cells. rb is solved from the tables at tt, every copy uses the L
and finger width of the device it copies (a single 2.4 um finger against
the tail's 4 um fingers had put the tails 7 to 11 % high from the
narrow-width effect), rallow and rcn come from the Gmf cell's allowance and
cascode offset at tt, and lsink from ``load_fraction``. gadsize predicts the
reference current and every bias node at every corner and checks VDS -
VDSAT of every device, the tails under their pairs and the loads and
cascodes at vcmc and vcp with the output at vcm. The report is
``params/KIT/bias.report``.

.. list-table:: SKY130 predictions, ``params/sky130/bias.report`` (sizing of commit c4fc4cb)
   :header-rows: 1

   * - corner
     - iref, uA
     - vbn, V
     - vcm, V
     - vcn, V
     - vcp, V
     - vcmc, V
   * - tt
     - 5.07
     - 0.710
     - 1.050
     - 1.554
     - 0.561
     - 0.750
   * - ss_hot
     - 4.80
     - 0.698
     - 1.072
     - 1.523
     - 0.450
     - 0.658
   * - ff_cold
     - 5.34
     - 0.728
     - 1.032
     - 1.483
     - 0.665
     - 0.828
   * - ss_cold
     - 5.17
     - 0.760
     - 1.054
     - 1.467
     - 0.271
     - 0.437
   * - ff_hot
     - 4.70
     - 0.663
     - 1.032
     - 1.511
     - 0.502
     - 0.696

At 1.62 V vcm + 0.512 V comes within a VDSAT of vdd, so the vcn leg enters
triode at ss_hot and ff_hot, and vcn settles up to 99 mV short of its aim
(``vcn_err`` in the report). The pair then keeps less room at the top of
its swing there. The cure is a cascode offset that the Gmf cell's sizing
caps by the leg's room at the low supply.

Bench
-----

``bench/bias.sp`` runs both cells as in the filter and reads them on copies
of the devices they bias, driven through voltage copies of the bias nodes
from a supply of their own, so that idd is the two cells' current alone.
Each filter cell's tail is copied under its pair with the pair's gate and
drain at vcm, and the Gmf cell's load and PMOS cascode are copied at vcmc
and vcp with the output at vcm. A transient ramps VDD from 0 in 20 us, and
start_ok is 1 when the reference current ends within 10 % of its operating
point.

.. list-table:: SKY130, ``signoff sim ... bias --schematic`` at every corner, sizing of commit c4fc4cb
   :header-rows: 1

   * - corner
     - iref, uA
     - worst tail error, %
     - load ratio
     - tail margin, mV
     - PMOS room, mV
     - idd, uA
     - start
   * - tt
     - 5.21
     - 9.05
     - 0.789
     - 146
     - 79.8
     - 101
     - 1
   * - ss_hot
     - 4.99
     - 9.94
     - 0.756
     - 145
     - 86.8
     - 94.6
     - 1
   * - ff_cold
     - 5.41
     - 8.96
     - 0.830
     - 134
     - 70.0
     - 107
     - 1
   * - ss_cold
     - 5.39
     - 26.4
     - 0.753
     - 124
     - 69.9
     - 102
     - 1
   * - ff_hot
     - 4.76
     - 5.41
     - 0.788
     - 150
     - 80.1
     - 91.5
     - 1

The Gmf cell's and gmg's tails are within 0.3 % of their ratio at tt and
ss_cold, and gmg_tune's within 1.8 %. The worst tail error comes from
gm_unit (3.3 % at tt, 7.7 % at ss_cold) and gmq_tune (9.0 % and 26.4 %),
whose tails are single narrow fingers (2.47 and 1.13 um), and gmq_tune's
also sits at 0.42 V of VDS under its 2 um pair against 0.28 V. One vbn
cannot serve both, so those cells' tails must be drawn from fingers of the
Gmf tail's width. The rows bias_tail and bias_tail_mismatch stand in
``signoff/pending`` until then.

SG13G2 has no bias yet. Three attempts did not close its stack at 1.08 V.
The VDS-matched tail mirror has no room, because vbn lies below the tails'
drains at four corners (0.23 V against 0.29 V at ff_hot). With a plain
diode mirror instead (variant bias_diode) and rallow grown until the Gmf
cell's PMOS cascode keeps its 50 mV at ss_hot, the tails keep 31 mV at
ss_cold, where I R falls to 0.17 V. A plain diode copy of the fixed loads
(variant bias_plain) closes the vcmc side, but not the tails. An NMOS diode
in weak inversion under a shorter rallow, which flattens the allowance over
temperature, reached about 20 mV at best in a scratch model, because its
VGS spreads 80 mV between ss and ff at 85 C. In a scratch bench at 30 mV of
margin the plain diode mirror also put the tails 9 to 31 % off their ratio.
The kit table names the bias as not sized with that reason, and the sizing
test stays in ``tests/misses``. Closing it needs more room for the Gmf
cell's PMOS cascode at ss_hot, which the SG13G2 cells at 1.08 V bring.
