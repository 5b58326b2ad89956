import math
from pathlib import Path

import numpy as np
import pytest

from rostime.raw import MissingVariableError, RawError, read_plot, read_plots

CASES = Path(__file__).parent / "cases"
FORMATS = ["binary", "ascii"]
MULTI_PLOTS = ["Transient Analysis", "AC Analysis", "Noise Spectral Density Curves", "Integrated Noise"]

# raw_rc.cir values
RESISTANCE = 1e3
CAPACITANCE = 1e-12
TAU = RESISTANCE * CAPACITANCE
RAMP_SLOPE = 1.2 / 0.1e-9
BOLTZMANN = 1.380649e-23
KELVIN = 300.15


def case(name):
    return CASES / name


def ramp_response(t):
    """RC output for a ramp from 1 ns to 1.1 ns, taken after the ramp ends."""
    return RAMP_SLOPE * (0.1e-9 - TAU * (math.exp(-(t - 1.1e-9) / TAU) - math.exp(-(t - 1e-9) / TAU)))


def edited(tmp_path, name, old, new):
    data = case(name).read_bytes()
    assert data.count(old) == 1
    path = tmp_path / name
    path.write_bytes(data.replace(old, new))
    return path


# good files

@pytest.mark.parametrize("fmt", FORMATS)
def test_transient_plot(fmt):
    plot = read_plot(case(f"raw_tran_{fmt}.dat"))
    time = plot["time"]

    assert plot.name == "Transient Analysis"
    assert plot.title == "rc low-pass driven by a pwl ramp"
    assert plot.names == ["time", "v(in)", "v(out)"]
    assert len(time) == 67
    assert time[0] == 0 and time[-1] == pytest.approx(2e-9, rel=1e-12)
    assert np.all(np.diff(time) > 0)

    assert np.all(plot["v(in)"][time <= 1e-9] == 0)
    assert np.allclose(plot["V(IN)"][time >= 1.1e-9], 1.2, rtol=1e-12)
    assert plot["v(out)"][-1] == pytest.approx(ramp_response(2e-9), rel=2e-3)


def test_ascii_matches_binary():
    for binary, ascii in zip(read_plots(case("raw_multi_binary.dat")), read_plots(case("raw_multi_ascii.dat"))):
        assert binary.names == ascii.names
        for name in binary.names:
            assert binary[name].dtype == ascii[name].dtype
            assert np.allclose(binary[name], ascii[name], rtol=1e-13, atol=0)


@pytest.mark.parametrize("fmt", FORMATS)
def test_several_plots(fmt):
    plots = read_plots(case(f"raw_multi_{fmt}.dat"))
    assert [plot.name for plot in plots] == MULTI_PLOTS

    transient = plots[0]
    single = read_plot(case(f"raw_tran_{fmt}.dat"))
    assert np.array_equal(transient["v(out)"], single["v(out)"])

    ac = plots[1]
    frequency = ac["frequency"]
    gain = ac["v(out)"]
    assert frequency.dtype == float and gain.dtype == complex
    assert len(frequency) == 9
    assert np.allclose(gain, 1 / (1 + 2j * np.pi * frequency * TAU), rtol=1e-6)

    noise = plots[2]
    density = np.sqrt(4 * BOLTZMANN * KELVIN * RESISTANCE / (1 + (2 * np.pi * noise["frequency"] * TAU) ** 2))
    assert np.allclose(noise["onoise_spectrum"], density, rtol=1e-3)

    assert plots[3].names == ["v(onoise_total)"]
    assert plots[3]["v(onoise_total)"].shape == (1,)


def test_plot_by_name():
    plot = read_plot(case("raw_multi_binary.dat"), "ac analysis")
    assert plot.names == ["frequency", "v(out)"]


# errors

def test_missing_variable():
    plot = read_plot(case("raw_tran_binary.dat"))
    assert "v(out)" in plot and "v(start)" not in plot
    with pytest.raises(MissingVariableError, match="v\\(start\\)"):
        plot["v(start)"]


def test_plot_choice_must_be_unique():
    with pytest.raises(MissingVariableError, match="found 4"):
        read_plot(case("raw_multi_binary.dat"))
    with pytest.raises(MissingVariableError, match="found 0"):
        read_plot(case("raw_multi_binary.dat"), "DC transfer characteristic")


@pytest.mark.parametrize("fmt", FORMATS)
@pytest.mark.parametrize("name", ["tran", "multi"])
@pytest.mark.parametrize("fraction", [0.05, 0.2, 0.5, 0.9, 0.999])
def test_truncated_file(tmp_path, fmt, name, fraction):
    data = case(f"raw_{name}_{fmt}.dat").read_bytes()
    path = tmp_path / "cut.dat"
    path.write_bytes(data[: int(len(data) * fraction)])
    with pytest.raises(RawError):
        read_plots(path)


@pytest.mark.parametrize("fmt", FORMATS)
@pytest.mark.parametrize("points", [b"66", b"68"])
def test_point_count_mismatch(tmp_path, fmt, points):
    path = edited(tmp_path, f"raw_tran_{fmt}.dat", b"No. Points: 67", b"No. Points: " + points)
    with pytest.raises(RawError):
        read_plots(path)


@pytest.mark.parametrize("fmt", FORMATS)
@pytest.mark.parametrize(
    "old, new",
    [
        (b"No. Variables: 3", b"No. Variables: three"),
        (b"No. Variables: 3", b"No. Variables: 4"),
        (b"No. Points: 67", b"No. Points: 0"),
        (b"Flags: real", b"Flags: rael"),
        (b"Plotname: Transient Analysis\n", b""),
        (b"\t1\tv(in)\tvoltage", b"\t1\tv(in)"),
        (b"\t2\tv(out)\tvoltage", b"\t1\tv(out)\tvoltage"),
        (b"Variables:\n", b"Variables\n"),
        (b"Title:", b"\x00\xffTitle:"),
    ],
)
def test_garbled_header(tmp_path, fmt, old, new):
    path = edited(tmp_path, f"raw_tran_{fmt}.dat", old, new)
    with pytest.raises(RawError):
        read_plots(path)


def test_garbled_second_header(tmp_path):
    path = edited(tmp_path, "raw_multi_binary.dat", b"Flags: complex", b"Flags: complex\nstray line")
    with pytest.raises(RawError):
        read_plots(path)


def test_garbled_ascii_value(tmp_path):
    data = case("raw_tran_ascii.dat").read_bytes()
    start = data.index(b"\n 1\t") + 4
    path = tmp_path / "garbled.dat"
    path.write_bytes(data[:start] + b"x" + data[start + 1:])
    with pytest.raises(RawError):
        read_plots(path)


def test_empty_file(tmp_path):
    path = tmp_path / "empty.dat"
    path.write_bytes(b"")
    with pytest.raises(RawError):
        read_plots(path)
