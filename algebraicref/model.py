"""Model of the reference: two diodes near their flat points summed by a divider.

    VN   = Vth,n(T) + sqrt(I_N / beta_n(T))     I_N = w_N I_u(T) (1 + lambda (VDD - VN)) - (VN - VC) / R1
    VP   = Vth,p(T) + sqrt(I_P / beta_p(T))     I_P = w_P(code) I_u(T) (1 + lambda (VDD - VP)) - (VP - VC) / R2
    VC   = (VN / R1 + VP / R2) / (1/R1 + 1/R2 + 1/R3)
    VREF = VC + Vos(T)

with Vth(T) = Vth0 + a dT + b dT^2, beta(T) = beta0 (T/T0)^-m exp(c ln^2(T/T0)), the bias law
I_u(T) = I_u0 (T/T0)^n exp(q ln^2(T/T0)) exp(k(T) (VDD - VDD0)), the legs' channel-length
modulation lambda(T), the leakage of each unit left off and R(T) = R0 (1 + tc1 dT + tc2 dT^2),
each quadratic in dT = T - T0.
"""

from dataclasses import dataclass, field, replace
import math

import numpy as np

from algebraicref.tester import HOT_TEMP_C, READ_CODES, TESTER_TEMP_C

T0_K = 300.15
KELVIN = 273.15
BOLTZMANN = 1.380649e-23

CODES = range(16)
GRID_C = np.arange(-20.0, 85.01, 2.5)
CENTRE_C = 32.5

# leg counts in pb units
BASE_UNITS = 10.0
NMOS_UNITS = 4.0
TRIM_UNITS = (1.0, 2.0, 4.0, 8.0)

# divider: unit segment counts of r1 (vn), r2 (vp) and r3 (ground)
SEGMENTS = (51, 47, 22)
SEGMENT_OHM = 100.5e3   # w 0.35 um, l 100 um, heads included, tt at 27 c


def kelvin(temp_c):
    return temp_c + KELVIN


def curvature_ppm(temps_c, values):
    """Second-order term of a parabola fitted about 32.5 C, in ppm/C^2 of the value at 27 C."""
    temps_c = np.asarray(temps_c, dtype=float)
    values = np.asarray(values, dtype=float)
    return float(np.polyfit(temps_c - CENTRE_C, values, 2)[0]) / float(np.interp(27.0, temps_c, values)) * 1e6


def quadratic_through(x, y):
    """Coefficients (c0, c1, c2) of y = c0 + c1 x + c2 x^2 through three points, or a line through two."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.shape != y.shape or x.size not in (2, 3) or not np.all(np.isfinite(y)):
        raise ValueError(f"need two or three finite points, got x {x.tolist()} y {y.tolist()}")
    if len(set(x.tolist())) != x.size:
        raise ValueError(f"points share an abscissa: {x.tolist()}")
    degree = x.size - 1
    coefficients = np.polyfit(x, y, degree)[::-1]
    return tuple(float(c) for c in coefficients) + (0.0,) * (2 - degree)


# diode

def gate_source_voltage(vth, beta, current):
    if current <= 0:
        raise ValueError(f"diode current {current} is not positive")
    return vth + math.sqrt(current / beta)


@dataclass
class Diode:
    vth0: float
    dvth_dt: float
    d2vth_dt2: float
    beta0: float
    mobility_exponent: float
    mobility_curvature: float = 0.0

    def vth(self, temp_k):
        dt = temp_k - T0_K
        return self.vth0 + self.dvth_dt * dt + self.d2vth_dt2 * dt * dt

    def beta(self, temp_k):
        x = math.log(temp_k / T0_K)
        return self.beta0 * math.exp(-self.mobility_exponent * x + self.mobility_curvature * x * x)

    def vgs(self, current, temp_k):
        return gate_source_voltage(self.vth(temp_k), self.beta(temp_k), current)

    def gm(self, current, temp_k):
        return 2.0 * math.sqrt(self.beta(temp_k) * current)


def fit_square_law(currents, vgs):
    """(Vth, beta) of VGS = Vth + sqrt(I / beta) by least squares over two or more currents."""
    currents = np.asarray(currents, dtype=float)
    vgs = np.asarray(vgs, dtype=float)
    if currents.shape != vgs.shape or currents.size < 2:
        raise ValueError("need matching currents and voltages, at least two")
    if not (np.all(np.isfinite(currents)) and np.all(np.isfinite(vgs))) or np.any(currents <= 0):
        raise ValueError("currents must be positive and voltages finite")
    root = np.sqrt(currents)
    slope, vth = np.polyfit(root, vgs, 1)
    if slope <= 0:
        raise ValueError("vgs does not rise with the diode current")
    return float(vth), float(1.0 / slope ** 2)


def fit_diode(temps_k, currents, vgs):
    """Diode from a square-law fit at each temperature, Vth quadratic in T, ln beta in ln T."""
    temps_k = np.asarray(temps_k, dtype=float)
    if temps_k.size not in (2, 3):
        raise ValueError("need two or three temperatures")
    if len(currents) != temps_k.size or len(vgs) != temps_k.size:
        raise ValueError("need one current and voltage set a temperature")
    fits = [fit_square_law(i, v) for i, v in zip(currents, vgs)]
    vth0, dvth, d2vth = quadratic_through(temps_k - T0_K, [vth for vth, _ in fits])
    log_beta0, minus_m, curvature = quadratic_through(np.log(temps_k / T0_K), [math.log(b) for _, b in fits])
    return Diode(vth0, dvth, d2vth, math.exp(log_beta0), -minus_m, curvature)


# bias law

def polynomial(coefficients, dt):
    return sum(c * dt ** power for power, c in enumerate(coefficients))


@dataclass
class BiasLaw:
    unit0_a: float
    exponent: float
    curvature: float = 0.0
    supply_law: tuple = (0.0, 0.0, 0.0)   # k(T) = d ln I / dVDD in 1/V, quadratic in dT
    vdd0: float = 1.8

    def unit_current(self, temp_k, vdd=None):
        x = math.log(temp_k / T0_K)
        supply = 0.0 if vdd is None else polynomial(self.supply_law, temp_k - T0_K) * (vdd - self.vdd0)
        return self.unit0_a * math.exp(self.exponent * x + self.curvature * x * x + supply)


def fit_bias_law(temps_k, unit_currents, vdd0, supply_coefficients=(0.0, 0.0, 0.0)):
    temps_k = np.asarray(temps_k, dtype=float)
    unit_currents = np.asarray(unit_currents, dtype=float)
    if np.any(unit_currents <= 0) or not np.all(np.isfinite(unit_currents)):
        raise ValueError(f"unit currents must be positive: {unit_currents.tolist()}")
    log_i0, exponent, curvature = quadratic_through(np.log(temps_k / T0_K), np.log(unit_currents))
    supply_law = quadratic_through(temps_k - T0_K, supply_coefficients)
    return BiasLaw(math.exp(log_i0), exponent, curvature, supply_law, vdd0)


# divider and buffer

@dataclass
class Resistor:
    r0_ohm: float
    tc1: float = 0.0
    tc2: float = 0.0

    def ohm(self, temp_k):
        dt = temp_k - T0_K
        return self.r0_ohm * (1.0 + self.tc1 * dt + self.tc2 * dt * dt)


def fit_resistor(temps_k, ohms):
    r0, slope, curve = quadratic_through(np.asarray(temps_k, dtype=float) - T0_K, ohms)
    if r0 <= 0:
        raise ValueError(f"resistance {r0} is not positive")
    return Resistor(r0, slope / r0, curve / r0)


def nominal_divider():
    return Divider(*(Resistor(n * SEGMENT_OHM) for n in SEGMENTS))


@dataclass
class Divider:
    r1: Resistor
    r2: Resistor
    r3: Resistor

    def conductances(self, temp_k):
        return tuple(1.0 / r.ohm(temp_k) for r in (self.r1, self.r2, self.r3))

    def weights(self, temp_k=T0_K):
        g1, g2, g3 = self.conductances(temp_k)
        total = g1 + g2 + g3
        return g1 / total, g2 / total

    def vc(self, vn, vp, temp_k):
        a, b = self.weights(temp_k)
        return a * vn + b * vp

    def draws(self, vn, vp, vc, temp_k):
        g1, g2, _ = self.conductances(temp_k)
        return (vn - vc) * g1, (vp - vc) * g2

    def thevenin_ohm(self, temp_k):
        return 1.0 / sum(self.conductances(temp_k))


@dataclass
class Buffer:
    """VREF - VC = Vos(T) + e(T) VC, with e the unity-gain loop's tracking error."""
    offset_law: tuple = (0.0, 0.0, 0.0)
    tracking_law: tuple = (0.0, 0.0, 0.0)

    def offset(self, temp_k, vc=0.0):
        dt = temp_k - T0_K
        return polynomial(self.offset_law, dt) + polynomial(self.tracking_law, dt) * vc


def fit_buffer(temps_k, inputs_low, outputs_low, inputs_high, outputs_high):
    """From VREF - VC at two input levels at each temperature."""
    inputs_low, outputs_low, inputs_high, outputs_high = (
        np.asarray(values, dtype=float) for values in (inputs_low, outputs_low, inputs_high, outputs_high))
    if np.any(inputs_high <= inputs_low):
        raise ValueError("buffer inputs must be apart")
    tracking = (outputs_high - outputs_low) / (inputs_high - inputs_low)
    offsets = outputs_low - tracking * inputs_low
    dt = np.asarray(temps_k, dtype=float) - T0_K
    return Buffer(quadratic_through(dt, offsets), quadratic_through(dt, tracking))


NIL_LEAKAGE_A = 10e-12


@dataclass
class Leakage:
    """A small current that grows exponentially with temperature: sign exp(c0 + c1 dT + c2 dT^2)."""
    sign: float = 0.0
    law: tuple = (0.0, 0.0, 0.0)

    def current(self, temp_k):
        return self.sign * math.exp(polynomial(self.law, temp_k - T0_K)) if self.sign else 0.0


def fit_leakage(temps_k, currents):
    currents = np.asarray(currents, dtype=float)
    if not np.all(np.isfinite(currents)):
        raise ValueError(f"leakage currents must be finite: {currents.tolist()}")
    largest = float(np.max(np.abs(currents)))
    if largest == 0.0:
        return Leakage()
    sign = float(np.sign(currents[np.argmax(np.abs(currents))]))

    # a cold point of the other sign is taken as nil if it is under 10 pA or 5% of the hot one
    aligned = currents * sign
    if np.any(aligned < -max(0.05 * largest, NIL_LEAKAGE_A)):
        raise ValueError(f"leakage changes sign across temperature: {currents.tolist()}")
    aligned = np.maximum(aligned, 1e-4 * largest)
    return Leakage(sign, quadratic_through(np.asarray(temps_k, dtype=float) - T0_K, np.log(aligned)))


# legs and the whole reference

@dataclass
class Legs:
    nmos_law: tuple = (NMOS_UNITS, 0.0, 0.0)    # w_N(T) in units, quadratic in dT
    base: float = BASE_UNITS
    trim: tuple = TRIM_UNITS
    lambda_law: tuple = (0.0, 0.0, 0.0)         # lambda(T) in 1/V, quadratic in dT
    leak: Leakage = field(default_factory=Leakage)   # one unit left off

    def nmos(self, temp_k=T0_K):
        return polynomial(self.nmos_law, temp_k - T0_K)

    def channel_modulation(self, temp_k, vsd):
        return 1.0 + polynomial(self.lambda_law, temp_k - T0_K) * vsd

    def leakage(self, temp_k):
        return self.leak.current(temp_k)

    def pmos(self, code):
        if code not in CODES:
            raise ValueError(f"trim code {code} outside 0 to 15")
        return self.base + sum(weight for bit, weight in enumerate(self.trim) if (code >> bit) & 1)

    def pmos_off(self, code):
        return sum(self.trim) + self.base - self.pmos(code)

    def weight_error_pct(self):
        """Largest departure of a trim leg from its design weight, in percent."""
        return max(abs(weight / design - 1.0) * 100.0 for weight, design in zip(self.trim, TRIM_UNITS))


@dataclass
class Operating:
    vn: float
    vp: float
    vc: float
    vref: float
    i_n: float
    i_p: float
    unit_a: float


@dataclass
class Reference:
    nmos: Diode
    pmos: Diode
    bias: BiasLaw
    divider: Divider
    buffer: Buffer = field(default_factory=Buffer)
    legs: Legs = field(default_factory=Legs)
    into_vn: Leakage = field(default_factory=Leakage)   # the test mux, switched off
    into_vp: Leakage = field(default_factory=Leakage)

    def solve(self, temp_c, code, vdd=None):
        temp_k = kelvin(temp_c)
        vdd = self.bias.vdd0 if vdd is None else vdd
        unit = self.bias.unit_current(temp_k, vdd)
        vn = self.nmos.vgs(self.legs.nmos(temp_k) * unit, temp_k)
        vp = self.pmos.vgs(self.legs.pmos(code) * unit, temp_k)

        # the divider draws about a tenth of each branch, so this settles in a few passes
        for _ in range(100):
            legs_n = self.legs.nmos(temp_k) * unit * self.legs.channel_modulation(temp_k, vdd - vn)
            legs_p = (self.legs.pmos(code) * unit * self.legs.channel_modulation(temp_k, vdd - vp)
                      + self.legs.pmos_off(code) * self.legs.leakage(temp_k))
            vc = self.divider.vc(vn, vp, temp_k)
            draw_n, draw_p = self.divider.draws(vn, vp, vc, temp_k)
            legs_n += self.into_vn.current(temp_k)
            legs_p += self.into_vp.current(temp_k)
            vn_next = self.nmos.vgs(legs_n - draw_n, temp_k)
            vp_next = self.pmos.vgs(legs_p - draw_p, temp_k)
            settled = abs(vn_next - vn) < 1e-10 and abs(vp_next - vp) < 1e-10
            vn, vp = vn_next, vp_next
            if settled:
                break
        else:
            raise ArithmeticError(f"model did not settle at {temp_c} C, code {code}")
        vc = self.divider.vc(vn, vp, temp_k)
        draw_n, draw_p = self.divider.draws(vn, vp, vc, temp_k)
        return Operating(vn, vp, vc, vc + self.buffer.offset(temp_k, vc), legs_n - draw_n, legs_p - draw_p, unit)

    def vref(self, temp_c, code, vdd=None):
        return self.solve(temp_c, code, vdd).vref

    def slope_ppm(self, code, vdd=None, low_c=-20.0, high_c=85.0):
        low, high = self.vref(low_c, code, vdd), self.vref(high_c, code, vdd)
        return (high - low) / (high_c - low_c) / self.vref(27.0, code, vdd) * 1e6

    def box_tc_ppm(self, code, vdd=None, temps_c=np.arange(-20.0, 85.01, 2.5)):
        values = [self.vref(t, code, vdd) for t in temps_c]
        return (max(values) - min(values)) / (self.vref(27.0, code, vdd) * (temps_c[-1] - temps_c[0])) * 1e6

    def curvature_ppm(self, code, vdd=None):
        return curvature_ppm(GRID_C, [self.vref(t, code, vdd) for t in GRID_C])

    def trim_search(self, vdd=None):
        """Code of the smallest box tc over all 16 codes."""
        tcs = [self.box_tc_ppm(code, vdd) for code in CODES]
        return min(CODES, key=lambda code: (tcs[code], code))

    def sensitivities(self, temp_c, code, vdd=None):
        """VREF against each parameter that process, passives or mismatch move, at one point."""
        base = self.vref(temp_c, code, vdd)
        step = 1e-4

        def moved(**changes):
            model = self
            for name, value in changes.items():
                model = replace(model, **{name: value})
            return (model.vref(temp_c, code, vdd) - base) / step

        return {
            "vth_n": moved(nmos=replace(self.nmos, vth0=self.nmos.vth0 + step)),
            "vth_p": moved(pmos=replace(self.pmos, vth0=self.pmos.vth0 + step)),
            "log_unit": moved(bias=replace(self.bias, unit0_a=self.bias.unit0_a * math.exp(step))),
            "log_nmos_legs": moved(legs=replace(self.legs, nmos_law=tuple(c * math.exp(step) for c in self.legs.nmos_law))),
            "log_pmos_legs": moved(legs=replace(self.legs, base=self.legs.base * math.exp(step),
                                                trim=tuple(w * math.exp(step) for w in self.legs.trim))),
            "log_r1": moved(divider=replace(self.divider, r1=replace(self.divider.r1, r0_ohm=self.divider.r1.r0_ohm * math.exp(step)))),
            "log_r2": moved(divider=replace(self.divider, r2=replace(self.divider.r2, r0_ohm=self.divider.r2.r0_ohm * math.exp(step)))),
            "offset": 1.0,
        }


def error_terms_mv(sensitivities, sigmas):
    """One-sigma VREF error of each contributor, mV: sensitivity times the contributor's own sigma."""
    missing = sorted(set(sigmas) - set(sensitivities))
    if missing:
        raise KeyError(f"no sensitivity for {missing}")
    terms = {name: abs(sensitivities[name]) * sigma * 1e3 for name, sigma in sigmas.items()}
    terms["total"] = math.sqrt(sum(value ** 2 for value in terms.values()))
    return terms


# trim search from the tester's readings at 27 c
#
# The PMOS diode is fitted at 27 C from VP at the two read codes, with the bias copy giving the
# leg currents. Its slope is dVP/dT = dVth/dT + kappa Vov / (2 T), where kappa lumps the rise of
# the bias current and the fall of beta. The NMOS overdrive is set by the bias generator's
# resistor-ratio voltage, not by the threshold or the sheet, so its slope keeps its typical value.

CENTRE_K = kelvin(CENTRE_C)

# fixed coefficients, fitted by scripts/fit_tester.py to a trim run at tt
COEFFICIENTS = {
    "dvtp_dt": -1.6325e-03,
    "kappa_p": 1.6145,
    "sn_typical": 9.2612e-04,
}


def divider_draw(node_v, vc, segments):
    return (node_v - vc) / (segments * SEGMENT_OHM)


def pmos_current(readings, code, vp):
    return Legs().pmos(code) * readings.unit_a - divider_draw(vp, readings.vref, SEGMENTS[1])


def fit_pmos(readings):
    """(Vth, 1/sqrt(beta)) of the PMOS diode from VP at the two read codes."""
    low, high = READ_CODES
    i_low = pmos_current(readings, low, readings.vp_low)
    i_high = pmos_current(readings, high, readings.vp_high)
    if not (0 < i_low < i_high):
        raise ValueError("bias copy reading gives no rising pmos current")
    rise = readings.vp_high - readings.vp_low
    if rise <= 0:
        raise ValueError("vp does not rise with the trim code")
    vth, beta = fit_square_law([i_low, i_high], [readings.vp_low, readings.vp_high])
    return vth, 1.0 / math.sqrt(beta)


def diode_slope(dvth_dt, kappa, overdrive, temp_k):
    return dvth_dt + 0.5 * kappa * overdrive / temp_k


def predicted_slopes_ppm(readings, coefficients=COEFFICIENTS):
    """Output slope at 32.5 C for every code, in ppm/C of VREF."""
    for name in ("unit_a", "vn", "vref", "vp_low", "vp_high"):
        value = getattr(readings, name)
        if not math.isfinite(value) or value <= 0:
            raise ValueError(f"reading {name} is missing or not positive: {value}")
    vth, inv_sqrt_beta = fit_pmos(readings)
    a, b = nominal_divider().weights()
    # scaling the nmos slope by the bias copy's current only carried the copy leg's own
    # mismatch into the prediction, which tripled the spread of the picked code at tt
    slope_n = coefficients["sn_typical"]
    slopes = []
    for code in CODES:
        # vp of this code from the fit, settled against its own divider draw
        vp = readings.vp_low
        for _ in range(4):
            current = pmos_current(readings, code, vp)
            vp = vth + inv_sqrt_beta * math.sqrt(current)
        overdrive = inv_sqrt_beta * math.sqrt(current)
        slope_p = diode_slope(coefficients["dvtp_dt"], coefficients["kappa_p"], overdrive, CENTRE_K)
        slopes.append((a * slope_n + b * slope_p) / readings.vref * 1e6)
    return slopes


def pick_code(readings, coefficients=COEFFICIENTS):
    """The trim search: the code whose predicted slope is nearest zero."""
    slopes = predicted_slopes_ppm(readings, coefficients)
    return min(CODES, key=lambda code: (abs(slopes[code]), code))


# two-point trim from vref read at 27 c and 85 c
#
# For V = a + b x + c x^2 with x = T - 32.5, the chord from 27 C to 85 C is b + 47 c, so the slope
# at the range's centre is the chord less 47 c. Both chord and curvature follow the PMOS legs'
# overdrive, so they are taken as lines in the square root of the PMOS units. On the model at tt
# that leaves 0.7 ppm/C at code 8 between codes 4 and 12, where a line in the units leaves 3 ppm/C.

CHORD_OFFSET_C = ((HOT_TEMP_C - CENTRE_C) ** 2 - (TESTER_TEMP_C - CENTRE_C) ** 2) / (HOT_TEMP_C - TESTER_TEMP_C)

# the model's curvature at tt and 1.8 V, in ppm/C^2 of VREF at 27 C (Reference.curvature_ppm,
# printed by the model bench as curvature_code0_ppm and curvature_code15_ppm), fitted by a model
# bench run at tt on the drawn bias generator.
TWO_POINT_COEFFICIENTS = {
    "curvature_code0": 0.1983,
    "curvature_code15": 0.1156,
}


def root_units(code):
    return math.sqrt(Legs().pmos(code))


def chord_slopes_ppm(readings):
    """Measured chord from 27 C to 85 C at each read code, in ppm/C of VREF at 27 C."""
    codes = list(readings.codes)
    if len(codes) < 2:
        raise ValueError(f"two-point trim needs readings at two or more codes, got {len(codes)}")
    for name in ("vref_27", "vref_85"):
        count = len(getattr(readings, name))
        if count != len(codes):
            raise ValueError(f"two-point readings hold {len(codes)} codes but {count} {name} values")
    for code in codes:
        if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or code not in CODES:
            raise ValueError(f"two-point read code {code!r} is not a code from 0 to 15")
    if len(set(codes)) != len(codes):
        raise ValueError(f"two-point read codes repeat: {codes}")
    chords = []
    for code, cold, hot in zip(codes, readings.vref_27, readings.vref_85):
        for name, value in (("vref_27", cold), ("vref_85", hot)):
            try:
                number = float(value)
            except (TypeError, ValueError):
                number = math.nan
            if not math.isfinite(number) or number <= 0:
                raise ValueError(f"two-point reading {name} at code {code} is missing or not positive: {value!r}")
        chords.append((float(hot) - float(cold)) / (HOT_TEMP_C - TESTER_TEMP_C) / float(cold) * 1e6)
    return codes, chords


def two_point_curvatures_ppm(coefficients=TWO_POINT_COEFFICIENTS):
    low, high = root_units(0), root_units(15)
    start, end = coefficients["curvature_code0"], coefficients["curvature_code15"]
    return [start + (end - start) * (root_units(code) - low) / (high - low) for code in CODES]


def two_point_slopes_ppm(readings, coefficients=TWO_POINT_COEFFICIENTS):
    """Slope at 32.5 C for every code, in ppm/C of VREF at 27 C, from the measured chords."""
    codes, chords = chord_slopes_ppm(readings)
    rise, offset = np.polyfit([root_units(code) for code in codes], chords, 1)
    if not rise > 0:
        raise ValueError(f"chord slope does not rise with the trim code: {dict(zip(codes, chords))}")
    curvatures = two_point_curvatures_ppm(coefficients)
    return [offset + rise * root_units(code) - CHORD_OFFSET_C * curvatures[code] for code in CODES]


def parabola_box_tc_ppm(slope, curvature):
    """Box TC over the grid of a parabola about 32.5 C given in ppm of VREF at 27 C."""
    x = GRID_C - CENTRE_C
    values = slope * x + curvature * x * x
    return float(values.max() - values.min()) / (GRID_C[-1] - GRID_C[0])


def two_point_tcs_ppm(readings, coefficients=TWO_POINT_COEFFICIENTS):
    slopes = two_point_slopes_ppm(readings, coefficients)
    curvatures = two_point_curvatures_ppm(coefficients)
    return [parabola_box_tc_ppm(slope, curvature) for slope, curvature in zip(slopes, curvatures)]


def pick_code_two_point(readings, coefficients=TWO_POINT_COEFFICIENTS):
    """The code of the least predicted box TC over -20 to 85 C."""
    tcs = two_point_tcs_ppm(readings, coefficients)
    return min(CODES, key=lambda code: (tcs[code], code))


# output noise from the blocks' own noise

@dataclass
class NoiseBlocks:
    freq: np.ndarray
    unit_correlated: np.ndarray   # one unit leg's current through pb, A^2/Hz
    unit_own: np.ndarray          # one unit leg's own channel noise, A^2/Hz
    nmos_diode: np.ndarray        # diode voltage under a noiseless current, V^2/Hz
    pmos_diode: np.ndarray
    divider: np.ndarray           # vc with vn and vp held, V^2/Hz
    vc_per_vn: np.ndarray         # complex transfer to vc
    vc_per_vp: np.ndarray
    vref_per_vc: np.ndarray       # complex, the buffer in unity gain
    buffer: np.ndarray            # vref with the buffer's input held, V^2/Hz


def output_noise(reference, blocks, temp_c, code, vdd=None):
    """Output noise density, V^2/Hz, and the share of each contributor."""
    temp_k = kelvin(temp_c)
    point = reference.solve(temp_c, code, vdd)
    g1, g2, _ = reference.divider.conductances(temp_k)
    gm_n = reference.nmos.gm(point.i_n, temp_k)
    gm_p = reference.pmos.gm(point.i_p, temp_k)
    node_n, node_p = gm_n + g1, gm_p + g2
    units_n = reference.legs.nmos(temp_k)
    units_p = reference.legs.pmos(code)
    to_n, to_p = np.abs(blocks.vc_per_vn) ** 2, np.abs(blocks.vc_per_vp) ** 2
    to_out = np.abs(blocks.vref_per_vc) ** 2

    # pb moves every leg together, so its share adds in amplitude
    correlated = np.sqrt(np.clip(blocks.unit_correlated, 0.0, None))
    bias = np.abs(blocks.vc_per_vn * units_n * correlated / node_n
                  + blocks.vc_per_vp * units_p * correlated / node_p) ** 2
    legs = blocks.unit_own * (units_n * to_n / node_n ** 2 + units_p * to_p / node_p ** 2)
    diodes = (blocks.nmos_diode * (gm_n / node_n) ** 2 * to_n
              + blocks.pmos_diode * (gm_p / node_p) ** 2 * to_p)
    parts = {
        "bias": bias * to_out,
        "legs": legs * to_out,
        "diodes": diodes * to_out,
        "divider": blocks.divider * to_out,
        "buffer": blocks.buffer,
    }
    return sum(parts.values()), parts


def integrated_uvrms(freq, density):
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.size < 2 or freq.shape != density.shape or np.any(np.diff(freq) <= 0):
        raise ValueError("noise density needs a rising frequency scale of matching length")
    if np.any(density < 0) or not np.all(np.isfinite(density)):
        raise ValueError("noise density must be finite and not negative")
    area = np.sum(0.5 * (density[1:] + density[:-1]) * np.diff(freq))
    return float(np.sqrt(area)) * 1e6
