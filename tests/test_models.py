"""Model include against the whole combined library"""

import pytest

from warmvt import corners, runner
from warmvt.spice import deck, measure, models
from warmvt.spice.ngspice import instance


def _fall_delay(include, corner, seed):
    spice = instance()
    text = "\n".join([
        "* model include comparison",
        include,
        ".option gmin=1e-15",
        f".temp {corner.temp}",
        f".include {deck.netlist('clkinv_8')}",
        deck.supplies(corner),
        f"vin a 0 pwl(0 0 20p 0 120p {corner.vdd})",
        deck.instance("clkinv_8"),
        "cload y 0 20f",
    ])
    spice.command(f"setseed {seed}")
    spice.load(text)
    try:
        spice.command("tran 1p 1.0005n 0 1p")
        time_axis, vin, vout = spice.vector("time"), spice.vector("a"), spice.vector("y")
        spice.command("destroy all")
    finally:
        spice.command("remcirc")
    half = corner.vdd / 2
    return measure.delay(time_axis, vin, vout, "rise", "fall", half, half)


CASES = [("tt", False), ("ss", False), ("tt", True), ("ss", True)]


def _delay(task):
    process, mismatch, whole = task
    corner = corners.by_name("tt_025C_1v80" if process == "tt" else "ss_n40C_1v28")
    text = models.full_library_text(process, mismatch) if whole else models.include_text(process, mismatch)
    return _fall_delay(text, corner, seed=11)


@pytest.fixture(scope="module")
def delays(extracted):
    """Every case's delay with the include and with the whole library, spread over the workers.

    Loading the whole library takes up to a minute, so the loads run side by side.
    """
    tasks = [(process, mismatch, whole) for whole in (True, False) for process, mismatch in reversed(CASES)]
    results, failures = runner.run(_delay, tasks, "models")
    assert not failures, failures[0][1]
    return dict(zip(tasks, results))


@pytest.mark.parametrize("process, mismatch", CASES)
def test_include_equals_whole_library(delays, process, mismatch):
    own, whole = delays[(process, mismatch, False)], delays[(process, mismatch, True)]
    print(f"{process} mismatch {mismatch}: include {own:.9e} s, whole library {whole:.9e} s")
    assert own == whole


def test_unknown_process_fails():
    with pytest.raises(ValueError):
        models.include_text("nokit")
