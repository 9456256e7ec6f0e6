"""Spectrum and HD3 tests."""

import math

import numpy as np
import pytest

from estra import hd3, spectrum
from estra.ngspice import OutputError
from estra.spectrum import SpectrumError

TONE = 100e3


def uneven_time(periods, seed=1):
    # ngspice steps are uneven, so the test's are too
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.3, 1.7, size=int(periods * 2000)) / (2000 * TONE)
    return np.concatenate(([0.0], np.cumsum(steps)))


def tone(time, amplitude, hd2_dbc, hd3_dbc, phase=0.3):
    w = 2 * math.pi * TONE
    return (amplitude * np.cos(w * time + phase)
            + amplitude * 10 ** (hd2_dbc / 20) * np.cos(2 * w * time + 1.0)
            + amplitude * 10 ** (hd3_dbc / 20) * np.cos(3 * w * time + 2.0)
            + 0.9)


def write(path, time, vout, vin):
    lines = [" time vout vin"]
    lines += [f" {t:.12e} {a:.12e} {b:.12e}" for t, a, b in zip(time, vout, vin)]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_known_distortion_on_uneven_steps():
    time = uneven_time(12.3)
    result = spectrum.distortion(time, tone(time, 0.6, -80, -70), TONE)
    print(f"amplitude {result['amplitude']:.6f}, hd2 {result['hd2_dbc']:.2f}, hd3 {result['hd3_dbc']:.2f}")
    assert result["amplitude"] == pytest.approx(0.6, rel=1e-3)
    assert result["hd3_dbc"] == pytest.approx(-70, abs=0.5)
    assert result["hd2_dbc"] == pytest.approx(-80, abs=0.5)


def test_phase_follows_the_window():
    # the window starts a whole number of periods before the end, at time 10 us
    time = uneven_time(10)
    time = time[time <= 10 / TONE]
    time[-1] = 10 / TONE
    result = spectrum.distortion(time, tone(time, 0.6, -90, -90, phase=0.5), TONE)
    assert result["phase_deg"] == pytest.approx(math.degrees(0.5), abs=0.2)


def test_gain_and_hd3_from_file(tmp_path, capsys):
    time = uneven_time(8)
    path = write(tmp_path / "hd3.txt", time, tone(time, 0.6, -90, -70), tone(time, 1.2, -120, -120))
    assert hd3.main([str(path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert float(printed["gain_db"]) == pytest.approx(20 * math.log10(0.5), abs=0.01)
    assert float(printed["hd3_dbc"]) == pytest.approx(-70, abs=0.5)


def test_short_transient_fails():
    time = uneven_time(3)
    with pytest.raises(SpectrumError, match="periods need"):
        spectrum.distortion(time, tone(time, 0.6, -90, -70), TONE, periods=5)


def test_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(OutputError, match="missing"):
        hd3.measure(tmp_path / "absent.txt")
    path = tmp_path / "partial.txt"
    path.write_text(" time vout\n 0 1\n 1e-6 2\n")
    with pytest.raises(OutputError, match="column 'vin' missing"):
        hd3.measure(path)
    assert hd3.main([str(tmp_path / "absent.txt")]) == 1


def test_log_with_the_transient_fallback_fails(tmp_path):
    time = uneven_time(8)
    path = write(tmp_path / "hd3.txt", time, tone(time, 0.6, -90, -70), tone(time, 1.2, -120, -120))
    (tmp_path / "good.log").write_text("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n")
    (tmp_path / "bad.log").write_text("Doing analysis at TEMP = -40.000000 and TNOM = 27.000000\n"
                                      "Note: Transient op started\nNote: Transient op finished successfully\n")
    assert hd3.main([str(path), "--log", str(tmp_path / "good.log")]) == 0
    assert hd3.main([str(path), "--log", str(tmp_path / "bad.log")]) == 1
    assert hd3.main([str(path), "--log", str(tmp_path / "absent.log")]) == 1
