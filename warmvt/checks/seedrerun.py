"""Monte Carlo seed rerun"""

import json
import math
import sys
import time
from pathlib import Path

import numpy as np

from warmvt import kit, options
from warmvt.cells import montecarlo, nominal
from warmvt.device import mismatch

OFFSET = 10 ** 6               # the rerun's base seed lies this far past the first run's
RESAMPLES = 2000
BOOTSTRAP_SEED = 1
CONFIDENCE = 0.99
RESULTS = "seedrerun.json"
RERUNS = "rerun"               # the rerun's records, in a folder under each corner's records


class SeedRerunError(ValueError):
    pass


def logs(record):
    """ln(delay + T/2) of every sample at every point with statistics, as {point key: row of samples}."""
    found = {}
    for entry in record["points"]:
        if "delay" not in entry or "failed" in entry:
            continue
        key = (entry["pin"], entry["timing_type"], entry["out_edge"], entry["i"], entry["j"])
        delays = entry["samples"]["delay_s"]
        if any(delay is None or not delay + entry["ramp_s"] / 2 > 0 for delay in delays):
            raise SeedRerunError(f"{record['cell']} {key}: a sample has no delay after its ramp's start")
        found[key] = [math.log(delay + entry["ramp_s"] / 2) for delay in delays]
    return found


def matrices(first, second):
    """The two runs as samples by points, over the points both runs give statistics for."""
    first_logs, second_logs = logs(first), logs(second)
    keys = [key for key in first_logs if key in second_logs]
    if not keys:
        raise SeedRerunError("no point has statistics in both runs")
    return keys, np.array([first_logs[key] for key in keys]).T, np.array([second_logs[key] for key in keys]).T


def ratio(first, second):
    """Geometric mean over the points (columns) of the second run's sigma over the first's."""
    first, second = np.asarray(first, dtype=float), np.asarray(second, dtype=float)
    if first.ndim != 2 or second.ndim != 2 or first.shape[1] != second.shape[1]:
        raise SeedRerunError(f"runs of shapes {first.shape} and {second.shape} do not share their points")
    if min(first.shape[0], second.shape[0]) < 3:
        raise SeedRerunError("a run of fewer than 3 samples has no sigma")
    spread_first = np.std(first, axis=0, ddof=1)
    spread_second = np.std(second, axis=0, ddof=1)
    if np.any(spread_first <= 0) or np.any(spread_second <= 0):
        raise SeedRerunError("a point does not spread in one of the runs")
    return float(np.exp(np.mean(np.log(spread_second / spread_first))))


def interval(first, second, resamples=RESAMPLES, seed=BOOTSTRAP_SEED, confidence=CONFIDENCE):
    """Two-sided bootstrap interval of the ratio, drawing whole samples (rows) of each run."""
    first, second = np.asarray(first, dtype=float), np.asarray(second, dtype=float)
    generator = np.random.default_rng(seed)
    found = []
    for _ in range(resamples):
        rows_first = generator.integers(0, first.shape[0], first.shape[0])
        rows_second = generator.integers(0, second.shape[0], second.shape[0])
        found.append(ratio(first[rows_first], second[rows_second]))
    tail = 100 * (1 - confidence) / 2
    low, high = np.percentile(found, [tail, 100 - tail])
    return float(low), float(high)


def compare(first, second):
    """The seed rerun's verdict on two Monte Carlo records of one cell and corner."""
    keys, first_logs, second_logs = matrices(first, second)
    found = ratio(first_logs, second_logs)
    low, high = interval(first_logs, second_logs)
    sigma_first = np.std(first_logs, axis=0, ddof=1)
    sigma_second = np.std(second_logs, axis=0, ddof=1)
    points = [{"pin": key[0], "timing_type": key[1], "out_edge": key[2], "i": key[3], "j": key[4],
               "sigma": float(a), "rerun_sigma": float(b)} for key, a, b in zip(keys, sigma_first, sigma_second)]
    return {"corner": first["corner"], "cell": first["cell"], "seeds": first["seeds"],
            "rerun_seeds": second["seeds"], "points": points,
            "left_out": len(first["points"]) - len(keys), "ratio": found, "interval": [low, high],
            "passed": low <= 1 <= high}


def rerun_path(record_path):
    """Where the rerun of a Monte Carlo record is kept, apart from the records the writer reads."""
    record_path = Path(record_path)
    return record_path.parent / RERUNS / record_path.name


def results_path(folder):
    return nominal.record_root(folder) / RESULTS


def main(argv=None):
    from warmvt.report import montecarlo as report

    parser = options.Parser(prog="warmvt seedrerun",
                            description="Each Monte Carlo record of a folder run again with its seed plus 10^6.")
    parser.add_argument("--out", default="build/lib/ci", help="library folder (default %(default)s)")
    args = parser.parse_args(argv)
    started = time.time()

    # check every input before the first run
    root = nominal.record_root(args.out)
    sampled = sorted(root.glob("*/*.mc.json"))
    try:
        if not sampled:
            raise SeedRerunError(f"{root}: no Monte Carlo record to run again")
        mismatch.load()
        plans = []
        for path in sampled:
            first = json.loads(path.read_text())
            record = path.with_name(path.name.removesuffix(".mc.json") + ".json")
            if not record.is_file():
                raise SeedRerunError(f"{record} is missing, so {path.name} cannot run again")
            mismatch.check_seed(first["base_seed"] + OFFSET + first["samples"] - 1)
            targets = montecarlo.recorded_targets(first, json.loads(record.read_text()))
            plans.append((path, record, first, targets))
    except (SeedRerunError, mismatch.MismatchError, montecarlo.MonteCarloError, json.JSONDecodeError,
            KeyError) as failure:
        print(f"seedrerun: {failure}", file=sys.stderr)
        print("seed rerun failed: nothing was simulated")
        return 1

    # run each record again with the later seeds and the same windows
    results = []
    for path, record, first, targets in plans:
        cell, corner = kit.short_name(first["cell"]), first["corner"]
        try:
            second = montecarlo.run(cell, corner, record, first["samples"], first["base_seed"] + OFFSET,
                                    targets=targets)
            nominal.write_record(rerun_path(path), second)
            result = compare(first, second)
        except (SeedRerunError, montecarlo.MonteCarloError) as failure:
            result = {"corner": corner, "cell": first["cell"], "error": str(failure).splitlines()[0]}
        results.append(result)
        if "error" in result:
            print(f"seedrerun: {corner} {cell}: FAIL {result['error']}")
            continue
        low, high = result["interval"]
        print(f"seedrerun: {corner} {cell}: sigma ratio {result['ratio']:.4f}, 99 % interval {low:.4f} to "
              f"{high:.4f} over {len(result['points'])} points: {'pass' if result['passed'] else 'FAIL'}")

    # results and report
    nominal.write_record(results_path(args.out), {"format": "warmvt seed rerun 1", "results": results})
    failed = [f"{result['corner']} {kit.short_name(result['cell'])}" for result in results
              if not result.get("passed")]
    target = report.write_folder(args.out, not failed, "python -m warmvt seedrerun")
    print(f"seedrerun: wrote {results_path(args.out)} and {target}, {time.time() - started:.0f} s", file=sys.stderr)
    if failed:
        print(f"seed rerun failed at {', '.join(failed)}")
        return 1
    print(f"seed rerun passed at {len(results)} records")
    return 0
