import numpy as np
import pytest

from algebraicref.benches import deck, startup_post

RECORD_S = 100e-6


def record(shape):
    times = np.linspace(0.0, RECORD_S, 5001)
    return times, shape(times)


def test_first_order_rise_settles_at_tau_ln_100():
    tau = 5e-6
    times, vref = record(lambda t: 0.55 * (1 - np.exp(-t / tau)))
    started, settle_us, final = startup_post.judge(times, vref)
    assert started == 1
    assert settle_us == pytest.approx(tau * np.log(100) * 1e6, abs=0.05)


def test_slow_rise_takes_twice_as_long():
    fast = startup_post.judge(*record(lambda t: 0.55 * (1 - np.exp(-t / 5e-6))))[1]
    slow = startup_post.judge(*record(lambda t: 0.55 * (1 - np.exp(-t / 10e-6))))[1]
    assert slow == pytest.approx(2 * fast, rel=0.01)


def test_output_that_never_starts_fails():
    # a stuck bias leaves vref flat near 0 V, always within 1% of its own last value
    started, settle_us, _ = startup_post.judge(*record(lambda t: 1e-3 + 0 * t))
    assert started == 0
    assert settle_us == pytest.approx(RECORD_S * 1e6)


@pytest.mark.parametrize("level", [0.45, 0.65])
def test_flat_output_outside_the_window_fails(level):
    started, _, _ = startup_post.judge(*record(lambda t: level + 0 * t))
    assert started == 0


def test_output_still_moving_fails():
    started, _, _ = startup_post.judge(*record(lambda t: 0.5 + 1e3 * t))
    assert started == 0


def test_missing_record_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError):
        startup_post.main()


def test_header_takes_the_new_supply_and_temperature(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* corner\n.option seed=3\n.temp -20\n.param vdd=1.6\n")
    out = deck.header_at(header, 1.8, 27, tmp_path / "out.spice")
    text = out.read_text()
    assert ".temp 27" in text and ".param vdd=1.8" in text
    assert "-20" not in text and "1.6" not in text
    assert ".option seed=3" in text


def test_header_without_temperature_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.6\n")
    with pytest.raises(RuntimeError):
        deck.header_at(header, 1.8, 27, tmp_path / "out.spice")


def test_figures_read_only_name_value_lines():
    values = deck.figures("unit_a = 4.1e-07\nvn = 0.93\nnoise here\nvp = garbled\n")
    assert values == {"unit_a": 4.1e-07, "vn": 0.93}
