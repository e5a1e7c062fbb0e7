* {TITLE}
.lib {MODELS} {PROCESS}
.include {NETLIST}
.temp {TEMP}
.option seed=1
.option method=gear reltol=1e-4 abstol=1e-12 gminsteps=20 srcsteps=20
.option {SOLVER}

* With a line's LC sections on the pad, the transient operating point at
* tt_tt_025C_1v80_1v80 fails at ngspice's gmin of 1e-12 S. At 1e-10 S gmin
* stepping converges, and the added conductance carries 0.2 nA at 1.8 V.
.option gmin=1e-10

* supplies, ties and drive mode
{SUPPLIES}

* pad under test, driver enabled, input buffer disabled as in the I-V sweeps
{INSTANCE}
vdata {DATA} 0 pwl({DATA_WAVE})
venable {ENABLE} 0 0
vdisable {DISABLE} 0 {CORE}

* board load
{LOAD}

* table playback tran stop={STOP}
.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* Time points can lie closer together than the nine digits that wrdata
* writes by default, which would repeat a time.
set numdgt=12
tran {STEP} {STOP} 0 {MAX_STEP}
wrdata playback.txt {PROBES}
.endc
.end
