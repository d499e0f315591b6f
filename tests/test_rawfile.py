# ----------------------------------------------------------------------------
# test_rawfile.py  ngspice raw reader against known files
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from wurgate.rawfile import RawError, read_raw, transient_plots  # noqa: E402


def raw_header(names, points, mode, plotname="Transient Analysis"):
    lines = ["Title: * test deck", "Date: today", f"Plotname: {plotname}", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    for index, name in enumerate(names):
        kind = "time" if index == 0 else "voltage"
        lines.append(f"\t{index}\t{name}\t{kind}")
    lines.append("Binary:" if mode == "binary" else "Values:")
    return ("\n".join(lines) + "\n").encode()


def raw_bytes(names, data, mode="binary", plotname="Transient Analysis"):
    data = np.asarray(data, dtype=float)
    blob = raw_header(names, len(data), mode, plotname)
    if mode == "binary":
        return blob + data.astype("<f8").tobytes()
    text = []
    for point, row in enumerate(data):
        text.append(f" {point}\t{row[0]:.15e}")
        text += [f"\t{value:.15e}" for value in row[1:]]
    return blob + ("\n".join(text) + "\n").encode()


def write_raw(path, names, data, mode="binary"):
    Path(path).write_bytes(raw_bytes(names, data, mode))
    return path


NAMES = ["time", "v(a)", "v(xtop.b)", "i(vin)"]
DATA = [[0.0, 1.0, -2.0, 1e-3],
        [1e-6, 1.5, -2.5, 2e-3],
        [2e-6, 3.25, 0.125, 3e-3]]


# ============================================================================
# Known files
# ============================================================================

@pytest.mark.parametrize("mode", ["binary", "ascii"])
def test_reads_names_and_values(tmp_path, mode):
    plot = read_raw(write_raw(tmp_path / "a.raw", NAMES, DATA, mode))[0]
    assert plot.is_transient
    assert plot.names == NAMES
    assert np.allclose(plot.time, [0.0, 1e-6, 2e-6])
    assert np.allclose(plot.voltage("a"), [1.0, 1.5, 3.25])
    assert np.allclose(plot.voltage("XTOP.B"), [-2.0, -2.5, 0.125])
    assert np.allclose(plot.voltage("0"), 0.0)
    with pytest.raises(RawError, match="xtop.c"):
        plot.voltage("xtop.c")


def test_picks_transient_among_plots(tmp_path):
    path = tmp_path / "two.raw"
    operating = raw_bytes(["v(a)", "v(b)"], [[7.0, 8.0]], plotname="Operating Point")
    path.write_bytes(operating + raw_bytes(NAMES, DATA, "ascii"))
    plots = read_raw(path)
    assert [plot.name for plot in plots] == ["Operating Point", "Transient Analysis"]
    transient = transient_plots(path)
    assert len(transient) == 1
    assert np.allclose(transient[0].voltage("a"), [1.0, 1.5, 3.25])


# ============================================================================
# Bad files
# ============================================================================

def test_missing_file(tmp_path):
    with pytest.raises(RawError, match="cannot read"):
        read_raw(tmp_path / "none.raw")


def test_not_a_raw_file(tmp_path):
    path = tmp_path / "text.raw"
    path.write_text("hello\n")
    with pytest.raises(RawError, match="Title"):
        read_raw(path)


def test_short_binary(tmp_path):
    path = tmp_path / "short.raw"
    path.write_bytes(raw_bytes(NAMES, DATA)[:-8])
    with pytest.raises(RawError, match="short"):
        read_raw(path)


def test_bad_point_count(tmp_path):
    path = tmp_path / "count.raw"
    path.write_bytes(raw_bytes(NAMES, DATA).replace(b"No. Points: 3", b"No. Points: x"))
    with pytest.raises(RawError, match="no. points"):
        read_raw(path)


def test_bad_ascii_number(tmp_path):
    path = tmp_path / "number.raw"
    blob = raw_bytes(NAMES, DATA, "ascii").replace(b"3.250000000000000e+00", b"3.25.0")
    path.write_bytes(blob)
    with pytest.raises(RawError, match="bad number"):
        read_raw(path)


def test_variable_count_mismatch(tmp_path):
    path = tmp_path / "vars.raw"
    path.write_bytes(raw_bytes(NAMES, DATA).replace(b"No. Variables: 4", b"No. Variables: 5"))
    with pytest.raises(RawError):
        read_raw(path)


def test_nan_fails(tmp_path):
    data = [row[:] for row in DATA]
    data[1][2] = float("nan")
    with pytest.raises(RawError, match="NaN"):
        transient_plots(write_raw(tmp_path / "nan.raw", NAMES, data))


def test_no_time_points(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_bytes(raw_header(NAMES, 0, "binary"))
    with pytest.raises(RawError, match="no time points"):
        transient_plots(path)


def test_no_transient(tmp_path):
    path = tmp_path / "op.raw"
    path.write_bytes(raw_bytes(["v(a)", "v(b)"], [[7.0, 8.0]], plotname="Operating Point"))
    with pytest.raises(RawError, match="no transient"):
        transient_plots(path)
