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

* Every node is shunted with 1e15 ohm (at most 1 fA), as in logic_tran.sp,
* because at -40 C a node between two off transistors is held by leakage
* alone and the compiled BSIM-CMG adds no gmin at its terminals.
.options rshunt=1e15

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
