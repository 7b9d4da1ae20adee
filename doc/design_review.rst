==================
Design Review Table
==================

Findings R1 to R24 come from the design reviews of the plan, each shown there with a failing case. Findings N1 to N4 came from building the first cells, N5 from the solver's fault and N6 to N9 from the two-stage and side-state cells, S1 to S3 from a second reading of the plan, V1 to V11 and V1a from the review of the first cells, which ran the landed project from a clean clone at points and corners that CI did not use, T1 to T7 from the review of the two-stage cells, which did the same and probed the ngspice runs that fail at -40 C, and D1 from the review of the release documents. The table gives each finding, its severity, the fix, and the test or run that covers it. A finding whose test is not built yet names the row of signoff/pending that holds it.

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
     - [[fault]] one_sweep caught by ``signoff run`` in CI (make fault-build, make fault-chain); the Miller and swapped-lookup faults are not built (plan:fault rows)
   * - R2
     - chain check demands a uniform ngspice time grid
     - high
     - compare on interpolated waveforms and on ngspice's own time vector
     - [[bench]] chain with spec rows chain_grid, chain_grid_crossing, chain_steps, chain_steps_crossing and chain_ngspice_step in both configurations; Traces.* and Chain.* unit tests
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
     - Structure.EverySensitisingState derives the CSM nodes and components of every input and side state of the eight combinational kinds in the R, L and SL flavours and compares them with the plan's table; Structure.InternalGateNetForcedAtItsDriver, Structure.TwoStackNodesOnOneSideFail, Structure.NetTiedToBothRailsFails, Structure.ComponentLoopFails; XOR2xp5_ASAP7_75t_R in the CI sample
   * - R12
     - four-axis tables cannot be played in ngspice
     - high
     - pull-up and pull-down split, table3D slices with hat weights
     - Split.OutputCurrentMatchesFourAxisOperatingPoint and Split.DroppedShareIsCaught (AOI22xp5_ASAP7_75t_L A1 against a four-axis .op), Sweeps.TwoSidedComponentSplitsInThree; Slices.OffTheGridMatchesTable, Slices.FourthAxisOnGridPointMatchesTable and Slices.WrongWeightsAreCaught. Playback of a cell's tables in ngspice is not built (plan:bench:playback)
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
     - one session a model, network split, budgets from measurement; cache entries xz-compressed, models assembled as their sessions end
     - extraction time of each cell and corner in the CI log, with its model count (section 2 of doc/ci.rst); the sample took 27 s a model at ss_0p63v_125c against the booked 18 s in run isocsm_ci@30ad5cc, so plan:budget:extraction stays. The full release (run isocsm@2da2696, doc/release.rst section 5) kept 168 MiB of models a corner and 3.85 MB at most a model, against 300 MB and 5 MB, and a result cache of 3004 MiB on disk against 3 GB (plan:budget:cache); its largest ngspice run held 1.08 GB and isocsm with one worker 356 MB
   * - R16
     - a variable step with a truncation-error rule misses the 0.1 ps timing share
     - high
     - the step is 0.1 ps wherever a node moves, and doubles a time point up to 5 ps only while no unknown node moved by more than tau at the last point and the input has the same value at both ends of the next step; every corner of the input is a time point, a step in the input is entered by one 0.1 ps step, and a run ends when every node has stayed within 0.1% of VDD for 20 ps after the last input event
     - GrowthAgainstFixed compares every kit grid point, both edges, of NAND2xp33_ASAP7_75t_R B, BUFx4_ASAP7_75t_L A and AOI22xp5_ASAP7_75t_L A1 at ss_0p63v_125c with the fixed step, within 0.02 ps of delay and transition and 0.05% of VDD of waveform on every CSM node (worst 0.0001 ps, 0.0002 ps and 0.0042%); StepGrowth.* check the time points at an input step and at ramp corners, the current step in ITA, group Newton and full Newton against a hand backward-Euler recursion, and the step and option limits
   * - R17
     - a third CI corner overruns the 60-minute budget as first booked
     - high
     - budget restated for three corners, CI lines recorded per run
     - section 2 of doc/ci.rst, run on two cores; run isocsm_ci@dae07f5 took 39 min 43 s on this machine (42 min 57 s for isocsm_ci@30ad5cc, 1 h 59 min for isocsm_ci@5ead342), within the 60-minute limit and past the 30-minute goal, and extraction stays past its 12 minutes (plan:budget:extraction)
   * - R18
     - a whole-corner cost of 0.5 of the direct method is out of reach
     - medium
     - targets become benchmark goals, not pending rows; bench_direct_cost measures isocsm against the direct method side by side on the grid that isocsm wrote and prints the break-even grid size, and bench_playback_cost measures playback and model reads against transistor-level transients
     - `make bench-cost`, reports/direct_cost.txt (run direct_cost@30ad5cc) and reports/playback_cost.txt (run playback_cost@30ad5cc): isocsm over direct 0.91 and 0.97 over NAND3xp33, BUFx4 and MAJIxp5 at ss_0p63v_125c (goal 0.7, met by BUFx4 alone at 0.55 and 0.57), one playback point over one direct transient 0.027 (goal 0.03, met), transistor transient over playback median 28.0 (goal 150, not met), reading a model over playback median 0.096 (goal below 0.1, met by 6 of 10 models); the table comparison is covered by the TableDifference tests
   * - R19
     - nlohmann CBOR models read slower than a playback
     - medium
     - a CBOR header (format, version, byte order, units, names, axes, and the byte offset and length of every table) followed by one block of little-endian float64 a table, each read with one istream::read into its table; `isocsm model show FILE` prints the model as JSON
     - Model.FileReadsBackAsItsJsonView, Model.TruncatedFileFails (prefix, header and blocks), Model.BlockOfWrongLengthFails, Model.OtherByteOrderFails, Model.BadMagicFails, Model.GarbledHeaderFails, ModelShow.*; the read-over-playback ratio is in reports/playback_cost.txt
   * - R20
     - the Miller fault can survive a coarser capacitance grid
     - medium
     - aim the fault at a row whose patched ratio is at least 1.3, re-measured with the grids
     - the grids are fixed by the capacitance-grid study (7, 9 and 5 points an axis in two, three and four axes, doc/capacitance_grid.rst), which coarsened every table; the fault is not built (plan:fault:miller_dropped) and must be aimed on those grids
   * - R21
     - a pivot retry per deck cannot serve multi-cell decks or signoff's own runs at -40 C
     - high
     - no one setting was found: pivrel 1e-2, 0.1, 0.5 and 1, pivtol 1e-10 and KLU, each with the default itl1 and with 1000, left two or more input vectors of the CI sample without an operating point at the six new corners (reports/pivot_screen.txt). The transistor decks keep ngspice's default itl1, and a deck whose operating point fails, whose matrix turns singular or whose transient stops with 'timestep too small' is run again with pivrel=1 and then with KLU and itl1=1000, which served 55 decks of the full release that pivrel=1 did not (doc/release.rst section 4). `signoff` runs its own transients with KLU and its own tolerances, and its arcs and logic items of every written cell at the cold corners pass, so no item stands on a tool: row. A path deck is not built yet
     - OperatingPoint.* tests (StepFailureTakesTheRetryToo, ThirdAttemptServesWhereTheRetryFailsToo); `signoff run signoff/isocsm.toml` arcs and logic items at the three cold corners, all passed in run isocsm@2da2696; BUFx4_ASAP7_75t_R at ff_0p63v_m40c and INVx1_ASAP7_75t_R at tt_0p63v_125c left out under their own rows; path decks not built (plan:bench:paths)
   * - R22
     - the swapped-lookup fault never reaches the arcs check
     - high
     - the fault targets the liberty presence items and the waveform rows, with a build step that exits zero on exclusions
     - not built (plan:fault:vin_vout_swapped)
   * - R23
     - node ranges fitted to transistor excursions are enforced on playback excursions
     - medium
     - the span of each kind of CSM node is set from its playback excursions on the refined grid of every arc of the sample at the six new corners, with a margin of at least the largest gap measured between a playback node and its transistor-level node; every run writes both figures for every node
     - doc/ranges.rst and build/verify/nodes_CORNER.txt of every run, Axes.EveryKindCoversTheLeastSpan, NodeGaps.*, Excursions.*, node_ranges; the ngspice table sources with verbose=1 are not built (plan:bench:playback)
   * - R24
     - the 1% playback agreement is nearly used up by the step error of two different integrators
     - medium
     - ngspice playback by gear maxord=1 at ITA's fixed 0.1 ps step
     - not built (plan:bench:playback)
   * - N1
     - ngspice drops the last point of a DC sweep whose rounded steps overshoot the stop (22 of 23 points seen)
     - high
     - the stop lies half a step past the last point, and assemble checks every swept value against the axis
     - Trajectory.HalfGridModelFails runs a 23-point sweep; Run.MissingRowFails
   * - N2
     - a forced internal node leaves an internal transistor node without a DC path at the start of a sweep, and ngspice warns of a singular matrix
     - medium
     - decks/dc_sweep.sp shunts every node with 1e15 ohm (at most 2 fA), so the success rule keeps failing any run that warns
     - superseded by N6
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
   * - N5
     - ``signoff`` runs a fault's command once in a clean copy without the build step, so a command on build/fault/isocsm found no binary and the fault ended in error
     - medium
     - the command is ``make fault-chain``, which builds the fresh tree where it is missing
     - [[fault]] one_sweep in both configurations, caught in CI
   * - N6
     - the stack nodes of the side-state models drew singular-matrix warnings on internal nodes of the OSDI device (the thermal node t and the internal drain di), which rshunt does not reach: 1 to 48 warnings in half of the AOI22xp5, MAJIxp5 and XOR2xp5 sessions at tt_0p70v_25c, so those cells were left out. At ss_0p63v_m40c the XOR2xp5 sessions of A at B = 0 and B at A = 0 found no operating point at some sweep points ('Transient op failed') in every nesting order
     - high
     - DC sweeps step the switching gate fastest and the forced nodes above it, because a forced node stepped back by 1.5 VDD at the end of an inner sweep sent Newton into singular matrices; a two-sided sweep holds its other stack node at 0.05 or 0.95 VDD, because at the rail the off transistor between them sat at zero bias; AC and forced operating points start with gmin stepping (noopiter); every deck sets gshunt to 1e-10 S on every diagonal of the matrix, at most 0.1 nA a node (at 1e-12 S the -40 C sessions still failed); a current session that fails by a singular-matrix warning or an unsolved point is run in the next of six nesting orders, which give the same tables, and the CI log names each such failure. The success rule is unchanged
     - every current, capacitance and trajectory deck of the CI sample in characterise at its three corners; Sweeps.EveryOrderGivesTheSameTables (largest difference 7e-4 of the largest current), Sweeps.TwoSidedComponentSplitsInThree
   * - N7
     - MAJIxp5_ASAP7_75t_SL B with A = 1 and C = 0 has a delay of -4.0 ps at the slowest kit slew into the lightest load at tt_0p70v_25c, which the writer refused, so the cell was left out
     - medium
     - a delay may be negative in Liberty, as kit tables show; transitions, indices and capacitances must still be positive
     - Writer.NegativeDelayIsWritten, Writer.NegativeTimeFails
   * - N8
     - the group without `when` of a multi-state input jumps in transition where the slowest state changes, so refinement of its transition could never end and would leave the cell out
     - medium
     - superseded by T7: the group holds the envelope of the states, whose transition interpolation follows
     - Envelope.CrossingDelaysWithTransitionsFarApart, Envelope.TransitionMissBetweenGridPointsRefines
   * - N9
     - the transistor-level transients of BUFx4_ASAP7_75t_L (A rising) and XOR2xp5_ASAP7_75t_R (A falling with B high) at ss_0p63v_m40c find no operating point (gmin, source and transient stepping fail), so their trajectory and transistor checks cannot run
     - high
     - none yet. gshunt of 1e-10 S lets the operating point converge, but the transient then ran past 300 s where it takes 1.7 s without it, so the transistor decks are unchanged, both cells are left out at that corner and each stands on signoff/pending under its own row quoting the failed run; the misses check takes that quote in place of a figure, because a failed run has none
     - Misses.FailedRunQuotedPasses, Misses.FailedRunNotQuotedFails, Misses.RunFailureCauseByHand; isocsm misses in CI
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
   * - V1
     - the logic operating points of NAND3xp33_ASAP7_75t_R diverge at ss_0p63v_m40c on vectors that leave a node between two off transistors (A=1, B=0, C=0), so the cell is left out
     - high
     - the truth table comes from one power-up transient that reaches each vector from the last, at a 1 ps maximum step (at 10 ps ngspice stopped with 'timestep too small' at tt_0p70v_25c); the current, capacitance, trajectory, pin and transistor decks ran unchanged at ss_0p63v_m40c and ff_0p63v_m40c
     - Kit/DeriveLogic.MatchesKitFunction at ss_0p63v_m40c and ff_0p63v_m40c, DeriveMadeUpCell.OutputStillMovingFails, the CI sample at ss_0p63v_m40c
   * - V1a
     - the arcs check of `signoff` could not start its transients of NAND3xp33_ASAP7_75t_R at ss_0p63v_m40c ('Transient op failed, timestep too small' on vectors such as A rising with B=0)
     - high
     - both configurations set ngspice's itl1 to 1000 in [spice]; the operating point failed at 500 and converged at 800
     - arcs check of the CI sample at ss_0p63v_m40c
   * - V2
     - a copied binary wrote its cache, verify report and misses into the tree it was built from
     - medium
     - the project root is the working directory or --root, never a compiled path
     - Command.CopyOfTheProjectWritesNothingOutsideTheCopy, Command.FolderThatIsNotAProjectFails, ProjectRoot.FolderWithoutCellsIsRefused
   * - V3
     - build/misses.txt was appended and never cleared, so a stale row stayed
     - medium
     - each characterise run of a corner replaces that corner's rows, and a library of an earlier run is removed when no cell passes
     - Misses.CornerRowsAreReplacedAndOthersStay, Misses.GarbledRecordIsNotOverwritten, Exclusion.OneFailingArcLeavesTheWholeCellOut
   * - V4
     - the listed-miss macro returned from the whole test, so the falling edge of Trajectory.HalfGridModelFails was never evaluated and its pending figure was stale
     - medium
     - every case is evaluated and printed, and a listed case skips only itself
     - Listed.ListedAndUnlistedMissBothEvaluatedAndPrinted, Listed.EveryMissListedLeavesOnlySkips, Listed.ListedCaseThatPassesFails; make check prints every case line
   * - V5
     - the pending reader took a missing file as empty and accepted a row without a reason
     - medium
     - a missing file, a row without a reason and a garbled row fail with file and line
     - Pending.MissingFileFails, Pending.RowWithoutReasonFails, Pending.GarbledKeyFails, Pending.RepeatedKeyFails
   * - V6
     - a left-out cell was not listed by name with its error, and a wildcard or not-built row could cover it
     - high
     - .ci/run runs the misses check after characterisation
     - Misses.OwnRowWithItsErrorPasses, Misses.LeftOutCellUnderAWildcardFails, Misses.LeftOutCellUnderANotBuiltRowFails, Misses.LeftOutCellWithoutARowFails, Misses.AttemptedCellUnderANotBuiltWildcardFails, Misses.AttemptedCellUnderAWildcardFails; isocsm misses in .ci/run
   * - V7
     - timing::measure took the output edge from the first sample, so a sense or edge error passed the transistor checks
     - high
     - measure takes the arc's output edge and fails on a waveform of the other sense
     - Measure.WrongSenseFails, Measure.RisingOutputByHand and Measure.FallingOutputByHand (30/70 rise, 20/80 fall, derate 0.5), TimePoint.SwappedSenseFails, TransistorPoint.WrongOutputEdgeFails, TimePoint.ResistiveInverterAgainstRungeKutta on an inverter whose pull-up is half its pull-down
   * - V8
     - the playback tests used symmetric capacitance matrices, so a transposed C_kj passed
     - medium
     - a test with C_YA of -0.3 fF and C_AY of -0.05 fF against backward Euler integrated in the test; the transposed matrix misses by 31.7 mV
     - Playback.AsymmetricCapacitanceAgainstHandIntegration
   * - V9
     - the bounds of the project's arc checks were literals in src/verify
     - medium
     - the bound is the smallest arc_error_pct and arc_error_ps over the configuration and its includes
     - ArcLimits.ThreePercentJustPastEachLimit, ArcLimits.MissingKeyFails, ArcLimits.GarbledValueFails, ArcBound.UnsetOrGarbledBoundFails
   * - V10
     - doc/ci.rst counted pin capacitances among the re-simulated arcs without saying that `signoff` compares them only roughly, quoted a run three commits old, and the README listed gnuplot and GNU parallel, which nothing used
     - low
     - doc/ci.rst names its run and separates the capacitance items; the two packages are dropped
     - doc/ci.rst
   * - V11
     - the deck templates had no ruled banner
     - low
     - a banner follows the title line of every deck
     - decks/
   * - T1
     - at ss_0p63v_m40c the transistor-level transients of BUFx4_ASAP7_75t_L (A rising) and XOR2xp5_ASAP7_75t_R (A falling with B high, B falling with A high) found no operating point and the cells were left out; two BUFx4 decks passed only through ngspice's transient fallback, which starts from a state that is not DC; XOR2xp5 with A and B high holds nodes by leakage below abstol
     - high
     - a log that shows the transient fallback fails the run, and a run whose operating point fails or whose matrix turns singular is run once more with pivrel=1, logged on standard error with both logs kept. The start of every model's transient is compared with its operating point at an abstol of 0.01 pA, and the spread is printed and written to build/verify/starts_CORNER.txt. That operating point is a plain op, because a 1 ps transient at that abstol stopped on "Timestep too small" after its start in NAND2xp33_ASAP7_75t_R and XOR2xp5_ASAP7_75t_R at ss_0p63v_m40c (CI of 937e2ed), while the op solved the 505 start decks of the node-range study's seven corners
     - OperatingPoint.FailureLinesBothWays, OperatingPoint.FallbackWithoutRetryFails, OperatingPoint.FailedOperatingPointRunsTheRetry, OperatingPoint.RetryThatFailsTooIsNotCached, OperatingPoint.OtherFailureIsNotRetried, OperatingPoint.RetriedEntryWithAnotherRetryLineIsRunAgain, StartSpread.LargestNodeInBothOrders, StartSpread.GarbledResultFails; both cells written at ss_0p63v_m40c through the retry in run isocsm_ci@5ead342, with the retry lines in its log (section 2 of doc/ci.rst)
   * - T2
     - XOR2xp5_ASAP7_75t_R A with the output falling at ff_0p63v_m40c was left out with its stack node XP at -0.256 VDD, outside its table; the floating XP of XOR2xp5 with both inputs high started at 4 mV in the model against 37 mV in the transistor netlist
     - medium
     - the span of each kind of node is set from its playback excursions with a margin of at least the largest measured gap to the transistor-level node (doc/ranges.rst), and every run writes both for every node. Of the two causes of the held-level gap, gshunt matters: it acts only while ngspice steps gmin and then draws up to 63 pA a node, and without it the stack node of NAND3xp33_ASAP7_75t_R C at ss_0p63v_m40c held within 0.001 VDD of the transistor netlist against 0.10 VDD. The sweep's current tolerance does not: the XP table of XOR2xp5 B at A = 1 at ff_0p63v_m40c equals a fresh .op at 0.01 pA at the same points. Without it in the first attempt extraction at ss_0p63v_m40c took 4715 s of ngspice against 3483 s, so it stays until the extraction cost allows, and the deck comments say where it acts
     - Axes.EveryKindCoversTheLeastSpan, Axes.EveryKindHoldsTheRailsMidInterval, Attempts.EveryOrderWithShunt, NodeGaps.ByHand, NodeGaps.LargestInBothOrders, NodeGaps.MissingOrGarbledInputFails, Excursions.LowestAndHighestInBothOrders, node_ranges; build/verify/nodes_CORNER.txt of every run; the held-level bias stands as plan:csm:held_levels
   * - T3
     - doc/design_review.rst named N3 to N5, N7 and N8 in its opening paragraph but had lost their rows
     - low
     - the rows are restored, and a test compares the ids that the opening paragraph names with the rows of the table both ways
     - DesignReview.CommittedTableMatchesItsParagraph, DesignReview.MissingRowFails, DesignReview.ExtraRowFails, DesignReview.GarbledRangeFails
   * - T4
     - the misses check took any figure with a unit as the measured error, so a row saying "at 320 ps into 23 fF" passed for a cell that missed by 7%
     - high
     - every record of build/misses.txt carries the quote of its measured error (or of its failed run, or its whole reason where there is no figure), and the cell's pending row must hold it verbatim; an arcs row may stand only with a reason that starts with tool:, and a reference row never
     - Misses.FiguresWithoutTheRecordedErrorFail, Misses.QuoteOfEachKindOfFailure, Misses.QuoteOfAMeasuredMissStandsInTheCheck, ArcBound.MissQuotesTheWorseQuantityInBothOrders, Misses.ArcsRowWithAToolReasonStands, Misses.ArcsRowWithoutAToolReasonFails, Misses.ReferenceRowFailsEvenWithAToolReason; isocsm misses in CI
   * - T5
     - build/misses.txt and build/attempted.txt were keyed by corner only, so two configurations at one corner replaced each other's rows
     - medium
     - every row starts with the configuration's name and the corner, and a run replaces only its own
     - Misses.TwoConfigurationsAtOneCornerKeepEachOthersRows, Misses.RunReplacesOnlyItsOwnConfiguration, Misses.OnlyRowsOfTheConfigurationAreJudged
   * - T6
     - pin capacitance was measured at each input's first side state only, while the Miller share of an input changes with its partner's state
     - medium
     - every sensitising state is measured, the state of the largest capacitance is written with its own rise and fall, and the spread is printed and written to build/verify/pins_CORNER.txt. XOR2xp5_ASAP7_75t_R B rose from 0.812 fF to 0.835 fF at tt_0p70v_25c against the kit's 0.981 fF; its two states differ by 2.7%, so the gap to the kit is not the side state
     - PinStates.*, Second.ChosenPinStateMatchesInputRow; `signoff` capacitance items (within a factor of 1.35)
   * - T7
     - the group without `when` of XOR2xp5_ASAP7_75t_R B falling wrote transitions that belong to no state (57.1 ps where the slowest state gives 21.9 ps at tt_0p63v_125c, 309.5 ps and 0.677 fF), because the transition of the slowest state jumps inside a grid interval
     - high
     - the group holds the largest delay and, taken separately, the largest transition over the states, and refinement judges both like any other table; scripts/worst_arcs.py takes the slew against the largest state as well
     - Envelope.CrossingDelaysWithTransitionsFarApart (fails with the old rule), Envelope.TransitionMissBetweenGridPointsRefines, Envelope.GreatestDelayInBothOrders, Envelope.GreatestTransitionInBothOrders, worst_arcs
   * - D1
     - AOI22xp5_ASAP7_75t_R A2 shortly after a toggle misses the transition bound at the -40 C corners
     - medium
     - the documents state that arc figures hold from the DC state
     - no test starts an edge after a toggle
