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
        startup_post.main([])


# records with EN: start-up, power-down, wake-up

def en_record(parts, step=0.05e-6):
    """VREF and EN over consecutive parts, each (length_s, en_high, shape of its own time)."""
    times, vref, en = [], [], []
    origin = 0.0
    for length, high, shape in parts:
        local = np.linspace(0.0, length, int(round(length / step)), endpoint=False)
        times.append(origin + local)
        vref.append(shape(local))
        en.append(np.full(local.size, 1.8 if high else 0.0))
        origin += length
    return np.concatenate(times), np.concatenate(vref), np.concatenate(en)


def rise(tau):
    return lambda t: 0.55 * (1 - np.exp(-t / tau))


def test_start_up_and_wake_up_are_each_judged_from_their_own_origin():
    times, vref, en = en_record([(100e-6, True, rise(5e-6)), (100e-6, False, lambda t: 0 * t),
                                 (70e-6, True, rise(8e-6))])
    figures = startup_post.judge_record(times, vref, en, ["wake"])
    assert figures["started"] == 1 and figures["wake_started"] == 1
    assert figures["settle_us"] == pytest.approx(5 * np.log(100), abs=0.1)
    assert figures["wake_us"] == pytest.approx(8 * np.log(100), abs=0.1)


def test_slow_start_and_fast_wake_are_not_swapped():
    times, vref, en = en_record([(100e-6, True, rise(8e-6)), (100e-6, False, lambda t: 0 * t),
                                 (70e-6, True, rise(4e-6))])
    figures = startup_post.judge_record(times, vref, en, ["wake"])
    assert figures["settle_us"] > 2 * figures["wake_us"] - 1


def test_two_wake_ups_keep_their_names_in_order():
    times, vref, en = en_record([(100e-6, True, rise(5e-6)), (50e-6, False, lambda t: 0 * t),
                                 (70e-6, True, rise(9e-6)), (1e-6, False, lambda t: 0.55 + 0 * t),
                                 (70e-6, True, rise(3e-6))])
    figures = startup_post.judge_record(times, vref, en, ["long", "short"])
    assert figures["long_us"] == pytest.approx(9 * np.log(100), abs=0.1)
    assert figures["short_us"] == pytest.approx(3 * np.log(100), abs=0.1)


def test_en_rising_in_the_ramp_is_judged_from_the_start_of_the_record():
    def late(t):
        return np.where(t < 5e-6, 0.0, 0.55 * (1 - np.exp(-(t - 5e-6) / 5e-6)))

    times, vref, en = en_record([(5e-6, False, lambda t: 0 * t), (95e-6, True, lambda t: late(t + 5e-6)),
                                 (10e-6, False, lambda t: 0 * t), (70e-6, True, rise(5e-6))])
    figures = startup_post.judge_record(times, vref, en, ["wake"])
    assert figures["settle_us"] == pytest.approx(5 + 5 * np.log(100), abs=0.1)


def test_wake_up_near_the_limit_still_counts_as_started():
    tau = 48e-6 / np.log(100)
    times, vref, en = en_record([(100e-6, True, rise(5e-6)), (100e-6, False, lambda t: 0 * t),
                                 (100e-6, True, rise(tau))])
    figures = startup_post.judge_record(times, vref, en, ["wake"])
    assert figures["wake_started"] == 1
    assert figures["wake_us"] == pytest.approx(48, abs=0.5)


def test_power_down_too_short_to_move_vref_wakes_at_once():
    times, vref, en = en_record([(20e-6, True, lambda t: 0.55 + 0 * t), (10e-9, False, lambda t: 0.55 + 0 * t),
                                 (100e-6, True, lambda t: 0.55 - 2e-3 * np.exp(-t / 1e-6))], step=5e-9)
    figures = startup_post.judge_record(times, vref, en, ["pulse"])
    assert figures["settle_us"] == 0.0
    assert figures["pulse_started"] == 1 and figures["pulse_us"] == 0.0


def test_wake_up_to_another_level_fails():
    times, vref, en = en_record([(100e-6, True, rise(5e-6)), (100e-6, False, lambda t: 0 * t),
                                 (70e-6, True, lambda t: 0.54 * (1 - np.exp(-t / 5e-6)))])
    figures = startup_post.judge_record(times, vref, en, ["wake"])
    assert figures["started"] == 1
    assert figures["wake_started"] == 0
    assert figures["wake_us"] == pytest.approx(70, abs=0.1)


def test_part_that_never_wakes_fails():
    times, vref, en = en_record([(100e-6, True, rise(5e-6)), (100e-6, False, lambda t: 0 * t),
                                 (70e-6, True, lambda t: 1e-3 + 0 * t)])
    assert startup_post.judge_record(times, vref, en, ["wake"])["wake_started"] == 0


def test_wrong_count_of_wake_ups_fails():
    times, vref, en = en_record([(100e-6, True, rise(5e-6)), (100e-6, False, lambda t: 0 * t),
                                 (70e-6, True, rise(5e-6))])
    with pytest.raises(ValueError):
        startup_post.judge_record(times, vref, en, [])
    with pytest.raises(ValueError):
        startup_post.judge_record(times, vref, en, ["long", "short"])


def test_en_that_never_rises_fails():
    times = np.linspace(0.0, 100e-6, 1001)
    with pytest.raises(ValueError):
        startup_post.judge_record(times, 0.55 + 0 * times, 0 * times, [])


def test_garbled_record_fails(tmp_path, monkeypatch):
    (tmp_path / "startup.txt").write_text("0 0.1 0 1.8\n1e-6 abc 1e-6 1.8\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError):
        startup_post.main(["wake"])


# peak over the final value

def spiked(tau, height, at=2e-6, width=0.3e-6):
    """A first-order rise with a spike of height (fraction of 0.55 V) and full width at half height."""
    sigma = width / 2.3548
    return lambda t: 0.55 * (1 - np.exp(-t / tau)) + 0.55 * height * np.exp(-0.5 * ((t - at) / sigma) ** 2)


def test_spike_of_eight_percent_reads_eight():
    times, vref, en = en_record([(100e-6, True, rise(5e-6)), (1e-6, False, lambda t: 0 * t),
                                 (70e-6, True, spiked(0.2e-6, 0.08))])
    figures = startup_post.judge_record(times, vref, en, ["short"])
    assert figures["peak_pct"] == pytest.approx(0.0, abs=1e-3)
    assert figures["short_peak_pct"] == pytest.approx(8.0, abs=0.1)


def test_unequal_peaks_keep_their_parts_in_both_orders():
    for first, second in ((0.03, 0.09), (0.09, 0.03)):
        times, vref, en = en_record([(100e-6, True, spiked(2e-6, first, at=20e-6)), (50e-6, False, lambda t: 0 * t),
                                     (70e-6, True, spiked(0.2e-6, second)), (1e-6, False, lambda t: 0 * t),
                                     (70e-6, True, spiked(0.2e-6, first))])
        figures = startup_post.judge_record(times, vref, en, ["long", "short"])
        assert figures["peak_pct"] == pytest.approx(100 * first, abs=0.1)
        assert figures["long_peak_pct"] == pytest.approx(100 * second, abs=0.1)
        assert figures["short_peak_pct"] == pytest.approx(100 * first, abs=0.1)


def test_peak_is_taken_over_the_value_before_power_down():
    times, vref, en = en_record([(100e-6, True, rise(5e-6)), (1e-6, False, lambda t: 0 * t),
                                 (70e-6, True, lambda t: 0.55 * 1.02 * (1 - np.exp(-t / 5e-6)))])
    figures = startup_post.judge_record(times, vref, en, ["short"])
    assert figures["short_peak_pct"] == pytest.approx(2.0, abs=0.05)


def test_peak_read_with_coarse_steps_fails():
    times, vref, en = en_record([(100e-6, True, rise(5e-6)), (1e-6, False, lambda t: 0 * t),
                                 (70e-6, True, spiked(0.2e-6, 0.08))], step=0.25e-6)
    with pytest.raises(ValueError, match="0.1 us"):
        startup_post.judge_record(times, vref, en, ["short"])


def test_peak_of_an_empty_or_unscaled_part_fails():
    with pytest.raises(ValueError):
        startup_post.peak_pct([0.0, 1e-7], [0.5, 0.6], 0.55)
    with pytest.raises(ValueError):
        startup_post.peak_pct(np.linspace(0, 1e-6, 11), np.full(11, 0.1), 0.0)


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
