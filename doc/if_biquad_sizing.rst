Biquad sizing and tuned cells
=============================

``bin/gadsize size spec/if_biquad.tcl KIT`` turns the filter's targets into
cells. It starts from the Gmf cell that ``bin/gadsize size KIT`` sized
(``gm_cell``, 126 uS), predicts the filter from the figures of every cell at
every corner, and writes one parameter file per cell and a report,
``params/KIT/if_biquad.report``. Nothing in ``spec/if_biquad.tcl`` is
kit-specific: f0, Q(16), H0, the aims of Q(0) and Q(31), Cint, the output
load of 0 to 200 fF, the swing and the current budget.

Cells
-----

.. list-table::
   :header-rows: 1

   * - transconductor
     - cells
     - how it is sized
   * - Gmf1, Gmf2
     - ``gm_cell``
     - by ``spec/gm_cell.tcl``, Gmf = 2 pi f0 Cint
   * - Gmh
     - three ``gm_unit``
     - the Gmf cell scaled to the unit's Gm
   * - Gmq
     - two ``gm_unit`` and ``gmq_tune``
     - the unit as for Gmh, the tuned part below
   * - Gmg
     - ``gmg`` and ``gmg_tune`` with its outputs crossed
     - the Gmf cell scaled, and the tuned part

Gmh and the fixed part of Gmq are instances of one unit cell, so their
ratio is set by counting, and a unit of Gm = Gu gives Gmh - Gmq(fixed) = Gu.
``gm_unit`` and ``gmg`` are the Gmf cell scaled in width at its own current
density. Every bias voltage and stack margin is then that of the Gmf cell,
and one bias block serves them all. Where the bandpass node's conductance
spreads too far over the corners, the loads, cascodes and sinks of the
scaled cells are drawn longer, and then the loads and PMOS cascodes of the
tuned cells. On SG13G2 the scaled cells' devices are twice and the tuned
cells' three times as long. A fixed cell's lag only adds a susceptance to
the bandpass node, which moves f0 and which the model carries.

The tuned cells have 35 units: 4 fixed and 31 steered in binary segments of
1, 2, 4, 8 and 16. Bit k steers segment k to the straight output when it is
1 and to the crossed output when it is 0, so with F fixed units

    Gm(code) = Gm_full (F + 2 code - 31) / (F + 31)

which is linear in the code, and the DC current into each output does not
depend on the code. Gmg_tune gets the same word with its outputs crossed,
which is the complement, so Gmg falls by H0 times the step by which Gmq
rises and H0 = Gmg/(Gmh - Gmq) holds at every code. On SKY130 each segment's
drain has a straight and a crossed NMOS cascode whose gates come from
inverters supplied from vcn. On SG13G2 the cascoded stack does not close at
1.08 V, so the tuned cells are folded like the SG13G2 gm_cell, and each
segment reaches one load node or the other through a PMOS switch.

Mismatch of the tuned part
--------------------------

The segments of one side share their gate and source, so only the segment
devices split the current. With a unit's share off by e (standard deviation
eps), the step at the most significant bit, code 15 to 16, is
2 g (1 + 16 e16 - e8 8 - e4 4 - e2 2 - e1) with g = Gm_full/35, and a
segment of k units has eps/sqrt(k). The two sides average, so

    sigma(step) = 2 g eps sqrt(31/2)

and three sigma stay below the nominal step when eps < 1/(3 sqrt(15.5)) =
8.5 %. gadsize gives each unit the area for eps = (gm/ID) A_VT / sqrt(W L)
within that, with A_VT from ``doc/studies/pelgrom.tcl`` (4.6 mV um for
nfet_01v8 near 1 um2, 3.8 mV um for sg13_lv_nmos). At the current the Gm
target allows, a unit is 1.01 x 2 um at gm/ID 23 on SKY130 (eps 7.4 %) and
1 x 2 um at gm/ID 28 on SG13G2 (eps 7.4 %). The row tune_q_monotonic_mismatch
runs gmq_tune's bench over 30 mismatch samples.

Lead capacitor
--------------

The large, slow units give gmq_tune's step a lag of about 0.3 rad at
10 MHz on its schematic, and the drawn cell adds more: the wiring of the
segments' cascode nodes on SKY130 (40 to 56 fF each) and of the fold nodes
on SG13G2 (about 100 fF each) sits on nodes that carry tens of nA or a few
uA. A step that lags this much has a real part that moves with the code,
so it shifts Q(31) and the gain. Shorter segments would cut the pair's lag,
but at this current they fail the mismatch rule above (a unit at L = 0.5 um
and gm/ID 23 reads 0.22 against 0.085), so we cancel the lag instead. The
MIM capacitor across Rs makes a zero at 1/(2 pi Rs Cs) that leads the
pair's pole. gadsize sizes it on the cell's own bench, by the secant method
on the capacitance (at most six runs at tt), so that the schematic's step
leads by the lag that the drawing adds, which the kit table holds from the
extracted cells (136 mrad for gmq_tune on SKY130, 83 mrad on SG13G2). When
a later step moves Rs, the capacitor moves with it and the zero stays. On
SG13G2 a folded tuned cell also gets at least 5 uA of fold current on each
side (gmq_tune had 1.3 uA), because the fold nodes' pole is the PMOS
cascode's gm over their wiring. gmg_tune gets the same treatment and ends
with a larger square than before, though its lag was only about 50 mrad.

gadsize fails a sizing whose drawn step turns by more than 100 mrad either
way at any corner of its bench (``tune_lag`` in ``spec/if_biquad.tcl``). On
the extracted cells the row tune_q_lag holds the same bound.

Prediction
----------

The filter model is the node equations of the plan in the project's
conventions, with each Gm a pure delay of its own lag and each node's
capacitance and conductance the sum of its cells' (output, and the input of
every cell whose gate is on it), the bank (on branches through their switch
resistance, off branches through the switch junction), the wiring allowance
and the load. Q is read as the ac bench will read it: the geometric mean of
the -3 dB points for f0, f0 over the bandwidth for Q, and the +-45 degree
points about the phase at the peak. ``tests/biquad.test`` holds it to hand
calculations and, with 80 ps in each resonator integrator, unequal node
capacitors and node conductance, to ngspice on ``tests/cases/biquad/ideal.sp``
within 2 % (it agrees to 1e-5). The model carries each gate on a node as a
capacitance and leaves out its input conductance at 10 MHz, which the
degenerated pairs make negative there, so its Q figures read low against
the assembled SKY130 cells.

At tt with the bank at its need and 100 fF of load, gadsize solves Gu for
Q(16) = 10, the tuned step for Q(0) = 7, and Gmg for 22 dB. Each cell is then
sized, the targets are solved again from the sized cells' figures, and Rs of
each cell is set for its new target.

The tables predict a tuned cell's lag to within a third at best, and its
output conductance to within a factor of 2 (gmg_tune's segments, steered to
both outputs at code 16, load each other through the shared source). So
gadsize then netlists every cell into ``build/params/KIT/.cells`` and runs
its own bench at every corner: ``bench/gm.sp`` for gm_cell, gm_unit and
gmg, the tuned benches for gmq_tune and gmg_tune. Each figure becomes a
correction of the tables' figure for the same design. A fixed cell's Gm and
output conductance are scaled and its lag shifted. A tuned cell keeps its
bench's complex Gm at 10 MHz at code 0, its step and its bow (at code 16),
scaled with the tables' Gm when a target moves, and turned by the kit
table's lag of the drawing, and its output conductance is interpolated
over codes 0, 16 and 31. The targets and Rs are then solved twice more with
the corrections. The lead capacitors take up to six bench runs per tuned
cell and the corrections 25 runs per kit, so the sizing takes about two
minutes on SKY130 and five on SG13G2, which sizes the node twice for its
spread (one core, sources of commit 068ae73).
``tests/biquad.test`` holds the report's tuned Gm at 10 MHz and every
cell's output conductance against the benches of the committed netlists
(at most 1.2 % and 3.7 % apart, commit 068ae73).

Capacitor bank
--------------

For each corner gadsize solves the side capacitance that puts f0 at 10 MHz
at Q code 16 with 200 fF of load, and refers it to the MIM at tt. The least
and the most of these needs set the bank: code 2 meets the least and code 29
the most, so in the node model no corner needs code 0 or 31. The assembled
SKY130 cells calibrate to code 0 at ss_hot and ff_hot, which fails that
rule. The switches of branch k are sized so that w Ron Ck stays within 80 %
of 0.5 mrad at the worst corner, and an off branch keeps the share
Cj/(Ck + Cj) of its capacitance through the switch junction, which the
fixed part gives back. The largest branch is two squares of the next
branch's size, because one square would pass the kits' largest MIM side of
30 um. The bank cell is described in ``doc/bank.rst``.

The controller calibrates fcal at power-up and again between packets,
because with the word held f0 leaves its band over the temperature range.

Predicted figures
-----------------

From ``params/KIT/if_biquad.report`` (``bin/gadsize size spec/if_biquad.tcl
KIT`` of commit 068ae73). Q is the reading at code 16 furthest from 10 of
the no-load and 200 fF cases. These Q figures and fcal codes are the node
model's, and the assembled SKY130 cells differ from them as the two
sections above say.

.. list-table:: SKY130
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
     - ss_cold
     - ff_hot
   * - untrimmed f0 (MHz)
     - 9.358
     - 7.369
     - 12.275
     - 12.241
     - 7.371
   * - fcal code
     - 13
     - 3
     - 28
     - 29
     - 3
   * - calibrated f0 (MHz)
     - 9.934
     - 9.947
     - 10.069
     - 9.936
     - 9.992
   * - Q(16)
     - 9.87
     - 9.70
     - 9.87
     - 10.19
     - 9.44
   * - Q(0), Q(31)
     - 7.08, 17.11
     - 6.80, 17.82
     - 7.27, 16.20
     - 7.21, 16.56
     - 6.76, 16.94
   * - gain over the codes (dB)
     - 21.55 to 23.03
     - 21.16 to 23.31
     - 21.79 to 22.65
     - 21.81 to 22.58
     - 21.02 to 23.12

.. list-table:: SG13G2
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
     - ss_cold
     - ff_hot
   * - untrimmed f0 (MHz)
     - 9.507
     - 7.675
     - 12.059
     - 11.751
     - 7.744
   * - fcal code
     - 13
     - 3
     - 29
     - 27
     - 3
   * - calibrated f0 (MHz)
     - 10.009
     - 9.919
     - 9.980
     - 10.013
     - 10.018
   * - Q(16)
     - 9.89
     - 9.53
     - 10.13
     - 9.75
     - 9.51
   * - Q(0), Q(31)
     - 7.08, 17.02
     - 6.87, 16.35
     - 7.12, 16.86
     - 7.02, 16.49
     - 6.87, 16.16
   * - gain over the codes (dB)
     - 21.84 to 22.22
     - 21.49 to 21.69
     - 21.98 to 22.36
     - 21.85 to 22.11
     - 21.46 to 21.63

The bank asks for 2.83 to 5.05 pF a side on SKY130 (fixed 1.74 pF, step
103.3 fF, off residual 21 %) and 2.60 to 4.50 pF on SG13G2 (fixed 1.79 pF,
step 90.4 fF, residual 22 %). Those include what the drawn bank adds over
its schematic, which the kit tables give from an extracted bank (0.27 pF at
every code and 0.27 pF more at code 0 on SKY130, 0.05 and 0.14 pF on
SG13G2). The cells draw 0.45 mA on SKY130 and 0.70 mA on SG13G2 at tt,
before the common-mode loops and the bias. The bandpass node's conductance
spreads by 0.13 uS over the corners on SKY130 and 0.61 uS on SG13G2,
against 0.63 uS (5 % of Gmf/Q). The gain now spreads over the codes by up
to 2.2 dB on SKY130 (21.02 to 23.31 dB), where the tables' straight lines
gave 0.3 dB. We have not yet traced which of the benches' figures moves it.
These are predictions.
The q_*, gain and f0 rows of the specification are measured by the filter's
ac bench, which is not built yet.

Tuned cells on their benches
----------------------------

``bench/gm_tune.sp`` and ``bench/gm_tune_gain.sp`` step the word from 0 to
31 and read Gm from DC steps of 2 mV at the input, and at codes 0, 16 and 31
they read Gm at 10 MHz. ``tests/biquad.test`` holds the DC Gm at each of
those codes within 5 % of the tables' straight line (biquad-tuned-KIT-CELL-CODE),
and the real part at 10 MHz within 2 % of the report (``biquad-f0-*``). At
commit 068ae73 the latter reads, at tt and at the corner of the largest step
phase:

.. list-table:: Real part of Gm at 10 MHz, report / schematic bench (uS)
   :header-rows: 1

   * - cell, corner
     - code 0
     - code 16
     - code 31
   * - gmq_tune, SKY130, tt
     - -4.623 / -4.680
     - 0.856 / 0.866
     - 5.992 / 6.066
   * - gmq_tune, SKY130, ff_hot
     - -4.285 / -4.332
     - 0.758 / 0.766
     - 5.562 / 5.623
   * - gmg_tune, SKY130, tt
     - -48.53 / -48.54
     - 8.986 / 8.990
     - 62.90 / 62.93
   * - gmq_tune, SG13G2, tt
     - -4.848 / -4.858
     - 0.896 / 0.898
     - 6.304 / 6.316
   * - gmq_tune, SG13G2, ss_hot
     - -4.371 / -4.379
     - 0.807 / 0.808
     - 5.689 / 5.700
   * - gmg_tune, SG13G2, tt
     - -57.68 / -57.65
     - 10.40 / 10.39
     - 76.26 / 76.24

The report scales the bench's Gm with the tables' when the last targets move
Rs, which is where gmq_tune's 1.2 % on SKY130 comes from.

The folded SG13G2 gmg_tune bows over the word, so its DC Gm at code 16
reads 5.2 % under the tables' straight line at commit 068ae73 (a listed
miss of the suite). With the fold nodes held still in a study the bow
vanished, so each segment sees the signal on the fold node it is steered
to (design review G6). With 5 uA of fold current gmq_tune's own bow fell
from 0.25 to 0.06 LSB at tt on the extracted cell.

On the extracted cells, from the ``signoff run`` of both kits in the
clean-clone CI run of commit 0ef7aa8:

.. list-table:: SKY130, extracted
   :header-rows: 1

   * - corner
     - gmq_tune INL (LSB)
     - gmq_tune gout (uS)
     - gmg_tune INL (LSB)
     - gmg_tune gout (uS)
     - monotonic
   * - tt
     - 8.5e-07
     - 0.010
     - 1.4e-06
     - 0.158
     - yes
   * - ss_hot
     - 6.7e-07
     - 0.010
     - 3.4e-07
     - 0.159
     - yes
   * - ff_cold
     - 5.3e-05
     - 0.011
     - 0.00011
     - 0.176
     - yes
   * - ss_cold
     - 1.1e-05
     - 0.011
     - 9.9e-06
     - 0.170
     - yes
   * - ff_hot
     - 7.8e-07
     - 0.011
     - 1.8e-07
     - 0.188
     - yes

.. list-table:: SG13G2, extracted
   :header-rows: 1

   * - corner
     - gmq_tune INL (LSB)
     - gmq_tune gout (uS)
     - gmg_tune INL (LSB)
     - gmg_tune gout (uS)
     - monotonic
   * - tt
     - 0.25
     - 0.031
     - 0.4
     - 0.421
     - yes
   * - ss_hot
     - 0.33
     - 0.038
     - 0.55
     - 0.528
     - yes
   * - ff_cold
     - 0.18
     - 0.029
     - 0.28
     - 0.384
     - yes
   * - ss_cold
     - 0.27
     - 0.047
     - 0.41
     - 0.649
     - yes
   * - ff_hot
     - 0.29
     - 0.033
     - 0.51
     - 0.443
     - yes

gmq_tune rises with every code in all 30 mismatch samples on both kits
(row tune_q_monotonic_mismatch). SG13G2's gmg_tune misses tune_g_inl at
ss_hot and ff_hot, which stands in signoff/pending.

Before it measures, each tuned bench checks the cell's operating point: at
the first operating point, at every point of the sweep and before each ac
analysis. The cell's current is sensed in series with its vss pin and must
lie within 30 % of twice the side current (two tails, plus the two sinks of
the folded SG13G2 cell). The mean of the pair's sources (s1 and s2) must lie
within 25 mV of the source of the bias's pair replica, which runs at the
tail current, and the load gate must keep 50 mV from either rail. When a
check fails the bench prints q_op_ok = 0 (g_op_ok for gmg_tune), and every
other figure reads failing, so the rows tune_q_op and tune_g_op name the
cause. On the clean schematic cells at all five corners the current is
within 0.15 % on SKY130 and 2.5 to 7.6 % on SG13G2, the sources within
2.4 to 8.8 mV, and the gate keeps at least 364 mV. The current window is
wide because each tail is one small device: over 30 mismatch samples at
tt the current of gmq_tune on SKY130 moves by up to 19.5 % (4.3 % sigma)
and the sources by up to 11.4 mV.

At codes 0, 16 and 31 the benches also read Gm at 10 MHz, with the input
driven and the outputs held, and the lag of the tuned step,
-atan((Im Gm(31) - Im Gm(0))/(Re Gm(31) - Re Gm(0))). gmq_tune's row
tune_q_lag allows 100 mrad of lag or lead on the extracted cell. Before the
lead capacitor (``signoff sim --samples 0`` at commit 58e1469) and after it
(the same at commit 068ae73):

.. list-table:: Lag of gmq_tune's tuned step at 10 MHz (mrad), extracted
   :header-rows: 1

   * - corner
     - SKY130 before
     - SKY130 after
     - SG13G2 before
     - SG13G2 after
   * - tt
     - 428
     - -1
     - 707
     - -4
   * - ss_hot
     - 462
     - 0
     - 788
     - 23
   * - ff_cold
     - 406
     - 33
     - 599
     - -32
   * - ss_cold
     - 422
     - 70
     - 663
     - -25
   * - ff_hot
     - 435
     - -47
     - 753
     - 27

gmg_tune's extracted step lags -23 to 11 mrad on SKY130 and -8 to 15 mrad
on SG13G2 (commit 068ae73).

Planted faults
--------------

``tests/faults/q_tuning_widened.patch`` doubles the width of every
transistor in the parameter files that Gmq is drawn from, ``gm_unit`` and
``gmq_tune``, lengths and resistors unchanged. Because Gmh is three
instances of the same unit, it widens with Gmq. The filter's bias mirrors
each tail from a reference of its own, so a doubled tail carries twice the
current at the same density, gm doubles and so does N = gm Rs/2, and

    Gm' = Gm 2 (1 + N) / (1 + 2 N)

With N = 1.83 for the unit and 3.02 for gmq_tune on SKY130, the unit grows
from 13.17 to 16.00 uS and gmq_tune's Gm at code 16 (5 of 35 units) from
0.86 to 0.98 uS. Gmh - Gmq(16) grows by 2.83 - 0.12 = 2.71 uS, so the
node's damping goes from 12.57 to 15.28 uS and Q(16) from 10 to about 8.2,
under q_bw's 9. On SG13G2 the same figures from gadsize's model (N = 2.08
and 3.87) take the unit from 12.37 to 15.60 uS and Q(16) to about 8.1. If the
patched netlists were biased from their own replicas, as the cell benches
do, the currents would not change and the unit would grow by only 6 %
(Q(16) about 9.5 on SG13G2).

``tests/faults/q_pair_widened.patch`` widens the pair devices alone by 4 at
the same current. gm rises with gm/ID, and the degeneration takes most of
it back: gadsize's model gives the unit 14.13 uS on SKY130 (13.53 on
SG13G2) and moves Q(16) to about 9.3 (9.2), inside q_bw at tt. It is the
weaker fault, which stays in as a listed miss if the filter does not catch
it. Both patches are written by ``tests/faults/widen.tcl`` from the
committed parameters, and their ``[[fault]]`` entries come with the ac bench.
