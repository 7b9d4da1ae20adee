* op_internal {{cell}} {{corner}} {{arc}}
* Current that the cell drives into its output, with an internal node forced

.include model.pm
.include cell.sp
.temp {{temp}}

vdd VDD 0 {{vdd}}
vss VSS 0 0
xdut {{ports}} {{cell}}

* held input, output and internal node, side inputs at their rails
va {{input}} 0 dc 0
vy {{output}} 0 dc 0
vn xdut.{{internal}} 0 dc 0
{{side}}

.control
pre_osdi bsimcmg.osdi
set num_threads=1
set wr_singlescale
set appendwrite
{{points}}
.endc
.end
