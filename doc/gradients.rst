Gradients across the source array
=================================

The source array places the large sources in pairs mirrored through its centre and keeps the
stacks and the small sources near the centre (note Source array layout). We estimate here how far
smooth process gradients move the ratio of each source, for that common-centroid placement and for
a plain row-by-row placement of the same grid, against the systematic margin eps_sys of the
redundancy criterion. ``dacres gradients`` reads the design file, builds both placements with
``dacres.placement`` and writes ``build/gradients/report.txt``, the numbers of every source in
``build/gradients/gradients.csv``, the summary in ``build/gradients/summary.csv``, the errors of
every source in ``build/plots/gradients.png`` and both placements as maps in
``build/plots/placement.png``.

Method
------

Each gradient is a relative change g(x, y) of the current of a unit device, with x and y taken
from the array's centre. The array is taken whole, with its ring of dummy cells, so W = 89.64 um
and H = 93.6 um for the committed design. Every shape has the amplitude G = 1%.

.. list-table:: Gradient shapes
   :header-rows: 1

   * - Shape
     - g(x, y)
     - Normalisation
   * - linear x
     - G x / W
     - G from the left edge to the right edge
   * - linear y
     - G y / H
     - G from the bottom edge to the top edge
   * - diagonal
     - G (x / W + y / H) / 2
     - G from the lower left corner to the upper right corner
   * - bowl
     - G (x^2 + y^2) / r_c^2, with r_c^2 = (W/2)^2 + (H/2)^2
     - 0 at the centre, G at the corners
   * - quadratic x
     - G (2x / W)^2
     - G at the left and right edges
   * - quadratic y
     - G (2y / H)^2
     - G at the bottom and top edges

A unit cell sees g at the centre of its slot. A stack sees g at the centre of each of its source
gates, which lie 1.7325 + 0.905 i um from the left edge of its strip (i = 0 for the first gate,
L = 0.525 um, as ``layout/dac10_csa.tcl`` draws the strip). The cascode carries no weight. The
current change of a stack is taken as the mean of g over its source devices, with equal weights.
For source j with ratio alpha_j (LSB) the study computes::

    gbar_j = mean of g over the unit cells of source j, or over the source devices of its stack

    e_j = gbar_j - sum(alpha_i gbar_i) / sum(alpha_i)

    dr_j = sum(alpha_i e_i, i < j) - alpha_j e_j

    ratio_j = |dr_j| / (eps_sys alpha_j),  j >= 1

e_j is the error of source j against the full scale and dr_j the change of the redundancy r_j in
LSB, both to first order. eps_sys alpha_j is the share of the margin m_j that the sizer sets aside
for gradients and IR drop. Every ratio is linear in G, so the largest gradient of a shape that
eps_sys still covers is G divided by the worst ratio (the tolerable G below).

Results
-------

The figures below are those of ``dacres gradients --design design/dac10.json --out build/gradients
--plots build/plots/gradients.png --map build/plots/placement.png``, run on 2026-12-21 on the
committed design (k = 16, eps_sys = 0.005).

.. table:: Worst source under a gradient of G = 1%, ``dacres gradients``, 2026-12-21

   ===========  ===============  ============  ===========  ===============
   shape        placement        worst source  worst ratio  tolerable G (%)
   ===========  ===============  ============  ===========  ===============
   linear x     common centroid  4             0.378        2.65
   linear x     row by row       3             0.961        1.04
   linear y     common centroid  7             0.310        3.23
   linear y     row by row       15            1.150        0.87
   diagonal     common centroid  7             0.330        3.03
   diagonal     row by row       15            0.561        1.78
   bowl         common centroid  10            0.588        1.70
   bowl         row by row       15            0.511        1.96
   quadratic x  common centroid  10            0.474        2.11
   quadratic x  row by row       1             0.759        1.32
   quadratic y  common centroid  10            0.692        1.44
   quadratic y  row by row       15            0.965        1.04
   ===========  ===============  ============  ===========  ===============

With the common-centroid placement, eps_sys = 0.5% (DACRES architecture, section Units and the
redundancy criterion) covers a gradient of 1% across the array of every shape studied, with the
least room under quadratic y (1.44%). The row-by-row placement tolerates only 0.87% under a linear
gradient in y, and 1.04% under linear x and quadratic y.

The mirrored pairs cancel a linear gradient in every source of an even cell count. The stacks are
not mirrored, so their own positions set their errors. The study chose how they are grouped: an
earlier placement laid sources 0, 1 and 2 end to end across the whole centre row, with the centres
of their source devices at -27.6, 3.2 and 26.7 um, and under linear x the redundancy of source 2
then took 0.90 of its margin. The stacks now form a block about the centre whose rows are at most
two slots wider than the widest stack. Of the widths from 8 to 22 slots, 10 gave the least worst
ratio over the six shapes (0.69, against 0.76 at 8 slots and 0.90 at 22), so the placement was
tuned on this study and the study is no independent check of it.

Under the bowl and the quadratic gradients the placement puts sources 0 to 9 (29 LSB in all) near
the centre, where g is least. Their errors, about -0.25% each, add with one sign up to source 10,
the first source spread over the whole array, so its ratio (0.59 under the bowl) is above that of
the row-by-row placement (0.51). This is the price of keeping the small sources together at the
centre.

Limits of the study
-------------------

- IR drop along the VDD lines and straps is not modelled here. The extracted netlist carries it,
  and it is checked with the core's layout.
- The devices of a stack do not weigh alike in its current, but the study gives each of them the
  same weight.
- Only terms of first order in G are kept. e_j leaves out the factor 1 / (1 + mean of g) of the
  full scale, and products of the gradient with mismatch are left out.
- No simulation was run. The shapes are smooth functions over the array, and steps or local
  effects (at the dummy ring, or from the wells' edges) are not studied.
