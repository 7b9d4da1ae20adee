=================
Solver Acceptance
=================

1 Design
========

The solver computes backward Euler transients by iterated timing analysis, as the reference document "Iterated timing analysis" states it in section The algorithm. Each line L1 to L11 of that algorithm is marked in src/ita with a comment ``@line Ln``. Every element (capacitor, conductance, voltage-controlled current source, level-1 MOSFET, CSM current table and CSM capacitance matrix) adds its current and partials to one node's row, and ITA, group Newton and full Newton read the same rows, so only the relaxation differs between them.

The level-1 MOSFET is the Shichman-Hodges model of the reference document. It is symmetric in drain and source, and a p device is the n device on negated voltages. Its three partial derivatives are returned with the current.

A SPICE subset is read so that one circuit file runs in ngspice and in the solver. The cards that the reader accepts are listed below. Any other line, a missing parameter or a garbled number stops the read with the file and line.

.. list-table::
   :header-rows: 1

   * - card
     - read as
   * - R, C
     - conductance of 1/R, capacitor
   * - G
     - current g (v_c - v_d) that leaves the first node and enters the second
   * - M with a level-1 .model card
     - MOSFET with k = KP W / L, threshold VTO (negated for pmos) and LAMBDA, all three required
   * - V to ground
     - fixed node with a DC, PWL, EXP or PULSE waveform, every field required
   * - .ic, .tran, .end
     - initial voltages, step and stop time, end of the file

2 Evaluation Limit and Group Mode
=================================

A time point may take at most 200 node evaluations an unknown node. In strict mode, which the tests of section 3 use, passing that limit raises NonConvergence. In group mode, which playback uses, the nodes still queued are gathered with every node of their channel-connected groups, and that union is solved by Newton's method with a dense LU (at most 50 iterations, until the largest step is at most 1e-12 V). One line names the time point, the group and the iteration count, and the relaxation then resumes from the fanout of every node that moved. A channel-connected group joins unknown nodes through the drain and source of a MOSFET, a conductance, the output of a controlled source and the stage nodes of one CSM cell. A path through a fixed node joins nothing. A group solve that fails, or more than 10 group solves at one time point, raises NonConvergence. Playback.GroupModeAtATightLimit plays a two-node CSM at a limit of two evaluations a time point, where every solve takes the stage nodes X and Y together, and its output stays within 1 uV of the relaxed playback.

3 Figures on the Reference Circuits
===================================

The circuits of the reference document's sections Example, Correctness and Pitfalls are kept as circuit files in tests/cases/ita. The random RC networks are written by tests/cases/ita/generate_rc.py with the reference document's generator and seeds, and a test regenerates them and compares the files. The table gives each test and its bound.

.. list-table::
   :header-rows: 1

   * - test
     - circuit
     - bound
   * - Reference.MosfetByHandAndPartials
     - level-1 devices
     - square law by hand at two bias points and for a p device, partials against central differences at 300 points (seed 61)
   * - Reference.NewtonNodeUpdateSolvesALinearNode
     - rc_seed62.sp
     - residual below 1e-12 A after one node update
   * - Reference.SweepsContractOnRandomNetworks
     - rc_seed63_01.sp to rc_seed63_20.sp
     - each sweep contracts the error by rho, and the stopping bound rho/(1 - rho) holds
   * - Reference.ChainItaAgainstFullNewton
     - chain4.sp
     - ITA within 20 tau of full Newton at tau 1e-6 V and 1e-8 V, crossings within 1e-14 s, fewer evaluations at 1e-6 V, one sweep a step off by more than 0.05 V and 5 ps on out3
   * - Reference.CrosstalkVictim
     - crosstalk.sp
     - ITA within 0.5 mV, victim dip within 0.1 mV, one sweep a step off by more than 0.05 V
   * - Reference.LatencyOnTheEightStageChain
     - chain8.sp
     - evaluations over 2000 steps equal those over 3000
   * - Reference.GyratorStrictGroupAndFullNewton
     - gyrator.sp
     - strict mode converges at h = 0.25 s and 0.5 s and raises NonConvergence at 1 s and 2 s, full Newton and group mode solve all four
   * - Reference.ChainDominance
     - chain4.sp
     - rho along the trajectory below 4/14 + 0.01 at 1 ps and above 1 at 100 ps

The chain figures below were printed by ``isocsm validate chain`` in run isocsm_ci@802c4ee, beside the figures of the reference document's section Example. The one-sweep row is the fault run of the same sign-off, in which the patched relaxation updates each active node once a time point. It keeps latency, so it makes fewer evaluations than a sweep of every node.

.. list-table::
   :header-rows: 1

   * - method
     - out1 (ps)
     - out2 (ps)
     - out3 (ps)
     - work
     - reference document
   * - backward Euler, full Newton
     - 225.449
     - 381.950
     - 544.149
     - 1600 Newton iterations
     - 225.45, 381.95, 544.15, 1600 iterations
   * - ITA, tau 1e-6 V
     - 225.449
     - 381.951
     - 544.150
     - 7712 node evaluations
     - 225.45, 381.95, 544.15, 7712 evaluations
   * - ITA, tau 1e-8 V
     - 225.449
     - 381.950
     - 544.149
     - 10797 node evaluations
     - 225.45, 381.95, 544.15, 10797 evaluations
   * - ngspice, method=gear maxord=1
     - 225.462
     - 381.962
     - 544.161
     - 614 time points for 601
     - not given
   * - one sweep a step (fault one_sweep)
     - 226.372
     - 377.790
     - 531.331
     - 1998 node evaluations, 128.9 mV from full Newton
     - 226.37, 377.78, 531.32, 2400 evaluations, 0.129 V

The comparisons with ngspice and their bounds are given in the next table, from the same run.

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - bound
   * - full Newton at 1 ps against ngspice on the 1 ps grid
     - 0.165 mV, 0.0125 ps
     - 1 mV, 0.05 ps
   * - full Newton on ngspice's time points against ngspice
     - 0.072 mV, 0.0034 ps
     - 0.2 mV, 0.02 ps
   * - largest ngspice step
     - 1 ps
     - 1 ps
   * - ITA at tau 1e-6 V against full Newton
     - 2.89 tau, 0.31 fs
     - 20 tau, 10 fs
   * - ITA at tau 1e-8 V against full Newton
     - 2.67 tau, 0.0028 fs
     - 20 tau, 10 fs

ngspice has no fixed-step mode. It starts at 10 fs and doubles its step, and cuts it again after each corner of the input ramp, so it returned 614 points for the 601 of the fixed step. Every comparison with ngspice is therefore made on interpolated waveforms or on ngspice's own time points.

4 Work Against Full Newton
==========================

reports/ita_vs_newton.txt holds the benchmark of ITA against full Newton on level-1 chains of 8, 100 and 1000 stages over 2000 steps of 1 ps (run ita_vs_newton@ba8551a, one run on a shared machine of 8 cores). Full Newton took 2.5, 128 and 131 times the wall time of ITA. On the eight-stage chain, ITA made 23396, 25156 and 0 node evaluations in the three windows of 1000 steps, against 23394, 25157 and 0 in the reference document's section Complexity.

5 Playback Step
===============

Playback takes a 0.1 ps step wherever a node moves and grows it by a factor of 2 a time point, up to 5 ps, while every unknown node is latent (none moved by more than tau at the last point) and the input has no corner inside the next step and the same value at both of its ends. Every corner of the input is a time point, and a step in the input is entered by one 0.1 ps step. The capacitors, the CSM matrix term C(vn) (v - vn) / h and group Newton take the step of the time point, which StepGrowth.SteppersTakeTheCurrentStep checks against the hand recursion on uneven steps. Under ITA a grown step evaluates no node, because a latent node under a flat input is never queued, and its largest node motion was 0 V at all 294 kit grid points of GrowthAgainstFixed@efef4da. Full Newton still moves a latent node by up to 2 nV in a grown step (StepGrowth.FullNewtonGrownStepMotion@efef4da), which returns the step to 0.1 ps at the next point. Such a step is kept rather than taken again, because its motion is five orders of magnitude below the 0.05% of VDD that the grown run may differ from the fixed one.
