"""D1 trim: the record of D1 against the trim code, and the code that the msb search picks."""

import re

import numpy as np

CODES = 64
NOMINAL_CODE = 32
MSB_TARGET = 128
CODES_SPANNED = 254

RECORD = re.compile(r"^d1_(fine|coarse)_(\d+)_ps\s*=\s*([-+0-9.eE]+)\s*$")


def read_record(text):
    """D1 in ps for each range and code, from `d1_RANGE_CODE_ps = value` lines; every code must be there."""
    record = {}
    for line in text.splitlines():
        match = RECORD.match(line.strip())
        if match:
            record.setdefault(match.group(1), {})[int(match.group(2))] = float(match.group(3))
    for name, values in record.items():
        missing = sorted(set(range(CODES)) - set(values))
        if missing:
            raise ValueError(f"{name} range: no D1 for codes {missing}")
    if not record:
        raise ValueError("no d1_RANGE_CODE_ps line")
    return {name: np.array([values[code] for code in range(CODES)]) for name, values in record.items()}


def steps(d1):
    """D1(code + 1) - D1(code) for every code but the last."""
    return np.diff(np.asarray(d1, dtype=float))


def nominal_step(d1):
    """The mean step over the whole range of codes."""
    d1 = np.asarray(d1, dtype=float)
    return (d1[-1] - d1[0]) / (len(d1) - 1)


def worst_step_deviation(d1):
    """The step farthest from the nominal one, as a signed fraction of it."""
    deviation = steps(d1) / nominal_step(d1) - 1
    return float(deviation[np.argmax(np.abs(deviation))])


def monotonic(d1):
    return bool(np.all(steps(d1) > 0))


def msb_step(step_lsb):
    """How far one trim step moves msb_lsb, for a D1 step in LSB (the sum of the weights over 254)."""
    return CODES_SPANNED * (CODES_SPANNED - MSB_TARGET) / CODES_SPANNED**2 * step_lsb


def search_code(msb_untrimmed, step_lsb):
    """The code that brings msb_lsb nearest to 128 if every step adds step_lsb to D1.

    msb_lsb = 254 (D1 + n s) / (S + n s) with D1 and S in LSB and S = 254, so
    n = 254 (128 - msb_untrimmed) / (126 s).
    """
    steps_needed = CODES_SPANNED * (MSB_TARGET - msb_untrimmed) / ((CODES_SPANNED - MSB_TARGET) * step_lsb)
    return int(min(CODES - 1, max(0, np.floor(NOMINAL_CODE + steps_needed + 0.5))))
