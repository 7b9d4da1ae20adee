* tran_point {{cell}} {{corner}} {{arc}}
* One input ramp into a capacitive load at transistor level

.include model.pm
.include cell.sp
.temp {{temp}}

vdd VDD 0 {{vdd}}
vss VSS 0 0
xdut {{ports}} {{cell}}


va {{input}} 0 pwl({{ramp}})
cload {{output}} 0 {{load}}
{{side}}

.control
pre_osdi bsimcmg.osdi
set num_threads=1
set wr_singlescale
tran {{step}} {{stop}} 0 {{step}}
linearize v({{input}}) v({{output}})
wrdata result.txt v({{input}}) v({{output}})
.endc
.end
