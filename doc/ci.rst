==========================
CI Run Time and Sign-off
==========================

1 Run
=====

CI runs .ci/run on a clean clone with an empty HOME, so ccache starts cold. The figures below come from run isocsm_ci@5ead342, made on this machine from a clean clone of that commit with the script held to two cores (taskset -c 0,1, so nproc gives 2 jobs), HOME set to an empty folder and shared/ beside the clone, so the lock was compared. The Debian packages were already installed on this machine, so the install step only confirmed them. The CI sample is NAND3xp33_ASAP7_75t_R, AOI22xp5_ASAP7_75t_L, OAI21xp5_ASAP7_75t_SL, MAJIxp5_ASAP7_75t_SL, XOR2xp5_ASAP7_75t_R, BUFx4_ASAP7_75t_L, INVx1_ASAP7_75t_SL and NAND2xp33_ASAP7_75t_R at ss_0p63v_125c, ss_0p63v_m40c and, as a kit check, tt_0p70v_25c, with 34 models a corner.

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
     - 13 min 34 s
     - ctest 581 s for 363 tests
   * - characterise ss_0p63v_125c
     - 32 min 3 s
     - extraction 1.6e+03 s, trajectory 17.8 s, timing 136 s, transistor checks 137 s
   * - characterise ss_0p63v_m40c
     - 39 min 27 s
     - extraction 1.9e+03 s, trajectory 24.6 s, timing 193 s, transistor checks 177 s
   * - characterise tt_0p70v_25c
     - 32 min 30 s
     - extraction 1.5e+03 s, trajectory 35.4 s, timing 117 s, transistor checks 219 s
   * - misses check
     - below 1 s
     - 24 cells attempted at 3 corners, 1 left out, under its own row
   * - signoff run
     - 1 min 32 s
     - whole configuration, SIGNOFF OPEN, of which the one_sweep fault 41 s
   * - total
     - 1 h 59 min 10 s
     -

On this machine the run is twice the 60 minutes of the limit. The project's CI of the previous commit, 937e2ed, ended after 2779 s (46 min 19 s) on its two cores, so the same work runs about 2.5 times faster there than on this machine. Both are past the 50 minutes at which the plan (section 10.2) asks for the budget to be restated, and extraction is far past the 16 minutes booked for it; plan:budget:extraction on signoff/pending holds it until the extraction-cost issue cuts it. The cost grew with the repairs of the cold corner: every current session now runs with gshunt, and the node spans of doc/ranges.rst (at VDD/30 a step) and the end points of the capacitance axes add points to every table. Summed over both workers at ss_0p63v_125c, the cells took 1030 s (AOI22xp5, 12 models), 936 s (XOR2xp5, 4 models), 666 s (MAJIxp5, 6 models), 307 s (OAI21xp5, 5 models), 80.6 s (BUFx4, 1 model), 72.4 s (NAND3xp33, 3 models), 64.1 s (NAND2xp33, 2 models) and 1.83 s (INVx1, 1 model): 3158 s, or 93 s a model against 38 s in run isocsm_ci@bbb33c6 and the 18 s of the plan. The tests that extract models at tt_0p70v_25c fill build/cache first, so that corner reads some models from the cache.

Each characterise step prints a line for every deck that is run again with pivrel=1 (section 1 of the README). In this run they were the transistor transients of BUFx4_ASAP7_75t_L A rising (10 decks) and of XOR2xp5_ASAP7_75t_R A falling with B high and B falling with A high (10 decks each) at ss_0p63v_m40c, one BUFx4 transient at tt_0p70v_25c, the BUFx4 pin-capacitance deck at both corners, and the start decks of BUFx4 with A low at both corners and of XOR2xp5 with both inputs high at ss_0p63v_m40c. Every retry solved its deck, so both cells are written at ss_0p63v_m40c.

3 Sign-off Figures
==================

The spec check passed all 9 rows of the chain bench (``isocsm validate chain``), whose figures are given in doc/solver.rst. The faults check caught one_sweep in 41 s. The logic check passed 23 items.

The arcs check of `signoff` judged 1086 items, and every one passed, among them the items of BUFx4_ASAP7_75t_L and XOR2xp5_ASAP7_75t_R at ss_0p63v_m40c, which `signoff` simulates with its own options. Each input with several sensitising side states has a timing group with `when` and sdf_cond for each state and a group without `when`, which holds the largest delay and, taken separately, the largest transition over the states. The liberty check is open only for the rows of signoff/pending: the phase-2 cells DFFHQNx1_ASAP7_75t_L and ICGx1_ASAP7_75t_R, and NAND3xp33_ASAP7_75t_R at ss_0p63v_m40c, whose input C with A and B high misses the arc bound on transition (5.63% at 320 ps into 0.36 fF against transistors).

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
     - slew/B1-Y/fall
     - -0.50 ps (-1.37%)
     - 0.25
   * - AOI22xp5_ASAP7_75t_L
     - ss_0p63v_m40c
     - slew/A2-Y/fall
     - -0.53 ps (-1.37%)
     - 0.26
   * - AOI22xp5_ASAP7_75t_L
     - tt_0p70v_25c
     - slew/A2-Y/fall/between
     - -0.55 ps (-1.72%)
     - 0.28
   * - BUFx4_ASAP7_75t_L
     - ss_0p63v_125c
     - delay/A-Y/fall/between
     - -0.88 ps (-1.30%)
     - 0.26
   * - BUFx4_ASAP7_75t_L
     - ss_0p63v_m40c
     - delay/A-Y/rise
     - 0.26 ps (0.51%)
     - 0.10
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
     - -1.10 ps (-1.51%)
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
     - slew/A-Y/rise/between
     - -0.59 ps (-1.34%)
     - 0.27
   * - XOR2xp5_ASAP7_75t_R
     - ss_0p63v_m40c
     - delay/B-Y@A/rise
     - 0.43 ps (2.47%)
     - 0.21
   * - XOR2xp5_ASAP7_75t_R
     - tt_0p70v_25c
     - slew/B-Y/fall/between
     - -0.61 ps (-2.17%)
     - 0.31

The reference check put the median error of the kit-check library against the kit's own tables at tt_0p70v_25c at 2.38% over 17988 entries (bound 25%), with XOR2xp5_ASAP7_75t_R furthest at 3.15%. The ss_0p63v_125c and ss_0p63v_m40c corners have no kit tables to compare with.

The arc transients of `signoff` at ss_0p63v_m40c start from an ngspice operating point, which needs more than the default 100 Newton iterations on vectors that leave a node between two off transistors. Both configurations therefore set itl1 to 1000 in their [spice] table.
