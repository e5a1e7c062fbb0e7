CI budget
=========

``.ci/run`` must end within 60 minutes on a two-core machine, and a part
that would take it past 50 minutes moves work to ``signoff/release.toml``
first. The figures below come from one run of ``.ci/run`` on a fresh clone
of commit ``7decabe`` (the transient playback), with ``HOME`` an empty
folder and the run held to two cores by ``taskset -c 0,1``, on 2026-12-21.
The build folder and the ngspice cache started empty, so every deck ran.
The step times are the ones ``.ci/run`` prints, and the whole run took
38 min 48 s.

.. list-table::
   :header-rows: 1

   * - Step
     - What ran
     - Time
     - Plan
   * - install
     - apt packages (already present), and the test-only virtual
       environment with the independent IBIS parser
     - 11 s
     -
   * - ``make check``
     - 1201 unit tests; the pool, extraction, threestate and playback files
       run small ngspice decks and Magic on a one-transistor cell
     - 23 s
     - 1 min
   * - ``make views``
     - the schematic netlist, Magic's extraction and its two prepared
       netlists, the corner table, the three I-V decks of the 1v8 family (243 s to 317 s),
       12 waveform decks (33 s to 142 s each), 3 C_comp decks (53 s to
       63 s), 3 pin-capacitance decks, 7 OUT-to-PAD decks on the committed
       grid (94 s to 121 s each), the kit comparison's index run, 2
       trip-point decks, the loaded pulldown point, and the transient
       playback at ss_ss_100C_1v60_1v65 (3 transistor decks of 130 s,
       130 s and 195 s, 3 model decks of about a second, and the IBIS file
       written a second time)
     - 30 min 36 s
     - 2 min extraction, 6 min Liberty, 1 min kit comparison, 4 min I-V,
       11 min for the waveforms, C_comp and thresholds, 4 min for the
       transient playback
   * - ``kopje check lookup``
     - 6 decks of one transient each, and 6 OpenSTA runs
     - 2 min 25 s
     - 3 min with the three-state check
   * - ``kopje check kitref``
     - the comparison, its index run from the cache
     - 2 s
     -
   * - ``kopje check threestate``
     - 1 deck of one 480 ns transient
     - 1 min 24 s
     -
   * - ``kopje check extraction``
     - PAD's capacitance on the full extraction; the reduced deck comes
       from the cache
     - 50 s
     -
   * - ``kopje check loaded``
     - the loaded pulldown point and the I-V decks, all from the cache
     - 4 s
     -
   * - ``kopje check endpoint``
     - 24 comparisons on the written file (its min column's waveforms and
       [Ramp] are left out), no simulation
     - 1 s
     -
   * - independent IBIS reader
     - ecdtools reads the written file and agrees on 2,483 figures
     - under 1 s
     -
   * - ``signoff run signoff/ci.toml``
     - liberty, logic (67 s), arcs (the pin capacitances only), the
       ``clampdc``, ``kitref``, ``endpoint`` and ``playback`` benches (the
       playback's transistor decks from the cache) and the eight planted
       faults (90 s), side by side
     - 2 min 52 s
     - 18 min with the faults, 1 min for the clamp-DC playback
   * - Total
     -
     - 38 min 48 s
     - 55 min in the plan for all parts

The run is 1 min 20 s longer than the last timed one (37 min 28 s on
commit ``2b23026``), although the playback adds 455 s of ngspice. The
playback's transistor decks run after the IBIS file is written, at the end
of ``make views``, and the two workers shared them with the last waveform
and Liberty decks. The deck times of this run were also shorter than in
the last one (the waveform decks took 33 s to 142 s against 40 s to 162 s),
so part of the difference is the machine's and not the change's. The
playback bench and its fault add about 20 s to signoff, because the bench
finds its transistor decks in the cache and the fault rebuilds the IBIS
file from the cache and the recorded playback.

``make views`` submits the I-V decks first and the waveform and C_comp
decks next, all before the Liberty runs, so both workers stay busy: the
pool runs them in that order, and the Liberty decks fill the workers as
they come free. The I-V decks are the largest single runs. A DC sweep of
the extraction needs gmin stepping at most points, and at tt the transient
operating point at every point, so the sweeps are slow ramps of 100 us each
way with samples at most 100 ns apart (``doc/ibis.rst``). No ngspice
session comes near signoff's 30-minute limit (the longest in this run was
317 s), so the signoff configurations set no ``patience``.

The run is 11 min 12 s under the 50-minute mark, so no work moved to
``signoff/release.toml`` this time. The parts still to come (the timed
output path and the Yosys mapping) and the return of the OUT-to-PAD arc
will pass it. The plan's order for moving work out is
the planted faults first, keeping one for each check in CI, and then the
max corner of the IBIS family. The max corner's waveform, C_comp and I-V
decks cost 576 s of ngspice here, about 5 minutes on two workers.

The release run (``make release``) adds the grid refinement (14 OUT-to-PAD
decks), the OUT-to-PAD views on a grid to 100 pF at the 1v8 family's typ
and max corners and at eight shipped corners (11 to 15 load points each,
about 2 to 4 minutes a deck, with four input transitions at the low-VCCD
ss corners), their lookup and three-state checks, the twin comparison, the
schematic's view, and the reduction comparison (8 delay decks and 2
capacitance decks, of which the full extraction's take 107 s to 128 s
each). It plays back the IBIS file's typ and max columns first (6
transistor decks of about 4 minutes each). Its signoff run on commit
``7e0d623`` took 22 min 3 s on six cores, of which the arcs check took
1256 s for the three corners where the arc is written (``doc/kitref.rst``).
A new Liberty corner took about 30 to 45 minutes on two workers here, so the
release run wants more cores than CI.
