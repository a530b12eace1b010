cm_loop
=======

Each integrating node of the filter has exactly one common-mode loop. The
fixed loads of the cells on a node carry 0.8 of their nominal current
(``load_fraction`` in ``spec/if_biquad.tcl``, set by the bias block's vcmc),
and the loop supplies the rest through a dedicated pair of cascoded PMOS
sources, one on each side. The deficit is 35.1 uA a side on the bandpass
node of SKY130 and 10 uA on its lowpass node, so the loop always has range
in both directions.

The node is sensed by a differential difference pair, so no resistor touches
the node (design review R7). Pair A compares sensep with vcm and pair B
compares sensen with vcm, each pair with a tail of its own biased like the
cells' tails. A differential swing moves the two pairs in opposite senses,
and because each pair's half-current is an odd function of its input, the
sum of their vcm-side currents does not move, even in large signal. The
node-side drains meet at nh and the vcm-side drains at ng. A PMOS diode on
nh mirrors about 0.7 of nh's current into ng, and ng carries a cascoded
PMOS diode whose current is mirrored k times into the sources. When the
common mode rises, the vcm-side current falls, ng rises and the sources
give less. The nh mirror doubles the transconductance into ng without a
bleed device, whose drain capacitance had cost most of the phase margin in
the first trials.

With gm_e the transconductance of one sensing device and r the nh mirror's
ratio, the loop transconductance into each side is about
G = k (1 + r) gm_e, and the unity-gain frequency is G / (2 pi C), with C the
node's capacitance to ground on one side. The second pole sits at ng, about
gm(gdiode) / C(ng), and C(ng) is mostly the sources' gates. The sources and
their diode are therefore short devices (0.15 um on SKY130), and the diode is
cascoded like the sources, because a short mirror at 0.9 V against 0.17 V
of VSD loses most of its ratio. gadsize counts the output conductances on
ng and under the cascodes as well, which the simple G leaves out.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - outp, outn
     - output
     - the sources' drains, on the node
   * - sensep, sensen
     - input
     - the sensing gates, wired to outp and outn in the filter
   * - vcm
     - input
     - the common-mode reference from ``cm_ref``
   * - vbn, vcp
     - input
     - the tails' gate and the PMOS cascodes' gate from ``bias``
   * - vdd, vss
     - supply
     -

The sensing inputs are ports of their own so that a bench can break the loop
at a gate.

Sizing
------

``bin/gadsize support spec/if_biquad.tcl KIT`` sizes the bandpass loop
(``cm_loop``) and the lowpass loop (``cm_loop_lp``, the same schematic) from
the gm/ID tables after the filter's cells. The deficit comes from the load
currents of the cells on the node, and the side capacitance from the bank's
codes 0 and 31 at the low and high capacitance corners (2.65 to 6.22 pF on
the SKY130 bandpass node, with 200 fF of load at the top end). gadsize
searches k, the diode fingers and the nh mirror fingers for the least
current that meets the unity-gain frequency above 3 f0 and 60 degrees of
phase margin at every corner in its model, and checks the stack of every
device at every corner. The model counts the wiring that the layout adds on
ng, 0.75 fF for each gdiode and source finger (``ng_wiring_ff`` in the kit
table), taken from the extracted cell of commit dbd9ccd. With the wiring
counted, the model still read 3 to 12 degrees more margin than the
extracted bench, most at ff_cold, so the SKY130 kit table aims the bandpass
loop 10 degrees above the limit (``loop_aims``). The lowpass loop has no
bench and can't reach that aim within its stack margins, so it aims at the
limit itself. The reports are ``params/KIT/cm_loop.report`` and
``params/KIT/cm_loop_lp.report``.

The margins in ``params/sky130/cm_loop_lp.report`` are the model's. Measured
in the assembled filter, broken at its sensing gates, the SKY130 lowpass
loop misses 60 degrees of phase margin at every corner.

The SKY130 bandpass loop has k = 3 (6 gdiode and 18 source fingers),
r = 0.714 and 20.5 uA in each sensing device, and draws 152 uA from vdd with
both sides' sources, of which 70 uA is the node's deficit and would
otherwise flow in the loads. The lower k puts the pole at ng about a third
higher than k = 6 did and pays for it with twice the sensing current. The
lowpass loop has k = 5, r = 0.941 and 17 uA per sensing device (88 uA).

SG13G2 has no loop yet. At 1.08 V the cascoded diode keeps at most 46 mV of
room, and a diode at a VSG low enough for 50 mV leaves its cascode 32 mV at
ff_hot. The designs that keep both reach 29.5 MHz at most at ss_hot. The kit
table names the loop as not sized, ``bin/gadsize support`` prints that
reason, and the sizing test stays in ``tests/misses``.

Bench
-----

``bench/cm_loop.sp`` closes the loop around the bandpass node as the filter
loads it: gm_cell (Gmf2), five gm_unit (Gmh and the fixed part of Gmq), gmg,
gmq_tune and gmg_tune at Q code 16 with their inputs at vcm, one bank on
each side, 200 fF on each side, and the bias and cm_ref cells. The first
operating point holds the node at vcm and then lets it go, because gmin and
source stepping fail on the open node. The bench then reads:

* the loop gain, broken at sensep and sensen by a large inductor from the
  node and a large capacitor from the common-mode test source, with the
  bank at fcal 0 and at fcal 31 (T = -v(node)/v(sense), unity-gain frequency
  and phase margin where ``|T|`` crosses 1),
* the common-mode error at DC, as a magnitude,
* the differential conductance of the sensing gates at 10 MHz,
* the settling of a common-mode current step into the node, to within 2 %
  of its final deviation,
* the least VDS - VDSAT of the sensing devices.

Every figure starts at a failing value, and op_ok needs the node within
50 mV of vcm and ng at least 100 mV from either rail.

.. list-table:: SKY130 bandpass loop (sizing of commit 92a726b), ``signoff sim ... cm_loop`` on the cell extracted by ``signoff run ... --only drc,lvs,pex``, and with ``--schematic``
   :header-rows: 1

   * - corner
     - UGF, MHz (least of both ends)
     - phase margin, degrees (least)
     - CM error, mV
     - settling, ns
     - sensing room, mV
     - schematic phase margin, degrees
   * - tt
     - 43.0
     - 61.7
     - 3.4
     - 14.0
     - 361
     - 68.7
   * - ss_hot
     - 32.6
     - 65.1
     - 0.8
     - 11.9
     - 230
     - 71.5
   * - ff_cold
     - 57.6
     - 57.4
     - 6.1
     - 12.4
     - 501
     - 65.0
   * - ss_cold
     - 52.2
     - 62.3
     - 0.5
     - 8.0
     - 128
     - 68.9
   * - ff_hot
     - 32.6
     - 63.5
     - 4.6
     - 12.8
     - 274
     - 70.2

The sensing adds at most 0.003 uS of differential conductance on the
extracted cell, against 0.05 uS allowed. On the extracted cell the phase
margin misses 60 degrees at ff_cold, where the unity-gain frequency is
nearly twice the limit, so the row ``cm_loop_pm`` is not met there. The extracted k = 6 loop before it read 51.7 (tt),
47.0 (ff_cold) and 55.7 degrees (ss_hot). A lower k needs more gdiode
fingers to keep the sources' stack margin, and the nh mirror's fingers
(at most 24) then cap r, so k = 3 is the lowest that meets both the
margins and the unity-gain frequency. The lowpass loop is sized and
netlisted, and the filter's ring bench will step its node.
