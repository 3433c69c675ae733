"""Error histograms"""

import math
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


class HistogramError(ValueError):
    pass


def signed_errors(rows):
    """Signed error in percent of ngspice, per corner."""
    if not rows:
        raise HistogramError("no rows to draw")
    result = {}
    for row in rows:
        spice, table = row["spice_s"], row["table_s"]
        if not (math.isfinite(spice) and math.isfinite(table)) or spice == 0:
            raise HistogramError(f"{row.get('corner')} {row.get('cell')}: unusable values "
                                 f"{table!r} against {spice!r}")
        result.setdefault(row["corner"], []).append(100 * (table - spice) / abs(spice))
    return result


def histogram(values, path, xlabel, ylabel, title, bins, labels=None):
    """Draw one histogram to a PNG file and return its path; with labels, values holds one series a label."""
    figure, axes = plt.subplots(figsize=(5, 3.2))
    axes.hist(values, bins=bins, label=labels, histtype="step" if labels else "bar")
    if labels:
        axes.legend()
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)
    return path


def draw(rows, folder, title="unseen points"):
    """One histogram a corner; returns {corner: (median |error|, worst |error|, path)}."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    summary = {}
    for corner, errors in signed_errors(rows).items():
        errors = np.array(errors)

        path = histogram(errors, folder / f"{corner}.png", "table - ngspice (% of ngspice)", "count",
                         f"{title}: {corner}", bins=30)
        summary[corner] = (float(np.median(np.abs(errors))), float(np.max(np.abs(errors))), path)
    return summary
