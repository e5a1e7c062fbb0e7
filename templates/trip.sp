* {TITLE}
.lib {MODELS} {PROCESS}
.include {NETLIST}
.temp {TEMP}
.option seed=1
.option method=gear reltol=1e-4 abstol=1e-12 gminsteps=20 srcsteps=20
.option {SOLVER}

* supplies, ties and drive mode
{SUPPLIES}

* pad under test, driver off and input buffer enabled
{INSTANCE}
vdata {DATA} 0 0
venable {ENABLE} 0 {CORE}
vdisable {DISABLE} 0 0

* The pad ramps slowly up past the rising trip point and back down past
* the falling one, starting below both so that IN starts low.
vpad {PIN} 0 pwl({PAD_WAVE})

* table {TABLE} tran stop={STOP}
.control
set num_threads=1
set numdgt=12
set wr_vecnames
set wr_singlescale
tran {STEP} {STOP} 0 {MAX_STEP}
wrdata {TABLE}.txt v({PIN}) v({OUTPUT})
.endc
.end
