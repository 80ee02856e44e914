import math
from pathlib import Path

import numpy as np


def _vector(name, values, dtype=float):
    try:
        array = np.asarray(values, dtype=dtype)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not numeric: {error}") from None
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional")
    if array.size == 0:
        raise ValueError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds NaN or infinity")
    return array


def _scale(name, values, minimum_length=2):
    array = _vector(name, values)
    if array.size < minimum_length:
        raise ValueError(f"{name} needs at least {minimum_length} points")
    if np.any(np.diff(array) <= 0):
        raise ValueError(f"{name} is not strictly increasing")
    return array


def _same_length(x_name, x, y_name, y):
    if x.size != y.size:
        raise ValueError(f"{x_name} has {x.size} points and {y_name} has {y.size}")


def _scalar(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise ValueError(f"{name} is not finite")
    return number


def read_wrdata(path, complex_values=False, single_scale=False, increasing=True):
    """Read an ngspice wrdata file into the scale and a list of vectors.

    Each vector is preceded by its own copy of the scale unless wr_singlescale
    was set (single_scale=True). A complex vector takes a real and an imaginary
    column. Names written under wr_vecnames do not parse, so leave it unset.
    The scale must rise strictly unless increasing=False.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error.strerror}") from None

    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise ValueError(f"{path}:{number}: line does not parse: {line.strip()!r}") from None
    if not rows:
        raise ValueError(f"{path} holds no data")

    width = len(rows[0])
    for number, row in enumerate(rows, start=1):
        if len(row) != width:
            raise ValueError(f"{path}: data row {number} has {len(row)} columns, the first has {width}")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path} holds NaN or infinity")

    # column layout
    per_vector = 2 if complex_values else 1
    if single_scale:
        if (width - 1) % per_vector or width == 1:
            raise ValueError(f"{path}: {width} columns do not fit one scale and {per_vector}-column vectors")
        scale = table[:, 0]
        starts = range(1, width, per_vector)
    else:
        group = 1 + per_vector
        if width % group:
            raise ValueError(f"{path}: {width} columns are not groups of scale and {per_vector}-column vector")
        scale = table[:, 0]
        for column in range(group, width, group):
            if not np.array_equal(table[:, column], scale):
                raise ValueError(f"{path}: scale column {column + 1} differs from the first")
        starts = range(1, width, group)

    if increasing and np.any(np.diff(scale) <= 0):
        raise ValueError(f"{path}: scale is not strictly increasing")

    if complex_values:
        vectors = [table[:, start] + 1j * table[:, start + 1] for start in starts]
    else:
        vectors = [table[:, start].copy() for start in starts]
    return scale.copy(), vectors


def box_tc_ppm(temps_c, volts, nominal_temp_c=27.0):
    """Box-method temperature coefficient in ppm/C."""
    temps = _scale("temps_c", temps_c)
    values = _vector("volts", volts)
    _same_length("temps_c", temps, "volts", values)
    nominal_temp = _scalar("nominal_temp_c", nominal_temp_c)
    if not temps[0] <= nominal_temp <= temps[-1]:
        raise ValueError(f"record {temps[0]} to {temps[-1]} C does not span {nominal_temp} C")

    nominal = float(np.interp(nominal_temp, temps, values))
    if nominal == 0.0:
        raise ValueError("output is zero at the nominal temperature")
    spread = float(values.max() - values.min())
    return spread / abs(nominal) / float(temps[-1] - temps[0]) * 1e6


def settling_time(t, v, final, tolerance, start=0.0):
    """Time from start after which v stays within tolerance * |final| of final.

    A record that was already settled at start gives 0.
    """
    times = _scale("t", t)
    values = _vector("v", v)
    _same_length("t", times, "v", values)
    final = _scalar("final", final)
    tolerance = _scalar("tolerance", tolerance)
    start = _scalar("start", start)
    if tolerance <= 0.0:
        raise ValueError("tolerance must be positive")
    if final == 0.0:
        raise ValueError("final is zero, so a relative band has no width")
    if not times[0] <= start < times[-1]:
        raise ValueError(f"start {start} lies outside the record {times[0]} to {times[-1]}")

    band = tolerance * abs(final)
    error = values - final
    outside = np.abs(error) > band
    if outside[-1]:
        raise ValueError("the last sample is outside the band, so the record never settled")

    outside_at = np.nonzero(outside)[0]
    if outside_at.size == 0:
        raise ValueError("no sample lies outside the band, so there is no step to time")
    last = outside_at[-1]

    edge = band if error[last] > 0 else -band
    fraction = (edge - error[last]) / (error[last + 1] - error[last])
    crossing = times[last] + fraction * (times[last + 1] - times[last])
    return max(float(crossing) - start, 0.0)


def phase_margin_deg(freq, loop_gain_complex):
    """Phase margin in degrees and unity-gain frequency of a loop gain T.

    The margin is 180 plus the unwrapped phase of T where |T| first falls
    through 1, so T must be the return ratio whose phase starts near 0.
    """
    frequencies = _scale("freq", freq)
    if frequencies[0] <= 0.0:
        raise ValueError("freq must be positive for log interpolation")
    gain = _vector("loop_gain_complex", loop_gain_complex, dtype=complex)
    _same_length("freq", frequencies, "loop_gain_complex", gain)

    magnitude = np.abs(gain)
    if magnitude[0] <= 1.0:
        raise ValueError(f"|T| starts at {magnitude[0]:.4g}, not above 1")
    below = np.nonzero(magnitude < 1.0)[0]
    if below.size == 0:
        raise ValueError("|T| never falls through 1")
    if np.any(magnitude == 0.0):
        raise ValueError("|T| is zero at some frequency")

    upper = below[0]
    lower = upper - 1
    log_f = np.log(frequencies[[lower, upper]])
    log_m = np.log(magnitude[[lower, upper]])
    fraction = (0.0 - log_m[0]) / (log_m[1] - log_m[0])
    log_unity = log_f[0] + fraction * (log_f[1] - log_f[0])

    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase_unity = phase[lower] + fraction * (phase[upper] - phase[lower])
    return 180.0 + float(phase_unity), float(np.exp(log_unity))


def worst(values, kind):
    """Largest ('max') or smallest ('min') of a list of figures."""
    if kind not in ("max", "min"):
        raise ValueError(f"kind must be 'max' or 'min', not {kind!r}")
    array = _vector("values", list(values))
    return float(array.max() if kind == "max" else array.min())
