"""Body-effect hand check"""

import numpy as np
import pytest

from warmvt.device import fit, gamma, lut, sweep


@pytest.mark.parametrize("fitted, measured, passed", [
    (0.2, 0.2, True),
    (0.258, 0.2, True),         # 29 % high is inside, 31 % high is not
    (0.262, 0.2, False),
    (0.142, 0.2, True),         # 29 % low, then 31 % low
    (0.138, 0.2, False),
    (-0.2, 0.2, False),         # opposite signs, in both orders
    (0.2, -0.2, False),
    (-0.2, -0.2, True),
    (0.2, 0.0, False),
])
def test_judge_at_its_limits(fitted, measured, passed):
    print(f"fitted {fitted}, measured {measured}: {'pass' if gamma.judge(fitted, measured) else 'fail'}")
    assert gamma.judge(fitted, measured) == passed


def test_crossing_on_a_log_scale():
    # tenfold every 100 mV from 1 pA at 0 V reaches 1 uA at 0.6 V
    vgs = np.arange(0, 1.01, 0.1)
    current = 1e-12 * 10 ** (vgs / 0.1)
    assert gamma.crossing(vgs, current, 1e-6) == pytest.approx(0.6, abs=1e-12)
    assert gamma.crossing(vgs, current, 3.162277660e-7) == pytest.approx(0.55, abs=1e-9)


@pytest.mark.parametrize("current", [np.full(5, 1e-9), np.full(5, 1e-3), np.array([0, 0, 1e-3, 1e-3, 1e-3])])
def test_crossing_that_never_comes_fails(current):
    with pytest.raises(gamma.GammaError, match="never crosses"):
        gamma.crossing(np.linspace(0, 1, 5), current, 1e-6)


def test_thresholds_agree_with_the_device_sweep():
    """Both thresholds of nfet_01v8 against the sweep's table, a second simulation on a 25 mV grid."""
    found = gamma.thresholds("nfet_01v8")
    task = sweep.Sweep("nfet_01v8", vds=(0.05, 1.8), vbs=(-0.4, -0.2, 0.0), temps=(gamma.TEMP,))
    planes = sweep.sweep_device(task)["tables"][gamma.TEMP]
    device = sweep.DEVICES["nfet_01v8"]
    table = lut.Table("nfet_01v8", device.w, device.l, gamma.TEMP, "tt", np.array(task.vgs),
                      np.array(task.vds), np.array(task.vbs), planes)
    from_table = [lut.threshold(table, vds=0.05, vbs=vbs) for vbs in gamma.BODIES]
    print(f"thresholds {[round(1000 * value, 2) for value in found]} mV, "
          f"from the table {[round(1000 * value, 2) for value in from_table]} mV")
    for mine, other in zip(found, from_table):
        assert mine == pytest.approx(other, abs=2e-3)

    # reverse body bias raises an nfet's threshold
    assert found[1] - found[0] > 0.02


def test_missing_fits_fail_naming_the_file(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(fit.FitError, match="fits.json"):
        gamma.main([])
