* step_charge {{cell}} {{corner}} {{arc}}
* Small step on one held node, with the input and the output held throughout

.include model.pm
.include cell.sp
.temp {{temp}}

vdd VDD 0 {{vdd}}
vss VSS 0 0
xdut {{ports}} {{cell}}

* The step charge is near 1e-18 C against a DC current of some microamperes,
* so the solver tolerances are set far below their defaults.
.options reltol=1e-6 abstol=1e-15 chgtol=1e-20

* held input and output, one of them stepped, side inputs at their rails
va {{input}} 0 {{input_wave}}
vy {{output}} 0 {{output_wave}}
{{side}}

.control
pre_osdi bsimcmg.osdi
set num_threads=1
set wr_singlescale
tran {{step}} {{stop}} 0 {{step}}
linearize v({{input}}) v({{output}}) i(va) i(vy)
wrdata result.txt v({{input}}) v({{output}}) i(va) i(vy)
.endc
.end
