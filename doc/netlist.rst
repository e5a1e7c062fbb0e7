The characterised gpiov2 netlist
================================

We characterise a capacitance-only extraction of the kit layout, reduced
so that a transient costs no more than one on the kit's schematic. The
schematic has no junction capacitance (its transistors carry no ``ad``,
``as``, ``pd`` or ``ps``), no wiring capacitance and no bond pad, and its
OUT-to-PAD delays at ``ss_ss_100C_1v60_1v65`` come out 36% to 51% short of
the extraction's (table below). ``bin/kopje netlist gpiov2`` builds three
netlists under ``build/netlist/``:

.. list-table::
   :header-rows: 1

   * - File
     - Contents
     - Used by
   * - ``gpiov2.spice``
     - the reduced extraction
     - every view and check, and signoff (its ``netlist`` key)
   * - ``gpiov2_full.spice``
     - the extraction with every capacitor and finger kept
     - the reduction comparison and the extraction check
   * - ``gpiov2_schematic.spice``
     - the kit's schematic, prepared as before
     - the reduction comparison; the unit tests

Extraction
----------

``kopje::extract`` runs Magic in batch on the kit's
``sky130_fd_io__top_gpiov2.mag`` with the kit's magicrc, from the script
``lib/kopje/magic/extract.tcl``: load with ``-dereference``, flatten,
``extract no resistance``, ``extract all``, ``ext2spice lvs`` and
``ext2spice cthresh 0``. It takes about 20 s and gives 1,836 transistors and
poly resistors, 211 metal link resistors and 18,651 capacitors (7,565 of
them zero). The flat subcircuit names all 39 ports of the schematic's
subcircuit by their labels, so no label mapping is needed. Magic writes the
capacitor lines in a different order on every run, so the stage sorts them
(each capacitor's two nodes alphabetically, then the lines) and the
netlist is the same byte for byte from run to run. Magic reports 93
warnings, all of the form "Label ... attached to more than one unconnected
node", on VDDIO, VSSA, VSSIO and some inner names.

The bond pad is part of the top cell (``sky130_fd_io__overlay_gpiov2_m4``
places ``sky130_fd_io__top_gpio_pad`` with its ``sky130_fd_pr__padplhp``),
so its capacitance is in the extraction and no bond-pad cell is added.

signoff does not extract this pad for us. The probe recorded in the
architecture (kopje-io architecture, Netlist preparation) found that
``signoff extract`` cannot match this layout with the schematic (ports in
unconnected pieces of its flattened GDS, the substituted ESD device, a ring
resistor whose two ends are one node in the schematic, and the widths of
the metal link resistors), and its own extraction would keep the ESD device
that has no model bin. We did not run ``signoff extract`` again for this
page. signoff therefore simulates the prepared netlist through the
``netlist`` key, exactly as we characterise it.

Preparation
-----------

``kopje::reduce::prepare`` reads Magic's netlist (an unknown or garbled line
is an error), applies three rules, and writes each into the prepared file's
header with its reason.

.. list-table::
   :header-rows: 1

   * - Rule
     - Reason
   * - The subcircuit takes the kit cell's name, and its ports are the
       schematic's, each exactly once and in the schematic's order. A
       missing, duplicated or extra port stops the preparation.
     - The views and signoff name the cell and its pins the kit's way, and
       an X line written for the schematic fits this netlist.
   * - The two ``sky130_fd_pr__esd_nfet_g5v0d10v5`` devices (w=5.57 l=0.6
       in the layout, X469 and X1474) become ``sky130_fd_pr__nfet_g5v0d10v5``
       of the same size.
     - The combined library has no bin that narrow, and ngspice stops with
       "could not find a valid modelname". Both are gate-grounded clamps of
       the input path, off in normal operation.
   * - ``.option rshunt=1e15``
     - Floating metal leaves nodes with no DC path, and the operating point
       fails without a shunt. ngspice adds the shunt to device-internal
       nodes too, so a netlist with merged fingers carries fewer of them. At
       1e12 ohm that moved high-impedance internal nodes of the full and the
       reduced extraction up to 0.46 V apart at DC; at 1e15 ohm every node
       agrees within 1.05 mV and both still converge.

Magic writes one negative capacitor (-1.29 aF, C10778), which is kept and
named in the header.

Reduction
---------

The reduction needs no simulation. The nets held at DC are the pad's
supplies and static ties from ``pads/gpiov2.tcl``, and every other net on a
device terminal can switch. The counts below are those of the current
netlist.

.. list-table::
   :header-rows: 1

   * - Rule
     - Capacitors or transistors
   * - Zero-value capacitors are dropped.
     - 18,651 to 11,086 capacitors
   * - A capacitor with one end on a held net moves that end to ground, and
       one between two held nets (134 of them, 2.455 pF) is dropped.
     - 11,086 to 10,952
   * - A coupling above 1 fF between two switching nets is kept; a smaller
       one, or one to a net without a device, becomes a capacitor of the
       same value to ground on each of its nets (7,006 split).
     - 10,952 to 17,958
   * - The capacitors on a net are merged, one to ground per net and one
       per pair of nets.
     - 17,958 to 1,212
   * - Parallel fingers with the same model, nodes (drain and source in
       either order), w and l become one instance with m=N and the fingers'
       mean ``ad``, ``as``, ``pd`` and ``ps``.
     - 1,799 to 961 transistors

Every rule keeps each switching net's total capacitance (``tests/reduce.test``
holds each merge to 0.1%). On PAD the extracted capacitors come to 580.4 fF:
451.6 fF to held nets, 105.3 fF in kept couplings and 23.5 fF in split
ones. ``build/reports/gpiov2/netlist.txt`` lists the device terminals and
capacitance of every net, and ``kopje netlist`` prints the ports' lines.

The reduction against the full extraction
-----------------------------------------

A reduction is kept only where its delays and slews stay within 2% of the
full extraction at a light and a heavy load, on both edges, and where it
costs no more than the schematic. ``bin/kopje reduction gpiov2`` runs the
same OUT-to-PAD deck (strong_fast, OUT slew 0.5 ns, one transient with a
rising and a falling edge, KLU) on the three netlists at 0.01 pF and 15 pF
outside the pad, and the reduced netlist again with Sparse 1.3. It runs
under ``signoff/release.toml`` (the ``reduction`` bench), not in CI.

The figures below come from ``bin/kopje reduction gpiov2`` at
``ss_ss_100C_1v60_1v65``, run on 2026-12-20 on the netlists of the commit
that adds this page, two decks at a time. The report is
``build/reports/gpiov2/reduction_ss_ss_100C_1v60_1v65.txt``. Delays and
slews are in ns as rise delay / rise slew / fall delay / fall slew.

.. list-table::
   :header-rows: 1

   * - Netlist
     - 0.01 pF outside
     - 15 pF outside
     - Run time, both loads
   * - full extraction
     - 10.946 / 2.910 / 13.077 / 3.054
     - 18.666 / 7.272 / 20.341 / 7.707
     - 234.5 s
   * - reduced extraction
     - 10.878 / 2.929 / 13.097 / 3.073
     - 18.574 / 7.256 / 20.257 / 7.669
     - 89.5 s
   * - schematic
     - 6.097 / 0.846 / 6.377 / 0.901
     - 11.994 / 4.893 / 12.991 / 6.555
     - 95.3 s

The reduced netlist is within 0.67% of the full extraction on all eight
figures (worst: the rise slew at 0.01 pF, +0.67%), and costs 0.95 and 0.93
of the schematic's run time at the two loads (0.94 over both). The full
extraction costs 2.46 times the schematic. Run times are wall times of a
whole ngspice run, netlist loading included, so they move with the load on
the machine.

Sparse 1.3 gave the same figures as KLU within 0.002% on the reduced
netlist and took 107 s against 90 s, so every template selects KLU
(``.option klu``). The comparison reads each log and fails unless it shows
the solver that the deck asked for.

The PAD capacitance with the driver off, by charge over swing, is
2047.4 fF on the full extraction and 2066.8 fF on the reduced one (+0.95%).
``bin/kopje check extraction gpiov2`` repeats this pair in CI and holds it
to 2%. Dropping the capacitors to held nets (22% of PAD's capacitance) or
the kept couplings (5%) would move it far past that; the split couplings
(1.1%) are held by the per-net totals of ``tests/reduce.test`` instead.

Drive strength and the schematic
--------------------------------

At DC the extraction's pullup is 17% weaker than the schematic's and its
pulldown 6% stronger. The cause is the schematic's stress parameters
(``sa``, ``sb`` and ``sd`` of a minimum single finger on every transistor),
which the extraction does not carry; the driver's devices are the same,
finger for finger. ``doc/pullup.rst`` gives the runs. Against the drawn
distances of the output fingers the extraction's pullup reads about 5%
weak and its pulldown 1% strong at this corner, which stands in
``signoff/pending`` (``kopje:netlist:gpiov2/stress``).
