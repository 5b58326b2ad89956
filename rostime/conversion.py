"""Conversions of a whole-converter transient, judged one sampling period at a time."""

from dataclasses import dataclass, field

import numpy as np

from .edges import MissingEdgeError, code_at, crossing
from .stats import fit_line

CODE_BITS = [f"v(code{bit})" for bit in range(7, -1, -1)]


@dataclass
class Conversion:
    period: int
    start: float | None
    stop: float | None
    done: float | None
    code: int
    faults: list = field(default_factory=list)

    @property
    def interval(self):
        return self.stop - self.start

    @property
    def paired(self):
        return self.start is not None and self.stop is not None

    @property
    def latency(self):
        return self.done - self.stop


def _edge(time, wave, level, begin, end):
    try:
        edge = crossing(time, wave, level, "rise", after=begin)
    except MissingEdgeError:
        return None
    return edge if edge < end else None


def read_conversions(record, vdd, period, count, read_before=2e-9):
    """One Conversion a period: input edges, DONE and the code read just before re-arm."""
    time = record["time"]
    half = vdd / 2
    conversions = []
    for index in range(count):
        begin, end = index * period, (index + 1) * period
        start = _edge(time, record["v(start)"], half, begin, end)
        stop = _edge(time, record["v(stop)"], half, begin, end)
        first = min(edge for edge in (start, stop, end) if edge is not None)
        done = _edge(time, record["v(done)"], half, first, end)
        bits = [record[name] for name in CODE_BITS]
        code = code_at(time, bits, end - read_before, vdd)
        conversions.append(Conversion(index, start, stop, done, code))
    return conversions


def judge(conversions, done_limit, full_code=255, max_deviation=2.0):
    """Mark each failed conversion and return the count of failures.

    A paired conversion fails when DONE is missing or later than done_limit after
    STOP, when its code does not exceed the previous one, or when it lies more than
    max_deviation LSB from the least-squares line through the unsaturated codes.
    A lone edge fails when it raises DONE.
    """
    paired = [c for c in conversions if c.paired]
    for conversion in conversions:
        if not conversion.paired:
            if conversion.done is not None:
                conversion.faults.append("DONE rose for a lone edge")
            continue
        if conversion.done is None:
            conversion.faults.append("no DONE")
        elif conversion.latency > done_limit:
            conversion.faults.append(f"DONE {conversion.latency * 1e9:.2f} ns after STOP")

    for previous, current in zip(paired, paired[1:]):
        if current.code <= previous.code:
            current.faults.append(f"code {current.code} does not exceed {previous.code}")

    unsaturated = [c for c in paired if 0 < c.code < full_code]
    if len(unsaturated) >= 3:
        line = fit_line([c.interval for c in unsaturated], [c.code for c in unsaturated])
        for conversion, deviation in zip(unsaturated, line.deviation):
            if abs(deviation) > max_deviation:
                conversion.faults.append(f"{deviation:+.2f} LSB from the fitted line")
    else:
        for conversion in paired:
            conversion.faults.append("too few unsaturated codes to fit a line")

    return sum(1 for c in conversions if c.faults)


def supply_power(record, source, vdd, begin, end, extra_current=0.0):
    """Mean power drawn from one supply source over [begin, end], plus a DC current."""
    time = record["time"]
    current = -record[f"i({source})"]
    inside = (time >= begin) & (time <= end)
    mean = np.trapezoid(current[inside], time[inside]) / (time[inside][-1] - time[inside][0])
    return vdd * (mean + extra_current)
