# ============================================================================
# test_dummies.py -- the own dummies check on built rows and banks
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

from indgrid import draw, kit                 # noqa: E402
from indgrid.cells.mim_bank import mim_bank   # noqa: E402
from indgrid.checks import dummies            # noqa: E402
from indgrid.testcells import MIMS            # noqa: E402
from layouts import Array                     # noqa: E402

PITCH  = 2000            # segment pitch of the cases (dbu)
WIDTH  = "0.5u"
LENGTH = "2u"            # segment length; 0.5 % shorter is 1.99u
SHORT  = "1.99u"


# ----------------------------------------------------------------------------
# Building rows
# ----------------------------------------------------------------------------

def row(array, plan, y=0, pitch=PITCH, moves=None, lengths=None, widths=None, first=1, kind="rppd"):
    """A row from a plan: D a dummy on VSS, M a resistor of its own, labelled on its heads."""
    moves, lengths, widths = moves or {}, lengths or {}, widths or {}
    placed, number = [], first
    for index, letter in enumerate(plan):
        x = index * pitch + moves.get(index, 0)
        segment = array.segment(x, y, kind=kind, w=widths.get(index, WIDTH), l=lengths.get(index, LENGTH))
        low, high = segment["low"].center(), segment["high"].center()
        if letter == "D":
            array.label("Metal1", "VSS", low.x, low.y)
        elif letter == "M":
            array.label("Metal1", f"R{number}A", low.x, low.y)
            array.label("Metal1", f"R{number}B", high.x, high.y)
            number += 1
        placed.append(segment)
    return placed


def build(folder, plan, name="case", **options):
    array = Array()
    row(array, plan, **options)
    return array.write(Path(folder) / f"{name}.gds")


def run_cli(*arguments):
    env = dict(os.environ)
    env["PYTHONPATH"] = os.pathsep.join(filter(None, [str(REPO), env.get("PYTHONPATH", "")]))
    done = subprocess.run([sys.executable, "-m", "indgrid.checks", "dummies", *map(str, arguments)],
                          cwd=REPO, env=env, capture_output=True, text=True, timeout=300)
    return done.returncode, done.stdout.strip().splitlines(), done


def fails(path, **options):
    failures = dummies.check(path, **options)
    assert failures, "the check passed a case that must fail"
    return failures


# ----------------------------------------------------------------------------
# Rows that pass
# ----------------------------------------------------------------------------

def test_row_with_end_dummies_passes(tmp_path):
    path = build(tmp_path, "DMMMD")
    failures = dummies.check(path)
    assert failures == [] and failures.matched == 3 and failures.pitches == [2.0]
    code, lines, done = run_cli(path)
    assert code == 0, done
    assert lines[0].startswith("rppd body: PolyRes.drawing within pSD.drawing and SalBlock.drawing")
    assert lines[-1] == "dummies: PASS (3 matched rppd segments with identical neighbours, pitch 2.000 um)"


def test_rows_take_their_own_pitch(tmp_path):
    array = Array()
    row(array, "DMMD", y=0, pitch=2000)
    row(array, "DMD", y=6000, pitch=3000, first=3)
    failures = dummies.check(array.write(tmp_path / "rows.gds"))
    assert failures == [] and failures.matched == 3 and failures.pitches == [2.0, 3.0]


# ----------------------------------------------------------------------------
# Neighbours just past the limit
# ----------------------------------------------------------------------------

def test_missing_end_dummy_fails(tmp_path):
    failures = fails(build(tmp_path, "DMMM"))
    assert len(failures) == 1, failures
    assert failures[0].startswith("rppd segment R3A, R3B at (6.250, 1.000) um: x + pitch (2.000 um)")
    assert "no segment lies on that side" in failures[0]
    code, lines, _ = run_cli(tmp_path / "case.gds")
    assert code == 1 and lines[-1] == "dummies: FAIL (1 failing places)"


@pytest.mark.parametrize("end", ["left", "right"])
def test_dummy_5nm_farther_fails(tmp_path, end):
    """The pitch is the least spacing, so the wider gap fails on whichever side it lies."""
    index, sign = (0, -1) if end == "left" else (4, 1)
    failures = fails(build(tmp_path, "DMMMD", moves={index: sign * 5}))
    assert len(failures) == 1, failures
    name, side = ("R1A, R1B at (2.250", "x - pitch") if end == "left" else ("R3A, R3B at (6.250", "x + pitch")
    assert name in failures[0] and side in failures[0], failures
    assert f"the nearest lies at {sign * 2.005:.3f} um" in failures[0], failures


@pytest.mark.parametrize("end", ["left", "right"])
def test_dummy_5nm_nearer_fails(tmp_path, end):
    index, sign = (0, 1) if end == "left" else (4, -1)
    failures = fails(build(tmp_path, "DMMMD", moves={index: sign * 5}))
    # The 1.995 um gap sets the pitch, so every matched segment misses a neighbour.
    assert len(failures) >= 3, failures


@pytest.mark.parametrize("index", [0, 4, 2])
def test_segment_half_a_percent_shorter_fails(tmp_path, index):
    failures = fails(build(tmp_path, "DMMMD", lengths={index: SHORT}))
    assert any("body 0.500 x 1.990 um against 0.500 x 2.000 um" in line for line in failures), failures


def test_wider_dummy_fails(tmp_path):
    """A dummy 5 nm wider on the left makes the least centre spacing 1.9975 um, no whole dbu."""
    failures = fails(build(tmp_path, "DMD", widths={0: "0.505u"}))
    assert len(failures) == 2, failures
    assert failures[0].endswith("the pitch is not a whole number of dbu, so no neighbour is identical")
    wide = fails(build(tmp_path, "DMD", name="right", widths={2: "0.505u"}))
    assert len(wide) == 1 and "body 0.505 x 2.000 um against 0.500 x 2.000 um" in wide[0], wide


def test_longer_head_fails(tmp_path):
    array = Array()
    placed = row(array, "DMMMD")
    head = placed[4]["high"]
    array.box("GatPoly", head.left + 20, head.top, head.right - 20, head.top + 100)
    failures = fails(array.write(tmp_path / "head.gds"))
    assert len(failures) == 1 and failures[0].endswith("the neighbour's GatPoly heads differ"), failures


@pytest.mark.parametrize("index, side", [(0, "x - pitch"), (4, "x + pitch")])
def test_extra_contact_in_a_dummy_fails(tmp_path, index, side):
    array = Array()
    placed = row(array, "DMMMD")
    head = placed[index]["low"]
    size = draw.um(0.16)
    array.box("Cont", head.left + 20, head.bottom + 20, head.left + 20 + size, head.bottom + 20 + size)
    failures = fails(array.write(tmp_path / "contact.gds"))
    assert len(failures) == 1, failures
    assert side in failures[0] and failures[0].endswith("the neighbour's Cont.drawing differ"), failures


def test_merged_salblocks_fail(tmp_path):
    """At a 0.8 um pitch the SalBlocks of 0.5 um segments run into one, whose length Magic gives every body."""
    failures = fails(build(tmp_path, "DMMMD", pitch=800))
    assert len(failures) == 6, failures
    assert all("SalBlock.drawing" in line for line in failures), failures


def test_given_pitch(tmp_path):
    path = build(tmp_path, "DMMMD")
    assert dummies.check(path, pitch_um=2.0) == []
    failures = fails(path, pitch_um=2.005)
    assert len(failures) == 6, failures
    code, lines, _ = run_cli(path, "--pitch", "2.005")
    assert code == 1 and lines[-1] == "dummies: FAIL (6 failing places)"


# ----------------------------------------------------------------------------
# Labels
# ----------------------------------------------------------------------------

def test_unlabelled_segment_fails(tmp_path):
    array = Array()
    row(array, "DMMMD")
    array.segment(5 * PITCH)
    failures = fails(array.write(tmp_path / "unlabelled.gds"))
    assert failures == ["rppd segment unlabelled at (10.250, 1.000) um: its net carries no label"]


def test_matched_segment_shorted_to_ground_fails(tmp_path):
    array = Array()
    placed = row(array, "DMMMD")
    head = placed[2]["high"].center()
    array.label("Metal1", "VSS", head.x, head.y + 10)
    failures = fails(array.write(tmp_path / "short.gds"))
    assert any("R2A, R2B, VSS" in line and "carries VSS and a matched label" in line for line in failures)


def test_other_ground_name(tmp_path):
    """With GND as ground the VSS segments count as matched, and the end ones lack an outer neighbour."""
    failures = fails(build(tmp_path, "DMMMD"), ground="GND")
    assert len(failures) == 2 and all(line.startswith("rppd segment VSS") for line in failures), failures


def test_rsil_is_not_an_rppd_segment(tmp_path):
    array = Array()
    row(array, "DMMMD")
    row(array, "M", y=8000, first=9, kind="rsil")
    row(array, "M", y=16000, first=10, kind="rhigh")
    failures = dummies.check(array.write(tmp_path / "mixed.gds"))
    assert failures == [] and failures.matched == 3
    only = Array()
    row(only, "DMMMD", kind="rsil")
    code, lines, _ = run_cli(only.write(tmp_path / "rsil.gds"))
    assert code == 2 and lines[-1].startswith("dummies: ERROR")


# ----------------------------------------------------------------------------
# Inputs the check cannot judge: exit 2, never a pass
# ----------------------------------------------------------------------------

def assert_error(code, lines, done):
    assert code == 2, done
    assert lines and lines[-1].startswith("dummies: ERROR"), done
    assert not any("PASS" in line for line in lines)


def test_missing_file_is_an_error(tmp_path):
    assert_error(*run_cli(tmp_path / "missing.gds"))


def test_garbled_file_is_an_error(tmp_path):
    noise = random.Random(11).randbytes(4096)
    path = tmp_path / "garbled.gds"
    path.write_bytes(noise)
    assert_error(*run_cli(path))
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + noise)
    assert_error(*run_cli(path))


def test_only_dummies_is_an_error(tmp_path):
    assert_error(*run_cli(build(tmp_path, "DDDD")))


def test_no_rppd_is_an_error(tmp_path):
    array = Array()
    array.box("Metal1", 0, 0, 1000, 1000)
    array.label("Metal1", "R1A", 500, 500)
    assert_error(*run_cli(array.write(tmp_path / "empty.gds")))


def test_several_top_cells_need_a_name(tmp_path):
    array = Array()
    row(array, "DMMMD")
    other = array.layout.create_cell("OTHER")
    draw.box(other, "Metal1.drawing", 0, 0, 100, 100)
    path = array.write(tmp_path / "two_tops.gds")
    assert_error(*run_cli(path))
    code, lines, _ = run_cli(path, "--cell", "TOP")
    assert code == 0 and lines[-1].startswith("dummies: PASS")


@pytest.mark.parametrize("pitch", ["two", "0", "-2", "nan", "2.0005"])
def test_bad_pitch_is_an_error(tmp_path, pitch):
    code, _, done = run_cli(build(tmp_path, "DMMMD"), "--pitch", pitch)
    assert code == 2, done


# ----------------------------------------------------------------------------
# MIM banks
# ----------------------------------------------------------------------------

class Bank:
    """A mim_bank drawn here, its unit instances found by grid row and column."""

    def __init__(self, w=20.0, l=20.0, sections=(4,), ring=1):
        self.layout = kit.new_layout()
        self.top    = mim_bank(self.layout, "BANK", w, l, sections, ring)
        self.size   = draw.um(w), draw.um(l)
        places  = [instance.trans.disp for instance in self.top.each_inst()]
        self.xs = sorted({place.x for place in places})
        self.ys = sorted({place.y for place in places})

        # Dummies beside matched units
        self.above = (len(self.ys) - ring, ring)
        self.left  = (ring, ring - 1)

    def instance(self, place):
        row, column = place
        corner = db.Vector(self.xs[column], self.ys[row])
        return next(instance for instance in self.top.each_inst() if instance.trans.disp == corner)

    def box(self, place):
        row, column = place
        return db.Box(self.xs[column], self.ys[row], self.xs[column] + self.size[0], self.ys[row] + self.size[1])

    def layer(self, name):
        return self.layout.layer(*kit.layer(name))

    def narrower(self, place):
        """Swap a unit for a copy whose MIM is one grid step narrower on the right."""
        instance = self.instance(place)
        copy = self.layout.create_cell("NARROW")
        copy.copy_tree(self.layout.cell(instance.cell_index))
        shapes = copy.shapes(self.layer("MIM.drawing"))
        mim = db.Region(shapes)
        cut = mim.bbox()
        shapes.clear()
        shapes.insert(mim - db.Region(db.Box(cut.right - draw.GRID, cut.bottom, cut.right, cut.top)))
        self.top.insert(db.CellInstArray(copy.cell_index(), instance.trans))
        instance.delete()

    def cut_tie(self, place, layer="TopVia1.drawing"):
        """Delete a dummy's tie shapes on one layer, which lie beyond its MIM edge away from the centre."""
        box = self.box(place)
        reach = db.Box(box.left, box.top, box.right, box.top + 5000)
        if box.center().y < self.top.bbox().center().y:
            reach = db.Box(box.left, box.bottom - 5000, box.right, box.bottom)
        shapes = self.top.shapes(self.layer(layer))
        doomed = [shape for shape in shapes.each() if shape.bbox().overlaps(reach)]
        assert doomed
        for shape in doomed:
            shapes.erase(shape)

    def write(self, path):
        self.layout.write(str(path))
        return Path(path)


def bank_fails(path, count=None):
    failures = dummies.check(path, device="cmim")
    assert failures, "the check passed a bank that must fail"
    assert count is None or len(failures) == count, failures
    return failures


@pytest.mark.parametrize("name", sorted(MIMS))
def test_banks_of_the_test_cells_pass(tmp_path, name):
    path = Bank(**MIMS[name]).write(tmp_path / f"{name}.gds")
    failures = dummies.check(path, device="cmim")
    assert failures == [] and failures.matched == sum(MIMS[name]["sections"])
    assert failures.pitches == [23.645] and failures.column_pitches == [23.085]
    code, lines, done = run_cli(path, "--device", "cmim", "--ground", "BOT")
    assert code == 0, done
    assert lines[0].startswith("cmim unit: MIM.drawing")
    assert lines[-1] == (f"dummies: PASS ({failures.matched} matched cmim units with identical neighbours "
                         f"and tied dummies, pitch 23.645 um across, 23.085 um up)")


def test_ring_of_two_passes(tmp_path):
    failures = dummies.check(Bank(sections=(2, 2), ring=2).write(tmp_path / "ring.gds"), device="cmim")
    assert failures == [] and failures.matched == 4


@pytest.mark.parametrize("side", ["above", "left"])
def test_dummy_one_step_narrower_fails(tmp_path, side):
    bank = Bank()
    bank.narrower(getattr(bank, side))
    failures = bank_fails(bank.write(tmp_path / "narrow.gds"), 2)
    assert "holds no unit of the same" in failures[-1] and "MIM 19.995 x 20.000 um against" in failures[-1]
    assert failures[0].endswith("its MIM.drawing, Metal5.drawing differ from the matched unit at "
                                "(33.645, 33.085) um, MIM 19.995 x 20.000 um against 20.000 x 20.000 um")


def test_corner_dummy_one_step_narrower_fails(tmp_path):
    """A corner dummy is no matched unit's neighbour, and fails against the matched unit."""
    bank = Bank()
    bank.narrower((0, 0))
    failures = bank_fails(bank.write(tmp_path / "corner.gds"), 1)
    assert failures[0].startswith("cmim unit BOT at (9.997, 10.000) um: its MIM.drawing, Metal5.drawing differ")


@pytest.mark.parametrize("side", ["above", "left"])
@pytest.mark.parametrize("step", [(5, 0), (-5, 0), (0, 5), (0, -5)])
def test_dummy_shifted_one_step_fails(tmp_path, side, step):
    bank = Bank()
    instance = bank.instance(getattr(bank, side))
    instance.transform(db.Trans(*step))
    failures = bank_fails(bank.write(tmp_path / "shifted.gds"))
    assert all("holds no unit of the same" in line or "the nearest unit of the same x extent lies at" in line
               for line in failures), failures


@pytest.mark.parametrize("side, text", [("above", "y + pitch (23.085 um) holds no unit of the same x extent"),
                                        ("left", "x - pitch (-23.645 um) holds no unit of the same y extent")])
def test_removed_dummy_fails(tmp_path, side, text):
    bank = Bank()
    bank.instance(getattr(bank, side)).delete()
    failures = bank_fails(bank.write(tmp_path / "removed.gds"), 1)
    assert text in failures[0] and "no unit lies on that side" in failures[0], failures


def test_removed_inner_dummy_of_a_ring_of_two_fails(tmp_path):
    bank = Bank(sections=(2, 2), ring=2)
    bank.instance(bank.above).delete()
    failures = bank_fails(bank.write(tmp_path / "inner.gds"), 1)
    assert "the nearest unit of the same x extent lies at 46.170 um" in failures[0], failures


@pytest.mark.parametrize("layer", ["TopVia1.drawing", "TopMetal1.drawing"])
@pytest.mark.parametrize("side", ["above", "left"])
def test_dummy_without_tie_fails(tmp_path, layer, side):
    bank = Bank()
    bank.cut_tie(getattr(bank, side), layer)
    failures = bank_fails(bank.write(tmp_path / "untied.gds"), 1)
    assert failures[0].startswith("cmim unit unlabelled at")
    assert failures[0].endswith("its top plate's net carries no label, so it is neither matched nor tied to BOT")
    code, lines, _ = run_cli(tmp_path / "untied.gds", "--device", "cmim")
    assert code == 1 and lines[-1] == "dummies: FAIL (1 failing places)"


# ----------------------------------------------------------------------------
# A bank of one row, drawn box by box
# ----------------------------------------------------------------------------

def row_bank(path, plan="DMD", joined=None, pitch=24000):
    """Units in one row with their Metal5 joined down to a bar on BOT; D a dummy tied down to the bar, M on T1."""
    layout = kit.new_layout()
    top = layout.create_cell("ROW")
    unit = kit.pcell(layout, "cmim", w="20u", l="20u")
    joined = range(len(plan)) if joined is None else joined
    for index, letter in enumerate(plan):
        x = index * pitch
        top.insert(db.CellInstArray(unit.cell_index(), db.Trans(x, 0)))
        if index in joined:
            draw.box(top, "Metal5.drawing", x, -4000, x + 20000, -600)
        if letter == "D":
            draw.box(top, "TopMetal1.drawing", x + 550, -5000, x + 19450, 10000)
            draw.box(top, "TopVia1.drawing", x + 9790, -4800, x + 10210, -4380)
        else:
            draw.label(top, "TopMetal1", f"T{index}", db.Point(x + 10000, 10000))
    draw.box(top, "Metal5.drawing", -600, -5000, len(plan) * pitch, -3600)
    draw.label(top, "Metal5", "BOT", db.Point(0, -4300))
    layout.write(str(path))
    return path


def test_one_row_bank_passes(tmp_path):
    failures = dummies.check(row_bank(tmp_path / "row.gds"), device="cmim")
    assert failures == [] and failures.matched == 1 and failures.column_pitches == []
    code, lines, _ = run_cli(tmp_path / "row.gds", "--device", "cmim")
    assert code == 0 and lines[-1].endswith("pitch 24.000 um across)"), lines


def test_dummy_bottom_plate_off_the_ground_net_fails(tmp_path):
    failures = bank_fails(row_bank(tmp_path / "bottom.gds", joined=(1, 2)), 1)
    assert failures[0] == ("cmim unit BOT at (10.000, 10.000) um: its bottom plate's net carries no label, "
                           "not BOT alone")


def test_dummy_on_a_matched_net_fails(tmp_path):
    path = row_bank(tmp_path / "short.gds")
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    draw.label(top, "TopMetal1", "T1", db.Point(10000, 5000))
    layout.write(str(path))
    failures = bank_fails(path, 2)
    assert failures[0].endswith("its top plate's net carries BOT and a matched label"), failures


# ----------------------------------------------------------------------------
# Banks the check cannot judge: exit 2, never a pass
# ----------------------------------------------------------------------------

def test_bank_missing_file_is_an_error(tmp_path):
    assert_error(*run_cli(tmp_path / "missing.gds", "--device", "cmim"))


def test_bank_garbled_file_is_an_error(tmp_path):
    noise = random.Random(17).randbytes(4096)
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + noise)
    assert_error(*run_cli(path, "--device", "cmim"))


def test_no_cmim_is_an_error(tmp_path):
    assert_error(*run_cli(build(tmp_path, "DMMMD"), "--device", "cmim", "--ground", "VSS"))


def test_only_dummy_units_is_an_error(tmp_path):
    assert_error(*run_cli(row_bank(tmp_path / "dummies.gds", plan="DDD"), "--device", "cmim"))


def test_absent_ground_label_is_an_error(tmp_path):
    assert_error(*run_cli(row_bank(tmp_path / "row.gds"), "--device", "cmim", "--ground", "VSS"))


def test_pitch_for_a_bank_is_an_error(tmp_path):
    assert_error(*run_cli(row_bank(tmp_path / "row.gds"), "--device", "cmim", "--pitch", "24"))
