Liberty view of the gpiov2 pad
==============================

The Liberty view holds one cell, ``sky130_fd_io__top_gpiov2``, at one corner
per file. Today we characterise the OUT-to-PAD combinational arc of the
strong push-pull fast mode (DM=110, SLOW=0) at ``ss_ss_100C_1v60_1v65`` in
CI, and at ``tt_tt_025C_1v80_3v30``, ``ss_ss_100C_1v60_3v00`` and
``ff_ff_n40C_1v95_5v50`` in the release run, with the ``when`` condition
written the kit's way (``!OE_N & DM[2] & DM[1] & !DM[0] & !SLOW``). An arc
is written into the library only where it passes the comparison with the
kit's table of the same corner (``doc/kitref.rst``). Every figure comes from our ngspice runs on the characterised
netlist, the reduced capacitance-only extraction of the kit layout
(``doc/netlist.rst``), with the combined sky130 library and KLU. The kit's
shipped Liberty of the same corner is read for its operating conditions and
its header conventions only: the delay and slew thresholds (50%, 20% and
80%), the slew derate (1.0) and the units. Before any run the pad's ties and
rails are held to the kit file's pin conditions and related supplies, and a
departure that the tie's reason does not state stops the run.

How a table entry is measured
-----------------------------

Each run drives OUT with a straight ramp whose 20% to 80% time is the
index times the derate, first rising and then falling, with OE_N low and
the mode pins at the model's levels. A delay runs from OUT's 50% crossing to
PAD's 50% crossing of VDDIO, and a transition from PAD's 20% to its 80%
crossing. Before each edge and at the end of its window the pad must have
settled within 1% of its rail. Otherwise the window is doubled, at most
twice, and a pad that still has not settled is an error.

The PAD load index
------------------

Index 2 is the total net load, PAD's written capacitance included. OpenSTA
adds the capacitance of a bidirect pin to its own net: with a 0.6 pF PAD pin
and ``set_load 5`` on the port, ``report_net`` lists 5.60 pF and
``report_dcalc`` looks the table up at 5.60 pF. So each table point is
simulated with the index less the PAD capacitance outside the pad, and the
grid starts just above the pad's own capacitance. The kit's tables follow
the same rule, since their first load is the pin capacitance plus 0.01 pF.

The grid
--------

The slew axis is 0.1, 0.5 and 1.5 ns. The load axis is refined in the
release run (``kopje liberty gpiov2 ss_ss_100C_1v60_1v65 strong_fast
refine``). It starts at the PAD capacitance plus 0.01 pF, rounded up to
0.01 pF, then 5 and 20 pF. The midpoint of each interval is simulated, and
where the straight-line lookup departs from it by more than 2% in any of the
four tables, the midpoint joins the grid. At most 16 points may be added.
At the cold ss corners the release grid to 100 pF needs more than eight,
which was the limit before those corners were characterised.
The refined axis is written to
``build/views/gpiov2/grid_strong_fast_ss_ss_100C_1v60_1v65.tcl`` and
committed under ``views/gpiov2/``. CI characterises on the committed grid
without refining again, and stops if the grid no longer starts above the
measured PAD capacitance or was refined for a PAD capacitance more than 2%
away from it. At this corner the refined load index is 2.08, 2.81, 3.54,
5, 8.75, 12.5 and 20 pF, so CI runs seven delay decks.

At the 1v8 family's typ and max corners and at the kit comparison's other
shipped corners the release run refines a grid that reaches 100 pF
(``kopje liberty gpiov2 CORNER strong_fast release``): the first point, 5,
20 and 100 pF, refined the same way. Where the kit's input transitions run
past 1.5 ns, the slew axis takes the kit's last one too. At the low-VCCD
ss corners (VCCD 1.35 V and 1.40 V) the kit's axis is 0.01, 0.84, 1.67,
2.5, 3.34, 4.17 and 5 ns, so a grid that ended at 1.5 ns would compare its
0.84 ns row alone; there our axis is 0.1, 0.5, 1.5 and 5 ns. The axes are
committed under ``views/gpiov2/`` too, where the release
configuration's ``rebuilt`` check holds them. The refined load index is
2.02, 3.51, 5, 8.75, 12.5, 20, 30, 40, 60 and 100 pF at
``tt_tt_025C_1v80_3v30``, 2.05, 3.525, 5, 8.75, 12.5, 20, 30, 40, 60 and 100 pF at
``ss_ss_100C_1v60_3v00`` and 1.95, 3.475, 5, 6.875, 8.75, 12.5, 20, 40, 60
and 100 pF at ``ff_ff_n40C_1v95_5v50``.

Pin capacitance
---------------

Every input pin and the pad are measured by charge over swing. Each pin
is ramped from its rest level to the other rail and back, 10 ns each way,
while the others rest, and the charge of the down ramp is subtracted from
that of the up ramp, which removes the static current. A pin that rests
high (OE_N, DM[2] and DM[1] in the strong modes) is therefore ramped down
first. Every run then starts from the rest state, which ngspice needs at
``tt_tt_025C_1v80_3v30``: with OE_N low beside a pad held at 0 V, gmin and
source stepping both fail there and the transient operating point makes no
progress. The pad is measured with its driver off (OE_N high) in both
states of the input buffer. The file writes the figure with the buffer
enabled (INP_DIS low), because the OUT-to-PAD runs hold INP_DIS low, so the
index less the written capacitance is exactly the load each run had
outside the pad. The figure with the buffer disabled is reported beside
it.

Decks that fail their first step
--------------------------------

At ``ff_ff_n40C_1v95_1v95`` three of the first four OUT-to-PAD decks find
their operating point and then stop at the transient's first step
("timestep too small; initial timepoint") on an internal node of the
extraction, and so do the three-state check at ``ff_ff_n40C_1v95_1v95``,
``tt_tt_025C_1v80_1v80`` and ``ss_ss_n40C_1v60_1v65`` and one lookup deck
at ``ff_ff_n40C_1v95_1v95``. One more deck at ``ff_ff_n40C_1v95_1v95``
(8.75 pF) ran ngspice's transient operating point for over half an hour
before we stopped it. A probe of a failing deck ran through with any of
``.option gmin=1e-10``, ``.option rshunt=1e12`` or a reltol of 1e-3.

The flow runs a deck that fails this way once more with ``rshunt=1e12``
(a 1e12 ohm shunt from every node to ground, 2 pA at 2 V) and logs it. From
then on every deck of that arc and corner runs with the shunt, those run
before included, so that a table comes from one netlist. The lookup check
does the same with its own decks, and the three-state check has one deck. Decks of other
corners keep their cached runs. A deck that still fails stops the run. The
shunt is not free at -40 C: at 3.495 pF it moves the transitions by 0.5%
to 0.6% and the delays by under 0.03% against the run without it, most
likely through nodes that only leakage holds, which the shunt outweighs
in the cold.

Characterised and written views
-------------------------------

``kopje liberty`` writes every measured arc into the characterised view
under ``build/characterised/PAD/``, and the library under
``build/views/PAD/liberty/`` less the timing groups of arcs that miss the
kit comparison. The characterised view lies outside ``build/views/`` so
that nothing that ships views can take it. At ``ss_ss_100C_1v60_1v65``
the OUT-to-PAD arc misses on its rise transitions, so the CI library and
its committed sample hold the pins and their capacitances without a timing
group, and the arc stands in ``signoff/pending``. The verdicts at the other
shipped corners are in the kit comparison's notes.

Corners where the kit ships no file
-----------------------------------

The 1v8 family's typ and max corners (``tt_tt_025C_1v80_1v80`` and
``ff_ff_n40C_1v95_1v95``) are the supplies our I/O runs at, and the kit
ships no Liberty file there. Their supplies and temperature come from the
corner table. The header conventions (thresholds, slew derating, units and
the three-state pull resistances) come from one shipped file, chosen by
``kopje::corners::header_source``: the file the corner table takes the
supplies from, if it names one, or else the nearest simulated shipped
corner, by VDDIO, then VCCD, then temperature. So ``ff_ff_n40C_1v95_1v95``
follows ``ff_ss_n40C_1v95_1v95`` and ``tt_tt_025C_1v80_1v80`` follows
``ss_ss_n40C_1v60_1v65``. Every shipped gpiov2 file has the same thresholds
and units, and ``nom_process`` is 1 in each. The operating conditions are
named the kit's way (``tt_tt_1p80v_x_1p80v_025C``).

There is nothing to compare with the kit at these corners, so the arcs are
judged by our own checks alone. ``make release`` characterises each on the
release grid and then runs ``kopje check lookup`` and ``kopje check
threestate`` there, and stops if either fails. The written libraries of
both corners are committed under ``views/gpiov2/``, and the release
configuration's rebuilt check holds them to the ones it builds. No kit
verdict of a neighbouring corner is carried over to them.

Checks that stand in for signoff
--------------------------------

Two of signoff's checks cannot judge this pad. Where signoff would judge a
written item wrongly, the item has a row starting with ``tool:`` in
``signoff/pending``, and one of our own checks stands in for it. At
``ss_ss_100C_1v60_1v65`` the checks run in CI and fail CI when they miss,
and ``make release`` runs them at each of the release run's other corners.

- signoff's arcs rerun places the whole load index outside the pad, so it
  compares our table at total load X with a simulation at X plus the pad's
  2.07 pF. ``bin/kopje check lookup gpiov2`` reads the characterised tables
  (the written ones, wherever the arc is written), lets
  OpenSTA look them up at board loads, and runs ngspice with that board
  load outside the pad, for both edges. Its points are the lightest grid
  point, the midpoint of every load interval next to a place where a
  table's slope changes by more than a factor of two, and one point between
  input transitions (the middle of the last slew and load intervals). Every
  figure must agree within 5% or 2 ps.
- signoff's logic check pulls a disabled output through a conductance whose
  product with the step time is fixed (12.4 uS over a 20 ns window). That
  pull moves the pad's capacitance by a small part of VDDIO, so a disabled
  pad that follows it slowly is read as driven. ``bin/kopje check
  threestate gpiov2`` pulls the pad through 10 kohm to each rail in 80 ns
  steps. The pad must follow OUT against the pull while enabled, and follow
  the pull while disabled, each step within 10% of VDDIO. The two steps
  that charge the disabled pad from 0 V through the pull also give its
  capacitance by a second method, the time to 63% over the resistance,
  which must lie within 10% of the PAD capacitance that the file writes.

Figures
-------

These figures come from ``bin/kopje liberty gpiov2 ss_ss_100C_1v60_1v65
strong_fast refine`` and the three checks, run on 2026-12-20 on the
netlist of the commit that adds them. The reports are in
``build/reports/gpiov2/``.

.. list-table:: Pin capacitance, charge over swing
   :header-rows: 1

   * - Pin
     - fF
   * - PAD (driver off, INP_DIS low), written
     - 2066.8
   * - PAD (driver off, INP_DIS high)
     - 2035.5
   * - OUT
     - 43.1
   * - OE_N
     - 27.1
   * - DM[2], DM[1], DM[0]
     - 7.28, 6.27, 10.01
   * - SLOW
     - 17.6

The three-state check's charging time gives the disabled pad 2055.2 fF at
both steps (-0.57% against the written figure). The full extraction gives
2047.4 fF by charge over swing (``bin/kopje check extraction gpiov2``,
-0.95%), and the extracted capacitors on PAD alone come to 580.4 fF, so
about three quarters of the pad's capacitance is device junctions. The
kit's Liberty writes 1.20 pF at this corner. We report the difference and
do not correct for it.

.. list-table:: Lookup check, OpenSTA against ngspice (worst of four figures)
   :header-rows: 1

   * - Board load, OUT slew
     - Why the point
     - Worst figure
     - Error
   * - 0.013 pF, 0.1 ns
     - lightest grid point
     - all
     - 0.00%
   * - 1.108 pF, 0.5 ns
     - rise transition bends at 3.54 pF
     - rise transition
     - -1.84%
   * - 2.203 pF, 0.5 ns
     - rise transition bends at 3.54 pF
     - rise transition
     - -0.99%
   * - 4.808 pF, 0.5 ns
     - rise transition bends at 8.75 pF
     - rise delay
     - -1.84%
   * - 8.558 pF, 0.5 ns
     - rise transition bends at 8.75 pF
     - rise transition
     - -0.62%
   * - 14.183 pF, 1.0 ns
     - between input transitions
     - fall transition
     - +1.33%
