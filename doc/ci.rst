CI run time
===========

``.ci/run`` installs what it uses, runs ``make test``, builds the tables,
sizing, netlists, layouts and wiring checks of both kits (one kit per core),
and then runs ``signoff run`` on both kits at once. The architecture allows
60 minutes on a 2-core machine.

A run on a clean clone of commit 0ef7aa8, held to two cores with
``taskset -c 0,1 bash .ci/run`` on 2026-12-22, took 37 minutes 39 seconds
and ended with SIGNOFF OPEN on both kits. Each kit now signs off gm_cell,
gmq_tune, gmg_tune and bank. Sign-off's own log gives the longest checks:

.. list-table::
   :header-rows: 1

   * - check
     - SKY130
     - SG13G2
   * - spec (benches gm, lin, gm_tune, gm_tune_gain and bank at five
       corners, 30 mismatch samples of gm and of gm_tune)
     - 1618 s
     - 1570 s
   * - drc
     - 30 s
     - 30 s
   * - lvs and pex
     - 33 s
     - 53 s

The tests (205 cases, with both kits' tables built first) and the sizing and
views of both kits took about 14 minutes before sign-off began. The two
sign-off runs share the two cores, so each spec check runs at about half
speed. The ac bench of the filter will dominate once it exists, and its
solve time is to be measured on the first extracted netlist (design review
R10). An earlier run of commit a785de6, with gm_cell alone, took 12 minutes
29 seconds.
