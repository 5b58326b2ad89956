from pathlib import Path

import numpy as np
import pytest

from rostime.edges import MissingEdgeError, code_at, crossing, crossings, first_rise, interval, level_at
from rostime.raw import read_plot

CASES = Path(__file__).parent / "cases"
VDD = 1.2


def ramp(time, begin, width=50e-12, low=0.0, high=VDD):
    """Samples of a linear edge from low to high between begin and begin + width."""
    return low + (high - low) * np.clip((time - begin) / width, 0, 1)


@pytest.fixture
def time():
    return np.linspace(0, 2e-9, 401)


@pytest.fixture
def pwl():
    plot = read_plot(CASES / "raw_tran_binary.dat")
    return plot["time"], plot["v(in)"], plot["v(out)"]


# crossings

def test_pwl_ramp_crossing(pwl):
    time, source, _ = pwl
    assert crossing(time, source, 0.6) == pytest.approx(1.05e-9, rel=1e-12)
    assert crossing(time, source, 0.3) == pytest.approx(1.025e-9, rel=1e-12)


def test_crossing_between_samples():
    time = np.array([0.0, 1e-9, 2e-9, 3e-9])
    wave = np.array([0.0, 0.2, 1.0, 1.2])
    assert crossing(time, wave, 0.6) == pytest.approx(1.5e-9, rel=1e-12)


def test_rise_and_fall(time):
    pulse = ramp(time, 0.5e-9) - ramp(time, 1.5e-9)
    assert crossings(time, pulse, 0.6, "rise") == pytest.approx([0.525e-9], rel=1e-9)
    assert crossings(time, pulse, 0.6, "fall") == pytest.approx([1.525e-9], rel=1e-9)
    assert crossings(time, pulse, 0.6, "both") == pytest.approx([0.525e-9, 1.525e-9], rel=1e-9)
    with pytest.raises(ValueError):
        crossings(time, pulse, 0.6, "up")


def test_after_and_count(time):
    pulses = ramp(time, 0.2e-9) - ramp(time, 0.6e-9) + ramp(time, 1.2e-9)
    assert crossing(time, pulses, 0.6) == pytest.approx(0.225e-9, rel=1e-9)
    assert crossing(time, pulses, 0.6, count=2) == pytest.approx(1.225e-9, rel=1e-9)
    assert crossing(time, pulses, 0.6, after=0.3e-9) == pytest.approx(1.225e-9, rel=1e-9)


# interval

def test_interval_sign(time):
    start = ramp(time, 0.40e-9)
    stop = ramp(time, 0.63e-9)
    assert interval(time, start, stop, VDD / 2) == pytest.approx(230e-12, rel=1e-9)
    assert interval(time, stop, start, VDD / 2) == pytest.approx(-230e-12, rel=1e-9)


def test_interval_swap_on_simulated_record(pwl):
    time, source, output = pwl
    forward = interval(time, source, output, 0.4)
    assert forward > 0
    assert interval(time, output, source, 0.4) == -forward


# missing edges

def test_edge_that_never_comes(time):
    low = ramp(time, 0.5e-9, high=0.5)
    with pytest.raises(MissingEdgeError):
        crossing(time, low, VDD / 2)
    with pytest.raises(MissingEdgeError):
        interval(time, ramp(time, 0.5e-9), low, VDD / 2)


def test_edge_before_after(time):
    edge = ramp(time, 0.5e-9)
    with pytest.raises(MissingEdgeError):
        crossing(time, edge, VDD / 2, after=1e-9)
    with pytest.raises(MissingEdgeError):
        crossing(time, edge, VDD / 2, count=2)


def test_first_rise_window(time):
    edge = ramp(time, 1e-9)
    assert first_rise(time, edge, VDD / 2, 0.9e-9, 1.1e-9) == pytest.approx(1.025e-9, rel=1e-9)
    with pytest.raises(MissingEdgeError):
        first_rise(time, edge, VDD / 2, 0, 0.9e-9)
    with pytest.raises(MissingEdgeError):
        first_rise(time, edge, VDD / 2, 1.1e-9, 2e-9)


# levels and codes

def test_code_at(time):
    # msb, middle, lsb settle at 101 and then at 011
    msb = ramp(time, 0.2e-9) - ramp(time, 1.0e-9)
    middle = ramp(time, 1.0e-9)
    lsb = ramp(time, 0.2e-9)
    bits = [msb, middle, lsb]

    assert code_at(time, bits, 0.1e-9, VDD) == 0
    assert code_at(time, bits, 0.5e-9, VDD) == 0b101
    assert code_at(time, bits, 1.5e-9, VDD) == 0b011
    assert code_at(time, bits, 1.5e-9, VDD, msb_first=False) == 0b110


def test_level_outside_record(time):
    edge = ramp(time, 1e-9)
    assert level_at(time, edge, 1.025e-9) == pytest.approx(VDD / 2)
    with pytest.raises(ValueError):
        level_at(time, edge, 3e-9)
    with pytest.raises(ValueError):
        code_at(time, [edge], -1e-12, VDD)


def test_unequal_records(time):
    with pytest.raises(ValueError):
        crossings(time, np.zeros(10), 0.6)
