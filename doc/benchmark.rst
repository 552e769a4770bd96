Benchmark of one corner
=======================

This benchmark sets the timing decks of sg13g2_dfrbp_1 that start every measured edge from its held state against the sequence decks of the first release, at the nominal corner (mos_tt, 1.20 V, 25 C). Both tools were run one after the other on the 8-core development machine as ``occornernoise --corner nominal``, each from an empty cache, with two ngspice workers and the same refinement bound (2 % or 1 ps at cell centres, at most 12 points an axis). ngspice was started through a wrapper that logged the user and system CPU time of every process, so that the timing decks are counted apart from the threshold sweeps and ramps, which the first release did not have. The whole run was also timed with ``/usr/bin/time -v``.

The sequence decks are those of commit a2ea7f1. The held-state decks are those of commit 781e7b0. The first pair ran the binary of 5988d2e, whose source differs from 781e7b0 only in documents, so its Liberty header names 5988d2e with uncommitted changes.

Result
------

.. list-table::
   :header-rows: 1

   * - Figure
     - a2ea7f1, first pair
     - 5988d2e, first pair
     - 781e7b0, second pair
     - a2ea7f1, second pair
   * - Run (UTC, 2026-12-21)
     - 08:11 to 08:20
     - 08:20 to 08:24
     - 08:25 to 08:29
     - 08:29 to 08:36
   * - Timing decks
     - 142
     - 246
     - 246
     - 142
   * - Capacitance decks
     - none (in the timing decks)
     - 6
     - 6
     - none (in the timing decks)
   * - Final grid
     - 7 x 10, 4 rounds
     - 7 x 9, 3 rounds
     - 7 x 9, 3 rounds
     - 7 x 10, 4 rounds
   * - Points simulated (grid, centres and probes)
     - 142
     - 123
     - 123
     - 142
   * - CPU of the timing and capacitance decks
     - 1048 s
     - 336 s
     - 309 s
     - 791 s
   * - CPU a deck
     - 7.38 s
     - 1.33 s
     - 1.22 s
     - 5.57 s
   * - CPU a final table point
     - 15.0 s
     - 5.3 s
     - 4.9 s
     - 11.3 s
   * - Wall time of the timing
     - 569 s
     - 174 s
     - 159 s
     - 429 s
   * - CPU of the whole run (user and system)
     - 1051 s
     - 412 s
     - 379 s
     - 793 s

The held-state decks took 32 % of the first release's CPU in the first pair and 39 % in the second. The sequence decks of a2ea7f1 cost 1048 s in one run and 791 s in the other on the same machine within half an hour, so the machine's own speed varied by a third over the session, and the held-state decks' 309 to 336 s varied less. The whole runs of the held-state decks also hold the 17 threshold sweeps and 17 verification ramps (65 to 70 s of CPU).

Where the time goes
-------------------

Each point takes two decks of four instances (CLK rise with D at 1 and at 0, RESET_B fall with CLK high and low). About half of each deck's CPU is ngspice's set-up, most of it the expansion of the kit's device subcircuits, which cost about 0.15 s for each cell instance on decks of two to eight instances. In the run of 781e7b0 the timing decks took 304 s by ngspice's own clock, 152 s of it in the analysis. The transient itself is set by the local truncation error, and ``.option autostop`` ends it once the last transition has been measured. These changes shaped the cost, measured on 2026-12-21 on decks of the same form before they were built into the tool (the step settings are measured again by ``studies/step-settings``):

.. list-table::
   :header-rows: 1

   * - Change
     - Measured effect at nominal
   * - Edges ramped alike share a deck, two decks a point instead of one of eight instances
     - 5,028 instead of 6,248 instance-iterations at 0.0186 ns and 1 fF, 8,972 instead of 11,512 at 2.5074 ns and 0.3 pF (trtol 0.2, chgtol 1e-16, without autostop)
   * - ``.option autostop``
     - 14 % fewer iterations at 1 fF and 20 % at 0.3 pF, every value unchanged
   * - Charge tolerance of 0.1 V on the load instead of a fixed 1e-16 C
     - 2,668 instead of 4,796 instance-iterations at 0.3294 ns and 23.4 fF, 3,044 instead of 6,668 at 2.5074 ns and 0.3 pF
   * - Geometric split point
     - 123 points in 3 rounds instead of 142 in 4

The aim was a third of the first release's CPU. The second pair reached 39 %, and the set-up of the instances, which no step setting reaches, is now half of what is left.

Budget for CI
-------------

CI characterises sg13g2_dfrbp_1 at all five corners with two workers, so its timing costs about five times the corner above, split over two workers: about 13 minutes at the second pair's figures, and the threshold sweeps and ramps about 3 minutes more. The clean-clone CI run of commit c4deed9 on 2026-12-21 took 1024 s (17 minutes) in its characterise stage for 1554 decks, against 2478 to 2711 s for the sequence decks in the clean-clone CI runs of commits 2b4745b, 6a2126c, 07afbe8 and 3ee0e50 earlier that day. Its stages took 150 s to build, 1024 s to characterise, 212 s for the tests and 157 s for signoff, 1543 s in all. The corners ran side by side on the two workers:

.. list-table::
   :header-rows: 1

   * - Corner
     - Final grid
     - Points
     - Wall time (s)
   * - fast
     - 7 x 9
     - 123
     - 312
   * - slow
     - 7 x 10
     - 142
     - 371
   * - burnin
     - 8 x 9
     - 147
     - 346
   * - typical
     - 7 x 10
     - 142
     - 347
   * - nominal
     - 7 x 9
     - 123
     - 178

The CI log prints the time of every stage.

Immunity tables
---------------

The immunity searches and their verification add the glitch runs below at every corner. Each glitch is one cell instance, and a deck holds up to eight of similar length, so the search of one corner takes 119 to 143 decks in about 40 rounds. The counts come from the clean-clone CI run of commit 38b7f7f on 2026-12-21, from an empty cache, and they were the same in the two earlier runs of that day. The analysis times are ngspice's own, summed over the decks.

.. list-table::
   :header-rows: 1

   * - Corner
     - Search runs
     - Search decks
     - Search analysis (s)
     - Check runs
     - Check decks
     - Check analysis (s)
   * - slow
     - 739
     - 119
     - 104
     - 150
     - 19
     - 48
   * - typical
     - 783
     - 126
     - 99
     - 158
     - 20
     - 52
   * - fast
     - 853
     - 122
     - 162
     - 163
     - 21
     - 68
   * - burnin
     - 921
     - 143
     - 182
     - 171
     - 22
     - 87
   * - nominal
     - 838
     - 129
     - 92
     - 162
     - 21
     - 65

At the five corners that is 4,134 search runs in 639 s of analysis and 804 check runs in 320 s, about 0.15 s a search run and 0.4 s a check run, whose set-up sequence makes it longer. The architecture's estimate was about 500 search runs a corner at 0.5 s. The searches take more runs than that, in the knee search and in refinement probes that were bisected and then did not join their table, and each run costs less.

The clean-clone CI run of 38b7f7f took 105 s to build, 1197 s to characterise (2296 decks), 122 s for the tests and 210 s for signoff, 1634 s (27 minutes) in all. The characterise stage grew from 997 s in the clean-clone CI run of commit 7a4785a to 1197 s. The tests stage holds two new ngspice tests, the finer-step point in ``tests/immunity.rs`` (about 16 s) and the full-height glitches in ``tests/immunity_verify.rs`` (about 3 s). signoff's faults check took 197 s for the four faults, against 126 s for the two threshold faults before, and the state-swap build simulated 49 decks in 65 s. CI stays 23 minutes under the 50-minute ceiling.

The study in ``studies/immunity-error``, which bisects at every check width, is not part of CI. It took 943 s of wall time and 1759 s of ngspice CPU at the five corners on two workers.

Measured immunity errors
------------------------

The verification bisects the height between the two brackets of every interval point that passes, to a sixteenth of the tolerance in five rounds. The clean-clone CI run of commit f59de8c on 2026-12-21 gave the check costs below, from an empty cache. The search columns are unchanged from the run of 38b7f7f.

.. list-table::
   :header-rows: 1

   * - Corner
     - Heights measured
     - Check runs
     - Check decks
     - Check analysis (s)
   * - slow
     - 36
     - 330
     - 44
     - 154
   * - typical
     - 41
     - 363
     - 50
     - 185
   * - fast
     - 46
     - 393
     - 51
     - 261
   * - burnin
     - 52
     - 431
     - 57
     - 349
   * - nominal
     - 44
     - 382
     - 51
     - 205

At the five corners the checks took 1,899 runs in 1,154 s of analysis, against 804 runs in 320 s before. The measurement adds 1,095 runs and 834 s of ngspice CPU, about 7 minutes of wall time on two workers. The run took 197 s to build, 1857 s to characterise (2446 decks), 213 s for the tests and 412 s for signoff, of which the faults check took 392 s, 2679 s (45 minutes) in all. The characterise stage grew by 331 s against the run of 20b18a8, the tests stage by 41 s (the in-bracket point of ``tests/immunity_verify.rs`` against a full bisection, and the report tests), and the faults check by 117 s. Of its four builds only two simulated: the state-swap build ran 64 decks in 141 s (49 decks in 65 s in the run of 38b7f7f), and the XN0 build 17 threshold decks in 13 s. The timing-error stage after signoff takes under a second. CI ends 5 minutes under the 50-minute ceiling, so the CI sample of the next cells must make room.

Loop decks
----------

The timing rounds now run in loop decks, up to eight points of an edge group in one ngspice process. They were set against the decks of one point in two pairs of runs at the nominal corner on the 8-core development machine on 2026-12-21, each run from an empty build folder with two workers and the same refinement bound (2 % or 1 ps at cell centres, at most 12 points an axis), one run after the other. ngspice was started through ``studies/loop-decks/benchmark/ngspice-wrap``, which logs the user and system CPU of every process, and ``pair.sh`` in the same folder repeats a pair. The loop decks are those of commit edac7db. Its binary was built from b1d905d with the report's wording changes that edac7db committed, and the decks of the two are the same. The one-point decks are those of commit 0830d63 in the first pair and 7a4785a in the second. 7a4785a has no immunity stage yet, so its whole run is shorter. A CI run and other flows shared the machine, at a load average of 8 in the first pair and 4 to 6 in the second.

.. list-table::
   :header-rows: 1

   * - Figure
     - 0830d63, first pair
     - edac7db, first pair
     - 7a4785a, second pair
     - edac7db, second pair
   * - Run (UTC)
     - 20:54 to 21:02
     - 21:02 to 21:08
     - 21:08 to 21:10
     - 21:10 to 21:16
   * - Timing runs (points times edge groups)
     - 246
     - 246
     - 246
     - 246
   * - ngspice processes of the timing
     - 246
     - 40
     - 246
     - 40
   * - Final grid
     - 7 x 9, 3 rounds
     - 7 x 9, 3 rounds
     - 7 x 9, 3 rounds
     - 7 x 9, 3 rounds
   * - CPU of the timing decks
     - 204.5 s
     - 103.8 s
     - 175.7 s
     - 98.8 s
   * - CPU of the capacitance decks
     - 3.2 s
     - 2.7 s
     - 2.9 s
     - 2.7 s
   * - CPU a final table point (timing and capacitance over 63 points)
     - 3.30 s
     - 1.69 s
     - 2.83 s
     - 1.61 s
   * - Wall time of the timing
     - 138 s
     - 55 s
     - 93 s
     - 53 s
   * - Wall time of the whole run
     - 444 s
     - 363 s
     - 115 s
     - 317 s

A final table point costs 51 % of the one-point decks' CPU in the first pair and 57 % in the second. The Liberty files of 0830d63 and edac7db in the first pair are identical below their headers, and the noise tables are identical too. The remaining CPU is the transients themselves, about 0.4 s a run, and the start of the 40 processes (about 0.14 s and 0.07 s for each of the four instances) is under a fifth of it.

The other deck kinds keep one point to a deck. The study in ``studies/loop-decks/other-decks`` ran decks of a nominal run in both forms, single-threaded, twice each. The threshold sweeps gain 5 to 11 %, because each held state needs its own ``.nodeset`` and so a ``reset`` that expands the instances again. The reference ramps cost 22 to 32 % more as a loop, because their measurement times differ from ramp to ramp and must run as ``meas`` commands. The capacitance decks gain 23 to 27 %, about 0.7 s of CPU a corner, with ``alterparam`` and ``reset`` wherever the held state changes. A round of the immunity search cannot be merged with the next, whose heights depend on it, in a batch deck. Its glitches run 41 to 44 % cheaper as one-instance runs of a loop deck than as one deck of eight instances, because the instances of one transient share its steps and the narrowest glitch caps them. That change also moves two of eight near-threshold outcomes in the study's deck, so it is not taken before the grouping of glitches is settled. Both stand on ``signoff/pending``.

CI with the loop decks and the sample
-------------------------------------

The clean-clone CI run of commit e780a0c on 2026-12-21, on a quiet machine, characterised the CI sample (sg13g2_dfrbp_1 whole at every corner) in 1436 s with 1302 ngspice processes, against 1780 s and 2446 decks in the run of 5be4846 with decks of one point. The timing of each corner took 84 to 151 s of wall time on the two workers that the corners share, and its immunity 141 to 277 s. The stages took 71 s to build, 1436 s to characterise, 124 s for the tests and 273 s for signoff, of which the faults check took 263 s, 1904 s (32 minutes) in all. CI therefore ends 18 minutes under the 50-minute ceiling. The table of each sampled item's cost, from which the sample of the next cells is set, is not written yet.


Glitch runs
-----------

Every immunity glitch now runs alone, on one cell instance, as a run of a loop deck with its own stop time and maximum step, in the searches and in the checks. The step settings were then chosen by the study in ``studies/glitch-step``: the searches take a maximum step of 0.035 of the glitch width, at most 50 ps, where a tenth of the width missed its finer reference by up to 8.8 mV just above the knee at burnin, and the checks take half of that. At that step, a check glitch that ran its held state's whole set-up sequence in its own transient paid the fine step over about 10 ns of set-up for every glitch, three quarters of its CPU in one deck that was timed on its own. Each case's set-up sequence therefore runs once, in a set-up run of its own at a 25 ps step, and every glitch run of the case starts from the levels of every net that it reached (see the README, How the immunity is made). ``tests/immunity_verify.rs`` bisects one point both ways, and the heights agree to 0.1 mV.

The four forms below ran one after the other at the nominal corner on the 8-core development machine on 2026-12-22, from 04:43 to 05:02 UTC, each from an empty build folder with two workers, through ``pair.sh`` and ``ngspice-wrap`` in ``studies/loop-decks/benchmark``. Nothing else ran on the machine, whose load average stayed between 1.8 and 4.1.

.. list-table::
   :header-rows: 1

   * - Figure
     - b49d8d6, decks of up to eight glitches
     - a5df863 with a tenth of the width
     - b7457d2, checks through the set-up
     - a5df863
   * - Search step, check step
     - a tenth of the deck's narrowest width, the same
     - 0.1, 0.05 of the width
     - 0.035, 0.0175 of the width
     - 0.035, 0.0175 of the width
   * - Search runs, ngspice processes
     - 838, 129
     - 837, 122
     - 839, 122
     - 839, 122
   * - CPU of the searches
     - 149.5 s
     - 107.5 s
     - 153.2 s
     - 181.4 s
   * - Check runs (set-up runs included), ngspice processes
     - 382, 51
     - 391, 53
     - 382, 51
     - 391, 53
   * - CPU of the checks
     - 179.1 s
     - 77.8 s
     - 515.7 s
     - 145.6 s
   * - CPU of the immunity
     - 328.6 s
     - 185.3 s (56 %)
     - 668.9 s (204 %)
     - 327.0 s (100 %)
   * - Wall time and CPU of the whole run
     - 264 s, 464 s
     - 176 s, 311 s
     - 437 s, 785 s
     - 265 s, 464 s

The one-glitch form takes 56 % of the CPU of the decks of up to eight glitches at the step of the old form, inside the 60 % that was set for it. The converged step settings cost all of that saving back: with them the form takes 100 % of the old CPU, 40 points over the 60 %. The step settings win, because the old form's heights sat up to 8.8 mV from a converged grid just above the knee. The set-up runs cut the checks from 515.7 s to 145.6 s. The CPU of one form varies from run to run by about a fifth on this machine: the searches at 0.035 of the width took 147.3 s and 181.4 s in two runs of the same decks, and at a tenth 83.0 s and 107.5 s. Every Liberty table of the three new forms passed its check, and the largest measured errors at nominal were the same in all three, +30.1 mV for CLK (clk1_q1 at 0.1373 ns) and +26.6 mV for RESET_B (clk0_q1 at 0.0995 ns), within 0.1 mV.

A loop deck of glitch runs first took up to 8 runs, and each check deck dealt its runs out by width. The decks now take up to 16 runs, and each case's check runs sit together, so that fewer of them reset. The binaries of a5df863 and of the change ran side by side at nominal on 2026-12-22 from 06:26 UTC: the immunity took 316.1 s of CPU in 175 processes with up to 8 runs and 290.1 s in 110 processes with up to 16, 8 % less, and both runs took the same wall time, 279 s and 276 s.

In CI, the sample (sg13g2_dfrbp_1 whole at every corner) took 1439 s to characterise in the clean-clone run of cd96ce9 on 2026-12-22 on a quiet machine, with 1276 ngspice processes, against 1436 s and 1302 processes in the run of e780a0c with decks of up to eight glitches. Its immunity took 153 to 369 s of search analysis and 134 to 298 s of check analysis a corner. That run stopped in its tests, because the pin that the typical check left out did not yet stand on ``signoff/pending``, so its other stages are not counted here.
