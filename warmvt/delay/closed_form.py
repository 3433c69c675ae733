"""Closed-form delay"""

import math
from dataclasses import dataclass

FORMS = (10, 15, 22)
FLAGS = ("limit 24", "limit 25", "limit 26", "not slow", "not saturated")
NO_VALUE = frozenset({"limit 24", "not slow", "not saturated"})


@dataclass(frozen=True)
class Estimate:
    value: float | None
    flags: frozenset
    raw: float | None

    @property
    def valid(self):
        return self.value is not None and not self.flags


def _check(form, vdd, T, vth0, beta, cl, gamma, vib):
    if form not in FORMS:
        raise ValueError(f"form {form!r} is not one of the equations 10, 15 or 22")
    numbers = {"vdd": vdd, "T": T, "vth0": vth0, "beta": beta, "cl": cl, "gamma": gamma}
    if form == 22:
        if vib is None:
            raise ValueError("form 22 needs vib, the input voltage at which the body starts to move")
        numbers["vib"] = vib
    for name, number in numbers.items():
        if not math.isfinite(number):
            raise ValueError(f"{name} must be a finite number, not {number}")
    for name in ("vdd", "T", "beta", "cl"):
        if numbers[name] <= 0:
            raise ValueError(f"{name} must be positive, not {numbers[name]}")
    if form != 10 and gamma <= -1:
        raise ValueError(f"gamma must be above -1, not {gamma}")

    # Reject vib below vth0, because equation 22 assumes the device is on before the
    # body starts to move.
    if form == 22 and vib < vth0:
        raise ValueError(f"form 22 needs vib >= vth0, not vib {vib} below vth0 {vth0}")


def threshold(form, vin, vth0, gamma=0.0, vib=None):
    """The device threshold of each form when the input stands at vin."""
    if form == 10:
        return vth0
    if form == 15:
        return vth0 - gamma * vin
    return vth0 - gamma * max(0.0, vin - vib)


def crossing(form, vdd, T, vth0, beta, cl, gamma=0.0, vib=None):
    """t0 + tn of equations 9, 14 and 21, or None where limit 24 fails.

    Equation 21 is taken as derived again: the paper's equation 20 drops the lower
    limit of its integral, so it does not start from Vb at tb unless vib = vth0. The
    root then exists for every vib, and limit 24 is exactly the condition that the
    output is still above vdd/2 when the input reaches vib.
    """
    s2 = 2 * cl / (beta * T)
    g = 1 + gamma
    if form == 10:
        return T / vdd * (vth0 + vdd * math.sqrt(s2))
    if form == 15:
        return T / (g * vdd) * (vth0 + vdd * math.sqrt(s2 * g))
    lead = vib - vth0
    if lead > vdd * math.sqrt(s2):
        return None
    return T / (g * vdd) * (vth0 + gamma * vib + math.sqrt(g * (s2 * vdd**2 - lead**2) + lead**2))


def printed_22(vdd, T, vth0, beta, cl, gamma, vib):
    """Equation 22 as printed, for comparison only; None where its root is negative."""
    s2 = 2 * cl / (beta * T)
    g = 1 + gamma
    argument = s2 - (vib - vth0) ** 2 / vdd**2
    if argument < 0:
        return None
    return (2 * (vth0 + gamma * vib) - g * vdd) * T / (2 * g * vdd) + T * math.sqrt(argument / g)


def bound_26(vdd, T, beta, cl, gamma, printed=False):
    """Lowest vth0 that keeps the delay positive with vib at the limit 24 bound.

    With vib at the bound the crossing falls at tb, so the delay is positive where
    vib >= vdd/2. The paper's equation 26 follows from the printed equation 22 instead.
    """
    root = math.sqrt(2 * cl / (beta * T))
    if printed:
        return vdd * (0.5 - gamma / (1 + gamma) * root)
    return vdd * (0.5 - root)


def overdrive(form, vdd, T, vth0, beta, cl, gamma=0.0, vib=None):
    """Vin - Vth at the 50 % point of the form's own equation, or None without one."""
    end = crossing(form, vdd, T, vth0, beta, cl, gamma, vib)
    if end is None:
        return None
    vin = vdd * end / T
    return vin - threshold(form, vin, vth0, gamma, vib)


def tphl(form, vdd, T, vth0, beta, cl, gamma=0.0, vib=None):
    """Fall delay of equation 10, 15 or 22 for a ramp of 0 to 100 % time T."""
    _check(form, vdd, T, vth0, beta, cl, gamma, vib)
    flags = set()

    # evaluate the form
    end = crossing(form, vdd, T, vth0, beta, cl, gamma, vib)
    raw = None if end is None else end - T / 2

    # apply limits 24 and 26 to form 22 only
    if form == 22:
        if end is None:
            flags.add("limit 24")
        if vth0 < bound_26(vdd, T, beta, cl, gamma):
            flags.add("limit 26")
    if raw is not None and raw < 0:
        flags.add("limit 25")

    # test the regime at the output's 50 % point
    if end is not None:
        if end > T:
            flags.add("not slow")
        if vdd / 2 < overdrive(form, vdd, T, vth0, beta, cl, gamma, vib):
            flags.add("not saturated")

    value = None if flags & NO_VALUE else raw
    return Estimate(value, frozenset(flags), raw)
