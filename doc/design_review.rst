Design review
=============

Four reviews of the plan are kept here, with the findings made in the built libraries
after them. The first worked its cases in ngspice, Magic and the PDK before the build
started. The second read the plan and the specification
and simulated nothing. The third read both again after the first build and checked its
cases with short Magic and ngspice runs and numpy draws. The fourth came before Monte
Carlo was built. Each finding is kept below with
the fix that the project made and the test or run that covers it. A row whose part is
not built yet says so, and that part stands in signoff/pending until it is.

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
       bit), and every session of ``python -m warmvt characterise``. Device seeds:
       tests/test_mismatch.py, ``test_reload_with_the_same_seed_gives_identical_vth``
       (a reload with the same seed gives the same vth in every instance, another seed
       a different one). Cell samples: tests/test_montecarlo.py,
       ``test_samples_repeat_with_their_seed_and_differ_with_another`` (each load in a
       cache of its own) and ``test_the_first_point_repeated_must_give_the_same_delay``.
       Every sample of ``python -m warmvt montecarlo`` runs its first point again at
       its end and fails unless the delay is the same to the last bit.
   * - R2
     - critical
     - The body-current rule refused both biased corners, because junction current
       exceeds channel leakage, and leakage from VPWR alone is negative at hotidle.
     - The turn-on gate applies to forward bias only, on extracted netlists, against a
       zero-bias run of the same cell made by the gate itself. Leakage sums all four
       supplies. The 1 % limit takes the static current, because the peaks during a
       transition are displacement current, as large at zero bias.
     - Leakage over four supplies (warmvt/cells/probe.py, ``leakage``) is judged by
       signoff's arcs check. Body currents are in every record
       (warmvt/cells/body.py), and ``python -m warmvt bodycurrent`` in every CI run
       judges them and writes reports/body_current.md. tests/test_body.py holds each
       limit just below and just past
       (``test_static_current_just_below_and_just_past_ten_times_zero_bias``,
       ``test_switching_peak_just_below_and_just_past_ten_times_zero_bias``,
       ``test_static_current_just_below_and_just_past_one_percent_of_the_supply``),
       ``test_reverse_bias_far_past_every_limit_is_reported_and_not_refused`` and
       ``test_the_reference_taken_at_the_bias_fails_the_zero_bias_run``, which applies
       tests/faults/zero_bias_at_bias.patch to a copy, as signoff's faults check also
       does. ``python -m warmvt bodyhand`` compares clkinv_8 at coldstart with a hand
       sum of its junction currents (reports/body_hand_check.md, tests/test_bodyhand.py).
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
     - ``python -m warmvt paths`` in CI chains clkinv_8, buf_1, nand3_2, an enabled
       ebufn_4 and clkinv_8 at every corner whose library holds all four cells
       (reports/paths.md). hotidle is not timed while ebufn_4 is left out of its
       library. The six-cell chain is not built yet (unbuilt:release:libraries).
   * - R5
     - critical
     - The cache key missed the commands sent after the load.
     - The key hashes the whole job: the deck, the content of every file it includes,
       ngspice's version line and every command sent after the load, with the source
       of the code that measures the figures.
     - Cell sessions: tests/test_cache.py (``test_a_command_after_the_load_changes_the_key``
       gives 25 C and 125 C different keys, ``test_a_damaged_entry_is_dropped_and_rerun``
       and ``test_an_interrupted_build_reruns_no_finished_session``). Device sweeps:
       tests/test_devices.py (``test_temperature_after_the_load_changes_the_key``,
       ``test_truncated_entry_is_dropped_and_rerun``, ``test_interrupted_sweep_resumes``
       and ``test_second_sweep_comes_from_the_cache``), and ``python -m warmvt devices``
       in every CI run.
   * - R6
     - major
     - The device fit never saw the supplies the cells run at.
     - Each corner's vdd joins the Vds axis, with one fit region per supply.
     - The drain axis: tests/test_devices.py, ``test_every_corner_supply_is_on_the_drain_axis``.
       The regions: tests/test_fit.py, ``test_regions_of_the_lock``, and
       ``python -m warmvt fit`` in every CI run (reports/fits.md), whose test inverter
       points at each supply are in reports/inverter.md.
   * - R7
     - major
     - The saturation flag tested Vin(t0) instead of Vin(t0 + tn).
     - The flag tests VDD/2 < Vin(t0 + tn) - Vth, with the form's own Vth at that instant.
     - tests/test_closed_form.py: ``test_saturation_design_review_case`` (CL 70 fF at 0.5 V
       is flagged, 50 fF is not) and ``test_saturation_edge`` (0.1 % either side of the
       edge for each of the three forms).
   * - R8
     - major
     - The linear sigma checks cannot hold for near-lognormal delays.
     - Both sigma checks work on ln(delay + T/2), with bands from the sampling spread,
       and the seed rerun is one pooled statistic a corner, bootstrapped over whole
       samples.
     - ``python -m warmvt handcheck`` at all five corners and ``python -m warmvt
       seedrerun`` at coldstart in every CI run (reports/montecarlo.md), and
       tests/test_handcheck.py (``test_a_sigma_just_inside_and_just_outside_the_band``,
       ``test_a_band_that_holds_a_factor_of_2_fails``,
       ``test_sensitivity_against_a_central_difference``) and tests/test_seedrerun.py
       (``test_one_just_inside_and_just_outside_the_interval``,
       ``test_resampling_draws_whole_samples``).
   * - R9
     - major
     - A failed run dropped its arc silently, and signoff only notes a missing arc in
       libraries of this kind.
     - The build fails on any failed run that has no row in signoff/pending, and the
       written arcs must equal those of each cell's function. Windows end on a stop
       condition within ten times the slowest delay probed at that corner.
     - ``python -m warmvt characterise`` (exit status 1 on an unlisted failure, the
       failures in build/char/ci/failures.json), ``python -m warmvt arcs`` in CI, and
       tests/test_liberty_read.py (a missing or extra arc fails). tests/test_cells.py,
       ``test_arcs_by_hand`` for all six cells, with ``test_arc_check_fails_a_removed_arc``
       and ``test_arc_check_fails_swapped_enable_and_disable`` on ebufn_4. With kelvin.patch
       the forward bias of coldstart turns the junctions on at 233.15 C, and the build
       refuses the corner in signoff's faults check.
   * - R10
     - major
     - Fault rebuilds re-ran whole corners with Monte Carlo.
     - Each fault rebuilds one cell at one corner.
     - bias_pin_swap, nominal_thresholds, kelvin and zero_bias_at_bias in
       signoff/warmvt.toml each remake one cell at one corner with ``python -m warmvt
       characterise``, which keeps the library's other cells from their records.
       nominal_thresholds must fail an arcs item, and the build itself refuses the
       other three, each with its own message. mismatch_dropped runs the hand check
       at tt_025C_1v80 alone, 50 samples at its one point, with no rebuild.
   * - R11
     - major
     - The plan's delay scale was wrong by up to six decades.
     - Grids and windows come from delays measured at each corner.
     - Each corner's FO4 delay of clkinv_8 is measured first. The slew index runs up
       to forty times its transition and starts at half the smallest output transition
       of the library, and max_capacitance is where the cell's own transition reaches
       the largest slew. ``python -m warmvt characterise`` measured an FO4 delay of
       90 ps at tt_025C_1v80 and 55 us at subvt. tests/test_nominal.py covers the time
       step rule, and ``python -m warmvt limits`` checks every written library.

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
     - Early and late ocv_sigma are written as separate tables, set so that the
       nominal minus or plus three sigma meets the 0.135 % or 99.865 % quantile of the
       lognormal fitted to ln(delay + T/2), mapped back by subtracting T/2.
     - tests/test_ocv.py, ``test_early_and_late_sigma_reach_the_quantiles_from_the_nominal``
       (against scipy's quantiles, where sigma from the mean or swapped early and late
       miss by over 1 %), and tests/test_pocv.py,
       ``test_normal_mode_adds_early_and_late_sigma_to_the_nominal`` (OpenSTA's max and
       min arrivals on a written library land on the quantiles within 1e-4).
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
     - ``python -m warmvt lvf`` in every CI run (reports/lvf.md: nand3_2 at coldstart,
       20 values within 0.0004 % of the rerun), and tests/test_lvf.py,
       ``test_swapped_early_and_late_fail_at_tt``,
       ``test_mean_shift_written_with_the_std_dev_values_fails`` and
       ``test_a_missing_value_table_or_library_fails_before_any_run``.
   * - S4
     - major
     - A window of ten times the slowest screened delay cuts off the slow tail of the
       Monte Carlo, which biases sigma low and passes the seed rerun anyway.
     - The Monte Carlo window is sized from the measured log-sigma (nominal delay
       times exp(5 log-sigma)), still limited by count, and no statistic is computed
       from a set with a missing sample.
     - tests/test_montecarlo.py, ``test_a_missing_sample_fails_the_point_and_a_late_one_does_not``
       and ``test_a_try_that_fails_before_the_last_is_no_failure``. A point that loses a
       sample stands in signoff/pending with the spread of the samples that ran.

Third review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R12
     - none
     - The reviewer held that ss_n40C_1v28, left out of the libraries, keeps CI red and
       should pass with its bound widened to 20 %.
     - No change, because the finding does not hold. CI is green with the corner
       listed as NAME:liberty:CORNER/present, which signoff accepts for a corner left
       out, and the specification forbids a widened bound. The corner stays out with
       its measured error (14.8 % in reports/kit.md), and no release is cut while it is listed.
     - Every CI run: signoff ends in SIGNOFF OPEN with only that row failing, and
       tests/test_gates.py refuses a widened bound.
   * - R13
     - major
     - Negative delays break statistics on ln(delay). Extracted clkinv_8 at 1.8 V and
       0.5 fF falls +16 ps after a 1.5 ns slew and -158 ps after 5 ns, so about one
       sample in seven is negative at the last-slew, first-load ocv point.
     - Statistics on ln(delay + T/2), the time from the start of the input ramp to the
       output's 50 % point, mapped back by subtracting T/2.
     - tests/test_distribution.py, ``test_delays_that_cross_zero_give_finite_statistics``
       (a third of the synthetic delays negative, quantiles and moments mapped back
       within 2 %), and every point of CI's Monte Carlo of nand3_2 at coldstart.
   * - R14
     - major
     - An independent 1000-sample run cannot both pass correct builds and catch a
       factor of 2 in the ocv tables. At log-sigma 1.5 and 200 samples the late sigma
       of correct builds spans 0.50 to 2.03 times the truth, and the sample skewness
       depends on the count.
     - The library's own seeds are rerun at the check point in a fresh session, with
       statistics written apart from the builder's, and must agree within 1 %. The
       point is one where late over early sigma exceeds 2. ocv_skewness holds the
       fitted distribution's skewness.
     - ``python -m warmvt lvf`` in every CI run, at the point of coldstart whose late
       over early delay sigma is the largest (4.28), and tests/test_lvf.py,
       ``test_fit_and_figures_match_the_closed_form`` (the check's own fit against a
       hand calculation). tests/test_ocv.py, ``test_moments_are_those_of_the_shifted_lognormal``,
       covers the skewness.
   * - R15
     - major
     - Sorting Magic's lines did not make the netlist repeatable. Three extractions of
       nand3_2 gave three md5 sums, because Magic names capacitors in the order it
       writes them.
     - The extraction driver drops the capacitor names, sorts on node pair and value,
       renumbers, and sorts the device lines.
     - tests/test_extract.py, ``test_three_extractions_give_identical_bytes`` (nand3_2
       extracted three times) and ``test_write_order_does_not_change_the_bytes``.
   * - R16
     - major
     - The first 20 Monte Carlo samples have no spread-based window. At nand3_2 rise at
       subvt, ten times the nominal delay is exceeded by 6.2 % of samples, so one of
       the first 20 fails in 72 % of runs.
     - Each ocv point's log-sigma is estimated from the hand check's delvto runs before
       sampling, and every sample's last try is sized from it.
     - tests/test_montecarlo.py, ``test_window_covers_the_estimated_spread_and_no_more``
       (a sample at 0.99 of the covered spread passes on the last try, one at 1.01
       fails), and ``python -m warmvt montecarlo`` in every CI run (nand3_2 at
       coldstart, 50 samples, reports/montecarlo.md).

Fourth review
-------------

OpenSTA 3.1.0's statistical modes were measured on a hand-written library before Monte
Carlo was built, and one reviewer then read the specification and the whole plan and
checked its cases with 100-instance device runs, a 40-copy nand3_2 Monte Carlo at
coldstart, 12 delvto sensitivity runs and numpy draws.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R17
     - critical
     - Early and late sigma were to be set from the mean, and both sigma and moment
       tables written in one library. OpenSTA's normal mode adds q sigma to the
       nominal and ignores ocv_mean_shift, and it uses ocv_std_dev for both edges
       where that table exists.
     - Two libraries a use case: early and late ocv_sigma measured from the nominal
       for normal mode, and mean shift, standard deviation and skewness for
       skew_normal mode.
     - tests/test_ocv.py, ``test_each_library_holds_only_its_own_form`` and
       ``test_moments_are_those_of_the_shifted_lognormal``; tests/test_pocv.py,
       ``test_skew_normal_mode_takes_the_cornish_fisher_point_of_the_moments`` and
       ``test_each_mode_refuses_the_other_library``; CI's coldstart.lib and
       coldstart.moments.lib, signed off with signoff/warmvt.toml and
       signoff/moments.toml.
   * - R18
     - critical
     - Device sigmas were a bare parameter reading. nfet_01v8 at 0.65 um gives 10.7 mV
       that way but 30 mV from seeded instances, because the kit multiplies its
       mismatch inside delvto, and the hand check would fail a correct build.
     - Each device's sigma is measured from seeded instances of its model and size,
       and a delvto move is added to the instance's own delvto.
     - tests/test_mismatch.py, ``test_sigma_against_constant_current_thresholds``
       (30.65 mV against 31.01 mV from constant-current thresholds of the same
       instances, where a factor of 3 fails) and
       ``test_delvto_move_adds_to_the_instances_own``, and ``python -m warmvt sigmas``
       in every CI run.
   * - R19
     - major
     - Windows were sized on the 50 % crossing while a run must reach its stop level,
       so at nand3_2's falling A input at coldstart two runs in three would lose a
       point.
     - Runs stop at the 80 % crossing, and the last try covers the nominal time to it
       times exp(5 s). warmvt takes s from the delvto moves of that time itself,
       because at a slow ramp half the ramp dilutes the spread of delay + T/2. Two
       further tries, each twice as long past the ramp's end, catch a sample that
       moves further than the one-sigma moves predict (sample 18 of nand3_2's rising Y
       at its slowest slew and largest load at coldstart passes on the fourth).
     - tests/test_montecarlo.py, ``test_window_is_sized_on_the_stop_not_the_50_percent_point``,
       and CI's Monte Carlo of nand3_2 at coldstart.
   * - R20
     - critical
     - The statistical-path check was only reported, though OpenSTA's early arrivals
       at coldstart's spread are optimistic for hold, and in CI four of five chain
       stages had no ocv tables, which OpenSTA times with zero sigma and no warning.
     - skew_normal's late arrival is a timed-path gate at 10 %, each optimistic early
       miss is listed, CI times three nand3_2 stages at coldstart, and the check fails
       when a stage lacks ocv tables.
     - Not built (unbuilt:report:path-sigma). The three-stage check, run on the
       unmerged statistical-paths branch (``python -m warmvt statpaths`` at 659a8e6,
       200 samples), misses the skew_normal gate on the falling output by 22.6 %,
       because OpenSTA adds the stages' variances as independent while a late stage
       slows the next one through its slew. The guide's LVF section gives every
       arrival of that run.
   * - R21
     - major
     - The read-back was to pick a point where late over early sigma exceeds 2, which
       no point at tt_025C_1v80 reaches.
     - The point with the largest ratio. Below 1.05 the check says so, and a test
       plants swapped tables there.
     - tests/test_lvf.py, ``test_the_report_states_a_small_ratio_and_what_a_swap_moves``
       and ``test_a_swap_where_the_ratio_is_below_1_05_is_still_caught`` (a 5-sample
       Monte Carlo of nand3_2 at tt_025C_1v80, checked at its point of ratio 0.9705,
       where the swap moves the sigmas by 2.9 to 7.1 %). The same run's largest ratio
       is 1.34, not below 1.05, so no corner of that kind could be made, and
       ``test_the_largest_ratio_at_tt_is_below_1_05`` stays in as a listed miss
       (own:lvf:small-ratio).

Findings after the build
------------------------

These were found in the built libraries, after the four reviews.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R22
     - major
     - clkinv_8 at hotidle missed 5 % or 2 ps between grid points near zero delay.
     - Rounds to the bound, checking every cut near zero.
     - tests/test_grid.py and ``python -m warmvt between``, where one point stays
       listed.
   * - R23
     - minor
     - Both folders' libraries of a corner shared one name, so OpenSTA warned.
     - Each folder names its own.
     - tests/test_library_names.py
