# isocsm

isocsm characterises ASAP7 standard cells as current-source models (CSM) at corners that the user names, plays the models back in its own iterated-timing-analysis solver, and writes Liberty for corners that the kit does not ship. Every table comes from the project's own ngspice runs on the kit's extracted netlists, with BSIM-CMG loaded through the kit's bsimcmg.osdi and the 7nm_TT, 7nm_FF and 7nm_SS model cards. The design review is kept in doc/design_review.rst and the CI figures in doc/ci.rst.

## 1 Design

A cell is read from the kit's .sp netlist with its PM_ parasitic subcircuits. Its truth table, function, unateness and sensitising side states come from one ngspice transient that powers the cell up from 0 V and holds each input vector for 500 ps, because an operating point started from 0 V diverges at -40 C on vectors that leave a node between two off transistors. Every sensitising side state of an input is a model of its own. Its CSM nodes come from the netlist: the cell is split into channel-connected components, internal nets that the side state ties to a rail are held and dropped, every other internal net that drives a gate is a CSM node (the inverter node of BUFx4, the NOR node of XOR2xp5), and a stack node lies on each side of a component where a transistor of the switching input is separated from the component's output by another transistor that can conduct. Each component has current tables over its controls (the switching input and the CSM nodes that gate it) and its own nodes, at a step of VDD/30 on every axis. The input axis and the axes of internal nets run from -0.25 VDD to 1.25 VDD, output axes from -0.283 VDD to 1.283 VDD and stack-node axes from -0.383 VDD to 1.283 VDD, each with both rails mid-interval, as the study of node excursions in doc/ranges.rst sets them. A component with stack nodes on both sides is swept three times, with each stack node held in turn, so that its output current is the sum of tables of three axes at most. One ngspice session sweeps every forcing current of a model, and one session of AC runs at 100 MHz gives the capacitance matrix over the input and every CSM node (7 points an axis in two dimensions, 9 in three and 5 in four, as the capacitance-grid study of doc/capacitance_grid.rst fixed them). Each model is checked along a transistor-level trajectory before it is used.

Each model is written to build/models/CORNER/CELL/ARC.model, where ARC names the switching input and the side state (C_A1_B1). The file starts with an 8-byte magic (ISOCSM, 0x1a, 0x0a) and the length of its header in bytes as a 64-bit little-endian integer. The header is CBOR and holds the format name and version (isocsm-csm, 2), the byte order (little), the units (volts on the supply and every axis, amperes in current tables, farads in capacitance tables), the cell, corner, supply, pins, side state, CSM nodes and run hashes, and for every table its node, controls, weight and axes, the byte offset of its values counted from the end of the header, and their number. The values of each table follow as one block of little-endian float64, last axis fastest, in the order of the header and without gaps, and each block is read into its table with one call. A file is refused, with its name in the message, when it is missing or truncated, when its magic, header or byte order is wrong, when a block's length is not the product of its table's axis sizes, or when a value is not finite. A big-endian host refuses every file. `isocsm model show FILE` prints the header of a file with every table's values as JSON.

A transistor-level deck (trajectories, transistor checks, pin capacitance and start states) whose operating point fails, whose log shows ngspice's transient fallback, or whose matrix turns singular is run once more with `.options pivrel=1`, and a line on standard error names both logs. At -40 C this serves BUFx4_ASAP7_75t_L with A low, whose parasitic netlist holds 1e-5 ohm resistors. No one setting was found that solves every input vector of the sample at the six new corners (reports/pivot_screen.txt), so the second attempt is a retry and not the first. The start of every model's transients is compared with its operating point at a current tolerance of 0.01 pA, and the largest difference on a CSM node is printed and written to build/verify/starts_CORNER.txt. After the transistor checks every node's lowest and highest voltage in playback on the refined grid, its margin to its table, its largest gap to the transistor-level node and its held-level gap at the start are written to build/verify/nodes_CORNER.txt, and the extremes of each node kind are printed.

Each ngspice run is watched as it writes its log, and a run is stopped at the first line of a singular matrix or of a failed operating point, which fails it by the success rule anyway. A current session in a nesting order that fails so therefore costs only the sweeps up to its first warning before the next order runs. Each AC run of a capacitance session solves its operating point by Newton's method first, and a session whose log shows a singular matrix is run again with `.options noopiter`, which goes straight to gmin stepping. On the 102 models of the CI sample at its three corners the Newton start moved no capacitance entry by more than 0.49% of the largest entry of its model, and no transistor check by more than 0.02 of the CSM allowance (doc/capacitance_grid.rst). ngspice is started with glibc's heap trim threshold and top pad at 64 MB, because it frees every analysis and the kernel otherwise faulted each AC run's matrices in afresh, and that setting leaves every result file the same to the byte (an 800-run AOI22xp5 session).

The models are played back in the ITA solver by backward Euler under straight ramps on the kit cell's own index grid, which is refined where bilinear interpolation misses by more than 1.5% or 0.6 ps. Every arc is then compared with transistor-level transients at every slew into the lightest load and at both slew extremes into the heaviest load. Every arc figure holds for an edge that starts from the cell's DC operating point with its side inputs held, which is how each of these transients starts. At the -40 C corners a stack node held only by leakage keeps the level that an earlier edge left for microseconds, so an edge that closely follows a toggle of the same input can miss the arc bound. AOI22xp5_ASAP7_75t_R A2 at the three -40 C corners and A1 at ss_0p63v_m40c and tt_0p63v_m40c, with the output rising at 320 ps into 0.36 fF, fail it in that way. The bound of the transistor comparison is read from arc_error_pct and arc_error_ps in the [limits] of the sign-off configuration being characterised and of the files that it includes, taking the smallest value of each, and signoff/isocsm.toml is read when no configuration is given. A missing or garbled value stops the run. Each measurement checks that the output edge is the one that the arc's sense gives, so that a swapped edge fails rather than being timed. The side states of one input are timed on one grid. Where an input has several, each state is written as a timing group with `when` and `sdf_cond` and the sense of that state, and the group without `when` holds at each point the largest delay over the states and, taken separately, the largest transition over the states. Both of its tables are then envelopes that bilinear interpolation can follow, and the refinement judges their delay and transition as it does those of every state. A cell is written only when all of its arcs pass. Pin capacitance is the charge that the input draws over a full rising and a full falling swing, divided by the swing, and is measured at every sensitising side state of the input. The state of the largest mean of rise and fall is written, as `capacitance` with its own `rise_capacitance` and `fall_capacitance`, because the Miller share of an input changes with the state of its partner (XOR2xp5 A and B). Each input's states, the largest, the smallest and their spread in percent of the largest are printed on standard error and written to build/verify/pins_CORNER.txt, and a state that cannot be measured leaves the cell out. A cell that fails any step is left out whole and listed in build/misses.txt with its reason and the quote that its pending row must give (section 4). Every row of build/misses.txt and of build/attempted.txt, which lists the cells that a run attempted, starts with the name of the run's configuration (the stem of its --config file, or default for a run without one) and the corner. A run replaces only the rows of its own configuration and corner.

The playback step is 0.1 ps wherever anything moves. While no unknown node moved by more than the relaxation tolerance of 1e-9 V at the last time point and the input is flat over the next step, the step doubles at each point up to 5 ps, and it is 0.1 ps again after the first point at which a node moves. Every corner of the input waveform is a time point, and a step in the input is entered by one 0.1 ps step, as on the fixed grid. A run ends when every node has stayed within 0.1% of VDD of its value for 20 ps after the last input event, and fails at 200000 steps. At every kit grid point of NAND2xp33_ASAP7_75t_R B, BUFx4_ASAP7_75t_L A and AOI22xp5_ASAP7_75t_L A1 at ss_0p63v_125c, both edges, the grown step kept within 0.0002 ps of the fixed step's delay and transition and within 0.0042% of VDD of its waveforms (GrowthAgainstFixed@efef4da). An NLDM ramp is held for only 1 ps before it starts and its run ends 20 ps after it, so growth saves about 6 of the 4300 to 5800 steps of a point there.

The solver is iterated timing analysis as the reference document "Iterated timing analysis" states it (section The algorithm). Capacitors, conductances, controlled sources, level-1 MOSFETs and CSM tables are elements of one interface, which ITA, full Newton and group Newton share. In playback the solver runs in group mode: a time point whose relaxation passes 200 node evaluations an unknown node is finished by Newton's method on the channel-connected groups of the nodes still queued, and a line on standard error names the time, the group and the iteration count. Strict mode, which the solver tests use, raises NonConvergence instead. A reader for a SPICE subset (R, C, G, M with level-1 .model cards, V sources with DC, PWL, EXP or PULSE, .ic and .tran) lets one circuit file run both in ngspice and in the solver. doc/solver.rst gives the solver's figures on the reference document's circuits.

The stages are the libraries under src/ in the table below.

| folder | stage |
|---|---|
| src/kit | kit netlists, Liberty headers and grids, shipped corners, LEF area |
| src/corner | corner names, range checks and refusals |
| src/spice | deck rendering, cached ngspice runs, worker pool |
| src/csm | logic, CSM nodes, extraction, trajectory check, pin capacitance |
| src/ita | ITA, group and full-Newton solvers, level-1 MOSFET, SPICE subset reader, CSM playback |
| src/timing | NLDM tables and grid refinement |
| src/liberty | cell fragments and the merged library of a corner |
| src/verify | comparison with transistor-level transients, solver checks against ngspice |
| src/flow | the characterise command from netlist to Liberty, and the misses check |

## 2 Requirements

The packages below are installed by .ci/run from Debian. ngspice, OpenSTA (sta), Yosys and `signoff` must be on PATH, and $PDK_ROOT and $FLOW_HOME must point at the kit and the flow.

| package | use |
|---|---|
| cmake, g++, ccache | build |
| libeigen3-dev, libboost-dev | solver, exact rationals |
| libtomlplusplus-dev, libcli11-dev, nlohmann-json3-dev, libfmt-dev | configuration, command line, model files |
| libssl-dev, zlib1g-dev | cache keys, gzip Liberty |
| liblzma-dev | xz-compressed cache entries |
| parallel | GNU parallel, for scripts/run_decks.sh |
| libgtest-dev, libgmock-dev | unit tests |
| python3 | report scripts and the test that regenerates the random RC cases of the solver |

## 3 Use

The test command is `make check`, which builds the project and runs every unit test with ctest. Some tests run ngspice and share the result cache in build/cache.

`isocsm validate chain` runs the four-stage level-1 chain of tests/cases/ita/chain4.sp in ngspice (decks/chain_gear1.sp, backward Euler by method=gear maxord=1), in full Newton and in ITA, prints each figure as "name = number" and fails when a bound of section 4 is missed.

`make bench` builds the solver benchmark, which runs ITA and full Newton on level-1 inverter chains of 8, 100 and 1000 stages, and writes its figures to reports/ita_vs_newton.txt under the name of the commit it ran from. It is not part of `make check`.

`make bench-cost` runs the two cost benchmarks, which are not part of `make check` either and replace reports/direct_cost.txt and reports/playback_cost.txt only when they end well. The first characterises NAND3xp33_ASAP7_75t_R, BUFx4_ASAP7_75t_L and MAJIxp5_ASAP7_75t_SL at ss_0p63v_125c with one worker in a fresh root, so that the cache starts empty, and then runs the direct method on the grid that isocsm wrote: one transistor-level transient a grid point, with every point of one input edge of one side state in one ngspice session (decks/direct_tran.sp). The two methods alternate, twice a cell, and the report gives isocsm's time by stage, both wall times and their ratio, the cost of a playback point against a direct transient, the break-even grid size and the median and worst difference of the two methods' tables. The second plays ramps, exponential edges and two-step edges into 2.88 fF on every model of those cells, in ITA and in ngspice at transistor level, and reports the ratio of their times and the time to read a model file against one playback. Both reports set their ratios beside the goals of the time budget (architecture, section 10.2), marked met or not met. The direct benchmark takes tens of minutes, and `taskset -c N make bench-cost` holds both to one core.

The project root is the working directory, or the folder given with `isocsm --root DIR`. Every path is taken relative to it, and the cache, libraries, reports and records are written under its build/, so a copied binary works on the copy in which it is started. A folder without cells/cells.toml is refused as a root. Without --root, `isocsm model show` also reads a file outside any project.

The main job is `make lib`, which characterises the 24 default cells of cells/cells.toml (every combinational kind of the specification in the R, L and SL flavours) at the six new corners of cells/corners.toml. `make release` characterises the cells of signoff/isocsm.toml at all nine of its corners, the three that the kit ships written as checks under build/check/, then runs the misses check and `signoff run signoff/isocsm.toml` whole, and writes reports/release.txt (doc/release.rst). The release bars (`signoff run --release`) are run only when signoff/pending holds no row. The command behind both takes its corners from either file or from the command line. Its cells are those given by --cells, or else the [library] cells of the --config file and the files it includes, or else the default cells. Cells of a kind that cells/cells.toml names in [phase2] (DFFHQNx1, ICGx1) are skipped with a line on standard error, and a cell of any other unknown kind stops the run.

Long runs print a progress line on standard error after every model and after each tenth of the NLDM tables and of the checks, and at the end of each stage, with the corner, the models, tables and checks done out of their total, and the decks run, read from the cache and failed (for example "progress ss_0p63v_m40c: models 62/102, tables 0/114, checks 0/2040; decks 100 run, 48 cached, 1 failed"). Each corner's run also writes build/verify/run_CORNER.json with the cells written and left out, the decks, the ngspice time (each deck's run with the placing of its cache entry, summed over the workers), the wall time and the peak resident set of one ngspice run and of isocsm.

Results of ngspice runs are cached under build/cache/KEY (architecture, section 5.6). Every file of an entry but its manifest is stored xz-compressed as NAME.xz, which a run reads back before it compares the deck and parses the result, so a fresh and a cached run parse the same text. Logs of failed attempts stay plain under build/cache/failed/.

`isocsm decks` takes the options of `isocsm characterise` and writes every deck that the run needs next and that is not cached to a folder of its own, build/decks/KEY (the deck and a deck.json with its expected result shape and linked files), printing the folders one a line. Nothing is run, and no library, record or report is written. A deck depends on the results of earlier ones (a model on its sweeps, the transistor checks on the timed tables), so one listing holds the decks that the cached results already determine. `isocsm decks --run FOLDER` runs one folder's deck into the cache by the same rules as the built-in pool. A deck that failed before, as build/cache/failed records, is not listed again, and the listing takes the attempt that follows it. scripts/run_decks.sh repeats listing and running the list with GNU parallel until a listing is empty (at most 20 listings), then runs `isocsm characterise` with the same options, which reads every result from the cache and runs again only the decks that failed, because a failed run is never cached. For example, `scripts/run_decks.sh -j 8 -- --config signoff/isocsm.toml --corner ss_0p63v_m40c`. The Liberty written so is byte-identical to that of `isocsm characterise` at --jobs 1 and at --jobs 8, each from an empty cache (test Decks.OneLibertyFromJobsEightJobsOneAndParallel, on INVx1_ASAP7_75t_SL and NAND2xp33_ASAP7_75t_R at ss_0p63v_m40c).

| command | result |
|---|---|
| `isocsm characterise` | default cells at the default corners |
| `isocsm characterise --config signoff/isocsm_ci.toml --corner ss_0p63v_125c` | one corner of a sign-off configuration |
| `isocsm characterise --process tt --vdd 0.63 --temp -40` | a corner named on the command line |
| `--against-kit` | a corner that the kit ships, written as a check |
| `--cells A,B` and `--jobs N` | other cells, and the number of workers |
| `--capacitance-points 7,9,5` | points an axis of the two-, three- and four-axis capacitance tables, for the capacitance-grid study (doc/capacitance_grid.rst); the default is the study's grid |
| `isocsm misses --config signoff/isocsm_ci.toml` | the misses check of section 4 |
| `isocsm decks --config signoff/isocsm.toml --corner ss_0p63v_m40c` | deck folders of a characterisation that are not cached, one a line |
| `isocsm decks --run build/decks/KEY` | one listed deck, run into the cache |
| `isocsm model show build/models/ss_0p63v_125c/NAND2xp33_ASAP7_75t_R/A_B1.model` | one model file as JSON on standard output |

A corner is refused before any run when the kit ships it, when its temperature is outside -40 C to 125 C, when its supply is outside 0.5 to 1.2 times the kit's nominal 0.7 V, or when its process is not tt, ff or ss. A shipped corner is characterised only with --against-kit, or when a configuration places its `lib` under build/check/, and its library is written there as isocsm_check_CORNER so that it cannot be taken for a deliverable. New corners are written to build/lib/CORNER/isocsm_asap7_CORNER.lib.

## 4 Sign-off

Sign-off uses the machine's `signoff` command, a tool that the project needs and does not re-implement. `signoff run signoff/isocsm_ci.toml` judges the CI sample and `signoff run signoff/isocsm.toml` the full library. The last line of its output decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands on signoff/pending, and no release is cut while that list holds a row. Both configurations raise ngspice's operating-point iteration limit (itl1) to 1000 in their [spice] table, because the arc transients of `signoff` could not start at ss_0p63v_m40c with the default of 100.

Both configurations run `isocsm validate chain` as a [[bench]] whose figures are bounded by [[spec]] rows. They are accuracy gates, and a miss fails CI. The table gives the bounds.

| figure | bound |
|---|---|
| full Newton at the fixed 1 ps step against ngspice interpolated onto the 1 ps grid | 1 mV on every node and point, 0.05 ps on each 0.9 V crossing |
| full Newton on ngspice's own time points against ngspice | 0.2 mV and 0.02 ps |
| largest ngspice step | 1 ps |
| ITA at tau 1e-6 V and 1e-8 V against full Newton | 20 tau on every node and point, 0.01 ps on each crossing |

The [[fault]] one_sweep applies tests/faults/one_sweep.patch, after which each time point of the relaxation ends after one sweep of its active nodes. `make fault-build` builds it in a fresh tree, build/fault, because a tree configured in the original project keeps absolute paths and would relink the clean objects in `signoff`'s copy. The Makefile sets CCACHE_BASEDIR to the project root, so only the patched file is compiled again. Its command, `make fault-chain`, runs the chain check on that tree's binary and builds the tree first where it is missing, because `signoff` also runs the command in a clean copy with no build step. The chain check must then fail with a crossing error beyond 2 ps on out3.

After characterisation, .ci/run runs the misses check, `isocsm misses --config signoff/NAME.toml`. It judges the rows of build/misses.txt and build/attempted.txt that carry the name NAME and a corner of the configuration. It fails unless every such left-out cell stands on signoff/pending under a row of its own, NAME:liberty:CELL/CORNER/present without a wildcard, whose reason contains verbatim the quote that the cell's row of build/misses.txt holds between double quotes. It also fails when a wildcard row, or a row that says "not built", covers a cell that build/attempted.txt lists, and a missing or garbled file fails the check. Every row of signoff/pending, whatever its NAME, is also judged, and the check fails on a row whose CHECK is reference, or is arcs with a reason that does not start with 'tool:' (an arcs item that `signoff` cannot simulate, with the project's transistor checks standing in).

The quote of a measured miss gives the figure that decided it in a fixed form, and the quote of a failure without a figure is the failure itself. The table gives each kind.

| miss | quote |
|---|---|
| transistor check past the arc bound | error 7.31% (3.10 ps) of delay, or of transition where that misses by the larger share of its allowance |
| trajectory check past its bound | trajectory error 6.21% (3.40 uA) of the largest current |
| refinement that still misses at 16 points | interpolation error -2.31% (-0.85 ps) of delay |
| playback node outside its table | node Y at 0.7003 V, 0.3 mV outside its table range -0.1750 to 0.7000 V |
| failed ngspice run | ngspice run failed (CAUSE) |
| any other failure | its whole reason |

`python3 scripts/worst_arcs.py build/signoff/NAME/report.json` prints the worst delay or slew item of each cell and corner of a sign-off run as a share of its allowance, as the rows of the table in doc/ci.rst.

`python3 scripts/release_report.py --run isocsm@COMMIT --config signoff/isocsm.toml --report build/signoff/isocsm/report.json build/verify/run_*.json` writes reports/release.txt from the run summaries of `isocsm characterise` and from signoff's report. It is run from the project root after `make release`. For each corner it gives the cells written and left out, the worst arc item against its allowance, the kit median error, the ngspice and wall times, the decks and the peak resident set of one ngspice run. It fails on a missing or garbled input, on a second run file for one corner, on a configured corner without a run file, on a corner with cells written but no arc item, and on a kit corner (one whose lib is placed under build/check/) for which signoff gives neither a kit median nor a reason.

signoff/pending also lists the project's own test cases that miss (keys starting with own:). Every case of such a test is evaluated and prints its figure, which `make check` repeats after the test run. A case that misses under its row is skipped on its own, so the test ends skipped only when no other case fails. A case that passes under a row fails, so that the row is removed.

## 5 Status

The 24 combinational cells are characterised at all nine corners of signoff/isocsm.toml, with every sensitising side state as a model and a timing group of its own. In run isocsm@2da2696 (doc/release.rst) 200 of the 216 cells were written, `signoff run signoff/isocsm.toml` passed its arcs (9575 items), logic and reference checks, and the kit median error was 2.40% at tt_0p70v_25c, 3.13% at ss_0p63v_100c and 1.92% at ff_0p77v_0c. The 16 cells left out stand on signoff/pending with their measured errors: inner inputs of NAND3xp33_ASAP7_75t_R and MAJIxp5_ASAP7_75t_R at the cold corners, where stack nodes held by leakage start off their level (plan:csm:held_levels), BUFx4 trajectories at the fast corners, two XOR2xp5 models and two ngspice runs that find no operating point. The release's result cache missed its 3 GB budget on disk (plan:budget:cache).

The CI sample (NAND3xp33_ASAP7_75t_R, AOI22xp5_ASAP7_75t_L, OAI21xp5_ASAP7_75t_SL, MAJIxp5_ASAP7_75t_SL, XOR2xp5_ASAP7_75t_R, BUFx4_ASAP7_75t_L, INVx1_ASAP7_75t_SL and NAND2xp33_ASAP7_75t_R) is characterised by CI at ss_0p63v_125c, ss_0p63v_m40c and, as a kit check, tt_0p70v_25c (doc/ci.rst). Every cell is written there but NAND3xp33_ASAP7_75t_R at ss_0p63v_m40c, which misses the arc bound on transition by 5.39% at 320 ps and stands under its own row. The solver passes its checks on the reference document's circuits, and the one-sweep fault is caught. The waveform, path and playback benches, the other two faults and the phase-2 cells stand on signoff/pending.
