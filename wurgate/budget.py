# ----------------------------------------------------------------------------
# budget.py  switch on-resistance split and blocking leakage
# ----------------------------------------------------------------------------

import argparse
import ast
import json
import operator
import os
import re
import subprocess
import sys
import tempfile
from dataclasses import dataclass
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
VLEAK           = 8.5       # V, drain to gate of the blocking device
REFERENCE_WIDTH = 100.0     # um
CHECK_TOLERANCE = 0.05      # split against whole-switch simulation

LIMIT_OHM       = 10.0      # wurgate specification, binding rows
TARGET_OHM      = 9.0       # wurgate architecture, section 4
LIMIT_LEAK      = 2.0e-6    # wurgate specification, binding rows
BUDGET_GIDL     = 1.5e-6    # wurgate architecture, section 4

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

RC_FILES = {"typical": ("nom", "typical"), "high": ("high", "high"), "low": ("low", "low")}


class BudgetError(Exception):
    pass


@dataclass
class Device:
    name: str
    width: float
    length: float
    multiplier: float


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
        return float(params[key])
    except ValueError:
        raise BudgetError(f"{where}: cannot read {key.upper()}={params[key]}") from None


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
            where = f"{path}: {instance.name}"
            multiplier = _number(instance.params, "m", where) if "m" in instance.params else 1.0
            device = Device(instance.name, _number(instance.params, "w", where),
                            _number(instance.params, "l", where), multiplier)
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
    """Model includes in the order that the sign-off tool writes them."""
    root = pdk_root()
    parameters, rescap = RC_FILES[rc]
    lines = [".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1",
             ".param process_mc_factor=1 mismatch_factor=1"]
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
    lines.append(f".temp {temp:g}")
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
                                text=True, timeout=120, env={**os.environ, "HOME": str(folder)})
    except FileNotFoundError:
        raise BudgetError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise BudgetError("ngspice did not finish in 120 s") from None
    output = result.stdout + result.stderr
    errors = [line.strip() for line in output.splitlines()
              if re.search(r"\berror\b|could not find", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        detail = "; ".join(errors[:3]) or f"exit code {result.returncode}"
        raise BudgetError(f"ngspice failed: {detail}")
    return output


def printed(output, names):
    values = {}
    for name in names:
        match = re.search(rf"^{re.escape(name)}\s*=\s*(\S+)", output, re.MULTILINE)
        if not match:
            raise BudgetError(f"ngspice printed no {name}")
        values[name] = float(match.group(1))
    return values


def reference_deck(devices, header, alterations=()):
    """One reference-width pfet for each switch device, at small VDS."""
    width = REFERENCE_WIDTH
    lines = ["* switch device on-resistance", header, f"VG g 0 {-VSG}"]
    for index, device in enumerate(devices):
        lines.append(f"VD{index} d{index} 0 {-VDS}")
        lines.append(f"XR{index} d{index} g 0 0 {PFET} W={width:g} L={device.length:g} "
                     f"ad={0.29 * width:g} as={0.29 * width:g} "
                     f"pd={2 * (width + 0.29):g} ps={2 * (width + 0.29):g}")
    lines += [".control", *alterations, "op"]
    for index in range(len(devices)):
        lines.append(f"let r{index} = {VDS}/abs(i(vd{index}))")
        lines.append(f"print r{index}")
        lines.append(f"showmod m.xr{index}.m{PFET} : rdsw")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def device_resistances(devices, header, folder, intrinsic=False):
    """Resistance of each switch device, scaled from the reference width."""
    # The kit's bins stop at W 1010 um, so a 100 um device is simulated and
    # scaled. A fit of R against L, 2L and 3L crosses bins and gives a negative
    # intercept, so the extension is found by zeroing the model's series terms.
    names = [f"r{index}" for index in range(len(devices))]
    output = ngspice(reference_deck(devices, header), folder)
    values = printed(output, names)

    if intrinsic:
        # altermod takes one parameter per call, so the series terms are zeroed one by one
        models = re.findall(r"^\s*model\s+(\S+)", output, re.MULTILINE)
        if len(models) != len(devices):
            raise BudgetError("cannot read the model bin of the reference device")
        alterations = [f"altermod {model} {key}=0" for model in models for key in ("rdsw", "rsh")]
        output = ngspice(reference_deck(devices, header, alterations), folder)
        values = printed(output, names)

    return [values[name] * REFERENCE_WIDTH / (device.width * device.multiplier)
            for name, device in zip(names, devices)]


def leakage_deck(device, alterations=()):
    width = REFERENCE_WIDTH
    return "\n".join([
        "* blocking device leakage", kit_header("ff", HOT, "low"),
        "VD d 0 0", f"VS s 0 {VLEAK}", f"VG g 0 {VLEAK}", f"VB b 0 {VLEAK}",
        f"XL d g s b {PFET} W={width:g} L={device.length:g} ad={0.29 * width:g} "
        f"as={0.29 * width:g} pd={2 * (width + 0.29):g} ps={2 * (width + 0.29):g}",
        ".control", *alterations, "op",
        "let drain = abs(i(vd))", "let body = abs(i(vb))", "let channel = abs(i(vs))",
        "print drain", "print body", "print channel",
        f"showmod m.xl.m{PFET} : agidl", ".endc", ".end", ""])


def leakage(device, folder):
    """Drain current of an off device at VLEAK from drain to gate, ff 85 C."""
    names = ["drain", "body", "channel"]
    output = ngspice(leakage_deck(device), folder)
    values = printed(output, names)

    # GIDL alone, from the body current with the model's agidl zeroed
    models = re.findall(r"^\s*model\s+(\S+)", output, re.MULTILINE)
    if len(models) != 1:
        raise BudgetError("cannot read the model bin of the leakage device")
    junction = printed(ngspice(leakage_deck(device, [f"altermod {models[0]} agidl=0"]), folder),
                       names)["body"]
    values["junction"] = junction
    values["gidl"] = values["body"] - junction

    scale = device.width * device.multiplier / REFERENCE_WIDTH
    return {key: value * scale for key, value in values.items()}


def whole_switch(path, folder):
    """The switch subcircuit itself, closed at VIN 0.1 V, ss 85 C."""
    deck = "\n".join([
        "* whole switch on-resistance", kit_header("ss", HOT, "high"),
        f".include {Path(path).resolve()}",
        f"XSW in out g s {SWITCH_CELL}", f"VIN in 0 {CHECK_VIN}", f"IOUT out 0 {CURRENT:g}",
        f"VG g 0 {CHECK_GATE}", ".control", "op",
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
    widths = ", ".join(f"{device.width * device.multiplier:g}/{device.length:g}"
                       for device in devices)

    room_header = kit_header("ss", ROOM, "high")
    room = sum(device_resistances(devices, room_header, folder))
    room_intrinsic = sum(device_resistances(devices, room_header, folder, intrinsic=True))
    hot = sum(device_resistances(devices, kit_header("ss", HOT, "high"), folder))
    wiring_room = wiring(switch, "high", ROOM)
    wiring_hot = wiring(switch, "high", HOT)
    parts = split(room, room_intrinsic, hot, wiring_room, wiring_hot)

    sources = {
        "channel":     f"{len(devices)} pfet W/L {widths} um, ss 27 C, VSG {VSG} V, "
                       f"VDS {VDS} V, series terms zeroed",
        "extension":   "model series terms (rdsw, rsh x nrd), ss 27 C",
        "wiring":      f"{len(switch.wires)} metal straps, kit sheet resistance at rc high, 27 C",
        "temperature": "devices and straps, 27 to 85 C at ss",
    }
    rows = [{"component": key, "ohm": value, "source": sources[key]}
            for key, value in parts.items()]
    total = sum(parts.values())

    blocking = max(devices, key=lambda device: device.width * device.multiplier)
    leak = leakage(blocking, folder)

    return {
        "corner": f"ss, {HOT:g} C, rc high, VSG {VSG} V",
        "rows": rows,
        "total_ohm": total,
        "limit_ohm": LIMIT_OHM,
        "target_ohm": TARGET_OHM,
        "leakage": {
            "device": blocking.name,
            "width_um": blocking.width * blocking.multiplier,
            "condition": f"ff, {HOT:g} C, {VLEAK} V drain to gate, gate and body at source",
            "drain_a": leak["drain"],
            "gidl_a": leak["gidl"],
            "junction_a": leak["junction"],
            "subthreshold_a": leak["channel"],
            "gidl_budget_a": BUDGET_GIDL,
            "limit_a": LIMIT_LEAK,
        },
    }


def verdict(value, bound):
    return "met" if value <= bound else "missed"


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
    lines += ["", f"Leakage of {leak['device']} (W {leak['width_um']:g} um) at {leak['condition']}",
              f"  drain current    {leak['drain_a'] * 1e6:7.3f} uA   limit {leak['limit_a'] * 1e6:g} uA"
              f" ({verdict(leak['drain_a'], leak['limit_a'])})",
              f"  GIDL             {leak['gidl_a'] * 1e6:7.3f} uA   budget "
              f"{leak['gidl_budget_a'] * 1e6:g} uA",
              f"  drain junction   {leak['junction_a'] * 1e6:7.3f} uA",
              f"  subthreshold     {leak['subthreshold_a'] * 1e6:7.3f} uA"]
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
