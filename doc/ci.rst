==========================
CI Run Time and Sign-off
==========================

1 Run
=====

CI runs .ci/run on a clean clone with an empty HOME, so ccache starts cold. The figures below come from run isocsm_ci@1ba0c56, made on this machine with the script held to two cores (taskset -c 0,1, so nproc gives 2 jobs). The Debian packages were already installed on this machine, so the install step only confirmed them.

2 Wall Time of Each Step
========================

The table gives the wall time of each step of that run against the 60-minute limit.

.. list-table::
   :header-rows: 1

   * - step
     - wall time
     - note
   * - install
     - 4 s
     - packages present, nothing downloaded
   * - build and `make check`
     - 2 min 22 s
     - 42 compiled files, ctest 52 s for 150 tests
   * - characterise ss_0p63v_125c
     - 46 s
     - extraction 24 s, trajectory 1 s, timing 9 s, transistor checks 9 s
   * - characterise tt_0p70v_25c
     - 43 s
     - extraction 25 s, trajectory 1 s, timing 7 s, transistor checks 8 s
   * - signoff run
     - 3 s
     - whole configuration, SIGNOFF OPEN
   * - total
     - 3 min 58 s
     -

The tests that extract NAND3xp33_ASAP7_75t_R input C fill build/cache first, so the characterise steps read those two models from the cache. The extraction time of each corner is printed in the CI log on the line that ends each characterise step.

3 Sign-off Figures
==================

The arcs check of `signoff` re-simulated 108 items, and every one passed. The table gives the worst item of each cell and corner as a share of its allowance (5% or 2 ps, whichever is larger), read from build/signoff/isocsm_ci/report.json of the same run.

.. list-table::
   :header-rows: 1

   * - cell
     - corner
     - worst item
     - error
     - share of allowance
   * - INVx1_ASAP7_75t_SL
     - ss_0p63v_125c
     - slew A-Y fall
     - -1.00 ps (-0.79%)
     - 0.16
   * - INVx1_ASAP7_75t_SL
     - tt_0p70v_25c
     - slew A-Y fall
     - -0.96 ps (-0.79%)
     - 0.16
   * - NAND2xp33_ASAP7_75t_R
     - ss_0p63v_125c
     - slew B-Y rise
     - -0.55 ps (-1.10%)
     - 0.22
   * - NAND2xp33_ASAP7_75t_R
     - tt_0p70v_25c
     - delay A-Y fall, between grid points
     - -0.31 ps (-0.62%)
     - 0.12
   * - NAND3xp33_ASAP7_75t_R
     - ss_0p63v_125c
     - slew B-Y fall, between grid points
     - -0.87 ps (-0.82%)
     - 0.16
   * - NAND3xp33_ASAP7_75t_R
     - tt_0p70v_25c
     - slew A-Y fall, between grid points
     - -1.10 ps (-1.47%)
     - 0.29

The reference check put the median error of the kit-check library against the kit's own tables at tt_0p70v_25c at 2.69% over 2514 entries (bound 25%), with NAND3xp33_ASAP7_75t_R furthest at 3.06%. The ss_0p63v_125c corner has no kit tables to compare with.
