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
       gadsize's prediction. size-gm-degenerated holds the formula to a hand
       calculation, and ``tests/bench.test`` gm-formula-sky130 holds the
       simulated Gm within 5 % of (gm/2)/(1 + (gm + gmb) Rs/2) from the same
       run's operating point (0.2 % apart), where gm-formula-r1 shows that
       the first formula misses by a factor of 2. In sign-off the ``gm``
       bench measures Gm on the extracted cell at every corner, and a goal
       holds it within 5 % of 126 uS at tt on both kits (125.8 and
       125.4 uS in the sign-off runs of 2026-12-21, and the same in
       ``signoff sim`` of the gm bench at commit 342f1fa).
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
       5 % of gadsize's at tt and ss_cold on both kits. The row
       gm_cell_gout holds the extracted cell at or below 1.1 uS at every
       corner (at most 0.209 uS on SKY130 and 0.734 uS on SG13G2, same
       runs). The node's conductance and q_bw come with the filter.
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
       of each sized cell until its least margin is just under and just
       over 50 mV, which must fail and pass the stack check. size-stack-past
       and -inside do the same on margins given directly. gadsize's least
       margin is 70.7 mV on SKY130 and 60.3 mV on SG13G2 (the PMOS cascode
       at ss_hot on both, ``params/KIT/gm_cell.report`` of commit
       a785de6). The block's reference ``cm_ref`` is a diode copy of the
       Gmf pair on an allowance resistor (``doc/bias.rst``), and the bias
       bench reads every tail under its pair at vcm: on SKY130 the row
       bias_tail_margin keeps 124 mV at worst (ss_cold, ``signoff sim`` on
       the schematic, sizing of commit c4fc4cb). gadsize checks the bias
       stack at every corner and does not close it on SG13G2 (31 mV on the
       tails at ss_cold), which ``tests/misses`` lists. The op bench's
       cm_err comes with the filter.
   * - R4
     - Switched series degeneration makes 1/Gm linear in the code, and the
       gain then drifts by ±1.2 dB over the Q word.
     - major
     - Gmq and Gmg step linearly in Gm by steering binary-weighted current
       fractions.
     - The tuned cells gmq_tune and gmg_tune steer segments of 1 to 16
       units between the outputs (``doc/if_biquad_sizing.rst``). gadsize
       predicts gain and Q at all 32 codes at every corner (at tt 21.98 to
       22.00 dB over the codes on SKY130 and 21.96 to 21.99 dB on SG13G2,
       ``params/KIT/if_biquad.report`` of commits 0ef7aa8 and 59bcee3). ``tests/biquad.test``
       biquad-tuned-KIT holds the cell bench's Gm at codes 0, 16 and 31
       within 5 % of the prediction, and the rows tune_q_inl and
       tune_g_inl hold the extracted cells within half an LSB of a straight
       line at every corner. Gain per code on the filter comes with the ac
       bench.
   * - R5
     - Sized with the ideal equation, Q(0) = 8.26 and Q(16) = 11.3 at tt,
       because of excess phase and the load on the bandpass node.
     - major
     - gadsize predicts Q from output conductance, excess phase and both
       node capacitances, and centres Q(16) on 10.
     - Partly. gadsize size predicts the lag of each cell, and
       size-lag-KIT holds it within 30 % of ngspice at tt. The biquad step
       predicts Q from every cell's output conductance and lag and both
       node capacitances, and centres Q(16) and Q(0) on 10 and 7.
       ``tests/biquad.test`` biquad-delay-deck holds the predicted Q within
       2 % of ngspice on a fully differential deck with 80 ps in each
       resonator integrator and unequal nodes (it agrees to 1e-5), and
       biquad-delay-matters holds both readings of that deck with and
       without the delays, where ngspice gives Q = 10.66 and 9.63 (11 %
       apart, run at commit 4765ddc). q_low and q_bw come with the ac bench.
   * - R6
     - Single NMOS bank switches leak about 0.66 uS per node when off at
       ff_hot on SG13G2.
     - major
     - T-switches, and their off conductance in the node budget.
     - The bank (``doc/bank.rst``) switches each branch with a T-switch,
       and gadsize counts each off branch's conductance and junction in the
       node model. The bank bench prints the conductance of one side with
       every switch off on the extracted cell, and the row bank_goff holds
       it at or under 0.05 uS at every corner. q_bw at ff_hot comes with the
       ac bench.
   * - R7
     - A poly refresh resistor of 10 MOhm is an RC line with about 1 uS of
       input conductance at 10 MHz, which the lumped model hides.
     - major
     - MOS pseudo-resistors or a differential difference pair for sensing.
     - The loop senses through a differential difference pair, so no
       resistor touches the node (``doc/cm_loop.rst``). ``tests/refresh.test``
       runs a 50-section ladder of 10 MOhm and 350 fF against the lumped
       model at 10 MHz: 1.037 uS against the hand figure of 1.049 uS, and
       0.1 uS lumped. The loop bench reads the sensing's differential
       conductance, and the row cm_loop_sense holds it at or under
       0.05 uS (at most 0.003 uS on the extracted SKY130 cell,
       ``signoff sim`` of the sizing in ``doc/cm_loop.rst``).
   * - R8
     - The ±25 % bank reaches only 1.126 of nominal at ff_cold on SKY130, so
       f0 is 10.69 MHz.
     - major
     - The bank is sized from the kits' corner spreads with margin.
     - gadsize sizes the bank from the capacitance each corner needs, so
       that in its node model codes 2 to 29 cover every corner (SKY130
       ss_cold at code 29 and ff_cold at 28, SG13G2 ff_cold at 29, the
       sizing reports of commits 0ef7aa8 and 59bcee3), and fails a design
       where a corner needs code 0 or 31.
       ``tests/biquad.test`` biquad-bank-past-top, -inside-top, -past-bottom
       and -inside-bottom check that rule one step either side of each end,
       and biquad-check-code-31 and -code-0 the sizing's own check. The f0
       row comes with the ac bench.
   * - R9
     - Widening only the Gmq pair moves Q to 10.9 to 11.2, and a fault
       without a build step reuses the old layout.
     - major
     - The fault doubles every device of Gmq in the committed parameters
       and rebuilds netlist and layout without re-sizing.
     - Partly. ``tests/faults/q_tuning_widened.patch`` and
       ``q_pair_widened.patch`` come with the Gmq cells, and
       ``doc/if_biquad_sizing.rst`` works Q(16) under each by hand (about
       8.2 and 9.3 on SKY130). Their fault entries come with the ac bench,
       which measures Q.
   * - R10
     - The CI time was not shown to fit 60 minutes on 2 cores.
     - major
     - One operating point and a narrow sweep per code, budgets by counts,
       solve time measured on the first extracted netlist.
     - Partly. ``doc/ci.rst`` records a clean-clone CI run held to 2 cores
       (37 minutes 39 seconds for commit 0ef7aa8, with gm_cell, the tuned
       cells and the bank on both kits). The ac bench's solve time comes with the ac bench.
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
       with the cascode's gds of about 9 uS. The tuned cells give every
       segment a drain of its own. The gm_tune bench prints their output
       conductance at codes 0, 16 and 31, and the rows tune_q_gout and
       tune_g_gout hold the extracted cells within their budget at every
       corner.
   * - S2
     - No bench excites the common mode, so a ringing or unstable
       common-mode loop at ff_cold can pass every row.
     - major
     - The ring bench also injects a common-mode current step into each
       node at the lowest and highest fcal codes, and stable is 1 only when
       both common modes settle as well.
     - The loop bench steps the common-mode current into the bandpass
       node, loaded as in the filter, with the bank at fcal 0 and 31, and
       reads the loop's unity-gain frequency and phase margin at both ends
       (rows cm_loop_settle, cm_loop_ugf and cm_loop_pm). On the extracted
       SKY130 cell the step settles within 15 ns at every corner, and the
       margin misses 60 degrees at ff_cold only (57.4), listed in
       ``signoff/pending`` (``signoff sim`` of the sizing in
       ``doc/cm_loop.rst``). The ring bench's steps come with the filter.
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

The extracted cells' figures below come from the ``signoff run`` of both
kits on 2026-12-21. At commit 111323c the gm and lin benches (``signoff sim
-j 2 --samples 0`` at every corner) and ``layout/wiring`` give the same
figures. The 30-sample figures of F6 were not run again.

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
     - gadsize's biquad step sizes the bank from each corner's need with
       the kits' R and C corners and MIM densities, and predicts the
       calibrated f0 at 9.93 to 10.06 MHz on SKY130 and 9.90 to 10.02 MHz
       on SG13G2 (sizing reports of commits 0ef7aa8 and 59bcee3). The row
       gm_cell_gm holds Gm within what the sized bank absorbs with fcal 2
       to 29 at every corner (107.2 to 150.1 uS on SKY130, 108.7 to
       146.6 uS on SG13G2, sizing of commit 068ae73). The bank tests of R8 cover a corner
       that needs code 0 or 31. The f0 row with its untrimmed value comes
       with the ac bench.
   * - F2
     - A cascoded SG13G2 cell has its cascode in triode at ff_hot, and its
       output conductance spoils Q and gain there and at ss_hot.
     - critical
     - The variants are judged at ff_hot, ss_hot and ss_cold.
     - ``doc/studies/sg13g2_variants.tcl`` at those three corners (see
       ``doc/gm_cell.rst``). The folded cell's output conductance is at
       most 0.734 uS at every corner on the extracted cell (row
       gm_cell_gout, 0.625 uS at ss_hot and 0.567 uS at ff_hot). q_bw and
       gain_max at ff_hot and ss_hot come with the filter.
   * - F3
     - The lag of gm_cell is 4.8 to 6.9 mrad against 4 mrad.
     - major
     - A MIM capacitor across Rs, sized by gadsize with its predicted lag in
       the report.
     - Row gm_cell_lag (binding, at most 4 mrad) on the extracted cell:
       -0.9 to 0.9 mrad on SKY130 (the kit's smallest MIM, 9.2 fF) and
       -0.2 to 1.8 mrad on SG13G2 (134.6 fF, from 26 to 38 mrad before).
       ``tests/size.test`` size-lag-KIT holds the model within 1 mrad of
       ngspice as sized, and size-lag-small-KIT within 30 % with the
       smallest capacitor.
   * - F4
     - The pair leaves saturation at 160 mV of input, and HD3 is -29.5 dB at
       300 mV.
     - major
     - The NMOS cascode gate about 0.45 V above the common mode (0.51 V in
       the sized SKY130 cell), and the budget's spare current spent on Gmf
       linearity.
     - ``bench/lin.sp`` and rows gm_cell_hd3 (at most -40 dB at 200 mV) and
       gm_cell_sat_in (at least 200 mV). SKY130 meets both at every corner
       (-41.1 dB and 395 mV at worst). SG13G2 misses HD3 at ff_cold and
       ss_cold (-34.8 dB), listed in ``signoff/pending``. The HD3 reading is
       held against a cubic stand-in by ``tests/bench.test`` hd3-cubic. The
       dr bench comes with the filter.
   * - F5
     - The PMOS gates have almost no room at 1.62 V and -40 C.
     - major
     - A replica bias for the PMOS cascode gate, and the stack check on the
       output swing.
     - ``bench/gm.sp`` biases the cascode from load and cascode replicas and
       reads the margins on probes. Rows gm_cell_pmos_rest and
       gm_cell_pmos_swing (at least 50 mV): SKY130 keeps 73.8 and 71.2 mV
       at worst. SG13G2 keeps 69.0 mV at rest but misses with the outputs
       150 mV off the common mode (-10.6 mV at ss_hot), listed in
       ``signoff/pending``.
       gadsize checks the loads and PMOS cascodes at the output swing.
       The bias block makes vcp from a copy of load and cascode, and the
       row bias_pmos_room reads the Gmf cell's load and cascode at vcmc
       and vcp: 69.9 mV at worst on SKY130. The loop's sources sit at the
       load's gate level, and the row cm_loop_room reads the sensing
       devices' room under them (128 mV at ss_cold on the extracted cell).
   * - F6
     - Resistor mismatch leaves Q(16) only just inside its window over 30
       samples.
     - major
     - Rs at 1.41 um or from series units, and the tuned segments sized for
       a positive MSB step at 3 sigma.
     - Rs is 1.41 um wide on SKY130. Row gm_cell_gm_sigma (30 samples at tt,
       sigma/mean at most 0.6 %, derived in ``doc/gm_cell.rst``): 0.44 % on
       SKY130 and 0.31 % on SG13G2. The tuned cells' units get the area
       for a positive MSB step at 3 sigma from the kits' A_VT
       (``doc/studies/pelgrom.tcl``, ``doc/if_biquad_sizing.rst``), and the
       row tune_q_monotonic_mismatch runs gmq_tune over 30 mismatch samples
       at tt.
   * - F7
     - Loads and tails are 22 um apart without dummies.
     - minor
     - Loads and tails in common centroid with dummies.
     - LVS and extraction of the redrawn cell on both kits, and
       ``layout/wiring``, which fails when d1 and d2 (or p1 and p2) differ by
       more than 5 % (3.3 % on d1 and d2 of SKY130, 0.8 % on p1 and p2 of SG13G2, whose pair drains they are). The offset over 30 samples
       comes with the op bench.
   * - F8
     - A plain tail mirror gives 94 uA where 100 uA is meant.
     - minor
     - A VDS-matched replica in the bias block.
     - The cell bench mirrors its tails with the diode held at the tails'
       VDS. Row gm_cell_tail (within 2 %): 1.3 % at worst on SKY130 and 0.5 %
       on SG13G2. The bias block mirrors the tails through a copy of the
       pair at vcm over a copy of the tail, and the row bias_tail reads
       each filter cell's tail against its ratio: within 0.3 % for the
       Gmf cell and gmg on SKY130, but 9 to 26 % for gmq_tune and up to
       7.7 % for gm_unit, whose single narrow fingers the mirror cannot
       copy (listed in ``signoff/pending``).
   * - F9
     - The cell bench's supply current is its own set point.
     - minor
     - A mirror at a fixed reference current in the cell bench.
     - The tails are mirrored from a fixed 50 uA, so gm_cell_idd measures the
       cell: 0.098 to 0.101 mA on SKY130 and 0.153 mA on SG13G2.

Findings of the review of the cells together
--------------------------------------------

The tuned cells and the bank were assembled into the whole filter at
transistor level on both kits, with ideal common-mode loops and bench bias,
as a study. The rows below are the findings that the repairs after that
review take up. G3, G5, G6, G8 and G11 belong to the issues of the SG13G2
cells, the compact cells and the datasheet, and get their rows there. The
extracted figures come from ``signoff sim --samples 0`` of the tuned
benches at every corner on the views of commit 068ae73, and the sizing
figures from its ``params/KIT/if_biquad.report``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - G1
     - Three benches report a passing figure when their probe is missing:
       lin.sp's saturation input starts at 1000 mV, gm.sp's PMOS swing
       margin at 1e9, and the tuned benches fill their Gm with 0 to 31,
       which reads as straight and rising.
     - major
     - Every figure of every bench starts at a value that fails its row,
       is set only from vectors that exist, and every analysis starts from
       an empty plot list, so a failed analysis leaves nothing stale.
     - ``tests/bench.test`` renames the probe, vector or source that each
       of gm.sp, lin.sp and bank.sp reads, and each run must read failing
       figures. ``tests/tune_bench.test`` runs the tuned benches on an
       ideal stand-in: hand values within 2 %, a step down that must read
       not monotonic, a bow of 0.4 LSB read back within 2 %, the output
       conductance's maximum at code 0 and at code 31, and a missing output
       current, sense current or source node. Sign-off voids a run whose
       ngspice log has an error on a missing vector ("not measured").
   * - G2
     - The Q prediction gives all of Gmq the unit's lag, while gmq_tune
       lags about 0.29 rad and bows, and it takes each cell's output
       conductance from the tables (gmg_tune 0.081 uS predicted, 0.158 uS
       on its bench).
     - major
     - ``gadsize size spec/if_biquad.tcl KIT`` runs every cell's own bench
       in ngspice at every corner. The node model takes each tuned cell's
       complex Gm at 10 MHz at codes 0, 16 and 31 (its step, its bow and
       its phase), turned by the lag that the drawing adds (a kit table
       entry from the extracted cells), and every cell's output
       conductance, as ratios to the tables' figures of the same design.
       Gmq is the fixed units in parallel with gmq_tune, and Gmg is gmg in
       parallel with gmg_tune crossed.
     - ``tests/biquad.test`` biquad-f0-KIT-CELL-tt|worst-CODE holds the
       report's real part of each tuned cell's Gm at 10 MHz at codes 0, 16
       and 31 within 2 % of the cell's bench at tt and at the corner of the
       largest step phase, and biquad-gout-* every cell's output
       conductance within 10 %, on both kits (largest gaps 1.2 % in Gm,
       gmq_tune on SKY130, and 3.7 % in output conductance, gmg_tune on
       SKY130). biquad-tuned-bench, -bow, -scale, -drawn and -sense hold
       the model to hand values. With the benches' output conductance the
       SG13G2 node spread by 0.73 uS over the corners against its budget of
       0.63 uS, with the fixed cells' loads, cascodes and sinks twice as
       long as before, so the tuned cells' loads and PMOS cascodes are drawn
       three times as long there (0.61 uS).
   * - G4
     - With gmin and source stepping failing, ngspice falls back to a
       transient operating point that can be wrong (tails off, 2 uA), and
       no bench looks before it measures.
     - major
     - Every bench checks its operating point before it measures and
       prints op_ok: the tail current (gm.sp, lin.sp) or the cell's vss
       current (tuned benches) within a window, the pair's source common
       mode within 25 mV of the bias's pair replica, the load gate clear of
       both rails, and the bank's middle nodes at vdd with no supply
       current. A bench whose operating point is off measures nothing
       more.
     - Rows gm_cell_op, gm_cell_op_mismatch (30 samples), gm_cell_lin_op,
       bank_op, tune_q_op and tune_g_op. ``tests/bench.test`` and
       ``tests/tune_bench.test`` run stand-ins with their tails off and
       each window just inside and just past both edges. gadsize's own
       bench runs fail on op_ok = 0.
   * - G7
     - gmq_tune's pair segments run at L = 2 um and 60 nA a unit, and the
       cell lags 0.29 rad at 10 MHz (0.41 to 0.46 rad extracted on SKY130,
       0.60 to 0.79 rad on SG13G2).
     - minor
     - Shorter segments fail the mismatch rule of F6 at this current (a
       unit at L = 0.5 um and gm/ID 23 reads 0.22 against the limit of
       0.085), so the lag is cancelled instead. A MIM square across Rs,
       whose zero leads the pair's pole, is sized by gadsize on the cell
       bench (secant method, at most six runs) so that the drawn step's
       phase is zero at tt. On SG13G2 the fold nodes carry about 100 fF of
       wiring, so a folded tuned cell's fold current is at least 5 uA a
       side (1.3 uA before in gmq_tune). gadsize fails a sizing whose
       drawn step turns by more than 100 mrad at any corner.
     - Row tune_q_lag holds the extracted gmq_tune within 100 mrad either
       way at every corner: -47 to 70 mrad on SKY130 and -32 to 27 mrad on
       SG13G2. ``tests/biquad.test`` biquad-phases-* holds the sizing's
       check one step either side of 100 mrad, either way.
   * - G9
     - Sign-off takes 27 minutes per kit with cell benches alone, because
       every step of the tuned benches' sweep restarts gmin stepping (16 s
       a run).
     - major
     - The restarts came from the bench bias's tail servo, not from the
       code bits. After its first operating point each bench holds the tail
       gate at the servo's value, and every later point starts from the
       previous solution. Moving the bits in smaller steps made it worse
       (22 to 411 restarts). SPARSE stays.
     - ``doc/ci.rst`` gives each bench's runs and seconds per run before
       and after. The timed two-core CI run of commit f5b2d22 took 24
       minutes 33 seconds, with sign-off's spec check at 249 s on SKY130 and
       634 s on SG13G2 (1618 s and 1570 s before). The tuned benches still
       take 6 to 10 s a run on the extracted SG13G2 cells.
   * - G10
     - The fault patches carry "child process exited abnormally" four
       times each, and several documents quote an older sizing.
     - minor
     - The patch writer reads diff through a pipe and fails on diff's own
       errors. The documents quote figures with the commit or run that
       gave them.
     - ``tests/faults.test`` holds each patch to a header and a unified
       diff that applies to the committed parameters. The delay deck gives
       Q 9.629 without and 10.662 with its delays (biquad-delay-matters).
