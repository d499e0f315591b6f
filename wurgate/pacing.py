# ----------------------------------------------------------------------------
# pacing.py  delivered charge and battery current of pacing trains
# ----------------------------------------------------------------------------

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from .model import LOAD, SOURCE, ModelError, load

PARAMS = Path("build/signoff/wurgate.sim.model/spec/model/tt_vdd_2.0/model.json")
CHECK  = Path("build/pacing/spec/pacing_pulse/tt/run.log")
VCC    = 3.0          # V, typical battery


@dataclass
class Train:
    name: str
    mode: str         # "current" or "voltage"
    amplitude: float  # A or V
    width: float      # s, one phase
    rate: float       # Hz
    switches: int     # switches that close once a period, one phase each
    lead: float = 2e-6    # s, CTRL ahead of the phase, the wake limit
    tail: float = 1e-6    # s, CTRL after it


TRAINS = [
    Train("biphasic 3 mA, 100 us a phase, 130 Hz, two switches", "current", 3e-3, 100e-6, 130.0, 2),
    Train("5 V, 0.5 ms, 1 Hz, one switch", "voltage", 5.0, 0.5e-3, 1.0, 1),
]


# ============================================================================
# One close of one switch
# ============================================================================

def pulse(model, train, vcc=VCC, load=LOAD):
    """Charges of one phase through one switch, in coulombs."""
    if train.mode == "current":
        vin = train.amplitude * load
        ron = model.ron(vin, vcc, current=train.amplitude)
        generator = train.amplitude * train.width
    elif train.mode == "voltage":
        vin = train.amplitude
        for _ in range(3):
            ron = model.ron(vin, vcc, current=vin / load)
            vin = train.amplitude * load / (SOURCE + ron + load)
        generator = vin / load * train.width
    else:
        raise ModelError(f"unknown pacing mode {train.mode!r}")

    closed = train.lead + train.width + train.tail
    vsg = model.vsg(vin, vcc)
    clamped = vsg < (vin - model.vneg(vcc)) - 1e-6

    # the stimulus loses what leaves S; a current generator cannot make it up
    divert = model.divert(vin, vcc) * train.width

    # S keeps the level of this switch's previous phase, less its leakage
    s_before = model.s_after(vin, vin, 1.0 / train.rate - closed)
    injected = model.close_charge(vin, vcc, s_before=s_before) + model.open_charge(vin, vcc)

    # Gate drive: the slew window runs its pull-down current out of VNEG. Where
    # the clamp holds G, the current after the slew goes on through the stack,
    # so it also leaves the electrode, which the generator does not yet drive.
    window = model.window.at(vcc)
    gate = model.charge.gate_charge(vsg) + model.stack.c_gs * vsg
    slew_time = model.slew.delay(vsg, vcc)
    through_stack = model.driver.slew(vcc) * max(window - slew_time, 0.0) if clamped else 0.0

    if train.mode == "current":
        delivered = generator - divert + injected - through_stack
    else:
        delivered = generator + injected - through_stack

    # battery, split by where it goes
    ratio = model.pump.icc_ratio
    hold = model.driver.hold(vcc) if clamped else 0.0
    stack = min(model.stack.current(vsg, model.temp), model.driver.hold(vcc))
    feed = model.vneg_load(vcc, stack) - hold
    return {
        "vin": vin,
        "ron": ron,
        "closed": closed,
        "generator": generator,
        "delivered": delivered,
        "injected": injected,
        "diverted_stimulus": divert + through_stack,
        "battery_pump": (model.pump.supply(vcc, 0.0) + ratio * feed
                         + model.stack.vcc_ratio * stack) * closed,
        "battery_gate": ratio * (gate + through_stack),
        "battery_diverted": ratio * hold * closed,
    }


def train_figures(model, train, vcc=VCC):
    """Per pulse and averaged over the period, every switch of the train."""
    one = pulse(model, train, vcc)
    period = 1.0 / train.rate
    closed = train.switches * one["closed"]
    if closed >= period:
        raise ModelError(f"{train.name}: the switches are closed for longer than the period")
    parts = {
        "idle":     model.idle * train.switches * period - model.idle * closed,
        "pump":     train.switches * one["battery_pump"],
        "gate":     train.switches * one["battery_gate"],
        "diverted": train.switches * one["battery_diverted"],
    }
    return {
        "pulse": one,
        "delivered_per_period": train.switches * one["delivered"],
        "battery_ua": {key: value / period * 1e6 for key, value in parts.items()},
        "battery_total_ua": sum(parts.values()) / period * 1e6,
    }


# ============================================================================
# Transistor check
# ============================================================================

FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")


def read_check(path):
    """Figures of the pacing_pulse transistor run."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"no transistor pacing run at {path} (make pacing-check)")
    values = {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise ModelError(f"{path}: {line.strip()} is not a number") from None
    needed = ("delivered_nc", "generator_nc", "battery_nc", "battery_plateau_ua")
    missing = [name for name in needed if name not in values]
    if missing:
        raise ModelError(f"{path}: no {', '.join(missing)}")
    return values


def check_pulse(model, values, vcc=VCC):
    """The transistor bench's phase, at the half-height points of its edges.

    CTRL is high from 1.0 to 104 us, the 3 mA generator from 3.5 to 102.5 us,
    and the battery charge runs to 107 us, so 3 us of idle follow the close.
    """
    train = Train("check", "current", 3e-3, 99e-6, 130.0, 1, lead=2.5e-6, tail=1.5e-6)
    one = pulse(model, train, vcc)
    battery = one["battery_pump"] + one["battery_gate"] + one["battery_diverted"] + model.idle * 3e-6
    return [
        ("generator", one["generator"] * 1e9, values["generator_nc"]),
        ("delivered", one["delivered"] * 1e9, values["delivered_nc"]),
        ("battery", battery * 1e9, values["battery_nc"]),
        ("plateau", model.active_current(one["vin"], vcc) * 1e6, values["battery_plateau_ua"]),
    ]


# ============================================================================
# Report
# ============================================================================

def report(model, vcc=VCC):
    lines = [f"Pacing trains, model at {model.corner} ({model.temp:g} C), VCC {vcc:g} V, "
             f"1 kohm electrode"]
    for train in TRAINS:
        result = train_figures(model, train, vcc)
        one = result["pulse"]
        lines += ["", train.name,
                  f"  electrode level        {one['vin']:8.3f} V, on-resistance {one['ron']:.2f} ohm",
                  f"  generator charge       {one['generator'] * 1e9:8.2f} nC a phase",
                  f"  delivered charge       {one['delivered'] * 1e9:8.2f} nC a phase",
                  f"  diverted from stimulus {one['diverted_stimulus'] * 1e12:8.1f} pC a phase",
                  f"  injected at close+open {one['injected'] * 1e12:8.1f} pC a phase",
                  "  battery current, average over the period:"]
        for key, value in result["battery_ua"].items():
            lines.append(f"    {key:<10} {value:10.4f} uA")
        lines.append(f"    {'total':<10} {result['battery_total_ua']:10.4f} uA")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m wurgate.pacing",
                                     description="Pacing trains through the macro model.")
    parser.add_argument("--params", type=Path, default=PARAMS, help="model.json of the model bench")
    parser.add_argument("--vcc", type=float, default=VCC)
    parser.add_argument("--check", type=Path, nargs="?", const=CHECK,
                        help="compare one phase with the transistor run (make pacing-check)")
    args = parser.parse_args(argv)
    try:
        model = load(args.params)
        print(report(model, args.vcc))
        if args.check:
            rows = check_pulse(model, read_check(args.check), args.vcc)
            print("\nOne phase against the transistor run (tt, 3 mA for 99 us, CTRL 2.5 us ahead),"
                  " nC and uA:")
            for name, estimate, transistors in rows:
                print(f"  {name:<10} model {estimate:9.3f}  transistors {transistors:9.3f}  "
                      f"{100 * (estimate / transistors - 1):+6.1f} %")
    except ModelError as error:
        print(f"pacing: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
