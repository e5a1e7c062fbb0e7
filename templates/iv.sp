* {TITLE}
.lib {MODELS} {PROCESS}
.include {NETLIST}
.temp {TEMP}
.option seed=1
.option method=gear reltol=1e-4 abstol=1e-12 gminsteps=20 srcsteps=20
.option {SOLVER}

* supplies, ties and drive mode
{SUPPLIES}

* pad under test
{INSTANCE}

* driver and input buffer, one state a stage
vdata {DATA} 0 pwl({DATA_WAVE})
venable {ENABLE} 0 pwl({ENABLE_WAVE})
vdisable {DISABLE} 0 pwl({DISABLE_WAVE})

* The pad ramps up and down once a stage, slowly enough to be quasi-static,
* and then steps through the check voltages, holding each until the pad
* current has settled to its DC value.
vpad {PIN} 0 pwl({PAD_WAVE})

* table {TABLE} tran stop={STOP}
.control
set num_threads=1
set numdgt=12
set wr_vecnames
set wr_singlescale
tran {STEP} {STOP} 0 {MAX_STEP}
wrdata {TABLE}.txt v({PIN}) i(vpad) v({OUTPUT})
.endc
.end
