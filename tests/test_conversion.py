import numpy as np
import pytest

from rostime.conversion import judge, read_conversions, supply_power

VDD = 1.2
PERIOD = 100e-9
STEP = 10e-12


def step_wave(time, rises, falls=()):
    wave = np.zeros_like(time)
    for rise in rises:
        wave[time >= rise] = VDD
    for fall in falls:
        wave[time >= fall] = 0.0
    return wave


def record(periods):
    """periods: (start, stop, done, code) per period, times within the period or None."""
    time = np.arange(0.0, len(periods) * PERIOD, STEP)
    data = {"time": time}
    names = ["v(start)", "v(stop)", "v(done)"] + [f"v(code{bit})" for bit in range(8)]
    for name in names:
        data[name] = np.zeros_like(time)
    for index, (start, stop, done, code) in enumerate(periods):
        base = index * PERIOD
        clear = base + PERIOD - 0.5e-9
        for name, edge in (("v(start)", start), ("v(stop)", stop), ("v(done)", done)):
            if edge is not None:
                data[name] += step_wave(time, [base + edge], [clear])
        for bit in range(8):
            if code >> bit & 1:
                data[f"v(code{bit})"] += step_wave(time, [base + 50e-9], [clear])
    return data


def ramp(codes):
    """Paired conversions whose interval is code + 0.5 LSB of 20 ps."""
    return [(20e-9, 20e-9 + (code + 0.5) * 20e-12, 30e-9, code) for code in codes]


def test_clean_sequence_has_no_error():
    periods = ramp([3, 40, 77, 113, 150, 186, 223, 254]) + [(20e-9, None, None, 0), (None, 20e-9, None, 0)]
    conversions = read_conversions(record(periods), VDD, PERIOD, len(periods))
    assert judge(conversions, 20e-9) == 0
    assert [c.code for c in conversions[:8]] == [3, 40, 77, 113, 150, 186, 223, 254]
    assert conversions[0].interval == pytest.approx(3.5 * 20e-12, abs=STEP)


def test_swapped_edges_give_negated_interval():
    forward = read_conversions(record([(20e-9, 25e-9, 30e-9, 9)]), VDD, PERIOD, 1)[0]
    swapped = read_conversions(record([(25e-9, 20e-9, 30e-9, 9)]), VDD, PERIOD, 1)[0]
    assert forward.interval == pytest.approx(5e-9, abs=STEP)
    assert swapped.interval == pytest.approx(-forward.interval, abs=STEP)


def test_lone_edge_that_raises_done_fails():
    periods = ramp([10, 100, 200]) + [(20e-9, None, 40e-9, 0)]
    conversions = read_conversions(record(periods), VDD, PERIOD, len(periods))
    assert judge(conversions, 20e-9) == 1
    assert "lone edge" in conversions[3].faults[0]


def test_late_or_missing_done_fails():
    periods = ramp([10, 100, 200])
    periods[1] = (20e-9, 22e-9, 45e-9, 100)
    periods[2] = (20e-9, 24e-9, None, 200)
    conversions = read_conversions(record(periods), VDD, PERIOD, len(periods))
    assert judge(conversions, 20e-9) == 2
    assert "after STOP" in conversions[1].faults[0]
    assert conversions[2].faults == ["no DONE"]


@pytest.mark.parametrize("codes, bad", [([10, 120, 100, 200], 2), ([10, 100, 120, 200], None)])
def test_code_must_exceed_the_previous_one(codes, bad):
    conversions = read_conversions(record(ramp(codes)), VDD, PERIOD, len(codes))
    judge(conversions, 20e-9, max_deviation=1000)
    flagged = [c.period for c in conversions if any("does not exceed" in f for f in c.faults)]
    assert flagged == ([] if bad is None else [bad])


def test_code_far_from_the_line_fails():
    codes = [10, 50, 90, 130, 170, 210]
    periods = ramp(codes)
    periods[3] = (20e-9, 20e-9 + 130.5 * 20e-12, 30e-9, 135)
    conversions = read_conversions(record(periods), VDD, PERIOD, len(periods))
    assert judge(conversions, 20e-9) >= 1
    assert any("fitted line" in fault for fault in conversions[3].faults)


def test_supply_power_of_a_constant_current():
    time = np.linspace(0, 1e-6, 1001)
    data = {"time": time, "i(vip)": np.full_like(time, -100e-6)}
    assert supply_power(data, "vip", VDD, 0, 1e-6) == pytest.approx(120e-6)
