"""ESTRA output noise bench."""

import math
import os
import re
import sys

sys.path.insert(0, os.getcwd())

import numpy as np

from estra import bench, ngspice
from estra.ngspice import log

BAND = "dec 50 1k 2meg"
FULL_SCALE_RMS = 0.4243
BOLTZMANN = 1.380649e-23
RESISTOR_TOLERANCE = 0.05
TOTAL_TOLERANCE = 0.02

RESISTOR_CHECK = [
    "* kit resistor alone, whose noise must be 4kTR",
    "irnoise 0 rnoise dc 0 ac 1",
    "xrnoise rnoise 0 0 sky130_fd_pr__res_high_po w=1 l=50",
]


def noise_table(session, name, output, source, sweep):
    """Noise spectrum into a table, and the total that ngspice integrated."""
    text = session.run([
        "destroy all",
        f"noise {output} {source} {sweep}",
        "print onoise_total",
        "setplot noise1",
        *ngspice.wrdata_lines(f"{name}.txt", ["onoise_spectrum"]),
    ], outputs=[f"{name}.txt"])
    match = re.search(r"onoise_total\s*=\s*(\S+)", text)
    if not match:
        raise bench.BenchError(f"{name}: ngspice printed no onoise_total")
    table = ngspice.read_table(session.folder / f"{name}.txt", ["frequency", "onoise_spectrum"])
    return table, float(match.group(1))


def integrate(table):
    density = table["onoise_spectrum"]
    if np.any(density < 0):
        raise bench.BenchError("noise spectrum has negative values")
    return math.sqrt(np.trapezoid(density ** 2, table["frequency"]))


def check_resistor(session, temperature):
    """Compare a lone kit resistor's noise with 4kTR, so a noiseless model cannot pass."""
    session.run([
        "destroy all",
        "ac lin 1 10k 10k",
        "let rres = real(v(rnoise))",
        "let tsense = real(v(tsense))",
        *ngspice.wrdata_lines("noise_resistor_ac.txt", ["rres", "tsense"]),
    ], outputs=["noise_resistor_ac.txt"])
    table = ngspice.read_table(session.folder / "noise_resistor_ac.txt", ["rres", "tsense"])
    bench.check_temperature(table, temperature, "noise_resistor")
    resistance = table["rres"][0]

    spectrum, _ = noise_table(session, "noise_resistor", "v(rnoise)", "irnoise", "dec 10 1k 100k")
    measured = spectrum["onoise_spectrum"][-1]
    expected = math.sqrt(4 * BOLTZMANN * (temperature + 273.15) * resistance)
    log(f"noise check: res_high_po of {resistance:.1f} ohm gives {measured * 1e9:.3f} nV/rtHz "
        f"at 100 kHz, 4kTR gives {expected * 1e9:.3f} nV/rtHz")
    if abs(measured / expected - 1) > RESISTOR_TOLERANCE:
        raise bench.BenchError("the kit resistor's noise differs from 4kTR by more than 5 %")


def main():
    setup = bench.Setup()
    log(f"noise: corner {setup.corner} at {setup.temperature:g} C, run folder {setup.folder}")
    deck = setup.deck("noise.sp", "* ESTRA output noise",
                      extra=ngspice.temperature_probe() + RESISTOR_CHECK)

    with ngspice.Session(deck, setup.folder) as session:
        _, code = bench.trim_procedure(session)

        # check the trimmed corner at the corner's own temperature
        bench.ac_at(session, "ac_noise_code", code, setup.temperature)
        check_resistor(session, setup.temperature)

        log(f"noise: filter output noise at code {code}, {BAND}")
        spectrum, total = noise_table(session, "noise_output", "v(outp,outn)", "vsrcp", BAND)

    noise = integrate(spectrum)
    log(f"noise: integrated {noise * 1e6:.2f} uVrms, ngspice total {total * 1e6:.2f} uVrms")
    if not total > 0 or abs(noise / total - 1) > TOTAL_TOLERANCE:
        raise bench.BenchError("integrated noise and ngspice's total differ by more than 2 %")

    bench.figure("noise_uvrms", noise * 1e6)
    bench.figure("dr_db", 20 * math.log10(FULL_SCALE_RMS / noise))
    bench.figure("code", code)


if __name__ == "__main__":
    bench.run(main)
