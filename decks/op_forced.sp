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

* Every node is shunted with 1e15 ohm (at most 1 fA), as in logic_tran.sp,
* because at -40 C a node between two off transistors is held by leakage
* alone and the compiled BSIM-CMG adds no gmin at its terminals.
.options rshunt=1e15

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
