"""Worst cases, line fits and converter linearity."""

from dataclasses import dataclass
from typing import NamedTuple

import numpy as np


class Worst(NamedTuple):
    value: float
    index: int
    label: object


class Line(NamedTuple):
    slope: float
    offset: float
    deviation: np.ndarray


@dataclass(frozen=True)
class Linearity:
    """DNL per code and INL per transition, both in LSB.

    dnl[i] is the DNL of code dnl_codes[i], and inl[i] the INL of the
    transition into code inl_codes[i].
    """

    lsb: float
    dnl_codes: np.ndarray
    dnl: np.ndarray
    inl_codes: np.ndarray
    inl: np.ndarray


_RANK = {
    "max": lambda values: values,
    "min": lambda values: -values,
    "abs": np.abs,
}


def worst(values, labels=None, by="max"):
    """Worst figure of a list, by largest value ('max'), smallest ('min') or magnitude ('abs').

    The value is returned signed in every mode. The first of equal figures wins.
    """
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) == 0:
        raise ValueError("worst() needs a non-empty list of figures")
    if np.any(np.isnan(values)):
        raise ValueError(f"a figure is nan: {values}")
    if by not in _RANK:
        raise ValueError(f"by must be one of {', '.join(_RANK)}, not {by!r}")
    if labels is not None and len(labels) != len(values):
        raise ValueError(f"{len(labels)} labels for {len(values)} figures")

    index = int(np.argmax(_RANK[by](values)))
    label = index if labels is None else labels[index]
    return Worst(float(values[index]), index, label)


def fit_line(x, y):
    """Least-squares line y = slope * x + offset, and each point's deviation from it."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.shape != y.shape or x.ndim != 1 or len(x) < 2:
        raise ValueError("fit_line() needs two equal 1-D lists of at least two points")

    dx = x - x.mean()
    dy = y - y.mean()
    if not np.any(dx):
        raise ValueError("fit_line() needs at least two distinct x values")
    slope = np.sum(dx * dy) / np.sum(dx * dx)
    offset = y.mean() - slope * x.mean()
    return Line(float(slope), float(offset), y - (slope * x + offset))


def transition_linearity(transitions, first_code=1):
    """DNL and INL from code transition levels, with an end-point fit.

    transitions[i] is the input at which the output steps into code first_code + i.
    """
    levels = np.asarray(transitions, dtype=float)
    if levels.ndim != 1 or len(levels) < 2:
        raise ValueError("transition_linearity() needs at least two transition levels")

    steps = np.arange(len(levels))
    lsb = (levels[-1] - levels[0]) / steps[-1]
    if not lsb > 0:
        raise ValueError(f"end-point LSB is {lsb:g}, transitions must rise from first to last")

    dnl = np.diff(levels) / lsb - 1
    inl = (levels - levels[0]) / lsb - steps
    codes = first_code + steps
    return Linearity(float(lsb), codes[:-1], dnl, codes, inl)


def histogram_linearity(hits):
    """DNL and INL from the code histogram of a uniform ramp, hits[k] being the count of code k.

    The ramp must overdrive both end codes, whose counts are left out.
    """
    hits = np.asarray(hits, dtype=float)
    if hits.ndim != 1 or len(hits) < 4:
        raise ValueError("histogram_linearity() needs the counts of at least four codes")
    if hits[0] <= 0 or hits[-1] <= 0:
        raise ValueError("the ramp does not reach both end codes")

    # a uniform ramp puts each transition at the running count of the codes below it
    transitions = np.cumsum(hits)[:-1]
    return transition_linearity(transitions, first_code=1)
