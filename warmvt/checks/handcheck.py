"""Sigma hand check"""

import json
import math
import sys
import time
from dataclasses import asdict, dataclass
from pathlib import Path

from scipy import stats

from warmvt import corners as corner_table
from warmvt import kit, options, runner
from warmvt.cells import arc, montecarlo, nominal
from warmvt.device import mismatch

CELL = "nand3_2"
PIN = "A"
EDGE = "rise"                  # the input edge, so the output falls
SAMPLES = 50
BASE_SEED = 1
CONFIDENCE = 0.99
FACTOR = 2.0                   # the band must exclude a sigma this far off, either way
RESULTS = "handcheck.json"


class HandCheckError(ValueError):
    pass


@dataclass(frozen=True)
class Band:
    """Bounds of Monte Carlo sigma over the sensitivity estimate that a correct build stays within."""
    low: float
    high: float
    sampling_low: float        # the 99 % spread of a sample sigma at the sample count
    sampling_high: float
    linearity: float           # the linearisation error, a share of the estimate


def estimate(moves):
    """Root sum of squares of the one-sigma moves, and its linearisation error.

    A move of f(x) = a x + b x^2 by sigma gives a sigma + b sigma^2, and by half of it
    a sigma / 2 + b sigma^2 / 4, so 4 half - full is the straight-line part a sigma. The
    linearisation error is how far the root sum of squares of those parts lies from the
    estimate, as a share of it, which is twice the stray of 2 half from full.
    """
    full = [move["full"] for move in moves]
    half = [move["half"] for move in moves]
    if not full or len(full) != len(half):
        raise HandCheckError("no device moves to sum")
    if not all(math.isfinite(value) for value in full + half):
        raise HandCheckError("a device move gave no delay")
    linear = math.sqrt(math.fsum(value ** 2 for value in full))
    slopes = math.sqrt(math.fsum((4 * small - large) ** 2 for large, small in zip(full, half)))
    if not linear > 0:
        raise HandCheckError("the device moves do not move the delay, so there is no estimate to compare")
    return linear, abs(slopes - linear) / linear


def band(count, linearity, confidence=CONFIDENCE):
    """The band of the sigma ratio: the chi spread of a sample sigma, widened by the linearisation error.

    A band that cannot tell a factor of 2 either way, or zero, from a correct build fails.
    """
    if not (isinstance(count, int) and count >= 3):
        raise HandCheckError(f"{count!r} samples give no sampling spread")
    if not (math.isfinite(linearity) and linearity >= 0):
        raise HandCheckError(f"linearisation error {linearity!r}")
    tail = (1 - confidence) / 2
    freedom = count - 1
    sampling_low = math.sqrt(stats.chi2.ppf(tail, freedom) / freedom)
    sampling_high = math.sqrt(stats.chi2.ppf(1 - tail, freedom) / freedom)
    found = Band(sampling_low / (1 + linearity), sampling_high * (1 + linearity), sampling_low, sampling_high,
                 linearity)
    if not (1 / FACTOR < found.low and found.high < FACTOR):
        raise HandCheckError(f"the band {found.low:.3f} to {found.high:.3f} ({count} samples, linearisation error "
                             f"{100 * linearity:.1f} %) does not exclude a factor of {FACTOR:g}")
    return found


def log_sigma(delays, ramp):
    """Sample sigma of ln(delay + T/2); a missing sample or one before the ramp's start raises."""
    logs = []
    for number, delay in enumerate(delays):
        if delay is None or not math.isfinite(delay):
            raise HandCheckError(f"sample {number} has no delay, so no sigma is taken")
        if not delay + ramp / 2 > 0:
            raise HandCheckError(f"sample {number} lies before the start of its ramp")
        logs.append(math.log(delay + ramp / 2))
    if len(logs) < 3:
        raise HandCheckError(f"{len(logs)} samples give no sigma")
    mean = math.fsum(logs) / len(logs)
    return math.sqrt(math.fsum((value - mean) ** 2 for value in logs) / (len(logs) - 1))


def judge(sigma, linear, found):
    """Monte Carlo sigma over the estimate, and whether it lies in the band."""
    if not (math.isfinite(sigma) and sigma >= 0 and linear > 0):
        raise HandCheckError(f"sigma {sigma!r} against estimate {linear!r}")
    ratio = sigma / linear
    return ratio, found.low <= ratio <= found.high


def point_cases(record):
    """The cases of the hand-check point: the arc's input edge at the middle slew and load."""
    slews, loads = record["index"]["slew_s"], record["index"]["load_f"]
    i = montecarlo.ocv_indices(len(slews))[1]
    j = montecarlo.ocv_indices(len(loads))[1]
    chosen = [case for case in montecarlo.cases(record)
              if case.pin == PIN and case.edge == EDGE and (case.i, case.j) == (i, j)]
    if not chosen or len({case.out_edge for case in chosen}) != 1:
        raise HandCheckError(f"{record['cell']}: no single {EDGE} case of {PIN} at point {i}-{j}")
    return chosen


def run_corner(cell, corner_name, record_path, samples=SAMPLES, base_seed=BASE_SEED, sigma_path=mismatch.OUT):
    """Sensitivities and samples at the hand-check point of one corner, judged."""
    started = time.time()
    record = json.loads(Path(record_path).read_text())
    sigmas = mismatch.load(sigma_path)
    chosen = point_cases(record)
    lv = arc.levels(corner_table.by_name(corner_name))

    # nominal run and device moves
    results, failed = runner.run(montecarlo.nominal_session, [(cell, corner_name, record, chosen, sigmas)],
                                 f"handcheck-{corner_name}")
    if failed:
        raise HandCheckError(f"{corner_name}: {failed[0][1].splitlines()[0]}")
    target = results[0][0]
    moves = [{"instance": name, "full": full, "half": half} for name, full, half, _, _ in target.moves]
    linear, linearity = estimate(moves)
    found = band(samples, linearity)

    # samples at the point alone
    tasks = [(cell, corner_name, base_seed + index, [target]) for index in range(samples)]
    results, failed = runner.run(montecarlo.sample_session, tasks, f"handcheck-{corner_name}-samples")
    if failed:
        raise HandCheckError(f"{corner_name}: sample {failed[0][0][2]}: {failed[0][1].splitlines()[0]}")
    ramp = lv.ramp(target.case.slew)
    delays = [result["results"][0]["delay"] for result in results]
    sigma = log_sigma(delays, ramp)
    ratio, passed = judge(sigma, linear, found)
    return {"corner": corner_name, "cell": kit.full_name(cell), "pin": PIN, "edge": EDGE,
            "out_edge": target.case.out_edge, "i": target.case.i, "j": target.case.j, "slew": target.case.slew,
            "load": target.case.load, "ramp_s": ramp, "nominal_delay_s": target.table_delay, "samples": samples,
            "seeds": [base_seed, base_seed + samples - 1], "moves": moves, "estimate": linear,
            "band": asdict(found), "sigma": sigma, "ratio": ratio, "passed": passed,
            "delays_s": delays, "seconds": time.time() - started}


def results_path(folder):
    return nominal.record_root(folder) / RESULTS


def main(argv=None):
    from warmvt import pending
    from warmvt.cells import extract
    from warmvt.report import montecarlo as report
    from warmvt.spice import deck

    parser = options.Parser(prog="warmvt handcheck",
                            description="Monte Carlo sigma against device sensitivities at one point a corner.")
    parser.add_argument("--corners", default="", help="corners, comma separated (default every corner whose "
                                                      "library is written)")
    parser.add_argument("--samples", type=int, default=SAMPLES, help="samples a corner (default %(default)s)")
    parser.add_argument("--seed", type=int, default=BASE_SEED, help="base seed (default %(default)s)")
    parser.add_argument("--out", default="build/lib/ci", help="library folder (default %(default)s)")
    args = parser.parse_args(argv)

    # check every input before the first run
    try:
        written = [path.stem for path in pending.libraries(args.out)]
        chosen = [name.strip() for name in args.corners.split(",") if name.strip()] or written
        for name in chosen:
            if name not in written:
                raise HandCheckError(f"{name}: no library of that corner in {args.out} ({', '.join(written)})")
        if args.samples < 3:
            raise HandCheckError(f"--samples {args.samples}: at least 3 samples are needed for a sigma")
        band(args.samples, 0.0)
        mismatch.check_seed(args.seed)
        mismatch.check_seed(args.seed + args.samples - 1)
        mismatch.load()
        records = {name: nominal.record_root(args.out) / name / f"{kit.full_name(CELL)}.json" for name in chosen}
        for path in records.values():
            if not path.is_file():
                raise HandCheckError(f"{path} is missing; characterise {CELL} first")
        extract.check_netlist(deck.netlist(CELL), CELL)
    except (HandCheckError, pending.PendingError, corner_table.CornerError, mismatch.MismatchError,
            extract.ExtractError, deck.DeckError) as failure:
        print(f"handcheck: {failure}", file=sys.stderr)
        print("hand check failed: nothing was simulated")
        return 1

    # run each corner at its point
    results = []
    for name, path in records.items():
        print(f"handcheck: {CELL} {PIN} {EDGE} at {name}, {args.samples} samples from seed {args.seed}",
              file=sys.stderr, flush=True)
        try:
            result = run_corner(CELL, name, path, args.samples, args.seed)
        except (HandCheckError, montecarlo.MonteCarloError, mismatch.MismatchError) as failure:
            result = {"corner": name, "cell": kit.full_name(CELL), "error": str(failure).splitlines()[0]}
        results.append(result)
        if "error" in result:
            print(f"handcheck: {name}: FAIL {result['error']}")
            continue
        found = result["band"]
        print(f"handcheck: {name}: Monte Carlo sigma {result['sigma']:.4f}, estimate {result['estimate']:.4f}, "
              f"ratio {result['ratio']:.3f} in {found['low']:.3f} to {found['high']:.3f}: "
              f"{'pass' if result['passed'] else 'FAIL'}")

    # results and report
    nominal.write_record(results_path(args.out), {"format": "warmvt hand check 1", "results": results})
    failed = [result["corner"] for result in results if not result.get("passed")]
    target = report.write_folder(args.out, not failed, "python -m warmvt handcheck")
    print(f"handcheck: wrote {results_path(args.out)} and {target}", file=sys.stderr)
    if failed:
        print(f"hand check failed at {', '.join(failed)}")
        return 1
    print(f"hand check passed at {len(results)} corners")
    return 0
