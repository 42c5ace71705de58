# ============================================================================
# fuse_plot.py -- power-up read waveforms of the fuse read path
# ============================================================================

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from indgrid import raw, spice  # noqa: E402

RAMPS    = ("1u", "1m")
RUN      = "tt_pattern_1.0_rblown_2k_tramp_{ramp}"
COMMAND  = "signoff sim signoff/fuse.toml read --schematic --samples 0 --corner tt"
WINDOW   = (-1e-6, 2e-6)
TRACES   = (
    ("v(vcc)",       "VCC",   dict(color="0.7",        linewidth=3.5, linestyle="-")),
    ("v(trim0)",     "TRIM0", dict(color="tab:blue",   linewidth=1.4, linestyle="-")),
    ("v(trim1)",     "TRIM1", dict(color="tab:orange", linewidth=1.4, linestyle="-")),
    ("v(xdut.fire)", "fire",  dict(color="tab:green",  linewidth=1.2, linestyle="--")),
)


class PlotError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------

def waveforms(path):
    plot = raw.read(path)
    names = ("time", *(trace[0] for trace in TRACES))
    for name in names:
        if name not in plot:
            raise PlotError(f"{path}: no vector {name}")
    return {name: plot[name] for name in names}


def firing(vectors):
    """Time at which fire last rises through half the supply."""
    time, supply, fire = vectors["time"], vectors["v(vcc)"], vectors["v(xdut.fire)"]
    for index in range(len(time) - 1, 0, -1):
        before = fire[index - 1] - supply[index - 1] / 2
        after = fire[index] - supply[index] / 2
        if before < 0 <= after:
            return time[index - 1] - before / (after - before) * (time[index] - time[index - 1])
    raise PlotError("fire never rises through half the supply")


# ----------------------------------------------------------------------------
# Figure
# ----------------------------------------------------------------------------

def draw(vectors, ramp, out):
    fire = firing(vectors)
    time_us = [value * 1e6 for value in vectors["time"]]
    figure, (whole, close) = plt.subplots(1, 2, figsize=(10, 3.8), constrained_layout=True)

    # whole run and the read
    for axes in (whole, close):
        for name, label, style in TRACES:
            axes.plot(time_us, vectors[name], label=label, **style)
        axes.set_xlabel("time, us")
        axes.set_ylabel("V")
        axes.grid(True, linewidth=0.3)
    start, stop = (max(0.0, fire + WINDOW[0]), fire + WINDOW[1])
    close.set_xlim(start * 1e6, stop * 1e6)
    whole.axvspan(start * 1e6, stop * 1e6, color="grey", alpha=0.15)
    whole.set_title("whole run")
    close.set_title(f"read, fire at {fire * 1e6:.2f} us")
    whole.legend(loc="center right", fontsize="small")

    figure.suptitle(f"{COMMAND} --at pattern=1 --at rblown=2k --at tramp={ramp}", fontsize="small")
    figure.savefig(out, dpi=110)
    plt.close(figure)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="fuse_plot")
    parser.add_argument("--runs", type=Path, default=Path("build/signoff/fuse.sim.read/spec/read"),
                        help="folder of the read bench's run folders")
    parser.add_argument("--out", type=Path, default=Path("doc/images"), help="folder of the pictures")
    arguments = parser.parse_args(argv)

    try:
        for ramp in RAMPS:
            vectors = waveforms(arguments.runs / RUN.format(ramp=ramp) / "fuse_read.raw")
            out = arguments.out / f"fuse_read_{ramp}.png"
            draw(vectors, ramp, out)
            print(f"fuse_plot: {out}")
    except (PlotError, spice.SpiceError, OSError) as error:
        print(f"fuse_plot: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
