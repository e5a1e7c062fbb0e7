* padx instance test, model {MODEL}
.include {NETLIST}
Vdd vdd 0 dc 1.8
Va a 0 dc 0
{INSTANCE}
.option seed=1
.control
set num_threads=1
op
print v(pad) v(y)
.endc
.end
