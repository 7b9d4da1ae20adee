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

* Forced nodes can leave internal device nodes of the OSDI model without a
* DC path, which ngspice reports as a singular matrix when it steps gmin.
* gshunt keeps 1e-10 S on every diagonal of the matrix (a 1 V source behind
* 1e12 ohm read 9.9 mV), which draws at most 0.1 nA a node.
.options gshunt=1e-10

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
