==========================
CI Run Time and Sign-off
==========================

1 Run
=====

CI runs .ci/run on a clean clone with an empty HOME, so ccache starts cold. The figures below come from run isocsm_ci@dae07f5, made on this machine from a clean clone of that commit with the script held to two cores (taskset -c 0,1, so nproc gives 2 jobs), HOME set to an empty folder and shared/ beside the clone, so the lock was compared. The Debian packages were already installed on this machine, so the install step only confirmed them. A release characterisation ran on six other cores of the machine during the build and test step only. The CI sample is NAND3xp33_ASAP7_75t_R, AOI22xp5_ASAP7_75t_L, OAI21xp5_ASAP7_75t_SL, MAJIxp5_ASAP7_75t_SL, XOR2xp5_ASAP7_75t_R, BUFx4_ASAP7_75t_L, INVx1_ASAP7_75t_SL and NAND2xp33_ASAP7_75t_R at ss_0p63v_125c, ss_0p63v_m40c and, as a kit check, tt_0p70v_25c, with 34 models a corner. The capacitance tables hold the grids of the capacitance-grid study (doc/capacitance_grid.rst), 7, 9 and 5 points an axis in two, three and four axes.

2 Wall Time of Each Step
========================

The table gives the wall time of each step of that run against the 60-minute limit, beside the same steps of run isocsm_ci@30ad5cc, the run of the extraction-cost cuts, on the same machine.

.. list-table::
   :header-rows: 1

   * - step
     - wall time
     - isocsm_ci@30ad5cc
     - note
   * - install
     - 4 s
     - 3 s
     - packages present, nothing downloaded
   * - build and `make check`
     - 8 min 2 s
     - 7 min 32 s
     - ctest 295 s for 434 tests, of which the deck-listing test 147 s
   * - characterise ss_0p63v_125c
     - 10 min 1 s
     - 11 min 48 s
     - extraction 322 s, trajectory 20.3 s, timing 70.9 s, transistor checks 169 s
   * - characterise ss_0p63v_m40c
     - 11 min 51 s
     - 13 min 58 s
     - extraction 403 s, trajectory 23.5 s, timing 88.9 s, transistor checks 174 s
   * - characterise tt_0p70v_25c
     - 9 min 2 s
     - 8 min 43 s
     - extraction 268 s, trajectory 22.7 s, timing 76.8 s, transistor checks 152 s
   * - misses check
     - below 1 s
     - below 1 s
     - 24 cells attempted at 3 corners, 1 left out, under its own row
   * - signoff run
     - 43 s
     - 53 s
     - whole configuration, SIGNOFF OPEN, of which the one_sweep fault 16 s
   * - total
     - 39 min 43 s
     - 42 min 57 s
     -

The run is within the 60 minutes of the limit on this machine. It is past the 30 minutes of the goal of the time budget (plan, section 10.2), and extraction, 16 min 33 s for the three corners, is past the 12 minutes booked for it, so plan:budget:extraction stays on signoff/pending. Summed over both workers at ss_0p63v_125c, the cells took 191 s (AOI22xp5, 12 models), 185 s (XOR2xp5, 4 models), 172 s (MAJIxp5, 6 models), 63.1 s (OAI21xp5, 5 models), 17.1 s (NAND3xp33, 3 models), 10.9 s (NAND2xp33, 2 models), 0.25 s (INVx1) and 0.02 s (BUFx4, whose model the tests had cached): 639 s, or 18.8 s a model against the 18 s of the plan. The other corners took 803 s (ss_0p63v_m40c) and 532 s (tt_0p70v_25c). Against run isocsm_ci@30ad5cc the same sessions took 30% less here, and their decks did not change. The deck-listing test (Decks.*) characterises INVx1_ASAP7_75t_SL and NAND2xp33_ASAP7_75t_R at ss_0p63v_m40c three times from empty caches, and adds about 2.5 minutes to the test step.

The table gives each cut with its measured effect.

.. list-table::
   :header-rows: 1

   * - cut
     - effect
     - measured on
   * - capacitance grids of the study
     - AC runs of the sample over three corners from 691086 to 232320
     - doc/capacitance_grid.rst
   * - AC operating points by Newton, gmin stepping as the second attempt
     - 800 AC runs of AOI22xp5 A1 in 1.05 s against 1.6 to 2.9 s
     - the session truncated to 800 runs, ngspice alone
   * - ngspice heap kept between analyses (glibc trim threshold and top pad 64 MB)
     - the same 800 runs from 3.1 s to 1.8 s with gmin stepping, a byte-identical result file
     - the same truncated session
   * - ngspice stopped at the first singular-matrix or failed operating-point line
     - the two failing nesting orders of XOR2xp5_ASAP7_75t_R A with B high at ss_0p63v_125c took 15.6 s and 3.7 s against 106 s and 103 s
     - runs isocsm_ci@30ad5cc and isocsm_ci@5ead342

Each characterise step prints a line for every deck that is run again. In this run the transistor transients of BUFx4_ASAP7_75t_L A rising (10 decks at each of ss_0p63v_m40c and tt_0p70v_25c) and of XOR2xp5_ASAP7_75t_R A falling with B high and B falling with A high (10 decks each at ss_0p63v_m40c), the BUFx4 pin-capacitance and start decks at both corners and the XOR2xp5 start decks with both inputs high at ss_0p63v_m40c took the pivrel=1 retry, and the AC session of XOR2xp5_ASAP7_75t_R B with A high at ss_0p63v_125c took the noopiter attempt. Every retry solved its deck at its second attempt, so BUFx4 and XOR2xp5 are written at ss_0p63v_m40c and no deck of the sample took the third (KLU with itl1=1000). The model files of each corner take 56 MiB, against the 300 MB of the memory budget (plan, section 10.3). The cache of the run took 350 MiB on disk, its entries compressed, against 2.63 GB in run isocsm_ci@30ad5cc.

3 Sign-off Figures
==================

The spec check passed all 9 rows of the chain bench (``isocsm validate chain``), whose figures are given in doc/solver.rst. The faults check caught one_sweep in 16 s. The logic check passed 23 items.

The arcs check of `signoff` judged 1086 items, and every one passed, among them the items of BUFx4_ASAP7_75t_L and XOR2xp5_ASAP7_75t_R at ss_0p63v_m40c, which `signoff` simulates with its own options. Each input with several sensitising side states has a timing group with `when` and sdf_cond for each state and a group without `when`, which holds the largest delay and, taken separately, the largest transition over the states. The liberty check is open only for the rows of signoff/pending: the phase-2 cells DFFHQNx1_ASAP7_75t_L and ICGx1_ASAP7_75t_R, and NAND3xp33_ASAP7_75t_R at ss_0p63v_m40c, whose input C with A and B high misses the arc bound on transition (5.39% at 320 ps into 0.36 fF against transistors).

The table gives the worst delay or slew item of each cell and corner as a share of its allowance (5% or 2 ps, whichever is larger). It was printed by scripts/worst_arcs.py from build/signoff/isocsm_ci/report.json of the same run. Where signoff lists several ngspice values for a group without `when`, the script takes the delay and the slew against the largest of the states.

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
     - -0.73 ps (-1.25%)
     - 0.25
   * - AOI22xp5_ASAP7_75t_L
     - ss_0p63v_m40c
     - slew/B2-Y@!A1&!A2&B1/fall/between
     - -0.73 ps (-1.38%)
     - 0.28
   * - AOI22xp5_ASAP7_75t_L
     - tt_0p70v_25c
     - slew/A2-Y/fall/between
     - -0.58 ps (-1.81%)
     - 0.29
   * - BUFx4_ASAP7_75t_L
     - ss_0p63v_125c
     - delay/A-Y/fall/between
     - -0.91 ps (-1.35%)
     - 0.27
   * - BUFx4_ASAP7_75t_L
     - ss_0p63v_m40c
     - delay/A-Y/rise
     - 0.27 ps (0.53%)
     - 0.11
   * - BUFx4_ASAP7_75t_L
     - tt_0p70v_25c
     - delay/A-Y/fall/between
     - -0.62 ps (-1.27%)
     - 0.25
   * - INVx1_ASAP7_75t_SL
     - ss_0p63v_125c
     - slew/A-Y/fall
     - -0.98 ps (-0.78%)
     - 0.16
   * - INVx1_ASAP7_75t_SL
     - ss_0p63v_m40c
     - delay/A-Y/fall/between
     - -0.78 ps (-0.84%)
     - 0.17
   * - INVx1_ASAP7_75t_SL
     - tt_0p70v_25c
     - slew/A-Y/fall
     - -0.94 ps (-0.78%)
     - 0.16
   * - MAJIxp5_ASAP7_75t_SL
     - ss_0p63v_125c
     - slew/A-Y@B&!C/fall/between
     - -1.06 ps (-1.21%)
     - 0.24
   * - MAJIxp5_ASAP7_75t_SL
     - ss_0p63v_m40c
     - slew/A-Y@B&!C/fall/between
     - -0.62 ps (-2.35%)
     - 0.31
   * - MAJIxp5_ASAP7_75t_SL
     - tt_0p70v_25c
     - slew/A-Y@B&!C/fall/between
     - -0.66 ps (-3.69%)
     - 0.33
   * - NAND2xp33_ASAP7_75t_R
     - ss_0p63v_125c
     - slew/B-Y/rise
     - -0.61 ps (-1.22%)
     - 0.24
   * - NAND2xp33_ASAP7_75t_R
     - ss_0p63v_m40c
     - slew/B-Y/rise/between
     - -0.73 ps (-1.15%)
     - 0.23
   * - NAND2xp33_ASAP7_75t_R
     - tt_0p70v_25c
     - delay/A-Y/fall/between
     - -0.31 ps (-0.61%)
     - 0.12
   * - NAND3xp33_ASAP7_75t_R
     - ss_0p63v_125c
     - delay/C-Y/rise/between
     - -0.43 ps (-0.86%)
     - 0.17
   * - NAND3xp33_ASAP7_75t_R
     - tt_0p70v_25c
     - slew/A-Y/fall/between
     - -1.11 ps (-1.49%)
     - 0.30
   * - OAI21xp5_ASAP7_75t_SL
     - ss_0p63v_125c
     - slew/A2-Y/fall
     - -0.74 ps (-0.73%)
     - 0.15
   * - OAI21xp5_ASAP7_75t_SL
     - ss_0p63v_m40c
     - slew/B-Y@A1&!A2/rise/between
     - -0.54 ps (-1.15%)
     - 0.23
   * - OAI21xp5_ASAP7_75t_SL
     - tt_0p70v_25c
     - slew/A2-Y/fall/between
     - -0.62 ps (-1.06%)
     - 0.21
   * - XOR2xp5_ASAP7_75t_R
     - ss_0p63v_125c
     - slew/A-Y/rise/between
     - -0.60 ps (-1.35%)
     - 0.27
   * - XOR2xp5_ASAP7_75t_R
     - ss_0p63v_m40c
     - delay/B-Y@A/rise
     - 0.42 ps (2.45%)
     - 0.21
   * - XOR2xp5_ASAP7_75t_R
     - tt_0p70v_25c
     - slew/B-Y/fall/between
     - -0.59 ps (-2.11%)
     - 0.30

The reference check put the median error of the kit-check library against the kit's own tables at tt_0p70v_25c at 2.39% over 17988 entries (bound 25%), with XOR2xp5_ASAP7_75t_R furthest at 3.25%. The ss_0p63v_125c and ss_0p63v_m40c corners have no kit tables to compare with.

The arc transients of `signoff` at ss_0p63v_m40c start from an ngspice operating point, which needs more than the default 100 Newton iterations on vectors that leave a node between two off transistors. Both configurations therefore set itl1 to 1000 in their [spice] table.

4 Time Goals
============

The goals of the time budget (plan, section 10.2) are measured by the cost benchmarks of `make bench-cost` and are not bounds of the specification. The table gives each goal with its measured figure and run. The benchmarks ran on one core of this machine while CI run isocsm_ci@30ad5cc held two others.

.. list-table::
   :header-rows: 1

   * - figure
     - measured
     - run
     - target
     - verdict
   * - CI on two cores
     - 42 min 57 s
     - isocsm_ci@30ad5cc
     - 30 min or less
     - not met
   * - isocsm over direct, one cell at ss_0p63v_125c, same grid
     - 0.79 and 0.74 (NAND3xp33_ASAP7_75t_R), 0.57 and 0.55 (BUFx4_ASAP7_75t_L), 1.08 and 1.02 (MAJIxp5_ASAP7_75t_SL); 0.97 and 0.91 over the three
     - direct_cost@30ad5cc
     - 0.7 or less
     - met by BUFx4 only
   * - one NLDM playback point over one direct transient
     - 0.046 and 0.043 (NAND3xp33), 0.019 and 0.014 (BUFx4), 0.022 and 0.023 (MAJIxp5); 0.027 over the three
     - direct_cost@30ad5cc
     - 0.03 or less
     - met over the three, not for NAND3xp33
   * - transistor-level transient over one playback, same input and load
     - median 28.0 of 120 runs (7.4 to 176)
     - playback_cost@30ad5cc
     - 150 or more
     - not met
   * - reading a model over one playback
     - median 0.096 of 10 models (0.048 to 0.40)
     - playback_cost@30ad5cc
     - below 0.1
     - met by the median, 6 of 10 models

Before the cuts, at runs direct_cost@ee99dfb and playback_cost@274cb71 of the same benchmarks, isocsm over direct was 1.65 and 1.79 over the three cells and reading a JSON model took a median of 11.6 playbacks. Step growth in playback saves about 6 of the 4300 to 5800 steps of an NLDM point, because a kit ramp is held for only 1 ps before it starts and its run ends 20 ps after it, so it does not move the playback ratio.
