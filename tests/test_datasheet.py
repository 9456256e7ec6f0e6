"""Datasheet table generator."""

import pytest

from conftest import CASES
from estra import datasheet
from estra.datasheet import TableError

LIMITS = """
kind = "models"

[[spec]]
name = "hd3"
figure = "hd3.hd3_dbc"
max = -66
unit = "dBc"
about = "third harmonic"

[[spec]]
name = "opamp_dc_gain_mismatch"
figure = "opamp_gain.gain_db"
min = 90
samples = 3
unit = "dB"
about = "gain on mismatch samples"
"""

CONFIG = """
include = "signoff/own.limits.toml"

[[spec]]
name = "model_gbw"
figure = "model.model_gbw_mhz"
min = 25
max = 40
unit = "MHz"
about = "gain-bandwidth"

[[spec]]
name = "cascade_stopband"
figure = "cascade_ac.stop_2mhz_db"
min = 22
unit = "dB"
about = "stopband at 2 MHz"
"""

VALUES = """row,where,value,unit,netlist
hd3,tt,-101.974,dBc,schematic
hd3,slow_cold,-97.477,dBc,schematic
hd3,fast_hot,-80.05,dBc,schematic
opamp_dc_gain_mismatch,tt sample 1,136.5,dB,schematic
opamp_dc_gain_mismatch,tt sample 2,123.485,dB,schematic
opamp_dc_gain_mismatch,tt sample 3,146.2,dB,schematic
model_gbw,tt,29.693,MHz,schematic
model_gbw,slow_cold,31.5,MHz,schematic
model_gbw,fast_hot,30.203,MHz,schematic
cascade_stopband,tt,24.1,dB,schematic
"""


def project(root, values=VALUES):
    (root / "signoff").mkdir()
    (root / "signoff" / "own.limits.toml").write_text(LIMITS)
    (root / "signoff" / "own.toml").write_text(CONFIG)
    (root / "values.csv").write_text(values)
    return root / "signoff" / "own.toml", root / "values.csv"


def test_table_of_a_known_run(tmp_path):
    config, values = project(tmp_path)
    text = datasheet.table(datasheet.read_rows(config), datasheet.read_values(values))
    print(text)
    lines = text.splitlines()
    assert lines[0] == "| figure | limit | tt | slow_cold | fast_hot | source |"
    assert lines[2] == "| op-amp DC gain, mismatch samples, worst | 90 dB min | 123.5 dB, 3 samples |  |  | extracted |"
    assert lines[3] == ("| HD3, 100 kHz, 1.2 Vpp differential out | -66 dBc max "
                        "| -102.0 dBc | -97.5 dBc | -80.0 dBc | extracted |")
    assert lines[4] == ("| op-amp gain-bandwidth loaded as OTA2 | 25 to 40 MHz "
                        "| 29.7 MHz | 31.5 MHz | 30.2 MHz | model |")
    assert lines[5] == "| stopband at 2 MHz | 22 dB min | 24.1 dB |  |  | extracted |"


@pytest.mark.parametrize("samples, worst", [((136.5, 123.485), "123.5"), ((123.485, 136.5), "123.5")])
def test_mismatch_takes_the_worst_in_either_order(tmp_path, samples, worst):
    values = "row,where,value,unit,netlist\n" + "".join(
        f"opamp_dc_gain_mismatch,tt sample {index},{value},dB,schematic\n"
        for index, value in enumerate(samples, start=1))
    row = {"name": "opamp_dc_gain_mismatch", "figure": "opamp_gain.gain_db", "min": 90, "unit": "dB"}
    found = datasheet.read_values(project(tmp_path, values)[1])
    assert datasheet.cell(row, found["opamp_dc_gain_mismatch"], "tt") == f"{worst} dB, 2 samples"
    row = dict(row, max=200)
    del row["min"]
    assert datasheet.cell(row, found["opamp_dc_gain_mismatch"], "tt") == "136.5 dB, 2 samples"


@pytest.mark.parametrize("values, message", [
    (VALUES.replace("-97.477", "low"), "not a number"),
    (VALUES.replace("-97.477", "nan"), "not finite"),
    (VALUES.replace("row,where", "row,corner"), "header"),
    (VALUES + "hd3,tt\n", "fields"),
    (VALUES + "hd3,tt,-99,dBc,schematic\n", "twice"),
    (VALUES + "cascade_passband,tt,0.1,dB,schematic\n", "lacks"),
    ("\n".join(VALUES.splitlines()[:-1]) + "\n", "no values for row"),
])
def test_garbled_run_is_refused(tmp_path, values, message):
    config, path = project(tmp_path, values)
    with pytest.raises(TableError, match=message):
        datasheet.table(datasheet.read_rows(config), datasheet.read_values(path))


def test_missing_run_is_refused(tmp_path):
    config, _ = project(tmp_path)
    assert datasheet.main(["--config", str(config), "--values", str(tmp_path / "none.csv")]) == 1


def test_table_replaced_between_markers(tmp_path):
    config, values = project(tmp_path)
    document = tmp_path / "datasheet.md"
    document.write_text(f"# Title\n\n{datasheet.BEGIN}\nold table\n{datasheet.END}\n\nAfter.\n")
    assert datasheet.main(["--config", str(config), "--values", str(values), "--into", str(document)]) == 0
    text = document.read_text()
    assert "old table" not in text
    assert text.startswith(f"# Title\n\n{datasheet.BEGIN}\n| figure | limit |")
    assert text.endswith(f"| extracted |\n{datasheet.END}\n\nAfter.\n")
    document.write_text("# Title\n\nno markers\n")
    assert datasheet.main(["--config", str(config), "--values", str(values), "--into", str(document)]) == 1


def test_project_configuration_reads():
    rows = datasheet.read_rows(CASES.parent.parent / "signoff" / "estra.toml")
    assert "opamp_dc_gain" in rows and "model_gbw" in rows


@pytest.mark.parametrize("value, text", [(0.99994, "0.99994"), (1.0, "1.00"), (0.38, "0.380"), (0.00026, "0.00026")])
def test_ratio_under_one_keeps_its_digits(value, text):
    assert datasheet.number(value) == text
