# ============================================================================
# tia_feed.py -- X feed of the TIA core, pmos mirror against rppd
# ============================================================================

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import textwrap
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "studies"))

from indgrid import revision, spice              # noqa: E402
from tia_table import TableError, post_figures   # noqa: E402
from formats import FormatError, shown, toml_table, toml_value  # noqa: E402

FOLDER  = Path("build/tia_feed")
NETLIST = Path("build/netlists/rgc_tia.spice")
CONFIG  = Path("signoff/tia.toml")
REPORTS = Path("build/signoff")
CELL    = "rgc_tia"
CORNERS = ("tt", "slow_hot", "slow_cold", "fast_cold", "fast_hot")
COMMAND = "python3 studies/tia_feed.py"

# Instances of the product's feed of X, and the resistor that replaces them.
# A device drawn as parts keeps its name with _1, _2 and so on added.
MOS_FEED = ("XMPX", "XMPXD", "XCPX", "XQXM", "XRXM", "XQXD", "XRXD", "XMPXR")
RC1_NAME = "XRC1"
RC1_LINE = "XRC1 VCC X VSS rppd w=2e-6 l={length}e-6 m=1 b=0"

# Search for the RC1 length, lengths in um and currents in uA
SHORTEST  = 4.0
LONGEST   = 16.0
GRID      = 0.01
MOST_RUNS = 10
RF_LIMIT  = 5.0

# Capacitance at X, in fF
FREQUENCIES         = (("1g", 1e9), ("15g", 15e9))
FREQUENCY_STEP      = 1e9
REFERENCE_FF        = 10.0
REFERENCE_TOLERANCE = 1e-3
FREQUENCY_TOLERANCE = 1e-6

# Figures of the table as bench, figure and decimals
COLUMNS = (("op",   "i_rf_ua",      1),
           ("op",   "ic_q3_ua",     1),
           ("op",   "power_mw",     2),
           ("ac",   "in_avg_pa",    2),
           ("ac",   "bw_ghz",       2),
           ("ac",   "peaking_db",   2),
           ("ac",   "gd_var_ps",    1),
           ("ac",   "zt_dbohm",     2),
           ("xcap", "x_cap_1g_ff",  1),
           ("xcap", "x_cap_15g_ff", 1))
POWER_TOLERANCE = 1e-3

FEEDS = {
    "mpx": dict(label="MPX, sg13_hv_pmos mirror", instances=MOS_FEED),
    "rc1": dict(label="RC1, rppd from VCC",       instances=(RC1_NAME,)),
}


class StudyError(RuntimeError):
    pass


def config_path(feed):
    return FOLDER / f"tia_feed_{feed}.toml"


def schematic_folder(feed):
    return FOLDER / feed


# ----------------------------------------------------------------------------
# Variant netlist
# ----------------------------------------------------------------------------

def statements(lines):
    """Line numbers grouped into statements, each with its continuation lines."""
    grouped = []
    for number, line in enumerate(lines):
        if line.lstrip().startswith("+") and grouped:
            grouped[-1].append(number)
        else:
            grouped.append([number])
    return grouped


def statement_words(lines, group):
    return " ".join([lines[group[0]]] + [lines[number].lstrip()[1:] for number in group[1:]]).split()


def instance_nets(words):
    """Nets of an X line, parameters and the subcircuit name dropped."""
    plain = [word for word in words[1:] if "=" not in word]
    return plain[:-1]


def feed_device(name, devices):
    """The device of the list that an instance is, by its name or its name with a part number; None."""
    return next((device for device in devices if re.fullmatch(rf"{re.escape(device)}(_\d+)?", name, re.I)), None)


def variant(text, length_um):
    """The core netlist with every instance of the MOS feed replaced by RC1 of the given length."""
    lines = text.split("\n")
    groups = statements(lines)
    words = [statement_words(lines, group) for group in groups]

    # the core's subcircuit
    opening = [number for number, found in enumerate(words)
               if len(found) > 1 and found[0].lower() == ".subckt" and found[1].lower() == CELL]
    if len(opening) != 1:
        raise StudyError(f"the netlist defines {CELL} {len(opening)} times, not once")
    first = opening[0]
    closing = next((number for number in range(first + 1, len(words))
                    if words[number] and words[number][0].lower() == ".ends"), None)
    if closing is None:
        raise StudyError(f"{CELL} has no .ends")
    ports = {port.upper() for port in words[first][2:]}
    body = [number for number in range(first + 1, closing) if words[number] and not words[number][0].startswith("*")]

    # the feed's statements
    found, names = {}, set()
    for number in body:
        name = words[number][0].upper()
        if name == RC1_NAME:
            raise StudyError(f"{CELL} already holds {RC1_NAME}")
        device = feed_device(name, MOS_FEED)
        if device:
            if name in names:
                raise StudyError(f"{CELL} holds {name} twice")
            names.add(name)
            found.setdefault(device, []).append(number)
    missing = [device for device in MOS_FEED if device not in found]
    if missing:
        raise StudyError(f"{CELL} has no {', '.join(missing)}")

    # no net that the feed touched may be left on one pin
    removed = {number for numbers in found.values() for number in numbers}
    resistor = RC1_LINE.format(length=f"{length_um:g}")
    pins = {}
    for statement in [words[number] for number in body if number not in removed] + [resistor.split()]:
        for net in instance_nets(statement):
            pins[net.upper()] = pins.get(net.upper(), 0) + 1
    touched = {net.upper() for number in removed for net in instance_nets(words[number])}
    dangling = sorted(net for net in touched if pins.get(net) == 1 and net not in ports)
    if dangling:
        raise StudyError(f"without the MOS feed, {', '.join(dangling)} is left on one pin")

    # RC1 stands where XMPX stood
    written = []
    for number, group in enumerate(groups):
        if number == found[MOS_FEED[0]][0]:
            written.append(resistor)
        elif number not in removed:
            written += [lines[line] for line in group]
    return "\n".join(written)


# ----------------------------------------------------------------------------
# Configurations
# ----------------------------------------------------------------------------

def configuration(source, feed):
    """A scratch configuration for one feed: the product's limits, ac and op benches and rf_current row."""
    benches = {bench.get("name"): bench for bench in source.get("bench", [])}
    rows = {row.get("name"): row for row in source.get("spec", [])}
    missing = [f"bench {name}" for name in ("ac", "op") if name not in benches]
    missing += ["spec rf_current"] * ("rf_current" not in rows)
    if "include" not in source or "library" not in source:
        missing.append("include or library")
    if missing:
        raise StudyError(f"{CONFIG} has no {', '.join(missing)}")

    library = dict(source["library"], schematic=f"{schematic_folder(feed)}/{{cell}}.spice")
    names = ",".join(name.lower() for name in FEEDS[feed]["instances"])
    capacitance = dict(name="xcap", cell=CELL, command=f"{COMMAND} --xcap {names}")
    path = config_path(feed)
    lines = ["# " + "=" * 76, f"# {path.name} -- scratch configuration of studies/tia_feed.py", "# " + "=" * 76, "",
             f"include = {toml_value(source['include'])}", ""]
    lines += toml_table("[library]", library)
    for bench in (benches["ac"], benches["op"], capacitance):
        lines += toml_table("[[bench]]", bench)
    lines += toml_table("[[spec]]", rows["rf_current"])
    lines += toml_table("[spice]", {"init": ["set num_threads=1"]})
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Simulations
# ----------------------------------------------------------------------------

def simulate(feed, bench, corner=None):
    """Run one bench of one feed with signoff sim; the folder of its corner runs."""
    config = config_path(feed)
    folder = REPORTS / f"{config.stem}.sim.{bench}"
    shutil.rmtree(ROOT / folder, ignore_errors=True)
    command = ["signoff", "sim", str(config), bench, "--schematic", "--samples", "0"]
    if corner:
        command += ["--corner", corner]
    log = ROOT / FOLDER / f"{config.stem}.{bench}.log"
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                              env=dict(os.environ, OMP_NUM_THREADS="1"))
    except FileNotFoundError:
        raise StudyError("signoff is not installed") from None
    log.write_text(done.stdout + done.stderr)

    # signoff sim exits with 1 on a missed row as on a failed run, so each corner's summary is read
    if done.returncode not in (0, 1):
        raise StudyError(f"'{' '.join(command)}' failed; see {FOLDER / log.name}")
    failed = unsummed(done.stdout, bench, [corner] if corner else CORNERS)
    if failed:
        raise StudyError(f"'{' '.join(command)}' printed no figures at {', '.join(failed)}; see {FOLDER / log.name}")
    return ROOT / folder / "spec" / bench


def unsummed(output, bench, corners):
    """The corners whose summary line in signoff's output holds no figure, as after a failed run."""
    return [corner for corner in corners if not re.search(rf"(?m)^{bench} {corner}: \w+=[-+.\d]", output)]


def rf_current(folder, corner):
    """The Rf current that the op deck printed at one corner, in uA."""
    log = folder / corner / "run.log"
    if not log.is_file():
        raise StudyError(f"corner {corner} has no {log}")
    try:
        return spice.printed(log.read_text(errors="replace"), "i_rf_ua")
    except spice.SpiceError as error:
        raise StudyError(f"{log}: {error}") from None


def bench_figures(folders, corner):
    """The table's figures at one corner, from the post logs of ac and op and the command log of xcap."""
    found = {}
    for bench, name in (("ac", "post.log"), ("op", "post.log")):
        log = folders[bench] / corner / name
        if not log.is_file():
            raise StudyError(f"corner {corner} has no {log}")
        try:
            found[bench] = post_figures(log)
        except TableError as error:
            raise StudyError(str(error)) from None
    found["op"]["i_rf_ua"] = rf_current(folders["op"], corner)

    # Q3 may be drawn as several instances Q3_1, Q3_2 and so on
    parts = [value for name, value in found["op"].items() if re.fullmatch(r"ic_q3(_\d+)?_ua", name)]
    if parts:
        found["op"]["ic_q3_ua"] = sum(parts)

    log = folders["xcap"] / corner / "command.log"
    if not log.is_file():
        raise StudyError(f"corner {corner} has no {log}")
    text = log.read_text(errors="replace")
    found["xcap"] = {}
    for bench, name, _ in COLUMNS:
        if bench == "xcap":
            try:
                found["xcap"][name] = spice.printed(text, name)
            except spice.SpiceError as error:
                raise StudyError(f"{log}: {error}") from None

    # op and ac solve the same operating point
    power_op, power_ac = found["op"].get("power_mw"), found["ac"].get("power_mw")
    if power_op is not None and power_ac is not None and \
            abs(power_op - power_ac) > POWER_TOLERANCE * max(abs(power_op), abs(power_ac)):
        raise StudyError(f"at {corner} op prints {power_op:g} mW and ac {power_ac:g} mW")

    row = {}
    for bench, name, _ in COLUMNS:
        if name not in found[bench]:
            raise StudyError(f"bench {bench} printed no {name} at {corner}")
        row[name] = found[bench][name]
    return row


def feed_table(folders):
    return {corner: bench_figures(folders, corner) for corner in CORNERS}


# ----------------------------------------------------------------------------
# RC1 length
# ----------------------------------------------------------------------------

def on_grid(length):
    return round(round(length / GRID) * GRID, 6)


def search(measure):
    """The RC1 length at which Rf carries RF_LIMIT or less at tt, by false position; length, current, runs."""
    tried = []

    def at(length):
        if len(tried) >= MOST_RUNS:
            raise StudyError(f"no length held the Rf current within {RF_LIMIT:g} uA in {MOST_RUNS} runs")
        current = measure(length)
        if not math.isfinite(current):
            raise StudyError(f"the Rf current at {length:g} um is {current}")
        tried.append((length, current))
        return current

    low, high = SHORTEST, LONGEST
    low_current, high_current = at(low), at(high)
    for length, current in tried:
        if abs(current) <= RF_LIMIT:
            return length, current, tried
    if low_current * high_current > 0:
        raise StudyError(f"Rf carries {low_current:+.1f} uA at {low:g} um and {high_current:+.1f} uA at {high:g} um, "
                         "so no length between them carries none")

    # Illinois: halve the end that stays twice in a row
    kept = None
    while True:
        length = on_grid(high - high_current * (high - low) / (high_current - low_current))
        if any(length == done for done, _ in tried):
            raise StudyError(f"the search for the RC1 length stalls at {length:g} um")
        current = at(length)
        if abs(current) <= RF_LIMIT:
            return length, current, tried
        if (current > 0) == (high_current > 0):
            high, high_current = length, current
            if kept == "low":
                low_current /= 2
            kept = "low"
        else:
            low, low_current = length, current
            if kept == "high":
                high_current /= 2
            kept = "high"


def measure_rc1(text, length):
    """Rf current at tt with RC1 of the given length."""
    (ROOT / schematic_folder("rc1") / f"{CELL}.spice").write_text(variant(text, length))
    folder = simulate("rc1", "op", corner="tt")
    return rf_current(folder, "tt")


# ----------------------------------------------------------------------------
# Capacitance at X
# ----------------------------------------------------------------------------

# Ports of the core and the nets of the operating deck. The trim pins sit at
# VCC as in the product benches, code 3 with both legs off.
TOP_NETS = {"in": "in", "out": "out", "vcc": "vcc", "vss": "0", "trim0": "vcc", "trim1": "vcc"}


def split_feed(cells, names):
    """The feed's statements in the core and the nets that it shares with the rest of the core and the ports."""
    try:
        found = spice.subcircuits(cells)
    except spice.SpiceError as error:
        raise StudyError(f"netlist: {error}") from None
    if CELL not in found:
        raise StudyError(f"the netlist has no {CELL}")
    ports, body = found[CELL]
    if sorted(ports) != sorted(TOP_NETS):
        raise StudyError(f"{CELL} has the ports {' '.join(ports)}, not {' '.join(TOP_NETS)}")

    wanted = [name.lower() for name in names]
    feed = [words for _, words in body if feed_device(words[0], wanted)]
    rest = [words for _, words in body if not feed_device(words[0], wanted)]
    lacking = [name for name in wanted if not any(feed_device(words[0], [name]) for words in feed)]
    if lacking:
        raise StudyError(f"{CELL} has no {', '.join(lacking)}")
    if len({words[0] for words in feed}) != len(feed):
        raise StudyError(f"{CELL} holds an instance of the feed twice")
    if any(not words[0].startswith("x") for words in feed + rest):
        raise StudyError(f"{CELL} holds a line that is no subcircuit instance")

    outside = set(ports) | {net for words in rest for net in instance_nets(words)}
    shared = []
    for words in feed:
        for net in instance_nets(words):
            if net in outside and net not in shared:
                shared.append(net)
    if "x" not in shared:
        raise StudyError("the feed does not reach X")
    for net in shared:
        if not re.fullmatch(r"\w+", net):
            raise StudyError(f"the feed's net {net} has no plain name")
    return feed, shared, ports


def operating_deck(header, netlist, shared, ports):
    holds = [(net, TOP_NETS[net] if net in TOP_NETS else f"xdut.{net}") for net in shared]
    lines = ["* core operating point for the feed alone",
             f'.include "{header}"',
             f'.include "{netlist}"',
             f"xdut {' '.join(TOP_NETS[port] for port in ports)} {CELL}",
             "vcc vcc 0 {vdd}",
             "iin 0 in dc 0",
             ".control",
             "op"]
    for net, node in holds:
        if node != "0":
            lines += [f"let hold_{net} = v({node})", f"print hold_{net}"]
    return "\n".join(lines + [".endc", ".end", ""])


def feed_deck(header, netlist, feed, shared, held):
    """The feed alone, each shared net held at its operating point and X driven by an AC volt."""
    pins = ["0" if held[net] is None else f"h_{net}" for net in shared]
    stop = FREQUENCIES[-1][1]
    lines = ["* feed of X alone",
             f'.include "{header}"',
             f'.include "{netlist}"',
             f".subckt feed_alone {' '.join(shared)}",
             *[" ".join(words) for words in feed],
             ".ends",
             f"xalone {' '.join(pins)} feed_alone"]
    for net in shared:
        if held[net] is not None:
            lines.append(f"vh_{net} h_{net} 0 dc {held[net]:.9g}" + (" ac 1" if net == "x" else ""))

    # A lone capacitor on its own source checks the sign and scale of the reading
    lines += ["vref ref 0 dc 0 ac 1",
              f"cref ref 0 {REFERENCE_FF:g}f",
              ".control",
              f"ac lin {round(stop / FREQUENCY_STEP)} {FREQUENCY_STEP:g} {stop:g}",
              "let omega = 2 * pi * real(frequency)",
              "let cap_x = -imag(i(vh_x)) / omega * 1e15",
              "let cap_ref = -imag(i(vref)) / omega * 1e15"]
    for tag, frequency in FREQUENCIES:
        index = round(frequency / FREQUENCY_STEP) - 1
        lines += [f"let x_cap_{tag}_ff = cap_x[{index}]", f"print x_cap_{tag}_ff",
                  f"let ref_cap_{tag}_ff = cap_ref[{index}]", f"print ref_cap_{tag}_ff",
                  f"let freq_{tag}_hz = real(frequency[{index}])", f"print freq_{tag}_hz"]
    return "\n".join(lines + [".endc", ".end", ""])


def capacitances(output):
    """The feed's capacitance at X at each frequency, in fF, once the reference reads right."""
    found = {}
    try:
        for tag, frequency in FREQUENCIES:
            ran = spice.printed(output, f"freq_{tag}_hz")
            if abs(ran - frequency) > FREQUENCY_TOLERANCE * frequency:
                raise StudyError(f"the ac run reached {ran:g} Hz, not {frequency:g} Hz")
            reference = spice.printed(output, f"ref_cap_{tag}_ff")
            if abs(reference - REFERENCE_FF) > REFERENCE_TOLERANCE * REFERENCE_FF:
                raise StudyError(f"the {REFERENCE_FF:g} fF reference reads {reference:g} fF at {frequency:g} Hz")
            found[f"x_cap_{tag}_ff"] = spice.printed(output, f"x_cap_{tag}_ff")
    except spice.SpiceError as error:
        raise StudyError(str(error)) from None
    return found


def measure_capacitance(names):
    """Capacitance that the named instances put on X at signoff's corner, from its header and netlist."""
    places = {key: os.environ.get(f"SIGNOFF_{key.upper()}") for key in ("dir", "header", "netlist")}
    if not all(places.values()):
        raise StudyError("SIGNOFF_DIR, SIGNOFF_HEADER or SIGNOFF_NETLIST is not set; signoff runs this bench")
    folder, header, netlist = (Path(place) for place in places.values())
    feed, shared, ports = split_feed(netlist.read_text(errors="replace"), names)

    try:
        output = spice.run(operating_deck(header, netlist, shared, ports), folder, "xcap_op")
        held = {net: None if TOP_NETS.get(net) == "0" else spice.printed(output, f"hold_{net}") for net in shared}
        output = spice.run(feed_deck(header, netlist, feed, shared, held), folder, "xcap_feed")
    except spice.SpiceError as error:
        raise StudyError(str(error)) from None
    return capacitances(output)


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def document(tables, length, runs, command):
    heads = ["Feed", "Corner", "RC1 l (um)"] + [name for _, name, _ in COLUMNS]
    text = (f"The table gives both feeds of node X of {CELL} at the five corners, simulated on the schematic "
            f"with TRIM0 and TRIM1 at VCC, the trim code with both legs off, as in the product's benches. "
            f"MPX is the product's sg13_hv_pmos mirror. RC1 is an rppd resistor from VCC to X, 2 um wide and "
            f"{length:g} um long, the length at which the Rf current at tt came within {RF_LIMIT:g} uA of zero "
            f"in {runs} runs of the op bench. The figures come from signoff sim of the ac, op and xcap benches of "
            f"{config_path('mpx')} and {config_path('rc1')}, which copy the ac and op benches of {CONFIG}. "
            "The xcap bench holds the feed alone with every net that it shares with the core at the corner's "
            "operating point, and gives the imaginary part of the admittance at X over 2 pi f. The figure "
            "i_rf_ua is the DC current in Rf from the gain node GN to X, and ic_q3_ua the collector current of Q3.")
    lines = [f"Generated by studies/tia_feed.py with `{command}` at commit {revision.commit(ROOT)}. Do not edit this file.",
             "", *textwrap.wrap(text, 100), "",
             "| " + " | ".join(heads) + " |",
             "|" + "---|" * len(heads)]
    for feed, table in tables.items():
        resistor = f"{length:g}" if feed == "rc1" else "none"
        for corner in CORNERS:
            values = [shown(table[corner][name], decimals) for _, name, decimals in COLUMNS]
            lines.append(f"| {FEEDS[feed]['label']} | {corner} | {resistor} | " + " | ".join(values) + " |")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Study
# ----------------------------------------------------------------------------

def study(out, command):
    if not (ROOT / NETLIST).is_file():
        raise StudyError(f"no {NETLIST}; make netlists writes it")
    text = (ROOT / NETLIST).read_text()
    try:
        source = tomllib.loads((ROOT / CONFIG).read_text())
    except tomllib.TOMLDecodeError as error:
        raise StudyError(f"{CONFIG}: {error}") from None

    # Both feeds are written from one reading of the product netlist
    for feed in FEEDS:
        (ROOT / schematic_folder(feed)).mkdir(parents=True, exist_ok=True)
        (ROOT / config_path(feed)).write_text(configuration(source, feed))
    (ROOT / schematic_folder("mpx") / f"{CELL}.spice").write_text(text)

    length, current, tried = search(lambda length: measure_rc1(text, length))
    (ROOT / schematic_folder("rc1") / f"{CELL}.spice").write_text(variant(text, length))
    for length_tried, current_tried in tried:
        print(f"rc1      l {length_tried:6.2f} um  Rf {current_tried:+8.2f} uA at tt")

    tables = {}
    for feed in FEEDS:
        folders = {bench: simulate(feed, bench) for bench in ("ac", "op", "xcap")}
        tables[feed] = feed_table(folders)
    out.write_text(document(tables, length, len(tried), command))
    print(f"table    {out}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="tia_feed")
    parser.add_argument("--out", type=Path, default=Path("doc/tia_feed.md"), help="Markdown file to write")
    parser.add_argument("--xcap", metavar="INSTANCES",
                        help="run as signoff's xcap bench on the comma-separated instances of the feed")
    arguments = parser.parse_args(argv)

    try:
        if arguments.xcap:
            for name, value in measure_capacitance(arguments.xcap.split(",")).items():
                print(f"{name} = {value:.6g}")
        else:
            study(arguments.out, " ".join([COMMAND, *argv]))
    except (StudyError, FormatError, OSError) as error:
        print(f"tia_feed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
