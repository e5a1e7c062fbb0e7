CI budget
=========

``.ci/run`` must end within 60 minutes on a two-core machine, and a part
that would take it past 50 minutes moves work to ``signoff/release.toml``
first. The figures below come from one run of ``.ci/run`` on a fresh clone
of commit ``2b23026`` (the waveforms, [Ramp], C_comp and the endpoint
check), with ``HOME`` an empty folder and the run held to two cores by
``taskset -c 0,1``, on 2026-12-21. The build folder and the ngspice cache
started empty, so every deck ran. The step times are the ones ``.ci/run``
prints, and the whole run took 37 min 28 s.

.. list-table::
   :header-rows: 1

   * - Step
     - What ran
     - Time
     - Plan
   * - install
     - apt packages (already present), and the test-only virtual
       environment with the independent IBIS parser
     - 20 s
     -
   * - ``make check``
     - 1078 unit tests; the pool, extraction, threestate and playback files
       run small ngspice decks and Magic on a one-transistor cell
     - 42 s
     - 1 min
   * - ``make views``
     - the schematic netlist, Magic's extraction and its two prepared
       netlists, the corner table, the three I-V decks of the 1v8 family
       (312 s at ss, 394 s at tt, 282 s at ff), 12 waveform decks (40 s to
       162 s each, 870 s in all), 3 C_comp decks (66 s to 74 s),
       3 pin-capacitance decks, 7 OUT-to-PAD decks on the committed grid
       (89 s to 137 s each), the kit comparison's index run (51 s),
       2 trip-point decks (90 s, 105 s) and the loaded pulldown point
     - 28 min 47 s
     - 2 min extraction, 6 min Liberty, 1 min kit comparison, 4 min I-V,
       11 min for the waveforms, C_comp and thresholds
   * - ``kopje check lookup``
     - 6 decks of one transient each, and 6 OpenSTA runs
     - 2 min 5 s
     - 3 min with the three-state check
   * - ``kopje check kitref``
     - the comparison, its index run from the cache
     - 2 s
     -
   * - ``kopje check threestate``
     - 1 deck of one 480 ns transient
     - 1 min 56 s
     -
   * - ``kopje check extraction``
     - PAD's capacitance on the full extraction; the reduced deck comes
       from the cache
     - 57 s
     -
   * - ``kopje check loaded``
     - the loaded pulldown point and the I-V decks, all from the cache
     - 3 s
     -
   * - ``kopje check endpoint``
     - 36 comparisons on the written file, no simulation
     - 3 s
     -
   * - independent IBIS reader
     - ecdtools reads the written file and agrees on 2,484 figures
     - 1 s
     -
   * - ``signoff run signoff/ci.toml``
     - liberty, logic (63 s), arcs (the pin capacitances only), the
       ``clampdc``, ``kitref`` and ``endpoint`` benches and the seven
       planted faults (78 s), side by side
     - 2 min 34 s
     - 18 min with the faults, 1 min for the clamp-DC playback
   * - Total
     -
     - 37 min 28 s
     - 55 min in the plan for all parts

The run is 8 min 50 s longer than the last timed one (28 min 38 s on
commit ``38b7c94``). Nearly all of it is the 15 new decks of ``make
views``, 1,080 s of ngspice on two workers. The endpoint check and its
three faults add under a minute to signoff (the spec and faults checks took
74 s and 78 s, against 57 s and 41 s in a clean-clone run of commit
``04ec50b``), because the faults rebuild the
IBIS file from the cache and the check reads it without simulating.
The falling edge into the fixture to VDDIO is the longest waveform run
(107 s to 162 s), because it needs a 200 ns window (``doc/ibis.rst``).
Starting that edge at 200 ns rather than at 50 ns and doubling saved two
rounds of reruns, in which one worker would have stood idle.

``make views`` submits the I-V decks first and the waveform and C_comp
decks next, all before the Liberty runs, so both workers stay busy: the
pool runs them in that order, and the Liberty decks fill the workers as
they come free. The I-V decks are the largest single runs. A DC sweep of
the extraction needs gmin stepping at most points, and at tt the transient
operating point at every point, so the sweeps are slow ramps of 100 us each
way with samples at most 100 ns apart (``doc/ibis.rst``). No ngspice
session comes near signoff's 30-minute limit (the longest in this run was
394 s), so the signoff configurations set no ``patience``.

The run is 12 min 32 s under the 50-minute mark, so no work moved to
``signoff/release.toml`` this time. The parts still to come (the transient
playback, the timed output path and the Yosys mapping) and the return of
the OUT-to-PAD arc will pass it. The plan's order for moving work out is
the planted faults first, keeping one for each check in CI, and then the
max corner of the IBIS family. The max corner's waveform, C_comp and I-V
decks cost 642 s of ngspice here, about 5 minutes on two workers.

The release run (``make release``) adds the grid refinement (14 OUT-to-PAD
decks), the OUT-to-PAD views at three more shipped corners on a grid to
100 pF (10 load points each, 3 to 4 minutes a deck), their lookup and
three-state checks, the schematic's view, and the reduction comparison (8
delay decks and 2 capacitance decks, of which the full extraction's take
107 s to 128 s each). Its signoff run on commit ``38b7c94`` took 17 min 17 s
on six cores (``doc/kitref.rst``); it was not run again for this part.
