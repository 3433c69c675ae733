"""Cell functions and the arcs they imply"""

import itertools
import re
from dataclasses import dataclass

from warmvt import kit

# logic of each cell in Liberty syntax; ebufn_4 drives Z from A while TE_B is low
CELLS = {
    "clkinv_8": {"inputs": ["A"], "output": "Y", "function": "!A"},
    "buf_1": {"inputs": ["A"], "output": "X", "function": "A"},
    "nand3_2": {"inputs": ["A", "B", "C"], "output": "Y", "function": "!(A&B&C)"},
    "a22oi_1": {"inputs": ["A1", "A2", "B1", "B2"], "output": "Y",
                "function": "!((A1&A2)|(B1&B2))"},
    "mux2i_1": {"inputs": ["A0", "A1", "S"], "output": "Y", "function": "!((A0&!S)|(A1&S))"},
    "ebufn_4": {"inputs": ["A", "TE_B"], "output": "Z", "function": "A", "three_state": "TE_B"},
}

SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")


class FunctionError(ValueError):
    pass


@dataclass(frozen=True)
class Arc:
    related_pin: str
    pin: str
    timing_sense: str          # positive_unate, negative_unate or non_unate
    timing_type: str           # combinational, three_state_enable, three_state_disable
    side_states: tuple         # each a tuple of (pin, level) pairs that sensitise the arc

    def when(self, side):
        return state_string(dict(side))


def input_edge(arc):
    """The input edge of a three-state arc: the one that enables or disables the driver."""
    enabling_fall = arc.timing_sense == "negative_unate"
    if arc.timing_type == "three_state_enable":
        return "fall" if enabling_fall else "rise"
    if arc.timing_type == "three_state_disable":
        return "rise" if arc.timing_sense == "positive_unate" else "fall"
    raise FunctionError(f"{arc.related_pin}: a {arc.timing_type} arc switches on both edges")


def spec(cell):
    name = kit.short_name(cell)
    if name not in CELLS:
        raise FunctionError(f"{cell}: no function known")
    return CELLS[name]


def evaluate(expression, levels):
    """Evaluate a Liberty boolean expression for a dict of 0/1 levels."""
    tokens = re.findall(r"[A-Za-z_][A-Za-z0-9_]*|[!&|^()'*+ ]", expression)
    if "".join(tokens).replace(" ", "") != expression.replace(" ", ""):
        raise FunctionError(f"cannot parse {expression!r}")
    python = []
    for token in tokens:
        if token == "!":
            python.append(" not ")
        elif token in ("&", "*"):
            python.append(" and ")
        elif token in ("|", "+"):
            python.append(" or ")
        elif token == "^":
            python.append(" != ")
        elif token in "() ":
            python.append(token)
        else:
            if token not in levels:
                raise FunctionError(f"{expression!r}: no level for {token}")
            python.append(f" bool({int(levels[token])}) ")
    return int(bool(eval("".join(python), {"__builtins__": {}}, {"bool": bool})))


def state_string(levels):
    return "&".join(pin if level else f"!{pin}" for pin, level in levels.items())


def input_states(cell):
    pins = spec(cell)["inputs"]
    for values in itertools.product((0, 1), repeat=len(pins)):
        yield dict(zip(pins, values))


def output_level(cell, levels):
    """0, 1 or None for a disabled three-state output."""
    info = spec(cell)
    enable = info.get("three_state")
    if enable and levels[enable]:
        return None
    return evaluate(info["function"], levels)


def arcs(cell):
    """Arcs derived from the function, with every sensitising side state."""
    info = spec(cell)
    output = info["output"]
    enable = info.get("three_state")
    result = []
    for pin in info["inputs"]:
        others = [other for other in info["inputs"] if other != pin]
        if pin == enable:
            # an enable pin that turns the driver off when high enables on its fall
            off_high = evaluate(enable, {pin: 1, **{other: 0 for other in others}})
            sides = tuple(tuple(zip(others, values))
                          for values in itertools.product((0, 1), repeat=len(others)))
            result.append(Arc(pin, output, "negative_unate" if off_high else "positive_unate",
                              "three_state_enable", sides))
            result.append(Arc(pin, output, "positive_unate" if off_high else "negative_unate",
                              "three_state_disable", sides))
            continue
        senses = set()
        sides = []
        for values in itertools.product((0, 1), repeat=len(others)):
            side = dict(zip(others, values))
            if enable and side.get(enable):
                continue
            low = output_level(cell, {**side, pin: 0})
            high = output_level(cell, {**side, pin: 1})
            if low is None or low == high:
                continue
            senses.add("positive_unate" if high > low else "negative_unate")
            sides.append(tuple(side.items()))
        if not sides:
            continue
        sense = senses.pop() if len(senses) == 1 else "non_unate"
        result.append(Arc(pin, output, sense, "combinational", tuple(sides)))
    return result
