# ============================================================================
# kit.py -- SG13_dev PCells, layers and rules
# ============================================================================

import functools
import json
import os
import re
import shutil
import sys
import tempfile
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db

DBU      = 0.001
PREFIXES = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9}


class KitError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Kit folders
# ----------------------------------------------------------------------------

def kit_root():
    root = os.environ.get("PDK_ROOT", "")
    kit = Path(root) / "ihp-sg13g2"
    if not root or not kit.is_dir():
        raise KitError(f"ihp-sg13g2 not found under PDK_ROOT ({root or 'unset'})")
    return kit


def klayout_root():
    return kit_root() / "libs.tech" / "klayout"


# ----------------------------------------------------------------------------
# PCell library
# ----------------------------------------------------------------------------

@functools.lru_cache(maxsize=None)
def library():
    python = klayout_root() / "python"
    for folder in (python / "pycell4klayout-api" / "source" / "python", python):
        if str(folder) not in sys.path:
            sys.path.insert(0, str(folder))

    # The kit writes its preprocessed modules under fixed names in the temporary
    # folder and deletes them, so parallel builds race; each import gets its own folder.
    shared = tempfile.tempdir
    tempfile.tempdir = tempfile.mkdtemp(prefix="indgrid-kit-")
    try:
        import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
    finally:
        shutil.rmtree(tempfile.tempdir, ignore_errors=True)
        tempfile.tempdir = shared

    found = db.Library.library_by_name("SG13_dev")
    if found is None:
        raise KitError("the SG13_dev PCell library did not register")
    return found


def new_layout():
    library()
    layout = db.Layout()
    layout.dbu = DBU
    layout.technology_name = "sg13g2"
    return layout


def pcell(layout, name, **parameters):
    library()
    cell = layout.create_cell(name, "SG13_dev", {key: value for key, value in parameters.items()})
    if cell is None:
        raise KitError(f"SG13_dev has no PCell {name}")
    return cell


# ----------------------------------------------------------------------------
# Layers and rules
# ----------------------------------------------------------------------------

@functools.lru_cache(maxsize=None)
def layers():
    """Every named layer of the kit's layer properties, as name.purpose: (layer, datatype)."""
    path = klayout_root() / "tech" / "sg13g2.lyp"
    table = {}
    for node in ElementTree.parse(path).getroot().iter("properties"):
        name, source = node.findtext("name"), node.findtext("source")
        if not name or not source or "/" not in source:
            continue
        number, datatype = source.split("@")[0].split("/")
        table[name.strip()] = (int(number), int(datatype))
    if not table:
        raise KitError(f"no layers read from {path}")
    return table


def layer(name):
    try:
        return layers()[name]
    except KeyError:
        raise KitError(f"the kit has no layer {name}") from None


@functools.lru_cache(maxsize=None)
def rules():
    path = klayout_root() / "python" / "sg13g2_pycell_lib" / "sg13g2_tech.json"
    return json.loads(path.read_text())["techParams"]


def rule(name):
    """A design rule of the kit's PCell technology, in um."""
    try:
        return float(rules()[name])
    except KeyError:
        raise KitError(f"the kit has no rule {name}") from None


@functools.lru_cache(maxsize=None)
def deck_rules():
    path = klayout_root() / "tech" / "drc" / "rule_decks" / "sg13g2_tech_default.json"
    return json.loads(path.read_text())["drc_rules"]


def deck_rule(name):
    """A value of the kit's DRC deck that the PCell technology lacks, such as Mim_gR."""
    try:
        return float(deck_rules()[name])
    except KeyError:
        raise KitError(f"the kit's DRC deck has no rule {name}") from None


def si(text):
    """A kit value with an SI prefix, such as '0.11m' or '0.50u', as a plain number."""
    found = re.fullmatch(r"\s*([0-9.]+(?:[eE][-+]?\d+)?)\s*([mun]?)\s*", str(text))
    if not found:
        raise KitError(f"cannot read the kit value {text!r}")
    try:
        return float(found.group(1)) * PREFIXES[found.group(2)]
    except ValueError:
        raise KitError(f"cannot read the kit value {text!r}") from None


def quantity(name):
    """A PCell technology value written with an SI prefix, such as rppd_minW, as a plain number."""
    try:
        return si(rules()[name])
    except KeyError:
        raise KitError(f"the kit has no rule {name}") from None


def to_dbu(value_um):
    return int(round(value_um / DBU))


# ----------------------------------------------------------------------------
# Device terminals
# ----------------------------------------------------------------------------

def npn_terminals(cell):
    """Collector strip, base strip and emitter pad of an npn13G2 cell, as boxes in its own frame."""
    layout = cell.layout()
    strips = sorted((polygon.bbox() for polygon in
                     db.Region(cell.begin_shapes_rec(layout.layer(*layer("Metal1.pin")))).each()),
                    key=lambda box: box.center().y)
    if len(strips) != 2:
        raise KitError(f"{cell.name} shows {len(strips)} Metal1 pins, not a collector and a base")
    emitter = db.Region(cell.begin_shapes_rec(layout.layer(*layer("Metal2.drawing")))).bbox()
    if emitter.empty():
        raise KitError(f"{cell.name} has no Metal2 emitter pad")
    return {"C": strips[1], "B": strips[0], "E": emitter}
