# ============================================================================
# test_schematics.py -- generated drawings match their generator
# ============================================================================

import importlib.util
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("schematics", REPO / "benches" / "schematics.py")
schematics = importlib.util.module_from_spec(spec)
spec.loader.exec_module(schematics)

DRAWINGS = schematics.drawings()


@pytest.mark.parametrize("name", sorted(DRAWINGS))
def test_committed_drawing_is_the_generated_one(name):
    committed = REPO / "xschem" / f"{name}.sch"
    assert committed.is_file(), f"{committed} is missing; run python3 benches/schematics.py"
    assert committed.read_text() == DRAWINGS[name], f"{committed} differs; run python3 benches/schematics.py"
    assert schematics.NOTE in DRAWINGS[name]


def test_every_rarray_and_mim_cell_has_a_drawing():
    cells = set(schematics.RARRAYS) | set(schematics.MIMS)
    assert cells == set(DRAWINGS) and cells
