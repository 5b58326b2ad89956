from pathlib import Path

import pytest

from rostime import spice

CASES = Path(__file__).parent / "cases"


def test_marked_figures_are_returned(tmp_path):
    figures = spice.run(tmp_path, "divider", (CASES / "spice_figures.sp").read_text())
    assert figures == {"ratio": pytest.approx(0.75)}
    assert (tmp_path / "divider.log").exists()


def test_failed_measure_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="late"):
        spice.run(tmp_path, "late", (CASES / "spice_failed_measure.sp").read_text())


def test_garbled_deck_fails(tmp_path):
    text = (CASES / "spice_figures.sp").read_text().replace("r2 mid 0 3k", "r2 mid 0 three")
    with pytest.raises(spice.SimulationError):
        spice.run(tmp_path, "garbled", text)
