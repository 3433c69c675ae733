"""Shared fixtures"""

import pytest

from warmvt.cells import extract
from warmvt.spice import cache, deck


@pytest.fixture(scope="session", autouse=True)
def fresh_cache(tmp_path_factory):
    """A cache of the test session's own, so that every test simulates afresh."""
    original = cache.CACHE
    cache.CACHE = tmp_path_factory.mktemp("cache")
    yield cache.CACHE
    cache.CACHE = original


@pytest.fixture(scope="session")
def extracted(tmp_path_factory):
    """clkinv_8 and buf_1 extracted once into a folder of the test session."""
    folder = tmp_path_factory.mktemp("extracted")
    extract.extract(["clkinv_8", "buf_1"], folder=folder, scratch=tmp_path_factory.mktemp("magic"))
    original = deck.EXTRACTED
    deck.EXTRACTED = folder
    yield folder
    deck.EXTRACTED = original
