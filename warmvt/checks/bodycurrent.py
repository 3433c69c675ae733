"""Body currents of the written libraries, and the forward-bias gate"""

import sys
from pathlib import Path

from warmvt import corners as corner_table
from warmvt import files, kit, options, pending
from warmvt.cells import body, nominal
from warmvt.report import provenance

REPORT = Path("reports/body_current.md")
COMMAND = "python -m warmvt bodycurrent"


class BodyCurrentError(ValueError):
    pass


def read_record(path):
    """(cell, body currents) of one record; a record without them fails."""
    data = files.read_json(path, BodyCurrentError)
    found = data.get("body_current")
    if not isinstance(found, dict) or not found.get("static") or not found.get("switching"):
        raise BodyCurrentError(f"{path}: no body currents (characterise the cell again)")
    return data["cell"], found


def records(folder):
    """Every record of every written library of the folder, by corner, in the library's cell order."""
    from warmvt.liberty import read
    result = {}
    for library in pending.libraries(folder):
        corner = corner_table.by_name(library.stem)
        paths = [nominal.record_folder(library) / f"{cell}.json" for cell in read.written_arcs(library)]
        if not paths:
            raise BodyCurrentError(f"{library}: no cell")
        result[corner] = [read_record(path) for path in paths]
    if not result:
        raise BodyCurrentError(f"{folder}: no library")
    return result


def _amps(value):
    return f"{value:.3g}"


def _bias(corner):
    if corner.forward_bias:
        return f"forward, fbbp {corner.fbbp:g} V, fbbn {corner.fbbn:g} V"
    if body.biased(corner):
        return f"reverse, fbbp {corner.fbbp:g} V, fbbn {corner.fbbn:g} V"
    return "none"


def corner_rows(corner, cells):
    """Per pin: the cell and figure of the largest static and switching current, with its zero-bias value."""
    rows = []
    for pin in body.PINS:
        found = {cell: body.summary(figures)[pin] for cell, figures in cells}
        static_cell = max(found, key=lambda cell: abs(found[cell]["static_a"]))
        peak_cell = max(found, key=lambda cell: abs(found[cell]["switching_a"]))
        static, peak = found[static_cell], found[peak_cell]
        if body.biased(corner):
            zero_static, zero_peak = _amps(static["zero_static_a"]), _amps(peak["zero_switching_a"])
        else:
            zero_static = zero_peak = "no bias"
        rows.append(
            f"| {corner.name} | {pin} | {_amps(static['static_a'])} | {zero_static} | "
            f"{kit.short_name(static_cell)}, {static['static_state']} | {_amps(peak['switching_a'])} | "
            f"{zero_peak} | {kit.short_name(peak_cell)}, {peak['switching_arc']} |")
    return rows


def report_text(found, verdicts):
    text = ["", "# Body current", "",
            "Currents of VPB and VNB of every cell of the CI libraries, from the records that "
            "`characterise` wrote. The static figures are op points in every input state. The switching "
            "figures are the peaks of one transient per arc and input edge, at the grid point nearest the "
            "middle of the index, run to the energy tail. A corner with bias is run again at the same supply "
            "and temperature with VPB at vdd and VNB at 0 V. Currents keep ngspice's sign, positive into the "
            "bias source. A static current of a few fA carries the simulator's roundoff, 0.3 % for VPB of "
            "clkinv_8 with A low at coldstart against the exact figure of the body-current hand check "
            "(reports/body_hand_check.md). "
            "Each row gives the cell with the largest magnitude at its corner and, beside it, that "
            "cell's largest figure at zero bias, which the gate compares it with.",
            "",
            "At forward bias a cell is refused when a pin's static current reaches "
            f"{body.TURN_ON_RATIO:g} times its value at zero bias, when a switching peak reaches "
            f"{body.TURN_ON_RATIO:g} times the same arc's peak at zero bias, or when the static current reaches "
            f"{100 * body.SUPPLY_SHARE:g} % of an arc's average supply current while switching. The switching "
            "peaks are displacement current through the gate and junction capacitances and are as large at "
            "zero bias, so they are held to their zero-bias value only. Reverse bias is reported and never "
            "refused.",
            "",
            "| corner | pin | static (A) | at zero bias (A) | cell, state | switching peak (A) | at zero bias (A) "
            "| cell, arc |",
            "|---|---|---|---|---|---|---|---|"]
    for corner, cells in found.items():
        text += corner_rows(corner, cells)
    text += ["", "The largest switching peak over its own arc's average supply current (disable arcs, whose "
             "output the pull moves, left out), and the least factor by which a forward-biased corner stays "
             "under a limit of the gate:", "",
             "| corner | bias | peak over supply | at zero bias | least margin to a limit | verdict |",
             "|---|---|---|---|---|---|"]
    for corner, (margin, verdict) in verdicts.items():
        cells = found[corner]
        zero = f"{100 * peak_share(cells, 'zero_a'):.0f} %" if body.biased(corner) else "no bias"
        text.append(f"| {corner.name} | {_bias(corner)} | {100 * peak_share(cells, 'bias_a'):.0f} % | {zero} | "
                    f"{margin} | {verdict} |")
    return "\n".join(text)


def peak_share(cells, part):
    """The largest switching peak of either pin over its own arc's average supply current.

    A disable arc is left out, since its pull and not the cell moves the output.
    """
    return max(abs(row[part][pin]) / row[part]["supply_a"] for _, figures in cells
               for row in figures["switching"] if row["timing_type"] != "three_state_disable"
               for pin in body.PINS)


def margin(cells):
    """The smallest factor by which any figure of a forward-biased corner stays under its limit."""
    least = None
    for cell, figures in cells:
        for pin in body.PINS:
            static = max(abs(row["bias_a"][pin]) for row in figures["static"])
            zero_static = max(abs(row["zero_a"][pin]) for row in figures["static"])
            factors = [(body.TURN_ON_RATIO * zero_static / static, f"{kit.short_name(cell)} {pin} static "
                        "against zero bias")]
            for row in figures["switching"]:
                factors.append((body.TURN_ON_RATIO * abs(row["zero_a"][pin]) / abs(row["bias_a"][pin]),
                                f"{kit.short_name(cell)} {pin} peak of {body.arc_name(row)} against zero bias"))
                factors.append((body.SUPPLY_SHARE * row["bias_a"]["supply_a"] / static,
                                f"{kit.short_name(cell)} {pin} static against the supply of {body.arc_name(row)}"))
            best = min(factors)
            if least is None or best < least:
                least = best
    return least


def main(argv=None):
    parser = options.Parser(prog="warmvt bodycurrent",
                            description="Body currents of the written libraries, and the forward-bias gate.")
    parser.add_argument("--out", default="build/lib/ci", help="library folder (default %(default)s)")
    args = parser.parse_args(argv)

    found = records(args.out)
    verdicts, refusals = {}, []
    for corner, cells in found.items():
        refused = [message for cell, figures in cells for message in body.judge(cell, corner, figures)]
        refusals += refused
        if not corner.forward_bias:
            verdicts[corner] = ("", "reported, reverse bias" if body.biased(corner) else "reported, no bias")
            continue
        factor, where = margin(cells)
        verdicts[corner] = (f"{factor:.3g} ({where})", "refused" if refused else "pass")
        print(f"bodycurrent: {corner.name}: least margin {factor:.3g}, {where}")
    for message in refusals:
        print(f"  {message}")
    written = provenance.write(provenance.destination(REPORT, not refusals), COMMAND, report_text(found, verdicts))
    print(f"bodycurrent: {len(found)} corners, {len(refusals)} refusals, report "
          f"{'written' if written else 'unchanged'}")
    if refusals:
        raise BodyCurrentError(f"forward-bias gate refused {len(refusals)} figures: {refusals[0]}")
    return 0
