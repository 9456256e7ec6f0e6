"""Stability bench loop table tests."""

import importlib.util

import pytest

from conftest import CASES, ROOT
from test_loopgain import simulate
from estra import loopgain, ngspice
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


def build_case(case, bench, line):
    netlist = loopgain.Netlist((CASES / case).read_text(), case)
    entry = bench.read_table(line)[0]
    return netlist, bench.build(netlist, entry, "xtop.xamp", top="fbtop")


def build_inner(case, bench):
    return build_case(case, bench, "inner aux single xs g gates")


def build_diode(case, bench):
    return build_case(case, bench, "diode aux single . d gates")


def test_gate_rule_picks_the_same_load_in_schematic_and_flat_netlist():
    bench = load_bench()
    schematic, hierarchical = build_inner("gate_loads.spice", bench)
    flat, extracted = build_inner("gate_loads_flat.spice", bench)
    print(f"schematic loads {hierarchical.probes[0].loads}, flat loads {extracted.probes[0].loads}")
    assert hierarchical.probes[0].loads == ["mxs_m1:g"]
    assert extracted.probes[0].loads == ["m3:g"]
    assert "mxs_m1 out tian_inner_amp_b 0 0 nch" in schematic.text()
    assert "m3 out tian_inner_amp_b 0 0 nch" in flat.text()


def case_margins(tmp_path, cases, build):
    """Margin of one loop in each case netlist, each in a folder of its own."""
    bench = load_bench()
    results = []
    for case in cases:
        netlist, loop = build(case, bench)
        folder = tmp_path / case.removesuffix(".spice")
        results.append(simulate(folder, netlist, "vdd vdd 0 dc 1.8\nxtop out vdd fbtop", [loop])[loop.name])
    return results


def assert_one_margin(results, least_gain_db):
    assert results[0].crosses and results[0].gain_db > least_gain_db
    assert results[1].gain_db == pytest.approx(results[0].gain_db, abs=1e-6)
    assert results[1].phase_margin == pytest.approx(results[0].phase_margin, abs=1e-3)


def test_schematic_and_flat_netlist_give_one_margin(tmp_path, needs_ngspice):
    results = case_margins(tmp_path, ("gate_loads.spice", "gate_loads_flat.spice"), build_inner)
    print(f"schematic {results[0]}, flat {results[1]}")
    assert_one_margin(results, 20)


@pytest.mark.parametrize("case", ["diode_load.spice", "diode_load_source_first.spice"])
def test_gate_rule_keeps_every_diode_finger_on_the_driver_side(case):
    # extraction may name either diffusion of a finger first, so a diode can read drain on the rail
    netlist, loop = build_diode(case, load_bench())
    print(f"{case}: loads {loop.probes[0].loads}")
    assert loop.probes[0].loads == ["m3:g"]
    assert "m3 out tian_diode_amp_b 0 0 nch" in netlist.text()


def test_diode_finger_written_source_first_gives_the_same_margin(tmp_path, needs_ngspice):
    results = case_margins(tmp_path, ("diode_load.spice", "diode_load_source_first.spice"), build_diode)
    print(f"drain first {results[0]}, source first {results[1]}")
    assert_one_margin(results, 15)


@pytest.mark.parametrize("case, line, message", [
    ("gate_loads.spice", "diode aux single . mid gates", "no MOS gate"),
    ("gate_loads_flat.spice", "inner aux single xq g gates", "not found"),
])
def test_break_without_loads_fails(case, line, message):
    # a net whose only gate is its own diode has no load, and a net not in the netlist has none either
    with pytest.raises(LoopError, match=message):
        build_case(case, load_bench(), line)


# Codes

def table_entries(bench):
    return bench.read_table("diff diff dm . outp,outn outside\n"
                            "cmfb cm single . cmfb gates\n"
                            "auxp aux dm . gcn1,gcn2 gates")


def test_schedule_breaks_every_loop_at_the_first_code_and_moved_groups_at_the_rest():
    bench = load_bench()
    plan = bench.schedule(table_entries(bench), ["xlpf.xota1", "xlpf.xota2"], [6, 0, 15], ["diff", "cm"])
    print(f"plan {sorted(plan, key=str)}")
    assert len(plan) == 2 * (3 + 2 + 2)
    assert plan[("auxp_ota2", 6)] == "aux" and ("auxp_ota2", 0) not in plan and ("auxp_ota1", 15) not in plan
    assert plan[("diff_ota1", 0)] == "diff" and plan[("cmfb_ota2", 15)] == "cm"


def test_schedule_refuses_an_unknown_moved_group():
    bench = load_bench()
    with pytest.raises(LoopError, match="unknown group 'dif'"):
        bench.schedule(table_entries(bench), ["xlpf.xota1"], [6, 0], ["dif"])


def margin(degrees):
    return loopgain.Margin(60.0, 10e6, degrees)


def code_plan(bench):
    return bench.schedule(table_entries(bench), ["xlpf.xota1", "xlpf.xota2"], [6, 0, 15], ["diff", "cm"])


def full_results(plan, degrees=80.0):
    return {key: margin(degrees + index) for index, key in enumerate(plan)}


@pytest.mark.parametrize("low_code, high_code", [(0, 15), (15, 0), (6, 0), (0, 6)])
def test_lowest_is_taken_over_every_code_in_either_order(low_code, high_code):
    bench = load_bench()
    plan = code_plan(bench)
    measured = full_results(plan)
    measured[("diff_ota2", low_code)] = margin(55.5)
    measured[("diff_ota1", high_code)] = margin(57.25)
    (key, found) = bench.lowest(plan, measured, "diff")
    print(f"lowest diff {key} {found.phase_margin}")
    assert key == ("diff_ota2", low_code) and found.phase_margin == 55.5

    # each code alone picks its own worst
    (key, found) = bench.lowest(plan, measured, "diff", high_code)
    assert key == ("diff_ota1", high_code) and found.phase_margin == 57.25


def test_lowest_keeps_the_auxiliary_group_to_its_code():
    bench = load_bench()
    plan = code_plan(bench)
    measured = full_results(plan)
    measured[("auxp_ota1", 0)] = margin(1.0)
    (key, found) = bench.lowest(plan, measured, "aux")
    assert key[1] == 6 and found.phase_margin > 50


@pytest.mark.parametrize("missing", [("diff_ota1", 0), ("diff_ota2", 15), ("cmfb_ota1", 0)])
def test_a_missing_loop_at_any_code_withholds_its_group(missing):
    bench = load_bench()
    plan = code_plan(bench)
    measured = full_results(plan)
    del measured[missing]
    group = plan[missing]
    assert bench.lowest(plan, measured, group) is None
    assert bench.lowest(plan, measured, group, missing[1]) is None
    other = 6 if missing[1] != 6 else 0
    assert bench.lowest(plan, measured, group, other) is not None


def test_a_loop_without_a_crossing_at_an_end_code_withholds_its_group():
    bench = load_bench()
    plan = code_plan(bench)
    measured = full_results(plan)
    measured[("cmfb_ota2", 15)] = loopgain.Margin(-3.0, None, None)
    assert bench.lowest(plan, measured, "cm") is None
    assert bench.lowest(plan, measured, "diff") is not None


# Trim pins

def pins(code_one, code_two, high=1.62):
    lines = ["ngspice 12 -> print @vt1_0[dc] @vt1_1[dc]"]
    for bank, code in ((1, code_one), (2, code_two)):
        for bit in range(4):
            level = high if code >> bit & 1 else 0.0
            lines.append(f"@vt{bank}_{bit}[dc] = {level:e}")
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("codes", [(0, 0), (15, 15), (6, 6), (1, 8), (8, 1)])
def test_trim_pins_read_back_their_code(codes):
    assert load_bench().read_code(pins(*codes)) == codes


@pytest.mark.parametrize("text, message", [
    (pins(6, 6).replace("@vt2_3[dc] = 0.000000e+00\n", ""), "vt2_3: 0 printed"),
    (pins(6, 6) + "@vt1_1[dc] = 1.62\n", "vt1_1: 2 printed"),
    (pins(6, 6).replace("@vt1_1[dc] = 1.620000e+00", "@vt1_1[dc] = nan?"), "not a number"),
    (pins(6, 6).replace("@vt1_1[dc] = 1.620000e+00", "@vt1_1[dc] = 9.000000e-01"), "neither low nor high"),
    ("", "vt1_0: 0 printed"),
])
def test_garbled_trim_pins_fail(text, message):
    with pytest.raises(LoopError, match=message):
        load_bench().read_code(text)


def test_alterparam_and_reset_move_the_fixture_pins(tmp_path, needs_ngspice):
    bench = load_bench()
    pin_lines = [line for line in (ROOT / "benches" / "fixture.spice").read_text().splitlines()
                 if line.startswith("vt")]
    assert len(pin_lines) == 8
    folder = ngspice.prepare_folder(tmp_path)
    deck = folder / "pins.sp"
    deck.write_text("* trim pins\n.param vdd=1.8 trim1=6 trim2=6\n" + "\n".join(pin_lines) + "\n"
                    + "\n".join(f"r{index} trim{1 + index // 4}_{index % 4} 0 1k" for index in range(8))
                    + "\n.end\n")
    with ngspice.Session(deck, folder) as session:
        for index, code in enumerate([6, 9, 0, 15]):
            read = bench.read_code(session.run(bench.code_lines(code, index == 0)))
            print(f"code {code} read {read}")
            assert read == (code, code)
