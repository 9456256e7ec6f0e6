"""Sign-off corners, rows and op-amp figures for the error budget."""

import csv
import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from estra.biquad import BudgetError

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "estra.toml"
OPAMP_FIGURES = {"a0_db": "model.model_a0_db", "gbw_mhz": "model.model_gbw_mhz",
                 "fp2_mhz": "model.model_fp2_mhz"}
FIGURE_OPTIONS = {"a0_db": "a0_figure", "gbw_mhz": "gbw_figure", "fp2_mhz": "fp2_figure"}
VALUES_COLUMNS = ["row", "where", "value", "unit", "netlist"]


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temperature: float
    res: str = "nom"
    cap: str = "nom"


# sign-off inputs

def read_toml(path, what):
    """A TOML file as a dict, or a BudgetError naming what is missing or garbled."""
    if not path.is_file():
        raise BudgetError(f"{path}: {what} missing")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise BudgetError(f"{path}: {error}") from None


def read_config(path=CONFIG):
    """Corners and the row names that judge each figure, from a config and its includes."""
    path = Path(path)
    corners, rows = [], {}
    pending = [path]
    while pending:
        current = pending.pop(0)
        data = read_toml(current, "sign-off configuration")
        included = data.get("include", [])
        for name in [included] if isinstance(included, str) else included:
            pending.append(ROOT / name if not Path(name).is_absolute() else Path(name))
        for entry in data.get("corner", []):
            try:
                corners.append(Corner(entry["name"], entry["process"], float(entry["temp"]),
                                      entry.get("res", "nom"), entry.get("cap", "nom")))
            except (KeyError, TypeError, ValueError):
                raise BudgetError(f"{current}: corner {entry.get('name')} needs name, process and temp") from None
        for entry in data.get("spec", []):
            # skip mismatch samples and swept rows, which hold more than one value per corner
            if "samples" in entry or "at" in entry or "figure" not in entry:
                continue
            rows.setdefault(entry["figure"], []).append(entry["name"])
    if not corners:
        raise BudgetError(f"{path}: no corners defined")
    return corners, rows


def finite_number(text, where):
    """A finite float, or a BudgetError that says where the text came from."""
    try:
        number = float(text)
    except ValueError:
        raise BudgetError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(number):
        raise BudgetError(f"{where}: {text!r} is not finite")
    return number


def read_values(path):
    """values.csv as {(row, where): [(value, netlist), ...]}."""
    path = Path(path)
    if not path.is_file():
        raise BudgetError(f"{path}: values file missing (run the sign-off first)")
    with path.open(newline="") as stream:
        reader = csv.reader(stream)
        header = next(reader, None)
        if header != VALUES_COLUMNS:
            raise BudgetError(f"{path}: header {header}, expected {VALUES_COLUMNS}")
        table = {}
        for number, fields in enumerate(reader, start=2):
            if not fields:
                continue
            if len(fields) != len(VALUES_COLUMNS):
                raise BudgetError(f"{path}:{number}: {len(fields)} fields, expected {len(VALUES_COLUMNS)}")
            row, where, value, _, netlist = fields
            if value.strip() == "":
                continue
            number_value = finite_number(value, f"{path}:{number}: value")
            table.setdefault((row, where), []).append((number_value, netlist))
    if not table:
        raise BudgetError(f"{path}: no values")
    return table


def figure_value(values, rows, figure, corner, netlist=None, source="values.csv"):
    """One figure at one corner, from every row that judges it, which must agree."""
    names = rows.get(figure)
    if not names:
        raise BudgetError(f"no [[spec]] row judges figure {figure}, so {source} cannot hold it")
    found = []
    for name in names:
        for value, kind in values.get((name, corner), []):
            if netlist is None or kind == netlist:
                found.append((value, kind, name))
    if not found:
        raise BudgetError(f"{source}: figure {figure} (row {', '.join(names)}) has no value at {corner}")
    kinds = sorted({kind for _, kind, _ in found})
    if len(kinds) > 1:
        raise BudgetError(f"{source}: figure {figure} at {corner} holds netlists {', '.join(kinds)}, "
                          f"so choose one with --netlist")
    numbers = [value for value, _, _ in found]
    if max(numbers) - min(numbers) > 1e-9 * max(1.0, max(abs(value) for value in numbers)):
        raise BudgetError(f"{source}: rows {', '.join(name for _, _, name in found)} disagree on "
                          f"figure {figure} at {corner}")
    return found[0][0]


def corner_values(text, option):
    """Parse CORNER=VALUE."""
    name, separator, value = text.partition("=")
    if not separator or not name:
        raise BudgetError(f"{option} {text!r}: expected CORNER=VALUE")
    return name, finite_number(value, f"{option} {text!r}")


def read_opamp_file(path):
    """TOML with one table per corner holding a0_db, gbw_mhz and fp2_mhz."""
    path = Path(path)
    data = read_toml(path, "op-amp file")
    figures = {key: {} for key in OPAMP_FIGURES}
    for corner, table in data.items():
        if not isinstance(table, dict):
            raise BudgetError(f"{path}: {corner} is not a table of {', '.join(OPAMP_FIGURES)}")
        for key, value in table.items():
            if key not in figures:
                raise BudgetError(f"{path}: [{corner}] has unknown key {key}")
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise BudgetError(f"{path}: [{corner}] {key} is not a number")
            figures[key][corner] = float(value)
    return figures


def read_model_logs(folder, corners):
    """Op-amp figures that the model bench printed, from its run folder of each corner."""
    folder = Path(folder)
    pattern = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
    figures = {key: {} for key in OPAMP_FIGURES}
    for corner in corners:
        path = folder / corner.name / "command.log"
        if not path.is_file():
            raise BudgetError(f"{path}: model bench log missing")
        printed = {}
        for line in path.read_text().splitlines():
            match = pattern.match(line)
            if match:
                printed[match.group(1)] = match.group(2)
        for key, figure in OPAMP_FIGURES.items():
            name = figure.split(".", 1)[1]
            if name not in printed:
                raise BudgetError(f"{path}: no {name} printed")
            figures[key][corner.name] = finite_number(printed[name], f"{path}: {name}")
    return figures


def opamp_figures(corners, options, values, rows):
    """A0 in dB, GBW and second pole in MHz per corner, with where each came from."""
    keys = [key for key in OPAMP_FIGURES if not (key == "fp2_mhz" and options.single_pole)]
    given = {key: {} for key in OPAMP_FIGURES}
    if options.opamp:
        for key, table in read_opamp_file(options.opamp).items():
            given[key].update({corner: (value, str(options.opamp)) for corner, value in table.items()})
    if options.model_logs:
        for key, table in read_model_logs(options.model_logs, corners).items():
            given[key].update({corner: (value, str(options.model_logs)) for corner, value in table.items()})
    for key in OPAMP_FIGURES:
        option = "--" + key.replace("_", "-")
        for text in getattr(options, key):
            corner, value = corner_values(text, option)
            given[key][corner] = (value, option)

    known = {corner.name for corner in corners}
    for key, table in given.items():
        unknown = sorted(set(table) - known)
        if unknown:
            raise BudgetError(f"{key} given for unknown corner(s) {', '.join(unknown)}")

    figures = {}
    for corner in corners:
        entry = {"fp2_mhz": (math.inf, "--single-pole")}
        for key in keys:
            figure = getattr(options, FIGURE_OPTIONS[key])
            advice = f"give it with --{key.replace('_', '-')} {corner.name}=VALUE or --opamp FILE"
            if key == "fp2_mhz":
                advice += ", or leave the pole out with --single-pole"
            if corner.name in given[key]:
                entry[key] = given[key][corner.name]
            elif values is None:
                raise BudgetError(f"no {key} for corner {corner.name}: {advice}, or read it with --values")
            else:
                try:
                    entry[key] = (figure_value(values, rows, figure, corner.name, options.netlist), figure)
                except BudgetError as error:
                    raise BudgetError(f"no {key} for corner {corner.name}: {error}; {advice}") from None
        figures[corner.name] = entry
    return figures
