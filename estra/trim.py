"""Corner frequency and trim code."""

import math

import numpy as np

from estra.ngspice import log

TARGET_HZ = 1.00e6
CFIX_PF = 7.5
DC_PF = 0.40
DEFAULT_CODE = 6
CODES = 16
HALF_POWER_DB = 10 * math.log10(2)
BUTTERWORTH_Q = 1 / math.sqrt(2)


class TrimError(ValueError):
    pass


def capacitance_pf(code):
    return CFIX_PF + code * DC_PF


def magnitude_db(table):
    """Magnitude in dB from re/im or mag columns of an AC table."""
    if "re" in table and "im" in table:
        magnitude = np.hypot(table["re"], table["im"])
    elif "mag" in table:
        magnitude = np.abs(table["mag"])
    else:
        raise TrimError(f"AC table needs columns re and im, or mag (has {', '.join(table)})")
    if np.any(magnitude <= 0):
        raise TrimError("AC magnitude is zero at some frequency")
    return 20 * np.log10(magnitude)


def checked_sweep(frequency, values, what):
    """Frequency and response of an AC sweep as arrays, refused if short, unequal, NaN or unordered."""
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values)
    if frequency.shape != values.shape or len(frequency) < 2:
        raise TrimError(f"frequency and {what} must be equal-length vectors of two or more points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(values))):
        raise TrimError("AC response holds NaN")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise TrimError("frequencies must be positive and rising")
    return frequency, values


def corner_frequency(frequency, gain_db):
    """-3 dB frequency against the lowest-frequency gain, interpolated on a log axis."""
    frequency, gain_db = checked_sweep(frequency, np.asarray(gain_db, dtype=float), "gain")

    level = gain_db[0] - HALF_POWER_DB
    below = np.nonzero(gain_db < level)[0]
    if len(below) == 0:
        raise TrimError(f"response never falls 3 dB below {gain_db[0]:.3f} dB "
                        f"up to {frequency[-1]:.4g} Hz")
    index = below[0]
    if index == 0:
        raise TrimError("response starts below its own reference")

    x0, x1 = math.log10(frequency[index - 1]), math.log10(frequency[index])
    y0, y1 = gain_db[index - 1], gain_db[index]
    return 10 ** (x0 + (level - y0) * (x1 - x0) / (y1 - y0))


def pick_code(f3db_default, target=TARGET_HZ, default_code=DEFAULT_CODE):
    """Nearest code that moves the corner to the target, and whether it was clipped."""
    if not (f3db_default > 0 and math.isfinite(f3db_default)):
        raise TrimError(f"bad corner frequency {f3db_default}")
    wanted_pf = capacitance_pf(default_code) * f3db_default / target
    exact = (wanted_pf - CFIX_PF) / DC_PF

    # round half up so that a tie never depends on the float's parity
    code = math.floor(exact + 0.5)
    clipped = code < 0 or code > CODES - 1
    return min(max(code, 0), CODES - 1), clipped


def procedure(measure, banks="both integrators"):
    """One sweep at 27 C and the default code, and the nearest code, as (default corner, code).

    measure(name, code, temperature) runs one AC sweep and returns its -3 dB frequency.
    """
    default = measure("ac_default_27c", DEFAULT_CODE, 27)
    code, clipped = pick_code(default)
    expected = predicted_frequency(default, code)
    log(f"trim: code {code} for {banks}, expected corner {expected / 1e6:.4f} MHz")
    if clipped:
        log("trim: the wanted code lies outside 0 to 15 and was clipped")
    return default, code


def predicted_frequency(f3db_default, code, default_code=DEFAULT_CODE):
    return f3db_default * capacitance_pf(default_code) / capacitance_pf(code)


def error_pct(frequency, target=TARGET_HZ):
    return (frequency / target - 1) * 100


def quality_factor(frequency, real, imaginary):
    """Q of a second-order low-pass: the gain where the phase has fallen 90 deg, over the gain at the start."""
    response = np.asarray(real, dtype=float) + 1j * np.asarray(imaginary, dtype=float)
    frequency, response = checked_sweep(frequency, response, "response")
    if abs(response[0]) == 0:
        raise TrimError("AC response is zero at the first frequency")

    # an inverting output starts near 180 deg, so turn it round first
    if response[0].real < 0:
        response = -response
    phase = np.degrees(np.unwrap(np.angle(response)))
    past = np.nonzero(phase <= -90)[0]
    if len(past) == 0 or past[0] == 0:
        raise TrimError(f"phase never falls through -90 deg up to {frequency[-1]:.4g} Hz")
    index = past[0]

    share = (-90 - phase[index - 1]) / (phase[index] - phase[index - 1])
    x0, x1 = math.log10(frequency[index - 1]), math.log10(frequency[index])
    magnitude = np.log(np.abs(response))
    at_w0 = math.exp(magnitude[index - 1] + share * (magnitude[index] - magnitude[index - 1]))
    return at_w0 / abs(response[0]), 10 ** (x0 + share * (x1 - x0))
