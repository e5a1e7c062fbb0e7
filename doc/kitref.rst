Comparison with the kit's shipped pad tables
=============================================

Every arc we characterise is compared with the kit's shipped Liberty table
of the same cell, arc, ``when`` condition and corner. The specification
bounds the median error per arc class at 10% for an extracted netlist, and
that bound is a gate: an arc with a class past it is left out of the
written library, whole, and stands in ``signoff/pending`` by name with its
medians until it passes. ``kopje::kitref`` does the comparison, and
``bin/kopje check kitref PAD ?CORNER?`` prints it.

How a point is compared
-----------------------

Both indexes count the pin capacitance, each its own. A kit point at input
transition s and index L is a run with L less the kit's PAD capacitance
outside the pad, and our table gives the same run at that outside load plus
our written PAD capacitance. So at ``ss_ss_100C_1v60_1v65`` the kit's
15.664 pF (1.2017 pF pad) is compared with our 16.529 pF (2.0669 pF pad),
both 14.462 pF outside.

The points compared are the kit's own grid points that fall inside our
grid, each looked up in our table by bilinear interpolation. Neither table
is extrapolated. A kit point outside our range is listed as not compared
with the reason, and so is a zero kit figure (the transitions of disable
arcs). The error is (ours - kit) / kit. Per class we report the signed
median, the median of the magnitudes, the worst signed error, the count and
a histogram in bins of 2.5%. The gate holds the median of the magnitudes,
which is never smaller than the magnitude of the signed median, so errors of
both signs cannot cancel.

The kit's load index
--------------------

The kit's first load point is its PAD capacitance plus 0.01 pF, in every
file. One simulation establishes that its index counts that capacitance. At
``ss_ss_100C_1v60_1v65`` we run our netlist once with the kit's first index,
1.2117 pF, outside the pad, at the kit's input transition of 0.51 ns, both
edges. If the kit's index counted its pad, its figure for that run lies at
1.2117 pF plus 1.2017 pF in its table; if the index were the load outside,
its figure is its first point. The reading whose worst error over the four
figures is at most half the other's is taken, and anything closer is an
error. Every other kit file must start its index the same distance above
its pin capacitance, within 1e-4 pF, or the comparison stops.

.. list-table:: The index reading (ns), ``kopje views gpiov2``, 2026-12-21
   :header-rows: 1

   * - Figure
     - Ours
     - Kit, index counts the pad
     - Error
     - Kit, index is the load outside
     - Error
   * - cell_rise
     - 11.917
     - 12.124
     - -1.7%
     - 11.016
     - +8.2%
   * - rise_transition
     - 4.581
     - 4.804
     - -4.6%
     - 3.214
     - +42.6%
   * - cell_fall
     - 14.220
     - 14.632
     - -2.8%
     - 13.367
     - +6.4%
   * - fall_transition
     - 4.232
     - 4.204
     - +0.7%
     - 3.592
     - +17.8%

The worst error is 4.6% read as counting the pad and 42.6% read as the load
outside, so the kit's index counts its pin capacitance. We read it at this
corner because the pad's slews move most with load at low VDDIO. At
``ss_ss_100C_1v60_3v00`` the same run would separate the readings far less
(7.6% against 15.6%), since the edges are three times faster there.

Gate and written library
------------------------

``kopje liberty`` writes the characterised view whole under
``build/characterised/PAD/``, compares it with the kit, and writes
the library under ``build/views/PAD/liberty/`` less the timing groups of
arcs that miss. The lookup check reads the characterised view, so our
tables stay checked against ngspice while an arc is left out.
``bin/kopje check kitref`` repeats the comparison and fails when the
written library disagrees with the verdicts: an arc that misses and is
written, an arc that passes and is left out or written with other tables,
an arc left out without its row in ``signoff/pending``, or a row that
stands for an arc that now passes. It runs in CI at
``ss_ss_100C_1v60_1v65`` and prints its report. As the ``kitref`` bench of
both signoff configurations it prints the count of written arcs that miss,
and the ``kit_median`` row holds it to zero at every shipped corner.
Each arc's report names its worst class, the one with the largest median
error.

Corners compared
----------------

The kit ships 21 gpiov2 Liberty files. The combined library sets every
device to one process corner, so it reproduces the 11 whose two halves are
equal and none of the ten mixed ones (ff_ss and ss_ff), which stand in
``signoff/pending`` by name as not simulated. Of the 11, two are the kit's
``_nointpwr`` copies of ``ss_ss_n40C_1v60_1v65`` and
``ff_ff_n40C_1v95_5v50``. ``bin/kopje check twins gpiov2`` compares every
timing group of the two files, table by table and number by number as
written (``kopje::kitref::twin_differences``). The 249 tables at
``ss_ss_n40C_1v60_1v65`` and the 241 at ``ff_ff_n40C_1v95_5v50`` that both
files hold are equal, and each ``_nointpwr`` file lacks the same two
single-value checks of its twin (``non_seq_hold_falling`` of ENABLE_VDDIO
from ENABLE_H and ``non_seq_hold_rising`` of ENABLE_H from ENABLE_VDDIO).
The OUT-to-PAD tables are equal, so each twin is compared once, at its base
corner, and that leaves nine operating points. Each takes its supplies and
temperature from its own file. ``ss_ss_100C_1v60_1v65`` is compared in CI
on its committed grid, and the release run compares the other eight on the
release grid to 100 pF.

Results
-------

The figures below come from ``bin/kopje liberty gpiov2 CORNER strong_fast``
on the committed grid at ``ss_ss_100C_1v60_1v65`` (as ``kopje views`` runs
it in CI) and on the release grid at the other corners, on the reduced
extraction, run on 2026-12-21. The CI corner and the first three release
corners (``tt_tt_025C_1v80_3v30``, ``ss_ss_100C_1v60_3v00`` and
``ff_ff_n40C_1v95_5v50``) come from the release run of the transient
playback work, and the five corners added since from runs of the commits
that add them. The later changes to the flow (the shunt for decks that fail
their first step, the larger count of refinement points and the slew axis
that reaches the kit's) give the earlier corners the same tables, because
none of their decks failed that way, needed more than eight points or met
a kit axis past 1.5 ns. The schematic row comes from ``bin/kopje liberty
gpiov2 ss_ss_100C_1v60_1v65 strong_fast refine schematic``. ``bin/kopje
check kitref gpiov2 CORNER`` wrote every report again with the commit that
adds this table, ``build/reports/gpiov2/kitref_CORNER.txt``, each with a
histogram per class. Each cell gives the median of the
magnitudes, with the worst signed error in parentheses. The two
``_nointpwr`` corners are compared once, at their twins.

.. list-table:: OUT to PAD, strong push-pull fast mode
   :header-rows: 1

   * - Corner
     - Points a class
     - cell_rise
     - rise_transition
     - cell_fall
     - fall_transition
     - Verdict
   * - ss_ss_100C_1v60_1v65
     - 24
     - 1.89% (-7.54%)
     - 12.30% (-18.99%)
     - 2.23% (-3.65%)
     - 6.85% (-14.06%)
     - left out
   * - ss_ss_n40C_1v60_1v65
     - 30
     - 1.28% (-12.79%)
     - 13.72% (-21.42%)
     - 1.53% (-8.85%)
     - 12.48% (-21.57%)
     - left out
   * - ss_ss_n40C_1v60_1v65_nointpwr
     - 30
     - the twin's
     - the twin's
     - the twin's
     - the twin's
     - tables equal to ss_ss_n40C_1v60_1v65's, compared once there
   * - ss_ss_100C_1v40_1v65
     - 30
     - 3.46% (-11.05%)
     - 15.20% (-19.00%)
     - 2.58% (-5.92%)
     - 6.20% (-14.08%)
     - left out
   * - ss_ss_n40C_1v40_1v65
     - 30
     - 0.98% (-12.80%)
     - 13.72% (-21.43%)
     - 2.87% (-8.98%)
     - 12.48% (-21.57%)
     - left out
   * - ss_ss_n40C_1v35_1v65
     - 30
     - 1.07% (-12.63%)
     - 13.72% (-21.44%)
     - 3.16% (-9.05%)
     - 12.48% (-21.56%)
     - left out
   * - ss_ss_100C_1v60_3v00
     - 30
     - 7.15% (-7.59%)
     - 8.78% (-11.03%)
     - 2.91% (-4.27%)
     - 3.99% (-5.13%)
     - written
   * - tt_tt_025C_1v80_3v30
     - 30
     - 2.12% (+4.04%)
     - 2.61% (+8.89%)
     - 6.96% (+8.31%)
     - 14.47% (+15.00%)
     - left out
   * - ff_ff_100C_1v95_5v50
     - 30
     - 5.85% (+10.96%)
     - 15.98% (+27.69%)
     - 14.94% (+16.09%)
     - 25.38% (+32.24%)
     - left out
   * - ff_ff_n40C_1v95_5v50
     - 30
     - 6.08% (+13.06%)
     - 23.34% (+41.29%)
     - 12.48% (+14.50%)
     - 18.76% (+31.60%)
     - left out
   * - ff_ff_n40C_1v95_5v50_nointpwr
     - 30
     - the twin's
     - the twin's
     - the twin's
     - the twin's
     - tables equal to ff_ff_n40C_1v95_5v50's, compared once there

.. list-table:: The second opinion, not gated
   :header-rows: 1

   * - Corner, netlist
     - Points a class
     - cell_rise
     - rise_transition
     - cell_fall
     - fall_transition
   * - ss_ss_100C_1v60_1v65, schematic
     - 24
     - 41.9% (-44.8%)
     - 58.3% (-72.4%)
     - 47.8% (-52.5%)
     - 49.9% (-73.2%)

So of the nine operating points only ``ss_ss_100C_1v60_3v00`` writes the
arc. Every signed median has the sign of its worst error except the fall
transition at ``ss_ss_100C_1v60_3v00`` (+1.9%) and the cell rise at
``ss_ss_n40C_1v60_1v65`` (+0.5%). Our grid starts at 0.1 ns
input transition and at the pad plus 0.01 pF or so, so the kit's 0.01 ns row
and its 0.01 pF column are not compared anywhere, nor its 89.19 pF and 550 pF
columns at ``ss_ss_100C_1v60_1v65`` (our CI grid ends at 20 pF) and its
550 pF column at the others (the release grid ends at 100 pF). At the
low-VCCD ss corners the slew axis reaches 5 ns (``doc/liberty.rst``), so
the kit's rows from 0.84 ns to 5 ns are compared there.

.. list-table:: Histogram at ss_ss_100C_1v60_1v65, extraction (points per bin)
   :header-rows: 1

   * - Error
     - cell_rise
     - rise_transition
     - cell_fall
     - fall_transition
   * - -20% to -17.5%
     - 0
     - 6
     - 0
     - 0
   * - -17.5% to -15%
     - 0
     - 6
     - 0
     - 0
   * - -15% to -12.5%
     - 0
     - 0
     - 0
     - 6
   * - -12.5% to -10%
     - 0
     - 0
     - 0
     - 6
   * - -10% to -7.5%
     - 3
     - 12
     - 0
     - 0
   * - -7.5% to -5%
     - 3
     - 0
     - 0
     - 0
   * - -5% to -2.5%
     - 0
     - 0
     - 10
     - 6
   * - -2.5% to 0%
     - 18
     - 0
     - 14
     - 0
   * - 0% to +2.5%
     - 0
     - 0
     - 0
     - 6

Where the rise transition at low VDDIO is short
-----------------------------------------------

At ``ss_ss_100C_1v60_1v65`` our rise transitions run 9% to 19% short of
the kit's, more at heavy loads, while the delays agree within 1% to 8%. We
looked for the cause before changing anything, with probe runs of the
project's OUT-to-PAD deck (``kopje::arcs::arc_deck``, OUT transition
0.51 ns, loads outside the pad) on the reduced extraction and on variants
of it, on 2026-12-21. The probe scripts are not part of the product.

.. list-table:: Probe runs at ss_ss_100C_1v60_1v65, rise and fall transition (ns)
   :header-rows: 1

   * - Netlist
     - 0.38 pF outside
     - 14.46 pF outside
     - 89.19 pF outside
     - 550 pF outside
   * - kit table
     - 3.823 / 3.897
     - 9.015 / 7.871
     - 27.835 / 25.600
     - 171.26 / 56.90
   * - reduced extraction
     - 3.463 / 3.539
     - 7.209 / 7.510
     - 23.536 / 24.088
     - 142.59 / 53.15
   * - Magic R-C extraction, whole pad
     - 5.067 / 4.703
     - 7.578 / 8.678
     -
     -
   * - the same, every resistor shorted
     - 4.469 / 4.392
     - 7.559 / 8.387
     -
     -
   * - reduced, pullup fingers m x 0.81
     - 3.958 / 3.489
     - 7.299 / 7.509
     - 28.412 / 24.092
     - 174.92 / 53.17

Resistance is not the cause at heavy loads. Magic's resistance extraction
(``extresist`` after ``extract all``, 53,861 resistors) against the same
netlist with every resistor shorted adds 0.3% to the rise transition at
14.46 pF and 13% at 0.38 pF, so the wiring and gate resistance that the
capacitance-only extraction leaves out slows light-load edges (rise and
fall) and leaves the heavy-load rise alone. At DC the VDDIO and PAD metal
takes 1% to 3% off the pullup current. The R-C netlist itself is not
usable as it stands: Magic 8.3.629 crashes on the kit's metal link
resistors (they were read as plain metal in a copy of the tech file), its
sub-node capacitance comes to 15.4 pF against 6.4 pF in the C-only
extraction, and one transient costs about seven times the reduced one.

The heavy-load rise is limited by the pullup's current. Between 89 and
550 pF outside the kit's slope is 0.311 ns/pF against our 0.258, so its
pullup gives about 19% less current, and scaling the pullup fingers by 0.81
matches the kit within 2.1% at both loads. Up to about 15 pF the rise is
set by the pre-driver instead: PU_H_N[3:2] start to fall about 14 ns after
OUT at every load and are still falling while PAD crosses 20% to 80%, so
the same scaling moves the rise transition by only 1% to 3% there. The
kit's pre-driver must be slower than ours in that range.

How the kit measured does not explain it. Its thresholds (50%, 20% and
80%) and slew derate (1.0) are ours, its transitions do not move with input
transition or with VCCD (9.015 ns at 14.46 pF with VCCD at 1.40 V and
1.60 V), and no other mode's table of the kit matches ours better. A
resistive load fixture is ruled out, because the fall transitions agree at
heavy loads. The LOD stress that our extraction lacks makes the pullup
stronger, not weaker (``doc/pullup.rst``). The kit's tables were most
likely made from another netlist or model set, which we cannot check, so
the netlist is not changed and the arc stays out of the written library at
this corner. At the higher VDDIO of the release corners the errors change
sign: at ``tt_tt_025C_1v80_3v30`` our fall transitions are 14.5% slower
than the kit's in median, and at ``ff_ff_n40C_1v95_5v50`` our transitions
are slower by 19% to 23% and the fall delays by 12.5%. The next section
follows the errors over all nine operating points.

What the nine operating points show
-----------------------------------

The misses follow VDDIO. At 1.65 V (five ss corners, -40 C and 100 C, VCCD
1.35 V to 1.60 V) our transitions are shorter than the kit's at every
corner, by 12% to 15% in median on the rise and 6% to 13% on the fall,
while the delays agree within 3.5%. At 3.0 V and 3.3 V the signs are
mixed: at ss our rises and rise delays are still short (8.78% and 7.15%), and
at tt our falls are long (14.5%). At 5.5 V our edges are slower than the
kit's in every class. One figure
per corner explains most of it, measured the way the rise at
``ss_ss_100C_1v60_1v65`` was: between the kit's two heaviest loads (about
89 pF and 550 pF outside the pad) a transition grows as load over driver
current, so our slope over the kit's is the kit's driver current over ours.
``bin/kopje check kitslope gpiov2 CORNER`` runs our netlist at those two
loads, both edges, at the kit's input transition nearest the middle of ours
(0.51 ns, or 1.67 ns at the low-VCCD ss corners), and compares the slopes
with the kit's own table (``build/reports/gpiov2/kitslope_CORNER.txt``).

.. list-table:: Signed median errors and the kit's driver current over ours
   :header-rows: 1

   * - Corner
     - VDDIO (V)
     - Temp (C)
     - VCCD (V)
     - rise_transition
     - fall_transition
     - Pullup current
     - Pulldown current
   * - ss_ss_100C_1v60_1v65
     - 1.65
     - 100
     - 1.60
     - -12.30%
     - -6.85%
     - 0.830
     - 0.929
   * - ss_ss_n40C_1v60_1v65
     - 1.65
     - -40
     - 1.60
     - -13.72%
     - -12.48%
     - 0.799
     - 0.943
   * - ss_ss_100C_1v40_1v65
     - 1.65
     - 100
     - 1.40
     - -15.20%
     - -6.20%
     - 0.829
     - 0.927
   * - ss_ss_n40C_1v40_1v65
     - 1.65
     - -40
     - 1.40
     - -13.72%
     - -12.48%
     - 0.799
     - 0.946
   * - ss_ss_n40C_1v35_1v65
     - 1.65
     - -40
     - 1.35
     - -13.72%
     - -12.48%
     - 0.798
     - 0.944
   * - ss_ss_100C_1v60_3v00
     - 3.00
     - 100
     - 1.60
     - -8.78%
     - +1.87%
     - 0.910
     - 0.950
   * - tt_tt_025C_1v80_3v30
     - 3.30
     - 25
     - 1.80
     - +2.48%
     - +14.47%
     - 0.965
     - 0.953
   * - ff_ff_100C_1v95_5v50
     - 5.50
     - 100
     - 1.95
     - +15.98%
     - +25.38%
     - 1.072
     - 0.958
   * - ff_ff_n40C_1v95_5v50
     - 5.50
     - -40
     - 1.95
     - +23.34%
     - +18.76%
     - 1.055
     - 0.927

The kit's pulldown gives 4% to 7% less current than ours at heavy loads at
every corner, whatever the supply. Its pullup gives 17% to 20% less at
1.65 V, 9% less at 3.0 V, 3.5% less at 3.3 V and 5% to 7% more at 5.5 V, so
the pullup's difference grows with VDDIO, which is also the pullup's gate
drive. That is what turns our heavy-load rise from short at 1.65 V (-20% to
-21% at 15.7 pF and 90 pF at ``ss_ss_n40C_1v60_1v65``) to close at 5.5 V
(+3% to +5% at the same loads at ``ff_ff_n40C_1v95_5v50``). At 5.5 V the
rise misses at light loads instead (at ``ff_ff_n40C_1v95_5v50`` +23% at the
kit's first load, 1.11 pF, and +41% at 3.39 pF, at every input transition
from 0.26 ns to 1.5 ns), where the pre-driver and the first stages set the
edge. A wiring resistance left out of our
extraction would make ours faster there, not slower, so the light-load miss
at 5.5 V has another cause, which we have not found.

Temperature moves the transition medians by a few points without changing
their sign.
At 1.65 V and VCCD 1.60 V the cold corner misses by more (rise 13.7% against
12.3%, fall 12.5% against 6.9%), and at 5.5 V the cold corner has the larger
rise error (23.3% against 16.0%) and the hot one the larger fall error
(25.4% against 18.8%). VCCD moves little. At -40 C and 1.65 V the three
corners from VCCD 1.35 V to 1.60 V have the same transition medians (13.7%
and 12.5%), and their delays differ by under two points. At 100 C, VCCD
1.40 V against 1.60 V adds three points to the rise error (15.2% against
12.3%) and moves the others by under two.
Process cannot be told apart from VDDIO in the kit's set, because the kit
ships tt only at 3.3 V and ff only at 5.5 V, with no two of ss, tt and ff at
one supply.

For this section we ran ``bin/kopje check kitslope`` at every operating
point, two transients each, on 2026-12-21. We did not run the pre-driver
probes of the section above at the new corners, nor scale our pullup to the
kit's current at any corner but ``ss_ss_100C_1v60_1v65``, nor sweep
temperature or VDDIO between the kit's corners. The mixed corners were not
simulated.

The release run
---------------

``signoff/release.toml`` holds the OUT-to-PAD view at eleven corners (the
1v8 family's three and eight more shipped ones), the kit comparison at the
nine shipped operating points (the ``kitref`` bench and its ``kit_median``
row), the 1v8 family's IBIS file with its clamp-DC, endpoint and transient
playback checks, the reduction comparison and eight planted faults. We
built its views with ``bin/kopje liberty`` and the checks that ``make
release`` runs, corner by corner, kept the IBIS file and the schematic's
view of the earlier release run, and ran ``signoff run
signoff/release.toml`` whole on commit ``93e11e6`` and again on
``7e0d623``, after adding the ``tool:`` rows of the arcs items at the 1v8
typ and max corners, both on 2026-12-21 on six cores. ``make release`` as a
whole was not run. The second signoff run took 22 min 3 s and ended
``SIGNOFF FAIL``, because two checks err while the IBIS file is not
written. We ran it without ``--release``, which passes only with
``signoff/pending`` empty.

.. list-table:: The release run of signoff
   :header-rows: 1

   * - Check
     - Verdict
     - What it judged
   * - liberty
     - pass, 77 items
     - the eleven libraries read by OpenSTA and Yosys, their conditions and
       pins
   * - rebuilt
     - error, 14 of 15 items
     - the committed Liberty samples at ``ss_ss_100C_1v60_1v65`` and at the
       1v8 family's typ and max corners and the ten committed grids pass;
       the IBIS file is not written in the release run, because the typ
       column's transient playback misses (``doc/playback.rst``)
   * - spec
     - error, 9 of 11 rows
     - ``kit_median`` 0 at each of the nine shipped operating points, the
       playback rows 0, the reduction rows as before; ``clamp_dc`` and
       ``endpoint`` give no value without the IBIS file
   * - faults
     - open, 2 of 8 items
     - ``kit_gate_delays_only`` caught by ``kit_median`` (1 written arc
       that misses) and ``playback_crossings_only`` by
       ``playback_transition``; the six clamp-DC and endpoint faults catch
       nothing without the IBIS file (``release:faults:*``)
   * - logic
     - open, 11 items
     - the disabled pad read as driven at every corner, a ``tool:`` row
   * - arcs
     - open, 31 of 46 items
     - the OUT-to-PAD items at the three corners where the arc is written,
       ``ss_ss_100C_1v60_3v00``, ``tt_tt_025C_1v80_1v80`` and
       ``ff_ff_n40C_1v95_1v95``; 15 are 5.6% to 12.6% apart because signoff
       puts the whole load index outside the pad, ``tool:`` rows (the first
       run failed here, before the rows at the 1v8 corners were added)
   * - reference
     - not applicable
     - signoff compares standard cells only, so the kit comparison is ours

Looked up at the load plus PAD's written capacitance, our tables are
within 2.9% of signoff's ngspice at every arcs item that failed at the two
1v8 corners, so the convention explains those items. Our own checks stand
in at every release corner, each run on 2026-12-21:

.. list-table:: Lookup and three-state checks at the release corners
   :header-rows: 1

   * - Corner
     - Lookup, worst of 5% or 2 ps
     - Disabled pad's capacitance by charging time, against the written
   * - tt_tt_025C_1v80_1v80
     - 1.66%
     - -2.74%
   * - ff_ff_n40C_1v95_1v95
     - 1.97%
     - -1.17%
   * - tt_tt_025C_1v80_3v30
     - 1.33%
     - +2.24%
   * - ss_ss_100C_1v60_3v00
     - 1.38%
     - +2.57%
   * - ff_ff_n40C_1v95_5v50
     - 1.92%
     - +1.75%
   * - ss_ss_n40C_1v60_1v65
     - 1.35%
     - -1.23%
   * - ss_ss_100C_1v40_1v65
     - 1.84%
     - -0.56%
   * - ss_ss_n40C_1v35_1v65
     - 1.36%
     - -1.23%
   * - ss_ss_n40C_1v40_1v65
     - 1.36%
     - -1.22%
   * - ff_ff_100C_1v95_5v50
     - 1.98%
     - +2.04%

Every three-state step passed at every corner. The lookup check reads the
characterised view, so it also judges the corners where the arc is left
out of the written library.
