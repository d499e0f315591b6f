# ----------------------------------------------------------------------------
# test_plots.py  readers behind the datasheet figures
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from wurgate import plots  # noqa: E402


def write_log(folder, skip=None):
    lines = ["Doing analysis at TEMP = 85"]
    for step in range(len(plots.LEVELS)):
        if step == skip:
            continue
        lines.append(f"ron_fwd_step{step} = {5 + step}")
        lines.append(f"ron_rev_step{step} = {20 - step}")
    path = folder / "run.log"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_steps_in_order(tmp_path):
    forward, reverse = plots.ron_steps(write_log(tmp_path))
    assert forward[0] == 5 and forward[-1] == 5 + len(plots.LEVELS) - 1
    assert reverse[0] == 20 and reverse[-1] == 20 - len(plots.LEVELS) + 1


def test_missing_step_fails(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.ron_steps(write_log(tmp_path, skip=3))


def test_missing_raw_fails(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.pulse_waves(tmp_path / "pulse.raw")
