==========================
CI Run Time and Sign-off
==========================

1 Run
=====

CI runs .ci/run on a clean clone with an empty HOME, so ccache starts cold. The figures below come from run isocsm_ci@802c4ee, made on this machine from a clean clone of that commit with the script held to two cores (taskset -c 0,1, so nproc gives 2 jobs) and with shared/ beside the clone, so the lock was compared. The Debian packages were already installed on this machine, so the install step only confirmed them. The CI sample is NAND3xp33_ASAP7_75t_R, INVx1_ASAP7_75t_SL and NAND2xp33_ASAP7_75t_R at ss_0p63v_125c, ss_0p63v_m40c and, as a kit check, tt_0p70v_25c.

2 Wall Time of Each Step
========================

The table gives the wall time of each step of that run against the 60-minute limit.

.. list-table::
   :header-rows: 1

   * - step
     - wall time
     - note
   * - install
     - 3 s
     - packages present, nothing downloaded
   * - build and `make check`
     - 2 min 57 s
     - ctest 80 s for 253 tests
   * - characterise ss_0p63v_125c
     - 45 s
     - extraction 27 s, trajectory 1 s, timing 7 s, transistor checks 8 s
   * - characterise ss_0p63v_m40c
     - 44 s
     - extraction 26 s, trajectory 1 s, timing 6 s, transistor checks 8 s
   * - characterise tt_0p70v_25c
     - 49 s
     - extraction 32 s, trajectory 1 s, timing 7 s, transistor checks 7 s
   * - misses check
     - below 1 s
     - 9 cells attempted at 3 corners, none left out
   * - signoff run
     - 18 s
     - whole configuration, SIGNOFF OPEN, of which the one_sweep fault 13 s
   * - total
     - 5 min 36 s
     -

The tests that extract NAND3xp33_ASAP7_75t_R input C at the three corners fill build/cache first, so the characterise steps read those models from the cache. The extraction time of each corner is printed in the CI log on the line that ends each characterise step.

3 Sign-off Figures
==================

The spec check passed all 9 rows of the chain bench (``isocsm validate chain``), whose figures are given in doc/solver.rst. The faults check caught one_sweep in 13 s. That time holds two builds of a fresh tree in copies of the project, one clean and one patched. The ccache statistics of the run were not read, but against the 2 min 57 s of the first build the time shows that the objects came from the cache.

The arcs check of `signoff` judged 162 items, and every one passed. Of these, 144 are delays and slews that it simulated again in ngspice, and 18 are pin capacitances, which it only compares within a factor of 1.35 with a range of charge over swing from its own runs. The widest such range spans a factor of 1.74 (0.1923 to 0.3339 fF, NAND2xp33_ASAP7_75t_R pin B at ss_0p63v_125c). Every written pin capacitance lies at the upper end of its range, at most 0.15% beyond it, so these items show the order of the figure and no more. The project's own check of pin capacitance is the second calculation Second.PinCapacitanceMatchesInputRow.

The table gives the worst delay or slew item of each cell and corner as a share of its allowance (5% or 2 ps, whichever is larger), read from build/signoff/isocsm_ci/report.json of the same run.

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
     - ss_0p63v_m40c
     - delay A-Y fall, between grid points
     - -0.79 ps (-0.86%)
     - 0.17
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
     - ss_0p63v_m40c
     - slew B-Y rise, between grid points
     - -0.69 ps (-1.09%)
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
     - ss_0p63v_m40c
     - slew C-Y fall
     - 1.03 ps (1.62%)
     - 0.32
   * - NAND3xp33_ASAP7_75t_R
     - tt_0p70v_25c
     - slew A-Y fall, between grid points
     - -1.10 ps (-1.47%)
     - 0.29

The reference check put the median error of the kit-check library against the kit's own tables at tt_0p70v_25c at 2.69% over 2514 entries (bound 25%), with NAND3xp33_ASAP7_75t_R furthest at 3.06%. The ss_0p63v_125c and ss_0p63v_m40c corners have no kit tables to compare with.

The arc transients of `signoff` at ss_0p63v_m40c start from an ngspice operating point, which needs more than the default 100 Newton iterations on vectors that leave a node between two off transistors. Both configurations therefore set itl1 to 1000 in their [spice] table. Without it the arcs check ended in error on NAND3xp33_ASAP7_75t_R at that corner, and with it the same libraries passed.
