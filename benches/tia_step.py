# ============================================================================
# tia_step.py -- step size, overshoot, rise and settling of OUT
# ============================================================================

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from indgrid import raw, spice  # noqa: E402

EDGE         = 100e-12
INITIAL_END  = 95e-12
FINAL_SPAN   = 100e-12
SETTLE_BAND  = 0.02
RISE_LEVELS  = (0.1, 0.9)
STEP_MIN     = 1e-3
OUTPUT       = "v(out)"


class BenchError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Waveform
# ----------------------------------------------------------------------------

def waveform(plot):
    """Time and output of a transient plot, checked for order and length."""
    for vector in ("time", OUTPUT):
        if vector not in plot:
            raise BenchError(f"the raw file has no vector {vector}")
    times, values = plot["time"], plot[OUTPUT]
    if any(isinstance(value, complex) for value in times + values):
        raise BenchError("the raw file holds complex values, not a transient")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise BenchError("the time vector does not rise at every point")
    if times[0] > 0 or times[-1] - FINAL_SPAN <= EDGE:
        raise BenchError(f"the run spans {times[0]:.4g} s to {times[-1]:.4g} s, "
                         f"not from 0 to more than {(EDGE + FINAL_SPAN) * 1e12:.0f} ps")
    return times, values


def at(times, values, time):
    """The output at one time, linearly interpolated."""
    for index in range(1, len(times)):
        if times[index] >= time:
            fraction = (time - times[index - 1]) / (times[index] - times[index - 1])
            return values[index - 1] + fraction * (values[index] - values[index - 1])
    return values[-1]


def mean(times, values, start, stop):
    """Time average of the piecewise-linear output from start to stop."""
    points = [(start, at(times, values, start))]
    points += [(time, value) for time, value in zip(times, values) if start < time < stop]
    points.append((stop, at(times, values, stop)))
    area = sum((t2 - t1) * (v1 + v2) / 2 for (t1, v1), (t2, v2) in zip(points, points[1:]))
    return area / (stop - start)


def crossing(times, values, level, direction):
    """First time at or after the edge at which the output reaches the level in the step's direction."""
    for index in range(1, len(times)):
        if times[index] < EDGE:
            continue
        if direction * (values[index] - level) >= 0:
            before = values[index - 1]
            if direction * (before - level) >= 0:
                return times[index - 1]
            fraction = (level - before) / (values[index] - before)
            return times[index - 1] + fraction * (times[index] - times[index - 1])
    raise BenchError(f"the output never reaches {level:.6g} V")


def settling(times, values, final, band):
    """Time at which the output enters the band round the final value for the last time."""
    if abs(values[-1] - final) > band:
        raise BenchError(f"the output ends {abs(values[-1] - final) * 1e3:.4g} mV from its final value, "
                         f"outside the {band * 1e3:.4g} mV band; it never settles")
    last = max((index for index, value in enumerate(values) if abs(value - final) > band), default=None)
    if last is None:
        return EDGE
    edge = final + band if values[last] > final else final - band
    fraction = (edge - values[last]) / (values[last + 1] - values[last])
    return max(EDGE, times[last] + fraction * (times[last + 1] - times[last]))


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def figures(times, values):
    initial = mean(times, values, times[0], INITIAL_END)
    final = mean(times, values, times[-1] - FINAL_SPAN, times[-1])
    step = final - initial
    if abs(step) < STEP_MIN:
        raise BenchError(f"the step is {step * 1e3:.4g} mV, smaller than {STEP_MIN * 1e3:g} mV")
    direction = 1 if step > 0 else -1

    # overshoot beyond the final value in the step's direction
    excursion = max(direction * (value - final) for time, value in zip(times, values) if time >= EDGE)
    overshoot = max(0.0, excursion) / abs(step)

    # rise, 10 % to 90 %
    low, high = (crossing(times, values, initial + level * step, direction) for level in RISE_LEVELS)

    settle = settling(times, values, final, SETTLE_BAND * abs(step))
    return [
        ("step_mv",       step * 1e3),
        ("overshoot_pct", overshoot * 100),
        ("rise_ps",       (high - low) * 1e12),
        ("settle_ps",     (settle - EDGE) * 1e12),
    ]


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="tia_step")
    parser.add_argument("--folder", type=Path, default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder holding tia_step.raw")
    arguments = parser.parse_args(argv)

    try:
        if not arguments.folder or not arguments.folder.is_dir():
            raise BenchError(f"no run folder at {arguments.folder}")
        plot = raw.read(arguments.folder / "tia_step.raw")
        result = figures(*waveform(plot))
    except (BenchError, spice.SpiceError, OSError) as error:
        print(f"tia_step: {error}", file=sys.stderr)
        return 1

    for name, value in result:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
