# ============================================================================
# test_tia_feed.py -- X feed study: variant, search, capacitance, figures
# ============================================================================

import math
import shutil
import tomllib
from pathlib import Path

import pytest

from scripts import load, stored

REPO  = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "tia_feed"


tia_feed = load("tia_feed")
StudyError = tia_feed.StudyError

CORE = (CASES / "core.spice").read_text()
NAMES = [name.lower() for name in tia_feed.MOS_FEED]


def without(text, name):
    """The text with one device, each of its parts and their continuation lines taken out."""
    lines, kept, dropping = text.split("\n"), [], False
    for line in lines:
        if line.startswith("+") and dropping:
            continue
        dropping = bool(line.split()) and tia_feed.feed_device(line.split()[0], [name]) is not None
        if not dropping:
            kept.append(line)
    return "\n".join(kept)


def after(text, anchor, line):
    return text.replace(anchor + "\n", anchor + "\n" + line + "\n", 1)


# ----------------------------------------------------------------------------
# Variant netlist
# ----------------------------------------------------------------------------

def test_variant_replaces_every_part_of_the_feed():
    assert tia_feed.variant(CORE, 10.23) == (CASES / "core_rc1.spice").read_text()


def test_variant_leaves_no_mos_feed():
    written = tia_feed.variant(CORE, 10.23)
    for word in ("MPX", "PX", "XREF", "QXM", "QXD", "CPX"):
        assert word not in written
    assert not any(line.startswith("+") for line in written.split("\n"))
    assert [line.split()[0] for line in written.split("\n") if line.startswith("XRC1")] == ["XRC1"]


@pytest.mark.parametrize("name", tia_feed.MOS_FEED)
def test_variant_fails_without_each_line(name):
    text = without(CORE, name)
    assert text != CORE
    with pytest.raises(StudyError, match=f"has no {name}$"):
        tia_feed.variant(text, 10.0)


def test_variant_fails_on_a_repeated_line():
    text = after(CORE, "XQXD_1 XREF XREF EXD VSS npn13G2 Nx=1", "XQXD_1 XREF XREF EXD VSS npn13G2 Nx=1")
    with pytest.raises(StudyError, match="XQXD_1 twice"):
        tia_feed.variant(text, 10.0)


@pytest.mark.parametrize("name", ["XQXM_A", "XQXMB", "XQXM_1_2"])
def test_variant_takes_only_numbered_parts(name):
    assert tia_feed.feed_device(name, tia_feed.MOS_FEED) is None
    text = after(CORE, "XQXM_2 PX XREF EXM VSS npn13G2 Nx=1", f"{name} PX XREF EXM VSS npn13G2 Nx=1")
    with pytest.raises(StudyError, match="EXM, PX, XREF is left on one pin"):
        tia_feed.variant(text, 10.0)


def test_variant_fails_when_rc1_is_there():
    text = after(CORE, "XQB PG B3 VSS VSS npn13G2 Nx=1", "XRC1 VCC X VSS rppd w=2e-6 l=9e-6 m=1 b=0")
    with pytest.raises(StudyError, match="already holds XRC1"):
        tia_feed.variant(text, 10.0)


def test_variant_fails_on_a_net_left_on_one_pin():
    text = after(CORE, "XQB PG B3 VSS VSS npn13G2 Nx=1", "XCX PX VSS cap_cmim w=5e-6 l=5e-6 m=1")
    with pytest.raises(StudyError, match="PX is left on one pin"):
        tia_feed.variant(text, 10.0)


def test_variant_fails_without_the_core():
    with pytest.raises(StudyError, match="0 times"):
        tia_feed.variant(CORE.replace(".subckt rgc_tia", ".subckt rgc_core"), 10.0)
    with pytest.raises(StudyError, match="no .ends"):
        tia_feed.variant(CORE.replace(".ends", ""), 10.0)


# ----------------------------------------------------------------------------
# RC1 length
# ----------------------------------------------------------------------------

def counted(function):
    calls = []

    def measure(length):
        calls.append(length)
        return function(length)
    return measure, calls


def test_search_finds_a_length_on_the_grid():
    measure, calls = counted(lambda length: 90.0 * (length - 10.237) - 3.0 * (length - 10.237) ** 2)
    length, current, tried = tia_feed.search(measure)
    assert abs(current) <= tia_feed.RF_LIMIT
    assert length == tia_feed.on_grid(length)
    assert len(calls) == len(tried) <= tia_feed.MOST_RUNS


@pytest.mark.parametrize("sign", [1, -1])
def test_search_holds_the_limit_at_its_edge(sign):
    at_edge = {tia_feed.SHORTEST: sign * 5.0, tia_feed.LONGEST: sign * 100.0}
    length, current, _ = tia_feed.search(lambda length: at_edge[length])
    assert (length, current) == (tia_feed.SHORTEST, sign * 5.0)

    past_edge = {tia_feed.SHORTEST: sign * 5.01, tia_feed.LONGEST: sign * 100.0}
    with pytest.raises(StudyError, match="no length between them"):
        tia_feed.search(lambda length: past_edge[length])


def test_search_is_limited_by_count():
    measure, calls = counted(lambda length: -20.0 if length < 10.004 else 20.0)
    with pytest.raises(StudyError, match="runs|stalls"):
        tia_feed.search(measure)
    assert len(calls) <= tia_feed.MOST_RUNS


def test_search_fails_on_no_number():
    with pytest.raises(StudyError, match="nan"):
        tia_feed.search(lambda length: math.nan)


# ----------------------------------------------------------------------------
# Capacitance at X
# ----------------------------------------------------------------------------

FEED_LOG = stored("tia_feed", "xcap_feed.log").read_text()


def test_capacitance_is_read():
    assert tia_feed.capacitances(FEED_LOG) == {"x_cap_1g_ff": 1.3307875729, "x_cap_15g_ff": 1.3307810245}


@pytest.mark.parametrize("reference, holds", [("1.00099e+01", True), ("9.99010e+00", True),
                                              ("1.00101e+01", False), ("9.98990e+00", False),
                                              ("-1.0000000000e+01", False)])
def test_capacitance_needs_the_reference(reference, holds):
    text = FEED_LOG.replace("ref_cap_15g_ff = 1.0000000000e+01", f"ref_cap_15g_ff = {reference}")
    if holds:
        assert tia_feed.capacitances(text)["x_cap_15g_ff"] == 1.3307810245
    else:
        with pytest.raises(StudyError, match="reference reads"):
            tia_feed.capacitances(text)


@pytest.mark.parametrize("old, new, says", [
    ("freq_15g_hz = 1.5000000000e+10", "freq_15g_hz = 1.4000000000e+10", r"reached 1\.4e\+10 Hz, not 1\.5e\+10 Hz"),
    ("x_cap_15g_ff = 1.3307810245e+00\n", "", "no x_cap_15g_ff"),
    ("x_cap_1g_ff = 1.3307875729e+00", "x_cap_1g_ff = 1.33x", "not a number"),
    ("x_cap_1g_ff = 1.3307875729e+00", "x_cap_1g_ff = nan", "not a finite number"),
    ("x_cap_1g_ff = 1.3307875729e+00", "x_cap_1g_ff = 1\nx_cap_1g_ff = 2", "2 times"),
])
def test_capacitance_fails_on_a_bad_log(old, new, says):
    assert old in FEED_LOG
    with pytest.raises(StudyError, match=says):
        tia_feed.capacitances(FEED_LOG.replace(old, new))


def test_feed_nets_shared_with_the_core():
    feed, shared, ports = tia_feed.split_feed(CORE, NAMES)
    assert [words[0] for words in feed] == ["xmpx", "xmpxd", "xcpx", "xqxm_1", "xqxm_2", "xrxm_1", "xrxm_2",
                                            "xqxd_1", "xqxd_2", "xrxd", "xmpxr"]
    assert shared == ["x", "vcc", "vss", "pg"]
    assert ports == ["in", "out", "vcc", "vss", "trim0", "trim1"]
    _, shared, _ = tia_feed.split_feed(tia_feed.variant(CORE, 10.0), ["xrc1"])
    assert shared == ["vcc", "x", "vss"]


def test_feed_split_fails_on_a_missing_instance_or_port():
    with pytest.raises(StudyError, match="has no xqxm"):
        tia_feed.split_feed(without(CORE, "XQXM"), NAMES)
    with pytest.raises(StudyError, match="ports"):
        tia_feed.split_feed(CORE.replace("rgc_tia IN OUT VCC VSS", "rgc_tia IN OUT VDD VSS"), NAMES)
    with pytest.raises(StudyError, match="no rgc_tia"):
        tia_feed.split_feed(CORE.replace("rgc_tia", "rgc_core"), NAMES)
    with pytest.raises(StudyError, match="twice"):
        tia_feed.split_feed(after(CORE, "XQXM_2 PX XREF EXM VSS npn13G2 Nx=1", "XQXM_2 PX XREF EXM VSS npn13G2 Nx=1"),
                            NAMES)


@pytest.mark.parametrize("ports", ["IN OUT VCC VSS", "IN OUT VCC VSS TRIM0", "IN OUT VCC VSS TRIM0 TRIM2",
                                   "IN OUT VCC VSS TRIM0 TRIM1 TRIM2"])
def test_feed_split_needs_the_ports_of_the_product(ports):
    text = CORE.replace("rgc_tia IN OUT VCC VSS TRIM0 TRIM1", f"rgc_tia {ports}")
    with pytest.raises(StudyError, match=f"has the ports {ports.lower()}, not in out vcc vss trim0 trim1"):
        tia_feed.split_feed(text, NAMES)


def test_operating_deck_ties_the_trim_pins_to_vcc():
    feed, shared, ports = tia_feed.split_feed(CORE, NAMES)
    lines = tia_feed.operating_deck("header.spice", "cells.spice", shared, ports).split("\n")
    assert "xdut in out vcc 0 vcc vcc rgc_tia" in lines
    holds = [line for line in lines if line.startswith("let hold_")]
    assert holds == ["let hold_x = v(xdut.x)", "let hold_vcc = v(vcc)", "let hold_pg = v(xdut.pg)"]
    swapped = CORE.replace("rgc_tia IN OUT VCC VSS TRIM0 TRIM1", "rgc_tia TRIM1 TRIM0 IN OUT VCC VSS")
    feed, shared, ports = tia_feed.split_feed(swapped, NAMES)
    assert "xdut vcc vcc in out vcc 0 rgc_tia" in tia_feed.operating_deck("h", "c", shared, ports).split("\n")


def test_feed_deck_holds_the_shared_nets():
    feed, shared, _ = tia_feed.split_feed(CORE, NAMES)
    deck = tia_feed.feed_deck("header.spice", "cells.spice", feed, shared, dict(x=1.63, vcc=2.5, vss=None, pg=1.57))
    lines = deck.split("\n")
    assert "xalone h_x h_vcc 0 h_pg feed_alone" in lines
    assert "vh_x h_x 0 dc 1.63 ac 1" in lines
    assert "vh_pg h_pg 0 dc 1.57" in lines
    assert not any(line.startswith("vh_vss") for line in lines)


def test_capacitance_bench_fails_outside_signoff(monkeypatch, capsys):
    for key in ("DIR", "HEADER", "NETLIST"):
        monkeypatch.delenv(f"SIGNOFF_{key}", raising=False)
    assert tia_feed.main(["--xcap", "xrc1"]) == 1
    printed = capsys.readouterr()
    assert printed.out == ""
    assert "signoff runs this bench" in printed.err


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def folders(tmp_path, corners=("tt",)):
    found = {bench: tmp_path / bench for bench in ("ac", "op", "xcap")}
    for corner in corners:
        for bench, names in (("ac", ("post",)), ("op", ("post", "run")), ("xcap", ("command",))):
            (found[bench] / corner).mkdir(parents=True)
            for name in names:
                shutil.copy(stored("tia_feed", f"{bench}_{name}.log"), found[bench] / corner / f"{name}.log")
    return found


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def test_figures_are_read(tmp_path):
    row = tia_feed.bench_figures(folders(tmp_path), "tt")
    assert row == dict(i_rf_ua=0.39224736735, ic_q3_ua=896.592, power_mw=7.28101, in_avg_pa=15.2362,
                       bw_ghz=17.8386, peaking_db=0.00578166, gd_var_ps=6.1525, zt_dbohm=53.1021,
                       x_cap_1g_ff=1.33079, x_cap_15g_ff=1.33078)


@pytest.mark.parametrize("path", ["ac/tt/post.log", "op/tt/post.log", "op/tt/run.log", "xcap/tt/command.log"])
def test_figures_fail_on_a_missing_log(tmp_path, path):
    found = folders(tmp_path)
    (tmp_path / path).unlink()
    with pytest.raises(StudyError, match="has no"):
        tia_feed.bench_figures(found, "tt")


@pytest.mark.parametrize("path, old, new, says", [
    ("ac/tt/post.log",       "bw_ghz = 17.8386", "bw_ghz = 17.8 GHz",        "is no figure"),
    ("ac/tt/post.log",       "bw_ghz = 17.8386\n", "",                       "printed no bw_ghz"),
    ("op/tt/post.log",       "ic_q3_ua = 896.592\n", "",                     "printed no ic_q3_ua"),
    ("op/tt/run.log",        "i_rf_ua = 3.9224736735e-01", "i_rf = 0.39",    "printed no i_rf_ua"),
    ("xcap/tt/command.log",  "x_cap_15g_ff = 1.33078", "x_cap_15g_ff = ?",   "not a number"),
])
def test_figures_fail_on_a_garbled_log(tmp_path, path, old, new, says):
    found = folders(tmp_path)
    edit(tmp_path / path, old, new)
    with pytest.raises(StudyError, match=says):
        tia_feed.bench_figures(found, "tt")


@pytest.mark.parametrize("bench", ["ac", "op"])
@pytest.mark.parametrize("factor, holds", [(1.0009, True), (1.0011, False)])
def test_figures_need_one_power_in_both_benches(tmp_path, bench, factor, holds):
    found = folders(tmp_path)
    edit(tmp_path / bench / "tt" / "post.log", "power_mw = 7.28101", f"power_mw = {7.28101 * factor:.6f}")
    if holds:
        tia_feed.bench_figures(found, "tt")
    else:
        with pytest.raises(StudyError, match="mW"):
            tia_feed.bench_figures(found, "tt")


def test_table_fails_on_a_missing_corner(tmp_path):
    found = folders(tmp_path, corners=tia_feed.CORNERS)
    assert set(tia_feed.feed_table(found)) == set(tia_feed.CORNERS)
    shutil.rmtree(tmp_path / "ac" / "slow_cold")
    with pytest.raises(StudyError, match="slow_cold"):
        tia_feed.feed_table(found)


def test_summary_of_a_failed_run():
    output = "\n".join(["xcap tt: x_cap_1g_ff=1.2916, x_cap_15g_ff=1.2916",
                        "xcap slow_hot: the command of bench xcap exited with 1: tia_feed: ngspice failed",
                        "Not a sign-off."])
    assert tia_feed.unsummed(output, "xcap", ["tt", "slow_hot", "fast_hot"]) == ["slow_hot", "fast_hot"]


# ----------------------------------------------------------------------------
# Configuration
# ----------------------------------------------------------------------------

SOURCE = tomllib.loads((REPO / "signoff" / "tia.toml").read_text())


def test_configuration_copies_the_product_benches():
    written = tomllib.loads(tia_feed.configuration(SOURCE, "rc1"))
    assert written["include"] == SOURCE["include"]
    assert written["library"]["schematic"] == "build/tia_feed/rc1/{cell}.spice"
    assert [bench["name"] for bench in written["bench"]] == ["ac", "op", "xcap"]
    assert written["bench"][2]["command"] == "python3 studies/tia_feed.py --xcap xrc1"
    assert written["spec"] == [row for row in SOURCE["spec"] if row["name"] == "rf_current"]
    assert written["spice"] == {"init": ["set num_threads=1"]}


@pytest.mark.parametrize("part, says", [("bench", "bench op"), ("spec", "spec rf_current")])
def test_configuration_fails_without_a_part(part, says):
    source = dict(SOURCE, **{part: [entry for entry in SOURCE[part] if entry["name"] not in ("op", "rf_current")]})
    with pytest.raises(StudyError, match=says):
        tia_feed.configuration(source, "rc1")
