==========================
CI Run Time and Sign-off
==========================

1 Run
=====

CI runs .ci/run on a clean clone with an empty HOME, so ccache starts cold. The figures below come from run isocsm_ci@bbb33c6, made on this machine from a clean clone of that commit with the script held to two cores (taskset -c 0,1, so nproc gives 2 jobs) and with shared/ beside the clone, so the lock was compared. The Debian packages were already installed on this machine, so the install step only confirmed them. The CI sample is NAND3xp33_ASAP7_75t_R, AOI22xp5_ASAP7_75t_L, OAI21xp5_ASAP7_75t_SL, MAJIxp5_ASAP7_75t_SL, XOR2xp5_ASAP7_75t_R, BUFx4_ASAP7_75t_L, INVx1_ASAP7_75t_SL and NAND2xp33_ASAP7_75t_R at ss_0p63v_125c, ss_0p63v_m40c and, as a kit check, tt_0p70v_25c, with 34 models a corner.

2 Wall Time of Each Step
========================

The table gives the wall time of each step of that run against the 60-minute limit.

.. list-table::
   :header-rows: 1

   * - step
     - wall time
     - note
   * - install
     - 2 s
     - packages present, nothing downloaded
   * - build and `make check`
     - 5 min 12 s
     - ctest 193 s for 303 tests
   * - characterise ss_0p63v_125c
     - 13 min 12 s
     - extraction 660 s, trajectory 8 s, timing 55 s, transistor checks 60 s
   * - characterise ss_0p63v_m40c
     - 13 min 35 s
     - extraction 697 s, trajectory 10 s, timing 52 s, transistor checks 48 s
   * - characterise tt_0p70v_25c
     - 14 min 10 s
     - extraction 619 s, trajectory 23 s, timing 57 s, transistor checks 124 s
   * - misses check
     - below 1 s
     - 24 cells attempted at 3 corners, 2 left out, each under its own row
   * - signoff run
     - 54 s
     - whole configuration, SIGNOFF OPEN, of which the one_sweep fault 30 s
   * - total
     - 47 min 6 s
     -

The total is under the 50 minutes at which the budget of the plan (section 10.2) must be restated, but extraction took 32 min 56 s against the 16 minutes booked for it. Each characterise step prints the ngspice time of every cell on a line of its own. Summed over both workers at ss_0p63v_125c, the cells took 416 s (AOI22xp5, 12 models), 399 s (XOR2xp5, 4 models), 298 s (MAJIxp5, 6 models), 114 s (OAI21xp5, 5 models), 29 s (NAND3xp33, 3 models), 29 s (BUFx4, 1 model), 21 s (NAND2xp33, 2 models) and 0.6 s (INVx1, 1 model), which is 38 s a model against the 18 s of the plan. The four-axis capacitance tables and the operating points of the AC runs, which start with gmin stepping (review row N6), carry most of it, and the XOR2xp5 model of A at B = 1 ran its current session in two or three nesting orders before one ended without a singular-matrix warning. The excess stands on signoff/pending as plan:budget:extraction until the capacitance-grid study cuts it. The tests that extract models at tt_0p70v_25c fill build/cache first, so that corner reads some models from the cache.

3 Sign-off Figures
==================

The spec check passed all 9 rows of the chain bench (``isocsm validate chain``), whose figures are given in doc/solver.rst. The faults check caught one_sweep in 30 s. The logic check passed 22 items.

The arcs check of `signoff` judged 1090 items, and every one passed. Each input with several sensitising side states has a timing group with `when` and sdf_cond for each state and a group without `when`, which signoff compares with the slowest state that the group allows. The liberty check is open only for the rows of signoff/pending: the phase-2 cells DFFHQNx1_ASAP7_75t_L and ICGx1_ASAP7_75t_R, and BUFx4_ASAP7_75t_L and XOR2xp5_ASAP7_75t_R at ss_0p63v_m40c, whose transistor-level transients find no operating point (review row N9).

The table gives the worst delay or slew item of each cell and corner as a share of its allowance (5% or 2 ps, whichever is larger). It was printed by scripts/worst_arcs.py from build/signoff/isocsm_ci/report.json of the same run. Where signoff lists several ngspice values for a group without `when`, the script takes the delay against the largest and the slew against the range of the states.

.. list-table::
   :header-rows: 1

   * - cell
     - corner
     - worst item
     - error
     - share of allowance
   * - AOI22xp5_ASAP7_75t_L
     - ss_0p63v_125c
     - slew/A2-Y@A1&!B1&B2/fall/between
     - -0.72 ps (-1.23%)
     - 0.25
   * - AOI22xp5_ASAP7_75t_L
     - ss_0p63v_m40c
     - slew/B2-Y@!A1&!A2&B1/fall/between
     - -0.70 ps (-1.32%)
     - 0.26
   * - AOI22xp5_ASAP7_75t_L
     - tt_0p70v_25c
     - slew/B1-Y@!A1&A2&B2/fall
     - -0.44 ps (-1.29%)
     - 0.22
   * - BUFx4_ASAP7_75t_L
     - ss_0p63v_125c
     - delay/A-Y/fall/between
     - -0.88 ps (-1.30%)
     - 0.26
   * - BUFx4_ASAP7_75t_L
     - tt_0p70v_25c
     - delay/A-Y/fall/between
     - -0.57 ps (-1.18%)
     - 0.24
   * - INVx1_ASAP7_75t_SL
     - ss_0p63v_125c
     - slew/A-Y/fall
     - -1.00 ps (-0.79%)
     - 0.16
   * - INVx1_ASAP7_75t_SL
     - ss_0p63v_m40c
     - delay/A-Y/fall/between
     - -0.78 ps (-0.84%)
     - 0.17
   * - INVx1_ASAP7_75t_SL
     - tt_0p70v_25c
     - slew/A-Y/fall
     - -0.95 ps (-0.78%)
     - 0.16
   * - MAJIxp5_ASAP7_75t_SL
     - ss_0p63v_125c
     - slew/A-Y@B&!C/fall/between
     - -1.13 ps (-1.30%)
     - 0.26
   * - MAJIxp5_ASAP7_75t_SL
     - ss_0p63v_m40c
     - delay/C-Y@!A&B/rise/between
     - -1.10 ps (-1.52%)
     - 0.30
   * - MAJIxp5_ASAP7_75t_SL
     - tt_0p70v_25c
     - slew/A-Y@B&!C/fall/between
     - -0.69 ps (-3.86%)
     - 0.34
   * - NAND2xp33_ASAP7_75t_R
     - ss_0p63v_125c
     - slew/B-Y/rise
     - -0.54 ps (-1.09%)
     - 0.22
   * - NAND2xp33_ASAP7_75t_R
     - ss_0p63v_m40c
     - slew/B-Y/rise/between
     - -0.69 ps (-1.08%)
     - 0.22
   * - NAND2xp33_ASAP7_75t_R
     - tt_0p70v_25c
     - delay/A-Y/fall/between
     - -0.31 ps (-0.62%)
     - 0.12
   * - NAND3xp33_ASAP7_75t_R
     - ss_0p63v_125c
     - slew/B-Y/fall/between
     - -0.87 ps (-0.82%)
     - 0.16
   * - NAND3xp33_ASAP7_75t_R
     - ss_0p63v_m40c
     - slew/C-Y/fall
     - 1.02 ps (1.61%)
     - 0.32
   * - NAND3xp33_ASAP7_75t_R
     - tt_0p70v_25c
     - slew/A-Y/fall/between
     - -1.09 ps (-1.45%)
     - 0.29
   * - OAI21xp5_ASAP7_75t_SL
     - ss_0p63v_125c
     - slew/A2-Y/fall
     - -0.77 ps (-0.76%)
     - 0.15
   * - OAI21xp5_ASAP7_75t_SL
     - ss_0p63v_m40c
     - slew/B-Y@A1&!A2/rise/between
     - -0.51 ps (-1.09%)
     - 0.22
   * - OAI21xp5_ASAP7_75t_SL
     - tt_0p70v_25c
     - slew/A2-Y/fall/between
     - -0.65 ps (-1.12%)
     - 0.22
   * - XOR2xp5_ASAP7_75t_R
     - ss_0p63v_125c
     - slew/B-Y@A/rise/between
     - -0.66 ps (-1.30%)
     - 0.26
   * - XOR2xp5_ASAP7_75t_R
     - tt_0p70v_25c
     - slew/B-Y@A/rise/between
     - -0.89 ps (-1.12%)
     - 0.22

The reference check put the median error of the kit-check library against the kit's own tables at tt_0p70v_25c at 2.44% over 17988 entries (bound 25%), with XOR2xp5_ASAP7_75t_R furthest at 3.48%. The ss_0p63v_125c and ss_0p63v_m40c corners have no kit tables to compare with.

The arc transients of `signoff` at ss_0p63v_m40c start from an ngspice operating point, which needs more than the default 100 Newton iterations on vectors that leave a node between two off transistors. Both configurations therefore set itl1 to 1000 in their [spice] table.
