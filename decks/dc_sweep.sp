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

* A forced node can leave an internal transistor node without a DC path, and
* at -40 C the leakage of two off transistors no longer holds the node
* between them, where ngspice warned of a singular matrix or found no
* operating point. gshunt adds 1e-10 S to every diagonal of the matrix,
* internal device nodes of the OSDI model included (rshunt reaches only
* circuit nodes), and draws at most 0.1 nA a node.
.options gshunt=1e-10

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
