Source array layout
===================

The source array ``dac10_csa`` holds the 16 sources of the core: 254 unit cells for sources 7 to
15 and seven series stacks for sources 0 to 6. It is drawn by ``layout/dac10_csa.tcl`` in Magic
from a placement that ``dacres views`` writes into ``build/views/layout/placement.tcl`` from the
design file, and ``make layout`` builds it with the unit cell and the switch pair. The thesis chip
laid its 16 elements side by side in a single row ("Concepts for Smart AD and DA Converters",
section 5.2). Here the large sources are spread over a two-dimensional grid about a common centre,
which is what the systematic margin eps_sys of the redundancy criterion assumes (DACRES
architecture, section Layout).

Cells
-----

Every slot of the array is 3.735 um wide and 6.24 um high, the size of the unit cell. All cells of
a row share three lines that the unit cell draws: VB along the bottom and VC along the top on
metal1, and VDD across on metal2. Every cell carries its own n-tap, so every P+ diffusion lies
within a few um of an n-well tie (latch-up rule LU.a).

- **Unit cell** ``dac10_unit``: the 5/0.525 um source device and the 5/0.4 um cascode in one strip,
  with the n-tap on its left (note Unit current cell and switch pair).
- **Stack** ``dac10_stack<n>``: the same strip with n source devices in series under one cascode,
  each device at the unit cell's geometry with a contacted column between devices. A stack of n is
  3.735 + 0.905 (n - 1) um wide, and its n-well and lines are padded to a whole number of slots:
  8 slots for the stacks of 27 and 29, 5 for 15, 3 for 8 and 2 each for 5, 3 and 2, 30 slots in all.
- **Dummy** ``dac10_dummy``: the unit cell's strip with every terminal on VDD. Both gates are off
  and both devices are shorted, so LVS drops them. Its gate straps stop 0.3 um short of its sides,
  and the row's VB and VC cross it on metal2 (below).

Placement
---------

The grid holds 13 rows of 22 slots inside a ring of dummy cells, 15 by 24 slots with the ring.
``dacres.placement`` takes the least grid whose width over height lies between 0.8 and 1.25, so
that the array is about square, and fills it by these rules.

- The stacks form a block about the centre: they fill the rows nearest the centre row, largest
  first, at most two slots more than the widest stack in each row, and each row's stacks are
  centred. Sources 0 and 4 lie in the centre row, 1 and 5 in the row below and 2, 3 and 6 in the
  row above. The width of the block was chosen with the gradient study (note Gradients across the
  source array).
- Every free slot and its mirror image through the array's centre form a pair. Sources of fewer
  than four cells (7, 8 and 9) take the slots nearest the centre.
- A source of odd count takes one slot nearest the centre whose mirror image is a stack, or else
  one slot of the pair nearest the centre. The block of stacks is its own mirror image here, so
  sources 7 and 9 share one pair and sources 13 and 14 another.
- The two spare slots become dummies at the two corners farthest from the centre.
- The large sources (10 to 15) take the remaining pairs in order of distance from the centre. At
  each pair the source whose share of pairs lags its target most takes it, so every large source
  has cells at every distance from the centre.

A linear gradient therefore cancels within every pair, and a quadratic one is averaged alike over
the large sources. The centroids of sources 8, 10, 11, 12 and 15 lie on the array's centre, and
those of sources 13 and 14 within 0.29 um of it, against a pitch of 3.735 by 6.24 um. The tests
hold every large source within half a pitch of the centre and every cell of a small source within
2.5 rows of it. The map below is ``build/views/layout/placement.txt`` of the committed design, from
the top row down, with ``s<j>`` for a stack and ``D`` for a dummy. ``make gradients`` draws it in
colour in ``build/plots/placement.png``.

.. code-block:: text

     D   D   D   D   D   D   D   D   D   D   D   D   D   D   D   D   D   D   D   D   D   D   D   D
     D   D  15  15  14  13  10  15  15  13  15  14  15  14  14  14  14  14  14  11  14  13  14   D
     D  14  13  12  13  12  13  14  10  13  11  15  12  14  14  15  15  11  14  15  15  15  12   D
     D  14  14  13  15  14  13  13  14  13  15  15  14  12  14  15  15  15  13  14  14  15  15   D
     D  14  15  14  14  15  14  14  15  15  13  15  12  14  14  12  15  11  14  12  15  11  13   D
     D  14  13  15  13  15  13  15  14  15  14   8   9   9  14  13  14  14  14  14  14  12  12   D
     D  14  14  15  14  13  14  s2   -   -   -   -  s3   -   -  s6   -  13  14  12  14  13  13   D
     D  15  12  14  13  10  11  s0   -   -   -   -   -   -   -  s4   -  11  10  13  14  12  15   D
     D  13  13  14  12  14  13  s1   -   -   -   -   -   -   -  s5   -  14  13  14  15  14  14   D
     D  12  12  14  14  14  14  14  13  14   9   7   8  13  15  14  15  13  15  13  15  13  14   D
     D  13  11  15  12  14  11  15  12  14  14  12  15  13  15  15  14  14  15  14  14  15  14   D
     D  15  15  14  14  13  15  15  15  14  12  14  15  15  13  14  13  13  14  15  13  14  14   D
     D  12  15  15  15  14  11  15  15  14  14  12  15  11  13  10  14  13  12  13  12  13  14   D
     D  14  13  14  11  14  14  14  14  14  14  15  14  15  13  15  15  10  13  14  15  15   D   D
     D   D   D   D   D   D   D   D   D   D   D   D   D   D   D   D   D   D   D   D   D   D   D   D

The placement is checked when it is made: every slot holds exactly one item, every source has
exactly its count of unit cells or stack devices, and no row holds cells of more than seven sources,
the drain tracks that a row has (below). A design that breaks one of these stops ``dacres views``
with the reason. The note Gradients across the source array compares this placement with a plain
row-by-row one.

Wiring
------

.. list-table:: Lines of the array
   :header-rows: 1

   * - Net
     - Wiring
   * - VB, VC
     - metal1 straps of every row; metal2 over every run of dummies, landing by via1 on the strap
       of the cell next to it; VB joins a metal2 spine on the left of the array and VC one on the
       right, both over the n-tap ring
   * - VDD
     - metal2 line of every row, a metal3 line over it with a via2 in every slot, and six metal4
       straps of 1.6 um across all rows, with a via3 row on every row's metal3 line; each strap
       also ties the n-tap ring through a via stack where it crosses the ring
   * - drains
     - in every row, a metal3 track for each cell source of the row from its drains to its bus, on
       tracks 1 to 7 between 2.15 and 4.61 um above the row's foot, where the unit cell's metal2
       drain line can reach them; a stack steps from its drain column straight up to its bus
       through a pad on track 0; every source has one metal4 bus down to the array's bottom edge
   * - VSS
     - the p-tap ring only

The stacks' buses lie over their drain columns. The cell sources' buses lie side by side at the
array's centre, each at least 0.2 um wide and 1 um for every 0.5 mA of its full-scale current:
0.37, 0.73 and 0.52 um for sources 13, 14 and 15, and 0.2 um for the others.

A hand estimate of the drop on VDD, with the kit's 88 mOhm per square on metal2 to metal4 (Magic's
extraction rules), shows where it matters. Along a row between two straps (15 um apart, metal2 and
metal3 in parallel, 1.05 uA per um of row) the drop is 2 uV at most. Each strap carries about one
sixth of the full scale over 94 um. Fed at one end it would drop 0.43 mV to the other, about 0.4%
of a source's current at gm/ID = 10 and close to eps_sys. Fed at both ends it drops 0.11 mV. The
core's grid on the upper metals must therefore feed every strap along its length, as the core's
metal5 stripes do (note Core layout and extraction).

Guard ring
----------

The dummy ring is surrounded, 0.3 um out, by an n-tap ring of 0.5 um in the array's n-well, tied
to VDD by the straps. The n-well ends 0.62 um past it, and a p-tap ring of 0.5 um lies 0.62 um
outside the n-well (NW.f1). The p-tap ring is the array's only substrate tie and carries the port
VSS, so an array without its guard ring loses VSS. The ring reaches 2.54 um past the dummy cells on
every side, and the thick gate oxide that Magic writes 0.27 um past the p-tap ring's diffusion
(TGO.a) puts the cell's edge 2.81 um out. The ring's sizes are variables of ``layout/devices.tcl``,
which the sizer's area estimate reads too.

.. list-table:: Ports of ``dac10_csa``
   :header-rows: 1

   * - Port
     - Layer
     - Description
   * - VDD
     - metal4
     - supply, the source of every source device and the n-well; labelled on the first strap, and
       every strap is VDD
   * - VSS
     - metal1
     - substrate, on the p-tap ring
   * - VB, VC
     - metal2
     - gate lines of the source devices and of the cascodes, on the left and right spines
   * - D[15:0]
     - metal4
     - drain of each source, at the bottom end of its bus

The schematic ``xschem/dac10_csa.sch`` has the port VSS too, with no device on it, and the core's
schematic ties it to the core's VSS.

Checks
------

``signoff run signoff/dac10.toml`` in ``.ci/run`` on a clean clone of commit 3e11f86 (6 cores,
2026-12-21) gives for ``dac10_csa``:

- drc: no violation in the kit's KLayout deck, LU.a included.
- lvs: 604 devices and 20 ports match (508 in the unit cells and 96 in the stacks); the 152
  devices of the 76 dummy cells are shorted and dropped.
- area: 95.26 x 99.22 um (the p-tap ring's outer edge at 94.72 x 98.68 um), 9451.7 um2, against
  the stretch row's 50000 um2 and the sizer's estimate of 9484 um2 at that commit. The estimate now
  takes the array as the placement lays it out, with the ring as drawn, and gives 9451.7 um2
  (``make design`` of 2026-12-22).
- pex: 1729.7 fF of wiring capacitance.
- faults: ``guard_ring_removed`` is caught (below).

The fault ``guard_ring_removed`` (``tests/faults/guard_ring_removed.patch``) draws the array
without its n-tap and p-tap rings, and signoff's lvs of ``dac10_csa`` fails on the lost port VSS.

The tests build the array from the placement, and refuse a placement row that fills the wrong count
of slots, an unknown kind of item, a wrong count of rows, a row pitch other than the unit cell's
height, and a row with cells of eight sources (a row with seven builds).

The array inside the core, its extraction with wire resistance and the drop on VDD after it are
in the note Core layout and extraction.
