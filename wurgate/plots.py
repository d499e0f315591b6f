# ----------------------------------------------------------------------------
# plots.py  datasheet figures from the sign-off runs
# ----------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from .rawfile import RawError, read_raw

RUNS = Path("build/signoff/wurgate/spec")
LEVELS = [0.1, 1, 2, 3, 4, 5, 6, 7, 8, 8.7]
STEP = re.compile(r"^ron_(fwd|rev)_step(\d+) = (\S+)$")


class PlotError(Exception):
    pass


# ============================================================================
# Readers
# ============================================================================

def ron_steps(log_path):
    forward, reverse = {}, {}
    for line in Path(log_path).read_text().splitlines():
        match = STEP.match(line.strip())
        if match:
            side = forward if match.group(1) == "fwd" else reverse
            side[int(match.group(2))] = float(match.group(3))
    if sorted(forward) != list(range(len(LEVELS))) or sorted(reverse) != list(range(len(LEVELS))):
        raise PlotError(f"{log_path}: not every on-resistance step was printed")
    return [forward[k] for k in range(len(LEVELS))], [reverse[k] for k in range(len(LEVELS))]


def pulse_waves(raw_path):
    try:
        plot = read_raw(raw_path)[0]
    except (OSError, RawError) as error:
        raise PlotError(str(error)) from None
    return plot.time, plot.voltage("in"), plot.voltage("out"), plot.voltage("ctrl")


# ============================================================================
# Figures
# ============================================================================

def plot_ron(runs, out_path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    found = 0
    for folder in sorted(runs.glob("ron/*_vdd_2.0")):
        forward, reverse = ron_steps(folder / "run.log")
        corner = folder.name.replace("_vdd_2.0", "")
        line, = axes.plot(LEVELS, forward, marker="o", label=f"{corner}, IN to OUT")
        axes.plot(LEVELS, reverse, marker="x", linestyle="--", color=line.get_color(), label=f"{corner}, OUT to IN")
        found += 1
    if not found:
        raise PlotError(f"no ron run at VCC 2.0 V under {runs}")
    axes.axhline(10, color="black", linewidth=0.8)
    axes.set_xlabel("lower terminal (V)")
    axes.set_ylabel("on-resistance at 30 mA (ohm)")
    axes.set_title("On-resistance, VCC 2.0 V, core extracted")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(out_path)


def plot_pulse(runs, out_path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time, vin, vout, ctrl = pulse_waves(runs / "pulse" / "tt" / "pulse.raw")
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4), dpi=100, sharex=True,
                                         gridspec_kw={"height_ratios": [1, 3]})
    top.plot(time * 1e6, ctrl, color="gray")
    top.set_ylabel("CTRL (V)")
    bottom.plot(time * 1e6, vin, label="IN")
    bottom.plot(time * 1e6, vout, label="OUT, 1 kohm")
    bottom.set_xlabel("time (us)")
    bottom.set_ylabel("V")
    bottom.legend(fontsize=7)
    top.set_title("Pulses at 0.1, 1.0 and 9 V, tt, VCC 3.0 V, core extracted")
    for axes in (top, bottom):
        axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out_path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m wurgate.plots")
    parser.add_argument("--runs", type=Path, default=RUNS)
    parser.add_argument("--out", type=Path, default=Path("doc"))
    args = parser.parse_args(argv)
    try:
        plot_ron(args.runs, args.out / "ron_vcc2.png")
        plot_pulse(args.runs, args.out / "pulse_tt.png")
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
