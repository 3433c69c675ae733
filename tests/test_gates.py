"""Accuracy gates hold the specification's bounds"""

import tomllib
from pathlib import Path

from warmvt.checks import paths, unseen


def test_gate_bounds_are_the_specifications():
    assert unseen.LIMIT_PCT == 5.0
    assert unseen.LIMIT_S == 2e-12
    assert paths.BOUND == 0.10


def test_signoff_configuration_widens_nothing():
    for path in Path("signoff").glob("*.toml"):
        config = tomllib.loads(path.read_text())
        assert "wider" not in config.get("models", {}), path
