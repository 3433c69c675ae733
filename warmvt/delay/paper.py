"""Paper delay report"""

import math

from warmvt.delay import closed_form, ramp_ode
from warmvt.report import provenance

TITLE = "The Approximate Delay Equations of DTMOS Circuits, in the Case of Slow Input"
SET = {"T": 0.5e-9, "vth0": 0.2, "beta": 1e-3, "cl": 50e-15, "gamma": 0.3, "vib": 0.2}
REPORT = "reports/paper.md"
SUPPLIES = tuple(round(0.30 + 0.05 * step, 2) for step in range(9))
FORMS = closed_form.FORMS
NS = 1e9


def number(value, scale=NS):
    return "no value" if value is None else f"{value * scale:.4g}"


def flags(estimate):
    return ", ".join(sorted(estimate.flags)) or "none"


def misprints(vdd=0.5):
    """Table 1's rows as printed against the text, in ns at vdd."""
    T, vth0, g = SET["T"], SET["vth0"], 1 + SET["gamma"]
    s2 = 2 * SET["cl"] / (SET["beta"] * T)
    plain = closed_form.tphl(10, vdd, **SET).raw
    level = closed_form.tphl(22, vdd, **SET).raw
    last = (2 * vth0 - vdd) * T / (2 * vdd) + T * math.sqrt(s2 / g)
    misprinted = 2 * (vth0 - vdd) * T / (2 * vdd) + T * math.sqrt(s2 / g)

    # read the CMOS row's bare root as nanoseconds
    bare = (2 * vth0 - vdd) * T / (2 * vdd) * NS + math.sqrt(s2)
    return [
        ("CMOS row", "no factor T before the root", "equation 10", f"{bare:.4g}", number(plain)),
        ("LSDTMOS row", "Vth where Vib belongs", "equation 22", number(level), number(level)),
        ("last row", "2(Vth0 - VDD) for (2 Vth0 - VDD)", "equation 23", number(misprinted), number(last)),
        ("section 5(2)", "t_a for t_n", "interval tn < t < tb", "no value", "no value"),
    ]


def span(values):
    low, high = number(min(values)), number(max(values))
    return low if low == high else f"{low} to {high}"


def table(head, rows):
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    return lines + ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]


def body():
    estimates = {vdd: {form: closed_form.tphl(form, vdd, **SET) for form in FORMS} for vdd in SUPPLIES}
    odes = {vdd: {form: ramp_ode.tphl(form, vdd, **SET) for form in FORMS} for vdd in SUPPLIES}
    s2 = 2 * SET["cl"] / (SET["beta"] * SET["T"])

    # compare every valid point with the integration
    worst = max(abs(odes[vdd][form].tphl / estimate.value - 1)
                for vdd in SUPPLIES for form, estimate in estimates[vdd].items() if estimate.valid)

    # mark the integration's regime
    def marked(crossing):
        notes = [note for note, held in (("triode", crossing.left_saturation),
                                         ("after ramp", crossing.ramp_ended)) if held]
        return number(crossing.tphl) + (f" ({', '.join(notes)})" if notes else "")

    # size the level-shifted misprint of equation 20
    lead = []
    for vib in (0.25, 0.3):
        values = dict(SET, cl=40e-15, vib=vib)
        estimate = closed_form.tphl(22, 0.5, **values)
        lead.append((f"{vib:.2f}", number(closed_form.printed_22(0.5, **values)), number(estimate.raw),
                     flags(estimate), number(ramp_ode.tphl(22, 0.5, **values).tphl)))

    # difference the forms as section 6 does
    def gaps(gamma):
        values = dict(SET, gamma=gamma)
        plain = [closed_form.tphl(10, vdd, **values).raw for vdd in SUPPLIES]
        body_driven = [a - closed_form.tphl(15, vdd, **values).raw for a, vdd in zip(plain, SUPPLIES)]
        shifted = [a - closed_form.tphl(22, vdd, **values).raw for a, vdd in zip(plain, SUPPLIES)]
        return body_driven, shifted

    body_driven, shifted = gaps(SET["gamma"])
    readings = [(f"{gamma:.1f}", span(a), span(b)) for gamma in (0.3, 0.5, 1.0) for a, b in [gaps(gamma)]]
    drive = {form: closed_form.overdrive(form, 0.5, **SET) for form in FORMS}
    r7 = closed_form.overdrive(10, 0.5, **dict(SET, cl=70e-15))
    body_gap = odes[0.5][15].tphl / estimates[0.5][15].raw - 1
    arguments = {name: SET[name] for name in ("T", "beta", "cl", "gamma")}
    bound_new = closed_form.bound_26(0.5, **arguments)
    bound_old = closed_form.bound_26(0.5, **arguments, printed=True)

    text = [
        "", "# Delay equations of DTMOS circuits", "",
        f'warmvt computes the fall delay of a DTMOS inverter with the equations of "{TITLE}" '
        "(Tamaru and Ikeda). An NMOS discharges CL from VDD while its gate follows a ramp of 0 to 100 % time T, "
        "and its drain current is the alpha-power law at alpha 1, Id = (beta/2)(Vgs - Vth), with Vth = Vth0 - gamma Vbs "
        "(equations 1 and 3). Equation 10 (section 3) is the plain device with its body at the source, equation 15 "
        "(section 4) the body-driven device, and equation 22 (section 5) the level-shifted device, whose body follows "
        "the input once it passes Vib. You call them as `warmvt.delay.closed_form.tphl(form, vdd, T, vth0, beta, cl, "
        "gamma, vib)`. warmvt.delay.ramp_ode integrates the same drain model for any alpha, with a triode branch below "
        "Vdsat = Vgs - Vth, and keeps the input at VDD once the ramp ends.", "",
        "A point carries flags, and its number is a valid estimate only when it has none.", "",
        *table(("flag", "condition", "forms", "number"), [
            ("limit 24", "Vib > VDD sqrt(2 CL/(beta T)) + Vth0, so the output reaches VDD/2 before Vin reaches Vib",
             "22", "none"),
            ("limit 25", "the delay is negative", "all", "kept"),
            ("limit 26", "Vth0 < VDD (1/2 - sqrt(2 CL/(beta T))), derived again below", "22", "kept"),
            ("not slow", "the output reaches VDD/2 after the ramp ends, t0 + tn > T", "all", "none"),
            ("not saturated", "VDD/2 < Vin(t0 + tn) - Vth(t0 + tn), with the form's own Vth", "all", "none"),
        ]), "",
        "Limits 24 and 26 are stated for equation 22 in section 5, so they are tested on that form only. "
        "Form 22 rejects Vib below Vth0, because its derivation has the device on before the body moves.", "",
        "## The paper's set", "",
        f"The set of section 6 is T 0.5 ns, Vth0 0.2 V, beta 1 mA/V, CL 50 fF, Vib 0.2 V and gamma 0.3. "
        "With Id = (beta/2)(Vgs - Vth) at alpha 1, beta must be in A/V, so that 2 CL/(beta T) is a pure number "
        f"({s2:.4g} for this set). The parameter table of the paper prints beta in mA/V^2, which is the unit of the "
        "square law and is taken here as 1 mA/V.", "",
        "Each column holds the equation's own number in ns, and the flags beside it.", "",
        *table(("VDD (V)", "(10)", "flags", "(15)", "flags", "(22)", "flags"),
               [(f"{vdd:.2f}", *[cell for form in FORMS for cell in (number(estimates[vdd][form].raw),
                                                                      flags(estimates[vdd][form]))])
                for vdd in SUPPLIES]), "",
        "The ramp integration at alpha 1 gives these delays in ns. Triode means that the device left saturation "
        "before the output reached VDD/2, and after ramp that the input had already stopped at VDD.", "",
        *table(("VDD (V)", "plain", "body-driven", "level-shifted"),
               [(f"{vdd:.2f}", *[marked(odes[vdd][form]) for form in FORMS]) for vdd in SUPPLIES]), "",
        "Where a closed-form point is valid, it differs from the integration by "
        + ("less than 1e-9" if worst < 1e-9 else f"{worst:.2g}") + " of its value.", "",
        "## Saturation at the set", "",
        f"At the 50 % point the overdrive Vin - Vth of equation 10 is VDD sqrt(2 CL/(beta T)), {drive[10]:.4g} V at "
        f"0.5 V, which is below VDD/2, so the plain device is saturated at every supply of the set. For equation 15 it is "
        f"VDD sqrt((1 + gamma) 2 CL/(beta T)), {drive[15]:.4g} V at 0.5 V, and equation 22 with Vib = Vth0 gives "
        f"{drive[22]:.4g} V. Both exceed VDD/2 at every supply, so every body-driven and level-shifted point of the "
        "paper's own set is flagged not saturated. The integration follows the device into triode, and at 0.5 V its "
        f"body-driven delay differs from equation 15 by {body_gap:.2g} of its value. With CL 70 fF "
        f"at 0.5 V the plain overdrive is {r7:.4g} V, so that point is not saturated either.", "",
        "## Misprints in Table 1", "",
        "The printed rows of Table 1 differ from the equations of the text. The values are at VDD 0.5 V, in ns, with "
        "the CMOS row's bare root added as if it were in ns. Vib = Vth0 in the set, so the LSDTMOS row with Vth read "
        "as Vth0 gives the same value there. The condition of the last row also writes Vth for Vib.", "",
        *table(("where", "printed", "text", "printed value", "text value"), misprints()), "",
        "## Derivation notes", "",
        "Equation 25 squares both sides of tphl >= 0 and so holds only where the first term of equation 22 is negative. "
        "Where that term is positive the delay is positive whatever the inequality says. warmvt therefore sets limit 25 "
        "when the delay itself is negative, and keeps the number.", "",
        "Equation 20 integrates equation 19 from tb but drops the overdrive Vib - Vth0 that the device already has at "
        "tb, so the output does not start from Vb. Kept, it adds (Vib - Vth0)^2 inside the root of equation 21, which "
        "then reads (1 + gamma)(2 CL VDD^2/(beta T) - (Vib - Vth0)^2) + (Vib - Vth0)^2. Both agree where Vib = Vth0, as "
        "in the paper's set. warmvt evaluates equation 22 as derived again, and limit 24 then states exactly that the "
        "output is still above VDD/2 when Vin reaches Vib. These delays are at VDD 0.5 V and CL 40 fF in ns.",
        "",
        *table(("Vib (V)", "equation 22 as printed", "derived again", "flags", "integration"), lead), "",
        "Equation 26 follows from the printed equation 22 with Vib at the bound of limit 24, where the root is zero. "
        "Derived again, the 50 % point then falls exactly at tb, so the delay is positive where Vib >= VDD/2, which gives "
        "Vth0 >= VDD (1/2 - sqrt(2 CL/(beta T))) in place of the printed VDD (1/2 - gamma/(1 + gamma) "
        f"sqrt(2 CL/(beta T))). At the set and 0.5 V the two bounds are {bound_new:.4g} V and {bound_old:.4g} V.", "",
        "## Differences between the forms", "",
        "Section 6 states that the DTMOS delay is about 0.14 to 0.17 ns below the CMOS delay, more at lower VDD, and "
        "that LSDTMOS is about 0.04 ns below CMOS. The equations at the set give smaller differences, in ns.", "",
        *table(("VDD (V)", "(10) - (15)", "(10) - (22)"),
               [(f"{vdd:.2f}", number(a), number(b)) for vdd, a, b in zip(SUPPLIES, body_driven, shifted)]), "",
        "The body-driven difference falls with VDD as stated, but is about half the stated figure. With Vib = Vth0 the "
        "level-shifted difference is T sqrt(2 CL/(beta T)) (1 - 1/sqrt(1 + gamma)) at every VDD. The next table "
        "gives the differences at two other values of gamma with the rest of the set unchanged. Neither gives both "
        "stated figures.", "",
        *table(("gamma", "(10) - (15) (ns)", "(10) - (22) (ns)"), readings), "",
        "## The paper's SPICE comparison", "",
        "The paper simulated the CMOS and DTMOS circuits with BSIM3v3 (level 8) at VDD 0.5 V and the set above "
        "(section 6). It reads DTMOS as about 0.15 ns faster than CMOS from the waveforms. Its equations differ from its "
        "simulation by 0.05 ns at 0.7 V and 0.028 ns at 0.5 V, and by more again below 0.4 V. These are the paper's "
        "own figures and warmvt has not rerun that simulation.",
    ]
    return "\n".join(text) + "\n"


def write(path=REPORT, command="python -m warmvt paper"):
    return provenance.write(path, command, body())
