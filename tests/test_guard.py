# ============================================================================
# test_guard.py -- the own guard check on built cases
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

from indgrid import draw, kit                      # noqa: E402
from indgrid.cells.guard_ring import guard_ring    # noqa: E402
from indgrid.checks import guard                   # noqa: E402

PSD_SPACE = 350          # a generated ring stays this far outside the device's cell bbox
MARGIN = 400             # the margin the cases use (dbu)


# ----------------------------------------------------------------------------
# Building cases
# ----------------------------------------------------------------------------

class Case:
    def __init__(self):
        self.layout = kit.new_layout()
        self.top = self.layout.create_cell("TOP")
        self.npn = None
        self.boxes = []

    def device(self, x_um=0.0, y_um=0.0):
        """Place one npn13G2; return its cell bbox in the top cell (dbu)."""
        if self.npn is None:
            self.npn = kit.pcell(self.layout, "npn13G2", Nx=1)
        move = db.Trans(db.Vector(kit.to_dbu(x_um), kit.to_dbu(y_um)))
        self.top.insert(db.CellInstArray(self.npn.cell_index(), move))
        box = self.npn.bbox().transformed(move)
        self.boxes.append(box)
        return box

    def trans(self):
        """The TRANS box of the first device (dbu)."""
        index = self.layout.layer(*kit.layer("TRANS.drawing"))
        return self.npn.bbox_per_layer(index).transformed(db.Trans())

    def ring(self, enclosed, kind="ptap", net="VSS", width=0.5):
        for box in self.boxes:
            assert enclosed.contains(box.enlarged(PSD_SPACE, PSD_SPACE).p1)
            assert enclosed.contains(box.enlarged(PSD_SPACE, PSD_SPACE).p2)
        return guard_ring(self.top, enclosed, width, kind, net)

    def clear(self, name):
        self.top.shapes(self.layout.layer(*kit.layer(name))).clear()

    def write(self, folder, name="case"):
        path = Path(folder) / f"{name}.gds"
        self.layout.write(str(path))
        return path


def around(*boxes, left=MARGIN, right=MARGIN, bottom=MARGIN, top=MARGIN):
    whole = db.Box()
    for box in boxes:
        whole += box
    return db.Box(whole.left - left, whole.bottom - bottom, whole.right + right, whole.top + top)


def hand_ring(cell, enclosed, width=500, gap=0, net="VSS"):
    """A ptap ring drawn box by box; the bottom bar is split by a gap of `gap` dbu."""
    outer = enclosed.enlarged(width, width)
    grow = draw.um(kit.rule("pSD_c1"))
    cut = draw.snap(enclosed.center().x)
    bars = [
        db.Box(outer.left, outer.bottom, cut, enclosed.bottom),             # bottom, left part
        db.Box(cut + gap, outer.bottom, outer.right, enclosed.bottom),      # bottom, right part
        db.Box(outer.left, enclosed.top, outer.right, outer.top),           # top
        db.Box(outer.left, enclosed.bottom, enclosed.left, enclosed.top),   # left
        db.Box(enclosed.right, enclosed.bottom, outer.right, enclosed.top), # right
    ]
    for bar in bars:
        draw.box(cell, "Activ.drawing", bar.left, bar.bottom, bar.right, bar.top)
        draw.box(cell, "Metal1.drawing", bar.left, bar.bottom, bar.right, bar.top)
        psd = bar.enlarged(grow, grow)
        draw.box(cell, "pSD.drawing", psd.left, psd.bottom, psd.right, psd.top)
    size = draw.um(kit.rule("Cnt_a"))
    row = draw.snap(enclosed.bottom - width / 2)
    for x in (outer.left + width // 2, outer.right - width // 2):
        x0 = draw.snap(x - size / 2)
        draw.box(cell, "Cont.drawing", x0, row - size // 2, x0 + size, row - size // 2 + size)
    draw.label(cell, "Metal1", net, db.Point(outer.left + width // 2, row))


def run_cli(*arguments):
    env = dict(os.environ)
    env["PYTHONPATH"] = os.pathsep.join(filter(None, [str(REPO), env.get("PYTHONPATH", "")]))
    done = subprocess.run([sys.executable, "-m", "indgrid.checks", "guard", *map(str, arguments)],
                          cwd=REPO, env=env, capture_output=True, text=True, timeout=300)
    lines = done.stdout.strip().splitlines()
    return done.returncode, lines, done


def passes(path, **options):
    failures = guard.check(path, **options)
    assert failures == [], failures
    return failures


def fails(path, **options):
    failures = guard.check(path, **options)
    assert failures, "the check passed a case that must fail"
    return failures


# ----------------------------------------------------------------------------
# Rings that pass
# ----------------------------------------------------------------------------

def test_clean_ring_around_one_device_passes(tmp_path):
    case = Case()
    box = case.device()
    case.ring(around(box))
    path = case.write(tmp_path)
    assert guard.check(path) == []
    assert guard.check(path).devices == 1
    code, lines, done = run_cli(path)
    assert code == 0, done
    assert lines[-1] == "guard: PASS (1 npn13G2 in closed rings)"


def test_clean_ring_around_two_devices_passes(tmp_path):
    case = Case()
    first = case.device(0.0)
    second = case.device(8.0)
    assert not first.overlaps(second)
    case.ring(around(first, second))
    path = case.write(tmp_path)
    failures = guard.check(path)
    assert failures == [] and failures.devices == 2
    code, lines, _ = run_cli(path)
    assert code == 0 and lines[-1] == "guard: PASS (2 npn13G2 in closed rings)"


# ----------------------------------------------------------------------------
# Closed or open
# ----------------------------------------------------------------------------

def test_hand_drawn_closed_ring_passes(tmp_path):
    """The control for the gap case: same boxes, the bottom halves abut."""
    case = Case()
    box = case.device()
    hand_ring(case.top, around(box), gap=0)
    passes(case.write(tmp_path))


def test_ring_with_one_dbu_gap_fails(tmp_path):
    case = Case()
    box = case.device()
    enclosed = around(box)
    hand_ring(case.top, enclosed, gap=1)
    failures = fails(case.write(tmp_path))
    # The ring has no hole, so it holds nothing; what is left is the
    # PCell's own contactless Activ ring, which is not tied to VSS.
    assert all("-3.750" not in line for line in failures), failures
    assert any("not tied to VSS" in line for line in failures), failures


# ----------------------------------------------------------------------------
# Distance
# ----------------------------------------------------------------------------

def test_trans_gap_of_cases():
    """The geometry the distance cases rely on: MARGIN + cell bbox - TRANS = 1.3 um."""
    case = Case()
    box = case.device()
    trans = case.trans()
    gaps = [trans.left - box.left, box.right - trans.right,
            trans.bottom - box.bottom, box.top - trans.top]
    assert gaps == [900, 900, 900, 900]


def test_ring_exactly_at_distance_passes(tmp_path):
    case = Case()
    box = case.device()
    case.ring(around(box))                       # 900 + 400 = 1300 dbu on every side
    path = case.write(tmp_path)
    passes(path, distance_um=1.3)
    code, lines, _ = run_cli(path, "--distance", "1.3")
    assert code == 0 and lines[-1].startswith("guard: PASS")
    # one dbu less of limit fails
    failures = fails(path, distance_um=1.299)
    assert len(failures) == 1 and "lies 1.300 um" in failures[0]


def test_ring_one_dbu_farther_fails(tmp_path):
    case = Case()
    box = case.device()
    case.ring(around(box, left=MARGIN + 1, right=MARGIN + 1, bottom=MARGIN + 1, top=MARGIN + 1))
    path = case.write(tmp_path)
    failures = fails(path, distance_um=1.3)
    assert len(failures) == 1 and "lies 1.301 um" in failures[0], failures
    code, lines, _ = run_cli(path, "--distance", "1.3")
    assert code == 1 and lines[-1] == "guard: FAIL (1 failing places)"
    passes(path, distance_um=1.301)


@pytest.mark.parametrize("near", ["left", "right"])
def test_uneven_ring_judged_by_least_distance(tmp_path, near):
    """1.3 um on the near side, 2.5 um on the far side, 1.6 um above and below."""
    case = Case()
    box = case.device()
    sides = {"left": MARGIN, "right": MARGIN}
    sides["right" if near == "left" else "left"] = MARGIN + 1200
    case.ring(around(box, bottom=MARGIN + 300, top=MARGIN + 300, **sides))
    path = case.write(tmp_path)
    passes(path, distance_um=2.0)                 # the far side (2.5) is over 2.0
    passes(path, distance_um=1.3)
    failures = fails(path, distance_um=1.299)
    assert len(failures) == 1 and "lies 1.300 um" in failures[0], failures


# ----------------------------------------------------------------------------
# Tie to ground
# ----------------------------------------------------------------------------

def test_unlabelled_ring_fails(tmp_path):
    case = Case()
    case.ring(around(case.device()))
    case.clear("Metal1.text")
    failures = fails(case.write(tmp_path))
    assert len(failures) == 1 and "no Metal1.text 'VSS'" in failures[0], failures


def test_ring_labelled_with_other_net_fails(tmp_path):
    case = Case()
    case.ring(around(case.device()), net="VDD")
    path = case.write(tmp_path)
    failures = fails(path)
    assert len(failures) == 1 and "labels there: 'VDD'" in failures[0], failures
    passes(path, ground="VDD")
    code, lines, _ = run_cli(path)
    assert code == 1 and lines[-1].startswith("guard: FAIL")


def test_ring_without_contacts_fails(tmp_path):
    case = Case()
    case.ring(around(case.device()))
    case.clear("Cont.drawing")
    failures = fails(case.write(tmp_path))
    assert len(failures) == 1 and "no Cont.drawing over the ring" in failures[0], failures


def test_label_off_the_ring_metal_fails(tmp_path):
    case = Case()
    box = case.device()
    enclosed = around(box)
    case.ring(enclosed)
    case.clear("Metal1.text")
    draw.box(case.top, "Metal1.drawing", -20000, -20000, -19000, -19000)
    draw.label(case.top, "Metal1", "VSS", db.Point(-19500, -19500))
    fails(case.write(tmp_path))


# ----------------------------------------------------------------------------
# No ptap ring
# ----------------------------------------------------------------------------

def test_ntap_ring_fails(tmp_path):
    case = Case()
    case.ring(around(case.device()), kind="ntap")
    failures = fails(case.write(tmp_path))
    assert all("-3.750" not in line for line in failures), failures


def test_ptap_ring_inside_nwell_fails(tmp_path):
    """Activ and pSD inside NWell is p+ in the well, not a substrate tap."""
    case = Case()
    enclosed = around(case.device())
    outer = case.ring(enclosed)
    well = db.Region(outer.enlarged(300, 300)) - db.Region(enclosed.enlarged(-300, -300))
    draw.shapes(case.top, "NWell.drawing").insert(well)
    failures = fails(case.write(tmp_path))
    assert all("-3.750" not in line for line in failures), failures


def test_no_ring_fails(tmp_path):
    case = Case()
    case.device()
    path = case.write(tmp_path)
    fails(path)
    code, lines, _ = run_cli(path)
    assert code == 1 and lines[-1].startswith("guard: FAIL")


def test_device_outside_ring_fails(tmp_path):
    case = Case()
    inner = case.device(0.0)
    case.ring(around(inner))
    case.device(20.0)
    failures = fails(case.write(tmp_path))
    assert failures.devices == 2
    assert failures and all(line.startswith("npn13G2 at (20.000, 0.225) um") for line in failures), failures


def test_device_judged_through_hierarchy(tmp_path):
    """A device and its ring one level down, placed off the origin, still pass."""
    case = Case()
    block = case.layout.create_cell("BLOCK")
    npn = kit.pcell(case.layout, "npn13G2", Nx=1)
    block.insert(db.CellInstArray(npn.cell_index(), db.Trans()))
    guard_ring(block, npn.bbox().enlarged(MARGIN, MARGIN), 0.5, "ptap", "VSS")
    case.top.insert(db.CellInstArray(block.cell_index(), db.Trans(db.Trans.R90, db.Vector(50000, 7000))))
    failures = guard.check(case.write(tmp_path))
    assert failures == [] and failures.devices == 1


# ----------------------------------------------------------------------------
# Inputs the check cannot judge: exit 2, never a pass
# ----------------------------------------------------------------------------

def assert_error(code, lines, done):
    assert code == 2, done
    assert lines and lines[-1].startswith("guard: ERROR"), done
    assert not any("PASS" in line for line in lines)


def test_missing_file_is_an_error(tmp_path):
    assert_error(*run_cli(tmp_path / "missing.gds"))


def test_garbled_file_is_an_error(tmp_path):
    noise = random.Random(7).randbytes(4096)
    path = tmp_path / "garbled.gds"
    path.write_bytes(noise)
    assert_error(*run_cli(path))
    # a GDS HEADER record followed by noise as well
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + noise)
    assert_error(*run_cli(path))


def test_gds_without_npn_is_an_error(tmp_path):
    case = Case()
    case.ring(db.Box(0, 0, 10000, 10000))
    assert_error(*run_cli(case.write(tmp_path, "no_npn")))
    with pytest.raises(guard.CheckError):
        guard.check(tmp_path / "no_npn.gds")


def test_gds_without_cells_is_an_error(tmp_path):
    path = tmp_path / "empty.gds"
    kit.new_layout().write(str(path))
    assert_error(*run_cli(path))


def test_several_top_cells_need_a_name(tmp_path):
    case = Case()
    case.ring(around(case.device()))
    other = case.layout.create_cell("OTHER")
    draw.box(other, "Metal1.drawing", 0, 0, 100, 100)
    path = case.write(tmp_path)
    assert_error(*run_cli(path))
    code, lines, _ = run_cli(path, "--cell", "TOP")
    assert code == 0 and lines[-1].startswith("guard: PASS")
    assert_error(*run_cli(path, "--cell", "NOPE"))


def test_bad_arguments_are_an_error(tmp_path):
    case = Case()
    case.ring(around(case.device()))
    path = case.write(tmp_path)
    assert_error(*run_cli(path, "--distance", "nan"))
    code, _, done = run_cli(path, "--distance", "two")
    assert code == 2, done
