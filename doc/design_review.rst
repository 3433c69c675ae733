Design review
=============

Two reviews of the plan are kept here. The first worked its cases in ngspice, Magic
and the PDK before the build started. The second read the plan and the specification
and simulated nothing. Each finding is kept below with the fix that the project made and
the test or run that covers it. A row whose part is not built yet says so, and that
part stands in signoff/pending until it is.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R1
     - critical
     - Monte Carlo seeds were not fixed, and ``reset`` drew new mismatch, so one point
       repeated in a sample gave another delay (98.0 ns, then 73.6 ns).
     - Within a session, slew and load move with ``alter`` on the input source and the
       load capacitor, never with ``reset``. Monte Carlo will send ``setseed S+k``
       before each load.
     - Nominal half: tests/test_nominal.py, ``test_grid_move_and_back_gives_identical_delay``
       (a move to another slew and load and back gives the same delay to the last
       bit), and every session of ``python -m warmvt characterise``. The Monte Carlo
       half is not built yet (unbuilt:mc:samples).
   * - R2
     - critical
     - The body-current rule refused both biased corners, because junction current
       exceeds channel leakage, and leakage from VPWR alone is negative at hotidle.
     - The turn-on gate applies to forward bias only, on extracted netlists. Leakage
       sums all four supplies.
     - Leakage over four supplies is built (warmvt/cells/nominal.py, ``leakage``) and
       judged by signoff's arcs check. The body-current report and the turn-on gate
       are not built yet (unbuilt:cells:body-current).
   * - R3
     - critical
     - At 0.45 V, -40 C and 0.25 V forward bias, outputs sat 20 to 48 % from the rail.
     - A DC level screen of all six cells in every input state runs before anything
       else, and coldstart moved to 0.55 V with 0.10 V of forward bias.
     - ``python -m warmvt screen`` in every CI build (reports/screen.md), and
       tests/test_screen.py (an output just past 2 % fails).
   * - R4
     - critical
     - The timed-path gate chained all six cells while CI builds fewer.
     - CI times a chain of its own sample's cells at every corner. The six-cell chain
       runs on the committed libraries.
     - ``python -m warmvt paths`` in CI chains buf_1, clkinv_8, buf_1 and clkinv_8 at
       every corner that has a library (reports/paths.md). The six-cell chain is not
       built yet (unbuilt:release:libraries).
   * - R5
     - critical
     - The cache key missed the commands sent after the load.
     - The key hashes the whole job.
     - Not built yet (unbuilt:device:cache).
   * - R6
     - major
     - The device fit never saw the supplies the cells run at.
     - Each corner's vdd joins the Vds axis, with one fit region per supply.
     - Not built yet (unbuilt:device:fit).
   * - R7
     - major
     - The saturation flag tested Vin(t0) instead of Vin(t0 + tn).
     - The flag tests VDD/2 < Vin(t0 + tn) - Vth.
     - Not built yet (unbuilt:delay:limits).
   * - R8
     - major
     - The linear sigma checks cannot hold for near-lognormal delays.
     - Both sigma checks work on ln(delay), with bands from the sampling spread.
     - Not built yet (unbuilt:mc:seed-rerun, unbuilt:mc:hand-check).
   * - R9
     - major
     - A failed run dropped its arc silently, and signoff only notes a missing arc in
       libraries of this kind.
     - The build fails on any failed run that has no row in signoff/pending, and the
       written arcs must equal those of each cell's function. Windows end on a stop
       condition within ten times the slowest delay probed at that corner.
     - ``python -m warmvt characterise`` (exit status 1 on an unlisted failure, the
       failures in build/char/failures.json), ``python -m warmvt arcs`` in CI, and
       tests/test_liberty_read.py (a missing or extra arc fails). The planted fault
       kelvin.patch is not built yet (unbuilt:fault:kelvin).
   * - R10
     - major
     - Fault rebuilds re-ran whole corners with Monte Carlo.
     - Each fault rebuilds one cell at one corner.
     - Not built yet (unbuilt:fault:*).
   * - R11
     - major
     - The plan's delay scale was wrong by up to six decades.
     - Grids and windows come from delays measured at each corner.
     - Each corner's FO4 delay of clkinv_8 is measured first, the index runs from a
       quarter to forty times its transition, and the load limit is where the cell's
       own transition reaches the largest slew. ``python -m warmvt characterise``
       measured an FO4 delay of 90 ps at tt_025C_1v80 and 55 us at subvt.
       tests/test_nominal.py covers the time step rule.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - S1
     - critical
     - One symmetric ocv_sigma cannot describe a lognormal delay. With a log-sigma of 1
       and a median of 1, mean plus three sigma is 8.1 where the true 3-sigma delay is
       20.1, and the early value goes negative.
     - Early and late ocv_sigma are written as separate tables, set so that mean minus
       or plus three sigma meets the matching 3-sigma quantile of the distribution
       fitted to ln(delay), and both are checked against a larger Monte Carlo run at
       one point.
     - Not built yet (unbuilt:mc:early-late-sigma). The figures of the case were
       recomputed from the lognormal formulas and hold.
   * - S2
     - major
     - The plan allowed a gate to be widened up to twice the specification's bound.
     - No gate can be widened. An arc, cell or corner that misses is left out of the
       library and listed in signoff/pending with its measured error.
     - tests/test_gates.py (the unseen-point gate is 5 % or 2 ps, the timed-path gate
       10 %, and no signoff configuration widens an arc). The ss_n40C_1v28 corner is
       left out on these terms.
   * - S3
     - major
     - No check reads the LVF tables back from the written library, so swapped or
       halved sigma tables would pass.
     - At one point per kind of ocv table and edge, the written value is read back
       and compared with a second simulation, tightly enough to catch a factor of 2
       or swapped edges.
     - Not built yet (unbuilt:mc:lvf-readback).
   * - S4
     - major
     - A window of ten times the slowest screened delay cuts off the slow tail of the
       Monte Carlo, which biases sigma low and passes the seed rerun anyway.
     - The Monte Carlo window is sized from the measured log-sigma (nominal delay
       times exp(5 log-sigma)), still limited by count, and no statistic is computed
       from a set with a missing sample.
     - Not built yet (unbuilt:mc:window-tail).
