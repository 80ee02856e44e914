import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("en_pulse_table", ROOT / "scripts" / "en_pulse_table.py")
en_pulse_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(en_pulse_table)


def write_record(path, low_s, tau_s):
    times = np.linspace(0.0, 120e-6, 24001)
    en = np.where((times >= 20e-6) & (times < 20e-6 + low_s), 0.0, 1.8)
    vref = np.where(times < 20e-6 + low_s, 0.55, 0.55 * (1 - np.exp(-(times - 20e-6 - low_s) / tau_s)))
    vref[times < 20e-6] = 0.55
    np.savetxt(path, np.column_stack([times, vref, times, en]))


def test_widths_sorted_in_seconds(tmp_path):
    write_record(tmp_path / "en_pulse_1u.txt", 1e-6, 5e-6)
    write_record(tmp_path / "en_pulse_20n.txt", 20e-9, 5e-6)
    assert [width for width, _ in en_pulse_table.widths(tmp_path)] == pytest.approx([20e-9, 1e-6])


def test_table_gives_the_wake_up(tmp_path, capsys):
    write_record(tmp_path / "en_pulse_100n.txt", 100e-9, 6e-6)
    en_pulse_table.main([str(tmp_path)])
    line = capsys.readouterr().out.splitlines()[-1].split()
    assert line[1] == "100" and line[2] == "1"
    assert float(line[3]) == pytest.approx(6 * np.log(100), abs=0.1)
    assert float(line[4]) == pytest.approx(0.0, abs=1e-6)


def test_table_gives_the_peak(tmp_path, capsys):
    write_record(tmp_path / "en_pulse_3u.txt", 3e-6, 2e-6)
    path = tmp_path / "en_pulse_3u.txt"
    rows = np.loadtxt(path)
    rows[:, 1] += np.where(np.abs(rows[:, 0] - 60e-6) < 0.2e-6, 0.55 * 0.06, 0.0)
    np.savetxt(path, rows)
    en_pulse_table.main([str(tmp_path)])
    line = capsys.readouterr().out.splitlines()[-1].split()
    assert line[1] == "3000"
    assert float(line[4]) == pytest.approx(6.0, abs=0.1)


def test_garbled_name_and_empty_folder_fail(tmp_path):
    with pytest.raises(ValueError):
        en_pulse_table.widths(tmp_path)
    (tmp_path / "en_pulse_fast.txt").write_text("0 0.55 0 1.8\n")
    with pytest.raises(ValueError):
        en_pulse_table.widths(tmp_path)
