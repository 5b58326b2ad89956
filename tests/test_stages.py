import pytest

from rostime.stages import (NOMINAL_LSB, PAIRS, STAGES, FigureError, RangeWeights, fsr_ratio,
                            read_figures)

LSB_PS = 20.0


def ideal_figures(name, lsb=LSB_PS, skew=0.0):
    """Binary stage weights of an exact converter, decision a heavier by skew."""
    figures = {}
    for k in range(1, STAGES + 1):
        figures[f"w{k}_a_{name}_ps"] = NOMINAL_LSB[k] * lsb + skew
        figures[f"w{k}_b_{name}_ps"] = NOMINAL_LSB[k] * lsb - skew
    figures[f"pair160_{name}_ps"] = 8 * lsb
    figures[f"pair80_{name}_ps"] = 4 * lsb
    figures[f"pair20_{name}_ps"] = lsb
    return figures


def log_of(figures):
    return "\n".join(f"{name} = {value:.6e}" for name, value in figures.items()) + "\n"


def test_ideal_weights():
    weights = RangeWeights.from_figures(ideal_figures("fine"), "fine")
    assert weights.lsb == pytest.approx(LSB_PS)
    assert weights.full_scale == pytest.approx(127 * LSB_PS)
    assert weights.group_ratio("20", "80") == pytest.approx(0.25)
    assert weights.group_ratio("80", "160") == pytest.approx(0.5)
    assert weights.group_ratio("160", "80") == pytest.approx(2.0)
    for k in range(1, STAGES + 1):
        for decision in "ab":
            assert weights.binary_error(k, decision) == pytest.approx(0, abs=1e-12)
            assert weights.excess(k, decision) == pytest.approx(0, abs=1e-9)


def test_range_ratio_catches_factor_of_two():
    fine = RangeWeights.from_figures(ideal_figures("fine"), "fine")
    coarse = RangeWeights.from_figures(ideal_figures("coarse", lsb=4 * LSB_PS), "coarse")
    assert fsr_ratio(coarse, fine) == pytest.approx(4.0)
    assert fsr_ratio(fine, coarse) == pytest.approx(0.25)
    half = RangeWeights.from_figures(ideal_figures("coarse", lsb=2 * LSB_PS), "coarse")
    assert fsr_ratio(half, fine) == pytest.approx(2.0)


def test_heavy_stage_shows_in_excess_and_binary_error():
    figures = ideal_figures("fine")
    figures["w4_a_fine_ps"] += 10.0
    weights = RangeWeights.from_figures(figures, "fine")
    assert weights.excess(4, "a") == pytest.approx(10.0)
    assert weights.excess(4, "b") == pytest.approx(0.0, abs=1e-9)
    lsb = (127 * LSB_PS + 5.0) * 2 / 254
    assert weights.lsb == pytest.approx(lsb)
    assert weights.binary_error(4, "a") == pytest.approx((8 * LSB_PS + 10) / lsb - 8)
    assert weights.binary_error(1, "a") == pytest.approx(64 * LSB_PS / lsb - 64)
    assert weights.binary_error(1, "a") < 0


def test_decisions_kept_apart_in_both_orders():
    weights = RangeWeights.from_figures(ideal_figures("fine", skew=3.0), "fine")
    assert weights.excess(2, "a") == pytest.approx(3.0)
    assert weights.excess(2, "b") == pytest.approx(-3.0)
    assert weights.mean(2) == pytest.approx(NOMINAL_LSB[2] * LSB_PS)
    swapped = RangeWeights.from_figures(ideal_figures("fine", skew=-3.0), "fine")
    assert swapped.excess(2, "a") == pytest.approx(-3.0)
    assert swapped.excess(2, "b") == pytest.approx(3.0)


def test_pairs_of_each_stage():
    assert sum(PAIRS[k] for k in range(1, 5)) * 8 + PAIRS[5] * 4 + (PAIRS[6] + PAIRS[7]) == 127


def test_read_figures_from_a_log():
    text = "Circuit: model\n" + log_of(ideal_figures("fine")) + "tran: done\n"
    figures = read_figures(text)
    assert figures["w1_a_fine_ps"] == pytest.approx(64 * LSB_PS)
    assert RangeWeights.from_figures(figures, "fine").lsb == pytest.approx(LSB_PS)


def test_missing_figure_fails():
    figures = ideal_figures("fine")
    del figures["w5_b_fine_ps"]
    with pytest.raises(FigureError, match="w5_b_fine_ps"):
        RangeWeights.from_figures(read_figures(log_of(figures)), "fine")


def test_failed_measure_fails():
    text = log_of(ideal_figures("fine")) + "w6_a_coarse_ps = nan\n"
    with pytest.raises(FigureError, match="w6_a_coarse_ps"):
        read_figures(text)


def test_repeated_figure_must_agree():
    text = "pair80_fine_ps = 80.0\npair80_fine_ps = 80.0\n"
    assert read_figures(text) == {"pair80_fine_ps": 80.0}
    with pytest.raises(FigureError, match="twice"):
        read_figures(text + "pair80_fine_ps = 81.0\n")


def test_truncated_log_fails():
    text = log_of(ideal_figures("fine"))
    with pytest.raises(FigureError):
        RangeWeights.from_figures(read_figures(text[: len(text) // 2]), "fine")


def test_only_marked_lines_are_figures():
    text = "sa1 = 2.43e-09\nfigure pair80_fine_ps = 80.0\nsa1 = 2.54e-09\n"
    assert read_figures(text, "figure ") == {"pair80_fine_ps": 80.0}
    with pytest.raises(FigureError):
        read_figures(text)
