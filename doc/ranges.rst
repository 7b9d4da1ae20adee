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

A node that leaves its table in playback fails the point, never an extrapolation. The capacitance tables keep their 16 points (2D) or 13 points (3D) from -0.25 VDD to 1.25 VDD and add the ends of a wider span, because a uniform axis over the wider span moved the transition of NAND3xp33_ASAP7_75t_R C at ss_0p63v_m40c, 320 ps and 0.36 fF, from 3.9% to 5.4% against transistors. A 4D table spreads its 7 points over the span, because two more points on each of its stack and output axes would add 68% to its 2401 AC runs.

2 Study
=======

The spans come from the excursions of every CSM node in ITA playback over the refined grid of every arc, both edges, of the CI sample at the six new corners and at tt_0p70v_25c. The margin to each end of a span must be no smaller than the largest gap measured between a playback node and its transistor-level node. The gap is taken over the transistor checks of every arc (every kit slew into the lightest load and both slew extremes into the heaviest load), node by node over the whole run. Every characterisation writes both figures for every node to build/verify/nodes_CORNER.txt and prints the extremes of each kind, and scripts/node_ranges.py gathers them over corners.

STUDY_TABLE

3 Held Levels
=============

A node held only by leakage (the stack node of NAND3xp33 C with C low, XP of XOR2xp5 with both inputs high) settles where currents of a few pA balance. The first sample of each transistor check is its DC operating point and the first point of playback is the model's own, so their difference is the held-level gap that nodes_CORNER.txt gives for every node.

Two causes were probed. The current tolerance of the sweep is not one: the XP table of XOR2xp5_ASAP7_75t_R B at A = 1 at ff_0p63v_m40c equals a fresh .op at an abstol of 0.01 pA at the same points, within 0.4 pA. gshunt is: it puts 1e-10 S on every diagonal of the matrix only while ngspice steps gmin (a 1 V source behind 1e12 ohm read 1.000 V with gshunt and 9.9 mV with noopiter added), which it does at the sweep points that Newton alone does not solve, and there it draws up to 63 pA a node. Without it the XP table reads +0.9 pA at 10.5 mV where it reads -2.2 pA with it, which is the difference between the transistor netlist's 37 mV and the model's 4 mV, and the stack node of NAND3xp33_ASAP7_75t_R C at ss_0p63v_m40c held within 0.001 VDD of the transistor netlist against 0.10 VDD. The current sessions of the sample at ss_0p63v_m40c took 3.4 times the ngspice time without it (4715 s against about 1400 s), which the CI budget does not hold, so gshunt stays in the first attempt of every session and the bias stands on signoff/pending as plan:csm:held_levels until the extraction cost allows it to go.

The transistor reference starts from its own DC point. Each model's start state with the input low and high is solved again at an abstol of 0.01 pA, and the largest difference on a CSM node is printed and written to build/verify/starts_CORNER.txt.
