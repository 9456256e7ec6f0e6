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


FIT_BAND = (10e3, 3e6)
FIT_RESIDUE_DB = 0.05
FIT_ITERATIONS = 100
DB_PER_NEPER = 20 / math.log(10)


def second_order_fit(frequency, gain_db, band=FIT_BAND):
    """Least-squares fit of a magnitude in dB to H0 / (1 - x^2 + j x / Q), x = f / f0.

    Returns (H0, f0, Q, rms residue in dB). The phase is not used, because a few degrees of
    op-amp excess phase near f0 move the -90 deg point well away from f0.
    """
    frequency, gain_db = checked_sweep(frequency, np.asarray(gain_db, dtype=float), "gain")
    if frequency[0] > band[0] * 1.001 or frequency[-1] < band[1] * 0.999:
        raise TrimError(f"sweep {frequency[0]:.4g} to {frequency[-1]:.4g} Hz does not cover "
                        f"the fit band {band[0]:.4g} to {band[1]:.4g} Hz")
    inside = (frequency >= band[0] * 0.999) & (frequency <= band[1] * 1.001)
    if np.count_nonzero(inside) < 10:
        raise TrimError(f"only {np.count_nonzero(inside)} points in the fit band")
    frequency, gain_db = frequency[inside], gain_db[inside]

    # start from the low-frequency gain, the -3 dB point and a Butterworth Q
    level = gain_db[0] - HALF_POWER_DB
    if np.all(gain_db >= level):
        raise TrimError(f"response never falls 3 dB below its start up to {frequency[-1]:.4g} Hz")
    parameters = np.array([gain_db[0], math.log(corner_frequency(frequency, gain_db)),
                           math.log(BUTTERWORTH_Q)])

    def model(parameters):
        x = frequency * math.exp(-parameters[1])
        inverse_q2 = math.exp(-2 * parameters[2])
        denominator = (1 - x * x) ** 2 + x * x * inverse_q2
        value = parameters[0] - DB_PER_NEPER / 2 * np.log(denominator)
        jacobian = np.empty((len(x), 3))
        jacobian[:, 0] = 1
        jacobian[:, 1] = DB_PER_NEPER / 2 * x * (-4 * x * (1 - x * x) + 2 * x * inverse_q2) / denominator
        jacobian[:, 2] = DB_PER_NEPER * x * x * inverse_q2 / denominator
        return value, jacobian

    # Levenberg-Marquardt on (H0 in dB, ln f0, ln Q)
    damping = 1e-3
    value, jacobian = model(parameters)
    cost = float(np.sum((value - gain_db) ** 2))
    for _ in range(FIT_ITERATIONS):
        normal = jacobian.T @ jacobian
        step = np.linalg.solve(normal + damping * np.diag(np.diag(normal)),
                               -jacobian.T @ (value - gain_db))
        trial, trial_jacobian = model(parameters + step)
        trial_cost = float(np.sum((trial - gain_db) ** 2))
        if trial_cost < cost:
            parameters, value, jacobian = parameters + step, trial, trial_jacobian
            converged = cost - trial_cost < 1e-14 * max(cost, 1e-30) or np.max(np.abs(step)) < 1e-10
            cost = trial_cost
            damping = max(damping / 10, 1e-12)
            if converged:
                break
        else:
            damping *= 10
            if damping > 1e12:
                break
    else:
        raise TrimError(f"second-order fit did not settle in {FIT_ITERATIONS} iterations")

    residue = math.sqrt(cost / len(gain_db))
    if residue > FIT_RESIDUE_DB:
        raise TrimError(f"second-order fit leaves {residue:.3f} dB rms, more than "
                        f"{FIT_RESIDUE_DB} dB, so the response is not second order")
    return 10 ** (parameters[0] / 20), math.exp(parameters[1]), math.exp(parameters[2]), residue


def quality_factor(frequency, real, imaginary, band=FIT_BAND):
    """Q and f0 of a second-order low-pass, fitted to its magnitude."""
    response = np.asarray(real, dtype=float) + 1j * np.asarray(imaginary, dtype=float)
    frequency, response = checked_sweep(frequency, response, "response")
    if np.any(np.abs(response) == 0):
        raise TrimError("AC response is zero at some frequency")
    gain, natural, quality, residue = second_order_fit(frequency, 20 * np.log10(np.abs(response)), band)
    log(f"trim: second-order fit Q {quality:.4f}, f0 {natural / 1e6:.4f} MHz, "
        f"gain {gain:.5f}, residue {residue:.4f} dB rms")
    return quality, natural
