Benchmark of one corner
=======================

This benchmark times the timing characterisation of sg13g2_dfrbp_1 at the nominal corner (mos_tt, 1.20 V, 25 C), from an empty cache, so that the project's budget rests on its own figures. It was run as ``occornernoise --corner nominal`` at commit d54a595 on 2026-12-20 at 19:07 UTC, on the 8-core development machine with two ngspice workers and nothing else running, under ``/usr/bin/time -v``.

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
     - 426 s
   * - CPU time of the whole run
     - 786 s user, 8 s system
   * - Sum of ngspice's own elapsed times
     - 794 s, 5.6 s a deck on average

The cost of a deck is set by its load, because the maximum step is a sixth of a rough output transition, and small loads switch fast. Decks at 1 fF cost about three times those at 39 fF.

.. list-table::
   :header-rows: 1

   * - Load (pF)
     - Decks
     - Mean ngspice time (s)
   * - 0.001
     - 7
     - 12.5
   * - 0.0024 to 0.0066 (added by refinement, with centres and probes)
     - 38
     - 7.6
   * - 0.0094 to 0.0178
     - 25
     - 4.7
   * - 0.0234 to 0.108
     - 52
     - 3.6
   * - 0.144 to 0.3
     - 26
     - 5.0

Budget for CI
-------------

Five corners cost about five times this run, so with two workers the characterisation of sg13g2_dfrbp_1 takes about half an hour. An earlier five-corner run of commit 763ae92, whose decks used a step of an eighth of the output transition and two probes for each missed cell, took 36 minutes and 24 seconds for 744 decks. The CI log prints the time of every stage of each run, and that log, not this page, is the measure for the sample: CI characterises the whole of sg13g2_dfrbp_1 at all five corners, and leaves nothing to a fuller run.
