"""HD3 and gain of the 100 kHz tone."""

import argparse
import math
import sys

from estra.ngspice import OutputError, check_operating_points, log, read_table, run_file
from estra.spectrum import SpectrumError, distortion


def measure(path, tone=100e3, periods=5):
    table = read_table(path, ["time", "vout", "vin"])
    output = distortion(table["time"], table["vout"], tone, periods)
    source = distortion(table["time"], table["vin"], tone, periods)
    return {
        "hd3_dbc": output["hd3_dbc"],
        "hd2_dbc": output["hd2_dbc"],
        "gain_db": 20 * math.log10(output["amplitude"] / source["amplitude"]),
        "vout_amplitude": output["amplitude"],
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="HD3 and gain from a wrdata transient")
    parser.add_argument("file", help="wrdata file with columns time, vout, vin")
    parser.add_argument("--tone", type=float, default=100e3, help="tone frequency in Hz")
    parser.add_argument("--periods", type=int, default=5, help="whole periods at the end")
    parser.add_argument("--log", help="the deck's ngspice log, refused if an operating point came from "
                                      "the transient fallback")
    args = parser.parse_args(argv)

    path = run_file(args.file)

    log(f"hd3: reading {path}, last {args.periods} periods of {args.tone:g} Hz")
    try:
        if args.log:
            check_operating_points(run_file(args.log))
        result = measure(path, args.tone, args.periods)
    except (OutputError, SpectrumError) as error:
        log(f"hd3: {error}")
        return 1
    log(f"hd3: output amplitude {result['vout_amplitude']:.4g} V, hd2 {result['hd2_dbc']:.1f} dBc")
    print(f"hd3_dbc = {result['hd3_dbc']:.3f}")
    print(f"gain_db = {result['gain_db']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
