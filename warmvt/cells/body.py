"""Body current and the forward-bias gate"""

import math

from warmvt import corners as corner_table
from warmvt import runner
from warmvt.cells import function
from warmvt.cells.arc import zero_bias
from warmvt.cells.probe import leakage

PINS = ("VPB", "VNB")
TURN_ON_RATIO = 10.0           # body current over its own value at zero bias
SUPPLY_SHARE = 0.01            # static body current over an arc's average supply current
BIAS_TOLERANCE = 1e-6          # V; a run's body nodes must sit this close to the bias it was given


class BodyError(RuntimeError):
    pass


def biased(corner):
    return corner.fbbp != 0 or corner.fbbn != 0


def rails(corner, zero=False):
    """VPB and VNB of a run at the corner's bias, or at none."""
    if zero:
        return {"VPB": corner.vdd, "VNB": 0.0}
    return {"VPB": corner.vpb, "VNB": corner.vnb}


def middle_point(slews, loads):
    """The grid point nearest the middle of the index, the lower one where two are as near."""
    if not slews or not loads:
        raise BodyError("an empty index has no middle point")
    return slews[(len(slews) - 1) // 2], loads[(len(loads) - 1) // 2]


def check_bias(found, wanted, where):
    """Fail a run whose body nodes did not sit at the bias it was meant to have."""
    for pin in PINS:
        if pin not in found or not math.isfinite(found[pin]):
            raise BodyError(f"{where}: no {pin} voltage in the run")
        if abs(found[pin] - wanted[pin]) > BIAS_TOLERANCE:
            raise BodyError(f"{where}: ran at {' and '.join(f'{name} {found[name]:.6g} V' for name in PINS)}, "
                            f"not {' and '.join(f'{name} {wanted[name]:.6g} V' for name in PINS)}")


# runs

def static_task(task):
    """Op points of every input state at zero bias."""
    cell, corner_name = task
    return leakage(cell, zero_bias(corner_table.by_name(corner_name)), runner.folder())


def states(found, corner, zero, where):
    """when -> body currents of op points, each checked for the bias it ran at."""
    result = {}
    for state in found:
        check_bias(state.get("bias_v", {}), rails(corner, zero), f"{where}, state {state['when']}")
        result[state["when"]] = {pin: state["currents_a"][pin] for pin in PINS}
    return result


def peaks(results, corner, zero, where):
    """(related pin, input edge, side, timing type) -> body figures of the session's one point."""
    result = {}
    for session, points in results:
        for key, point in points.items():
            if not isinstance(key, tuple):
                continue
            side = key[0]
            figures = point.get("body")
            label = (f"{where}, {session.pin} {session.edge} {session.timing_type} "
                     f"{function.state_string(dict(side)) if side else ''}".rstrip())
            if figures is None:
                raise BodyError(f"{label}: the run has no body figures")
            check_bias({"VPB": figures["vpb_v"], "VNB": figures["vnb_v"]}, rails(corner, zero), label)
            result[(session.pin, session.edge, side, session.timing_type)] = {
                "slew_s": key[1], "load_f": key[2], "out_edge": point["out_edge"],
                "VPB": figures["vpb_peak_a"], "VNB": figures["vnb_peak_a"], "supply_a": figures["supply_a"]}
    return result


def assemble(corner, leak, switching, zero_states=None, zero_switching=None):
    """The body_current part of a record; zero_* are None at a corner without bias.

    leak is the record's leakage, switching a list of (session, results) pairs of
    run_session at the corner's bias, and zero_* the same at zero bias.
    """
    where = corner.name
    if biased(corner) and (zero_states is None or zero_switching is None):
        raise BodyError(f"{where}: a biased corner needs its zero-bias runs")
    static = states(leak, corner, False, where)
    switching_peaks = peaks(switching, corner, False, where)
    zero_static = states(zero_states, corner, True, f"{where}, zero-bias reference") if biased(corner) else None
    zero_peaks = (peaks(zero_switching, corner, True, f"{where}, zero-bias reference")
                  if biased(corner) else None)
    if zero_static is not None and set(zero_static) != set(static):
        raise BodyError(f"{where}: the zero-bias states differ from the biased ones")
    if zero_peaks is not None and set(zero_peaks) != set(switching_peaks):
        raise BodyError(f"{where}: the zero-bias arcs differ from the biased ones")
    return {
        "bias_v": rails(corner),
        "zero_bias_v": rails(corner, zero=True) if biased(corner) else None,
        "static": [{"when": when, "bias_a": currents,
                    "zero_a": zero_static[when] if zero_static is not None else None}
                   for when, currents in static.items()],
        "switching": [{"related_pin": pin, "input_edge": edge, "timing_type": kind,
                       "side": function.state_string(dict(side)) if side else "",
                       **{name: figures[name] for name in ("slew_s", "load_f", "out_edge")},
                       "bias_a": {name: figures[name] for name in (*PINS, "supply_a")},
                       "zero_a": ({name: zero_peaks[key][name] for name in (*PINS, "supply_a")}
                                  if zero_peaks is not None else None)}
                      for key, figures in switching_peaks.items()
                      for pin, edge, side, kind in [key]],
    }


# the forward-bias gate


def _largest(rows, part, pin):
    """The row whose current of pin has the largest magnitude, and that magnitude."""
    best = max(rows, key=lambda row: abs(row[part][pin]))
    return best, abs(best[part][pin])


def summary(body):
    """Per pin: the largest static and switching currents at the bias and at zero bias, with where."""
    result = {}
    for pin in PINS:
        static, static_a = _largest(body["static"], "bias_a", pin)
        peak, peak_a = _largest(body["switching"], "bias_a", pin)
        row = {"static_a": static["bias_a"][pin], "static_state": static["when"],
               "switching_a": peak["bias_a"][pin], "switching_arc": arc_name(peak)}
        if body["zero_bias_v"] is not None:
            zero_static, _ = _largest(body["static"], "zero_a", pin)
            zero_peak, _ = _largest(body["switching"], "zero_a", pin)
            row |= {"zero_static_a": zero_static["zero_a"][pin], "zero_static_state": zero_static["when"],
                    "zero_switching_a": zero_peak["zero_a"][pin], "zero_switching_arc": arc_name(zero_peak)}
        result[pin] = row
    return result


def arc_name(row):
    side = f" ({row['side']})" if row["side"] else ""
    kind = "" if row["timing_type"] == "combinational" else f" {row['timing_type']}"
    return f"{row['related_pin']} {row['input_edge']}{kind}{side}"


def judge_static(cell, corner, leak, zero_leak):
    """Refusals by the static limit against zero bias alone, which needs no transient."""
    if not corner.forward_bias:
        return []
    return static_refusals(cell, corner, states(leak, corner, False, corner.name),
                           states(zero_leak, corner, True, f"{corner.name}, zero-bias reference"))


def static_refusals(cell, corner, static, zero):
    """Refusals of the static limit, from when -> currents at the bias and at zero bias."""
    refusals = []
    for pin in PINS:
        largest = max(abs(currents[pin]) for currents in static.values())
        zero_largest = max(abs(currents[pin]) for currents in zero.values())
        if largest >= TURN_ON_RATIO * zero_largest:
            refusals.append(f"{cell} at {corner.name}: static {pin} current {largest:.4g} A reaches "
                            f"{TURN_ON_RATIO:g} times its {zero_largest:.4g} A at zero bias")
    return refusals


def judge(cell, corner, body):
    """Refusals of a forward-biased corner; a corner without forward bias is never refused.

    A pin is refused when its largest static current reaches TURN_ON_RATIO times the
    largest at zero bias, when an arc's switching peak reaches TURN_ON_RATIO times the
    same arc's peak at zero bias, or when its largest static current reaches
    SUPPLY_SHARE of an arc's average supply current while switching. The switching
    peaks are displacement current through the gate and junction capacitances, as
    large at zero bias, so they are held to their zero-bias value and not to the supply.
    """
    if not corner.forward_bias:
        return []
    if body.get("zero_bias_v") is None:
        raise BodyError(f"{cell} at {corner.name}: no zero-bias reference for a forward-biased corner")
    refusals = static_refusals(cell, corner, {row["when"]: row["bias_a"] for row in body["static"]},
                               {row["when"]: row["zero_a"] for row in body["static"]})
    for pin in PINS:
        _, static = _largest(body["static"], "bias_a", pin)
        for row in body["switching"]:
            peak, zero_peak = abs(row["bias_a"][pin]), abs(row["zero_a"][pin])
            if peak >= TURN_ON_RATIO * zero_peak:
                refusals.append(f"{cell} at {corner.name}: {pin} peak {peak:.4g} A while {arc_name(row)} "
                                f"switches reaches {TURN_ON_RATIO:g} times its {zero_peak:.4g} A at zero bias")
            supply = row["bias_a"]["supply_a"]
            if not supply > 0:
                raise BodyError(f"{cell} at {corner.name}: {arc_name(row)} has no supply current")
            if static >= SUPPLY_SHARE * supply:
                refusals.append(f"{cell} at {corner.name}: static {pin} current {static:.4g} A reaches "
                                f"{100 * SUPPLY_SHARE:g} % of the {supply:.4g} A that {arc_name(row)} "
                                "draws while switching")
    return refusals
