* direct_tran {{cell}} {{corner}} {{arc}}
* =============================================================================
* direct_tran.sp  Transistor-level transients of every grid point of one arc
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

* Each point alters the input ramp and the load, appends its own rows at
* ngspice's time points and frees its analysis, because ngspice slows down
* as plots accumulate.
.control
pre_osdi bsimcmg.osdi
set num_threads=1
set wr_singlescale
set appendwrite
{{points}}
.endc
.end
