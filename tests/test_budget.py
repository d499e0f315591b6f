# ----------------------------------------------------------------------------
# test_budget.py  on-resistance split, leakage parts and switch netlist
# ----------------------------------------------------------------------------

import dataclasses
import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from wurgate import budget  # noqa: E402
from wurgate.budget import BudgetError, Device, Wire  # noqa: E402

SWITCH = ROOT / "spice" / "wurgate_switch.sp"
CASES = ROOT / "tests" / "cases"

# operating point of one W 4000 L 0.5 nf 40 device at ff, 85 C, 8.6 V
OFF_POINT = {"drain": 4.4605647839e-06, "gidl": 4.40302e-06, "impact": 4.40899e-08,
             "channel": 1.34262e-08, "body_drain": -3.33131e-11}

# header lines of a sign-off run at ss_hot, after its title
SIGNOFF_HEADER = """.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include ROOT/continuous/parameters_fet_ss.spice
.include ROOT/continuous/parameters_res_high.spice
.include ROOT/continuous/parameters_cap_high.spice
.include ROOT/continuous/models_global.spice
.include ROOT/continuous/models_fet.spice
.include ROOT/continuous/models_bjt.spice
.include ROOT/continuous/models_diodes.spice
.include ROOT/continuous/models_resistors.spice
.include ROOT/continuous/models_capacitors.spice
.include ROOT/corners/ss.spice
.include ROOT/corners/ss/specialized_cells.spice
.include ROOT/rescap/res_high__cap_high.spice
.include ROOT/rescap/res_high__cap_high__lin.spice
.option seed=1
.temp 85
"""

SIGNOFF_SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
setcs sourcepath = ( $sourcepath '/work/main' )
"""


def device(name="xma", width=4000.0, length=0.6):
    return Device(name, width, length, 1.0, 40,
                  {"ad": 580.0, "as": 609.0, "pd": 4011.6, "ps": 4212.18})


# ============================================================================
# Split and wiring arithmetic
# ============================================================================

def test_split_known_numbers():
    parts = budget.split(room=10.0, room_intrinsic=8.0, hot=12.0,
                         wiring_room=1.0, wiring_hot=1.25)
    assert parts == {"channel": 8.0, "extension": 2.0, "wiring": 1.0, "temperature": 2.25}
    assert sum(parts.values()) == pytest.approx(12.0 + 1.25)


def test_split_temperature_sign():
    parts = budget.split(room=10.0, room_intrinsic=8.0, hot=9.0, wiring_room=1.0, wiring_hot=1.0)
    assert parts["temperature"] == pytest.approx(-1.0)


def test_sheet_resistance_from_kit_text():
    text = (".param sw_other_rs = {9.0}\n"
            ".param sw_sky130_fd_pr__res_generic_m4_rs = {0.046+corner_factor*0.007}"
            " + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.05,1)\n")
    assert budget.sheet_resistance("sky130_fd_pr__res_generic_m4", "high", text) == \
        pytest.approx(0.053)
    with pytest.raises(BudgetError, match="no sheet resistance"):
        budget.sheet_resistance("sky130_fd_pr__res_generic_m3", "high", text)


def test_evaluate_rejects_unknown_names():
    assert budget.evaluate("0.5-corner_factor*-0.25", {"corner_factor": 2}) == pytest.approx(1.0)
    with pytest.raises(BudgetError):
        budget.evaluate("0.046+mismatch*0.1", {"corner_factor": 1})


def test_temperature_coefficients_from_kit_text():
    text = (".param   tc1sky130_fd_pr__res_generic_m4=   3.424e-3\n"
            ".param   tc2sky130_fd_pr__res_generic_m4=  -7.739e-7\n")
    assert budget.temperature_coefficients("sky130_fd_pr__res_generic_m4", text) == \
        pytest.approx((3.424e-3, -7.739e-7))
    with pytest.raises(BudgetError, match="tc1"):
        budget.temperature_coefficients("sky130_fd_pr__res_generic_m5", text)


def test_wire_resistance():
    wire = Wire("rin", "m4", width=40.0, length=200.0)
    assert budget.wire_resistance(wire, 0.05, (3e-3, -1e-6), 27.0) == pytest.approx(0.25)
    hot = 0.25 * (1 + 3e-3 * 58 - 1e-6 * 58 ** 2)
    assert budget.wire_resistance(wire, 0.05, (3e-3, -1e-6), 85.0) == pytest.approx(hot)


# ============================================================================
# Simulator output
# ============================================================================

def test_printed_reads_values():
    output = "r0 = 4.5410802101e+00\ngidl0 = 2.2516455572e-06\n"
    assert budget.printed(output, ["r0", "gidl0"]) == {"r0": 4.5410802101, "gidl0": 2.2516455572e-06}


@pytest.mark.parametrize("output", ["gidl0 = 2.25e-06x\n", "gidl0 = nan\n", "gidl0 = \n",
                                    "gidl0 = 2.25e-06 extra\n", "other = 1\n", ""])
def test_printed_garbled_or_missing_fails(output):
    with pytest.raises(BudgetError, match="gidl0"):
        budget.printed(output, ["gidl0"])


def test_amperes_picks_unit():
    assert budget.amperes(2.2516e-06) == "  2.252 uA"
    assert budget.amperes(2.898e-09) == "  2.898 nA"
    assert budget.amperes(1.614e-11) == " 16.140 pA"
    assert budget.amperes(-2.0e-6) == " -2.000 uA"


def test_model_parameters_in_order():
    output = ("      model        xr0:phv_model.6\n       rdsw                788.47\n"
              "        rsh               1492.61\n"
              "      model        xr1:phv_model.7\n       rdsw                     0\n"
              "        rsh                     0\n")
    models = budget.model_parameters(output, ("rdsw", "rsh"))
    assert models == [{"model": "xr0:phv_model.6", "rdsw": 788.47, "rsh": 1492.61},
                      {"model": "xr1:phv_model.7", "rdsw": 0.0, "rsh": 0.0}]
    with pytest.raises(BudgetError, match="no rsh"):
        budget.model_parameters(output.replace("rsh  ", "rdw  "), ("rdsw", "rsh"))
    with pytest.raises(BudgetError, match="rdsw = 7x"):
        budget.model_parameters(output.replace("788.47", "7x"), ("rdsw", "rsh"))


def test_series_terms_must_all_be_zero():
    keys = budget.SERIES_TERMS + budget.BINNED_TERMS
    zeroed = {"model": "xr0:phv_model.6", **{key: 0.0 for key in keys}}
    budget.check_series_terms([zeroed])
    for key in ("rsh", "lrdsw"):
        with pytest.raises(BudgetError, match=key):
            budget.check_series_terms([zeroed, {**zeroed, key: 1e-9}])


def test_kit_header_matches_signoff(monkeypatch, tmp_path):
    combined = tmp_path / "sky130A" / "libs.tech" / "combined"
    combined.mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert budget.kit_header("ss", 85.0, "high") == SIGNOFF_HEADER.replace("ROOT", str(combined))
    own = [line for line in SIGNOFF_SPICEINIT.splitlines() if not line.startswith("setcs sourcepath")]
    assert budget.SPICEINIT.splitlines() == own


def test_leakage_deck_reads_device_vectors():
    deck = budget.leakage_deck([device("xma"), device("xmb")])
    for index in (0, 1):
        assert f"XL{index} d{index} g s b sky130_fd_pr__pfet_g5v0d10v5 W=4000 L=0.6 nf=40 " \
               f"ad=580 as=609 pd=4011.6 ps=4212.18" in deck
        for vector in ("igidl", "ibd", "isub", "id"):
            assert f"@m.xl{index}.msky130_fd_pr__pfet_g5v0d10v5[{vector}]" in deck
    assert "VG g 0 8.6" in deck and "VS s 0 8.6" in deck and "VD1 d1 0 0" in deck


# ============================================================================
# Leakage parts
# ============================================================================

def test_leakage_parts_known_answer():
    parts = budget.leakage_parts(OFF_POINT)
    assert parts["gidl"] == pytest.approx(4.40302e-06)
    assert parts["impact"] == pytest.approx(4.40899e-08)
    assert parts["junction"] == pytest.approx(3.33131e-11)
    assert parts["subthreshold"] == pytest.approx(1.34262e-08)
    assert sum(parts[key] for key in budget.LEAK_PARTS) == pytest.approx(parts["drain"], rel=1e-5)


@pytest.mark.parametrize("key, value", [("body_drain", 3.33131e-11), ("gidl", -4.40302e-06),
                                        ("channel", -1.34262e-08), ("drain", -4.4605647839e-06)])
def test_leakage_parts_swapped_sign_fails(key, value):
    with pytest.raises(BudgetError, match="negative"):
        budget.leakage_parts({**OFF_POINT, key: value})


@pytest.mark.parametrize("key, scale", [("gidl", 2.0), ("gidl", 0.5), ("gidl", 0.0), ("drain", 2.0)])
def test_leakage_parts_must_add_up(key, scale):
    with pytest.raises(BudgetError, match="add up"):
        budget.leakage_parts({**OFF_POINT, key: OFF_POINT[key] * scale})


def test_worst_leakage_either_order():
    low = (device("xma"), {"drain": 1.0e-6})
    high = (device("xmb"), {"drain": 2.0e-6})
    assert budget.worst_leakage([low, high])[0].name == "xmb"
    assert budget.worst_leakage([high, low])[0].name == "xmb"
    with pytest.raises(BudgetError):
        budget.worst_leakage([])


# ============================================================================
# Switch netlist
# ============================================================================

def test_reads_project_switch():
    switch = budget.read_switch(SWITCH)
    assert [item.name for item in switch.devices] == ["xma", "xmb"]
    for item in switch.devices:
        assert (item.width, item.length, item.fingers, item.multiplier) == (4400, 0.6, 40, 1)
        assert item.junctions == {"ad": 638, "as": 669.9, "pd": 4411.6, "ps": 4632.18}
    assert [(wire.name, wire.width, wire.length) for wire in switch.wires] == [
        ("rin", 40, 213), ("rs", 40, 85), ("rsb", 40, 85), ("rout", 40, 213)]
    assert all(wire.model == "sky130_fd_pr__res_generic_m4" for wire in switch.wires)


def test_missing_switch_fails(tmp_path, capsys):
    with pytest.raises(BudgetError, match="not found"):
        budget.read_switch(tmp_path / "none.sp")
    assert budget.main(["--switch", str(tmp_path / "none.sp")]) == 1
    assert "not found" in capsys.readouterr().err


def test_parallel_strap_fails():
    with pytest.raises(BudgetError, match="branches"):
        budget.read_switch(CASES / "switch_parallel.sp")


def test_wrong_kit_device_fails(tmp_path):
    path = tmp_path / "switch.sp"
    path.write_text(SWITCH.read_text().replace("sky130_fd_pr__pfet", "nokit_pfet"))
    with pytest.raises(BudgetError, match="series path"):
        budget.read_switch(path)


def test_missing_cell_fails(tmp_path):
    path = tmp_path / "switch.sp"
    path.write_text(SWITCH.read_text().replace("wurgate_switch", "other_switch"))
    with pytest.raises(BudgetError, match="no subcircuit"):
        budget.read_switch(path)


@pytest.mark.parametrize("old, new, message", [(" ad=638", "", "no AD"),
                                               ("ps=4632.18", "ps=4632.1x", "cannot read PS"),
                                               ("nf=40", "nf=40.5", "whole number")])
def test_garbled_device_fails(tmp_path, old, new, message):
    path = tmp_path / "switch.sp"
    path.write_text(SWITCH.read_text().replace(old, new, 1))
    with pytest.raises(BudgetError, match=message):
        budget.read_switch(path)


# ============================================================================
# Simulated budget
# ============================================================================

def test_simulated_budget(tmp_path, capsys):
    assert budget.main(["--json", "--switch", str(SWITCH)]) == 0
    full = json.loads(capsys.readouterr().out)
    parts = {row["component"]: row["ohm"] for row in full["rows"]}
    assert list(parts) == ["channel", "extension", "wiring", "temperature"]
    assert sum(parts.values()) == pytest.approx(full["total_ohm"])
    assert full["total_ohm"] == pytest.approx(full["check_ohm"], rel=0.05)
    assert 0 < parts["extension"] < 0.2 * parts["channel"]
    assert parts["temperature"] > 0

    # GIDL of the kit's L 0.6 bin, about 0.56 nA per um at 8.6 V
    leak = full["leakage"]
    assert leak["length_um"] == 0.6
    assert leak["gidl_a"] / leak["width_um"] == pytest.approx(0.563e-9, rel=0.05)
    assert leak["gidl_a"] > 0.95 * leak["drain_a"]
    assert 0 < leak["junction_a"] < 1e-9
    assert leak["subthreshold_a"] > 0 and leak["impact_a"] > 0
    assert sum(leak[f"{key}_a"] for key in budget.LEAK_PARTS) == \
        pytest.approx(leak["drain_a"], rel=0.02)

    # half the width doubles the devices and halves the leakage
    width = budget.read_switch(SWITCH).devices[0].width
    half = tmp_path / "half.sp"
    half.write_text(SWITCH.read_text().replace(f"W={width:g}", f"W={width / 2:g}"))
    narrow = budget.budget(half, tmp_path)
    narrow_parts = {row["component"]: row["ohm"] for row in narrow["rows"]}
    devices = parts["channel"] + parts["extension"]
    assert narrow_parts["channel"] + narrow_parts["extension"] == pytest.approx(2 * devices, rel=0.02)
    assert narrow_parts["wiring"] == pytest.approx(parts["wiring"])
    assert narrow["leakage"]["gidl_a"] == pytest.approx(leak["gidl_a"] / 2, rel=0.02)


def test_simulated_leakage_picks_wider_device(tmp_path):
    narrow, wide = device("xma", 2000.0), device("xmb", 4000.0)
    for order in ([narrow, wide], [wide, narrow]):
        blocking, parts = budget.leakage(order, tmp_path)
        assert blocking.name == "xmb"
        assert parts["gidl"] == pytest.approx(4000 * 0.563e-9, rel=0.05)


def test_simulated_length_bin(tmp_path):
    _, short = budget.leakage([device(length=0.5)], tmp_path)
    _, chosen = budget.leakage([device(length=0.6)], tmp_path)
    assert short["gidl"] / chosen["gidl"] == pytest.approx(1.96, rel=0.05)


def test_simulated_multiplier_scales(tmp_path):
    single = device()
    double = dataclasses.replace(single, multiplier=2.0)
    _, one = budget.leakage([single], tmp_path)
    _, two = budget.leakage([double], tmp_path)
    assert two["gidl"] == pytest.approx(2 * one["gidl"])
    header = budget.kit_header("ss", 27.0, "high")
    resistance = budget.device_resistances([single, double], header, tmp_path)
    assert resistance[1] == pytest.approx(resistance[0] / 2)


def test_unknown_device_vector_fails(tmp_path, monkeypatch):
    monkeypatch.setitem(budget.LEAK_VECTORS, "gidl", "igidlx")
    with pytest.raises(BudgetError, match="ngspice failed"):
        budget.leakage([device()], tmp_path)
