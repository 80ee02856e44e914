import importlib.util
import shutil
import struct
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
RUN = CASES / "plots_run"
CORNERS = "tt,ss_cold"
PLOTS = ("vref_temperature", "vref_supply", "trim_codes", "psrr", "noise", "startup")

spec = importlib.util.spec_from_file_location("datasheet_plots", ROOT / "scripts" / "datasheet_plots.py")
datasheet_plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet_plots)


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


def draw(run_dir, out, *extra):
    return datasheet_plots.main(["abc1234", "--run-dir", str(run_dir), "--out", str(out), "--corners", CORNERS, *extra])


@pytest.fixture
def run_copy(tmp_path):
    copy = tmp_path / "run"
    shutil.copytree(RUN, copy)
    return copy


def test_every_plot_is_drawn_at_600_by_400(tmp_path):
    assert draw(RUN, tmp_path) == 0
    for name in PLOTS:
        path = tmp_path / f"{name}.png"
        assert png_size(path) == (600, 400), name


def test_plots_are_not_blank(tmp_path):
    import matplotlib.image

    draw(RUN, tmp_path)
    for name in PLOTS:
        pixels = matplotlib.image.imread(tmp_path / f"{name}.png")[..., :3]
        colours = np.unique(pixels.reshape(-1, 3).round(2), axis=0)
        assert len(colours) > 20, name


def test_every_plot_names_the_run_and_the_netlist():
    figures = datasheet_plots.draw_all(RUN, "abc1234", CORNERS.split(","))
    assert set(figures) == set(PLOTS)
    for name, figure in figures.items():
        text = " ".join(item.get_text() for item in figure.texts)
        assert "Run abc1234" in text, name
        assert "ztc_core extracted by Magic" in text, name
        assert "scripts/datasheet_plots.py" in text, name


def test_curves_hold_the_records_values():
    figures = datasheet_plots.draw_all(RUN, "abc1234", ["tt"])
    axes = figures["vref_temperature"].axes[0]
    (line,) = axes.get_lines()
    temps, vref, _ = datasheet_plots.read_temperature(RUN, ["tt"], "1.8")[0]["tt"]
    assert np.array_equal(line.get_xdata(), temps)
    assert np.allclose(line.get_ydata(), vref * 1e3)
    assert line.get_label() == "tt, code 7"


def test_psrr_is_the_inverse_of_the_supply_gain():
    curves, _ = datasheet_plots.read_psrr(RUN, ["tt"])
    freq, psrr = curves["tt"]
    # the first row is 5.6 mV/V of supply, 45.0 dB
    assert psrr[0] == pytest.approx(-20 * np.log10(5.6e-3), abs=0.01)
    assert psrr[-1] < psrr[0]


def test_schematic_records_are_named_so(run_copy):
    for cells in run_copy.rglob("cells.spice"):
        cells.write_text(cells.read_text().replace(", extracted by Magic", ""))
    figures = datasheet_plots.draw_all(run_copy, "abc1234", ["tt", "ss_cold"])
    text = " ".join(item.get_text() for item in figures["psrr"].texts)
    assert "every block from its schematic" in text and "extracted" not in text


@pytest.mark.parametrize("record", [
    "spec/tc/ss_cold_vdd_1.8/sweep.txt",
    "spec/tc/tt_vdd_1.8/command.log",
    "spec/linereg/tt_temp_27/linereg.txt",
    "spec/trim/ss_cold/code15.txt",
    "spec/psrr/tt/psrr.txt",
    "spec/noise/ss_cold/noise.txt",
    "spec/startup/tt_sample_1/startup_curve.txt",
    "spec/noise/tt/cells.spice",
])
def test_missing_record_fails_and_draws_nothing(run_copy, tmp_path, capsys, record):
    (run_copy / record).unlink()
    out = tmp_path / "out"
    assert draw(run_copy, out) == 1
    assert Path(record).name in capsys.readouterr().err
    assert not out.exists()


@pytest.mark.parametrize("record", [
    "spec/tc/tt_vdd_1.8/sweep.txt",
    "spec/linereg/ss_cold_temp_27/linereg.txt",
    "spec/trim/tt/code3.txt",
    "spec/psrr/ss_cold/psrr.txt",
    "spec/noise/tt/noise.txt",
    "spec/startup/tt_sample_1/startup_curve.txt",
])
def test_garbled_record_fails_and_draws_nothing(run_copy, tmp_path, capsys, record):
    shutil.copy(CASES / "plots_garbled.txt", run_copy / record)
    out = tmp_path / "out"
    assert draw(run_copy, out) == 1
    assert "does not parse" in capsys.readouterr().err
    assert not out.exists()


def test_record_with_the_wrong_vectors_fails(run_copy, tmp_path, capsys):
    shutil.copy(run_copy / "spec/linereg/tt_temp_27/linereg.txt", run_copy / "spec/tc/tt_vdd_1.8/sweep.txt")
    assert draw(run_copy, tmp_path / "out") == 1
    assert "1 vectors, 4 expected" in capsys.readouterr().err


def test_missing_corner_fails(tmp_path, capsys):
    assert datasheet_plots.main(["abc1234", "--run-dir", str(RUN), "--out", str(tmp_path / "out"),
                                 "--corners", "tt,ff_hot"]) == 1
    assert "ff_hot" in capsys.readouterr().err


def test_mixed_netlists_fail(run_copy, tmp_path, capsys):
    cells = run_copy / "spec/noise/ss_cold/cells.spice"
    cells.write_text(cells.read_text().replace(", extracted by Magic", ""))
    assert draw(run_copy, tmp_path / "out") == 1
    assert "mix netlists" in capsys.readouterr().err


def test_cells_file_without_cells_fails(run_copy, tmp_path, capsys):
    (run_copy / "spec/psrr/tt/cells.spice").write_text("* The cells of bench psrr\n")
    assert draw(run_copy, tmp_path / "out") == 1
    assert "names none of the cells" in capsys.readouterr().err


def test_code_outside_the_trim_range_fails(run_copy, tmp_path, capsys):
    (run_copy / "spec/tc/tt_vdd_1.8/command.log").write_text("code = 16\n")
    assert draw(run_copy, tmp_path / "out") == 1
    assert "no code from 0 to 15" in capsys.readouterr().err


@pytest.mark.parametrize("label", ["", " ", "two\nlines"])
def test_label_that_is_not_one_line_fails(tmp_path, label):
    out = tmp_path / "out"
    assert datasheet_plots.main([label, "--run-dir", str(RUN), "--out", str(out), "--corners", CORNERS]) == 1
    assert not out.exists()


def test_corners_come_from_the_configuration():
    corners = datasheet_plots.corners_of(ROOT / "signoff" / "algebraicref.toml")
    assert corners[:5] == ["tt", "ss_cold", "ff_hot", "sf_cold", "fs_cold"]
    assert set(corners[5:]) == {"ss_cold_res_low", "ff_hot_low"}


def test_blocks_extracted_by_one_tool_are_named_once(tmp_path):
    (tmp_path / "cells.spice").write_text(
        "* bias_gen, extracted by Magic\n* ztc_core, extracted by Magic\n* ota, extracted by Magic\n"
        "* test_mux, extracted by Magic\n* ctrl\n")
    assert datasheet_plots.netlist_of(tmp_path) == (
        "bias_gen, ztc_core, ota and test_mux extracted by Magic, other blocks from their schematics")
