"""Paper delay report"""

from warmvt.delay import paper


def test_same_text_every_run(tmp_path):
    first, second = paper.body(), paper.body()
    path = tmp_path / "paper.md"
    print(f"{len(first.splitlines())} lines")
    assert first == second
    assert paper.write(path=path, command="python3 -m warmvt paper")
    written = path.read_bytes()
    assert not paper.write(path=path, command="python3 -m warmvt paper")
    assert path.read_bytes() == written
    assert len(written.decode().splitlines()) < 150


def test_misprints_and_stated_differences():
    text = paper.body()
    for item in ("no factor T before the root", "Vth where Vib belongs", "2(Vth0 - VDD) for (2 Vth0 - VDD)",
                 "t_a for t_n", "0.14 to 0.17 ns", "about 0.04 ns", "0.15 ns", "0.028 ns"):
        print(f"{item}: {item in text}")
        assert item in text

    # (10) - (15) at 0.5 V is 0.1736 - 0.09996 = 0.07364 ns
    row = next(line for line in text.splitlines() if line.startswith("| 0.50 | 0.07"))
    print(row)
    assert row == "| 0.50 | 0.07364 | 0.02749 |"


def test_body_driven_flag_at_the_set_is_shown():
    row = next(line for line in paper.body().splitlines() if line.startswith("| 0.50 | 0.1736"))
    print(row)
    assert row == "| 0.50 | 0.1736 | none | 0.09996 | not saturated | 0.1461 | not saturated |"
