# ============================================================================
# test_devices.py -- the own devices check on kit PCells
# ============================================================================

import os
import random
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

REPO = Path(__file__).resolve().parents[1]
if str(REPO) not in sys.path:
    sys.path.insert(0, str(REPO))

from indgrid import gds, kit            # noqa: E402
from indgrid.checks import CheckError   # noqa: E402
from indgrid.checks import devices      # noqa: E402

NPN_PITCH = 6700         # npn13G2 Nx 1 outline width, so units abut (dbu)
SPACE     = 20000        # between devices of the cases (dbu)


# ----------------------------------------------------------------------------
# Building cases
# ----------------------------------------------------------------------------

class Case:
    """A top cell of kit PCells, some copied into plain cells and edited."""

    def __init__(self):
        self.layout = kit.new_layout()
        self.top = self.layout.create_cell("TOP")
        self.copies = 0

    def pcell(self, kind, **parameters):
        return kit.pcell(self.layout, kind, **parameters)

    def place(self, cell, x=0, y=0, rotation=0, mirror=False):
        self.top.insert(db.CellInstArray(cell.cell_index(), db.Trans(rotation, mirror, x, y)))
        return cell

    def edited(self, cell, name, change):
        """A plain copy of a PCell with change(region, bbox) applied to one layer."""
        self.copies += 1
        copy = self.layout.create_cell(f"{cell.name}_edit{self.copies}")
        copy.copy_shapes(cell)
        shapes = copy.shapes(self.layout.layer(*kit.layer(name)))
        found = db.Region(shapes)
        shapes.clear()
        shapes.insert(change(found, found.bbox()))
        return copy

    def box(self, name, left, bottom, right, top):
        self.top.shapes(self.layout.layer(*kit.layer(name))).insert(db.Box(left, bottom, right, top))

    def write(self, folder, name="case"):
        path = Path(folder) / f"{name}.gds"
        self.layout.write(str(path))
        return path


def narrower(step):
    """Cut step dbu off the right edge of a layer's shapes."""
    return lambda found, box: found - db.Region(db.Box(box.right - step, box.bottom, box.right, box.top))


def taller(step):
    return lambda found, box: found + db.Region(db.Box(box.left, box.top, box.right, box.top + step))


def run_cli(*arguments):
    env = dict(os.environ)
    env["PYTHONPATH"] = os.pathsep.join(filter(None, [str(REPO), env.get("PYTHONPATH", "")]))
    done = subprocess.run([sys.executable, "-m", "indgrid.checks", "devices", *map(str, arguments)],
                          cwd=REPO, env=env, capture_output=True, text=True, timeout=300)
    return done.returncode, done.stdout.strip().splitlines(), done


def passes(path):
    failures = devices.check(path)
    assert failures == [], failures
    return failures


def fails(path):
    failures = devices.check(path)
    assert failures, "the check passed a case that must fail"
    return failures


# ----------------------------------------------------------------------------
# Devices as the kit draws them
# ----------------------------------------------------------------------------

def test_kit_devices_pass(tmp_path):
    case = Case()
    single = case.pcell("npn13G2", Nx=1)
    triple = case.pcell("npn13G2", Nx=3)
    case.place(single, 0)
    case.place(single, NPN_PITCH)
    case.place(triple, 3 * SPACE)
    case.place(case.pcell("rppd", w="1u", l="10u"), 0, SPACE)
    case.place(case.pcell("cmim", w="10u", l="20u"), SPACE, SPACE)
    path = case.write(tmp_path)
    failures = passes(path)
    assert failures.counts == {"npn13G2": 3, "rppd": 1, "cmim": 1}

    code, lines, done = run_cli(path)
    assert code == 0, done
    assert "npn13G2 compared exactly: Activ.drawing, Activ.mask, Cont.drawing, EmWind.drawing, " \
           "HeatTrans.drawing, TRANS.drawing, nSD.block, pSD.drawing" in lines
    assert "rppd wiring, the PCell's shapes present: Metal1.drawing, Metal1.pin" in lines
    assert lines[-1] == f"devices: PASS {path} (3 npn13G2, 1 rppd, 1 cmim drawn as the kit's PCells)"


def test_units_under_one_trans_are_told_apart(tmp_path):
    """Two units close enough that their TRANS merge are two runs of emitters."""
    case = Case()
    unit = case.pcell("npn13G2", Nx=2)
    case.place(unit, 0)
    case.place(unit, 5000)
    failures = passes(case.write(tmp_path))
    assert failures.counts == {"npn13G2": 2}


@pytest.mark.parametrize("rotation, mirror", [(2, False), (1, False), (0, True), (3, True)])
def test_shifted_and_turned_devices_pass(tmp_path, rotation, mirror):
    """Off the grid and turned, each device is still the same shape."""
    case = Case()
    case.place(case.pcell("npn13G2", Nx=2), 1233, 4567, rotation, mirror)
    case.place(case.pcell("rppd", w="0.5u", l="4u"), SPACE + 1, 3, rotation, mirror)
    case.place(case.pcell("cmim", w="6u", l="9u"), 2 * SPACE - 7, 11, rotation, mirror)
    failures = passes(case.write(tmp_path))
    assert failures.counts == {"npn13G2": 1, "rppd": 1, "cmim": 1}


# ----------------------------------------------------------------------------
# Devices one step off the kit's
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("step", [1, 5, 35])
def test_narrower_npn_activ_fails(tmp_path, step):
    case = Case()
    unit = case.pcell("npn13G2", Nx=1)
    case.place(unit, 0)
    case.place(case.edited(unit, "Activ.mask", narrower(step)), NPN_PITCH)
    case.place(unit, 2 * NPN_PITCH)
    failures = fails(case.write(tmp_path))
    area = step * 1600 * 1e-6
    assert failures == [f"npn13G2 at (6.700, 0.000) um, Nx 1, R0: Activ.mask differs by {area:.6f} um2 "
                        f"({area:.6f} missing, 0.000000 extra)"]

    code, lines, done = run_cli(tmp_path / "case.gds")
    assert code == 1, done
    assert lines[-1] == f"devices: FAIL {tmp_path / 'case.gds'} (1 failing places among 3 npn13G2)"


@pytest.mark.parametrize("first, second", [(35, 5), (5, 35)])
def test_largest_difference_comes_first(tmp_path, first, second):
    case = Case()
    unit = case.pcell("npn13G2", Nx=1)
    case.place(case.edited(unit, "Activ.mask", narrower(first)), 0)
    case.place(case.edited(unit, "Activ.mask", narrower(second)), SPACE)
    failures = fails(case.write(tmp_path))
    assert len(failures) == 2
    assert "differs by 0.056000 um2" in failures[0] and "differs by 0.008000 um2" in failures[1]
    assert failures[0].startswith("npn13G2 at (0.000" if first == 35 else "npn13G2 at (20.000")


def test_longer_rppd_body_fails(tmp_path):
    case = Case()
    segment = case.pcell("rppd", w="1u", l="10u")
    case.place(segment, 0)
    case.place(case.edited(segment, "PolyRes.drawing", taller(5)), 5000)
    failures = fails(case.write(tmp_path))
    assert all(line.startswith("rppd at (5.500, 5.0025) um, w 1 um l 10.005 um, R0: ") for line in failures), failures
    assert any("GatPoly.drawing differs by" in line for line in failures), failures


@pytest.mark.parametrize("name", ["MIM.drawing", "Metal5.drawing", "TopMetal1.drawing"])
def test_smaller_cmim_plate_fails(tmp_path, name):
    case = Case()
    plate = case.pcell("cmim", w="20u", l="20u")
    case.place(plate, 0)
    case.place(case.edited(plate, name, narrower(5)), 2 * SPACE)
    failures = fails(case.write(tmp_path))
    where = "cmim at (49.9975, 10.000) um" if name == "MIM.drawing" else "cmim at (50.000, 10.000) um"
    assert all(line.startswith(where) for line in failures), failures


def test_pcell_edited_in_place_fails(tmp_path):
    """A variant edited inside the GDS keeps its PCell context, and a plain read draws it anew."""
    case = Case()
    unit = case.place(case.pcell("npn13G2", Nx=1))
    activ = unit.shapes(case.layout.layer(*kit.layer("Activ.mask")))
    found = db.Region(activ)
    activ.clear()
    activ.insert(narrower(35)(found, found.bbox()))
    path = case.write(tmp_path)

    layout, top = gds.read(path)
    redrawn = gds.region(layout, top, "Activ.mask").area()
    assert redrawn == found.area()
    failures = fails(path)
    assert len(failures) == 1 and "Activ.mask differs by 0.056000 um2" in failures[0], failures


# ----------------------------------------------------------------------------
# Shapes added inside a footprint
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name, reported", [
    ("Activ.drawing", True),      # the npn13G2 PCell draws Activ
    ("GatPoly.drawing", False),   # it draws no GatPoly
    ("Metal1.drawing", False),    # wiring may add Metal1
])
def test_added_shape_is_reported_on_a_compared_layer(tmp_path, name, reported):
    case = Case()
    case.place(case.pcell("npn13G2", Nx=1))
    case.box(name, -2000, -2000, -1500, -1500)
    failures = devices.check(case.write(tmp_path))
    if reported:
        assert failures == ["npn13G2 at (0.000, 0.000) um, Nx 1, R0: Activ.drawing differs by 0.250000 um2 "
                            "(0.000000 missing, 0.250000 extra)"]
    else:
        assert failures == []


def test_missing_wiring_shape_fails(tmp_path):
    case = Case()
    unit = case.pcell("npn13G2", Nx=1)
    case.place(case.edited(unit, "Metal2.drawing", narrower(5)))
    failures = fails(case.write(tmp_path))
    assert failures == ["npn13G2 at (0.000, 0.000) um, Nx 1, R0: Metal2.drawing lacks 0.007775 um2 "
                        "of the PCell's shapes"]


@pytest.mark.parametrize("width, reported", [(100, True), (101, False)])
def test_grown_wiring_shape_is_a_sliver(tmp_path, width, reported):
    """A wire landing on the emitter pad passes, the pad grown by a sliver fails."""
    case = Case()
    case.place(case.pcell("npn13G2", Nx=1))
    case.box("Metal2.drawing", 925, -785, 925 + width, 770)
    failures = devices.check(case.write(tmp_path))
    if reported:
        assert failures == ["npn13G2 at (0.000, 0.000) um, Nx 1, R0: Metal2.drawing adds slivers of "
                            "0.155500 um2 at most 0.1 um wide to the PCell's shapes"]
    else:
        assert failures == []


# ----------------------------------------------------------------------------
# Devices that cannot be identified
# ----------------------------------------------------------------------------

def test_trans_without_emitter_fails(tmp_path):
    case = Case()
    unit = case.pcell("npn13G2", Nx=1)
    case.place(case.edited(unit, "EmWind.drawing", lambda found, box: db.Region()))
    failures = fails(case.write(tmp_path))
    assert failures == ["npn13G2 at (0.000, 0.225) um: cannot identify, TRANS.drawing holds no EmWind.drawing"]


def test_unmarked_pcell_fails(tmp_path):
    """A cell named as the kit's PCell with no emitter is counted against the devices found."""
    case = Case()
    unit = case.pcell("npn13G2", Nx=1)
    blank = case.layout.create_cell("npn13G2$9")
    blank.copy_shapes(unit)
    blank.shapes(case.layout.layer(*kit.layer("EmWind.drawing"))).clear()
    case.place(unit, 0)
    case.place(blank, SPACE)
    failures = fails(case.write(tmp_path))
    assert "cells named npn13G2 are placed 2 times, but only 1 npn13G2 are recognised" in failures, failures


# ----------------------------------------------------------------------------
# Inputs the check cannot run on
# ----------------------------------------------------------------------------

def assert_error(code, lines, done, says=""):
    assert code == 2, done
    assert any(line.startswith("devices: ERROR") and says in line for line in lines), lines
    assert not any("PASS" in line for line in lines)


def test_missing_file_is_an_error(tmp_path):
    assert_error(*run_cli(tmp_path / "missing.gds"), "no GDS at")
    with pytest.raises(CheckError):
        devices.check(tmp_path / "missing.gds")


def test_garbled_file_is_an_error(tmp_path):
    noise = random.Random(17).randbytes(4096)
    path = tmp_path / "garbled.gds"
    path.write_bytes(noise)
    assert_error(*run_cli(path), "not a GDSII stream")
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + noise)
    assert_error(*run_cli(path))


def test_truncated_file_is_an_error(tmp_path):
    case = Case()
    case.place(case.pcell("npn13G2", Nx=1))
    path = case.write(tmp_path)
    path.write_bytes(path.read_bytes()[:-40])
    assert_error(*run_cli(path))


def test_cell_without_devices_is_an_error(tmp_path):
    case = Case()
    case.box("Metal1.drawing", 0, 0, 1000, 1000)
    path = case.write(tmp_path)
    assert_error(*run_cli(path), "holds no npn13G2, rppd or cmim")


def test_one_failing_file_fails_the_run(tmp_path):
    case = Case()
    case.place(case.pcell("rppd", w="1u", l="10u"))
    good = case.write(tmp_path, "good")
    code, lines, done = run_cli(good, tmp_path / "missing.gds")
    assert code == 2 and lines[-1] == "devices: FAIL (1 of 2 files pass)", done
