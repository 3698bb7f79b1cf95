Unit current cell and switch pair
=================================

Every source of the core is built from two cells. ``dac10_unit`` is a PMOS current source with a
cascode, and ``dac10_switch`` is the PMOS differential pair that steers a source's current to OUTP
or OUTN. Both are drawn on ``sg13_hv_pmos``. Their sizes are provisional. They come from the hand
calculation below, are kept in ``design/cells.toml``, and reach the schematics and the layouts
through ``dacres views``. The sizer will replace them through the same generators.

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

Hand calculation
----------------

The unit carries 8 LSB, that is I_u = 1 mA x 8 / 1024 = 7.8125 uA.

- **Common-source device, W/L = 3.4/1.0 um, one finger.** At I_u its gm/ID is 4.97 at tt and
  4.0 to 5.8 over the corners, with VSG between 0.94 and 1.08 V (table below). Its current spread
  follows from the kit's own mismatch parameters for one PMOS (4.5 mV um for VT, 0.4% um for beta,
  3 nm of width and length): sqrt(0.4^2 + (4.97 x 0.45)^2) % / sqrt(3.4) = 1.23%, and with the
  width and length terms sqrt(1.23^2 + (0.003/3.4 x 100)^2 + (0.003/1.0 x 100)^2) = 1.27%. This lies
  in the 1% to 2% that the architecture's budget assumes for sigma_u. The fitted coefficients of
  the next step replace these figures.
- **Cascode, W/L = 6.8/0.4 um, two fingers of 3.4 um.** Its finger is as wide as the
  common-source device, so both lie in one diffusion strip. Until the bias is sized, the benches
  hold VC at VDD - 1.75 V. This puts 0.68 to 0.83 V across the common-source device over the
  corners, near the 0.77 V of the headroom budget at ss_hot.
- **Switch pair, W/L = 40/0.4 um per device, eight fingers of 5 um.** The pair is sized for the
  largest source. With k = 15 or 16 the radix is about 1.55 to 1.6, so the largest source carries
  about 1024 x (r - 1) / r, or 360 to 390 LSB. We size for 0.4 mA. At that current the on switch
  drops 0.16 to 0.24 V with its body on S and 0.61 to 0.70 V with its body on VDD (table below).
  At ss_hot, 3.0 V less V_OUT = 1.0 V leaves 2.0 V. After 0.74 V across the common-source device,
  the cascode keeps about 1.0 V with the body on S and about 0.6 V with the body on VDD.

Characterisation
----------------

``make char`` runs the three benches below at the five locked corners and writes the tables to
``build/char``. The unit cell is the netlist that xschem writes from the schematic. Its VB comes
from a diode-connected copy of the common-source device fed by an ideal 7.8125 uA source, and D is
held at V_OUT = 1.0 V. The tables here were made by ``make char``.

.. table:: Unit current at V_OUT = 1 V against 7.8125 uA

   =======  =======  =======  ========  ===========  =========  ==============  ==============  ==================
   corner   process  VDD (V)  temp (C)  I_unit (uA)  error (%)  VSD source (V)  VSG source (V)  gm/ID source (1/V)
   =======  =======  =======  ========  ===========  =========  ==============  ==============  ==================
   tt       tt       3.30     27        7.7822       -0.39      0.742           1.025           4.97
   ss_hot   ss       3.00     125       7.7773       -0.45      0.739           1.036           4.03
   ff_cold  ff       3.60     -40       7.7905       -0.28      0.774           0.986           5.83
   sf_hot   sf       3.30     125       7.7994       -0.17      0.828           0.944           4.18
   fs_cold  fs       3.30     -40       7.7704       -0.54      0.682           1.078           5.62
   =======  =======  =======  ========  ===========  =========  ==============  ==============  ==================

The cell carries its reference current within 0.6% at every corner. The small deficit is the
mirror's own error: the reference device sits at VSD = VSG (about 1.0 V) and the cell's device at
0.68 to 0.83 V.

.. table:: Drop across the on switch at 400 uA, outputs at 1 V, SP at 0 V and SN at VDD

   =======  ==================  ====================  ========================  ==========================
   corner   VSD, body on S (V)  VSD, body on VDD (V)  off side, body on S (nA)  off side, body on VDD (nA)
   =======  ==================  ====================  ========================  ==========================
   tt       0.198               0.656                 1.52e-05                  0.00021
   ss_hot   0.241               0.646                 0.0327                    0.169
   ff_cold  0.155               0.649                 0.000301                  0.00605
   sf_hot   0.184               0.607                 0.0315                    0.239
   fs_cold  0.218               0.697                 2.31e-07                  9.16e-07
   =======  ==================  ====================  ========================  ==========================

The third table belongs to a design question on the sub-unit sources (case S1 of the design-review
table). It gives, at the same VB and VSD = 0.77 V, the current of three sub-unit candidates over
the common-source device: (a) one 0.5/1.3 um device, (b) one 0.5/2.5 um device, and (c) eight
copies of the common-source device in series.

.. table:: Current of sub-unit candidates over the source device, all at VSD = 0.77 V and the same VB

   =======  =======  ===========  =======  ===========  =======  ===========
   corner   ratio a  a vs tt (%)  ratio b  b vs tt (%)  ratio c  c vs tt (%)
   =======  =======  ===========  =======  ===========  =======  ===========
   tt       0.1259   +0.00        0.0601   +0.00        0.1256   +0.00
   ss_hot   0.1178   -6.40        0.0574   -4.61        0.1259   +0.23
   ff_cold  0.1344   +6.78        0.0629   +4.64        0.1254   -0.10
   sf_hot   0.1192   -5.30        0.0569   -5.42        0.1260   +0.32
   fs_cold  0.1323   +5.12        0.0637   +5.92        0.1253   -0.19
   =======  =======  ===========  =======  ===========  =======  ===========

The narrow devices move by about 5% to 7% against the unit over the corners. The series stack
tracks it within 0.35%.

Each kind of figure here has a second check in ``tests/test_characterise.py``:

- unit current at tt against the reference current (a mirror of two equal devices), within 1%;
- gm/ID from the 1% current step against the slope of a DC sweep of the same device, within 2%,
  and below 1/U_T;
- switch drop from the forced current against the drop where a swept S reaches the same current,
  within 1%;
- ratio c at tt between 0.12 and 0.13, around its nominal 1/8.

Layout
------

Both cells are drawn by Magic Tcl in ``layout/`` from the sizes in ``design/cells.toml``.
``layout/devices.tcl`` draws a diffusion strip with vertical gates of any count and length, its
contact columns, the gate contacts above or below, and an n-tap column.

- ``dac10_unit`` is one strip with the n-tap on its left. The columns from the left are VDD, M, D
  and M, under the common-source finger and the two cascode fingers. VB runs along the bottom and
  VC along the top on Metal1, and VDD crosses the cell on Metal2, all from edge to edge, so that
  cells placed side by side share them. The n-tap keeps every P+ diffusion of the lone cell within
  20 um of a tie (rule LU.a). The cell is 4.99 x 4.64 um (23.15 um2).
- ``dac10_switch`` holds the OUTP device above the OUTN device in one n-well, tied to B by an
  n-tap along the left. The source columns run through both strips and meet on a Metal2 line
  between them. Each drain set has its own Metal2 line. The cell is 8.29 x 12.84 um (106.44 um2).

The areas are the figures of the lvs step of ``signoff run signoff/dac10.toml``. Both cells pass
the kit's DRC and LVS there, and are extracted. The fault ``unit_tap_removed`` draws the unit cell
without its n-tap and must fail rule LU.a in that run.
