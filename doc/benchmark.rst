Benchmark of one corner
=======================

This benchmark times the timing characterisation of sg13g2_dfrbp_1 at the nominal corner (mos_tt, 1.20 V, 25 C), from an empty cache, so that the project's budget rests on its own figures. It was run as ``occornernoise --corner nominal`` on 2026-12-20 at 19:41 UTC, on the 8-core development machine with two ngspice workers, under ``/usr/bin/time -v``. The binary was built from the tree that was committed as 9875ddd. A second single-corner run of the fast corner ran beside it on other cores.

Result
------

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Decks (one slew and load each, two cell instances)
     - 142
   * - Final grid
     - 7 slews x 10 loads, after 4 rounds and 72 centre checks
   * - Wall time
     - 409 s
   * - CPU time of the whole run
     - 758 s user, 7 s system
   * - Sum of ngspice's own elapsed times
     - 764 s, 5.4 s a deck on average

The cost of a deck is set by its load, because the maximum step is an eighth of a rough output transition and small loads switch fast. A deck at 1 fF costs about four times one at 39 fF.

.. list-table::
   :header-rows: 1

   * - Load (pF)
     - Decks
     - Mean ngspice time (s)
   * - 0.001
     - 7
     - 15.5
   * - 0.0024 to 0.0066 (added by refinement, with centres and probes)
     - 38
     - 7.1
   * - 0.0094 to 0.0178
     - 25
     - 4.4
   * - 0.0234 to 0.108
     - 46
     - 3.5
   * - 0.144 to 0.3
     - 26
     - 4.5

The fast corner, run at the same time, also ended on a 7 x 10 grid of 142 decks, in 398 s.

Budget for CI
-------------

Five corners cost about five times this run, so with two workers the timing of sg13g2_dfrbp_1 takes about 35 minutes. With the thresholds, the build, the tests and signoff, the clean-clone CI run of commit 2b4745b took 3145 s (52 minutes) on the development machine: build 133 s, characterise 2642 s, tests 205 s and signoff 165 s. That leaves 8 minutes of CI's hour, so the timing decks must become cheaper before the immunity tables can join. CI characterises the whole of sg13g2_dfrbp_1 at all five corners and leaves nothing to a fuller run. The CI log prints the time of every stage of each run.

Thresholds
----------

The unity-slope thresholds add 17 DC sweeps of two instances at each corner for sg13g2_dfrbp_1, and their verification 17 transient ramps of one instance. In the clean-clone CI run of commit 2b4745b on 2026-12-21, from an empty cache, the sweeps took 177 s of ngspice analysis over the five corners and the ramps 155 s. That is under 3 minutes of wall time with two workers, and about 6 % of the characterise stage, which took 2642 s in all. Each corner's figures stand in the threshold section of ``build/report/report.md``. signoff's faults check, which rebuilds the project twice for the two threshold faults, took 126 s of the same run.
