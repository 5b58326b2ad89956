import numpy as np
import pytest

from rostime.trim import (CODES, NOMINAL_CODE, monotonic, msb_step, nominal_step, read_record, search_code,
                          worst_step_deviation)


def linear(step=6.0, start=1000.0):
    return start + step * np.arange(CODES)


def record_text(fine, coarse=None):
    lines = [f"d1_fine_{code}_ps = {value:.4f}" for code, value in enumerate(fine)]
    if coarse is not None:
        lines += [f"d1_coarse_{code}_ps = {value:.4f}" for code, value in enumerate(coarse)]
    return "\n".join(["some ngspice line"] + lines) + "\n"


def test_read_record_both_ranges():
    record = read_record(record_text(linear(), linear(24.0, 4000.0)))
    assert set(record) == {"fine", "coarse"}
    assert record["coarse"][NOMINAL_CODE] == pytest.approx(4000.0 + 24.0 * NOMINAL_CODE)


def test_read_record_needs_every_code():
    text = record_text(linear()).replace("d1_fine_17_ps", "other_17_ps")
    with pytest.raises(ValueError, match="17"):
        read_record(text)


def test_read_record_needs_a_record():
    with pytest.raises(ValueError):
        read_record("nothing here\n")


def test_linear_record():
    d1 = linear(6.0)
    assert nominal_step(d1) == pytest.approx(6.0)
    assert worst_step_deviation(d1) == pytest.approx(0.0)
    assert monotonic(d1)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_step_is_the_largest_either_way(order):
    steps = np.full(CODES - 1, 6.0)
    steps[10], steps[40] = 6.0 + 3.0 * order, 6.0 - 1.5 * order
    d1 = np.concatenate([[1000.0], 1000.0 + np.cumsum(steps)])
    mean = steps.mean()
    assert worst_step_deviation(d1) == pytest.approx((6.0 + 3.0 * order) / mean - 1)


def test_a_falling_step_is_not_monotonic():
    d1 = linear(6.0)
    d1[33:] -= 7.0
    assert not monotonic(d1)


def test_msb_step_is_about_half_the_d1_step():
    assert msb_step(1.0) == pytest.approx(126 / 254)


@pytest.mark.parametrize("msb, code", [(128.0, 32), (126.0, 38), (130.0, 26), (100.0, 63), (160.0, 0)])
def test_search_code(msb, code):
    # 126.0 needs 254 * 2 / (126 * 0.63) = 6.40 steps up
    assert search_code(msb, 0.63) == code


def test_search_lands_near_128():
    for msb in np.linspace(120.0, 136.0, 33):
        code = search_code(msb, 0.63)
        steps = code - NOMINAL_CODE
        trimmed = 254 * (msb + steps * 0.63) / (254 + steps * 0.63)
        assert abs(trimmed - 128) <= msb_step(0.63) / 2 + 1e-9
