# ----------------------------------------------------------------------------
# test_stress.py  device stress on known waveforms
# ----------------------------------------------------------------------------

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from test_rawfile import raw_header, write_raw  # noqa: E402
from wurgate import stress  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"


def run(folder, capsys, *options):
    status = stress.main(["--dir", str(folder), *options])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def figures(text):
    values, worst = {}, {}
    for line in text.splitlines():
        if " worst: " in line:
            name, rest = line.split(" worst: ")
            worst[name] = rest
        elif " = " in line:
            name, value = line.split(" = ")
            values[name] = float(value)
    return values, worst


def columns(waves, times):
    names = ["time"] + [f"v({node})" for node in waves]
    rows = [[time] + [waves[node][index] for node in waves] for index, time in enumerate(times)]
    return names, rows


# ============================================================================
# Hierarchical case with a known answer for every figure
# ============================================================================

DECK = """* stress case
.include cells.spice
XTOP A B C D W P VCC top
.end
"""

CELLS = f"""* cells
.subckt stage D G S W
XN D G S 0 {NFET} w=1 l=0.5
XP S G D W {PFET} w=2
+ l=0.5
.ends stage
.subckt top A B C D W P VCC
X1 A B MID W stage
XI D C MID P {NFET} w=1 l=0.5
.ends top
"""

TIMES = [0.0, 1e-6, 2e-6, 3e-6, 4e-6]
WAVES = {
    "a":        [0, 0.5, 0, 0,    0.3],
    "b":        [0, 4.5, 0, 0,    0],
    "c":        [0, 0,   4, 0,    0],
    "d":        [0, 0,   8, 0,    0],
    "w":        [3, 3,   3, -0.4, 9.5],
    "p":        [0, 0,   0, 0.25, 0],
    "vcc":      [3, 3,   3, 3,    3],
    "xtop.mid": [0, 0,   0, 0.1,  0.5],
}

EXPECTED = {
    "vgs_max":           (4.5,  "xtop.x1.xn (g-s) at 1e-06 s"),
    "vgd_max":           (4.5,  "xtop.x1.xp (g-d) at 1e-06 s"),
    "vds_max":           (8.0,  "xtop.xi (d-s) at 2e-06 s"),
    "nwell_min":         (-0.4, "xtop.x1.xp (b) at 3e-06 s"),
    "pwell_forward_max": (0.25, "xtop.xi (b-d) at 3e-06 s"),
    "junction_max":      (9.5,  "xtop.x1.xp (b-0) at 4e-06 s"),
}


def make_case(folder, waves=WAVES, deck=DECK, cells=CELLS, mode="binary"):
    folder.mkdir(exist_ok=True)
    (folder / "run.sp").write_text(deck)
    (folder / "cells.spice").write_text(cells)
    names, rows = columns(waves, TIMES)
    write_raw(folder / "stress.raw", names, rows, mode)
    return folder


@pytest.mark.parametrize("mode", ["binary", "ascii"])
def test_known_answer(tmp_path, capsys, mode):
    status, out, err = run(make_case(tmp_path / "run", mode=mode), capsys)
    assert status == 0, err
    values, worst = figures(out)
    assert list(values) == list(EXPECTED)
    for name, (value, where) in EXPECTED.items():
        assert values[name] == pytest.approx(value, abs=1e-9), name
        assert worst[name] == where, name


def test_deep_nwell_junction(tmp_path, capsys):
    waves = dict(WAVES, vcc=[3, 3, 3, 3, 11.0], p=[0, 0, 0, 0.25, 0.5])
    status, out, err = run(make_case(tmp_path / "run", waves), capsys)
    assert status == 0, err
    values, worst = figures(out)
    assert values["junction_max"] == pytest.approx(10.5)
    assert worst["junction_max"] == "xtop.xi (vcc-b) at 4e-06 s"


def test_deep_nwell_option(tmp_path, capsys):
    waves = dict(WAVES, vdnw=[0, 0, 12.0, 0, 0])
    status, out, err = run(make_case(tmp_path / "run", waves), capsys, "--deep-nwell", "VDNW")
    assert status == 0, err
    values, worst = figures(out)
    assert values["junction_max"] == pytest.approx(12.0)
    assert worst["junction_max"] == "xtop.xi (vdnw-b) at 2e-06 s"


# ============================================================================
# Worst of two devices, in both orders
# ============================================================================

FLAT = f"""* flat extracted netlist
X0 d1 g1 0 0 {NFET} w=1 l=0.5
X1 d2 g2 0 0 {NFET} w=1 l=0.5
XPMOS_NAME 0 0 0 0 {PFET} w=1 l=0.5
.end
"""


@pytest.mark.parametrize("first, second, worst", [(3.0, 4.0, "x1"), (4.0, 3.0, "x0")])
def test_two_devices_both_orders(tmp_path, capsys, first, second, worst):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "run.sp").write_text(FLAT)
    waves = {"g1": [0, first, 0], "g2": [0, second, 0],
             "d1": [0, 0, first + 6], "d2": [0, 0, second + 6]}
    names, rows = columns(waves, [0.0, 1e-6, 2e-6])
    write_raw(folder / "stress.raw", names, rows)

    status, out, err = run(folder, capsys)
    assert status == 0, err
    values, where = figures(out)
    assert values["vgs_max"] == pytest.approx(max(first, second))
    assert where["vgs_max"] == f"{worst} (g-s) at 1e-06 s"
    assert values["vds_max"] == pytest.approx(max(first, second) + 6)
    assert where["vds_max"] == f"{worst} (d-s) at 2e-06 s"
    assert where["junction_max"] == f"{worst} (d-b) at 2e-06 s"


def test_nwell_below_ground_sign(tmp_path, capsys):
    waves = dict(WAVES, w=[3, 3, 3, 0.4, 9.5])
    status, out, err = run(make_case(tmp_path / "up", waves), capsys)
    assert status == 0, err
    assert figures(out)[0]["nwell_min"] == pytest.approx(0.4)

    status, out, err = run(make_case(tmp_path / "down"), capsys)
    assert figures(out)[0]["nwell_min"] == pytest.approx(-0.4)


# ============================================================================
# Includes
# ============================================================================

def test_includes_from_run_folder_and_project(tmp_path, capsys, monkeypatch):
    project = tmp_path / "project"
    (project / "spice").mkdir(parents=True)
    (project / "spice" / "stage.sp").write_text(CELLS.split(".subckt top")[0])
    monkeypatch.chdir(project)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))

    kit = tmp_path / "pdk" / "sky130A" / "libs.tech" / "combined" / "models.spice"
    top = ".subckt top" + CELLS.split(".subckt top")[1]
    deck = (f"* include search\n.include {kit}\n.include spice/stage.sp\n"
            f".include cells.spice\nXTOP A B C D W P VCC top\n.end\n")
    status, out, err = run(make_case(tmp_path / "run", deck=deck, cells=top), capsys)
    assert status == 0, err
    assert figures(out)[0]["vds_max"] == pytest.approx(8.0)


# ============================================================================
# Inputs that must fail
# ============================================================================

def test_missing_raw(tmp_path, capsys):
    folder = make_case(tmp_path / "run")
    (folder / "stress.raw").unlink()
    status, out, err = run(folder, capsys)
    assert status == 1 and out == ""
    assert "cannot read raw file" in err


def test_garbled_raw(tmp_path, capsys):
    folder = make_case(tmp_path / "run")
    blob = (folder / "stress.raw").read_bytes()
    (folder / "stress.raw").write_bytes(blob[:-20])
    status, out, err = run(folder, capsys)
    assert status == 1 and out == ""
    assert "short" in err


def test_garbled_header(tmp_path, capsys):
    folder = make_case(tmp_path / "run")
    blob = (folder / "stress.raw").read_bytes().replace(b"\t3\tv(", b"\tthree\tv(")
    (folder / "stress.raw").write_bytes(blob)
    status, out, err = run(folder, capsys)
    assert status == 1 and "bad variable line" in err


def test_node_missing_from_raw(tmp_path, capsys):
    waves = {name: wave for name, wave in WAVES.items() if name != "xtop.mid"}
    status, out, err = run(make_case(tmp_path / "run", waves), capsys)
    assert status == 1 and out == ""
    assert "xtop.mid" in err


def test_deep_nwell_missing(tmp_path, capsys):
    waves = {name: wave for name, wave in WAVES.items() if name != "vcc"}
    status, out, err = run(make_case(tmp_path / "run", waves), capsys)
    assert status == 1 and "vcc" in err


def test_nan_in_raw(tmp_path, capsys):
    waves = dict(WAVES, b=[0, float("nan"), 0, 0, 0])
    status, out, err = run(make_case(tmp_path / "run", waves), capsys)
    assert status == 1 and "NaN" in err


def test_no_time_points(tmp_path, capsys):
    folder = make_case(tmp_path / "run")
    names, _ = columns(WAVES, TIMES)
    (folder / "stress.raw").write_bytes(raw_header(names, 0, "binary"))
    status, out, err = run(folder, capsys)
    assert status == 1 and "no time points" in err


def test_no_device(tmp_path, capsys):
    cells = "* cells\n.subckt top A B C D W P VCC\nR1 A B 1k\n.ends\n"
    status, out, err = run(make_case(tmp_path / "run", cells=cells), capsys)
    assert status == 1 and "no " in err and "instance found" in err


def test_wrong_kit_name_is_no_device(tmp_path, capsys):
    cells = CELLS.replace("sky130_fd_pr__", "nokit_")
    status, out, err = run(make_case(tmp_path / "run", cells=cells), capsys)
    assert status == 1 and "instance found" in err


def test_missing_netlist(tmp_path, capsys):
    folder = make_case(tmp_path / "run")
    (folder / "run.sp").unlink()
    status, out, err = run(folder, capsys)
    assert status == 1 and "not found" in err


def test_missing_include(tmp_path, capsys):
    folder = make_case(tmp_path / "run")
    (folder / "cells.spice").unlink()
    status, out, err = run(folder, capsys)
    assert status == 1 and "cells.spice not found" in err


def test_no_run_folder(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert stress.main([]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


# ============================================================================
# ngspice output
# ============================================================================

def test_ngspice_raw_files(tmp_path, capsys):
    assert shutil.which("ngspice"), "ngspice is not installed"
    folder = tmp_path / "run"
    folder.mkdir()
    shutil.copy(CASES / "stress_tiny.sp", folder / "run.sp")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=60, env={**os.environ, "HOME": str(tmp_path)})
    assert result.returncode == 0, result.stdout + result.stderr

    outputs = []
    for raw in ("stress.raw", "stress_ascii.raw"):
        status, out, err = run(folder, capsys, "--raw", raw)
        assert status == 0, err
        outputs.append(out)
        values, worst = figures(out)
        assert values["vgs_max"] == pytest.approx(4.2, abs=1e-6)
        assert worst["vgs_max"] == "xtop.x1.xn (g-s) at 3e-06 s"
        assert values["vds_max"] == pytest.approx(8.4, abs=1e-6)
        assert values["nwell_min"] == pytest.approx(-0.2, abs=1e-6)
        assert worst["nwell_min"] == "xtop.x1.xp (b) at 2.5e-06 s"
        assert values["junction_max"] == pytest.approx(8.4, abs=1e-6)
        assert worst["junction_max"] == "xtop.x1.xn (d-b) at 3e-06 s"
    assert outputs[0] == outputs[1]


# ============================================================================
# Extracted layout in a sign-off run folder
# ============================================================================

# Magic lists X0 with VCC as its drain and X3 with VNEG as its drain, the
# reverse of the schematic, so only the bias tells the source from the drain.
EXTRACTED_TIMES = [0.0, 1e-6, 2e-6, 3e-6]
EXTRACTED_WAVES = {
    "vcc":     [4.2,  4.2,  4.2,  4.2],
    "vneg":    [-4.2, -4.2, -4.2, -4.1],
    "a":       [0.0,  4.0,  0.0,  0.0],
    "xdut.ab": [4.2,  0.0,  4.2,  4.2],
    "xdut.nr": [-3.7, 3.9,  -3.7, -3.7],
    "xdut.w":  [-3.7, -3.3, -3.7, -3.6],
    "xdut.z":  [0.0,  -4.1, 0.0,  -4.45],
}


def extracted_case(folder, waves=EXTRACTED_WAVES):
    shutil.copytree(CASES / "extracted", folder)
    names = ["time"] + [f"v({node})" for node in waves]
    rows = [[time] + [waves[node][index] for node in waves]
            for index, time in enumerate(EXTRACTED_TIMES)]
    write_raw(folder / "core_shifter.raw", names, rows)
    return folder


def test_extracted_deck_as_listed(tmp_path, capsys):
    folder = extracted_case(tmp_path / "run")
    status, out, err = run(folder, capsys, "--raw", "core_shifter.raw")
    assert status == 0, err
    values, worst = figures(out)
    assert values["vgs_max"] == pytest.approx(7.9)
    assert worst["vgs_max"] == "xdut.x0 (g-s) at 0 s"
    assert values["vds_max"] == pytest.approx(7.9)
    assert values["nwell_min"] == pytest.approx(4.2)
    assert values["pwell_forward_max"] == pytest.approx(0.35)
    assert worst["pwell_forward_max"] == "xdut.x3 (b-s) at 3e-06 s"
    assert values["junction_max"] == pytest.approx(8.4)
    assert worst["junction_max"] == "xdut.x3 (vcc-b) at 0 s"


def test_extracted_deck_by_bias(tmp_path, capsys):
    folder = extracted_case(tmp_path / "run")
    status, out, err = run(folder, capsys, "--raw", "core_shifter.raw", "--orient", "bias")
    assert status == 0, err
    values, worst = figures(out)
    assert values["vgs_max"] == pytest.approx(4.2)
    assert worst["vgs_max"] == "xdut.x0 (g-s) at 1e-06 s"
    assert values["vgd_max"] == pytest.approx(7.9)
    assert worst["vgd_max"] == "xdut.x0 (g-d) at 0 s"
    assert values["vds_max"] == pytest.approx(7.9)
    assert values["pwell_forward_max"] == pytest.approx(0.35)


def test_extracted_deck_missing_cells(tmp_path, capsys):
    folder = extracted_case(tmp_path / "run")
    (folder / "cells.spice").unlink()
    status, out, err = run(folder, capsys, "--raw", "core_shifter.raw")
    assert status == 1 and out == ""
    assert "cells.spice not found" in err


def test_extracted_deck_garbled_cells(tmp_path, capsys):
    folder = extracted_case(tmp_path / "run")
    cells = (folder / "cells.spice").read_text()
    (folder / "cells.spice").write_text(cells.replace(".ends shifter_cut\n", ""))
    status, out, err = run(folder, capsys, "--raw", "core_shifter.raw")
    assert status == 1 and out == ""
    assert "has no .ends" in err


@pytest.mark.parametrize("cell", [NFET, PFET])
def test_bias_either_listing(tmp_path, capsys, cell):
    # gate at 6 V between terminals at 1 and 9 V: the NMOS source is the
    # 1 V end and the PMOS source the 9 V end, however the deck lists them
    results = []
    for listing in ("p q", "q p"):
        first, second = listing.split()
        folder = tmp_path / listing.replace(" ", "")
        folder.mkdir()
        other = PFET if cell == NFET else NFET
        (folder / "run.sp").write_text(f"* one device\nX0 {first} g {second} 0 {cell} w=1 l=0.5\n"
                                       f"X1 0 0 0 0 {other} w=1 l=0.5\n.end\n")
        names, rows = columns({"p": [0, 1.0], "q": [0, 9.0], "g": [0, 6.0]}, [0.0, 1e-6])
        write_raw(folder / "stress.raw", names, rows)
        status, out, err = run(folder, capsys, "--orient", "bias")
        assert status == 0, err
        results.append(figures(out)[0])
    assert results[0] == results[1]
    expected = 5.0 if cell == NFET else 3.0
    assert results[0]["vgs_max"] == pytest.approx(expected)
    assert results[0]["vgd_max"] == pytest.approx(8.0 - expected)


# ============================================================================
# Figure selection
# ============================================================================

NMOS_ONLY = f"""* driver-like netlist, NMOS only
X0 d1 g1 0 0 {NFET} w=1 l=0.5
X1 d2 g2 d1 pw {NFET} w=1 l=0.5
.end
"""

NMOS_WAVES = {"d1": [0, 1.0, 3.0], "g1": [0, 2.0, 0], "d2": [0, 9.0, 3.0],
              "g2": [0, 0, 7.5], "pw": [0, 1.2, 0.5], "vcc": [3.0, 3.0, 3.0]}


def nmos_case(folder):
    folder.mkdir()
    (folder / "run.sp").write_text(NMOS_ONLY)
    names, rows = columns(NMOS_WAVES, [0.0, 1e-6, 2e-6])
    write_raw(folder / "stress.raw", names, rows)
    return folder


def test_nmos_only_needs_figures(tmp_path, capsys):
    status, out, err = run(nmos_case(tmp_path / "run"), capsys)
    assert status == 1 and out == ""
    assert "nwell_min cannot be measured" in err


def test_figures_leave_out_nwell(tmp_path, capsys):
    status, out, err = run(nmos_case(tmp_path / "run"), capsys, "--figures",
                           "vgs_max,vgd_max,vds_max,pwell_forward_max,junction_max")
    assert status == 0, err
    values, worst = figures(out)
    assert list(values) == ["vgs_max", "vgd_max", "vds_max", "pwell_forward_max", "junction_max"]
    assert values["vgs_max"] == pytest.approx(4.5)
    assert worst["vgs_max"] == "x1 (g-s) at 2e-06 s"
    assert values["vds_max"] == pytest.approx(8.0)
    assert worst["vds_max"] == "x1 (d-s) at 1e-06 s"
    assert values["pwell_forward_max"] == pytest.approx(0.2)
    assert worst["pwell_forward_max"] == "x1 (b-s) at 1e-06 s"
    assert values["junction_max"] == pytest.approx(7.8)
    assert worst["junction_max"] == "x1 (d-b) at 1e-06 s"
    assert "nwell_min" not in out


def test_figures_in_table_order(tmp_path, capsys):
    status, out, err = run(make_case(tmp_path / "run"), capsys,
                           "--figures", "junction_max, vds_max")
    assert status == 0, err
    values, worst = figures(out)
    assert list(values) == ["vds_max", "junction_max"]
    for name in values:
        assert values[name] == pytest.approx(EXPECTED[name][0])
        assert worst[name] == EXPECTED[name][1]


def test_figures_nwell_without_pfet(tmp_path, capsys):
    status, out, err = run(nmos_case(tmp_path / "run"), capsys, "--figures", "nwell_min")
    assert status == 1 and out == ""
    assert "nwell_min cannot be measured" in err


@pytest.mark.parametrize("option", [["--figures", "vds_max,vbs_max"], ["--figures", " , "],
                                    ["--orient", "sideways"]])
def test_bad_options(tmp_path, capsys, option):
    with pytest.raises(SystemExit) as stop:
        stress.main(["--dir", str(make_case(tmp_path / "run")), *option])
    assert stop.value.code == 2
    assert capsys.readouterr().out == ""


def test_deep_nwell_needed_only_for_junctions(tmp_path, capsys):
    waves = {name: wave for name, wave in WAVES.items() if name != "vcc"}
    folder = make_case(tmp_path / "run", waves)
    status, out, err = run(folder, capsys, "--figures", "vgs_max,vds_max")
    assert status == 0, err
    assert figures(out)[0] == {"vgs_max": pytest.approx(4.5), "vds_max": pytest.approx(8.0)}

    status, out, err = run(folder, capsys, "--figures", "vds_max,junction_max")
    assert status == 1 and "vcc" in err


# ============================================================================
# One block of a bench
# ============================================================================

UNDER = f"""* bench with a block and its load
.include cells.spice
XBLOCK a g 0 block
XLOAD b g 0 block
.end
"""

BLOCK = f"""* cells
.subckt block D G S
XN D G S S {NFET} w=1 l=0.5
XP S G D D {PFET} w=1 l=0.5
.ends
"""


def under_case(tmp_path, block_vds, load_vds):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "run.sp").write_text(UNDER)
    (folder / "cells.spice").write_text(BLOCK)
    waves = {"a": [0, block_vds, 0], "b": [0, load_vds, 0], "g": [0, 0, 0]}
    names, rows = columns(waves, [0.0, 1e-6, 2e-6])
    write_raw(folder / "stress.raw", names, rows)
    return folder


@pytest.mark.parametrize("block_vds, load_vds", [(3.0, 9.0), (9.0, 3.0)])
def test_under_measures_the_block_alone(tmp_path, capsys, block_vds, load_vds):
    folder = under_case(tmp_path, block_vds, load_vds)
    status, out, err = run(folder, capsys, "--under", "xblock", "--figures", "vds_max")
    assert status == 0, err
    values, where = figures(out)
    assert values["vds_max"] == pytest.approx(block_vds)
    assert where["vds_max"].startswith("xblock.")


def test_under_every_device_without_it(tmp_path, capsys):
    folder = under_case(tmp_path, 3.0, 9.0)
    status, out, err = run(folder, capsys, "--figures", "vds_max")
    assert status == 0, err
    values, where = figures(out)
    assert values["vds_max"] == pytest.approx(9.0)
    assert where["vds_max"].startswith("xload.")


def test_under_unknown_instance_fails(tmp_path, capsys):
    folder = under_case(tmp_path, 3.0, 9.0)
    status, out, err = run(folder, capsys, "--under", "xdriver", "--figures", "vds_max")
    assert status == 1
    assert "no " in err and "xdriver" in err
    assert out == ""


def test_under_is_no_name_prefix(tmp_path, capsys):
    folder = under_case(tmp_path, 3.0, 9.0)
    status, out, err = run(folder, capsys, "--under", "xblo", "--figures", "vds_max")
    assert status == 1


@pytest.mark.parametrize("block_vds, load_vds", [(3.0, 9.0), (9.0, 3.0)])
def test_leave_out_measures_the_rest(tmp_path, capsys, block_vds, load_vds):
    folder = under_case(tmp_path, block_vds, load_vds)
    status, out, err = run(folder, capsys, "--leave-out", "xblock", "--figures", "vds_max")
    assert status == 0, err
    values, where = figures(out)
    assert values["vds_max"] == pytest.approx(load_vds)
    assert where["vds_max"].startswith("xload.")


def test_leave_out_unknown_instance_fails(tmp_path, capsys):
    folder = under_case(tmp_path, 3.0, 9.0)
    status, out, err = run(folder, capsys, "--leave-out", "xpump", "--figures", "vds_max")
    assert status == 1
    assert "xpump" in err
    assert out == ""


def test_leave_out_of_every_device_fails(tmp_path, capsys):
    folder = under_case(tmp_path, 3.0, 9.0)
    status, out, err = run(folder, capsys, "--under", "xblock", "--leave-out", "xblock",
                           "--figures", "vds_max")
    assert status == 1
    assert out == ""


def test_prefix_names_each_figure(tmp_path, capsys):
    folder = under_case(tmp_path, 3.0, 9.0)
    status, out, err = run(folder, capsys, "--under", "xblock", "--prefix", "block_",
                           "--figures", "vds_max")
    assert status == 0, err
    assert "block_vds_max = 3" in out
    assert "\nvds_max" not in "\n" + out


def test_prefix_that_is_no_name_fails(tmp_path, capsys):
    folder = under_case(tmp_path, 3.0, 9.0)
    status, out, err = run(folder, capsys, "--prefix", "a b", "--figures", "vds_max")
    assert status == 1
    assert out == ""


# ============================================================================
# Nodes that the asked figures read
# ============================================================================

def without(*names):
    return {name: wave for name, wave in WAVES.items() if name not in names}


def test_oxide_figures_need_no_body(tmp_path, capsys):
    folder = make_case(tmp_path / "run", without("w", "p", "vcc"))
    status, out, err = run(folder, capsys, "--figures", "vgs_max,vgd_max,vds_max")
    assert status == 0, err
    values, worst = figures(out)
    assert list(values) == ["vgs_max", "vgd_max", "vds_max"]
    for name in values:
        assert values[name] == pytest.approx(EXPECTED[name][0])
        assert worst[name] == EXPECTED[name][1]


def test_oxide_figures_missing_gate_fails(tmp_path, capsys):
    folder = make_case(tmp_path / "run", without("w", "p", "vcc", "c"))
    status, out, err = run(folder, capsys, "--figures", "vgs_max,vgd_max,vds_max")
    assert status == 1 and out == ""
    assert "1 device node(s) not in the raw file: c" in err


def test_nwell_needs_the_pfet_body_alone(tmp_path, capsys):
    folder = make_case(tmp_path / "run", {"w": WAVES["w"]})
    status, out, err = run(folder, capsys, "--figures", "nwell_min")
    assert status == 0, err
    values, worst = figures(out)
    assert values == {"nwell_min": pytest.approx(-0.4)}
    assert worst["nwell_min"] == EXPECTED["nwell_min"][1]

    folder = make_case(tmp_path / "none", without("w"))
    status, out, err = run(folder, capsys, "--figures", "nwell_min")
    assert status == 1 and "not in the raw file: w" in err


def test_pwell_forward_needs_the_nfet_body(tmp_path, capsys):
    folder = make_case(tmp_path / "run", without("p"))
    status, out, err = run(folder, capsys, "--figures", "pwell_forward_max")
    assert status == 1 and out == ""
    assert "not in the raw file: p" in err


def test_bias_needs_both_ends_for_vgs(tmp_path, capsys):
    # XI's drain d is read for vgs_max only when the bias picks the source
    folder = make_case(tmp_path / "run", without("d", "w", "p", "vcc"))
    status, out, err = run(folder, capsys, "--figures", "vgs_max")
    assert status == 0, err
    assert figures(out)[0] == {"vgs_max": pytest.approx(4.5)}

    status, out, err = run(folder, capsys, "--figures", "vgs_max", "--orient", "bias")
    assert status == 1 and out == ""
    assert "not in the raw file: d" in err
