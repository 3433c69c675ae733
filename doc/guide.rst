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
   * - ``python -m warmvt characterise``
     - build/char/ci/CORNER/CELL.json and build/lib/ci/CORNER.lib for the CI sample
   * - ``python -m warmvt characterise --cells nand3_2 --out build/lib/mine``
     - build/char/mine/CORNER/CELL.json and build/lib/mine/CORNER.lib, holding
       nand3_2 alone
   * - ``python -m warmvt liberty``
     - the libraries again from the records, without a simulation
   * - ``python -m warmvt checks``
     - ``arcs``, ``readback``, ``limits``, ``energy``, ``capacitance``, ``unseen``,
       ``between``, ``paths``, ``lvf``, ``bodycurrent``, ``bodyhand`` and ``mapping`` on
       build/lib/ci; a failing check that signoff/pending
       names is reported as a listed miss, and a failing check's report goes to
       build/report rather than over the one in reports/
   * - ``python -m warmvt devices``
     - build/lut/DEVICE_TEMP.csv for five devices at eight temperatures, and
       reports/devices.md
   * - ``python -m warmvt fit``
     - build/fit/fits.json, one residual histogram a device under build/fit, and
       reports/fits.md
   * - ``python -m warmvt gamma``
     - reports/gamma.md; fails when a fitted gamma misses its hand check
   * - ``python -m warmvt bodyhand``
     - reports/body_hand_check.md; fails when a body current of clkinv_8 at coldstart
       misses the hand sum of its junction currents by more than 0.01 %
   * - ``python -m warmvt inverter``
     - reports/inverter.md, the fitted closed forms against the test inverter
   * - ``python -m warmvt playback``
     - reports/playback.md, the fitted law and the look-up table in place of the nfet
   * - ``python -m warmvt paper``
     - reports/paper.md, the closed forms at the paper's parameter set
   * - ``python -m warmvt kit``
     - reports/kit.md and one histogram a cell under build/report/kit, from signoff's
       reference csv at tt_025C_1v80 (build/signoff/warmvt) and ss_n40C_1v28
       (build/signoff/kit, from ``make kit``)
   * - ``python -m warmvt pending``
     - prints signoff/pending and fails if a row of an accuracy gate stands on it

The folder build/lib/ci always holds the whole CI sample, clkinv_8, buf_1, nand3_2
and ebufn_4. ``characterise --cells buf_1`` remakes buf_1 there and keeps the others
from their records, whose figures also bound the new index. Any other set of cells
needs a folder of its own, as a22oi_1 and mux2i_1 have in build/lib/cells (``make
cells``).

Each folder's libraries carry a name of their own, so that a design with cells of two
folders can read both files of a corner into one OpenSTA run:

======================================================  ==========================================
file                                                    library name
======================================================  ==========================================
build/lib/ci/CORNER.lib, build/lib/ci/CORNER.moments.lib  warmvt_ci_sky130_fd_sc_hd__CORNER
build/lib/cells/CORNER.lib                              warmvt_cells_sky130_fd_sc_hd__CORNER
build/lib/kit/ss_n40C_1v28.lib                          warmvt_kit_sky130_fd_sc_hd__ss_n40C_1v28
======================================================  ==========================================

A folder elsewhere gives its files the name warmvt_FOLDER_sky130_fd_sc_hd__CORNER,
with FOLDER its own name and any character other than a letter or digit made an
underscore. A moments library keeps the name of its twin, because it is read instead
of that twin, never beside it.

A build checks its cell and corner names and parses every netlist before the first
simulation, and stops with one line where one is wrong. Records and libraries are
written to a temporary file and renamed, and a corner's library is only replaced
when every cell of that corner has passed, so a failed or interrupted build leaves
the previous library in place. One build runs in a tree at a time, and a second one
is refused while build/warmvt.lock is held.

Corners and bias
----------------

Each corner drives VPB = vdd - fbbp and VNB = fbbn, so a positive value is forward
bias. The library is made at the corner's vdd, the lowest supply of the use case.

============  =======  =======  ========  ==============  =========================
corner        process  vdd (V)  temp (C)  fbbp, fbbn (V)  models' temperature range
============  =======  =======  ========  ==============  =========================
tt_025C_1v80  tt       1.80     25        0, 0            inside
ss_n40C_1v28  ss       1.28     -40       0, 0            inside (library left out)
nearvt        tt       0.50     25        0, 0            inside
subvt         tt       0.35     25        0, 0            inside
coldstart     tt       0.55     -40       0.10, 0.10      inside
hotidle       tt       0.40     125       -0.30, -0.30    extrapolation
============  =======  =======  ========  ==============  =========================

Every use-case library is made with the kit's typical models, and its ocv tables hold
local mismatch only, so global process is in no library and needs a margin of your
own.

Thresholds are the header's percentages applied to that vdd: 50 % for delays, and
20 % to 80 % for transitions with a derate of 1.0, so a straight input ramp lasts the
transition divided by 0.6. Temperature stays in degrees Celsius throughout. The
hotidle corner at 125 C lies beyond the -40 to 100 C span of the kit's libraries,
which warmvt takes as the models' range. Its library says so in its header comment,
and reports/unseen.md and reports/paths.md mark its rows as extrapolation.

Body current and forward bias
-----------------------------

The automotive use case drives VPB and VNB with forward bias at coldstart, and the
bias must stay below junction turn-on. Every characterisation therefore records the
currents of VPB and VNB in the cell's record, under ``body_current``:

- in every input state, from the op points that also give the leakage,
- at the peak of each arc's transition, one transient per arc, input edge and side
  state at the grid point nearest the middle of the index, run on to its energy tail,
  together with the arc's average supply current (the charge of the busier of VPWR
  and VGND from the ramp's start to the timing stop, over that time).

A corner with bias is run a second time at the same supply and temperature with VPB
at vdd and VNB at 0 V. Its op points at zero bias are run right after the probes, and a
cell whose static current already reaches the limit below is refused before any grid
is run. Every run checks the voltages its body nodes actually had, so a
reference that ran at the corner's bias stops the build. At a corner with forward
bias, a cell is refused, and its corner's library is not written, when a body pin's
static current reaches ten times its largest value at zero bias, when an arc's peak
reaches ten times the same arc's peak at zero bias, or when the static current
reaches 1 % of an arc's average supply current while switching. The peaks during a
transition are displacement current through the gate and junction capacitances.
They are a large share of the arc's average supply current at zero bias as well
(reports/body_current.md gives the largest share per corner), so they are held to
their zero-bias value and the 1 % limit applies to the static current. Reverse bias (hotidle) is reported and never refused.

``python -m warmvt bodycurrent`` reads the records of build/lib/ci, judges every
forward-biased corner again and writes reports/body_current.md with the largest
static and switching current of each pin per corner beside its value at zero bias.
``python -m warmvt bodyhand`` compares the body currents of clkinv_8 at coldstart with
A low against a hand sum of the junction currents of the extracted netlist's drains
and sources, with the kit's diode parameters. At -40 C nearly all of that current is
the simulator's gmin (1e-15 S) across each junction, which the hand sum includes.

Index and limits
----------------

A corner starts with the FO4 delay of clkinv_8, loaded by four times its own input
capacitance and driven by its own output transition. The slew index runs up to forty
times that transition. It starts at no more than half the smallest output transition
of any cell in the library at that corner, measured at the first load, so that a
chain of the library's own cells is never timed below its tables. Because a faster
input also speeds the output, the first slew is set to 0.45 times the smallest
transition and measured again, up to four times.

The load index of each cell runs up to 1.25 times the load at which its output
transition, at the largest slew, is expected to reach that slew. It starts at half
the smallest input capacitance of the library, or a thousandth of its top, whichever
is smaller. Eight points on a log scale make the first grid. A check point in the
middle of every interval, at three cuts across the other axis, is simulated with it.
Where linear interpolation misses such a point by more than 1 % (or 0.5 ps), the
point joins the index, and this is done for two rounds. Up to four more rounds then
add a point only where a check misses the specification's bound of 5 % or 2 ps,
whichever is larger. Every round checks the intervals either side of each point it
adds. Where a delay is negative at either end of an interval, or crosses zero in it,
the middle of that interval is checked at every cut across the other axis, because
near zero 5 % of the delay is a small time. The points of the last round are run with
their checks, and a check that still misses the bound is kept in the cell's record
(``index_misses``) and printed by the build. Each such table needs a row
``own:index:CELL/PIN/TABLE/CORNER`` in signoff/pending, or the build exits with an
error once its libraries are written. A cell that its library leaves out gets the
first two rounds alone. A round of fewer than eight sessions has them cut by slew
rows, so that the late rounds, which refine only a few cells, keep the cores busy.

Linear interpolation still misses near a zero crossing where the delay bends. At
hotidle, clkinv_8's rising output crosses zero between the slews 23.72 and 27.22 us
at 14.07 fF, and the table is 1.01 ns off at 23.95 us against a bound of 0.215 ns
(reports/between.md, listed as own:between in signoff/pending).
``python -m warmvt between`` runs each point where a table was seen to miss against
direct ngspice in every CI run.

max_transition is the top of the slew index. max_capacitance is the least load at
which any row of any of the cell's transition tables reaches max_transition, found
by linear interpolation along the row as OpenSTA reads it, so a cell at its own
limits stays inside its tables.

Sessions and time step
----------------------

One ngspice session serves a cell, corner, related pin and input edge. It loads the
deck once and moves slew and load with ``alter`` on the input source and the load
capacitor. Each transient stops once the output has moved 98 % of the swing, and its
window covers ten times the slowest delay probed at that corner.

The maximum time step is a fiftieth of the smaller of the delay and the output
transition, where a delay near zero counts as a quarter of the transition. The input
ramp is written as 20 straight pieces, each ending on a breakpoint, so ngspice steps
across it at least 20 times whatever the time step. A step of a fiftieth of the ramp
itself costs some forty thousand steps at the fastest slew into the largest load,
and gives the same delay and transition within 0.05 % (tests/test_nominal.py). At
one point of each cell and corner the step is halved, and the delay must move by
less than 0.5 %.

Note that ngspice 45 keeps only the first 1023 characters of a command and drops
the rest without a word when the cut falls between two numbers. warmvt refuses any
longer command, which is why the ramp has 20 pieces and not more.

Every session is a job of the cache under build/cache. The figures measured after
each analysis are stored under a hash of the deck, the content of every file it
includes, ngspice's version line, every command sent so far, the measurement's own
parameters and the source of the code that measures. A build that was interrupted
therefore reruns none of the sessions it finished, and a damaged entry is deleted
and simulated again. Magic's netlists are sorted before use (capacitors on node
pair and value, then renumbered), so that re-extraction gives the same bytes and the
same keys.

Figures
-------

The library holds cell_rise, cell_fall, rise_transition and fall_transition of the
slowest side state, the pin capacitance from charge over swing, and leakage_power in
every input state summed over all four supplies. cell_leakage_power is the
arithmetic mean of the cell's leakage_power states, every input state taken as
equally likely.

The rise_power and fall_power tables hold the internal energy of one output edge.
It is the energy that VPWR, VGND, VPB and VNB deliver during the edge (each supply's
voltage times its current), less the leakage of the input state before the output's
50 % point and of the state after it, and less vdd times the charge that the load
gained on a rising output. The timing run stops once the output has moved 98 % of the
swing and the input ramp has ended. The energy run then goes on for six more output
transitions, because a first stage can still be charging when the output reaches
98 %. For buf_1 at tt_025C_1v80 with the fastest input into 1 fF, the energy at the
timing stop is 5.1 % short of a run five times as long, and the energy at the tail is
within 0.02 % of it (tests/test_nominal.py, ``test_energy_tail_reaches_a_long_run``).

You will find negative values in the fall_power tables of clkinv_8, and they are
physical. When the input rises, part of the charge that its driver puts on the gate
flows through the PMOS gate capacitance into VPWR and, below threshold mostly,
through the gate-to-well capacitance into VPB, so those supplies take energy back
instead of delivering it. The energy check's second simulation, split by supply at
nearvt with the fastest input and the smallest load, gave VPWR taking back a net
0.17 fJ and VPB 0.25 fJ, an edge of -0.42 fJ, and less than 0.0001 fJ of leakage. The same charge is drawn out of VPWR and VPB again when the
input falls and is added to rise_power, so the energy of a full cycle is positive.

A side state that sensitises an arc is picked point by point. Every timing group is
written without a ``when``, so each delay entry is the slowest of the side states at
that slew and load, and the transition entry is that side state's own. Another side
state's edge can therefore be slower, as on S of mux2i_1 and on the data pins of
a22oi_1 and mux2i_1, and the transition tables are no bound on a cell's edge. For a
non_unate arc such as S of mux2i_1, each output edge is the slower of the S edges and
data states that produce it.

Three-state outputs
~~~~~~~~~~~~~~~~~~~

ebufn_4 drives Z from A while TE_B is low. Its library holds the A to Z arc with TE_B
low, a three_state_enable arc (TE_B falling, negative_unate) and a three_state_disable
arc (TE_B rising, positive_unate). Z is a three_state pin. Its capacitance with the
driver off (TE_B high, A low) is measured as the charge over swing of a ramp on Z and
kept in the record as driver_off_capacitance_f (6 to 8 fF), but it is not written to
the library. The load index of every table is the capacitor outside the cell, as
signoff's arcs check reads it, so Z's own capacitance is already inside each delay.
OpenSTA adds a driver pin's capacitance to the net it drives, and with Z's capacitance
written it counted that charge twice (21 % on the timed path's ebufn_4 stage at
coldstart). On a bus of several ebufn_4 you must therefore add the disabled drivers' Z
capacitance to the net yourself, for example with ``set_load``.

For an enable arc the output is held at the rail opposite the level A sets until the
input ramp starts, and the delay and transition are measured as for any arc. A floating
Z leaks towards the level the enable will drive, so a hold that let go when the
transient started made the delay depend on the length of the lead-in (at hotidle, with
a 27.2 us slew into 5 fF, -2.01 us floating against -1.66 us held). A run whose Z sits
more than 2 % of vdd from its rail when the ramp starts fails. tests/test_cells.py
compares the held delay at that point with Z tied to an ideal source until the ramp
starts.

A disable arc is defined as follows. The output keeps its load CL and is pulled
towards the rail opposite its driven level through a resistor of vdd / (0.1 I_on),
where I_on is the driver's on current towards the driven level with Z at vdd/2. The
delay runs from the TE_B threshold to the output having moved 10 % of vdd from the
level it held before the edge. Once the driver is off, Z relaxes towards the pull rail
with a time constant of the resistor times CL plus the pin's own capacitance, so the
delay grows with load. A disabled output has no transition of its own. OpenSTA wants
a transition beside each delay, so the disable arc's rise_transition and
fall_transition are written as scalar zeros, and the disable edge has no internal
energy table. signoff does not simulate three_state_disable arcs, and
tests/test_cells.py compares the disable delay with a hand calculation from this
definition.

A failed run gives no number. The part stays out of the library, the failure goes to
build/char/ci/failures.json, and the build fails unless signoff/pending lists that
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
   * - reported points
     - each point where a table was seen to miss between grid values, in a session of
       its own, against direct ngspice (``python -m warmvt between``)
     - 5 % or 2 ps, a miss standing only where an own:between row lists it
   * - timed paths
     - clkinv_8, buf_1, nand3_2, an enabled ebufn_4 and clkinv_8 timed by OpenSTA
       (tcl/path.tcl) against ngspice on the extracted chain, from the first slew of
       clkinv_8; every stage's slew and load must lie inside its table
     - 10 % per path and edge
   * - kit median
     - signoff's reference check at tt_025C_1v80 and ss_n40C_1v28
     - 10 %
   * - arcs
     - the written timing groups against each cell's function
     - equal
   * - readback
     - every table, index and value of each written library against the record it
       was written from
     - equal to the writer's printed precision
   * - limits
     - the first slew against half the smallest output transition, the first load
       against the smallest input capacitance, and the transition at
       max_capacitance against max_transition
     - as stated
   * - energy
     - rise_power and fall_power at one point per cell, arc and edge against a second
       simulation
     - 4.5 % of the sum of the rise and fall energy magnitudes at the point, which
       must also be exceeded by a factor of 2, one C vdd^2 and swapped edges
   * - capacitance
     - each input pin's rise_capacitance and fall_capacitance at the cell's middle
       grid point against a deck of its own that drives the pin alone and integrates
       its charge over each edge apart (reports/capacitance.md)
     - 0.6 % of the second simulation, under the 1.6 to 3.0 % that swapped rise and
       fall move nand3_2's B and C pins, and under a factor of 1.3
   * - lvf
     - at each corner with Monte Carlo, the ocv point with the largest late over early
       delay sigma: early and late ocv_sigma, ocv_mean_shift, ocv_std_dev and
       ocv_skewness of delay and transition on both output edges, 20 values, against
       the record's own seeds rerun there in fresh sessions and fitted by code apart
       from the builder's (reports/lvf.md)
     - 1 % of the rerun's value
   * - mapping
     - a small design mapped by Yosys onto each library
     - maps, no warning

The first three are accuracy gates. They are never widened and never stand in
signoff/pending. A cell, arc or corner that misses one is left out of the library and
listed in signoff/pending with its measured error.

The kit median is one figure a corner. ``make kit`` gives its spread, from the csv
that signoff's reference check writes beside its report. reports/kit.md holds the
median, the 90th percentile and the worst error of each cell and table, and
build/report/kit holds one histogram a cell. ss_n40C_1v28 is left out of every
library in build/lib/ci and build/lib/cells, so ``make kit`` characterises the CI
sample at that corner into build/lib/kit and runs the reference check alone on it
with signoff/kit.toml. That run ends in SIGNOFF FAIL while the corner's median misses
10 %, and ``python -m warmvt kit`` then reads the csv that it wrote.

Device kit
----------

``python -m warmvt devices`` sweeps nfet_01v8, nfet_01v8_lvt, pfet_01v8, pfet_01v8_lvt
and pfet_01v8_hvt at process tt. The kit has no nfet_01v8_hvt model. Each device is
one session of one deck (warmvt/spice/decks/device.sp) with the models loaded once.
Temperature is set with ``option temp`` and the drain voltage with ``alter``, and each
temperature and drain voltage is one dc sweep of the gate and body sources.

.. list-table::
   :header-rows: 1

   * - axis
     - points
   * - vgs
     - 0 to 1.8 V in 25 mV
   * - vds
     - 0.05, 0.1, 0.2, 0.3, 0.35, 0.4, 0.45, 0.5, 0.55, 0.6, 0.9, 1.2, 1.28 and 1.8 V,
       and the vdd of every corner in the lock
   * - vbs
     - -0.6 to 0.4 V in 0.1 V
   * - temperature
     - -40, -20, 0, 25, 50, 85, 100 and 125 C

The devices have the hd cells' sizes, W 0.65 um for an nfet and 1 um for a pfet at
L 0.15 um. pfet_01v8_lvt is binned from L 0.35 um only, so it is swept at that length.

The result is one table a device and temperature, build/lut/DEVICE_TEMP.csv with the
temperature written as the kit writes its corners (nfet_01v8_n40C.csv,
nfet_01v8_025C.csv). Each row holds vgs, vds, vbs, id, gm and gds, and a ``# units``
line gives V, V, V, A, S and S. A pfet's voltages are referenced to its source with
their signs turned, so forward body bias is a positive vbs for both types, and its
current flows from source to drain. id is the drain terminal's current, so at vgs 0
it includes the drain junction, which the sweep gives no area. gm and gds are the
model's own derivatives. ``warmvt.device.lut.read`` reads a table back and
``Table.at(vgs, vds, vbs, figure)`` interpolates it linearly in each axis. A point
outside the grid is an error, never an extrapolation, and a table with a garbled line,
a missing point or other units fails with the file and line named.

Each dc sweep is a measurement of the job cache, so a second run loads no deck and an
interrupted sweep resumes from the sweeps it finished. reports/devices.md gives the
constant-current threshold (100 nA times W/L at vds 0.05 V), the on current and the
off current of every device and temperature, and reports/lut_sample.csv is a small cut
of the nfet_01v8 table at 25 C in the same format.

Fits
----

``python -m warmvt fit`` fits the alpha-power law Id = (beta/2)(Vgs - Vth)^alpha with
Vth = Vth0 - gamma Vbs to every look-up table, with lmfit on the relative error of the
current. beta is in A/V^alpha, so A/V when alpha is 1. The constant-current
thresholds of the devices lie above most supplies of the lock, so each device and
temperature gets one fit a corner. Its region is the corner's vdd on the drain and a
gate from vdd/2 to vdd plus the device's forward bias at that corner. A classical fit
(drain 1.8 V, gate from 50 mV above the constant-current threshold to 1.8 V) is kept
beside them, and every fit is made with alpha free in [0.5, 4] and with alpha = 1. Each
fit in build/fit/fits.json states its domain, W and L. The parameters of a low-supply
region are effective values for that region alone, and below threshold the law gives
no current.

Every third gate voltage (grid index k with k mod 3 = 2), the whole vbs = -0.3 V plane
and the whole 50 C table never reach a fit. At 50 C the parameters are interpolated
linearly between the 25 C and 85 C fits. The residuals in reports/fits.md are taken at
those points alone.

``python -m warmvt gamma`` checks the fitted gamma of each device by hand. Two 1 mV
gate sweeps at 25 C and vds 0.05 V, at vbs 0 and -0.4 V, give the constant-current
thresholds, and their slope must have the sign of the classical alpha-free gamma at
25 C and lie within 30 % of it. The command fails otherwise, and the planted fault
tests/faults/gamma_sign.patch must make it fail.

``python -m warmvt sigmas`` measures the threshold spread that mismatch gives each
device size of the six cells (nfet_01v8 at W 0.42, 0.52 and 0.65 um, pfet_01v8_hvt at
0.79, 0.94 and 1 um, all at L 0.15 um). One deck a size and process holds 100
instances and is loaded once after ``setseed``, so that each instance draws its own
mismatch, and the op-point vth of each is read at vds 0.05 V and vbs 0 at every
corner's temperature. The table goes to build/mismatch/sigmas.json with its seeds.
The kit multiplies its mismatch term by geometric factors inside delvto, so the sigma
is always measured this way and never read from a parameter (nfet_01v8 at 0.65 um
gives about 31 mV measured against 10.8 mV read from the parameter).

Test inverter and playback
--------------------------

``python -m warmvt inverter`` runs the DC-coupled test inverter of nfet_01v8 and
pfet_01v8 (and of the lvt pair) from a ramp source into 50 fF, with the bodies at the
rails or, up to 0.5 V, tied to the gate. It compares each ngspice tphl with equation 10
or 15 evaluated with the nfet's alpha = 1 fit of the supply's region, at each
supply of the lock, at 1.2 V and at three ramp times a supply. The error is reported
per point with the closed forms' flags and gates nothing. The report also runs each
point without the pfet. Below threshold the pfet still conducts while the nfet
discharges the output ("Characteristics of Depletion-Type CMOS Gates", section 3), and
the closed forms leave that current out, so the report names the points where it moves
the delay by more than 10 %.

``python -m warmvt playback`` puts the fitted law, as a behavioural source, and the
look-up table, as ngspice's table2D code model, in place of the nfet of the same
inverter, and reports their delays against the transistor inverter.

Closed forms
------------

``warmvt.delay.closed_form.tphl(form, vdd, T, vth0, beta, cl, gamma, vib)`` gives the
fall delay of an NMOS that discharges cl under an input ramp of 0 to 100 % time T, by
equation 10 (body at the source), 15 (body at the gate) or 22 (body following the
input once it passes vib) of "The Approximate Delay Equations of DTMOS Circuits, in
the Case of Slow Input" (sections 3 to 5). The drain current is the alpha-power law at
alpha 1, so beta is in A/V. Equation 22 is evaluated as derived again from section
5, because the printed equation 20 drops the lower limit of its integral. The two
agree where vib equals vth0.

The call returns the value with its flags, and the value is a valid estimate only
when there are no flags.

.. list-table::
   :header-rows: 1

   * - flag
     - condition
     - value
   * - limit 24
     - equation 22 only, vib above vdd sqrt(2 cl/(beta T)) + vth0, so the output passes
       vdd/2 before the input reaches vib
     - none
   * - limit 25
     - the delay is negative
     - kept, never clipped
   * - limit 26
     - equation 22 only, vth0 below vdd (1/2 - sqrt(2 cl/(beta T)))
     - kept
   * - not slow
     - t0 + tn > T, the output reaches vdd/2 after the ramp has ended
     - none
   * - not saturated
     - vdd/2 < Vin(t0 + tn) - Vth, with the form's own Vth at that instant
     - none

``warmvt.delay.ramp_ode.tphl`` integrates the same drain model for any alpha and for
inputs that end before the output crosses, with a triode branch below Vdsat = Vgs -
Vth. Where alpha is 1 and a point is slow and saturated it equals the closed form.
reports/paper.md gives both at the paper's parameter set, the misprints of its
Table 1 and its stated differences between the forms beside the computed ones.

Monte Carlo
-----------

``python -m warmvt montecarlo`` samples mismatch on a cell's extracted netlist at the
ocv points of its library, the first, middle and last slew and load of the NLDM index.
By default it runs nand3_2 at coldstart with 50 samples from seed 1, as CI does, and
takes the cell's nominal record and the table of ``python -m warmvt sigmas``. It
writes CELL.mc.json beside the cell's record under build/char and reports/montecarlo.md.

Sample k of a run with base seed S sends ``setseed S+k`` and loads a deck with the
kit's mismatch switched on. That one load runs every arc at every ocv point, moving
slew, load, side state and the ramped pin with ``alter`` and never with ``reset``,
because ``reset`` draws new mismatch. At each point the sample runs the side state
whose delay the NLDM table holds there. Each sample runs its first point again at its
end, and fails unless the delay is the same to the last bit. A run stops once the
output passes its last slew threshold, since Monte Carlo measures no energy.

Before any sample runs, each point is run without mismatch on the same deck and must
give the table's delay and transition within 0.5 %. Each device's delvto is then moved
by its own measured vth sigma, added to the delvto the kit already gives the instance,
and by half of that. The root sum of squares of the changes in ln(delay + T/2),
widened by how far the half moves stray from a straight line, is the point's expected
log-sigma s. The same sum taken on the time to the output's last slew threshold sizes
the windows, because at a slow ramp half the ramp dilutes the spread of delay + T/2
while the output's own edge keeps its spread. Each sample gets three tries, the third
covering the nominal time to that threshold times exp(5 s). Because a sample far out can
move further than the one-sigma moves predict, two more tries follow, each running twice
as long past the ramp's end as the try before it.

Delays near threshold are close to lognormal, and a delay can go negative at a slow
slew into a small load, so the statistics work on ln(delay + T/2), the time from the
start of the input ramp to the output's 50 % point, and are mapped back by subtracting
T/2. Transitions are fitted on their own logarithm. Each point keeps the nominal (the
NLDM table's value), the sample mean, the fitted log-sigma, the 0.135 % and 99.865 %
quantiles and the fitted mean, standard deviation and skewness, with every sample and
the device moves, so that the LVF tables and their checks need no new sample. A point
with a sample that fails its last try gets no statistic, leaves the library with its
arc, and stands in signoff/pending as
own:montecarlo:CELL/CORNER/PIN/TIMING_TYPE/EDGE/I-J with the spread of the samples
that ran.

Two checks judge the sampling without its code path. ``python -m warmvt handcheck``
takes one point a corner, the rising A input of nand3_2 at the middle slew and load of
the index. It moves each device's delvto by its own vth sigma and by half of it, and
runs 50 samples of that point alone. The root sum of squares of the one-sigma changes
in ln(delay + T/2) is the estimate, and the Monte Carlo sigma over the estimate must
lie in a band. The band is the 99 % spread of a sample sigma at the sample count (from
the chi-square distribution, 0.746 to 1.264 at 50 samples), widened both ways by the
linearisation error. A move by sigma gives a sigma + b sigma^2 of a response a x + b x^2,
and a move by half of it a sigma / 2 + b sigma^2 / 4, so 4 half - full is the
straight-line part, and the linearisation error is how far the root sum of squares of
those parts lies from the estimate. A band that would hold a factor of 2 either way
fails the check, as does a sigma of zero. The mismatch_dropped fault of
signoff/warmvt.toml runs the samples without mismatch, and the hand check at
tt_025C_1v80 then fails. ``python -m warmvt seedrerun`` runs every Monte Carlo record again with its
base seed plus 10^6 and the first run's windows. Its statistic is the geometric mean
over the ocv points of the rerun's sigma of ln(delay + T/2) over the first run's, and
it passes when the two-sided 99 % bootstrap interval (2000 resamples with seed 1, each
drawing whole samples of both runs) holds 1. Both write their results beside the
records and add them to reports/montecarlo.md. A new ``montecarlo`` run removes the
seed rerun's results, since they judged the samples it replaced.

LVF libraries
-------------

Once a cell has Monte Carlo at a corner, each write of that corner's library adds its
ocv tables, and ``python -m warmvt montecarlo`` rewrites the corner's libraries itself
when its samples are in. The two OpenSTA modes read disjoint tables, so each corner
with Monte Carlo gets two libraries from the same samples:

.. list-table::
   :header-rows: 1

   * - library
     - for
     - ocv tables
   * - CORNER.lib
     - ``sta_pocv_mode normal``
     - ocv_sigma_cell_rise, ocv_sigma_cell_fall, ocv_sigma_rise_transition and
       ocv_sigma_fall_transition, each with sigma_type early and late
   * - CORNER.moments.lib
     - ``sta_pocv_mode skew_normal``
     - ocv_mean_shift, ocv_std_dev and ocv_skewness of the same four

Both hold the same NLDM tables. Late sigma is (Q(99.865 %) - nominal) / 3 and early
sigma (nominal - Q(0.135 %)) / 3, with Q the quantile of the fitted lognormal, because
normal mode adds q sigma to the nominal and reads no mean shift. A single stage's ±3
sigma in OpenSTA then lands on its own quantiles. The moments are those of the fitted
lognormal, not of the sample, and the skewness is written as it is. Both libraries are
made for q = 3, OpenSTA's default, and their comments give the mode, the sample count
and seeds, and the cells that have no Monte Carlo. Every ocv table is 3 by 3 on the
ocv points, with its own index_1 and index_2 and an lu_table_template.

For normal mode you load the first::

   read_liberty build/lib/ci/coldstart.lib
   set sta_pocv_mode normal

and for skew_normal mode the second::

   read_liberty build/lib/ci/coldstart.moments.lib
   set sta_pocv_mode skew_normal

Read the arrivals from the text of ``report_checks -fields {slew variation input_pin}``,
because ``report_checks -format json`` and ``report_worst_slack`` print nominal or
inconsistent figures in both modes. A cell without Monte Carlo, and every
three_state_disable arc, has no ocv tables, and OpenSTA times it with zero sigma and no
warning. In CI only nand3_2 at coldstart has Monte Carlo.

For independent stages a max path is safe in both modes, but a min path is not. Five
equal stages with a log-sigma of 0.5 and a median of 1, drawn 4 million times with
numpy (seed 1), put the chain's 0.135 % point at 2.76 and its 99.865 % point at 11.30.
Normal mode with these sigmas gives 12.79 late (13 % pessimistic) and 3.26 early, 18 %
later than the true point and so optimistic for hold. skew_normal mode gives 11.13 late
(1.5 % early) and 0.21 early, because it subtracts the max path's skew term on a min
path.

Stages of a real chain are not independent. OpenSTA looks each stage's sigma up at its
mean input slew and adds the stages' variances as if they were unrelated, while a
stage that switches late also hands the next one a slow edge, which delays it too.
Three extracted nand3_2 stages at coldstart, with the chain sampled 200 times in
ngspice (``python -m warmvt statpaths`` on the statistical-paths branch at commit
659a8e6, which is not merged), gave these arrivals against the chain's own 99.865 %
and 0.135 % points:

=========== ============ ===== ============== ============== =======
mode        output edge  path  OpenSTA (us)   chain (us)     error
=========== ============ ===== ============== ============== =======
normal      rise         max   161.0          161.4          -0.2 %
normal      fall         max   60.8           76.5           -20.5 %
normal      rise         min   45.2           40.7           +11.1 %
normal      fall         min   21.2           14.5           +46.0 %
skew_normal rise         max   155.2          161.4          -3.8 %
skew_normal fall         max   59.2           76.5           -22.6 %
skew_normal rise         min   5.7            40.7           -86.1 %
skew_normal fall         min   7.7            14.5           -46.7 %
=========== ============ ===== ============== ============== =======

On the falling output the chain's sigma is 9.79 us against OpenSTA's 6.12 us. So neither mode is safe yet at coldstart. skew_normal mode on CORNER.moments.lib comes
closest for setup, and its late arrival can still be 23 % short where a slow pull-up
feeds a pull-down. Normal mode's early arrival is optimistic for hold. Add your own
margin until the statistical-path check passes (unbuilt:report:path-sigma).

An arc whose Monte Carlo failed leaves both libraries, with its internal power kept,
and the comment names its row in signoff/pending. A nominal record characterised
again after its Monte Carlo no longer matches the samples, so its Monte Carlo record
is removed and the cell is written without ocv tables until you run montecarlo again.

To check the written ocv tables, run ``python -m warmvt lvf`` after ``montecarlo``. At
every corner whose records hold a Monte Carlo record, it takes the ocv point with the
largest late over early delay sigma, reads the 20 ocv values of that arc's two output
edges from CORNER.lib and CORNER.moments.lib, and runs the record's own seeds again
there, each in a fresh ngspice session. A lognormal fitted to the rerun by code apart
from the builder's must give every value within 1 %. The draws are the same as the
record's, so a swap of early and late tables, a mean shift written as a standard
deviation or a factor of 2 shows as a miss. Where the largest ratio is below 1.05, the
report says so and states how far a swap would move a sigma. An arc whose Monte Carlo
failed is in neither library and is never chosen. The result is in reports/lvf.md.
