Transient playback of the IBIS model
====================================

The written IBIS file is played back in ngspice and held to the transistor
netlist on loads that the extraction never saw. The clamp-DC playback
(``doc/ibis.rst``) covers the I-V tables at DC. The transient playback
covers the whole model in motion: the tables, C_comp and the waveforms,
through the switching coefficients that an IBIS simulator derives from them.

``bin/kopje playback gpiov2 CORNER ?LOAD?`` plays back one corner's column
and prints its report, which is also written to
``build/reports/gpiov2/playback_CORNER.txt``. A LOAD is a capacitor
(``33p``) or a lossless line of given impedance and delay into a capacitor
(``50,1n,5p``). Without one, the three loads below are played back.

Model deck
----------

The model deck (``templates/playback.sp``) has one die node. The pullup,
pulldown and both clamp tables are B-source current sources on it, each a
``pwl()`` of the die voltage (the rail tables of VDDIO minus it), in the
column of the corner under test. Past a table's ends, ``pwl()`` extends
the end segments, as an IBIS simulator does. The pullup and pulldown
currents are multiplied by ``v(ku)`` and ``v(kd)``, two PWL voltage
sources that hold the switching coefficients, so that their breakpoints
reach ngspice's time-step control. C_comp sits on the die node, and the
board load hangs from it.

The coefficients of each edge come from its two waveforms, into 50 ohm to
ground and to VDDIO (``lib/kopje/switching.tcl``). At every time of the
two tables' common time base, each fixture gives one equation::

    Ku Ipu(Vcc - V) + Kd Ipd(V) = (Vf - V) / Rf - Igc(V) - Ipc(Vcc - V) - C_comp dV/dt

with every current positive into the pad, as the tables are written. A
waveform that has ended holds its last value, and dV/dt is the central
difference over the neighbouring times of the base. The two equations are
solved with their columns scaled to unit length, so that the condition
number measures how nearly the two fixtures repeat each other rather than
how much weaker the pullup is than the pulldown. Where it passes 50, the
solve keeps the previous time's coefficients along the one direction that
the equations cannot separate, and takes only the other from the data.
The coefficients at the first and last time must lie within 0.1 of the
driver's states (Ku 0 and Kd 1 before a rising edge, and the reverse after
it). Two fixtures exchanged land far outside and stop the solve.

For gpiov2 the two fixtures never come close to repeating each other,
because the weak pullup at these supplies lifts the pad into the fixture
to ground only to 15% to 26% of VDDIO. The worst condition number is 2.03
to 2.28 over both edges and all three columns, so the fallback is never
used. Played back into its own fixtures, the min column reproduces
its four waveforms within 1.4 mV.

Transistor deck
---------------

The transistor deck (``templates/playback_pad.sp``) is the waveform deck
with the fixture replaced by the load. OUT rises through a 100 ps ramp at
1 ns and falls one window later, so t = 0 of each edge is the same input
instant as in the waveform tables, and the model deck switches its
coefficients at the same two instants. Each window covers its edge's
waveform tables with a tenth to spare (100 ns rising, 220 ns falling for
gpiov2), and an edge that has not settled to 0.1% of its swing over the
window's last tenth is run again with its window doubled, at most four
times.

Both templates set ``numdgt=12``, because time points can lie closer
together than the nine digits that ``wrdata`` writes by default, which
repeats a time in the table. The transistor deck sets ``gmin=1e-10``
(below).

The line
~~~~~~~~

The line is a ladder of 100 LC sections of 10 ps each (0.5 nH and
0.2 pF, cut off near 32 GHz), in both decks. ngspice's ideal line (the T
element) could not be used. After every change of slope at one end it sets
a breakpoint one delay later, and in a driven circuit the slope never stops
changing, so the breakpoints go on at 1 ns intervals to the end of the run.
At tt_tt_025C_1v80_1v80 the transistor deck's pad jumps by about 20 mV at
each of them and rings for some 30 ps, so the high state never settled:
the run took 1105 s against about 200 s on the capacitors, and the rising
edge still moved 2.7 mV over the last tenth of a 200 ns window, where the
settling limit is 1.6 mV. The line's breakpoint tolerances (``rel`` and
``abs``) are output parameters in ngspice and cannot be set, and neither
``.option minbreak=5p``, ``method=trap`` nor ``gmin=1e-10`` made the run
clean (with the last, the run stopped at 85 ns with a timestep too small).
The lossy line model (LTRA with R = 0) could not find the operating point.

With the ladder and ``gmin=1e-10``, the tt line deck took 180 s on an
idle core, and its high state stays within 2 uV. At the default gmin its
transient operating point failed at tt, so the transistor deck sets
``gmin=1e-10`` for every load. The added conductance carries 0.2 nA a node
at 1.8 V.

Played back on the model deck, the ladder and the ideal line give the same
figures within 38.6 ps at tt, 25.9 ps at ss and 13.4 ps at ff (the largest
being the pad's rising Vinl crossing at tt, 0.3% of it), against bounds of
125 ps and more.

Loads and figures
-----------------

.. list-table::
   :header-rows: 1

   * - Load
     - Nodes
   * - 5 pF to ground
     - pad
   * - 33 pF to ground
     - pad
   * - 50 ohm lossless line, 1 ns, into 5 pF (100 LC sections)
     - pad and far end

At each node and edge the playback takes the crossings of Vinl, Vmeas and
Vinh (the model's own thresholds, 0.7029 V, 0.9 V and 1.2194 V) from the
input instant, and the 20% to 80% time of each waveform's own swing. A
figure is held to 5% or 2 ps, whichever is larger. A crossing is judged
only where moving its level by 1% of VDDIO either way moves the transistor
crossing by less than half that bound. Elsewhere, on a plateau for
example, the stretch between the two shifted crossings is held to 2% of
VDDIO in voltage instead, and the report lists the crossing as not judged
with its plateau voltage. The 20% to 80% time is always held to its own
time bound, so a slow edge can pass neither on its delay alone nor on a
plateau's voltage.

Written columns
---------------

``kopje views`` writes the file with every column to
``build/characterised/gpiov2/gpiov2_1v8.ibs``, plays back the min column
(the CI sample's corner), records the figures in
``build/characterised/gpiov2/playback_1v8.tcl``, and writes the view
``build/views/gpiov2/ibis/gpiov2_1v8.ibs``. A column whose playback misses
any figure has its waveforms and [Ramp] written as NA there, with a
comment that says why, and a missed typ column leaves the model out. The
I-V tables and C_comp of the column stay, because the clamp-DC playback
holds them. ``make release`` plays back typ and max the same way
(``bin/kopje playback gpiov2 --gate typ max``). The endpoint check skips
the columns left out, after checking that they are NA.

The signoff bench ``playback`` prints each corner's figures and the
misses that fall in columns the written file holds. The spec rows
``playback_crossing`` and ``playback_transition`` hold those to zero, at
ss_ss_100C_1v60_1v65 in CI and at all three corners of the family under
``signoff/release.toml``. A column left out is played back from the file
as characterised, and its misses stand in ``signoff/pending`` by corner,
edge and load.

Results
-------

The figures below come from two runs on 2026-12-21. The ss_ss_100C_1v60_1v65
row is from ``kopje views`` in the clean-clone CI run of commit
``8eab9d0``. The tt_tt_025C_1v80_1v80 and ff_ff_n40C_1v95_1v95 rows are
from the playback step of ``make release`` (``bin/kopje playback gpiov2
--gate typ max``) on the work tree at commit ``7decabe``. That commit has
the same decks. It differs from ``8eab9d0`` only in how a 20% to 80% time
on a plateau is judged, and neither corner had one. Each row gives the
worst figure of its kind at that corner, as a share of the transistor
figure and as a ratio to its bound.
Every threshold crossing agrees within 2.4%, but the model's 20% to 80%
times are 5% to 10% short, so every column misses.

.. list-table::
   :header-rows: 1

   * - Corner (column)
     - Figures
     - Not judged
     - Misses
     - Worst crossing
     - Worst 20% to 80% time
   * - ss_ss_100C_1v60_1v65 (min)
     - 32
     - 0
     - 5
     - -2.33% (0.47), rising, 5 pF, Vinh
     - -7.54% (1.51), falling, 5 pF
   * - tt_tt_025C_1v80_1v80 (typ)
     - 32
     - 0
     - 5
     - -1.48% (0.30), rising, 5 pF, Vinh
     - -7.91% (1.58), falling, line, far end
   * - ff_ff_n40C_1v95_1v95 (max)
     - 32
     - 0
     - 5
     - -1.64% (0.33), falling, 5 pF, Vinl
     - -9.59% (1.92), falling, 5 pF

The misses by corner, edge and load, with their errors, stand in
``signoff/pending`` and in each corner's report. No threshold crossing at
the three corners lies on a plateau, so every crossing is judged. At the
far end of the line at ss the 20% to 80% points sit on steps of the line's
ringing (the rising 80% point at 1.309 V, the falling 20% point at
0.316 V), where a 1% of VDDIO shift moves them by 0.22 ns and 0.32 ns,
and the times are still held to 5%: the rising one misses by 5.00% and the
falling one by 6.62%.

The written CI file therefore holds its min column's I-V tables and C_comp
but not its waveforms and [Ramp], and ``make release`` leaves the model out
of its file, because the typ column misses. Both stand in
``signoff/pending`` until the model passes.

Why the edges are short
-----------------------

The switching coefficients reproduce their own fixtures. Played back into
50 ohm to ground and to VDDIO, the min column's model follows its four
waveforms within 1.4 mV, so the solve and the deck are not the cause.

The fixtures move the pad over only part of its swing. Into 50 ohm to
ground the rising edge ends at 15% (ss) to 26% (ff) of VDDIO, and into
50 ohm to VDDIO the falling edge swings over 39% (ss) to 70% (ff) of it. On a
capacitor the pad swings from rail to rail, and the driver is then slower
than the coefficients solved from the fixtures predict. The most likely
cause is the drain-gate capacitance of the output devices, whose charge
over a full swing slows the segment gates, which a 50 ohm fixture barely
moves. Nothing here measures the gate waveforms, so this stays a likely
cause.

A probe solved the coefficients from waveforms into 500 ohm instead, at
ss_ss_100C_1v60_1v65 and ff_ff_n40C_1v95_1v95 (the transistor decks as
above, the waveforms on a 1000-point lattice, not reduced to 100 rows). At
ss every judged figure passed, and one stretch was at 35.6 mV against
33 mV. At ff the model became too slow on the falling edge, with ten
misses up to +11.7% in a crossing and +19.7% in a 20% to 80% time. The
error follows the fixture's resistance, with opposite signs at the two
corners, so no single fixture resistance was found that serves every
corner, and the file keeps the 50 ohm fixtures of the design. No other
fixture was tried. A model that meets the bound at every corner needs more
than one pair of waveforms, or coefficients that depend on the load, which
IBIS 3.2 does not have.
