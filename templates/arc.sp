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

* related pin: one rising and one falling straight ramp per run
vstim {RELATED} 0 pwl({RAMP_0})
{SIDE}

* load outside the pad, the index less the pin's own capacitance
cload {PIN} 0 {CLOAD_0}

{TABLES}
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
{RUNS}
.endc
.end
