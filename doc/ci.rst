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

The tuned benches reach the aim of 4 s a run on SKY130 away from tt, and
not on SG13G2, where the extracted cells of this sizing (longer PMOS
devices and 5 uA of fold current in gmq_tune) take 6 to 10 s. Their
operating points from scratch (the first, and one before each ac analysis)
still need gmin stepping there. Moving the code bits in quarter, sixteenth
or 64th steps gave 22, 100 and 411 restarts instead of fewer, and KLU failed
on this deck before, so both stay as they are.

Whole run
---------

TIMING
