Sizing of the source array
==========================

The core is sized by ``make size`` (``dacres size``). It reads its settings from
``design/dac10.yaml``, the corners and the rows it answers to from ``signoff/dac10.limits.toml``,
the gm/ID table of ``sg13_hv_pmos`` and the mismatch fit, and writes the sized design to
``build/design/dac10.json`` with a report, reStructuredText tables and four plots:
``build/plots/sizer_confidence.png`` (ratios and confidences), ``build/plots/sizer_devices.png``
(noise by part and Rout at every corner, with the rows' limits), ``build/plots/sizer_linearity.png``
(INL and DNL over the behavioural Monte Carlo) and ``build/plots/sizer_transfer.png`` (one draw
before and after self-measurement). ``make size-checks`` holds the chosen design to the kit's
Monte Carlo and to ngspice, and ``make design`` then copies the design file to
``design/dac10.json``, where it is committed; signoff holds the committed file to the one just
built. This note covers the ratios, the unit cell and the stacks, then the cascode, the switch and
the bias with the predictions of full-scale current, output resistance, noise, compliance and the
reference's shared spread. k is the least source count whose design holds the linearity yield of
the behavioural Monte Carlo; the model behind it is in the note Self-measurement, pre-correction and
the linearity yield.

Sources and the criterion
-------------------------

Every source is built from the unit cell's common-source device, drawn in fingers of one width of
the gm/ID table (5 um). A source of at least one unit cell is n whole cells in parallel. A smaller
source is a stack of n such devices in series, which carries about 1/n of a cell. Stacks are used
rather than narrow or long single devices because they track the unit cell over the corners. In
the sub-unit table of ``make char`` with the sized 5/0.525 um device, the single devices move by up
to 13% against the unit cell over the corners, and a stack of eight by at most 0.53%.

Ratios are counted in LSB of the nominal full scale, with the unit cell at u LSB (u a power of
two). For every source j that the redundancy row binds (j >= 1), the sizer asks

    E{r_j} - m_j >= lambda * sigma_rj,  E{r_j} = sum(alpha_i, i < j) - alpha_j + a,
    sigma_rj^2 = sum(sigma_i^2, i <= j),  m_j = eps_sys * alpha_j + delta_j

with a = 0 under the binding row (its least, 0 LSB, read from the limits file) and a = 1 LSB under
the criterion of section 4.4.2 of "Concepts for Smart AD and DA Converters", which also binds
source 0. The criterion is chosen in the settings, and the block is sized with the binding one.
The spread of a source of n cells is sigma_u / sqrt(n) of its current, where sigma_u is the unit
cell's device at the corner's gm/ID by the mismatch fit, with its width and length terms. A stack of
n devices spreads by F_n sigma_u / sqrt(n), where F_n, the stack's factor at that corner, comes from
the weight of each of its devices (section Stack weights). delta_j is the summed ratio error of the
stacks i <= j, taken at the worst corner, so a common error of the stacks counts in full against
the first source of whole cells.

.. list-table:: Settings in ``design/dac10.yaml``
   :header-rows: 1

   * - Setting
     - Value
     - Meaning
   * - ``confidence``
     - 4
     - lambda
   * - ``eps_sys``
     - 0.005
     - gradients and IR drop along the array, as a share of alpha_j
   * - ``subunit_error``
     - 0.01
     - budget of a stack's ratio error against 1/n, at every corner
   * - ``alpha0_max_lsb``
     - 0.45
     - greatest alpha_0, 0.5 LSB less 0.05 LSB for the measurement
   * - ``k_table``
     - 11 to 16
     - the source counts tried; the least whose design holds is the design
   * - ``source.vsd``, ``source.saturation_margin``
     - 0.45 V, 0.1 V
     - VSD of the common-source device at tt, which the bias's level shift sets, and the least VSD -
       VDSsat of the source devices and the array's cascodes at every corner
   * - ``search``
     - u of 4, 8 and 16 LSB, 1 or 3 fingers, 48 lengths from 0.4 to 10 um, stacks of at most 32
     - the trials
   * - ``cascode``
     - 1 or 2 fingers, 2 MOhm
     - the cascode's finger counts, and the least predicted Rout at full scale at every corner,
       twice the rout row's least
   * - ``switch``
     - L = 0.4 um, 50 uA per finger, body on the pair's source or on VDD
     - each device of a switch pair, and the body connections that are weighed
   * - ``bias``
     - 4 to 128 reference cells, level shift of L = 0.4 um, filters of 100 and 300 kHz
     - the reference, the level shift from VB to VC, and the VB filters weighed against none
   * - ``margins``
     - 0.9, 0.3 V
     - predicted noise at most 0.9 of the noise row's 30 pA/rtHz; compliance at least V_OUT plus
       0.3 V at every corner
   * - ``selfcal``
     - 0.05 LSB, 9 votes, 0.15 LSB, 10^-4
     - the comparator model and the gap test (note Self-measurement, pre-correction and the
       linearity yield)
   * - ``linearity``
     - 10,000 draws, screens of 1000, seed 20500, 99%
     - the behavioural Monte Carlo and the least linearity yield at every corner of the linearity
       row (tt, ss_hot, ff_cold)

The source devices sit at VSD = 0.45 V. At 0.55 V the reference cells' cascode of the k = 16
design's unit cell (u = 4 LSB, half the current of the earlier u = 8 LSB) fell into triode at
ss_hot with every cascode tried (VSD 0.176 V against VDSsat 0.189 V with 5/0.4 um), since it
sits at VSG_R - VSD_R and the smaller current lowers VSG_R.

Stack weights
-------------

In a stack of n source devices in series only the device at the drain end, next to the cascode, is
saturated. The others run in triode and share the stack's VSD, so their mismatch does not reach the
stack's current alike: at tt, a gate shift of the device at the drain end of the stack of 27 moves
the stack's current 3.44 times as much as the same shift of the device at VDD (table below). Taken
alike, as sigma_u / sqrt(n), the devices understate the stack's spread.

The sizer therefore takes each stack's spread from its devices. Two ngspice runs per corner
(``stack_weights.sp.j2``) hold every stack of the design and one lone source device (the stack of
1), each at the unit cell's VB from a diode-connected device at the unit current and with its drain
at VDD less VSD, as in the stack runs of the search:

- The sweep run gives every device its own gate source and a current source across it, and steps
  them one device at a time in one dc sweep: the gate 0.1 mV up and down, then a current of 10^-3
  of the stack's current across the device and back. It yields, for each device, w = d ln I / dV of
  the stack's current for the device's gate lowered, and c, the share of a current across the
  device that reaches the stack's current.
- The copies run takes one operating point with four copies of every device, whose terminals
  follow the device's own through buffers so that they do not load it: one as drawn, one with W
  0.2% wider, one with L 0.2% longer, and one whose mobility factor (factuo) is 10^-3 higher. They
  give the device's own sensitivities k_W, k_L and k_beta at its own operating point, as the
  mismatch fit defines them (note Mismatch fit).

A device's own mismatch is a current across it (its W, L and mobility) or a shift of its gate (its
threshold), so each of the fit's four terms enters with its own weight:

    (sigma(I)/I)^2 = sum over the devices of (c k_beta)^2 A_beta^2 / (W L) + w^2 A_VT^2 / (W L)
                     + (c k_W s_W / W)^2 + (c k_L s_L / L)^2

with W and L of one device and c and w divided by the sum of the c over the stack. That sum is 1: a
stack whose devices all carry 1% more current at their own terminals carries 1% more. The same sum
over the lone device gives its spread, and the stack's factor is F_n = sqrt(n) sigma_stack /
sigma_lone, which is 1 when the n devices weigh alike. The sizer takes F_n sigma_u / sqrt(n) as the
stack's own spread at that corner, with sigma_u the unit cell's spread from the fit as before; the
cascode's share adds to it as for a unit cell.

A run is refused, and the sizing stops, where a figure is missing or not finite, a weight is zero or
below, the c of a stack add up to 1 by more than 10^-3 either way, or the copy as drawn carries its
device's stack current by more than 1% either way. In the run below the sums of c lay within 2.1e-4
of 1 at every corner. The copies lay within 5.2e-8 of their stack's current at tt and at the cold
corners, and within 6.1e-4 at ss_hot and 6.6e-4 at sf_hot. That the difference appears only at
the hot corners points to the junction leakage of the stacks' inner nodes, which adds to the current
along a stack towards its drain; this reading was not simulated apart.

The search itself walks and screens its candidates with the devices taken alike (section Search),
since the weights take two runs for every unit cell and corner. The design that the search finds
for a k is then weighed at every corner, and its confidence and its linearity yield with the
simulated stacks are taken with the factors. A design whose confidence then falls below lambda at
some corner is refused and its k searched again, as one whose yield misses 99%. The runs are made
once for each unit cell and corner.

.. table:: Spread factors of the stacks of the k = 16 design over sigma_u / sqrt(n) (make size of 2026-12-21)

   =====  =========  =============  ==============  =============  ==============  ==================  ===================
   stack  factor tt  factor ss_hot  factor ff_cold  factor sf_hot  factor fs_cold  threshold only, tt  w drain / w VDD, tt
   =====  =========  =============  ==============  =============  ==============  ==================  ===================
   2      1.0271     1.0245         1.0301          1.0230         1.0312          1.0286              1.63
   3      1.0425     1.0377         1.0474          1.0356         1.0493          1.0429              2.01
   5      1.0572     1.0500         1.0652          1.0472         1.0676          1.0564              2.43
   8      1.0662     1.0570         1.0765          1.0539         1.0794          1.0644              2.77
   15     1.0729     1.0620         1.0855          1.0585         1.0888          1.0701              3.16
   27     1.0759     1.0639         1.0898          1.0603         1.0933          1.0726              3.44
   29     1.0761     1.0640         1.0901          1.0604         1.0936          1.0727              3.47
   =====  =========  =============  ==============  =============  ==============  ==================  ===================

The column "threshold only" is the factor from the threshold term alone, sqrt(n sum w^2) / sum w.
The last column is w of the device at the drain end over w of the device at VDD. The factors grow
with the stack's length, and are largest at the cold corners, whose higher gm/ID runs the devices
nearer weak inversion, and smallest at the hot ones. With the factors, the least confidence of the
stacks falls from 4.737 to 4.360, both at source 2 (the stack of 15) at ff_cold, and that of source
1 from 5.05 to 4.64. 4.360 is now the design's least confidence; before, it was 4.392 at source 8
(2 cells), which the factors touch only through the stacks before it (now 4.38).

The chosen design did not change: the search takes the same candidates in the same order, since it
takes the devices alike, and the design it finds for k = 16 holds lambda = 4 and 99% yield with the
factors (least confidence 4.360, yields 99.93% at tt, 99.96% at ss_hot and 99.94% at ff_cold,
against 99.92%, 99.93% and 99.93% before; with 10,000 draws a yield near 99.93% has a standard
error of 0.03 points). No design was refused for its confidence with the factors. k = 14 and 15
gave no design before their stacks were weighed, at the screen or at the stacks' budget. Their
screens take the devices alike; with the factors the stacks spread wider, which is expected to
lower a screen's yield, not to raise it. The screens were not run again with the factors.
``make size-checks`` holds the weighted spreads of the stacks of 27 and of 3 to the kit's Monte
Carlo (section Checks).

Search
------

For each trial (u, finger count and length) the unit cell's gm/ID at every corner is found from the
table at the cell's current, width and VSD, and a trial whose VDSsat leaves less than the margin,
or whose gm/ID lies outside the fit, is not used. For each k the candidates come from three steps,
which take the devices of a stack alike (sigma_u / sqrt(n)).

#. The ratios are built and truncated once, at the worst corner's sigma_u of the trial. Each source
   after the first is the largest that meets the criterion: the most whole cells, else the shortest
   stack. Under the binding row source 0 is the longest stack whose sequence reaches the full
   scale, and the last source takes the whole cells that are left, so the sources add up to within
   one cell of 1024 LSB. The unit cell keeps the current of u LSB of the set full scale (1 mA), and
   the LSB of the design is a 1024th of the sources' sum, which puts the unit cell slightly above u
   LSB and the full scale slightly below 1 mA. The sum must lie within the fullscale row.
#. alpha_0 must stay at most 0.45 LSB.
#. The unit cell is walked down the lengths, with the ratios held, while the worst-case confidence
   (the least of (E{r_j} - m_j) / sigma_rj over the bound sources and the corners) stays at least
   lambda. Truncation leaves the larger sources with slack, which this reclaims. Every length of
   the walk is a candidate.

The candidates are taken in order of the gate area of their source devices (cells and stack
devices). This area leaves out cascodes, taps and switches; the array area estimate below counts
them once the cascode is sized. Each candidate must pass three tests, cheapest first, again with
the devices of a stack taken alike.

#. Its linearity yield is screened with 1000 draws at the corner of the linearity row with the
   widest unit spread. A candidate below 99% less three standard errors of the screen (98.06%) is
   passed over. The screens of the next eight candidates run together over the cores.
#. Its stacks are simulated (``stack_ratio.sp.j2``: the stacks and a single source device at the
   same VB and VSD, VB from a diode-connected device at the unit current), each unit cell, device
   count and corner once. The corner at which the most candidates have missed the budget so far
   is simulated first, and the other corners together only when the stacks hold there. A
   candidate with a stack whose ratio error against 1/n passes the budget at some corner is
   passed over.
#. Its yield is judged with 10,000 draws at each corner of the linearity row, with its nominal
   ratios, and must be at least 99% at every one.

The first candidate that passes all three is the design of that k, and the least k with a design is
the design. Each test depends on the candidate alone, so the order of the tests does not change the
candidate that passes all three first, nor the set of candidates judged in full. The screen came
after the stacks until the run of 2026-12-20 below: a stack run costs about ten times a screen, and
most candidates whose screen holds still miss the stack budget, so the stacks are now simulated for
81 candidates rather than 231, mostly at one corner. ``test_search_with_the_screen_first_finds_the_design_of_the_stacks_first_order``
in ``tests/test_sizer_search.py`` holds the search to the earlier order on five seeded draws of screen,
stack and full results over the candidates of a synthetic table, and the run below wrote the
committed design file again byte for byte.

The design found for a k then has its stacks weighed (section Stack weights). Its confidence is
taken again with delta_j from the simulated stack errors and the stacks' factors in their spreads,
and its yield with the simulated stack errors in the ratios and the same factors; a design whose
confidence then falls below lambda, or whose yield misses 99%, is refused and its k searched
again. The cascode, switch and bias of the chosen design are sized next (section
Cascode, switch and bias). A design for which none holds is refused in the same way, and the sizer
stops after three such designs in a row. The draws hold every source's own spread; the reference's
shared spread scales every source alike and leaves INL and DNL alone. The yield that the sizer
holds counts the draws without a gap, and the report sets beside it the share of every draw that
holds INL and DNL, which is what the linearity row counts (note Self-measurement, pre-correction
and the linearity yield).

``make size`` writes the design file and leaves the chosen design for ``make size-checks``, which
holds its predictions to the kit's Monte Carlo and to ngspice (section Checks). ``make design``
copies the design file into ``design/`` only when those checks pass.

Designs
-------

The tables of this section and the next are the ones written by ``make size`` in its run of
2026-12-21 on six cores (``taskset -c 2-7``) that wrote the committed design file again byte for
byte (the .rst files in ``build/design``), with the settings above. The run before the stacks were
weighed (2026-12-20, two cores) found the same design and the same search counts below; its least
confidence and yields are given where they differ. k = 11 to 13 give no design:
most of their trials need an alpha_0 above 0.45 LSB to reach the full scale, or leave the unit cell
less than 0.1 V above VDSsat at VSD = 0.45 V. k = 14 and 15 give no design either: none of their
candidates both screens above the floor and holds the stack budget. The best screens below the
floor reach 98.00% at both k, and 9 candidates of k = 14 and 76 of k = 15 screen above it but
miss the stack budget. The search screened 236 candidates, simulated the stacks of 81 in 113 runs,
and judged one in full.

.. table:: Designs over k (make size of 2026-12-21)

   ==  =======  ========  =============  ================  =====  =======  ===============  ======================  ===============  =============================================================================================================================================================================
   k   u (LSB)  W/L (um)  alpha_0 (LSB)  stacks            cells  devices  gate area (um2)  least confidence        linearity yield  result
   ==  =======  ========  =============  ================  =====  =======  ===============  ======================  ===============  =============================================================================================================================================================================
   11  -        -         -              -                 -      -        -                -                       -                no design: unit cell not usable in 131 of 288 trials, e.g. VDSsat 0.352 V at corner ss_hot leaves less than 0.1 V below VSD 0.45 V
   12  -        -         -              -                 -      -        -                -                       -                no design: alpha_0 above 0.45 LSB in 155 of 288 trials, e.g. 2.005 LSB at u = 4
   13  -        -         -              -                 -      -        -                -                       -                no design: alpha_0 above 0.45 LSB in 157 of 288 trials, e.g. 1.336 LSB at u = 4
   14  -        -         -              -                 -      -        -                -                       -                no design: no design holds 99% linearity yield: 103 screened, 9 passed over for their stacks or refused, 0 judged in full, best 98.00% (u = 4, 15/5.04 um, alpha_0 0.309 LSB)
   15  -        -         -              -                 -      -        -                -                       -                no design: no design holds 99% linearity yield: 120 screened, 76 passed over for their stacks or refused, 0 judged in full, best 98.00% (u = 8, 5/1.47 um, alpha_0 0.268 LSB)
   16  4        5/0.525   0.1486         27-29-15-8-5-3-2  254    343      900.4            4.360 (j = 2, ff_cold)  99.93% (tt)      design
   ==  =======  ========  =============  ================  =====  =======  ===============  ======================  ===============  =============================================================================================================================================================================

The design is k = 16. Its unit cell is one 5 um finger with L = 0.525 um at 3.90625 uA (u = 4 LSB),
4.011 LSB of the sources' sum of 0.99725 mA, with its source device at VSD = 0.45 V. Its gm/ID runs
from 8.51 /V (ss_hot) to 12.04 /V (ff_cold), and sigma_u from 2.59% (ss_hot) to 3.57% (ff_cold),
3.11% at tt. alpha_0 is 0.149 LSB, from a stack of 27. The worst stack error is 0.921%, against the
1% budget. The least confidence, 4.360, belongs to source 2 (the stack of 15) at ff_cold, the
corner whose higher gm/ID gives the largest spread and the largest stack factors; before the stacks
were weighed it was 4.392, at source 8. The linearity yield is 99.93% at tt, 99.96% at ss_hot and
99.94% at ff_cold, against 99.92%, 99.93% and 99.93% before (note Self-measurement, pre-correction
and the linearity yield).

.. table:: Sources of the k = 16 design (make size of 2026-12-21)

   ==  ===========  =============  ========  =================  =================  ====================  =============  ================  =========
   j   made of      alpha_j (LSB)  I_j (uA)  sigma(I)/I tt (%)  with s_ref tt (%)  worst sigma(I)/I (%)  delta_j (LSB)  least confidence  at corner
   ==  ===========  =============  ========  =================  =================  ====================  =============  ================  =========
   0   stack of 27  0.1486         0.1451    0.644              0.721              0.749                 0.0013         -                 -
   1   stack of 29  0.1383         0.1351    0.621              0.701              0.723                 0.0026         4.64              ff_cold
   2   stack of 15  0.2674         0.2610    0.862              0.921              1.000                 0.0048         4.36              ff_cold
   3   stack of 8   0.5014         0.4887    1.172              1.216              1.359                 0.0079         5.69              ff_cold
   4   stack of 5   0.8022         0.7806    1.470              1.506              1.700                 0.0112         15.32             ff_cold
   5   stack of 3   1.3370         1.2977    1.872              1.900              2.158                 0.0141         15.25             ff_cold
   6   stack of 2   2.0055         1.9431    2.259              2.282              2.600                 0.0293         18.67             ff_cold
   7   1 cell       4.0110         3.9062    3.110              3.127              3.569                 0.0293         7.31              ff_cold
   8   2 cells      8.0220         7.8125    2.199              2.223              2.524                 0.0293         4.38              ff_cold
   9   3 cells      12.0331        11.7188   1.796              1.825              2.061                 0.0293         14.35             ff_cold
   10  6 cells      24.0661        23.4375   1.270              1.310              1.457                 0.0293         10.11             ff_cold
   11  12 cells     48.1323        46.8750   0.898              0.955              1.030                 0.0293         7.00              ff_cold
   12  24 cells     96.2645        93.7500   0.635              0.713              0.729                 0.0293         4.72              ff_cold
   13  47 cells     188.5180       183.5940  0.454              0.558              0.521                 0.0293         5.90              ff_cold
   14  93 cells     373.0250       363.2810  0.323              0.457              0.370                 0.0293         5.77              ff_cold
   15  66 cells     264.7270       257.8120  0.383              0.502              0.439                 0.0293         216.07            ff_cold
   ==  ===========  =============  ========  =================  =================  ====================  =============  ================  =========

I_j is u LSB of the set full scale per cell, and for a stack its simulated current at tt.
sigma(I)/I is the source's own spread from its source devices, a stack's with its factor. The column
with s_ref is the prediction that the sigma rows are held to: s_j,pred^2 = s_j^2 + s_ref^2, with the
cascode's share in s_j (review R3). The stacks' spreads lie 2.7% (stack of 2) to 7.6% (stack of 29)
above those of the run before at tt; the sources of whole cells are as before.

Cascode, switch and bias
------------------------

Every device is ``sg13_hv_pmos`` in fingers of 5 um. Their operating points are solved from the
gm/ID table at every corner through the currents of devices in series: the table is read at a given
VGS, each grid node at equal overdrive (VGS - VTH), since the threshold moves with VSB between grid
lines. At the unit's bias that reading agrees with the gm/ID path within 0.01% and with a direct
operating point within 0.2%.

- The unit cell is its source device under a cascode, both in the array's n-well on VDD. Its output
  resistance is r1 + r2 + (gm2 + gmb2) r2 r1.
- The reference is N_R unit cells whose drains are joined at VB, the gate line of every source
  device, and a level shift from VB down to VC: one device with its gate and drain on VC and its
  body on VB, in an n-well of its own. IREF is drawn out of VC. The reference cells sit at the
  array's VSD, which the level shift puts at VSG_R + VSG_shift - VSG_cascode; the reference cells'
  cascode sits at VSG_R - VSD_R. With the body on its own source, the level shift's VSG lacks the
  body effect that the cascode's has, which leaves the reference cascode 0.28 to 0.33 V of VSD over
  the corners, and VSD_R follows the threshold of the source devices. The level shift is sized at tt for
  VSD = ``source.vsd``, in whole fingers. No resistor sets VC, so VC tracks the devices' thresholds
  over the corners rather than a resistor's spread.
- Each source drives a switch pair with 0 V on the gate of the on device, in fingers of 50 uA.
  Its body is weighed on the array's n-well (VDD) and on an n-well of its own tied to the pair's
  common source.

The cascode is the shortest on the table's length grid, then the fewest fingers, that keeps every
source device and array cascode 0.1 V above its VDSsat, the reference cascode out of triode, and
Rout at full scale at least 2 MOhm at every corner, with the switch modelled as it is biased. The
switch's body connection with the least area estimate wins, and on equal area the one with the
higher least compliance. The bias is the one of least gate area whose noise stays within 0.9 of the
noise row at every corner. Without a filter that is the fewest reference cells; with a filter, for
each corner frequency, the reference cells and the largest resistor that hold the budget, and the
MOS capacitor that sets the corner with the resistor and the reference's 1/gm. The filter
resistor's own area is left out. A design is refused when a prediction misses a row: Rout below 2
MOhm or below the rout row, noise above 0.9 of its row, the full-scale current plus or minus lambda
times its spread outside the fullscale row, or a compliance below V_OUT + 0.3 V.

The noise at 1 MHz counts every source device through its cascode and switch (a stack of n as 1/n of
a cell), the cascodes and switches through their source impedances, the reference cells times the
mirror ratio M = I_FS / IREF through the filter, the filter resistor times the array's gm, and VC
through the source devices' gds. The last is an upper bound, since the reference takes most of a
move of VC back. The table's noise is taken at equal gm/ID; a switch in triode is counted as 4kT (gm
+ gds). Output resistance is the sources in parallel, each n cells with its switch on top; a stack
is taken as a cell scaled to its current, which understates it. Compliance is the highest output
voltage at which the full-scale current stays within 0.1% of its value at V_OUT = 1.0 V, found
on a 0.1 V scan and refined by bisection. The full-scale current at IREF = N_R unit currents holds
the mirror's systematic error: the array's cascode drains sit lower than the reference's, so each
cell carries about 0.07% more than its reference cell at tt.

.. table:: Devices of the core (make size of 2026-12-20)

   ===============================  ================  ================  ================
   device                           W/L (um)          fingers           body
   ===============================  ================  ================  ================
   source device (every unit cell)  5/0.525           1                 n-well on VDD
   cascode (every unit cell)        5/0.4             1                 n-well on VDD
   switch, each of a pair           5 per finger/0.4  1 to 8 by source  n-well on VDD
   reference: 92 unit cells         as the unit cell  -                 n-well on VDD
   level shift, VB to VC            3090/0.4          618               own n-well on VB
   ===============================  ================  ================  ================

IREF is 359.375 uA (92 unit currents) and M = 2.78. The level shift must drop only
VSD + VSG_cascode - VSG_R at 359 uA, which puts it in weak inversion at 618 fingers (1236 um2 of
gate, most of the bias's 1662 um2). A longer device would need still more width at that VSG.

.. table:: Body connections of the switch (make design of 2026-12-22)

   ===========  =========  =================  ====================  ===================  ======
   switch body  cascode    least Rout (MOhm)  least compliance (V)  area estimate (um2)  result
   ===========  =========  =================  ====================  ===================  ======
   source       5/0.45 um  2.04               2.264                 11928
   vdd          5/0.4 um   17.6               2.291                 11904                chosen
   ===========  =========  =================  ====================  ===================  ======

With its body on VDD the on switch stays saturated and cascodes the source a second time, and the
kit's least length, 0.4 um, already holds the 2 MOhm: the least Rout is 17.6 MOhm, at sf_hot. With
the body on its own source the switch is in triode, and the cascode at 0.4 um gives 1.492 MOhm at
sf_hot (5/0.4 um; 1.458 MOhm with two fingers), so that option needs 0.45 um for 2.04 MOhm. The report
lists every cascode tried with its result. The two options
reach about the same compliance, since at the compliance limit both switches are in triode. The
chosen design draws the cascode at the kit's least length, so the short-cascode fault, which sets
the cascode to that length, changes nothing and cannot fail the rout row; it is to stay in as a
listed miss with these figures (review R4).

.. table:: Bias options that hold the noise budget (make size of 2026-12-20)

   ===========  ===============  ===========================  =====================  ===============  ======
   switch body  reference cells  filter                       worst noise (pA/rtHz)  gate area (um2)  result
   ===========  ===============  ===========================  =====================  ===============  ======
   source       92               none                         26.95                  1173
   source       4                100 kHz, 25.1 kOhm, 48.7 pF  27.00                  15104
   source       8                300 kHz, 0.217 kOhm, 133 pF  27.00                  41182
   vdd          92               none                         26.94                  1662             chosen
   vdd          4                100 kHz, 25.1 kOhm, 48.7 pF  27.00                  15125
   vdd          8                300 kHz, 0.219 kOhm, 133 pF  27.00                  41182
   ===========  ===============  ===========================  =====================  ===============  ======

A low mirror ratio without a filter is the smaller design by a factor of 9: a filter that lets the
reference shrink to 4 cells needs 49 pF, and one at 300 kHz needs a resistor small enough for its
own noise, which the capacitor then pays for (review R9).

.. table:: Predictions per corner at full scale (make size of 2026-12-20)

   =======  =======  ======  ======  ==============  ====================  ========================  ===============  ===========  ===============  ==============  =========
   corner   VDD (V)  VB (V)  VC (V)  VSD source (V)  VSD ref. cascode (V)  least cascode margin (V)  full scale (mA)  Rout (MOhm)  noise (pA/rtHz)  compliance (V)  s_ref (%)
   =======  =======  ======  ======  ==============  ====================  ========================  ===============  ===========  ===============  ==============  =========
   tt       3.3      2.544   1.961   0.450           0.306                 1.047                     0.9978           48.2         25.70            2.650           0.324
   ss_hot   3        2.281   1.759   0.390           0.329                 0.788                     0.9980           26.1         26.92            2.291           0.270
   ff_cold  3.6      2.854   2.271   0.464           0.282                 1.358                     0.9979           57.1         24.28            2.953           0.372
   sf_hot   3.3      2.673   2.251   0.331           0.296                 1.185                     0.9987           17.6         26.94            2.356           0.277
   fs_cold  3.3      2.459   1.773   0.527           0.314                 0.949                     0.9976           71.1         24.16            2.621           0.361
   =======  =======  ======  ======  ==============  ====================  ========================  ===============  ===========  ===============  ==============  =========

.. table:: Output noise at 1 MHz by part, pA/rtHz (make size of 2026-12-20)

   =======  ==============  =====================  =================  ===============  ==========  ===============
   corner   source devices  cascodes and switches  reference times M  filter resistor  VC (bound)  total (pA/rtHz)
   =======  ==============  =====================  =================  ===============  ==========  ===============
   tt       13.22           0.068                  22.03              0.00             0.107       25.70
   ss_hot   13.85           0.116                  23.08              0.00             0.197       26.92
   ff_cold  12.49           0.054                  20.81              0.00             0.081       24.28
   sf_hot   13.86           0.159                  23.10              0.00             0.274       26.94
   fs_cold  12.43           0.049                  20.72              0.00             0.073       24.16
   =======  ==============  =====================  =================  ===============  ==========  ===============

s_ref is the unit cell's spread, its cascode's share included (0.02% to 0.04%), over sqrt(N_R). The
level shift moves VC for the reference and the array alike, and its mismatch is left out.

Budgets at the design point
---------------------------

The budgets of the architecture's hand estimates, recomputed with the table values of the run above.

.. list-table:: Budgets with table values (make size of 2026-12-20)
   :header-rows: 1

   * - Budget
     - Hand estimate in the architecture
     - With table values
   * - Headroom at ss_hot, VDD 3.0 V
     - source VSD about 0.77 V, cascode VSD at least 0.9 V; full scale within 0.02% up to 1.95 V with
       a triode switch, about 0.4 V less with a saturated one
     - source VSD 0.390 V (VDSsat 0.193 V), the least array cascode 0.788 V above its VDSsat;
       full scale within 0.1% up to 2.291 V with the switch on VDD and 2.264 V with its own well
   * - Noise at 1 MHz, 30 pA/rtHz
     - array alone 10 to 12 pA/rtHz; bias within about 25 pA/rtHz in quadrature
     - source devices 12.4 to 13.9 pA/rtHz; reference times M 20.7 to 23.1 pA/rtHz; total 24.2 to
       26.9 pA/rtHz
   * - Rout at full scale, 1 MOhm
     - 6 MOhm at ss_hot with a 3.4/1.0 um unit and a 6.8/0.4 um cascode behind an ideal switch;
       about 50 to 150 MOhm with a saturated switch
     - 26.1 MOhm at ss_hot and 17.6 MOhm at sf_hot with the 5/0.525 um unit, a 5/0.4 um cascode
       and the switch on VDD; 2.04 MOhm at sf_hot with its own well and a 5/0.45 um cascode
   * - Matching
     - sigma_u of 1% to 2% for a unit of 8 LSB; k of 15 or 16; about 130 unit cells
     - sigma_u 2.59% to 3.57% for a unit of 4 LSB; k = 16 from the linearity yield; 254 unit
       cells and 89 stack devices
   * - Array area
     - about 130 unit cells of 40 um2 with dummies, taps and guard ring, below 0.02 mm2
     - 9452 um2 for the array (unit cells of 23.3 um2 and stacks in 13 rows of 22 slots, a ring of
       dummy cells and the guard ring), 790 um2 for the switch pairs, 1662 um2 of gate in the bias

The area estimate takes the cell's strip from the layout's own sizes (``layout/devices.tcl``): the
3.4/1.0 um unit cell with two 3.4/0.4 um cascode fingers comes to 23.154 um2, as signoff measured
that layout. The array is taken as the placement lays it out (note Source array layout): its cells
and stacks in the least grid of unit-cell slots whose width over height lies from 0.8 to 1.25, a
ring of dummy cells, and the guard ring with the thick gate oxide past it, 2.81 um on every side,
from the same file. For the design that is 9451.7 um2, the area that signoff measured of
``dac10_csa``. A design of so few slots that no grid lies within those ratios is taken as a square
of its cells and stacks; the placement refuses such a design.

Checks
------

``make size-checks`` (``dacres size-checks``) holds the chosen design to the kit's own mismatch and
to ngspice. It reads the design that ``make size`` leaves beside the design file
(``build/design/sized.pickle``), writes its report into ``build/design/checks/``, and writes
``build/design/checks.txt`` only when every check passes. A check that misses its limit stops it
with its report written, and ``make design`` then leaves the committed design file as it was. The
checks run once in ``make`` and in CI, and a rebuild of the design file alone (``make size``) does
not run them.

The predicted spread is held to a kit Monte Carlo of 400 sources of each kind (the unit cell, the
shortest stack and the longest stack), drawn from the kit's mismatch sections at tt and at the
corner of the least confidence. Each kind's sigma(I)/I must lie within 15% of the prediction, a
stack's with its factor. The reference device is drawn without mismatch, so only the sources
spread. Each run holds at most 400 devices and has its own fixed seed. A spread measured from 400
samples has a standard error of 1/sqrt(2 x 399) = 3.5% of itself, under a third of the 15% limit.

.. table:: Spread of the k = 16 design's sources against the kit's Monte Carlo (make size-checks of 2026-12-21)

   =======  ===========  =========  =============  ============  =======
   corner   source       mean (uA)  predicted (%)  measured (%)  error
   =======  ===========  =========  =============  ============  =======
   tt       unit cell    3.8369     3.1101         3.2291        -3.69%
   tt       stack of 2   1.9085     2.2589         2.1375        +5.68%
   tt       stack of 29  0.1327     0.6215         0.6081        +2.20%
   ff_cold  unit cell    3.8388     3.5694         3.6369        -1.86%
   ff_cold  stack of 2   1.9093     2.5999         2.5211        +3.12%
   ff_cold  stack of 29  0.1321     0.7225         0.7191        +0.48%
   =======  ===========  =========  =============  ============  =======

The error is the prediction over the measured spread, less 1. The samples are those of the run of
2026-12-20; the predictions of the stacks now carry their factors. With the devices taken alike,
as in that run, the stack of 29 lay 5.03% (tt) and 7.83% (ff_cold) below its measured spread, and
the stack of 2 2.89% and 0.11% above it.

A second Monte Carlo holds the weighting itself, tighter: 2000 stacks of 27 (source 0) and 2000 of
3 (source 5), each alone at tt, drawn as above with the reference device without mismatch, at most
800 devices and one fixed seed a run (seeds 5001 onward, 77 runs). Each stack's measured spread must
lie within 5% of F_n sigma_u / sqrt(n). A spread from 2000 samples has a standard error of
1/sqrt(2 x 1999) = 1.6% of itself, so the 5% limit lies 3.2 standard errors out. The report sets
beside it the spread with the devices taken alike.

.. table:: Spread of two stacks from their devices' weights against the kit's Monte Carlo, 2000 stacks each at tt (make size-checks of 2026-12-21)

   ===========  =========  ============  ===========  ============  ======  ========
   source       mean (uA)  weighted (%)  n alike (%)  measured (%)  error   n alike
   ===========  =========  ============  ===========  ============  ======  ========
   stack of 27  0.1424     0.6439        0.5985       0.6502        -0.95%  -7.94%
   stack of 3   1.2753     1.8719        1.7956       1.8922        -1.07%  -5.11%
   ===========  =========  ============  ===========  ============  ======  ========

With the weights both stacks lie within 1.1% of the kit, within one standard error; taken alike
they lay 7.9% and 5.1% below it, 5 and 3 standard errors. The factors come from the two weight runs
of the nominal devices alone; nothing of these samples enters them. The sigma_lsb rows, at tt, allow
25%.

.. table:: Second checks of the unit cell at every corner: predicted against ngspice (make size-checks of 2026-12-21)

   =======  ==========================  ===========================  ========================  ==========================
   corner   cell current (limit 1%)     cell Rout (limit 10%)        source VSD (limit 10 mV)  cell noise at 1 MHz (10%)
   =======  ==========================  ===========================  ========================  ==========================
   tt       3.9091 / 3.9110 uA, -0.05%  477.9 / 498.5 MOhm, -4.13%   -0.20 mV                  0.8278 / 0.8311 pA, -0.40%
   ss_hot   3.9101 / 3.9145 uA, -0.11%  358.5 / 362.1 MOhm, -0.99%   -0.07 mV                  0.8673 / 0.8750 pA, -0.89%
   ff_cold  3.9096 / 3.9097 uA, -0.00%  505.1 / 519.9 MOhm, -2.84%   -0.31 mV                  0.7819 / 0.7838 pA, -0.24%
   sf_hot   3.9133 / 3.9121 uA, +0.03%  272.2 / 279.3 MOhm, -2.57%   -0.08 mV                  0.8680 / 0.8790 pA, -1.25%
   fs_cold  3.9083 / 3.9143 uA, -0.15%  542.4 / 553.8 MOhm, -2.04%   -0.17 mV                  0.7783 / 0.7801 pA, -0.24%
   =======  ==========================  ===========================  ========================  ==========================

The source device alone agrees within 0.23% to 1.23% in noise. The Rout from the table's gds is 1.0%
to 4.1% below the simulated one at every corner, so the Rout predictions lean low.

.. table:: Second check of the reference's spread at tt (make size-checks of 2026-12-21)

   ====================================  =========  =========  ======  =====
   figure                                predicted  simulated  error   limit
   ====================================  =========  =========  ======  =====
   s_ref (%)                             0.32427    0.31833    +1.87%  15%
   one unit cell with its reference (%)  3.1271     3.212      -2.64%  15%
   ====================================  =========  =========  ======  =====

At every corner the unit cell of the smallest source of whole cells is simulated in ngspice at its
predicted VB, VC and drain voltage, with a noiseless current sense, its Rout from the current with
the drain 10 mV either side, together with its source device alone at the predicted VSD.

The kit's Monte Carlo draws 400 references (92 cells and the level shift, IREF from an ideal
source), each with one unit cell and one unit cell drawn without mismatch (the kit's ``mm_ok=0``),
two references to a run of at most 400 devices, each run with its own fixed seed. The cell without
mismatch moves with the reference's VB and VC alone, so its spread is s_ref itself, measured without
the fit. Both figures come from 400 samples, with a standard error of 3.5% against the 15% limit.
Until the run of 2026-12-20, a copy of the reference's 92 cells stood in place of the cell without
mismatch and spread by sqrt(2) s_ref. That copy doubled the devices of every reference to 371 and
cost about 4.2 s a run on one core, some 1700 CPU-s for the 400 runs; it gave s_ref +1.80% and the
unit cell +1.40% on the same design. Each run starts from the sizer's VB and VC, which spares it
dynamic gmin stepping (146 Newton iterations and 1.14 s of analysis for a run at tt, 22 and 0.26 s
with the start); the check took 464 CPU-s without the start and 344 CPU-s with it, on six cores on
2026-12-21, and gave the same figures in every printed digit.

.. list-table:: Second checks of the sizer's figures
   :header-rows: 1

   * - Figure
     - Check
   * - ratios under the binding row (``tests/test_sizer_ratios.py``)
     - the first three sources of one setting (u = 8 LSB, sigma_u = 2%, source 0 a stack of 20)
       against a hand calculation: stacks of 22 and 12, with the confidences of the stacks one
       shorter (3.822 and 3.575) and of the chosen ones (11.37 and 17.56)
   * - the thesis's criterion (``tests/test_sizer_ratios.py``)
     - equation 4.15 at sigma_u = 7.5% and lambda = 4 gives table 4.5 to its four printed
       decimals, and alpha_0 = 0.741644 from the closed form sqrt(alpha_0) = (-0.3 + sqrt(4.09)) / 2.
       The sizer's criterion gives exactly lambda at every one of those ratios.
   * - gm/ID of the unit cell (``tests/test_sizer_unit.py``)
     - the table inverted at a given width against the closed form of a synthetic table, on a grid
       line and between two, within 0.5%
   * - the table at a given VGS (``tests/test_gmid.py``)
     - on a grid node it is the table; between grid lines in L, VDS and VSB at once it agrees with
       the gm/ID path within 0.5% on a synthetic table
   * - stack ratio error (``tests/test_sizer_stacks.py``)
     - the stack deck against the sub-unit deck of ``make char`` for a stack of eight 3.4/1.0 um
       devices at tt, within 2e-5
   * - a stack's spread from its devices' weights (``tests/test_sizer_stacks.py``)
     - equal weights give sigma_u / sqrt(n) to 1e-12 for stacks of 2, 3 and 27; the same weights in
       reversed order give the same factor; with the threshold term alone, weights 1 and 3 give the
       hand figure sqrt(2 x 10) / 4 = 1.1180, and a current term enters through c, not w; a missing,
       zero, negative or non-finite weight or sensitivity is refused, as are weight runs with a
       missing figure or lone device, a copy just past 1% and a sum of c just past 10^-3, each
       either way; the weight runs of the kit at tt for stacks of 2 and 3 (the device at the drain
       end weighs more, and 1 < F_2 < F_3 < 1.08). In ``make size-checks`` against the kit's Monte
       Carlo of 2000 stacks of 27 and of 3, above
   * - worst-case confidence (``tests/test_sizer_ratios.py``, ``tests/test_sizer_stacks.py``)
     - a design just below lambda is refused and one just above accepted, a stack just past its
       budget is refused, and the least over sources and corners is picked with unequal values in
       both orders
   * - Rout of one unit cell (``tests/test_devices.py``)
     - against a hand calculation r1 + r2 + (gm2 + gmb2) r1 r2 with gm, gds and gmb from the gm/ID
       path of a synthetic table, within 2%, and against the current of two more solves 10 mV
       either side of the drain, within 5%; in ``make size-checks`` against ngspice, above
   * - noise, full scale and Rout of a design (``tests/test_devices.py``)
     - the reference's noise against M^2 N_R times a reference cell's, the full scale against the
       sum of the sources and Rout against the sources in parallel, on a synthetic table
   * - rows and headroom (``tests/test_devices.py``)
     - Rout, noise, full scale (both edges) and compliance each just inside and just past its limit,
       each saturation margin just past it, the worst cascode and the noisier corner in both orders
   * - area estimate (``tests/test_devices.py``)
     - the cell's strip against signoff's area of the unit cell's layout; the array of the design
       against the placement's grid with the guard ring, and against signoff's area of
       ``dac10_csa`` in the CI run of b6faf47 (95.26 x 99.22 um), within 0.1%
   * - order of the search's tests (``tests/test_sizer_search.py``, ``tests/test_sizer_commands.py``)
     - the search with the screen first finds the design of the earlier order with the stacks first,
       on five seeded draws of screen, stack and full results over the candidates of a synthetic
       table; the stacks of a candidate are simulated first at the corner of the most misses, and
       one that misses there takes no more runs
   * - behavioural Monte Carlo over worker processes (``tests/test_sizer_behavioural.py``)
     - INL, DNL, gaps and passes equal to the bit to those of one process
   * - linearity yield and k (``tests/test_sizer_search.py``, ``tests/test_sizer_behavioural.py``,
       ``tests/test_sizer_commands.py``)
     - a yield just below 99% is refused and one just above accepted, in the search and with the
       simulated stacks; a screen just below its floor skips the full run; the least yield over
       corners is picked with unequal values in both orders; the least k with a design is chosen.
       The model itself is checked against the thesis and a plain computation (note
       Self-measurement, pre-correction and the linearity yield)

The deliberate test bug ``tests/faults/sizer_confidence_max.patch`` turns the least into the
greatest. A test applies it to a copy, and the patched sizer shrinks the unit cell further and
writes a design whose true least confidence is below lambda. The signoff fault that holds the
redundancy row to it comes with the array layout.

Limits of the model
-------------------

- The mismatch fit is made at tt and is used at every corner at that corner's gm/ID. Its
  sensitivities come from tt as well.
- A stack's factor comes from small-signal weights at the nominal operating point. The kit's
  Monte Carlo above holds it within 1.1% for the stacks of 27 and 3 at tt only; at the other
  corners it rests on the weight runs and on the 400-sample check at ff_cold.
- The search builds its ratios, walks its unit cells and screens its candidates with the devices of
  a stack taken alike; only the design it finds for each k is held to lambda and to the yield with
  the factors. Ratios built with the factors could take other stack lengths; that was not run. The
  design found here holds lambda with the factors.
- The unit cell's gm/ID and spread are taken at VSD = 0.45 V at every corner, and so are the
  stacks' ratio errors and weights; the bias puts the source devices at 0.331 V (sf_hot) to
  0.527 V (fs_cold).
- The table's noise is taken at VDS = 1 V and equal gm/ID; the source devices sit near 0.45 V. The
  check above holds the unit cell within 0.40% at tt.
- Rout is small-signal, from the table's gds. A stack's resistance is understated. The array's
  wiring, the switch's off half and the outputs' parasitics are left out until the benches.
- The area is an estimate: the array as the placement lays it out with its guard ring, and the
  switch pairs as drawn in dac10_switch with a 1.8 um p-well between own wells (rule NW.b1). The
  core's wiring, the bias beyond its gate area and the space between the core's blocks are left out.

Cost
----

Both commands count the runs and the processor seconds of every stage, ngspice and the worker
processes included, and print them at the end of their reports (``build/design/cost.rst`` and
``build/design/checks/cost.rst``). The tables below come from the CI run of commit 8cb5401 on a
clean clone on two cores (``taskset -c 0,1``) on 2026-12-21, which wrote the committed design file
and the check figures above again. For the stages in the sizer's own process the runs are the
unit-cell trials at every corner, the search rounds and the designs whose devices were sized.
``make size`` took 2 min 55 s and ``make size-checks`` 6 min 44 s there, against their budgets of 5
and 15 CPU-min in the architecture's section Budgets of the flow.

.. table:: Cost of make size on two cores (CI run of 2026-12-21)

   ======================  ====  =======
   stage                   runs  CPU (s)
   ======================  ====  =======
   unit cells              1440  4.8
   ratios and candidates   1     15.1
   screens                 236   66.4
   stacks                  113   48.5
   stack weights           10    23.6
   full judgements         3     8.9
   judgements with stacks  3     10.7
   devices                 1     15.3
   report and plots        0     3.9
   total                   1807  197.2
   ======================  ====  =======

.. table:: Cost of make size-checks on two cores (CI run of 2026-12-21)

   ================================  ====  =======
   stage                             runs  CPU (s)
   ================================  ====  =======
   kit Monte Carlo of the spread     78    171.0
   kit Monte Carlo of two stacks     77    295.6
   unit cell at every corner         5     0.5
   kit Monte Carlo of the reference  200   312.3
   report                            0     0.0
   total                             360   779.4
   ================================  ====  =======

The run of 2026-12-20 on two cores, before the stacks were weighed, took 128.6 CPU-s for ``make
size`` and 618.8 CPU-s for ``make size-checks``. The weight runs add 23.6 CPU-s to the sizing; the
rest of its rise, about 45 CPU-s, lies in stages that this change left as they were (the screens
took 66.4 CPU-s against 43.2); the screens took 68.4 to 73.1 CPU-s in the four other runs of ``make
size`` of 2026-12-21 (three on six cores, one on two cores beside other work). The check of two
stacks adds 295.6 CPU-s to the checks, and the start of the reference check at the sizer's VB and VC
takes about 120 CPU-s from it (464.5 against 344.3 CPU-s in two runs on six cores, section Checks);
without that start the checks would come to about 900 CPU-s, their whole budget.

Before the screen came ahead of the stacks, ``make size`` held its checks as well and took 2817 s of
user and 56 s of system time on eight cores (8 min 23 s, one run of 2026-12-20 that wrote the
same design file). Four changes brought the design file to 129 CPU-s and the checks to 619 CPU-s,
each with the same results, except the reference check, whose Monte Carlo is new:

- The search screens a candidate before it simulates its stacks, and simulates them first at the
  corner that has failed most often (113 stack runs rather than 1155).
- The behavioural Monte Carlo runs over a process pool. Its pre-correction works on 64 draws at a
  time so that its code arrays stay in the cache, its comparisons count their votes in place, and
  INL and DNL are taken without arrays of every code (about 0.20 s rather than 0.27 s for 1000
  draws of the k = 16 design on one core, with the same doubles).
- The table lookups keep their grids and the node values they have read as Python floats (the
  device sizing takes 13 s rather than 53 to 73 s on one core, with the same doubles).
- The reference check draws a cell without mismatch in place of a copy of the reference's cells
  (section Checks).

Code
----

The sizer is the package ``dacres.sizer``, one module a step in the order in which ``make size``
runs them. A module imports only those before it. Each module has its own test file,
``tests/test_sizer_<module>.py``, and the helpers that several of them share (the synthetic table
and fit, one sizing from them, the fake stack runs) are in ``tests/sizer_helpers.py``.

.. table:: Modules of the sizer

   ===============  ==========================================================================
   module           step
   ===============  ==========================================================================
   ``settings``     the settings file, the rows of the limits file that the sizer answers to,
                    and the inputs of ``dacres size``
   ``unit``         the unit cell's source device at every corner, for every trial
   ``ratios``       sources, the criterion and its confidence, the ratios of a k, the thesis's
                    ratios
   ``search``       the candidates of a k in order of gate area, and the search over them
   ``stacks``       the stacks' ratio errors and device weights in ngspice, and the check of a
                    design with them
   ``behavioural``  the behavioural linearity yield, over worker processes
   ``design_file``  the design file, its reader and the tables of the report
   ``checks``       the kit's Monte Carlo of the spread, of two stacks and of the reference, and
                    the unit cell at every corner, for ``make size-checks``
   ``commands``     the sizing over k, and the commands ``dacres size`` and ``dacres size-checks``
   ===============  ==========================================================================
