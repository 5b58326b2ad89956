"""Edge times and digital levels of simulated waveforms.

A requested edge that does not occur raises MissingEdgeError, and no
placeholder value is ever returned. A caller for which a missing edge is
a normal outcome catches the exception.
"""

import numpy as np


class MissingEdgeError(ValueError):
    """The waveform has no such edge."""


def crossings(time, wave, level, edge="rise", after=-np.inf):
    """Times at which wave crosses level, by linear interpolation between samples.

    edge is 'rise', 'fall' or 'both'. A sample equal to level counts as above it.
    """
    time, wave = _record(time, wave)
    above = wave >= level
    step = np.flatnonzero(above[1:] != above[:-1])

    if edge == "rise":
        step = step[above[step + 1]]
    elif edge == "fall":
        step = step[~above[step + 1]]
    elif edge != "both":
        raise ValueError(f"edge must be 'rise', 'fall' or 'both', not {edge!r}")

    t0, t1 = time[step], time[step + 1]
    w0, w1 = wave[step], wave[step + 1]
    times = t0 + (level - w0) * (t1 - t0) / (w1 - w0)
    return times[times >= after]


def crossing(time, wave, level, edge="rise", after=-np.inf, count=1):
    """Time of the count-th crossing at or after the time after."""
    times = crossings(time, wave, level, edge, after)
    if len(times) < count:
        raise MissingEdgeError(
            f"{edge} edge {count} through {level:g} after {after:g} s not found "
            f"({len(times)} present)"
        )
    return float(times[count - 1])


def interval(time, start, stop, level, after=-np.inf, edge="rise"):
    """STOP edge time minus START edge time, first edges at or after the time after."""
    start_time = crossing(time, start, level, edge, after)
    stop_time = crossing(time, stop, level, edge, after)
    return stop_time - start_time


def first_rise(time, wave, level, begin, end):
    """First rising crossing of level within begin <= t <= end."""
    rise = crossing(time, wave, level, "rise", after=begin)
    if rise > end:
        raise MissingEdgeError(f"no rise through {level:g} between {begin:g} s and {end:g} s")
    return rise


def level_at(time, wave, at):
    """Value of wave at time at, by linear interpolation."""
    time, wave = _record(time, wave)
    if not time[0] <= at <= time[-1]:
        raise ValueError(f"time {at:g} s is outside the record ({time[0]:g} s to {time[-1]:g} s)")
    return float(np.interp(at, time, wave))


def code_at(time, bits, at, vdd, msb_first=True):
    """Integer code of the bit waveforms at time at, each bit high above vdd/2."""
    levels = [level_at(time, bit, at) > vdd / 2 for bit in bits]
    if not msb_first:
        levels.reverse()

    code = 0
    for high in levels:
        code = 2 * code + int(high)
    return code


def _record(time, wave):
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.ndim != 1 or time.shape != wave.shape or len(time) < 2:
        raise ValueError(f"time {time.shape} and wave {wave.shape} must be equal 1-D records")
    if np.any(np.diff(time) < 0):
        raise ValueError("time must not decrease")
    return time, wave
