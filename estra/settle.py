"""Start-up settling time of the filter outputs."""

import argparse
import sys

import numpy as np

from estra.ngspice import OutputError, log, read_table

OUTPUT_TOLERANCE = 2e-3
COMMON_MODE = 0.9
COMMON_MODE_TOLERANCE = 0.05
STEADY_SPAN = 5e-6
STEADY_TOLERANCE = 0.5e-3
MINIMUM_RECORD = 40e-6


class SettleError(ValueError):
    pass


def settling_time(time, positive, negative, start):
    """Seconds from start until both outputs hold within 2 mV of their final values
    and their common mode within 50 mV of 0.9 V."""
    time = np.asarray(time, dtype=float)
    positive = np.asarray(positive, dtype=float)
    negative = np.asarray(negative, dtype=float)
    if time.size < 3 or not (time.shape == positive.shape == negative.shape):
        raise SettleError("record too short or columns of unequal length")
    if np.any(np.diff(time) <= 0):
        raise SettleError("time is not increasing")
    if not time[0] <= start < time[-1]:
        raise SettleError(f"start {start:g} s lies outside the record")

    # demand a record well past the 20 us start-up limit, since an unsettled record is reported as its length
    if time[-1] - start < MINIMUM_RECORD:
        raise SettleError(f"record ends {(time[-1] - start) * 1e6:.1f} us after the start, "
                          f"less than {MINIMUM_RECORD * 1e6:g} us")

    # a common mode that ends outside its band never settled, so the record after start is a lower bound
    common = 0.5 * (positive + negative)
    if abs(common[-1] - COMMON_MODE) > COMMON_MODE_TOLERANCE:
        log(f"settle: output common mode ends at {common[-1]:.4f} V, more than 50 mV from 0.9 V, "
            f"so the outputs never settled and the whole record after the start is given")
        return float(time[-1] - start)

    # demand a steady end, or the final values mean nothing
    tail = time >= time[-1] - STEADY_SPAN
    for name, wave in (("outp", positive), ("outn", negative)):
        drift = np.max(np.abs(wave[tail] - wave[-1]))
        if drift > STEADY_TOLERANCE:
            raise SettleError(f"{name} still moves {drift * 1e3:.2f} mV in the last {STEADY_SPAN * 1e6:g} us")

    # find the last sample after start that breaks a bound
    settled = ((np.abs(positive - positive[-1]) <= OUTPUT_TOLERANCE)
               & (np.abs(negative - negative[-1]) <= OUTPUT_TOLERANCE)
               & (np.abs(common - COMMON_MODE) <= COMMON_MODE_TOLERANCE))
    after = time >= start
    broken = np.flatnonzero(after & ~settled)
    if broken.size == 0:
        return 0.0
    last = broken[-1]
    return float(time[last + 1] - start)


def main(argv=None):
    parser = argparse.ArgumentParser(description="settling time of outp and outn from a wrdata transient")
    parser.add_argument("file", help="wrdata file with columns time, v(outp), v(outn)")
    parser.add_argument("--start", type=float, required=True, help="time in s from which settling counts")
    args = parser.parse_args(argv)

    log(f"settle: reading {args.file}, counting from {args.start * 1e6:g} us")
    try:
        table = read_table(args.file, ["time", "v(outp)", "v(outn)"])
        seconds = settling_time(table["time"], table["v(outp)"], table["v(outn)"], args.start)
    except (OutputError, SettleError) as error:
        log(f"settle: {error}")
        return 1
    print(f"settle_us = {seconds * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
