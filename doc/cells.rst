Unit current cell and switch pair
=================================

Every source of the core is built from two cells. ``dac10_unit`` is a PMOS current source with a
cascode, and ``dac10_switch`` is the PMOS differential pair that steers a source's current to OUTP
or OUTN. Both are drawn on ``sg13_hv_pmos``. Their sizes come from the design file
``design/dac10.json`` that ``make size`` writes, and reach the schematics and the layouts through
``dacres views``.

Cells
-----

.. list-table:: Ports of ``dac10_unit``
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VDD
     - supply
     - source of the common-source device, and the n-well through the cell's own n-tap
   * - VB
     - input
     - gate line of the common-source device
   * - VC
     - input
     - gate line of the cascode
   * - D
     - output
     - drain of the cascode, to the switch pair's common source

.. list-table:: Ports of ``dac10_switch``
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - S
     - input
     - common source, from a source's D
   * - SP, SN
     - input
     - gates, full swing; low steers S to OUTP (SP) or to OUTN (SN)
   * - OUTP, OUTN
     - output
     - current outputs
   * - B
     - input
     - body: the pair's own n-well, tied by the level above to VDD or to S

Keeping B a port lets the level above choose the body connection. With B on VDD the on switch
sees about 1.8 V of body bias and stays saturated, so it cascodes the source a second time. With B
on S it sits in triode and gives about 0.4 V more headroom.

Sizes
-----

The design file of 2026-12-20 sizes the cells as follows (note Sizing of the source array).

- **Common-source device, W/L = 5/0.525 um, one finger.** The unit cell carries u = 4 LSB of the
  1 mA full scale, 3.90625 uA, at a gm/ID of 10.4 at tt (8.5 to 12.0 over the corners), with a
  predicted spread of 3.11% at tt. Every stack source is a series string of this device.
- **Cascode, W/L = 5/0.4 um, one finger.** Its finger is as wide as the common-source device, so
  both lie in one diffusion strip. VC comes from the bias of the core, 1.34 V below VDD at tt.
- **Switch pair, W/L = 5/0.4 um per device, one finger.** A source uses one pair for every 50 uA
  it carries, so the largest current that one pair carries is 46.875 uA (sources 11 and 12).

Characterisation
----------------

``make char`` runs the three benches below at the five locked corners and writes the tables to
``build/char``. The unit cell is the netlist that xschem writes from the schematic. Its VB comes
from a diode-connected copy of the common-source device fed by an ideal 3.90625 uA source, VC is
held at the sizer's tt prediction below VDD, and D is held at V_OUT = 1.0 V. The tables here were
made by ``make char`` on 2026-12-20.

.. table:: Unit current at V_OUT = 1 V against 3.90625 uA

   =======  =======  =======  ========  ===========  =========  ==============  ==============  ==================
   corner   process  VDD (V)  temp (C)  I_unit (uA)  error (%)  VSD source (V)  VSG source (V)  gm/ID source (1/V)
   =======  =======  =======  ========  ===========  =========  ==============  ==============  ==================
   tt       tt       3.30     27        3.8419       -1.65      0.463           0.754           10.48
   ss_hot   ss       3.00     125       3.8514       -1.40      0.471           0.716           8.60
   ff_cold  ff       3.60     -40       3.8478       -1.50      0.487           0.745           12.12
   sf_hot   sf       3.30     125       3.8906       -0.40      0.553           0.624           8.85
   fs_cold  fs       3.30     -40       3.8059       -2.57      0.401           0.839           11.72
   =======  =======  =======  ========  ===========  =========  ==============  ==============  ==================

The cell carries 0.4% to 2.6% less than its reference. This is the mirror's own error: the diode
sits at VSD = VSG (0.62 to 0.84 V) and the cell's 0.525 um device at 0.40 to 0.55 V. In the core
the reference cells have cascodes of their own, so their source devices sit at the array's VSD.

.. table:: Drop across the on switch at 46.875 uA, outputs at 1 V, SP at 0 V and SN at VDD

   =======  ==================  ====================  ========================  ==========================
   corner   VSD, body on S (V)  VSD, body on VDD (V)  off side, body on S (nA)  off side, body on VDD (nA)
   =======  ==================  ====================  ========================  ==========================
   tt       0.186               0.643                 2.02e-06                  2.73e-05
   ss_hot   0.227               0.631                 0.0041                    0.0216
   ff_cold  0.146               0.637                 3.55e-05                  0.000757
   sf_hot   0.173               0.593                 0.00394                   0.0305
   fs_cold  0.206               0.685                 2.07e-07                  7.13e-07
   =======  ==================  ====================  ========================  ==========================

The third table belongs to a design question on the sub-unit sources (case S1 of the design-review
table). It gives, at the same VB and VSD = 0.77 V, the current of three sub-unit candidates over
the common-source device: (a) one 0.5/1.3 um device, (b) one 0.5/2.5 um device, and (c) eight
copies of the common-source device in series.

.. table:: Current of sub-unit candidates over the source device, all at VSD = 0.77 V and the same VB

   =======  =======  ===========  =======  ===========  =======  ===========
   corner   ratio a  a vs tt (%)  ratio b  b vs tt (%)  ratio c  c vs tt (%)
   =======  =======  ===========  =======  ===========  =======  ===========
   tt       0.0346   +0.00        0.0157   +0.00        0.1233   +0.00
   ss_hot   0.0365   +5.47        0.0174   +10.77       0.1239   +0.53
   ff_cold  0.0320   -7.46        0.0136   -13.39       0.1228   -0.40
   sf_hot   0.0340   -1.85        0.0155   -1.35        0.1239   +0.52
   fs_cold  0.0359   +3.75        0.0164   +4.36        0.1228   -0.38
   =======  =======  ===========  =======  ===========  =======  ===========

The narrow devices move by up to 13% against the unit over the corners. The series stack tracks it
within 0.53%. With the earlier provisional 3.4/1.0 um device the figures were 6.8% and 0.35%.

Each kind of figure here has a second check in ``tests/test_characterise.py``:

- unit current at tt against the same source device alone, biased at the VB and VSD that the bench
  found, within 0.1%, and below the reference current by less than 3%;
- gm/ID from the 1% current step against the slope of a DC sweep of the same device, within 2%,
  and below 1/U_T;
- switch drop from the forced current against the drop where a swept S reaches the same current,
  within 1%;
- ratio c at tt between 0.12 and 0.13, around its nominal 1/8.

Layout
------

Both cells are drawn by Magic Tcl in ``layout/`` from the sizes in the design file.
``layout/devices.tcl`` draws a diffusion strip with vertical gates of any count and length, its
contact columns, the gate contacts above or below, and an n-tap column.

- ``dac10_unit`` is one strip with the n-tap on its left. The columns from the left are VDD, M and
  D, under the common-source finger and the cascode finger. VB runs along the bottom and
  VC along the top on Metal1, and VDD crosses the cell on Metal2, all from edge to edge, so that
  cells placed side by side share them. The n-tap keeps every P+ diffusion of the lone cell within
  20 um of a tie (rule LU.a). The cell is 3.735 x 6.24 um (23.31 um2).
- ``dac10_switch`` holds the OUTP device above the OUTN device in one n-well, tied to B by an
  n-tap along the left. The source columns run through both strips and meet on a Metal2 line
  between them. Each drain set has its own Metal2 line. The cell is 2.83 x 12.84 um (36.34 um2).

The areas are the figures of the lvs step of ``signoff run signoff/dac10.toml``. Both cells pass
the kit's DRC and LVS there, and are extracted. The fault ``unit_tap_removed`` draws the unit cell
without its n-tap and must fail rule LU.a in that run.
