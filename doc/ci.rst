CI run time
===========

``.ci/run`` installs what it uses, runs ``make test``, builds the tables,
sizing, netlists, layouts and wiring checks of both kits (one kit per core),
and then runs ``signoff run`` on both kits at once. The architecture allows
60 minutes on a 2-core machine.

Benches
-------

Sign-off runs each bench on the extracted cells at the five corners, and
the gm and gm_tune benches also over 30 mismatch samples at tt, so each kit
takes 85 bench runs:

.. list-table::
   :header-rows: 1

   * - bench
     - cell
     - runs per kit
   * - gm
     - gm_cell
     - 35
   * - lin
     - gm_cell
     - 5
   * - gm_tune
     - gmq_tune
     - 35
   * - gm_tune_gain
     - gmg_tune
     - 5
   * - bank
     - bank
     - 5

Every bench used to restart gmin stepping at nearly every point after its
first, because the tail servo of the bench bias (a behavioural source of
gain 1000 on the mirror's drain) does not converge from a neighbouring
solution. After its first operating point each bench now holds the tail
gate at the servo's value and opens the servo. The table gives the seconds
of one run at tt and at ss_hot on the extracted cells of commit 068ae73,
with the bench decks of commit caf6137 (before) and of commit 068ae73
(after), run through ``gadsize::bench`` on one core and best of two. The
machine ran a CI job on two other cores at the time, so the figures carry
some 20 % of noise. About 3.5 s of every SKY130 run at tt is ngspice
reading the kit's library, which the other corners read faster.

.. list-table:: Seconds per run, before / after
   :header-rows: 1

   * - bench
     - SKY130 tt
     - SKY130 ss_hot
     - SG13G2 tt
     - SG13G2 ss_hot
   * - gm
     - 5.2 / 4.5
     - 1.7 / 1.0
     - 12.3 / 12.4
     - 7.1 / 4.4
   * - lin
     - 6.1 / 5.8
     - 35.2 / 2.4
     - 12.6 / 10.4
     - 10.6 / 8.6
   * - gm_tune
     - 32.1 / 5.8
     - 36.3 / 3.0
     - 29.4 / 9.7
     - 12.2 / 6.1
   * - gm_tune_gain
     - 6.3 / 8.9
     - 43.1 / 5.9
     - 16.0 / 8.0
     - 18.2 / 9.6
   * - bank
     - 4.2 / 4.1
     - 0.8 / 0.8
     - 0.6 / 0.8
     - 0.7 / 0.7

gm_tune meets the aim of 4 s a run on SKY130 away from tt (3.0 s at
ss_hot). gm_tune_gain takes 5.9 s there, and both take 6 to 10 s on
SG13G2, whose extracted tuned cells of this sizing have longer PMOS devices
and, in gmq_tune, 5 uA of fold current. Their operating points from scratch
(the first, and one before each ac analysis) still need gmin stepping
there. Moving the code bits in quarter, sixteenth or 64th steps gave 22,
100 and 411 restarts instead of fewer, and KLU failed on this deck before,
so both stay as they are.

Common-mode loop and bias benches
---------------------------------

The bias bench adds 35 runs per kit (five corners and 30 mismatch samples)
and the loop bench five. A loop run solves the whole bandpass node with its
cells and banks, which takes about 135 s on one idle core at tt (sign-off's
deck of the extracted SKY130 cells of commit dbd9ccd, where gmin stepping
restarts at each of its six operating points) and 6 to 7 minutes in CI, where the other
kit's runs share the machine. A clean-clone run of commit dbd9ccd on two
cores (``taskset -c 6,7 bash .ci/run``, with two more jobs on the other
cores) took 42 minutes: 10.5 minutes of ``make test`` (506 cases), 8.5
minutes of sizing and views, and 23 minutes of sign-off, of which the
SKY130 spec check took 1398 s and the SG13G2 one 1139 s. The loop bench is
the first place to save time, by carrying its operating point from one
analysis to the next.

Whole run
---------

A run on a clean clone of commit f5b2d22, held to two cores with
``taskset -c 0,1 bash .ci/run`` on 2026-12-22, took 24 minutes 33 seconds and ended with SIGNOFF OPEN on both
kits, with every failing item on ``signoff/pending``. From the build
folder's time stamps:

.. list-table::
   :header-rows: 1

   * - step
     - time
   * - tables of both kits
     - 1.5 min
   * - ``make test`` (427 cases)
     - 4.5 min
   * - sizing, netlists, layouts and wiring, one kit per core
     - 3.7 min (SKY130), 8.0 min (SG13G2)
   * - ``signoff run``, both kits at once
     - 4.2 min (SKY130), 10.6 min (SG13G2)

Sign-off's spec check, which runs the 85 bench runs of a kit, took 249 s on
SKY130 and 634 s on SG13G2, against 1618 s and 1570 s at commit 0ef7aa8.
The SG13G2 sizing tries the node twice with longer devices before it fits
the conductance budget, and runs the cells' benches each time, so it sets
the pace of the views. The ac bench of the filter will dominate once it
exists, and its solve time is to be measured on the first extracted
netlist (design review R10).
