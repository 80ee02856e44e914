"""Tester sequence at 27 C and 1.8 V, and the readings it takes through TPIN.

The code is picked from these readings by the model's trim search (algebraicref.model.pick_code).
EN is held high for the whole sequence, and the first wait counts from the later of the supply and EN.
"""

from dataclasses import dataclass

READ_CODES = (4, 12)
UNTRIMMED_CODE = 8
TESTER_VDD = 1.8
TESTER_TEMP_C = 27.0
FORCE_V = 0.9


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
