"""Out-of-band blocker intermodulation."""

import argparse
import math
import sys

from estra.ngspice import OutputError, check_operating_points, log, read_table, run_file
from estra.spectrum import SpectrumError, harmonics

FULL_SCALE = 0.6
LOW_HZ = 1.5e6
HIGH_HZ = 2.5e6
PERIODS = 2

# A blocker this far down at the output never reached the filter, and the product would read low
# for that reason alone.
TONE_FLOOR_DBFS = -40


def dbfs(amplitude, full_scale=FULL_SCALE):
    return 20 * math.log10(amplitude / full_scale)


def repeat_frequency(low, high):
    """Frequency at which both tones and their products repeat."""
    whole = [round(low), round(high)]
    if min(whole) <= 0 or any(abs(value - exact) > 1e-3 for value, exact in zip(whole, (low, high))):
        raise SpectrumError(f"tones {low:g} and {high:g} Hz are not whole hertz above zero")
    return float(math.gcd(*whole))


def levels(time, signal, low=LOW_HZ, high=HIGH_HZ, periods=PERIODS, full_scale=FULL_SCALE):
    """The in-band product 2 low - high and both tones, in dBFS, over whole repeat periods."""
    if not low < high:
        raise SpectrumError(f"low tone {low:g} Hz is not below high tone {high:g} Hz")
    product = 2 * low - high
    if product <= 0:
        raise SpectrumError(f"2 x {low:g} - {high:g} Hz leaves no product above zero")

    # read each line as a harmonic of the repeat frequency
    base = repeat_frequency(low, high)
    orders = {name: round(frequency / base)
              for name, frequency in (("product", product), ("low", low), ("high", high))}
    lines = harmonics(time, signal, base, periods, tuple(sorted(set(orders.values()))))
    amplitudes = {name: float(abs(lines[order])) for name, order in orders.items()}

    # refuse a record that does not hold both blockers
    for name in ("low", "high"):
        if not amplitudes[name] > 0 or dbfs(amplitudes[name], full_scale) < TONE_FLOOR_DBFS:
            raise SpectrumError(f"{name} tone at {amplitudes[name]:.3g} V, below {TONE_FLOOR_DBFS} dBFS at the output")
    if not amplitudes["product"] > 0:
        raise SpectrumError("product reads exactly zero, so the record holds no computed signal")

    return {
        "im3_dbfs": dbfs(amplitudes["product"], full_scale),
        "low_tone_dbfs": dbfs(amplitudes["low"], full_scale),
        "high_tone_dbfs": dbfs(amplitudes["high"], full_scale),
        "product_hz": product,
        "repeat_s": 1 / base,
    }


def measure(path, low=LOW_HZ, high=HIGH_HZ, periods=PERIODS, full_scale=FULL_SCALE):
    table = read_table(path, ["time", "vout"])
    return levels(table["time"], table["vout"], low, high, periods, full_scale)


def main(argv=None):
    parser = argparse.ArgumentParser(description="two-blocker product at the filter output, in dBFS")
    parser.add_argument("file", help="wrdata file with columns time and vout")
    parser.add_argument("--low", type=float, default=LOW_HZ, help="lower blocker in Hz")
    parser.add_argument("--high", type=float, default=HIGH_HZ, help="upper blocker in Hz")
    parser.add_argument("--periods", type=int, default=PERIODS, help="whole repeat periods at the end")
    parser.add_argument("--full-scale", type=float, default=FULL_SCALE,
                        help="differential peak volts of a full-scale in-band sine")
    parser.add_argument("--log", help="the deck's ngspice log, refused if an operating point came from "
                                      "the transient fallback")
    args = parser.parse_args(argv)

    path = run_file(args.file)

    log(f"blocker: reading {path}, tones {args.low:g} and {args.high:g} Hz, last {args.periods} repeat periods")
    try:
        if args.log:
            check_operating_points(run_file(args.log))
        result = measure(path, args.low, args.high, args.periods, args.full_scale)
    except (OutputError, SpectrumError) as error:
        log(f"blocker: {error}")
        return 1
    log(f"blocker: product at {result['product_hz']:g} Hz, window {args.periods * result['repeat_s'] * 1e6:g} us")
    print(f"im3_dbfs = {result['im3_dbfs']:.3f}")
    print(f"low_tone_dbfs = {result['low_tone_dbfs']:.3f}")
    print(f"high_tone_dbfs = {result['high_tone_dbfs']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
