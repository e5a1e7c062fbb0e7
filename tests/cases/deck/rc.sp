* rc divider for the renderer test at {TEMP} C
.param rtop={RTOP}
V1 in 0 dc {VIN}
R1 in mid {rtop}
R2 mid 0 {rtop*3}
.option seed=1
.temp {TEMP}
.control
set num_threads=1
op
print v(mid)
.endc
.end
