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
column of the corner under test. The pullup and pulldown currents are
multiplied by ``v(ku)`` and ``v(kd)``, two PWL voltage sources that hold the
switching coefficients, so that their breakpoints reach ngspice's time-step
control. C_comp sits on the die node, and the board load hangs from it.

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
because the weak pullup at these supplies leaves the rising edge into the
fixture to ground at 15% to 26% of VDDIO. The worst condition number is
2.05 to 2.28 over both edges and all three columns, so the fallback is
never used. Played back into its own fixtures, the min column reproduces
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

ngspice writes a line's breakpoints as time points closer together than
the nine digits that ``wrdata`` uses by default, which repeats a time in
the table, so both templates set ``numdgt=12``.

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
   * - 50 ohm lossless line, 1 ns, into 5 pF
     - pad and far end

At each node and edge the playback takes the crossings of Vinl, Vmeas and
Vinh (the model's own thresholds, 0.7029 V, 0.9 V and 1.2194 V) from the
input instant, and the 20% to 80% time of each waveform's own swing. A
figure is held to 5% or 2 ps, whichever is larger. A crossing is judged
only where moving its level by 1% of VDDIO either way moves the transistor
crossing by less than half that bound. Elsewhere, on a plateau for
example, the stretch between the two shifted crossings is held to 2% of
VDDIO in voltage instead, and the report lists the crossing as not judged
with its plateau voltage. A 20% to 80% time is judged only where both of
its points are.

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

RESULTS

Why the edges are short
-----------------------

WHY
