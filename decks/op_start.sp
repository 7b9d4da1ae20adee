* op_start {{cell}} {{corner}} {{arc}}
* =============================================================================
* op_start.sp  Start state of a transient at two current tolerances
* =============================================================================

.include model.pm
.include cell.sp
.temp {{temp}}
.param vdd={{vdd}}

vdd VDD 0 {vdd}
vss VSS 0 0
xdut {{ports}} {{cell}}

cload {{output}} 0 {{load}}

* input and side inputs at the start of the edge
{{sources}}

* A node held only by leakage carries currents below ngspice's default
* abstol of 1 pA. The first solve is the start of a 1 ps transient, the
* state from which tran_cell.sp begins; the second is the operating point at
* abstol 0.01 pA, the DC level that the transient should start from. The
* second is a plain op: a 1 ps transient at that abstol stopped on "Timestep
* too small" after its start in NAND2xp33_ASAP7_75t_R (A low, B high) and
* XOR2xp5_ASAP7_75t_R (A high, B high) at ss_0p63v_m40c, while this op solved
* all 505 start decks of the node-range study and the CI sample at seven corners
* (six after the pivrel=1 retry).
* result.txt holds the two transient rows (t = 0 and 1 ps) and then the op
* row, whose first column is not a time.
.control
pre_osdi bsimcmg.osdi
set num_threads=1
set wr_singlescale
set appendwrite
tran 1e-12 1e-12 0 1e-12
linearize {{probes}}
wrdata result.txt {{probes}}
destroy all
option abstol=1e-14
op
wrdata result.txt {{probes}}
.endc
.end
