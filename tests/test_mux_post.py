import numpy as np
import pytest

from algebraicref.benches import mux_post

STEP = 0.05e-6
REFERENCE = 0.55


def record(events, length=600e-6):
    """VREF and the TSEL pins with a decaying dip after each change, events (time, word, peak_v, tau)."""
    times = np.arange(0.0, length, STEP)
    vref = np.full(times.size, REFERENCE)
    word = np.zeros(times.size, dtype=int)
    for start, code, peak, tau in events:
        after = times >= start
        word[after] = code
        vref[after] += peak * np.exp(-(times[after] - start) / tau)
    tsel1 = np.where(word & 2, 1.8, 0.0)
    tsel0 = np.where(word & 1, 1.8, 0.0)
    return times, vref, tsel1, tsel0


def test_dip_recovers_at_tau_log_of_peak_over_band():
    times, vref, tsel1, tsel0 = record([(20e-6, 1, -0.08, 10e-6), (200e-6, 0, 0.0, 1e-6)])
    worst_mv, worst_us, reference, _ = mux_post.judge(times, vref, tsel1, tsel0)
    assert reference == pytest.approx(REFERENCE)
    assert worst_mv == pytest.approx(80, rel=1e-2)
    assert worst_us == pytest.approx(10 * np.log(0.08 / (1e-3 * REFERENCE)), abs=0.1)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_is_taken_in_either_order(order):
    dips = [(-0.02, 5e-6), (0.06, 12e-6)]
    first, second = (dips[index] for index in order)
    times, vref, tsel1, tsel0 = record([(20e-6, 2, *first), (200e-6, 3, *second), (400e-6, 0, 0.0, 1e-6)])
    worst_mv, worst_us, _, rows = mux_post.judge(times, vref, tsel1, tsel0)
    assert worst_mv == pytest.approx(60, rel=1e-2)
    assert worst_us == pytest.approx(12 * np.log(0.06 / (1e-3 * REFERENCE)), abs=0.1)
    assert [word for _, word, _, _ in rows] == [2, 3, 0]


def test_rise_and_dip_keep_their_sign():
    times, vref, tsel1, tsel0 = record([(20e-6, 1, 0.02, 5e-6), (200e-6, 2, -0.03, 5e-6)])
    _, _, _, rows = mux_post.judge(times, vref, tsel1, tsel0)
    assert rows[0][2] > 0 > rows[1][2]


def test_vref_still_out_at_the_next_change_fails():
    times, vref, tsel1, tsel0 = record([(20e-6, 1, -0.08, 40e-6), (60e-6, 0, 0.0, 1e-6)])
    with pytest.raises(ValueError):
        mux_post.judge(times, vref, tsel1, tsel0)


def test_record_without_a_change_fails():
    times, vref, tsel1, tsel0 = record([])
    with pytest.raises(ValueError):
        mux_post.judge(times, vref, tsel1, tsel0)


def test_missing_record_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError):
        mux_post.main()


def test_garbled_record_fails(tmp_path, monkeypatch):
    (tmp_path / "mux_disturb.txt").write_text("0 0.55 0 0 0 0 0 0\n1e-6 x 1e-6 0 1e-6 0 1e-6 0\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError):
        mux_post.main()
