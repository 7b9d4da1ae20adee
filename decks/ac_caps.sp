* ac_caps {{cell}} {{corner}} {{arc}}
* =============================================================================
* ac_caps.sp  Capacitance matrix of a CSM by AC runs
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

* destroy all frees each analysis, because ngspice keeps every plot and a long
* loop slows down with its length
.control
pre_osdi bsimcmg.osdi
set num_threads=1
set wr_singlescale
set appendwrite
{{sweep}}
.endc
.end
