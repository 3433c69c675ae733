"""Nominal characterisation"""

import json
import math
import os
import sys
import time
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

from warmvt import corners as corner_table
from warmvt import kit, runner
from warmvt.cells import function
from warmvt.liberty import header as liberty_header
from warmvt.liberty import table as table_lookup
from warmvt.spice import cache, deck, measure

CHAR = Path("build/char")
DECK_LOADS = []                # (round, sessions, deck loads) of the last characterise call

GRID_POINTS = 8
REFINE_ROUNDS = 2
REFINE_LIMIT = 0.01            # between-point error that adds a point
SLEW_SPAN = (0.25, 40.0)       # index limits as multiples of the corner's FO4 transition
LOAD_SPAN = 1000.0             # largest over smallest load, at most
LOAD_MARGIN = 1.25             # top load over the estimate of max_capacitance
FIRST_SLEW_SHARE = 0.5         # first slew over the library's smallest output transition
FIRST_SLEW_AIM = 0.45          # aim a little lower, since a faster input also speeds the output
FIRST_SLEW_TRIES = 4
FIRST_LOAD_SHARE = 0.5         # first load over the library's smallest input capacitance
STEPS_PER_SCALE = 50           # tmax resolves the step scale this many times
RAMP_PIECES = 20               # breakpoints across the input ramp
TMAX_RETRIES = 4
TMAX_MARGIN = 0.8
WINDOW_FACTOR = 10.0           # the window covers ten times the slowest delay probed
SETTLE = 0.98                  # the timing run stops once the output has moved this share of vdd
ENERGY_TAIL = 6                # the energy run goes on this many output transitions past that
OUTPUT_TAIL = 2                # and at least this many of its own, for the output's last 2 %
STEP_CHECK_LIMIT = 0.005       # delay change allowed when tmax is halved
HOLD_GAIN = 1e-3               # S; holds a disabled output at the other rail until the input ramp starts
HOLD_FADE = 1e-4               # share of the ramp over which the hold lets go
HOLD_DRIFT = 0.02              # share of vdd the held output may sit off its rail when let go
PULL_SHARE = 0.1               # disable pull current over the driver's on current
PULL_OFF = 1e15                # ohm; the pull resistor when no pull is wanted
DISABLE_SHARE = 0.1            # share of vdd the output moves to end a disable delay
DISABLE_STOP = 0.2             # share of vdd the output moves before a disable run stops


class CharacterisationError(RuntimeError):
    pass


def record_folder(library):
    """Records of one library: build/lib/ci/nearvt.lib is written from build/char/ci/nearvt."""
    library = Path(library)
    return record_root(library.parent) / library.stem


@dataclass(frozen=True)
class Levels:
    """Absolute thresholds at one corner."""
    vdd: float
    input_rise: float
    input_fall: float
    output_rise: float
    output_fall: float
    slew_lower_rise: float
    slew_upper_rise: float
    slew_lower_fall: float
    slew_upper_fall: float
    slew_span: float           # share of the swing between the slew thresholds, over the derate

    def ramp(self, transition):
        """0 to 100 % time of a straight ramp with this Liberty transition."""
        return transition / self.slew_span


def levels(corner, path=None):
    """Thresholds of the kit's header applied to the corner's own vdd."""
    info = liberty_header.read_header(path)
    volts = liberty_header.threshold_voltages(info, corner.vdd)
    spans = {edge: liberty_header.ramp_time(info, 1.0, edge) for edge in ("rise", "fall")}
    if spans["rise"] != spans["fall"]:
        raise CharacterisationError("rise and fall slew thresholds differ; one ramp serves both")
    return Levels(
        vdd=corner.vdd,
        input_rise=volts["input_threshold_rise"], input_fall=volts["input_threshold_fall"],
        output_rise=volts["output_threshold_rise"], output_fall=volts["output_threshold_fall"],
        slew_lower_rise=volts["slew_lower_threshold_rise"],
        slew_upper_rise=volts["slew_upper_threshold_rise"],
        slew_lower_fall=volts["slew_lower_threshold_fall"],
        slew_upper_fall=volts["slew_upper_threshold_fall"],
        slew_span=1.0 / spans["rise"])


@dataclass
class Point:
    delay: float
    transition: float
    energy: float
    charge: float
    tmax: float
    steps: int


@dataclass
class Session:
    """One deck load: a cell, corner, related pin and input edge over its side states."""
    cell: str
    corner: str
    pin: str
    edge: str                  # input edge, rise or fall
    sides: tuple               # side states, each a tuple of (pin, level)
    slowest: float             # window scale from the cell probe
    points: list = field(default_factory=list)   # (slew, load) pairs to run
    step_check: tuple = ()     # a (slew, load) pair rerun at half the time step
    timing_type: str = "combinational"
    pulls: tuple = ()          # (pull-up, pull-down) resistance of a disable session
    quick: frozenset = frozenset()   # between-point checks, which need no energy


def three_state_edge(cell, timing_type, side):
    """Output edge of a three-state arc: Z to the driven level, or the driven level to Z.

    Liberty writes 0 to Z as a rise and 1 to Z as a fall.
    """
    info = function.spec(cell)
    level = function.evaluate(info["function"], dict(side))
    if timing_type == "three_state_enable":
        return "rise" if level else "fall"
    if timing_type == "three_state_disable":
        return "fall" if level else "rise"
    raise CharacterisationError(f"{cell}: {timing_type} is not a three-state arc")


def output_edge(cell, pin, edge, side):
    info = function.spec(cell)
    before = function.output_level(cell, {**dict(side), pin: 0 if edge == "rise" else 1})
    after = function.output_level(cell, {**dict(side), pin: 1 if edge == "rise" else 0})
    if before is None or after is None or before == after:
        raise CharacterisationError(f"{cell}: {pin} {edge} with {side} does not switch {info['output']}")
    return "rise" if after > before else "fall"


# deck building

def _deck(cell, corner, pin, side, folder, template="arc"):
    info = function.spec(cell)
    nets = {port: port.lower() for port in kit.ports(cell)}
    sides = _side_sources(corner, side)
    return deck.render(
        template, cell=kit.full_name(cell), pin=pin, corner=corner.name,
        header=deck.header(folder, corner), netlist=deck.netlist(cell),
        supplies=deck.supplies(corner), pin_net=pin.lower(), vdd=f"{corner.vdd:.9g}",
        sides=sides, instance=deck.instance(cell, nets=nets), out_net=info["output"].lower())


def _job(text):
    """A cache job whose figures are measured by this module and warmvt/spice/measure.py."""
    return cache.Job(text, code=(Path(__file__), Path(measure.__file__)))


def _side_sources(corner, side):
    return "\n".join(f"v{other.lower()} {other.lower()} 0 {corner.vdd if level else 0:.9g}"
                     for other, level in side)


def _set_sides(spice, corner, side):
    for other, level in side:
        spice.command(f"alter v{other.lower()} dc = {corner.vdd if level else 0:.9g}")


def nearest_scale(scales, slew, load, default):
    """Step scale of the nearest measured point at or below both the slew and the load.

    Delay and transition grow with both, so that point's scale gives a time step no
    coarser than the new point needs, and the transient rarely has to run again. With
    no such point the least scale measured so far is taken, or default before any.
    """
    below = [key for key in scales if key[0] <= slew and key[1] <= load]
    if below:
        return scales[max(below, key=lambda key: math.log(key[0]) + math.log(key[1]))]
    return min(scales.values(), default=default)


def step_scale(delay, transition):
    """Time that tmax must resolve fifty times over.

    The output transition joins the delay, because a slow ramp into a small load
    leaves only a few steps across the output edge otherwise. A delay near zero counts
    as a quarter of the transition, since zero would ask for a zero step. The input
    ramp is left out: it is written as RAMP_PIECES straight pieces, each ending on a
    breakpoint, so ngspice steps across it at least that often whatever tmax is.
    """
    return min(max(abs(delay), transition / 4), transition)


def ramp_points(start, ramp, v0, v1, pieces):
    """PWL points of a flat lead-in and a straight ramp cut into equal pieces."""
    points = [(0.0, v0), (start, v0)]
    points += [(start + ramp * index / pieces, v0 + (v1 - v0) * index / pieces)
               for index in range(1, pieces + 1)]
    return " ".join(f"{time:.12g} {volts:.9g}" for time, volts in points)


def _set_point(spice, corner, lv, edge, slew, load):
    """Put the input ramp and the load of one point on the deck; returns the ramp's start and length."""
    ramp = lv.ramp(slew)
    start = ramp / 10
    v0, v1 = (0.0, corner.vdd) if edge == "rise" else (corner.vdd, 0.0)
    spice.command(f"alter @vin[pwl] = [ {ramp_points(start, ramp, v0, v1, RAMP_PIECES)} ]")
    spice.command(f"alter cload = {load:.9g}")
    return start, ramp


def _stopped_run(spice, out_net, out_edge, stop_level, ramp_end, window, tmax, fine, label, params,
                 compute, what):
    """Run until the output passes stop_level after the ramp, with tmax fine enough for the figures.

    Returns the figures, tmax, tstop and its step count. A run whose figures ask for a
    finer tmax is repeated, up to TMAX_RETRIES times.
    """
    for _ in range(TMAX_RETRIES):
        tstop, steps = deck.stop_time(window, tmax)
        spice.command("delete all")
        # stop once the output has passed its level, but never before the input ramp has ended,
        # since a hot, fast cell can settle before its input crosses the 50 % level
        spice.command(f"stop when v({out_net}) {'>' if out_edge == 'rise' else '<'} {stop_level:.9g} "
                      f"when time > {ramp_end:.12g}")
        spice.command(f"tran {tmax:.6g} {tstop:.9g} 0 {tmax:.6g}")
        figures = spice.measure(label, params, compute)
        needed = step_scale(figures["delay"], figures["transition"]) / STEPS_PER_SCALE / fine
        if tmax <= needed:
            return figures, tmax, tstop, steps

        # retry with a margin, since a finer step moves the measured scale a little
        spice.command("destroy all")
        tmax = needed * TMAX_MARGIN
    raise CharacterisationError(f"tmax still above a fiftieth of {what} after {TMAX_RETRIES} tries")


def transient(spice, corner, lv, nets, edge, out_edge, slew, load, scale, window, leak, fine=1,
              energy=True, settle=None, hold=None):
    """One grid point: delay, transition, internal energy and input charge.

    Without energy the run ends at the timing stop, and the point has no energy or charge.
    settle, where given, is the output transition of the same edge at the least load: the
    cell's inner stages drive fixed loads, so they settle within ENERGY_TAIL of it even
    when a large load keeps the output slow, and the tail is cut to that. It still covers
    OUTPUT_TAIL of the point's own transitions, because the output's last 2 % pulls Miller
    charge through the inner stage from VPWR.
    hold, where given, is the level a three-state output is held at until the input ramp
    starts; a run whose output has drifted more than HOLD_DRIFT of vdd from it by then fails.
    """
    in_net, out_net = nets
    start, ramp = _set_point(spice, corner, lv, edge, slew, load)
    if hold is not None:
        _hold(spice, corner, hold, until=start, fade=HOLD_FADE * ramp)
    stop_level = (SETTLE if out_edge == "rise" else 1 - SETTLE) * corner.vdd
    in_level = lv.input_rise if edge == "rise" else lv.input_fall
    out_level = lv.output_rise if out_edge == "rise" else lv.output_fall
    if out_edge == "rise":
        lower, upper = lv.slew_lower_rise, lv.slew_upper_rise
    else:
        lower, upper = lv.slew_lower_fall, lv.slew_upper_fall
    params = {"nets": [in_net, out_net], "edges": [edge, out_edge],
              "levels": [in_level, out_level, lower, upper]}
    if hold is not None:
        params["release"] = start
    figures, tmax, tstop, steps = _stopped_run(
        spice, out_net, out_edge, stop_level, start + ramp, start + ramp + window,
        scale / STEPS_PER_SCALE / fine, fine, "timing", params, lambda: timing_figures(spice, **params),
        f"the delay (slew {slew:.4g} s, load {load:.4g} F)")
    delay, trans = figures["delay"], figures["transition"]
    end, v_end = figures["end"], figures["v_end"]
    if hold is not None:
        check_hold(figures["v_release"], hold, corner.vdd,
                   f"ramp start {start:.4g} s, slew {slew:.4g} s, load {load:.4g} F, delay {delay:.4g} s")
    if (out_edge == "rise" and v_end < stop_level) or (out_edge == "fall" and v_end > stop_level):
        raise CharacterisationError(
            f"output stayed short of {stop_level:.4g} V in a window of {end:.4g} s "
            f"(slew {slew:.4g} s, load {load:.4g} F)")
    if not energy:
        spice.command("destroy all")
        return Point(delay, trans, None, None, tmax, steps)

    # run on past the timing stop until inner nodes have settled too
    # The output reaches 98 % while a first stage is still charging, which would
    # leave several per cent of the edge's energy uncounted.
    tail = end + max(ENERGY_TAIL * min(trans, settle or trans), OUTPUT_TAIL * trans)
    energy, tail_figures = _energy_tail(spice, corner, nets, tail, tstop, start + ramp / 2 + delay, leak,
                                        (slew, load))

    # less what the load took from VPWR
    energy -= load_energy(corner.vdd, load, tail_figures["v_start"], tail_figures["v_end"], out_edge)
    return Point(delay, trans, energy, tail_figures["charge"], tmax, steps)


def _energy_tail(spice, corner, nets, tail, tstop, t_edge, leak, point):
    """Resume a stopped transient to tail; returns its supply energy less leakage, and its figures.

    The leakage of the state before the edge counts up to t_edge, that of the state after
    it from there on.
    """
    in_net, out_net = nets
    if tail > tstop:
        raise CharacterisationError(f"window of {tstop:.4g} s ends before the energy tail at "
                                    f"{tail:.4g} s (slew {point[0]:.4g} s, load {point[1]:.4g} F)")
    spice.command("delete all")
    spice.command(f"stop when time > {tail:.12g}")
    spice.command("resume")
    volts = _supply_volts(corner)
    figures = spice.measure("energy", {"nets": [in_net, out_net], "volts": volts, "tail": tail},
                            lambda: energy_figures(spice, in_net, out_net, volts, tail))
    spice.command("destroy all")
    end = figures["end"]
    energy = figures["supply_energy"]
    energy -= leak[0] * min(max(t_edge, 0.0), end) + leak[1] * max(end - t_edge, 0.0)
    return energy, figures


def disable_transient(spice, corner, lv, nets, edge, out_edge, slew, load, scale, window, leak,
                      fine=1, energy=True, settle=None):
    """One point of a disable arc: the output, pulled towards the other rail, leaves its level.

    The delay runs from the input threshold to the output having moved DISABLE_SHARE of
    vdd from where it stood before the edge. The point's transition is the time from
    there to DISABLE_STOP; it sets the time step and is never written to a library.
    """
    in_net, out_net = nets
    start, ramp = _set_point(spice, corner, lv, edge, slew, load)
    towards = 1.0 if out_edge == "rise" else -1.0
    driven = 0.0 if out_edge == "rise" else corner.vdd
    # stop past the second level, since the pull may hold the output a little off its rail
    stop_level = driven + towards * (DISABLE_STOP + DISABLE_SHARE) * corner.vdd
    in_level = lv.input_rise if edge == "rise" else lv.input_fall
    params = {"nets": [in_net, out_net], "edge": edge, "out_edge": out_edge, "in_level": in_level,
              "shares": [DISABLE_SHARE * corner.vdd, DISABLE_STOP * corner.vdd]}
    figures, tmax, tstop, steps = _stopped_run(
        spice, out_net, out_edge, stop_level, start + ramp, start + ramp + window,
        scale / STEPS_PER_SCALE / fine, fine, "disable", params, lambda: disable_figures(spice, **params),
        f"the disable delay (slew {slew:.4g} s, load {load:.4g} F)")
    delay, trans = figures["delay"], figures["transition"]
    end = figures["end"]
    if not energy:
        spice.command("destroy all")
        return Point(delay, trans, None, None, tmax, steps)

    # run on until the cell's inner nodes have settled; the pull, not VPWR, moves the load
    tail = max(end, start + ramp) + ENERGY_TAIL * min(trans, settle or trans)
    energy, tail_figures = _energy_tail(spice, corner, nets, tail, tstop, start + ramp / 2 + delay, leak,
                                        (slew, load))
    return Point(delay, trans, energy, tail_figures["charge"], tmax, steps)


def disable_figures(spice, nets, edge, out_edge, in_level, shares):
    """Delay to the output's first move of shares[0] from its level before the edge."""
    in_net, out_net = nets
    time_axis, vin, vout = spice.vector("time"), spice.vector(in_net), spice.vector(out_net)
    t_in = measure.crossing(time_axis, vin, in_level, edge)
    before = float(vout[0])
    sign = 1.0 if out_edge == "rise" else -1.0
    first = measure.crossing(time_axis, vout, before + sign * shares[0], out_edge)
    second = measure.crossing(time_axis, vout, before + sign * shares[1], out_edge, start=first)
    return {"delay": first - t_in, "transition": second - first, "end": time_axis[-1],
            "v_start": before, "v_end": vout[-1]}


def timing_figures(spice, nets, edges, levels, release=None):
    """Delay, transition and the end of a transient stopped on its output.

    With a release time, the output's level at that moment as well.
    """
    in_net, out_net = nets
    edge, out_edge = edges
    in_level, out_level, lower, upper = levels
    time_axis, vin, vout = spice.vector("time"), spice.vector(in_net), spice.vector(out_net)
    figures = {"delay": measure.delay(time_axis, vin, vout, edge, out_edge, in_level, out_level),
               "transition": measure.transition(time_axis, vout, out_edge, lower, upper),
               "end": time_axis[-1], "v_end": vout[-1]}
    if release is not None:
        figures["v_release"] = float(np.interp(release, time_axis, vout))
    return figures


def energy_figures(spice, in_net, out_net, volts, tail):
    """Supply energy, input charge and output levels of a transient run on to its tail."""
    time_axis, vout = spice.vector("time"), spice.vector(out_net)
    end = time_axis[-1]
    if end < tail * (1 - 1e-9):
        raise CharacterisationError(f"the run ended at {end:.6g} s, short of its tail at {tail:.6g} s")
    power = sum(-value * spice.vector(f"v{name}#branch") for name, value in volts.items())
    return {"supply_energy": measure.integral(time_axis, power, 0.0, end),
            "charge": measure.integral(time_axis, -spice.vector("vin#branch"), 0.0, end),
            "end": end, "v_start": vout[0], "v_end": vout[-1]}


def load_energy(vdd, load, v_start, v_end, out_edge):
    """Energy the load took from VPWR: vdd times the charge it gained on a rising output.

    The run stops short of the rail, so the charge actually gained is used rather
    than the whole load times vdd.
    """
    if out_edge == "rise":
        return vdd * load * (v_end - v_start)
    if out_edge == "fall":
        return 0.0
    raise CharacterisationError(f"output edge {out_edge!r} is neither rise nor fall")


def _supply_volts(corner):
    return {"vpwr": corner.vdd, "vgnd": 0.0, "vpb": corner.vpb, "vnb": corner.vnb}


def _static_power(spice, corner, level):
    """Power drawn from the four supplies with the driven input held at level."""
    # a stop condition left from a transient would be tested in the operating point
    spice.command("delete all")
    spice.command(f"alter @vin[pwl] = [ 0 {level:.9g} 1 {level:.9g} ]")
    spice.command("op")
    volts = _supply_volts(corner)
    figures = spice.measure("static power", volts, lambda: {"power": float(sum(
        -value * spice.vector(f"v{name}#branch")[0] for name, value in volts.items()))})
    spice.command("destroy all")
    return figures["power"]


def _hold(spice, corner, level=None, until=None, fade=None):
    """Hold the output at level until the input ramp starts, or let it float from the start.

    A floating three-state output leaks towards the level the enable will drive, so
    a hold let go early moves the enable delay with the length of the lead-in (13 % at
    hotidle). The gain falls to zero over fade, from until on.
    """
    if level is None:
        spice.command("alter @vholdgain[pwl] = [ 0 0 1 0 ]")
        spice.command("alter vholdlevel dc = 0")
        return
    if until is None or fade is None or not (until > 0 and fade > 0):
        raise CharacterisationError(f"a hold needs a positive end and fade, not {until!r} and {fade!r}")
    spice.command(f"alter @vholdgain[pwl] = [ 0 {HOLD_GAIN:.9g} {until:.12g} {HOLD_GAIN:.9g} "
                  f"{until + fade:.12g} 0 ]")
    spice.command(f"alter vholdlevel dc = {level:.9g}")


def check_hold(v_release, hold, vdd, where):
    """Fail a run whose held output sat more than HOLD_DRIFT of vdd off its level when let go."""
    if abs(v_release - hold) > HOLD_DRIFT * vdd:
        raise CharacterisationError(
            f"held output at {v_release:.6g} V when the input ramp starts, more than "
            f"{100 * HOLD_DRIFT:g} % of vdd from {hold:.6g} V ({where})")


def _pull(spice, corner, out_edge=None, resistance=PULL_OFF):
    """Pull the output towards the rail it leaves for Z, through resistance."""
    spice.command(f"alter vpull dc = {corner.vdd if out_edge == 'rise' else 0:.9g}")
    spice.command(f"alter rpull = {resistance:.9g}")


def run_session(session):
    """Every point of a session on one deck load; returns {(side, slew, load): point}."""
    corner = corner_table.by_name(session.corner)
    lv = levels(corner)
    cell = session.cell
    kind = session.timing_type
    nets = (session.pin.lower(), function.spec(cell)["output"].lower())
    template = "arc" if kind == "combinational" else "tristate"
    spice = _job(_deck(cell, corner, session.pin, session.sides[0], runner.folder(), template))
    results = {}
    try:
        for side in session.sides:
            _set_sides(spice, corner, side)
            if kind == "combinational":
                out_edge = output_edge(cell, session.pin, session.edge, side)
            else:
                out_edge = three_state_edge(cell, kind, side)
                _hold(spice, corner)
                pull = session.pulls[0 if out_edge == "rise" else 1] if kind == "three_state_disable" else PULL_OFF
                _pull(spice, corner, out_edge, pull)
            low, high = _static_power(spice, corner, 0.0), _static_power(spice, corner, corner.vdd)
            leak = (low, high) if session.edge == "rise" else (high, low)
            # the enabled output starts at the other rail, held there until the input ramp starts
            extra = {}
            if kind == "three_state_enable":
                extra["hold"] = 0.0 if out_edge == "rise" else corner.vdd
            run = disable_transient if kind == "three_state_disable" else transient
            scales = {}
            least = {}         # slew -> (least load run, its transition)
            for slew, load in session.points:
                scale = nearest_scale(scales, slew, load, session.slowest)
                settle = least[slew][1] if slew in least and least[slew][0] < load else None
                point = run(spice, corner, lv, nets, session.edge, out_edge, slew, load,
                            scale, WINDOW_FACTOR * session.slowest, leak,
                            energy=(slew, load) not in session.quick, settle=settle, **extra)
                scales[(slew, load)] = step_scale(point.delay, point.transition)
                if slew not in least or load < least[slew][0]:
                    least[slew] = (load, point.transition)
                results[(side, slew, load)] = asdict(point) | {"out_edge": out_edge}
            if session.step_check and side == session.sides[0]:
                slew, load = session.step_check
                coarse = results[(side, slew, load)]
                fine = run(spice, corner, lv, nets, session.edge, out_edge, slew, load,
                           step_scale(coarse["delay"], coarse["transition"]),
                           WINDOW_FACTOR * session.slowest, leak, fine=2, **extra)
                moved = abs(fine.delay - coarse["delay"]) / abs(coarse["delay"])
                results["step_check"] = {"slew": slew, "load": load, "delay": coarse["delay"],
                                         "half_step_delay": fine.delay, "moved": moved}
                if moved >= STEP_CHECK_LIMIT:
                    raise CharacterisationError(
                        f"{cell} {session.pin} {session.edge} at {corner.name}: halving tmax moved the "
                        f"delay by {100 * moved:.3f} % (limit {100 * STEP_CHECK_LIMIT} %)")
    finally:
        spice.close()
    results["deck_loads"] = spice.loads
    return results


# probes

def _drive_current(spice, corner, pin_level, out_level):
    spice.command(f"alter vin dc = {pin_level:.9g}")
    spice.command(f"alter vout dc = {out_level:.9g}")
    spice.command("op")
    figures = spice.measure("drive", {}, lambda: {"current": abs(float(spice.vector("vout#branch")[0]))})
    spice.command("destroy all")
    return figures["current"]


def _input_capacitance(spice, corner, level, frequency=1e6):
    spice.command("delete all")
    spice.command(f"alter @vin[pwl] = [ 0 {level:.9g} 1 {level:.9g} ]")
    spice.command(f"ac lin 1 {frequency:.6g} {frequency:.6g}")
    figures = spice.measure("input current", {}, lambda: {"current": complex(spice.vector("vin#branch")[0])})
    spice.command("destroy all")
    return abs(figures["current"].imag) / (2 * math.pi * frequency)


def _drive(cell, corner, pin, side, folder):
    """Input capacitance and on-currents of one related pin, for first estimates."""
    info = function.spec(cell)
    nets = {port: port.lower() for port in kit.ports(cell)}
    sides = _side_sources(corner, side)
    text = deck.render(
        "probe", cell=kit.full_name(cell), corner=corner.name, header=deck.header(folder, corner),
        netlist=deck.netlist(cell), supplies=deck.supplies(corner), pin_net=pin.lower(),
        sides=sides, instance=deck.instance(cell, nets=nets), out_net=info["output"].lower())
    spice = _job(text)
    try:
        current = {}
        for edge in ("rise", "fall"):
            final = corner.vdd if edge == "rise" else 0.0
            current[edge] = _drive_current(spice, corner, final, corner.vdd / 2)
    finally:
        spice.close()
    spice = _job(_deck(cell, corner, pin, side, folder))
    try:
        capacitance = 0.5 * (_input_capacitance(spice, corner, 0.0)
                             + _input_capacitance(spice, corner, corner.vdd))
    finally:
        spice.close()
    for edge, value in current.items():
        if not value > 0:
            raise CharacterisationError(f"{cell} {pin} {edge}: no drive current at {corner.name}")
    if not capacitance > 0:
        raise CharacterisationError(f"{cell} {pin}: no input capacitance at {corner.name}")
    return capacitance, current


def off_state(cell):
    """Input levels that turn a three-state driver off, every other input low."""
    info = function.spec(cell)
    enable = info.get("three_state")
    if not enable:
        raise CharacterisationError(f"{cell} has no three-state output")
    for level in (0, 1):
        side = tuple((pin, level if pin == enable else 0) for pin in info["inputs"])
        if function.output_level(cell, dict(side)) is None:
            return side
    raise CharacterisationError(f"{cell}: no level of {enable} turns the driver off")


def output_capacitance(cell, corner, ramp, folder):
    """Charge over swing of a three-state output with its driver off, rising and falling.

    The output is driven by a ramp of 0 to 100 % time ramp, and the charge taken at
    the ramp's level before it is left out, so leakage into the pin does not count.
    """
    info = function.spec(cell)
    nets = {port: port.lower() for port in kit.ports(cell)}
    text = deck.render("output", cell=kit.full_name(cell), corner=corner.name,
                       header=deck.header(folder, corner), netlist=deck.netlist(cell),
                       supplies=deck.supplies(corner), sides=_side_sources(corner, off_state(cell)),
                       vdd=f"{corner.vdd:.9g}", instance=deck.instance(cell, nets=nets),
                       out_net=info["output"].lower())
    spice = _job(text)
    found = {}
    try:
        for edge in ("rise", "fall"):
            v0, v1 = (0.0, corner.vdd) if edge == "rise" else (corner.vdd, 0.0)
            start = ramp / 10
            spice.command(f"alter @vout[pwl] = [ {ramp_points(start, ramp, v0, v1, RAMP_PIECES)} ]")
            tstop, _ = deck.stop_time(start + 1.5 * ramp, ramp / 200)
            spice.command(f"tran {ramp / 200:.6g} {tstop:.9g} 0 {ramp / 200:.6g}")
            figures = spice.measure("output charge", {"start": start, "ramp": ramp}, lambda: {
                "charge": measure.integral(spice.vector("time"), -spice.vector("vout#branch"), 0.0,
                                           start + 1.5 * ramp),
                "before": -float(spice.vector("vout#branch")[0]),
                "after": -float(spice.vector("vout#branch")[-1])})
            spice.command("destroy all")

            # leave out the static current before and after the ramp
            static = figures["before"] * (start + ramp / 2) + figures["after"] * ramp
            found[f"{edge}_capacitance_f"] = abs(figures["charge"] - static) / corner.vdd
    finally:
        spice.close()
    for name, value in found.items():
        if not value > 0:
            raise CharacterisationError(f"{cell}: {name} of {value} at {corner.name}")
    return found


def _estimate(corner, load, current):
    return load * corner.vdd / 2 / current


def _point(spice, corner, lv, cell, pin, side, edge, slew, load, scale, leak=(0.0, 0.0)):
    out_edge = output_edge(cell, pin, edge, side)
    nets = (pin.lower(), function.spec(cell)["output"].lower())
    window = WINDOW_FACTOR * (scale + lv.ramp(slew))
    return transient(spice, corner, lv, nets, edge, out_edge, slew, load, scale, window, leak,
                     energy=False)


def _combinational(cell):
    return [arc for arc in function.arcs(cell) if arc.timing_type == "combinational"]


def corner_probe(corner_name, reference="clkinv_8", iterations=3):
    """FO4 delay and transition of the reference inverter at one corner."""
    corner = corner_table.by_name(corner_name)
    lv = levels(corner)
    pin = function.spec(reference)["inputs"][0]
    side = ()
    capacitance, current = _drive(reference, corner, pin, side, runner.folder())
    load = 4 * capacitance
    scale = _estimate(corner, load, min(current.values()))
    slew = scale
    spice = _job(_deck(reference, corner, pin, side, runner.folder()))
    try:
        for _ in range(iterations):
            points = [_point(spice, corner, lv, reference, pin, side, edge, slew, load, scale)
                      for edge in ("rise", "fall")]
            slew = float(np.mean([point.transition for point in points]))
            scale = min(step_scale(point.delay, point.transition) for point in points)
    finally:
        spice.close()
    return {"corner": corner_name, "reference": kit.full_name(reference),
            "input_capacitance_f": capacitance, "load_f": load,
            "fo4_delay_s": float(np.mean([point.delay for point in points])),
            "fo4_transition_s": slew}


def top_slew(fo4):
    return SLEW_SPAN[1] * fo4["fo4_transition_s"]


def cell_probe(task):
    """Pin capacitances, top load, window scale and leakage of one cell at one corner.

    The top load is where the output transition at the top slew reaches that slew,
    extrapolated from two loads and then raised by LOAD_MARGIN, so that the crossing
    that sets max_capacitance falls inside the table.
    """
    cell, corner_name, fo4 = task
    corner = corner_table.by_name(corner_name)
    lv = levels(corner)
    folder = runner.folder()
    slew_max = top_slew(fo4)
    estimate = math.inf
    capacitances = {}
    for arc in _combinational(cell):
        side = arc.side_states[0]
        capacitance, current = _drive(cell, corner, arc.related_pin, side, folder)
        capacitances[arc.related_pin] = capacitance
        drives = current
        spice = _job(_deck(cell, corner, arc.related_pin, side, folder))
        try:
            _set_sides(spice, corner, side)
            for edge in ("rise", "fall"):
                drive = current[edge]
                first, second = 4 * capacitance, 32 * capacitance
                near = _point(spice, corner, lv, cell, arc.related_pin, side, edge, slew_max, first,
                              _estimate(corner, first, drive))
                far = _point(spice, corner, lv, cell, arc.related_pin, side, edge, slew_max, second,
                             _estimate(corner, second, drive))
                slope = (far.transition - near.transition) / (second - first)
                if not slope > 0:
                    raise CharacterisationError(
                        f"{cell} {arc.related_pin} {edge}: transition does not grow with load")
                estimate = min(estimate, first + (slew_max - near.transition) / slope)
        finally:
            spice.close()
    if not estimate > 0:
        raise CharacterisationError(f"{cell} at {corner_name}: no load keeps the transition "
                                    f"under {slew_max:.4g} s")
    load_top = LOAD_MARGIN * estimate

    # a three-state output: its own capacitance with the driver off, and the disable pulls
    extra = {}
    if function.spec(cell).get("three_state"):
        extra["output_capacitance_f"] = output_capacitance(cell, corner, fo4["fo4_transition_s"] / lv.slew_span,
                                                           folder)
        extra["pulls_ohm"] = [corner.vdd / (PULL_SHARE * drives["fall"]),
                              corner.vdd / (PULL_SHARE * drives["rise"])]

    # slowest point of the grid, for the windows
    slowest = max(abs(point.delay) + point.transition
                  for point in _every_state(cell, corner, lv, slew_max, load_top, slew_max, folder))
    return {"cell": kit.full_name(cell), "corner": corner_name, "slew_max_s": slew_max,
            "load_top_f": load_top, "slowest_s": slowest, "probe_capacitance_f": capacitances,
            "leakage": leakage(cell, corner, folder), **extra}


def transition_probe(task):
    """Smallest output transition of one cell at one slew and load, over arcs, edges and sides."""
    cell, corner_name, slew, load, scale = task
    corner = corner_table.by_name(corner_name)
    points = _every_state(cell, corner, levels(corner), slew, load, scale, runner.folder())
    return min(point.transition for point in points)


def _every_state(cell, corner, lv, slew, load, scale, folder):
    """Points of every combinational arc, side state and input edge at one slew and load."""
    points = []
    for arc in _combinational(cell):
        spice = _job(_deck(cell, corner, arc.related_pin, arc.side_states[0], folder))
        try:
            for side in arc.side_states:
                _set_sides(spice, corner, side)
                for edge in ("rise", "fall"):
                    points.append(_point(spice, corner, lv, cell, arc.related_pin, side, edge, slew,
                                         load, scale))
        finally:
            spice.close()
    return points


def first_load(probes):
    """Half the smallest input capacitance of the library's cells."""
    capacitances = [value for probe in probes for value in probe["probe_capacitance_f"].values()]
    if not capacitances:
        raise CharacterisationError("no input capacitance was probed")
    return FIRST_LOAD_SHARE * min(capacitances)


def first_slew_ok(slew, smallest_transition):
    """The first slew must be at most half the smallest output transition of the library."""
    return slew <= FIRST_SLEW_SHARE * smallest_transition


def leakage(cell, corner, folder):
    """Power from all four supplies in every input state, with body currents."""
    info = function.spec(cell)
    pins = info["inputs"]
    driven, others = pins[0], pins[1:]
    side = tuple((other, 0) for other in others)
    spice = _job(_deck(cell, corner, driven, side, folder))
    states = []
    try:
        for levels_now in function.input_states(cell):
            _set_sides(spice, corner, tuple((other, levels_now[other]) for other in others))
            level = corner.vdd if levels_now[driven] else 0.0
            spice.command(f"alter @vin[pwl] = [ 0 {level:.9g} 1 {level:.9g} ]")
            spice.command("op")
            currents = spice.measure("supply currents", {}, lambda: {
                name: float(spice.vector(f"v{name}#branch")[0]) for name in ("vpwr", "vgnd", "vpb", "vnb")})
            spice.command("destroy all")
            power = sum(-volts * currents[name] for name, volts in _supply_volts(corner).items())
            states.append({"when": function.state_string(levels_now), "power_w": power,
                           "currents_a": {name.upper(): value for name, value in currents.items()}})
    finally:
        spice.close()
    return states


# grid and refinement

def _midpoints(values):
    return [math.sqrt(low * high) for low, high in zip(values[:-1], values[1:])]


def _thirds(values):
    return sorted({values[0], values[len(values) // 2], values[-1]})


def check_points(slews, loads, new_slews=None, new_loads=None):
    """Between-point probes: interval midpoints along each axis at three cuts of the other."""
    points = []
    for slew in _midpoints(slews):
        if new_slews is None or any(slew > a and slew < b for a, b in new_slews):
            points += [(slew, load) for load in _thirds(loads)]
    for load in _midpoints(loads):
        if new_loads is None or any(load > a and load < b for a, b in new_loads):
            points += [(slew, load) for slew in _thirds(slews)]
    return points


def sessions(cell, corner_name, probe, points, quick=frozenset()):
    """Sessions of every arc and input edge; the points in quick run without energy."""
    quick = frozenset(quick)
    result = []
    for arc in function.arcs(cell):
        if arc.timing_type != "combinational":
            result.append(Session(cell, corner_name, arc.related_pin, function.input_edge(arc),
                                  arc.side_states, probe["slowest_s"], list(points),
                                  timing_type=arc.timing_type, pulls=tuple(probe.get("pulls_ohm", ())),
                                  quick=quick))
            continue
        for edge in ("rise", "fall"):
            result.append(Session(cell, corner_name, arc.related_pin, edge, arc.side_states,
                                  probe["slowest_s"], list(points), quick=quick))
    return result


def interpolation_error(measured, predicted, floor=0.5e-12):
    return abs(predicted - measured) / max(abs(measured), floor / REFINE_LIMIT)


def _slowest_table(results, sides, slews, loads, key):
    """The delay or transition table of the slowest side state at each point."""
    tables = {name: [[[results[(side, slew, load)][name] for load in loads] for slew in slews]
                     for side in sides] for name in ("delay", "transition")}
    pair = measure.slowest_pair(tables["delay"], tables["transition"])
    return pair[0] if key == "delay" else pair[1]


def _worst_side(results, sides, slew, load, key):
    """The figure of the side state with the greatest delay at one point."""
    slowest = max(sides, key=lambda side: results[(side, slew, load)]["delay"])
    return results[(slowest, slew, load)][key]


def refine(slews, loads, session_results, checks):
    """Grid values whose interval failed the between-point test, per axis."""
    add_slews, add_loads = set(), set()
    for session, results in session_results:
        keys = ("delay",) if session.timing_type == "three_state_disable" else ("delay", "transition")
        for key in keys:
            table = _slowest_table(results, session.sides, slews, loads, key)
            for slew, load in checks:
                measured = _worst_side(results, session.sides, slew, load, key)
                predicted = table_lookup.lookup(slews, loads, table, slew, load)
                if interpolation_error(measured, predicted) > REFINE_LIMIT:
                    if slew not in slews:
                        add_slews.add(slew)
                    if load not in loads:
                        add_loads.add(load)
    return sorted(add_slews), sorted(add_loads)


# assembly

def _merge(store, session, results):
    key = (session.cell, session.corner, session.pin, session.edge)
    store.setdefault(key, {}).update(results)


def _middle(values):
    return values[len(values) // 2]


def assemble(cell, corner_name, probe, slews, loads, store, fo4):
    """The characterisation record of one cell at one corner, in SI units."""
    corner = corner_table.by_name(corner_name)
    info = function.spec(cell)
    arcs = []
    capacitances = {}
    step_checks = []
    for arc in function.arcs(cell):
        three_state = arc.timing_type != "combinational"
        edges = (function.input_edge(arc),) if three_state else ("rise", "fall")
        by_edge = {"rise": [], "fall": []}
        for edge in edges:
            results = store[(cell, corner_name, arc.related_pin, edge)]
            if "step_check" in results:
                step_checks.append({"pin": arc.related_pin, "edge": edge, **results["step_check"]})
            for side in arc.side_states:
                out_edge = results[(side, slews[0], loads[0])]["out_edge"]
                by_edge[out_edge].append(
                    [[results[(side, slew, load)] for load in loads] for slew in slews])
            charges = [abs(results[(side, _middle(slews), _middle(loads))]["charge"])
                       for side in arc.side_states]
            capacitances.setdefault(arc.related_pin, {})[edge] = float(np.mean(charges)) / corner.vdd
        record = {"related_pin": arc.related_pin, "pin": arc.pin, "timing_sense": arc.timing_sense,
                  "timing_type": arc.timing_type, "when": None}
        for out_edge, grids in by_edge.items():
            if not grids:
                continue
            delays, transitions = measure.slowest_pair(
                [[[point["delay"] for point in row] for row in grid] for grid in grids],
                [[[point["transition"] for point in row] for row in grid] for grid in grids])
            record[f"cell_{out_edge}_s"] = delays.tolist()

            # a disable arc has a delay alone; its transition is the pull's, not the cell's
            if arc.timing_type == "three_state_disable":
                continue
            record[f"{out_edge}_transition_s"] = transitions.tolist()
            record[f"{out_edge}_energy_j"] = np.mean(
                [[[point["energy"] for point in row] for row in grid] for grid in grids], axis=0).tolist()
        arcs.append(record)
    pins = {pin: {"direction": "input", "rise_capacitance_f": capacitances[pin]["rise"],
                  "fall_capacitance_f": capacitances[pin]["fall"]} for pin in info["inputs"]}

    # A three-state output's capacitance stays in the record and out of the library:
    # OpenSTA adds a driver pin's capacitance to its own net, while the tables, as signoff
    # reads them, already hold it inside the cell, so it would count twice.
    off = {"pin": info["output"], **probe["output_capacitance_f"]} if "output_capacitance_f" in probe else None
    return {
        "generator": "warmvt characterise (warmvt/cells/nominal.py)",
        "cell": kit.full_name(cell),
        "corner": {"name": corner.name, "process": corner.process, "vdd": corner.vdd,
                   "temp": corner.temp, "fbbp": corner.fbbp, "fbbn": corner.fbbn, "vpb": corner.vpb,
                   "vnb": corner.vnb, "vdd_nominal": corner.vdd_nominal,
                   "extrapolated": corner.extrapolated, "unlike_kit": corner.unlike_kit},
        "area_um2": kit.area(cell),
        "function": {"output": info["output"], "function": info["function"],
                     "three_state": info.get("three_state")},
        "index": {"slew_s": [float(value) for value in slews], "load_f": [float(value) for value in loads]},
        "max_transition_s": float(slews[-1]),
        "max_capacitance_f": float(max_capacitance(
            loads, [arc[key] for arc in arcs for key in ("rise_transition_s", "fall_transition_s")
                    if key in arc], slews[-1])),
        "pins": pins,
        "arcs": arcs,
        "leakage": probe["leakage"],
        "fo4": fo4,
        "slowest_s": probe["slowest_s"],
        "step_checks": step_checks,
        **({"driver_off_capacitance_f": off} if off else {}),
    }


def characterise(cells, corner_names, out=CHAR / "ci", kept=None):
    """Probe, run and refine every cell at every corner; returns (records, failures).

    Records go to out/CORNER/CELL.json. kept maps a corner to the records of the
    library's other cells, which set its index together with the cells made here.
    """
    started = time.time()
    failures = []
    DECK_LOADS.clear()
    print(f"characterise: {len(cells)} cells at {len(corner_names)} corners", file=sys.stderr)

    # corner FO4
    fo4_list, failed = runner.run(corner_probe, corner_names, "fo4")
    failures += [("fo4", corner, message) for corner, message in failed]
    fo4 = {corner: value for corner, value in zip(corner_names, fo4_list) if value}

    # cell probes
    tasks = [(cell, corner, fo4[corner]) for corner in corner_names if corner in fo4 for cell in cells]
    probe_list, failed = runner.run(cell_probe, tasks, "probe")
    failures += [("probe", f"{task[0]}/{task[1]}", message) for task, message in failed]
    probes = {(task[0], task[1]): probe for task, probe in zip(tasks, probe_list) if probe}

    # library index per corner
    grids, failed = library_index(probes, fo4, kept)
    failures += failed

    # base grid with its between-point checks, then refinement rounds
    checks = {key: check_points(*grid) for key, grid in grids.items()}
    work = {key: [(slew, load) for slew in grid[0] for load in grid[1]] + checks[key]
            for key, grid in grids.items()}
    store, broken = {}, set()
    for round_number in range(REFINE_ROUNDS + 1):
        failures += _run_round(work, probes, grids, checks, store, broken, round_number)
        if round_number == REFINE_ROUNDS:
            break
        work = {}
        for key in grids:
            if key in broken:
                continue
            added = _refine_grid(key, probes[key], grids, checks, store,
                                 last=round_number + 1 == REFINE_ROUNDS)
            if added:
                work[key] = added
        if not work:
            break

    # records
    records = {}
    for key, (slews, loads) in grids.items():
        if key in broken:
            continue
        cell, corner_name = key
        record = assemble(cell, corner_name, probes[key], slews, loads, store, fo4[corner_name])
        path = Path(out) / corner_name / f"{kit.full_name(cell)}.json"
        write_record(path, record)
        records[key] = path
    print(f"characterise: {len(records)} records, {len(failures)} failures, "
          f"{time.time() - started:.0f} s", file=sys.stderr)
    return records, failures


def kept_figures(records):
    """Least input capacitance and least output transition of records a library keeps."""
    capacitances, transitions = [], []
    for record in records:
        for pin in record["pins"].values():
            if pin.get("direction") == "input":
                capacitances += [pin["rise_capacitance_f"], pin["fall_capacitance_f"]]
        for arc in record["arcs"]:
            for key in ("rise_transition_s", "fall_transition_s"):
                if arc.get(key):
                    transitions.append(float(np.min(arc[key])))
    return (min(capacitances, default=math.inf), min(transitions, default=math.inf))


def library_index(probes, fo4, kept=None):
    """Slew and load index of every cell, set corner by corner; returns (grids, failures).

    Every cell of a corner shares the first and last slew. The first load lies under
    the smallest input capacitance and the first slew under half the smallest output
    transition of the library's cells, so a chain of the library's own cells is never
    timed below its tables. kept maps a corner to the records of cells that its
    library keeps from an earlier run, which count as well.
    """
    kept = {name: kept_figures(records) for name, records in (kept or {}).items()}
    by_corner = {}
    for (cell, corner_name), probe in probes.items():
        by_corner.setdefault(corner_name, []).append((cell, probe))

    # loads
    loads = {}
    for corner_name, members in by_corner.items():
        bottom = first_load([probe for _, probe in members])
        bottom = min(bottom, FIRST_LOAD_SHARE * kept.get(corner_name, (math.inf,))[0])
        for cell, probe in members:
            top = probe["load_top_f"]
            loads[(cell, corner_name)] = list(np.geomspace(min(top / LOAD_SPAN, bottom), top, GRID_POINTS))

    # first slew, lowered until it sits under half the smallest transition
    first = {name: SLEW_SPAN[0] * fo4[name]["fo4_transition_s"] for name in by_corner}
    smallest = {}
    failures = []
    waiting = list(by_corner)
    for attempt in range(FIRST_SLEW_TRIES):
        tasks = [(cell, name, first[name], loads[(cell, name)][0], probe["slowest_s"])
                 for name in waiting for cell, probe in by_corner[name]]
        results, failed = runner.run(transition_probe, tasks, f"slew{attempt}")
        for task, message in failed:
            failures.append(("index", f"{task[0]}/{task[1]}", message))
        broken = {task[1] for task, _ in failed}
        lowered = []
        for name in waiting:
            if name in broken:
                continue
            least = min([result for task, result in zip(tasks, results) if task[1] == name]
                        + [kept.get(name, (math.inf, math.inf))[1]])
            smallest[name] = least
            if not first_slew_ok(first[name], least):
                # a faster input also speeds the output, so measure again at the new slew
                first[name] = FIRST_SLEW_AIM * least
                lowered.append(name)
        waiting = lowered
        if not waiting:
            break
    for name in waiting:
        failures.append(("index", name, f"first slew {first[name]:.4g} s not yet measured under half "
                         f"the smallest transition after {FIRST_SLEW_TRIES} tries"))
    grids = {}
    for name, members in by_corner.items():
        if name in waiting or any(part.endswith(f"/{name}") for _, part, _ in failures):
            continue
        print(f"  index at {name}: first slew {first[name]:.4g} s, smallest transition "
              f"{smallest[name]:.4g} s", file=sys.stderr)
        for cell, probe in members:
            slews = list(np.geomspace(first[name], probe["slew_max_s"], GRID_POINTS))
            grids[(cell, name)] = (slews, loads[(cell, name)])
    return grids, failures


def max_capacitance(loads, tables, max_transition):
    """Least load at which any row of any transition table reaches max_transition.

    The look-up is linear in load between index points, so the crossing found on each
    slew row is where OpenSTA sees it. It is lowered by one part in a million so that
    the printed figures stay on the safe side.
    """
    least = loads[-1]
    for table in tables:
        for row in table:
            for index, value in enumerate(row):
                if value < max_transition:
                    continue
                if index == 0:
                    raise CharacterisationError(
                        f"transition {value:.4g} s at the first load already exceeds {max_transition:.4g} s")
                low, high = row[index - 1], value
                share = (max_transition - low) / (high - low)
                least = min(least, loads[index - 1] + share * (loads[index] - loads[index - 1]))
                break
    return least * (1 - 1e-6)


def write_record(path, record):
    """Write a record through a temporary file, so that no reader sees half of it."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(path.name + ".part")
    temporary.write_text(json.dumps(record, indent=1))
    os.replace(temporary, path)


def _run_round(work, probes, grids, checks, store, broken, round_number):
    """Run the points of one round in sessions; returns the failures."""
    sessions_now = []
    for key, points in work.items():
        cell, corner_name = key
        for session in sessions(cell, corner_name, probes[key], points, quick=checks.get(key, ())):
            first_pin = function.spec(cell)["inputs"][0]
            if round_number == 0 and session.edge == "rise" and session.pin == first_pin:
                slews, loads = grids[key]
                session.step_check = (_middle(slews), _middle(loads))
            sessions_now.append(session)
    if not sessions_now:
        return []

    # start the longest sessions first, so that no core waits on one at the end of the round
    sessions_now.sort(key=session_cost, reverse=True)
    results, failed = runner.run(run_session, sessions_now, f"grid{round_number}")
    failures = []
    for session, message in failed:
        broken.add((session.cell, session.corner))
        failures.append(("grid", f"{session.cell}/{session.corner}/{session.pin}/{session.edge}", message))
    loads = 0
    for session, result in zip(sessions_now, results):
        if result is not None:
            loads += result.pop("deck_loads")
            _merge(store, session, result)
    points = sum(len(session.points) for session in sessions_now)
    print(f"  grid{round_number}: {len(sessions_now)} sessions, {points} points, {loads} deck loads",
          file=sys.stderr)
    DECK_LOADS.append((round_number, len(sessions_now), loads))
    return failures


def session_cost(session):
    """Relative time of a session: a point with its energy tail costs about 1.5 times one without."""
    weight = sum(2 if point in session.quick else 3 for point in session.points)
    return weight * len(session.sides)


def _refine_grid(key, probe, grids, checks, store, last):
    """Add grid values where the checks failed; returns the points still to run."""
    cell, corner_name = key
    slews, loads = grids[key]
    done = [(session, store[(cell, corner_name, session.pin, session.edge)])
            for session in sessions(cell, corner_name, probe, [])]
    add_slews, add_loads = refine(slews, loads, done, checks[key])
    if not add_slews and not add_loads:
        checks[key] = []
        return []
    # a between-point check ran without energy, so one that lands on the grid runs again
    first = done[0][1]
    measured = {(slew, load) for (side, slew, load) in (item for item in first if isinstance(item, tuple))
                if first[(side, slew, load)]["energy"] is not None}
    new_slews = sorted(set(slews) | set(add_slews))
    new_loads = sorted(set(loads) | set(add_loads))
    points = [(slew, load) for slew in new_slews for load in new_loads if (slew, load) not in measured]
    if last:
        checks[key] = []
    else:
        checks[key] = [point for point in check_points(new_slews, new_loads, _around(new_slews, add_slews),
                                                       _around(new_loads, add_loads))
                       if point not in measured]
    grids[key] = (new_slews, new_loads)
    print(f"  refine {cell} at {corner_name}: +{len(add_slews)} slews, +{len(add_loads)} loads",
          file=sys.stderr)
    return points + checks[key]


def _around(values, added):
    """The two intervals either side of each added value."""
    intervals = []
    for value in added:
        index = values.index(value)
        if index > 0:
            intervals.append((values[index - 1], value))
        if index < len(values) - 1:
            intervals.append((value, values[index + 1]))
    return intervals


def record_root(folder):
    """Records of a library folder, one record folder for each library folder.

    A folder directly under build/lib keeps its name (build/lib/ci is written from
    build/char/ci). Any other is named by its whole path, relative to build/lib inside
    the project and absolute outside it, percent-encoded into one folder name, so two
    library folders never share their records (build/other/ci is written from
    build/char/%2E%2E%2Fother%2Fci). Leading dots are encoded too, so that no record
    folder is hidden or names build/char itself.
    """
    from urllib.parse import quote

    folder = Path(folder).resolve()
    project = Path.cwd().resolve()
    if folder.is_relative_to(project):
        key = os.path.relpath(folder, Path("build/lib").resolve())
    else:
        key = str(folder)
    name = quote(key, safe="")
    dots = len(name) - len(name.lstrip("."))
    return CHAR / ("%2E" * dots + name[dots:])
