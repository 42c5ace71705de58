# ============================================================================
# test_centroid.py -- the own centroid check on built groups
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

from indgrid import draw, testcells          # noqa: E402
from indgrid.checks import centroid           # noqa: E402
from layouts import Array, Sketch             # noqa: E402

PITCH    = 8000          # npn13G2 unit pitch of the cases (dbu)
TRACKS   = {"A": 450, "B": 0, "C": -450}     # emitter track of each group over the Metal2 pads
TRACK    = 300           # Metal3 track height
RPITCH   = 2000          # rppd segment pitch
CPITCH   = 4000          # cmim unit pitch
PLATE_Y  = (800, 1200)   # strap band across the 2 um cmim top plates


# ----------------------------------------------------------------------------
# Building cases
# ----------------------------------------------------------------------------

def npn_row(plan, moves=None, extra=None):
    """npn13G2 units in a row, one letter a group; each group's emitters on its own Metal3 track."""
    moves = moves or {}
    sketch = Sketch()
    xs = {}
    for index, letter in enumerate(plan):
        dx, dy = moves.get(index, (0, 0))
        pad = sketch.unit(index * PITCH + dx, dy)["E"]
        y = TRACKS[letter] + dy
        via = draw.via_size() // 2
        sketch.box("Via2", pad.center().x - via, y - via, pad.center().x + via, y + via)
        xs.setdefault(letter, []).append(pad.center().x)
    left, right = -PITCH // 2, len(plan) * PITCH
    for letter in xs:
        y = TRACKS[letter]
        sketch.box("Metal3", left, y - TRACK // 2, right, y + TRACK // 2)
        sketch.label("Metal3", f"E_{letter}", left + 100, y)
    if extra:
        extra(sketch)
    return sketch


def rppd_row(plan="DABBAD", moves=None):
    """rppd segments: D a dummy on VSS, A and B the two resistors, each strapped at its high heads."""
    moves = moves or {}
    array = Array()
    heads = {}
    for index, letter in enumerate(plan):
        segment = array.segment(index * RPITCH + moves.get(index, 0))
        low = segment["low"].center()
        if letter == "D":
            array.label("Metal1", "VSS", low.x, low.y)
            continue
        number = "AB".index(letter) + 1
        array.label("Metal1", f"R{number}{'AB'[len(heads.get(letter, []))]}", low.x, low.y)
        heads.setdefault(letter, []).append(segment["high"])

    # A's straps pass over B's heads on Metal2, B's join on Metal1
    first, last = heads["A"]
    for head in (first, last):
        draw.via_array(array.top, "Via1", head)
    array.box("Metal2", first.left, first.bottom, last.right, first.top)
    first, last = heads["B"]
    array.box("Metal1", first.left, first.bottom, last.right, first.top)
    return array


def mim_row(plan="DABBAD", moves=None):
    """cmim units on a common Metal5 bottom plate BOT; dummies' top plates tied to BOT."""
    moves = moves or {}
    array = Array()
    tops = {}
    bottoms = []
    for index, letter in enumerate(plan):
        unit = array.capacitor(index * CPITCH + moves.get(index, 0))
        bottoms.append(unit["bottom"])
        top = unit["top"]
        if letter == "D":
            # TopVia1 outside the MIM joins Metal5 to TopMetal1; over the MIM it would be a Vmim.
            mim, bottom = unit["mim"], unit["bottom"]
            array.box("TopMetal1", bottom.left + 100, PLATE_Y[0], top.left + 100, PLATE_Y[1])
            array.box("TopVia1", bottom.left + 180, PLATE_Y[0] + 80, mim.left - 200, PLATE_Y[1] - 80)
            continue
        tops.setdefault(letter, []).append(top)

    # Bottom plate
    array.box("Metal5", bottoms[0].left, bottoms[0].bottom, bottoms[-1].right, bottoms[0].top)
    centre = bottoms[0].center()
    array.label("Metal5", "BOT", centre.x, centre.y)

    # T1 over the row on TopMetal2, T2 between its neighbours on TopMetal1
    first, last = tops["A"]
    for top in (first, last):
        array.box("TopVia2", top.center().x - 450, PLATE_Y[0] - 50, top.center().x + 450, PLATE_Y[1] + 50)
    array.box("TopMetal2", first.center().x - 1000, PLATE_Y[0] - 200, last.center().x + 1000, PLATE_Y[1] + 200)
    first, last = tops["B"]
    array.box("TopMetal1", first.left, PLATE_Y[0], last.right, PLATE_Y[1])
    for letter, name in (("A", "T1"), ("B", "T2")):
        point = tops[letter][0].center()
        array.label("TopMetal1", name, point.x, point.y)
    return array


def run_cli(*arguments):
    env = dict(os.environ)
    env["PYTHONPATH"] = os.pathsep.join(filter(None, [str(REPO), env.get("PYTHONPATH", "")]))
    done = subprocess.run([sys.executable, "-m", "indgrid.checks", "centroid", *map(str, arguments)],
                          cwd=REPO, env=env, capture_output=True, text=True, timeout=300)
    return done.returncode, done.stdout.strip().splitlines(), done


def npn_cli(path, match="E_A,E_B"):
    return run_cli(path, "--device", "npn13G2", "--match", match)


# ----------------------------------------------------------------------------
# npn13G2 groups
# ----------------------------------------------------------------------------

def test_abba_passes(tmp_path):
    path = npn_row("ABBA").write(tmp_path / "abba.gds")
    failures = centroid.check(path, "npn13G2", ["E_A", "E_B"])
    assert failures == [] and [len(group.devices) for group in failures.groups] == [2, 2]
    code, lines, done = npn_cli(path)
    assert code == 0, done
    assert lines[-1] == "centroid: PASS (2 groups of npn13G2, worst E_A and E_B 0.000 dbu apart)"


@pytest.mark.parametrize("move, apart, passes", [
    ((2, 0), 1.0, True),
    ((0, -2), 1.0, True),
    ((3, 0), 1.5, False),
    ((4, 0), 2.0, False),
    ((2, 2), 2 ** 0.5, False),
])
def test_one_dbu_is_the_limit(tmp_path, move, apart, passes):
    """One B unit of ABBA moved; B's centroid moves by half of that."""
    path = npn_row("ABBA", moves={2: move}).write(tmp_path / "moved.gds")
    failures = centroid.check(path, "npn13G2", ["E_A", "E_B"])
    assert failures.worst[2] == pytest.approx(apart, abs=1e-9)
    assert (failures == []) == passes, failures
    code, lines, _ = npn_cli(path)
    assert code == (0 if passes else 1)
    assert lines[-1].endswith(f"worst E_A and E_B {apart:.3f} dbu apart)")
    if not passes:
        assert lines[-2].startswith("E_A and E_B: centroids (12.0000, 0.0000) um and ")


@pytest.mark.parametrize("order", [("E_A", "E_B", "E_C"), ("E_C", "E_B", "E_A"), ("E_B", "E_C", "E_A")])
@pytest.mark.parametrize("b_move, c_move, worst", [(4, 6, {"E_A", "E_C"}), (6, 4, {"E_A", "E_B"})])
def test_worst_pair_is_named_in_any_order(tmp_path, order, b_move, c_move, worst):
    """B and C off by 2 and 3 dbu in the same direction: the pair 1 dbu apart passes."""
    path = npn_row("ABCCBA", moves={1: (b_move, 0), 2: (c_move, 0)}).write(tmp_path / "three.gds")
    failures = centroid.check(path, "npn13G2", list(order))
    assert len(failures) == 2, failures
    assert set(failures.worst[:2]) == worst and failures.worst[2] == pytest.approx(3.0)
    assert not any({"E_B", "E_C"} == {line.split()[0], line.split()[2].rstrip(":")} for line in failures)
    code, lines, _ = npn_cli(path, ",".join(order))
    assert code == 1 and lines[-1].startswith("centroid: FAIL (2 failing pairs, worst ")
    named = lines[-1].split("worst ")[1].split(" 3.000")[0].split(" and ")
    assert set(named) == worst


def test_groups_through_hierarchy(tmp_path):
    """A row one level down, turned and moved off the origin, still passes."""
    sketch = npn_row("ABBA")
    layout = sketch.layout
    outer = layout.create_cell("OUTER")
    outer.insert(db.CellInstArray(sketch.top.cell_index(), db.Trans(db.Trans.R90, db.Vector(12345, -6789))))
    path = tmp_path / "outer.gds"
    layout.write(str(path))
    assert centroid.check(path, "npn13G2", ["E_A", "E_B"]) == []


# ----------------------------------------------------------------------------
# rppd and cmim groups
# ----------------------------------------------------------------------------

def test_rppd_resistors_pass(tmp_path):
    path = rppd_row().write(tmp_path / "rarray.gds")
    failures = centroid.check(path, "rppd", ["R1A", "R2A"])
    assert failures == [] and [len(group.devices) for group in failures.groups] == [2, 2]
    code, lines, _ = run_cli(path, "--device", "rppd", "--match", "R1A,R2A")
    assert code == 0 and lines[0].startswith("rppd body: PolyRes.drawing within")


def test_rppd_resistor_is_one_net_through_its_bodies(tmp_path):
    """R1A and R1B sit on the low heads of two segments joined only through the bodies."""
    path = rppd_row().write(tmp_path / "rarray.gds")
    with pytest.raises(centroid.CheckError, match="name the same net"):
        centroid.check(path, "rppd", ["R1A", "R1B"])


@pytest.mark.parametrize("move, passes", [(2, True), (-2, True), (3, False), (4, False)])
def test_rppd_limit(tmp_path, move, passes):
    path = rppd_row(moves={4: move}).write(tmp_path / "moved.gds")
    failures = centroid.check(path, "rppd", ["R2A", "R1A"])
    assert (failures == []) == passes, failures
    assert failures.worst[2] == pytest.approx(abs(move) / 2)


def test_cmim_sections_pass(tmp_path):
    path = mim_row().write(tmp_path / "mim.gds")
    failures = centroid.check(path, "cmim", ["T1", "T2"])
    assert failures == [] and [len(group.devices) for group in failures.groups] == [2, 2]
    code, _, _ = run_cli(path, "--device", "cmim", "--match", "T1,T2")
    assert code == 0


@pytest.mark.parametrize("move, passes", [(2, True), (3, False)])
def test_cmim_limit(tmp_path, move, passes):
    path = mim_row(moves={1: move}).write(tmp_path / "moved.gds")
    failures = centroid.check(path, "cmim", ["T1", "T2"])
    assert (failures == []) == passes, failures


def test_bottom_plate_holds_no_cmim(tmp_path):
    """MIM joins TopMetal1 through Vmim only, never the Metal5 under it."""
    path = mim_row("ABBA").write(tmp_path / "bank.gds")
    with pytest.raises(centroid.CheckError, match="'BOT' holds no cmim"):
        centroid.check(path, "cmim", ["T1", "BOT"])
    dummies = mim_row().write(tmp_path / "dummies.gds")
    groups = centroid.check(dummies, "cmim", ["T1", "BOT"]).groups
    assert [len(group.devices) for group in groups] == [2, 2]


# ----------------------------------------------------------------------------
# The pair cells
# ----------------------------------------------------------------------------

def move_one_unit(path, target, step=10):
    """Copy a pair with its first npn13G2 moved by step dbu in x, below the top cell if need be."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    for instance in list(top.each_inst()):
        if not instance.cell.name.startswith("npn13G2"):
            instance.flatten(1)
    for orphan in [cell for cell in layout.top_cells() if cell.cell_index() != top.cell_index()]:
        layout.delete_cell(orphan.cell_index())
    unit = next(instance for instance in top.each_inst() if instance.cell.name.startswith("npn13G2"))
    unit.transform(db.Trans(db.Vector(step, 0)))
    layout.write(str(target))
    return target


@pytest.mark.parametrize("name", sorted(testcells.PAIRS))
def test_pair_cells(tmp_path, name):
    path = tmp_path / f"{name}.gds"
    testcells.write(name, path)
    code, lines, done = npn_cli(path)
    assert code == 0, done
    assert lines[-1] == "centroid: PASS (2 groups of npn13G2, worst E_A and E_B 0.000 dbu apart)"

    moved = move_one_unit(path, tmp_path / f"{name}_moved.gds")
    units = testcells.PAIRS[name]["units"]
    failures = centroid.check(moved, "npn13G2", ["E_A", "E_B"])
    assert len(failures) == 1 and failures.worst[2] == pytest.approx(10 / units), failures
    code, lines, _ = npn_cli(moved)
    assert code == 1 and lines[-1].startswith("centroid: FAIL (1 failing pairs")


# ----------------------------------------------------------------------------
# Inputs the check cannot judge: exit 2, never a pass
# ----------------------------------------------------------------------------

def assert_error(code, lines, done, says=""):
    assert code == 2, done
    assert lines and lines[-1].startswith("centroid: ERROR"), done
    assert says in lines[-1], lines
    assert not any("PASS" in line for line in lines)


def test_missing_file_is_an_error(tmp_path):
    assert_error(*npn_cli(tmp_path / "missing.gds"), "no GDS at")


def test_garbled_file_is_an_error(tmp_path):
    noise = random.Random(13).randbytes(4096)
    path = tmp_path / "garbled.gds"
    path.write_bytes(noise)
    assert_error(*npn_cli(path))
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + noise)
    assert_error(*npn_cli(path))


def test_missing_label_is_an_error(tmp_path):
    path = npn_row("ABBA").write(tmp_path / "abba.gds")
    assert_error(*npn_cli(path, "E_A,E_X"), "has no label 'E_X'")


def test_label_without_device_is_an_error(tmp_path):
    def lone(sketch):
        sketch.box("Metal3", 0, 5000, 2000, 5300)
        sketch.label("Metal3", "E_X", 1000, 5150)
    path = npn_row("ABBA", extra=lone).write(tmp_path / "lone.gds")
    assert_error(*npn_cli(path, "E_A,E_X"), "the net of label 'E_X' holds no npn13G2")


def test_label_off_metal_is_an_error(tmp_path):
    path = npn_row("ABBA", extra=lambda sketch: sketch.label("Metal3", "E_X", 0, 9000)).write(tmp_path / "off.gds")
    assert_error(*npn_cli(path, "E_A,E_X"), "lies on no metal")


def test_two_labels_on_one_net_is_an_error(tmp_path):
    path = npn_row("ABBA", extra=lambda sketch: sketch.label("Metal3", "E_A2", 0, TRACKS["A"])).write(tmp_path / "two.gds")
    assert_error(*npn_cli(path, "E_A,E_A2"), "name the same net")
    assert_error(*npn_cli(path, "E_A,E_A"), "name the same net")


def test_label_on_two_nets_is_an_error(tmp_path):
    path = npn_row("ABBA", extra=lambda sketch: sketch.label("Metal3", "E_A", 0, TRACKS["B"])).write(tmp_path / "split.gds")
    assert_error(*npn_cli(path), "names 2 separate nets")


@pytest.mark.parametrize("match", ["E_A", "E_A,", ""])
def test_too_few_labels_is_an_error(tmp_path, match):
    path = npn_row("ABBA").write(tmp_path / "abba.gds")
    assert_error(*npn_cli(path, match))


def test_several_top_cells_need_a_name(tmp_path):
    sketch = npn_row("ABBA")
    other = sketch.layout.create_cell("OTHER")
    draw.box(other, "Metal1.drawing", 0, 0, 100, 100)
    path = sketch.write(tmp_path / "two_tops.gds")
    assert_error(*npn_cli(path), "several top cells")
    code, lines, _ = run_cli(path, "--cell", "TOP", "--device", "npn13G2", "--match", "E_A,E_B")
    assert code == 0 and lines[-1].startswith("centroid: PASS")
    assert_error(*run_cli(path, "--cell", "NOPE", "--device", "npn13G2", "--match", "E_A,E_B"))


def test_wrong_device_kind_is_an_error(tmp_path):
    path = npn_row("ABBA").write(tmp_path / "abba.gds")
    assert_error(*run_cli(path, "--device", "rppd", "--match", "E_A,E_B"), "holds no rppd")
    code, _, done = run_cli(path, "--device", "nodevice", "--match", "E_A,E_B")
    assert code == 2, done
