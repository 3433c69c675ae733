"""Test inverter: measurement, closed-form rows, summary and failures"""

import math
from dataclasses import replace

import pytest

from warmvt import corners, runner
from warmvt.delay import closed_form, inverter
from warmvt.device import fit as fitting
from warmvt.device.fit import Fit
from warmvt.spice import deck, models
from warmvt.spice.ngspice import instance

CL = 50e-15


def make_fit(alpha_free=False, device="nfet_01v8", temp=25.0, region="nearvt", vth0=0.3, gamma=0.2, beta=4e-5,
             alpha=1.0):
    return Fit(device, temp, region, alpha_free, vth0, gamma, beta, alpha, 0.65, 0.15, 0.5, 0.25, 0.5, (0.0,), 10)


def point(**changes):
    base = inverter.Point("nearvt", "nfet_01v8", "pfet_01v8", "rails", 0.5, 25.0, 20e-9, 0.1e-9, 40e-9, ("nearvt",))
    return replace(base, **changes)


def test_constant_current_discharge(tmp_path):
    # 10 uA from T/2 on discharges 50 fF by 0.25 V in 50e-15 * 0.5 / (2 * 10e-6) = 1.25 ns
    current, edge = 10e-6, 1e-12
    ramp = 10e-9
    source = f"iload out 0 pwl(0 0 {ramp / 2:.9g} 0 {ramp / 2 + edge:.9g} {current:g})"
    case = point(ramp=ramp, step=25e-12, window=20e-9, pullup=False, pulldown=source)
    result = inverter.simulate(case, folder=tmp_path)
    expected = CL * 0.5 / (2 * current) + edge / 2
    print(f"current source: tphl {result['tphl'] * 1e9:.6f} ns against {expected * 1e9:.6f} ns by hand")
    assert result["tphl"] == pytest.approx(expected, rel=1e-3, abs=0)


def test_window_grows_until_the_crossing_is_inside(tmp_path):
    # the crossing falls at 6.25 ns, past a first window of 6 ns and inside the next of 24 ns
    source = "iload out 0 pwl(0 0 5n 0 5.001n 10u)"
    short = point(ramp=10e-9, step=25e-12, window=6e-9, pullup=False, pulldown=source, tries=1)
    failed = inverter.simulate(short, folder=tmp_path)
    grown = inverter.simulate(replace(short, tries=2), folder=tmp_path)
    print(f"one try: {failed}; two tries: {grown}")
    assert failed["tphl"] is None
    assert grown["tries"] == 2 and grown["tphl"] == pytest.approx(1.25e-9 + 0.5e-12, rel=1e-3, abs=0)


def test_current_ratio_against_an_operating_point(tmp_path):
    case = point(vdd=0.35, ramp=4.8e-3, step=4e-6, window=8e-3)
    result = inverter.simulate(case, folder=tmp_path)
    t50 = result["tphl"] + case.ramp / 2
    vin = 0.35 * min(1.0, t50 / case.ramp)

    # second simulation: both drains held at vdd/2 through their own ammeters, the input at its t50 value
    spice = instance()
    include = models.write_include(tmp_path, "tt").resolve()
    spice.load(f"""* warmvt test: inverter currents at the output's 50 % point
.include {include}
.option {deck.OPTIONS}
.temp 25
vdd vdd 0 dc 0.35
vin in 0 dc {vin:.12g}
vout out 0 dc 0.175
vpfet out pd dc 0
vnfet out nd dc 0
xmp pd in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xmn nd in 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.end
""")
    spice.command("op")
    ratio = abs(float(spice.vector("i(vpfet)")[0])) / abs(float(spice.vector("i(vnfet)")[0]))
    spice.command("destroy all")
    spice.command("remcirc")
    print(f"0.35 V inverter: t50 {t50 * 1e6:.3f} us at vin {vin:.5f} V; pfet/nfet current {result['ratio']:.5f} "
          f"in the transient, {ratio:.5f} at the operating point")
    assert 0.05 < ratio < 1
    assert result["ratio"] == pytest.approx(ratio, rel=0.01, abs=0)


def test_inverter_against_ngspice_measure(tmp_path):
    case = point(ramp=3.4e-6, step=17e-9, window=10.2e-6)
    result = inverter.simulate(case, folder=tmp_path)

    # second measurement: ngspice's own meas on both edges of a fresh run
    spice = instance()
    spice.load(inverter.deck_text(case, tmp_path))
    stop, _ = deck.stop_time(case.window, case.step)
    spice.command(f"tran {case.step:.6g} {stop:.9g} 0 {case.step:.6g}")
    spice.command("meas tran tin when v(in)=0.25 rise=1")
    spice.command("meas tran tout when v(out)=0.25 fall=1")
    second = float(spice.vector("tout")[0]) - float(spice.vector("tin")[0])
    spice.command("destroy all")
    spice.command("remcirc")
    print(f"nearvt inverter: tphl {result['tphl'] * 1e6:.6f} us, ngspice meas {second * 1e6:.6f} us, "
          f"pfet/nfet current {result['ratio']:.3g}")
    assert result["tphl"] == pytest.approx(second, rel=1e-3, abs=0)
    assert 0 < result["ratio"] < 1


def test_closed_form_rows_by_hand():
    fit = make_fit()
    plain = point()
    driven = point(body="gate")

    # s2 = 2 CL/(beta T) = 1e-13/8e-13 = 0.125
    # (10) = T/vdd (vth0 + vdd sqrt(s2)) - T/2 = 40 ns (0.3 + 0.5 sqrt(0.125)) - 10 ns = 9.0710678 ns
    # (15) = T/(g vdd) (vth0 + vdd sqrt(g s2)) - T/2, g = 1.2, = 6.4549722 ns
    by_hand = {10: 40e-9 * (0.3 + 0.5 * math.sqrt(0.125)) - 10e-9,
               15: 20e-9 / 0.6 * (0.3 + 0.5 * math.sqrt(0.15)) - 10e-9}
    for case, form in ((plain, 10), (driven, 15)):
        estimate = inverter.estimate(case, fit)
        row = inverter.Row(case, "nearvt", estimate, 10e-9, 9e-9, 0.01)
        print(f"({form}): {estimate.value * 1e9:.7f} ns against {by_hand[form] * 1e9:.7f} ns, "
              f"error {row.error:+.6f}, flags {set(estimate.flags)}")
        assert estimate.value == pytest.approx(by_hand[form], rel=1e-9, abs=0)
        assert row.valid and row.error == pytest.approx(by_hand[form] / 10e-9 - 1, rel=1e-9, abs=0)
        assert row.pmos == pytest.approx(0.1, rel=1e-12, abs=0)
        assert row.bare_error == pytest.approx(by_hand[form] / 9e-9 - 1, rel=1e-9, abs=0)
    assert abs(by_hand[10] - 9.0710678e-9) < 1e-15 and abs(by_hand[15] - 6.4549722e-9) < 1e-15

    # an alpha-free fit is refused by the closed forms
    with pytest.raises(inverter.InverterError, match="alpha = 1"):
        inverter.estimate(plain, make_fit(True, alpha=1.4))


def test_scale_and_timing_from_the_fit():
    free = make_fit(True, alpha=1.5, beta=1e-4)
    tau = inverter.scale(free, 0.5)
    by_hand = CL * 0.5 / (1e-4 / 2 * 0.2**1.5)
    driven = inverter.scale(free, 0.5, body="gate")
    print(f"tau {tau * 1e9:.5f} ns by hand {by_hand * 1e9:.5f} ns, bodies to the gate {driven * 1e9:.5f} ns")
    assert tau == pytest.approx(by_hand, rel=1e-12, abs=0)
    assert driven == pytest.approx(CL * 0.5 / (1e-4 / 2 * 0.3**1.5), rel=1e-12, abs=0)
    with pytest.raises(inverter.InverterError, match="no current"):
        inverter.scale(make_fit(True, vth0=0.6), 0.5)

    # alpha 1 and a slow ramp: the nfet turns on at 0.3/0.5 T = 12 ns and (10) puts t50 at 19.0710678 ns
    step, window = inverter.timing(make_fit(), 0.5, 20e-9)
    duration = 19.0710678e-9 - 12e-9
    print(f"tmax {step * 1e12:.4f} ps, window {window * 1e9:.4f} ns")
    assert step == pytest.approx(duration / inverter.STEPS, rel=1e-6, abs=0)
    assert window == pytest.approx(20e-9 + inverter.SETTLE * duration, rel=1e-6, abs=0)


def rows_with(errors):
    estimate = closed_form.Estimate(1e-9, frozenset(), 1e-9)
    return [inverter.Row(point(ramp=ramp), "nearvt", estimate, 1e-9 / (1 + error), 1e-9, None)
            for ramp, error in zip((1e-9, 2e-9, 3e-9), errors)]


@pytest.mark.parametrize("order", [(0.05, -0.2, 0.1), (-0.2, 0.1, 0.05), (0.1, 0.05, -0.2)])
def test_summary_picks_the_worst_in_any_order(order):
    rows = rows_with(order)
    flagged = inverter.Row(point(ramp=4e-9), "nearvt", closed_form.Estimate(None, frozenset({"not slow"}), 5e-9),
                           1e-9, 1e-9, None)
    failed = inverter.Row(point(ramp=5e-9), "nearvt", closed_form.Estimate(1e-9, frozenset(), 1e-9), None, None, None)
    line, = inverter.summary(rows + [flagged, failed])
    print(f"order {order}: {line}")
    assert line["worst"] == pytest.approx(-0.2, rel=1e-9, abs=0)
    assert line["median"] == pytest.approx(0.1, rel=1e-9, abs=0)
    assert (line["points"], line["flagged"], line["failed"], line["valid"]) == (5, 1, 1, 3)


def test_pmos_change_just_past_ten_percent():
    estimate = closed_form.Estimate(1e-9, frozenset(), 1e-9)
    over = inverter.Row(point(ramp=1e-9), "nearvt", estimate, 1e-9, 0.895e-9, 0.2)
    under = inverter.Row(point(ramp=2e-9), "nearvt", estimate, 1e-9, 0.905e-9, 0.2)
    section = inverter.body([over, under]).split("## PMOS current")[1]
    listed = [line for line in section.splitlines() if line.startswith("| nearvt |")]
    print("\n".join(listed))
    assert len(listed) == 1 and "+10.5 %" in listed[0]
    assert "+9.5 %" not in section

    # an inverter that crosses before T/2 without its pfet
    leading = inverter.Row(point(), "nearvt", estimate, 1e-9, -0.5e-9, 0.5)
    print(f"1 ns against -0.5 ns without the pfet: {leading.pmos:+.3f}")
    assert leading.pmos == pytest.approx(1.5, rel=1e-12, abs=0)


def test_a_point_that_never_falls_is_failed(tmp_path):
    # 5 ps of a 0.1 V inverter, one try: the output cannot fall in time
    case = point(vdd=0.1, ramp=1e-12, step=1e-14, window=5e-12, tries=1)
    result = inverter.simulate(case, folder=tmp_path)
    print(f"0.1 V in 5 ps: {result}")
    assert result["tphl"] is None and result["ratio"] is None

    row = inverter.Row(case, "nearvt", inverter.estimate(case, make_fit(vth0=0.05)), result["tphl"], None, None)
    line, = inverter.summary([row])
    text = inverter.body([row])
    failed = next(line for line in text.splitlines() if line.startswith("| nearvt | 01v8 | rails | 0.1 |"))
    print(failed)
    assert row.error is None and not row.valid and line["failed"] == 1 and line["median"] is None
    assert failed.split(" | ")[6] == "no value" and failed.endswith("| failed |")


def test_missing_or_garbled_fits_fail_naming_the_file(tmp_path):
    missing = tmp_path / "fits.json"
    with pytest.raises(inverter.InverterError) as caught:
        inverter.main(fits_path=missing, report=tmp_path / "inverter.md")
    print(caught.value)
    assert str(missing) in str(caught.value) and "\n" not in str(caught.value)

    missing.write_text('[{"device": "nfet_01v8", "temp": 25')
    with pytest.raises(inverter.InverterError) as caught:
        inverter.main(fits_path=missing, report=tmp_path / "inverter.md")
    print(caught.value)
    assert str(missing) in str(caught.value)
    assert not (tmp_path / "inverter.md").exists()


def synthetic_fits():
    fits = []
    regions = [(corner.name, corner.temp) for corner in corners.load()]
    regions += [("classical", temp) for temp in (-40.0, 25.0, 125.0)]
    for device in ("nfet_01v8", "nfet_01v8_lvt"):
        for region, temp in regions:
            fits += [make_fit(True, device, temp, region, vth0=0.1, alpha=1.3, beta=1e-4),
                     make_fit(False, device, temp, region, vth0=0.1)]
    return fits


def test_plan_covers_supplies_bodies_and_devices(tmp_path):
    points = inverter.plan(synthetic_fits())
    driven = sorted({case.supply for case in points if case.body == "gate"})
    low = sorted({corner.name for corner in corners.load() if corner.vdd <= inverter.BODY_DRIVEN_LIMIT})
    lvt = sorted({case.supply for case in points if case.nfet == "nfet_01v8_lvt"})
    print(f"{len(points)} points; bodies to the gate at {driven}; lvt at {lvt}")
    assert driven == low == ["hotidle", "nearvt", "subvt"]
    assert "coldstart" not in driven and corners.by_name("coldstart").vdd == pytest.approx(0.55)
    assert lvt == sorted(inverter.LVT_SUPPLIES)
    assert all(len({case.ramp for case in points if (case.supply, case.nfet, case.body) == key}) == 3
               for key in {(case.supply, case.nfet, case.body) for case in points})
    tt = next(case for case in points if case.supply == "tt_025C_1v80")
    assert tt.regions == ("tt_025C_1v80", "classical")

    # a region without its fit stops the plan with the file named
    partial = [fit for fit in synthetic_fits() if not (fit.region == "hotidle" and not fit.alpha_free)]
    with pytest.raises(inverter.InverterError, match=r"fits\.json.*hotidle"):
        inverter.plan(partial, tmp_path / "fits.json")


def test_deck_bodies_and_pull_up(tmp_path):
    plain = inverter.deck_text(point(), tmp_path)
    driven = inverter.deck_text(point(body="gate"), tmp_path)
    bare = inverter.deck_text(point(pullup=False), tmp_path)
    lines = lambda text, start: [line for line in text.splitlines() if line.startswith(start)]
    print(lines(plain, "xm"), lines(driven, "xm"), lines(bare, ".ic"))
    assert lines(plain, "xmn") == ["xmn out in 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15"]
    assert lines(plain, "xmp") == ["xmp out in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15"]
    assert lines(driven, "xmn")[0].split()[4] == "in" and lines(driven, "xmp")[0].split()[4] == "in"
    assert not lines(bare, "xmp") and lines(bare, ".ic") == [".ic v(out)=0.5"]
    assert "vin in 0 pwl(0 0 2e-08 0.5)" in plain and ".temp 25" in plain
    assert f".include {models.write_include(tmp_path, 'tt').resolve()}" in plain


def test_main_fails_on_a_point_that_never_falls(tmp_path, monkeypatch):
    fits_path = tmp_path / "fits.json"
    fitting.save([make_fit(), make_fit(True, alpha=1.3)], fits_path)
    never = point(vdd=0.1, ramp=1e-12, step=1e-14, window=5e-12, tries=1)
    monkeypatch.setattr(inverter, "plan", lambda fits, path: [never])
    monkeypatch.setattr(runner, "RUNS", tmp_path / "runs")
    status = inverter.main(fits_path=fits_path, report=tmp_path / "inverter.md", count=1)
    text = (tmp_path / "inverter.md").read_text()
    row = next(line for line in text.splitlines() if line.startswith("| nearvt | 01v8 | rails | 0.1 |"))
    print(f"status {status}: {row}")
    assert status == 1 and row.endswith("| failed |") and text.startswith("Made by `python -m warmvt inverter`")
