"""Tester sequence at 27 C and 1.8 V, and the readings it takes through TPIN.

The code is picked from these readings by the model's trim search (algebraicref.model.pick_code).
EN is held high for the whole sequence, and the first wait counts from the later of the supply and EN.
The two-point procedure adds VREF at two or more codes, read after SEQUENCE in the same insertion
and again in a second insertion at 85 C (algebraicref.model.pick_code_two_point).
"""

from dataclasses import dataclass

READ_CODES = (4, 12)
UNTRIMMED_CODE = 8
TESTER_VDD = 1.8
TESTER_TEMP_C = 27.0
FORCE_V = 0.9
HOT_TEMP_C = 85.0
TWO_POINT_CODES = READ_CODES


@dataclass
class Readings:
    unit_a: float
    vn: float
    vref: float
    vp_low: float
    vp_high: float


@dataclass
class Step:
    reading: str
    tsel: int
    code: int
    forced: bool      # tpin held at FORCE_V and its current read
    settle_us: float  # wait after the setting before the reading


# settling waits: 50 us after power-up (start-up row), 100 us after a select (test pin row)
SEQUENCE = (
    Step("unit_a", 3, UNTRIMMED_CODE, True, 50.0),
    Step("vref", 3, UNTRIMMED_CODE, True, 0.0),
    Step("vn", 1, UNTRIMMED_CODE, False, 100.0),
    Step("vp_low", 2, READ_CODES[0], False, 100.0),
    Step("vp_high", 2, READ_CODES[1], False, 100.0),
)


@dataclass
class TwoPointReadings:
    codes: tuple
    vref_27: tuple    # one reading per code, in the order of codes
    vref_85: tuple


# VREF is read as in SEQUENCE, with the bias copy selected and TPIN forced. Every step waits
# 100 us, which covers the start-up at the 85 C insertion and each change of select or code.
TWO_POINT_SEQUENCE = tuple(Step(f"vref_code{code}", 3, code, True, 100.0) for code in TWO_POINT_CODES)
