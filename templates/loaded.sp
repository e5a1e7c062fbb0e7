* {TITLE}
.lib {MODELS} {PROCESS}
.include {NETLIST}
.temp {TEMP}
.option seed=1
.option method=gear reltol=1e-4 abstol=1e-12 gminsteps=20 srcsteps=20
.option {SOLVER}

* supplies, ties and drive mode
{SUPPLIES}

* pad under test, driver enabled at a fixed level, input buffer disabled
{INSTANCE}
vdata {DATA} 0 {DATA_LEVEL}
venable {ENABLE} 0 0
vdisable {DISABLE} 0 {CORE}

* the pad loaded by a resistor to a rail, and held until it settles
rload {PIN} load {LOAD_RES}
vload load 0 {LOAD_VOLTS}

* table {TABLE} tran stop={STOP}
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran {STEP} {STOP}
wrdata {TABLE}.txt v({PIN}) i(vload)
.endc
.end
