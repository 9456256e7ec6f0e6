"""ESTRA op-amp model bench."""

import argparse
import math
import os
import sys
import time
from pathlib import Path

sys.path.insert(0, os.getcwd())

from estra import bench, model, ngspice, spectrum, trim
from estra.ngspice import log

OSDI = Path("build") / "model" / "estra_opamp.osdi"
WRAPPER = Path("model") / "estra_opamp.spice"
CARD = "estra_opamp_model"
CELLS = ["estra_opamp", "estra_bias", "estra_capbank"]
SWEEP_CORNERS = ["tt", "slow_cold", "fast_hot"]

BLOCK_AC = "dec 20 1e-4 1e9"
BLOCK_RAMP_STOP = 2.2
BLOCK_RAMP_GRID = 0.01
BLOCK_RAMP_S = 50e-6
TONE_HZ = 100e3
TONE_PEAK = 0.6
TONE_TRAN = "tran 2n 100u 0 5n"
TONE_PERIODS = 5
K3_TRIAL = 1000.0

IM3_BASE_HZ = 10e3
IM3_ORDERS = (7, 9, 11, 13)
IM3_PERIODS = 2
IM3_TONE_PEAK = 0.3
IM3_TRAN = "tran 5n 300u 0 5n"
SOURCE_OHMS = 200

TONE_SOURCE = f"vdiff diff 0 dc 0 ac 1 sin(0 {TONE_PEAK} {TONE_HZ:g})"
RAMP_SOURCE = f"vdiff diff 0 dc 0 pwl(0 0 {BLOCK_RAMP_S:g} {BLOCK_RAMP_STOP})"


def block_stimulus(source_line=TONE_SOURCE):
    """Bias, reference and the differential source, which is the tone or the slow ramp."""
    return ["* bias, reference and differential source",
            "ibias vdd ibias dc 10u",
            "vcmref vcmref 0 dc 0.9",
            "rvcm vcmref vcm 1k",
            source_line,
            "vcmin cmin 0 dc 0.9",
            "esrcp srcp cmin diff 0 0.5",
            "esrcn srcn cmin diff 0 -0.5"]


def block_network(suffix, opamp_line):
    """Op-amp loaded like OTA2: 16 kohm in, 16 kohm and 10 pF back, 4 pF out."""
    lines = [f"* block {suffix or 'transistors'}"]
    for side, summing in (("p", "sp"), ("n", "sn")):
        lines += [f"rin{side}{suffix} src{side} {summing}{suffix} 16k",
                  f"rf{side}{suffix} out{side}{suffix} {summing}{suffix} 16k",
                  f"cf{side}{suffix} out{side}{suffix} {summing}{suffix} 10p",
                  f"cload{side}{suffix} out{side}{suffix} 0 4p"]
    return lines + [opamp_line.format(s=suffix)]


def write_deck(path, title, lines):
    path.write_text("\n".join([title] + list(lines) + [".end"]) + "\n")
    return path


def compiled_model(root):
    path = (root / OSDI).resolve()
    if not path.is_file():
        raise bench.BenchError(f"{path} missing, run make model first")
    return path


def load_model(setup):
    # the session reads .spiceinit once, so the model must be there before the first deck
    osdi = compiled_model(setup.root)
    with open(setup.folder / ".spiceinit", "a") as init:
        init.write(f"osdi {osdi}\n")


def block_deck(setup, name="block.sp", source_line=TONE_SOURCE):
    lines = [f".include {setup.header}", f".include {setup.netlist}", "vdd vdd 0 {vdd}"]
    lines += block_stimulus(source_line) + ngspice.temperature_probe()
    lines += ["* bias block, its second output tied off", "xbias ibias ib vdd vdd 0 estra_bias"]
    lines += block_network("", "xopamp sn{s} sp{s} outp{s} outn{s} vcm ib{s} vdd 0 estra_opamp")
    return write_deck(setup.folder / name, "* ESTRA op-amp block", lines)


def model_block_deck(setup, name, cards):
    lines = [f".include {setup.header}", "vdd vdd 0 {vdd}"] + block_stimulus()
    for suffix, parameters in cards.items():
        lines.append(model.model_card(f"card{suffix}", parameters))
        lines += block_network(suffix, f"nopamp{{s}} sn{{s}} sp{{s}} outp{{s}} outn{{s}} vcm ib{{s}} vdd 0 card{suffix}")
    return write_deck(setup.folder / name, "* ESTRA op-amp model block", lines)


def source(session, deck):
    session.run(["destroy all", f"source {deck}"])


def fresh(session, *names):
    for name in names:
        (session.folder / name).unlink(missing_ok=True)
    return list(names)


def tone_run(session, name, suffixes):
    """Transient of the block stimulus, returning the complex fundamental and third of each block."""
    columns = [f"vod{suffix or 't'}" for suffix in suffixes]
    session.run([
        "option reltol=1e-4",
        TONE_TRAN,
        *[f"let {column} = v(outp{suffix})-v(outn{suffix})" for column, suffix in zip(columns, suffixes)],
        *ngspice.wrdata_lines(f"{name}.txt", columns),
        "destroy all",
    ], outputs=fresh(session, f"{name}.txt"))
    table = ngspice.read_table(session.folder / f"{name}.txt", ["time"] + columns)
    return [spectrum.harmonics(table["time"], table[column], TONE_HZ, TONE_PERIODS, (1, 3))
            for column in columns]


def hd3_dbc(tones):
    return 20 * math.log10(max(abs(tones[3]), 1e-300) / abs(tones[1]))


def block_parameters(setup, session):
    """Model parameters from the transistor op-amp in its block bench at this corner."""
    started = time.monotonic()

    # open-loop gain read across the op-amp's own pins
    log(f"block: AC sweep {BLOCK_AC}")
    session.run([
        "destroy all",
        f"ac {BLOCK_AC}",
        "let gain = (v(outp)-v(outn))/(v(sn)-v(sp))",
        "let re = real(gain)",
        "let im = imag(gain)",
        "let tsense = real(v(tsense))",
        *ngspice.wrdata_lines("block_ac.txt", ["re", "im", "tsense"]),
        "destroy all",
    ], outputs=fresh(session, "block_ac.txt"))
    table = ngspice.read_table(setup.folder / "block_ac.txt", ["frequency", "re", "im", "tsense"])
    bench.check_temperature(table, setup.temperature, "block_ac")
    loop = model.open_loop(table["frequency"], table["re"] + 1j * table["im"])
    log(f"block: A0 {20 * math.log10(loop['a0']):.1f} dB, gain-bandwidth {loop['gbw'] / 1e6:.2f} MHz, "
        f"second pole {loop['fp2'] / 1e6:.2f} MHz, unity gain at {loop['unity'] / 1e6:.2f} MHz")

    # third harmonic at full scale
    log(f"block: {TONE_HZ / 1e3:g} kHz tone, {2 * TONE_PEAK:g} Vpp differential")
    transistor = tone_run(session, "block_tone", [""])[0]
    log(f"block: transistor HD3 {hd3_dbc(transistor):.2f} dBc")

    # closed-loop transfer up to the output limit, from a slow ramp of the input: a DC sweep
    # of the extracted op-amp needed gmin stepping at every point, about 3 s a point
    log(f"block: input ramp 0 to {BLOCK_RAMP_STOP} V in {BLOCK_RAMP_S * 1e6:g} us")
    source(session, block_deck(setup, "block_ramp.sp", RAMP_SOURCE))
    session.run([
        "option reltol=1e-4",
        f"tran 20n {BLOCK_RAMP_S:g} 0 50n",
        "let vin = v(diff)",
        "let vod = v(outp)-v(outn)",
        *ngspice.wrdata_lines("block_ramp.txt", ["vin", "vod"]),
        "destroy all",
    ], outputs=fresh(session, "block_ramp.txt"))
    table = ngspice.read_table(setup.folder / "block_ramp.txt", ["time", "vin", "vod"])
    vin, vod = model.ramp_sweep(table["time"], table["vin"], table["vod"], BLOCK_RAMP_STOP, BLOCK_RAMP_GRID)
    vlim = model.output_limit(vin, vod)
    log(f"block: closed-loop gain halves at {vlim:.3f} V differential out")

    # k3 from two model runs around the transistor's third harmonic
    parameters = {"a0": loop["a0"], "gbw": loop["gbw"], "fp2": loop["fp2"], "vlim": vlim}
    cards = {"0": dict(parameters, k3=0.0), "1": dict(parameters, k3=K3_TRIAL)}
    source(session, model_block_deck(setup, "model_block_trial.sp", cards))
    without, trial = tone_run(session, "model_block_trial", ["0", "1"])
    log(f"block: model HD3 {hd3_dbc(without):.2f} dBc with k3 0, {hd3_dbc(trial):.2f} dBc with k3 {K3_TRIAL:g}")
    parameters["k3"] = model.cubic_coefficient(transistor, without, trial, K3_TRIAL)

    # check the fitted model against the transistors
    source(session, model_block_deck(setup, "model_block.sp", {"0": parameters}))
    fitted = tone_run(session, "model_block", ["0"])[0]
    log(f"block: model HD3 {hd3_dbc(fitted):.2f} dBc with k3 {parameters['k3']:.5g} /V2, "
        f"in {time.monotonic() - started:.0f} s")

    extras = {"unity": loop["unity"], "hd3_transistor": hd3_dbc(transistor), "hd3_model": hd3_dbc(fitted)}
    return parameters, extras


def model_top(setup):
    """The top level with each op-amp instance moved onto the Verilog-A view."""
    path = setup.folder / "estra_lpf_model.spice"
    path.write_text(model.swap_opamps(setup.top.read_text()))
    return path


def model_filter_deck(setup, parameters, name="model_filter.sp", extra=()):
    lines = [f".include {setup.netlist}", f".include {(setup.root / WRAPPER).resolve()}",
             f".include {model_top(setup)}", model.model_card(CARD, parameters)]
    return setup.deck(name, "* ESTRA filter with op-amp models", netlist_lines=lines,
                      extra=ngspice.temperature_probe() + list(extra))


def print_parameters(parameters, extras):
    bench.figure("model_a0_db", 20 * math.log10(parameters["a0"]))
    bench.figure("model_gbw_mhz", parameters["gbw"] / 1e6)
    bench.figure("model_fp2_mhz", parameters["fp2"] / 1e6)
    bench.figure("model_vlim_v", parameters["vlim"])
    bench.figure("model_k3", parameters["k3"])
    bench.figure("opamp_unity_mhz", extras["unity"] / 1e6)
    bench.figure("opamp_block_hd3_dbc", extras["hd3_transistor"])
    bench.figure("model_block_hd3_dbc", extras["hd3_model"])


def compare(setup):
    """Block parameters, then the model filter's -3 dB frequency against the transistors'."""
    log(f"model: corner {setup.corner} at {setup.temperature:g} C, run folder {setup.folder}")
    load_model(setup)
    transistor_deck = setup.deck("filter.sp", "* ESTRA filter", extra=ngspice.temperature_probe())

    with ngspice.Session(block_deck(setup), setup.folder) as session:
        parameters, extras = block_parameters(setup, session)

        source(session, model_filter_deck(setup, parameters))
        f3db_model = bench.ac_at(session, "ac_model", trim.DEFAULT_CODE, setup.temperature)

        source(session, transistor_deck)
        f3db_transistor = bench.ac_at(session, "ac_transistor", trim.DEFAULT_CODE, setup.temperature)

    print_parameters(parameters, extras)
    bench.figure("f3db_model_mhz", f3db_model / 1e6)
    bench.figure("f3db_transistor_mhz", f3db_transistor / 1e6)
    bench.figure("f3db_error_pct", abs(f3db_model / f3db_transistor - 1) * 100)


def corner_setup(task, corner):
    """A run folder with its own header and cells, for runs outside signoff."""
    root = Path.cwd()
    folder = root / "build" / "model" / task / corner
    folder.mkdir(parents=True, exist_ok=True)
    header, values = model.corner_header(root, corner)
    (folder / "header.spice").write_text(header)
    (folder / "cells.spice").write_text(model.cell_netlist(root, CELLS))
    environment = {"SIGNOFF_HEADER": str(folder / "header.spice"),
                   "SIGNOFF_NETLIST": str(folder / "cells.spice"),
                   "SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": corner,
                   "SIGNOFF_TEMP": str(values["temp"]), "SIGNOFF_VDD": str(values["vdd"])}
    return bench.Setup(environment)


def second_tone(frequency):
    # a current into each input node, the Norton twin of a second source behind the 200 ohm
    amplitude = IM3_TONE_PEAK / 2 / SOURCE_OHMS
    return ["* second tone",
            f"itone2p 0 inp dc 0 sin(0 {amplitude:.6g} {frequency:g})",
            f"itone2n 0 inn dc 0 sin(0 {-amplitude:.6g} {frequency:g})"]


def two_tone_run(session, deck, name, low, high):
    """The two tones through one filter deck, as the output at each product and tone."""
    source(session, deck)
    session.run([
        f"alterparam vamp={IM3_TONE_PEAK}",
        f"alterparam ftone={low:g}",
        "reset",
        "option reltol=1e-5",
        IM3_TRAN,
        "let vod = v(outp)-v(outn)",
        *ngspice.wrdata_lines(f"{name}.txt", ["vod"]),
    ], outputs=fresh(session, f"{name}.txt"))
    table = ngspice.read_table(session.folder / f"{name}.txt", ["time", "vod"])
    lines = spectrum.harmonics(table["time"], table["vod"], IM3_BASE_HZ, IM3_PERIODS, IM3_ORDERS)
    return products(*(abs(lines[order]) for order in IM3_ORDERS))


def products(below, tone_low, tone_high, above):
    tone = (tone_low + tone_high) / 2
    result = {"tone_low_v": tone_low, "tone_high_v": tone_high,
              "im3_low_dbc": 20 * math.log10(max(below, 1e-300) / tone),
              "im3_high_dbc": 20 * math.log10(max(above, 1e-300) / tone)}
    result["im3_dbc"] = max(result["im3_low_dbc"], result["im3_high_dbc"])
    return result


def im3():
    started = time.monotonic()
    setup = corner_setup("im3", "tt")
    load_model(setup)
    low, high = (IM3_ORDERS[1] * IM3_BASE_HZ, IM3_ORDERS[2] * IM3_BASE_HZ)
    tones = second_tone(high)
    with ngspice.Session(block_deck(setup), setup.folder) as session:
        parameters, extras = block_parameters(setup, session)

        log(f"im3: tones {low / 1e3:g} and {high / 1e3:g} kHz, {IM3_TONE_PEAK:g} V differential peak each")
        deck = model_filter_deck(setup, parameters, "im3.sp", tones)
        results = {"model": two_tone_run(session, deck, "im3_model", low, high)}
        log(f"im3: model done after {time.monotonic() - started:.0f} s")

        deck = setup.deck("im3_transistor.sp", "* ESTRA filter, two tones",
                          extra=ngspice.temperature_probe() + tones)
        results["transistors"] = two_tone_run(session, deck, "im3_transistor", low, high)
        log(f"im3: transistors done after {time.monotonic() - started:.0f} s")

    edges = (IM3_ORDERS[0] * IM3_BASE_HZ / 1e3, IM3_ORDERS[3] * IM3_BASE_HZ / 1e3)
    print(f"two tones at {low / 1e3:g} and {high / 1e3:g} kHz, tt, op-amps extracted")
    print(f"{'filter':<12} {'tone low V':>10} {'tone high V':>11} "
          f"{f'IM3 {edges[0]:g} kHz':>14} {f'IM3 {edges[1]:g} kHz':>15}")
    for name, result in results.items():
        print(f"{name:<12} {result['tone_low_v']:>10.4f} {result['tone_high_v']:>11.4f} "
              f"{result['im3_low_dbc']:>10.1f} dBc {result['im3_high_dbc']:>11.1f} dBc")

    summary = Path("build") / "model" / "im3.txt"
    rows = [f"{key} = {value:.5g}" for key, value in parameters.items()]
    rows += [f"{name}_{key} = {value:.5g}" for name, result in results.items() for key, value in result.items()]
    summary.write_text("\n".join(rows) + "\n")
    print_parameters(parameters, extras)
    for name, result in results.items():
        for key, value in result.items():
            bench.figure(f"{name}_{key}", value)
    log(f"im3: written to {summary} in {time.monotonic() - started:.0f} s")


def trim_sweep():
    started = time.monotonic()
    rows = []
    for corner in SWEEP_CORNERS:
        setup = corner_setup("trim_sweep", corner)
        load_model(setup)
        with ngspice.Session(block_deck(setup), setup.folder) as session:
            parameters, _ = block_parameters(setup, session)
            source(session, model_filter_deck(setup, parameters))
            for code in range(trim.CODES):
                corner_hz = bench.ac_at(session, f"ac_code{code}", code, setup.temperature)
                rows.append((corner, code, corner_hz))
        log(f"trim-sweep: {corner} done after {time.monotonic() - started:.0f} s")

    summary = Path("build") / "model" / "trim_sweep.csv"
    summary.write_text("corner,code,f3db_mhz\n"
                       + "".join(f"{corner},{code},{hz / 1e6:.5f}\n" for corner, code, hz in rows))
    print(f"{'code':>4} " + " ".join(f"{corner:>10}" for corner in SWEEP_CORNERS))
    for code in range(trim.CODES):
        values = [hz for corner, row_code, hz in rows if row_code == code]
        print(f"{code:>4} " + " ".join(f"{hz / 1e6:>10.4f}" for hz in values))
    log(f"trim-sweep: -3 dB frequency in MHz, written to {summary} in {time.monotonic() - started:.0f} s")


def main():
    parser = argparse.ArgumentParser(description="op-amp model against the transistors")
    parser.add_argument("task", nargs="?", default="compare", choices=["compare", "im3", "trim-sweep"])
    task = parser.parse_args().task
    try:
        if task == "im3":
            im3()
        elif task == "trim-sweep":
            trim_sweep()
        else:
            compare(bench.Setup())
    except (model.ModelError, spectrum.SpectrumError) as error:
        raise bench.BenchError(str(error)) from None


if __name__ == "__main__":
    bench.run(main)
