Design review
=============

These tables hold the findings of the Design review of the architecture (R1 to R9), those of the
review of the post-layout plan (P1 to P5) and the cases of later reviews of the plan that held (S1
onward), each with its fix and the test or run that covers it. The fixes are part of the design in
DACRES architecture, sections Sizer, Self-measurement and pre-correction, Layout, and Budgets of
the flow. Where the covering part is not built yet, the row names the issue that
will build it. Later issues fill in their rows as they build them.

Review of the architecture
--------------------------

.. list-table:: Findings of the Design review of the architecture
   :header-rows: 1
   :widths: 4 36 7 28 25

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The redundancy row gives I_1 <= I_0, so the search of figure 4.6 in "Concepts for Smart AD
       and DA Converters" never turns source 0 on for j = 1 and returns omega_1 = 0. By induction
       every source whose redundancy is below I_0 gets omega = 0. Behavioural runs at k = 13 gave
       weights [1, 0, ..., 0], INL up to 511 LSB and a linearity yield of 0.
     - high
     - Each search starts with all smaller sources on, which the row guarantees covers I_j, and
       turns source i off while I_sum - I_i >= I_j. The first comparison is the gap test. Figure
       4.6 is kept for the thesis mode only.
     - ``dacres/selfcal.py`` searches from all smaller sources on, with the gap test first; the
       thesis mode keeps figure 4.6, and a test shows its zero weights under the row. On 2000 draws
       of a design that meets the row, no weight is 0 and every set ends within one I_0 above its
       source (``tests/test_selfcal.py``). The test that every weight lies within one omega_0 of
       its current fails and stands as a listed miss: the weights carry the excess of the sets
       below them and drift by up to 1.18 omega_0 after scaling (note Self-measurement,
       pre-correction and the linearity yield). The behavioural yield picks k in ``make size``, and
       row R2 gives the INL and DNL of the mc bench on the core's schematic.
   * - R2
     - The pre-correction leaves every code within ±alpha_0/2, so adjacent codes can differ from
       one LSB by alpha_0, and alpha_0 <= 0.6 LSB cannot hold DNL <= 0.5 LSB. With exact weights,
       alpha_0 = 0.575 LSB gives a DNL of 0.55 LSB. At sigma_u = 1% the linearity yield was 1.3%
       (k = 13), 64% (k = 14) and 99.8% (k = 15).
     - high
     - k is the least count, at most 16, whose 10,000-draw behavioural linearity yield (with the
       search and the comparator model) reaches 99%. alpha_0 plus the measurement error stays
       below 0.5 LSB.
     - ``make size`` picks k as the least count whose design holds 99% over 10,000 draws at tt,
       ss_hot and ff_cold. In a run of 2026-12-20 that simulated every candidate's stacks before its
       screen, k = 14 and 15 reached at most 28.10% and 95.00% among the candidates whose stacks
       hold, and k = 16 holds 99.92% at the least (tt) with alpha_0 = 0.149 LSB; the later run that
       screens first wrote the same design file. alpha_0 alone was not enough: the weights' drift and the comparator
       noise add to it, and with single comparisons the k = 16 design falls to 98.40%, so every
       search decision is the majority of 9 comparisons. Tests in ``tests/test_sizer_search.py`` and
       ``tests/test_sizer_commands.py`` refuse a yield just below 99% and accept one just above, in
       the search and with the simulated stacks. The mc bench on the core's schematic holds the linearity row in every run: 200 at tt and 40
       at each of the four other corners, INL at most 0.403 LSB and DNL at most 0.441 LSB (``make mc``,
       2026-12-21, design note Core schematic and the Monte Carlo bench).
   * - R3
     - The sigma rows left out the reference device's mismatch, which scales every source alike.
       Kit Monte Carlo with a one-unit reference gave sigma(I_MSB)/I_MSB = 1.37% against 0.16%
       predicted, so std(zsig_msb0) is about 8 against the limit of 1.25. Even M = 1 gives 1.22.
     - high
     - The prediction is s_j,pred^2 = s_j^2 + s_ref^2, plus the share of the cascode bias device.
       s_ref comes from the mismatch fit at the reference's area and gm/ID and is written into the
       design file.
     - ``make size`` writes s_ref per corner into the design file (0.270% to 0.372%; 92 reference
       cells) and every source's prediction s_j,pred with it. ``make size-checks`` holds s_ref and
       the whole spread of one unit cell to a kit Monte Carlo of 400 references, each with one unit
       cell and one unit cell drawn without mismatch, fixed seeds, at tt, within 15%: s_ref +1.87%,
       the unit cell with its reference -2.64% (run of 2026-12-20, design note Sizing of the
       source array). ``make design`` commits no design file whose checks fail. The check runs in
       ``make size-checks`` rather than in pytest, since it needs the kit and the sized design. The
       sigma rows are printed by the mc bench: on the core's schematic, 200 runs at tt give a
       standard deviation of zsig of 0.884 to 1.106 for all 16 sources, with the stacks' spreads
       from their devices' weights (``make mc``, seeds 1 to 200, 2026-12-21, and signoff's spec
       check in the CI run of 2026-12-21, design note Core schematic and the Monte Carlo bench).
   * - R4
     - With its body on the VDD n-well (about 1.8 V of body bias) the on switch stays saturated.
       Rout is then 52 MOhm with a 2 um cascode and 13.7 MOhm with 0.4 um, so the short-cascode
       fault cannot fail the 1 MOhm row, and the sizer's Rout model was 25 times off. With the
       body on its own source the switch is in triode (2.2 MOhm against 0.34 MOhm). A 3.4/1.0 um
       unit with a 6.8/0.4 um cascode still holds 6 MOhm at ss_hot, so the kit's minimum cascode
       length may already meet the row.
     - high
     - The sizer models the switch in Rout and headroom and chooses its body connection by Rout,
       compliance and area. The switch pair dac10_switch brings its body out as port B. The
       cascode is the shortest that holds 2 MOhm at every corner. Where the short-cascode fault
       cannot fail the row, it stays as a listed miss with both figures, and the design is not
       changed to catch it.
     - Port B of dac10_switch is built. The switch-drop table of ``make char`` shows the two
       regions at 0.4 mA: 0.16 to 0.24 V with the body on S, 0.61 to 0.70 V with it on VDD.
       ``make size`` models the switch as it is biased in Rout, headroom and compliance, and weighs
       both bodies (run of 2026-12-20): with the body on VDD the kit's least cascode length, 0.4 um,
       gives at least 17.6 MOhm (sf_hot); with its own well the switch is in triode and 0.4 um gives
       1.492 MOhm at sf_hot, so that option needs 0.45 um (2.04 MOhm). The body on VDD has the
       smaller area estimate and about the same compliance (2.291 V against 2.264 V at ss_hot) and
       is chosen. Its cascode is at the kit's least length, so the short-cascode fault cannot fail
       the rout row and is to stand as a listed miss with both figures. The unit cell's predicted
       Rout lies 1.0% to 4.1% below ngspice at every corner. The rout bench on the core's
       schematic gives 51.38 MOhm at tt against the predicted 48.16 MOhm (ratio 1.067), and 18.38
       to 73.94 MOhm over the five corners, 2.5% to 6.7% above the predictions, least at sf_hot
       (``make benches``, 2026-12-21, note Full-scale benches). Its slope agrees with a 1 Hz
       small-signal run within 0.05%. Issue 12 (The required faults and the CI time budget) adds
       the short-cascode fault.
   * - R5
     - The area law misses the kit's 3 nm width and length spread, which does not shrink with
       area. In a 300-run kit Monte Carlo a 0.5/18.2 um sub-unit device measured 0.69% against
       0.44% predicted (ratio 1.57), so the sigma rows of the sub-unit sources fail.
     - high
     - Fit (s_W/W)^2 + (s_L/L)^2 together with A_VT and A_beta, and use all four in the sizer. The
       fit is tested at a sub-unit geometry that it did not use.
     - ``make mismatch`` fits all four, each term weighted by the model's sensitivity to it (design
       note Mismatch fit), and recovers the kit's 3 nm within 2.6%. Its check predicts a 0.5/18.2 um
       device left out of the fit within 4.3% (NMOS) and 1.1% (PMOS) at gm/ID 2 to 15, 2000
       instances each (2026-12-20). ``make size`` takes every source's spread from the fit with all
       four terms, the sub-unit stacks included (design note Sizing of the source array). A stack
       of n devices is not taken as n alike: the sizer weighs each device's four terms by how much
       its gate and its current reach the stack's current, from two ngspice runs per corner, which
       widens the stacks by a factor of 1.023 (stack of 2, sf_hot) to 1.094 (stack of 29, fs_cold)
       over sigma_u / sqrt(n) (section Stack weights of that note). ``make size-checks`` holds the
       weighting to a kit Monte Carlo of 2000 stacks of 27 (source 0) and 2000 of 3 (source 5) at
       tt, fixed seeds, within 5%: -0.95% and -1.07% in its run of 2026-12-21, against -7.94% and
       -5.11% with the devices taken alike. It also holds the unit cell and the shortest and
       longest stacks to a kit Monte Carlo of 400 sources each at tt and at ff_cold, within 15%:
       at most 5.68% (the stack of 2 at tt). On the core's schematic the sigma_lsb rows give 0.884
       to 0.996 for the seven stacks, 200 runs at tt (``make mc``, 2026-12-21); section Results on
       the schematic of note Core schematic and the Monte Carlo bench discusses why they lie below
       1.
   * - R6
     - In the thesis's weights (section 5.4.2) 1+1+2+4+6+10+18+35+74 = 151 = omega_9, so source
       9 came out all ones only through the tie rule. With 0.05 LSB of comparator noise one seed
       gave weights 1, 0, 0, 1, 1, 1, 3, 6, 12, 25. Sources 1 to 3 are ties as well and were
       flagged. At k = 13 and sigma_u = 1% the plain all-ones flag fired in 508 of 1000 runs that
       had no gap.
     - high
     - I_9 is fed as 151.5. A noiseless tie counts as "not larger", so equal sums are no gap. The
       gap test is repeated and decided by majority, with the count set from the comparator
       noise, and the behavioural Monte Carlo counts false flags.
     - ``tests/test_selfcal.py``: decisions for source 9 all ones and flags exactly {9}, with the
       noiseless comparator, with the noise model, and with the noise model in each of 2000
       measurements. A plain majority cannot do this: at a tie every vote is a fair coin, and a
       test shows the ties of sources 1 to 3 flagged in 45% to 55% of 2000 measurements. The gap
       test therefore flags at 21 of 23 votes, set from the noise so that a tie is flagged and a
       source 0.15 LSB short is missed each at most at 10^-4. The false-flag rate is in the sizer
       report and the design file (0.00% at tt, ss_hot and ff_cold in the run of 2026-12-20).
   * - R7
     - With the n-tap ring as the n-well's only tie, about 56 inner cells of an 88 x 82 um array
       lie more than 20 um from a tie and fail latch-up rule LU.a. The lone dac10_unit has no tie
       at all, which fails DRC and leaves a floating well in LVS.
     - high
     - An n-tap in every unit cell. The guard ring's p-tap ring is the array's only substrate tie
       and carries VSS, so an array without the ring fails LVS. N+ in the bias gets a p-tap
       within 20 um (LU.b).
     - Unit cell: built. The drc and lvs steps of ``signoff run signoff/dac10.toml`` pass on
       dac10_unit alone with the n-tap inside the cell, and the fault ``unit_tap_removed`` (the
       cell drawn without its n-tap) must fail rule LU.a there. A probe run of that fault also
       failed lvs on the floating well. Array: built. Every unit cell, stack and dummy of
       dac10_csa carries its own n-tap, an n-tap ring tied to VDD surrounds the dummy ring, and a
       p-tap ring outside the n-well is the array's only substrate tie and carries VSS. signoff's
       drc (LU.a included) and lvs pass on dac10_csa (run in the work tree of 2026-12-21, note
       Source array layout), and the fault ``guard_ring_removed``, the array drawn without its
       rings, fails lvs on the lost port VSS. Core: built. The bias of dac10_core is PMOS only,
       its level shift in an n-well of its own on VB with an n-tap between every two strips, so it
       holds no N+ diffusion outside an n-well and LU.b has nothing to hold (the kit's KLayout deck
       has no LU.b rule either). signoff's drc and lvs pass on dac10_core (note Core layout and
       extraction).
   * - R8
     - The min-to-max swap in the worst-case confidence could not fail the redundancy row. With the
       ratios rebuilt at each unit area, every source meets lambda by construction and min or max
       changes nothing. With the 99% acceptance Monte Carlo judging all draws, the patched sizer
       rejects every candidate and ends with no design, which is a crash and not a catch.
     - high
     - The ratios are built and truncated once per trial, and the unit area shrinks while the least
       confidence over sources and corners stays at least lambda. The acceptance Monte Carlo
       judges linearity over gap-free draws and records the gap rate beside it, so the confidence
       alone guards redundancy.
     - ``make size`` builds and truncates the ratios once per trial and shrinks the unit cell while
       the least confidence over sources and corners stays at least lambda. The test
       ``test_sizer_with_max_for_min_writes_a_design_below_lambda`` applies
       ``tests/faults/sizer_confidence_max.patch`` to a copy: the patched sizer picks a shorter unit
       cell, and its design's true least confidence is below lambda. The acceptance Monte Carlo of
       ``make size`` judges linearity over the draws without a gap and records the gap rate beside
       it, so the confidence alone guards redundancy. Its report sets beside it the share of every
       draw that holds, which the linearity row counts, for every design judged; in the run of
       2026-12-20 the two agree within 0.01 points on all 242 judgements (note Self-measurement,
       pre-correction and the linearity yield). Issue 12 (The required faults and the CI time budget) adds the
       sizer min-to-max fault to signoff.
   * - R9
     - The plan's VB filter of 1 MOhm with 1.6 pF gives 32 to 36 pA/rtHz at 1 MHz against the
       30 pA/rtHz row. A 100 kHz corner needs R of about 28 kOhm or less with 57 pF or more.
     - medium
     - The sizer chooses the mirror ratio and the filter by noise and area, counting the filter
       resistor's noise times the array's gm. A low mirror ratio without a filter is a candidate.
     - ``make size`` weighs the reference without a filter and with VB filters of 100 and 300 kHz,
       counting the reference's noise times M through the filter and the filter resistor's noise
       times the array's gm, at every corner, and takes the least gate area that keeps the noise
       within 0.9 of the row (run of 2026-12-20). No filter wins: 92 reference cells, M = 2.78,
       26.94 pA/rtHz at worst (sf_hot) with 1662 um2 of gate, against 15125 um2 for a 100 kHz
       filter (4 cells, 25.1 kOhm, 48.7 pF). The noise of one unit cell agrees with an ngspice
       noise run within 0.40% at tt. The noise bench on the core's schematic gives 24.20 to
       27.30 pA/rtHz over the five corners, greatest at sf_hot, each within 1.4% of the prediction
       (``make benches``, 2026-12-21, note Full-scale benches). At tt the reference cells give
       22.12 pA/rtHz against the predicted 22.03, and the sum of the 853 devices' contributions
       equals ngspice's total.

Review of the post-layout plan
------------------------------

The findings of the Design review of the architecture, section Review of the post-layout plan:
one reviewer's review of the plan for the array after extraction, the source-8 and sizer faults,
the budget of the flow with the core's layout and the faults, and the sizer as a package of its
steps.

.. list-table:: Findings of the review of the post-layout plan
   :header-rows: 1
   :widths: 4 36 7 28 25

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - The sizer fault would never reach the redundancy row. Its patch changes the code that writes
       ``build/design/dac10.json``, but the views, benches and layouts are built from the committed
       ``design/dac10.json``, so a build of ``make size`` alone leaves the layout, the extraction
       and the deck as they were, and the row passes. Going through ``make design`` instead adds
       11 to 14 CPU-min of kit Monte Carlo checks that no row needs.
     - high
     - The fault's build runs ``make size``, copies the new design file over the committed one and
       runs ``make schematics netlists layout``.
     - The sizer-swap fault in signoff, which issue 12 (The required faults and the CI time budget)
       adds; not built yet.
   * - P2
     - The projected cost of the mc bench on the extracted core was below the plan's own
       measurements: 280 samples took 25 to 35 CPU-min on the schematic in CI, 5.4 to 7.5 CPU-s a
       sample, and extraction adds to that. A probe of the array alone gives 4.4 CPU-s a sample on
       the schematic against 8.7 extracted, so the bench is 45 to 56 CPU-min and the two redundancy
       faults about as much again.
     - high
     - The budget table projects 9.7 to 12 CPU-s a sample and 137 to 160 CPU-min in all, and a
       repair of the flow's cost comes between the core's layout and the faults.
     - The 2-core CI runs with the extracted core (note Cost of the flow): the mc bench took 9.64 to
       17.7 s a sample (medians of five runs of 2026-12-21; 11.48 s and 54.2 CPU-min in that of
       commit 8932791), above the projection's 9.7 to 12 CPU-s in the slower runs and above the 30
       CPU-min of the budget in all. The variants tried on the bench (its start, its moves, its
       tolerances, KLU's threshold, the default solver) and what a fault on the redundancy row costs
       (120 samples on one worker: 19.3 to 35.4 minutes) are in the same note; no cut of the bench
       was taken.
   * - P3
     - A sum of 118 CPU-min of budgets does not fit 60 minutes on 2 cores: the 2-core runs kept 1.7
       to 1.8 cores busy, since pytest, Magic and netgen run on one core. At 1.8 cores 118 CPU-min
       take 66 minutes.
     - high
     - The budgets add up to about 100 CPU-min, the table counts wall time beside CPU time, and
       keeping both cores busy is one of the cuts.
     - The same runs, wall and CPU per stage (note Cost of the flow, whose table counts both).
       ``make test`` runs in two workers (49.0 and 65.1 s against 82.9 s in one), and the run of
       commit 8932791 kept 1.92 cores busy (2459 s, 78.7 CPU-min). ``make size-checks`` beside
       signoff was tried and taken out: its gain is bounded by the core that signoff's LVS, DRC and
       extraction leave idle, about 70 s.
   * - P4
     - The source-8 fault named the wrong cell count (source 8 has two cells, not three) and claimed
       that one cell short is absorbed. With one cell gone r_9 to r_12 fall from 5.05 to 1.15 uA,
       and r_12 (spread 0.83 uA at tt) goes below zero in about one run in eleven: on 1160 measured
       runs with half of source 8's current taken out, 88 of 1000 fail at tt, 6 of 40 at ff_cold and
       1 of 40 at ss_hot.
     - medium
     - The patch leaves source 8 one cell of its two; the doc gives the failing runs of signoff's
       own samples. Both cells removed fail every run.
     - The source-8 fault in signoff, which issue 12 adds; not built yet.
   * - P5
     - The noise bench and the Rout check's ac run take no KLU, so on the extracted netlist each of
       their iterations costs three to four times as much as on the schematic, and they gmin-step
       at the cold corners. The plan's 4 CPU-min for the other benches becomes 5.5 to 7.
     - medium
     - The budget table projects 5.5 to 7 CPU-min for them, and their start is one of the cuts.
     - The same runs: the four full-scale benches took 3.4 to 4.1 CPU-min over the five corners in
       the last three runs (5.4 and 6.3 before), the noise bench 9.0 to 18.4 s a corner in that of
       commit 8932791. ngspice's noise analysis refuses KLU, and its other starts (fixed gmin
       stepping, source stepping, Newton first) took longer or failed at fs_cold. No bench but the
       noise bench, which starts with gmin stepping by design, fell back at any corner. The Rout
       check's ac run is part of ``make benches``, which CI does not run.

Later reviews
-------------

.. list-table:: Cases of later reviews of the plan that held
   :header-rows: 1
   :widths: 4 26 22 7 21 20

   * - Row
     - Case
     - First simulation
     - Severity
     - Fix
     - Covered by
   * - S1
     - delta_j covers the ratio error of a sub-unit source, but an error common to all sub-unit
       sources nearly cancels among them and counts in full against the first source made of unit
       cells, whose delta_j is zero. Sub-unit sources adding up to 8.6 LSB against one 8 LSB cell
       leave r = 0.60 LSB, which just meets 4 x 0.14 + 0.04. With 3% less current in the
       long-channel devices r falls to 0.34 LSB (2.4 sigma), so about 0.8% of chips have a gap,
       while 40 runs at a corner still pass with about 72% probability.
     - The sub-unit ratio table of ``make char`` (Unit current cell and switch pair, section
       Characterisation) holds, at each corner, the
       ratio of three sub-unit candidates to the unit cell's 3.4/1.0 um source device at the same
       VB and VSD = 0.77 V. Against tt, a single narrow device (W = 0.5 um, L = 1.3 um) moves by
       -6.40% at ss_hot and +6.78% at ff_cold, a 0.5/2.5 um device moves by -5.42% to +5.92%, and
       a series stack of eight source devices moves by at most 0.32%. The case holds, with a
       common error about twice the 3% above.
     - high
     - For every source j, including those made of unit cells, delta_j covers the summed ratio
       error of all sub-unit sources i <= j, taken at the worst corner from simulated ratios.
       Sub-unit sources built as series stacks of the unit cell's own device track it over
       corners and are the candidate that keeps this margin small.
     - ``make size`` builds the rule with sub-unit sources as stacks of the unit cell's device. It
       builds the margins with a budget of 1% per stack, simulates the chosen design's stacks at
       every corner, leaves out a unit cell whose stacks miss the budget, and takes delta_j from
       the simulated errors at the worst corner. In the k = 16 design of 2026-12-20 the worst stack
       error is 0.921% and delta_j is 0.029 LSB from source 6 on. The redundancy row at tt, ss_hot
       and ff_cold covers the case once the Monte Carlo bench is built (issue 8).
   * - S2
     - Unsaid conditions of use.
     - Extracted core: weights of 27 C fail at 125 C (26 of 40); Rout below 1 MOhm before
       compliance; IREF noise reaches OUTP times 2.79.
     - medium
     - Stated.
     - Notes Self-measurement, pre-correction and the linearity yield; Full-scale benches.
