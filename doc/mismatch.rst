Mismatch fit
============

Every spread that the sizer predicts comes from mismatch coefficients of the two 3.3 V devices,
``sg13_hv_nmos`` and ``sg13_hv_pmos``, fitted to the kit's own Monte Carlo and never assumed.
``make mismatch`` (``dacres mismatch``) runs the kit's mismatch models (``cornerMOShv.lib``, section
``mos_tt_mismatch``), fits the coefficients, checks them and writes ``build/mismatch.json``, the
check report ``build/mismatch/check.txt`` and the plot ``build/plots/mismatch.png``. The fit is
written only when the check passes.

What is fitted
--------------

The kit draws four values for every device instance: a threshold shift ``delvto`` with a standard
deviation of A_VT / sqrt(m W L), a mobility factor ``factuo`` with A_beta / sqrt(m W L), and the
width and length themselves, each with 3 nm. The fit is per device: each coefficient is the spread
of one device, not of the difference of a pair, which is sqrt(2) larger. For the relative spread of
the drain current it fits

    sigma^2(ID)/ID^2 = (k_beta^2 A_beta^2 + (gm/ID)^2 A_VT^2) / (m W L) + (k_W s_W / W)^2 + (k_L s_L / L)^2

with A_VT, A_beta, s_W and s_L unknown. The k are the nominal model's sensitivities of the drain
current to each drawn value: k_beta = dln ID / dln mu, k_W = W dln ID / dW and
k_L = -L dln ID / dL. For an ideal long, wide device every k is 1, and the formula is the area law
with width and length terms. The kit's devices are far from that at the edges of the design space,
so the fit takes the k from nominal simulations of the same devices:

.. list-table:: Sensitivities of the nominal models, tt, VDS = 1 V (``make mismatch``, 2026-12-20,
   ``build/mismatch.json``)
   :header-rows: 1

   * - Device
     - gm/ID (1/V)
     - k_W, W = 0.5 um
     - k_L, L = L_min
     - k_L, L = 1 um
     - k_beta, L = L_min
   * - NMOS
     - 2
     - 0.98
     - 1.49
     - 0.97
     - 0.90
   * - NMOS
     - 15
     - 1.18
     - 4.21
     - 0.46
     - 0.99
   * - PMOS
     - 2
     - 0.86
     - 1.48
     - 1.12
     - 0.77
   * - PMOS
     - 15
     - 0.62
     - 2.82
     - 1.43
     - 0.99

At the least length the threshold rolls off with L, so 3 nm of length moves the current up to four
times more than 3 nm / L alone. A PMOS finger of 0.5 um has a width effect on its threshold that
takes back up to 40% of the width term, and the NMOS one adds to it. The plain area law, with every
k = 1, cannot recover the kit's 3 nm from the same data; it is fitted beside the main fit and shown
in the tables below.

Monte Carlo
-----------

All runs are at tt (27 C), |VDS| = 1.0 V, with source and body grounded. Every geometry is one
finger (``ng=1``).

- A nominal run per device (every instance ``mm_ok=0``) sweeps VGS from 0 to 3.3 V in 5 mV steps
  for 15 finger widths from 0.5 to 10 um at L = 10 um, 20 lengths from the kit's least
  (0.45 um NMOS, 0.4 um PMOS) to 30 um at W = 10 um, and every Monte Carlo geometry. Each geometry
  has a nominal instance, one 0.2% wider and one 0.2% longer; a second sweep raises ``factuo`` of
  each nominal instance by 0.001. The k follow from the ratios of the currents, and are tabulated
  against gm/ID from 1.5 to 16 on the strong-inversion side of the greatest gm/ID.
- The bias points are the gate voltages at which the nominal device of each geometry has gm/ID = 2,
  5, 10 and 15 /V. In the gm/ID tables vdsat at gm/ID = 2 is at most 0.75 V (NMOS) and 0.62 V
  (PMOS) for L up to 10 um, so these points are in saturation at 1 V.
- Every geometry has four netlists with their own seeds, each with 500 instances and one nominal
  instance (``mm_ok=0``) that sets ID(nominal). The spread of a point is the standard deviation of
  ID / ID(nominal) - 1 over the 2000 instances.

.. list-table:: Monte Carlo geometries (W/L in um)
   :header-rows: 1

   * - Role
     - Geometries
   * - fit
     - 0.5/L_min, 10/L_min, 1/1, 0.5/2, 3.2/3.2, 2/5, 0.5/12 (0.2 to 10.2 um2; 0.5/12 is the narrow, long one)
   * - left out of the fit
     - 0.5/18.2, narrow and long as a sub-unit source would be (design review R5)
   * - check of m
     - 1.5/1.5 with m = 4

The fit is a least-squares fit of the squared coefficients, bounded at zero, in which every point's
variance is weighted by itself. Beside the four points of each geometry it takes one combination,
x(gm/ID = 2) - (2/15) x(gm/ID = 15) of each instance's deviation x, in which the threshold term
cancels; without it the mobility term, which is at most a sixth of the variance at gm/ID = 2 and
less above, is poorly resolved. A fit with fewer than three geometries, or fewer than three bias points
at a geometry, is refused, and so is one that leaves a coefficient at zero. The standard errors
come from 200 resamplings of the instances of every geometry (fixed seed).

Independence of the draws
-------------------------

The kit draws mismatch while the netlist is parsed. Each instance of a geometry is its own
subcircuit instance, and the draw is taken from ngspice's random generator, which the run seeds
before the netlist is read (``setseed``; ``set rndseed`` alone does not reach the parser in
ngspice 45). How this was confirmed, at W/L = 1/1 um with 500 instances per device, from the values
that each instance drew (its ``w``, ``l``, ``delvto`` and ``factuo``, read back from ngspice after
the operating point), every time ``make mismatch`` runs:

- two runs with one seed draw the same values, to the last digit;
- a run with another seed draws other values (correlation of ``delvto`` between the seeds -0.030
  NMOS, +0.050 PMOS, limit 0.179);
- the standard deviation of each drawn value is the kit's within 4 standard errors (all within 5%);
  its mean is the nominal within 4 standard errors;
- every instance drew a value of its own (500 distinct values of each parameter), neighbouring
  instances are uncorrelated (largest |r| 0.109), and so are the four parameters of one instance
  (largest |r| 0.059); each limit is 4/sqrt(500) = 0.179.

Every netlist of every geometry has a seed of its own, so that no two netlists repeat a draw.

Results
-------

.. list-table:: Fitted coefficients against the kit's own (``make mismatch``, 2026-12-20,
   ``build/mismatch/check.txt``); per device
   :header-rows: 1

   * - Device
     - Coefficient
     - Kit
     - Fit
     - Fit against kit
     - Standard error
     - Plain area law
   * - NMOS
     - A_VT (mV um)
     - 7
     - 7.033
     - +0.5%
     - 0.7%
     - 7.158 (+2.3%)
   * - NMOS
     - A_beta (% um)
     - 0.5
     - 0.516
     - +3.3%
     - 2.2%
     - 0.482 (-3.6%)
   * - NMOS
     - s_W (nm)
     - 3
     - 2.933
     - -2.2%
     - 2.2%
     - 2.903 (-3.2%)
   * - NMOS
     - s_L (nm)
     - 3
     - 3.045
     - +1.5%
     - 2.2%
     - 3.464 (+15.5%)
   * - PMOS
     - A_VT (mV um)
     - 4.5
     - 4.573
     - +1.6%
     - 0.7%
     - 4.625 (+2.8%)
   * - PMOS
     - A_beta (% um)
     - 0.4
     - 0.382
     - -4.6%
     - 3.7%
     - 0.269 (-32.6%)
   * - PMOS
     - s_W (nm)
     - 3
     - 3.046
     - +1.5%
     - 1.8%
     - 2.813 (-6.2%)
   * - PMOS
     - s_L (nm)
     - 3
     - 3.079
     - +2.6%
     - 1.7%
     - 4.175 (+39.2%)

The worst residual of the fit, the fitted spread over the measured one less 1, is -4.0% (NMOS,
0.5/0.45 um at gm/ID = 15, where a spread of 23% is no longer linear in the draws) and +2.8%
(PMOS, 0.5/0.4 um at gm/ID = 10). The plain area law leaves -19.6% (NMOS, 10/0.45 um, gm/ID = 5)
and -13.4% (PMOS, 10/0.4 um, gm/ID = 10). ``build/mismatch.json`` holds every point with its
measured and fitted spread and residual, for both fits.

Second check
------------

The check fails the build, and ``build/mismatch.json`` is not written, unless every row holds:

- each fitted coefficient is within 10% of the kit's own, read from ``sg13g2_moshv_mismatch.lib``;
- ``predict()`` (below) gives the spread of the geometry left out of the fit within 10% at every
  bias point, and so it does for the device with m = 4;
- the draws are independent and follow the seed, as above;
- the nominal gm/ID of every Monte Carlo netlist is within 1% of the nominal run's at the same gate
  voltage (largest difference 0.010%).

.. list-table:: Predicted against measured sigma(ID)/ID (``make mismatch``, 2026-12-20); 2000
   instances each
   :header-rows: 1

   * - Device
     - Geometry
     - gm/ID 2
     - gm/ID 5
     - gm/ID 10
     - gm/ID 15
   * - NMOS
     - 0.5/18.2 um, left out
     - 0.761 / 0.795% (-4.3%)
     - 1.318 / 1.351% (-2.4%)
     - 2.423 / 2.445% (-0.9%)
     - 3.569 / 3.582% (-0.4%)
   * - NMOS
     - 1.5/1.5 um, m = 4
     - 0.576 / 0.561% (+2.6%)
     - 1.218 / 1.193% (+2.1%)
     - 2.365 / 2.319% (+2.0%)
     - 3.529 / 3.464% (+1.9%)
   * - PMOS
     - 0.5/18.2 um, left out
     - 0.620 / 0.626% (-0.8%)
     - 0.915 / 0.926% (-1.1%)
     - 1.583 / 1.592% (-0.5%)
     - 2.309 / 2.311% (-0.1%)
   * - PMOS
     - 1.5/1.5 um, m = 4
     - 0.441 / 0.449% (-1.8%)
     - 0.829 / 0.862% (-3.8%)
     - 1.561 / 1.627% (-4.1%)
     - 2.312 / 2.410% (-4.0%)

For the left-out PMOS device at gm/ID = 2 the area law alone would give 0.33%: the width term
carries most of its spread, as design review R5 found.

Prediction
----------

``dacres.mismatch.load_mismatch("build/mismatch.json")`` gives one model per device, and
``predict(model, l_um, gm_id, finger_w_um=W, fingers=1, m=1)`` the relative spread sigma(ID)/ID of
one device by the formula above. The width is a keyword, either ``finger_w_um`` (as
``dacres.gmid.Lookup`` takes it) or ``total_w_um``, the width of all fingers together, and never
both, so a finger width cannot be read as a total width. The kit draws the total width, so the
width term is s_W over the total width, with k_W looked up at the finger width. The sensitivities
are looked up by finger width (k_W, on the width grid at L = 10 um) and by length (k_L and k_beta,
on the length grid at W = 10 um), linearly in the logarithm of the size and in gm/ID. That the two
are separable is an approximation, which the left-out geometry and the m = 4 device test. gm/ID
outside 2 to 15, a finger width outside the fitted 0.5 to 10 um, a length outside the kit's least
to 30 um, and a multiplier or finger count that is not a whole number of 1 or more are refused.

The kit draws one width and one length for all m copies of an instance, so with m the area terms
fall as 1/m and the width and length terms do not, and ``predict()`` follows the kit. m copies
drawn as separate instances would average the width and length terms too; a unit cell placed as
its own instance is a device with m = 1.

A pytest case sets ``predict()`` with the kit's own coefficients, and sensitivities from a real
nominal run, against a direct kit Monte Carlo of 1.5/1.5 um with m = 4 (800 instances), within
10% at every bias point.

Limits of this fit
------------------

- The coefficients are fitted at tt only, from the kit's ``mos_tt_mismatch`` section, at 27 C,
  VDS = 1 V and VSB = 0. The kit has mismatch sections at the other process corners, and they are
  not fitted here.
- No geometry with more than one finger was run in the Monte Carlo.
- The sensitivity tables are taken at VDS = 1 V; at a lower VDS a short device's k_L differs
  (drain-induced barrier lowering).

Build time
----------

The whole build, with its check and plot, took 91 s on 8 cores and 262 s on 2 cores, the median
wall time of two runs of ``make mismatch`` each, from an empty ``build/mismatch``, on 2026-12-20.
The 2-core runs were pinned to two processors. Of the 80 runs (2 nominal, 78 Monte Carlo
netlists), a netlist of 500 instances takes about 6 s of one core; the run folders take 16 MB.

Plot
----

``build/plots/mismatch.png`` shows, for each device, sigma(ID)/ID times sqrt(m W L) against gm/ID:
the measured points of every geometry (open markers for the geometry left out and the m = 4
device), the fit's prediction for each (lines), and the area law alone (dashed), which every
geometry's line approaches as its width and length terms fade. The panels below show the
residuals of the fit and of the plain area law at the fitted geometries.
