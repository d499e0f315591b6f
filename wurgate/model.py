# ----------------------------------------------------------------------------
# model.py  macro model from block simulations
# ----------------------------------------------------------------------------

import argparse
import json
import math
import os
import re
import subprocess
import sys
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, curve_fit

ROOT        = Path(__file__).resolve().parents[1]
DECKS       = ROOT / "benches" / "model"
TOP         = ROOT / "spice" / "wurgate.sp"

BOLTZMANN   = 1.380649e-23
KELVIN      = 273.15

TEST_CURRENT = 30e-3       # A, on-resistance rows
STACK_REF    = 10e-6       # A, stack voltage reference current
LOAD         = 1e3         # ohm, electrode
SOURCE       = 10.0        # ohm, generator
VCC_RANGE    = (2.0, 4.2)  # V, battery
LIMIT_ERROR  = 10.0        # %, model against transistors
NOISE_CORNER = "tt"
NOISE_VIN    = 1.0         # V

# same as the .spiceinit of a sign-off run, less its source path
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


class ModelError(Exception):
    pass


# ============================================================================
# Parameters
# ============================================================================

@dataclass
class Switch:
    """Pair of switch devices, from the switch deck."""
    temp: float              # C, where the terms below hold
    channel: float           # ohm V, both channels, a/(VSG - vt)
    vt: float                # V, effective threshold at 30 mA
    series: float            # ohm, drain extensions and wiring
    wiring: float            # ohm, metal straps alone
    channel_exponent: float  # channel ~ (T/T0)^m, mobility
    vt_slope: float          # V/K
    series_slope: float      # 1/K, relative

    def at(self, temp):
        ratio = (temp + KELVIN) / (self.temp + KELVIN)
        delta = temp - self.temp
        return (self.channel * ratio ** self.channel_exponent,
                self.vt + self.vt_slope * delta,
                self.series * (1 + self.series_slope * delta))

    def ron(self, vsg, temp):
        channel, vt, series = self.at(temp)
        if vsg <= vt:
            return math.inf
        return channel / (vsg - vt) + series


@dataclass
class Stack:
    """Diode stack of the clamp, from the clamp deck."""
    temp: float
    v_ref: float             # V at STACK_REF
    slope: float             # V per decade of current
    v_ref_slope: float       # V/K
    copy_ratio: float        # copy-path current from S over stack current
    vcc_ratio: float         # VCC current over stack current
    vneg_ratio: float        # current into VNEG over stack current
    c_gs: float              # F, compensation and stack, G to S

    def voltage(self, current, temp):
        v_ref = self.v_ref + self.v_ref_slope * (temp - self.temp)
        slope = self.slope * (temp + KELVIN) / (self.temp + KELVIN)
        return v_ref + slope * math.log10(current / STACK_REF)

    def current(self, voltage, temp):
        v_ref = self.v_ref + self.v_ref_slope * (temp - self.temp)
        slope = self.slope * (temp + KELVIN) / (self.temp + KELVIN)
        return STACK_REF * 10 ** ((voltage - v_ref) / slope)


@dataclass
class Driver:
    """Gate pull-down, from the driver deck, tabled against VCC."""
    vcc: list                # V
    hold_current: list       # A, hold mirror alone
    slew_current: list       # A, slew and hold together
    vneg_current: list       # A into VNEG in hold, mirror and its feed
    floor: float             # ohm, G above VNEG per ampere in hold
    start: float             # V, VNEG where the slew pull-down reaches half its current

    def hold(self, vcc):
        return float(np.interp(vcc, self.vcc, self.hold_current))

    def slew(self, vcc):
        return float(np.interp(vcc, self.vcc, self.slew_current))

    def vneg_load(self, vcc):
        return float(np.interp(vcc, self.vcc, self.vneg_current))


@dataclass
class Slew:
    """Gate slew with VNEG settled, from the slew deck: time to each VSG."""
    vcc: list                # V
    vsg: list                # V
    time: list               # per supply, s to reach each VSG

    def delay(self, vsg, vcc):
        at_supply = [float(np.interp(vsg, self.vsg, row, right=np.nan)) for row in self.time]
        if any(math.isnan(value) for value in at_supply):
            # past the table the slew goes on at its last rate
            at_supply = [row[-1] + (vsg - self.vsg[-1]) * (row[-1] - row[-2]) / (self.vsg[-1] - self.vsg[-2])
                         for row in self.time]
        return float(np.interp(vcc, self.vcc, at_supply))


@dataclass
class Window:
    """Slew window after ON rises, from the window deck."""
    vcc: list                # V
    length: list             # s

    def at(self, vcc):
        return float(np.interp(vcc, self.vcc, self.length))


@dataclass
class Tie:
    """Closed tie, from the tie deck."""
    hold_r: float            # ohm, S to G
    lock_low: float          # A from S at S 1 V
    lock_high: float         # A from S at S 9 V

    def lock(self, s):
        share = min(max((s - 1.0) / 8.0, 0.0), 1.0)
        return self.lock_low + share * (self.lock_high - self.lock_low)


@dataclass
class Pump:
    """Charge pump, from the pump deck at two supplies and two loads."""
    vcc: list                # V, supplies run
    drop: list               # V, VCC + VNEG with no load
    r_out: float             # ohm, settled drop per ampere of load
    start: dict              # share of VCC -> list of delays (s), one per supply
    c_load: float            # F, gate load on VNEG in the start run
    idle_icc: list           # A, supply current with no load
    icc_ratio: float         # supply current per ampere of load

    def vneg(self, vcc, load):
        drop = float(np.interp(vcc, self.vcc, self.drop))
        return -(vcc - drop - self.r_out * load)

    def start_time(self, share, vcc):
        shares = sorted(self.start, key=float)
        delays = [float(np.interp(vcc, self.vcc, self.start[key])) for key in shares]
        return float(np.interp(share, [float(key) / 100 for key in shares], delays))

    def supply(self, vcc, load):
        return float(np.interp(vcc, self.vcc, self.idle_icc)) + self.icc_ratio * load


@dataclass
class Charge:
    """Gate charge and charge into OUT, from the charge deck at IN = OUT = 0.1 V."""
    vsg: list                # V
    gate: list               # C into the gate, both devices
    out_close: list          # C into OUT while the gate falls (negative: drawn)
    out_open: list           # C into OUT while it rises back, by final VSG

    def gate_charge(self, vsg):
        return float(np.interp(vsg, self.vsg, self.gate))

    def close(self, vsg):
        return float(np.interp(vsg, self.vsg, self.out_close))

    def open(self, vsg):
        return float(np.interp(vsg, self.vsg, self.out_open))


@dataclass
class OpenNode:
    """S node while open, from the open deck."""
    c_s: float               # F
    leak: float              # A out of S at 9 V


@dataclass
class Model:
    corner: str
    process: str
    temp: float
    vdd: float
    switch: Switch
    stack: Stack
    driver: Driver
    tie: Tie
    pump: Pump
    charge: Charge
    open_node: OpenNode
    slew: Slew
    window: Window
    idle: float = 0.0        # A, whole macro, CTRL low
    sources: dict = field(default_factory=dict)

    # ------------------------------------------------------------------
    # Gate-source voltage
    # ------------------------------------------------------------------

    def clamp_voltage(self, vcc, temp=None):
        temp = self.temp if temp is None else temp
        return clamp_voltage(self.stack, self.tie, self.driver, vcc, temp)

    def vneg_load(self, vcc, stack_current=None):
        """Current into VNEG on a plateau: the driver in hold and the clamp's mirrors."""
        stack_current = self.driver.hold(vcc) if stack_current is None else stack_current
        return self.driver.vneg_load(vcc) + self.stack.vneg_ratio * stack_current

    def vneg(self, vcc, temp=None):
        return self.pump.vneg(vcc, self.vneg_load(vcc))

    def vsg(self, s, vcc, temp=None):
        """The clamp's level, or S down to VNEG where the copy path runs out."""
        temp = self.temp if temp is None else temp
        clamp = self.clamp_voltage(vcc, temp)
        reach = s - self.vneg(vcc, temp)
        floor = self.driver.floor * reach / self.tie.hold_r
        return min(clamp, reach - floor)

    # ------------------------------------------------------------------
    # On-resistance
    # ------------------------------------------------------------------

    def ron(self, vin, vcc, temp=None, current=TEST_CURRENT):
        """Lower terminal at vin, current pushed in at the other."""
        temp = self.temp if temp is None else temp
        s = vin
        ron = self.switch.ron(self.vsg(s, vcc, temp), temp)
        for _ in range(20):
            s_new = vin + current * 0.5 * ron
            ron_new = self.switch.ron(self.vsg(s_new, vcc, temp), temp)
            if abs(ron_new - ron) < 1e-6:
                return ron_new
            s, ron = s_new, ron_new
        return ron

    # ------------------------------------------------------------------
    # Wake and charge
    # ------------------------------------------------------------------

    def wake(self, vin, vcc, temp=None):
        """CTRL to on-resistance within twice its final value.

        The pull-down starts once the pump has taken VNEG to the driver's start
        level, then G slews to the VSG that gives twice the final resistance.
        """
        temp = self.temp if temp is None else temp
        final = self.ron(vin, vcc, temp)
        vt = self.switch.at(temp)[1]
        target = brentq(lambda v: self.switch.ron(v, temp) - 2 * final, vt + 1e-3, 10.0)
        share = min(-self.driver.start / vcc, 0.9)
        return self.pump.start_time(share, vcc) + self.slew.delay(target, vcc)

    def close_charge(self, vin, vcc, temp=None, s_before=None):
        """Charge into OUT at a close, C: the gate's share, plus S above VIN.

        Until VSG reaches the threshold, S follows the falling gate through
        the compensation capacitor and its charge goes to the pull-down. Then
        both devices are in saturation and carry the same current, so half of
        what S still holds above VIN leaves through OUT.
        """
        temp = self.temp if temp is None else temp
        vsg = self.vsg(vin, vcc, temp)
        charge = self.charge.close(vsg)
        if s_before is not None:
            dragged = self.switch.at(temp)[1] * self.stack.c_gs / self.open_node.c_s
            charge += 0.5 * self.open_node.c_s * max(s_before - vin - dragged, 0.0)
        return charge

    def open_charge(self, vin, vcc, temp=None):
        return self.charge.open(self.vsg(vin, vcc, temp))

    def s_after(self, level, vin, gap):
        """S left open for gap seconds after a pulse at level, VIN now."""
        if level <= vin:
            return vin
        fall = self.open_node.leak * gap / self.open_node.c_s
        return max(vin, level - fall)

    # ------------------------------------------------------------------
    # Currents
    # ------------------------------------------------------------------

    def divert(self, vin, vcc, temp=None):
        """Stimulus current that leaves S while closed: stack, tie and copy."""
        temp = self.temp if temp is None else temp
        vsg = self.vsg(vin, vcc, temp)
        stack = self.stack.current(vsg, temp)
        hold = self.driver.hold(vcc)
        through_g = min(stack + vsg / self.tie.hold_r, hold)
        return through_g + self.stack.copy_ratio * min(stack, hold) + self.tie.lock(vin)

    def active_current(self, vin, vcc, temp=None):
        """Battery current on a closed plateau, pump and clamp.

        The pump carries what flows into VNEG. Where VNEG limits G the stack
        is off and the hold mirror is out of saturation, so only the driver's
        feed is left on VNEG.
        """
        temp = self.temp if temp is None else temp
        stack = min(self.stack.current(self.vsg(vin, vcc, temp), temp), self.driver.hold(vcc))
        return self.pump.supply(vcc, self.vneg_load(vcc, stack)) + self.stack.vcc_ratio * stack

    def noise_density(self, vin, vcc, temp=None, load=LOAD):
        """4kTR of the closed switch in parallel with the electrode, V/rtHz."""
        temp = self.temp if temp is None else temp
        ron = self.ron(vin, vcc, temp, current=0.0)
        return thermal_density(ron * load / (ron + load), temp)

    def figures(self):
        """Main figures at the corner's supply, its temperature and VCC 2.0 to 4.2 V."""
        levels = np.concatenate([np.linspace(0.1, 1.0, 10), np.linspace(1.5, 9.0, 16)])
        ron = [self.ron(vin, self.vdd) for vin in levels]
        return {
            "model_ron_max_ohm":   max(ron),
            "model_ron_9v_ohm":    self.ron(8.7, self.vdd),
            **clamp_figures(self.stack, self.tie, self.driver, self.vdd, self.temp),
            "model_vneg_v":        self.vneg(self.vdd),
            "model_wake_us":       self.wake(0.1, self.vdd) * 1e6,
            "model_divert_ua":     max(self.divert(v, self.vdd) for v in (0.1, 1.0, 9.0)) * 1e6,
            "model_active_ua":     self.active_current(0.1, self.vdd) * 1e6,
            "model_idle_na":       self.idle * 1e9,
            "model_close_pc":      self.close_charge(0.1, self.vdd) * 1e12,
            "model_open_pc":       self.open_charge(0.1, self.vdd) * 1e12,
            "model_close_after_9v_pc": self.close_charge(0.1, self.vdd, s_before=9.0) * 1e12,
            "model_gate_pc":       self.charge.gate_charge(self.vsg(0.1, self.vdd)) * 1e12,
            "model_noise_nv":      self.noise_density(1.0, self.vdd) * 1e9,
        }


def clamp_voltage(stack, tie, driver, vcc, temp):
    """Stack voltage where stack and tie resistor take the hold current."""
    hold = driver.hold(vcc)
    if hold <= 0:
        raise ModelError(f"no hold current at VCC {vcc:g} V")

    def balance(v):
        return stack.current(v, temp) + v / tie.hold_r - hold

    return brentq(balance, 0.1, 10.0)


def clamp_figures(stack, tie, driver, vdd, temp):
    """Clamp voltage at the corner's supply and the highest over the battery range."""
    return {
        "model_vclamp_v":     clamp_voltage(stack, tie, driver, vdd, temp),
        "model_vclamp_max_v": max(clamp_voltage(stack, tie, driver, v, temp) for v in VCC_RANGE),
    }


def thermal_density(resistance, temp):
    """Thermal noise density of a resistance in ohm at temp in C, V/rtHz."""
    if not (math.isfinite(resistance) and resistance > 0):
        raise ModelError(f"no thermal noise for a resistance of {resistance:g} ohm")
    if not (math.isfinite(temp) and temp > -KELVIN):
        raise ModelError(f"no thermal noise at {temp:g} C")
    return math.sqrt(4 * BOLTZMANN * (temp + KELVIN) * resistance)


# ============================================================================
# Reading the decks
# ============================================================================

def echoed(text, name):
    """Values of `name = v1 v2 ...`, numbers only."""
    match = re.search(rf"^{re.escape(name)}\s*=\s*(.+?)\s*$", text, re.MULTILINE)
    if not match:
        raise ModelError(f"no {name} in the simulation output")
    values = []
    for word in match.group(1).split():
        try:
            value = float(word)
        except ValueError:
            raise ModelError(f"{name} = {match.group(1)} is not a number") from None
        if not math.isfinite(value):
            raise ModelError(f"{name} = {match.group(1)} is not finite")
        values.append(value)
    return values


ANALYSIS_TEMP = re.compile(r"^Doing analysis at TEMP = (\S+)", re.MULTILINE)


def analysis_temp(text):
    """The one temperature, C, at which every analysis of a run was done."""
    temps = set()
    for word in ANALYSIS_TEMP.findall(text):
        try:
            temps.add(float(word))
        except ValueError:
            raise ModelError(f"analysis temperature {word} is not a number") from None
    if not temps:
        raise ModelError("no analysis temperature in the simulation output")
    if len(temps) > 1:
        raise ModelError(f"analyses ran at {', '.join(f'{t:g}' for t in sorted(temps))} C")
    return temps.pop()


def noise_figures(model, text, vin=NOISE_VIN, vcc=None):
    """The noise deck's .noise density and 4kT Re(Z) of its output, against the model.

    .noise of the fully on pfet_g5v0d10v5 reads low, so the model is held to
    4kT Re(Z) of the same run and .noise is only reported beside it.
    """
    vcc = model.vdd if vcc is None else vcc
    temp = analysis_temp(text)
    if abs(temp - model.temp) > 0.01:
        raise ModelError(f"noise deck ran at {temp:g} C, the model at {model.temp:g} C")
    transistor = echoed(text, "noise_density_nv")[0] * 1e-9
    if transistor <= 0:
        raise ModelError(f"noise deck gives a density of {transistor:g} V/rtHz")
    rez = echoed(text, "noise_rez_ohm")[0]
    reference = thermal_density(rez, temp)
    estimate = model.noise_density(vin, vcc, temp)
    return {
        "noise_rez_ohm":         rez,
        "noise_rez_nv":          reference * 1e9,
        "noise_transistor_nv":   transistor * 1e9,
        "noise_model_nv":        estimate * 1e9,
        "noise_power_ratio":     (transistor / reference) ** 2,
        "noise_model_error_pct": 100 * (estimate / reference - 1),
    }


def table(path, columns):
    """Columns of a wrdata file with its vector names on the first line."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"no {path.name} from the simulation")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise ModelError(f"{path.name} holds no data")
    names = lines[0].split()
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise ModelError(f"{path.name} holds a value that is not a number") from None
    if data.ndim != 2 or data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise ModelError(f"{path.name} is garbled")
    result = {}
    for column in columns:
        if column not in names:
            raise ModelError(f"{path.name} has no column {column}")
        result[column] = data[:, names.index(column)]
    return result


def fit_channel(vsg, ron):
    """ron = channel/(VSG - vt) + series."""
    vsg, ron = np.asarray(vsg, float), np.asarray(ron, float)
    if len(vsg) < 4:
        raise ModelError("too few points for the channel fit")

    def law(v, channel, vt, series):
        return channel / (v - vt) + series

    try:
        values, _ = curve_fit(law, vsg, ron, p0=[5.0, 1.0, 1.0],
                              bounds=([0.0, -1.0, 0.0], [1e3, min(vsg) - 0.05, 1e3]))
    except (RuntimeError, ValueError) as error:
        raise ModelError(f"channel fit failed: {error}") from None
    worst = float(np.max(np.abs(law(vsg, *values) / ron - 1)))
    return tuple(float(v) for v in values), worst


def read_switch(folder):
    fits = {}
    for offset in ("0", "40"):
        text = (Path(folder) / "switch.log").read_text()
        temp = echoed(text, f"switch_temp_{offset}")[0]
        data = table(Path(folder) / f"switch_dc_{offset}", ["vsg", "ron", "wiring"])
        (channel, vt, series), worst = fit_channel(data["vsg"], data["ron"])
        if worst > 0.02:
            raise ModelError(f"channel law misses the switch deck by {100 * worst:.1f} %")
        fits[offset] = (temp, channel, vt, series, float(np.mean(data["wiring"])))
    t0, channel0, vt0, series0, wiring0 = fits["0"]
    t1, channel1, vt1, series1, _ = fits["40"]
    if t1 == t0:
        raise ModelError("the switch deck ran one temperature twice")
    exponent = math.log(channel1 / channel0) / math.log((t1 + KELVIN) / (t0 + KELVIN))
    return Switch(t0, channel0, vt0, series0, wiring0, exponent,
                  (vt1 - vt0) / (t1 - t0), (series1 / series0 - 1) / (t1 - t0))


def read_stack(folder):
    text = (Path(folder) / "clamp.log").read_text()
    temps = [echoed(text, f"clamp_temp_{offset}")[0] for offset in ("0", "40")]
    fits = []
    for offset in ("0", "40"):
        data = table(Path(folder) / f"clamp_dc_{offset}",
                     ["current", "stack", "copy", "vcc_current", "vneg_current"])
        current, voltage = data["current"], data["stack"]
        slope, v_ref = np.polyfit(np.log10(current / STACK_REF), voltage, 1)
        ratios = [float(np.median(data[key] / current)) for key in ("copy", "vcc_current", "vneg_current")]
        fits.append((float(v_ref), float(slope), *ratios))
    c_gs = echoed(text, "clamp_c_gs")[0]
    if c_gs <= 0:
        raise ModelError(f"clamp deck gives a G to S capacitance of {c_gs:g} F")
    (v_ref, slope, copy, vcc, vneg), (v_ref1, *_) = fits
    return Stack(temps[0], v_ref, slope, (v_ref1 - v_ref) / (temps[1] - temps[0]), copy, vcc, vneg, c_gs)


def read_driver(folder):
    text = (Path(folder) / "driver.log").read_text()
    rows = []
    for match in re.finditer(r"^driver_hold_(\S+)\s*=", text, re.MULTILINE):
        supply = match.group(1)
        rows.append((float(supply), *(echoed(text, f"driver_{part}_{supply}")[0]
                                      for part in ("hold", "slew", "vneg", "floor"))))
    if len(rows) < 3:
        raise ModelError("driver deck gave fewer than three supplies")
    rows.sort()
    vcc, hold, slew, vneg, floor = (np.array(column) for column in zip(*rows))
    if np.any(hold <= 0) or np.any(slew <= hold) or np.any(vneg < hold) or np.any(floor <= 0):
        raise ModelError("driver deck gives no hold, slew, VNEG or floor current")
    start = echoed(text, "driver_start")[0]
    if not -4.2 < start < 0:
        raise ModelError(f"driver deck gives a start level of {start:g} V")
    return Driver(*([float(x) for x in column] for column in (vcc, hold, slew, vneg)),
                  float(np.median(0.05 / floor)), start)


def read_tie(folder):
    text = (Path(folder) / "tie.log").read_text()
    low_s, low_g = echoed(text, "tie_1.0")
    high_s, high_g = echoed(text, "tie_9.0")
    if high_g <= 0:
        raise ModelError("tie deck gives no current into G")
    return Tie(3.0 / high_g, low_s - low_g, high_s - high_g)


def read_open(folder):
    text = (Path(folder) / "open.log").read_text()
    c_s = echoed(text, "c_s")[0]
    if c_s <= 0:
        raise ModelError(f"open deck gives an S capacitance of {c_s:g} F")
    return OpenNode(c_s, echoed(text, "s_leak")[0])


def read_charge(folder):
    data = table(Path(folder) / "charge_tran", ["time", "vsg", "gate_charge", "out_charge"])
    time, vsg, gate, out = data["time"], data["vsg"], data["gate_charge"], data["out_charge"]
    falling = (time >= 0.1e-6) & (time <= 1.1e-6)
    rising = (time >= 1.2e-6) & (time <= 2.2e-6)
    if falling.sum() < 10 or rising.sum() < 10:
        raise ModelError("charge deck is too short")
    grid = np.linspace(0.5, 5.0, 19)
    down_v, down_gate, down_out = vsg[falling], gate[falling], out[falling]
    order = np.argsort(down_v)
    gate_at = np.interp(grid, down_v[order], down_gate[order] - down_gate[0])
    close_at = np.interp(grid, down_v[order], down_out[order] - down_out[0])

    # opening from VSG v gives back what closing to v took, read on the way up
    up_end = out[rising][-1]
    up_v, up_out = vsg[rising], out[rising]
    order = np.argsort(up_v)
    open_at = up_end - np.interp(grid, up_v[order], up_out[order])
    return Charge(*([float(x) for x in column] for column in (grid, gate_at, close_at, open_at)))


def read_slew(runs):
    """runs: {vcc: log text} from the slew deck."""
    levels = ("0.5", "1.0", "1.5", "2.0")
    supplies = sorted(runs)
    if len(supplies) < 2:
        raise ModelError("slew deck needs two supplies")
    time = [[echoed(runs[vcc], f"slew_{level}")[0] for level in levels] for vcc in supplies]
    if any(np.any(np.diff(row) <= 0) or row[0] <= 0 for row in time):
        raise ModelError("slew deck times do not rise with VSG")
    return Slew(list(supplies), [float(level) for level in levels], time)


def read_pump(runs):
    """runs: {vcc: {load: log text}} from the pump deck, two loads a supply."""
    supplies = sorted(runs)
    if len(supplies) < 2 or any(len(runs[vcc]) != 2 for vcc in supplies):
        raise ModelError("pump deck needs two supplies with two loads each")
    drops, r_outs, idle, ratios, start = [], [], [], [], {}
    for vcc in supplies:
        (light_load, light), (heavy_load, heavy) = sorted(runs[vcc].items())
        vneg_light, vneg_heavy = (echoed(text, "pump_vneg")[0] for text in (light, heavy))
        icc_light, icc_heavy = (echoed(text, "pump_icc")[0] for text in (light, heavy))
        span = heavy_load - light_load
        r_outs.append((vneg_heavy - vneg_light) / span)
        drops.append(vcc + vneg_light - r_outs[-1] * light_load)
        ratios.append((icc_heavy - icc_light) / span)
        idle.append(icc_light - ratios[-1] * light_load)
        for share in ("25", "50", "75", "90"):
            start.setdefault(share, []).append(echoed(heavy, f"pump_start_{share}")[0])
    return drops, float(np.mean(r_outs)), idle, float(np.mean(ratios)), start, supplies


# ============================================================================
# Simulation
# ============================================================================

def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER",
             "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ModelError(f"not run by signoff: {', '.join(missing)} not set")
    values = {name: os.environ[name] for name in names}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(values[name]).is_file():
            raise ModelError(f"{name} names no file: {values[name]}")
    return values


def deck_text(name, header, netlist, params=None):
    """A model deck with the run's header and cells, top-level includes made absolute."""
    path = DECKS / f"{name}.sp"
    if not path.is_file():
        raise ModelError(f"no deck {path}")
    lines = path.read_text().splitlines()
    body = []
    for line in lines[1:]:
        match = re.match(r"^\.include\s+(\S+)\s*$", line, re.IGNORECASE)
        if match and not Path(match.group(1)).is_absolute():
            line = f".include {ROOT / match.group(1)}"
        body.append(line)
    head = [lines[0], f".include {header}", f".include {netlist}"]
    head += [f".param {key}={value:.6g}" for key, value in (params or {}).items()]
    return "\n".join(head + body) + "\n"


# A stepping warning is not a failure when the analysis then converges.
FAILURE = re.compile(r"\berror\b|could not find|not available|failed!|aborted|timestep too small|"
                     r"singular matrix", re.IGNORECASE)


def simulate(name, folder, header, netlist, params=None, tag=None):
    """Run one deck in folder; its log is TAG.log. Any ngspice error fails."""
    folder = Path(folder)
    tag = tag or name
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / f"{tag}.sp").write_text(deck_text(name, header, netlist, params))
    try:
        result = subprocess.run(["ngspice", "-b", f"{tag}.sp"], cwd=folder, capture_output=True,
                                text=True, env={**os.environ, "HOME": str(folder)})
    except FileNotFoundError:
        raise ModelError("ngspice is not installed") from None
    output = result.stdout + result.stderr
    (folder / f"{tag}.log").write_text(output)
    errors = [line.strip() for line in output.splitlines() if FAILURE.search(line)]
    if result.returncode != 0 or errors:
        detail = "; ".join(errors[:3]) or f"exit code {result.returncode}"
        raise ModelError(f"{tag}: ngspice failed: {detail}")
    return output


def build(folder, header, netlist, corner, process, vdd, temp):
    """Every block simulation that the model takes a parameter from."""
    for name in ("switch", "charge", "clamp", "driver", "tie", "open"):
        simulate(name, folder, header, netlist)
    switch = read_switch(folder)
    stack = read_stack(folder)
    driver = read_driver(folder)
    tie = read_tie(folder)
    charge = read_charge(folder)
    open_node = read_open(folder)

    # pump at both ends of the battery, light and at the hold current
    c_load = charge.gate_charge(3.0) / 3.0 + stack.c_gs
    runs = {}
    for vcc in VCC_RANGE:
        for load in (0.0, 2 * driver.vneg_load(vcc)):
            tag = f"pump_{vcc:g}_{load * 1e6:.0f}"
            runs.setdefault(vcc, {})[load] = simulate("pump", folder, header, netlist,
                                         {"vsup": vcc, "cload": c_load, "iload": load}, tag)
    drops, r_out, idle, ratio, start, supplies = read_pump(runs)
    pump = Pump(supplies, drops, r_out, start, c_load, idle, ratio)

    slew = read_slew({vcc: simulate("slew", folder, header, netlist, {"vsup": vcc}, f"slew_{vcc:g}")
                      for vcc in VCC_RANGE})

    lengths = []
    for vcc in VCC_RANGE:
        output = simulate("window", folder, header, netlist, {"vsup": vcc}, f"window_{vcc:g}")
        lengths.append(echoed(output, "window_length")[0])
    if min(lengths) <= 0:
        raise ModelError("window deck gives no window")
    window = Window(list(VCC_RANGE), lengths)

    model = Model(corner, process, temp, vdd, switch, stack, driver, tie, pump, charge, open_node,
                  slew, window)
    model.sources = SOURCES
    return model


SOURCES = {
    "switch":    "model deck switch: channel, threshold, series terms and wiring at two temperatures",
    "stack":     "model deck clamp: stack voltage against current at two temperatures, G to S capacitance",
    "driver":    "model deck driver: hold and slew current at VCC 2.0 to 4.2 V, floor and start",
    "tie":       "model deck tie: hold resistor and lock sink at S 1 and 9 V",
    "pump":      "model deck pump: start into the gate load, settled VNEG and supply current",
    "window":    "model deck window: slew window length, VCC 2.0 and 4.2 V",
    "slew":      "model deck slew: gate slew to each VSG with VNEG settled, VCC 2.0 and 4.2 V",
    "charge":    "model deck charge: gate charge and charge into OUT at IN = OUT = 0.1 V",
    "open_node": "model deck open: S capacitance and leakage, CTRL low",
    "idle":      "model deck sweep: whole macro, CTRL low, CLK running",
}


def transistor_sweep(folder, header, netlist):
    """Lower-terminal level, on-resistance pairs from the whole macro, and idle current."""
    output = simulate("sweep", folder, header, netlist)
    pairs = []
    for index in range(9):
        level, ron = echoed(output, f"sweep_{index}")
        if ron <= 0:
            raise ModelError(f"sweep level {index} reads {ron:g} ohm")
        pairs.append((level, ron))
    return pairs, echoed(output, "sweep_idle")[0]


def ron_error(model, pairs, vcc):
    """Worst relative difference, percent, and each level's model and transistor value."""
    rows = []
    for level, ron in pairs:
        estimate = model.ron(level, vcc)
        rows.append((level, ron, estimate, 100 * (estimate / ron - 1)))
    if not rows:
        raise ModelError("no transistor levels to compare")
    return max(abs(row[3]) for row in rows), rows


# ============================================================================
# Command line
# ============================================================================

def save(model, path):
    Path(path).write_text(json.dumps(asdict(model), indent=2) + "\n")


def load(path):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"no model parameters at {path}")
    try:
        data = json.loads(path.read_text())
        parts = {"switch": Switch, "stack": Stack, "driver": Driver, "tie": Tie, "pump": Pump,
                 "charge": Charge, "open_node": OpenNode, "slew": Slew, "window": Window}
        for key, kind in parts.items():
            data[key] = kind(**data[key])
        return Model(**data)
    except (json.JSONDecodeError, TypeError, KeyError) as error:
        raise ModelError(f"{path}: not a model parameter file ({error})") from None


def bench():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    header, netlist = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
    corner, vdd, temp = env["SIGNOFF_CORNER"], float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_TEMP"])

    model = build(folder, header, netlist, corner, env["SIGNOFF_PROCESS"], vdd, temp)
    pairs, model.idle = transistor_sweep(folder, header, netlist)
    save(model, folder / "model.json")

    worst, rows = ron_error(model, pairs, vdd)
    for index, (level, ron, estimate, error) in enumerate(rows):
        print(f"sweep level {level:.3f} V: transistors {ron:.4f} ohm, model {estimate:.4f} ohm, "
              f"{error:+.2f} %")
    print(f"ron_error_pct = {worst:.4g}")
    for name, value in model.figures().items():
        print(f"{name} = {value:.5g}")

    # noise at one corner
    if corner == NOISE_CORNER:
        vsg = model.vsg(NOISE_VIN, vdd)
        output = simulate("noise", folder, header, netlist, {"vsg": vsg})
        for name, value in noise_figures(model, output, NOISE_VIN, vdd).items():
            print(f"{name} = {value:.4g}")
    return 0


def clamp_bench():
    """The model's clamp voltage from the clamp, driver and tie decks alone."""
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    header, netlist = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
    for name in ("clamp", "driver", "tie"):
        simulate(name, folder, header, netlist)
    figures = clamp_figures(read_stack(folder), read_tie(folder), read_driver(folder),
                            float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_TEMP"]))
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")
    return 0


def injection(model, log_path, vcc):
    """Extra charge into OUT at a close after a high pulse, model and transistors, pC."""
    path = Path(log_path)
    if not path.is_file():
        raise ModelError(f"no injection run at {path} (make injection)")
    text = path.read_text()
    extra = echoed(text, "injection_extra_pc")[0]
    s_before = echoed(text, "injection_s_before")[0]
    estimate = model.close_charge(0.1, vcc, s_before=s_before) - model.close_charge(0.1, vcc)
    return estimate * 1e12, extra, s_before


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m wurgate.model",
                                     description="Macro model from block simulations.")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("bench", help="the sign-off command bench (run by signoff)")
    commands.add_parser("clamp", help="the clamp voltage alone, a sign-off command bench")
    show = commands.add_parser("show", help="main figures of a saved model")
    show.add_argument("params", type=Path)
    check = commands.add_parser("injection", help="compare a close after a high pulse")
    check.add_argument("params", type=Path)
    check.add_argument("log", type=Path, help="run.log of benches/injection.sp")
    check.add_argument("--vcc", type=float, required=True)
    args = parser.parse_args(argv)

    try:
        if args.command == "bench":
            return bench()
        if args.command == "clamp":
            return clamp_bench()
        model = load(args.params)
        if args.command == "injection":
            estimate, extra, s_before = injection(model, args.log, args.vcc)
            print(f"S before the close {s_before:.3f} V; extra charge into OUT: "
                  f"model {estimate:.2f} pC, transistors {extra:.2f} pC "
                  f"({100 * (estimate / extra - 1):+.1f} %)")
            return 0
        for name, value in model.figures().items():
            print(f"{name} = {value:.5g}")
        return 0
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
