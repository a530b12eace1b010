gadsize
=======

gadsize sizes the transconductors of the IF filter from gm/ID tables of each
kit's core devices. It is a Tcl package (``gadsize/``) with a command line,
``bin/gadsize``. Today it builds the tables, sizes ``gm_cell``, and sizes the
filter's other cells around it (``doc/if_biquad_sizing.rst``); the xschem
step and the CACE datasheet follow.

.. list-table::
   :header-rows: 1

   * - command
     - does
   * - ``gadsize lut KIT``
     - ngspice sweeps of the kit's NMOS and PMOS into ``build/lut/KIT/``
       (see ``doc/gm_id_tables.rst``)
   * - ``gadsize size KIT``
     - sizes gm_cell for ``spec/gm_cell.tcl`` and writes
       ``build/params/KIT/gm_cell.tcl`` and ``gm_cell.report``
   * - ``gadsize size spec/if_biquad.tcl KIT``
     - sizes gm_unit, gmg, gmq_tune, gmg_tune and bank around the Gmf cell
       and writes their parameter files and ``if_biquad.report``
   * - ``gadsize support spec/if_biquad.tcl KIT``
     - sizes the common-mode loops, the common-mode reference and the bias
       around the filter's sized cells and writes their parameter files
       and reports (``doc/cm_loop.rst``, ``doc/bias.rst``); the cells that
       a kit does not close yet are named with their reason in
       ``kits/KIT.tcl``
   * - ``gadsize netlist KIT CELL``
     - netlists the cell's schematic with xschem for the kit
   * - ``gadsize bench KIT CELL``
     - runs ``bench/gm.sp`` on a schematic netlist at tt

``make`` runs the tables and the sizing for SKY130 and prints the report,
then netlists, lays out and simulates the cell. ``make KIT=sg13g2`` does the
same on SG13G2, and ``make views`` copies the built parameter files and
netlists over the committed ones.

Model of the cell
-----------------

The model follows the cell bench, so that ngspice can check it. The common
mode is a diode-connected replica of the pair at the tail current with its
source at an allowance, the outputs are held at the common mode, the NMOS
cascode gate sits vcn_offset above it, the load gate is set so that the
loads carry their current, and the PMOS cascode gate vcp comes from the bias
replica. The replica is replica_load fingers of the load, their gate on the
diode node, over replica_cascode fingers of the PMOS cascode connected as a
diode, carrying the load's current per finger. The model solves it by
bisection on the VDS of the load fingers, which work in triode: the
cascode's VSG at that VDS gives vcp, and vcp must let the load fingers carry
their current.
At each corner of the specification the model solves the rest point by fixed
point: the pair's source follows its VGS with the body effect, the NMOS
cascode's source follows its gate, and the PMOS node between load and
cascode follows the cascode's VSG. In the folded variant the tail and sink
share vbn and split the current per side by their VDS.

Every device operating point comes from ``gadsize::lut::op`` at the device's
own current per um, VDS and VSB, for one finger of the table width, scaled by
the finger count. The tables are made from two-finger devices with a shared
drain, so a finger's drain junction is that of a drawn device. A device that cannot carry its current at any VGS of the
table, which happens while the bias search squeezes it into triode, is given
the top of the VGS axis and a VDSAT of 1 V, so its margin reads about -1 V.

The small-signal figures are worked out at rest.

* Gm solves the source node with 2/Rs and twice the MIM capacitor across Rs
  to ground (the middle of Rs is a virtual ground for a differential
  signal), the tail's gds, the pair's gds, gmb and cgs, and the source-side
  capacitance. The source side of the cascode that takes the pair's drain
  current is its cgs and its junction, taken as its drain capacitance less
  the drain-gate part. The pair's drain current,
  less its gate-drain current, is then shared at the drain node between the
  device that takes it (the NMOS cascode, or in the folded cell the PMOS
  cascode) and the rest of the node's conductance and capacitance. At low
  frequency this is (gm/2)/(1 + (gm + gmb + gds) Rs/2) times that share,
  which is 0.95 in the SG13G2 folded cell at tt because its loads have a low
  output resistance.
* The lag is the phase of that Gm at 10 MHz, and the non-dominant pole is
  the drain node's conductance over its capacitance.
* The output conductance is that of the two cascoded stacks on each output,
  halved for the differential convention.
* The supply current is twice the current per side.

Each corner is checked at rest and at four peaks of the swing: the inputs
and the outputs each up or down by half the peak differential swing, with the
pair current moved by Gm times the swing and, in the folded cell, the PMOS
cascode current moved the other way. The loads and PMOS cascodes are also
checked with each output moved by half the spec's output_swing (150 mV up
and down),
or by the swing where that has been cut. The margin of a device is the least
VDS - VDSAT over these points.

Search
------

The search first lists candidates and then completes them in order.

1. Candidates. The pair is sized at tt for each N from the spec's range in
   steps of 0.25 at each table length, and the cascode that takes its drain
   current for gm/ID from 8 to 22 at each length up to 1 um. The other
   cascode and the lengths of tails, loads and sinks are listed from the kit
   table. Every combination is estimated at tt at a guessed bias and dropped
   when its N falls outside the spec's range, when its output conductance
   exceeds the budget, or when the stack cannot close at some corner in
   closed form (with tails, loads and sinks at the highest gm/ID the layout
   draws). The closed form also gives a slack in volts.
2. Order. Candidates whose slack is within 15 mV of the best (or 0.1 V or
   more) come first, ranked by their lag at tt, and the rest follow by their
   slack, because a tight kit closes only near the best slack.
3. Completion. Tails, loads and sinks get the lowest gm/ID on a grid from 6
   to 20 that leaves every device the margin plus the spec's reserve at every
   corner, found by halving the grid, because their noise and mismatch fall
   with gm/ID. Each step sets the bias for the largest least margin: the
   NMOS cascode gate shares the room of the devices above and below its
   source, and the allowance that of the tails against the PMOS stack. The
   bias replica's finger counts are chosen before and after these rounds:
   a higher ratio of load to cascode fingers lowers vcp, so a bisection on
   the ratio balances the loads at rest against the PMOS cascodes at the
   output swing, as far as the loads keep the margin and reserve. Rs is then
   solved for the Gm target at tt and put on a 10 nm grid of the resistor's
   length, and the MIM square across it is sized by bisection so that the
   middle of the lag's spread over the corners sits at half of lag_max, or
   kept at the kit's smallest where even that leads further.
4. Check. A completed design must hold the margin, the output conductance at
   every corner, N, and Gm within 1 % of the target at tt.

The cascoded variant is tried first, because it takes less current. Where
neither variant closes, the swing is cut in steps of 20 mV, or at once by the
closed form's shortfall, down to the spec's swing_min. When nothing closes
there, ``gadsize size`` stops with the reason and writes nothing. Both files
are written as ``.partial`` files first and renamed together.

The report gives each figure beside its target at tt and at its worst
corner, then every corner's figures and margins, and the devices at tt. The
parameter file records the swing that the design was sized for, so that the
tests evaluate it there.

Run time
--------

Sizing took 41 s on SKY130 and 2 minutes 19 s on SG13G2 on this machine
(``bin/gadsize size KIT``, run on 2026-12-21 with both kits at once, one
core each). SG13G2 spends most of it stepping the swing down from 0.2 V and
completing the folded candidates that miss above 0.1 V.
