Core layout and extraction
==========================

The core ``dac10_core`` is drawn by ``layout/dac10_core.tcl`` in Magic from the same layout
parameters and placement as the source array, and ``make layout`` builds it after the array.
From the bottom up it holds the switch row, a channel of drain tracks, the source array
``dac10_csa`` (note Source array layout), the 92 reference cells and the level-shift device of the
bias. The design has no VB filter, so none is drawn. signoff's drc and lvs pass on the core, and
every spec row is judged on its netlist as signoff extracts it with Magic, with parasitics "rc", so
that the resistance of the VDD grid, the drain buses and the gate lines reaches the benches.

Floorplan
---------

.. table:: Blocks of ``dac10_core`` from the bottom (um, in the core's own coordinates)

   ==================  ==================================================  =========================
   block               contents                                            extent in y
   ==================  ==================================================  =========================
   switch row          32 switch pairs (``dac10_switch``) side by side     -25.10 to -12.26
   drain channel       16 metal3 tracks, one for each source               -12.26 to -2.54
   source array        ``dac10_csa`` with its guard ring                   -2.54 to 96.14
   reference cells     92 unit cells (``dac10_unit``) in 4 rows of 23      97.00 to 121.96
   level shift         618 fingers in 6 rows of three strips               123.96 to 160.85
   ==================  ==================================================  =========================

The core is 104.72 x 190.05 um (19902 um2 in signoff's figure), with the metal5 VDD trunks on
both sides. Its area is no spec row; the stretch row ``array_area`` holds ``dac10_csa`` alone.

Switch row and drains
---------------------

Each source has one switch pair for every 50 uA, 32 pairs in all (1 for sources 0 to 11, and 2, 4,
8 and 6 for sources 12 to 15). The pairs abut, so their n-wells merge into one well on VDD, which
is the switch body that the sizer chose. The row keeps the order of the drain buses across the
array (sources 2, 7 to 15, 0, 1, 3, 6, 5 and 4 from the left), so the tracks of the channel stay
short.

- Every drain bus of the array continues on metal4 below the array's p-tap ring to its own metal3
  track in the channel, as wide as the bus. From the track a metal2 drop goes down to the common
  source of each of the source's pairs.
- The pairs of one source share their gate straps on metal1, and each source's SP and SN gates go
  down on metal4 to the core's bottom edge.
- OUTP and OUTN run across the whole row on metal3, 1 um wide, over the pairs' drain lines.
- The first pair of each source ties its n-tap down to a metal1 rail under the row, which a via
  stack joins to the left VDD trunk. The other pairs' taps reach VDD through the merged well.

Bias
----

The 92 reference cells are unit cells in four rows of 23, with the same lines as the array's rows.
Each cell's drain is on VB and its cascode gate on IREF (VC), as in the schematic. The level shift
from VB down to IREF (3090/0.4 um) has its own n-well on VB, 2 um from the VDD well (NW.b1 asks
1.8 um). It is drawn as 6 rows of three strips of 35, 34 and 34 fingers, with an n-tap on VB between
every two strips and at both ends, so that every P+ diffusion lies within 15 um of a tie (LU.a).

VB carries no current to the array's gates, but the reference current (359.4 uA) flows from the
reference drains to the level shift. The two are kept apart, so that this current sets up no drop
between the gates of the reference and those of the array:

- the gate line: the array's left VB spine continues on metal2 past the reference rows and takes
  each row's VB strap;
- the current path: each reference row's drains go on a metal3 track to a metal3 spine on the left,
  which feeds the level shift's source lines;
- the gate line joins the current path at one point only, at the top reference row.

The cascode gate line VC leaves the array's right spine, steps over to the reference rows' right
spine and continues up to the level shift's drain and gate lines, where the port IREF is labelled.

VDD grid and substrate
----------------------

Metal5 stripes 2 um wide cross the core over every row of the array and of the reference cells (19
stripes), each landing through via4 arrays on every metal4 VDD strap under it: the six straps of
the array and six more over the reference rows. Two metal5 trunks, 3 um wide, join the stripes on
both sides and run down to the switch row, and the port VDD is on the left trunk's foot. The array's
p-tap ring stays the core's only substrate tie and carries VSS.

.. list-table:: Ports of ``dac10_core``
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - VDD
     - metal5
     - foot of the left trunk
   * - VSS
     - metal1
     - right side of the array's p-tap ring
   * - IREF
     - metal2
     - top of the level shift's right spine
   * - SP[15:0], SN[15:0]
     - metal4
     - bottom edge, under each source's switch pairs
   * - OUTP, OUTN
     - metal3
     - left and right ends of the switch row

VB is labelled on the gate line beside the array, so that the benches' nodeset on ``xdut.vb``
reaches it in the extracted netlist. It is no port.

Checks and extraction
---------------------

``signoff run signoff/dac10.toml --only lock,drc,lvs,pex,lef,rebuilt,goals,faults`` on the work
tree of commit e988654 (2026-12-21) gives for ``dac10_core``:

- drc: no violation in the kit's KLayout deck.
- lvs: the circuits match, 858 devices and 489 nets on both sides once netgen has merged the
  parallel devices (the level shift's 618 fingers into one, for instance).
- pex: 2934 fF of wiring capacitance.

The whole ``signoff run`` of the 2-core CI run of commit 9d99243 gave the same and passed every
check, the spec rows on the extracted core included (below).

``signoff extract signoff/dac10.toml dac10_core`` writes a flat netlist of 1622 devices (the 152
dummies and the level shift's 618 fingers among them), 17093 resistors and 11208 capacitors.
ngspice solves 15999 equations for it in the mc bench.

Benches on the extracted core
-----------------------------

With KLU's default pivot threshold (1e-3) the mc bench on the extracted core lost a pivot at a
stack's inner node at the first state after the start, and gmin stepping, source stepping and
ngspice's transient start all failed after it (tt, seed 1, and without mismatch too). A threshold
of 1e-2 carried the same sample past the first states and failed at state 11; 0.1 finished with one
singular-matrix warning in 484 Newton iterations; 0.5 and 1 finished in 223 iterations with no
warning. The bench now sets ``pivrel=0.5``.

The fullscale, rout and compliance sweeps (KLU) reached their figures with the default threshold,
but rout_dc did not hold from one extraction to the next. Magic's two extractions of the same layout
in the CI runs of commits 9d99243 and bbe4c43 list the nets in another order, and with the default
threshold rout_dc read 18.107 and 9.645 MOhm at sf_hot and 50.642 and 52.317 MOhm at tt. rout_dc is
20 mV over the difference of two 1 mA currents, 0.4 nA at 50 MOhm, so it sees every error of the
solve. With pivrel 0.5 the two netlists give rout_dc within 6e-5 of each other at every corner, and
at tt and sf_hot within 0.05% of the 1 Hz small-signal Rout of the extracted core (50.646 and
18.115 MOhm, the ac check of ``make benches`` run on the extracted netlist). Full scale and
compliance agree within 5e-7 between the two netlists with it. The three sweeps now take pivrel 0.5
too. The noise run (pivrel 1e-2, no KLU) gave the same figure on both netlists within 3e-10 and was
left as it was.

One stand-alone ``signoff sim`` of the compliance deck at sf_hot, made while three other
extractions of the core ran at the same time, failed with ngspice's transient start; the same deck
passed alone and in every CI run, and the failure was not reproduced.

The threshold picks pivots and leaves the solution to the bench's tolerances. On the same sample
(tt, seed 1, extracted) the 16 currents of pivrel 0.5, of pivrel 1 and of ngspice's default solver
(with pivrel 0.5, no KLU) agree within 9e-7 of each source, the resolution of their seven printed
digits. The default solver took the same 223 Newton iterations and 52.2 s of analysis against 11.3
s with KLU.

Cost, alone on one core (tt, seed 1, ngspice's ``rusage``): the sample takes 16.8 s, of which 11.3
s are the analysis and 6.8 s of that KLU's factoring; the rest is mostly reading and expanding the
netlist. On the schematic a sample took 4.1 to 4.6 CPU-s (note Core schematic and the Monte Carlo
bench, section Cost), with 6467 equations (DACRES architecture, section Budgets of the flow).

Figures after extraction
------------------------

signoff's spec check of the 2-core CI run of commit 9d99243 (2026-12-21, clean clone, ``taskset
-c 0,1``) judged every row on the extracted core, and all hold. Its rout figures are replaced below
by those of the rout deck with pivrel 0.5 on the netlist that run extracted (section Benches on the
extracted core); its full-scale and compliance figures are the same with it in their printed
digits. The schematic's figures beside them are those of ``make benches`` for the four full-scale
benches and of ``dacres mc`` on the schematic for the mc rows (seeds 1 to 40 at each corner, and 1
to 200 at tt for the sigma rows, signoff's own samples), all run on 2026-12-21 with the decks
committed here.

.. table:: Spec rows on the schematic and on the extracted core

   ===================  =======  =========  =========  ====================
   row                  corner   schematic  extracted  limit
   ===================  =======  =========  =========  ====================
   redundancy (LSB)     tt       0.0084     0.0068     at least 0
   redundancy (LSB)     ss_hot   0.0088     0.0075     at least 0
   redundancy (LSB)     ff_cold  0.0082     0.0062     at least 0
   linearity            all      1.000      1.000      at least 0.95
   inl_worst (LSB)      tt       0.3366     0.3059     at most 0.5 (stretch)
   inl_worst (LSB)      ss_hot   0.3331     0.3053     at most 0.5 (stretch)
   inl_worst (LSB)      ff_cold  0.4030     0.3334     at most 0.5 (stretch)
   dnl_worst (LSB)      tt       0.3890     0.4050     at most 0.5 (stretch)
   dnl_worst (LSB)      ss_hot   0.4405     0.3952     at most 0.5 (stretch)
   dnl_worst (LSB)      ff_cold  0.3365     0.3857     at most 0.5 (stretch)
   sigma rows           tt       0.884 to   0.894 to   0.75 to 1.25
                                 1.106      1.041
   fullscale (mA)       tt       0.99781    1.00071    0.9 to 1.1
   fullscale (mA)       ss_hot   0.99792    1.00029    0.9 to 1.1
   fullscale (mA)       ff_cold  0.99791    1.00128    0.9 to 1.1
   fullscale (mA)       sf_hot   0.99865    1.00108    0.9 to 1.1
   fullscale (mA)       fs_cold  0.99763    1.00089    0.9 to 1.1
   rout (MOhm)          tt       51.393     50.631     at least 1
   rout (MOhm)          ss_hot   26.719     26.277     at least 1
   rout (MOhm)          ff_cold  59.913     59.123     at least 1
   rout (MOhm)          sf_hot   18.382     18.108     at least 1
   rout (MOhm)          fs_cold  73.929     72.953     at least 1
   noise (pA/rtHz)      tt       25.794     26.369     at most 30
   noise (pA/rtHz)      ss_hot   27.151     27.632     at most 30
   noise (pA/rtHz)      ff_cold  24.332     24.964     at most 30
   noise (pA/rtHz)      sf_hot   27.299     27.801     at most 30
   noise (pA/rtHz)      fs_cold  24.201     24.798     at most 30
   compliance (V)       tt       2.6588     2.6464     none (stretch)
   compliance (V)       ss_hot   2.3182     2.3068     none (stretch)
   compliance (V)       ff_cold  2.9653     2.9539     none (stretch)
   compliance (V)       sf_hot   2.4413     2.4374     none (stretch)
   compliance (V)       fs_cold  2.6219     2.6090     none (stretch)
   ===================  =======  =========  =========  ====================

The full-scale figures move by little, and every row keeps its margin:

- Full scale rises by 0.24% to 0.34%, through the reference's lower VDD (section Systematic margin
  after extraction).
- Compliance falls by 4 to 13 mV, the drop of 1 mA on 4 to 13 Ohm. For scale, the OUTP line across
  the switch row alone is 8.1 Ohm from end to end (92.6 squares of metal3 at 88 mOhm).
- Rout falls by 1.3% to 1.7% and noise rises by 1.8% to 2.6%. Neither change was taken apart here:
  the checks by part of ``make benches`` name devices by their schematic instances, which the
  extracted netlist does not keep. The worst corners stay sf_hot for both, 18.1 MOhm against the
  row's 1 MOhm and 27.80 against 30 pA/rtHz.

The mc rows cannot be compared sample by sample. The kit draws a device's mismatch as ngspice reads
the netlist, and the extracted netlist lists the devices in another order than the schematic, so a
seed gives another draw: source 7 of seed 1 at tt reads 10.3% higher on the extracted core than on
the schematic, 3.3 of its predicted sigma. As sets of 40 and 200 draws the two agree, and every
sample holds the redundancy and linearity rows on both. The least redundancy stays r_1 = I_0 - I_1,
which the sizer sets to about 0.01 LSB.

The schematic's mc figures above, made with pivrel 0.5, are those of the table in the note Core
schematic and the Monte Carlo bench (made with KLU's default threshold) in every printed digit.

Systematic margin after extraction
----------------------------------

``make postlayout`` runs the mc bench without mismatch on the schematic and on the extracted core
at every corner. Each source's change is judged as the gradient study judges a gradient (note
Process gradients): its error e_j against the change of the full scale, the change dr_j of every
redundancy r_j in LSB, and the ratio of ``|dr_j|`` to the share eps_sys alpha_j of the margin m_j that
the sizer set aside for gradients and IR drop. The command fails where a ratio exceeds 1.

.. table:: The extracted core against the schematic without mismatch, ``make postlayout``, 2026-12-21

   =======  ==============  ==============  =========  ==================  =================  ===========  ============
   corner   full scale,     full scale,     change     change of the       change of the      worst ratio  worst source
            schematic (mA)  extracted (mA)             stacks 0 to 6       cell sources
   =======  ==============  ==============  =========  ==================  =================  ===========  ============
   tt       0.99781         1.00071         +0.291%    +0.326 to +0.391%   +0.278 to +0.299%  0.155        6
   ss_hot   0.99792         1.00029         +0.237%    +0.265 to +0.315%   +0.226 to +0.244%  0.126        6
   ff_cold  0.99791         1.00128         +0.338%    +0.378 to +0.452%   +0.322 to +0.347%  0.177        6
   sf_hot   0.99865         1.00107         +0.243%    +0.270 to +0.321%   +0.231 to +0.250%  0.125        6
   fs_cold  0.99763         1.00089         +0.327%    +0.366 to +0.439%   +0.312 to +0.336%  0.174        6
   =======  ==============  ==============  =========  ==================  =================  ===========  ============

The margin holds at every corner with room: the largest change of a redundancy is 0.177 of its
share eps_sys alpha_j, at source 6 (ff_cold), whose r_6 moves by 0.0018 LSB against 0.010 LSB.
``build/postlayout/report.txt`` lists every source with the sizer's design current beside the two
simulated ones. The schematic's currents lie within 0.017% of the sizer's for the cell sources and up
to 1.3% off for the stacks at sf_hot, the stacks' own ratio errors that delta_j covers (note Sizing
of the source array).

Every source reads higher after extraction, by about the same amount, so the change is almost
wholly one of the full scale. An operating point of the extracted core at tt (no mismatch) shows why:
the sources of 10 of the 92 reference devices sit 0.677 to 0.682 mV below VDD, and those of 20 of
the 337 array devices that sit on VDD 0.383 to 0.407 mV below it. The reference is at the top of
the grid, furthest from the VDD port, and lies 0.28 mV lower than the array; at gm/ID = 10.4 that
is 0.29% more current in every source of the array, as measured. The stacks move 0.05 to 0.1% more
than the cells. The spread over the array is about 0.03 mV, ten times below the hand estimate of a
strap fed at both ends (note Source array layout), since the stripes feed every strap along its
length. The full scale stays within 0.13% of 1 mA at every corner, against the row's 0.9 to 1.1
mA, so the reference was not moved.

Cost of the flow
----------------

The 2-core CI run of commit 9d99243 (2026-12-21), the first with the extracted core, took 3649 s and
115.7 CPU-min, 49 s past the 60 minutes that CI is allowed on 2 cores; its mc bench took 17.7 s a
sample (median), 72% of the run. The note Cost of the flow holds the later runs stage by stage
against the architecture's budgets, what was tried on the mc bench and what a fault on a spec row
costs.
