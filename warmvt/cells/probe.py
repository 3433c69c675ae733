"""Corner and cell probes"""

import math
from pathlib import Path

import numpy as np

from warmvt import corners as corner_table
from warmvt import kit, runner
from warmvt.cells import function
from warmvt.cells.arc import (JOB_CODE, RAMP_PIECES, WINDOW_FACTOR, CharacterisationError,
                              deck_text, levels, output_edge, ramp_points, set_sides, side_sources,
                              step_scale, supply_volts, transient)
from warmvt.spice import cache, deck, measure

SLEW_SPAN = (0.25, 40.0)       # index limits as multiples of the corner's FO4 transition
LOAD_MARGIN = 1.25             # top load over the estimate of max_capacitance
FIRST_SLEW_SHARE = 0.5         # first slew over the library's smallest output transition
FIRST_LOAD_SHARE = 0.5         # first load over the library's smallest input capacitance
PULL_SHARE = 0.1               # disable pull current over the driver's on current


def _job(text):
    """A cache job whose figures are measured here, in warmvt/cells/arc.py and in warmvt/spice/measure.py."""
    return cache.Job(text, code=(Path(__file__), *JOB_CODE))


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


def pin_drive(cell, corner, pin, side, folder):
    """Input capacitance and on-currents of one related pin, for first estimates."""
    info = function.spec(cell)
    nets = {port: port.lower() for port in kit.ports(cell)}
    sides = side_sources(corner, side)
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
    spice = _job(deck_text(cell, corner, pin, side, folder))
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
                       supplies=deck.supplies(corner), sides=side_sources(corner, off_state(cell)),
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
    capacitance, current = pin_drive(reference, corner, pin, side, runner.folder())
    load = 4 * capacitance
    scale = _estimate(corner, load, min(current.values()))
    slew = scale
    spice = _job(deck_text(reference, corner, pin, side, runner.folder()))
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
        capacitance, current = pin_drive(cell, corner, arc.related_pin, side, folder)
        capacitances[arc.related_pin] = capacitance
        drives = current
        spice = _job(deck_text(cell, corner, arc.related_pin, side, folder))
        try:
            set_sides(spice, corner, side)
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
        spice = _job(deck_text(cell, corner, arc.related_pin, arc.side_states[0], folder))
        try:
            for side in arc.side_states:
                set_sides(spice, corner, side)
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
    spice = _job(deck_text(cell, corner, driven, side, folder))
    states = []
    try:
        for levels_now in function.input_states(cell):
            set_sides(spice, corner, tuple((other, levels_now[other]) for other in others))
            level = corner.vdd if levels_now[driven] else 0.0
            spice.command(f"alter @vin[pwl] = [ 0 {level:.9g} 1 {level:.9g} ]")
            spice.command("op")
            figures = spice.measure("supply currents and bias", {}, lambda: {
                **{name: float(spice.vector(f"v{name}#branch")[0]) for name in ("vpwr", "vgnd", "vpb", "vnb")},
                **{f"{name}_v": float(spice.vector(name)[0]) for name in ("vpb", "vnb")}})
            spice.command("destroy all")
            currents = {name: figures[name] for name in ("vpwr", "vgnd", "vpb", "vnb")}
            power = sum(-volts * currents[name] for name, volts in supply_volts(corner).items())
            states.append({"when": function.state_string(levels_now), "power_w": power,
                           "currents_a": {name.upper(): value for name, value in currents.items()},
                           "bias_v": {"VPB": figures["vpb_v"], "VNB": figures["vnb_v"]}})
    finally:
        spice.close()
    return states
