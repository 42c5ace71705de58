# ============================================================================
# devices.py -- every kit device drawn as its PCell draws it
# ============================================================================

import argparse
import re
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from indgrid import kit
from indgrid.checks import CheckError, could_not_run
from indgrid.checks.centroid import rppd_bodies
from indgrid.draw import METALS, VIAS
from indgrid.gds import HEADER, region

NAME  = "devices"
KINDS = ("npn13G2", "rppd", "cmim")

# Routing lands on these layers inside a device's footprint, so there the
# PCell's shapes must be drawn but more may be added. Every other layer the
# PCell draws must match it exactly.
WIRING = tuple(f"{name}.{purpose}"
               for name in METALS + VIAS + ["TopVia1", "TopMetal1", "TopVia2", "TopMetal2"]
               for purpose in ("drawing", "pin"))

# A wire is wider than this, so an added part as narrow or narrower on a
# wiring layer is a PCell shape grown, not a wire (um).
SLIVER = 0.1

# Each orientation as (rotation in quarter turns, mirrored), R0 first.
ORIENTATIONS = [(rotation, mirror) for mirror in (False, True) for rotation in range(4)]

CONTEXT = b"$$$CONTEXT_INFO$$$"
BGNSTR, STRNAME, ENDSTR, ENDLIB = 0x05, 0x06, 0x07, 0x04


class Failures(list):
    """The failing places (list of str) and the devices recognised, by kind."""

    def __init__(self, lines=(), counts=None, layers=None):
        super().__init__(lines)
        self.counts = dict(counts or {})
        self.layers = dict(layers or {})


def um(value_dbu, dbu):
    """A length in um to 3 places, or 4 where a centre falls on half a dbu."""
    text = f"{float(value_dbu) * dbu:.4f}"
    return text[:-1] if text.endswith("0") else text


def centre(box, dbu):
    return f"({um((box.left + box.right) / 2, dbu)}, {um((box.bottom + box.top) / 2, dbu)}) um"


def length(value_dbu, dbu):
    """A PCell length parameter such as '10u' from a whole number of dbu."""
    return f"{round(value_dbu * dbu, 6):g}u"


# ----------------------------------------------------------------------------
# Reading the stored shapes
# ----------------------------------------------------------------------------

def without_context(data, path):
    """The GDS records with KLayout's context structure left out.

    A GDS written by KLayout names the PCell behind each variant cell in that
    structure. Read in a process where SG13_dev is registered, every variant
    is drawn anew from the library and the stored shapes are lost, so a
    mutated device would pass. Left out, the variants stay plain cells.
    """
    kept, structure, position = [], None, 0
    while position < len(data):
        if position + 4 > len(data):
            raise CheckError(f"{path} ends inside a GDS record")
        size = int.from_bytes(data[position:position + 2], "big")
        if size < 4 or position + size > len(data):
            raise CheckError(f"{path} holds a garbled GDS record at byte {position}")
        record = data[position:position + size]
        position += size
        kind = record[2]
        if kind == BGNSTR:
            structure = [record]
            continue
        if structure is not None:
            structure.append(record)
            if kind == ENDSTR:
                names = [part[4:].rstrip(b"\0") for part in structure if part[2] == STRNAME]
                if names != [CONTEXT]:
                    kept += structure
                structure = None
            continue
        kept.append(record)
        if kind == ENDLIB:
            return b"".join(kept)
    raise CheckError(f"{path} has no ENDLIB record")


def read(path, cell=None):
    """The layout with its stored shapes, and the cell to judge."""
    file = Path(path)
    if not file.is_file():
        raise CheckError(f"no GDS at {path}")
    try:
        data = file.read_bytes()
    except OSError as error:
        raise CheckError(f"cannot read {path}: {error.strerror or error}") from None
    if not data.startswith(HEADER):
        raise CheckError(f"{path} is not a GDSII stream (no HEADER record)")

    layout = db.Layout()
    with tempfile.TemporaryDirectory(prefix="indgrid-devices-") as folder:
        plain = Path(folder) / "plain.gds"
        plain.write_bytes(without_context(data, path))
        try:
            layout.read(str(plain))
        except Exception as error:
            raise CheckError(f"cannot read {path}: {str(error).strip()}") from None

    if cell is not None:
        found = layout.cell(cell)
        if found is None:
            raise CheckError(f"{path} has no cell {cell!r}")
        return layout, found
    tops = list(layout.top_cells())
    if not tops:
        raise CheckError(f"{path} has no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(top.name for top in tops))
        raise CheckError(f"{path} has several top cells ({names}): name one")
    return layout, tops[0]


# ----------------------------------------------------------------------------
# Kit references
# ----------------------------------------------------------------------------

class Reference:
    """One kit PCell drawn at one parameter set, its polygons by layer name."""

    def __init__(self, scratch, kind, parameters):
        names = {value: key for key, value in kit.layers().items()}
        cell = kit.pcell(scratch, kind, **parameters)
        self.kind       = kind
        self.parameters = parameters
        self.cell       = cell
        self.layers     = {}
        for index in scratch.layer_indexes():
            shapes = db.Region(cell.begin_shapes_rec(index)).merged()
            if shapes.is_empty():
                continue
            info = scratch.get_info(index)
            self.layers[names.get((info.layer, info.datatype), f"{info.layer}/{info.datatype}")] = shapes
        self.box = db.Box()
        for shapes in self.layers.values():
            self.box += shapes.bbox()
        self.key = key_box(kind, self.layers)

    def exact(self):
        return sorted(name for name in self.layers if name not in WIRING)

    def covered(self):
        return sorted(name for name in self.layers if name in WIRING)


def key_box(kind, layers):
    """The box that places a device: its emitters, its body or its plate."""
    name = {"npn13G2": "EmWind.drawing", "rppd": "PolyRes.drawing", "cmim": "MIM.drawing"}[kind]
    shapes = layers.get(name)
    if shapes is None or shapes.is_empty():
        raise CheckError(f"the kit's {kind} PCell draws no {name}")
    return shapes.bbox()


class Kit:
    """Kit references drawn once each in a scratch layout."""

    def __init__(self):
        self.scratch = kit.new_layout()
        self.drawn   = {}

    def reference(self, kind, **parameters):
        key = (kind, tuple(sorted(parameters.items())))
        if key not in self.drawn:
            try:
                self.drawn[key] = Reference(self.scratch, kind, parameters)
            except CheckError:
                raise
            except Exception as error:
                raise CheckError(f"the kit's {kind} PCell cannot be drawn at "
                                 f"{describe(parameters)}: {error}") from None
        return self.drawn[key]

    def nx_range(self):
        cell = self.reference("npn13G2", Nx=1).cell
        for parameter in cell.pcell_declaration().get_parameters():
            if parameter.name == "Nx":
                return int(parameter.min_value), int(parameter.max_value)
        raise CheckError("the kit's npn13G2 PCell declares no Nx")

    def emitter_pitch(self):
        windows = sorted(self.reference("npn13G2", Nx=2).layers["EmWind.drawing"].each(),
                         key=lambda polygon: polygon.bbox().left)
        return windows[1].bbox().left - windows[0].bbox().left


def describe(parameters):
    """PCell parameters as words, such as 'Nx 2' or 'w 1 um l 10 um'."""
    words = []
    for key, value in parameters.items():
        text = str(value)
        words.append(f"{key} {text[:-1]} um" if text.endswith("u") else f"{key} {text}")
    return " ".join(words)


# ----------------------------------------------------------------------------
# Devices in the layout
# ----------------------------------------------------------------------------

@dataclass
class Found:
    kind:       str
    key:        db.Box                       # emitters, body or plate as drawn
    candidates: list                         # parameter sets to try
    reference:  Reference = None
    trans:      db.Trans = None
    footprint:  db.Box = None
    placed:     dict = field(default_factory=dict)

    def where(self, dbu):
        return f"{self.kind} at {centre(self.key, dbu)}"


def rectangle(polygon):
    return polygon.is_box() and polygon.holes() == 0


def npn_devices(layout, top, references, refused):
    """Each run of equal emitters at the PCell's pitch under one TRANS polygon."""
    dbu = layout.dbu
    trans = region(layout, top, "TRANS.drawing").merged()
    windows = region(layout, top, "EmWind.drawing").merged()
    found = []
    if trans.is_empty() and windows.is_empty():
        return found

    least, greatest = references.nx_range()
    pitch = references.emitter_pitch()

    for window in windows.not_interacting(trans).each():
        refused.append(f"npn13G2 at {centre(window.bbox(), dbu)}: "
                       "cannot identify, EmWind.drawing outside TRANS.drawing")

    for outline in trans.each():
        where = f"npn13G2 at {centre(outline.bbox(), dbu)}"
        inside = list(windows.interacting(db.Region(outline)).each())
        if not inside:
            refused.append(f"{where}: cannot identify, TRANS.drawing holds no EmWind.drawing")
            continue
        if not all(rectangle(window) for window in inside):
            refused.append(f"{where}: cannot identify, an EmWind.drawing is not a rectangle")
            continue

        # Runs of emitters
        # Emitters are strips, so a run goes across their long side.
        boxes = [window.bbox() for window in inside]
        across = boxes[0].height() > boxes[0].width()

        def along(box):
            return (box.left, box.bottom) if across else (box.bottom, box.left)

        def side(box):
            return (box.bottom, box.top) if across else (box.left, box.right)

        boxes.sort(key=lambda box: (side(box), along(box)))
        runs = [[boxes[0]]]
        for box in boxes[1:]:
            last = runs[-1][-1]
            if side(box) == side(last) and along(box)[0] - along(last)[0] == pitch:
                runs[-1].append(box)
            else:
                runs.append([box])

        for run in runs:
            key = db.Box()
            for box in run:
                key += box
            if not least <= len(run) <= greatest:
                refused.append(f"npn13G2 at {centre(key, dbu)}: cannot identify, "
                               f"{len(run)} emitters at the PCell's pitch lie past its Nx range "
                               f"{least} to {greatest}")
                continue
            found.append(Found("npn13G2", key, [{"Nx": len(run)}]))
    return found


def plate_devices(kind, shapes, dbu, refused):
    """Each rectangle of a body or plate layer, with w and l taken either way round."""
    found = []
    for polygon in shapes.each():
        box = polygon.bbox()
        if not rectangle(polygon):
            refused.append(f"{kind} at {centre(box, dbu)}: "
                           "cannot identify, its body is not a rectangle")
            continue
        across, along = length(box.width(), dbu), length(box.height(), dbu)
        candidates = [{"w": across, "l": along}]
        if across != along:
            candidates.append({"w": along, "l": across})
        found.append(Found(kind, box, candidates))
    return found


def recognise(layout, top, references):
    """Every device of the three kinds, and the places that cannot be identified."""
    refused = []
    found = npn_devices(layout, top, references, refused)
    found += plate_devices("rppd", rppd_bodies(layout, top), layout.dbu, refused)
    found += plate_devices("cmim", region(layout, top, "MIM.drawing").merged(), layout.dbu, refused)
    return found, refused


def placed_cells(top):
    """How often a cell named as a kit PCell is placed, by kind."""
    counts = {}
    instances = top.begin_instances_rec()
    while not instances.at_end():
        base = re.sub(r"\$\d+$", "", instances.inst_cell().name)
        if base in KINDS:
            counts[base] = counts.get(base, 0) + 1
        instances.next()
    return counts


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

class Flat:
    """The layout's flattened polygons of one layer round one box, cached."""

    def __init__(self, layout, top):
        self.layout  = layout
        self.top     = top
        self.indexes = {}
        self.cache   = {}

    def index(self, name):
        if name not in self.indexes:
            if "/" in name:
                number, datatype = map(int, name.split("/"))
            else:
                number, datatype = kit.layer(name)
            self.indexes[name] = self.layout.find_layer(number, datatype)
        return self.indexes[name]

    def touching(self, name, box):
        """Whole merged polygons that overlap the box."""
        key = ("touching", name, box.left, box.bottom, box.right, box.top)
        if key not in self.cache:
            index = self.index(name)
            if index is None:
                self.cache[key] = db.Region()
            else:
                self.cache[key] = db.Region(self.top.begin_shapes_rec_overlapping(index, box)).merged()
        return self.cache[key]

    def inside(self, name, box):
        """Polygons cut to the box."""
        key = ("inside", name, box.left, box.bottom, box.right, box.top)
        if key not in self.cache:
            self.cache[key] = self.touching(name, box) & db.Region(box)
        return self.cache[key]


def placement(reference, key, rotation, mirror):
    """The transformation that puts the reference's key box centre on the found one."""
    turn = db.Trans(rotation, mirror, 0, 0)
    moved = reference.key.transformed(turn)
    dx = ((key.left + key.right) - (moved.left + moved.right)) // 2
    dy = ((key.bottom + key.top) - (moved.bottom + moved.top)) // 2
    return db.Trans(rotation, mirror, dx, dy), moved.width() == key.width() and moved.height() == key.height()


def footprint_of(reference, trans, dbu):
    """The PCell's bounding box where it is placed, grown by SLIVER."""
    halo = round(SLIVER / dbu)
    return reference.box.transformed(trans).enlarged(halo, halo)


def score(reference, trans, flat):
    """Area by which the layout differs from the reference placed by trans, in dbu2."""
    footprint = footprint_of(reference, trans, flat.layout.dbu)
    total = 0
    for name, shapes in reference.layers.items():
        placed = shapes.transformed(trans)
        drawn = flat.inside(name, footprint)
        if name in WIRING:
            total += (placed - drawn).area()
        else:
            total += (placed ^ drawn).area()
    return total


def place(device, references, flat):
    """Choose the parameters and orientation that the layout matches best.

    Orientations whose key box fits come first and R0 before the others,
    and the first exact match ends the search. Gives why not, or None.
    """
    options, refusals = [], []
    for parameters in device.candidates:
        try:
            reference = references.reference(device.kind, **parameters)
        except CheckError as error:
            refusals.append(str(error))
            continue
        for order, (rotation, mirror) in enumerate(ORIENTATIONS):
            trans, fits = placement(reference, device.key, rotation, mirror)
            options.append((0 if fits else 1, order, reference, trans))
    if not options:
        return "cannot identify, " + "; ".join(refusals)
    options.sort(key=lambda option: option[:2])

    best = None
    for _, _, reference, trans in options:
        area = score(reference, trans, flat)
        if best is None or area < best[0]:
            best = (area, reference, trans)
        if area == 0:
            break
    _, device.reference, device.trans = best
    device.footprint = footprint_of(device.reference, device.trans, flat.layout.dbu)
    device.placed = {name: shapes.transformed(device.trans) for name, shapes in device.reference.layers.items()}
    return None


def differences(device, neighbours, flat, dbu):
    """One (area, line) for each layer where the device differs from its PCell.

    Where footprints overlap, a neighbour's shapes are expected too, so that
    abutting devices do not count against each other.
    """
    found = []
    head = (f"{device.where(dbu)}, {describe(device.reference.parameters)}, "
            f"{device.trans.to_s().split(' ')[0].upper()}")
    footprint = db.Region(device.footprint)
    for name in sorted(device.placed):
        drawn = flat.inside(name, device.footprint)
        expected = device.placed[name].dup()
        for other in neighbours:
            if name in other.placed:
                expected += other.placed[name]
        if name in WIRING:
            missing = (device.placed[name] - drawn).area()
            if missing:
                found.append((missing, f"{head}: {name} lacks {um2(missing, dbu)} um2 of the PCell's shapes"))
            slivers = added_slivers(flat.touching(name, device.footprint), expected, dbu) & footprint
            if not slivers.is_empty():
                area = slivers.area()
                found.append((area, f"{head}: {name} adds slivers of {um2(area, dbu)} um2 "
                                    f"at most {SLIVER:g} um wide to the PCell's shapes"))
            continue
        expected &= footprint
        missing = (expected - drawn).area()
        extra = (drawn - expected).area()
        if missing or extra:
            found.append((missing + extra,
                          f"{head}: {name} differs by {um2(missing + extra, dbu)} um2 "
                          f"({um2(missing, dbu)} missing, {um2(extra, dbu)} extra)"))
    return found


def added_slivers(drawn, expected, dbu):
    """Parts of the added shapes no wider than SLIVER.

    They are taken on whole polygons, so that a wire which only grazes the
    footprint is not cut into a sliver by it.
    """
    added = drawn - expected
    half = round(SLIVER / dbu / 2)
    return added - added.sized(-half).sized(half)


def um2(area_dbu2, dbu):
    return f"{area_dbu2 * dbu * dbu:.6f}"


# ----------------------------------------------------------------------------
# The check
# ----------------------------------------------------------------------------

def check(path, cell=None, references=None):
    """The failing places, largest difference first.

    A device is a run of npn13G2 emitters under one TRANS polygon, an rppd
    body or a MIM plate. Its parameters come from that shape (Nx, or w and
    l either way round), and the kit's PCell drawn at them is placed on the
    shape in the orientation the layout matches best. Inside the footprint,
    the PCell's bounding box grown by SLIVER, every layer it draws must then
    match it exactly. On the wiring layers the PCell's shapes must be drawn,
    and wires may be added but no part as narrow as SLIVER.

    Raises CheckError when the check cannot be run: a missing or unreadable
    file, or none of the three devices in the cell.
    """
    layout, top = read(path, cell)
    dbu = layout.dbu
    if abs(dbu - kit.DBU) > 1e-12:
        raise CheckError(f"{path} has a database unit of {dbu:g} um, not the kit's {kit.DBU:g} um")
    references = references or Kit()
    flat = Flat(layout, top)

    found, refused = recognise(layout, top, references)
    if not found and not refused:
        raise CheckError(f"cell {top.name!r} of {path} holds no npn13G2, rppd or cmim "
                         "(no EmWind.drawing in TRANS.drawing, no rppd body, no MIM.drawing)")

    counts = {kind: sum(device.kind == kind for device in found) for kind in KINDS}
    for kind, times in sorted(placed_cells(top).items()):
        if times > counts[kind]:
            refused.append(f"cells named {kind} are placed {times} times, but only "
                           f"{counts[kind]} {kind} are recognised")

    placed = []
    for device in found:
        why = place(device, references, flat)
        if why:
            refused.append(f"{device.where(dbu)}: {why}")
        else:
            placed.append(device)
    found = placed

    # Differences, largest first
    lines = []
    for device in found:
        neighbours = [other for other in found if other is not device
                      and other.footprint.overlaps(device.footprint)]
        lines += differences(device, neighbours, flat, dbu)
    lines.sort(key=lambda entry: (-entry[0], entry[1]))

    layers = {}
    for device in found:
        layers.setdefault(device.kind, (set(), set()))
        layers[device.kind][0].update(device.reference.exact())
        layers[device.kind][1].update(device.reference.covered())
    return Failures(refused + [line for _, line in lines],
                    counts={kind: count for kind, count in counts.items() if count},
                    layers={kind: (sorted(exact), sorted(covered)) for kind, (exact, covered) in layers.items()})


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def parser():
    command = argparse.ArgumentParser(
        prog="python3 -m indgrid.checks devices",
        description="Every npn13G2, rppd and cmim must be drawn exactly as the kit's PCell "
                    "draws it at its parameters.")
    command.add_argument("files", nargs="+", help="the GDS files")
    command.add_argument("--cell", default=None, help="cell to judge (default: the top cell)")
    return command


def main(argv=None):
    try:
        arguments = parser().parse_args(argv)
    except SystemExit as stop:
        return 0 if stop.code == 0 else 2

    references = None
    shown = set()
    codes = []
    for path in arguments.files:
        try:
            references = references or Kit()
            failures = check(path, arguments.cell, references)
        except Exception as error:  # an error is never a pass
            codes.append(could_not_run(NAME, error))
            continue

        # Layers compared, once for each kind
        for kind, (exact, covered) in sorted(failures.layers.items()):
            if kind not in shown:
                shown.add(kind)
                print(f"{kind} compared exactly: {', '.join(exact)}")
                print(f"{kind} wiring, the PCell's shapes present: {', '.join(covered) or 'none'}")

        counted = ", ".join(f"{count} {kind}" for kind, count in failures.counts.items()) or "no devices"
        for line in failures:
            print(line)
        if failures:
            print(f"{NAME}: FAIL {path} ({len(failures)} failing places among {counted})", flush=True)
            codes.append(1)
        else:
            print(f"{NAME}: PASS {path} ({counted} drawn as the kit's PCells)", flush=True)
            codes.append(0)

    if len(codes) > 1:
        failed = sum(code != 0 for code in codes)
        verdict = "FAIL" if failed else "PASS"
        print(f"{NAME}: {verdict} ({len(codes) - failed} of {len(codes)} files pass)", flush=True)
    return 2 if 2 in codes else max(codes)
