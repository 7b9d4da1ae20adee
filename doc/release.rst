=======================
Full Library Release
=======================

1 Library
=========

The full library holds the 24 combinational cells of the specification, NAND3xp33, AOI22xp5, OAI21xp5, MAJIxp5, XOR2xp5, BUFx4, INVx1 and NAND2xp33 in the R, L and SL flavours, at nine corners. The six new corners (ss, tt and ff at 0.63 V, 125 C and -40 C) are written to build/lib/CORNER/isocsm_asap7_CORNER.lib. The three corners that the kit ships (tt_0p70v_25c, ss_0p63v_100c and ff_0p77v_0c) are written only as checks under build/check/. `make release` characterises every corner of signoff/isocsm.toml, runs the misses check and `signoff run signoff/isocsm.toml` whole, and writes reports/release.txt with scripts/release_report.py. DFFHQNx1 and ICGx1 are phase 2 and are not characterised.

The figures below come from run isocsm@2da2696. Every corner was characterised from an empty cache by the binary of commit 87d0ec2, in three processes of two, three and two workers held to six cores of this machine (1 h 45 min for the slowest of them). Two corners were then characterised again from that cache by later commits, which change only how failed ngspice runs are retried: ss_0p63v_100c by 4829063, where a transient that stopped with 'timestep too small' now takes the retry, and tt_0p63v_125c by 2da2696. The decks of all three commits are the same, so every library is the one that 2da2696 writes from the cache. `signoff run signoff/isocsm.toml` ended SIGNOFF OPEN in 4 min 20 s: arcs 9575 of 9575 items passed, logic 200 of 200, reference 3 of 3, and every liberty item that failed is a cell left out or a phase-2 cell, each on signoff/pending.

2 Corners
=========

The table gives, for each corner, the cells written out of 24, the worst delay or slew item of `signoff`'s arcs check as a share of its allowance (5% or 2 ps, whichever is larger), the kit median error, and the ngspice time and wall time of the run from the empty cache. The ngspice time is the wall time of every deck's run, with the check and compression of its entry, summed over the workers. The cells written hold the arc bound for an edge that starts from the cell's DC operating point with its side inputs held, and at the -40 C corners an edge that closely follows a toggle of the same input can miss it (AOI22xp5_ASAP7_75t_R A1 and A2, README section 1). The worst arc item is the worst of the points that `signoff` samples in each table (one grid point, one point between grid points and any sharp bend), and is not the worst error of the library. The worst of the project's own transistor checks, at every slew into the lightest load and at both slew extremes into the heaviest, is found in build/verify/CORNER.txt of the run, a line a check with the share of its allowance for delay and for transition.

.. list-table::
   :header-rows: 1

   * - corner
     - written
     - worst arc item (share)
     - kit median
     - ngspice
     - wall (workers)
   * - ss_0p63v_125c
     - 24
     - MAJIxp5_ASAP7_75t_R delay B (0.56)
     - not shipped
     - 3923 s
     - 2239 s (2)
   * - ss_0p63v_m40c
     - 22
     - MAJIxp5_ASAP7_75t_L slew A (0.40)
     - not shipped
     - 4730 s
     - 1833 s (3)
   * - tt_0p63v_125c
     - 23
     - AOI22xp5_ASAP7_75t_R slew B2 (0.41)
     - not shipped
     - 3540 s
     - 2007 s (2)
   * - tt_0p63v_m40c
     - 22
     - AOI22xp5_ASAP7_75t_R slew B2 (0.42)
     - not shipped
     - 4209 s
     - 1661 s (3)
   * - ff_0p63v_125c
     - 23
     - MAJIxp5_ASAP7_75t_R slew A (0.38)
     - not shipped
     - 3203 s
     - 1803 s (2)
   * - ff_0p63v_m40c
     - 19
     - MAJIxp5_ASAP7_75t_L slew A (0.38)
     - not shipped
     - 3902 s
     - 1489 s (3)
   * - tt_0p70v_25c
     - 23
     - NAND2xp33_ASAP7_75t_L slew B (0.39)
     - 2.40%
     - 3900 s
     - 2256 s (2)
   * - ss_0p63v_100c
     - 24
     - MAJIxp5_ASAP7_75t_R delay B (0.46)
     - 3.13%
     - 3666 s
     - 2118 s (2)
   * - ff_0p77v_0c
     - 20
     - MAJIxp5_ASAP7_75t_R slew A (0.30)
     - 1.92%
     - 3506 s
     - 1976 s (2)

The ngspice and wall times of ss_0p63v_100c and tt_0p63v_125c above are those of the run from the empty cache (commit 87d0ec2). reports/release.txt gives those of the later runs that read the cache, which ran one deck and none. Over the nine corners ngspice ran 34579 s, 9.6 hours of one core, on 102 models, 114 NLDM tables and 2040 transistor checks a corner. The kit median is `signoff`'s median error of delays and slews against the kit's own tables, against its bound of 25%.

3 Cells Left Out
================

Sixteen of the 216 cells were left out. Each stands on signoff/pending under a row of its own with its measured error, and the misses check passed on them. The table groups them by cause.

.. list-table::
   :header-rows: 1

   * - cause
     - cells and corners
     - figure
   * - inner input at 320 ps into 0.36 fF misses the transition bound against transistors
     - NAND3xp33_ASAP7_75t_R C at ss_0p63v_m40c; MAJIxp5_ASAP7_75t_R B at ss_0p63v_m40c, tt_0p63v_m40c and ff_0p63v_m40c
     - 5.39% (NAND3), 6.13% to 6.45% (MAJI)
   * - BUFx4 A rising misses the 5% trajectory bound on Y
     - BUFx4_ASAP7_75t_SL at tt_0p70v_25c, tt_0p63v_m40c, ff_0p63v_125c, ff_0p63v_m40c and ff_0p77v_0c; BUFx4_ASAP7_75t_L at ff_0p63v_m40c and ff_0p77v_0c; BUFx4_ASAP7_75t_R at ff_0p77v_0c
     - 5.67% to 9.86% of the largest current
   * - XOR2 A falling with B low misses the trajectory bound
     - XOR2xp5_ASAP7_75t_SL at ff_0p77v_0c
     - 5.70%
   * - the playback of XOR2 input A finds no DC operating point
     - XOR2xp5_ASAP7_75t_L at ff_0p63v_m40c
     - Newton did not converge in 200 iterations at t = 0
   * - a transistor-level run that ngspice cannot start
     - BUFx4_ASAP7_75t_R A rising at ff_0p63v_m40c, after pivrel=1 and KLU with itl1=1000; INVx1_ASAP7_75t_R forced points at tt_0p63v_125c, singular matrix in gmin stepping
     - no figure

At ff_0p63v_m40c every BUFx4 flavour is left out, so that library holds no buffer and Yosys (abc -liberty) fails to map a design with it.

The BUFx4 trajectory misses grow towards the fast corners and the SL flavour, and all lie on the output stage about 230 to 255 ps into the slowest input ramp, so the two-stage model's output table is the place to look first.

4 Retries of ngspice Runs
=========================

A transistor-level deck whose operating point fails, whose matrix turns singular or whose transient stops with 'timestep too small' is run again with pivrel=1, and where that fails too, with KLU and itl1=1000 (architecture, section 5.6). In the run from the empty cache, pivrel=1 was not enough for five cells at ss_0p63v_m40c, and KLU with itl1=1000 served 55 decks there and at the other cold corners. Where both solved (nine decks of the first pass at ss_0p63v_m40c) their results agreed within 0.66 mV. KLU alone is not the second attempt because it fails 38 decks of BUFx4_ASAP7_75t_L and XOR2xp5_ASAP7_75t_R that pivrel=1 solves. A forced-point deck of the trajectory check has no retry: KLU solved the INVx1_ASAP7_75t_R deck at tt_0p63v_125c without a warning, but gave currents of 2e21 uA.

5 Cache and Memory
==================

The table gives the size of what the release keeps on disk and the peak memory of its processes, against the memory budget of the architecture, section 10.3.

.. list-table::
   :header-rows: 1

   * - figure
     - measured
     - budget
   * - result cache of the release, 24638 entries
     - 3004 MiB on disk (3.15 GB), 2605 MiB of file contents
     - 3 GB, not met (plan:budget:cache)
   * - model files of one corner
     - 168 MiB, 102 models
     - 300 MB
   * - largest model file
     - 3.85 MB (AOI22xp5_ASAP7_75t_SL at tt_0p63v_m40c)
     - 5 MB
   * - largest resident set of one ngspice run
     - 1.08 GB (ff_0p63v_m40c)
     -
   * - isocsm with one worker, ss_0p63v_125c from the cache
     - 356 MB
     -

The entries of the transistor transients were written at xz preset 4 by commit 87d0ec2 and recompressed at preset 6, as later commits write them, before the cache was measured. Every file of a cache entry but its manifest is stored xz-compressed, which took the cache of the CI sample from 2.63 GB (run isocsm_ci@30ad5cc) to 376 MiB (CI rehearsal of commit 905b393). The results of the transistor transients of the checks, written at 0.1 ps, are 1518 MiB of the release's cache (18035 entries), and those of the current sessions of the 46-point grids 981 MiB (919 entries). About 400 MiB of the on-disk figure is the slack of the blocks of four small files and a folder an entry. The first run held every raw session of a corner to the end of extraction and peaked at 1.1 GB of isocsm with two or three workers. Models are now assembled as soon as their two sessions end, and the 356 MB above was measured after that change.
