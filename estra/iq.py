"""I/Q channel matching and crosstalk."""

import argparse
import math
import sys

import numpy as np

from estra import spectrum
from estra.ngspice import OutputError, check_operating_points, log, read_table, run_file

FREQUENCIES = (100e3, 500e3, 1e6)
MATCH_SWEEP = "lin 10 100k 1meg"
FREQUENCY_TOLERANCE = 1e-6
FULL_SCALE_PEAK = 0.6
# The default code leaves the tone about 8 % low at slow_cold, so this refuses only a missing or
# wrong tone, and the reading is relative to the tone as it is.
FULL_SCALE_TOLERANCE = 0.15
CHANNELS = ("i", "q")


class IQError(ValueError):
    pass


def image_rejection_db(gain_db, phase_deg):
    """Image rejection of a quadrature pair with gain ratio gain_db and phase error phase_deg."""
    if not (math.isfinite(gain_db) and math.isfinite(phase_deg)):
        raise IQError(f"gain {gain_db} dB or phase {phase_deg} deg is not finite")
    ratio = 10 ** (gain_db / 20)
    twice = 2 * ratio * math.cos(math.radians(phase_deg))
    wanted = 1 + twice + ratio ** 2
    image = 1 - twice + ratio ** 2
    if image <= 0:
        raise IQError("channels match exactly, so the image rejection is unbounded")
    return 10 * math.log10(wanted / image)


def response_columns(table, channel):
    return np.asarray(table[f"re_{channel}"]) + 1j * np.asarray(table[f"im_{channel}"])


def match_at(frequency, first, second, points=FREQUENCIES, rejection=True):
    """Gain (dB) and phase (deg) of the first channel against the second at each point."""
    frequency = np.asarray(frequency, dtype=float)
    first = np.asarray(first, dtype=complex)
    second = np.asarray(second, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != first.shape or first.shape != second.shape:
        raise IQError("frequency and both responses must be equal-length vectors")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(first))
            and np.all(np.isfinite(second))):
        raise IQError("AC response holds NaN")

    rows = []
    for point in points:
        index = np.nonzero(np.abs(frequency / point - 1) < FREQUENCY_TOLERANCE)[0]
        if len(index) != 1:
            raise IQError(f"the sweep has no single point at {point:g} Hz")
        a, b = first[index[0]], second[index[0]]
        if a == 0 or b == 0:
            raise IQError(f"a channel's response is zero at {point:g} Hz")
        ratio = a / b
        gain = 20 * math.log10(abs(ratio))
        phase = math.degrees(math.atan2(ratio.imag, ratio.real))
        row = {"frequency": point, "gain_db": gain, "phase_deg": phase}
        if rejection:
            row["irr_db"] = image_rejection_db(gain, phase)
        rows.append(row)
    return rows


def worst(rows):
    """Largest gain and phase difference and the lowest image rejection, each with its frequency."""
    if not rows:
        raise IQError("no frequency points to judge")
    gain = max(rows, key=lambda row: abs(row["gain_db"]))
    phase = max(rows, key=lambda row: abs(row["phase_deg"]))
    irr = min(rows, key=lambda row: row["irr_db"])
    return {
        "gain_db": abs(gain["gain_db"]), "gain_at": gain["frequency"],
        "phase_deg": abs(phase["phase_deg"]), "phase_at": phase["frequency"],
        "irr_db": irr["irr_db"], "irr_at": irr["frequency"],
    }


def ac_control(output, code, temperature, sweep=MATCH_SWEEP, reset=True):
    """Control lines of one AC run of both channels at a code and temperature."""
    vectors = []
    lines = [f"alterparam code={code}", "reset"] if reset else []
    lines += [f"option temp={temperature}", f"ac {sweep}"]
    for channel in CHANNELS:
        lines.append(f"let re_{channel} = real(v(outp_{channel},outn_{channel}))")
        lines.append(f"let im_{channel} = imag(v(outp_{channel},outn_{channel}))")
        vectors += [f"re_{channel}", f"im_{channel}"]
    lines.append("let tsense = real(v(tsense))")
    vectors.append("tsense")
    lines += ["set wr_singlescale", "set wr_vecnames", "unset appendwrite",
              f"wrdata {output} {' '.join(vectors)}", "destroy all"]
    return lines


def read_pair(path):
    columns = ["frequency", "tsense"] + [f"{part}_{channel}" for channel in CHANNELS
                                         for part in ("re", "im")]
    return read_table(path, columns)


def crosstalk(time, aggressor, victim, tone, periods):
    """Victim's tone and second harmonic against the aggressor's tone, in dB, over whole periods."""
    source = spectrum.harmonics(time, aggressor, tone, periods, orders=(1,))
    coupled = spectrum.harmonics(time, victim, tone, periods, orders=(1, 2))
    amplitude = abs(source[1])
    if amplitude == 0:
        raise IQError("no tone in the aggressor channel")
    result = {"amplitude": amplitude}
    for order in (1, 2):
        result[order] = 20 * math.log10(max(abs(coupled[order]), 1e-300) / amplitude)

    # floor of the victim's spectrum away from the harmonics, to show what the reading can resolve
    _, samples = spectrum.last_periods(time, victim, tone, periods)
    bins = np.abs(np.fft.rfft(samples - np.mean(samples))) * 2.0 / len(samples)
    others = [index for index in range(1, len(bins) // 4) if index % periods]
    result["floor"] = 20 * math.log10(max(float(np.median(bins[others])), 1e-300) / amplitude)
    return result


def average_power(time, power, start):
    """Mean of a power waveform from start to the end of the record, by the trapezoid rule."""
    time = np.asarray(time, dtype=float)
    power = np.asarray(power, dtype=float)
    keep = time >= start
    if time.shape != power.shape or np.count_nonzero(keep) < 2:
        raise IQError("power record too short or of unequal length")
    span = time[keep][-1] - time[keep][0]
    if span <= 0:
        raise IQError("power record has no length after the start")
    return float(np.trapezoid(power[keep], time[keep]) / span)


def measure_crosstalk(path, tone, periods):
    table = read_table(path, ["time", "vouti", "voutq", "psupply"])
    result = crosstalk(table["time"], table["vouti"], table["voutq"], tone, periods)
    if abs(result["amplitude"] / FULL_SCALE_PEAK - 1) > FULL_SCALE_TOLERANCE:
        raise IQError(f"I's output tone is {result['amplitude']:.4f} V peak, not full scale "
                      f"({FULL_SCALE_PEAK} V within {FULL_SCALE_TOLERANCE:.0%})")
    start = table["time"][-1] - periods / tone
    result["power"] = average_power(table["time"], table["psupply"], start)
    if not result["power"] > 0:
        raise IQError(f"supply power {result['power']:g} W is not positive")
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="I/Q crosstalk and supply power from a transient")
    parser.add_argument("file", help="wrdata file with columns time, vouti, voutq, psupply")
    parser.add_argument("--tone", type=float, default=500e3, help="tone in I, Hz")
    parser.add_argument("--periods", type=int, default=6, help="whole periods at the end")
    parser.add_argument("--log", help="the deck's ngspice log, refused if an operating point came from "
                                      "the transient fallback")
    args = parser.parse_args(argv)

    path = run_file(args.file)

    log(f"iq: reading {path}, last {args.periods} periods of {args.tone:g} Hz")
    try:
        if args.log:
            check_operating_points(run_file(args.log))
        result = measure_crosstalk(path, args.tone, args.periods)
    except (OutputError, spectrum.SpectrumError, IQError) as error:
        log(f"iq: {error}")
        return 1
    log(f"iq: I output {2 * result['amplitude']:.4f} Vpp, Q spectrum floor {result['floor']:.1f} dB")
    print(f"crosstalk_db = {max(result[1], result[2]):.2f}")
    print(f"crosstalk_tone_db = {result[1]:.2f}")
    print(f"crosstalk_second_db = {result[2]:.2f}")
    print(f"crosstalk_floor_db = {result['floor']:.2f}")
    print(f"tone_vpp = {2 * result['amplitude']:.4f}")
    print(f"power_mw = {result['power'] * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
