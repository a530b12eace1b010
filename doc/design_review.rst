Design review
=============

The plan of the IF filter went through a design review before any design work,
by reading and hand calculation against the locked specification. Each finding
below gives the failing case, its severity, the fix taken into the plan and
the test or run that covers it. A finding whose part is not built yet names
the part that will bring its test, and its specification rows stay in
``signoff/pending`` until then.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Gm of the lateral pair taken as gm/(1 + gm R), which counts i1 - i2.
       Gmf comes out at half its value and f0 at 5 MHz.
     - critical
     - gadsize size predicts Gm = (gm/2)/(1 + (gm + gmb + gds) Rs/2), times
       the share of the drain current that reaches the output, and solves Rs
       from it.
     - ``tests/size.test`` size-bench-KIT-CORNER simulates the sized cell of
       both kits in ngspice at tt and ss_cold and holds Gm within 5 % of
       gadsize's prediction (within 0.3 % in the last run).
       size-gm-degenerated holds the formula to a hand calculation, and
       ``tests/bench.test`` gm-target-r1 runs a cell sized by the first
       formula, which must miss 126 uS. In sign-off the ``gm`` bench measures
       Gm on the extracted cell at every corner, and a goal holds it within
       5 % of 126 uS at tt on both kits (125.8 and 126.2 uS).
   * - R2
     - Uncascoded pairs add Gm/A per drain, and 473 uS/A of extra damping
       drops Q(16) to 7.3 at A = 100.
     - critical
     - The pair's drain current reaches the output through a cascode on both
       kits: the cascoded cell on SKY130, and the folded cell on SG13G2,
       chosen by ``doc/studies/sg13g2_variants.tcl`` at ss_cold, ff_hot and
       ss_hot. gadsize predicts the output conductance at every corner and
       fails a design over the budget.
     - size-bench-KIT-CORNER holds the simulated output conductance within
       5 % of gadsize's at tt and ss_cold on both kits (within 3 % in the
       last run). The row gm_cell_gout holds the extracted cell at or below
       1.1 uS at every corner (at most 0.215 uS on SKY130 and 0.737 uS on
       SG13G2). The node's conductance and q_bw come with the filter.
   * - R3
     - A VDD divider puts the node common mode at 0.495 V on SG13G2 at
       ss_cold, which leaves the tails in triode.
     - critical
     - The cell bench takes its common mode from a replica of the pair over
       an allowance, as the block's reference will. The gm/ID tables cover ss
       and ff at -40 and 85 C, and gadsize checks VDS - VDSAT of every device
       at every corner at the peak of the swing, cutting the swing on
       SG13G2 (0.1 V) before it gives up.
     - size-stack-design-past-KIT and -inside-KIT move the NMOS cascode gate
       of each sized cell until its least margin is 49 and 51 mV, which must
       fail and pass the stack check. size-stack-past and -inside do the
       same on margins given directly. gadsize's least margin is 65.1 mV on
       SKY130 (tail at ss_hot) and 60.4 mV on SG13G2 (NMOS cascode at
       ff_hot). The op bench's margins and cm_err come with the filter.
   * - R4
     - Switched series degeneration makes 1/Gm linear in the code, and the
       gain then drifts by ±1.2 dB over the Q word.
     - major
     - Gmq and Gmg step linearly in Gm by steering binary-weighted current
       fractions.
     - Not covered yet. The gain and Q prediction test comes with
       ``gadsize size`` of the tuned cells, then gain per code in the ac
       bench.
   * - R5
     - Sized with the ideal equation, Q(0) = 8.26 and Q(16) = 11.3 at tt,
       because of excess phase and the load on the bandpass node.
     - major
     - gadsize predicts Q from output conductance, excess phase and both
       node capacitances, and centres Q(16) on 10.
     - Partly. gadsize size predicts the lag of each cell, and
       size-lag-KIT holds it within 30 % of ngspice at tt (2 % on SKY130,
       19 % high on SG13G2 in the last run). The Q prediction test against
       an ideal biquad deck comes with the biquad sizing, q_low and q_bw
       with the ac bench.
   * - R6
     - Single NMOS bank switches leak about 0.66 uS per node when off at
       ff_hot on SG13G2.
     - major
     - T-switches, and their off conductance in the node budget.
     - Not covered yet. Comes with the capacitor bank and its ac run at
       ff_hot.
   * - R7
     - A poly refresh resistor of 10 MOhm is an RC line with about 1 uS of
       input conductance at 10 MHz, which the lumped model hides.
     - major
     - MOS pseudo-resistors or a differential difference pair for sensing.
     - Not covered yet. Comes with the common-mode loop, as an ac run of a
       ladder model against the lumped one.
   * - R8
     - The ±25 % bank reaches only 1.126 of nominal at ff_cold on SKY130, so
       f0 is 10.69 MHz.
     - major
     - The bank is sized from the kits' corner spreads with margin.
     - Not covered yet. Comes with the capacitor bank (a gadsize check that
       no corner needs code 0 or 31) and the f0 row.
   * - R9
     - Widening only the Gmq pair moves Q to 10.9 to 11.2, and a fault
       without a build step reuses the old layout.
     - major
     - The fault doubles every device of Gmq in the committed parameters
       and rebuilds netlist and layout without re-sizing.
     - Not covered yet. Comes with the Gmq cell, as the fault entry
       q_tuning_widened on both kits.
   * - R10
     - The CI time was not shown to fit 60 minutes on 2 cores.
     - major
     - One operating point and a narrow sweep per code, budgets by counts,
       solve time measured on the first extracted netlist.
     - Not covered yet. Comes with the ac bench, as a timed run of both kits
       on 2 cores recorded in ``doc/``.
   * - R11
     - The swing of 0.5 V peak drives the tails below 0 V at ss_cold.
     - major
     - Swing from the stack at ss_cold (0.33 V peak on SKY130, 0.26 V on
       SG13G2), and the stretch row printed with its best figure.
     - Not covered yet. Comes with the dr bench at ss_cold and the op bench's
       headroom figure.
   * - R12
     - The calibrated fcal code existed only inside the ac bench.
     - minor
     - One included search block runs first in every bench.
     - Not covered yet. Comes with the calibration block and its test on the
       ideal deck.
   * - R13
     - Supply current, cm_err and q_agree printed as signed numbers.
     - minor
     - Print -i(vdd) and magnitudes.
     - The ``gm`` bench prints idd_ma from -i(Vdd), and
       ``tests/bench.test`` gm-supply-positive checks its sign. cm_err and
       q_agree come with the op and ac benches.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - Splitting one drain between a straight and a crossed cascode puts
       2a(1-a) gds between the outputs, about 2 uS at code 16, so damping is
       no longer linear in the code and gain reaches about 24.6 dB at code
       31.
     - major
     - Each binary-weighted segment of a tuned pair gets its own drain, with
       its own straight and crossed cascode, one of them on at a time.
     - The case holds. ``doc/studies/split_cascode.tcl`` splits each NMOS
       cascode of the SKY130 gm_cell (tt, schematic) into a straight and a
       crossed part: the differential output conductance is 0.13 uS at
       a = 1, 3.5 uS at a = 0.75 and 4.5 uS at a = 0.5, which is 2a(1-a) gds
       with the cascode's gds of about 9 uS. The tuned cells are not built
       yet, and will bring a run of the output conductance at codes 0, 16
       and 31.
   * - S2
     - No bench excites the common mode, so a ringing or unstable
       common-mode loop at ff_cold can pass every row.
     - major
     - The ring bench also injects a common-mode current step into each
       node at the lowest and highest fcal codes, and stable is 1 only when
       both common modes settle as well.
     - Not built yet. Comes with the common-mode loop and the ring bench.
   * - S3
     - Q is read only with 200 fF on the outputs, but a lighter load leaves
       the bandpass node smaller than the lowpass node and lowers Q by
       about 3 %.
     - major
     - Match the lowpass capacitor to half the largest load, and measure
       mid-code Q at no load and at 200 fF, reporting the reading furthest
       from 10.
     - Not built yet. Comes with the ac bench, as two load cases of
       q_bw_mid and q_phase_mid.

Findings of the review of the first cell
----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - F1
     - The SKY130 bank of 0.62 to 1.27 leaves f0 at 10.50 to 10.53 MHz at
       ss_cold and ff_cold.
     - major
     - gadsize sizes the bank from the kits' R and C spreads at every corner.
     - Not covered yet. Comes with the capacitor bank and the biquad step of
       gadsize.
   * - F2
     - A cascoded SG13G2 cell has its cascode in triode at ff_hot, and its
       output conductance spoils Q and gain there and at ss_hot.
     - critical
     - The variants are judged at ff_hot, ss_hot and ss_cold.
     - ``doc/studies/sg13g2_variants.tcl`` at those three corners (see
       ``doc/gm_cell.rst``): the cascoded cell keeps -24 to -70 mV and the
       cell without NMOS cascode 12 to 21 mV of margin at 0.1 V of swing,
       the folded cell 61 mV. The folded cell's output conductance is at
       most 0.737 uS at every corner on the extracted cell. Its lag of 26
       to 38 mrad is far over budget, so it is not yet fit for Gmf1 and
       Gmf2.
   * - F3
     - The lag of gm_cell is 4.8 to 6.9 mrad against 4 mrad.
     - major
     - A capacitor across Rs, sized by gadsize.
     - Partly. gadsize's sizing of the SKY130 cell (pair at 0.35 um, a
       one-finger NMOS cascode) brings the extracted lag to 3.3 to 3.98 mrad
       at every corner without that capacitor (stretch row gm_cell_lag).
       SG13G2 is at 26 to 38 mrad. The capacitor and the binding row come
       with the repairs of the first cell.
   * - F4
     - The pair leaves saturation at 160 mV of input, and HD3 is -29.5 dB at
       300 mV.
     - major
     - The NMOS cascode gate about 0.45 V above the common mode, and the
       budget's spare current spent on Gmf linearity.
     - Partly. gadsize checks every device at the peak of the swing, and the
       sized SKY130 cell has its NMOS cascode gate 0.514 V above the common
       mode. HD3 and the input at which the pair leaves saturation come
       with the repairs of the first cell.
   * - F5
     - The PMOS gates have almost no room at 1.62 V and -40 C.
     - major
     - A replica bias for the PMOS cascode gate, and the stack check on the
       output swing.
     - Partly. gadsize's stack check includes the output swing at every
       corner (least PMOS margin 66 mV, the cascode at ss_cold on SKY130).
       The replica bias and its margins in ngspice come with the repairs of
       the first cell.
   * - F6
     - Resistor mismatch leaves Q(16) only just inside its window over 30
       samples.
     - major
     - Rs at 1.41 um or from series units, and the tuned segments sized for
       a positive MSB step at 3 sigma.
     - Not covered yet. Comes with the repairs of the first cell and the
       tuned cells.
   * - F7
     - Loads and tails are 22 um apart without dummies.
     - minor
     - Loads and tails in common centroid with dummies.
     - Not covered yet. Comes with the repairs of the first cell.
   * - F8
     - A plain tail mirror gives 94 uA where 100 uA is meant.
     - minor
     - A VDS-matched replica in the bias block.
     - Not covered yet. Comes with the bias block.
   * - F9
     - The cell bench's supply current is its own set point.
     - minor
     - A mirror at a fixed reference current in the cell bench.
     - Not covered yet. The bench still sets the current per side with a
       servo, so gm_cell_idd measures the set point (0.100 and 0.155 mA).

