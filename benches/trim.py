"""ESTRA trim bench."""

import os
import sys

sys.path.insert(0, os.getcwd())

from estra import bench, ngspice, trim
from estra.ngspice import log


def main():
    setup = bench.Setup()
    log(f"trim: corner {setup.corner}, run folder {setup.folder}")
    deck = setup.deck("trim.sp", "* ESTRA trim and drift", extra=ngspice.temperature_probe())

    with ngspice.Session(deck, setup.folder) as session:
        default, code = bench.trim_procedure(session)

        # check the code at 27 C, then hold it at both ends of the range
        response = bench.response_at(session, "ac_trimmed_27c", code, 27)
        trimmed = trim.corner_frequency(response["frequency"], trim.magnitude_db(response))
        quality, natural = trim.quality_factor(response["frequency"], response["re"], response["im"])
        log(f"trim: code {code} at 27 C, corner {trimmed / 1e6:.4f} MHz, Q {quality:.4f} "
            f"at {natural / 1e6:.4f} MHz")
        cold = bench.ac_at(session, "ac_trimmed_m40c", code, -40)
        hot = bench.ac_at(session, "ac_trimmed_85c", code, 85)

    bench.figure("untrimmed_pct", trim.error_pct(default))
    bench.figure("trimmed_error_pct", abs(trim.error_pct(trimmed)))
    bench.figure("drift_error_pct", max(abs(trim.error_pct(cold)), abs(trim.error_pct(hot))))
    bench.figure("code", code)
    bench.figure("f3db_default_mhz", default / 1e6)
    bench.figure("f3db_27c_mhz", trimmed / 1e6)
    bench.figure("f3db_m40c_mhz", cold / 1e6)
    bench.figure("f3db_85c_mhz", hot / 1e6)
    bench.figure("q_trimmed", quality)
    bench.figure("q_error_pct", abs(quality / trim.BUTTERWORTH_Q - 1) * 100)


if __name__ == "__main__":
    bench.run(main)
