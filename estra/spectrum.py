"""Coherent spectrum of a transient."""

import numpy as np

POINTS_PER_PERIOD = 256


class SpectrumError(ValueError):
    pass


def last_periods(time, signal, frequency, periods):
    """Resample the last whole periods onto a uniform grid."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.ndim != 1:
        raise SpectrumError("time and signal must be equal-length vectors")
    if frequency <= 0 or periods < 1:
        raise SpectrumError(f"bad tone {frequency} Hz or period count {periods}")
    if not np.all(np.isfinite(signal)) or not np.all(np.isfinite(time)):
        raise SpectrumError("transient holds NaN")
    if np.any(np.diff(time) < 0):
        raise SpectrumError("time is not monotonic")

    window = periods / frequency
    stop = time[-1]
    start = stop - window
    if start < time[0]:
        raise SpectrumError(f"transient is {stop - time[0]:.3g} s long, {periods} periods need {window:.3g} s")

    # drop repeated time points left by breakpoints, np.interp needs strictly rising x
    keep = np.concatenate(([True], np.diff(time) > 0))
    count = periods * POINTS_PER_PERIOD
    grid = start + np.arange(count) * (window / count)
    return grid, np.interp(grid, time[keep], signal[keep])


def harmonics(time, signal, frequency, periods=5, orders=(1, 2, 3)):
    """Complex amplitude of each harmonic over the last whole periods."""
    grid, samples = last_periods(time, signal, frequency, periods)
    spectrum = np.fft.rfft(samples) * 2.0 / len(samples)
    result = {}
    for order in orders:
        index = order * periods
        if index >= len(spectrum):
            raise SpectrumError(f"harmonic {order} is above the resampled band")
        result[order] = spectrum[index]
    return result


def distortion(time, signal, frequency, periods=5):
    """Fundamental amplitude and phase, HD2 and HD3 in dBc."""
    tones = harmonics(time, signal, frequency, periods)
    fundamental = abs(tones[1])
    if fundamental == 0:
        raise SpectrumError("no fundamental in the signal")
    return {
        "amplitude": fundamental,
        "phase_deg": float(np.degrees(np.angle(tones[1]))),
        "hd2_dbc": 20 * np.log10(max(abs(tones[2]), 1e-300) / fundamental),
        "hd3_dbc": 20 * np.log10(max(abs(tones[3]), 1e-300) / fundamental),
        "complex": tones[1],
    }
