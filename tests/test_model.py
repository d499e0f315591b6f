# ----------------------------------------------------------------------------
# test_model.py  model equations, fits and readers
# ----------------------------------------------------------------------------

import json
import math
import sys
from dataclasses import asdict
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from wurgate import model as m  # noqa: E402


def synthetic(**changes):
    """A model with round numbers, so each figure has a hand answer."""
    switch = m.Switch(temp=27.0, channel=5.0, vt=1.0, series=2.0, wiring=0.7,
                      channel_exponent=1.5, vt_slope=-2e-3, series_slope=1e-3)
    stack = m.Stack(temp=27.0, v_ref=3.3, slope=0.4, v_ref_slope=-7e-3, copy_ratio=0.1,
                    vcc_ratio=0.2, vneg_ratio=0.4, c_gs=30e-12)
    driver = m.Driver(vcc=[2.0, 4.2], hold_current=[10e-6, 20e-6], slew_current=[200e-6, 400e-6],
                      vneg_current=[20e-6, 60e-6], floor=1e4, start=-1.0)
    tie = m.Tie(hold_r=1.5e6, lock_low=4e-6, lock_high=10e-6)
    pump = m.Pump(vcc=[2.0, 4.2], drop=[0.0, 0.0], r_out=0.0,
                  start={"25": [0.1e-6, 0.05e-6], "50": [0.2e-6, 0.1e-6],
                         "75": [0.3e-6, 0.15e-6], "90": [0.4e-6, 0.2e-6]},
                  c_load=40e-12, idle_icc=[50e-6, 150e-6], icc_ratio=1.0)
    charge = m.Charge(vsg=[0.0, 5.0], gate=[0.0, 50e-12], out_close=[0.0, -20e-12],
                      out_open=[0.0, 18e-12])
    open_node = m.OpenNode(c_s=14e-12, leak=7e-6)
    slew = m.Slew(vcc=[2.0, 4.2], vsg=[0.5, 1.0, 1.5, 2.0],
                  time=[[0.1e-6, 0.2e-6, 0.3e-6, 0.4e-6], [0.05e-6, 0.1e-6, 0.15e-6, 0.2e-6]])
    window = m.Window(vcc=[2.0, 4.2], length=[1.2e-6, 1.1e-6])
    parts = dict(corner="tt", process="tt", temp=27.0, vdd=2.0, switch=switch, stack=stack,
                 driver=driver, tie=tie, pump=pump, charge=charge, open_node=open_node, slew=slew,
                 window=window)
    parts.update(changes)
    return m.Model(**parts)


# ============================================================================
# Equations
# ============================================================================

def test_channel_law_known_answer():
    model = synthetic()
    assert model.switch.ron(3.5, 27.0) == pytest.approx(5.0 / 2.5 + 2.0)


def test_channel_rises_when_hot():
    model = synthetic()
    assert model.switch.ron(3.5, 85.0) > model.switch.ron(3.5, 27.0)


def test_clamp_balances_hold_current():
    model = synthetic()
    clamp = model.clamp_voltage(2.0)
    taken = model.stack.current(clamp, 27.0) + clamp / model.tie.hold_r
    assert taken == pytest.approx(10e-6, rel=1e-6)
    assert 3.0 < clamp < 3.3


def test_clamp_figures_known_answer():
    # With no tie current the stack takes the whole hold current, 10 uA at
    # 2.0 V and 20 uA at 4.2 V, so the clamp is Vref and Vref + slope log 2.
    model = synthetic(tie=m.Tie(hold_r=1e15, lock_low=4e-6, lock_high=10e-6))
    figures = m.clamp_figures(model.stack, model.tie, model.driver, 2.0, 27.0)
    assert figures["model_vclamp_v"] == pytest.approx(3.3, abs=1e-6)
    assert figures["model_vclamp_max_v"] == pytest.approx(3.3 + 0.4 * math.log10(2.0), abs=1e-6)
    assert model.figures()["model_vclamp_v"] == pytest.approx(3.3, abs=1e-6)


def test_vneg_limits_low_vin():
    model = synthetic()
    # S 0.1 V, VNEG -2.0 V: reach 2.1 V, floor 1e4 * 2.1 / 1.5e6
    assert model.vsg(0.1, 2.0) == pytest.approx(2.1 - 1e4 * 2.1 / 1.5e6)
    assert model.vsg(9.0, 2.0) == pytest.approx(model.clamp_voltage(2.0))


def test_ron_falls_with_vin_where_vneg_limits():
    model = synthetic()
    assert model.ron(0.1, 2.0) > model.ron(0.5, 2.0) > model.ron(1.0, 2.0)


def test_ron_iterates_to_midpoint():
    model = synthetic()
    ron = model.ron(0.1, 2.0)
    s = 0.1 + m.TEST_CURRENT * ron / 2
    assert ron == pytest.approx(model.switch.ron(model.vsg(s, 2.0), 27.0), rel=1e-5)


def test_close_after_high_pulse_adds_half_of_s():
    model = synthetic()
    fresh = model.close_charge(0.1, 2.0)
    after = model.close_charge(0.1, 2.0, s_before=8.1)
    # S follows G down by vt * 30/14 before the channels conduct
    assert after - fresh == pytest.approx(0.5 * 14e-12 * (8.0 - 1.0 * 30 / 14))
    assert model.close_charge(0.1, 2.0, s_before=0.05) == pytest.approx(fresh)
    assert model.close_charge(0.1, 2.0, s_before=1.5) == pytest.approx(fresh)


def test_s_decays_by_leakage():
    model = synthetic()
    assert model.s_after(9.0, 0.1, 1e-6) == pytest.approx(9.0 - 7e-6 * 1e-6 / 14e-12)
    assert model.s_after(9.0, 0.1, 1.0) == pytest.approx(0.1)


def test_wake_adds_pump_start_and_slew():
    model = synthetic()
    # start at VNEG -1.0 V of 2.0 V: half way, 0.2 us; slew to the VSG of
    # twice the final resistance, on the 0.2 us/V line of the table
    final = model.ron(0.1, 2.0)
    target = 1.0 + 5.0 / (2 * final - 2.0)
    assert model.wake(0.1, 2.0) == pytest.approx(0.2e-6 + 0.2e-6 * target, rel=1e-4)


def test_slew_extends_past_table():
    model = synthetic()
    assert model.slew.delay(3.0, 2.0) == pytest.approx(0.6e-6)
    assert model.slew.delay(1.0, 4.2) == pytest.approx(0.1e-6)


def test_noise_is_4ktr():
    model = synthetic()
    ron = model.ron(1.0, 2.0, current=0.0)
    expected = math.sqrt(4 * m.BOLTZMANN * 300.15 * ron * 1e3 / (ron + 1e3))
    assert model.noise_density(1.0, 2.0) == pytest.approx(expected)


def test_thermal_density_known_answer():
    # 1 kohm at 300 K
    assert m.thermal_density(1e3, 26.85) == pytest.approx(4.070e-9, rel=2e-3)
    assert m.thermal_density(4e3, 26.85) == pytest.approx(2 * m.thermal_density(1e3, 26.85))


@pytest.mark.parametrize("resistance, temp", [(0.0, 27.0), (-5.0, 27.0), (math.nan, 27.0),
                                              (1e3, -300.0), (1e3, math.nan)])
def test_thermal_density_fails_on_bad_input(resistance, temp):
    with pytest.raises(m.ModelError):
        m.thermal_density(resistance, temp)


# ============================================================================
# Comparison
# ============================================================================

def test_error_picks_worst_in_either_order():
    model = synthetic()
    low, high = model.ron(0.1, 2.0), model.ron(5.0, 2.0)
    pairs = [(0.1, low / 1.08), (5.0, high / 0.97)]
    worst, _ = m.ron_error(model, pairs, 2.0)
    assert worst == pytest.approx(8.0, rel=1e-3)
    worst, _ = m.ron_error(model, list(reversed(pairs)), 2.0)
    assert worst == pytest.approx(8.0, rel=1e-3)


def test_error_catches_factor_of_two():
    model = synthetic()
    worst, _ = m.ron_error(model, [(0.1, 2 * model.ron(0.1, 2.0))], 2.0)
    assert worst == pytest.approx(50.0, rel=1e-6)


def test_error_needs_levels():
    with pytest.raises(m.ModelError):
        m.ron_error(synthetic(), [], 2.0)


# ============================================================================
# Fits
# ============================================================================

def test_channel_fit_recovers_law():
    vsg = np.linspace(1.6, 5.0, 20)
    (channel, vt, series), worst = m.fit_channel(vsg, 5.5 / (vsg - 1.05) + 2.1)
    assert (channel, vt, series) == pytest.approx((5.5, 1.05, 2.1), rel=1e-3)
    assert worst < 1e-4


def test_channel_fit_needs_points():
    with pytest.raises(m.ModelError):
        m.fit_channel([2.0, 3.0], [6.0, 4.0])


# ============================================================================
# Readers
# ============================================================================

def test_echoed_reads_numbers():
    assert m.echoed("x\ndriver_hold_2.0 = 9.3e-06\n", "driver_hold_2.0") == [9.3e-6]
    assert m.echoed("tie_1.0 = 5e-06 2e-06\n", "tie_1.0") == [5e-6, 2e-6]


@pytest.mark.parametrize("text", ["", "c_s = nan\n", "c_s = 1.4e-11pF\n", "c_s =\n"])
def test_echoed_fails_on_missing_or_garbled(text):
    with pytest.raises(m.ModelError):
        m.echoed(text, "c_s")


def test_table_reads_columns(tmp_path):
    path = tmp_path / "switch_dc_0"
    path.write_text(" v-sweep vsg ron\n-5 5 3.4\n-4 4 3.9\n")
    data = m.table(path, ["vsg", "ron"])
    assert list(data["vsg"]) == [5, 4] and list(data["ron"]) == [3.4, 3.9]


def test_table_fails_on_missing_file_column_or_value(tmp_path):
    with pytest.raises(m.ModelError):
        m.table(tmp_path / "none", ["vsg"])
    path = tmp_path / "short"
    path.write_text(" v-sweep vsg\n-5 5\n-4 4\n")
    with pytest.raises(m.ModelError):
        m.table(path, ["ron"])
    path.write_text(" v-sweep vsg\n-5 5\n-4 four\n")
    with pytest.raises(m.ModelError):
        m.table(path, ["vsg"])


NOISE_LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
noise_density_nv = {density}
noise_ron = 4.9
Doing analysis at TEMP = {temp} and TNOM = 27.000000
noise_rez_ohm = {rez}
"""


def test_noise_held_to_rez_of_the_run():
    model = synthetic()
    rez = 1e3 * model.ron(1.0, 2.0, current=0.0) / (1e3 + model.ron(1.0, 2.0, current=0.0))
    reference = m.thermal_density(rez, 27.0) * 1e9
    text = NOISE_LOG.format(density=0.9 * reference, temp="27.000000", rez=rez)
    figures = m.noise_figures(model, text, 1.0, 2.0)
    assert figures["noise_rez_nv"] == pytest.approx(reference)
    assert figures["noise_transistor_nv"] == pytest.approx(0.9 * reference)
    assert figures["noise_power_ratio"] == pytest.approx(0.81)
    assert figures["noise_model_error_pct"] == pytest.approx(0.0, abs=1e-9)

    # a doubled Re(Z) moves the reference by root 2, not 2
    doubled = m.noise_figures(model, NOISE_LOG.format(density=0.9 * reference, temp="27.000000",
                                                      rez=2 * rez), 1.0, 2.0)
    assert doubled["noise_rez_nv"] == pytest.approx(math.sqrt(2) * reference)
    assert doubled["noise_model_error_pct"] == pytest.approx(100 * (1 / math.sqrt(2) - 1))


@pytest.mark.parametrize("text", [
    NOISE_LOG.format(density=0.28, temp="27.000000", rez="nan"),
    NOISE_LOG.format(density=0.28, temp="27.000000", rez="-4.9"),
    NOISE_LOG.format(density="0.28nV", temp="27.000000", rez=4.9),
    NOISE_LOG.format(density=0.28, temp="85.000000", rez=4.9),
    NOISE_LOG.format(density=0.28, temp="hot", rez=4.9),
    NOISE_LOG.format(density=0.28, temp="27.000000", rez=4.9).replace("noise_rez_ohm", "rez"),
    NOISE_LOG.format(density=0.28, temp="27.000000", rez=4.9).replace("Doing analysis", "Analysis"),
])
def test_noise_fails_on_missing_or_garbled_run(text):
    with pytest.raises(m.ModelError):
        m.noise_figures(synthetic(), text, 1.0, 2.0)


def test_pump_needs_two_loads():
    text = "pump_vneg = -1.99\npump_icc = 6e-05\n" + "".join(
        f"pump_start_{share} = 1e-07\n" for share in (25, 50, 75, 90))
    with pytest.raises(m.ModelError):
        m.read_pump({2.0: {0.0: text}, 4.2: {0.0: text}})


def test_pump_output_resistance():
    def log(vneg, icc):
        return f"pump_vneg = {vneg}\npump_icc = {icc}\n" + "".join(
            f"pump_start_{share} = 1e-07\n" for share in (25, 50, 75, 90))
    runs = {2.0: {0.0: log(-1.99, 60e-6), 40e-6: log(-1.97, 100e-6)},
            4.2: {0.0: log(-4.18, 150e-6), 80e-6: log(-4.14, 230e-6)}}
    drops, r_out, idle, ratio, _, supplies = m.read_pump(runs)
    assert r_out == pytest.approx(500.0)
    assert drops == pytest.approx([0.01, 0.02])
    assert ratio == pytest.approx(1.0)
    assert idle == pytest.approx([60e-6, 150e-6])


def test_parameters_round_trip(tmp_path):
    model = synthetic()
    path = tmp_path / "model.json"
    m.save(model, path)
    assert asdict(m.load(path)) == asdict(model)


def test_garbled_parameters_fail(tmp_path):
    path = tmp_path / "model.json"
    path.write_text(json.dumps({"corner": "tt"}))
    with pytest.raises(m.ModelError):
        m.load(path)
    with pytest.raises(m.ModelError):
        m.load(tmp_path / "none.json")


def test_bench_outside_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert m.main(["bench"]) == 1
    assert m.main(["clamp"]) == 1


def test_slew_times_must_rise():
    def log(times):
        return "".join(f"slew_{level} = {time}\n" for level, time in zip(("0.5", "1.0", "1.5", "2.0"), times))
    slew = m.read_slew({2.0: log([1e-7, 2e-7, 3e-7, 4e-7]), 4.2: log([5e-8, 1e-7, 1.5e-7, 2e-7])})
    assert slew.delay(1.5, 2.0) == pytest.approx(3e-7)
    with pytest.raises(m.ModelError):
        m.read_slew({2.0: log([1e-7, 3e-7, 2e-7, 4e-7]), 4.2: log([5e-8, 1e-7, 1.5e-7, 2e-7])})
    with pytest.raises(m.ModelError):
        m.read_slew({2.0: log([1e-7, 2e-7, 3e-7, 4e-7])})


def test_injection_reads_the_run(tmp_path):
    model = synthetic()
    log = tmp_path / "run.log"
    log.write_text("injection_extra_pc = 40.0\ninjection_s_before = 8.1\n")
    estimate, extra, s_before = m.injection(model, log, 2.0)
    assert extra == 40.0 and s_before == 8.1
    assert estimate == pytest.approx(0.5 * 14e-12 * (8.0 - 30 / 14) * 1e12)


def test_injection_fails_on_missing_run(tmp_path):
    with pytest.raises(m.ModelError):
        m.injection(synthetic(), tmp_path / "none.log", 2.0)
    log = tmp_path / "run.log"
    log.write_text("injection_extra_pc = 40.0\n")
    with pytest.raises(m.ModelError):
        m.injection(synthetic(), log, 2.0)
