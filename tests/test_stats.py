from itertools import permutations

import numpy as np
import pytest

from rostime.stats import fit_line, histogram_linearity, transition_linearity, worst

LSB = 20e-12
CODES = 256
WIDE_CODE = 10


# worst case

@pytest.mark.parametrize("order", list(permutations(range(3))))
def test_worst_in_any_order(order):
    figures = {"tt": 1.0, "slow_cold": 5.0, "fast_hot": 3.0}
    labels = [list(figures)[i] for i in order]
    values = [figures[label] for label in labels]

    highest = worst(values, labels, by="max")
    assert (highest.value, highest.label) == (5.0, "slow_cold")
    assert highest.index == labels.index("slow_cold")

    lowest = worst(values, labels, by="min")
    assert (lowest.value, lowest.label) == (1.0, "tt")


def test_worst_examples():
    assert worst([1, 5, 3]).value == 5 and worst([1, 5, 3]).index == 1
    assert worst([3, 5, 1]).value == 5 and worst([3, 5, 1]).index == 1
    assert worst([1, 5, 3], ["a", "b", "c"]).label == "b"
    assert worst([3, 5, 1], ["c", "b", "a"]).label == "b"


def test_worst_magnitude_keeps_sign():
    assert worst([2.0, -7.0, 5.0], by="abs") == (-7.0, 1, 1)
    assert worst([-2.0, 7.0, -5.0], ["a", "b", "c"], by="abs") == (7.0, 1, "b")
    assert worst([-2.0, -7.0, -5.0], by="max") == (-2.0, 0, 0)


@pytest.mark.parametrize(
    "values, labels, by",
    [([], None, "max"), ([1.0, np.nan], None, "max"), ([1.0, 2.0], ["a"], "max"), ([1.0], None, "median")],
)
def test_worst_rejects(values, labels, by):
    with pytest.raises(ValueError):
        worst(values, labels, by)


# line fit

def test_fit_line():
    x = np.array([0.0, 1.0, 2.0, 3.0])
    # deviations with zero mean and no slope of their own
    bump = np.array([0.1, -0.1, -0.1, 0.1])
    line = fit_line(x, 2 * x + 1 + bump)
    assert line.slope == pytest.approx(2.0, rel=1e-12)
    assert line.offset == pytest.approx(1.0, rel=1e-12)
    assert line.deviation == pytest.approx(bump, abs=1e-12)


def test_fit_line_rejects():
    with pytest.raises(ValueError):
        fit_line([1.0, 1.0], [0.0, 1.0])
    with pytest.raises(ValueError):
        fit_line([1.0, 2.0], [0.0])


# linearity from transitions

def ideal_transitions(offset=3e-12):
    """Transition into code k at offset + k * LSB, for k = 1 .. CODES - 1."""
    return offset + LSB * np.arange(1, CODES)


def test_ideal_converter():
    result = transition_linearity(ideal_transitions())
    assert result.lsb == pytest.approx(LSB, rel=1e-12)
    assert result.dnl_codes[0] == 1 and result.dnl_codes[-1] == CODES - 2
    assert result.inl_codes[0] == 1 and result.inl_codes[-1] == CODES - 1
    assert np.max(np.abs(result.dnl)) < 1e-9
    assert np.max(np.abs(result.inl)) < 1e-9


def test_gain_and_offset_are_not_linearity():
    result = transition_linearity(1.3 * ideal_transitions(offset=-40e-12))
    assert result.lsb == pytest.approx(1.3 * LSB, rel=1e-12)
    assert np.max(np.abs(result.dnl)) < 1e-9
    assert np.max(np.abs(result.inl)) < 1e-9


def wide_code_check(result):
    dnl = dict(zip(result.dnl_codes, result.dnl))
    inl = dict(zip(result.inl_codes, result.inl))
    assert dnl[WIDE_CODE] == pytest.approx(0.5, abs=1e-9)
    assert dnl[WIDE_CODE + 1] == pytest.approx(-0.5, abs=1e-9)
    assert inl[WIDE_CODE + 1] == pytest.approx(0.5, abs=1e-9)

    others = [code for code in result.dnl_codes if code not in (WIDE_CODE, WIDE_CODE + 1)]
    assert max(abs(dnl[code]) for code in others) < 1e-9
    assert max(abs(inl[code]) for code in result.inl_codes if code != WIDE_CODE + 1) < 1e-9


def test_one_code_one_and_a_half_lsb_wide():
    transitions = ideal_transitions()
    transitions[WIDE_CODE] += LSB / 2  # into code WIDE_CODE + 1
    result = transition_linearity(transitions)
    assert result.lsb == pytest.approx(LSB, rel=1e-12)
    wide_code_check(result)


def test_end_point_fit():
    # three bits, last transition 0.6 LSB late
    transitions = np.array([1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.6])
    result = transition_linearity(transitions, first_code=1)
    lsb = 6.6 / 6

    assert result.lsb == pytest.approx(lsb, rel=1e-12)
    assert result.dnl == pytest.approx([1 / lsb - 1] * 5 + [1.6 / lsb - 1], abs=1e-12)
    assert result.inl == pytest.approx([-(k - 1) * (lsb - 1) / lsb for k in range(1, 7)] + [0.0], abs=1e-12)
    assert result.inl[5] == pytest.approx(-0.4545454545, abs=1e-9)
    assert np.sum(result.dnl) == pytest.approx(result.inl[-1] - result.inl[0], abs=1e-12)


def test_first_code():
    result = transition_linearity(np.arange(5.0, 10.0), first_code=5)
    assert list(result.dnl_codes) == [5, 6, 7, 8]
    assert list(result.inl_codes) == [5, 6, 7, 8, 9]


def test_transitions_must_rise():
    with pytest.raises(ValueError):
        transition_linearity([3.0, 2.0, 1.0])
    with pytest.raises(ValueError):
        transition_linearity([1.0])


# linearity from a ramp histogram

def test_histogram_of_ideal_ramp():
    hits = np.full(CODES, 100)
    hits[0] = hits[-1] = 1000
    result = histogram_linearity(hits)
    assert result.lsb == pytest.approx(100)
    assert np.max(np.abs(result.dnl)) < 1e-12
    assert np.max(np.abs(result.inl)) < 1e-12


def test_histogram_one_code_one_and_a_half_lsb_wide():
    hits = np.full(CODES, 100)
    hits[0] = hits[-1] = 1000
    hits[WIDE_CODE] = 150
    hits[WIDE_CODE + 1] = 50
    result = histogram_linearity(hits)
    assert result.lsb == pytest.approx(100)
    wide_code_check(result)


def test_histogram_agrees_with_transitions():
    rng = np.random.default_rng(7)
    hits = rng.integers(50, 150, CODES)
    from_hits = histogram_linearity(hits)
    from_levels = transition_linearity(np.cumsum(hits)[:-1] * LSB)
    assert from_hits.dnl == pytest.approx(from_levels.dnl, abs=1e-9)
    assert from_hits.inl == pytest.approx(from_levels.inl, abs=1e-9)


def test_histogram_missing_code():
    hits = np.full(16, 10)
    hits[5] = 0
    result = histogram_linearity(hits)
    dnl = dict(zip(result.dnl_codes, result.dnl))
    assert dnl[5] == pytest.approx(-1, abs=1e-12)
    assert dnl[6] == pytest.approx(1 / 13, abs=1e-12)


def test_histogram_needs_overdriven_ends():
    hits = np.full(16, 10)
    hits[0] = 0
    with pytest.raises(ValueError):
        histogram_linearity(hits)
