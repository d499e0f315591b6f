# ----------------------------------------------------------------------------
# stress.py  oxide and junction stress over every 5 V device
# ----------------------------------------------------------------------------

import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .netlist import NetlistError, flatten, load
from .rawfile import RawError, transient_plots

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"

# figure          sense
FIGURES = {
    "vgs_max":           max,
    "vgd_max":           max,
    "vds_max":           max,
    "nwell_min":         min,
    "pwell_forward_max": max,
    "junction_max":      max,
}


# ways to tell the source from the drain
ORIENTATIONS = ("netlist", "bias")


class StressError(Exception):
    pass


@dataclass
class Worst:
    value: float
    device: str
    terminals: str
    time: float


# ============================================================================
# Devices
# ============================================================================

def find_devices(netlist_path, search, figures=tuple(FIGURES), under=None, leave_out=()):
    try:
        devices = flatten(load(netlist_path, search), [NFET, PFET])
    except NetlistError as error:
        raise StressError(str(error)) from None
    if not devices:
        raise StressError(f"{netlist_path}: no {NFET} or {PFET} instance found")

    # one block of a bench, by its instance name
    if under:
        prefix = under.lower() + "."
        devices = [device for device in devices if device.name.lower().startswith(prefix)]
        if not devices:
            raise StressError(f"{netlist_path}: no {NFET} or {PFET} under instance {under}")

    # blocks that a row of their own covers
    for instance in leave_out:
        prefix = instance.lower() + "."
        kept = [device for device in devices if not device.name.lower().startswith(prefix)]
        if len(kept) == len(devices):
            raise StressError(f"{netlist_path}: no {NFET} or {PFET} under instance {instance}")
        devices = kept
    if not devices:
        raise StressError(f"{netlist_path}: no device left to measure")
    for device in devices:
        if len(device.nodes) != 4:
            raise StressError(f"{device.name}: {len(device.nodes)} terminals, expected d g s b")
    for cell, figure in ((PFET, "nwell_min"), (NFET, "pwell_forward_max")):
        if figure in figures and not any(device.cell == cell for device in devices):
            raise StressError(f"{netlist_path}: no {cell} found, so {figure} cannot be measured")
    return devices


# terminals, as listed (d g s b), that each figure reads
TERMINALS = {
    "vgs_max":           "gs",
    "vgd_max":           "gd",
    "vds_max":           "ds",
    "nwell_min":         "b",
    "pwell_forward_max": "dsb",
    "junction_max":      "dsb",
}


def applies(device, figure):
    if figure == "nwell_min":
        return device.cell == PFET
    if figure == "pwell_forward_max":
        return device.cell == NFET
    return True


def terminals_read(device, figures=tuple(FIGURES), orient="netlist"):
    terminals = set()
    for figure in figures:
        if applies(device, figure):
            terminals.update(TERMINALS[figure])

    # by bias, either end may be the source
    if orient == "bias" and terminals & {"d", "s"}:
        terminals.update("ds")
    return terminals


def device_nodes(device, figures=tuple(FIGURES), orient="netlist", deep_nwell=None):
    """Nodes of one device that the figures read."""
    terminals = terminals_read(device, figures, orient)
    nodes = {node for terminal, node in zip("dgsb", device.nodes) if terminal in terminals}
    if deep_nwell and "junction_max" in figures and device.cell == NFET and device.nodes[3] != "0":
        nodes.add(deep_nwell)
    return nodes


def stresses(device, voltage, deep_nwell, orient="netlist", figures=tuple(FIGURES)):
    """(figure, terminals, waveform) for every asked stress on one device."""
    terminals = terminals_read(device, figures, orient)
    drain, gate, source, body = (voltage(node) if terminal in terminals else None
                                 for terminal, node in zip("dgsb", device.nodes))

    # An extracted netlist lists drain and source in no set order, so the
    # source is taken as the end where the channel forms at each time point.
    if orient == "bias" and drain is not None:
        low, high = np.minimum(drain, source), np.maximum(drain, source)
        source, drain = (low, high) if device.cell == NFET else (high, low)

    if "vgs_max" in figures:
        yield "vgs_max", "g-s", np.abs(gate - source)
    if "vgd_max" in figures:
        yield "vgd_max", "g-d", np.abs(gate - drain)
    if "vds_max" in figures:
        yield "vds_max", "d-s", np.abs(drain - source)

    if device.cell == PFET:
        if "nwell_min" in figures:
            yield "nwell_min", "b", body
        if "junction_max" in figures:
            yield "junction_max", "b-d", body - drain
            yield "junction_max", "b-s", body - source
            yield "junction_max", "b-0", body
    else:
        if "pwell_forward_max" in figures:
            yield "pwell_forward_max", "b-d", body - drain
            yield "pwell_forward_max", "b-s", body - source
        if "junction_max" in figures:
            yield "junction_max", "d-b", drain - body
            yield "junction_max", "s-b", source - body

            # isolated p-well over deep n-well
            if deep_nwell is not None and device.nodes[3] != "0":
                yield "junction_max", f"{deep_nwell}-b", voltage(deep_nwell) - body


# ============================================================================
# Measurement
# ============================================================================

def measure(devices, plots, deep_nwell="vcc", figures=tuple(FIGURES), orient="netlist"):
    if orient not in ORIENTATIONS:
        raise StressError(f"unknown orientation {orient!r}, expected one of {', '.join(ORIENTATIONS)}")
    deep_nwell = deep_nwell.lower() if "junction_max" in figures else None
    worst = {}

    needed = set()
    for device in devices:
        needed |= device_nodes(device, figures, orient, deep_nwell)

    for plot in plots:
        missing = sorted(node for node in needed if node != "0" and not plot.has(node))
        if missing:
            shown = ", ".join(missing[:8]) + (" ..." if len(missing) > 8 else "")
            raise StressError(f"{len(missing)} device node(s) not in the raw file: {shown}")

        time = plot.time
        for device in devices:
            for figure, terminals, wave in stresses(device, plot.voltage, deep_nwell, orient, figures):
                sense = FIGURES[figure]
                index = int(np.argmax(wave) if sense is max else np.argmin(wave))
                value = float(wave[index])
                best = worst.get(figure)
                if best is None or sense(value, best.value) != best.value:
                    worst[figure] = Worst(value, device.name, terminals, float(time[index]))

    missing = [figure for figure in figures if figure not in worst]
    if missing:
        raise StressError(f"no device gives {', '.join(missing)}")
    return worst


def report(worst, figures=tuple(FIGURES), prefix=""):
    lines = []
    for figure in FIGURES:
        if figure not in figures:
            continue
        entry = worst[figure]
        name = prefix + figure
        lines.append(f"{name} = {entry.value:.6g}")
        lines.append(f"{name} worst: {entry.device} ({entry.terminals}) at {entry.time:.4g} s")
    return "\n".join(lines)


# ============================================================================
# Command line
# ============================================================================

def figure_list(text):
    names = [name.strip() for name in text.split(",") if name.strip()]
    if not names:
        raise argparse.ArgumentTypeError("no figure named")
    unknown = [name for name in names if name not in FIGURES]
    if unknown:
        raise argparse.ArgumentTypeError(
            f"unknown figure {', '.join(unknown)}; known: {', '.join(FIGURES)}")
    return tuple(name for name in FIGURES if name in names)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m wurgate.stress",
        description="Worst oxide and junction stress of every 5 V device in a transient run.")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--netlist", default="run.sp", help="deck in the run folder")
    parser.add_argument("--raw", default="stress.raw", help="raw file in the run folder")
    parser.add_argument("--deep-nwell", default="vcc", help="net of the deep n-well")
    parser.add_argument("--figures", type=figure_list, default=tuple(FIGURES),
                        help="comma-separated figures to measure and print (default: all)")
    parser.add_argument("--orient", choices=ORIENTATIONS, default="netlist",
                        help="source and drain as the deck lists them, or from the bias at "
                             "each time point, for extracted netlists (default: netlist)")
    parser.add_argument("--under", help="measure only the devices under this instance, "
                                        "such as xdrv (default: every device)")
    parser.add_argument("--leave-out", action="append", default=[], metavar="INSTANCE",
                        help="leave out the devices under this instance; may be repeated")
    parser.add_argument("--prefix", default="",
                        help="put before each printed figure name, such as tie_")
    args = parser.parse_args(argv)

    try:
        if not args.dir:
            raise StressError("SIGNOFF_DIR is not set and no --dir was given")
        folder = Path(args.dir)
        if not folder.is_dir():
            raise StressError(f"run folder {folder} does not exist")
        netlist_path = folder / args.netlist
        if not netlist_path.is_file():
            raise StressError(f"netlist {netlist_path} not found")

        if args.prefix and not args.prefix.replace("_", "").isalnum():
            raise StressError(f"prefix {args.prefix!r} is not a plain name")
        devices = find_devices(netlist_path, [folder, Path.cwd()], args.figures, args.under,
                               args.leave_out)
        try:
            plots = transient_plots(folder / args.raw)
        except RawError as error:
            raise StressError(str(error)) from None
        worst = measure(devices, plots, args.deep_nwell, args.figures, args.orient)
    except StressError as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1

    print(report(worst, args.figures, args.prefix))
    return 0


if __name__ == "__main__":
    sys.exit(main())
