"""Stability bench loop table tests."""

import importlib.util

import pytest

from conftest import CASES, ROOT
from test_loopgain import simulate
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
    ("cmfb cm single . cmfb xmcmp1:g", "loads must be"),
])
def test_garbled_table_line_fails(line, message):
    with pytest.raises(LoopError, match=message):
        load_bench().read_table(line)


def build_inner(case, bench):
    netlist = loopgain.Netlist((CASES / case).read_text(), case)
    entry = bench.read_table("inner aux single xs g gates")[0]
    return netlist, bench.build(netlist, entry, "xtop.xamp", top="fbtop")


def test_gate_rule_picks_the_same_load_in_schematic_and_flat_netlist():
    bench = load_bench()
    schematic, hierarchical = build_inner("gate_loads.spice", bench)
    flat, extracted = build_inner("gate_loads_flat.spice", bench)
    print(f"schematic loads {hierarchical.probes[0].loads}, flat loads {extracted.probes[0].loads}")
    assert hierarchical.probes[0].loads == ["mxs_m1:g"]
    assert extracted.probes[0].loads == ["m3:g"]
    assert "mxs_m1 out tian_inner_amp_b 0 0 nch" in schematic.text()
    assert "m3 out tian_inner_amp_b 0 0 nch" in flat.text()


def test_schematic_and_flat_netlist_give_one_margin(tmp_path, needs_ngspice):
    bench = load_bench()
    results = []
    for case in ("gate_loads.spice", "gate_loads_flat.spice"):
        netlist, loop = build_inner(case, bench)
        folder = tmp_path / case.removesuffix(".spice")
        results.append(simulate(folder, netlist, "vdd vdd 0 dc 1.8\nxtop out vdd fbtop", [loop])[loop.name])
    print(f"schematic {results[0]}, flat {results[1]}")
    assert results[0].crosses and results[0].gain_db > 20
    assert results[1].gain_db == pytest.approx(results[0].gain_db, abs=1e-6)
    assert results[1].phase_margin == pytest.approx(results[0].phase_margin, abs=1e-3)


@pytest.mark.parametrize("case, line, message", [
    ("gate_loads.spice", "diode aux single . mid gates", "no MOS gate"),
    ("gate_loads_flat.spice", "inner aux single xq g gates", "not found"),
])
def test_break_without_loads_fails(case, line, message):
    # a net whose only gate is its own diode has no load, and a net not in the netlist has none either
    bench = load_bench()
    netlist = loopgain.Netlist((CASES / case).read_text(), case)
    entry = bench.read_table(line)[0]
    with pytest.raises(LoopError, match=message):
        bench.build(netlist, entry, "xtop.xamp", top="fbtop")
