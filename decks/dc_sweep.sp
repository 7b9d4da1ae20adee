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

* gshunt of the session, where it acts and why (extract.cpp, current_attempts)
{{options}}

* Newton gets 200 iterations a sweep point before gmin stepping, which on
* stack nodes forced far from their bias ran into singular-matrix warnings.
* The limit changes no converged point.
.options itl2=200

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
