"""Trim procedure tests."""

import math

import numpy as np
import pytest

from estra import trim
from estra.trim import TrimError


def butterworth_db(frequency, corner):
    x = np.asarray(frequency) / corner
    return -10 * np.log10(1 + x ** 4)


def test_corner_of_butterworth():
    frequency = np.logspace(4, 7, 121)
    for corner in (0.79e6, 1.00e6, 1.32e6):
        found = trim.corner_frequency(frequency, butterworth_db(frequency, corner))
        print(f"corner {corner:.4g} Hz, found {found:.6g} Hz")
        assert found == pytest.approx(corner, rel=1e-3)


def test_corner_is_relative_to_low_frequency_gain():
    frequency = np.logspace(4, 7, 121)
    found = trim.corner_frequency(frequency, butterworth_db(frequency, 1.1e6) - 6.0)
    assert found == pytest.approx(1.1e6, rel=1e-3)


def test_corner_from_re_im_table():
    frequency = np.logspace(4, 7, 121)
    s = 1j * frequency / 1.2e6
    response = 1 / (s * s + math.sqrt(2) * s + 1)
    gain_db = trim.magnitude_db({"frequency": frequency, "re": response.real, "im": response.imag})
    assert trim.corner_frequency(frequency, gain_db) == pytest.approx(1.2e6, rel=1e-3)


def test_code_pick_known_answers():
    # 9.9 pF x 1.13 = 11.19 pF, so code 9.22 rounds to 9
    assert trim.pick_code(1.13e6) == (9, False)
    # 9.9 pF x 0.85 = 8.415 pF, so code 2.29 rounds to 2
    assert trim.pick_code(0.85e6) == (2, False)
    assert trim.pick_code(1.00e6) == (6, False)
    assert trim.predicted_frequency(1.13e6, 9) == pytest.approx(1.13e6 * 9.9 / 11.1)


def test_code_pick_rounds_half_up():
    # code 7.5 exactly: 7.5 + 7.5 x 0.4 = 10.5 pF
    assert trim.pick_code(10.5 / 9.9 * 1e6 * (1 + 1e-12))[0] == 8
    assert trim.pick_code(10.5 / 9.9 * 1e6 * (1 - 1e-9))[0] == 7


def test_code_pick_clips_both_edges():
    assert trim.pick_code(0.50e6) == (0, True)
    assert trim.pick_code(2.00e6) == (15, True)
    assert trim.pick_code(7.5 / 9.9 * 1e6) == (0, False)
    assert trim.pick_code(13.5 / 9.9 * 1e6) == (15, False)


def test_response_that_never_falls_3_db_fails():
    frequency = np.logspace(4, 6, 41)
    with pytest.raises(TrimError, match="never falls 3 dB"):
        trim.corner_frequency(frequency, butterworth_db(frequency, 5e6))


@pytest.mark.parametrize("table, message", [
    ({"frequency": np.array([1.0, 2.0])}, "needs columns"),
    ({"frequency": np.array([1.0, 2.0]), "mag": np.array([1.0, 0.0])}, "zero"),
])
def test_garbled_table_fails(table, message):
    with pytest.raises(TrimError, match=message):
        trim.magnitude_db(table)


def test_garbled_response_fails():
    frequency = np.logspace(4, 7, 11)
    gain = butterworth_db(frequency, 1e6)
    gain[3] = np.nan
    with pytest.raises(TrimError, match="NaN"):
        trim.corner_frequency(frequency, gain)
    with pytest.raises(TrimError, match="rising"):
        trim.corner_frequency(frequency[::-1], butterworth_db(frequency[::-1], 1e6))
    with pytest.raises(TrimError, match="bad corner"):
        trim.pick_code(float("nan"))


def biquad(frequency, natural, quality, gain=1.0):
    s = 1j * np.asarray(frequency) / natural
    return gain / (s * s + s / quality + 1)


@pytest.mark.parametrize("quality", [0.5, 1 / math.sqrt(2), 0.74, 1.307])
@pytest.mark.parametrize("delay_deg", [0.0, 3.0])
@pytest.mark.parametrize("gain", [1.0, 1.015])
def test_quality_factor_of_known_biquads(quality, delay_deg, gain):
    # op-amp excess phase of a few degrees at f0 must not move a magnitude fit
    frequency = np.logspace(4, 7, 301)
    delay = np.exp(-1j * np.radians(delay_deg) * frequency / 1.05e6)
    response = biquad(frequency, 1.05e6, quality, gain) * delay
    found, natural = trim.quality_factor(frequency, response.real, response.imag)
    print(f"Q {quality:.4f}, delay {delay_deg} deg, gain {gain}: found {found:.5f} at {natural:.6g} Hz")
    assert found == pytest.approx(quality, rel=2e-3)
    assert natural == pytest.approx(1.05e6, rel=2e-3)


def test_quality_factor_of_inverting_output():
    # a differential output read the other way round has the same Q
    frequency = np.logspace(4, 7, 301)
    response = biquad(frequency, 0.9e6, 0.74, gain=-0.98)
    found, _ = trim.quality_factor(frequency, response.real, response.imag)
    assert found == pytest.approx(0.74, rel=2e-3)


def test_second_order_fit_returns_gain_and_corner():
    frequency = np.logspace(4, 7, 301)
    gain_db = 20 * np.log10(np.abs(biquad(frequency, 0.95e6, 0.668, gain=2.0)))
    gain, natural, quality, residue = trim.second_order_fit(frequency, gain_db)
    assert gain == pytest.approx(2.0, rel=1e-4)
    assert natural == pytest.approx(0.95e6, rel=1e-4)
    assert quality == pytest.approx(0.668, rel=1e-4)
    assert residue < 1e-6


def test_quality_factor_refuses_bad_input():
    short = np.logspace(4, 5, 50)
    response = biquad(short, 1e6, 0.707)
    with pytest.raises(TrimError, match="does not cover"):
        trim.quality_factor(short, response.real, response.imag)
    frequency = np.logspace(4, 7, 301)
    response = biquad(frequency, 1e6, 0.707)
    with pytest.raises(TrimError, match="NaN"):
        trim.quality_factor(frequency, np.full(301, np.nan), response.imag)
    with pytest.raises(TrimError, match="equal-length"):
        trim.quality_factor(frequency[:10], response.real, response.imag)
    with pytest.raises(TrimError, match="rising"):
        trim.quality_factor(frequency[::-1], response.real, response.imag)


def test_quality_factor_refuses_a_fourth_order_response():
    # a response that is not second order leaves a residue, which must not pass as a Q
    frequency = np.logspace(4, 7, 301)
    response = biquad(frequency, 1e6, 0.541) * biquad(frequency, 1e6, 1.307)
    with pytest.raises(TrimError, match="not second order"):
        trim.quality_factor(frequency, response.real, response.imag)
