bank
====

The centre frequency of the filter is trimmed by a 5-bit capacitor bank on
each side of both integrator nodes. One ``bank`` cell is one side of one
node, so the filter places four identical instances. The cell holds a fixed
capacitance of four equal MIM capacitors from ``node`` to ``vss`` and five
binary-weighted MIM branches c0 to c4. The bottom plate of branch k (net bk)
reaches ``vss`` through a T-switch, and fcalk = 1 switches the branch in.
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
schematic ``xschem/bank.sch`` is the same on both kits. The committed
parameter files are placeholders with the roles and format that
``bin/gadsize size spec/if_biquad.tcl KIT`` will write. Neither the schematic
nor the layout generator depends on their numbers.

Switch sizing
-------------

A switch of on-resistance Ron in series with its branch capacitor Ck leads
the branch current by ω Ron Ck. We keep that below 0.5 mrad at 10 MHz for
every branch, counting both NMOS of the T-switch in Ron. Ck doubles from one
bit to the next, so the switch width doubles with it and every branch has
the same ω Ron Ck. The phase error of the whole bank at code 31 is then the
branch value weighted by the switched share of the capacitance, which the
fixed part dilutes. For example, c4 of the SKY130 placeholder is 25.9 um
square, about 1.36 pF, and needs Ron below 5.9 Ohm for the pair.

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

Layout
------

``layout/bank.tcl`` draws one column per capacitor, two fixed capacitors at
each end and c0 to c4 between them. The top edges of all plates are in line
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
The pull-up's drains reach mk through a third-metal riser. A substrate tap
runs over the switch row, because the n-well parts the switches from the
guard ring below and Magic's latch-up rule on SKY130 wants a tap within 15 um
of every N diffusion.


Bench
-----

``bench/bank.sp`` holds ``node`` at 0.55 vdd with a source that also carries
a 1 V AC signal, so the bank's admittance Y is the current out of that
source. It sets the word with one source per bit and runs at 10 MHz at codes
0, 16 and 31.

.. list-table::
   :header-rows: 1

   * - figure
     - description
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
0.05 uS at every corner on the extracted cell. bank_span is a stretch row
against the span that the calibration needs (1.87 on SKY130 and 1.48 on
SG13G2, design review F1).

Results
-------

The figures below are from the extracted cells of the committed placeholder
parameters, from runs of 2026-12-22 of ``signoff run signoff/if_biquad_KIT.toml``
on both kits (the bank run folders under ``build/signoff/if_biquad_KIT/spec``).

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
     - 3.031
     - 4.324
     - 5.547
     - 1.830
     - 0.534
     - 0.0077
   * - ss_hot
     - 3.380
     - 4.832
     - 6.216
     - 1.839
     - 0.849
     - 0.0107
   * - ff_cold
     - 2.703
     - 3.844
     - 4.916
     - 1.819
     - 0.311
     - 0.0062
   * - ss_cold
     - 2.729
     - 3.857
     - 4.916
     - 1.802
     - 0.472
     - 0.0096
   * - ff_hot
     - 3.351
     - 4.818
     - 6.216
     - 1.855
     - 0.699
     - 0.0087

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
     - 2.207
     - 3.108
     - 3.957
     - 1.793
     - 0.316
     - 0.0033
   * - ss_hot
     - 2.406
     - 3.406
     - 4.347
     - 1.807
     - 0.480
     - 0.0047
   * - ff_cold
     - 2.010
     - 2.811
     - 3.566
     - 1.775
     - 0.229
     - 0.0022
   * - ss_cold
     - 2.013
     - 2.813
     - 3.566
     - 1.772
     - 0.329
     - 0.0038
   * - ff_hot
     - 2.401
     - 3.404
     - 4.347
     - 1.811
     - 0.438
     - 0.0041

Wiring resistance
-----------------

Sign-off extracts capacitance only, so the figures above hold no wire
resistance. We ran the bench once with ``parasitics = "rc"`` on the bank
cell (``signoff sim`` on a copy of the SKY130 configuration, not committed)
to see what the wiring adds. Every wire of the return path counts here,
because the bench takes ``node`` and ``vss`` at their labels.

.. list-table:: SKY130, bench at tt, capacitance-only and RC extraction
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

With the bus the off conductance is 0.060 uS at ss_hot, over the 0.05 uS
row, and about half of the phase error at tt is wiring. Where the rest of
the resistance sits (buses, via stacks, plates or substrate taps) has not
been traced yet. Sign-off as configured does not judge it.

On SG13G2 every bank row is met, the phase row with little margin at ss_hot
(0.480 mrad). The placeholder switches miss the phase row on SKY130 at tt,
ss_hot and ff_hot. They are about 1.7 times too narrow for ss_hot, which the sizing of
``bin/gadsize size`` must take up. The row is listed in ``signoff/pending``.
The extracted span is below the schematic's (1.93 at tt on SKY130) because
the extracted cell adds about 0.29 pF at code 0, of which 0.14 pF is wiring
from node to vss.
