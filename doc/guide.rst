User guide
==========

warmvt measures sky130 hd cells in ngspice at the corners of
signoff/warmvt.limits.toml and writes one Liberty library a corner. Every number in
a table comes from the project's own runs on netlists that Magic extracts from the
kit's layouts, with the kit's combined device models. Only the header of the kit's
sky130_fd_sc_hd__tt_025C_1v80 library is read, for its units, thresholds and slew
derate.

Running it
----------

``make run`` extracts the six cells, screens every corner, characterises the CI
cells and runs the project's checks. You can run the steps one at a time:

.. list-table::
   :header-rows: 1

   * - command
     - result
   * - ``python -m warmvt extract``
     - build/extracted/CELL.spice, C only, in the kit's port order
   * - ``python -m warmvt screen``
     - reports/screen.md; every output of every cell and input state within 2 % of
       its rail at every corner
   * - ``python -m warmvt characterise --cells clkinv_8,buf_1``
     - build/char/CORNER/CELL.json and build/lib/ci/CORNER.lib
   * - ``python -m warmvt checks``
     - ``arcs``, ``unseen``, ``paths`` and ``mapping`` on build/lib/ci, with the
       unseen-point histograms under build/report; a failing check that
       signoff/pending names is reported as a listed miss
   * - ``python -m warmvt pending``
     - prints signoff/pending and fails if a row of an accuracy gate stands on it

Corners and bias
----------------

Each corner drives VPB = vdd - fbbp and VNB = fbbn, so a positive value is forward
bias. The library is made at the corner's vdd, the lowest supply of the use case.
Thresholds are the header's percentages applied to that vdd: 50 % for delays, and
20 % to 80 % for transitions with a derate of 1.0, so a straight input ramp lasts the
transition divided by 0.6. Temperature stays in degrees Celsius throughout. The
hotidle corner at 125 C lies beyond the -40 to 100 C span of the kit's libraries,
and its library says so in a comment.

Characterisation
----------------

A corner starts with the FO4 delay of clkinv_8, loaded by four times its own input
capacitance and driven by its own output transition. Each cell's slew index then
runs from a quarter to forty times that transition, eight points on a log scale. Its
load index runs over three decades up to the load at which the cell's own output
transition reaches the largest slew. A check point in the middle of every interval,
at three cuts across the other axis, is simulated with the grid. Where linear
interpolation misses such a point by more than 1 % (or 0.5 ps), the point joins the
index, and this repeats for two rounds.

One ngspice session serves a cell, corner, related pin and input edge. It loads the
deck once and moves slew and load with ``alter`` on the input source and the load
capacitor. Each transient stops once the output has moved 98 % of the swing, and its
window covers ten times the slowest delay probed at that corner. The maximum time
step is a fiftieth of the smallest of the delay, the output transition and the input
ramp. A delay near zero counts as a quarter of the transition. At one point of each
cell and corner the step is halved, and the delay must move by less than 0.5 %.

The library holds cell_rise, cell_fall, rise_transition and fall_transition of the
slowest side state, the pin capacitance from charge over swing, leakage_power in
every input state summed over all four supplies, and internal_power as the energy
from the supplies less leakage and, on a rising output, the load's CV2.

A failed run gives no number. The part stays out of the library, the failure goes to
build/char/failures.json, and the build fails unless signoff/pending lists that
cell or corner.

Checks
------

.. list-table::
   :header-rows: 1

   * - check
     - compared
     - bound
   * - unseen points
     - 8 fixed-seed points a cell, arc and corner, strictly inside grid cells and in
       the last interval of each axis, against direct ngspice
     - 5 % or 2 ps, whichever is larger
   * - timed paths
     - buf_1, clkinv_8, buf_1, clkinv_8 timed by OpenSTA (tcl/path.tcl) against
       ngspice on the extracted chain
     - 10 % per path and edge
   * - kit median
     - signoff's reference check at tt_025C_1v80 and ss_n40C_1v28
     - 10 %
   * - arcs
     - the written timing groups against each cell's function
     - equal
   * - mapping
     - a small design mapped by Yosys onto each library
     - maps, no warning

The first three are accuracy gates. They are never widened and never stand in
signoff/pending. A cell, arc or corner that misses one is left out of the library and
listed in signoff/pending with its measured error.

Monte Carlo, when it is built
-----------------------------

These rules bind the Monte Carlo part, which is not built yet. Delays near threshold
are close to lognormal, so ocv_sigma is written as separate early and late tables,
each set so that the mean minus or plus three sigma meets the matching 3-sigma
quantile of the distribution fitted to ln(delay). Each kind of ocv table and edge is
read back from the written library at one point and compared with a second
simulation. A Monte Carlo window is sized from the measured log-sigma, still limited
by count, and no statistic is computed from a set with a missing sample.
