gm/ID tables
============

The sizer picks every device of the core from gm/ID tables of the two 3.3 V devices,
``sg13_hv_nmos`` and ``sg13_hv_pmos``. ``make tables`` (``dacres tables``) sweeps both in ngspice
with the kit's PSP 103 models at the five locked corners, checks the result against direct
operating points, and writes ``build/tables/DEVICE.npz``, the check report
``build/tables/check.txt`` and plots in ``build/plots/``. The tables are written only when the
check passes.

Sweeps
------

Each device is a single finger (``ng=1``) with its source grounded. A PMOS is swept with negative
gate and drain voltages and its body above the source, and the tables hold magnitudes for both
devices.

.. list-table:: Grid of the tables
   :header-rows: 1

   * - Axis
     - Values
   * - corner
     - tt, ss_hot, ff_cold, sf_hot and fs_cold, from ``signoff/dac10.limits.toml``
   * - finger width W
     - 0.5 and 5 um
   * - L
     - 13 values from the kit's minimum (0.45 um NMOS, 0.4 um PMOS) to 10 um, about 1.3 apart
   * - VSB
     - 0, 0.25, 0.5, 0.75 and 1.0 V
   * - VDS
     - 23 values from 0.05 to 3.3 V, 50 mV apart up to 0.4 V
   * - VGS
     - 0 to 3.3 V in 25 mV steps

One ngspice run covers one corner, width and length: a DC sweep of VGS for every VSB and VDS,
then a noise analysis at every VGS of the grid. The 260 runs fan out over a process pool, each in
its own folder with one ngspice thread, and every finished run prints a progress line.

.. list-table:: Quantities
   :header-rows: 1

   * - Name
     - Unit
     - Definition
   * - ``id_w``
     - A/um
     - drain terminal current (PSP's ``ide``) over W
   * - ``gm_id``, ``gds_id``
     - 1/V
     - PSP's ``gm`` and ``gds``, the derivatives of that current, over the current
   * - ``gmb_gm``
     - 1
     - ``gmb`` over ``gm``
   * - ``vth``, ``vdsat``
     - V
     - PSP's ``vth`` and ``vdss``
   * - ``cgg_w``
     - F/um
     - gate capacitance over W
   * - ``noise_thermal_w``, ``noise_flicker_w``
     - A^2/Hz/um
     - drain current noise at 1 MHz, VDS = 1.0 V and VSB = 0, over W

The noise is the output of an ngspice noise analysis with the drain current sensed by a
current-controlled source. The flicker part is the model's flicker contribution. The white part,
called thermal here, is the total less the flicker part, so it holds the channel's thermal and
induced gate noise and the small gate and bulk resistance noise.

A sweep fails the build when it stops short (a point that does not converge ends the DC sweep),
when ngspice reports an error, when the drain current is not positive anywhere, when gm/ID does
not fall steadily from its greatest value to the top of the VGS grid, or when a noise point is
missing, unparsed or has its white part lost in the flicker part. Nothing is filled in.

Near VGS = 0 gate-induced drain leakage and junction leakage take over the drain current, so gm/ID
there can be small or below zero. These points stay in the table, but the lookup never uses them.

Finger width
------------

The current per width of a finger depends strongly on the finger width in these models, and not
steadily: at the check point an NMOS finger of 1 um carries 45% more current per width than one
of 5 um, one of 0.5 um 27% more. For this reason every width is a full table of its own, and the
lookup refuses a width that the table does not hold. A device is drawn as fingers of one of the
tabulated widths. The rows marked "from the 5 um table" in the check report show what a single
finger of another width would carry.

.. list-table:: One finger of another width against the 5 um table, tt, gm/ID = 10 /V, L = 1 um,
   VDS = 1 V (``make tables``, 2026-12-20)
   :header-rows: 1

   * - Finger width
     - NMOS, table ID over direct ID
     - PMOS, table ID over direct ID
   * - 1 um
     - -31.3%
     - -9.3%
   * - 2 um
     - -12.5%
     - -3.9%
   * - 10 um
     - +2.9%
     - +0.9%
   * - 20 um
     - +4.0%
     - +1.3%

Lookup
------

``dacres.gmid.Lookup(path, corner, finger_w_um)`` reads a table and gives a ``Point`` from gm/ID,
L, VDS, the drain current and VSB: VGS, the total width and W/L, the number of fingers (not
rounded), gm, gds, gmb, vth, vdsat, cgg, and the white and flicker noise power at 1 MHz.

- On every VGS sweep the lookup uses only the branch from the greatest gm/ID towards strong
  inversion. gm/ID above a sweep's greatest value, or below its value at VGS = 3.3 V, is outside
  the table and refused with the node where it failed.
- Between grid lines L is interpolated in its logarithm, VDS linearly, and VSB linearly in
  sqrt(1 V + VSB), which follows the body effect. Quantities that span decades (ID/W, gds/ID,
  cgg/W and the noise) are interpolated in their logarithm.
- The noise is taken at the table's own bias (VDS = 1.0 V, VSB = 0) whatever VDS and VSB are asked
  for, and scaled with the width that carries the current there.
- L, VDS or VSB outside the grid, a corner or finger width that the table does not have, and a
  table built for another kit are refused with an error that names the limit.

Second check
------------

At one point of each device and finger width (tt, gm/ID = 10 /V, L = 1 um, VDS = 1 V, VSB = 0,
one finger of the tabulated width) the lookup is set against a direct operating-point run of the
same device. The direct drain current, and gm and gds as central differences over 1 mV of that
current, must agree within 1%. The direct noise is the model's own operating-point figures: flicker
must agree within 1%, and the white part within 5% of the channel noise ``sid``, because the table's
white part also holds the gate and bulk resistance noise. Every table's greatest gm/ID must stay
below 1/U_T at its corner's temperature, so that the slope factor n it implies is at least 1.

.. list-table:: Second check (``make tables``, 2026-12-20, ``build/tables/check.txt``)
   :header-rows: 1

   * - Device
     - Finger
     - ID
     - gm/ID
     - gds
     - white noise
     - flicker noise
   * - NMOS
     - 0.5 um
     - -0.23%
     - +0.18%
     - -0.22%
     - +0.58%
     - -0.35%
   * - NMOS
     - 5 um
     - -0.13%
     - +0.09%
     - -0.12%
     - +1.00%
     - -0.19%
   * - PMOS
     - 0.5 um
     - -0.11%
     - +0.07%
     - +0.54%
     - +0.30%
     - -0.19%
   * - PMOS
     - 5 um
     - -0.27%
     - +0.16%
     - -0.94%
     - +0.19%
     - -0.44%

The least slope factor over every width, length and bias was 1.175 (NMOS, ff_cold) and 1.314
(PMOS, ff_cold). The report also shows, without a limit, a point between grid lines in L, VDS and
VSB (L = 1.15 um, VDS = 0.45 V, VSB = 0.375 V): ID within 0.07% and gm/ID within 0.12%, but gds
1.7% (NMOS) and 4.3% (PMOS) off, because gds changes fast near the edge of saturation, so gds
between grid lines close to that edge is good to a few percent only.

Build time
----------

The whole build, with its check and plots, took 66 s on 8 cores and 175 s on 2 cores, the median
wall time of two runs of ``make tables`` each, from an empty ``build/tables``, on 2026-12-20. The
2-core runs were pinned to two processors. Each table file takes about 56 MB, and the raw output
of a run is removed once it is in the table.

Plots
-----

``build/plots/gmid_DEVICE_wW.png`` shows, at tt and VSB = 0, gm/ID against ID/W and the intrinsic
gain gm/gds against gm/ID at VDS = 1 V, and the white and flicker noise over ID against gm/ID, for
every L. ``build/plots/gmid_DEVICE_corners.png`` shows gm/ID and the intrinsic gain at every corner
for the shortest length, 1 um and 10 um, on the 5 um finger. At 125 C and 10 um the gain falls
near the greatest gm/ID, where the drain junction leakage takes over gds.
