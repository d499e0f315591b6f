# ----------------------------------------------------------------------------
# budget.py  switch on-resistance split and blocking leakage
# ----------------------------------------------------------------------------

import argparse
import ast
import json
import math
import operator
import os
import re
import subprocess
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

from .netlist import NetlistError, parse, read_lines

# ============================================================================
# Conditions and limits
# ============================================================================

SWITCH_FILE     = Path("spice/wurgate_switch.sp")
SWITCH_CELL     = "wurgate_switch"
PFET            = "sky130_fd_pr__pfet_g5v0d10v5"

VSG             = 1.95      # V, VIN 0.1 V with VNEG within 50 mV of -2.0 V
VDS             = 0.1       # V
CURRENT         = 30e-3     # A, whole-switch check
CHECK_VIN       = 0.1       # V
CHECK_GATE      = -1.95     # V, VNEG 50 mV above -2.0 V
ROOM            = 27.0      # C
TNOM            = 27.0      # C
HOT             = 85.0      # C
VLEAK           = 8.6       # V, drain to gate of the blocking device
CHECK_TOLERANCE = 0.05      # split against whole-switch simulation
LEAK_TOLERANCE  = 0.02      # leakage parts against the drain current

LIMIT_OHM       = 10.0      # wurgate specification, binding rows
TARGET_OHM      = 9.0       # wurgate architecture, section 4
LIMIT_LEAK      = 2.0e-6    # wurgate specification, binding rows
BUDGET_GIDL     = 1.5e-6    # wurgate architecture, section 4

JUNCTIONS       = ("ad", "as", "pd", "ps")
SERIES_TERMS    = ("rdsw", "rdswmin", "rsh")
BINNED_TERMS    = ("lrdsw", "wrdsw", "prdsw")

# same as the .spiceinit of a sign-off run, less its source path
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

RC_FILES = {"typical": ("nom", "typical"), "high": ("high", "high"), "low": ("low", "low")}

# operating-point vectors of the blocking device, in amperes
LEAK_VECTORS = {"gidl": "igidl", "impact": "isub", "channel": "id", "body_drain": "ibd"}
LEAK_PARTS   = ("gidl", "impact", "junction", "subthreshold")


class BudgetError(Exception):
    pass


@dataclass
class Device:
    name: str
    width: float
    length: float
    multiplier: float = 1.0
    fingers: int = 1
    junctions: dict = field(default_factory=dict)

    @property
    def total_width(self):
        return self.width * self.multiplier


@dataclass
class Wire:
    name: str
    model: str
    width: float
    length: float


@dataclass
class Switch:
    devices: list
    wires: list


# ============================================================================
# Switch netlist
# ============================================================================

def _number(params, key, where):
    if key not in params:
        raise BudgetError(f"{where}: no {key.upper()}")
    try:
        value = float(params[key])
    except ValueError:
        raise BudgetError(f"{where}: cannot read {key.upper()}={params[key]}") from None
    if not math.isfinite(value):
        raise BudgetError(f"{where}: cannot read {key.upper()}={params[key]}")
    return value


def read_device(instance, where):
    multiplier = _number(instance.params, "m", where) if "m" in instance.params else 1.0
    fingers = _number(instance.params, "nf", where) if "nf" in instance.params else 1.0
    if fingers < 1 or fingers != int(fingers):
        raise BudgetError(f"{where}: NF={instance.params['nf']} is not a whole number of fingers")

    # ngspice sets missing junction areas to zero, which hides the junction leakage
    junctions = {key: _number(instance.params, key, where) for key in JUNCTIONS}

    return Device(instance.name, _number(instance.params, "w", where),
                  _number(instance.params, "l", where), multiplier, int(fingers), junctions)


def read_switch(path):
    """Devices and straps on the series path from IN to OUT."""
    path = Path(path)
    if not path.is_file():
        raise BudgetError(f"switch netlist {path} not found")
    try:
        netlist = parse(read_lines(path, title=False))
    except NetlistError as error:
        raise BudgetError(str(error)) from None
    if SWITCH_CELL not in netlist.subckts:
        raise BudgetError(f"{path}: no subcircuit {SWITCH_CELL}")
    cell = netlist.subckts[SWITCH_CELL]
    for port in ("in", "out"):
        if port not in cell.ports:
            raise BudgetError(f"{path}: {SWITCH_CELL} has no port {port.upper()}")

    # conducting edges
    edges = []
    for element in cell.elements:
        if element.name.startswith("r"):
            if len(element.nodes) < 3:
                raise BudgetError(f"{path}: {element.name} is not a kit metal resistor")
            where = f"{path}: {element.name}"
            wire = Wire(element.name, element.nodes[2],
                         _number(element.params, "w", where), _number(element.params, "l", where))
            edges.append((element.nodes[0], element.nodes[1], wire))
    for instance in cell.instances:
        if instance.cell == PFET:
            device = read_device(instance, f"{path}: {instance.name}")
            edges.append((instance.nodes[0], instance.nodes[2], device))

    # walk IN to OUT
    node, used, path_items = "in", set(), []
    for _ in range(len(edges)):
        if node == "out":
            break
        options = [index for index, (a, b, _) in enumerate(edges)
                   if index not in used and node in (a, b)]
        if len(options) != 1:
            raise BudgetError(f"{path}: node {node.upper()} has {len(options)} onward "
                              f"branches, expected a series path from IN to OUT")
        index = options[0]
        used.add(index)
        a, b, item = edges[index]
        path_items.append(item)
        node = b if node == a else a
    if node != "out":
        raise BudgetError(f"{path}: no series path from IN to OUT")

    devices = [item for item in path_items if isinstance(item, Device)]
    wires = [item for item in path_items if isinstance(item, Wire)]
    if not devices:
        raise BudgetError(f"{path}: no {PFET} between IN and OUT")
    return Switch(devices, wires)


# ============================================================================
# Kit
# ============================================================================

def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BudgetError("PDK_ROOT is not set")
    combined = Path(root) / "sky130A" / "libs.tech" / "combined"
    if not combined.is_dir():
        raise BudgetError(f"kit models not found under {combined}")
    return combined


def kit_header(process, temp, rc):
    """Model includes, line for line as the sign-off tool writes them."""
    root = pdk_root()
    parameters, rescap = RC_FILES[rc]
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    files = [f"continuous/parameters_fet_{process}.spice",
             f"continuous/parameters_res_{parameters}.spice",
             f"continuous/parameters_cap_{parameters}.spice",
             "continuous/models_global.spice",
             "continuous/models_fet.spice",
             "continuous/models_bjt.spice",
             "continuous/models_diodes.spice",
             "continuous/models_resistors.spice",
             "continuous/models_capacitors.spice",
             f"corners/{process}.spice",
             f"corners/{process}/specialized_cells.spice",
             f"rescap/res_{rescap}__cap_{rescap}.spice",
             f"rescap/res_{rescap}__cap_{rescap}__lin.spice"]
    lines += [f".include {root / name}" for name in files]
    lines += [".option seed=1", f".temp {temp:g}"]
    return "\n".join(lines) + "\n"


_OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub,
              ast.Mult: operator.mul, ast.Div: operator.truediv}


def evaluate(expression, names):
    def value(node):
        if isinstance(node, ast.Expression):
            return value(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name) and node.id in names:
            return float(names[node.id])
        if isinstance(node, ast.BinOp) and type(node.op) in _OPERATORS:
            return _OPERATORS[type(node.op)](value(node.left), value(node.right))
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            sign = -1.0 if isinstance(node.op, ast.USub) else 1.0
            return sign * value(node.operand)
        raise BudgetError(f"cannot evaluate {expression!r}")
    try:
        return value(ast.parse(expression, mode="eval"))
    except SyntaxError:
        raise BudgetError(f"cannot evaluate {expression!r}") from None


def sheet_resistance(model, rc, text):
    """Corner sheet resistance of a metal model, from the kit's parameter file."""
    match = re.search(rf"^\.param\s+sw_{re.escape(model)}_rs\s*=\s*\{{([^}}]*)\}}",
                      text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise BudgetError(f"no sheet resistance for {model} at rc {rc}")

    # the Monte Carlo term after the braces is zero with MC_PR_SWITCH=0
    return evaluate(match.group(1), {"corner_factor": 1.0})


def temperature_coefficients(model, text):
    values = []
    for key in ("tc1", "tc2"):
        match = re.search(rf"^\.param\s+{key}{re.escape(model)}\s*=\s*(\S+)",
                          text, re.MULTILINE | re.IGNORECASE)
        if not match:
            raise BudgetError(f"no {key} for {model}")
        values.append(float(match.group(1)))
    return tuple(values)


def wire_resistance(wire, sheet, coefficients, temp):
    """Strap resistance, leaving out the kit's width correction (under 0.2 %)."""
    # ngspice ignores the model's tref and refers tc1 and tc2 to TNOM, so the
    # straps are computed the way the benches simulate them.
    tc1, tc2 = coefficients
    delta = temp - TNOM
    return sheet * wire.length / wire.width * (1 + tc1 * delta + tc2 * delta ** 2)


def wiring(switch, rc, temp):
    root = pdk_root()
    parameters = RC_FILES[rc][0]
    try:
        sheet_text = (root / "continuous" / f"parameters_res_{parameters}.spice").read_text()
        model_text = (root / "continuous" / "models_resistors.spice").read_text()
    except OSError as error:
        raise BudgetError(f"cannot read kit resistor file: {error}") from None
    total = 0.0
    for wire in switch.wires:
        sheet = sheet_resistance(wire.model, rc, sheet_text)
        total += wire_resistance(wire, sheet, temperature_coefficients(wire.model, model_text), temp)
    return total


# ============================================================================
# Simulation
# ============================================================================

def ngspice(deck, folder):
    folder = Path(folder)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.sp").write_text(deck)
    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                                text=True, env={**os.environ, "HOME": str(folder)})
    except FileNotFoundError:
        raise BudgetError("ngspice is not installed") from None
    output = result.stdout + result.stderr
    errors = [line.strip() for line in output.splitlines()
              if re.search(r"\berror\b|could not find|not available", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        detail = "; ".join(errors[:3]) or f"exit code {result.returncode}"
        raise BudgetError(f"ngspice failed: {detail}")
    return output


def printed(output, names):
    values = {}
    for name in names:
        match = re.search(rf"^{re.escape(name)}[ \t]*=[ \t]*(\S+)[ \t]*$", output, re.MULTILINE)
        if not match:
            raise BudgetError(f"ngspice printed no {name}")
        try:
            values[name] = float(match.group(1))
        except ValueError:
            raise BudgetError(f"ngspice printed {name} = {match.group(1)}") from None
        if not math.isfinite(values[name]):
            raise BudgetError(f"ngspice printed {name} = {match.group(1)}")
    return values


def model_parameters(output, keys):
    """Values listed by showmod, one dictionary per model in the order printed."""
    models = []
    for line in output.splitlines():
        words = line.split()
        if len(words) != 2:
            continue
        if words[0] == "model":
            models.append({"model": words[1]})
        elif models and words[0] in keys:
            try:
                models[-1][words[0]] = float(words[1])
            except ValueError:
                raise BudgetError(f"showmod printed {words[0]} = {words[1]}") from None
    for model in models:
        missing = [key for key in keys if key not in model]
        if missing:
            raise BudgetError(f"showmod printed no {', '.join(missing)} for {model['model']}")
    return models


def device_line(name, nodes, device):
    """One finger array as drawn; the multiplier is applied by the caller."""
    junctions = " ".join(f"{key}={device.junctions[key]:g}" for key in JUNCTIONS)
    return (f"X{name.upper()} {nodes} {PFET} W={device.width:g} L={device.length:g} "
            f"nf={device.fingers:d} {junctions}")


def device_path(name):
    return f"m.x{name}.m{PFET}"


def resistance_deck(devices, header, alterations=()):
    lines = ["* switch device on-resistance", header, f"VG g 0 {-VSG}"]
    for index, device in enumerate(devices):
        lines.append(f"VD{index} d{index} 0 {-VDS}")
        lines.append(device_line(f"r{index}", f"d{index} g 0 0", device))
    lines += [".control", "set num_threads=1", *alterations, "op"]
    for index in range(len(devices)):
        lines.append(f"let r{index} = {VDS}/abs(i(vd{index}))")
        lines.append(f"print r{index}")
        lines.append(f"showmod {device_path(f'r{index}')} : {' '.join(SERIES_TERMS + BINNED_TERMS)}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def check_series_terms(models):
    """Zeroing a series term must leave no length or width term behind in its bin."""
    for model in models:
        left = [key for key in SERIES_TERMS + BINNED_TERMS if model[key] != 0]
        if left:
            raise BudgetError(f"series terms of {model['model']} not zeroed: {', '.join(left)}")


def device_resistances(devices, header, folder, intrinsic=False):
    """Resistance of each switch device, the multiplier applied."""
    names = [f"r{index}" for index in range(len(devices))]
    output = ngspice(resistance_deck(devices, header), folder)
    values = printed(output, names)

    if intrinsic:
        # The series terms are zeroed in each device's own bin, one parameter per
        # altermod call, because a second parameter on the same call is ignored.
        models = model_parameters(output, SERIES_TERMS + BINNED_TERMS)
        if len(models) != len(devices):
            raise BudgetError("cannot read the model bin of the switch devices")
        alterations = [f"altermod {model['model']} {key}=0"
                       for model in models for key in SERIES_TERMS]
        output = ngspice(resistance_deck(devices, header, alterations), folder)
        check_series_terms(model_parameters(output, SERIES_TERMS + BINNED_TERMS))
        values = printed(output, names)

    return [values[name] / device.multiplier for name, device in zip(names, devices)]


def leakage_deck(devices):
    lines = ["* blocking device leakage", kit_header("ff", HOT, "low"),
             f"VS s 0 {VLEAK}", f"VG g 0 {VLEAK}", f"VB b 0 {VLEAK}"]
    for index, device in enumerate(devices):
        lines.append(f"VD{index} d{index} 0 0")
        lines.append(device_line(f"l{index}", f"d{index} g s b", device))
    lines += [".control", "set num_threads=1", "op"]
    for index in range(len(devices)):
        lines.append(f"let drain{index} = i(vd{index})")
        for key, vector in LEAK_VECTORS.items():
            lines.append(f"let {key}{index} = @{device_path(f'l{index}')}[{vector}]")
        lines.append(f"print drain{index} " + " ".join(f"{key}{index}" for key in LEAK_VECTORS))
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def leakage_parts(values):
    """Drain current of an off device split by mechanism, all positive when it blocks."""
    # ibd is the body-to-drain diode current, negative while reverse biased.
    # The channel and impact ionization currents leave at the drain as id and isub.
    parts = {
        "drain":        values["drain"],
        "gidl":         values["gidl"],
        "impact":       values["impact"],
        "junction":     -values["body_drain"],
        "subthreshold": values["channel"],
    }
    for key, value in parts.items():
        if value < 0:
            raise BudgetError(f"{key} current of the blocking device is negative ({value:.3g} A)")
    total = sum(parts[key] for key in LEAK_PARTS)
    if abs(total - parts["drain"]) > LEAK_TOLERANCE * parts["drain"]:
        raise BudgetError(f"leakage parts add up to {total:.4g} A against "
                          f"{parts['drain']:.4g} A of drain current")
    return parts


def worst_leakage(results):
    """The device that leaks most in its blocking direction."""
    if not results:
        raise BudgetError("no blocking device")
    return max(results, key=lambda item: item[1]["drain"])


def leakage(devices, folder):
    """Each device off with VLEAK from drain to gate, ff 85 C, the multiplier applied."""
    output = ngspice(leakage_deck(devices), folder)
    results = []
    for index, device in enumerate(devices):
        keys = ["drain", *LEAK_VECTORS]
        values = printed(output, [f"{key}{index}" for key in keys])
        parts = leakage_parts({key: values[f"{key}{index}"] for key in keys})
        results.append((device, {key: value * device.multiplier for key, value in parts.items()}))
    return worst_leakage(results)


def whole_switch(path, folder):
    """The switch subcircuit itself, closed at VIN 0.1 V, ss 85 C."""
    deck = "\n".join([
        "* whole switch on-resistance", kit_header("ss", HOT, "high"),
        f".include {Path(path).resolve()}",
        f"XSW in out g s {SWITCH_CELL}", f"VIN in 0 {CHECK_VIN}", f"IOUT out 0 {CURRENT:g}",
        f"VG g 0 {CHECK_GATE}", ".control", "set num_threads=1", "op",
        f"let ron = (v(in) - v(out))/{CURRENT:g}", "print ron", ".endc", ".end", ""])
    return printed(ngspice(deck, folder), ["ron"])["ron"]


# ============================================================================
# Budget
# ============================================================================

def split(room, room_intrinsic, hot, wiring_room, wiring_hot):
    """Channel, extension, wiring and temperature from the simulated pieces."""
    return {
        "channel":     room_intrinsic,
        "extension":   room - room_intrinsic,
        "wiring":      wiring_room,
        "temperature": (hot - room) + (wiring_hot - wiring_room),
    }


def budget(switch_path, folder):
    switch = read_switch(switch_path)
    devices = switch.devices
    sizes = ", ".join(f"{device.total_width:g}/{device.length:g}" for device in devices)

    room_header = kit_header("ss", ROOM, "high")
    room = sum(device_resistances(devices, room_header, folder))
    room_intrinsic = sum(device_resistances(devices, room_header, folder, intrinsic=True))
    hot = sum(device_resistances(devices, kit_header("ss", HOT, "high"), folder))
    wiring_room = wiring(switch, "high", ROOM)
    wiring_hot = wiring(switch, "high", HOT)
    parts = split(room, room_intrinsic, hot, wiring_room, wiring_hot)

    sources = {
        "channel":     f"{len(devices)} pfet W/L {sizes} um, ss 27 C, VSG {VSG} V, "
                       f"VDS {VDS} V, series terms zeroed",
        "extension":   "model series terms (rdsw, rsh x nrd), ss 27 C",
        "wiring":      f"{len(switch.wires)} metal straps, kit sheet resistance at rc high, 27 C",
        "temperature": "devices and straps, 27 to 85 C at ss",
    }
    rows = [{"component": key, "ohm": value, "source": sources[key]}
            for key, value in parts.items()]
    total = sum(parts.values())

    blocking, leak = leakage(devices, folder)

    return {
        "corner": f"ss, {HOT:g} C, rc high, VSG {VSG} V",
        "rows": rows,
        "total_ohm": total,
        "limit_ohm": LIMIT_OHM,
        "target_ohm": TARGET_OHM,
        "leakage": {
            "device": blocking.name,
            "width_um": blocking.total_width,
            "length_um": blocking.length,
            "condition": f"ff, {HOT:g} C, {VLEAK:g} V drain to gate, gate and body at source",
            "drain_a": leak["drain"],
            "gidl_a": leak["gidl"],
            "impact_a": leak["impact"],
            "junction_a": leak["junction"],
            "subthreshold_a": leak["subthreshold"],
            "gidl_budget_a": BUDGET_GIDL,
            "limit_a": LIMIT_LEAK,
        },
    }


def verdict(value, bound):
    return "met" if value <= bound else "missed"


def amperes(value):
    for scale, unit in ((1e-6, "uA"), (1e-9, "nA")):
        if abs(value) >= scale:
            return f"{value / scale:7.3f} {unit}"
    return f"{value / 1e-12:7.3f} pA"


def table(result):
    lines = [f"On-resistance at {result['corner']}", "",
             f"{'component':<13}{'ohm':>8}  source",
             f"{'-' * 12} {'-' * 8}  {'-' * 50}"]
    for row in result["rows"]:
        lines.append(f"{row['component']:<13}{row['ohm']:>8.3f}  {row['source']}")
    lines.append(f"{'total':<13}{result['total_ohm']:>8.3f}  "
                 f"limit {result['limit_ohm']:g} ohm ({verdict(result['total_ohm'], result['limit_ohm'])}), "
                 f"target {result['target_ohm']:g} ohm "
                 f"({verdict(result['total_ohm'], result['target_ohm'])})")
    if "check_ohm" in result:
        lines.append(f"{'simulated':<13}{result['check_ohm']:>8.3f}  whole switch, IN {CHECK_VIN:g} V, "
                     f"G {CHECK_GATE:g} V, {CURRENT * 1e3:g} mA (split {100 * result['check_error']:+.1f} %)")

    leak = result["leakage"]
    lines += ["", f"Leakage of {leak['device']} (W {leak['width_um']:g} um, L {leak['length_um']:g} um) "
              f"at {leak['condition']}",
              f"  drain current      {amperes(leak['drain_a'])}   limit {amperes(leak['limit_a']).strip()}"
              f" ({verdict(leak['drain_a'], leak['limit_a'])})",
              f"  GIDL               {amperes(leak['gidl_a'])}   budget "
              f"{amperes(leak['gidl_budget_a']).strip()} ({verdict(leak['gidl_a'], leak['gidl_budget_a'])})",
              f"  impact ionization  {amperes(leak['impact_a'])}",
              f"  junction           {amperes(leak['junction_a'])}",
              f"  subthreshold       {amperes(leak['subthreshold_a'])}"]
    return "\n".join(lines)


# ============================================================================
# Command line
# ============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m wurgate.budget",
        description="Worst-case on-resistance split and blocking-device leakage of the switch.")
    parser.add_argument("--switch", default=str(SWITCH_FILE), help="switch netlist")
    parser.add_argument("--json", action="store_true", help="print JSON for the datasheet")
    args = parser.parse_args(argv)

    with tempfile.TemporaryDirectory(prefix="wurgate-budget-") as folder:
        try:
            result = budget(args.switch, folder)
        except BudgetError as error:
            print(f"budget: {error}", file=sys.stderr)
            return 1

        # the split must agree with the switch simulated whole
        failure = None
        try:
            check = whole_switch(args.switch, folder)
            result["check_ohm"] = check
            result["check_error"] = result["total_ohm"] / check - 1
            if abs(result["check_error"]) > CHECK_TOLERANCE:
                failure = (f"split misses the whole-switch simulation by more than "
                           f"{100 * CHECK_TOLERANCE:g} %")
        except BudgetError as error:
            failure = f"whole-switch check: {error}"

    print(json.dumps(result, indent=2) if args.json else table(result))
    if failure:
        print(f"budget: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
