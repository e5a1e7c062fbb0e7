IBIS file of the gpiov2 pad
===========================

``bin/kopje ibis gpiov2`` writes ``build/characterised/gpiov2/gpiov2_1v8.ibs``
and, without the columns whose transient playback missed
(``doc/playback.rst``), ``build/views/gpiov2/ibis/gpiov2_1v8.ibs``. It is
an IBIS 3.2 file with one model, ``gpiov2_strong_fast`` (DM=110, SLOW=0),
for the 1v8 family. Its typ, min and max columns come from
``tt_tt_025C_1v80_1v80``, ``ss_ss_100C_1v60_1v65`` and
``ff_ff_n40C_1v95_1v95``, all simulated on the reduced extraction
(``doc/netlist.rst``). The file holds the header, [Component], [Package],
[Pin], the [Model] keywords with Vinl, Vinh, Vmeas (half the typ VDDIO)
and C_comp, the four I-V tables,
[Ramp], and a [Rising Waveform] and a [Falling Waveform] into 50 ohm to
each rail. Its ``INCOMPLETE:`` comment lines now name only the I-V tables'
departure shortfall outside 0 V to VDDIO. A copy of the file is committed as
``views/gpiov2/gpiov2_1v8.ibs``, and signoff's ``rebuilt`` check holds it to
the one CI builds.

Every later check reads the written file through our own reader,
``kopje::ibis::read``, never the writer's data. The reader is strict: it
refuses an unknown or misplaced keyword, a line over 80 characters, a tab, a
table of more than 100 rows (I-V or waveform), voltages or times that do not
increase, a row without a typ value, a waveform without R_fixture or
V_fixture, a [Ramp] entry that is not an explicit fraction, a wrong
[File Name] and a file without [End]. CI also reads the file with an
independent parser from PyPI (ecdtools 0.7.0, in a virtual environment that
``.ci/run`` makes) and compares every table value, Vinl, Vinh, Vmeas, C_comp, both
ranges, both [Ramp] entries with R_load, and every waveform's fixture and
rows with ours (``tests/ibis_independent.py``). ecdtools drops C_fixture,
L_fixture and the DUT subparameters, which our file does not write, and the
script prints any such value as not compared.

Sweeps
------

One deck per corner sweeps the pad in every driver state. The pad is driven
by a voltage source that ramps slowly up and down, once with the driver
disabled (OE_N high), once enabled and low and once enabled and high, with
the input buffer disabled (INP_DIS high). With the buffer enabled, the
ramps picked up its switching charge at the trip points as glitches of
about 0.1 mA in the low state, which is no DC current. A DC sweep of the
extraction needs gmin stepping at most points and, at tt, the transient
operating point at every point, so the ramps are both faster and more
robust.

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
     - Why
   * - Ramp
     - 100 us each way over the corner's range (61.5 V/ms)
     - slow enough that up and down differ only by the pad capacitance's
       displacement current and the driver gates' lag
   * - Sample spacing
     - at most 100 ns, about 6 mV of pad voltage
     - finer than the 10 mV at which a diode knee can no longer be judged
   * - Fine data
     - a 2.5 mV lattice, up and down averaged
     - averaging cancels the displacement current (0.13 uA) and the lag
       (up to 68 uA in the low state), both of which change sign with the
       ramp
   * - Interpolation onto the lattice
     - monotone cubic (Fritsch and Carlson)
     - linear interpolation between samples 3 mV apart was off by up to
       1.4 uA in a diode knee; the cubic was within a few nanoamperes of a
       held point
   * - Check points
     - the pad held for 3 us at -1.2 V to 3.6 V in 0.6 V steps, in every
       state
     - the settled current is the DC value, and the ramp must agree with it
       within a tenth of the limit the tables are held to there

The sweep ranges follow from the shared columns. Ground-referenced tables
([Pulldown], [GND_clamp]) use the pad voltage from -Vmax to 2 Vmax, where
Vmax is the family's largest VDDIO (-1.95 V to 3.90 V). Rail-referenced
tables ([Pullup], [POWER_clamp]) use VDDIO minus the pad voltage, from
Vmin - 2 Vmax to 2 Vmax (-2.25 V to 3.90 V), so that every pad voltage of the
ground column has a rail-table value at every corner without extrapolation.
Each corner is therefore swept over both: tt from -2.10 V to 4.05 V, ss from
-2.25 V to 3.90 V and ff from -1.95 V to 4.20 V.

Partition
---------

The tables are built in this order, each from the reduced tables before it,
evaluated as an IBIS simulator evaluates them (linear between rows, linear
past the ends):

1. [POWER_clamp] is the disabled current above VDDIO less its value at
   VDDIO, and zero at or below VDDIO.
2. [GND_clamp] is the disabled current up to VDDIO, flat above it.
3. [Pulldown] is the enabled-low current less both clamp tables.
4. [Pullup] is the enabled-high current less both clamp tables.

So the sum the simulator forms reproduces each swept state, and no clamp
current is counted twice. The sum is checked at every swept lattice voltage
of every state and corner (21,429 points), each point against the limits of
the tables it comes from.

Row reduction and the departure limit
-------------------------------------

Rows are placed jointly for the three columns: both ends first, then the
lattice voltage where linear interpolation departs most from any column,
relative to the limit there, until every point is within its limit. The
limit comes from the endpoint budget. A current error moves a 50 ohm
endpoint by that current times 50 ohm, and the table reduction may use a
quarter of the endpoint check's 1% of the swing, so the limit is 0.25% of
the smallest swing into the fixtures over 50 ohm. The smallest swing is
0.2406 V (ss, driver high into 50 ohm to ground), which gives 12.03 uA.
Between 0 V and VDDIO the clamp tables are held to 1 uA as well.

Outside 0 V to VDDIO this limit cannot be met with 100 rows. The clamp
diodes' current rises exponentially through the knee to about an ampere at
the sweep ends, and a linear segment follows an exponential to 12 uA only
over a few millivolts. A probe on this data needed 123 to 231 rows a table
with one absolute limit, about 150 even for one corner alone. Needing more
than 100 rows is an error of the reduction, so there a table is held to the
larger of the limit and a share of the measured current of its state. The
share is the first of 0.1%, 0.2%, 0.5% and 1% with which the table fits in
100 rows. Inside 0 V to VDDIO, where the endpoints and the leakage lie,
nothing is relaxed. This shortfall is written into the file's ``INCOMPLETE:``
lines and stands in ``signoff/pending``
(``kopje:iv:gpiov2/strong_fast/1v8/departure``).

.. list-table:: Tables of the committed file (the run below)
   :header-rows: 1

   * - Table
     - Rows
     - Share outside 0 to VDDIO
     - Worst departure, 0 to VDDIO
     - Worst departure outside
   * - [Pulldown]
     - 87
     - 0.2%
     - 11.0 uA
     - 1.74 mA (ss, -1.67 V)
   * - [Pullup]
     - 85
     - 0.2%
     - 10.3 uA
     - 1.13 mA (ff, -1.98 V)
   * - [GND_clamp]
     - 75
     - 0.5%
     - 0.05 uA
     - 1.85 mA (tt, -1.67 V)
   * - [POWER_clamp]
     - 96
     - 0.2%
     - 0 uA
     - 1.01 mA (ss, -2.00 V)

[Pulldown] and [Pullup] absorb the clamp tables' departure, which outside the
window is a share of the clamp current, so their own share is taken of the
measured current of their state rather than of their own, much smaller,
current. The absorbed departure also makes [Pulldown] and [Pullup]
non-monotonic in places below 0 V and above VDDIO. Every such row is listed
in the report and as a comment line before its table (124 rows, none in the
active region). Tables are never smoothed.

min and max
-----------

typ is the family's typ corner. Of the other two, the weaker by measured
pulldown plus pullup current at VDDIO/2 goes to min: 16.63 mA at ss against
40.35 mA at ff (26.40 mA at tt). [Temperature Range] and [Voltage Range]
follow the columns, so min holds 100 C and 1.65 V and max holds -40 C and
1.95 V. The waveforms and [Ramp] take the same columns. C_comp does not
(see below).

Vinl and Vinh
-------------

The deck's last stage disables the driver, enables the input buffer and
ramps the pad from 0 V to VDDIO and back at the same 61.5 V/ms. The trip
points are the pad voltages at which IN crosses half its supply. Vinh is
the highest rising trip point over the family's corners and Vinl the lowest
falling one, so a level beyond either is read right at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Rising (V)
     - Falling (V)
   * - tt_tt_025C_1v80_1v80
     - 1.1158
     - 0.7686
   * - ss_ss_100C_1v60_1v65
     - 1.0081
     - 0.7029
   * - ff_ff_n40C_1v95_1v95
     - 1.2194
     - 0.8360

This gives Vinh 1.2194 V (ff) and Vinl 0.7029 V (ss). The trip points depend
on the ramp rate. At ff a ramp ten times slower rises at 1.2031 V and one a
hundred times slower at 1.1826 V, and the falling point moves up as the
ramp slows, so the hysteresis narrows by about 20 mV for each decade of
rate. The file therefore states the rate, and the two figures are those of
the widest, most cautious pair of the three rates. A second run ten times
slower at the corner that sets each figure is its check, within 30 mV,
which a factor of two or a swapped edge cannot pass (-16.4 mV for Vinh,
+8.1 mV for Vinl). No DC trip point is established yet, and the cause of
the drift is not found (``kopje:ibis:gpiov2/thresholds/rate`` in
``signoff/pending``).

Waveforms
---------

Each corner runs four transients on the prepared extraction: OUT rises and
falls with the driver enabled and the input buffer disabled (as in the I-V
sweeps), and the pad drives R_fixture = 50 ohm to V_fixture = 0 V or to
VDDIO. OUT switches in a straight 100 ps ramp that starts 1 ns into every
run, and that instant is t = 0 of every table, so the two waveforms of an
edge line up for the switching coefficients of the playback. Every run is
its own deck (``templates/vt.sp``), with KLU and a largest step of 50 ps.

A run must settle. The pad may move at most 0.1% of its swing over the last
tenth of its window, or the window is doubled and the run repeated, at most
four times, and a run that still moves is an error. Most edges settle in
50 ns. The falling edge into the fixture to VDDIO is much slower: the
pulldown segments turn on one by one, and the pad takes about 70 ns at ff
and over 90 ns at tt and ss to come within 0.1% of its swing, so that edge
starts with a 200 ns window. The slow fall belongs to the driver. A run at
ss with the input buffer enabled differed from the disabled one by 18 uV.

Each run keeps 1000 points of its waveform, on a lattice that spans the
longest window of the family's three runs of that table. A run that ended
sooner had settled, so its column holds its last value to the end. The
rows are then placed jointly for the three columns, as for the I-V tables,
until linear interpolation between rows departs from every lattice point by
at most 0.2% of that column's swing. A table that needs more than 100 rows
is an error. The achieved departure of every table is in the report and in
a comment line of the table.

.. list-table:: Waveform tables of the committed file (the run below)
   :header-rows: 1

   * - Table
     - Span
     - Rows
     - Worst departure, typ, min, max
   * - [Rising Waveform], 50 ohm to 0 V
     - 50 ns
     - 77
     - 0.189%, 0.195%, 0.191%
   * - [Rising Waveform], 50 ohm to VDDIO
     - 50 ns
     - 58
     - 0.200%, 0.194%, 0.185%
   * - [Falling Waveform], 50 ohm to 0 V
     - 50 ns
     - 69
     - 0.149%, 0.179%, 0.120%
   * - [Falling Waveform], 50 ohm to VDDIO
     - 200 ns
     - 64
     - 0.162%, 0.198%, 0.192%

[Ramp]
------

[Ramp] is taken from the 20% and 80% points of the swing between a
waveform's first and last points, as the IBIS specification defines it
(I/O Buffer Information Specification, Version 3.2, the [Ramp] keyword, and
section 9, Notes on Data Derivation Method). Its load is R_load = 50 ohm to
the opposite rail, which is the fixture to ground for dV/dt_r and the
fixture to VDDIO for dV/dt_f. These are two of the four waveforms, so
[Ramp] needs no runs of its own. dV is 60% of the swing, and the ratio is
written unreduced, with dV and dt to five figures.

.. list-table:: [Ramp] of the committed file
   :header-rows: 1

   * - Column
     - dV/dt_r
     - dV/dt_f
   * - typ (tt)
     - 0.2086 V / 6.195 ns
     - 0.5957 V / 27.92 ns
   * - min (ss)
     - 0.1444 V / 10.01 ns
     - 0.3893 V / 40.43 ns
   * - max (ff)
     - 0.3075 V / 3.871 ns
     - 0.8230 V / 18.00 ns

C_comp
------

C_comp is the pad's capacitance with the driver off (OE_N high) and the
input buffer disabled (INP_DIS high), in one deck per corner
(``templates/ccomp.sp``). The pad is ramped from 0 V to VDDIO in 50 ns,
held, and ramped back. The charge into the pad less the static current of
the I-V sweep with the driver off at the same voltage, over the swing, gives
one figure on the way up and one on the way down, and C_comp is their mean.
The same deck then runs AC analyses at 1 MHz at 11 bias points from 0 V to
VDDIO and averages the small-signal capacitance over the swing by
trapezoids. A single point at VDDIO/2 would not do, because most of C_comp
is junction capacitance, which changes with bias (1.94 pF to 2.08 pF over
the swing at tt). The two figures must agree within 5%, or the build stops.

The AC deck runs with gmin at 1e-10 S. At tt the disabled pad's operating
points defeat gmin and source stepping at ngspice's default of 1e-12 S,
and ngspice's transient operating point then takes minutes a bias point. The
added conductance has no imaginary part. At ss it moved the AC figures by
0.5% at 0 V and by 0.3% or less at the other bias points.

.. list-table:: C_comp of each corner (pF)
   :header-rows: 1

   * - Corner
     - Charge, up / down
     - Charge, mean
     - AC over the swing
     - Difference
   * - tt_tt_025C_1v80_1v80
     - 2.0287 / 1.9971
     - 2.0129
     - 2.0049
     - 0.40%
   * - ss_ss_100C_1v60_1v65
     - 2.0794 / 2.0502
     - 2.0648
     - 2.0620
     - 0.14%
   * - ff_ff_n40C_1v95_1v95
     - 1.9788 / 1.9456
     - 1.9622
     - 1.9514
     - 0.55%

IBIS 3.2 orders every subparameter other than the I-V and V-t data by
magnitude (section 9, Notes on Data Derivation Method). C_comp's min column
therefore holds the smallest value, 1.9622 pF from ff, and its max column the
largest, 2.0648 pF from ss, which is the other way round from the weak-corner
rule of the tables. Comment lines of the model name each value's corner.

The kit's Liberty gives PAD 1.2017 pF at ss_ss_100C_1v60_1v65, where our
C_comp is 2.0648 pF, 0.863 pF (72%) more. The bond pad is inside the
extraction, so it does not explain the difference. Of our figure, 0.580 pF
are the extracted wiring capacitors on PAD, bond pad included, and the
rest is device capacitance, mostly junctions, which alone exceeds the kit's
figure. The Liberty run's own PAD capacitance with the input buffer
disabled, measured by another deck at another ramp rate, is 2.0355 pF, 1.4%
below C_comp. We cannot tell how the kit measured its figure, so the
difference is reported and not corrected.

Clamp-DC playback
-----------------

``bin/kopje playback clamp-dc gpiov2`` runs the written tables in ngspice as
B-source ``pwl`` current sources (which extrapolate linearly past their
ends, as IBIS does) on three pads, driver low, high and off. It sweeps them
at the voltages half-way between the rows of every table, snapped to the
lattice, including -VDDIO to 0 V and VDDIO to 2 VDDIO, and compares each
current with the transistor netlist's fine sweep at the same voltage. The
bound is twice the departure limit or 1% of the transistor current,
whichever is larger. signoff runs it as the ``clampdc`` bench at every
corner of the family, and the ``clamp_dc`` spec row holds the worst ratio
of error to bound at 1.

.. list-table:: Clamp-DC playback of the committed file (the run below)
   :header-rows: 1

   * - Corner (column)
     - Points
     - Worst error / bound
     - Where
   * - tt_tt_025C_1v80_1v80 (typ)
     - 936
     - 0.451 (10.9 uA of 24.1 uA)
     - driver off, -0.645 V
   * - ss_ss_100C_1v60_1v65 (min)
     - 930
     - 0.468 (11.3 uA of 24.1 uA)
     - driver off, -0.523 V
   * - ff_ff_n40C_1v95_1v95 (max)
     - 936
     - 0.461 (1.51 mA of 3.27 mA)
     - driver off, -1.148 V

Three planted faults, each a patch in ``tests/faults/`` that signoff applies
to a copy before rebuilding the file from the cache, must fail this row on
values. In a run of each patch on a copy of the project the worst ratio was 96 to 98 with the
clamp current left in [Pulldown] (driver low, below 0 V), 312 to 490 with
[Pullup] written against the pad voltage (driver high) and about 100,000
with the currents written in milliamperes.

One [Pulldown] point is compared with a second simulation
(``bin/kopje check loaded gpiov2``): the transistor netlist at the min
column's corner with its driver low and the pad pulled to VDDIO through
100 ohm settles at 0.5511 V and 10.9889 mA, and the file's min column gives
10.9884 mA there (-0.47 uA, against a bound of 110 uA).

Endpoint check
--------------

``bin/kopje check endpoint gpiov2`` reads the written file and, for every
waveform and column, intersects the fixture's load line with the file's own
I-V tables as an IBIS simulator evaluates them: [Pulldown] plus both clamps
for the low state, [Pullup] plus both clamps for the high state. A rising
waveform's first point must lie at the low state and its last point at the
high state, and a falling one the other way round, so waveforms written
under the wrong keyword fail. Each [Ramp] entry is checked too: its dV
against 60% of the load-line swing of its fixture, and its dt against the
20% to 80% time of the written waveform of the same edge and fixture. A dt
error is turned into volts at the ramp's slope. Every comparison is held
to 1% of its load-line swing, of which the table reductions may use a
quarter, and every comparison is printed by pad, model, corner and edge.
signoff runs it as the ``endpoint`` bench, and its ``endpoint`` spec row
holds the worst ratio of error to bound at 1. The bench reads no
simulation, so under signoff it first checks that the netlist signoff
names is the one the file was characterised on.

.. list-table:: Worst endpoint error of each corner and edge, in mV against its bound (the run below)
   :header-rows: 1

   * - Corner (column)
     - Rising, first and last points
     - Falling, first and last points
     - [Ramp] dV
     - [Ramp] dt, as volts
   * - tt_tt_025C_1v80_1v80 (typ)
     - 0.157 of 3.475 (last, to 0 V)
     - 1.347 of 9.913 (last, to VDDIO)
     - 0.842 of 9.913 (falling)
     - 0.770 of 9.913 (falling)
   * - ss_ss_100C_1v60_1v65 (min)
     - 0.054 of 2.405 (last, to 0 V)
     - 0.078 of 2.405 (first, to 0 V)
     - 0.055 of 2.405 (rising)
     - 0.348 of 2.405 (rising)
   * - ff_ff_n40C_1v95_1v95 (max)
     - 0.367 of 5.121 (last, to 0 V)
     - 0.289 of 5.121 (first, to 0 V)
     - 0.246 of 5.121 (rising)
     - 0.851 of 5.121 (rising)

The worst ratio is 0.166, the dt of dV/dt_r at ff. All 36 comparisons
pass.

Planted faults
--------------

Each planted fault is a patch in ``tests/faults/`` that signoff applies to a
copy of the project before rebuilding the file from the cache. Each must
fail its spec row on values. In a run of each patch on a copy of the project
the worst ratio was:

.. list-table::
   :header-rows: 1

   * - Fault
     - Caught by
     - Worst ratio
   * - clamp current left in [Pulldown]
     - ``clamp_dc``
     - 96 to 98 (driver low, below 0 V)
   * - [Pullup] written against the pad voltage
     - ``clamp_dc``
     - 312 to 490 (driver high)
   * - I-V currents written in milliamperes
     - ``clamp_dc`` and ``endpoint``
     - about 100,000 and 85.4 (18 of 36 comparisons miss)
   * - [Ramp] from the 10% and 90% points
     - ``endpoint``
     - 20.6 (12 of 36 comparisons miss, each [Ramp] dV and dt)
   * - rising and falling waveforms exchanged
     - ``endpoint``
     - 100.1 (24 of 36 miss, every first and last point)

The figures on this page come from ``bin/kopje ibis gpiov2``, the clamp-DC
playback at the three corners, ``bin/kopje check loaded gpiov2`` and
``bin/kopje check endpoint gpiov2``. The I-V, threshold, clamp-DC and loaded
figures were made on commit ``6f98990`` and the waveform, [Ramp], C_comp and
endpoint figures on commit ``2b23026``, both on 2026-12-21. The full reports
are ``build/reports/gpiov2/iv_1v8.txt``, ``vt_1v8.txt`` and
``endpoint_1v8.txt``.
