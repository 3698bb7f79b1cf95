Cost of the flow
================

CI must end within 60 minutes on a 2-core machine, about 105 CPU-min at the 1.7 to 1.9 cores that
its runs keep busy. The DACRES architecture (section Budgets of the flow) gives every stage a budget
in CPU-min. This note holds the measured cost of each stage now that signoff judges the extracted
core, what was tried to bring the mc bench within its budget and what each try gave, what a fault on
a spec row costs, and what the budget cannot meet.

Stages of CI
------------

``.ci/run`` runs ``make test``, then make's stages one by one and ``make`` for the rest, then
``signoff run``, and prints each step's wall and processor time (bash's ``time``, child processes
included) as a line starting ``ci:``. signoff prints the wall time of each of its checks; the
processor time of a bench is the sum of the times of its run folders (from the command file to the
log), each run on a core of its own.

The 2-core CI run of commit 8932791 (2026-12-21, a clean clone beside the project, ``taskset -c
0,1``, empty HOME, nothing else running on the machine) passed with ``SIGNOFF PASS`` in 2459 s and
4724 CPU-s (78.7 CPU-min), 1.92 cores busy on average:

.. list-table:: Stages of the 2-core CI run of commit 8932791 against the budget table
   :header-rows: 1
   :widths: 44 14 14 10 18

   * - stage
     - wall, s
     - CPU-s
     - share
     - budget
   * - ``make test``: the venv (about 20 s) and the tests in two workers (49.0 and 65.1 s)
     - 86.1
     - 136.3
     - 2.9%
     - 4 CPU-min
   * - gm/ID tables
     - 153.3
     - 274.4
     - 5.8%
     - 7 CPU-min
   * - mismatch fit
     - 90.4
     - 175.3
     - 3.7%
     - 5 CPU-min
   * - ``make size``
     - 67.6
     - 79.2
     - 1.7%
     - 3.5 CPU-min
   * - ``make size-checks``
     - 202.9
     - 402.2
     - 8.5%
     - 14 CPU-min
   * - ``make`` for the rest: views, netlists, layouts, gradients, characterisation
     - 7.0
     - 8.2
     - 0.2%
     - 
   * - signoff: LVS, DRC and extraction
     - 20, 22, 39
     - in the last signoff row
     - 
     - 8 CPU-min
   * - signoff: spec check
     - 1820
     - 
     - 
     - 
   * - of it the mc bench, 280 samples
     - 
     - 3253.1
     - 68.9%
     - 30 CPU-min
   * - of it the full-scale benches, five corners each
     - 
     - 228.2
     - 4.8%
     - 5 CPU-min
   * - signoff: faults (two layout faults)
     - 31
     - in the next row
     - 
     - 25 CPU-min
   * - signoff: the rest of its CPU time (LVS, DRC, extraction, faults, the mc bench's post script
       after each sample, its own work)
     - 
     - 167.2
     - 3.5%
     - 
   * - whole CI
     - 2459
     - 4724
     - 100%
     - 3600 s, about 105 CPU-min

signoff as a whole took 1852 s and 3649 CPU-s. The mc bench took 10.49 to 14.40 s a sample (median
11.48 s). The full-scale benches took 31.9 s (fullscale), 32.4 s (rout), 79.4 s (noise: 9.0 to 18.4
s a corner) and 84.5 s (compliance) over the five corners. No bench fell back to gmin or source
stepping at any corner but the noise bench, which starts with it by design (note Full-scale
benches). The mc bench's currents are those of signoff's run of commit ac31021 (8 cores) within
3.5e-8 of each, on all 280 samples, and signoff's table is the same in its printed digits but for
rout: 18.108 against 18.107 MOhm at sf_hot and 72.888 against 72.955 MOhm at fs_cold, which move
with the order in which Magic lists the nets (note Core layout and extraction, section Benches on
the extracted core).

Whole runs
~~~~~~~~~~

The machine's speed moves over a day by more than any cut of the flow. Every run below is a 2-core
CI run of 2026-12-21 on a clean clone with nothing else running, and the mc deck and the extracted
netlist are the same in all of them:

.. table:: 2-core CI runs of 2026-12-21

   =======  ===================================  =======  ======  =====  =============  ==========
   commit   what it holds                        wall, s  CPU-s   cores  mc bench,      mc sample,
                                                                  busy   CPU-s          median, s
   =======  ===================================  =======  ======  =====  =============  ==========
   9d99243  the core's layout                    3649     6939    1.90   5002           17.7
   77aa17d  full-scale sweeps with pivrel 0.5    3331     6289    1.89   4219           14.8
   f0661d4  tests in two workers, ``make         2332     4483    1.92   3381 (1)       10.81
            size-checks`` beside signoff
   ac31021  as 77aa17d (the state before this    2193     4147    1.89   2754           9.64
            repair), run after f0661d4
   8932791  tests in two workers                 2459     4724    1.92   3253           11.48
   =======  ===================================  =======  ======  =====  =============  ==========

(1) Its first 388 s shared the two cores with ``make size-checks``, so its run folders' times hold
more than the bench's own processor time.

Both cores busy
~~~~~~~~~~~~~~~

- ``make test`` runs the tests in two workers, each every second test in the order of collection:
  49.0 and 65.1 s (commit 8932791) and 43.8 and 58.6 s (f0661d4) against 82.9 s in one worker
  (ac31021). ``tests/test_workers.py`` checks that the two workers run every test once and that a
  garbled share is refused; ``tests/test_setup.py`` that ``make test`` fails when either worker
  fails and shows both reports.
- ``make size-checks`` beside signoff was tried in the run of commit f0661d4. signoff's LVS, DRC and
  extraction took 21, 39 and 60 s beside it against 20, 25 and 28 s alone (ac31021), and the rest
  of its 385 CPU-s shared the cores with the mc bench. What it can gain is bounded by the core that
  those checks leave idle, about 70 s of wall time, below the spread between runs, so it was taken
  out again (commit 8932791).
- The other stages keep both cores busy: the tables 1.8 cores, the mismatch fit 1.9, ``make
  size-checks`` 2.0 and signoff's spec check 1.9. ``make size`` keeps 1.2 (the sizer's Python
  between its runs) for about 70 s, and signoff's LVS, DRC and extraction one core for 80 s: about
  130 core-s of the run's 195 idle core-s, nothing that a stage beside them could take without
  slowing them as above.

The mc bench on the extracted core
----------------------------------

A sample of the mc bench is one ngspice run on the extracted core with the kit's mismatch. Alone on
one core (tt, seed 1, ngspice's ``rusage``, 2026-12-21) it took 14.5 s: about 5 s to read and
expand the netlist and 9.4 s of analysis, of which 5.4 s are KLU's factoring, 3.2 s the loading of
the devices and 0.2 s the solves, over 223 Newton iterations. The same sample on the schematic took
4.6 s with 1.9 s of analysis.

.. table:: The mc bench's matrix on the schematic and on the extracted core (tt, seed 1)

   ============================  =========  =========
   quantity                      schematic  extracted
   ============================  =========  =========
   PSP instances                 851        1622
   equations                     6501       16000
   non-zeros of the matrix       33906      135690
   fill-in of KLU's factors      10755      321018
   KLU's factoring, s            0.11       5.36
   loading the devices, s        1.60       3.21
   Newton iterations             229        223
   ============================  =========  =========

The iterations are the same, so the cost is in each iteration: 42 ms against 8.3 ms. Each PSP
instance adds seven inner nodes (11,354 of the 16,000 equations), and the extraction's 17,067
resistors and 11,655 capacitors join the pieces of every net. The capacitors carry no current at
DC, but their entries stay in the matrix and triple the fill-in (105,028 in a scratch copy without
them). Reading the netlist costs about 2 to 3 ms a PSP instance, since the kit's subcircuit of a
device includes the kit's parameter file, which ngspice expands once for every instance.

Where the iterations go (extracted, tt, seed 1, the sweep cut short at each point): 97 to the end of
the start (point 22, the outputs at V_OUT), then 10, 10, 10, 9, 9, 8, 8, 8, 7, 7, 7, 6, 6, 6, 6 and 6
for the moves of sources 0 to 15, and 3 for the last point. A move turns a switch from off to strong
inversion, and it takes 6 to 10 iterations whatever the tolerances; the stacks' moves take the most.

Each variant below changed the committed deck in one way and ran on signoff's own run folders of
the CI run of commit ac31021 (the extracted netlist and the seeds as signoff ran them), four to
seven runs at a time on this machine, so their times are not compared; iterations are ngspice's total for the
run. The first column's runs are samples 1 and 2 at tt; "currents" is the greatest change of a
source's current against the committed deck on the same samples. The scratch runs at ss_hot and
ff_cold of the first variants held VDD at 3.3 V (their assembly left the deck's own VDD after the
corner's), so none of them is cited; the figures at ss_hot and ff_cold below come from runs at the
corner's supply.

.. list-table:: Variants of the mc bench on the extracted core, 2026-12-21 (scratch runs, not committed)
   :header-rows: 1
   :widths: 40 14 46

   * - variant
     - iterations at tt
     - currents, fallbacks and other corners
   * - the committed deck (reltol 1e-4, abstol 1e-14, vntol 1e-6; a start of 22 points, the first
       three with the outputs at VDD)
     - 223, 221
     - none; no fallback
   * - abstol 1e-13 or 1e-12; vntol 1e-5
     - 220 to 223
     - no change in the printed digits
   * - reltol 5e-4
     - 208, 209
     - within 4.3e-7
   * - reltol 1e-3
     - 206, 206
     - within 5.6e-7 on all 200 samples at tt and 8.0e-7 on the 40 at ff_cold, but 6.8e-6 at ss_hot
       (source 15 of sample 12: 1.8 nA); 7 to 8% fewer iterations at each corner; no fallback at any of
       the five corners (20 samples each at sf_hot and fs_cold)
   * - the OUTN gate of a moving source to 0.6 V in place of 1.2 V
     - 215, 213
     - up to 9.7e-4 off: the OUTN device still carries current
   * - the OUTN gate to VDD in one point
     - 3689, 4053
     - Newton fails at every move and gmin stepping takes over
   * - the OUTN gate left at 1.2 V; or every OUTP gate at 1.2 V until its move
     - 221 to 223
     - within 7.3e-7; no iteration saved
   * - start of 19 points (0.4 to 0.78 of the way as 0.45, 0.6, 0.75; 0.98 left out)
     - 215, 214
     - no change in the printed digits
   * - start of 16 points (0.03, 0.07, 0.12, then as committed to 0.33, then 0.45, 0.6, 0.75, 0.87,
       0.95)
     - 210, 210
     - within 2.5e-7, and no fallback in signoff's 200 starts at tt; but 13 of 20 samples at fs_cold
       with mismatch fall back to gmin stepping (none with the committed start), and so do the
       fullscale, rout and compliance decks at fs_cold
   * - start of 16 points (as committed to 0.33, then 0.5, 0.7, 0.85, 0.95)
     - not run in full
     - falls back at fs_cold without mismatch
   * - start of 8 or 11 points
     - 695 to 696, 453 to 454
     - a singular matrix at VB, then gmin stepping
   * - outputs at V_OUT from the first point and VC brought down from VDD in six points
     - 489
     - gmin stepping at every corner tried
   * - no start: the sweep begins at V_OUT
     - 393
     - gmin stepping at the first point
   * - KLU's pivot threshold 1e-3 or 1e-2; 1
     - failed; finished
     - Newton fails at the first states (note Core layout and extraction); 1: fill-in 388,797 and
       a slower factoring
   * - ngspice's default solver
     - 223
     - fill-in 125,711, but 28.4 s of analysis against 9.4

None was taken. The start cannot lose points without falling back at fs_cold, where the
architecture lets no bench fall back, and the tolerances move the iterations by 8% at most: reltol
1e-3 would save about 0.7 s a sample, and it moved a current at ss_hot by 0.68 of the 1e-5 that a
cut may move it. The bench stays as committed.

Two larger cuts would come from the netlist, and neither is the flow's to take:

- Without the capacitors, which carry no current at DC, KLU's fill-in falls to 105,028 and its
  factoring from 5.4 to 1.9 s a sample. But Newton then took 443 iterations, and with the bench's
  reltol of 1e-4 it ended on currents 0.6% off (source 13 of tt, seed 1: 183.92 against 185.07 uA;
  with reltol 1e-7 both netlists give 185.07). The capacitors are part of the "rc" extraction that
  signoff judges, and the bench takes the netlist as signoff gives it.
- The level shift is drawn as 618 fingers of 5 um (note Core layout and extraction). With every
  sixth of those fingers kept at 30 um and the others taken out, a scratch netlist had 1107 devices
  and 12,395 equations, and a sample took 12.0 s against 14.5 (-17%); its factoring rose to 6.3 s,
  since the fill-in comes from the extraction's mesh. That is a change of the layout, not of the
  flow.

The noise bench's analysis takes no KLU (ngspice: "Noise simulation is not (yet) supported with
'option KLU'"), so its operating point is found by ngspice's dynamic gmin stepping with the default
solver: 21 s of analysis at tt and at fs_cold, four such runs at a time on the machine. ngspice's
older fixed gmin stepping (``gminsteps=10``) took 86 and 259 s, source stepping first
(``gminsteps=0``) 50 s at tt and failed at fs_cold, and Newton first (no ``noopiter``) 43 and 329 s.
The bench stays as committed.

Faults on a spec row
--------------------

A whole ``signoff run`` reuses its own spec check as the clean run of a fault. Measured on a scratch
copy of the project (never committed) whose signoff configuration held a third, scratch fault on
the fullscale row (its patch printed twice the full-scale current), on 4 cores (``taskset -c 4-7``,
2026-12-21): the spec check took 939 s and the faults 68 s for all three. signoff ran each fault as
``signoff run --only =spec --items=ROW -j 1`` on a patched copy: the scratch fault ran the five
fullscale runs, one after the other on one worker, in 61 s, and no clean run. The three faults ran
side by side.

A fault on the redundancy row therefore runs that row's 120 samples (40 at each of tt, ss_hot and
ff_cold) on one worker, however many cores there are: 19.3 minutes of wall time at the fastest
median sample of the 2-core runs above (9.64 s) and 35.4 minutes at the slowest (17.7 s), besides
its build and extraction. The required faults of issue 12 (The required faults and the CI time
budget) put two faults on the redundancy row (source 8 and the sizer) and one on
the rout row (the cascode); the first two would run side by side, one core each.

What the budget cannot meet
---------------------------

- The mc bench: 2754 to 5002 CPU-s (45.9 to 83.4 CPU-min) in the runs above, against 30 CPU-min;
  54.2 CPU-min in the run of commit 8932791. 30 CPU-min allow 6.4 CPU-s a sample; no sample took
  less than 8.58 s in any of these runs, and reading the netlist is about a third of a sample. No
  cut of the flow that was tried keeps the bench's
  currents and its start at every corner and gives more than 8% (section The mc bench on the
  extracted core). The full-scale benches met their 5 CPU-min in the last three runs (3.4 to 4.1
  CPU-min) and missed it before (5.4 and 6.3).
- Whole CI without the required faults: 2193, 2332 and 2459 s in the last three runs (36.6, 38.9
  and 41.0 minutes), about the 40 minutes that would leave 20 for the faults, and 3331 and 3649 s
  in the first two. With the same
  flow, 40 minutes hold only when the machine runs as fast as it did in the evening runs.
- With the required faults (issue 12): their two faults on the redundancy row each run 120 samples
  on one worker, side by side, so they add the time of 120 samples, 19.3 minutes at the fastest
  median above (9.64 s) and 35.4 minutes at the slowest (17.7 s), besides the faults' builds and
  extractions and the cascode fault's five rout runs. CI would then take about 56 to 96 minutes: it
  would just fit 60 minutes at the fastest speed measured and miss it at every other.

These misses are written down here and not in signoff/pending, whose locked list lets the project
add no row but a 'tool:' row (note Core schematic and the Monte Carlo bench, section Cost). What
would bring CI with the faults within 60 minutes on any of the day's speeds lies outside the flow:
fewer devices in the extracted core (the level shift drawn in wide fingers, -17% a sample, section
The mc bench on the extracted core), fewer samples in the faults' rows, or a fault run that stops
at its first failing sample. The first is a change of the layout and the others of the
specification or of signoff; none is taken here.
