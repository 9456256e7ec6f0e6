"""I/Q matching and crosstalk tests."""

import math

import numpy as np
import pytest

from estra import iq
from estra.iq import IQError
from estra.ngspice import OutputError
from estra.spectrum import SpectrumError

SWEEP = np.linspace(100e3, 1e6, 10)


def lowpass(frequency, corner, gain=1.0):
    s = 1j * np.asarray(frequency) / corner
    return gain / (s * s + math.sqrt(2) * s + 1)


def test_image_rejection_known_answers():
    # 0.1 dB and 1 deg give about 40 dB, 0.05 dB and 0.5 deg about 45 dB
    coarse = iq.image_rejection_db(0.1, 1.0)
    fine = iq.image_rejection_db(0.05, 0.5)
    print(f"0.1 dB, 1 deg: {coarse:.3f} dB; 0.05 dB, 0.5 deg: {fine:.3f} dB")
    assert coarse == pytest.approx(39.6, abs=0.1)
    assert fine == pytest.approx(45.6, abs=0.1)

    # phase alone: IRR = 10 log10(cot^2(phi / 2))
    assert iq.image_rejection_db(0.0, 2.0) == pytest.approx(
        20 * math.log10(1 / math.tan(math.radians(1.0))), rel=1e-9)

    # gain alone: IRR = 20 log10((1 + g) / (1 - g)) for a ratio g
    ratio = 10 ** (0.2 / 20)
    assert iq.image_rejection_db(0.2, 0.0) == pytest.approx(
        20 * math.log10((1 + ratio) / (ratio - 1)), rel=1e-9)


def test_image_rejection_is_even_in_both_errors():
    reference = iq.image_rejection_db(0.05, 0.5)
    for gain, phase in ((-0.05, 0.5), (0.05, -0.5), (-0.05, -0.5)):
        assert iq.image_rejection_db(gain, phase) == pytest.approx(reference, abs=0.01)


def test_exact_match_and_nan_fail():
    with pytest.raises(IQError):
        iq.image_rejection_db(0.0, 0.0)
    with pytest.raises(IQError):
        iq.image_rejection_db(float("nan"), 0.1)


def test_match_known_gain_and_phase():
    # Q scaled by -0.03 dB and turned by 0.2 deg, so I reads +0.03 dB and -0.2 deg against it
    first = lowpass(SWEEP, 1.0e6)
    second = first * 10 ** (-0.03 / 20) * np.exp(1j * math.radians(0.2))
    rows = iq.match_at(SWEEP, first, second)
    assert [row["frequency"] for row in rows] == list(iq.FREQUENCIES)
    for row in rows:
        assert row["gain_db"] == pytest.approx(0.03, abs=1e-9)
        assert row["phase_deg"] == pytest.approx(-0.2, abs=1e-9)


def test_match_of_shifted_corner():
    # a 1 % higher corner in I leads Q by 2 Q dw/w0 rad at w0, 0.81 deg for Q = 0.707
    rows = iq.match_at(SWEEP, lowpass(SWEEP, 1.01e6), lowpass(SWEEP, 1.0e6))
    at_corner = rows[-1]
    print(f"1 % corner shift at 1 MHz: {at_corner['gain_db']:.4f} dB, {at_corner['phase_deg']:.4f} deg")
    assert at_corner["phase_deg"] == pytest.approx(0.81, abs=0.02)
    assert rows[0]["phase_deg"] > 0 and rows[0]["phase_deg"] < 0.2


def test_worst_picked_in_both_orders():
    rows = [
        {"frequency": 100e3, "gain_db": -0.04, "phase_deg": 0.1, "irr_db": 50.0},
        {"frequency": 1e6, "gain_db": 0.01, "phase_deg": -0.3, "irr_db": 48.0},
    ]
    for order in (rows, rows[::-1]):
        result = iq.worst(order)
        assert result["gain_db"] == pytest.approx(0.04)
        assert result["gain_at"] == 100e3
        assert result["phase_deg"] == pytest.approx(0.3)
        assert result["phase_at"] == 1e6
        assert result["irr_db"] == pytest.approx(48.0)
        assert result["irr_at"] == 1e6


def test_match_refuses_missing_point_and_garbled_input():
    with pytest.raises(IQError):
        iq.match_at(np.logspace(5, 6, 7), lowpass(np.logspace(5, 6, 7), 1e6),
                    lowpass(np.logspace(5, 6, 7), 1e6))
    broken = lowpass(SWEEP, 1e6)
    broken[3] = np.nan
    with pytest.raises(IQError):
        iq.match_at(SWEEP, broken, lowpass(SWEEP, 1e6))
    with pytest.raises(IQError):
        iq.match_at(SWEEP[:-1], lowpass(SWEEP, 1e6), lowpass(SWEEP, 1e6))
    with pytest.raises(IQError):
        iq.worst([])


def test_read_pair_refuses_missing_column(tmp_path):
    path = tmp_path / "pair.txt"
    path.write_text(" frequency re_i im_i re_q tsense\n 1e5 1 0 1 1000\n")
    with pytest.raises(OutputError):
        iq.read_pair(path)
    with pytest.raises(OutputError):
        iq.read_pair(tmp_path / "absent.txt")


def uneven_time(tone, periods, seed=2):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.3, 1.7, size=int(periods * 1000)) / (1000 * tone)
    return np.concatenate(([0.0], np.cumsum(steps)))


def test_crosstalk_known_levels():
    tone = 500e3
    time = uneven_time(tone, 15.5)
    w = 2 * math.pi * tone
    aggressor = 0.6 * np.sin(w * time)
    # -70 dB at the tone and -80 dB at twice it, against 0.6 V
    victim = (0.6 * 10 ** (-70 / 20) * np.cos(w * time + 0.4)
              + 0.6 * 10 ** (-80 / 20) * np.sin(2 * w * time + 1.1) + 0.9)
    result = iq.crosstalk(time, aggressor, victim, tone, 10)
    print(f"crosstalk {result[1]:.3f} dB, second {result[2]:.3f} dB, floor {result['floor']:.1f} dB")
    assert result["amplitude"] == pytest.approx(0.6, rel=1e-3)
    assert result[1] == pytest.approx(-70, abs=0.1)
    assert result[2] == pytest.approx(-80, abs=0.1)
    assert result["floor"] < -100


def write_transient(path, time, vouti, voutq, power):
    lines = [" time vouti voutq psupply"]
    lines += [f" {t:.12e} {a:.12e} {b:.12e} {p:.12e}"
              for t, a, b, p in zip(time, vouti, voutq, power)]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_crosstalk_file_power_and_full_scale(tmp_path):
    tone = 500e3
    time = uneven_time(tone, 15.0)
    w = 2 * math.pi * tone
    power = 7e-3 + 1e-3 * np.sin(2 * w * time)
    path = write_transient(tmp_path / "iq.dat", time, 0.6 * np.sin(w * time),
                           1e-4 * np.sin(w * time), power)
    result = iq.measure_crosstalk(path, tone, 10)
    assert result[1] == pytest.approx(20 * math.log10(1e-4 / 0.6), abs=0.05)
    assert result["power"] == pytest.approx(7e-3, rel=1e-3)

    # half scale in I is not the bench's tone
    half = write_transient(tmp_path / "half.dat", time, 0.3 * np.sin(w * time),
                           1e-4 * np.sin(w * time), power)
    with pytest.raises(IQError):
        iq.measure_crosstalk(half, tone, 10)


def test_crosstalk_refuses_a_transient_fallback_log(tmp_path):
    tone = 500e3
    time = uneven_time(tone, 15.0)
    w = 2 * math.pi * tone
    path = write_transient(tmp_path / "iq.dat", time, 0.6 * np.sin(w * time), 1e-4 * np.sin(w * time),
                           7e-3 + 0 * time)
    log = tmp_path / "run.log"
    log.write_text("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n")
    assert iq.main([str(path), "--tone", "500e3", "--periods", "10", "--log", str(log)]) == 0
    log.write_text(log.read_text() + "Note: Transient op started\nNote: Transient op finished successfully\n")
    assert iq.main([str(path), "--tone", "500e3", "--periods", "10", "--log", str(log)]) == 1


def test_crosstalk_refuses_garbled_file(tmp_path):
    path = tmp_path / "garbled.dat"
    path.write_text(" time vouti voutq psupply\n 0 0.1 0 1e-3\n 1e-7 x 0 1e-3\n")
    with pytest.raises(OutputError):
        iq.measure_crosstalk(path, 500e3, 10)
    assert iq.main([str(tmp_path / "absent.dat")]) == 1


def test_crosstalk_refuses_short_record():
    tone = 500e3
    time = uneven_time(tone, 5.0)
    signal = 0.6 * np.sin(2 * math.pi * tone * time)
    with pytest.raises(SpectrumError):
        iq.crosstalk(time, signal, signal * 1e-3, tone, 10)
