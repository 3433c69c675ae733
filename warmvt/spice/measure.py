"""Crossings, delays, transitions and charges from transient vectors"""

import numpy as np


class MeasureError(ValueError):
    pass


def crossing(time, wave, level, direction, start=None):
    """First time the wave crosses level in direction ('rise' or 'fall') after start.

    The crossing must lie inside the simulated window; a wave that ends short of the
    level raises, and so does one that sits exactly on the level at the window's end.
    """
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.ndim != 1 or time.shape != wave.shape or len(time) < 2:
        raise MeasureError("time and wave must be equal 1-D vectors of two or more points")
    if not np.all(np.isfinite(wave)) or not np.all(np.isfinite(time)):
        raise MeasureError("wave holds a non-finite value")
    if direction not in ("rise", "fall"):
        raise MeasureError(f"direction {direction!r} is neither rise nor fall")
    sign = 1.0 if direction == "rise" else -1.0
    shifted = sign * (wave - level)
    first = 0 if start is None else int(np.searchsorted(time, start, side="left"))
    for index in range(max(first, 1), len(time)):
        before, after = shifted[index - 1], shifted[index]
        if before < 0 <= after:
            if index == len(time) - 1 and after == 0:
                break
            share = -before / (after - before)
            return time[index - 1] + share * (time[index] - time[index - 1])
    raise MeasureError(
        f"no {direction} through {level:.6g} V between {time[first]:.6g} s and the window's end "
        f"{time[-1]:.6g} s")


def delay(time, vin, vout, in_edge, out_edge, vin_level, vout_level):
    """Input threshold to output threshold; negative when the output leads."""
    t_in = crossing(time, vin, vin_level, in_edge)
    t_out = crossing(time, vout, vout_level, out_edge)
    return t_out - t_in


def transition(time, vout, edge, lower, upper):
    """Lower-to-upper time of a rising output, upper-to-lower of a falling one."""
    if not lower < upper:
        raise MeasureError(f"slew thresholds {lower} and {upper} are not ordered")
    if edge == "rise":
        first = crossing(time, vout, lower, "rise")
        second = crossing(time, vout, upper, "rise", start=first)
    elif edge == "fall":
        first = crossing(time, vout, upper, "fall")
        second = crossing(time, vout, lower, "fall", start=first)
    else:
        raise MeasureError(f"edge {edge!r} is neither rise nor fall")
    return second - first


def integral(time, wave, start, stop):
    """Trapezoidal integral of wave from start to stop, both inside the window."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"integral from {start:.6g} to {stop:.6g} s leaves the window "
                           f"{time[0]:.6g} to {time[-1]:.6g} s")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, wave)
    return float(np.trapezoid(values, points))


def slowest(tables):
    """Element-wise greatest of equal-shaped tables, one per side state."""
    if not tables:
        raise MeasureError("no side state to pick from")
    arrays = [np.asarray(table, dtype=float) for table in tables]
    if len({array.shape for array in arrays}) != 1:
        raise MeasureError("side-state tables are unequal in shape")
    stack = np.array(arrays)
    if stack.ndim < 2 or not np.all(np.isfinite(stack)):
        raise MeasureError("side-state tables are unequal in shape or hold non-finite values")
    return stack.max(axis=0)


def slowest_pair(delays, transitions):
    """Delay and transition tables of the side state with the greatest delay, point by point.

    The transition at each point is that of the state whose delay is taken, so that the
    two stay a pair. On a tie the first state wins.
    """
    slowest(delays)
    slowest(transitions)
    delay_stack = np.array([np.asarray(table, dtype=float) for table in delays])
    transition_stack = np.array([np.asarray(table, dtype=float) for table in transitions])
    if delay_stack.shape != transition_stack.shape:
        raise MeasureError("delay and transition tables differ in shape or number of side states")
    pick = np.argmax(delay_stack, axis=0)[None, ...]
    return (np.take_along_axis(delay_stack, pick, axis=0)[0],
            np.take_along_axis(transition_stack, pick, axis=0)[0])
