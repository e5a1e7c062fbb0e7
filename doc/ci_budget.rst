CI budget
=========

``.ci/run`` must end within 60 minutes on a two-core machine, and a part
that would take it past 50 minutes moves work to ``signoff/release.toml``
first. The figures below come from one run of ``.ci/run`` on a fresh clone
of commit ``38b7c94`` (the kit comparison), with ``HOME`` an empty folder
and the run held to two cores by ``taskset -c 0,1``, on 2026-12-21. The
build folder and the ngspice cache started empty, so every deck ran. The
step times are the ones ``.ci/run`` prints, and the whole run took
28 min 38 s.

.. list-table::
   :header-rows: 1

   * - Step
     - What ran
     - Time
     - Plan
   * - install
     - apt packages (already present), and the test-only virtual
       environment with the independent IBIS parser
     - 13 s
     -
   * - ``make check``
     - 857 unit tests; the pool, extraction, threestate and playback files
       run small ngspice decks and Magic on a one-transistor cell
     - 27 s
     - 1 min
   * - ``make views``
     - the schematic netlist, Magic's extraction and its two prepared
       netlists, the corner table, the three I-V decks of the 1v8 family
       (299 s at ss, 391 s at tt, 314 s at ff), 3 pin-capacitance decks,
       7 OUT-to-PAD decks on the committed grid (96 s to 136 s each), the
       kit comparison's index run (41 s), 2 trip-point decks (84 s, 99 s)
       and the loaded pulldown point
     - 19 min 35 s
     - 2 min extraction, 6 min Liberty, 1 min kit comparison, 4 min I-V,
       part of 11 min for the thresholds
   * - ``kopje check lookup``
     - 6 decks of one transient each, and 6 OpenSTA runs
     - 2 min 47 s
     - 3 min with the three-state check
   * - ``kopje check kitref``
     - the comparison, its index run from the cache
     - 1 s
     -
   * - ``kopje check threestate``
     - 1 deck of one 480 ns transient
     - 1 min 37 s
     -
   * - ``kopje check extraction``
     - PAD's capacitance on the full extraction; the reduced deck comes
       from the cache
     - 1 min 12 s
     -
   * - ``kopje check loaded``
     - the loaded pulldown point and the I-V decks, all from the cache
     - 4 s
     -
   * - independent IBIS reader
     - ecdtools reads the written file and agrees on 1,380 figures
     - 1 s
     -
   * - ``signoff run signoff/ci.toml``
     - liberty, logic (79 s), arcs (91 s, the pin capacitances only), the
       ``clampdc`` and ``kitref`` benches (88 s) and the four planted faults
       (69 s), side by side
     - 2 min 41 s
     - 18 min with the faults, 1 min for the clamp-DC playback
   * - Total
     -
     - 28 min 38 s
     - 55 min in the plan for all parts

The run is 17 minutes shorter than the last timed one (45 min 41 s on
commit ``6f98990``), although the kit comparison added a deck, a check and
a fault. The kit comparison leaves the OUT-to-PAD arc out of the written
library at ``ss_ss_100C_1v60_1v65`` (``doc/kitref.rst``), so signoff's arcs
check no longer reruns its ten delay and slew items (921 s before) and its
logic check steps faster. When the arc passes and is written again, those
items come back, and the run will be near 45 minutes.

``make views`` submits the I-V decks before the Liberty runs, so both
workers stay busy: the pool runs them first, and the Liberty decks fill the
worker that the third I-V deck leaves free. The I-V decks are the largest
single runs. A DC sweep of the extraction needs gmin stepping at most
points, and at tt the transient operating point at every point, so the
sweeps are slow ramps of 100 us each way with samples at most 100 ns apart
(``doc/ibis.rst``). Doubling the largest step from 50 ns to 100 ns took
each deck from 518 s to 629 s down to 358 s to 459 s, both times with the
three decks running beside other work on this machine.
No ngspice session comes near signoff's 30-minute limit (the longest in
this run was 391 s), so the signoff configurations set no ``patience``.

Since this run, the clamp-DC playback deck no longer loads the combined
model library (it holds no transistors), which took its run from about 12 s
to under 5 s a corner; nothing was added to CI.

The run is 21 min 22 s under the 50-minute mark, so no work moved to
``signoff/release.toml`` this time. The parts still to come (waveforms,
C_comp, the transient playback, the timed output path and the Yosys
mapping) and the return of the OUT-to-PAD arc will pass it. The plan's order for moving work out is
the planted faults first, keeping one for each check in CI, and then the
max corner of the IBIS family. The clamp-DC playback at every family corner
and its three faults together cost about 2 minutes here.

The release run (``make release``) adds the grid refinement (14 OUT-to-PAD
decks), the OUT-to-PAD views at three more shipped corners on a grid to
100 pF (10 load points each, 3 to 4 minutes a deck), their lookup and
three-state checks, the schematic's view, and the reduction comparison (8
delay decks and 2 capacitance decks, of which the full extraction's take
107 s to 128 s each). Its signoff run took 17 min 17 s on six cores
(``doc/kitref.rst``).
