"""Shared fixtures"""

import pytest

from warmvt.cells import extract
from warmvt.spice import deck


@pytest.fixture(scope="session")
def extracted(tmp_path_factory):
    """clkinv_8 and buf_1 extracted once into a folder of the test session."""
    folder = tmp_path_factory.mktemp("extracted")
    extract.extract(["clkinv_8", "buf_1"], folder=folder, scratch=tmp_path_factory.mktemp("magic"))
    original = deck.EXTRACTED
    deck.EXTRACTED = folder
    yield folder
    deck.EXTRACTED = original
