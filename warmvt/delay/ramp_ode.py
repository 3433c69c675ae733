"""Ramp discharge by integration"""

import math
from dataclasses import dataclass

from scipy.integrate import solve_ivp

from warmvt.delay.closed_form import threshold

BODIES = {10: "plain", 15: "body-driven", 22: "level-shifted"}
SPAN = 10
RTOL = 1e-10


class RampError(RuntimeError):
    pass


@dataclass(frozen=True)
class Crossing:
    tphl: float
    t50: float
    ramp_ended: bool
    left_saturation: bool


def _turn_on(body, vth0, gamma, vib):
    """Input voltage at which the overdrive reaches zero."""
    if body == "plain" or (body == "level-shifted" and vth0 <= vib):
        return vth0
    if body == "body-driven":
        return vth0 / (1 + gamma)
    return (vth0 + gamma * vib) / (1 + gamma)


def tphl(body, vdd, T, vth0, beta, cl, gamma=0.0, vib=None, alpha=1.0):
    """Fall delay of an NMOS discharging cl from vdd under a ramp of 0 to 100 % time T."""
    body = BODIES.get(body, body)
    form = {name: number for number, name in BODIES.items()}.get(body)
    if form is None:
        raise ValueError(f"body {body!r} is not plain, body-driven or level-shifted (or 10, 15, 22)")
    if form == 22 and vib is None:
        raise ValueError("the level-shifted body needs vib")
    for name, number in (("vdd", vdd), ("T", T), ("beta", beta), ("cl", cl), ("alpha", alpha)):
        if not (math.isfinite(number) and number > 0):
            raise ValueError(f"{name} must be a positive finite number, not {number}")
    for name, number in (("vth0", vth0), ("gamma", gamma), ("vib", 0.0 if vib is None else vib)):
        if not math.isfinite(number):
            raise ValueError(f"{name} must be a finite number, not {number}")
    if gamma <= -1:
        raise ValueError(f"gamma must be above -1, not {gamma}")

    def vin(t):
        return vdd * min(t / T, 1.0)

    def overdrive(v):
        return v - threshold(form, v, vth0, gamma, vib)

    # Vdsat is taken as Vgs - Vth, so the saturation edge here is the one the
    # closed forms' "not saturated" flag tests and alpha 1 reproduces them exactly.
    def slope(t, y):
        drive = overdrive(vin(t))
        if drive <= 0:
            return [0.0]
        current = beta / 2 * drive**alpha
        if y[0] < drive:
            ratio = y[0] / drive
            current *= (2 - ratio) * ratio
        return [-current / cl]

    def half(t, y):
        return y[0] - vdd / 2

    half.terminal = True
    half.direction = -1

    # bound the window by count
    full = beta / 2 * overdrive(vdd) ** alpha if overdrive(vdd) > 0 else 0.0
    if full <= 0:
        raise RampError(f"no drain current at vin = vdd = {vdd} V, so the output never falls to vdd/2")
    unit = T + cl * vdd / full
    end = T + SPAN * cl * vdd / full

    # Time is integrated in units of ramp plus fall because solve_ivp finds an
    # event to an absolute 1e-15 of its own time, about 1e-6 of a 0.5 ns ramp.
    def scaled(s, y):
        return [unit * slope(s * unit, y)[0]]

    # split at the kinks of the drive
    on = max(0.0, T * _turn_on(body, vth0, gamma, vib) / vdd)
    edges = {T, T * vib / vdd} if form == 22 else {T}
    edges = [on] + sorted(edge for edge in edges if on < edge < end) + [end]

    # integrate segment by segment
    vout = vdd
    for start, stop in zip(edges, edges[1:]):
        solution = solve_ivp(scaled, (start / unit, stop / unit), [vout], method="DOP853", rtol=RTOL,
                             atol=RTOL * vdd, events=half)
        if not solution.success:
            raise RampError(f"integration failed at t = {solution.t[-1] * unit:.4g} s: {solution.message}")
        if solution.t_events[0].size:
            t50 = float(solution.t_events[0][0]) * unit
            break
        vout = float(solution.y[0, -1])
    else:
        raise RampError(f"the output stayed above vdd/2 up to {end:.4g} s ({SPAN} times the full-drive fall)")

    return Crossing(t50 - T / 2, t50, t50 > T, overdrive(vin(t50)) > vdd / 2)
