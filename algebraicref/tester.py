"""Tester procedure: one-point trim code from readings at 27 C and 1.8 V.

The PMOS diode is written as VP = Vt + sqrt(I / beta). Two readings of VP at
codes 4 and 12, with the bias copy giving the leg currents, fix Vt and beta
of this part at 27 C. Its slope then follows
    dVP/dT = dVt/dT + 0.5 * Vov * kappa / T,
where kappa lumps the rise of the bias current and the fall of beta with
temperature. The NMOS diode's overdrive is set by the bias generator's
resistor-ratio voltage, not by the threshold or the sheet, so its slope is
taken at its typical value. The divider sums the two slopes with fixed
weights.
"""

from dataclasses import dataclass
import math

CODES = range(16)
READ_CODES = (4, 12)
UNTRIMMED_CODE = 8

# leg counts in pb units
BASE_UNITS = 10.0
STEP_UNITS = 1.0

# divider: unit segment counts of r1 (vn), r2 (vp) and r3 (ground)
SEGMENTS = (51, 47, 22)
SEGMENT_OHM = 100.5e3   # w 0.35 um, l 100 um, heads included, tt at 27 c

CENTRE_K = 273.15 + 32.5

# fixed coefficients, fitted by scripts/fit_tester.py to a trim run at tt
COEFFICIENTS = {
    "dvtp_dt": -1.6339e-03,
    "kappa_p": 1.5850,
    "sn_typical": 8.9291e-04,
}


@dataclass
class Readings:
    unit_a: float
    vn: float
    vref: float
    vp_low: float
    vp_high: float


def weights():
    conductances = [1.0 / n for n in SEGMENTS]
    total = sum(conductances)
    return conductances[0] / total, conductances[1] / total


def leg_units(code):
    if code not in CODES:
        raise ValueError(f"trim code {code} outside 0 to 15")
    return BASE_UNITS + STEP_UNITS * code


def divider_draw(node_v, vc, segments):
    return (node_v - vc) / (segments * SEGMENT_OHM)


def pmos_current(readings, code, vp):
    return leg_units(code) * readings.unit_a - divider_draw(vp, readings.vref, SEGMENTS[1])


def fit_pmos(readings):
    """Returns (vt, 1/sqrt(beta)) of the PMOS diode from the two VP readings."""
    low, high = READ_CODES
    i_low = pmos_current(readings, low, readings.vp_low)
    i_high = pmos_current(readings, high, readings.vp_high)
    if not (0 < i_low < i_high):
        raise ValueError("bias copy reading gives no rising pmos current")
    rise = readings.vp_high - readings.vp_low
    if rise <= 0:
        raise ValueError("vp does not rise with the trim code")
    inv_sqrt_beta = rise / (math.sqrt(i_high) - math.sqrt(i_low))
    vt = readings.vp_low - inv_sqrt_beta * math.sqrt(i_low)
    return vt, inv_sqrt_beta


def predicted_slopes_ppm(readings, coefficients=COEFFICIENTS):
    """Output slope at 32.5 C for every code, in ppm/C of VREF."""
    for name in ("unit_a", "vn", "vref", "vp_low", "vp_high"):
        value = getattr(readings, name)
        if not math.isfinite(value) or value <= 0:
            raise ValueError(f"reading {name} is missing or not positive: {value}")
    vt, inv_sqrt_beta = fit_pmos(readings)
    a, b = weights()
    # scaling the nmos slope by the bias copy's current only carried the copy leg's own
    # mismatch into the prediction, which tripled the spread of the picked code at tt
    sn = coefficients["sn_typical"]
    slopes = []
    for code in CODES:
        # vp of this code from the fit, settled against its own divider draw
        vp = readings.vp_low
        for _ in range(4):
            current = pmos_current(readings, code, vp)
            vp = vt + inv_sqrt_beta * math.sqrt(current)
        vov = inv_sqrt_beta * math.sqrt(current)
        sp = coefficients["dvtp_dt"] + 0.5 * coefficients["kappa_p"] * vov / CENTRE_K
        slopes.append((a * sn + b * sp) / readings.vref * 1e6)
    return slopes


def pick_code(readings, coefficients=COEFFICIENTS):
    slopes = predicted_slopes_ppm(readings, coefficients)
    return min(CODES, key=lambda code: (abs(slopes[code]), code))
