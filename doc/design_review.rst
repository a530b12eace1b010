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
     - Gm = (gm/2)/(1 + N) with N = gm Rs/2 in the hand calculation that sized
       ``params/sky130/gm_cell.tcl``, with gm + gmb at the source because
       the body sits at vss.
     - ``tests/bench.test`` gm-target-sky130: the schematic of gm_cell in
       ngspice at tt against 126 uS within 5 % (126.1 uS in ``make test``).
       gm-target-r1 runs a cell whose Rs follows the first formula and must
       fail the same test (97.6 uS). In sign-off, the ``gm`` bench measures
       Gm on the extracted cell at every corner, and a goal holds it within
       5 % of 126 uS at tt.
   * - R2
     - Uncascoded pairs add Gm/A per drain, and 473 uS/A of extra damping
       drops Q(16) to 7.3 at A = 100.
     - critical
     - The pair carries NMOS cascodes and the loads are cascoded PMOS
       sources on SKY130. SG13G2 compares the variants at ss_cold.
     - The ``gm`` bench measures the differential output conductance of the
       extracted cell at every corner, and the project's row gm_cell_gout
       holds it at or below 1.1 uS, the cell's share of 25 % of Gmf/Q (worst
       0.23 uS at ss_hot). The predicted conductance against ngspice and q_bw
       at every corner come with gadsize's sizing step and the ac bench.
   * - R3
     - A VDD divider puts the node common mode at 0.495 V on SG13G2 at
       ss_cold, which leaves the tails in triode.
     - critical
     - Common-mode reference from an NMOS replica. The gm/ID tables cover ss
       and ff at -40 and 85 C, and gadsize checks VDS - VDSAT of every device
       at every corner.
     - Not covered yet. The stack check test comes with ``gadsize size``, the
       margin and cm_err rows with the op bench.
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
     - Partly. The ``gm`` bench prints the phase lag of Gm at 10 MHz on the
       extracted cell (stretch row gm_cell_lag), which misses the plan's
       4 mrad at every corner (4.8 to 6.9 mrad). The Q prediction test
       against an ideal biquad deck comes with the biquad sizing, q_low and
       q_bw with the ac bench.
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
