"""Datasheet curve readers and figures."""

import math
import struct

import numpy as np
import pytest

from conftest import CASES
from estra import plots
from estra.plots import PlotError


def write_table(path, names, columns):
    lines = [" ".join(names)]
    lines += [" ".join(f"{value:.10e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")
    return path


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


# Response

def test_response_of_a_butterworth(tmp_path):
    frequency = np.logspace(4, 7, 301)
    response = 1 / ((1j * frequency / 1e6) ** 2 + math.sqrt(2) * 1j * frequency / 1e6 + 1)
    path = write_table(tmp_path / "ac.txt", ["frequency", "re", "im", "tsense"],
                       [frequency, response.real, response.imag, np.ones_like(frequency)])
    found_frequency, found = plots.read_response(path)
    at = np.argmin(np.abs(found_frequency - 1e6))
    print(f"gain at 1 MHz {plots.decibels(found[at]):.3f} dB")
    assert plots.decibels(found[at]) == pytest.approx(-3.0103, abs=1e-3)
    assert np.angle(found[at], deg=True) == pytest.approx(-90, abs=0.01)
    assert np.allclose(np.abs(found), plots.butterworth(found_frequency), rtol=1e-6)


def test_cascade_table_falls_24_db_at_2_mhz():
    frequency, response = plots.read_response(CASES / "cascade_response.txt")
    gain = plots.decibels(response)
    print(f"{len(frequency)} points, {gain[20]:.2f} dB at {frequency[20]:.4g} Hz")
    assert gain[20] == pytest.approx(-3.01, abs=0.01)
    assert np.interp(math.log10(2e6), np.log10(frequency), gain) == pytest.approx(-24.1, abs=0.3)


@pytest.mark.parametrize("text, message", [
    ("frequency re im\n1e3 1 0\n2e3 x 0\n", "non-numeric"),
    ("frequency re im\n1e3 1 0\n2e3 1\n", "fields"),
    ("frequency re\n1e3 1\n2e3 1\n", "column 'im' missing"),
    ("frequency re im\n2e3 1 0\n1e3 1 0\n", "rising"),
    ("frequency re im\n1e3 1 0\n2e3 0 0\n", "zero"),
    ("", "empty"),
])
def test_garbled_response_is_refused(tmp_path, text, message):
    path = tmp_path / "ac.txt"
    path.write_text(text)
    with pytest.raises(PlotError, match=message):
        plots.read_response(path)


def test_missing_response_is_refused(tmp_path):
    with pytest.raises(PlotError, match="missing"):
        plots.read_response(tmp_path / "cascade_response.txt")


# Trim sweep

def sweep_text(corners=plots.CORNERS, codes=16):
    rows = ["corner,code,f3db_mhz"]
    for offset, corner in enumerate(corners):
        rows += [f"{corner},{code},{1.3 + offset / 10 - code / 50:.4f}" for code in range(codes)]
    return "\n".join(rows) + "\n"


def test_trim_sweep_known_table(tmp_path):
    path = tmp_path / "trim_sweep.csv"
    path.write_text(sweep_text())
    sweep = plots.read_trim_sweep(path)
    assert list(sweep) == plots.CORNERS
    assert sweep["tt"][0] == pytest.approx(1.3e6)
    assert sweep["slow_cold"][15] == pytest.approx(1.1e6)
    assert sweep["fast_hot"][15] < sweep["fast_hot"][0]


@pytest.mark.parametrize("text, message", [
    (sweep_text(codes=15), "lacks codes 15"),
    (sweep_text(corners=["tt", "slow_cold"]), "fast_hot lacks"),
    (sweep_text().replace("tt,3,", "tt,x,"), "unreadable"),
    (sweep_text().replace("tt,4,", "tt,3,"), "twice"),
    (sweep_text().replace("corner,code", "corner,index"), "header"),
    (sweep_text() + "tt,16\n", "fields"),
    (sweep_text().replace("tt,5,1.2000", "tt,5,nan"), "bad frequency"),
])
def test_garbled_trim_sweep_is_refused(tmp_path, text, message):
    path = tmp_path / "trim_sweep.csv"
    path.write_text(text)
    with pytest.raises(PlotError, match=message):
        plots.read_trim_sweep(path)


def test_missing_trim_sweep_is_refused(tmp_path):
    with pytest.raises(PlotError, match="make trim-sweep"):
        plots.read_trim_sweep(tmp_path / "trim_sweep.csv")


# Spectrum

def tone(tmp_path, periods=10):
    time = np.arange(0, periods * 10e-6, 2e-9)
    vout = 0.6 * np.sin(2 * math.pi * 1e5 * time) + 0.6e-4 * np.sin(2 * math.pi * 3e5 * time + 0.3)
    return write_table(tmp_path / "hd3.dat", ["time", "vout", "vin"], [time, vout, vout])


def test_spectrum_of_a_known_tone(tmp_path):
    frequency, level = plots.read_spectrum(tone(tmp_path))
    print(f"levels at 100, 200, 300 kHz: {level[4]:.2f}, {level[9]:.2f}, {level[14]:.2f} dBc")
    assert frequency[4] == pytest.approx(100e3)
    assert frequency[14] == pytest.approx(300e3)
    assert frequency[-1] == pytest.approx(1.2e6)
    assert level[4] == pytest.approx(0, abs=1e-6)
    assert level[14] == pytest.approx(-80, abs=0.05)
    assert level[9] < -120


def test_short_transient_is_refused(tmp_path):
    with pytest.raises(PlotError, match="periods need"):
        plots.read_spectrum(tone(tmp_path, periods=4))


def test_missing_spectrum_is_refused(tmp_path):
    with pytest.raises(PlotError, match="missing"):
        plots.read_spectrum(tmp_path / "hd3.dat")


# Noise

def test_noise_of_a_flat_density(tmp_path):
    frequency = np.logspace(3, math.log10(2e6), 166)
    path = write_table(tmp_path / "noise.txt", ["frequency", "onoise_spectrum"],
                       [frequency, np.full_like(frequency, 10e-9)])
    _, density, total = plots.read_noise(path)
    assert density[0] == pytest.approx(10e-9)
    assert total == pytest.approx(10e-9 * math.sqrt(2e6 - 1e3), rel=1e-9)

    # a decade sweep's last point sits a step below 2 MHz
    frequency = np.logspace(3, math.log10(2e6), 166)[:-1]
    path = write_table(tmp_path / "short.txt", ["frequency", "onoise_spectrum"],
                       [frequency, np.full_like(frequency, 10e-9)])
    assert plots.read_noise(path)[2] == pytest.approx(10e-9 * math.sqrt(frequency[-1] - 1e3), rel=1e-9)


def test_noise_short_of_the_band_is_refused(tmp_path):
    frequency = np.logspace(3, 6, 50)
    path = write_table(tmp_path / "noise.txt", ["frequency", "onoise_spectrum"],
                       [frequency, np.full_like(frequency, 10e-9)])
    with pytest.raises(PlotError, match="is not the"):
        plots.read_noise(path)


def test_garbled_noise_is_refused(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text("frequency onoise_spectrum\n1e3 1e-8\n2e3 nan\n")
    with pytest.raises(PlotError, match="NaN"):
        plots.read_noise(path)


# Loops

def loop_runs(folder, name, ratio, frequency):
    """Injection runs of a loop whose driver is ideal, so no current flows into the load."""
    side, signs = plots.LOOPS[name]
    if side == "load":
        measured = [1 / (1 + ratio)]
    else:
        measured = [sign * -ratio / (1 + ratio) for sign in signs]
    voltage, current = [frequency], [frequency]
    names = ["frequency"]
    for index, value in enumerate(measured):
        names += [f"vm{index}_re", f"vm{index}_im", f"ib{index}_re", f"ib{index}_im"]
        voltage += [value.real, value.imag, np.zeros_like(frequency), np.zeros_like(frequency)]
        current += [np.zeros_like(frequency)] * 4
    write_table(folder / f"loop_{name}_ota2_v.txt", names, voltage)
    write_table(folder / f"loop_{name}_ota2_i.txt", names, current)


@pytest.mark.parametrize("name", ["diff", "cmfb"])
def test_loop_known_answer(tmp_path, name):
    frequency = np.logspace(0, 10, 401)
    ratio = 1e4 / ((1 + 1j * frequency / 1e3) * (1 + 1j * frequency / 50e6))
    loop_runs(tmp_path, name, ratio, frequency)
    found_frequency, found, margin = plots.read_loop(tmp_path, name, "ota2")
    print(f"{name}: {margin}")
    assert np.allclose(found, ratio, rtol=1e-6)
    assert margin.gain_db == pytest.approx(80, abs=1e-3)
    assert margin.unity_hz == pytest.approx(9.813e6, rel=0.01)
    assert margin.phase_margin == pytest.approx(78.90, abs=0.2)


def test_loop_with_a_swapped_sign_reads_otherwise(tmp_path):
    frequency = np.logspace(0, 10, 401)
    ratio = 1e4 / ((1 + 1j * frequency / 1e3) * (1 + 1j * frequency / 50e6))
    loop_runs(tmp_path, "diff", -ratio, frequency)
    _, found, _ = plots.read_loop(tmp_path, "diff", "ota2")
    assert np.allclose(found, -ratio, rtol=1e-6)


def test_loop_missing_a_run_or_a_column_is_refused(tmp_path):
    with pytest.raises(PlotError, match="missing"):
        plots.read_loop(tmp_path, "cmfb", "ota1")
    frequency = np.logspace(0, 10, 41)
    loop_runs(tmp_path, "cmfb", 1e3 / (1 + 1j * frequency), frequency)
    path = tmp_path / "loop_cmfb_ota2_i.txt"
    path.write_text(path.read_text().replace("ib0_im", "ib9_im"))
    with pytest.raises(PlotError, match="lacks ib0_im"):
        plots.read_loop(tmp_path, "cmfb", "ota2")


# Figures

def test_cascade_figure_is_small(tmp_path):
    cascade = plots.read_response(CASES / "cascade_response.txt")
    frequency = cascade[0]
    biquad = (frequency, plots.butterworth(frequency).astype(complex))
    path = tmp_path / "plot_cascade.png"
    plots.cascade_figure(cascade, biquad, path)
    width, height = png_size(path)
    print(f"{width} x {height} px, {path.stat().st_size} bytes")
    assert (width, height) == (800, 500)
    assert path.stat().st_size < 100_000


def test_missing_cascade_run_fails_the_set(tmp_path):
    folder = tmp_path / "runs" / "trim" / "spec" / "trim"
    frequency = np.logspace(4, 7, 61)
    response = plots.butterworth(frequency)
    for corner in plots.CORNERS:
        (folder / corner).mkdir(parents=True)
        write_table(folder / corner / "ac_trimmed_27c.txt", ["frequency", "re", "im"],
                    [frequency, response, np.zeros_like(frequency)])
    sweep = tmp_path / "trim_sweep.csv"
    sweep.write_text(sweep_text())
    failed = plots.draw_all(tmp_path / "runs", sweep, tmp_path / "doc")
    print(f"failed: {failed}")
    assert failed == ["spectrum", "noise", "loops", "cascade"]
    assert (tmp_path / "doc" / "plot_response.png").is_file()
    assert (tmp_path / "doc" / "plot_trim_codes.png").is_file()
    assert not (tmp_path / "doc" / "plot_cascade.png").exists()
    assert plots.main(["--runs", str(tmp_path / "runs"), "--trim-sweep", str(sweep),
                       "--out", str(tmp_path / "doc")]) == 1


@pytest.mark.parametrize("sign", [1, -1])
def test_loop_phase_reads_as_the_margin(sign):
    # a loop that starts near +-180 deg must still show its margin above -180 deg at crossover
    frequency = np.logspace(0, 10, 401)
    ratio = sign * 1e4 / ((1 + 1j * frequency / 1e3) * (1 + 1j * frequency / 50e6))
    margin = plots.loopgain.margins(frequency, ratio)
    phase = plots.loop_phase(frequency, ratio, margin)
    at = np.interp(math.log10(margin.unity_hz), np.log10(frequency), phase)
    print(f"sign {sign}: margin {margin.phase_margin:.2f} deg, phase at crossover {at:.2f} deg")
    assert 180 + at == pytest.approx(margin.phase_margin, abs=0.01)
    assert -360 < at <= 0
    assert phase[0] == pytest.approx(0 if sign > 0 else -180, abs=0.1)
