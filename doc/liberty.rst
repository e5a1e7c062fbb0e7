Liberty view of the gpiov2 pad
==============================

The Liberty view holds one cell, ``sky130_fd_io__top_gpiov2``, at one corner
per file. Today it carries the OUT-to-PAD combinational arc of the strong
push-pull fast mode (DM=110, SLOW=0) at ``ss_ss_100C_1v60_1v65``, with the
``when`` condition written the kit's way (``!OE_N & DM[2] & DM[1] & !DM[0] &
!SLOW``). Every figure comes from our ngspice runs on the prepared netlist
with the combined sky130 library. The kit's shipped Liberty of the same
corner is read for its operating conditions and its header conventions
only: the delay and slew thresholds (50%, 20% and 80%), the slew derate
(1.0) and the units.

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
grid starts at 1 pF, above the pad's own 0.596 pF. The kit's tables follow
the same rule, since their first load is the pin capacitance plus 0.01 pF.

The grid
--------

The CI grid starts as 0.1, 0.5 and 1.5 ns by 1, 5 and 20 pF. The load axis
is then refined: the midpoint of each interval is simulated, and where the
straight-line lookup departs from it by more than 2% in any of the four
tables, the midpoint joins the grid. At most eight points may be added. At
this corner the transition bends sharply below 2 pF, and the refined load
index is 1, 1.5, 1.75, 2, 3, 5, 8.75, 12.5 and 20 pF.

Pin capacitance
---------------

Every input pin and the pad are measured by charge over swing. Each pin
is ramped up and back down over 10 ns while the others rest, and the charge
of the down ramp is subtracted from that of the up ramp, which removes the
static current. The pad is measured with its driver off (OE_N high).

Checks that stand in for signoff
--------------------------------

Two of signoff's checks cannot judge this pad, and each has a row starting
with ``tool:`` in ``signoff/pending``. One of our own checks stands in for
each, runs in CI, and fails CI when it misses.

- signoff's arcs rerun places the whole load index outside the pad. Where
  the 0.6 pF pad is a large share of the load, it therefore compares our
  table at total load X with a simulation at X plus 0.6 pF.
  ``bin/kopje check lookup gpiov2`` lets OpenSTA look the written table up
  at a board load of 1 pF (slew 0.5 ns) and of 2 pF (slew 0.3 ns), and runs
  ngspice with that board load outside the pad. All eight figures must
  agree within 5% or 2 ps.
- signoff's logic check pulls a disabled output through a conductance whose
  product with the step time is fixed (12.4 uS over a 20 ns window). That
  pull moves the pad's 0.6 pF by only a third of VDDIO, so a disabled pad
  that follows it slowly is read as driven. ``bin/kopje check threestate
  gpiov2`` pulls the pad through 10 kohm to each rail in 80 ns steps. The
  pad must follow OUT against the pull while enabled, and follow the pull
  while disabled, each step within 10% of VDDIO. The two steps that charge
  the disabled pad from 0 V through the pull also give its capacitance by a
  second method, the time to 63% over the resistance, which must lie within
  10% of the PAD capacitance that the Liberty file writes.

Figures
-------

These figures come from ``bin/kopje liberty gpiov2 ss_ss_100C_1v60_1v65``
and the two checks, run on 2026-12-20 from the commit that adds this page.
The reports are in ``build/reports/gpiov2/``.

.. list-table:: Pin capacitance, charge over swing
   :header-rows: 1

   * - Pin
     - fF
   * - PAD (driver off)
     - 595.8
   * - OUT
     - 10.91
   * - OE_N
     - 8.62
   * - DM[2], DM[1], DM[0], SLOW
     - 3.53 each

signoff's arcs check measured OUT at 10.91 fF and OE_N at 8.62 fF in its
own runs. The three-state check's charging time gives the disabled pad
575.3 fF and 574.5 fF (-3.4% and -3.6%); the input buffer's capacitance steps
at its trip point, so the two methods weigh the swing differently. The PAD figure lacks the bond pad, because
``sky130_fd_io__com_pad`` is empty in the kit netlist, and the kit's
Liberty gives 1.20 pF at this corner.

.. list-table:: Lookup check, OpenSTA against ngspice
   :header-rows: 1

   * - Board load, OUT slew
     - Worst figure
     - Error
   * - 1 pF, 0.5 ns
     - fall transition
     - -0.96%
   * - 2 pF, 0.3 ns
     - rise transition
     - -1.52%
