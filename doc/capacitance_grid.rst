==========================
Capacitance-Grid Study
==========================

1 Method
========

The capacitance matrix of a model is tabulated by AC runs at 100 MHz on a uniform grid over the switching input and every CSM node. A table of two or three axes holds N points from -0.25 VDD to 1.25 VDD on each axis and the ends of the node kind's span where that is wider (doc/ranges.rst), so an output axis holds N + 2 points and a stack axis N + 2. A table of four axes holds N points over each span. The study characterised the CI sample at ss_0p63v_125c, ss_0p63v_m40c and tt_0p70v_25c once for each grid, with `isocsm characterise --config signoff/isocsm_ci.toml --capacitance-points N2,N3,N4`, where the three counts are the points an axis of the two-, three- and four-axis tables. The current tables, the trajectory decks and the transistor checks are the same at every grid, so they were read from the cache, and only the AC sessions and the playbacks ran again.

Every model has a capacitance table of exactly one kind, so one run judges all three kinds at once. A grid holds for a kind when, at all three corners, every cell written at the reference grid (16, 13, 7) is written, every trajectory check of the models of that kind passes, and no transistor-check point of such a model that was within the CSM allowance at the reference grid goes past it. The CSM allowance is that of the accuracy budget of the plan (section 10.1), 2.5% or 1 ps, whichever is larger, and 3.5% or 1.6 ps for an input behind a stack node at the slowest input and lightest load of its cell. The transistor checks are the points of section 8.2 of the plan, every slew into the lightest load and both slew extremes into the heaviest load, for every arc and side state.

2 Results
=========

The table gives, for each grid and each kind of table, the worst transistor-check error of the models of that kind as a share of the CSM allowance, the points newly past the allowance, the largest growth of the share of a point that was already past it at the reference grid, the worst trajectory check, the cells left out, the AC runs of that kind's tables over the three corners and the ngspice time of the run's extraction, summed over six workers on a shared machine, which holds only the AC sessions and their first attempts. It was printed by scripts/capacitance_grid.py from the runs isocsm_ci@25e5c69 with --capacitance-points 16,13,7, 13,11,6, 11,9,5, 9,7,5 and 7,5,5, made on this machine. The trajectory checks compare current tables only, so their column does not change with the grid.

.. list-table::
   :header-rows: 1

   * - axes
     - points an axis
     - worst share of the CSM allowance
     - new points past it
     - growth of points past at the reference
     - worst at
     - worst trajectory error
     - cells left out
     - AC runs, three corners
     - ngspice time of the run (s)
   * - 2
     - 16
     - 0.87
     - 0
     - none past
     - MAJIxp5_ASAP7_75t_SL A_B1_C0 ss_0p63v_m40c
     - 1.24%
     - NAND3xp33_ASAP7_75t_R
     - 15552
     - 2723
   * - 3
     - 13
     - 1.56
     - 0
     - +0.00
     - NAND3xp33_ASAP7_75t_R C_A1_B1 ss_0p63v_m40c
     - 4.24%
     - NAND3xp33_ASAP7_75t_R
     - 473850
     - 2723
   * - 4
     - 7
     - 0.72
     - 0
     - none past
     - AOI22xp5_ASAP7_75t_L A1_A21_B10_B21 ss_0p63v_m40c
     - 1.70%
     - NAND3xp33_ASAP7_75t_R
     - 201684
     - 2723
   * - 2
     - 13
     - 0.90
     - 0
     - none past
     - MAJIxp5_ASAP7_75t_SL A_B1_C0 ss_0p63v_m40c
     - 1.24%
     - NAND3xp33_ASAP7_75t_R
     - 10530
     - 2049
   * - 3
     - 11
     - 1.46
     - 0
     - -0.10
     - NAND3xp33_ASAP7_75t_R C_A1_B1 ss_0p63v_m40c
     - 4.24%
     - NAND3xp33_ASAP7_75t_R
     - 301158
     - 2049
   * - 4
     - 6
     - 0.56
     - 0
     - none past
     - AOI22xp5_ASAP7_75t_L A1_A21_B10_B21 tt_0p70v_25c
     - 1.70%
     - NAND3xp33_ASAP7_75t_R
     - 108864
     - 2049
   * - 2
     - 11
     - 0.81
     - 0
     - none past
     - MAJIxp5_ASAP7_75t_SL A_B1_C0 ss_0p63v_m40c
     - 1.24%
     - NAND3xp33_ASAP7_75t_R
     - 7722
     - 1925
   * - 3
     - 9
     - 1.49
     - 0
     - -0.07
     - NAND3xp33_ASAP7_75t_R C_A1_B1 ss_0p63v_m40c
     - 4.24%
     - NAND3xp33_ASAP7_75t_R
     - 176418
     - 1925
   * - 4
     - 5
     - 0.91
     - 0
     - none past
     - AOI22xp5_ASAP7_75t_L A1_A21_B10_B21 tt_0p70v_25c
     - 1.70%
     - NAND3xp33_ASAP7_75t_R
     - 52500
     - 1925
   * - 2
     - 9
     - 0.96
     - 0
     - none past
     - MAJIxp5_ASAP7_75t_SL A_B1_C0 ss_0p63v_m40c
     - 1.24%
     - NAND3xp33_ASAP7_75t_R
     - 5346
     - 1240
   * - 3
     - 7
     - 1.79
     - 0
     - +0.22
     - NAND3xp33_ASAP7_75t_R C_A1_B1 ss_0p63v_m40c
     - 4.24%
     - NAND3xp33_ASAP7_75t_R
     - 91854
     - 1240
   * - 4
     - 5
     - 0.91
     - 0
     - none past
     - AOI22xp5_ASAP7_75t_L A1_A21_B10_B21 tt_0p70v_25c
     - 1.70%
     - NAND3xp33_ASAP7_75t_R
     - 52500
     - 1240
   * - 2
     - 7
     - 0.86
     - 0
     - none past
     - AOI22xp5_ASAP7_75t_L B2_A10_A21_B11 ss_0p63v_m40c
     - 1.24%
     - NAND3xp33_ASAP7_75t_R
     - 3402
     - 866
   * - 3
     - 5
     - 1.59
     - 3
     - +0.03
     - NAND3xp33_ASAP7_75t_R C_A1_B1 ss_0p63v_m40c
     - 4.24%
     - NAND3xp33_ASAP7_75t_R
     - 39690
     - 866
   * - 4
     - 5
     - 0.91
     - 0
     - none past
     - AOI22xp5_ASAP7_75t_L A1_A21_B10_B21 tt_0p70v_25c
     - 1.70%
     - NAND3xp33_ASAP7_75t_R
     - 52500
     - 866

The two points past the allowance at the reference grid are NAND3xp33_ASAP7_75t_R C with A and B high at ss_0p63v_m40c, output falling at 160 ps and at 320 ps into 0.36 fF. At 320 ps the transition misses the arc bound at every grid, so the cell is left out at that corner (plan:csm:held_levels). Its transition error was 5.63% at the reference grid, 5.27% at 11 points, 5.39% at 9, 6.46% at 7 and 5.74% at 5.

3 Grids
=======

The table gives the grids that the study fixed, which are the defaults of the code (CapacitanceGrid in src/csm/setup.hpp). Each is the coarsest of those run at which no transistor check was newly past the CSM allowance and no check already past it grew. The three-axis tables stop at 9 points, because at 7 the NAND3xp33 C miss grew by 0.22 of the allowance and at 5 three more checks went past it. The two-axis tables were not run below 7 points, and the four-axis tables were not run below 5.

.. list-table::
   :header-rows: 1

   * - axes
     - points an axis
     - AC runs a model, typical
     - share of the AC runs of the reference grid
   * - 2
     - 7
     - 126
     - 0.22
   * - 3
     - 9
     - 3267 (stack and output axes of 11 points)
     - 0.37
   * - 4
     - 5
     - 2500
     - 0.26

Over the CI sample the AC runs fall from 691086 to 232320 for the three corners, a factor of 3.0. The off-grid tests CapacitanceGrid.TwoStageEntryOffTheGridMatchesAc and CapacitanceGrid.TwoSidedEntryOffTheGridMatchesAc compare the tables of BUFx4_ASAP7_75t_L A and AOI22xp5_ASAP7_75t_L A1 at tt_0p70v_25c, read at a bias between grid points on every axis, with a direct AC run at that bias. On these grids the largest difference was 1.5% and 7.3% of the row's own capacitance, and reading any one axis at a rail instead moves some entry by more than the test's bound, so a dropped axis is caught.

4 Operating Point of the AC Runs
================================

Each AC run solves its own operating point. The sessions of the reference grid went straight to gmin stepping at every bias point (noopiter). They now start with Newton's method from ngspice's initial junction voltages, which solved every bias point of most sessions, and a session whose log shows a singular matrix is run again with noopiter. The comparison below was made on the 102 models of the CI sample at its three corners at the reference grid, the old decks (run isocsm_ci@e6c6842, this machine) against the new (run isocsm_ci@25e5c69 with --capacitance-points 16,13,7). The current tables are the same files.

The capacitance entries of the two decks differ by at most 0.49% of the largest entry of a model (MAJIxp5_ASAP7_75t_SL A with B high and C low at ss_0p63v_m40c), 0.40% in three axes (OAI21xp5_ASAP7_75t_SL B) and 0.29% in four (AOI22xp5_ASAP7_75t_L A1), and most models agree within 1e-5. The difference comes from gshunt, which acts only while ngspice steps gmin, so a bias point solved by Newton's method alone no longer carries its 1e-10 S. Across every transistor check of the sample the two decks differ by at most 0.02 of the CSM allowance (0.02 ps on MAJIxp5_ASAP7_75t_SL A rising at 160 ps at ss_0p63v_m40c). Of the 102 AC sessions, 12 showed a singular matrix from the Newton start and were served by the noopiter attempt. On an 800-run truncation of the AOI22xp5 A1 session the Newton start took 1.05 s against 1.6 to 2.9 s with gmin stepping, both with the heap setting of the README.

5 Entries Flat Along an Axis
============================

The tables of the reference grid show a structure that a coarser model could use. An entry of one stage or of one network does not depend on the nodes that only the other stage or network reaches. Measured over the three corners at the reference grid, every entry in the row or column of XN of AOI22xp5_ASAP7_75t_L A1 (A2 high, B low) moves by at most 0.78% of its row's own capacitance along XP, and every entry in the row or column of XP by at most 1.7% along XN, the largest being the coupling C_XN,XP. In XOR2xp5_ASAP7_75t_R A with B low the output row moves by at most 0.75% along the NOR stage's stack node, and in BUFx4_ASAP7_75t_L the output row moves by at most 2.0% along A. Those entries could be tabulated over fewer axes, as the current tables of two-sided components are (section 5.2 of the plan). It is not built (plan:study:capacitance_axes), and every entry keeps every axis of its table.
