* divider {{title}}
.include values.inc
v1 in 0 {{supply}}
r1 in out {rtop}
r2 out 0 {rbottom}
{{extra}}
.control
set num_threads=1
op
{{write}}
.endc
.end
