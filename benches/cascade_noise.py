"""ESTRA cascade output noise bench."""

import math
import os
import sys

sys.path.insert(0, os.getcwd())

from benches import noise as biquad
from benches.cascade_ac import cascade_deck
from estra import bench, cascade, ngspice
from estra.ngspice import log


def main():
    setup = bench.Setup()
    log(f"cascade_noise: corner {setup.corner} at {setup.temperature:g} C, run folder {setup.folder}")
    deck = cascade_deck(setup, "cascade_noise.sp", "* ESTRA cascade output noise",
                        extra=ngspice.temperature_probe() + biquad.RESISTOR_CHECK)

    with ngspice.Session(deck, setup.folder) as session:
        _, code = cascade.trim_procedure(session)

        # set the code, check it at the corner's own temperature
        cascade.corner_at(session, "ac_noise_code", code, setup.temperature)
        biquad.check_resistor(session, setup.temperature)

        log(f"cascade_noise: output noise at code {code}, {biquad.BAND}")
        spectrum, total = biquad.noise_table(session, "noise_output", "v(outp,outn)", "vsrcp", biquad.BAND)

    noise = biquad.integrate(spectrum)
    log(f"cascade_noise: integrated {noise * 1e6:.2f} uVrms, ngspice total {total * 1e6:.2f} uVrms")
    if not total > 0 or abs(noise / total - 1) > biquad.TOTAL_TOLERANCE:
        raise bench.BenchError("integrated noise and ngspice's total differ by more than 2 %")

    bench.figure("noise_uvrms", noise * 1e6)
    bench.figure("dr_db", 20 * math.log10(biquad.FULL_SCALE_RMS / noise))
    bench.figure("code", code)


if __name__ == "__main__":
    bench.run(main)
