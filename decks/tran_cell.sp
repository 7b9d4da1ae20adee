* tran_cell {{cell}} {{corner}} {{arc}}
* =============================================================================
* tran_cell.sp  Transistor-level transient of one arc
* =============================================================================

.include model.pm
.include cell.sp
.temp {{temp}}
.param vdd={{vdd}}

vdd VDD 0 {vdd}
vss VSS 0 0
xdut {{ports}} {{cell}}

cload {{output}} 0 {{load}}

* input edge and side inputs
{{sources}}

* The output step is no finer than the comparison needs, because ngspice-45
* aborts long runs with 'timestep too small' when it is much finer.
.control
pre_osdi bsimcmg.osdi
set num_threads=1
set wr_singlescale
tran {{step}} {{stop}} 0 {{max_step}}
linearize {{probes}}
wrdata result.txt {{probes}}
.endc
.end
