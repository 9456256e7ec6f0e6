"""ESTRA I/Q matching bench."""

import os
import sys

sys.path.insert(0, os.getcwd())

from estra import bench, iq, ngspice, trim
from estra.ngspice import log

PARAMS = f".param code={trim.DEFAULT_CODE} vamp=0 ftone=100k"

# A linear 10 kHz grid holds the three matching points, so one sweep serves the trim and the
# match when the code stays at the default, because each operating point of the pair takes
# about 40 s of gmin stepping.
TRIM_SWEEP = "lin 200 10k 2meg"


def sweep(session, name, code, temperature, sweep_lines=iq.MATCH_SWEEP, reset=True):
    output = f"{name}.txt"
    (session.folder / output).unlink(missing_ok=True)
    session.run(iq.ac_control(output, code, temperature, sweep_lines, reset), outputs=[output])
    table = iq.read_pair(session.folder / output)
    bench.check_temperature(table, temperature, name)
    return table


def corner(table, channel):
    response = {"re": table[f"re_{channel}"], "im": table[f"im_{channel}"]}
    return trim.corner_frequency(table["frequency"], trim.magnitude_db(response))


def main():
    setup = bench.Setup()
    log(f"iq_ac: corner {setup.corner} at {setup.temperature:g} C, run folder {setup.folder}")
    netlist = [f".include {setup.netlist}", f".include {setup.top}",
               f".include {setup.root / 'design' / 'estra_iq.spice'}"]
    deck = setup.deck("iq_ac.sp", "* ESTRA I/Q matching", netlist_lines=netlist,
                      extra=ngspice.temperature_probe() + [".option klu"],
                      fixture=setup.root / "benches" / "iq_fixture.spice", params=PARAMS)

    with ngspice.Session(deck, setup.folder) as session:
        # trim on the I channel alone, the code goes to both
        default = sweep(session, "iq_default_27c", trim.DEFAULT_CODE, 27, TRIM_SWEEP, reset=False)
        corner_i, corner_q = corner(default, "i"), corner(default, "q")
        code, clipped = trim.pick_code(corner_i)
        log(f"iq_ac: default code, I at {corner_i / 1e6:.4f} MHz, Q at {corner_q / 1e6:.4f} MHz, "
            f"code {code} for both channels")
        if clipped:
            log("iq_ac: the wanted code lies outside 0 to 15 and was clipped")

        # compare the trimmed channels at the corner's temperature
        if code == trim.DEFAULT_CODE and abs(setup.temperature - 27) < bench.TEMPERATURE_TOLERANCE:
            log("iq_ac: the code is the default and the corner is at 27 C, so the trim sweep is compared")
            table = default
        else:
            table = sweep(session, "iq_match", code, setup.temperature)

    try:
        rows = iq.match_at(table["frequency"], iq.response_columns(table, "i"),
                           iq.response_columns(table, "q"))
        result = iq.worst(rows)
    except iq.IQError as error:
        raise bench.BenchError(str(error)) from None
    for row in rows:
        log(f"iq_ac: {row['frequency'] / 1e3:.0f} kHz, I against Q {row['gain_db']:+.5f} dB, "
            f"{row['phase_deg']:+.5f} deg, image rejection {row['irr_db']:.2f} dB")
    log(f"iq_ac: largest gain difference at {result['gain_at'] / 1e3:.0f} kHz, phase at "
        f"{result['phase_at'] / 1e3:.0f} kHz, lowest image rejection at {result['irr_at'] / 1e3:.0f} kHz")

    bench.figure("gain_diff_db", result["gain_db"])
    bench.figure("phase_diff_deg", result["phase_deg"])
    bench.figure("irr_db", result["irr_db"])
    for row in rows:
        label = f"{row['frequency'] / 1e3:.0f}k"
        bench.figure(f"gain_diff_{label}_db", abs(row["gain_db"]))
        bench.figure(f"phase_diff_{label}_deg", abs(row["phase_deg"]))
    bench.figure("code", code)
    bench.figure("f3db_default_i_mhz", corner_i / 1e6)
    bench.figure("f3db_default_q_mhz", corner_q / 1e6)


if __name__ == "__main__":
    bench.run(main)
