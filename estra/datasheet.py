"""Datasheet table from a sign-off run."""

import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

from estra.ngspice import log

CORNERS = ["tt", "slow_cold", "fast_hot"]
MODEL_BENCHES = {"model"}
SAMPLE = re.compile(r"^(\w+) sample (\d+)$")
BEGIN = "<!-- begin table: make datasheet-table -->"
END = "<!-- end table -->"

# short names for the datasheet, in its order; a row not named here keeps its own description
LABELS = {
    "opamp_dc_gain": "op-amp DC gain in the network, lower op-amp",
    "opamp_dc_gain_mismatch": "op-amp DC gain, mismatch samples, worst",
    "opamp_dc_gain_stretch": "op-amp DC gain at typical",
    "pm_differential": "differential phase margin, lower op-amp",
    "pm_cmfb": "CMFB phase margin",
    "pm_auxiliary": "lowest auxiliary, nested and CASFVF margin",
    "f3db_default_tt": "-3 dB error at the default code, typical",
    "f3db_untrimmed_spread": "-3 dB error at the default code",
    "f3db_trimmed": "-3 dB error after trim at 27 C",
    "f3db_temperature": "-3 dB error at -40 C and 85 C, code held",
    "q_trimmed": "Q error after trim at 27 C, against 0.707",
    "hd3": "HD3, 100 kHz, 1.2 Vpp differential out",
    "passband_gain": "gain of the 100 kHz tone",
    "output_noise": "output noise, 1 kHz to 2 MHz, trimmed",
    "dynamic_range": "dynamic range",
    "supply_power": "supply power",
    "startup_time": "start-up after a 10 us supply ramp",
    "startup_from_dead_state": "recovery from outputs held at 0 V",
    "output_cm_fixed_bias": "output common mode, fixed 10 uA bias",
    "opamp_gain_agreement": "OTA2 gain, two readings apart",
    "model_f3db": "model against transistors, -3 dB frequency",
    "model_gbw": "op-amp gain-bandwidth loaded as OTA2",
    "cascade_f3db_trimmed": "cascade: -3 dB error after trim at 27 C",
    "cascade_f3db_temperature": "cascade: -3 dB error at -40 C and 85 C, code held",
    "cascade_passband": "cascade: passband gain above DC",
    "cascade_stopband_2mhz": "cascade: attenuation at 2 MHz, trimmed",
    "cascade_stopband_4mhz": "cascade: attenuation at 4 MHz, trimmed",
    "cascade_q_a": "cascade: section A Q error against 0.541",
    "cascade_q_b": "cascade: section B Q error against 1.307",
    "cascade_node_gain": "cascade: largest inner op-amp output, of full scale",
    "cascade_hd3": "cascade: HD3, 100 kHz, 1.2 Vpp differential out",
    "cascade_output_noise": "cascade: output noise, 1 kHz to 2 MHz, trimmed",
    "cascade_supply_power": "cascade: supply power",
    "cascade_startup_time": "cascade: start-up after a 10 us supply ramp",
    "cascade_pm_differential": "cascade: differential phase margin, lowest of four op-amps",
    "iq_gain_match": "I/Q: gain difference at 0.1, 0.5 and 1 MHz, trimmed",
    "iq_phase_match": "I/Q: phase difference at 0.1, 0.5 and 1 MHz, trimmed",
    "iq_image_rejection": "I/Q: image rejection from the two",
    "iq_crosstalk": "I/Q: crosstalk from a full-scale 500 kHz tone in I to Q",
    "iq_supply_power": "I/Q: supply power, both channels",
    "blocker_im3": "product of blockers at 1.5 and 2.5 MHz, at 0.5 MHz",
}


class TableError(ValueError):
    pass


def read_rows(config):
    """Every [[spec]] row of a configuration and the files it includes, by name."""
    rows, seen = {}, set()

    def load(path):
        path = Path(path)
        if path in seen:
            return
        seen.add(path)
        if not path.is_file():
            raise TableError(f"{path} missing")
        try:
            data = tomllib.loads(path.read_text())
        except tomllib.TOMLDecodeError as error:
            raise TableError(f"{path}: {error}") from None
        include = data.get("include", [])
        for name in [include] if isinstance(include, str) else include:
            load(Path(name) if Path(name).is_absolute() else Path(config).parent.parent / name)
        for row in data.get("spec", []):
            if "name" not in row or "figure" not in row:
                raise TableError(f"{path}: a [[spec]] row without name or figure")
            rows[row["name"]] = row

    load(config)
    return rows


def read_values(path):
    """Values of a run's values.csv, by row and then by corner or sample."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path} missing")
    with open(path, newline="") as file:
        lines = list(csv.reader(file))
    if not lines or lines[0] != ["row", "where", "value", "unit", "netlist"]:
        raise TableError(f"{path}: header must be row,where,value,unit,netlist")
    values = {}
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != 5:
            raise TableError(f"{path}:{number}: {len(line)} fields, expected 5")
        try:
            value = float(line[2])
        except ValueError:
            raise TableError(f"{path}:{number}: value '{line[2]}' is not a number") from None
        if not math.isfinite(value):
            raise TableError(f"{path}:{number}: value '{line[2]}' is not finite")
        where = values.setdefault(line[0], {})
        if line[1] in where:
            raise TableError(f"{path}:{number}: {line[0]} at {line[1]} appears twice")
        where[line[1]] = (value, line[3])
    return values


def number(value):
    if value != 0 and abs(value) < 0.01:
        return f"{value:.2g}"
    if 0.999 <= abs(value) < 1:
        # keep a ratio just under 1 from printing as 1.000
        return f"{value:.5f}"
    return f"{value:.1f}" if abs(value) >= 10 else f"{value:.2f}" if abs(value) >= 1 else f"{value:.3f}"


def limit_text(row):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        text = f"{row['min']:g} to {row['max']:g} {unit}"
    elif "min" in row:
        text = f"{row['min']:g} {unit} min"
    elif "max" in row:
        text = f"{row['max']:g} {unit} max"
    else:
        text = "reported"
    return text + (" (stretch)" if row.get("stretch") else "")


def cell(row, found, corner):
    """One corner's figure, or the worst of that corner's mismatch samples."""
    unit = row.get("unit", "")
    if corner in found:
        return f"{number(found[corner][0])} {unit}"
    samples = [value for where, (value, _) in found.items()
               if (match := SAMPLE.match(where)) and match.group(1) == corner]
    if not samples:
        return ""
    if "min" in row and "max" not in row:
        text = f"{number(min(samples))} {unit}"
    elif "max" in row and "min" not in row:
        text = f"{number(max(samples))} {unit}"
    else:
        text = f"{number(min(samples))} to {number(max(samples))} {unit}"
    return f"{text}, {len(samples)} samples"


def table(rows, values, corners=CORNERS):
    """Markdown table of every row that the run has, in the datasheet's order."""
    missing = [name for name in rows if name not in values]
    if missing:
        raise TableError(f"the run has no values for row(s) {', '.join(missing)}")
    unknown = [name for name in values if name not in rows]
    if unknown:
        raise TableError(f"the run has row(s) {', '.join(unknown)} that the configuration lacks")

    order = [name for name in LABELS if name in rows] + [name for name in rows if name not in LABELS]
    lines = ["| figure | limit | " + " | ".join(corners) + " | source |",
             "|---|---|" + "---|" * len(corners) + "---|"]
    for name in order:
        row = rows[name]
        source = "model" if row["figure"].split(".")[0] in MODEL_BENCHES else "extracted"
        cells = [cell(row, values[name], corner) for corner in corners]
        label = LABELS.get(name, row.get("about", name))
        lines.append(f"| {label} | {limit_text(row)} | " + " | ".join(cells) + f" | {source} |")
    return "\n".join(lines) + "\n"


def replace_block(text, block):
    """The document with the generated table between its two markers replaced."""
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise TableError("the document needs exactly one pair of table markers, in order")
    head, rest = text.split(BEGIN)
    _, tail = rest.split(END)
    return f"{head}{BEGIN}\n{block}{END}{tail}"


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet table from a sign-off run's values.csv")
    parser.add_argument("--config", default="signoff/estra.toml")
    parser.add_argument("--values", default="build/signoff/estra/spec/values.csv")
    parser.add_argument("--into", help="document whose generated table is replaced")
    args = parser.parse_args(argv)
    try:
        block = table(read_rows(args.config), read_values(args.values))
        if args.into:
            path = Path(args.into)
            path.write_text(replace_block(path.read_text(), block))
            log(f"datasheet: table from {args.values} written into {path}")
    except TableError as error:
        log(f"datasheet: {error}")
        return 1
    print(block, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
