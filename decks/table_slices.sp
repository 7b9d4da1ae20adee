* table_slices {{shape}}
* =============================================================================
* table_slices.sp  Four-axis table as the weighted sum of table3D slices
* =============================================================================

* axis voltages, set at each point by alter
v0 x0 0 dc 0
v1 x1 0 dc 0
v2 x2 0 dc 0
v3 x3 0 dc 0

{{slices}}
.control
set num_threads=1
set wr_singlescale
set appendwrite
set numdgt=15
{{points}}
.endc
.end
