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


def split_grids(record, dropped=1):
    """A copy of a record whose fall tables lose one slew and one load, each arc with its own index.

    The rise tables keep the record's grid, so every arc's two output edges sit on
    different grids, as a characterisation that refines each session apart leaves them.
    """
    import copy

    record = copy.deepcopy(record)
    index = record.pop("index")
    slews = [value for position, value in enumerate(index["slew_s"]) if position != dropped]
    loads = [value for position, value in enumerate(index["load_f"]) if position != dropped]
    for arc in record["arcs"]:
        arc["index"] = {}
        for edge in ("rise", "fall"):
            keys = [key for key in (f"cell_{edge}_s", f"{edge}_transition_s", f"{edge}_energy_j") if key in arc]
            if not keys:
                continue
            if edge == "rise":
                arc["index"][edge] = {"slew_s": index["slew_s"], "load_f": index["load_f"]}
                continue
            arc["index"][edge] = {"slew_s": slews, "load_f": loads}
            for key in keys:
                arc[key] = [[value for column, value in enumerate(row) if column != dropped]
                            for position, row in enumerate(arc[key]) if position != dropped]
    return record
