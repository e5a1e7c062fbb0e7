CI budget
=========

``.ci/run`` must end within 60 minutes on a two-core machine. The figures
below come from one run of ``.ci/run`` on a fresh clone of commit
``b3b1149``, with ``HOME`` empty and the run held to two cores by
``taskset -c 0,1``, on 2026-12-20. The build folder and the ngspice cache
started empty, so every deck ran. The step times are the ones ``.ci/run``
prints.

.. list-table::
   :header-rows: 1

   * - Step
     - What ran
     - Time
     - Plan
   * - install
     - apt packages, already present
     - 0 s
     -
   * - ``make check``
     - 347 unit tests; two files run tiny ngspice decks
     - 7 s
     - 1 min
   * - ``make views``
     - netlist and corners, 2 pin-capacitance decks, 21 OUT-to-PAD decks
       (9 load points of the grid and 12 midpoints of the refinement, each
       with 3 slews, rise and fall in one transient)
     - 13 min 28 s
     - 8 min
   * - ``kopje check lookup``
     - 2 decks, each one transient, and 2 OpenSTA runs
     - 41 s
     -
   * - ``kopje check threestate``
     - 1 deck of one 480 ns transient
     - 1 min 38 s
     -
   * - ``signoff run signoff/ci.toml``
     - liberty, logic (127 s), arcs (698 s, 10 items)
     - 11 min 39 s
     - 20 min
   * - Total
     -
     - 27 min 36 s
     - 60 min

The 21 delay decks took 1,705 s of ngspice time on the two workers. The
load-axis refinement costs most of ``make views``: it runs three rounds of
midpoints after the first grid, and the light loads needed six added points.
The later parts (I-V tables, waveforms, playback and planted faults) add
about 21 minutes in the plan's estimate, which leaves the total under the
60 minutes. A part that pushes it past 50 minutes must first move work to
``signoff/release.toml``.
