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

* every pin rests on a source; each run ramps one of them up and down
{SIDE}

{TABLES}
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
{RUNS}
.endc
.end
