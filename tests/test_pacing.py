# ----------------------------------------------------------------------------
# test_pacing.py  pacing-train charges and the transistor-run reader
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from test_model import synthetic  # noqa: E402
from wurgate import model as m, pacing  # noqa: E402

CURRENT = pacing.Train("test", "current", 3e-3, 100e-6, 100.0, 2)


def test_current_phase_loses_the_diverted_current():
    model = synthetic()
    one = pacing.pulse(model, CURRENT, vcc=2.0)
    assert one["generator"] == pytest.approx(300e-9)
    assert one["vin"] == pytest.approx(3.0)
    lost = model.divert(3.0, 2.0) * 100e-6
    assert one["delivered"] == pytest.approx(300e-9 - lost + one["injected"]
                                             - (one["diverted_stimulus"] - lost))
    assert one["delivered"] < one["generator"]


def test_battery_scales_with_rate():
    model = synthetic(idle=5e-9)
    slow = pacing.train_figures(model, CURRENT, vcc=2.0)
    fast = pacing.train_figures(model, pacing.Train("test", "current", 3e-3, 100e-6, 200.0, 2), vcc=2.0)
    assert fast["battery_ua"]["pump"] == pytest.approx(2 * slow["battery_ua"]["pump"])
    assert fast["battery_ua"]["idle"] < slow["battery_ua"]["idle"]


def test_voltage_phase_divides_by_the_loop():
    model = synthetic()
    train = pacing.Train("test", "voltage", 5.0, 0.5e-3, 1.0, 1)
    one = pacing.pulse(model, train, vcc=2.0)
    expected = 5.0 * 1e3 / (m.SOURCE + one["ron"] + 1e3)
    assert one["vin"] == pytest.approx(expected, rel=1e-3)


def test_switches_closed_past_the_period_fail():
    with pytest.raises(m.ModelError):
        pacing.train_figures(synthetic(), pacing.Train("test", "current", 3e-3, 5e-3, 150.0, 2))


def test_unknown_mode_fails():
    with pytest.raises(m.ModelError):
        pacing.pulse(synthetic(), pacing.Train("test", "power", 1.0, 1e-4, 100.0, 1))


def write_log(folder, lines):
    path = folder / "run.log"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_check_reads_figures(tmp_path):
    values = pacing.read_check(write_log(tmp_path, [
        "delivered_nc = 294.102", "generator_nc = 296.704", "battery_nc = 17.7514",
        "battery_plateau_ua = 161.779", "off_us = 0.3743"]))
    assert values["delivered_nc"] == 294.102 and values["battery_nc"] == 17.7514


def test_check_fails_on_missing_or_garbled(tmp_path):
    with pytest.raises(m.ModelError):
        pacing.read_check(tmp_path / "none.log")
    with pytest.raises(m.ModelError):
        pacing.read_check(write_log(tmp_path, ["delivered_nc = 294.1", "generator_nc = 296.7"]))
    with pytest.raises(m.ModelError):
        pacing.read_check(write_log(tmp_path, [
            "delivered_nc = 294.1nC", "generator_nc = 296.7", "battery_nc = 17.8",
            "battery_plateau_ua = 161.8"]))


def test_check_compares_in_order(tmp_path):
    model = synthetic()
    values = {"delivered_nc": 100.0, "generator_nc": 200.0, "battery_nc": 10.0,
              "battery_plateau_ua": 50.0}
    rows = pacing.check_pulse(model, values, vcc=2.0)
    assert [row[0] for row in rows] == ["generator", "delivered", "battery", "plateau"]
    assert rows[0][1] == pytest.approx(297.0) and rows[0][2] == 200.0
