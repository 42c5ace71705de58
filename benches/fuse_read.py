# ============================================================================
# fuse_read.py -- trim errors, margin, static power, read time
# ============================================================================

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from indgrid import raw, spice  # noqa: E402

BITS         = 2
HIGH         = 0.9
LOW          = 0.1
FIRE_LEVEL   = 0.5
READY        = 0.9
STATIC_SPAN  = 10e-6
ROUNDING     = 1e-9

TIME         = "time"
SUPPLY       = "v(vcc)"
CURRENT      = "i(vcc)"
FIRE         = "v(xdut.fire)"
TRIMS        = tuple(f"v(trim{bit})" for bit in range(BITS))
LINK_SIDES   = tuple(f"v(f{bit})" for bit in range(BITS))
REFERENCES   = tuple(f"v(xdut.b{bit})" for bit in range(BITS))
VECTORS      = (TIME, SUPPLY, *TRIMS, FIRE, *LINK_SIDES, *REFERENCES, CURRENT)


class BenchError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------

def waveforms(plot):
    """Every vector of the read bench, checked for a real transient from 0."""
    for vector in VECTORS:
        if vector not in plot:
            raise BenchError(f"the raw file has no vector {vector}")
    vectors = {vector: plot[vector] for vector in VECTORS}
    if any(isinstance(value, complex) for values in vectors.values() for value in values):
        raise BenchError("the raw file holds complex values, not a transient")
    times = vectors[TIME]
    if len(times) < 2 or any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise BenchError("the time vector does not rise at every point")
    if times[0] != 0:
        raise BenchError(f"the run starts at {times[0]:.4g} s, not at 0")
    return vectors


def at(times, values, time):
    """A piecewise-linear waveform at one time."""
    for index in range(1, len(times)):
        if times[index] >= time:
            fraction = (time - times[index - 1]) / (times[index] - times[index - 1])
            return values[index - 1] + fraction * (values[index] - values[index - 1])
    return values[-1]


def rising(times, difference, what):
    """Last time a piecewise-linear difference rises from below zero to zero or above.

    The latch fires once a read, but its logic can glitch while the supply is
    still under the thresholds of its devices, so the last rise is the firing.
    """
    for index in range(len(times) - 1, 0, -1):
        before, after = difference[index - 1], difference[index]
        if before < 0 <= after:
            fraction = -before / (after - before)
            return times[index - 1] + fraction * (times[index] - times[index - 1])
    raise BenchError(f"{what} never rises")


def settled(times, inside):
    """Time from which a piecewise-linear distance into a band stays above zero."""
    last = max((index for index, value in enumerate(inside) if value <= 0), default=None)
    if last is None:
        return times[0]
    fraction = -inside[last] / (inside[last + 1] - inside[last])
    return times[last] + fraction * (times[last + 1] - times[last])


def latched(name, output, supply):
    """Latched level of a trim output and its distance into that band, point by point."""
    above = [value - HIGH * rail for value, rail in zip(output, supply)]
    below = [LOW * rail - value for value, rail in zip(output, supply)]
    if above[-1] > 0:
        return 1, above
    if below[-1] > 0:
        return 0, below
    raise BenchError(f"{name} ends at {output[-1]:.6g} V on a supply of {supply[-1]:.6g} V, "
                     f"between the {LOW:.0%} and {HIGH:.0%} bands; it never settles")


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def figures(vectors, pattern, ramp):
    times, supply = vectors[TIME], vectors[SUPPLY]
    expected = [pattern >> bit & 1 for bit in range(BITS)]

    # levels at the end
    levels, insides = zip(*(latched(name, vectors[name], supply) for name in TRIMS))
    errors = sum(level != want for level, want in zip(levels, expected))

    # differential when the latch fires
    fire = rising(times, [value - FIRE_LEVEL * rail for value, rail in zip(vectors[FIRE], supply)],
                  f"{FIRE} through {FIRE_LEVEL:.0%} of {SUPPLY}")
    margins = []
    for bit, blown in enumerate(expected):
        link = at(times, vectors[LINK_SIDES[bit]], fire)
        reference = at(times, vectors[REFERENCES[bit]], fire)
        margins.append(reference - link if blown else link - reference)

    # static power over the last 10 us
    # A run stopped at exactly the ramp plus 10 us can come out a rounding step
    # short in floating point, so the start may precede the ramp's end by ROUNDING.
    stop = times[-1]
    start = stop - STATIC_SPAN
    if start < ramp * (1 - ROUNDING):
        raise BenchError(f"the run ends {(stop - ramp) * 1e6:.6g} us after the {ramp * 1e6:.6g} us ramp, "
                         f"shorter than {STATIC_SPAN * 1e6:.0f} us")
    power = [-rail * current for rail, current in zip(supply, vectors[CURRENT])]
    points = [(start, at(times, power, start))]
    points += [(time, value) for time, value in zip(times, power) if start < time < stop]
    points.append((stop, power[-1]))
    energy = sum((t2 - t1) * (p1 + p2) / 2 for (t1, p1), (t2, p2) in zip(points, points[1:]))

    # read time from the supply at 90 %
    ready = rising(times, [rail - READY * supply[-1] for rail in supply],
                   f"{SUPPLY} through {READY:.0%} of its final value")
    read = max(0.0, max(settled(times, inside) for inside in insides) - ready)

    return [
        ("errors",    errors),
        ("margin_mv", min(margins) * 1e3),
        ("static_uw", energy / STATIC_SPAN * 1e6),
        ("read_us",   read * 1e6),
    ]


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def parameters(pattern, tramp):
    """Pattern and ramp time of the run from their words."""
    if pattern is None or tramp is None:
        raise BenchError("the run has no pattern or no tramp parameter")
    value = spice.number(pattern)
    if value not in range(2 ** BITS):
        raise BenchError(f"pattern {pattern} is not a whole number from 0 to {2 ** BITS - 1}")
    ramp = spice.number(tramp)
    if ramp <= 0:
        raise BenchError(f"tramp {tramp} is not a positive time")
    return int(value), ramp


def main(argv=None):
    parser = argparse.ArgumentParser(prog="fuse_read")
    parser.add_argument("--folder", type=Path, default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder holding fuse_read.raw")
    parser.add_argument("--pattern", default=os.environ.get("SIGNOFF_PATTERN"),
                        help="blown links, bit k for TRIMk")
    parser.add_argument("--tramp", default=os.environ.get("SIGNOFF_TRAMP"),
                        help="supply ramp time, a SPICE number")
    arguments = parser.parse_args(argv)

    try:
        if not arguments.folder or not arguments.folder.is_dir():
            raise BenchError(f"no run folder at {arguments.folder}")
        pattern, ramp = parameters(arguments.pattern, arguments.tramp)
        plot = raw.read(arguments.folder / "fuse_read.raw")
        result = figures(waveforms(plot), pattern, ramp)
    except (BenchError, spice.SpiceError, OSError) as error:
        print(f"fuse_read: {error}", file=sys.stderr)
        return 1

    for name, value in result:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
