* op_forced {{cell}} {{corner}} {{arc}}
* =============================================================================
* op_forced.sp  Operating points along a transistor trajectory
* =============================================================================

.include model.pm
.include cell.sp
.temp {{temp}}
.param vdd={{vdd}}

vdd VDD 0 {vdd}
vss VSS 0 0
xdut {{ports}} {{cell}}

* input, side inputs and forced CSM nodes
{{sources}}

.control
pre_osdi bsimcmg.osdi
set num_threads=1
set wr_singlescale
set appendwrite
{{points}}
.endc
.end
