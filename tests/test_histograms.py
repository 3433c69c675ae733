"""Error histograms"""

import pytest

from warmvt.report import histograms


def row(corner, table, spice):
    return {"corner": corner, "cell": "sky130_fd_sc_hd__buf_1", "table_s": table, "spice_s": spice}


def test_summary_against_hand_calculation(tmp_path):
    rows = [row("subvt", 1.02e-6, 1e-6), row("subvt", 0.97e-6, 1e-6), row("subvt", -1.01e-6, -1e-6),
            row("tt_025C_1v80", 1.1e-10, 1e-10)]
    summary = histograms.draw(rows, tmp_path)
    median, worst, path = summary["subvt"]
    # signed errors +2 %, -3 % and -1 % (the last on a negative delay)
    assert median == pytest.approx(2.0)
    assert worst == pytest.approx(3.0)
    assert path.is_file()
    assert summary["tt_025C_1v80"][1] == pytest.approx(10.0)


def test_empty_or_garbled_rows_fail(tmp_path):
    with pytest.raises(histograms.HistogramError):
        histograms.draw([], tmp_path)
    with pytest.raises(histograms.HistogramError):
        histograms.draw([row("subvt", float("nan"), 1e-6)], tmp_path)
    with pytest.raises(histograms.HistogramError):
        histograms.draw([row("subvt", 1e-6, 0.0)], tmp_path)
