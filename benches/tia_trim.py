# ============================================================================
# tia_trim.py -- TIA transimpedance span and steps over the trim codes
# ============================================================================

import argparse
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from indgrid import raw, spice  # noqa: E402

# codes in the order of their number, each with its raw file
CODES     = (0, 1, 2, 3)
FILE      = "tia_trim{code}.raw"
PLOT      = "ac analysis"

# 10 MHz point held within TOLERANCE, pin levels within LEVEL_VOLTS
REFERENCE   = 10e6
TOLERANCE   = 1e-3
LEVEL_VOLTS = 1e-3

OUTPUT = "v(out)"
SUPPLY = "v(vcc_dc)"
PINS   = ("v(trim0_dc)", "v(trim1_dc)")


class BenchError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Raw files
# ----------------------------------------------------------------------------

def one_point(plot, vector, where):
    values = plot[vector]
    if len(values) != 1:
        raise BenchError(f"{where}: {vector} has {len(values)} points, not the one 10 MHz point")
    return complex(values[0])


def check_frequency(plot, where):
    frequency = one_point(plot, "frequency", where)
    if frequency.imag != 0 or abs(frequency.real / REFERENCE - 1) > TOLERANCE:
        raise BenchError(f"{where}: the point is at {frequency.real:.6g} Hz, not {REFERENCE:.6g} Hz")


def check_pins(plot, code, where):
    """Each trim pin at the supply for a one in the code and at 0 V for a zero."""
    supply = one_point(plot, SUPPLY, where)
    for bit, vector in enumerate(PINS):
        level = one_point(plot, vector, where)
        expected = supply if (code >> bit) & 1 else 0
        if abs(level - expected) > LEVEL_VOLTS:
            raise BenchError(f"{where}: code {code} drives TRIM{bit} at {level.real:.6g} V, "
                             f"not {abs(expected):.6g} V")


def zt_dbohm(folder, code):
    """Transimpedance of one code at 10 MHz; AC 1 A into IN makes v(out) the transimpedance."""
    name = FILE.format(code=code)
    plot = raw.read(Path(folder) / name)
    if plot.name.lower() != PLOT:
        raise BenchError(f"{name} holds the plot {plot.name!r}, not {PLOT!r}")
    check_frequency(plot, name)
    check_pins(plot, code, name)
    value = one_point(plot, OUTPUT, name)
    if value == 0:
        raise BenchError(f"{name}: {OUTPUT} is zero, so it has no magnitude in dB")
    return 20 * math.log10(abs(value))


# ----------------------------------------------------------------------------
# Span and steps
# ----------------------------------------------------------------------------

def steps_db(levels):
    """Transimpedance of each code less that of the code below it, by code number.

    A code out of order gives a negative step, which the least step shows.
    """
    return [high - low for low, high in zip(levels, levels[1:])]


def figures(folder):
    """Every figure of the trim bench from one run folder, in the order printed."""
    folder = Path(folder)
    if not folder.is_dir():
        raise BenchError(f"no run folder at {folder}")
    levels = [zt_dbohm(folder, code) for code in CODES]
    steps = steps_db(levels)
    found = {f"zt_code{code}_dbohm": level for code, level in zip(CODES, levels)}
    found["span_db"] = levels[-1] - levels[0]
    found["step_min_db"] = min(steps)
    found["step_max_db"] = max(steps)
    return found


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="tia_trim")
    parser.add_argument("folder", nargs="?", type=Path, default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder of the trim deck (default $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)

    try:
        if arguments.folder is None:
            raise BenchError("no run folder: give one or set SIGNOFF_DIR")
        found = figures(arguments.folder)
    except (BenchError, spice.SpiceError, OSError) as error:
        print(f"tia_trim: {error}", file=sys.stderr)
        return 1

    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
