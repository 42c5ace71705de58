# ============================================================================
# spice.py -- netlist subcircuits and batch ngspice runs
# ============================================================================

import math
import os
import re
import subprocess

# A hang guard only: every bench deck of this project ends in seconds.
HANG_GUARD = 600


class SpiceError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

def _lines(text):
    """Line numbers and words of every statement, continuations joined, comments left out, in lower case."""
    text = re.sub(r"\n[ \t]*\+", " ", text.lower())
    for number, line in enumerate(text.split("\n"), 1):
        words = line.split()
        if words and not words[0].startswith("*"):
            yield number, words


def subcircuits(text):
    """Each subcircuit's ports and body lines, with continuation lines joined and names in lower case."""
    found, current = {}, None
    for number, words in _lines(text):
        keyword = words[0]
        if keyword == ".subckt":
            if current or len(words) < 2:
                raise SpiceError(f"line {number}: unexpected .subckt")
            if words[1] in found:
                raise SpiceError(f"line {number}: subcircuit {words[1]} is defined twice")
            current = words[1]
            found[current] = (words[2:], [])
        elif keyword == ".ends":
            if not current:
                raise SpiceError(f"line {number}: .ends without .subckt")
            current = None
        elif current:
            found[current][1].append((number, words))
    if current:
        raise SpiceError(f"subcircuit {current} has no .ends")
    return found


def number(word):
    """A SPICE number with an optional scale and farad letter, such as 10f, 1.5e-15 or 2meg."""
    scales = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0,
              "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[afpnumkgt]?)f?", word.lower())
    if not match:
        raise SpiceError(f"{word!r} is not a number")
    return float(match[1]) * scales[match[2]]


# ----------------------------------------------------------------------------
# ngspice
# ----------------------------------------------------------------------------

def run(deck, folder, stem):
    """Write a deck as STEM.spice, run ngspice in batch on one thread, keep STEM.log; its standard output."""
    path = folder / f"{stem}.spice"
    log = folder / f"{stem}.log"
    path.write_text(deck)
    try:
        done = subprocess.run(["ngspice", "-b", str(path.resolve())], cwd=folder, capture_output=True,
                              text=True, timeout=HANG_GUARD, env=dict(os.environ, OMP_NUM_THREADS="1"))
    except FileNotFoundError:
        raise SpiceError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise SpiceError(f"ngspice hung on {path.name}") from None
    text = done.stdout + done.stderr
    log.write_text(text)
    if done.returncode != 0 or re.search(r"(?im)^\s*(error|fatal)\b|simulation\(s\) aborted", text):
        raise SpiceError(f"ngspice failed on {path.name}; see {log}")
    return done.stdout


def printed(output, name):
    """The one finite value that ngspice printed as 'name = value'."""
    matches = re.findall(rf"(?im)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", output)
    if not matches:
        raise SpiceError(f"ngspice printed no {name}")
    if len(matches) > 1:
        raise SpiceError(f"ngspice printed {name} {len(matches)} times")
    try:
        number = float(matches[0])
    except ValueError:
        raise SpiceError(f"ngspice printed {name} as {matches[0]!r}, not a number") from None
    if not math.isfinite(number):
        raise SpiceError(f"ngspice printed {name} as {matches[0]}, not a finite number")
    return number


# ----------------------------------------------------------------------------
# Flat instances
# ----------------------------------------------------------------------------

def _statements(text):
    """Top-level statements of a deck in lower case, continuations joined, control blocks left out."""
    statements, depth, control = [], 0, False
    for number, words in _lines(text):
        keyword = words[0]
        if keyword == ".control":
            control = True
        elif keyword == ".endc":
            control = False
        elif control:
            continue
        elif keyword == ".subckt":
            depth += 1
        elif keyword == ".ends":
            depth -= 1
        elif depth == 0:
            statements.append((number, words))
    return statements


def _instance(words, where):
    """Nets and subcircuit name of an X line, parameters dropped."""
    plain = [word for word in words[1:] if "=" not in word]
    if len(plain) < 2:
        raise SpiceError(f"{where}: {words[0]} has no nets or no subcircuit name")
    return plain[:-1], plain[-1]


def instances(deck, cells, model):
    """Every instance of MODEL under the deck's top level, as (path, vector names of its nets).

    A net is named as ngspice names its vector: a top-level net as it stands,
    a net inside instance xdut as xdut.net, ground as 0.
    """
    found_cells = subcircuits(cells)
    found_deck = subcircuits(deck)
    known = {**found_cells, **found_deck, model.lower(): None}
    globals_ = {"0"}
    for _, words in _statements(deck) + _statements(cells):
        if words[0] == ".global":
            globals_.update(words[1:])

    found = []

    def descend(path, nets, body, depth):
        if depth > 20:
            raise SpiceError(f"{path}: subcircuits nest deeper than 20")
        for number, words in body:
            if not words[0].startswith("x"):
                continue
            where = f"{path or 'top'} line {number}"
            inner, name = _instance(words, where)

            # ngspice grounds a net named gnd at any level, as xschem's ground symbol names it
            inner = ["0" if net == "gnd" else net for net in inner]
            mapped = [nets.get(net, net if net in globals_ else f"{path}.{net}" if path else net) for net in inner]
            child = f"{path}.{words[0]}" if path else words[0]
            if name == model.lower():
                found.append((child, mapped))
                continue

            # kit devices are defined in the model files, not here
            if name not in known:
                continue
            ports, child_body = known[name]

            # default parameters follow the ports on a .subckt line
            ports = [port for port in ports if "=" not in port and port != "params:"]
            if len(ports) != len(mapped):
                raise SpiceError(f"{where}: {words[0]} gives {len(mapped)} nets to {name} of {len(ports)} ports")
            descend(child, dict(zip(ports, mapped)), child_body, depth + 1)

    descend("", {}, _statements(deck), 0)
    return found
