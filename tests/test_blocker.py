"""Blocker intermodulation tests."""

import math

import numpy as np
import pytest

from estra import blocker
from estra.ngspice import OutputError
from estra.spectrum import SpectrumError

from conftest import CASES

LOW = 1.5e6
HIGH = 2.5e6
REPEAT = 2e-6


def uneven_time(repeats, seed=2):
    # ngspice steps are uneven, so the test's are too
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.3, 1.7, size=int(repeats * 2000)) * REPEAT / 2000
    return np.concatenate(([0.0], np.cumsum(steps)))


def level(dbfs):
    return 0.6 * 10 ** (dbfs / 20)


def record(time, low_dbfs, high_dbfs, product_dbfs, upper_product_dbfs=-90):
    w = 2 * math.pi
    return (level(low_dbfs) * np.cos(w * LOW * time + 0.4)
            + level(high_dbfs) * np.cos(w * HIGH * time - 1.1)
            + level(product_dbfs) * np.cos(w * (2 * LOW - HIGH) * time + 2.0)
            + level(upper_product_dbfs) * np.cos(w * (2 * HIGH - LOW) * time + 0.7))


def write(path, time, vout):
    lines = [" time vout"] + [f" {t:.12e} {v:.12e}" for t, v in zip(time, vout)]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_known_product_on_uneven_steps():
    time = uneven_time(5.37)
    result = blocker.levels(time, record(time, -7.8, -16.0, -58.0))
    print(f"product {result['im3_dbfs']:.3f} dBFS, tones {result['low_tone_dbfs']:.3f} and {result['high_tone_dbfs']:.3f} dBFS")
    assert result["im3_dbfs"] == pytest.approx(-58.0, abs=0.1)
    assert result["low_tone_dbfs"] == pytest.approx(-7.8, abs=0.05)
    assert result["high_tone_dbfs"] == pytest.approx(-16.0, abs=0.05)
    assert result["product_hz"] == pytest.approx(0.5e6)
    assert result["repeat_s"] == pytest.approx(REPEAT)


def test_tones_swapped_in_amplitude():
    # the upper product at 3.5 MHz is set apart, so reading the wrong product shows
    time = uneven_time(4.6)
    result = blocker.levels(time, record(time, -16.0, -7.8, -70.0, upper_product_dbfs=-50.0))
    print(f"swapped: product {result['im3_dbfs']:.3f} dBFS, tones {result['low_tone_dbfs']:.3f} and {result['high_tone_dbfs']:.3f} dBFS")
    assert result["im3_dbfs"] == pytest.approx(-70.0, abs=0.1)
    assert result["low_tone_dbfs"] == pytest.approx(-16.0, abs=0.05)
    assert result["high_tone_dbfs"] == pytest.approx(-7.8, abs=0.05)


def test_double_amplitude_reads_six_db_higher():
    time = uneven_time(4.2)
    signal = record(time, -7.8, -16.0, -60.0)
    single = blocker.levels(time, signal)
    double = blocker.levels(time, 2 * signal)
    step = 20 * math.log10(2)
    print(f"double: product {single['im3_dbfs']:.3f} to {double['im3_dbfs']:.3f} dBFS")
    for name in ("im3_dbfs", "low_tone_dbfs", "high_tone_dbfs"):
        assert double[name] - single[name] == pytest.approx(step, abs=0.01)


def test_figures_from_file(tmp_path, capsys):
    time = uneven_time(4.4)
    path = write(tmp_path / "blocker.dat", time, record(time, -7.8, -16.0, -62.0))
    assert blocker.main([str(path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert set(printed) == {"im3_dbfs", "low_tone_dbfs", "high_tone_dbfs"}
    assert float(printed["im3_dbfs"]) == pytest.approx(-62.0, abs=0.1)
    assert float(printed["low_tone_dbfs"]) == pytest.approx(-7.8, abs=0.05)



def test_log_with_the_transient_fallback_fails(tmp_path):
    time = uneven_time(4.4)
    path = write(tmp_path / "blocker.dat", time, record(time, -7.8, -16.0, -62.0))
    (tmp_path / "good.log").write_text("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n")
    (tmp_path / "bad.log").write_text("Doing analysis at TEMP = -40.000000 and TNOM = 27.000000\n"
                                      "Note: Transient op started\nNote: Transient op finished successfully\n")
    assert blocker.main([str(path), "--log", str(tmp_path / "good.log")]) == 0
    assert blocker.main([str(path), "--log", str(tmp_path / "bad.log")]) == 1
    assert blocker.main([str(path), "--log", str(tmp_path / "absent.log")]) == 1

def test_short_record_fails():
    time = uneven_time(1.5)
    with pytest.raises(SpectrumError, match="periods need"):
        blocker.levels(time, record(time, -7.8, -16.0, -58.0), periods=2)


def test_record_without_blockers_fails():
    time = uneven_time(4.4)
    with pytest.raises(SpectrumError, match="low tone"):
        blocker.levels(time, record(time, -90.0, -16.0, -58.0))
    with pytest.raises(SpectrumError, match="high tone"):
        blocker.levels(time, np.zeros_like(time) + 0.9 + record(time, -7.8, -120.0, -120.0))
    with pytest.raises(SpectrumError, match="low tone"):
        blocker.levels(time, np.full_like(time, 0.9))


def test_tones_off_the_grid_fail():
    time = uneven_time(4.4)
    with pytest.raises(SpectrumError, match="whole hertz"):
        blocker.levels(time, record(time, -7.8, -16.0, -58.0), low=1.5e6 + 0.3)
    with pytest.raises(SpectrumError, match="no product"):
        blocker.levels(time, record(time, -7.8, -16.0, -58.0), low=1e6, high=2.5e6)


def test_missing_or_garbled_record_fails(tmp_path):
    with pytest.raises(OutputError, match="missing"):
        blocker.measure(tmp_path / "absent.dat")
    with pytest.raises(OutputError, match="non-numeric"):
        blocker.measure(CASES / "blocker_garbled.txt")
    with pytest.raises(OutputError, match="column 'vout' missing"):
        blocker.measure(CASES / "blocker_no_vout.txt")
    assert blocker.main([str(tmp_path / "absent.dat")]) == 1
    assert blocker.main([str(CASES / "blocker_garbled.txt")]) == 1
