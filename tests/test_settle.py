"""Start-up settling tests."""

import math

import numpy as np
import pytest

from estra import settle
from estra.settle import SettleError

START = 10e-6
TAU = 1e-6


def record(final_p=1.2, final_n=0.6, step_p=0.5, step_n=-0.3, tau_p=TAU, tau_n=TAU, end=60e-6):
    time = np.linspace(0, end, 12001)
    after = np.clip(time - START, 0, None)
    positive = final_p + step_p * np.exp(-after / tau_p)
    negative = final_n + step_n * np.exp(-after / tau_n)
    return time, positive, negative


def expected(step, tau):
    return tau * math.log(abs(step) / settle.OUTPUT_TOLERANCE)


def test_exponential_settling_known_answer():
    time, positive, negative = record()
    seconds = settle.settling_time(time, positive, negative, START)
    print(f"settled in {seconds * 1e6:.3f} us, expected {expected(0.5, TAU) * 1e6:.3f} us")
    assert seconds == pytest.approx(expected(0.5, TAU), abs=0.02e-6)


def test_slower_output_decides_in_either_order():
    time, positive, negative = record(tau_p=2 * TAU, step_n=0.5)
    first = settle.settling_time(time, positive, negative, START)
    second = settle.settling_time(time, negative, positive, START)
    assert first == pytest.approx(expected(0.5, 2 * TAU), abs=0.02e-6)
    assert second == pytest.approx(first, abs=1e-12)


def test_approach_from_below():
    time, positive, negative = record(step_p=-0.5, step_n=0.3)
    assert settle.settling_time(time, positive, negative, START) == pytest.approx(expected(0.5, TAU), abs=0.02e-6)


def test_already_settled_is_zero():
    time, positive, negative = record(step_p=0.0, step_n=0.0)
    assert settle.settling_time(time, positive, negative, START) == 0.0


def test_common_mode_away_from_reference_gives_whole_record():
    # outputs stuck near 0 V never settle, so the figure is the record after start and misses 20 us
    time, positive, negative = record(final_p=0.01, final_n=0.005, step_p=0.0, step_n=0.0)
    seconds = settle.settling_time(time, positive, negative, START)
    assert seconds == pytest.approx(50e-6, abs=1e-12)
    time, positive, negative = record(final_p=1.3, final_n=0.7)
    assert settle.settling_time(time, positive, negative, START) == pytest.approx(50e-6, abs=1e-12)


def test_short_record_fails():
    time, positive, negative = record(final_p=0.01, final_n=0.005, end=40e-6)
    with pytest.raises(SettleError, match="less than 40 us"):
        settle.settling_time(time, positive, negative, START)


def test_common_mode_band_decides_when_later():
    # the common mode ends 1 mV inside its band, so it enters the band after the outputs reach 2 mV
    time = np.linspace(0, 60e-6, 12001)
    common = 0.949 + 0.2 * np.exp(-np.clip(time - START, 0, None) / TAU)
    positive = common + 0.3
    negative = common - 0.3
    seconds = settle.settling_time(time, positive, negative, START)
    assert seconds == pytest.approx(TAU * math.log(0.2 / 1e-3), abs=0.02e-6)


def test_moving_end_fails():
    time, positive, negative = record(tau_p=30 * TAU)
    with pytest.raises(SettleError, match="still moves"):
        settle.settling_time(time, positive, negative, START)


def test_missing_and_garbled_files_fail(tmp_path, capsys):
    assert settle.main([str(tmp_path / "absent.dat"), "--start", "1e-5"]) == 1
    garbled = tmp_path / "garbled.dat"
    garbled.write_text(" time v(outp) v(outn)\n 0 0.9 0.9\n 1e-6 0.9 oops\n")
    assert settle.main([str(garbled), "--start", "0"]) == 1
    assert "settle_us" not in capsys.readouterr().out


def test_command_prints_figure(tmp_path, capsys):
    time, positive, negative = record()
    path = tmp_path / "startup.dat"
    lines = [" time v(outp) v(outn)"] + [f" {t:.9e} {p:.9e} {n:.9e}" for t, p, n in zip(time, positive, negative)]
    path.write_text("\n".join(lines) + "\n")
    assert settle.main([str(path), "--start", str(START)]) == 0
    out = capsys.readouterr().out
    value = float(out.split("=")[1])
    assert value == pytest.approx(expected(0.5, TAU) * 1e6, abs=0.02)
