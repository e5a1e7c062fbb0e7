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

* data and enable, one state a step
vdata {DATA} 0 pwl({DATA_WAVE})
venable {ENABLE} 0 pwl({ENABLE_WAVE})

* a resistive pull on the pad, to one rail a step
rpull {PIN} pull {PULL_RES}
vpull pull 0 pwl({PULL_WAVE})

* table {TABLE} tran stop={STOP}
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran {STEP} {STOP}
wrdata {TABLE}.txt v({PIN}) v({DATA}) v({ENABLE})
.endc
.end
