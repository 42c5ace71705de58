# ============================================================================
# tia_ac.py -- TIA transimpedance, bandwidth, delay, noise, power and Vce
# ============================================================================

import argparse
import cmath
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from indgrid import raw, spice  # noqa: E402

# spans in Hz, their ends held within TOLERANCE
REFERENCE  = 10e6
AC_STOP    = 100e9
SPAN_STOP  = 15e9
TOLERANCE  = 1e-3
DROP_DB    = 3.0
MODEL      = "npn13G2"
SUPPLY     = "vcc"

OP_FILE    = "tia_op.raw"
AC_FILE    = "tia_ac.raw"
SPAN_FILE  = "tia_span.raw"
NOISE_FILE = "tia_noise.raw"
DECK_FILE  = "run.sp"
CELLS_FILE = "cells.spice"

DELAY_SPAN = f"{AC_FILE} with {SPAN_FILE}"

PLOTS = {OP_FILE: "operating point", AC_FILE: "ac analysis", SPAN_FILE: "ac analysis",
         NOISE_FILE: "noise spectral density curves"}


class BenchError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Raw files
# ----------------------------------------------------------------------------

def read_plot(folder, name):
    """The plot of one raw file of the run, refused unless it holds the analysis that the control script writes."""
    plot = raw.read(Path(folder) / name)
    if plot.name.lower() != PLOTS[name]:
        raise BenchError(f"{name} holds the plot {plot.name!r}, not {PLOTS[name]!r}")
    return plot


def real_frequency(value, where):
    if isinstance(value, complex):
        if value.imag != 0:
            raise BenchError(f"{where}: frequency {value} is not real")
        return value.real
    return value


def frequencies(plot, where):
    """The frequency vector as real numbers, strictly rising from 10 MHz within the tolerance."""
    found = [real_frequency(value, where) for value in plot["frequency"]]
    if len(found) < 2:
        raise BenchError(f"{where}: {len(found)} frequency point, not a sweep")
    if any(low >= high for low, high in zip(found, found[1:])):
        raise BenchError(f"{where}: the frequencies do not rise point by point")
    if abs(found[0] / REFERENCE - 1) > TOLERANCE:
        raise BenchError(f"{where}: the sweep starts at {found[0]:.6g} Hz, not {REFERENCE:.6g} Hz")
    return found


def reaches(found, stop, where):
    if found[-1] < stop * (1 - TOLERANCE):
        raise BenchError(f"{where}: the sweep stops at {found[-1]:.6g} Hz, short of {stop:.6g} Hz")


def ac_sweep(plot):
    """Frequencies and v(out) of the AC plot, from 10 MHz to 100 GHz."""
    found = frequencies(plot, AC_FILE)
    reaches(found, AC_STOP, AC_FILE)
    values = plot["v(out)"]
    if any(value == 0 for value in values):
        raise BenchError(f"{AC_FILE}: v(out) is zero at some point, so it has no magnitude in dB or phase")
    kept = [index for index, frequency in enumerate(found) if frequency <= AC_STOP * (1 + TOLERANCE)]
    return [found[index] for index in kept], [complex(values[index]) for index in kept]


def span_point(plot):
    """Frequency and v(out) of the one point of the span plot, at 15 GHz within the tolerance."""
    found = plot["frequency"]
    if len(found) != 1:
        raise BenchError(f"{SPAN_FILE}: {len(found)} frequency points, not one at {SPAN_STOP:.6g} Hz")
    frequency = real_frequency(found[0], SPAN_FILE)
    if abs(frequency / SPAN_STOP - 1) > TOLERANCE:
        raise BenchError(f"{SPAN_FILE}: the point lies at {frequency:.6g} Hz, not {SPAN_STOP:.6g} Hz")
    value = complex(plot["v(out)"][0])
    if value == 0:
        raise BenchError(f"{SPAN_FILE}: v(out) is zero, so it has no phase")
    return frequency, value


def delay_span(found, values, point):
    """The AC points short of 15 GHz by more than the tolerance, then the one point of the span plot."""
    kept = [index for index, frequency in enumerate(found) if frequency < SPAN_STOP * (1 - TOLERANCE)]
    return [found[index] for index in kept] + [point[0]], [values[index] for index in kept] + [point[1]]


def noise_sweep(plot):
    """Frequencies and input-referred density of the noise plot, from 10 MHz to 15 GHz or past it."""
    found = frequencies(plot, NOISE_FILE)
    reaches(found, SPAN_STOP, NOISE_FILE)
    density = plot["inoise_spectrum"]
    if any(value < 0 for value in density):
        raise BenchError(f"{NOISE_FILE}: inoise_spectrum is negative at some point, not a density")
    return found, density


# ----------------------------------------------------------------------------
# Transimpedance
# ----------------------------------------------------------------------------

def decibels(values):
    return [20 * math.log10(abs(value)) for value in values]


def zt_dbohm(values):
    """Transimpedance at the first point, 10 MHz; AC 1 A into IN makes v(out) the transimpedance."""
    return decibels(values[:1])[0]


def bw_ghz(found, values):
    """First frequency 3 dB below the 10 MHz value, linear in dB against log frequency between points."""
    levels = decibels(values)
    target = levels[0] - DROP_DB
    for index in range(1, len(levels)):
        if levels[index] <= target:
            above, below = levels[index - 1], levels[index]
            low, high = math.log10(found[index - 1]), math.log10(found[index])
            return 10 ** (low + (above - target) / (above - below) * (high - low)) / 1e9
    raise BenchError(f"{AC_FILE}: the magnitude never falls {DROP_DB:g} dB below its 10 MHz value "
                     f"by {found[-1]:.6g} Hz")


def peaking_db(values):
    """Greatest magnitude over the sweep less the 10 MHz value."""
    levels = decibels(values)
    return max(levels) - levels[0]


# ----------------------------------------------------------------------------
# Group delay
# ----------------------------------------------------------------------------

def group_delays(found, values):
    """Group delay between each pair of adjacent points up to 15 GHz, as (midpoint frequency, seconds).

    The points are those of delay_span. A span whose last point falls short
    of 15 GHz by more than the tolerance fails, so that the AC sweep alone,
    whose grid has no point at 15 GHz, never stands in for it.

    The phase step between adjacent points is the angle of their ratio, which
    unwraps the phase as long as each step stays under a quarter turn. A larger
    step means the sweep is too coarse to unwrap, and fails.
    """
    kept = [index for index, frequency in enumerate(found) if frequency <= SPAN_STOP * (1 + TOLERANCE)]
    if len(kept) < 3:
        raise BenchError(f"{DELAY_SPAN}: {len(kept)} points up to {SPAN_STOP:.6g} Hz, too few for two delays")
    reaches([found[index] for index in kept], SPAN_STOP, DELAY_SPAN)
    delays = []
    for index in kept[:-1]:
        step = cmath.phase(values[index + 1] / values[index])
        if abs(step) > math.pi / 2:
            raise BenchError(f"{DELAY_SPAN}: the phase steps by {step:.3f} rad between {found[index]:.6g} Hz and "
                             f"{found[index + 1]:.6g} Hz, too coarse to unwrap")
        omega = 2 * math.pi * (found[index + 1] - found[index])
        delays.append(((found[index] + found[index + 1]) / 2, -step / omega))
    return delays


def gd_var_ps(found, values):
    delays = [delay for _, delay in group_delays(found, values)]
    return (max(delays) - min(delays)) * 1e12


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------

def in_avg_pa(found, density):
    """Root mean square of the density over 10 MHz to 15 GHz, trapezoidal in frequency.

    The interval across 15 GHz is cut there, with the squared density
    interpolated linearly in frequency.
    """
    squares = [value * value for value in density]
    area, end = 0.0, found[0]
    for index in range(len(found) - 1):
        low, high = found[index], found[index + 1]
        if low >= SPAN_STOP:
            break
        if high > SPAN_STOP:
            cut = squares[index] + (squares[index + 1] - squares[index]) * (SPAN_STOP - low) / (high - low)
            area += (squares[index] + cut) / 2 * (SPAN_STOP - low)
            end = SPAN_STOP
            break
        area += (squares[index] + squares[index + 1]) / 2 * (high - low)
        end = high
    return math.sqrt(area / (end - found[0])) * 1e12


# ----------------------------------------------------------------------------
# Operating point
# ----------------------------------------------------------------------------

def op_value(plot, vector):
    values = plot[vector]
    if len(values) != 1:
        raise BenchError(f"{OP_FILE}: {vector} has {len(values)} points, not one operating point")
    return values[0]


def power_mw(plot):
    """Power drawn from the supply source VCC; its branch current is negative when it delivers power."""
    return -op_value(plot, f"i({SUPPLY})") * op_value(plot, f"v({SUPPLY})") * 1e3


def node_voltage(plot, net):
    return 0.0 if net == "0" else op_value(plot, f"v({net})")


def collector_emitter(plot, deck, cells):
    """Vce of every npn13G2 under the deck's top level, as (instance path, volts)."""
    found = spice.instances(deck, cells, MODEL)
    if not found:
        raise BenchError(f"the deck holds no {MODEL}")
    volts = []
    for path, nets in found:
        if len(nets) != 4:
            raise BenchError(f"{path} has {len(nets)} nets, not collector, base, emitter and substrate")

        # every net must have its vector, so that a misnamed path fails
        collector, _, emitter, _ = [node_voltage(plot, net) for net in nets]
        volts.append((path, collector - emitter))
    return volts


def vce_max_v(plot, deck, cells):
    return max(volts for _, volts in collector_emitter(plot, deck, cells))


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def figures(folder):
    """Every figure of the ac bench from one run folder, in the order printed."""
    folder = Path(folder)
    if not folder.is_dir():
        raise BenchError(f"no run folder at {folder}")
    for name in (DECK_FILE, CELLS_FILE):
        if not (folder / name).is_file():
            raise BenchError(f"no {name} in {folder}")
    op = read_plot(folder, OP_FILE)
    found, values = ac_sweep(read_plot(folder, AC_FILE))
    span_found, span_values = delay_span(found, values, span_point(read_plot(folder, SPAN_FILE)))
    noise_found, density = noise_sweep(read_plot(folder, NOISE_FILE))
    deck = (folder / DECK_FILE).read_text(errors="replace")
    cells = (folder / CELLS_FILE).read_text(errors="replace")
    return {
        "zt_dbohm":   zt_dbohm(values),
        "bw_ghz":     bw_ghz(found, values),
        "peaking_db": peaking_db(values),
        "gd_var_ps":  gd_var_ps(span_found, span_values),
        "in_avg_pa":  in_avg_pa(noise_found, density),
        "power_mw":   power_mw(op),
        "vce_max_v":  vce_max_v(op, deck, cells),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tia_ac")
    parser.add_argument("folder", nargs="?", type=Path, default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder of the ac deck (default $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)

    try:
        if arguments.folder is None:
            raise BenchError("no run folder: give one or set SIGNOFF_DIR")
        found = figures(arguments.folder)
    except (BenchError, spice.SpiceError, OSError) as error:
        print(f"tia_ac: {error}", file=sys.stderr)
        return 1

    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
