Self-measurement, pre-correction and the linearity yield
========================================================

The core finds the weight of each of its k sources at start-up, by comparisons only, and maps every
10-bit input code onto the sources with those weights. The method is the one of chapter 4 of
"Concepts for Smart AD and DA Converters" (sections 4.4.3 and 4.4.4), with the search started from
all smaller sources on, so that it works under the redundancy row (review R1). In this release the
band-pass filter and comparator of the measurement loop are a behavioural model in
``dacres/selfcal.py``; ``dacres/linearity.py`` computes INL and DNL. The sizer runs both over
10,000 draws of the sources to pick k (review R2), and the mc bench will run them on the simulated
currents of each Monte Carlo run.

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
out 0 (a test shows it on five sources).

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
designs below lose up to 6 points of linearity yield (see Linearity yield).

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
line. A run passes the linearity row's test when the greatest |INL| and the greatest |DNL| are each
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

A test of the search on a design that meets the row shows that every set ends within one I_0 above
its source, and that no weight is 0. The test that every weight lies within one omega_0 of its
current after scaling fails and stands as a listed miss (marked as an expected failure): omega_j
adds up the weights of its set, each of which carries the excess of its own set, so the weights of
the small sources drift from the currents by up to 1.5 omega_0 over 1800 draws of the k = 15 design
of 2026-12-20 (a draw's worst is 0.49 omega_0 at the median). The drift is what limits the
linearity yield below, and why the yield, rather than alpha_0 alone, picks k.
