==========================
Capacitance-Grid Study
==========================

1 Method
========

The capacitance matrix of a model is tabulated by AC runs at 100 MHz on a uniform grid over the switching input and every CSM node. A table of two or three axes holds N points from -0.25 VDD to 1.25 VDD on each axis and the ends of the node kind's span where that is wider (doc/ranges.rst), so an output axis holds N + 2 points and a stack axis N + 2. A table of four axes holds N points over each span. The study characterised the CI sample at ss_0p63v_125c, ss_0p63v_m40c and tt_0p70v_25c once for each grid, with `isocsm characterise --config signoff/isocsm_ci.toml --capacitance-points N2,N3,N4`, where the three counts are the points an axis of the two-, three- and four-axis tables. The current tables, the trajectory decks and the transistor checks are the same at every grid, so they were read from the cache, and only the AC sessions and the playbacks ran again.

Every model has a capacitance table of exactly one kind, so one run judges all three kinds at once. A grid holds for a kind when, at all three corners, every cell written at the reference grid (16, 13, 7) is written, every trajectory check of the models of that kind passes, and no transistor-check point of such a model that was within the CSM allowance at the reference grid goes past it. The CSM allowance is that of the accuracy budget of the plan (section 10.1), 2.5% or 1 ps, whichever is larger, and 3.5% or 1.6 ps for an input behind a stack node at the slowest input and lightest load of its cell. The transistor checks are the points of section 8.2 of the plan, every slew into the lightest load and both slew extremes into the heaviest load, for every arc and side state.

2 Results
=========

RESULTS

3 Grids
=======

GRIDS

4 Operating Point of the AC Runs
================================

Each AC run solves its own operating point. The sessions of the reference grid went straight to gmin stepping at every bias point (noopiter). They now start with Newton's method from ngspice's initial junction voltages, which solved every bias point of most sessions, and a session whose log shows a singular matrix is run again with noopiter. The comparison below was made on the 102 models of the CI sample at its three corners at the reference grid, the old decks (run isocsm_ci@e6c6842, this machine) against the new (run isocsm_ci@REFERENCE_COMMIT). The current tables are the same files.

OPERATING

5 Entries Flat Along an Axis
============================

FLAT
