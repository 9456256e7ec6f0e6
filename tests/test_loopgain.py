"""Loop break, Tian probe and margin tests."""

import math

import numpy as np
import pytest

from conftest import CASES
from estra import loopgain, ngspice
from estra.loopgain import Margin, NetlistError, LoopError

SWEEP = "dec 40 10 1g"


def two_pole(frequency, gain, first, second):
    s = 1j * np.asarray(frequency)
    return gain / ((1 + s / first) * (1 + s / second))


def unity_crossing(response):
    # bisect |T| = 1 on a log axis
    low, high = 1.0, 1e10
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(response(middle)) > 1:
            low = middle
        else:
            high = middle
    return low, 180 + math.degrees(np.angle(response(low)))


def expected_margin(gain, first, second):
    unity, phase_margin = unity_crossing(lambda frequency: two_pole(frequency, gain, first, second))
    return 20 * math.log10(gain), unity, phase_margin


def simulate(tmp_path, netlist, instance, loops):
    folder = ngspice.prepare_folder(tmp_path)
    lines = ["* loop gain test", netlist.text(), instance, ".control", "set num_threads=1"]
    for loop in loops:
        lines += loopgain.control_lines(loop, SWEEP, loop.name)
    lines += [".endc", ".end"]
    deck = folder / "loops.sp"
    deck.write_text("\n".join(lines) + "\n")
    ngspice.run_batch(deck, folder, [f"{loop.name}_{run}.txt" for loop in loops for run in "vi"])
    results = {}
    for loop in loops:
        voltage = ngspice.read_table(folder / f"{loop.name}_v.txt")
        current = ngspice.read_table(folder / f"{loop.name}_i.txt")
        results[loop.name] = loopgain.margins(*loopgain.return_ratio(loop, voltage, current))
    return results


def check(margin, gain, first, second):
    gain_db, unity, phase_margin = expected_margin(gain, first, second)
    print(f"measured {margin}, expected {gain_db:.2f} dB, {unity:.4g} Hz, {phase_margin:.2f} deg")
    assert margin.gain_db == pytest.approx(gain_db, abs=0.05)
    assert margin.unity_hz == pytest.approx(unity, rel=0.01)
    assert margin.phase_margin == pytest.approx(phase_margin, abs=0.5)


def test_single_loops_inside_and_at_a_port(tmp_path, needs_ngspice):
    netlist = loopgain.Netlist((CASES / "two_pole.spice").read_text(), "two_pole.spice")
    inner = loopgain.single_loop(netlist, "inner", "xtop.xamp1", "n2", ["e2:cp"], top="followers")
    outer = loopgain.single_loop(netlist, "outer", "xtop", "out2", ["xamp2:inn"], top="followers")
    weak = loopgain.single_loop(netlist, "weak", "xtop", "out3", ["xweak:inn"], top="followers")
    loaded = loopgain.single_loop(netlist, "loaded", "xtop", "out4", ["xlossy:inn", "rload4:p"], top="followers")

    # the broken amplifier gets its own copy, the other keeps the original
    text = netlist.text()
    assert "xamp1 in1 out1 out1 amp__xamp1" in text
    assert "xamp2 in2 tian_outer_b out2 amp" in text

    loops = [inner, outer, weak, loaded]
    results = simulate(tmp_path, netlist, "xtop 0 out1 0 out2 0 out3 0 out4 followers", loops)
    check(results["inner"], 1000, 10e3, 20e6)
    check(results["outer"], 1000, 10e3, 20e6)
    check(results["loaded"], 750, 10e3, 20e6)

    assert results["weak"].gain_db == pytest.approx(20 * math.log10(0.5), abs=0.05)
    assert not results["weak"].crosses
    assert loopgain.worst({"outer": results["outer"], "weak": results["weak"]}) is None


def test_differential_and_common_mode(tmp_path, needs_ngspice):
    netlist = loopgain.Netlist((CASES / "fully_differential.spice").read_text(), "fully_differential.spice")
    differential = loopgain.pair_loop(netlist, "dm", "xtop.xamp", ["outp", "outn"], loopgain.OUTSIDE, "dm",
                                      top="fdtop")
    common = loopgain.pair_loop(netlist, "cm", "xtop.xamp", ["outp", "outn"], loopgain.OUTSIDE, "cm",
                                top="fdtop")
    results = simulate(tmp_path, netlist, "xtop 0 0 op on fdtop", [differential, common])
    check(results["dm"], 2000 / 3, 10e3, 20e6)
    check(results["cm"], 40 / 3, 100e3, 5e6)


def test_margin_of_known_response():
    frequency = np.logspace(1, 9, 801)
    margin = loopgain.margins(frequency, two_pole(frequency, 1000, 10e3, 20e6))
    check(margin, 1000, 10e3, 20e6)


def test_never_crossing_has_no_margin():
    frequency = np.logspace(1, 9, 801)
    margin = loopgain.margins(frequency, two_pole(frequency, 0.8, 10e3, 20e6))
    assert margin.gain_db == pytest.approx(20 * math.log10(0.8), abs=0.01)
    assert margin.phase_margin is None and margin.unity_hz is None


def test_loop_around_an_unstable_break():
    # T = -1000 / ((1 - s/w1)(1 + s/w2)) starts at -180 deg but its closed loop is stable
    def response(frequency):
        s = 1j * np.asarray(frequency)
        return -1000 / ((1 - s / 10e3) * (1 + s / 20e6))

    frequency = np.logspace(1, 9, 801)
    margin = loopgain.margins(frequency, response(frequency))
    unity, expected = unity_crossing(response)
    print(f"measured {margin}, expected {unity:.4g} Hz, {expected:.2f} deg")
    assert margin.inverted
    assert margin.unity_hz == pytest.approx(unity, rel=0.01)
    assert margin.phase_margin == pytest.approx(expected, abs=0.5)


def test_loop_past_minus_180_has_negative_margin():
    frequency = np.logspace(1, 9, 801)
    s = 1j * frequency
    margin = loopgain.margins(frequency, 1e5 / ((1 + s / 1e3) * (1 + s / 1e5) * (1 + s / 2e5)))
    assert margin.phase_margin < 0


def test_nan_is_refused():
    frequency = np.logspace(1, 9, 11)
    ratio = two_pole(frequency, 1000, 10e3, 20e6)
    ratio[4] = np.nan
    with pytest.raises(LoopError, match="NaN"):
        loopgain.margins(frequency, ratio)


@pytest.mark.parametrize("order", [("low", "high"), ("high", "low")])
def test_worst_picks_lowest_margin_in_either_order(order):
    loops = {"low": Margin(60.0, 1e7, 48.0), "high": Margin(80.0, 2e7, 71.0)}
    name, margin = loopgain.worst({key: loops[key] for key in order})
    assert name == "low" and margin.phase_margin == 48.0


@pytest.mark.parametrize("order", [("dead", "live"), ("live", "dead")])
def test_worst_fails_with_a_dead_loop_in_either_order(order):
    loops = {"dead": Margin(-6.0, None, None), "live": Margin(80.0, 2e7, 71.0)}
    assert loopgain.worst({key: loops[key] for key in order}) is None


def test_worst_of_nothing_is_none():
    assert loopgain.worst({}) is None


GARBLED = [
    (".subckt amp a b\nr1 a b 1k\n", "no .ends"),
    (".subckt amp a b\nr1 a b 1k\n.ends\n.ends\n", ".ends without .subckt"),
    (".subckt amp a b\nr1 a b {1k\n.ends\n", "unbalanced"),
    (".subckt amp a b\nr1 a\n.ends\n", "too few fields"),
    (".subckt amp a b\nq1 a b 0 npn\n.ends\n.subckt top a\nx1 a amp\n.ends\n", "has 1 nodes"),
    (".subckt amp a b\nyfoo a b\n.ends\n", "unsupported kind"),
]


@pytest.mark.parametrize("text, message", GARBLED)
def test_garbled_netlist_is_refused(text, message):
    with pytest.raises(NetlistError, match=message):
        loopgain.Netlist(text, "garbled")


def test_net_broken_twice_is_refused():
    netlist = loopgain.Netlist((CASES / "two_pole.spice").read_text(), "two_pole.spice")
    loopgain.single_loop(netlist, "first", "xtop.xamp1", "n2", ["e2:cp"], top="followers")
    with pytest.raises(NetlistError, match="already broken"):
        loopgain.single_loop(netlist, "second", "xtop.xamp1", "n2", ["e2:cp"], top="followers")


def test_bad_loop_is_refused():
    text = (CASES / "two_pole.spice").read_text()
    cases = [
        ("xtop.xamp1", "nowhere", ["e2:cp"], "not found"),
        ("xtop.xamp1", "n2", ["e2:zz"], "no terminal"),
        ("xtop.xamp1", "n2", ["e1:cp"], "is on net"),
        ("xtop.xamp1", "n2", [], "no load terminals"),
        ("xtop.xmissing", "n2", ["e2:cp"], "no element"),
        ("xtop.xamp1", "n2", ["e2:cp", "e2:cp"], "is on net"),
    ]
    for path, net, loads, message in cases:
        netlist = loopgain.Netlist(text, "two_pole.spice")
        with pytest.raises(NetlistError, match=message):
            loopgain.single_loop(netlist, "bad", path, net, loads, top="followers")
