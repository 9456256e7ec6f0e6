"""Stability bench loop table tests."""

import importlib.util

import pytest

from conftest import CASES, ROOT
from estra import loopgain
from estra.loopgain import LoopError


def load_bench():
    spec = importlib.util.spec_from_file_location("stability_bench", ROOT / "benches" / "stability.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_built_in_table_reads():
    bench = load_bench()
    entries = {entry.name: entry for entry in bench.read_table(bench.LOOPS)}
    assert entries["diff"].group == "diff" and entries["diff"].loads == loopgain.OUTSIDE
    assert entries["diff"].nets == ["outp", "outn"]
    assert entries["cmfb"].group == "cm" and entries["cmfb"].mode == "single"


@pytest.mark.parametrize("line, message", [
    ("diff diff dm . outp,outn", "expected 6"),
    ("diff odd dm . outp,outn outside", "unknown group"),
    ("diff diff xx . outp,outn outside", "unknown break"),
])
def test_garbled_table_line_fails(line, message):
    with pytest.raises(LoopError, match=message):
        load_bench().read_table(line)


def test_entries_build_on_a_netlist():
    bench = load_bench()
    netlist = loopgain.Netlist((CASES / "two_pole.spice").read_text(), "two_pole.spice")
    table = bench.read_table("inner aux single . n2 e2:cp\npending cm single . n4 -")
    loop = bench.build(netlist, table[0], "xtop.xamp1", top="followers")
    assert loop.name == "inner_amp1" and loop.probes[0].path == "xtop.xamp1"
    assert "e2 n3 0 tian_inner_amp1_b 0 1" in netlist.text()
    with pytest.raises(LoopError, match="not given yet"):
        bench.build(netlist, table[1], "xtop.xamp2", top="followers")
