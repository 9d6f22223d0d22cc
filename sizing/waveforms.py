import argparse
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "sizing"))

import rawfile  # noqa: E402
import search_post  # noqa: E402
import sweep  # noqa: E402

CORNER = "tt"
CODE = search_post.RESET_CODE
PERIODS = 3
WORK = ROOT / "build" / "waveforms"


class WaveformError(Exception):
    pass


def periods(vectors, start, count=PERIODS):
    """Time, drain and switch-gate voltage over count RF periods from start; a run that lacks a vector
    or ends inside the span is refused."""
    for name in ("time", "vdrain", "vgate"):
        if name not in vectors:
            raise WaveformError(f"the run wrote no vector {name}")
    stop = start + count * search_post.PERIOD
    time = vectors["time"]
    if time[0] > start or time[-1] < stop:
        raise WaveformError(f"the run covers {search_post.ns(time[0])} to {search_post.ns(time[-1])}, "
                            f"not {search_post.ns(start)} to {search_post.ns(stop)}")
    moments, drain = search_post.window(vectors, "vdrain", start, stop)
    _, gate = search_post.window(vectors, "vgate", start, stop)
    return moments, drain, gate


def plot(moments, drain, gate, path, view):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(7, 3))
    picoseconds = 1e12 * (moments - moments[0])
    axis.plot(picoseconds, drain, label="drain")
    axis.plot(picoseconds, gate, label="switch gate")
    for edge in range(1, PERIODS):
        axis.axvline(1e12 * edge * search_post.PERIOD, color="grey", linewidth=0.5)
    axis.set(xlabel=f"time from {1e9 * sweep.WINDOW_START:.0f} ns (ps)", ylabel="voltage (V)")
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    figure.suptitle(f"sizing/waveforms.py: transistor run at {CORNER}, code {CODE} forced, the reset code\n"
                    f"{view}, through signoff sim {sweep.CONFIG}", fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=72)
    plt.close(figure)


def point_run(out):
    """The raw file of the one run that signoff sim left under out."""
    found = sorted((Path(out) / "spec" / sweep.BENCH).glob("*/point.raw"))
    if len(found) != 1:
        raise WaveformError(f"{len(found)} raw files under {out}, not one")
    return rawfile.read(found[0])


def main(arguments):
    parser = argparse.ArgumentParser(description="Drain and switch-gate waveforms at the reset code at tt.")
    parser.add_argument("--work", default=str(WORK))
    parser.add_argument("--out", default=str(ROOT / "doc"))
    parser.add_argument("--schematic", action="store_true", help="pa_core as its schematic, not its extraction")
    options = parser.parse_args(arguments)
    out = Path(options.work) / "signoff"
    row = sweep.simulate((CORNER,), (CODE,), out, options.schematic, jobs=1)[(CORNER, CODE)]
    moments, drain, gate = periods(point_run(out), sweep.WINDOW_START)
    plot(moments, drain, gate, Path(options.out) / "waveforms.png",
         sweep.SCHEMATIC_VIEW if options.schematic else sweep.VIEW)
    print(f"{CORNER}, code {CODE}: {row['pout_dbm']:.2f} dBm, drain efficiency {row['drain_eff_pct']:.1f} %, "
          f"drain peak {np.max(drain):.3f} V and low {np.min(drain):.3f} V, gate {np.min(gate):.3f} to {np.max(gate):.3f} V "
          "over the plotted periods")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu minutes = {(usage.ru_utime + usage.ru_stime) / 60:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (WaveformError, sweep.SweepError, rawfile.RawFileError, OSError) as error:
        print(f"waveforms: {error}", file=sys.stderr)
        sys.exit(1)
