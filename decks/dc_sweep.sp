* dc_sweep {{cell}} {{corner}} {{arc}}
* =============================================================================
* dc_sweep.sp  Current tables of a CSM by nested DC sweeps
* =============================================================================

.include model.pm
.include cell.sp
.temp {{temp}}
.param vdd={{vdd}}

vdd VDD 0 {vdd}
vss VSS 0 0
xdut {{ports}} {{cell}}

* A forced node can leave an internal transistor node without a DC path at
* the start of a sweep, which ngspice reports as a singular matrix. A shunt
* of 1e15 ohm on every node keeps the matrix regular and draws at most 2 fA.
.options rshunt=1e15

* input, side inputs and forced CSM nodes
{{sources}}

.control
pre_osdi bsimcmg.osdi
set num_threads=1
set wr_singlescale
set appendwrite
{{sweep}}
.endc
.end
