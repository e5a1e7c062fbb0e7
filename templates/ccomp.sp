* {TITLE}
.lib {MODELS} {PROCESS}
.include {NETLIST}
.temp {TEMP}
.option seed=1
.option method=gear reltol=1e-4 abstol=1e-12 gminsteps=20 srcsteps=20 gmin={GMIN}
.option {SOLVER}

* supplies, ties and drive mode
{SUPPLIES}

* pad under test, driver off, input buffer disabled as in the I-V sweeps
{INSTANCE}
vdata {DATA} 0 0
venable {ENABLE} 0 {CORE}
vdisable {DISABLE} 0 {CORE}

* The pad ramps from 0 V to VDDIO and back for the charge. Each AC run
* sets both the source's DC value and its waveform to the bias, so an
* operating point found by ngspice's transient method sits there too.
vpad {PIN} 0 dc 0 ac 1 pwl({PAD_WAVE})

{TABLES}
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran {STEP} {STOP} 0 {MAX_STEP}
wrdata {CHARGE}.txt v({PIN}) i(vpad)
{RUNS}
.endc
.end
