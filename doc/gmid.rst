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
     - 23 values (NMOS) and 16 (PMOS) from the kit's minimum (0.45 um NMOS, 0.4 um PMOS) to 10 um,
       densest near the minimum and at two kinks of the NMOS model (see Lengths)
   * - VSB
     - 0, 0.25, 0.5, 0.75 and 1.0 V (NMOS); the same and 1.5, 2.0 and 2.7 V (PMOS), so that a PMOS
       switch with its body on the array's n-well, up to 2.6 V above its source at ff_cold, is in
       the table
   * - VDS
     - 23 values from 0.05 to 3.3 V, 50 mV apart up to 0.4 V
   * - VGS
     - 0 to 3.3 V in 25 mV steps

One ngspice run covers one corner, width and length: a DC sweep of VGS for every VSB and VDS,
then a noise analysis at every VGS of the grid. The 390 runs fan out over a process pool, each in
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

Lengths
-------

L is interpolated in its logarithm, so the grid must be dense where the current at a given gm/ID
bends fastest with L. That is near the least length, where the threshold rolls off, and at two
kinks of the NMOS model. At a fixed bias the NMOS drain current follows L smoothly up to a length
and then turns down within half a nanometre, at L = 2.3717 um for a 0.5 um finger and at
0.6675 um for a 5 um finger. Both kinks sit at the same length at every corner. A grid line is
placed just past each of them (2.372 and 0.668 um).

.. list-table:: L grid
   :header-rows: 1

   * - Device
     - L (um)
   * - ``sg13_hv_nmos``
     - 0.45, 0.475, 0.5, 0.53, 0.56, 0.61, 0.668, 0.7, 0.77, 0.85, 1.0, 1.3, 1.7, 2.2, 2.372, 2.6,
       3.0, 3.5, 4.0, 4.7, 5.5, 7.5, 10
   * - ``sg13_hv_pmos``
     - 0.4, 0.45, 0.5, 0.56, 0.62, 0.7, 0.78, 1.0, 1.3, 1.7, 2.2, 3.0, 4.0, 5.5, 7.5, 10

The grid was set with single-length DC sweeps in 5 mV steps, at VDS = 1 V and VSB = 0, from the
kit's least length to 10 um at every corner and both finger widths, with the interpolation error
taken at seven points inside every interval at gm/ID = 5, 8 and 12 /V. That study is not part of
the build. ``make tables`` holds the result at the middle of every interval (see Between grid
lengths).

Finger width
------------

The current per width of a finger depends strongly on the finger width in these models, and not
steadily. At equal gm/ID (10 /V, L = 1 um, VDS = 1 V, tt) an NMOS finger of 1 um carries 28% more
current per width than one of 5 um, and a finger of 0.5 um 26% more. At equal VGS the same two
fingers carry 45% and 37% more. For this reason every width is a full table of its own, and the
lookup refuses a width that the table does not hold. A device is drawn as fingers of one of the
tabulated widths.

.. list-table:: Current per width of one finger over that of a 5 um finger, tt, L = 1 um,
   VDS = 1 V, VSB = 0, from direct sweeps in 1 mV steps (``make tables``, 2026-12-20,
   ``build/tables/check.txt``)
   :header-rows: 1

   * - Finger width
     - NMOS, equal gm/ID (10 /V)
     - NMOS, equal VGS
     - PMOS, equal gm/ID (10 /V)
     - PMOS, equal VGS
   * - 0.5 um
     - +26.4%
     - +37.4%
     - +10.2%
     - +25.7%
   * - 1 um
     - +28.2%
     - +45.3%
     - +5.7%
     - +10.0%
   * - 2 um
     - +9.3%
     - +14.2%
     - +3.0%
     - +3.8%
   * - 10 um
     - -1.7%
     - -2.9%
     - -1.3%
     - -1.1%
   * - 20 um
     - -2.3%
     - -4.0%
     - -2.0%
     - -1.6%

Equal VGS is taken where the 5 um finger has gm/ID = 10 /V. The sizer works at equal gm/ID, so
that is the basis the design uses. The tables give the 0.5 um figure at equal gm/ID as +26.5%
(NMOS) and +10.1% (PMOS), against +26.4% and +10.2% from the direct sweeps.

Lookup
------

``dacres.gmid.Lookup(path, corner, finger_w_um=W)`` reads a table and gives a ``Point`` from gm/ID,
L, VDS, the drain current and VSB: VGS, the total width and W/L, the number of fingers (not
rounded), gm, gds, gmb, vth, vdsat, cgg, and the white and flicker noise power at 1 MHz. The finger
width is given by keyword only, as ``predict()`` of the mismatch fit takes it, so that it cannot be
read as a total width.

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

``Lookup.at_vgs(L, VGS, VDS, VSB)`` reads the table at a given VGS instead, for operating points
that the sizer solves from the currents of devices in series. It weighs the same grid nodes, each
read at equal overdrive VGS - VTH, because at equal VGS the threshold's move with VSB bends the
current between grid lines: in the PMOS table at tt, L = 0.565 um, VDS = 0.77 V, VSB = 0.3 V and
gm/ID 8 /V, equal VGS put ID/W 2.6% below the gm/ID path, and equal overdrive within 0.01% of it and
within 0.2% of a direct operating point (one probe, 2026-12-20).

Second check
------------

At one point of each device and finger width (tt, gm/ID = 10 /V, L = 1 um, VDS = 1 V, VSB = 0,
one finger of the tabulated width) the lookup is set against a direct operating-point run of the
same device. The direct drain current, and gm and gds as central differences over 1 mV of that
current, must agree within 1%. The direct noise is the model's own operating-point figures: flicker
must agree within 1%, and the white part within 5% of the channel noise ``sid``, because the table's
white part also holds the gate and bulk resistance noise. Every table's greatest gm/ID must stay
below 1/U_T at its corner's temperature, so that the slope factor n it implies is at least 1.

The direct runs resolve their limits at least tenfold. Over 1 mV of VDS the drain current of a long
device changes by 1e-5 of itself or less, so the runs are solved to a relative tolerance of 1e-8
and print their currents with 12 digits. The model's own gm and gds are printed beside the central
differences, and each difference must match them within a tenth of the limit it is held to (0.1%
here, 0.3% for gds between grid lines). The greatest mismatch over every direct run of the build
was 0.0006% for gm and 0.008% for gds.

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
     - -0.20%
     - +0.58%
     - -0.35%
   * - NMOS
     - 5 um
     - -0.13%
     - +0.08%
     - -0.10%
     - +1.00%
     - -0.19%
   * - PMOS
     - 0.5 um
     - -0.11%
     - +0.07%
     - -0.08%
     - +0.30%
     - -0.19%
   * - PMOS
     - 5 um
     - -0.27%
     - +0.16%
     - -0.20%
     - +0.19%
     - -0.44%

The least slope factor over every width, length and bias was 1.174 (NMOS, ff_cold) and 1.314
(PMOS, ff_cold). The report also shows, without a limit, a point between grid lines in L, VDS and
VSB at once (L = 1.15 um, VDS = 0.45 V, VSB = 0.375 V): ID within 0.07% and gm/ID within 0.12%, but
gds 1.6% (NMOS) and 3.5% (PMOS) off, because gds changes fast near the edge of saturation, so gds
between VDS grid lines close to that edge is good to a few percent only.

Between grid lengths
--------------------

At the geometric middle of every L interval, for both devices and finger widths and at every
corner, the lookup is set against a direct operating point at gm/ID = 5 and 12 /V, VDS = 1 V and
VSB = 0. ID and gm/ID must agree within 1% and gds within 3%. That is 740 points, 440 of the NMOS
and 300 of the PMOS, and the report prints every one of them. The build fails, and writes no table,
when one of them fails. With the 13 lengths of the earlier grid the same check failed at 51 points,
worst at the least NMOS interval (0.45 to 0.55 um, ID +7.2% at ff_cold), between 2.2 and 3.0 um on
the 0.5 um NMOS finger (ID -3.3% at fs_cold, across the kink) and at the least PMOS interval (ID
+2.5% at ff_cold).

.. list-table:: Greatest error between grid lengths (``make tables``, 2026-12-20,
   ``build/tables/check.txt``)
   :header-rows: 1

   * - Device
     - Quantity
     - Error
     - Limit
     - Where
   * - NMOS
     - ID
     - -0.70%
     - 1%
     - ss_hot, 0.5 um finger, L = 1.487 um (1.3 to 1.7 um), gm/ID = 12 /V
   * - NMOS
     - gm/ID
     - +0.41%
     - 1%
     - ff_cold, 0.5 um finger, L = 1.487 um, gm/ID = 12 /V
   * - NMOS
     - gds
     - -0.81%
     - 3%
     - ss_hot, 0.5 um finger, L = 1.487 um, gm/ID = 12 /V
   * - PMOS
     - ID
     - +0.63%
     - 1%
     - ff_cold, 5 um finger, L = 0.424 um (0.4 to 0.45 um), gm/ID = 12 /V
   * - PMOS
     - gm/ID
     - +0.27%
     - 1%
     - ff_cold, 5 um finger, L = 8.660 um (7.5 to 10 um), gm/ID = 12 /V
   * - PMOS
     - gds
     - -1.41%
     - 3%
     - fs_cold, 5 um finger, L = 0.474 um (0.45 to 0.5 um), gm/ID = 5 /V

In every interval gm/ID misses by 0.1 to 0.4%, about as much as on the grid lines themselves, and
the PMOS gds misses by 0.6 to 1.2% from 0.78 to 3 um. The check holds the middle of each interval
only. The sweeps that set the grid also looked at six other points inside every interval, but they
were a one-off study and are not part of the build.

Build time
----------

The whole build, with its checks and plots, took 125 s on 8 cores and 287 s on 2 cores, one run of
``make tables`` each, from an empty ``build/tables``, on 2026-12-20, after the PMOS grid grew to
eight VSB values. The 2-core run was pinned to two processors. With five VSB values it had taken 63
s and 161 s (the median of two runs each). The table files take 99 MB (NMOS) and 108 MB (PMOS), and
the raw output of a run is removed once it is in the table.

Plots
-----

``build/plots/gmid_DEVICE_wW.png`` shows, at tt and VSB = 0, gm/ID against ID/W and the intrinsic
gain gm/gds against gm/ID at VDS = 1 V, and the white and flicker noise over ID against gm/ID, for
every L. ``build/plots/gmid_DEVICE_corners.png`` shows gm/ID and the intrinsic gain at every corner
for the shortest length, 1 um and 10 um, on the 5 um finger. At 125 C and 10 um the gain falls
near the greatest gm/ID, where the drain junction leakage takes over gds.
``build/plots/gmid_between.png`` shows the error of every point between grid lengths against L,
for ID, gm/ID and gds, with the grid lines and the limits.
