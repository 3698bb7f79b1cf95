Sizing of the source array
==========================

The core is sized by ``make size`` (``dacres size``). It reads its settings from
``design/dac10.yaml``, the corners and the rows it answers to from ``signoff/dac10.limits.toml``,
the gm/ID table of ``sg13_hv_pmos`` and the mismatch fit, and writes the sized design to
``build/design/dac10.json`` with a report, reStructuredText tables and two plots:
``build/plots/sizer_confidence.png`` (ratios and confidences) and ``build/plots/sizer_devices.png``
(noise by part and Rout at every corner, with the rows' limits). ``make design`` copies the design file to
``design/dac10.json``, where it is committed, and signoff holds the committed file to the one just
built. This note covers the ratios, the unit cell and the stacks, then the cascode, the switch and
the bias with the predictions of full-scale current, output resistance, noise, compliance and the
reference's shared spread. The rule that picks k from the linearity yield comes with the
self-measurement; until then k is an input.

Sources and the criterion
-------------------------

Every source is built from the unit cell's common-source device, drawn in fingers of one width of
the gm/ID table (5 um). A source of at least one unit cell is n whole cells in parallel. A smaller
source is a stack of n such devices in series, which carries about 1/n of a cell. Stacks are used
rather than narrow or long single devices because they track the unit cell over the corners. The
single devices of the sub-unit table of ``make char`` moved by up to 6.8% against the unit cell,
and a stack of eight by at most 0.32%.

Ratios are counted in LSB of the nominal full scale, with the unit cell at u LSB (u a power of
two). For every source j that the redundancy row binds (j >= 1), the sizer asks

    E{r_j} - m_j >= lambda * sigma_rj,  E{r_j} = sum(alpha_i, i < j) - alpha_j + a,
    sigma_rj^2 = sum(sigma_i^2, i <= j),  m_j = eps_sys * alpha_j + delta_j

with a = 0 under the binding row (its least, 0 LSB, read from the limits file) and a = 1 LSB under
the criterion of section 4.4.2 of "Concepts for Smart AD and DA Converters", which also binds
source 0. The criterion is chosen in the settings, and the block is sized with the binding one.
The spread of a source of n cells or a stack of n devices is sigma_u / sqrt(n) of its current,
where sigma_u is the unit cell's device at the corner's gm/ID by the mismatch fit, with its width
and length terms. delta_j is the summed ratio error of the stacks i <= j, taken at the worst corner,
so a common error of the stacks counts in full against the first source of whole cells.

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
   * - ``k``, ``k_table``
     - 15, 11 to 16
     - the source count of the design file, and the counts of the table of designs
   * - ``source.vsd``, ``source.saturation_margin``
     - 0.55 V, 0.1 V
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

Search
------

For each trial (u, finger count and length) the unit cell's gm/ID at every corner is found from the
table at the cell's current, width and VSD, and a trial whose VDSsat leaves less than the margin,
or whose gm/ID lies outside the fit, is not used. Each trial then runs three steps.

#. The ratios are built and truncated once, at the worst corner's sigma_u. Each source after the
   first is the largest that meets the criterion: the most whole cells, else the shortest stack.
   Under the binding row source 0 is the longest stack whose sequence reaches the full scale, and
   the last source takes the whole cells that are left, so the sources add up to within one cell
   of 1024 LSB. The unit cell keeps the current of u LSB of the set full scale (1 mA), and the LSB
   of the design is a 1024th of the sources' sum, which puts the unit cell slightly above u LSB and
   the full scale slightly below 1 mA. The sum must lie within the fullscale row.
#. alpha_0 must stay at most 0.45 LSB.
#. The unit cell is shrunk down the lengths, with the ratios held, while the worst-case confidence
   (the least of (E{r_j} - m_j) / sigma_rj over the bound sources and the corners) stays at least
   lambda. Truncation leaves the larger sources with slack, which this reclaims.

The design of least gate area of the source devices (cells and stack devices) wins. This area
leaves out cascodes, taps and switches; the array area estimate below counts them once the cascode
is sized.

The margins are built with the stack error budget. The stacks of the winning design are then
simulated at every corner (``stack_ratio.sp.j2``: the stacks and a single source device at the
same VB and VSD, VB from a diode-connected device at the unit current). Where a stack misses the
budget at some corner, that unit cell is left out for that k and the search runs again. The
confidence in the design file is taken with delta_j from the simulated errors.

Before the design file is written, the predicted spread is held to the kit's own mismatch. A Monte
Carlo of 400 sources of each kind (the unit cell, the shortest stack and the longest stack), drawn
from the kit's mismatch sections at tt and at the corner of the least confidence, must give each
kind's sigma(I)/I within 15% of the prediction. The reference device is drawn without mismatch, so
only the sources spread. Each run holds at most 400 devices and has its own fixed seed. A kind that
misses the limit stops the sizer with its report written and no design file.

Designs
-------

The tables of this section and the next are the ones written by ``make size`` in its run of
2026-12-20 (the .rst files in ``build/design``), with the settings above. k = 11 to 13 give no design: most of
their trials need an alpha_0 above 0.45 LSB to reach the full scale, as the result column says, and
the sizer left out 14 unit cells over all k in seven rounds because their stacks missed the ratio
error budget at some corner. From k = 15 on, stacks of 32 devices set the least alpha_0, and the
last source takes less than its share.

.. table:: Designs over k (make size, 2026-12-20)

   ==  =======  ========  =============  ================  =====  =======  ===============  =======================
   k   u (LSB)  W/L (um)  alpha_0 (LSB)  stacks            cells  devices  gate area (um2)  least confidence
   ==  =======  ========  =============  ================  =====  =======  ===============  =======================
   11  -        -         -              -                 -      -        -                no design
   12  -        -         -              -                 -      -        -                no design
   13  -        -         -              -                 -      -        -                no design
   14  8        5/0.605   0.4473         18-20-11-6-3-2    126    186      562.6            4.046 (j = 12, ff_cold)
   15  8        5/0.525   0.2682         30-32-17-9-5-3-2  126    224      588.0            5.094 (j = 8, ff_cold)
   16  4        5/0.565   0.1337         30-32-17-9-5-3-2  254    352      994.4            4.195 (j = 8, ff_cold)
   ==  =======  ========  =============  ================  =====  =======  ===============  =======================

The design file holds k = 15. Its unit cell is one 5 um finger with L = 0.525 um at 7.8125 uA, 8.046
LSB of the sources' sum of 0.99428 mA, with its source device at VSD = 0.55 V. Its gm/ID runs from
6.55 /V (ss_hot) to 9.12 /V (ff_cold), and sigma_u from 2.05% (ss_hot) to 2.76% (ff_cold), 2.43% at
tt. The worst stack error is 0.851%, against the 1% budget. The least confidence, 5.094, belongs to
source 8 at ff_cold, the corner whose higher gm/ID gives the largest spread. The shrink stopped
above lambda because every shorter unit cell of this k was left out for its stacks.

.. table:: Sources of the k = 15 design (make size, 2026-12-20)

   ==  ===========  =============  ========  =================  =================  ====================  =============  ================  =========
   j   made of      alpha_j (LSB)  I_j (uA)  sigma(I)/I tt (%)  with s_ref tt (%)  worst sigma(I)/I (%)  delta_j (LSB)  least confidence  at corner
   ==  ===========  =============  ========  =================  =================  ====================  =============  ================  =========
   0   stack of 30  0.2682         0.2611    0.443              0.593              0.503                 0.0023         -                 -
   1   stack of 32  0.2514         0.2448    0.429              0.583              0.487                 0.0044         6.09              ff_cold
   2   stack of 17  0.4733         0.4605    0.589              0.709              0.668                 0.0080         9.87              ff_cold
   3   stack of 9   0.8940         0.8688    0.810              0.900              0.918                 0.0132         9.04              ff_cold
   4   stack of 5   1.6092         1.5601    1.086              1.155              1.232                 0.0183         11.55             ff_cold
   5   stack of 3   2.6820         2.5928    1.402              1.457              1.591                 0.0297         16.10             ff_cold
   6   stack of 2   4.0230         3.8820    1.717              1.762              1.948                 0.0633         22.55             ff_cold
   7   1 cell       8.0460         7.8125    2.429              2.461              2.755                 0.0633         8.55              ff_cold
   8   2 cells      16.0920        15.6250   1.717              1.762              1.948                 0.0633         5.09              ff_cold
   9   3 cells      24.1381        23.4375   1.402              1.457              1.591                 0.0633         18.19             ff_cold
   10  6 cells      48.2761        46.8750   0.992              1.067              1.125                 0.0633         12.80             ff_cold
   11  12 cells     96.5523        93.7500   0.701              0.804              0.795                 0.0633         8.86              ff_cold
   12  24 cells     193.1050       187.5000  0.496              0.633              0.562                 0.0633         5.96              ff_cold
   13  47 cells     378.1630       367.1880  0.354              0.530              0.402                 0.0633         7.53              ff_cold
   14  31 cells     249.4270       242.1880  0.436              0.588              0.495                 0.0633         210.36            ff_cold
   ==  ===========  =============  ========  =================  =================  ====================  =============  ================  =========

I_j is u LSB of the set full scale per cell, and for a stack its simulated current at tt.
sigma(I)/I is the source's own spread from its source devices. The column with s_ref is the
prediction that the sigma rows are held to: s_j,pred^2 = s_j^2 + s_ref^2, with the cascode's share
in s_j (review R3).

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
  body effect that the cascode's has, which leaves the reference cascode 0.26 to 0.30 V of VSD over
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

.. table:: Devices of the core (make size, 2026-12-20)

   ===============================  ================  ================  ================
   device                           W/L (um)          fingers           body
   ===============================  ================  ================  ================
   source device (every unit cell)  5/0.525           1                 n-well on VDD
   cascode (every unit cell)        5/0.4             1                 n-well on VDD
   switch, each of a pair           5 per finger/0.4  1 to 8 by source  n-well on VDD
   reference: 38 unit cells         as the unit cell  -                 n-well on VDD
   level shift, VB to VC            350/0.4           70                own n-well on VB
   ===============================  ================  ================  ================

IREF is 296.875 uA (38 unit currents) and M = 3.35.

.. table:: Body connections of the switch (make size, 2026-12-20)

   ===========  =========  =================  ====================  ===================  ======
   switch body  cascode    least Rout (MOhm)  least compliance (V)  area estimate (um2)  result
   ===========  =========  =================  ====================  ===================  ======
   source       5/0.45 um  2.55               2.167                 7312
   vdd          5/0.4 um   22                 2.194                 6923                 chosen
   ===========  =========  =================  ====================  ===================  ======

With its body on VDD the on switch stays saturated and cascodes the source a second time, and the
kit's least length, 0.4 um, already holds the 2 MOhm: the least Rout is 22 MOhm, at sf_hot. With the
body on its own source the switch is in triode, and the cascode at 0.4 um gives 1.914 MOhm at sf_hot
(5/0.4 um; 1.933 MOhm with two fingers), so that option needs 0.45 um for 2.55 MOhm. The report
lists every cascode tried with its result. The two options
reach about the same compliance, since at the compliance limit both switches are in triode. The
chosen design draws the cascode at the kit's least length, so the short-cascode fault, which sets
the cascode to that length, changes nothing and cannot fail the rout row; it is to stay in as a
listed miss with these figures (review R4).

.. table:: Bias options that hold the noise budget (make size, 2026-12-20)

   ===========  ===============  ===========================  =====================  ===============  ======
   switch body  reference cells  filter                       worst noise (pA/rtHz)  gate area (um2)  result
   ===========  ===============  ===========================  =====================  ===============  ======
   source       38               none                         26.86                  283
   source       4                100 kHz, 52.2 kOhm, 27.9 pF  27.00                  7776
   source       28               300 kHz, 6.14 kOhm, 77.5 pF  27.00                  21748
   vdd          38               none                         26.87                  316              chosen
   vdd          4                100 kHz, 52.2 kOhm, 27.9 pF  27.00                  7778
   vdd          26               300 kHz, 6.09 kOhm, 77.6 pF  27.00                  21755
   ===========  ===============  ===========================  =====================  ===============  ======

A low mirror ratio without a filter is the smaller design by a factor of 25: a filter that lets
the reference shrink to 4 cells needs 28 pF, and one at 300 kHz needs a resistor small enough for
its own noise, which the capacitor then pays for (review R9).

.. table:: Predictions per corner at full scale (make size, 2026-12-20)

   =======  =======  ======  ======  ==============  ====================  ========================  ===============  ===========  ===============  ==============  =========
   corner   VDD (V)  VB (V)  VC (V)  VSD source (V)  VSD ref. cascode (V)  least cascode margin (V)  full scale (mA)  Rout (MOhm)  noise (pA/rtHz)  compliance (V)  s_ref (%)
   =======  =======  ======  ======  ==============  ====================  ========================  ===============  ===========  ===============  ==============  =========
   tt       3.3      2.468   1.755   0.550           0.282                 0.907                     0.9948           51.5         25.45            2.513           0.394
   ss_hot   3        2.189   1.507   0.511           0.299                 0.624                     0.9948           28.3         26.83            2.194           0.333
   ff_cold  3.6      2.788   2.094   0.550           0.261                 1.234                     0.9949           61.6         23.91            2.840           0.447
   sf_hot   3.3      2.584   2.005   0.449           0.267                 1.024                     0.9956           22           26.87            2.435           0.343
   fs_cold  3.3      2.391   1.591   0.615           0.294                 0.821                     0.9946           75.7         23.82            2.495           0.432
   =======  =======  ======  ======  ==============  ====================  ========================  ===============  ===========  ===============  ==============  =========

.. table:: Output noise at 1 MHz by part, pA/rtHz (make size, 2026-12-20)

   =======  ==============  =====================  =================  ===============  ==========  ===============
   corner   source devices  cascodes and switches  reference times M  filter resistor  VC (bound)  total (pA/rtHz)
   =======  ==============  =====================  =================  ===============  ==========  ===============
   tt       12.20           0.069                  22.34              0.00             0.144       25.45
   ss_hot   12.86           0.106                  23.54              0.00             0.231       26.83
   ff_cold  11.46           0.056                  20.98              0.00             0.114       23.91
   sf_hot   12.88           0.136                  23.58              0.00             0.296       26.87
   fs_cold  11.42           0.051                  20.90              0.00             0.104       23.82
   =======  ==============  =====================  =================  ===============  ==========  ===============

s_ref is the unit cell's spread, its cascode's share included (0.02% to 0.04%), over sqrt(N_R). The
level shift moves VC for the reference and the array alike, and its mismatch is left out.

Budgets at the design point
---------------------------

The budgets of the architecture's hand estimates, recomputed with the table values of the run above.

.. list-table:: Budgets with table values (make size, 2026-12-20)
   :header-rows: 1

   * - Budget
     - Hand estimate in the architecture
     - With table values
   * - Headroom at ss_hot, VDD 3.0 V
     - source VSD about 0.77 V, cascode VSD at least 0.9 V; full scale within 0.02% up to 1.95 V with
       a triode switch, about 0.4 V less with a saturated one
     - source VSD 0.511 V (VDSsat 0.230 V), the least array cascode 0.624 V above its VDSsat;
       full scale within 0.1% up to 2.194 V with the switch on VDD and 2.167 V with its own well
   * - Noise at 1 MHz, 30 pA/rtHz
     - array alone 10 to 12 pA/rtHz; bias within about 25 pA/rtHz in quadrature
     - source devices 11.4 to 12.9 pA/rtHz; reference times M 20.9 to 23.6 pA/rtHz; total 23.8 to
       26.9 pA/rtHz
   * - Rout at full scale, 1 MOhm
     - 6 MOhm at ss_hot with a 3.4/1.0 um unit and a 6.8/0.4 um cascode behind an ideal switch;
       about 50 to 150 MOhm with a saturated switch
     - 28.3 MOhm at ss_hot and 22 MOhm at sf_hot with the 5/0.525 um unit, a 5/0.4 um cascode and
       the switch on VDD; 3.8 MOhm at ss_hot and 2.55 MOhm at sf_hot with its own well and a 5/0.45
       um cascode
   * - Matching
     - sigma_u of 1% to 2% for a unit of 8 LSB; k of 15 or 16; about 130 unit cells
     - sigma_u 2.05% to 2.76% for a unit of 8 LSB; k = 15 as the input; 126 unit cells and 98 stack
       devices
   * - Array area
     - about 130 unit cells of 40 um2 with dummies, taps and guard ring, below 0.02 mm2
     - 5867 um2 for the array (unit cells of 23.3 um2 with stacks, a ring of dummy cells and a
       2 um guard ring), 741 um2 for the switch pairs, 316 um2 of gate in the bias

The area estimate takes the cell's strip from the layout's own sizes (``layout/devices.tcl``): the
3.4/1.0 um unit cell with two 3.4/0.4 um cascode fingers comes to 23.154 um2, as signoff measured
that layout.

Checks
------

.. table:: Spread of the k = 15 design's sources against the kit's Monte Carlo (make size, 2026-12-20)

   =======  ===========  =========  =============  ============  =======
   corner   source       mean (uA)  predicted (%)  measured (%)  error
   =======  ===========  =========  =============  ============  =======
   tt       unit cell    7.7031     2.4287         2.5090        -3.20%
   tt       stack of 2   3.8281     1.7174         1.6728        +2.67%
   tt       stack of 32  0.2414     0.4293         0.4600        -6.67%
   ff_cold  unit cell    7.7185     2.7553         2.6913        +2.38%
   ff_cold  stack of 2   3.8272     1.9483         1.8313        +6.39%
   ff_cold  stack of 32  0.2407     0.4871         0.5672        -14.13%
   =======  ===========  =========  =============  ============  =======

The longest stack spreads more than the sqrt(n) law gives, by 6.7% at tt and 14.1% at ff_cold,
against the limit of 15%: that is close to the limit. In a stack only the device at the drain is
saturated and the others run in triode, so the devices do not share the current's error equally,
and less so in the weaker inversion of ff_cold. The sigma_lsb rows, at tt, allow 25%.

.. table:: Second checks of the unit cell at every corner: predicted against ngspice (make size, 2026-12-20)

   =======  ==========================  ===========================  ========================  ==========================
   corner   cell current (limit 1%)     cell Rout (limit 10%)        source VSD (limit 10 mV)  cell noise at 1 MHz (10%)
   =======  ==========================  ===========================  ========================  ==========================
   tt       7.8180 / 7.8192 uA, -0.02%  261.5 / 270.6 MOhm, -3.38%   -0.24 mV                  1.0818 / 1.0845 pA, -0.25%
   ss_hot   7.8179 / 7.8264 uA, -0.11%  204.2 / 210.5 MOhm, -3.04%   -0.07 mV                  1.1404 / 1.1469 pA, -0.57%
   ff_cold  7.8189 / 7.8158 uA, +0.04%  276.5 / 284.5 MOhm, -2.82%   -0.16 mV                  1.0161 / 1.0175 pA, -0.14%
   sf_hot   7.8240 / 7.8286 uA, -0.06%  170.7 / 182.5 MOhm, -6.48%   -0.05 mV                  1.1419 / 1.1514 pA, -0.82%
   fs_cold  7.8164 / 7.8211 uA, -0.06%  293.8 / 299.2 MOhm, -1.80%   -0.17 mV                  1.0125 / 1.0137 pA, -0.12%
   =======  ==========================  ===========================  ========================  ==========================

The source device alone agrees within 0.11% to 0.76% in noise. The Rout from the table's gds is 1.8%
to 6.5% below the simulated one at every corner, so the Rout predictions lean low.

.. table:: Second check of the reference's spread at tt (make size, 2026-12-20)

   ====================================  =========  =========  ======  =====
   figure                                predicted  simulated  error   limit
   ====================================  =========  =========  ======  =====
   s_ref (%)                             0.39401    0.3936     +0.11%  15%
   one unit cell with its reference (%)  2.4606     2.329      +5.65%  15%
   ====================================  =========  =========  ======  =====

At every corner the unit cell of the smallest source of whole cells is simulated in ngspice at its
predicted VB, VC and drain voltage, with a noiseless current sense, its Rout from the current with
the drain 10 mV either side, together with its source device alone at the predicted VSD. The kit's Monte Carlo draws 400 references (38 cells and the level shift, IREF from
an ideal source), each with one unit cell and a copy of the reference's 38 cells as a source, at
most 400 devices to a run, each run with its own fixed seed. The copy and the reference are alike,
so the copy spreads sqrt(2) s_ref, which gives s_ref without the fit. A check that misses its limit
stops the sizer with its report written and no design file.

.. list-table:: Second checks of the sizer's figures (``tests/test_sizer.py``, ``tests/test_devices.py``)
   :header-rows: 1

   * - Figure
     - Check
   * - ratios under the binding row
     - the first three sources of one setting (u = 8 LSB, sigma_u = 2%, source 0 a stack of 20)
       against a hand calculation: stacks of 22 and 12, with the confidences of the stacks one
       shorter (3.822 and 3.575) and of the chosen ones (11.37 and 17.56)
   * - the thesis's criterion
     - equation 4.15 at sigma_u = 7.5% and lambda = 4 gives table 4.5 to its four printed
       decimals, and alpha_0 = 0.741644 from the closed form sqrt(alpha_0) = (-0.3 + sqrt(4.09)) / 2.
       The sizer's criterion gives exactly lambda at every one of those ratios.
   * - gm/ID of the unit cell
     - the table inverted at a given width against the closed form of a synthetic table, on a grid
       line and between two, within 0.5%
   * - the table at a given VGS
     - on a grid node it is the table; between grid lines in L, VDS and VSB at once it agrees with
       the gm/ID path within 0.5% on a synthetic table
   * - stack ratio error
     - the stack deck against the sub-unit deck of ``make char`` for a stack of eight 3.4/1.0 um
       devices at tt, within 2e-5
   * - worst-case confidence
     - a design just below lambda is refused and one just above accepted, a stack just past its
       budget is refused, and the least over sources and corners is picked with unequal values in
       both orders
   * - Rout of one unit cell
     - against a hand calculation r1 + r2 + (gm2 + gmb2) r1 r2 with gm, gds and gmb from the gm/ID
       path of a synthetic table, within 2%, and against the current of two more solves 10 mV
       either side of the drain, within 5%; in ``make size`` against ngspice, above
   * - noise, full scale and Rout of a design
     - the reference's noise against M^2 N_R times a reference cell's, the full scale against the
       sum of the sources and Rout against the sources in parallel, on a synthetic table
   * - rows and headroom
     - Rout, noise, full scale (both edges) and compliance each just inside and just past its limit,
       each saturation margin just past it, the worst cascode and the noisier corner in both orders
   * - area estimate
     - the cell's strip against signoff's area of the unit cell's layout

The deliberate test bug ``tests/faults/sizer_confidence_max.patch`` turns the least into the
greatest. A test applies it to a copy, and the patched sizer shrinks the unit cell further and
writes a design whose true least confidence is below lambda. The signoff fault that holds the
redundancy row to it comes with the array layout.

Limits of the model
-------------------

- The mismatch fit is made at tt and is used at every corner at that corner's gm/ID. Its
  sensitivities come from tt as well.
- A stack's spread is taken as that of n independent devices, sigma_u / sqrt(n), which the kit's
  Monte Carlo above bounds within 15%.
- The unit cell's gm/ID and spread are taken at VSD = 0.55 V at every corner; the bias puts the
  source devices at 0.449 V (sf_hot) to 0.615 V (fs_cold).
- The table's noise is taken at VDS = 1 V and equal gm/ID; the source devices sit near 0.55 V. The
  check above holds the unit cell within 0.25% at tt.
- Rout is small-signal, from the table's gds. A stack's resistance is understated. The array's
  wiring, the switch's off half and the outputs' parasitics are left out until the benches.
- The area is an estimate: a square array, one ring of dummy cells and a 2 um guard ring, and the
  switch pairs as drawn in dac10_switch with a 1.8 um p-well between own wells (rule NW.b1).

``make size`` took 268 s on 6 cores (``taskset -c 2-7``), one run on 2026-12-20, when the unit
cell was checked at tt only: the search on one core, then seven rounds of stack runs, the 84 runs of
the spread check, the device sizing on one core and the 201 runs of the second checks on all of
them. The unit cell's check at the other four corners adds four short runs; that version was not
timed on its own.
