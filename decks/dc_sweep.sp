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

* A forced node can leave an internal node of the OSDI device (its thermal
* node t or internal drain di) without a DC path, where ngspice warned of a
* singular matrix at -40 C. gshunt puts 1e-10 S on every diagonal of the
* matrix, but only while ngspice steps gmin: a 1 V source behind 1e12 ohm
* read 1.000 V with it alone and 9.9 mV with noopiter added. It acts at the
* sweep points that Newton alone does not solve and draws up to 63 pA a node
* there, which moves a node held only by leakage. In the XP table of
* XOR2xp5_ASAP7_75t_R B at A = 1 at ff_0p63v_m40c it gave -2.2 pA at 10.5 mV
* where the same session without it gave +0.9 pA, so the model holds XP near
* 4 mV where the transistor netlist holds 37 mV. Without it that session
* needed ngspice's transient fallback at two points, and at 1e-12 S the
* session of A at B = 1 at ss_0p63v_m40c drew 37 singular-matrix warnings,
* so it stays and the held level of every CSM node is reported.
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
