* logic_op {{cell}} {{corner}}
* Operating point of the output at every input vector

.include model.pm
.include cell.sp
.temp {{temp}}
.param vdd={{vdd}}

vdd VDD 0 {vdd}
vss VSS 0 0
xdut {{ports}} {{cell}}

* inputs
{{sources}}

.control
pre_osdi bsimcmg.osdi
set num_threads=1

* input levels a vector
let k = 0
let count = {{count}}
{{levels}}

* The table lives in a plot of its own, because every op makes a new current
* plot and is destroyed once its voltages are copied.
setplot new
set table = $curplot
let index = vector(count)
{{columns}}

while k < count
{{alters}}
  op
{{collect}}
  destroy $curplot
  let k = k + 1
end

setplot $table
wrdata result.txt {{written}}
.endc
.end
