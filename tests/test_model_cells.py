"""Cell netlists for the model targets."""

import pytest

from conftest import ROOT
from estra import model
from estra.model import ModelError

CONFIG = """
[[cell]]
name = "amp"
layout = "build/layout/amp.gds"
schematic = ["design/amp.spice", "design/amp_aux.spice"]

[[cell]]
name = "bank"
schematic = "design/bank.spice"
"""


def _project(root):
    (root / "signoff").mkdir()
    (root / "signoff" / "estra.toml").write_text(CONFIG)
    (root / "design").mkdir()
    for name in ("amp", "amp_aux", "bank"):
        (root / "design" / f"{name}.spice").write_text(f"* {name} schematic\n")
    return root


def test_drawn_cell_comes_from_its_extraction(tmp_path):
    root = _project(tmp_path)
    (root / "build" / "extracted").mkdir(parents=True)
    (root / "build" / "extracted" / "amp.spice").write_text("* amp, extracted by Magic\n")
    text = model.cell_netlist(root, ["amp", "bank"])
    print(text)
    assert "* amp, extracted by Magic" in text
    assert "amp schematic" not in text and "amp_aux schematic" not in text
    assert "* bank schematic" in text


def test_missing_extraction_is_an_error(tmp_path):
    root = _project(tmp_path)
    with pytest.raises(ModelError, match="amp.spice missing"):
        model.cell_netlist(root, ["bank", "amp"])
    assert "* bank schematic" in model.cell_netlist(root, ["bank"])


def test_unknown_cell_is_an_error(tmp_path):
    with pytest.raises(ModelError, match="no cell"):
        model.cell_netlist(_project(tmp_path), ["mixer"])


def test_project_opamp_is_drawn():
    # the op-amp must keep its layout key, or the model targets fall back to its schematic
    import tomllib
    config = tomllib.loads((ROOT / "signoff" / "estra.toml").read_text())
    drawn = [cell["name"] for cell in config["cell"] if "layout" in cell]
    assert "estra_opamp" in drawn
