"""ESTRA cascade trim and response bench."""

import os
import sys

sys.path.insert(0, os.getcwd())

from estra import bench, cascade, ngspice, trim
from estra.ngspice import log

RESPONSE = "cascade_response.txt"


def cascade_deck(setup, name, title, extra=()):
    lines = [f".include {setup.netlist}", f".include {setup.top}",
             f".include {setup.root / 'design' / 'estra_lpf4.spice'}"]
    return setup.deck(name, title, lines, extra=extra,
                      fixture=setup.root / "benches" / "cascade_fixture.spice", params=cascade.PARAMS)


def node_gains(table):
    return {label: table[label] for label in cascade.NODES}


def main():
    setup = bench.Setup()
    log(f"cascade_ac: corner {setup.corner}, run folder {setup.folder}")
    deck = cascade_deck(setup, "cascade_ac.sp", "* ESTRA cascade trim and response",
                        extra=ngspice.temperature_probe())

    with ngspice.Session(deck, setup.folder) as session:
        default, code = cascade.trim_procedure(session)

        # check the code at 27 C and keep the response for the datasheet
        table, trimmed = cascade.corner_at(session, "ac_trimmed_27c", code, 27, nodes=True,
                                           extra_outputs=[(RESPONSE, ["re", "im"])])

        # hold the code at both ends of the range
        _, cold = cascade.corner_at(session, "ac_trimmed_m40c", code, -40)
        _, hot = cascade.corner_at(session, "ac_trimmed_85c", code, 85)

    ngspice.read_table(setup.folder / RESPONSE, ["frequency", "re", "im"])

    # measure the trimmed 27 C response
    frequency = table["frequency"]
    output = table["re"] + 1j * table["im"]
    middle = cascade.complex_column(table, "mid")
    source = table["side"] * 2
    quality_a, natural_a = cascade.section_quality(frequency, middle, source)
    quality_b, natural_b = cascade.section_quality(frequency, output, middle)
    log(f"cascade_ac: section A Q {quality_a:.4f} at {natural_a / 1e6:.4f} MHz, "
        f"section B Q {quality_b:.4f} at {natural_b / 1e6:.4f} MHz")

    # read every op-amp output against the input, then the inner ones against full scale
    gains = node_gains(table)
    node, largest, where = cascade.largest_gain(frequency, gains, table["side"])
    log(f"cascade_ac: largest op-amp output {largest:.4f} of the input on {node} at {where / 1e3:.1f} kHz")
    full_scale = table["side"] * abs(output[0] / source[0])
    inner = {label: values for label, values in gains.items() if label not in cascade.OUTPUTS}
    inner_node, inner_largest, inner_where = cascade.largest_gain(frequency, inner, full_scale)
    log(f"cascade_ac: largest inner op-amp output {inner_largest:.4f} of full scale on {inner_node} "
        f"at {inner_where / 1e3:.1f} kHz")

    bench.figure("untrimmed_pct", trim.error_pct(default))
    bench.figure("code", code)
    bench.figure("f3db_27c_mhz", trimmed / 1e6)
    bench.figure("f3db_m40c_mhz", cold / 1e6)
    bench.figure("f3db_85c_mhz", hot / 1e6)
    bench.figure("trimmed_error_pct", abs(trim.error_pct(trimmed)))
    bench.figure("drift_error_pct", max(abs(trim.error_pct(cold)), abs(trim.error_pct(hot))))
    bench.figure("peaking_db", cascade.peaking_db(frequency, output))
    bench.figure("attenuation_2mhz_db", cascade.attenuation_db(frequency, output, 2e6))
    bench.figure("attenuation_4mhz_db", cascade.attenuation_db(frequency, output, 4e6))
    bench.figure("q_a", quality_a)
    bench.figure("q_b", quality_b)
    bench.figure("q_a_error_pct", abs(quality_a / cascade.Q_A - 1) * 100)
    bench.figure("q_b_error_pct", abs(quality_b / cascade.Q_B - 1) * 100)
    bench.figure("node_gain", largest)
    bench.figure("inner_gain", inner_largest)


if __name__ == "__main__":
    bench.run(main)
