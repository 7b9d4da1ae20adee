===============================
Node Ranges of the Current Tables
===============================

1 Spans
=======

Every axis of a current table steps by VDD/30, and its span depends on the kind of node that it holds. Both rails lie mid-interval on every axis, because with a node's rail on a grid point the DC operating point of playback sat on the kink of the interpolation and Newton did not converge (NAND2xp33_ASAP7_75t_R A, NAND3xp33_ASAP7_75t_R C). The table gives the spans in shares of VDD.

.. list-table::
   :header-rows: 1

   * - kind
     - low
     - high
     - points
   * - input
     - -0.250
     - 1.250
     - 46
   * - output
     - -0.283
     - 1.283
     - 48
   * - internal net that drives a gate (stage)
     - -0.250
     - 1.250
     - 46
   * - stack node
     - -0.383
     - 1.283
     - 51

A node that leaves its table in playback fails the point, never an extrapolation. The capacitance tables of two and three axes place their points from -0.25 VDD to 1.25 VDD and add the ends of a wider span, because a uniform axis over the wider span moved the transition of NAND3xp33_ASAP7_75t_R C at ss_0p63v_m40c, 320 ps and 0.36 fF, from 3.9% to 5.4% against transistors. A 4D table spreads its points over the span, because two more points on each of its stack and output axes would add 68% to its AC runs. The points an axis are those of the capacitance-grid study (doc/capacitance_grid.rst).

2 Study
=======

The spans come from the excursions of every CSM node in ITA playback over the refined grid of every arc, both edges, of the CI sample at the six new corners and at tt_0p70v_25c. The margin to each end of a span must be no smaller than the largest gap measured between a playback node and its transistor-level node. The gap is taken over the transistor checks of every arc (every kit slew into the lightest load and both slew extremes into the heaviest load), node by node over the whole run. Every characterisation writes both figures for every node to build/verify/nodes_CORNER.txt and prints the extremes of each kind, and scripts/node_ranges.py gathers them over corners.

The study's run is isocsm@8e684a6 (the sample's cells under signoff/isocsm.toml at the seven corners, at that commit's spans, which are the ones above). Its transistor decks still set itl1 to 1000, which later commits dropped, and that changes no converged start. The table gives the extremes of each kind over the seven corners in shares of VDD, printed by scripts/node_ranges.py from that run's build/verify/nodes_CORNER.txt.

.. list-table::
   :header-rows: 1

   * - kind
     - figure
     - value
     - where (cell, state, node, corner)
   * - output
     - lowest
     - -0.1661
     - MAJIxp5_ASAP7_75t_SL B_A0_C1 Y ss_0p63v_m40c
   * - output
     - highest
     - 1.1650
     - MAJIxp5_ASAP7_75t_SL B_A1_C0 Y ss_0p63v_m40c
   * - output
     - least margin
     - 0.1172
     - MAJIxp5_ASAP7_75t_SL B_A0_C1 Y ss_0p63v_m40c
   * - output
     - largest gap
     - 0.0496
     - MAJIxp5_ASAP7_75t_SL B_A0_C1 Y ss_0p63v_m40c
   * - stage
     - lowest
     - -0.1508
     - XOR2xp5_ASAP7_75t_R B_A0 N_5_1 ss_0p63v_m40c
   * - stage
     - highest
     - 1.1590
     - XOR2xp5_ASAP7_75t_R B_A0 N_5_1 ss_0p63v_m40c
   * - stage
     - least margin
     - 0.1240
     - XOR2xp5_ASAP7_75t_R B_A0 N_5_1 ss_0p63v_m40c
   * - stage
     - largest gap
     - 0.0127
     - XOR2xp5_ASAP7_75t_R B_A0 N_5_1 ff_0p63v_m40c
   * - stack
     - lowest
     - -0.2851
     - XOR2xp5_ASAP7_75t_R A_B0 XP ss_0p63v_m40c
   * - stack
     - highest
     - 1.1900
     - NAND3xp33_ASAP7_75t_R B_A1_C1 XN ss_0p63v_125c
   * - stack
     - least margin
     - 0.1272
     - NAND3xp33_ASAP7_75t_R B_A1_C1 XN ss_0p63v_125c
   * - stack
     - largest gap
     - 0.1158
     - XOR2xp5_ASAP7_75t_R A_B1 XN ff_0p63v_m40c
   * - stack
     - largest held-level gap
     - 0.1045
     - NAND3xp33_ASAP7_75t_R B_A1_C1 XN ss_0p63v_m40c

The largest gap of any node is 0.1158 VDD, and the least margin of every kind is larger (0.1172 VDD on the output). Two earlier runs of the study widened the spans in turn: the output at -0.25 VDD left a margin of 0.084 VDD at ss_0p63v_m40c, and a stack span to -0.35 VDD left less than the gap once XOR2xp5_ASAP7_75t_R, which a failed current session had left out, was played. The stack node's gap is large where its held level is off (section 3), which is why its margin is the widest. Cells that a run leaves out before their transistor checks have no figures: BUFx4_ASAP7_75t_L at ff_0p63v_m40c (trajectory check 5.76%), and the cells whose start or transistor decks failed in that run (BUFx4_ASAP7_75t_L at tt_0p63v_m40c, INVx1_ASAP7_75t_SL at tt_0p63v_125c and tt_0p70v_25c), which the retry on a singular matrix now serves.

3 Held Levels
=============

A node held only by leakage (the stack node of NAND3xp33 C with C low, XP of XOR2xp5 with both inputs high) settles where currents of a few pA balance. The first sample of each transistor check is its DC operating point and the first point of playback is the model's own, so their difference is the held-level gap that nodes_CORNER.txt gives for every node.

Two causes were probed. The current tolerance of the sweep is not one: the XP table of XOR2xp5_ASAP7_75t_R B at A = 1 at ff_0p63v_m40c equals a fresh .op at an abstol of 0.01 pA at the same points within 0.4 pA. gshunt is: it puts 1e-10 S on every diagonal of the matrix only while ngspice steps gmin (a 1 V source behind 1e12 ohm read 1.000 V with gshunt and 9.9 mV with noopiter added), which it does at the sweep points that Newton alone does not solve, and there it draws up to 63 pA a node. Without it the XP table reads +0.9 pA at 10.5 mV where it reads -2.2 pA with it, which is the difference between the transistor netlist's 37 mV and the model's 4 mV, and the stack node of NAND3xp33_ASAP7_75t_R C at ss_0p63v_m40c held within 0.001 VDD of the transistor netlist against 0.10 VDD. A run of the sample at ss_0p63v_m40c whose current sessions tried first without gshunt took 4715 s of ngspice for extraction against 3483 s for a run with gshunt first, whose stage spans were also narrower (both on a loaded machine), and XOR2xp5_ASAP7_75t_R still needed gshunt in its cold sessions. A lone session of XOR2xp5 B at A = 1 at ff_0p63v_m40c took 1.9 to 3.4 times as long without it and needed the transient fallback at two points. That does not fit the CI budget, so gshunt stays in every attempt and the bias stands on signoff/pending as plan:csm:held_levels until the extraction cost allows it to go. It leaves NAND3xp33_ASAP7_75t_R out at ss_0p63v_m40c, whose C input misses its transition by 5.63% at 320 ps and 0.36 fF (5.39% on the grids of the capacitance-grid study).

The transistor reference starts from its own DC point. The start of each model's transient with the input low and high (the first point of a 1 ps transient, as in the transistor decks) is compared with the operating point at an abstol of 0.01 pA (a plain op), and the largest difference on a CSM node is printed and written to build/verify/starts_CORNER.txt.
