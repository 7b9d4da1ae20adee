* op_start {{cell}} {{corner}} {{arc}}
* =============================================================================
* op_start.sp  Start state of a transient at two current tolerances
* =============================================================================

.include model.pm
.include cell.sp
.temp {{temp}}
.param vdd={{vdd}}

vdd VDD 0 {vdd}
vss VSS 0 0
xdut {{ports}} {{cell}}

* At -40 C the operating point of some input vectors needs more than the
* default 100 Newton iterations. A screen of every input vector of the CI
* sample at the six new corners (scripts/pivot_screen.py) found 8 whose
* operating point failed at 100 and 2 at 1000 (BUFx4_ASAP7_75t_L with A low
* at ss and tt), which the second attempt with pivrel=1 solves. The sign-off
* configurations set the same limit, so both run one start.
.options itl1=1000

* input and side inputs at the start of the edge
{{sources}}

* A node held only by leakage carries currents below ngspice's default
* abstol of 1 pA, so the second solve at 0.01 pA shows how far the
* transient's own start may lie from its DC level.
.control
pre_osdi bsimcmg.osdi
set num_threads=1
set wr_singlescale
set appendwrite
op
wrdata result.txt {{probes}}
destroy all
option abstol=1e-14
op
wrdata result.txt {{probes}}
.endc
.end
