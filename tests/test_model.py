import math

import numpy as np
import pytest

from algebraicref import model, tester

TEMPS_C = (-20.0, 32.5, 85.0)


def synthetic_diode():
    return model.Diode(vth0=0.52, dvth_dt=-1.1e-3, d2vth_dt2=0.0, beta0=4.5e-6, mobility_exponent=1.5)


def synthetic_reference(**changes):
    reference = model.Reference(
        nmos=synthetic_diode(),
        pmos=model.Diode(vth0=0.95, dvth_dt=-1.7e-3, d2vth_dt2=0.0, beta0=5.7e-5, mobility_exponent=0.9),
        bias=model.BiasLaw(unit0_a=0.33e-6, exponent=1.2, vdd0=1.8),
        divider=model.nominal_divider(),
    )
    for name, value in changes.items():
        setattr(reference, name, value)
    return reference


# diode fit

def test_fit_recovers_a_synthetic_diode_exactly():
    diode = synthetic_diode()
    temps_k = [model.kelvin(t) for t in TEMPS_C]
    currents = [[1.2e-6, 1.35e-6, 1.5e-6]] * 3
    vgs = [[diode.vgs(i, temp_k) for i in row] for row, temp_k in zip(currents, temps_k)]
    fitted = model.fit_diode(temps_k, currents, vgs)
    assert fitted.vth0 == pytest.approx(0.52, abs=1e-9)
    assert fitted.dvth_dt == pytest.approx(-1.1e-3, rel=1e-6)
    assert fitted.d2vth_dt2 == pytest.approx(0.0, abs=1e-10)
    assert fitted.beta0 == pytest.approx(4.5e-6, rel=1e-6)
    assert fitted.mobility_exponent == pytest.approx(1.5, rel=1e-6)
    assert fitted.mobility_curvature == pytest.approx(0.0, abs=1e-6)


def test_fit_keeps_the_sign_of_the_threshold_slope():
    diode = synthetic_diode()
    diode.dvth_dt = +1.1e-3
    temps_k = [model.kelvin(t) for t in TEMPS_C]
    currents = [[1.2e-6, 1.35e-6, 1.5e-6]] * 3
    vgs = [[diode.vgs(i, temp_k) for i in row] for row, temp_k in zip(currents, temps_k)]
    assert model.fit_diode(temps_k, currents, vgs).dvth_dt == pytest.approx(1.1e-3, rel=1e-6)


def test_fit_fails_on_a_missing_or_garbled_point():
    temps_k = [model.kelvin(t) for t in TEMPS_C]
    currents = [[1.2e-6, 1.35e-6, 1.5e-6]] * 3
    vgs = [[1.0, 1.01, 1.02]] * 3
    with pytest.raises(ValueError):
        model.fit_diode(temps_k, currents[:2], vgs)
    with pytest.raises(ValueError):
        model.fit_diode(temps_k, currents, [[1.0, float("nan"), 1.02]] * 3)
    with pytest.raises(ValueError):
        model.fit_diode(temps_k, currents, [[1.02, 1.01, 1.0]] * 3)


def test_quadratic_through_three_points_and_a_line_through_two():
    assert model.quadratic_through([0, 1, 2], [1, 3, 7]) == pytest.approx((1, 1, 1))
    assert model.quadratic_through([0, 2], [1, 5]) == pytest.approx((1, 2, 0))
    with pytest.raises(ValueError):
        model.quadratic_through([0, 0, 2], [1, 3, 7])


# whole model

def test_solve_without_divider_load_is_the_diode_law():
    far = model.Divider(*(model.Resistor(1e18) for _ in range(3)))
    reference = synthetic_reference(divider=far)
    point = reference.solve(27.0, 8)
    temp_k = model.kelvin(27.0)
    unit = reference.bias.unit_current(temp_k)
    assert point.vn == pytest.approx(reference.nmos.vgs(4 * unit, temp_k), abs=1e-9)
    assert point.vp == pytest.approx(reference.pmos.vgs(18 * unit, temp_k), abs=1e-9)


def test_divider_weights_follow_the_segments():
    a, b = model.nominal_divider().weights()
    total = 1 / 51 + 1 / 47 + 1 / 22
    assert a == pytest.approx((1 / 51) / total)
    assert b == pytest.approx((1 / 47) / total)


def centred_reference():
    """Synthetic reference whose pmos threshold slope puts the flat output at code 8."""
    def slope(dvth_dt):
        pmos = model.Diode(0.95, dvth_dt, 0.0, 5.7e-5, 0.9)
        return synthetic_reference(pmos=pmos).slope_ppm(8)
    low, high = -3e-3, -1e-3
    dvth_dt = low - slope(low) * (high - low) / (slope(high) - slope(low))
    return synthetic_reference(pmos=model.Diode(0.95, dvth_dt, 0.0, 5.7e-5, 0.9))


def test_swapped_threshold_slope_moves_the_model_trim_search():
    reference = centred_reference()
    assert reference.trim_search() in (7, 8, 9)
    pmos = reference.pmos
    flipped = synthetic_reference(pmos=model.Diode(pmos.vth0, -pmos.dvth_dt, 0.0, pmos.beta0, 0.9))
    assert flipped.trim_search() not in (7, 8, 9)


def test_trim_weights_error_catches_a_swap_of_bits_2_and_3():
    assert model.Legs().weight_error_pct() == 0.0
    assert model.Legs(trim=(1.0, 2.0, 8.0, 4.0)).weight_error_pct() == pytest.approx(100.0)
    assert model.Legs(trim=(1.0, 2.0, 4.0, 8.04)).weight_error_pct() == pytest.approx(0.5)
    assert model.Legs(trim=(1.0, 2.0, 4.0, 8.0)).pmos(15) == 25.0
    with pytest.raises(ValueError):
        model.Legs().pmos(16)


def test_error_terms_add_in_root_sum_square():
    terms = model.error_terms_mv({"a": 2.0, "b": -0.5, "c": 9.0}, {"a": 1.5e-3, "b": 8e-3})
    assert terms["a"] == pytest.approx(3.0)
    assert terms["b"] == pytest.approx(4.0)
    assert terms["total"] == pytest.approx(5.0)
    with pytest.raises(KeyError):
        model.error_terms_mv({"a": 1.0}, {"z": 1e-3})


# noise

def test_integrated_noise_of_a_white_density():
    freq = np.linspace(0.0, 1e6, 11)
    assert model.integrated_uvrms(freq, np.full(11, 1e-12)) == pytest.approx(1000.0)
    assert model.integrated_uvrms(freq, np.full(11, 4e-12)) == pytest.approx(2000.0)
    with pytest.raises(ValueError):
        model.integrated_uvrms(freq[::-1], np.full(11, 1e-12))
    with pytest.raises(ValueError):
        model.integrated_uvrms(freq, np.full(11, -1e-12))


def noise_blocks(**changes):
    freq = np.array([10.0, 100.0, 1000.0])
    zeros = np.zeros(3)
    values = dict(freq=freq, unit_correlated=zeros, unit_own=zeros, nmos_diode=zeros, pmos_diode=zeros,
                  divider=zeros, vc_per_vn=np.full(3, 0.227 + 0j), vc_per_vp=np.full(3, 0.246 + 0j),
                  vref_per_vc=np.ones(3, dtype=complex), buffer=zeros)
    values.update(changes)
    return model.NoiseBlocks(**values)


def test_correlated_bias_noise_adds_in_amplitude():
    reference = synthetic_reference()
    blocks = noise_blocks(unit_correlated=np.full(3, 1e-26))
    density, parts = model.output_noise(reference, blocks, 27.0, 8)
    temp_k = model.kelvin(27.0)
    point = reference.solve(27.0, 8)
    g1, g2, _ = reference.divider.conductances(temp_k)
    node_n = reference.nmos.gm(point.i_n, temp_k) + g1
    node_p = reference.pmos.gm(point.i_p, temp_k) + g2
    amplitude = 1e-13 * (0.227 * 4 / node_n + 0.246 * 18 / node_p)
    assert density == pytest.approx(np.full(3, amplitude ** 2), rel=1e-9)
    assert parts["legs"] == pytest.approx(np.zeros(3))


def test_buffer_noise_passes_straight_to_the_output():
    density, _ = model.output_noise(synthetic_reference(), noise_blocks(buffer=np.full(3, 2e-12)), 27.0, 8)
    assert density == pytest.approx(np.full(3, 2e-12))


# the tester's trim search

def square_law_readings(vt=0.95, inv_sqrt_beta=180.0, unit_a=0.4e-6, vref=0.55):
    """Readings of a part whose PMOS diode follows VP = vt + inv_sqrt_beta * sqrt(I) exactly."""
    def vp_at(code):
        vp = vt
        for _ in range(50):
            current = model.Legs().pmos(code) * unit_a - model.divider_draw(vp, vref, model.SEGMENTS[1])
            vp = vt + inv_sqrt_beta * math.sqrt(current)
        return vp
    low, high = tester.READ_CODES
    return tester.Readings(unit_a=unit_a, vn=0.93, vref=vref, vp_low=vp_at(low), vp_high=vp_at(high))


def test_tester_fit_recovers_a_square_law_diode():
    vt, inv_sqrt_beta = model.fit_pmos(square_law_readings(vt=0.95, inv_sqrt_beta=180.0))
    assert vt == pytest.approx(0.95, abs=1e-6)
    assert inv_sqrt_beta == pytest.approx(180.0, rel=1e-6)


def test_predicted_slope_rises_with_the_pmos_current():
    slopes = model.predicted_slopes_ppm(square_law_readings())
    assert all(later > earlier for earlier, later in zip(slopes, slopes[1:]))


def test_predicted_slope_follows_the_coefficients_in_sign_and_size():
    readings = square_law_readings()
    base = model.predicted_slopes_ppm(readings)
    shifted = dict(model.COEFFICIENTS, dvtp_dt=model.COEFFICIENTS["dvtp_dt"] + 1e-4)
    moved = model.predicted_slopes_ppm(readings, shifted)
    _, b = model.nominal_divider().weights()
    assert moved[8] - base[8] == pytest.approx(b * 1e-4 / readings.vref * 1e6, rel=1e-6)


def test_swapped_sign_of_the_threshold_slope_moves_the_picked_code():
    readings = square_law_readings()
    _, b = model.nominal_divider().weights()
    slopes = model.predicted_slopes_ppm(readings)
    centred = dict(model.COEFFICIENTS)
    centred["dvtp_dt"] -= slopes[8] * readings.vref / 1e6 / b
    assert model.pick_code(readings, centred) == 8
    flipped = dict(centred, dvtp_dt=-centred["dvtp_dt"])
    assert model.pick_code(readings, flipped) != 8


@pytest.mark.parametrize("shift_ppm, expected", [(+2.0, 8), (-2.0, 7)])
def test_pick_code_takes_the_slope_nearest_zero(shift_ppm, expected):
    readings = square_law_readings()
    _, b = model.nominal_divider().weights()
    slopes = model.predicted_slopes_ppm(readings)
    # move the curve so that zero lies just off the midpoint of codes 7 and 8, on either side
    target = (slopes[7] + slopes[8]) / 2 + shift_ppm
    coefficients = dict(model.COEFFICIENTS)
    coefficients["dvtp_dt"] -= target * readings.vref / 1e6 / b
    assert model.pick_code(readings, coefficients) == expected


def test_nan_reading_fails():
    readings = square_law_readings()
    readings.vn = float("nan")
    with pytest.raises(ValueError):
        model.pick_code(readings)


def test_swapped_vp_readings_fail():
    readings = square_law_readings()
    readings.vp_low, readings.vp_high = readings.vp_high, readings.vp_low
    with pytest.raises(ValueError):
        model.pick_code(readings)


def test_missing_bias_copy_fails():
    readings = square_law_readings()
    readings.unit_a = 0.0
    with pytest.raises(ValueError):
        model.pick_code(readings)


def test_sequence_reads_every_field_once_at_the_tester_point():
    fields = [step.reading for step in tester.SEQUENCE]
    assert sorted(fields) == sorted(tester.Readings.__dataclass_fields__)
    assert [step.code for step in tester.SEQUENCE if step.reading.startswith("vp")] == list(tester.READ_CODES)
