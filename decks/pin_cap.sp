* pin_cap {{cell}} {{corner}} {{arc}}
* =============================================================================
* pin_cap.sp  Input charge over a rising and a falling swing
* =============================================================================

.include model.pm
.include cell.sp
.temp {{temp}}
.param vdd={{vdd}}

vdd VDD 0 {vdd}
vss VSS 0 0
xdut {{ports}} {{cell}}

* input edges and side inputs
{{sources}}

.control
pre_osdi bsimcmg.osdi
set num_threads=1
set wr_singlescale
tran {{step}} {{stop}} 0 {{step}}
linearize i(vin)
wrdata result.txt i(vin)
.endc
.end
