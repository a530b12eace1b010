bank
====

The centre frequency of the filter is trimmed by a 5-bit capacitor bank on
each side of both integrator nodes. One ``bank`` cell is one side of one
node, so the filter places four identical instances. The cell holds a fixed
capacitance of four equal MIM capacitors from ``node`` to ``vss`` and five
binary-weighted MIM branches c0 to c4. The bottom plate of branch k (net bk)
reaches ``vss`` through a T-switch, and fcalk = 1 switches the branch in.
Branch c4 is two MIM squares of c3's size in parallel (instances C4A and
C4B, both from ``node`` to b4). A single square of that capacitance would
need a side of about 31 um on SG13G2, past the 30 um that the kits' MIM
generators draw at most, and both kits share one schematic.
Trimming capacitance rather than Gmf leaves Q and the mid-band gain alone,
because neither depends on the node capacitance.

Each T-switch is two NMOS of role swk in series, bk to mk and mk to vss,
with both gates on fcalk and the bulk on vss. A PMOS of role pullk from mk
to vdd has its gate on fcalk as well. With the bit high both NMOS are on and
the PMOS is off. With the bit low the PMOS pulls mk to vdd (see Off state).

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - node
     - inout
     - the integrator node, on every top plate
   * - fcal0 to fcal4
     - input
     - calibration word, fcal4 switches c4, the largest branch
   * - vdd
     - supply
     - pull-ups and their n-well
   * - vss
     - supply
     - fixed bottom plates, switch sources and the only substrate connection

Sizes come from ``params/KIT/bank.tcl`` through ``gadsize::line ROLE``, so the
schematic ``xschem/bank.sch`` is the same on both kits. The parameter files
are written by ``bin/gadsize size spec/if_biquad.tcl KIT``, and neither the
schematic nor the layout generator depends on their numbers. The sizes
below are those of the committed parameter files, generated at commit
068ae73 on both kits.

.. list-table:: Generated sizes
   :header-rows: 1

   * - role
     - SKY130
     - SG13G2
   * - fixed (4 squares)
     - 14.61 um
     - 17.2 um
   * - c0, c1, c2
     - 7.04, 10.02, 14.23 um
     - 7.71, 10.92, 15.47 um
   * - c3, each square of c4
     - 20.19 um
     - 21.9 um
   * - sw0 to sw4 (fingers x width)
     - 10 x 4, 19 x 4, 37 x 4, 37 x 8, 49 x 12 um, L 0.15 um
     - 8 x 4, 15 x 4, 29 x 4, 29 x 8, 39 x 12 um, L 0.13 um
   * - pull0 to pull4 (fingers x width)
     - 1 x 1.04, 1 x 1.98, 1 x 3.85, 2 x 3.85, 4 x 3.83 um, L 0.15 um
     - 1 x 0.44, 1 x 0.82, 1 x 1.59, 1 x 3.17, 2 x 3.2 um, L 0.13 um

Switch sizing
-------------

A switch of on-resistance Ron in series with its branch capacitor Ck leads
the branch current by ω Ron Ck. gadsize keeps that within 80 % of 0.5 mrad
at 10 MHz for every branch at the worst corner of its device tables,
counting both NMOS of the T-switch in Ron. Ck doubles from one bit to the
next, so the switch width roughly doubles with it. The phase error of the
whole bank at code 31 is then the branch value weighted by the switched
share of the capacitance, which the fixed part dilutes. For example, c4 on
SKY130 is two 20.19 um squares, 1.65 pF at tt and 1.86 pF at ss_hot, its
worst corner, where it needs Ron below 3.4 Ohm for the pair. That takes 49
fingers of 12 um in each NMOS.

The bench reads the phase error as 1000 (π/2 - arg Y) of the bank's
admittance at code 31, so it also holds the off branches and the wiring
capacitance.

Off state
---------

A single NMOS that is off with its gate and source at 0 V and its drain on a
floating bottom plate sits at VDS near 0, and on sg13_lv_nmos at 85 °C its
subthreshold conductance is large enough to spoil Q (design review R6). In
the T-switch the pull-up holds mk at vdd when the bit is low. At VDS near 0 a
subthreshold channel conducts like a resistor, while with a VDS of many
thermal voltages its current saturates and its output conductance is small.
The device next to the capacitor gets that large VDS, and its gate sits at
or below bk, its source. The device at vss then carries its leakage from
vdd, not from the node. The off conductance is part of the node budget and
is checked at every corner with every switch off (code 0).

The pull-up must also hold mk at AC ground. The fingers of an off switch
couple bk to mk through the capacitance between their drain and source
strips, about 0.17 fF per um of switch width on SKY130 and 0.16 fF/um on
SG13G2 as extracted, so a pull-up of on-resistance Rp adds a loss of about
(ω Cc)² Rp at bk. With the narrowest pull-up this loss was 0.20 uS at
ss_hot on SKY130, four times the off conductance row. gadsize now makes each
pull-up a fixed share of its switch's width, which costs the least total
width for a given loss, and chooses the share so that the five pull-ups
together stay within ``pull_loss`` (0.02 uS in ``spec/if_biquad.tcl``) at
the corner where the PMOS is weakest. The coupling per um is the kit's
``switch_coupling`` sizing rule. The node model of the biquad step does not
carry this loss yet.

Layout
------

``layout/bank.tcl`` draws one column per branch, two fixed capacitors at
each end and c0 to c4 between them. The two squares of c4 sit side by side
and are centred over c4's first switch, so the bottom-plate drop over that
switch reaches both plates. The top edges of all plates are in line
under a 2 um node bus on the top-plate metal (metal4 on SKY130, TopMetal1 on
SG13G2), and each top plate joins it by a 2 um tap straight up, so every
plate sees the same kind of short connection. Bottom plates drop on their
own metal to a row of via stacks over their track. The fixed plates land on
a 3 um vss bus on metal4 that runs the width of the cell between the switch
row and the plates, and the sources of every second switch rise to it
through via stacks across the device. The bus is needed because a
second-metal vss track alone put tens of ohms in series with the capacitors
at the far end of the cell (see Wiring resistance).

Under each branch capacitor the two switches sit side by side with three
second-metal tracks across their fingers (mk, vss and bk), and the pull-up
sits below them in an n-well along the bottom of the cell. The switches have
gate contacts on both sides, joined beyond the second switch. This is needed
on SKY130, where several gates shorter than a poly contact take their
contacts on alternate sides. On SG13G2 every gate is then contacted at both
ends.
The pull-up's drains reach mk through a third-metal riser. A pull-up of
several fingers has its gate contacted on both sides (needed on SKY130 for
the same reason as the switches), so its sources leave on a second-metal
track to a first-metal drop beside the device, left of the link between its
two gate bars. On SG13G2 the single-finger pull-ups are too short for a via
pad on the drain, so the via sits just below the drain contact on a pad of
the least first-metal area. A substrate tap
runs over the switch row, because the n-well parts the switches from the
guard ring below and Magic's latch-up rule on SKY130 wants a tap within 15 um
of every N diffusion.


Bench
-----

``bench/bank.sp`` holds ``node`` at 0.55 vdd with a source that also carries
a 1 V AC signal, so the bank's admittance Y is the current out of that
source. It sets the word with one source per bit and runs at 10 MHz at codes
0, 16 and 31.

Before the AC runs, the bench checks the operating point with every switch
off. Each T-switch's middle node (``m0`` to ``m4``, which keep their names
through extraction) must lie within 10 mV of vdd, and the bank must draw at
most 10 uA from vdd either way. A bank outside either window prints
``op_ok = 0`` and measures nothing more, and every figure starts at a value
that fails its row, as in the cell benches. The worst clean readings, from
``signoff sim signoff/if_biquad_KIT.toml bank --schematic`` at the five
corners, are 0.47 mV and 2.8 uA on SG13G2 at ff_hot (the off switches'
leakage), and 0.008 mV and 0.018 uA on SKY130 at ff_hot. With the pull-up of
bit 2 held off (design review H4), its middle node sits 0.49 to 1.2 V below
vdd at tt, ss_cold and ff_hot on both kits.

.. list-table::
   :header-rows: 1

   * - figure
     - description
   * - op_ok
     - 1 when every middle node and the supply current lie inside their windows
   * - op_middle_mv, op_idd_ua
     - the furthest middle node from vdd, and the supply current, with every
       switch off
   * - bank_c0_pf, bank_c16_pf, bank_c31_pf
     - capacitance Im(Y)/ω at codes 0, 16 and 31
   * - bank_span
     - bank_c31_pf over bank_c0_pf
   * - bank_phase_mrad
     - 1000 (π/2 - arg Y) at code 31
   * - bank_goff_us
     - Re Y at code 0, in uS

The test ``bank-by-hand`` in ``tests/bench.test`` runs the bench on a
stand-in of ideal capacitors, resistors and switched conductances and checks
every figure within 1 % of its admittance worked by hand.

Sign-off holds bank_phase_mrad to at most 0.5 mrad and bank_goff_us to at most
0.05 uS at every corner on the extracted cell. bank_span is a stretch row,
printed against the spans that design review F1 estimated (1.87 on SKY130
and 1.48 on SG13G2), and gates nothing. The calibration's own rule is fcal
within 2 to 29 at every corner. The sizing's node model holds it, but the
assembled SKY130 cells calibrate to code 0 at ss_hot and ff_hot, which
fails it.

Results
-------

The figures below are from the extracted cells of the committed sizes, from
the ``signoff run`` of both kits in a clean-clone CI run of commit 0ef7aa8
(2026-12-22). In that run the cell passed DRC, LVS and extraction on both
kits, at 12700 um² on SKY130 and 12085 um² on SG13G2. The cell has been
redrawn since with gm_cell's drawing procedures (commits 82e0008 and
0b835cc), to 250.5 x 50.4 um on SKY130 and 233.6 x 51.7 um on SG13G2 as
``layout/build.tcl`` reports. The bank bench on that extraction
(``signoff sim -j 2 --samples 0`` at every corner, commit 7212c01) gives
every figure of both tables to the digits shown. DRC and LVS of the redrawn
cell were not run again here.

.. list-table:: SKY130, extracted
   :header-rows: 1

   * - corner
     - c0 (pF)
     - c16 (pF)
     - c31 (pF)
     - span
     - phase (mrad)
     - off conductance (uS)
   * - tt
     - 2.694
     - 4.007
     - 5.209
     - 1.933
     - 0.179
     - 0.0098
   * - ss_hot
     - 2.984
     - 4.472
     - 5.843
     - 1.958
     - 0.282
     - 0.0155
   * - ff_cold
     - 2.421
     - 3.569
     - 4.614
     - 1.905
     - 0.090
     - 0.0076
   * - ss_cold
     - 2.497
     - 3.606
     - 4.614
     - 1.847
     - 0.156
     - 0.0110
   * - ff_hot
     - 2.901
     - 4.431
     - 5.843
     - 2.014
     - 0.245
     - 0.0143

.. list-table:: SG13G2, extracted
   :header-rows: 1

   * - corner
     - c0 (pF)
     - c16 (pF)
     - c31 (pF)
     - span
     - phase (mrad)
     - off conductance (uS)
   * - tt
     - 2.524
     - 3.661
     - 4.708
     - 1.865
     - 0.142
     - 0.0076
   * - ss_hot
     - 2.727
     - 4.000
     - 5.172
     - 1.896
     - 0.214
     - 0.0112
   * - ff_cold
     - 2.326
     - 3.325
     - 4.243
     - 1.825
     - 0.104
     - 0.0050
   * - ss_cold
     - 2.336
     - 3.330
     - 4.243
     - 1.817
     - 0.144
     - 0.0086
   * - ff_hot
     - 2.713
     - 3.993
     - 5.172
     - 1.907
     - 0.198
     - 0.0101

Both binding rows hold at every corner on both kits, the phase error with
more than 40 % of its 0.5 mrad to spare and the off conductance at a third
of its 0.05 uS or less. The stretch span of 1.87 is reached at every corner
but SKY130's ss_cold (1.85), which costs nothing, because ss_cold needs a
code below 31. The sizing now counts what the drawn bank adds over
its schematic (about 0.27 pF at every code and 0.27 pF more at code 0 on
SKY130), so code 0 sits at 2.69 pF at tt, under the 2.83 pF a side of the
lowest need. At tt the extracted bank spans 2.69 to 5.21 pF on SKY130,
where gadsize's node model of the committed sizing gives 2.67 to 5.22 pF
for a need of 2.83 to 5.05 pF over the corners (MIM at tt, from the sizing
report), and 2.52 to 4.71 pF on SG13G2, where the model gives 2.52 to
4.71 pF for a need of 2.66 to 4.57 pF. Over the corners the model's bank
is within 2.1 % of the extracted one at codes 0, 16 and 31, the most at
SKY130 ss_hot code 0 (2.92 against 2.98 pF).

Wiring resistance
-----------------

Sign-off extracts capacitance only, so the figures above hold no wire
resistance. On the earlier cell of placeholder sizes (about a quarter of
today's switch width) we ran the bench once with ``parasitics = "rc"``
(``signoff sim`` on a copy of the SKY130 configuration, not committed) to see
what the wiring adds. Every wire of the return path counts here, because
the bench takes ``node`` and ``vss`` at their labels.

.. list-table:: SKY130 placeholder cell, bench at tt, capacitance-only and RC extraction
   :header-rows: 1

   * - layout
     - extraction
     - phase (mrad)
     - off conductance (uS)
   * - vss on a 0.4 um metal2 track
     - RC
     - 4.10
     - 0.226
   * - vss on the 3 um metal4 bus
     - RC
     - 1.12
     - 0.047
   * - vss on the 3 um metal4 bus
     - C
     - 0.53
     - 0.0077

The RC run has not been repeated on the generated sizes, and where the
resistance sits has not been traced. Note that the generated c4 switch
needs less than 3.4 Ohm for the pair at ss_hot, so a few ohms of track in the path of the
branch current would use up what is left of the row. Sign-off as configured does not judge
this.
