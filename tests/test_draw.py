# ============================================================================
# test_draw.py -- via arrays keep the kit's array spacing
# ============================================================================

import klayout.db as db
import pytest

from indgrid import draw, kit


def cuts(width_um, height_um):
    layout = kit.new_layout()
    cell = layout.create_cell("vias")
    area = db.Box(0, 0, draw.um(width_um), draw.um(height_um))
    return sorted((box.left, box.bottom) for box in draw.via_array(cell, "Via1", area))


def spacings(values):
    ordered = sorted(set(values))
    size = draw.via_size()
    return {second - first - size for first, second in zip(ordered, ordered[1:])}


@pytest.mark.parametrize("width, height", [(1.5, 1.5), (1.7, 1.7), (1.8, 1.8), (3.0, 3.0), (3.0, 0.6), (0.6, 3.0)])
def test_arrays_over_three_by_three_space_their_rows(width, height):
    placed = cuts(width, height)
    columns = len({x for x, _ in placed})
    rows = len({y for _, y in placed})
    row_space = spacings([y for _, y in placed])
    column_space = spacings([x for x, _ in placed])
    if columns > 3 and rows > 3:
        assert row_space == {draw.via_array_space()}
    else:
        assert row_space <= {draw.via_space()}
    assert column_space <= {draw.via_space()}


@pytest.mark.parametrize("side, columns, rows", [(1.5, 3, 3), (1.7, 4, 3), (1.8, 4, 4), (3.0, 7, 6)])
def test_array_counts_at_the_three_by_three_edge(side, columns, rows):
    """1.7 um holds 4 rows only at the plain space, so it keeps 3; 1.8 um holds 4 at the array space."""
    placed = cuts(side, side)
    assert (len({x for x, _ in placed}), len({y for _, y in placed})) == (columns, rows)
