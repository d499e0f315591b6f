# ----------------------------------------------------------------------------
# test_budget.py  on-resistance split, kit parsing and switch netlist
# ----------------------------------------------------------------------------

import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from wurgate import budget  # noqa: E402
from wurgate.budget import BudgetError, Wire  # noqa: E402

SWITCH = ROOT / "spice" / "wurgate_switch.sp"
CASES = ROOT / "tests" / "cases"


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
# Switch netlist
# ============================================================================

def test_reads_project_switch():
    switch = budget.read_switch(SWITCH)
    assert [device.name for device in switch.devices] == ["xma", "xmb"]
    assert all(device.width == 4000 and device.length == 0.5 for device in switch.devices)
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


# ============================================================================
# Simulated budget
# ============================================================================

def test_simulated_budget_scales_with_width(tmp_path, capsys):
    assert budget.main(["--json", "--switch", str(SWITCH)]) == 0
    full = json.loads(capsys.readouterr().out)
    parts = {row["component"]: row["ohm"] for row in full["rows"]}
    assert list(parts) == ["channel", "extension", "wiring", "temperature"]
    assert sum(parts.values()) == pytest.approx(full["total_ohm"])
    assert full["total_ohm"] == pytest.approx(full["check_ohm"], rel=0.05)
    assert 0 < parts["extension"] < parts["channel"]
    assert parts["temperature"] > 0
    leak = full["leakage"]
    assert leak["gidl_a"] > 0 and leak["junction_a"] > 0
    assert leak["gidl_a"] + leak["junction_a"] + leak["subthreshold_a"] == \
        pytest.approx(leak["drain_a"], rel=0.02)

    # half the width doubles the devices and halves the leakage
    half = tmp_path / "half.sp"
    half.write_text(SWITCH.read_text().replace("W=4000", "W=2000"))
    narrow = budget.budget(half, tmp_path)
    narrow_parts = {row["component"]: row["ohm"] for row in narrow["rows"]}
    devices = parts["channel"] + parts["extension"]
    assert narrow_parts["channel"] + narrow_parts["extension"] == pytest.approx(2 * devices, rel=0.01)
    assert narrow_parts["wiring"] == pytest.approx(parts["wiring"])
    assert narrow["leakage"]["drain_a"] == pytest.approx(leak["drain_a"] / 2, rel=0.01)
