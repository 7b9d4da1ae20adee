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
* abstol of 1 pA, so the second start at 0.01 pA shows how far the
* transient's own start may lie from its DC level. Each start is the first
* point of a 1 ps transient, because a plain op of BUFx4_ASAP7_75t_L with A
* low at tt_0p63v_m40c failed where the transient's own start did not.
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
tran 1e-12 1e-12 0 1e-12
linearize {{probes}}
wrdata result.txt {{probes}}
.endc
.end
