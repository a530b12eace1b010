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

The first cell is sized by hand for the Gmf of the plan, 126 uS, at 50 uA per
side. Gm = (gm/2)/(1 + N) with N = gm Rs/2, where the source sees gm + gmb
because the body sits at vss. With 16 um of pair width at L = 0.5 um the tt
operating point gives gm = 703 uS and gmb = 135 uS (gm/ID = 14). A 7.8 um
res_high_po_0p69 gives Rs = 4.20 kOhm, so N = 1.76 and the hand calculation
gives Gm = 127.4 uS.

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
     - 16/0.5
     - 4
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
wide to keep their VDSAT near 0.15 V. The cascodes run at the same current
density as the devices under them, so their gate bias can track the common
mode and the load gate.

Cell bench
----------

``bench/gm.sp`` holds both outputs at the common mode (1.05 V on SKY130) and
drives the inputs about the same common mode. Two servos that act at DC only
stand in for the bias block and the common-mode loop. One sets the tail gate
so that the cell draws 100 uA from vss, the other sets the load gate so that
the holding sources carry no DC current. The NMOS cascode gate sits 0.25 V
above the common mode and the PMOS cascode gate 0.3 V below the load gate, so
the cascode margins follow the corners as a replica bias would. The bias
values come from the ``bench`` entry of the parameter file, through
``netlist/sky130/gm_cell_bench.spice``.

The bench prints:

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - gm_us
     - Gm at 100 kHz, real part of i(outp) per differential volt
   * - gout_us
     - differential output conductance at 100 kHz
   * - idd_ma
     - supply current, -i(vdd), a positive number

Results on the schematic, from
``signoff sim signoff/if_biquad_sky130.toml gm --corner CORNER --schematic``:

.. list-table::
   :header-rows: 1

   * - corner
     - gm_us
     - gout_us
     - idd_ma
   * - tt
     - 127.3
     - 0.106
     - 0.100
   * - ss_hot
     - 110.9
     - 0.184
     - 0.100
   * - ff_cold
     - 150.9
     - 0.079
     - 0.100
   * - ss_cold
     - 153.0
     - 0.113
     - 0.100
   * - ff_hot
     - 109.3
     - 0.179
     - 0.100

Gm moves with the resistor corner and with temperature, from 0.87 to 1.21 of
its tt value. The frequency bank of the filter absorbs that spread, and the
sign-off goal on gm_us (78 to 160 uS) is the span of the planned bank, 0.62
to 1.27 of nominal. The goal on gout_us, at most 1.1 uS, is this cell's share
of the nominal node budget: 25 % of Gmf/Q over the 2.8 Gmf of transconductance
on the bandpass node.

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
