CI run time
===========

``.ci/run`` installs what it uses, runs ``make test``, builds the tables,
sizing, netlists, layouts and wiring checks of both kits (one kit per core),
and then runs ``signoff run`` on both kits at once. The architecture allows
60 minutes on a 2-core machine.

A run on a clean clone of commit a785de6, held to two cores with
``taskset -c 0,1 bash .ci/run`` on 2026-12-21, took 12 minutes 29 seconds
and ended with SIGNOFF OPEN on both kits. Sign-off's own log gives the
longest checks:

.. list-table::
   :header-rows: 1

   * - check
     - SKY130
     - SG13G2
   * - spec (benches gm and lin at five corners, 30 mismatch samples of gm)
     - 150 s
     - 341 s
   * - drc
     - 8 s
     - 19 s
   * - lvs and pex
     - 4 s
     - 2 s

The rest is the tests with their gm/ID tables (both kits' tables are built
first, then 154 cases run) and the sizing, of which SG13G2 takes about
2 minutes 20 seconds. The ac bench of the filter will dominate once it
exists, and its solve time is to be measured on the first extracted netlist
(design review R10).
