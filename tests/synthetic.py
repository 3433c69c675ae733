"""Synthetic Monte Carlo records"""

import math

from warmvt.cells import distribution
from warmvt.liberty import ocv


def log_sigma(figure, edge, i, j):
    """A spread that differs at every point, edge and figure."""
    return 0.3 + 0.04 * i + 0.013 * j + (0.05 if edge == "fall" else 0.0) + (0.02 if figure == "transition" else 0.0)


def fitted(nominal, shift, spread, count):
    """A lognormal of ln(figure + shift) whose median lies 2 % of the spread above the nominal."""
    mu = math.log(nominal + shift) + 0.02 * spread
    return {"nominal": nominal, "sample_mean": nominal,
            **distribution.from_parameters(mu, spread, shift, count).as_dict()}


def montecarlo(record, samples=50, base_seed=1, spread=log_sigma, failed=()):
    """A Monte Carlo record of every sampled arc of a nominal record, from closed forms.

    failed names (pin, out_edge, i, j) points that get no statistic.
    """
    slews = record["index"]["slew_s"]
    loads = record["index"]["load_f"]
    points = []
    for arc in record["arcs"]:
        if arc.get("when") or arc["timing_type"] == "three_state_disable":
            continue
        for edge in ("rise", "fall"):
            if arc.get(f"cell_{edge}_s") is None:
                continue
            for i in ocv.ocv_indices(len(slews)):
                for j in ocv.ocv_indices(len(loads)):
                    entry = {"pin": arc["related_pin"], "timing_type": arc["timing_type"], "out_edge": edge,
                             "i": i, "j": j, "slew": slews[i], "load": loads[j]}
                    if (arc["related_pin"], edge, i, j) in failed:
                        entry["failed"] = {"seeds": [base_seed], "log_sigma": None, "error": "synthetic"}
                    else:
                        shift = slews[i] / 2
                        entry["delay"] = fitted(arc[f"cell_{edge}_s"][i][j], shift,
                                                spread("delay", edge, i, j), samples)
                        entry["transition"] = fitted(arc[f"{edge}_transition_s"][i][j], 0.0,
                                                     spread("transition", edge, i, j), samples)
                    points.append(entry)
    return {"format": ocv.FORMAT, "cell": record["cell"], "corner": record["corner"]["name"],
            "samples": samples, "base_seed": base_seed, "seeds": [base_seed, base_seed + samples - 1],
            "quantile": 3.0, "points": points}
