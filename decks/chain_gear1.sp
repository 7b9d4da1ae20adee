* chain_gear1 {{circuit}}
* =============================================================================
* chain_gear1.sp  Level-1 circuit under backward Euler in ngspice
* =============================================================================

.include circuit.sp
.options method=gear maxord=1

* ngspice refines its steps at the start and after each breakpoint, so the
* result holds its own time points and is compared after interpolation.
.control
set num_threads=1
set wr_singlescale
set numdgt=15
tran {{step}} {{stop}} 0 {{max_step}}
wrdata result.txt {{probes}}
.endc
.end
