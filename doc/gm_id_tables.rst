gm/ID tables
============

gadsize sizes every transistor from tables of its operating point, made by
``gadsize lut KIT`` from ngspice DC sweeps of the kit's core NMOS and PMOS.
One deck per device type and corner holds a two-finger device of every table
length at every VSB, each VSB group on its own body source, and sweeps VGS and VDS
together in a nested DC sweep. Loading the model library is most of the cost
of a run, so one deck covers all lengths and all VSB points, and a kit needs
ten runs (two types at five corners). The NMOS deck also carries the
degeneration resistors, which are measured at the same corner.

The corners are the five of the specification, read from the kit's copy of
the locked limits: tt at 27 °C, ss_hot (85 °C), ff_cold (-40 °C), ss_cold
(-40 °C) and ff_hot (85 °C). Each corner loads its own process and resistor
corner, so on SKY130 ss_hot runs the ss transistors with the high resistors.

The table stores the device's currents, conductances and capacitances over
its finger count, so a row is one finger. Two fingers share their drain, as
the fingers of every drawn device do, so the drain junction per finger is
that of a shared strip. A single finger has a whole drain strip of its own,
and on SG13G2 its table overstated the junction of a 22-finger load by about
2.3 times, which made gadsize read the folded cell's lag 19 % high.

Grids
-----

The sweeps step VGS and VDS from 0 V in the sweep step, and the tables keep
the points listed below. Steps are finer where the curves bend, in moderate
inversion and near the saturation knee. On SKY130 the VDS steps are 25 mV up
to 0.6 V, because 50 mV steps left the gds of a pfet_01v8 load 5.5 % high
at 0.23 V at ss_cold, and that moved the predicted output conductance of
gm_cell by 7 %. The grids live in the section "gm/ID
tables" of each kit table in ``kits/``, together with the probe of each
operating-point parameter and the formula of every column. The devices are
written by the kit's ``kit::device_line``, as in the schematic netlists.

.. list-table::
   :header-rows: 1

   * -
     - sky130
     - sg13g2
   * - devices
     - nfet_01v8, pfet_01v8, W = 4 um per finger, nf = 2
     - sg13_lv_nmos, sg13_lv_pmos, w = 4 um per finger, ng = 2
   * - L (um)
     - 0.15 0.35 0.5 0.75 1 1.5 2
     - 0.13 0.2 0.3 0.5 0.75 1 1.5 2
   * - sweep step
     - 25 mV, 0 to 2 V
     - 20 mV, 0 to 1.34 V
   * - VGS kept
     - 0 to 0.3 V by 50 mV, to 1.5 V by 25 mV, to 2 V by 50 mV (65)
     - 0 to 0.2 V by 40 mV, to 0.9 V by 20 mV, to 1.34 V by 40 mV (52)
   * - VDS kept
     - 0 to 0.6 V by 25 mV, to 1.2 V by 0.1 V, 1.6 and 2 V (33)
     - 0 to 0.1 V by 20 mV, to 0.5 V by 40 mV, to 1.34 V by 0.12 V (23)
   * - VSB
     - 0 to 0.4 V by 0.1 V, 0.6, 0.8 and 1 V (8)
     - 0 to 0.6 V by 0.15 V, and 0.9 V (6)
   * - rows per table
     - 120,120
     - 57,408
   * - resistor
     - res_high_po 0.35, 0.69, 1.41 and 2.85 um wide
     - rppd 0.5, 1 and 2 um wide
   * - resistor lengths (um)
     - 2 5 10 20
     - 2 5 10 20

Tables
------

The tables are plain text in ``build/lut/KIT/``, one per device type and
corner (``nmos.tt.txt``, ``pmos.ss_hot.txt``, ``rpoly.ff_cold.txt``). Each
begins with ``#`` lines for the generator, the kit, the corner with its
process, temperature and resistor corner, the type and model, the width per
finger and the finger count, one line per axis and a line naming the columns.
For example::

    # gadsize gm/ID table, written by gadsize lut sky130
    # kit: sky130
    # corner: ss_hot
    # process: ss
    # temperature_C: 85
    # resistor_corner: high
    # type: pmos
    # model: sky130_fd_pr__pfet_01v8
    # w_um: 4
    # nf: 1
    # axis l_um: 0.15 0.35 0.5 0.75 1 1.5 2
    ...
    # columns: l_um vsb_V vgs_V vds_V id_A gm_S gds_S gmb_S cgg_F cgs_F cgd_F cdd_F vth_V vdsat_V

The rows run through the grid with L slowest and VDS fastest, in fixed
formats, so that the same kit tables and corners give byte-identical files.

.. list-table::
   :header-rows: 1

   * - column
     - contents
   * - l_um, vsb_V, vgs_V, vds_V
     - the grid point
   * - id_A, gm_S, gds_S, gmb_S
     - drain current and small-signal conductances of one finger
   * - cgg_F, cgs_F, cgd_F
     - gate capacitances, positive, with the overlaps added
   * - cdd_F
     - drain capacitance with the gate-drain overlap and the drain junction
   * - vth_V, vdsat_V
     - threshold and saturation voltage of the model

PMOS tables hold magnitudes: vgs_V is VSG, vds_V is VSD, vsb_V is VBS and
id_A flows from source to drain. Both models report their gate capacitances
without the overlaps (BSIM4 also reports cgs and cgd as negative
off-diagonal terms), so the column formulas in the kit tables add them. The
resistor tables have the columns w_um, l_um and r_ohm, measured with 0.1 V
across the resistor and the body at its low end.

Every table is first written as a ``.partial`` file. Only when every run of
the kit has succeeded are they renamed, so a failed run leaves the tables of
the last good build in place, and its error names the run folder. Each run
has its own folder, ``build/lut/KIT/runs/TYPE.CORNER/``, with its deck
``run.sp``, a ``.spiceinit`` that sets one thread, and the ngspice log
``run.out``. ``-jobs N`` (2 by default) sets how many runs go at once.

Lookup
------

``gadsize::lut::op KIT TYPE CORNER -l L -vds VDS -vsb VSB`` with one of
``-vgs VGS``, ``-gmid GMID`` or ``-idw IDW`` returns the operating point of
one finger of the table width as a dict. It holds every column of the table
under the column's name, and w_um (the table width), vgs, gmid, idw (ID per um
of width), gm_gds and ft_Hz (gm over 2 pi cgg). The caller scales the
currents, conductances and capacitances by W / w_um. For example::

    gadsize::lut::op sky130 nmos tt -l 0.5 -vds 0.6 -vsb 0.25 -gmid 15

gives the VGS at which gm/ID is 15 /V on a 0.5 um device with its drain
0.6 V and its source 0.25 V above the body, and every figure there.

The lookup interpolates linearly in L, so a table length is exact. Along VGS
and VSB, id, gm, gmb and gds are interpolated as logarithms wherever both
neighbours are positive, because they are exponential there below threshold,
and gds is also interpolated as a logarithm along VDS, where it falls by
decades from triode into saturation. The other columns are linear. A point
outside any grid fails and is never extrapolated. ``-gmid`` searches above the
peak of gm/ID, where gm/ID falls as VGS rises, and fails for a gm/ID above the
peak. ``-idw`` finds VGS by halving the grid interval where the current first
reaches the target. Both use a fixed count of 50 halvings.

``gadsize::lut::resistor KIT CORNER W L`` returns the resistance in ohms of
the kit's degeneration resistor from the straight line R = a + b L fitted to
the lengths of that width. A width the kit does not offer fails.

The tables are read on first use and kept. A missing table, a line that is
not one number per column, a table of another kit or corner, and a missing
column each fail with the file and, where there is one, the line. Reading
every table of a kit in one tclsh took 8.5 s on SKY130 and 6.5 s on SG13G2
(``gadsize::lut::table`` for every type and corner, on the tables of the run
below).

tests/lut.test compares the tables with a direct ngspice operating point of
the same device, at a table length but off every VGS, VDS and VSB grid line,
on both kits for NMOS and PMOS. Each case must hold id, gm and gds within 2 %.
Small tables of known values in ``tests/cases/lut/`` check the interpolation,
the searches and every failure above.

Run time
--------

Each kit was built once from an empty folder with
``bin/gadsize lut -jobs 2 -out DIR KIT`` on this machine, held to two of its
8 cores with ``taskset``: SG13G2 on 2026-12-21 with the two-finger decks, and
SKY130 again on 2026-12-22 after the 0.15 um length was added for the bank
switches, with helpers sharing the other cores.

.. list-table::
   :header-rows: 1

   * - kit
     - ngspice runs
     - wall time
     - tables
   * - sky130
     - 10
     - 60.2 s
     - 15
   * - sg13g2
     - 10
     - 32.4 s
     - 15
