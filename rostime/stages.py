"""Stage weights of the converter: LSB, binary error, excess over the pairs, range ratio."""

import re
from dataclasses import dataclass

import numpy as np

BITS = 8
STAGES = 7
CODES_SPANNED = 2**BITS - 2
PAIRS = {1: 8, 2: 4, 3: 2, 4: 1, 5: 1, 6: 2, 7: 1}
GROUP = {1: "160", 2: "160", 3: "160", 4: "160", 5: "80", 6: "20", 7: "20"}
GROUPS = ("160", "80", "20")
NOMINAL_LSB = {1: 64, 2: 32, 3: 16, 4: 8, 5: 4, 6: 2, 7: 1}
DECISIONS = ("a", "b")

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+|nan|inf|-inf)\s*$")


class FigureError(ValueError):
    """A figure is missing, repeated, garbled or not a finite number."""


def read_figures(text, prefix=""):
    """Every `name = number` line of a bench log that starts with prefix; a name printed twice must agree."""
    figures = {}
    for line in text.splitlines():
        if not line.startswith(prefix):
            continue
        match = FIGURE.match(line[len(prefix):])
        if not match:
            continue
        name, value = match.group(1), float(match.group(2))
        if not np.isfinite(value):
            raise FigureError(f"{name} is {match.group(2)}")
        if name in figures and figures[name] != value:
            raise FigureError(f"{name} printed twice, as {figures[name]} and {value}")
        figures[name] = value
    return figures


@dataclass(frozen=True)
class RangeWeights:
    """Measured weights of one range in ps: weight[k][decision] and one inner pair a group."""

    weight: dict
    pair: dict

    @classmethod
    def from_figures(cls, figures, name):
        def need(key):
            if key not in figures:
                raise FigureError(f"{key} is missing")
            return figures[key]

        weight = {k: {d: need(f"w{k}_{d}_{name}_ps") for d in DECISIONS} for k in range(1, STAGES + 1)}
        pair = {group: need(f"pair{group}_{name}_ps") for group in GROUPS}
        return cls(weight, pair)

    def mean(self, k):
        return sum(self.weight[k].values()) / len(DECISIONS)

    @property
    def full_scale(self):
        """Sum of the stage weights, each the mean of both decisions."""
        return sum(self.mean(k) for k in range(1, STAGES + 1))

    @property
    def lsb(self):
        """LSB = 2 (D1 + ... + D7) / 254."""
        return 2 * self.full_scale / CODES_SPANNED

    def binary_error(self, k, decision):
        """Stage weight in LSB less its binary weight 2^(7-k)."""
        return self.weight[k][decision] / self.lsb - NOMINAL_LSB[k]

    def excess(self, k, decision):
        """Stage weight less its own pairs, each weighed inside a line."""
        return self.weight[k][decision] - PAIRS[k] * self.pair[GROUP[k]]

    def group_ratio(self, group, reference):
        """One group's pair over another's: 0.5 for 80 ps over 160 ps, 0.25 for 20 ps over 80 ps."""
        return self.pair[group] / self.pair[reference]


def fsr_ratio(coarse, fine):
    """Coarse-to-fine full-scale ratio, 4 for an exact range step."""
    return coarse.full_scale / fine.full_scale
