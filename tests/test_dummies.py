# ============================================================================
# test_dummies.py -- the own dummies check on built rows
# ============================================================================

import os
import random
import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
if str(REPO) not in sys.path:
    sys.path.insert(0, str(REPO))

from indgrid import draw               # noqa: E402
from indgrid.checks import dummies     # noqa: E402
from layouts import Array              # noqa: E402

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
