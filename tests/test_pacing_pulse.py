# ----------------------------------------------------------------------------
# test_pacing_pulse.py  pacing bench measures on a resistive stand-in
# ----------------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).resolve().parents[1] / "benches" / "pacing_pulse.sp"
FIGURE = re.compile(r"^(\w+) = (\S+)$")

# 10 ohm switch, 100 kohm diversion, 3 kohm supply load and a 20 uA kick
# on OUT from 104.0 to 104.5 us
STAND_IN = """.subckt wurgate IN OUT CTRL EN CLK VCC GND
Rswitch  IN   OUT  10
Rdivert  IN   GND  100k
Rsupply  VCC  GND  3k
Ikick    GND  OUT  pwl(0 0  104.0u 0  104.01u 20u  104.49u 20u  104.5u 0)
.ends wurgate
"""


def run(tmp_path, stand_in):
    assert shutil.which("ngspice"), "ngspice is not installed"
    text = DECK.read_text()
    assert ".include spice/wurgate.sp" in text
    (tmp_path / "stand_in.sp").write_text(".param vdd=3.0\n" + stand_in)
    (tmp_path / "run.sp").write_text(text.replace(".include spice/wurgate.sp", ".include stand_in.sp"))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures, result.stdout + result.stderr


# ============================================================================
# Known answers
# ============================================================================

def test_known_answers(tmp_path):
    figures, _ = run(tmp_path, STAND_IN)

    # 3 mA trapezoid, 1 us edges, 3 to 103 us, shared by 1 Mohm, 100 kohm, 1010 ohm
    source_nc = 3e-3 * 99e-6 * 1e9
    load = 1 / 1e6 + 1 / 100e3 + 1 / 1010
    assert figures["generator_nc"] == pytest.approx(source_nc * (load - 1e-6) / load, rel=1e-3)
    assert figures["delivered_nc"] == pytest.approx(source_nc / 1010 / load, rel=1e-3)
    assert figures["diverted_nc"] == pytest.approx(source_nc / 100e3 / load, rel=1e-2)

    # 1 mA from CTRL crossing 1 V (1.0017 us) to 107 us
    assert figures["battery_plateau_ua"] == pytest.approx(1000, rel=1e-3)
    assert figures["battery_nc"] == pytest.approx(1e-3 * (107e-6 - 1.0017e-6) * 1e9, rel=1e-3)

    # 99% of the ramp at 3.99 us, kick ends at 104.5 us
    assert figures["settle_us"] == pytest.approx(2.988, abs=0.01)
    assert figures["off_us"] == pytest.approx(0.492, abs=0.01)
    assert figures["off_peak_ua"] == pytest.approx(20, rel=0.05)


def test_quiet_turn_off_reads_zero(tmp_path):
    figures, _ = run(tmp_path, STAND_IN.replace("20u  104.49u 20u", "5u  104.49u 5u"))
    assert figures["off_us"] == 0
    assert figures["off_peak_ua"] == pytest.approx(5, rel=0.05)


# ============================================================================
# Broken inputs
# ============================================================================

def test_dead_output_leaves_no_settle(tmp_path):
    figures, log = run(tmp_path, STAND_IN.replace("Rswitch  IN   OUT  10", "Vshort   OUT  GND  0"))
    assert "settle_us" not in figures
    assert "t_settled" in log and "failed" in log.lower()


def test_kick_to_the_end_leaves_no_turn_off(tmp_path):
    figures, log = run(tmp_path, STAND_IN.replace("104.49u 20u  104.5u 0", "200u 20u"))
    assert "off_us" not in figures
    assert "still over 10 uA" in log


def test_missing_stand_in_fails(tmp_path):
    figures, _ = run(tmp_path, "")
    assert "delivered_nc" not in figures
