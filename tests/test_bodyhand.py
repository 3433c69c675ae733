"""Body-current hand check tests"""

import math
import re

import pytest

from warmvt import kit
from warmvt.cells import extract
from warmvt.checks import bodyhand
from warmvt.spice import deck

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8_hvt"
CLKINV = kit.full_name("clkinv_8")

# hand sums of the real point, to two digits of the diode part
SUMS = {"VPB": bodyhand.Sum(4.75e-18, 2.399997e-15, 24), "VNB": bodyhand.Sum(-2.89e-18, 2.799998e-15, 16)}


@pytest.fixture(scope="module")
def kit_models():
    return bodyhand.read_models(bodyhand.model_files("tt"), {NFET, PFET})


def test_one_junction_by_hand(kit_models):
    """Source junction of X4 (pfet_01v8_hvt, as 0.135 um2, ps 1.27 um, W 1 um) 0.1 V forward at -40 C."""
    scale, models = kit_models
    _, values = bodyhand.bin_parameters(models[PFET], 1e-6, 0.15e-6)

    # the kit's card: jss 2.17e-5 A/m2, jsws 8.2e-10 A/m, njs 1.2556, xtis 2, tnom 30 C
    temp, tnom = 233.15, 303.15
    gap = 1.16 - 7.02e-4 * temp ** 2 / (temp + 1108)
    gap_nominal = 1.16 - 7.02e-4 * tnom ** 2 / (tnom + 1108)
    thermal = 8.617087e-5
    factor = math.exp((gap_nominal / (thermal * tnom) - gap / (thermal * temp) + 2 * math.log(temp / tnom)) / 1.2556)
    saturation = 0.135e-12 * 2.17e-5 * factor + (1.27e-6 - 1e-6) * 8.2e-10 * factor
    diode = saturation * (math.exp(0.1 / (1.2556 * thermal * temp)) - 1)
    print(f"factor {factor:.6e}, saturation {saturation:.6e} A, diode {diode:.6e} A, gmin part 1e-16 A")

    found = bodyhand.saturation_current(values.source, values, 0.135 * scale ** 2, 1.27 * scale,
                                        bodyhand.effective_width(values, 1e-6, 0.15e-6, 1.0), 1.0, temp)
    assert scale == 1e-6
    assert found == pytest.approx(saturation, rel=1e-12)
    assert bodyhand.diode_current(0.1, found, values.source, temp) == pytest.approx(diode, rel=1e-12)

    # a pfet with both diffusions at 0.55 V and its body at 0.45 V sends both junctions' current out of VPB
    device = bodyhand.Transistor("X4", PFET, ("VPWR", "A", "Y", "VPB"),
                                 {"w": 1, "l": 0.15, "ad": 0.135, "as": 0.135, "pd": 1.27, "ps": 1.27})
    sums = bodyhand.hand_sum([device], models, scale, -40, 1e-15, {"VPWR": 0.55, "Y": 0.55, "VPB": 0.45})
    assert sums["VPB"].diode == pytest.approx(2 * diode, rel=1e-12)
    assert sums["VPB"].gmin == pytest.approx(2e-16, rel=1e-12)


def test_an_nfet_junction_reverse_and_forward(kit_models):
    """An nfet's forward source junction draws current into VNB, its reverse drain junction sends it out."""
    scale, models = kit_models
    device = bodyhand.Transistor("X0", NFET, ("Y", "A", "VGND", "VNB"),
                                 {"w": 0.42, "l": 0.15, "ad": 0.0588, "as": 0.0588, "pd": 0.7, "ps": 0.7})
    sums = bodyhand.hand_sum([device], models, scale, -40, 1e-15, {"Y": 0.55, "VGND": 0.0, "VNB": 0.1})
    print(f"VNB: diode {sums['VNB'].diode:.4e} A, gmin {sums['VNB'].gmin:.6e} A")
    assert sums["VNB"].gmin == pytest.approx(-1e-15 * (0.1 - 0.45), rel=1e-12)
    assert sums["VNB"].diode < 0 and sums["VNB"].junctions == 2


@pytest.mark.parametrize("share, passes", [(1 - 0.99 * bodyhand.TOLERANCE, True), (1 + 0.99 * bodyhand.TOLERANCE, True),
                                           (1 - 1.01 * bodyhand.TOLERANCE, False),
                                           (1 + 1.01 * bodyhand.TOLERANCE, False)])
def test_judge_at_its_limits(share, passes):
    ratio, passed = bodyhand.judge(share * 2.4e-15, 2.4e-15)
    print(f"simulated at {share:.6f} of the hand sum: ratio {ratio:.6f}, {'pass' if passed else 'fail'}")
    assert passed == passes


@pytest.mark.parametrize("fault", ["doubled", "halved", "swapped"])
def test_a_factor_of_2_and_a_swap_fail(fault):
    right = {pin: SUMS[pin].total for pin in bodyhand.BODIES}
    assert all(row[-1] for row in bodyhand.compare(right, SUMS))
    simulated = {"doubled": {pin: 2 * value for pin, value in right.items()},
                 "halved": {pin: value / 2 for pin, value in right.items()},
                 "swapped": {"VPB": right["VNB"], "VNB": right["VPB"]}}[fault]
    rows = bodyhand.compare(simulated, SUMS)
    print(f"{fault}: " + ", ".join(f"{pin} ratio {ratio:.4f}" for pin, *_, ratio, _ in rows))
    assert not any(row[-1] for row in rows)


def test_hand_sums_a_swap_could_not_tell_apart_fail():
    near = 2.4e-15 * (1 + 0.5 * bodyhand.TOLERANCE)
    close = {"VPB": bodyhand.Sum(0.0, 2.4e-15, 24), "VNB": bodyhand.Sum(0.0, near, 16)}
    with pytest.raises(bodyhand.BodyHandError, match="a swap would pass"):
        bodyhand.compare({"VPB": 2.4e-15, "VNB": 2.4e-15}, close)


@pytest.mark.parametrize("simulated", [math.nan, math.inf])
def test_a_figure_that_is_not_a_number_fails(simulated):
    with pytest.raises(bodyhand.BodyHandError):
        bodyhand.judge(simulated, 2.4e-15)
    with pytest.raises(bodyhand.BodyHandError):
        bodyhand.judge(2.4e-15, 0.0)


def _one_line(error):
    print(f"fails with: {error.value}")
    assert "\n" not in str(error.value)


def test_a_missing_netlist_fails_before_any_run(tmp_path, monkeypatch):
    monkeypatch.setattr(deck, "EXTRACTED", tmp_path)
    with pytest.raises(deck.DeckError, match="no extracted netlist") as error:
        bodyhand.run(folder=tmp_path)
    _one_line(error)


@pytest.mark.parametrize("name", ["ad", "pd"])
def test_a_device_without_ad_or_pd_fails(tmp_path, name):
    text = (deck.EXTRACTED / f"{CLKINV}.spice").read_text()
    broken = re.sub(rf"^(X3 .*?) {name}=\S+", r"\1", text, count=1, flags=re.MULTILINE)
    assert broken != text
    path = tmp_path / f"{CLKINV}.spice"
    path.write_text(broken)
    with pytest.raises(bodyhand.BodyHandError, match=f"X3 gives no {name}") as error:
        bodyhand.transistors(path, "clkinv_8")
    _one_line(error)


def _kit_copy(folder, change=None):
    """The kit's global file and the nfet's subcircuit, with change applied to the subcircuit's text."""
    root = kit.combined() / "continuous"
    lines = (root / "models_fet.spice").read_text().splitlines()
    start = next(index for index, line in enumerate(lines) if line.split()[:2] == [".subckt", NFET])
    end = next(index for index in range(start, len(lines)) if lines[index].startswith(".ends"))
    section = "\n".join(lines[start:end + 1]) + "\n"
    if change:
        changed = change(section)
        assert changed != section
        section = changed
    (folder / "models_global.spice").write_text((root / "models_global.spice").read_text())
    (folder / "models_fet.spice").write_text(section)
    return [folder / "models_global.spice", folder / "models_fet.spice"]


@pytest.mark.parametrize("change, says", [
    (lambda text: text.replace("jss = 2.75E-3", "jss = 2.7x5E-3"), "not a plain number"),
    (lambda text: text.replace("jss = 2.75E-3", "jss = {2.75E-3*sw_func}"), "not a plain number"),
    (lambda text: text.rsplit(".ends", 1)[0], "has no .ends"),
    (lambda text: text.replace(" tnom = 30", ""), "no tnom"),
    (lambda text: text.replace(" diomod = 1", " diomod = 2"), "diomod = 1 only"),
    (lambda text: text.replace(" ad = {ad}", " ad = {2*ad}", 1), "passes ad"),
])
def test_a_garbled_parameter_file_fails(tmp_path, change, says):
    paths = _kit_copy(tmp_path, change)
    with pytest.raises(bodyhand.BodyHandError, match=re.escape(says)) as error:
        scale, models = bodyhand.read_models(paths, {NFET})

        # a garbled card of bin 48 shows when the device needs that bin
        bodyhand.bin_parameters(models[NFET], 0.42 * scale, 0.15 * scale)
    _one_line(error)


def test_an_unchanged_copy_reads(tmp_path):
    scale, models = bodyhand.read_models(_kit_copy(tmp_path), {NFET})
    names, values = bodyhand.bin_parameters(models[NFET], 0.42 * scale, 0.15 * scale)
    print(f"scale {scale:g}, bins {names}: {values.source}")
    assert scale == 1e-6 and names == ["nshort_model.48"] and values.source.emission == 1.2928


def test_a_missing_model_file_or_subcircuit_fails(tmp_path):
    with pytest.raises(bodyhand.BodyHandError, match="no such model file") as error:
        bodyhand.read_models([tmp_path / "models_fet.spice"], {NFET})
    _one_line(error)
    with pytest.raises(bodyhand.BodyHandError, match=f"no subcircuit {PFET}") as error:
        bodyhand.read_models(_kit_copy(tmp_path), {NFET, PFET})
    _one_line(error)


def test_a_garbled_kit_fails_before_any_run(tmp_path, monkeypatch):
    paths = _kit_copy(tmp_path, lambda text: text.replace(NFET, NFET + "_renamed", 1))
    monkeypatch.setattr(bodyhand, "model_files", lambda process: paths)
    with pytest.raises(bodyhand.BodyHandError, match="no subcircuit") as error:
        bodyhand.run(folder=tmp_path)
    _one_line(error)


# real ngspice: clkinv_8 at coldstart with A low, four op points
def test_the_real_point(tmp_path):
    result = bodyhand.run(folder=tmp_path)
    for line in bodyhand.report_lines(result):
        print(line)
    for pin, simulated, hand, diode, leak, ratio, passed in result["rows"]:
        assert passed and abs(ratio - 1) < 1e-6
        assert hand == pytest.approx(diode + leak) and abs(diode) < 0.01 * abs(hand)
    assert result["rows"][0][2] > 0 and result["rows"][1][2] > 0


def test_body_bias_swapped_in_the_deck_fails(tmp_path, monkeypatch):
    supplies = deck.supplies

    def swapped(corner):
        return re.sub(r"vvpb vpb 0 (\S+)\nvvnb vnb 0 (\S+)", r"vvpb vpb 0 \2\nvvnb vnb 0 \1", supplies(corner))

    monkeypatch.setattr(deck, "supplies", swapped)
    result = bodyhand.run(folder=tmp_path)
    for pin, simulated, hand, *_, ratio, passed in result["rows"]:
        print(f"{pin}: simulated {simulated:.4e} A against {hand:.4e} A, ratio {ratio:.4g}")
        assert not passed


def test_the_command_fails_with_one_line(tmp_path, monkeypatch, capsys):
    from warmvt import __main__ as command
    monkeypatch.setattr(deck, "EXTRACTED", tmp_path / "none")
    assert command.entry(["bodyhand"]) == 1
    lines = capsys.readouterr().err.strip().splitlines()
    print(lines)
    assert lines[-1].startswith("warmvt: ") and "no extracted netlist" in lines[-1]
