Self-measurement, pre-correction and the linearity yield
========================================================

The core finds the weight of each of its k sources at start-up, by comparisons only, and maps every
10-bit input code onto the sources with those weights. The method is the one of chapter 4 of
"Concepts for Smart AD and DA Converters" (sections 4.4.3 and 4.4.4), with the search started from
all smaller sources on, so that it works under the redundancy row (review R1). In this release the
band-pass filter and comparator of the measurement loop are a behavioural model in
``dacres/selfcal.py``; ``dacres/linearity.py`` computes INL and DNL. The sizer runs both over
10,000 draws of the sources to pick k (review R2), and the mc bench runs them on the simulated
currents of each Monte Carlo run. The weights hold at the temperature at which they were measured: a
source's random error is mostly its threshold error times its gm/ID, which falls as the temperature
rises, so the sources' deviations from their shares move with temperature while held weights keep
the old ones. The linearity row is met with the self-measurement run at the temperature of use.
Weights measured at 27 C or at -40 C and held at 125 C fail the row, so the self-measurement must be
run again once the temperature has moved (section Temperature of the weights).

Search
------

omega_0 = 1. For j = 1 to k-1, all sources i < j are turned on, and the first comparison is the gap
test: is I_j larger than their sum? Then from i = j-1 down to 0, source i goes off (S_ij = 0) when
the rest, I_sum - I_i, is still not smaller than I_j, and stays on (S_ij = 1) otherwise. The weight
is omega_j = sum of S_ij omega_i. The redundancy row (r_j >= 0) guarantees that all smaller sources
together cover I_j, so the set that the search ends with carries a current between I_j and
I_j + I_0. A source that the gap test flags keeps every decision at 1.

The search of figure 4.6 of the thesis (start from nothing and keep source i on while the sum is not
larger than I_j) is kept as the thesis mode, chosen with ``criterion: thesis``. Under the redundancy
row it fails: I_1 <= I_0, so source 0 never goes on for j = 1, and every weight after omega_0 comes
out 0 (a test shows it on five sources). The thesis mode runs the same gap test, which can only
tell whether I_j is larger than all smaller sources together, so it flags r_j < 0 although the
thesis's criterion allows r_j down to -1 LSB. The Monte Carlo counts gaps by the active criterion,
so under the thesis's criterion a flag on a source with -1 LSB <= r_j < 0 counts as a false flag.

Comparator
----------

Every comparison is the sign of the OUTP difference between the two phases of section 4.4.3:
source j on OUTP and the chosen set on OUTN in the first phase, the reverse in the second. The model
adds an input-referred noise of 0.05 LSB rms to the difference, drawn from the run's seeded
generator. A noiseless tie is "not larger", so equal sums are no gap, as the row allows.

.. list-table:: Settings of the self-measurement in ``design/dac10.yaml``
   :header-rows: 1

   * - Setting
     - Value
     - Meaning
   * - ``selfcal.noise_lsb``
     - 0.05
     - comparator's input-referred noise, rms
   * - ``selfcal.search_votes``
     - 9
     - comparisons per search decision, decided by a plain majority
   * - ``selfcal.gap_resolution_lsb``, ``selfcal.gap_error_rate``
     - 0.15 LSB, 10^-4
     - the gap test flags a tie at most at this rate, and misses a source this far above its sum
       at most at this rate

Each decision of the search is the majority of 9 comparisons. Near its threshold a majority of n
narrows the comparator's transition by about sqrt(2n/pi), so 9 votes make the 0.05 LSB of noise
act as about 0.021 LSB. With single comparisons the weights take up more of the noise, and the
k = 16 design below loses 1.2 to 1.6 points of linearity yield, enough to miss 99%.

A plain majority cannot keep a tie from being flagged: at a tie every vote is a fair coin, so the
majority flags it in half of the measurements whatever the count (a test shows 45% to 55% over
2000 measurements of the thesis chip's ties). The gap test therefore flags a source when at least
m of n votes say "larger". ``gap_rule()`` sets n, the least odd count, and m from the noise: at a
tie the chance of m or more votes must be at most 10^-4, and for a source 0.15 LSB (three noise
sigmas) above its sum the chance must be at least 1 - 10^-4. At 0.05 LSB this gives 21 of 23 votes.

Pre-correction and linearity
----------------------------

The weights are scaled to add up to 512. For each code c from -512 to 511 the residue starts at c,
and from the largest source down a source goes to OUTP (positive) when the residue is not negative
and to OUTN otherwise, its scaled weight leaving the residue (figure 4.8). INL and DNL are taken
over the 1024 codes from the OUTP current, against the line through its end points, in LSB of that
line. A run passes the linearity row's test when the greatest magnitudes of INL and DNL are each
at most 0.5 LSB, the limits of the specification's rows of mc.inl_lsb and mc.dnl_lsb.

Second checks
-------------

The model is held to the thesis and to a plain computation in ``tests/test_selfcal.py``:

- The real values of table 4.6 of the thesis, searched in the thesis mode, give its measured weights
  (1, 1, 2, 4, 7, ..., 13141) exactly, and its normalised weights within 5e-5.
- Code 827 pre-corrected with those weights gives the signs of table 4.7, the residues of every
  iteration within 0.002 and an output of 13157 of 32585 unit currents.
- The weights that the thesis chip measured (table 5.3: 1, 1, 2, 4, 6, 10, 18, 35, 74, 151) fed as
  currents with I_9 = 151.5 give all-ones decisions for source 9 and flag exactly source 9, with the
  noiseless comparator and with the noise model, and with the noise model in every one of 2000
  measurements. Sources 1 to 3 are ties, and none is flagged.
- Hand-worked cases of four sources in both modes, and binary weights with a 3-bit code.
- INL and DNL of 40 draws of a k = 15 design by the vectorised model and by a plain loop over
  sources and codes agree within 10^-9 LSB.
- The search with its comparisons counted in place gives, to the bit, the weights and flags of a
  plain search that adds the same noise to every comparison one vote at a time, in both modes and
  with three comparators. The Monte Carlo's greatest INL and DNL, taken without arrays of every
  code, equal to the bit those of the end-point line of the whole transfer curve.

A test of the search on a design that meets the row (2000 draws of the k = 15 design that
``make size`` wrote on 2026-12-20 before the yield picked k) shows that every set ends within one
I_0 above its source, and that no weight is 0. The test that every weight lies within one omega_0
of its current after scaling fails and stands as a listed miss, marked as an expected failure:
omega_j adds up the weights of its set, each of which carries the excess of its own set, so over
those draws the weights drift from the currents by up to 1.18 omega_0 (a draw's worst is 0.49
omega_0 at the median). This drift, with the comparator's noise, limits the linearity yield below,
and is why the yield rather than alpha_0 alone picks k.

Linearity yield
---------------

The sizer draws every source's current as alpha_j (1 + s_j z), with z standard normal, alpha_j the
nominal ratio (with the stacks' simulated ratio errors once they are known) and s_j the source's own
spread at the corner. It runs the search with the comparator model, the pre-correction and INL and
DNL on every draw, in blocks of 1000 draws. A draw has a gap when some r_j falls below the
criterion's least (0 LSB under the binding row). The yield is the share of the draws without a gap
whose INL and DNL hold. The gap rate and the false-flag rate (draws without a gap in which the gap
test flags a source) are written beside it, with the gaps that no flag caught. One seed (20500)
serves every corner and every candidate, so the candidates are compared on the same draws.

k is the least count, at most 16, whose design holds a yield of at least 99% at every corner of the
linearity row (tt, ss_hot and ff_cold). The search that finds each k's design is in the note Sizing
of the source array. In the run of ``make size`` of 2026-12-20 that wrote the committed design
file again, no candidate of k = 14 or 15 both screens above the floor and holds the stack budget
(the best screens below the floor reach 98.00% at both k), and k = 16 holds with alpha_0 =
0.149 LSB. An earlier run of the same day, which simulated every candidate's stacks before its
screen, found at most 28.10% (k = 14) and 95.00% (k = 15) among the candidates whose stacks hold.

The linearity row of the specification counts every Monte Carlo run, gap or not: a run passes
when its INL and DNL hold. The sizer's yield leaves the draws with a gap out of both counts, so that
the confidence alone guards redundancy. The Design review of the architecture (R8) found that a
yield over every draw makes the sizer of the min-to-max fault refuse every candidate and end with
no design, which is a crash rather than a catch of the redundancy row. With N draws, G of them with a gap, P
draws without a gap that hold and H draws with a gap that hold, the sizer's yield is P / (N - G)
and the row's share is (P + H) / N, so the two differ only where a draw has a gap.

``make size`` therefore sets the two side by side for every design that the search judges, in the
table "Linearity yield over the draws without a gap" of its report, and names each judgement in
which they fall on either side of its bar (the screen's floor, or 99%). In the run of 2026-12-20
that wrote the committed design file, the 236 screens, the three full judgements and the three
judgements with simulated stacks agree within 0.01 points, and none falls on either side of its
bar, so counting every draw would have picked the same candidates and the same k. A test gives a
case where they differ: 9860 of 9950 draws without a gap hold (99.10%) and none of the 50 with a
gap, so the share of every draw is 98.60% and the two fall on either side of 99%.

.. table:: Linearity of the k = 16 design after self-measurement and pre-correction, over draws without a gap (make size of 2026-12-21)

   =======  =====  ============  ===============  ===========  ======================  ======================  ===================
   corner   draws  gap rate (%)  false flags (%)  gaps missed  INL median / 99% (LSB)  DNL median / 99% (LSB)  linearity yield (%)
   =======  =====  ============  ===============  ===========  ======================  ======================  ===================
   tt       10000  0.00          0.00             0 of 0       0.244 / 0.346           0.230 / 0.394           99.93
   ss_hot   10000  0.00          0.00             0 of 0       0.245 / 0.348           0.231 / 0.394           99.96
   ff_cold  10000  0.00          0.00             0 of 0       0.241 / 0.345           0.228 / 0.397           99.94
   =======  =====  ============  ===============  ===========  ======================  ======================  ===================

The draws give the stacks their spreads from their devices' weights (note Sizing of the source
array, section Stack weights). The run of 2026-12-20, with the devices of a stack taken alike, gave
99.92%, 99.93% and 99.93%, within the standard error of 0.03 points of 10,000 draws. The draws hold
no gap, as the confidence of at least 4.36 at every source and corner leads one to expect, so the
gap and false-flag rates are 0 and the gap test was not exercised by this design. DNL sets the
yield: its 99th percentile is 0.394 LSB, against 0.346 LSB for INL.
``build/plots/sizer_linearity.png`` shows both over the draws, and ``build/plots/sizer_transfer.png``
shows one draw at tt pre-corrected with the nominal ratios as weights (INL 1.52 LSB, DNL 2.44 LSB)
and with the weights that its self-measurement finds (0.25 and 0.19 LSB).

.. list-table:: The k = 16 design's yield with other comparators (10,000 draws, seed 20500, nominal ratios; one probe run of 2026-12-20, not part of ``make size``)
   :header-rows: 1

   * - Corner
     - single comparisons
     - 9 votes per decision
     - noiseless comparator
   * - tt
     - 98.40%
     - 99.95%
     - 99.99%
   * - ss_hot
     - 98.58%
     - 99.93%
     - 99.96%
   * - ff_cold
     - 98.71%
     - 99.93%
     - 99.97%

With single comparisons the design would miss the 99%, and no k up to 16 would hold it. The model
runs about 5000 draws a second on one core (1000 draws of the k = 16 design at tt with the noise
model in 0.20 s, the median of seven runs of 2026-12-20), so a full judgement of one design, 10,000
draws at each of three corners, takes about 6 s of processor time, which the sizer spreads over its
worker processes.

Temperature of the weights
--------------------------

The sizer's linearity yield and the mc bench measure the weights and take the transfer at the same
corner, so neither shows what held weights do once the temperature moves. A scratch run of
2026-12-22, not part of ``make``, ran the mc bench (``benches/mc.sp``) on the extracted core
(signoff's extraction of the layout of commit d41b2f4) at the tt process, seeds 1 to 40, at six
temperatures and supplies. It then took the search with the currents of one condition and the
pre-correction with those of another, with the design file's comparator (0.05 LSB rms, 9 votes a
decision, 21 of 23 for the gap test) and each run's seed as the mc bench's post script takes it.
A seed draws the same mismatch at every condition: each source's deviation from its mean share at
125 C correlates with that at 27 C by at least 0.998 over the 40 runs.

.. table:: Weights held from one condition to another, extracted core, tt, seeds 1 to 40 (scratch run of 2026-12-22)

   ==================  ==================  ==========================  ======================
   weights measured    run at              runs with INL and DNL at    greatest INL / DNL
   at                                      most 0.5 LSB (row: at       (LSB)
                                           least 38 of 40)
   ==================  ==================  ==========================  ======================
   27 C, 3.3 V         27 C, 3.3 V         40                          0.306 / 0.405
   70 C, 3.3 V         70 C, 3.3 V         40                          0.338 / 0.353
   125 C, 3.0 V        125 C, 3.0 V        40                          0.359 / 0.320
   -40 C, 3.6 V        -40 C, 3.6 V        40                          0.326 / 0.344
   27 C, 3.3 V         27 C, 3.0 V         40                          0.306 / 0.405
   27 C, 3.3 V         70 C, 3.3 V         38                          0.416 / 0.562
   27 C, 3.3 V         -40 C, 3.6 V        38                          0.549 / 0.670
   27 C, 3.3 V         125 C, 3.3 V        26                          0.684 / 0.908
   27 C, 3.3 V         125 C, 3.0 V        26                          0.685 / 0.908
   125 C, 3.0 V        27 C, 3.3 V         32                          0.629 / 0.609
   -40 C, 3.6 V        125 C, 3.0 V        10                          1.037 / 1.548
   125 C, 3.0 V        -40 C, 3.6 V        11                          0.966 / 1.076
   ==================  ==================  ==========================  ======================

With the weights measured where the chip runs, each of the six conditions holds 40 of 40 (the two
that the table leaves out, 125 C at 3.3 V and 27 C at 3.0 V, give 0.359 / 0.323 and 0.306 / 0.405
LSB). Weights measured at 27 C hold the row at 70 C and at -40 C with no run to spare, and fail it
at 125 C; weights measured at one end of the range fail it at the other. From 27 C and 3.3 V to 125
C and 3.0 V each source's deviation from its mean share shrinks to 0.83 to 0.85 of itself (the
least-squares slope over the 40 runs), and at -40 C and 3.6 V it grows to 1.12 to 1.14 of itself, as
gm/ID of the source devices falls with temperature. The largest deviations are those of sources 13
and 14, 0.78 and 0.72 LSB rms at 27 C. Supply alone moves little: from 3.3 V to 3.0 V at 27 C no
source's share moved by more than 1.2e-4 of itself, and the figures stayed the same in their printed
digits. The ss and ff processes were not run.
