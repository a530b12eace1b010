gm_cell
=======

Every transconductor of the IF filter is one cell, ``gm_cell``, in a few
sizes. It is a fully differential NMOS pair with lateral source degeneration:
the resistor Rs sits between the two sources and each source has its own tail,
so the resistor carries no DC current and takes no headroom. A MIM capacitor
(cs) across Rs leads the phase of Gm at high frequency. The pair's drain
current reaches the outputs through cascodes, and the loads are cascoded PMOS
current sources, because the output conductance of a plain drain would take a
large part of the Q of the nodes.

The drain of the ``inp`` device pulls current out of ``outn``, so a positive
differential input drives current into ``outp``. We count Gm as the current
into ``outp`` per volt of differential input, and the output conductance as
the current out of ``outp`` per volt of differential output. With these
conventions a cell with a single-ended conductance g on each output has a
differential output conductance of g/2, which matches Cint = Cg/2 for the
node capacitance.

The cell comes in two variants of one schematic, chosen by ``set variant`` in
the parameter file:

* cascode: the pair drains (d1, d2) feed NMOS cascodes straight into the
  outputs. This is the SKY130 cell.
* folded: the pair drains go to the PMOS load nodes (p1, p2), the PMOS
  cascodes carry the rest of the load current into the outputs, and an NMOS
  cascode over an NMOS sink takes it out again. The sinks share vbn with the
  tails. This is the SG13G2 cell, for the reasons under Variants on SG13G2.

The schematic draws the sinks with ``spice_ignore`` and the pair drain label
as tcleval expressions of the parameters (``gadsize::absent``,
``gadsize::pair_drain``), so the cascoded netlist has no sink and one drawing
serves both.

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
     - gate of the PMOS cascodes, from a replica of load and cascode
   * - vcmc
     - input
     - gate of the PMOS loads, driven by the node's common-mode loop or tied
       to a fixed bias
   * - vdd, vss
     - supply
     - vss is the only substrate connection

Sizing
------

``bin/gadsize size KIT`` sizes the cell from the kit's gm/ID tables for the
targets in ``spec/gm_cell.tcl``: Gm = 126 uS (the plan's Gmf), 50 uA per
tail, at most 1.1 uS of output conductance, 50 mV of VDS - VDSAT for every
device at every corner at the peak of a 0.2 V differential swing on inputs and
outputs together, and N = gm Rs/2 from 1.5 to 3. The loads and PMOS cascodes
are also held to 50 mV with each output 150 mV off the common mode, where
the swing is not cut. ``doc/gadsize.rst`` explains the method. The tool writes
``params/KIT/gm_cell.tcl``, which the schematic and the layout generator
read, and ``params/KIT/gm_cell.report`` with every predicted figure beside
its target. Both are generated and held equal to a fresh sizing by
sign-off's rebuilt check.

Two parts are new since the first review. The PMOS cascode gate comes from a
replica of load and cascode (see Cell bench), and gadsize picks its finger
counts from the tables at every corner. A MIM capacitor across Rs leads the
phase of Gm by about ω Rs Cs N/(1 + N), and gadsize sizes it so that the
middle of the predicted lag's spread over the corners sits at 2 mrad, half
the 4 mrad budget. On SKY130 the smallest MIM the kit draws (2 x 2 um,
9.2 fF) already leads a little too far, so that one is kept. On SG13G2 it is
134.6 fF, which takes the folded cell's lag from about 31 mrad to 1 to
3 mrad. Rs is drawn 1.41 um wide on SKY130 (it was 0.69 um), which halves the
share of its contact heads in the mismatch of Gm (F6).

.. list-table:: Devices as sized (W is the total width, every finger 4 um)
   :header-rows: 1

   * - role
     - SKY130 W/L (um), fingers
     - SG13G2 W/L (um), fingers
   * - tail
     - 24/1, 6
     - 44/1, 11
   * - pair
     - 16/0.35, 4
     - 64/1, 16
   * - ncascode
     - 4/0.35, 1
     - 36/1, 9
   * - sink
     -
     - 24/1, 6
   * - pcascode
     - 52/0.35, 13
     - 76/0.3, 19
   * - load
     - 52/0.5, 13
     - 88/0.5, 22
   * - rs
     - res_high_po_1p41, 18.68 um
     - rppd 1 um wide, 20.45 um
   * - cs
     - MIM 2 x 2 um, 9.2 fF
     - MIM 9.42 x 9.42 um, 134.6 fF
   * - PMOS cascode bias replica
     - 10 load fingers over 1 cascode finger
     - 9 load fingers over 1 cascode finger
   * - swing
     - 0.2 V, outputs checked at 0.3 V
     - 0.1 V, cut from 0.2 V
   * - supply current
     - 0.100 mA
     - 0.155 mA

Every finger is drawn at the 4 um width of the tables, because narrower
fingers of these kits carry several per cent less current per um (a 2.68 um
finger of nfet_01v8 gives 10 % less than the table's 4 um one at the same
bias), while equal fingers scale exactly with their count.

Variants on SG13G2
------------------

At 1.08 V and 85 °C, sg13_lv_nmos and sg13_lv_pmos keep a VDSAT of 0.13 to
0.15 V even in weak inversion (the PSP model's vdss at gm/ID 16 to 24), and
the kit's intrinsic gain is about 20 at L = 0.5 um and 35 at 2 um. The three
variants of the plan were compared through gadsize's own model with
``doc/studies/sg13g2_variants.tcl``, each with its bias set for the largest
least margin and its tails and loads at the highest gm/ID the layout draws.
The cascoded and plain cells take the tail and load sizes of the folded one,
a pair at N of about 2, and cascodes at gm/ID 20 (NMOS, 0.13 um) and 16
(PMOS, 0.3 um).

.. list-table:: Least VDS - VDSAT at the peak of a 0.1 V swing, from the study
   :header-rows: 1

   * - variant
     - corner
     - least margin (mV)
     - output conductance (uS)
     - lag at 10 MHz (mrad)
     - supply (mA)
   * - cascoded, pair L 0.5 um
     - ss_cold
     - -23.6 (pair)
     - 0.98
     - 1.9
     - 0.100
   * -
     - ff_hot
     - -69.5 (pair)
     - 1.62
     - 3.6
     - 0.100
   * -
     - ss_hot
     - -68.1 (pair)
     - 1.36
     - 3.3
     - 0.100
   * - no NMOS cascode, pair L 2 um
     - ss_cold
     - 35.8 (pcascode)
     - 4.79
     - 38.8
     - 0.100
   * -
     - ff_hot
     - 9.9 (pair)
     - 4.71
     - 56.7
     - 0.100
   * -
     - ss_hot
     - 11.0 (pcascode)
     - 4.58
     - 53.5
     - 0.100
   * - folded, as sized
     - ss_cold
     - 66.2 (load)
     - 0.73
     - 2.9
     - 0.155
   * -
     - ff_hot
     - 61.2 (ncascode)
     - 0.57
     - 1.1
     - 0.155
   * -
     - ss_hot
     - 60.3 (pcascode)
     - 0.63
     - 1.2
     - 0.155

The study was run on 2026-12-21 with the committed SG13G2 parameter file.
Only the folded cell carries its MIM capacitor across Rs, so its lag is the
compensated one, and the lags of the other two are their own.

At the full 0.2 V swing the study gives every variant less than 50 mV: the
cascoded cell -65 to -212 mV, the plain cell -73 to 21 mV and the folded cell
-4 to 0 mV. The cascoded pair fails because the pair and its cascode must
share the pair's VGS when the output common mode equals the input one, and
VGS - VDSAT of the pair is about 0.2 V at tt and 0.1 V at ff_hot, against
two VDSATs of margin plus the swing. Longer pairs do not help on this kit:
their reverse short-channel effect lowers VGS, and the plain cell's output
conductance stays 4 to 5 times over budget. The folded cell gives the pair
the room up to the load node, and its output stack of four devices closes at
1.08 V once the swing is cut to 0.1 V.

We therefore use the folded variant on SG13G2, and gadsize size picks it by
itself: it tries the cascoded cell first at each swing, cuts the swing in
20 mV steps while no variant closes, and stops at 0.1 V with the folded
cell. The price is 54 % more current and a fold node with a pole near
0.5 GHz, which carries the drains of a 64 um pair, an 88 um load and the
source of a 76 um PMOS cascode carrying about 27 uA. Its own lag is about
31 mrad at 10 MHz, and the 134.6 fF capacitor across Rs leads it away to
-0.2 to 1.8 mrad on the extracted cell, within the 4 mrad budget.

Layout
------

``layout/gm_cell.tcl`` draws the cell in Magic from the same parameter file,
with the kit's own device generators, and ``layout/build.tcl`` writes
``build/layout/KIT/gm_cell.gds``. The drawing procedures of each kit
(``kit::magic_mos``, ``magic_resistor``, ``magic_capacitor``, ``magic_tap``
and ``magic_finish``) live in ``layout/sky130.tcl`` and ``layout/sg13g2.tcl``,
which the build reads after the kit table. The kit table keeps the data:
generator names, layers, grid and rules.

Every matched group is drawn in common centroid between dummies, mirrored
about the centre line. From the centre outward, the NMOS row runs a pair
dummy on the axis, the pair in ABBA order (M2 inside, M1 outside), a second
pair dummy, the tap column, the NMOS cascode, and the tails between two tail
dummies with MT2 inside and MT1 outside. The PMOS row runs the loads in the
same order (MPL2 inside, MPL1 outside), a load dummy and the PMOS cascode.
Tails and loads are split into two units each. An odd finger count gives
units one finger apart, the larger one of MT1 on the left and of MT2 on the
right, which leaves the two centroids about one finger pitch apart. Dummies
have their gate, source and drain on vss or vdd and are dropped by LVS.

The degeneration resistor lies under the pair, and the tap columns move out
to clear it, so a long resistor widens the cell. The MIM capacitor sits over
the pair on the centre line. Its top plate joins the s1 track on the left and
its bottom plate the s2 track on the right, through via stacks placed clear of
the plate by the kit's MIM rules (``mim_*`` in the kit's Magic rules).

Four second-metal tracks run along the NMOS row (s1, d1, d2 and s2 from the
bottom) and three along the PMOS row (p1, out and p2), so each drain track has
one source neighbour. Each pair of tracks is widened to mirror images of each
other, so both cross the same strips. The dummy on the axis gives the inner
drain strips the same neighbours as the outer ones. Without it, the inner
units face each other and d1 carried 7.8 % more wiring than d2.

``layout/wiring KIT`` checks the built cell. It flattens the GDS, extracts it
with coupling in Magic, adds up the capacitance on each net and fails when the
larger of d1 and d2, or of p1 and p2, exceeds the smaller by more than 5 %.
s1 and s2 are printed only, because the two plates of the MIM capacitor differ.
With the committed sizes it gives:

======  ============  ============  ============
kit     d1, d2 (fF)   p1, p2 (fF)   s1, s2 (fF)
======  ============  ============  ============
sky130  10.06, 10.39  22.79, 23.10  18.00, 19.78
sg13g2  10.80, 11.03  39.48, 39.79  36.23, 36.13
======  ============  ============  ============

The SKY130 cell measures 65.6 x 19.8 um and the SG13G2 cell 194.9 x 18.9 um
(``make KIT=KIT layout wiring``, run on 2026-12-21). On SKY130 the 18.7 um
resistor under the pair sets the width.

The tracks run inside the narrowest finger of each row where they fit, which
takes 2.8 um on SKY130 and 2.4 um on SG13G2 for the four NMOS tracks. With
narrower fingers the tracks leave the row on the side away from the gate
contacts, below the NMOS row and above the PMOS row, and the strips are
extended to reach them. The generator stops with a message for an odd pair,
a tail or load of one finger, a width or length off the 5 nm grid, a gate
shorter than the kit's sizing draws, more fingers than its ``max_fingers``,
and a size that the kit's generator cannot draw, such as an rppd under
0.5 um on SG13G2. ``layout/build.tcl`` takes another parameter file and output folder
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
vbn with the tails, so each sink is placed just outside the outer tail dummy,
mirrored about the centre line. The PMOS row, the resistor, the capacitor,
the gate channel and the guard ring are as in the cascoded cell.

Across the pair the four second-metal tracks are p1, s1, s2 and p2 from the
bottom, so the two drain tracks are not neighbours. Both drain tracks run
the full width of the pair, and each rises on third metal to the p track of
its own side at the first place near the centre line that keeps clear of the
resistor's risers and the capacitor's via stacks. Beyond the tap columns,
each side's d and output tracks use the bottom and top rows.

The sized SG13G2 cell is wide mostly because its pair has 16 fingers at
L = 1 um and each pair dummy is as wide as a pair unit, and its loads and
PMOS cascodes have 22 and 19 fingers. Its drc, lvs and pex pass in
``signoff run signoff/if_biquad_sg13g2.toml``.

The redrawn cell was also built from copies of the parameter files with the
sizes that the next sizing run may give, and each copy passed drc, lvs and pex
in sign-off and the wiring check:

======  ============  ==========  ====================  =============  ==========
kit     rs (w x l)    cs          tails, loads          cell (um)      d1, d2 (fF)
======  ============  ==========  ====================  =============  ==========
sky130  1.41 x 18.9   5 x 5       4 and 8 fingers       55.5 x 19.8    10.43, 10.76
sky130  1.41 x 17     2 x 2       5 and 7 fingers       58.8 x 19.8    9.97, 10.30
sg13g2  2 x 40        14 x 14     13 and 22 fingers     208.7 x 19.9   12.11, 12.43
sg13g2  1 x 20        5 x 5       13 and 22 fingers     208.7 x 18.9   12.12, 12.44
======  ============  ==========  ====================  =============  ==========

The earlier runs below predate the common-centroid tails and loads.

Eleven more folded sets on SG13G2 passed drc, lvs and pex in sign-off. They
covered cascode lengths of 0.13 to 2 um, pairs of 2 to 16 fingers, sinks of
2 to 8 fingers, finger widths of 0.5 to 8 um and rppd from 0.5 x 1 um to
2 x 40 um, and both moves of the drain riser. The largest, a pair of
16 fingers of 8 um, gives a cell of 155.2 x 27.3 um. Two folded sets on
SKY130, the committed sizes with a sink of 4 x 3 um at L = 1 um and a set of
narrow fingers, passed the same checks there.

Cell bench
----------

``bench/gm.sp`` holds both outputs at the common mode and drives the inputs
about the same common mode. Its bias is the subcircuit ``gm_cell_bias``
(``bench/gm_cell_bias.spice``), built from replicas of the cell's devices
that ``bin/gadsize netlist`` writes from the parameter file into
``netlist/KIT/gm_cell_bench.spice`` together with that subcircuit. It draws
from a supply of its own, so that ``idd_ma`` is the cell's current alone.

* The common mode is a pair replica carrying the tail current with its
  source at an allowance above vss, so it follows the pair's VGS over the
  corners as the block's NMOS-replica reference will (design review R3).
* The tails are mirrored from a fixed 50 uA reference. An amplifier that
  acts at DC only holds the mirror's drain at the tails' VDS, which a pair
  replica at the common mode gives, so the mirror does not lose the 6 % of a
  plain one (F8). A cascode over the diode would do the same on SKY130, but
  at 1.08 V it has no room. A tail that draws more than it should now shows
  in ``idd_ma`` (F9).
* The PMOS cascode gate comes from a replica of load and cascode (F5). A few
  load fingers, with their gate on the diode node, sit over one or two
  cascode fingers connected as a diode, and the pair carries the load's
  current per finger. The load fingers then work in triode and the cascode
  fingers at several times the cascode's density, so vcp sits low enough to
  leave the loads their VDSAT and some room. gadsize picks the two finger
  counts so that the loads at rest and the PMOS cascodes with the outputs
  150 mV off the common mode keep about the same margin.
* The NMOS cascode gate sits ``vcn_offset`` above the common mode, 0.512 V on
  SKY130, which keeps the pair saturated well past the 200 mV of planned
  input swing (F4).
* A servo that acts at DC only stands in for the common-mode loop. It sets
  the load gate so that the holding sources carry no DC current, and it is
  clamped between 0 V and VDD.

The margins of devices inside the cell cannot be read from an extracted
netlist, whose devices are renumbered. The bench therefore reads them on
probes: devices sized like the cell's, driven through voltage-controlled
sources with copies of the cell's own terminal voltages (``s1``, ``d1``,
``p1`` and the ports), so that each probe sits at the operating point of the
device it copies.

Both benches check their operating point at rest before they measure
anything, because where gmin and source stepping both fail ngspice falls back
to a transient operating point, which can be wrong (with the tails off, for
one). The check reads the tail current on the pair's probe, the common mode
of the pair's sources against the source of the bias's pair replica (which
carries the tail current at the common mode), and the load gate's distance
from the nearer rail, and prints ``op_ok``. A bench whose operating point
lies outside a window measures nothing more. Every figure starts at a value
that fails its row (1e9 against a maximum, -1e9 against a minimum or a
band) and is set only from vectors that exist, so that a renamed probe or a
missing vector leaves the figure failing. After the check, the tail gate is
held at its servo's value (``Vhold`` and ``Rhold`` in ``gm_cell_bias``).

The windows below were chosen from ``signoff sim signoff/if_biquad_KIT.toml
gm lin --schematic`` on the committed netlists of both kits, at the five
corners and over 30 mismatch samples at tt.

.. list-table::
   :header-rows: 1

   * - reading
     - window
     - five corners, SKY130
     - five corners, SG13G2
     - 30 samples at tt, SKY130
     - 30 samples at tt, SG13G2
   * - op_tail_pct
     - within 15 %
     - -0.21 to -0.28
     - -0.24 to -0.47
     - -7.0 to 5.9
     - -4.0 to 3.6
   * - op_cm_mv
     - within 25 mV
     - -9.1 to -12.7
     - -3.1 to -6.8
     - -8.1 to -14.7
     - -3.9 to -6.3
   * - op_vcmc_room_mv
     - at least 100 mV
     - 428 to 820
     - 366 to 523
     - 733 to 738
     - 447 to 450

The tail window is wide because the probe is a device of its own. Its
mismatch moves the reading by 3.2 % (one sigma) on SKY130, and a 5 % window
would fail 3 of the 30 samples of gm_cell_gm_sigma. With the tails off, the
reading is -100 % and the sources' common mode sits more than 0.5 V above
the replica's.

``bench/lin.sp`` uses the same bias and check, with the load gate also moved
over to a fixed source at the servo's value once the operating point is
found, because the servo's loop stalls the transient on SG13G2. It drives 200 mV peak
differential at 1 MHz and reads HD3 from one period of the differential
output current by a discrete Fourier sum, after one period of settling. It then sweeps the
differential input from 0 to 1 V and reports the input at which VDS - VDSAT
of either pair device first falls below zero.

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - op_ok
     - 1 when the operating point at rest lies inside every window
   * - op_tail_pct, op_cm_mv, op_vcmc_room_mv
     - the readings of that check: tail current off its target, the pair's
       source common mode less the replica's source, and the load gate's
       distance from the nearer rail
   * - gm_us
     - Gm at 100 kHz, real part of i(outp) per differential volt
   * - gm_lag_mrad
     - phase lag of Gm at 10 MHz
   * - gout_us
     - differential output conductance at 100 kHz
   * - idd_ma
     - supply current of the cell, -i(vdd)
   * - tail_ua, tail_error_pct
     - tail current, read on the pair's probe at rest, and its distance from
       the 50 uA target in per cent
   * - pmos_rest_mv, pmos_swing_mv
     - least VDS - VDSAT of loads and PMOS cascodes at rest, and with the
       each output 150 mV up and down
   * - vcp_v
     - PMOS cascode gate from the bias replica
   * - pair_gm_us, pair_gmb_us, rs_kohm
     - the pair device's gm and gmb and the value of Rs, for the test that
       compares Gm with (gm/2)/(1 + N)
   * - hd3_db
     - HD3 of the output current at 200 mV peak differential input
   * - sat_in_mv
     - differential input at which a pair device leaves saturation, or
       1000 when none does over the sweep

Results
-------

The tables give each figure as gadsize predicts it
(``params/KIT/gm_cell.report``), as ngspice gives it for the schematic
netlist (``gadsize::bench`` at each corner), and on the extracted cell in
``signoff run`` (``spec/values.csv`` of its run folder). All come from the
committed parameter files, from runs of 2026-12-21 (``signoff run signoff/if_biquad_KIT.toml`` for the extracted figures).

.. list-table:: SKY130, cascoded (predicted / schematic / extracted)
   :header-rows: 1

   * - corner
     - Gm (uS)
     - output conductance (uS)
     - lag (mrad)
     - supply (mA)
   * - tt
     - 126.0 / 125.8 / 125.8
     - 0.165 / 0.168 / 0.168
     - 0.83 / 0.78 / 0.22
     - 0.100 / 0.100 / 0.100
   * - ss_hot
     - 109.5 / 109.5 / 109.1
     - 0.185 / 0.184 / 0.181
     - 0.17 / 0.04 / -0.66
     - 0.100 / 0.100 / 0.099
   * - ff_cold
     - 149.0 / 148.9 / 149.5
     - 0.167 / 0.176 / 0.179
     - 1.22 / 1.22 / 0.72
     - 0.100 / 0.100 / 0.101
   * - ss_cold
     - 149.6 / 149.4 / 148.9
     - 0.188 / 0.194 / 0.190
     - 1.22 / 1.19 / 0.90
     - 0.100 / 0.100 / 0.098
   * - ff_hot
     - 109.3 / 109.1 / 109.4
     - 0.203 / 0.205 / 0.209
     - 0.13 / 0.05 / -0.88
     - 0.100 / 0.100 / 0.101

.. list-table:: SG13G2, folded (predicted / schematic / extracted)
   :header-rows: 1

   * - corner
     - Gm (uS)
     - output conductance (uS)
     - lag (mrad)
     - supply (mA)
   * - tt
     - 126.0 / 125.4 / 125.4
     - 0.555 / 0.555 / 0.555
     - 1.44 / 1.89 / 0.72
     - 0.155 / 0.153 / 0.153
   * - ss_hot
     - 110.0 / 109.5 / 109.5
     - 0.632 / 0.625 / 0.625
     - 1.15 / 1.81 / 1.04
     - 0.155 / 0.153 / 0.153
   * - ff_cold
     - 146.8 / 146.3 / 146.3
     - 0.536 / 0.538 / 0.538
     - 1.30 / 1.43 / -0.19
     - 0.155 / 0.153 / 0.153
   * - ss_cold
     - 144.1 / 143.5 / 143.5
     - 0.734 / 0.734 / 0.734
     - 2.89 / 3.17 / 1.76
     - 0.155 / 0.153 / 0.153
   * - ff_hot
     - 110.8 / 110.4 / 110.4
     - 0.570 / 0.567 / 0.567
     - 1.13 / 1.80 / 0.63
     - 0.155 / 0.153 / 0.153

The lag now meets 4 mrad at every corner of both kits on the extracted cell.
On SKY130 extraction leads the phase by 0.3 to 0.9 mrad against the
schematic, because the wide resistor and the MIM add capacitance on the
source nodes, and the smallest MIM already leads a little too far, so three
corners read a small lead. On SG13G2 the capacitor takes the folded cell's
lag from 26 to 38 mrad to -0.2 to 1.8 mrad. The spread over the corners is
1.8 mrad on SKY130 and 2.0 mrad on SG13G2, because the capacitor's lead
follows Rs Cs, which moves with the resistor and capacitor corners. The
model's figures come from tables of two-finger devices, whose shared drain
gives the junction of a drawn device. With single-finger tables the model
read the SG13G2 lag 19 % high and sized the capacitor 15 % too large.

.. list-table:: Linearity and margins on the extracted cell (SKY130 / SG13G2)
   :header-rows: 1

   * - corner
     - HD3 at 200 mV (dB)
     - pair leaves saturation at (mV)
     - PMOS margin at rest (mV)
     - PMOS margin, outputs 150 mV off (mV)
     - tail current off target (%)
   * - tt
     - -44.7 / -40.6
     - 465 / 295
     - 84.7 / 74.4
     - 82.6 / 72.8
     - 0.26 / 0.35
   * - ss_hot
     - -46.7 / -44.0
     - 395 / 305
     - 92.6 / 76.2
     - 74.8 / -10.6
     - 0.49 / 0.47
   * - ff_cold
     - -41.8 / -34.8
     - 575 / 290
     - 74.2 / 71.5
     - 72.4 / 70.3
     - 1.28 / 0.24
   * - ss_cold
     - -41.1 / -35.7
     - 555 / 270
     - 73.8 / 69.0
     - 71.2 / 13.5
     - 0.77 / 0.33
   * - ff_hot
     - -47.4 / -43.8
     - 415 / 300
     - 88.2 / 74.0
     - 85.4 / 72.1
     - 1.05 / 0.42

SKY130 meets every row. Its NMOS cascode gate sits 0.51 V above the common
mode, and the pair stays saturated to at least 395 mV of differential input.
HD3 is worst at the cold corners, where the pair's higher gm/ID leaves it
less linear at the same N. SG13G2 misses two rows, which stand in
``signoff/pending``. Its stack closes only for a 0.1 V swing at 1.08 V, so
200 mV of input is twice what it was sized for, and HD3 reaches -34.8 dB at
ff_cold. With each output 150 mV off the common mode the PMOS cascode leaves
saturation at ss_hot. The tail error of the extracted SKY130 cell (up to 1.3 %) is
larger than the schematic's (0.3 %), because the extracted tails carry the
drawn diffusion areas and the mirror's replica does not.

The rows of the project's configurations hold Gm within the span that each
kit's sized bank can absorb with fcal 2 to 29 at every corner (107.2 to
150.1 uS on SKY130, 108.7 to 146.6 uS on SG13G2, see Gm window below), the output conductance at or below 1.1 uS (this cell's share of 25 %
of Gmf/Q over the 2.8 Gmf on the bandpass node), the supply current at or
below 0.11 mA on SKY130 and 0.17 mA on SG13G2 (a Gmf cell's share of the
1 mA block once the common-mode loops and bias take 0.15 mA, over about five
Gmf of cells), the lag at or below 4 mrad, HD3 at or below -40 dB, the
saturation input at or above 200 mV, both PMOS margins at or above 50 mV and
the tail current within 2 % of 50 uA. A goal holds Gm at tt within 5 % of
126 uS on both kits. Sign-off reports an area of 1322.1 um² for the SKY130
cell and 3717.9 um² for the SG13G2 cell (``gm_cell.area_um2``, same runs).

Gm window
---------

With w0 = Gmf/Cint and Cint half the side capacitance of a node, the bank
sets which Gmf the calibration can bring to 10 MHz. The side capacitance is
the bank plus the cells, the wiring and the load on the node, and gadsize's
node model of the biquad sizing gives it at every corner and fcal code
(200 fF of load, as the calibration runs). The table gives the Gmf that
puts f0 on 10 MHz at codes 2 and 29 for the committed banks of commit
068ae73, with the model's other cells corrected by their own benches.

.. list-table:: Gmf held by fcal 2 to 29 (uS)
   :header-rows: 1

   * - corner
     - SKY130
     - SG13G2
   * - tt
     - 98.3 to 168.0
     - 100.9 to 160.7
   * - ss_hot
     - 107.0 to 187.2
     - 108.0 to 174.9
   * - ff_cold
     - 90.1 to 150.1
     - 94.0 to 146.6
   * - ss_cold
     - 91.3 to 150.4
     - 95.0 to 147.2
   * - ff_hot
     - 106.2 to 187.0
     - 107.7 to 174.8

One window must serve every corner, so gm_cell_gm takes the narrowest ends:
ss_hot's code 2 and ff_cold's code 29. An earlier bank (commit 0ef7aa8 on
SKY130, 59bcee3 on SG13G2) gave lower ends of 107.2 and 108.7 uS, and the
rows keep those, since a limit is never loosened. The extracted cell reads
109.1 to 149.5 uS on SKY130 and 109.5 to 146.3 uS on SG13G2 (``signoff sim
-j 2 --samples 0`` of the gm bench at every corner, commit 342f1fa), so it
sits within 2 % of both ends, where the calibration needs codes 3 and 28 to
29. The model does not yet hold the node capacitance that the assembled
filter showed over it (design review G3), which would move the whole window
up by 4.5 to 7 %.

Mismatch
--------

Q is set by a difference, Q = Gmf/(Gmh - Gmq) with Gmh = 3 Gmf/Q, so the
relative spread of Q is about sqrt(sf² + 9 sh² + 4 sq²), where sf, sh and sq
are the relative sigmas of the three Gm. With equal spreads s in all three
cells this is 3.7 s. The specification holds Q(16) between 9 and 11 over 30
samples at tt, and 30 samples reach about 2.5 sigma. Keeping three sigma of
Q at 6.7 % leaves 3.3 % of the ±10 % window for the error of centring Q, so
the row gm_cell_gm_sigma limits sigma(Gm)/Gm of the Gmf-sized cell to 0.6 %.
The smaller Gmh and Gmq cells must be built from units no smaller than this
cell's, or the budget shrinks.

Sign-off's 30 samples at tt give 0.44 % on SKY130, with Rs drawn 1.41 um
wide, and 0.31 % on SG13G2. The cell of the first sizing, whose Rs was
0.69 um wide, gives 0.81 % on the same bench (extracted, see below).

Before and after the repairs
----------------------------

The cell of the first sizing (commit 278b4e9) was run on the same benches,
with its own PMOS cascode bias (vcp a fixed offset below the load gate) in
place of the replica, through ``signoff sim`` on its extracted netlist (the
SKY130 HD3 and saturation input on its schematic). The table gives the worst
corner of each figure, the repaired cell's from the sign-off runs above.

.. list-table:: Worst corner, before / after
   :header-rows: 1

   * - figure
     - SKY130
     - SG13G2
   * - lag at 10 MHz (mrad)
     - 4.02 (ss_hot) / 0.90 (ss_cold)
     - 38.1 (ff_hot) / 1.76 (ss_cold)
   * - HD3 at 200 mV (dB)
     - -41.3 (ss_cold) / -41.1 (ss_cold)
     - -33.8 (ff_cold) / -34.8 (ff_cold)
   * - pair leaves saturation at (mV)
     - 395 (ss_hot) / 395 (ss_hot)
     - 255 (ss_cold) / 270 (ss_cold)
   * - PMOS margin, each output 150 mV off (mV)
     - 19.2 (ss_cold) / 71.2 (ss_cold)
     - -19.5 (ss_cold) / -10.6 (ss_hot)
   * - sigma(Gm)/Gm, 30 samples at tt
     - 0.81 % / 0.44 %
     - 0.27 % / 0.31 %

The NMOS cascode gate of the first SKY130 sizing was already 0.514 V above
the common mode, so its HD3 and saturation input hardly move. The replica
bias gives the SKY130 PMOS cascodes their room back, and the wider Rs
halves the spread of Gm.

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
