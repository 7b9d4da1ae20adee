* logic_tran {{cell}} {{corner}}
* =============================================================================
* logic_tran.sp  Truth table of a cell from one transient
* =============================================================================

.include model.pm
.include cell.sp
.temp {{temp}}
.param vdd={{vdd}}

* An operating point started from 0 V diverges at -40 C on vectors that leave
* a node between two off transistors. The supply and the inputs therefore
* ramp up from the all-zero state, and every vector is reached from the last.
* The maximum step is 1 ps, as in tran_cell.sp, because at 10 ps ngspice
* stopped with 'timestep too small' on the stack node at tt_0p70v_25c.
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
