CI budget
=========

``.ci/run`` must end within 60 minutes on a two-core machine. The figures
below come from one run of ``.ci/run`` on a fresh clone of commit
``8f2996c`` (the switch to the reduced extraction), with ``HOME`` an empty
folder and the run held to two cores by ``taskset -c 0,1``, on 2026-12-20.
The build folder and the ngspice cache started empty, so every deck ran. The
step times are the ones ``.ci/run`` prints, and the whole run took 32 min
27 s.

.. list-table::
   :header-rows: 1

   * - Step
     - What ran
     - Time
     - Plan
   * - install
     - apt packages, already present
     - 5 s
     -
   * - ``make check``
     - 548 unit tests; the pool, extraction and threestate files run tiny
       ngspice decks and Magic on a one-transistor cell
     - 14 s
     - 1 min
   * - ``make views``
     - the schematic netlist, Magic's extraction (24 s) and its two
       prepared netlists, the corner table, 3 pin-capacitance decks and
       7 OUT-to-PAD decks on the committed grid (each with 3 slews, rise and
       fall in one transient); 1,121 s of ngspice on the two workers
     - 10 min 11 s
     - 2 min extraction, 6 min Liberty
   * - ``kopje check lookup``
     - 6 decks of one transient each, and 6 OpenSTA runs
     - 2 min 45 s
     - 3 min with the three-state check
   * - ``kopje check threestate``
     - 1 deck of one 480 ns transient
     - 1 min 47 s
     -
   * - ``kopje check extraction``
     - PAD's capacitance on the reduced and on the full extraction
       (28 s and 76 s); since then the reduced deck is the Liberty run's
       own and comes from the cache
     - 1 min 18 s
     -
   * - ``signoff run signoff/ci.toml``
     - liberty, logic (161 s), arcs (966 s of checking, 10 items)
     - 16 min 7 s
     - 18 min
   * - Total
     -
     - 32 min 27 s
     - 55 min in the plan for all parts

The reduced extraction keeps the schematic's cost, so the Liberty decks take
about what they took on the schematic (104 s to 163 s a deck against 81 s
on average before, the larger figures at the heavy loads, whose windows are
longer), and the committed grid needs 7 decks where the refinement needed
14. No ngspice session comes near signoff's 30-minute limit (the longest
in this run was 163 s), so the signoff configurations set no ``patience``.

Work not yet built adds to this figure: the plan puts the I-V tables,
waveforms, C_comp, playback, kit comparison, timed path and planted
faults at about 25 minutes more, which would pass the 50-minute mark. The
part that takes the run past 50 minutes moves work to
``signoff/release.toml`` first, in the order the plan gives.

The release run (``make release``) adds the grid refinement (14 OUT-to-PAD
decks) and the reduction comparison (8 delay decks and 2 capacitance decks,
of which the full extraction's take 107 s to 128 s each).
