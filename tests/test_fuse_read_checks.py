# ============================================================================
# test_fuse_read_checks.py -- fuse read figures against second calculations
# ============================================================================

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from indgrid import raw, spice

REPO     = Path(__file__).resolve().parents[1]
BENCH    = REPO / "benches" / "fuse_read.py"
CONTROL  = REPO / "benches" / "fuse_read.ctl"
NETLISTS = REPO / "build" / "netlists"
CASES    = Path(__file__).resolve().parent / "cases" / "fuse_read"
KIT      = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice"

# Typical corner of signoff/fuse.limits.toml, on the slow ramp
VDD          = 2.5
TEMPERATURE  = 27
RAMP         = "1m"
RAMP_TIME    = 1e-3
RUN_END      = RAMP_TIME + 50e-6
STATIC_SPAN  = 10e-6
BLOWN        = "2k"
SEED         = 1

# Pattern read from the swapped links, with the errors that it must give
SWAPPED_ERRORS = {0: 0, 1: 2, 3: 0}

# Bit 0's sense path in fuse_read: head switches, reference, loads, sinks,
# input pair with its tail and the reset switches on its drains
SENSE_PATH = ("xmha0", "xmhb0", "xrr0", "xrla0", "xrlb0", "xmsa0", "xmsb0",
              "xmt0", "xmi0a", "xmi0b", "xmr0c", "xmr0d")
SENSE_PORTS = "vcc vss fs0 f0 ren sink fire"

# Agreement with the second calculation, as (relative, absolute)
TOLERANCES = {
    "static_uw": (1e-4, 0),
    "margin_mv": (0, 0.5),
}


def agrees(name, measured, expected):
    relative, absolute = TOLERANCES[name]
    return measured == pytest.approx(expected, rel=relative, abs=absolute)


# ----------------------------------------------------------------------------
# Simulation setup
# ----------------------------------------------------------------------------

@pytest.fixture(scope="session")
def kit():
    """Model header and start-up file for the typical corner."""
    assert shutil.which("ngspice"), "ngspice is not installed"
    corners = [KIT / "models" / "cornerMOShv.lib", KIT / "models" / "cornerRES.lib"]
    osdi = sorted((KIT / "osdi").glob("*.osdi"))
    for library in corners:
        assert library.is_file(), f"no corner library at {library}"
    assert osdi, f"no compiled device models under {KIT / 'osdi'}"
    for cell in ("fuse_read", "fuse_link", "fuse_read_tb"):
        assert (NETLISTS / f"{cell}.spice").is_file(), f"no netlist of {cell}; run make netlists"

    header = [f".lib {corners[0]} mos_tt", f".lib {corners[1]} res_typ",
              f".option seed={SEED}", f".temp {TEMPERATURE}"]
    init = "".join(f"osdi {path}\n" for path in osdi) + "set num_threads=1\nset numdgt=10\n"
    return {"header": header, "init": init}


def run_folder(factory, kit, name):
    folder = factory.mktemp(name)
    (folder / ".spiceinit").write_text(kit["init"])
    return folder


def post(folder, pattern):
    """Figures that benches/fuse_read.py prints for a run folder."""
    done = subprocess.run([sys.executable, str(BENCH), "--folder", str(folder), "--pattern", str(pattern),
                           "--tramp", RAMP], cwd=REPO, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}


@pytest.fixture(scope="session")
def swapped(tmp_path_factory, kit):
    """Each pattern read from the swapped links: printed figures, supply average and waveforms."""
    runs = {}
    for pattern in SWAPPED_ERRORS:
        folder = run_folder(tmp_path_factory, kit, f"swapped_{pattern}")
        deck = "\n".join([
            "* fuse read with swapped links",
            *kit["header"],
            f".param vdd={VDD} pattern={pattern} rblown={BLOWN} tramp={RAMP}",
            *(CASES / "swapped_links.spice").read_text().splitlines(),
            f".include {NETLISTS / 'fuse_read.spice'}",
            f".include {NETLISTS / 'fuse_link.spice'}",
            f".include {CONTROL}",
            ".control",
            f"meas tran static_current avg i(vcc) from={RUN_END - STATIC_SPAN:.9g} to={RUN_END:.9g}",
            f"meas tran run_current avg i(vcc) from=0 to={RUN_END:.9g}",
            "print static_current run_current",
            ".endc",
            ".end", ""])
        output = spice.run(deck, folder, "run")
        runs[pattern] = {
            "figures":        post(folder, pattern),
            "static_current": spice.printed(output, "static_current"),
            "run_current":    spice.printed(output, "run_current"),
            "plot":           raw.read(folder / "fuse_read.raw"),
        }
    return runs


@pytest.fixture(scope="session")
def sense_op(tmp_path_factory, kit):
    """Differential F0 less b0 of bit 0's sense path at a DC operating point, by supply and link."""
    cells = spice.subcircuits((NETLISTS / "fuse_read.spice").read_text())
    lines = {words[0]: " ".join(words) for _, words in cells["fuse_read"][1] if words[0] in SENSE_PATH}
    assert sorted(lines) == sorted(SENSE_PATH), "fuse_read lacks part of bit 0's sense path"
    folder = run_folder(tmp_path_factory, kit, "sense_op")
    found = {}

    def differential(supply, link):
        key = (round(supply, 9), link)
        if key not in found:
            element = f"RLINK FS0 F0 {BLOWN}" if link == "blown" else "XLINK FS0 F0 fuse_link"
            deck = "\n".join([
                "* bit 0 sense path, head switches and sinks on, latch off",
                *kit["header"],
                ".global sub!",
                "VSUB sub! 0 0",
                f".subckt sense_path {SENSE_PORTS}",
                *(lines[name] for name in SENSE_PATH),
                ".ends",
                "XSENSE VCC 0 FS0 F0 REN SINK FIRE sense_path",
                f"VCC VCC 0 {supply:.9g}",
                "VREN REN 0 0",
                "VSINK SINK VCC 0",
                "VFIRE FIRE 0 0",
                element,
                f".include {NETLISTS / 'fuse_link.spice'}",
                ".control", "op",
                "let differential = v(f0) - v(xsense.b0)",
                "print differential", ".endc", ".end", ""])
            output = spice.run(deck, folder, f"op_{len(found)}")
            found[key] = spice.printed(output, "differential")
        return found[key]

    return differential


def firing_supply(plot):
    """Supply where fire last rises through half of it, interpolated between samples."""
    time, supply, fire = plot["time"], plot["v(vcc)"], plot["v(xdut.fire)"]
    above = [level > rail / 2 for level, rail in zip(fire, supply)]
    index = max(index for index in range(1, len(time)) if above[index] and not above[index - 1])
    before = fire[index - 1] - supply[index - 1] / 2
    after = fire[index] - supply[index] / 2
    fraction = -before / (after - before)
    return supply[index - 1] + fraction * (supply[index] - supply[index - 1])


# ----------------------------------------------------------------------------
# Swapped links
# ----------------------------------------------------------------------------

def test_case_follows_bench():
    def statements(lines):
        return [line.strip() for line in lines if line.strip() and not line.startswith("*")]

    bench = (NETLISTS / "fuse_read_tb.spice").read_text().split("**.subckt fuse_read_tb")[1].split("**.ends")[0]
    bench = [line for line in statements(bench.splitlines()) if not line.startswith(".include")]
    case = statements((CASES / "swapped_links.spice").read_text().splitlines())
    back = {"FS0 F0": "FS1 F1", "FS1 F1": "FS0 F0"}
    restored = [re.sub(r"FS[01] F[01]", lambda pins: back[pins[0]], line) if line.startswith(("RBLOWN", "XLINK"))
                else line for line in case]
    assert restored == bench
    assert case != bench


@pytest.mark.parametrize("pattern", sorted(SWAPPED_ERRORS))
def test_swapped_links_errors(swapped, pattern):
    print(f"pattern {pattern}: {swapped[pattern]['figures']}")
    assert swapped[pattern]["figures"]["errors"] == SWAPPED_ERRORS[pattern]


def test_swapped_links_margin_sign(swapped):
    assert swapped[1]["figures"]["margin_mv"] < 0
    assert swapped[0]["figures"]["margin_mv"] > 0 and swapped[3]["figures"]["margin_mv"] > 0


# ----------------------------------------------------------------------------
# Static power
# ----------------------------------------------------------------------------

# Patterns 0 and 3 are the static row's patterns, where the swap changes nothing.
@pytest.mark.parametrize("pattern", [0, 3])
def test_static_power(swapped, pattern):
    run = swapped[pattern]
    supply = run["plot"]["v(vcc)"]
    assert supply[-1] == pytest.approx(VDD, abs=1e-9)
    print(f"pattern {pattern}: bench {run['figures']['static_uw']:.6g} uW, "
          f"supply average {-run['static_current'] * VDD * 1e6:.6g} uW")
    assert agrees("static_uw", run["figures"]["static_uw"], -run["static_current"] * VDD * 1e6)


def test_static_power_mistakes(swapped):
    run = swapped[0]
    expected = -run["static_current"] * VDD * 1e6
    assert not agrees("static_uw", -expected, expected)
    assert not agrees("static_uw", -run["run_current"] * VDD * 1e6, expected)
    assert not agrees("static_uw", expected * (1 + 2 * TOLERANCES["static_uw"][0]), expected)


# ----------------------------------------------------------------------------
# Margin at the firing instant
# ----------------------------------------------------------------------------

# Both bits hold the same link in patterns 0 and 3, so the least margin over
# the bits is bit 0's. An intact link reads right with F0 above b0, a blown
# one with F0 below.
@pytest.mark.parametrize("pattern, link, sign", [(0, "intact", 1), (3, "blown", -1)])
def test_margin_at_firing(swapped, sense_op, pattern, link, sign):
    run = swapped[pattern]
    supply = firing_supply(run["plot"])
    expected = sign * sense_op(supply, link) * 1e3
    print(f"pattern {pattern}: fire at {supply:.5g} V, bench {run['figures']['margin_mv']:.5g} mV, "
          f"op {expected:.5g} mV")
    assert agrees("margin_mv", run["figures"]["margin_mv"], expected)


def test_margin_mistakes(swapped, sense_op):
    run = swapped[0]
    expected = sense_op(firing_supply(run["plot"]), "intact") * 1e3
    assert not agrees("margin_mv", sense_op(VDD, "intact") * 1e3, expected)
    assert not agrees("margin_mv", -expected, expected)
    assert not agrees("margin_mv", -sense_op(firing_supply(run["plot"]), "blown") * 1e3, expected)
