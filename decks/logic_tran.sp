* logic_tran {{cell}} {{corner}}
* =============================================================================
* logic_tran.sp  Truth table of a cell from one transient
* =============================================================================

.include model.pm
.include cell.sp
.temp {{temp}}
.param vdd={{vdd}}

* At -40 C a node between two off transistors is held by leakage alone, and
* the compiled BSIM-CMG adds no gmin at its terminals. An operating point
* started from 0 V then diverges, so the supply and the inputs ramp up from
* the all-zero state and every vector is reached from the last one. The
* transient still stalls on such a node at ff_0p63v_m40c without the shunt of
* 1e15 ohm on every node, which draws at most 1 fA.
.options rshunt=1e15
vdd VDD 0 pwl(0 0 {{ramp}} {vdd})
vss VSS 0 0
xdut {{ports}} {{cell}}

* inputs, one vector a slot
{{sources}}

.control
pre_osdi bsimcmg.osdi
set num_threads=1
set wr_singlescale
tran {{sample}} {{stop}} 0 {{max_step}}
linearize {{probes}}
wrdata result.txt {{probes}}
.endc
.end
