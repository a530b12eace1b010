gm_cell
=======

Every transconductor of the IF filter is one cell, ``gm_cell``, in a few
sizes. It is a fully differential NMOS pair with lateral source degeneration:
the resistor Rs sits between the two sources and each source has its own tail,
so the resistor carries no DC current and takes no headroom. NMOS cascodes sit
on the pair drains and the loads are cascoded PMOS current sources, because the
output conductance of a plain 0.5 um drain would take about a third of the Q
of the nodes.

The drain of the ``inp`` device goes to ``outn``, so a positive differential
input drives current into ``outp``. We count Gm as the current into ``outp``
per volt of differential input, and the output conductance as the current out
of ``outp`` per volt of differential output. With these conventions a cell
with a single-ended conductance g on each output has a differential output
conductance of g/2, which matches Cint = Cg/2 for the node capacitance.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - outp, outn
     - output
     - differential output current
   * - inp, inn
     - input
     - differential input, common mode equal to the node common mode
   * - vbn
     - input
     - gate of both tails, from the bias block
   * - vcn
     - input
     - gate of the NMOS cascodes
   * - vcp
     - input
     - gate of the PMOS cascodes
   * - vcmc
     - input
     - gate of the PMOS loads, driven by the node's common-mode loop or tied
       to a fixed bias
   * - vdd, vss
     - supply
     - vss is the only substrate connection

Sizing on SKY130
----------------

The first cell is sized from a hand calculation for the Gmf of the plan,
126 uS, at 50 uA per side. Gm = (gm/2)/(1 + N) with N = gm Rs/2, where the
source sees gm + gmb because the body sits at vss. With 16 um of pair width at
L = 0.5 um the tt operating point gives gm = 713 uS and gmb = 137 uS
(gm/ID = 14). A 7.8 um res_high_po_0p69 gives Rs = 4.20 kOhm, so N = 1.79 and
the hand calculation gives Gm = 128 uS, 1.7 % above the 126 uS that ngspice
finds for the schematic at tt.

.. list-table::
   :header-rows: 1

   * - role
     - device
     - W/L (um)
     - fingers
   * - tail
     - nfet_01v8
     - 16/1
     - 4
   * - pair
     - nfet_01v8
     - 16/0.5
     - 4, drawn as two units of 2 in common centroid
   * - ncascode
     - nfet_01v8
     - 6/0.35
     - 2
   * - pcascode
     - pfet_01v8
     - 32/0.5
     - 8
   * - load
     - pfet_01v8
     - 32/0.5
     - 8
   * - rs
     - res_high_po_0p69
     - 0.69/7.8
     -

Note that pfet_01v8 has a threshold near 1 V at these sizes, so the loads are
wide to keep their VDSAT near 0.15 V. The NMOS cascode is short and narrow,
because the capacitance of its source node sets the main non-dominant pole of
the cell (a 16/0.5 cascode gave 7.4 mrad of phase lag at 10 MHz, the 6/0.35
one gives 5.8 mrad). The layout generator draws gates of 0.33 um and longer.

Layout
------

``layout/gm_cell.tcl`` draws the cell in Magic from the same parameter file,
with the kit's own device generators, and ``layout/build.tcl`` writes
``build/layout/sky130/gm_cell.gds``. The NMOS row runs tail, NMOS cascode, tap
column, dummy and the pair in ABBA order, mirrored about the centre line, with
the degeneration resistor under the pair. The PMOS cascodes sit at the centre
of the PMOS row and the loads outside them, in one n-well with its own n-tap
ring. A p+ guard ring tied to vss surrounds the cell, and the bias and input
gates are joined in a channel of second-metal tracks between the two rows.
The cell measures 32.0 x 18.4 um.

The common-centroid pair needs four second-metal tracks across it, so s1 and
s2, and d1 and d2, run at different heights. In the extraction of the last
sign-off run, the wiring capacitance of d1 is 9.1 fF against 7.9 fF for d2,
while s1 and s2 (8.1 and 8.2 fF) and outp and outn (8.6 and 8.4 fF) are
within 3 %.

The tracks run inside the narrowest finger of each row where they fit, which
takes 2.8 um on SKY130 and 2.4 um on SG13G2 for the four NMOS tracks. With
narrower fingers the tracks leave the row on the side away from the gate
contacts, below the NMOS row and above the PMOS row, and the strips are
extended to reach them. The generator stops with a message for an odd pair,
a width or length off the 5 nm grid and a size that the kit's generator
cannot draw, such as a gate under 0.13 um or an rppd under 0.5 um on
SG13G2. ``layout/build.tcl`` takes another parameter file and output folder
from ``GADSIZE_PARAMS`` and ``GADSIZE_OUT``.

SG13G2
~~~~~~

The same generator draws the SG13G2 cell with ``sg13g2::sg13_lv_nmos``,
``sg13g2::sg13_lv_pmos`` and ``sg13g2::rppd``, and
``make KIT=sg13g2 layout`` writes ``build/layout/sg13g2/gm_cell.gds``. The
first, cascoded sizes on SG13G2 gave a cell of 36.7 x 18.3 um, and SG13G2 now
uses the folded variant described below.

A few things differ from SKY130, and the kit table handles each of them:

* SG13G2 has no local interconnect, so contacts land on first metal. The
  load gates cross the lower n-well tap on first metal, and that tap's
  contact row is broken where they cross. The tap diffusion joins the
  pieces.
* The taps are plain p+ and n+ diffusion, not the kit's ptap1 and ntap1.
  Magic draws an nBuLay under every n-well that holds an ntap1, and the deck
  would then want it 1 um wide (NBL.a).
* Magic writes rppd without its EXTBlock (111/0), so neither the DRC deck
  nor the extraction would see a resistor. After the GDS is written, the
  build adds EXTBlock over the resistor body and heads, grown by 0.18 um
  (Rppd.d), with KLayout in ``$PYTHON_EXE``.
* The rppd heads have single contacts, not contact bars (``bar 0``), to keep
  the contact-bar rules (CntB) out of play.
* The via pads on the resistor terminals join no track, so they are
  stretched to the 0.144 um² minimum area of Metal2.

The generator was run on SG13G2 with 32 parameter sets, each of which passed
drc and lvs in sign-off. They covered finger widths of 1 to 10 um, lengths of
0.13 to 4 um, 1 to 16 fingers and rppd from 0.5 x 1 um to 2 x 40 um. One of
them is a pair of 8 fingers of 2 um at L = 0.3 um with a 2 x 30 um rppd,
which gives a cell of 51.7 x 19.3 um. Six sets with narrow fingers passed
the same checks on SKY130.

Folded variant
~~~~~~~~~~~~~~

A parameter file with ``set variant folded`` is drawn by the same generator.
The pair drains go to the PMOS load nodes p1 and p2, and an NMOS sink under
each NMOS cascode sets the current of the cascode branch. The sinks share
vbn with the tails, so each sink is placed just outside its tail, mirrored
about the centre line. The NMOS row then runs sink, tail, NMOS cascode, tap
column, dummy and the ABBA pair on each side. The PMOS row, the resistor,
the gate channel and the guard ring are as in the cascoded cell.

Across the pair the four second-metal tracks are p1, s1, s2 and p2 from the
bottom, so the two drain tracks are not neighbours. Both drain tracks run
the full width of the pair, which makes each cross the same strips, and each
rises on third metal to the p track of its own side, over the PMOS cascode.
When that riser would come too close to a resistor riser, it is moved
toward the centre, or outward for a very short resistor. Beyond the tap
columns, each side's d and output tracks use the bottom and top rows.

With the provisional folded sizes of ``params/sg13g2/gm_cell.tcl`` (a pair
of 8 x 4 um at L = 1 um, sinks of 4 x 3 um) the cell measures
68.5 x 18.3 um. It is nearly twice as wide as the first cascoded cell,
mostly because its pair has 8 fingers at L = 1 um where that one had 4 at
0.5 um, and each dummy is as wide as a pair unit. Its drc, lvs and pex pass in
``signoff run signoff/if_biquad_sg13g2.toml``. In that extraction the
wiring capacitance of p1 is 15.4 fF against 14.4 fF for p2, with 1.6 fF
between them, and d1 and d2 are 3.8 and 3.5 fF.

Eleven more folded sets on SG13G2 passed drc, lvs and pex in sign-off. They
covered cascode lengths of 0.13 to 2 um, pairs of 2 to 16 fingers, sinks of
2 to 8 fingers, finger widths of 0.5 to 8 um and rppd from 0.5 x 1 um to
2 x 40 um, and both moves of the drain riser. The largest, a pair of
16 fingers of 8 um, gives a cell of 155.2 x 27.3 um. Two folded sets on
SKY130, the committed sizes with a sink of 4 x 3 um at L = 1 um and a set of
narrow fingers, passed the same checks there.

Cell bench
----------

``bench/gm.sp`` holds both outputs at the common mode (1.05 V on SKY130) and
drives the inputs about the same common mode. Two servos that act at DC only
stand in for the bias block and the common-mode loop. One sets the tail gate
so that the cell draws 100 uA from vss, the other sets the load gate so that
the holding sources carry no DC current. The NMOS cascode gate sits 0.3 V
above the common mode and the PMOS cascode gate 0.3 V below the load gate, so
the cascode margins follow the corners as a replica bias would. The bias
values come from the ``bench`` entry of the parameter file, through
``netlist/sky130/gm_cell_bench.spice``.

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - gm_us
     - Gm at 100 kHz, real part of i(outp) per differential volt
   * - gm_lag_mrad
     - phase lag of Gm at 10 MHz
   * - gout_us
     - differential output conductance at 100 kHz
   * - idd_ma
     - supply current, -i(vdd), a positive number

Sign-off runs the bench on the extracted cell at every corner. The figures
below are from ``signoff run signoff/if_biquad_sky130.toml``
(``spec/values.csv`` of its run folder):

.. list-table::
   :header-rows: 1

   * - corner
     - gm_us
     - gm_lag_mrad
     - gout_us
     - idd_ma
   * - tt
     - 126.1
     - 5.82
     - 0.133
     - 0.100
   * - ss_hot
     - 108.6
     - 6.93
     - 0.228
     - 0.100
   * - ff_cold
     - 150.4
     - 4.79
     - 0.095
     - 0.100
   * - ss_cold
     - 152.2
     - 4.88
     - 0.132
     - 0.100
   * - ff_hot
     - 107.6
     - 6.66
     - 0.215
     - 0.100

Gm moves with the resistor corner and with temperature, from 0.85 to 1.21 of
its tt value. The frequency bank of the filter absorbs that spread, and the
row gm_cell_gm (78 to 160 uS at every corner) is the span of the planned bank,
0.62 to 1.27 of nominal. The row gm_cell_gout (at most 1.1 uS) is this cell's
share of the nominal node budget: 25 % of Gmf/Q over the 2.8 Gmf of
transconductance on the bandpass node. A goal holds Gm at tt within 5 % of
126 uS.

The phase lag misses the plan's budget of 4 mrad (non-dominant poles above
2.5 GHz) at every corner, by up to 2.9 mrad at ss_hot. It is printed as a
stretch row and gates nothing yet. A lag of 5.8 mrad in both integrators
raises Q by about 2 Q times the lag, 12 % at tt, and its spread of 2.1 mrad
over corners moves Q by about 4 %. The sizing step of gadsize predicts this
pole and must bring it within budget before the filter is built from this
cell.

Rules for the parts still to come
---------------------------------

The second review of the plan left three rules for parts that are not built
yet. The tuned Gmq and Gmg cells split each pair into binary-weighted
segments with drains of their own, and each segment has its own straight and
crossed cascode with only one of them on at a time, because two cascodes on
one drain put 2a(1-a) gds between the outputs. The ring bench steps the common
mode of each node with a current pulse at the lowest and highest fcal codes,
and prints stable = 1 only when the differential ringing and both common modes
settle. The lowpass node carries a capacitor of half the largest load, and the
ac bench reads mid-code Q at no load and at 200 fF and reports the reading
furthest from 10.
