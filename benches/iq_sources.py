"""ESTRA I/Q mismatch sources study."""

import argparse
import concurrent.futures
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np

from estra import iq, ngspice
from estra.ngspice import log

CONFIG = "signoff/estra.toml"
SAMPLES = 10
FILTER_WIDTH = 5.73
REDRAWN_WIDTHS = (2.85, 1.0)
GROUPS = ("res", "opamp", "switch", "cap")
ZERO_GAIN_DB = 1e-5
ZERO_PHASE_DEG = 1e-4
KIT_GLOBALS = "sky130A/libs.tech/combined/continuous/models_global.spice"
SWITCH_COEFFICIENT = "sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt"
MIM_COEFFICIENT = "sw_mm_cmim"

# res_high_po at nominal: one head of 345.83 ohm um over (weff + 0.1558) and a body of
# 325 ohm/sq over leff = l + 0.247 um, with weff = w - 0.001 um
SHEET = 325.0
HEAD = 345.8312
BODY_EXTRA = 0.247
WIDTH_OFFSET = -0.001
HEAD_WIDTH = 0.1558

# group switches, each a scratch copy with mismatch on in one group of devices
RUNS = {
    "none": {"width": FILTER_WIDTH, "on": ()},
    "all": {"width": FILTER_WIDTH, "on": GROUPS},
    "res": {"width": FILTER_WIDTH, "on": ("res",)},
    "opamp": {"width": FILTER_WIDTH, "on": ("opamp",)},
    "switch": {"width": FILTER_WIDTH, "on": ("switch",)},
    "cap": {"width": FILTER_WIDTH, "on": ("cap",)},
    "all_2p85um": {"width": 2.85, "on": GROUPS},
    "res_2p85um": {"width": 2.85, "on": ("res",)},
    "all_1um": {"width": 1.0, "on": GROUPS},
    "res_1um": {"width": 1.0, "on": ("res",)},
}


class StudyError(RuntimeError):
    pass


def resistance(width, length):
    weff = width + WIDTH_OFFSET
    return SHEET * (length + BODY_EXTRA) / weff + HEAD / (weff + HEAD_WIDTH)


def length_for(value, width):
    weff = width + WIDTH_OFFSET
    return (value - HEAD / (weff + HEAD_WIDTH)) * weff / SHEET - BODY_EXTRA


def subckt_end(lines, start):
    """Index just past a .subckt line and its continuation lines."""
    index = start + 1
    while index < len(lines) and lines[index].lstrip().startswith("+"):
        index += 1
    return index


def insert_param(text, name, line):
    lines = text.splitlines()
    starts = [number for number, entry in enumerate(lines)
              if re.match(rf"\s*\.subckt\s+{name}\b", entry, re.IGNORECASE)]
    if len(starts) != 1:
        raise StudyError(f"subcircuit {name} found {len(starts)} times")
    at = subckt_end(lines, starts[0])
    return "\n".join(lines[:at] + [line] + lines[at:]) + "\n"


def subckt_defaults(text, name):
    """Parameter defaults on a subcircuit's header and continuation lines."""
    lines = text.splitlines()
    for number, entry in enumerate(lines):
        if re.match(rf"\s*\.subckt\s+{name}\b", entry, re.IGNORECASE):
            header = " ".join(lines[number:subckt_end(lines, number)]).replace("+", " ")
            return {key.lower(): value for key, value in re.findall(r"(\w+)\s*=\s*(\S+)", header)}
    raise StudyError(f"subcircuit {name} missing")


def redrawn_filter(text, width):
    """Filter resistors redrawn at another width with the same nominal resistance."""
    defaults = subckt_defaults(text, "estra_lpf")
    count = 0

    def redraw(match):
        nonlocal count
        length = match.group(2).strip("{}' ")
        if not re.fullmatch(r"[0-9.eE+-]+", length):
            if length.lower() not in defaults:
                raise StudyError(f"resistor length {length} is no number and no parameter")
            length = defaults[length.lower()]
        count += 1
        new = length_for(resistance(float(match.group(1)), float(length)), width)
        return f"sky130_fd_pr__res_high_po w={width:g} l={new:.3f}"

    result = re.sub(r"sky130_fd_pr__res_high_po\s+w=([0-9.]+)\s+l=(\S+)", redraw, text)
    if count == 0:
        raise StudyError("no filter resistor found in estra_lpf")
    return result


def filter_name(width):
    """Scratch filter netlist of a width, the product's own at its drawn width."""
    return "estra_lpf.spice" if width == FILTER_WIDTH else f"estra_lpf_{width:g}um.spice"


def kit_coefficient(name):
    """A mismatch coefficient from the kit's global model parameters."""
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_GLOBALS
    match = re.search(rf"\b{name}\s*=\s*([0-9.eE+-]+)", path.read_text())
    if not match:
        raise StudyError(f"{path}: no {name}")
    return float(match.group(1))


def scratch_cells(text):
    """Cells with each group's mismatch set by its own global switch."""
    text = insert_param(text, "estra_opamp", ".param mismatch_factor={iq_mm_opamp}")
    text = insert_param(text, "estra_bias", ".param mismatch_factor={iq_mm_opamp}")

    # The bank's switches and units share a subcircuit, so each device type's own coefficient is
    # scaled there instead. A wrapper subcircuit round the switches would change the draws, and
    # the bank must not inherit the filter resistors' switch from estra_lpf.
    text = insert_param(text, "estra_capbank", ".param mismatch_factor=1")
    for name, group in ((SWITCH_COEFFICIENT, "switch"), (MIM_COEFFICIENT, "cap")):
        value = kit_coefficient(name)
        text = insert_param(text, "estra_capbank", f".param {name}={{{value:g}*iq_mm_{group}}}")
    return text


def sample_figure(folder, name):
    match = re.search(rf"^{name} = (\S+)", (folder / "command.log").read_text(), re.MULTILINE)
    if not match:
        raise StudyError(f"{folder}: no {name} in command.log")
    return float(match.group(1))


def check_against_product(results, samples):
    """The run with every group on must repeat the product bench's own figures."""
    for sample in samples:
        gain, phase = results[("all", sample.name)][1e6]
        expected_gain = sample_figure(sample, "gain_diff_1000k_db")
        expected_phase = sample_figure(sample, "phase_diff_1000k_deg")
        if abs(abs(gain) - expected_gain) > 1e-4 or abs(abs(phase) - expected_phase) > 1e-3:
            raise StudyError(f"{sample.name}: scratch copy reads {gain:.5f} dB, {phase:.5f} deg at 1 MHz, "
                             f"the product bench {expected_gain:.5f} dB, {expected_phase:.5f} deg")
    log("iq_sources: every group on repeats the product bench's figures on every seed")


def header_temperature(sample):
    match = re.search(r"^\.temp\s+(\S+)", (sample / "header.spice").read_text(), re.MULTILINE)
    if not match:
        raise StudyError(f"{sample}: header sets no temperature")
    return float(match.group(1))


def write_deck(folder, sample, run, code, scratch):
    switches = " ".join(f"iq_mm_{group}={int(group in RUNS[run]['on'])}" for group in GROUPS)
    lpf = scratch / filter_name(RUNS[run]["width"])
    lines = [f"* ESTRA I/Q mismatch sources, {run}, {sample.name}",
             f".include {sample / 'header.spice'}",
             f".param {switches}",
             f".include {scratch / 'cells.spice'}",
             f".include {lpf}",
             f".include {ROOT / 'design' / 'estra_iq.spice'}",
             "vdd vdd 0 {vdd}",
             f".param code={code} vamp=0 ftone=100k",
             f".include {ROOT / 'benches' / 'iq_fixture.spice'}",
             *ngspice.temperature_probe(),
             ".option klu",
             ".control",
             "set num_threads=1",
             *iq.ac_control("pair.txt", code, header_temperature(sample), reset=False),
             ".endc", ".end"]
    ngspice.prepare_folder(folder)
    deck = folder / "pair.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def simulate(job):
    folder, deck = job
    ngspice.run_batch(deck, folder, outputs=["pair.txt"])
    table = iq.read_pair(folder / "pair.txt")
    rows = iq.match_at(table["frequency"], iq.response_columns(table, "i"),
                       iq.response_columns(table, "q"), rejection=False)
    return {row["frequency"]: (row["gain_db"], row["phase_deg"]) for row in rows}


def main(argv=None):
    parser = argparse.ArgumentParser(description="I/Q mismatch by device group")
    parser.add_argument("--out", default="build/iq-sources", help="study folder")
    parser.add_argument("--from-run", help="an existing signoff sim folder of iq_ac at tt")
    parser.add_argument("--runs", default=",".join(RUNS), help="runs, comma-separated")
    parser.add_argument("--jobs", type=int, default=3, help="ngspice processes at once")
    parser.add_argument("--corner", default="tt", help="corner of the samples in --from-run")
    parser.add_argument("--only", type=int, help="one sample alone, for a quick look")
    args = parser.parse_args(argv)
    out = (ROOT / args.out).resolve()
    runs = args.runs.split(",")
    for run in runs:
        if run not in RUNS:
            raise StudyError(f"unknown run {run}")

    # take the samples' headers and netlists from a signoff run of the product's bench
    source = Path(args.from_run).resolve() if args.from_run else out / "signoff"
    if not args.from_run:
        log(f"iq_sources: signoff sim iq_ac at {args.corner}, {SAMPLES} samples, into {source}")
        subprocess.run(["signoff", "sim", CONFIG, "iq_ac", "--corner", args.corner, "-j", str(args.jobs),
                        "--out", str(source)], cwd=ROOT, check=True)
    samples = sorted((source / "spec" / "iq_ac").glob(f"{args.corner}_sample_*"),
                     key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if len(samples) != SAMPLES:
        raise StudyError(f"{source}: {len(samples)} samples, expected {SAMPLES}")

    if args.only:
        samples = [sample for sample in samples if sample.name.endswith(f"_sample_{args.only}")]

    # write the scratch netlists once, from the first sample's cells and the product's filter
    scratch = out / "scratch"
    scratch.mkdir(parents=True, exist_ok=True)
    (scratch / "cells.spice").write_text(scratch_cells((samples[0] / "cells.spice").read_text()))
    lpf = (ROOT / "design" / "estra_lpf.spice").read_text()
    lpf = insert_param(lpf, "estra_lpf", ".param mismatch_factor={iq_mm_res}")
    (scratch / "estra_lpf.spice").write_text(lpf)
    for width in REDRAWN_WIDTHS:
        (scratch / filter_name(width)).write_text(redrawn_filter(lpf, width))
    for sample in samples[1:]:
        if (sample / "cells.spice").read_text() != (samples[0] / "cells.spice").read_text():
            raise StudyError(f"{sample}: cells differ from the first sample's")

    # simulate every run on every seed, the code held at the sample's own
    jobs = {}
    for run in runs:
        for sample in samples:
            folder = out / run / sample.name
            jobs[(run, sample.name)] = (folder, write_deck(folder, sample, run, int(sample_figure(sample, 'code')), scratch))
    log(f"iq_sources: {len(jobs)} simulations, {args.jobs} at once")
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {key: pool.submit(simulate, job) for key, job in jobs.items()}
        results = {key: future.result() for key, future in futures.items()}

    if "all" in runs:
        check_against_product(results, samples)

    # report each run's spread at 1 MHz and check that the run with every group off reads zero
    lines = ["| run | filter resistors | gain sigma at 1 MHz (dB) | phase sigma at 1 MHz (deg) "
             "| largest gain (dB) | largest phase (deg) |", "|---|---|---|---|---|---|"]
    for run in runs:
        gains = np.array([results[(run, sample.name)][1e6][0] for sample in samples])
        phases = np.array([results[(run, sample.name)][1e6][1] for sample in samples])
        worst_gain = max(abs(value[0]) for sample in samples for value in results[(run, sample.name)].values())
        worst_phase = max(abs(value[1]) for sample in samples for value in results[(run, sample.name)].values())
        if run == "none" and (worst_gain > ZERO_GAIN_DB or worst_phase > ZERO_PHASE_DEG):
            raise StudyError(f"every group off still reads {worst_gain:g} dB and {worst_phase:g} deg")
        spread = [f"{np.std(values, ddof=1):.4f}" if len(values) > 1 else "-" for values in (gains, phases)]
        lines.append(f"| {run} | {RUNS[run]['width']:g} um | {spread[0]} | {spread[1]} | "
                     f"{worst_gain:.4f} | {worst_phase:.4f} |")
        log(f"iq_sources: {lines[-1]}")
    lines += ["", "| run | seed | gain at 1 MHz (dB) | phase at 1 MHz (deg) |", "|---|---|---|---|"]
    for run in runs:
        for sample in samples:
            gain, phase = results[(run, sample.name)][1e6]
            lines.append(f"| {run} | {sample.name.rsplit('_', 1)[1]} | {gain:+.5f} | {phase:+.5f} |")
    summary = out / "summary.md"
    summary.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    print(f"iq_sources: table in {summary}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (StudyError, ngspice.SimulationError, ngspice.OutputError, iq.IQError,
            subprocess.CalledProcessError) as error:
        log(f"iq_sources: FAILED: {error}")
        sys.exit(1)
