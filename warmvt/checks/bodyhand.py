"""Body-current hand check"""

import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from warmvt import corners as corner_table
from warmvt import kit, runner
from warmvt.cells import arc, extract, function, probe
from warmvt.report import provenance
from warmvt.spice import cache, deck, models

CELL = "clkinv_8"
CORNER = "coldstart"
LEVELS = {"A": 0}
BODIES = ("VPB", "VNB")
TOLERANCE = 1e-4               # simulated over hand sum, either way
REPORT = Path("reports/body_hand_check.md")
COMMAND = "python -m warmvt bodyhand"

# BSIM4's own constants in ngspice (b4temp.c, b4ld.c), so that both sides round alike
THERMAL_VOLTAGE_PER_KELVIN = 8.617087e-5
ZERO_CELSIUS = 273.15
MIN_EXP = 1.713908431e-15
EXP_THRESHOLD = 34.0

# every ngspice binning rule picks a bin within 1 nm of the device's size
BIN_SLACK = 1e-9

GEOMETRY = ("w", "l", "ad", "as", "pd", "ps")
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?", re.IGNORECASE)
SUFFIX = {None: 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15, "a": 1e-18}
ASSIGNMENT = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|'[^']*'|[^\s{}']+)")

# junction parameters and BSIM4's defaults (b4set.c); the drain's follow the source's
SOURCE = {"density": ("jss", 1e-4), "sidewall": ("jsws", 0.0), "gate_edge": ("jswgs", 0.0),
          "emission": ("njs", 1.0), "exponent": ("xtis", 3.0), "forward_limit": ("ijthsfwd", 0.1)}
DRAIN = {"density": "jsd", "sidewall": "jswd", "gate_edge": "jswgd", "emission": "njd", "exponent": "xtid",
         "forward_limit": "ijthdfwd"}

# trap-assisted tunnelling, which the hand sum leaves out, so a card must not set it
TUNNELLING = ("jtss", "jtsd", "jtssws", "jtsswd", "jtsswgs", "jtsswgd")


class BodyHandError(ValueError):
    pass


@dataclass(frozen=True)
class Transistor:
    name: str
    model: str
    nets: tuple                # in the order of the kit subcircuit's ports
    geometry: dict             # w, l, ad, as, pd, ps as written, in the kit's length unit


@dataclass(frozen=True)
class Subcircuit:
    """One of the kit's FET subcircuits: its ports, its BSIM4 device's terminals and model bins."""
    name: str
    path: Path
    ports: tuple
    drain: str
    source: str
    body: str
    polarity: int              # 1 for nmos, -1 for pmos
    fingers: float
    bins: tuple                # (model name, parameter text by name)


@dataclass(frozen=True)
class Junction:
    """Saturation-current parameters of one side of a model bin."""
    density: float             # A/m2
    sidewall: float            # A/m, isolation edge
    gate_edge: float           # A/m
    emission: float
    exponent: float
    forward_limit: float       # A


@dataclass(frozen=True)
class Parameters:
    """What the junction currents need of one model bin."""
    source: Junction
    drain: Junction
    tnom: float                # C
    perimeter_mode: int
    width_offset: float        # dwj, m
    width_terms: tuple         # wlc, wwc, wwlc, wln, wwn
    extra_width: float         # xw, m
    extra_length: float        # xl, m


def number(text, what):
    found = NUMBER.fullmatch(text.strip())
    if not found:
        raise BodyHandError(f"{what}: {text!r} is not a plain number")
    value = float(found.group(1)) * SUFFIX[found.group(2) and found.group(2).lower()]
    if not math.isfinite(value):
        raise BodyHandError(f"{what}: {text!r} is not finite")
    return value


def option(text, name, what):
    """The value of name in a line of options."""
    values = [number(value, f"{what}: {name}") for key, value in ASSIGNMENT.findall(text) if key.lower() == name]
    if len(values) != 1:
        raise BodyHandError(f"{what}: {len(values)} values of {name} in {text!r}")
    return values[0]


# netlist
def transistors(path, cell):
    """The transistors of an extracted netlist with their nets and geometry."""
    found = []
    for name, nets, params, line in extract.subcircuit_calls(path, cell):
        missing = [key for key in GEOMETRY if key not in params]
        if missing:
            raise BodyHandError(f"{path}: {name} gives no {' or '.join(missing)}, so its junctions "
                                f"cannot be summed: {line}")
        extra = sorted(set(params) - set(GEOMETRY))
        if extra:
            raise BodyHandError(f"{path}: {name} carries {', '.join(extra)}, which the hand sum does not "
                                f"follow: {line}")
        geometry = {key: number(params[key], f"{path}: {name} {key}") for key in GEOMETRY}
        if not (geometry["w"] > 0 and geometry["l"] > 0) or min(geometry.values()) < 0:
            raise BodyHandError(f"{path}: {name} has a negative size or no width or length: {line}")
        found.append(Transistor(name, nets[-1], tuple(nets[:-1]), geometry))
    return found


# kit models
def model_files(process):
    """The kit's model files that every deck includes."""
    return [kit.combined() / name.format(process=process) for name in models.FILES]


def read_models(paths, names):
    """The scale option and the named FET subcircuits of the kit's model files."""
    scales = []
    found = {}
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise BodyHandError(f"{path}: no such model file")
        lines = extract.logical_lines(path)
        index = 0
        while index < len(lines):
            line = lines[index]
            words = line.split()
            keyword = words[0].lower()
            if keyword in (".option", ".options") and "scale" in line.lower():
                scales.append(option(line, "scale", f"{path}: {line}"))
            if keyword == ".subckt" and len(words) > 1 and words[1] in names:
                end = next((later for later in range(index + 1, len(lines))
                            if lines[later].split()[0].lower() == ".ends"), None)
                if end is None:
                    raise BodyHandError(f"{path}: subcircuit {words[1]} has no .ends")
                if words[1] in found:
                    raise BodyHandError(f"{path}: subcircuit {words[1]} is defined twice")
                found[words[1]] = subcircuit(path, lines[index:end])
                index = end
            index += 1
    missing = sorted(set(names) - set(found))
    if missing:
        raise BodyHandError(f"no subcircuit {', '.join(missing)} in the kit's model files")
    if len(set(scales)) > 1:
        raise BodyHandError(f"the kit's model files set scale to {', '.join(f'{value:g}' for value in scales)}")
    return (scales[0] if scales else 1.0), found


def subcircuit(path, lines):
    """Ports, terminals, polarity and bins of one subcircuit."""
    head = ASSIGNMENT.sub("", lines[0]).split()
    name, ports = head[1], tuple(head[2:])
    defaults = {}
    devices = []
    bins = []
    for line in lines[1:]:
        keyword = line.split()[0].lower()
        params = {key.lower(): value for key, value in ASSIGNMENT.findall(line)}
        if keyword == ".param":
            defaults.update(params)
        elif keyword == ".model":
            words = ASSIGNMENT.sub("", line).split()
            if len(words) < 3:
                raise BodyHandError(f"{path}: {name}: model line with no type: {line[:80]}")
            bins.append((words[1], words[2].lower(), params))
        elif keyword[0] == "m":
            devices.append((ASSIGNMENT.sub("", line).split(), params))
    if len(devices) != 1 or len(devices[0][0]) != 6:
        raise BodyHandError(f"{path}: {name} holds {len(devices)} devices, not one BSIM4 device with four "
                            "terminals and a model")
    (device_name, drain, _, source, body, family), passed = devices[0]

    # check that the geometry passes through
    for key in GEOMETRY:
        if passed.get(key, "").replace(" ", "") != f"{{{key}}}":
            raise BodyHandError(f"{path}: {name} passes {key} to {device_name} as {passed.get(key)!r}, "
                                "which the hand sum does not follow")
    if {"m", "mult"} & set(passed):
        raise BodyHandError(f"{path}: {name} gives {device_name} a multiplier")
    fingers = 1.0
    if "nf" in passed:
        if passed["nf"].replace(" ", "") != "{nf}" or "nf" not in defaults:
            raise BodyHandError(f"{path}: {name} passes nf as {passed['nf']!r}")
        fingers = number(defaults["nf"], f"{path}: {name} nf")
    for terminal in (drain, source, body):
        if terminal not in ports:
            raise BodyHandError(f"{path}: {name}: {device_name} terminal {terminal} is not a port")

    # pick the bins of the device's model
    chosen = [(model, kind, params) for model, kind, params in bins
              if model == family or model.startswith(family + ".")]
    kinds = {kind for _, kind, _ in chosen}
    if not chosen or len(kinds) != 1 or not kinds <= {"nmos", "pmos"}:
        raise BodyHandError(f"{path}: {name}: model {family} has bins of type {sorted(kinds) or 'none'}")
    polarity = 1 if kinds == {"nmos"} else -1
    return Subcircuit(name, Path(path), ports, drain, source, body, polarity, fingers,
                      tuple((model, params) for model, _, params in chosen))


def _first(card, names, default, what):
    for name in names:
        if name in card:
            return number(card[name], f"{what} {name}")
    if default is None:
        raise BodyHandError(f"{what}: no {names[0]}")
    return default


def parameters(card, what):
    """Junction parameters of one model card, with BSIM4's defaults."""
    level = _first(card, ("level",), None, what)
    if level not in (14, 54):
        raise BodyHandError(f"{what}: level {level:g} is not BSIM4")
    for name, expected in (("diomod", 1), ("mtrlmod", 0)):
        value = _first(card, (name,), expected, what)
        if value != expected:
            raise BodyHandError(f"{what}: {name} = {value:g}; the hand sum follows {name} = {expected} only")
    for name in TUNNELLING:
        if _first(card, (name,), 0.0, what) != 0:
            raise BodyHandError(f"{what}: {name} sets trap-assisted tunnelling, which the hand sum leaves out")
    source = {field: _first(card, (key,), default, what) for field, (key, default) in SOURCE.items()}
    drain = {field: _first(card, (DRAIN[field],), source[field], what) for field in SOURCE}
    return Parameters(
        source=Junction(**source), drain=Junction(**drain), tnom=_first(card, ("tnom",), None, what),
        perimeter_mode=int(_first(card, ("permod",), 1, what)),
        width_offset=_first(card, ("dwj", "dwc", "wint"), 0.0, what),
        width_terms=(_first(card, ("wlc", "wl"), 0.0, what), _first(card, ("wwc", "ww"), 0.0, what),
                     _first(card, ("wwlc", "wwl"), 0.0, what), _first(card, ("wln",), 1.0, what),
                     _first(card, ("wwn",), 1.0, what)),
        extra_width=_first(card, ("xw",), 0.0, what), extra_length=_first(card, ("xl",), 0.0, what))


def bin_parameters(model, width, length):
    """Junction parameters of every bin that may hold a device of this size, which must agree."""
    found = {}
    for name, card in model.bins:
        limits = [_first(card, (key,), None, f"{model.path}: {name}") for key in ("lmin", "lmax", "wmin", "wmax")]
        if (limits[0] - BIN_SLACK <= length <= limits[1] + BIN_SLACK
                and limits[2] - BIN_SLACK <= width <= limits[3] + BIN_SLACK):
            found[name] = parameters(card, f"{model.path}: {name}")
    if not found:
        raise BodyHandError(f"{model.path}: no bin of {model.name} holds W {width:.4g} m L {length:.4g} m")
    first = next(iter(found))
    for name, values in found.items():
        if values != found[first]:
            raise BodyHandError(f"{model.path}: bins {first} and {name} of {model.name} both may hold W "
                                f"{width:.4g} m L {length:.4g} m and differ in their junction parameters")
    return sorted(found), found[first]


# junction currents
def band_gap(temp):
    """Silicon's band gap in eV at temp in kelvin, as BSIM4 takes it."""
    return 1.16 - 7.02e-4 * temp * temp / (temp + 1108.0)


def saturation_factor(junction, temp, tnom):
    """Saturation current density at temp over that at tnom, both in kelvin."""
    if temp == tnom:
        return 1.0
    exponent = (band_gap(tnom) / (THERMAL_VOLTAGE_PER_KELVIN * tnom)
                - band_gap(temp) / (THERMAL_VOLTAGE_PER_KELVIN * temp)
                + junction.exponent * math.log(temp / tnom))
    return math.exp(exponent / junction.emission)


def effective_width(values, width, length, fingers):
    """The junction width weffCJ of BSIM4, in m."""
    offset_length, offset_width, offset_both, length_power, width_power = values.width_terms
    new_length = length + values.extra_length
    new_width = width / fingers + values.extra_width
    along_length = new_length ** length_power
    along_width = new_width ** width_power
    shrink = values.width_offset + (offset_length / along_length + offset_width / along_width
                                    + offset_both / (along_length * along_width))
    found = new_width - 2.0 * shrink
    if not found > 0:
        raise BodyHandError(f"the junction width of W {width:.4g} m is {found:.4g} m")
    return found


def saturation_current(junction, values, area, perimeter, width, fingers, temp):
    """A junction's saturation current in A; area in m2, perimeter and width in m, temp in kelvin."""
    factor = saturation_factor(junction, temp, values.tnom + ZERO_CELSIUS)
    if perimeter > 0 and values.perimeter_mode != 0:
        perimeter -= width * fingers
    perimeter = max(perimeter, 0.0)
    area = max(area, 0.0)
    if area <= 0 and perimeter <= 0:
        return 0.0
    return (area * max(junction.density * factor, 0.0) + perimeter * max(junction.sidewall * factor, 0.0)
            + width * fingers * max(junction.gate_edge * factor, 0.0))


def diode_current(volts, saturation, junction, temp):
    """Diode current of BSIM4's diomod 1 at volts forward, in the n-channel sense (body to diffusion)."""
    if saturation <= 0:
        return 0.0
    scale = THERMAL_VOLTAGE_PER_KELVIN * temp * junction.emission
    if volts / scale < -EXP_THRESHOLD:
        return saturation * (MIN_EXP - 1.0)

    # past the forward limit the current grows on a straight line
    knee = scale * math.log(max(junction.forward_limit, 0.0) / saturation + 1.0)
    if volts <= knee:
        return saturation * (math.exp(volts / scale) - 1.0)
    at_knee = saturation * math.exp(knee / scale)
    return at_knee - saturation + at_knee / scale * (volts - knee)


@dataclass(frozen=True)
class Sum:
    """A body pin's hand sum, split into its diode and gmin parts, in A as ngspice signs the source."""
    diode: float
    gmin: float
    junctions: int

    @property
    def total(self):
        return self.diode + self.gmin


def terminals(device, kit_models):
    """The drain, source and body nets of a transistor."""
    model = kit_models[device.model]
    if len(device.nets) != len(model.ports):
        raise BodyHandError(f"{device.name}: {len(device.nets)} nets for the {len(model.ports)} ports "
                            f"of {model.name}")
    nets = dict(zip(model.ports, device.nets))
    return nets[model.drain], nets[model.source], nets[model.body]


def hand_sum(devices, kit_models, scale, temp, gmin, volts):
    """Each body pin's junction current, from the netlist's geometry and the nets' voltages.

    A junction's current runs from the body to the diffusion in BSIM4's n-channel sense,
    so a pin's source, whose current ngspice counts from the circuit into it, carries
    minus the polarity times the sum. volts maps every net to its voltage; temp is in C.
    """
    kelvin = temp + ZERO_CELSIUS
    parts = {}
    for device in devices:
        model = kit_models[device.model]
        drain, source, body = terminals(device, kit_models)
        width = device.geometry["w"] * scale
        length = device.geometry["l"] * scale
        _, values = bin_parameters(model, width, length)
        junction_width = effective_width(values, width, length, model.fingers)
        for side, net, area, perimeter in (("source", source, "as", "ps"), ("drain", drain, "ad", "pd")):
            junction = getattr(values, side)
            forward = model.polarity * (volts[body] - volts[net])
            saturation = saturation_current(junction, values, device.geometry[area] * scale ** 2,
                                            device.geometry[perimeter] * scale, junction_width,
                                            model.fingers, kelvin)
            diode, leak, count = parts.get(body, (0.0, 0.0, 0))
            parts[body] = (diode - model.polarity * diode_current(forward, saturation, junction, kelvin),
                           leak - model.polarity * gmin * forward, count + 1)
    return {body: Sum(*values) for body, values in parts.items()}


# simulation
def vector_name(cell, net):
    """The ngspice vector of a net of the cell's instance."""
    return net.lower() if net in kit.ports(cell) else f"xdut.{net}".lower()


def simulate(cell, corner, levels, nets, folder):
    """Each body pin's current and the voltages of nets, from an op point with node 0 at that pin.

    The deck is leakage's own. Node 0 is moved to each body pin in turn by shifting every
    source, which leaves each voltage difference as the deck sets it. With node 0 at VGND
    the pin's current, a few fA summed through the devices' body resistors, carries
    roundoff of the order of eps times the pin's voltage times their conductance, which
    is several percent here; with the pin at 0 V that roundoff is gone.
    """
    pins = function.spec(cell)["inputs"]
    driven, others = pins[0], pins[1:]
    side = tuple((other, levels[other]) for other in others)
    job = cache.Job(arc.deck_text(cell, corner, driven, side, folder), code=(Path(__file__), *arc.JOB_CODE))
    level = corner.vdd if levels[driven] else 0.0
    found = {}
    try:
        sources = [f"v{name}" for name in arc.supply_volts(corner)] + [f"v{other.lower()}" for other in others]
        values = {source: float(job.vector(f"@{source}[dc]")[0]) for source in sources}
        for pin in BODIES:
            reference = values[f"v{pin.lower()}"]
            for source, value in values.items():
                job.command(f"alter {source} dc = {value - reference:.17g}")
            job.command(f"alter @vin[pwl] = [ 0 {level - reference:.17g} 1 {level - reference:.17g} ]")
            job.command("op")
            figures = job.measure("body current", {"pin": pin, "nets": sorted(nets)}, lambda: {
                "current": float(job.vector(f"v{pin.lower()}#branch")[0]),
                **{net: float(job.vector(vector_name(cell, net))[0]) for net in nets}})
            job.command("destroy all")
            found[pin] = (figures["current"], {net: figures[net] + reference for net in nets})
    finally:
        job.close()
    return found


def recorded(cell, corner, levels, folder):
    """The body currents of the state as probe.leakage records them."""
    state = function.state_string(levels)
    for row in probe.leakage(cell, corner, folder):
        if row["when"] == state:
            return {pin: row["currents_a"][pin] for pin in BODIES}
    raise BodyHandError(f"{cell}: leakage records no state {state}")


# judgement
def judge(simulated, hand, tolerance=TOLERANCE):
    """Simulated over hand, and whether it lies within tolerance of 1."""
    if not (math.isfinite(simulated) and math.isfinite(hand)) or hand == 0:
        raise BodyHandError(f"simulated {simulated!r} A against a hand sum of {hand!r} A")
    ratio = simulated / hand
    return ratio, abs(ratio - 1) <= tolerance


def compare(simulated, sums, tolerance=TOLERANCE):
    """A row a body pin: pin, simulated, hand sum, diode part, gmin part, ratio, passed.

    A check whose two hand sums lie within the tolerance of each other could not see
    VPB and VNB swapped, so it fails.
    """
    missing = [pin for pin in BODIES if pin not in simulated or pin not in sums]
    if missing:
        raise BodyHandError(f"no figure for {', '.join(missing)}")
    first, second = (sums[pin].total for pin in BODIES)
    if first == 0 or abs(second / first - 1) <= tolerance or abs(first / second - 1) <= tolerance:
        raise BodyHandError(f"the hand sums of {BODIES[0]} and {BODIES[1]} ({first:.4g} and {second:.4g} A) "
                            f"lie within {tolerance:g} of each other, so a swap would pass")
    rows = []
    for pin in BODIES:
        ratio, passed = judge(simulated[pin], sums[pin].total, tolerance)
        rows.append((pin, simulated[pin], sums[pin].total, sums[pin].diode, sums[pin].gmin, ratio, passed))
    return rows


def run(cell=CELL, corner_name=CORNER, levels=LEVELS, folder=None):
    """Hand sums and simulated body currents of one cell in one input state at one corner."""
    corner = corner_table.by_name(corner_name)
    folder = folder or runner.folder()

    # read every input before the first run
    devices = transistors(deck.netlist(cell), cell)
    scale, kit_models = read_models(model_files(corner.process), {device.model for device in devices})
    gmin = option(deck.OPTIONS, "gmin", "the decks' options")
    rails = {net.upper(): volts for net, volts in arc.supply_volts(corner).items()}
    nets = [terminals(device, kit_models) for device in devices]
    signals = sorted({net for drain, source, _ in nets for net in (drain, source)} - set(rails))
    bodies = {body for _, _, body in nets}
    if bodies != set(BODIES):
        raise BodyHandError(f"{cell}: bodies on {', '.join(sorted(bodies))}, not on both {' and '.join(BODIES)}")
    used = {}
    for device in devices:
        model = kit_models[device.model]
        width, length = device.geometry["w"] * scale, device.geometry["l"] * scale
        names, values = bin_parameters(model, width, length)
        effective_width(values, width, length, model.fingers)
        used.setdefault(model.name, (set(), values))[0].update(names)

    # sum by hand at each op point's voltages
    found = simulate(cell, corner, levels, signals, folder)
    simulated, sums = {}, {}
    for pin in BODIES:
        simulated[pin], voltages = found[pin]
        sums[pin] = hand_sum(devices, kit_models, scale, corner.temp, gmin, {**rails, **voltages})[pin]
    return {"cell": kit.full_name(cell), "corner": corner, "levels": dict(levels),
            "rows": compare(simulated, sums), "recorded": recorded(cell, corner, levels, folder),
            "gmin": gmin, "scale": scale, "models": used, "devices": len(devices),
            "voltages": {pin: found[pin][1] for pin in BODIES}}


# report
def _levels(levels):
    return ", ".join(f"{pin} {'high' if level else 'low'}" for pin, level in levels.items())


def report_lines(result):
    """The hand check as markdown, for the body-current report."""
    corner = result["corner"]
    rows = result["rows"]
    kelvin = corner.temp + ZERO_CELSIUS
    signals = ", ".join(f"{net} at {volts:.7f} V" for net, volts in sorted(result["voltages"][BODIES[0]].items()))
    lines = [
        "# Body-current hand check",
        "",
        f"The body currents of {kit.short_name(result['cell'])} at {corner.name} ({corner.process}, vdd "
        f"{corner.vdd:g} V, {corner.temp:g} C, VPB {corner.vpb:g} V, VNB {corner.vnb:g} V) with "
        f"{_levels(result['levels'])} are compared with a hand sum of the junction currents of the drain and "
        f"source diodes of the extracted netlist's {result['devices']} transistors. The areas and perimeters "
        f"are the netlist's, scaled by the kit's `.option scale={result['scale']:g}`, and the diode parameters "
        "are those of the kit's model cards at the bins that may hold each device.",
        "",
        "Each junction is BSIM4's diode with diomod 1. Its saturation current comes from the area, the "
        "perimeter less the gate edge (permod 1) and the gate edge, scaled from tnom by the band gap and "
        "xtis, and it follows an exponential in njs up to the forward limit ijthsfwd. Beside it lies gmin "
        f"({result['gmin']:g} S, the decks' option). The supply and body nets are at the corner's voltages, "
        f"and the other nets at those of the op point ({signals}).",
        "",
        "The deck is the one that leakage runs, with node 0 moved to the pin whose current is taken, which "
        "leaves every voltage difference as it was. With node 0 at VGND, as leakage runs it, the few fA of a "
        "body pin flow through the devices' body resistors and are read with a roundoff of the order of the "
        "pin's voltage times the double precision epsilon times their conductance. That figure is shown and not "
        f"judged. The simulated current must lie within {100 * TOLERANCE:g} % of the hand sum.",
        "",
        "| pin | simulated (A) | hand sum (A) | diode part (A) | gmin part (A) | ratio | as leakage records it (A) "
        "| result |",
        "|---|---:|---:|---:|---:|---:|---:|---|",
    ]
    for pin, simulated, hand, diode, leak, ratio, passed in rows:
        lines.append(f"| {pin} | {simulated:.9e} | {hand:.9e} | {diode:.4e} | {leak:.6e} | {ratio:.10f} | "
                     f"{result['recorded'][pin]:.6e} | {'pass' if passed else 'fail'} |")

    # say what the figures test
    shares = {pin: 100 * abs(diode / hand) for pin, _, hand, diode, *_ in rows}
    hands = {pin: hand for pin, _, hand, *_ in rows}
    apart = 100 * min(abs(hands["VPB"] / hands["VNB"] - 1), abs(hands["VNB"] / hands["VPB"] - 1))
    above = min(shares.values()) > 100 * TOLERANCE
    lines += [
        "",
        f"The diode part is {shares['VPB']:.3f} % of the sum at VPB and {shares['VNB']:.3f} % at VNB, so the body "
        f"current at this point is almost all gmin. That share is {'more' if above else 'less'} than the "
        f"tolerance, so a diode part doubled or left out {'fails' if above else 'passes'} the check. A factor of 2 "
        f"on either pin fails it, and so does a swap of VPB and VNB, whose hand sums lie {apart:.1f} % apart.",
        "",
        "| model | bins | jss (A/m2) | jsws (A/m) | jswgs (A/m) | njs | xtis | ijthsfwd (A) | tnom (C) "
        f"| saturation factor at {corner.temp:g} C |",
        "|---|---|---:|---:|---:|---:|---:|---:|---:|---:|",
    ]
    for name, (bins, values) in sorted(result["models"].items()):
        junction = values.source
        factor = saturation_factor(junction, kelvin, values.tnom + ZERO_CELSIUS)
        lines.append(f"| {name.removeprefix('sky130_fd_pr__')} | {', '.join(sorted(bins))} | "
                     f"{junction.density:g} | {junction.sidewall:g} | {junction.gate_edge:g} | "
                     f"{junction.emission:g} | {junction.exponent:g} | {junction.forward_limit:g} | "
                     f"{values.tnom:g} | {factor:.4e} |")
    return lines


def main(argv=None):
    print(f"bodyhand: {CELL} at {CORNER} with {_levels(LEVELS)}", file=sys.stderr, flush=True)
    result = run()
    failed = [row[0] for row in result["rows"] if not row[-1]]
    for pin, simulated, hand, diode, leak, ratio, passed in result["rows"]:
        print(f"bodyhand: {pin}: simulated {simulated:.6e} A, hand sum {hand:.6e} A (diode {diode:.3e}, gmin "
              f"{leak:.6e}), ratio {ratio:.7f}, as leakage records it {result['recorded'][pin]:.6e} A: "
              f"{'FAIL' if not passed else 'pass'}")
    target = provenance.destination(REPORT, not failed)
    provenance.write(target, COMMAND, "\n".join(report_lines(result)))
    print(f"bodyhand: wrote {target}", file=sys.stderr)
    if failed:
        print(f"body-current hand check failed at {', '.join(failed)}")
        return 1
    print(f"body-current hand check passed within {100 * TOLERANCE:g} %")
    return 0
