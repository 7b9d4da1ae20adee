==================
Design Review Table
==================

Findings R1 to R15 come from the design review of the plan, each shown there with a failing case. Findings N1 to N4 came from building the first cells, and S1 to S3 from a second reading of the plan. The table gives each finding, its severity, the fix, and the test or run that covers it. A finding whose test is not built yet names the row of signoff/pending that holds it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - fault builds in signoff's copy relink the clean binary
     - high
     - fresh CMake tree in the copy with ccache, regenerating what the check reads
     - every [[fault]] caught in CI; not built (plan:fault rows)
   * - R2
     - chain check demands a uniform ngspice time grid
     - high
     - compare on interpolated waveforms and on ngspice's own time vector
     - chain against ngspice; not built (plan:bench:chain)
   * - R3
     - waveform window blind to falling edges and high-side glitches
     - high
     - window opens on a 10% move either way, an empty window fails
     - waveform-error unit cases W1 and W2; not built (plan:bench:waveforms)
   * - R4
     - accuracy budget ignores the 5% of VDD waveform bound
     - high
     - time allowance of 0.05 VDD over the peak output slope
     - waveform bench at BUFx4_L 320 ps 2.88 fF; not built (plan:bench:waveforms)
   * - R5
     - Miller fault not shown to break its bound
     - medium
     - aim the fault at a row measured to move 1.5 times its bound
     - Miller [[fault]]; not built (plan:fault:miller_dropped)
   * - R6
     - cache keys hold absolute paths, so copies miss
     - medium
     - decks name linked files relatively, key over file contents
     - CacheKey.TwoRootsGiveOneKey; a changed linked file gives another key in the same test
   * - R7
     - current tables too narrow, playbacks differ outside them
     - medium
     - axes from -0.25 VDD to 1.25 VDD, a converged point outside a table fails the run
     - Playback.OutputLeavingItsTableFails; ngspice table playback not built (plan:bench:playback)
   * - R8
     - grid refinement looser than the interpolation share
     - medium
     - refine at 1.5% or 0.6 ps at edge middles and cell centres
     - Refinement.CentreMissAddsBothMiddles, Refinement.AbsoluteLimitJustPast, Refinement.ShareLimitJustPast
   * - R9
     - single-node model misses on inner inputs of a stack
     - high
     - stack node as a CSM node
     - Structure.Nand3, Structure.Nand2, StackInput.PlaybackAgainstTransistors at both CI corners, transistor checks of every arc in characterise
   * - R10
     - ngspice loops slow as plots accumulate
     - medium
     - AC and DC decks free each analysis with destroy all
     - decks/ac_caps.sp; extraction time of each corner in the CI log (section 2 of doc/ci.rst)
   * - R11
     - stack-node table wrong for XOR2xp5
     - high
     - corrected table, rail-held nodes dropped
     - Structure.* for NAND3xp33, NAND2xp33 and INVx1 in every flavour and Structure.TiedNetIsNoNode; the two-stage cells are not built (isocsm_ci:liberty rows)
   * - R12
     - four-axis tables cannot be played in ngspice
     - high
     - pull-up and pull-down split, table3D slices with hat weights
     - slice-sum playback test; not built (plan:bench:playback)
   * - R13
     - 16 points on stack axes give wrong currents
     - high
     - 46 points on every current axis, trajectory check of every model
     - trajectory check of every model in characterise, Trajectory.WorstPointInBothOrders, Trajectory.JustPastTheBound; Trajectory.HalfGridModelFails is a listed miss (own:trajectory:half_grid)
   * - R14
     - stack node alone leaves NAND3xp33 C over its share
     - medium
     - measured share booked, misses left out and listed
     - StackInput.PlaybackAgainstTransistors at 160 ps and 320 ps, 0.36 fF; transistor checks of every arc at the grid corners in characterise
   * - R15
     - extraction time and model memory under-booked
     - medium
     - one session a model, network split, budgets from measurement
     - extraction time of each corner in the CI log; model memory is not measured yet
   * - N1
     - ngspice drops the last point of a DC sweep whose rounded steps overshoot the stop (22 of 23 points seen)
     - high
     - the stop lies half a step past the last point, and assemble checks every swept value against the axis
     - Trajectory.HalfGridModelFails runs a 23-point sweep; Run.MissingRowFails
   * - N2
     - a forced internal node leaves an internal transistor node without a DC path at the start of a sweep, and ngspice warns of a singular matrix
     - medium
     - decks/dc_sweep.sp shunts every node with 1e15 ohm (at most 2 fA), so the success rule keeps failing any run that warns
     - every current table of the CI sample in characterise
   * - N3
     - section 7.1 of the plan multiplies the measured transition by the slew derate, where Liberty divides it
     - low
     - time_point divides by the derate, as ramp_for does for the input; ASAP7's derate is 1, so no figure changes
     - Ramp.ThirtySeventyHalfDerate
   * - N4
     - the trajectory check at 5% does not catch a NAND3xp33 C model on half the grid (3.1% and 3.3% measured)
     - medium
     - none yet; the case stands as a listed miss
     - Trajectory.HalfGridModelFails, own:trajectory:half_grid in signoff/pending
   * - S1
     - the CSM scheme cannot be extracted for DFFHQNx1 and ICGx1: the flattened DFFHQNx1_ASAP7_75t_L has 6 internal nets that drive gates besides QN, so 7 CSM nodes and an 8-axis capacitance table (ICGx1_ASAP7_75t_R has 5)
     - high
     - phase 2 models sequential cells stage by stage with tables split by branch; the rule stands in the plan:phase2 rows
     - not built (plan:phase2 rows)
   * - S2
     - the waveform window can close before a coupled glitch reaches the output
     - high
     - the window closes 200 steps after the last time either output is off its final value by more than 0.1% of VDD, over a record past the aggressor's edge; the rule stands in the plan:bench:waveforms row
     - not built (plan:bench:waveforms)
   * - S3
     - leaving out one failing arc writes a cell with a timing hole or an optimistic default arc
     - high
     - a cell is written at a corner only when every arc and side state passes, otherwise it is left out whole and listed
     - Exclusion.OneFailingArcLeavesTheWholeCellOut
