"""Errors against the kit's tables"""

import json
import shutil
from pathlib import Path

import pytest

from warmvt import __main__ as cli
from warmvt.report import kit

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "kit" / "errors.csv"
BUF = "sky130_fd_sc_hd__buf_1"
INV = "sky130_fd_sc_hd__clkinv_8"

# hand figures of errors.csv, in percent: median |error|, 90th percentile of |error|, worst
HAND = {
    (BUF, "cell_rise"): (3.0, 6.8, -8.0),          # +2 -3 +1 -8 +5
    (BUF, "fall_transition"): (5.0, 9.0, 10.0),    # +10 -5 -1
    (INV, "cell_fall"): (2.5, 4.0, 4.0),           # +4 -4 +1 -0.5, a tie that goes to +4
}
CORNER_MEDIAN = 3.5


def _reordered(tmp_path, order):
    header, *lines = CASE.read_text().splitlines()
    path = tmp_path / f"{order}.csv"
    lines = lines[::-1] if order == "reversed" else lines[1::2] + lines[0::2]
    path.write_text("\n".join([header] + lines) + "\n")
    return path


@pytest.mark.parametrize("order", ["as written", "reversed", "interleaved"])
def test_statistics_against_hand_figures_in_any_order(tmp_path, order):
    path = CASE if order == "as written" else _reordered(tmp_path, order)
    summary = kit.summarise(kit.read(path))
    for key, (median, p90, worst) in HAND.items():
        found = summary["tables"][key]
        print(f"{order}: {key[0]} {key[1]}: median {found['median']:.4f}, p90 {found['p90']:.4f}, "
              f"worst {found['worst']:+.4f}")
        assert found["median"] == pytest.approx(median, abs=1e-9)
        assert found["p90"] == pytest.approx(p90, abs=1e-9)
        assert found["worst"] == pytest.approx(worst, abs=1e-9)
    assert summary["cells"][BUF]["worst"] == pytest.approx(10.0)
    assert summary["cells"][BUF]["median"] == pytest.approx(4.0)
    assert summary["corner"]["median"] == pytest.approx(CORNER_MEDIAN)
    assert summary["corner"]["entries"] == 12


def test_constraints_stay_out_of_the_corner_median(tmp_path):
    path = tmp_path / "constraints.csv"
    path.write_text(CASE.read_text() + "sky130_fd_sc_hd__buf_1,A-X,setup_rising,rise_constraint,0 0,150,100\n")
    summary = kit.summarise(kit.read(path))
    print(f"rise_constraint: {summary['tables'][(BUF, 'rise_constraint')]}")
    assert summary["tables"][(BUF, "rise_constraint")]["worst"] == pytest.approx(50.0)
    assert summary["corner"]["median"] == pytest.approx(CORNER_MEDIAN)
    assert summary["cells"][BUF]["entries"] == 8


def test_histogram_median_against_hand_figure(tmp_path):
    pictures = kit.draw(kit.read(CASE), "tt_025C_1v80", tmp_path)
    path, median = pictures[BUF]
    # |error| of buf_1: 1 1 2 3 5 5 8 10, so the median is (3 + 5) / 2
    print(f"buf_1 histogram: median {median:.4f} % in {path}")
    assert median == pytest.approx(4.0)
    assert pictures[INV][1] == pytest.approx(2.5)
    assert path == tmp_path / "tt_025C_1v80" / "buf_1.png" and path.stat().st_size > 0


def _plant(text, change):
    header, *lines = text.splitlines()
    if change == "no column":
        cut = lambda line: ",".join(line.split(",")[:-1])
        return "\n".join(cut(line) for line in [header] + lines) + "\n"
    if change == "unparsable":
        lines[3] = lines[3].replace(",92,", ",9 2,")
    elif change == "not finite":
        lines[3] = lines[3].replace(",92,", ",nan,")
    elif change == "zero kit":
        lines[5] = lines[5].rsplit(",", 1)[0] + ",0"
    elif change == "short row":
        lines[5] = lines[5].rsplit(",", 1)[0]
    elif change == "empty":
        return ""
    elif change == "header only":
        return header + "\n"
    return "\n".join([header] + lines) + "\n"


FAULTS = [
    ("no column", "no column kit_ps"),
    ("unparsable", r"errors.csv:5: own_ps '9 2' is not a number"),
    ("not finite", r"errors.csv:5: own_ps is nan"),
    ("zero kit", r"errors.csv:7: kit_ps is 0"),
    ("short row", r"errors.csv:7: 6 fields where the header has 7"),
    ("empty", "empty file"),
    ("header only", "a header and no entries"),
]


@pytest.mark.parametrize("change, says", FAULTS)
def test_garbled_csv_fails(tmp_path, change, says):
    path = tmp_path / "errors.csv"
    path.write_text(_plant(CASE.read_text(), change))
    with pytest.raises(kit.KitReportError, match=says) as error:
        kit.read(path)
    print(f"{change}: {error.value}")


def test_missing_csv_fails(tmp_path):
    with pytest.raises(kit.KitReportError, match="no such file") as error:
        kit.read(tmp_path / "reference.tt_025C_1v80.csv")
    print(error.value)


def _tree(root, figure=CORNER_MEDIAN, change=None):
    """A project folder with signoff's output for both corners and a committed report."""
    shutil.copytree(ROOT / "signoff", root / "signoff")
    for corner, name, *_ in kit.CORNERS:
        path = kit.csv_path(corner, name, root / "build" / "signoff")
        path.parent.mkdir(parents=True)
        shutil.copy(CASE, path)
        figures = {f"kit_median_error_{corner}_extracted_pct": figure}
        (path.parents[1] / "report.json").write_text(json.dumps({"figures": figures}))
    if change:
        path = kit.csv_path("ss_n40C_1v28", "kit", root / "build" / "signoff")
        path.write_text(_plant(path.read_text(), change))
    (root / "reports").mkdir()
    (root / "reports" / "kit.md").write_text("the committed report\n")
    return root


def test_report_holds_both_corners(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(_tree(tmp_path))
    status = kit.main([])
    print(capsys.readouterr().err)
    text = (tmp_path / "reports" / "kit.md").read_text()
    print(text)
    assert status == 0 and text.startswith("Made by `python -m warmvt kit` at ")
    assert "## tt_025C_1v80" in text and "## ss_n40C_1v28" in text
    assert "| buf_1 | cell_rise | 5 | 3.00 | 6.80 | -8.00 |" in text
    # |error| of buf_1 is 1 1 2 3 5 5 8 10, whose 90th percentile lies at rank 6.3, so 8 + 0.3 * 2
    assert "| buf_1 | delays and slews | 8 | 4.00 | 8.60 | +10.00 |" in text
    assert "| clkinv_8 | cell_fall | 4 | 2.50 | 4.00 | +4.00 |" in text
    assert "signoff/pending leaves this corner out" in text and "measured there is 3.50 %" in text
    assert text.count("signoff/pending leaves") == 1
    assert (tmp_path / "build" / "report" / "kit" / "ss_n40C_1v28" / "clkinv_8.png").is_file()


def test_median_apart_from_signoff_writes_under_build(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(_tree(tmp_path, figure=3.6))
    status = kit.main([])
    output = capsys.readouterr().err
    print(output)
    assert status == 1 and "median 3.5000 % against signoff's 3.6000 %" in output
    assert (tmp_path / "reports" / "kit.md").read_text() == "the committed report\n"
    assert "## ss_n40C_1v28" in (tmp_path / "build" / "report" / "kit.md").read_text()


@pytest.mark.parametrize("change, says", FAULTS[:3] + FAULTS[5:6])
def test_garbled_input_ends_in_one_line_and_writes_nothing(tmp_path, monkeypatch, capsys, change, says):
    monkeypatch.chdir(_tree(tmp_path, change=change))
    status = cli.entry(["kit"])
    lines = capsys.readouterr().err.strip().splitlines()
    failures = [line for line in lines if line.startswith("warmvt: ")]
    print("\n".join(lines))
    assert status == 1 and len(failures) == 1 and "reference.ss_n40C_1v28.csv" in failures[0]
    assert (tmp_path / "reports" / "kit.md").read_text() == "the committed report\n"
    assert not (tmp_path / "build" / "report").exists()


def test_missing_signoff_figure_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(_tree(tmp_path))
    (tmp_path / "build" / "signoff" / "kit" / "report.json").write_text(json.dumps({"figures": {}}))
    status = cli.entry(["kit"])
    output = capsys.readouterr().err
    print(output)
    assert status == 1 and "no figure kit_median_error_ss_n40C_1v28_extracted_pct" in output
    assert (tmp_path / "reports" / "kit.md").read_text() == "the committed report\n"
