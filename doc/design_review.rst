Design review findings
======================

The plan had one design review before design work began, a second review of
the plan added three cases (R2.1 to R2.3), a review of the change to the
extracted netlist added findings 10 to 13, and a review of the change to
characterised and written views added findings 14 to 18. This table keeps
each finding with what we did about it and the test or run that covers it.
A row whose cover belongs to a part not built yet names that part, and that
part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - 1
     - The CI budget. With the plan's first figures the CI sample needed
       about 70 minutes on two cores before grid refinement and the planted
       faults.
     - high
     - CI builds one Liberty corner (ss_ss_100C_1v60_1v65) on a 3-by-3 grid
       up to 20 pF, with rise and fall in one transient, and everything else
       goes to the release configuration.
     - The timed run of ``.ci/run`` on two cores in ``doc/ci_budget.rst``.
   * - 2
     - The shared IBIS axis. typ, min and max were swept over different
       ranges and reduced separately, but an IBIS table has one voltage
       column of at most 100 rows.
     - high
     - All corners of a family are swept on one 2.5 mV lattice over the
       widest range, and rows are placed jointly. The rail-referenced
       tables reach down to Vmin - 2 Vmax (-2.25 V), so that every corner
       is read without extrapolation (``doc/ibis.rst``).
     - ``tests/iv.test`` (joint rows, the corner order changing the columns
       only, at most 100 rows) and ``tests/ibis.test`` (the writer and the
       reader refuse 101 rows and a row without typ).
   * - 3
     - The reduction tolerance. A percentage of a clamp table's range lets a
       segment across the diode knee write milliamps where the netlist leaks
       picoamps.
     - high
     - One departure limit in amperes for all tables of a model, derived
       from the endpoint budget, plus 1 uA between 0 and VDDIO for the clamp
       tables. Needing more than 100 rows is an error. On the extraction the
       limit (12.03 uA) cannot be met outside 0 V to VDDIO with 100 rows,
       because the clamp diodes' knees reach about an ampere, so there a
       table is held to the larger of the limit and a share of its state's
       measured current, and the shortfall stands in ``signoff/pending``.
       Inside 0 V to VDDIO nothing is relaxed.
     - ``tests/iv.test`` (a diode-plus-resistor case within 1 uA between 0
       and VDDIO, a case just past the row budget, the share ladder), and
       the endpoint check on the CI sample (the ``endpoint`` bench and spec
       row, worst ratio 0.166 in ``doc/ibis.rst``).
   * - 4
     - The clamp-DC bound in the wrong unit, and no driver-off case.
     - high
     - The bound is in amperes (twice the departure limit or 1% of the local
       current), and the clamp-DC playback runs with the driver low, high
       and off.
     - The ``clampdc`` bench in ``signoff/ci.toml`` and the ``clamp_dc``
       spec row of the locked ``signoff/ci.limits.toml`` that it includes,
       at every corner of the 1v8 family, and the three
       planted faults (double-counted clamp, [Pullup] not referenced to
       VDDIO, milliamperes written as amperes) in its faults check.
   * - 5
     - Two ``.temp`` lines. ngspice 45 keeps the last one silently, and a run
       rescued only by the transient operating point would have been thrown
       away.
     - high
     - The pool refuses a deck with more than one temperature card, in the
       deck or its include files, checks every "Doing analysis at TEMP ="
       line against the corner, judges convergence by outcome and records
       the transient operating point as a fourth method.
     - ``tests/pool.test``: two temperature cards, a log at another
       temperature, and decks rescued by gmin stepping, source stepping and
       the transient operating point.
   * - 6
     - Three-state arcs on a capacitive load never cross 50%, and the kit's
       disable transitions are zero.
     - high
     - Disable is measured the kit's way, from the header's pull resistances
       and ``zstate_leak_threshold_pct``, and every enable edge starts at the
       opposite rail.
     - The OE_N-to-PAD part (the disable-arc bench, and the kit comparison
       listing zero kit transitions as not compared).
   * - 7
     - Crossing times at a reflection plateau move by several percent for a
       1% change of current.
     - high
     - A crossing is judged only where the slope keeps a 1%-of-VDDIO shift
       inside half the bound, elsewhere it is listed as not judged and the
       stretch is held to 2% of VDDIO, and the 20% to 80% time is bounded on
       its own, always by its time bound.
     - ``tests/playback.test`` (a slope just inside and just past the limit
       on each side, a plateau just inside and just past 2% of VDDIO, a
       20% to 80% time on plateaus held to its time bound), and
       the ``playback`` bench, whose report lists every miss and every
       crossing not judged by corner, edge, load and node
       (``doc/playback.rst``).
   * - 8
     - C_comp. Charge over swing and the AC figure differ by 5.8% because
       the input buffer's capacitance steps at its trip point, and both are
       half the kit's pin capacitance because the bond pad is missing.
     - medium
     - The AC and charge runs disable the input buffer. The bond-pad half
       of the finding came from the schematic, where
       ``sky130_fd_io__com_pad`` is an empty subcircuit because the bond pad
       has no device, only metal. The kit layout of the top cell already
       holds the bond pad (``sky130_fd_io__overlay_gpiov2_m4`` places
       ``sky130_fd_io__top_gpio_pad`` with its ``sky130_fd_pr__padplhp``),
       so the extraction that is now characterised carries its capacitance
       and no bond-pad cell is added. The pending row for a separate
       bond-pad extraction is gone.
     - The C_comp deck runs charge and AC with INP_DIS high, and the build
       stops where they differ by more than 5% (0.14% to 0.55% at the three
       corners, ``doc/ibis.rst``); ``tests/vtflow.test`` holds the two
       figures to a capacitor that the test writes itself. The kit's PAD
       capacitance is listed beside C_comp, with the difference as
       measured.
   * - 9
     - ngspice start-up. Without ``ngbehavior=hsa`` the models load with
       warnings and the pulldown reads 1% low, and the cache key could not
       tell the two apart.
     - medium
     - Every run folder gets a ``.spiceinit`` with ``set ngbehavior=hsa``,
       its text is part of the cache key, and a log without "Compatibility
       modes selected: hs a" fails.
     - ``tests/pool.test``: a run folder whose log lacks the line fails and
       leaves no cache entry.
   * - R2.1
     - Waveform tables may hold 1000 rows, but IBIS 3.2 allows only 100 in
       a [Rising Waveform] or [Falling Waveform] table, so a 3.2 parser
       would refuse our file while our own reader and checks pass it.
     - high
     - Each run keeps 1000 points of a waveform, and each table holds at
       most 100 rows within 0.2% of its swing; needing more is an error,
       and the writer and the reader refuse 101 rows. The committed tables
       need 58 to 77 rows.
     - ``tests/ibis.test`` (the reader refuses a 101-row table and takes a
       100-row one), ``tests/vt.test`` (a staircase that needs 101 rows
       fails, one that fits passes) and ``tests/vtflow.test``.
   * - R2.2
     - No run measures the receiver thresholds Vinl and Vinh, and playback
       takes crossings at the written thresholds, so a wrong pair can pass.
     - high
     - Slow PAD ramps up and down at every family corner give the trip
       points of IN, and Vinl and Vinh are the extreme ones, each checked
       by a run ten times slower. The trip points move with the ramp rate
       (about 20 mV a decade), so the file states the rate, and the missing
       DC trip point stands in ``signoff/pending``
       (``kopje:ibis:gpiov2/thresholds/rate``).
     - ``bin/kopje ibis gpiov2`` (the slower run within 30 mV); the choice
       of the extremes in ``tests/ibisflow.test``.
   * - R2.3
     - The PAD load index had no stated convention. OpenSTA adds PAD's
       written capacitance to the net of a bidirect pin, so a table taken
       with the index as the external load counts the pad's own capacitance
       twice. An OpenSTA run on a pad with a 0.6 pF PAD pin and a 5 pF
       board load looked the table up at 5.6 pF.
     - high
     - Index 2 is the total net load, PAD's written capacitance included.
       Each point is simulated with the index less that capacitance outside
       the pad, and the grid starts above it.
     - ``bin/kopje check lookup gpiov2`` in CI: OpenSTA lookups at board
       loads against ngspice with the board load alone outside the pad,
       within 5% or 2 ps (the points are listed under finding 10). The check
       also stops if OpenSTA looks a table up anywhere but at the board load
       plus the written PAD capacitance.
   * - 10
     - signoff's arcs rerun puts the whole load index outside the pad,
       while our index counts PAD's written capacitance, as OpenSTA and the
       kit's own index do. With about 2.07 pF on PAD the two differ at every
       CI point, so a correct table fails signoff over most of the range.
     - high
     - A written arc's items stand in ``signoff/pending`` as ``tool:``
       rows with what was measured, and the lookup check stands in for them
       and gates CI. It checks both edges at the lightest grid point, at the
       midpoint of every load interval where a table's slope changes by
       more than a factor of two, and at one point between input
       transitions, each within 5% or 2 ps. It reads the characterised
       view, so it keeps running while the kit comparison leaves the CI
       corner's OUT-to-PAD arc out of the written library, as it does today
       (``doc/kitref.rst``), and signoff has no arcs item of it to judge.
     - ``bin/kopje check lookup gpiov2`` in ``.ci/run``, which prints its
       point list; the point selection in ``tests/lookup.test``.
   * - 11
     - The C_comp cross-check. On the extraction charge over swing gives
       2.07 pF and AC at VDDIO/2 1.89 pF, because junction capacitance falls
       with reverse bias, so a 5% rule fails correct data.
     - high
     - Charge over swing is compared with the AC capacitance averaged over
       bias points across the same swing, INP_DIS high in both, within 5%.
     - Every build of the IBIS file compares the two at each corner
       (``doc/ibis.rst``); ``tests/vtflow.test`` checks the swing average
       against a closed form and a case 5.3% apart that must fail.
   * - 12
     - The CI budget on the extraction. With every capacitor kept a
       transient takes several times the schematic's, and signoff stops an
       ngspice session at 30 minutes unless ``patience`` is raised.
     - high
     - The characterised netlist is a reduction of the extraction, kept only
       within 2% of the full extraction on delay and slew at 0.01 pF and
       15 pF outside and at no more than the schematic's run time. The
       comparison runs under ``signoff/release.toml``. The budget is rebuilt
       from a timed two-core run.
     - ``bin/kopje reduction gpiov2`` (the ``reduction`` bench of
       ``signoff/release.toml``), its report in ``doc/netlist.rst``, and the
       timed run in ``doc/ci_budget.rst``.
   * - 13
     - C_comp's min and max. IBIS 3.2 orders every subparameter other than
       the I-V and V-t data by magnitude, and on the extraction C_comp is
       largest at the slow corner, so the weak-corner rule would write the
       largest value under min.
     - low
     - C_comp's min and max hold the smallest and largest values, each with
       a comment naming its corner, and the min/max test holds it to
       min <= typ <= max.
     - The min/max test of the I-V tables is in ``tests/iv.test`` (two
       unequal corners in both orders). C_comp's order is tested in
       ``tests/vt.test`` (unequal values in both orders, a tie), and
       ``tests/vtflow.test`` holds the committed file to
       min <= typ <= max. On the extraction C_comp is smallest at ff and
       largest at ss.
   * - 14
     - The kit gate as a filter. At ss_ss_100C_1v60_1v65 the rise
       transition misses the kit by 12.3%, the arc is left out and CI stays
       green, which the reviewer read as a gate that missed and was parked.
     - not taken
     - None, because leaving the arc out is the rule. The specification and
       signoff's own rule for kind models both say that a model that misses
       is left out and listed by name with its error, and that the gate
       itself never stands on the list. The gate judges the written
       library. The ``kitref`` bench prints ``kit_median_written_misses``,
       which the ``kit_median`` spec row holds to 0, and ``bin/kopje check
       kitref`` fails on a written arc that misses. A left-out arc stands in
       ``signoff/pending`` as
       ``kopje:kitref:gpiov2/strong_fast/OUT-PAD/CORNER`` with its medians.
     - The ``kit_median`` row (in the locked ``signoff/ci.limits.toml`` for
       CI, and in ``signoff/release.toml``) and the planted fault
       ``kit_gate_delays_only`` in both configurations, which writes an arc
       that misses and must fail that row. ``tests/kitrefflow.test`` holds
       the written library to the verdicts (a written arc that misses, a
       missed arc without its pending row, a passing arc left out).
   * - 15
     - Corners with no kit file. tt_tt_025C_1v80_1v80 would be written on
       our own checks alone while the nearest shipped corners miss (12.3%
       in supply, 14.5% in process and temperature), and the datasheet
       would show only the corner nearest in supply.
     - medium
     - The datasheet's kit page will print the comparison at the shipped
       corners nearest in supply and nearest in process and temperature. No
       kit verdict is carried over to a corner where nothing was compared,
       because the product exists for the supplies the kit does not cover.
       At tt_tt_025C_1v80_1v80 and ff_ff_n40C_1v95_1v95 ``bin/kopje
       liberty`` writes every arc without a kit gate, and ``make release``
       judges those views with ``bin/kopje check lookup`` and ``bin/kopje
       check threestate`` at both corners.
     - The datasheet's kit page, not built yet (``kopje:datasheet:gpiov2``).
   * - 16
     - A kit table that is not found could count as nothing to compare. If
       our ``when`` were spelled differently from the kit's, the 12.3% arc
       would be written.
     - medium
     - At a corner where the kit ships a file, a characterised arc without
       exactly one kit table of the same cell, arc, ``when`` and timing type
       stops the comparison. Conditions are matched on their literals, so
       order and spacing do not matter. The comparison already stopped on
       no match, and the plan now says so.
     - ``tests/kitref.test``: a kit file without the arc, a ``when`` that no
       kit group has, a kit ``when`` with one pin fewer or one more than
       ours, two kit groups with the same literals, and our ``when``
       written in another order or without spaces finding the kit's group.
   * - 17
     - CI budget. The OUT-to-PAD arc at the 1v8 typ corner would add about
       6 minutes of characterisation and 12 minutes of signoff's arcs rerun
       to CI, which with the 29 minutes that CI took at the time of the
       review and the 19 minutes of parts still to come gives about 66
       minutes.
     - high
     - CI keeps one Liberty corner (ss_ss_100C_1v60_1v65). The 1v8
       family's typ and max corners and the other shipped corners run under
       ``signoff/release.toml`` and ``make release``. The timed output path
       in CI will read the characterised view at that corner, and the
       Verilog specify block will follow the written library, with no
       OUT-to-PAD path while the arc is left out.
     - The timed two-core run of ``.ci/run`` in ``doc/ci_budget.rst``.
   * - 18
     - A timed path that reads the characterised view passes while the
       written library, which integrators load, has no path through the
       pad. The characterised view also lay under ``build/views/``, where
       anything that ships views would take it.
     - medium
     - The characterised view moved to ``build/characterised/PAD/``
       (``kopje::flow::characterised_path``), beside the characterised IBIS
       file, and the lookup check and the kit comparison read it there. A
       path whose arc is left out will also be reported as not timed on the
       written library, with the reason.
     - The path report of the timed-path part, not built yet
       (``kopje:paths:gpiov2``). ``tests/kitrefflow.test`` holds the new
       place outside ``build/views/``, and the lookup and kit checks read
       the view there in ``.ci/run`` and in the release run.
