"""Arc simulation"""

import math
from dataclasses import asdict, dataclass, field, replace
from pathlib import Path

import numpy as np

from warmvt import corners as corner_table
from warmvt import kit, runner
from warmvt.cells import function
from warmvt.liberty import header as liberty_header
from warmvt.spice import cache, deck, measure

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
PULL_OFF = 1e15                # ohm; the pull resistor when no pull is wanted
DISABLE_SHARE = 0.1            # share of vdd the output moves to end a disable delay
DISABLE_STOP = 0.2             # share of vdd the output moves before a disable run stops
JOB_CODE = (Path(__file__), Path(measure.__file__))   # source of the figures, part of every job's key


class CharacterisationError(RuntimeError):
    pass


class EmptyRunError(CharacterisationError):
    """A transient that ngspice ended at its first point."""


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
    passed: float = None       # time the output passed its last slew threshold
    body: dict = None          # body currents and supply current of the run, where asked for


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
    quick: frozenset = frozenset()   # points run without energy, such as between-point checks
    body: str = ""             # "bias" or "zero": body currents at the corner's bias or at none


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

def deck_text(cell, corner, pin, side, folder, template="arc"):
    info = function.spec(cell)
    nets = {port: port.lower() for port in kit.ports(cell)}
    sides = side_sources(corner, side)
    return deck.render(
        template, cell=kit.full_name(cell), pin=pin, corner=corner.name,
        header=deck.header(folder, corner), netlist=deck.netlist(cell),
        supplies=deck.supplies(corner), pin_net=pin.lower(), vdd=f"{corner.vdd:.9g}",
        sides=sides, instance=deck.instance(cell, nets=nets), out_net=info["output"].lower())


def _job(text):
    """A cache job whose figures are measured by this module and warmvt/spice/measure.py."""
    return cache.Job(text, code=JOB_CODE)


def side_sources(corner, side):
    return "\n".join(f"v{other.lower()} {other.lower()} 0 {corner.vdd if level else 0:.9g}"
                     for other, level in side)


def set_sides(spice, corner, side):
    for other, level in side:
        spice.command(f"alter v{other.lower()} dc = {corner.vdd if level else 0:.9g}")


# points and transients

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


def _set_point(spice, corner, lv, edge, slew, load, source="vin"):
    """Put the input ramp and the load of one point on the deck; returns the ramp's start and length."""
    ramp = lv.ramp(slew)
    start = ramp / 10
    v0, v1 = (0.0, corner.vdd) if edge == "rise" else (corner.vdd, 0.0)
    spice.command(f"alter @{source}[pwl] = [ {ramp_points(start, ramp, v0, v1, RAMP_PIECES)} ]")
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
        try:
            figures = spice.measure(label, params, compute)
        except EmptyRunError:
            # A transient whose stop fires at its last step leaves ngspice to end the next
            # one at its first point, so that one is sent again.
            spice.command("destroy all")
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
              energy=True, settle=None, hold=None, source="vin", stop=SETTLE, body=False):
    """One grid point: delay, transition, internal energy and input charge.

    Without energy the run ends at the timing stop, and the point has no energy or charge.
    settle, where given, is the output transition of the same edge at the least load: the
    cell's inner stages drive fixed loads, so they settle within ENERGY_TAIL of it even
    when a large load keeps the output slow, and the tail is cut to that. It still covers
    OUTPUT_TAIL of the point's own transitions, because the output's last 2 % pulls Miller
    charge through the inner stage from VPWR.
    hold, where given, is the level a three-state output is held at until the input ramp
    starts; a run whose output has drifted more than HOLD_DRIFT of vdd from it by then fails.
    source is the ramped input's source, and stop the share of the swing at which the run ends.
    With body, the point also carries its body currents and supply current (body_figures).
    """
    in_net, out_net = nets
    start, ramp = _set_point(spice, corner, lv, edge, slew, load, source)
    if hold is not None:
        _hold(spice, corner, hold, until=start, fade=HOLD_FADE * ramp)
    stop_level = (stop if out_edge == "rise" else 1 - stop) * corner.vdd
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
        return Point(delay, trans, None, None, tmax, steps, figures["passed"])

    # run on past the timing stop until inner nodes have settled too
    # The output reaches 98 % while a first stage is still charging, which would
    # leave several per cent of the edge's energy uncounted.
    tail = end + max(ENERGY_TAIL * min(trans, settle or trans), OUTPUT_TAIL * trans)
    energy, tail_figures = _energy_tail(spice, corner, nets, tail, tstop, start + ramp / 2 + delay, leak,
                                        (slew, load), (start, end) if body else None)

    # less what the load took from VPWR
    energy -= load_energy(corner.vdd, load, tail_figures["v_start"], tail_figures["v_end"], out_edge)
    return Point(delay, trans, energy, tail_figures["charge"], tmax, steps, body=tail_figures.get("body"))


def _energy_tail(spice, corner, nets, tail, tstop, t_edge, leak, point, body=None):
    """Resume a stopped transient to tail; returns its supply energy less leakage, and its figures.

    The leakage of the state before the edge counts up to t_edge, that of the state after
    it from there on. body, where given, is the switching window of body_figures.
    """
    in_net, out_net = nets
    if tail > tstop:
        raise CharacterisationError(f"window of {tstop:.4g} s ends before the energy tail at "
                                    f"{tail:.4g} s (slew {point[0]:.4g} s, load {point[1]:.4g} F)")
    spice.command("delete all")
    spice.command(f"stop when time > {tail:.12g}")
    spice.command("resume")
    volts = supply_volts(corner)
    figures = spice.measure("energy", {"nets": [in_net, out_net], "volts": volts, "tail": tail},
                            lambda: energy_figures(spice, in_net, out_net, volts, tail))
    if body is not None:
        figures = dict(figures, body=spice.measure("body", {"window": list(body)},
                                                   lambda: body_figures(spice, *body)))
    spice.command("destroy all")
    end = figures["end"]
    energy = figures["supply_energy"]
    energy -= leak[0] * min(max(t_edge, 0.0), end) + leak[1] * max(end - t_edge, 0.0)
    return energy, figures


def disable_transient(spice, corner, lv, nets, edge, out_edge, slew, load, scale, window, leak,
                      fine=1, energy=True, settle=None, body=False):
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
                                        (slew, load), (start, end) if body else None)
    return Point(delay, trans, energy, tail_figures["charge"], tmax, steps, body=tail_figures.get("body"))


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

    passed is when the output first passes the last of its slew thresholds. With a
    release time, the output's level at that moment as well.
    """
    in_net, out_net = nets
    edge, out_edge = edges
    in_level, out_level, lower, upper = levels
    time_axis, vin, vout = spice.vector("time"), spice.vector(in_net), spice.vector(out_net)
    if len(time_axis) < 2:
        raise EmptyRunError(f"the transient ended at its first point, {time_axis[0]:.6g} s")
    figures = {"delay": measure.delay(time_axis, vin, vout, edge, out_edge, in_level, out_level),
               "transition": measure.transition(time_axis, vout, out_edge, lower, upper),
               "passed": measure.crossing(time_axis, vout, upper if out_edge == "rise" else lower, out_edge),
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


def body_figures(spice, start, stop):
    """Body currents at their peaks over the whole run, the bias the run had, and the supply current.

    The supply current is the charge of the busier of VPWR and VGND from the ramp's start
    to the timing stop, over that time. Currents keep ngspice's sign, positive into the source.
    """
    time_axis = spice.vector("time")
    figures = {}
    for name in ("vpb", "vnb"):
        current = spice.vector(f"v{name}#branch")
        at = int(np.argmax(np.abs(current)))
        figures[f"{name}_peak_a"] = float(current[at])
        figures[f"{name}_peak_s"] = float(time_axis[at])
        figures[f"{name}_v"] = float(spice.vector(name)[0])
    charges = [abs(measure.integral(time_axis, spice.vector(f"v{name}#branch"), start, stop))
               for name in ("vpwr", "vgnd")]
    figures["supply_a"] = max(charges) / (stop - start)
    figures["window_s"] = stop - start
    return figures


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


def zero_bias(corner):
    """The same supply and temperature with both wells at their rails."""
    return replace(corner, fbbp=0.0, fbbn=0.0)


def supply_volts(corner):
    return {"vpwr": corner.vdd, "vgnd": 0.0, "vpb": corner.vpb, "vnb": corner.vnb}


def _static_power(spice, corner, level):
    """Power drawn from the four supplies with the driven input held at level."""
    # a stop condition left from a transient would be tested in the operating point
    spice.command("delete all")
    spice.command(f"alter @vin[pwl] = [ 0 {level:.9g} 1 {level:.9g} ]")
    spice.command("op")
    volts = supply_volts(corner)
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


# sessions

def _figures(point):
    """A point as a dict, with body figures only where they were measured."""
    figures = asdict(point)
    if figures["body"] is None:
        del figures["body"]
    return figures


def run_session(session):
    """Every point of a session on one deck load; returns {(side, slew, load): point}."""
    corner = corner_table.by_name(session.corner)
    if session.body == "zero":
        corner = zero_bias(corner)
    lv = levels(corner)
    cell = session.cell
    kind = session.timing_type
    nets = (session.pin.lower(), function.spec(cell)["output"].lower())
    template = "arc" if kind == "combinational" else "tristate"
    spice = _job(deck_text(cell, corner, session.pin, session.sides[0], runner.folder(), template))
    results = {}
    try:
        for side in session.sides:
            set_sides(spice, corner, side)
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
                            energy=(slew, load) not in session.quick, settle=settle,
                            body=bool(session.body), **extra)
                scales[(slew, load)] = step_scale(point.delay, point.transition)
                if slew not in least or load < least[slew][0]:
                    least[slew] = (load, point.transition)
                results[(side, slew, load)] = _figures(point) | {"out_edge": out_edge}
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
