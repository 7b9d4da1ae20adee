==================
Design Review Table
==================

The plan was reviewed for faults shown with a failing case. The table gives each finding, its severity, the fix taken in the plan, and the test or run that covers it. A finding whose test is not built yet names the part that will carry it, and that part stands on signoff/pending.

.. list-table::
   :header-rows: 1

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - fault builds in signoff's copy relink the clean binary
     - high
     - fresh CMake tree in the copy with ccache, regenerating what the check reads
     - every [[fault]] caught in CI (not built, plan:fault rows)
   * - R2
     - chain check demands a uniform ngspice time grid
     - high
     - compare on interpolated waveforms and on ngspice's own time vector
     - chain against ngspice (not built, plan:bench:chain)
   * - R3
     - waveform window blind to falling edges and high-side glitches
     - high
     - window opens on a 10% move either way, an empty window fails
     - waveform-error unit cases W1 and W2 (not built, plan:bench:waveforms)
   * - R4
     - accuracy budget ignores the 5% of VDD waveform bound
     - high
     - time allowance of 0.05 VDD over the peak output slope
     - waveform bench at BUFx4_L 320 ps 2.88 fF (not built, plan:bench:waveforms)
   * - R5
     - Miller fault not shown to break its bound
     - medium
     - aim the fault at a row measured to move 1.5 times its bound
     - Miller [[fault]] (not built, plan:fault:miller_dropped)
   * - R6
     - cache keys hold absolute paths, so copies miss
     - medium
     - decks name linked files relatively, key over file contents
     - two-root cache key test in unit_spice
   * - R7
     - current tables too narrow, playbacks differ outside them
     - medium
     - axes from -0.25 VDD to 1.25 VDD, out-of-table point fails the run
     - out-of-table playback test (not built, plan:ita:playback)
   * - R8
     - grid refinement looser than the interpolation share
     - medium
     - refine at 1.5% or 0.6 ps at edge middles and cell centres
     - refinement test (not built, plan:timing:nldm)
   * - R9
     - single-node model misses on inner inputs of a stack
     - high
     - stack node as a CSM node
     - NAND3xp33 C playback test (not built, plan:csm:structure)
   * - R10
     - ngspice loops slow as plots accumulate
     - medium
     - AC decks free each analysis
     - AC table deck and its time in the CI log (not built, plan:csm:extraction)
   * - R11
     - stack-node table wrong for XOR2xp5
     - high
     - corrected table, rail-held nodes dropped
     - CSM-node derivation test of every cell (not built, plan:csm:structure)
   * - R12
     - four-axis tables cannot be played in ngspice
     - high
     - pull-up and pull-down split, table3D slices with hat weights
     - slice-sum playback test (not built, plan:bench:playback)
   * - R13
     - 16 points on stack axes give wrong currents
     - high
     - 46 points on every current axis, trajectory check of every model
     - trajectory check (not built, plan:csm:trajectory)
   * - R14
     - stack node alone leaves NAND3xp33 C over its share
     - medium
     - measured share booked, misses left out and listed
     - NAND3xp33 C playback test at 160 ps and 320 ps (not built, plan:csm:structure)
   * - R15
     - extraction time and model memory under-booked
     - medium
     - one session a model, network split, budgets from measurement
     - extraction time per model in the CI log (not built, plan:csm:extraction)
