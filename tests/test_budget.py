"""Error budget tests."""

import math
import subprocess
import sys

import numpy as np
import pytest

from conftest import CASES, ROOT
from estra import biquad, budget, kit_values, signoff_figures, trim
from estra.biquad import BudgetError, Opamp, Passives

NOMINAL = Passives(r12=16.0e3, r21=16.0e3, rin=15.8e3 + 200, rq=11.3e3, c1=9.9e-12, c2=9.9e-12)
CONFIG = CASES / "budget_config.toml"
VALUES = CASES / "budget_values.csv"
OPAMP = CASES / "budget_opamp.toml"


def percent(after, before):
    return (after / before - 1) * 100


def nodal_gain(passives, opamp1, opamp2, frequency):
    """Half circuit solved node by node: x1, v1, x2, v2 for a 1 V input."""
    p = passives
    s = 2j * math.pi * frequency

    def gain(opamp):
        return 1 / ((1 / opamp.a0 + s / (2 * math.pi * opamp.gbw_hz)) * (1 + s / (2 * math.pi * opamp.pole2_hz)))

    matrix = np.array([
        [-(1 / p.rin + 1 / p.r21 + 1 / p.rq + s * p.c1), 1 / p.rq + s * p.c1, 0, -1 / p.r21],
        [gain(opamp1), 1, 0, 0],
        [0, 1 / p.r12, -(1 / p.r12 + s * p.c2), s * p.c2],
        [0, 0, gain(opamp2), 1],
    ])
    return np.linalg.solve(matrix, np.array([-1 / p.rin, 0, 0, 0]))[3]


def transfer(passives, opamp1, opamp2, frequency):
    coefficients, w0 = biquad.denominator(passives, opamp1, opamp2)
    return biquad.dc_gain(passives) / np.polynomial.polynomial.polyval(
        2j * math.pi * frequency / w0, coefficients)


# ideal biquad

def test_nominal_values():
    f0 = biquad.natural_frequency(NOMINAL)
    q = biquad.quality_factor(NOMINAL)
    print(f"f0 {f0 / 1e6:.5f} MHz, Q {q:.5f}, H(0) {biquad.dc_gain(NOMINAL):.5f}")
    assert f0 == pytest.approx(1.005e6, rel=1e-3)
    assert q == pytest.approx(0.706, rel=1e-3)
    assert biquad.dc_gain(NOMINAL) == pytest.approx(1.0, rel=1e-9)

    result = biquad.response(NOMINAL)
    assert result.f0 == pytest.approx(f0, rel=1e-9)
    assert result.q == pytest.approx(q, rel=1e-9)
    assert result.f3db == pytest.approx(f0 * biquad.butterworth_ratio(q), rel=1e-6)


def test_butterworth_corner_is_f0():
    assert biquad.butterworth_ratio(1 / math.sqrt(2)) == pytest.approx(1.0, abs=1e-12)
    assert biquad.q_slope(1 / math.sqrt(2)) == pytest.approx(1.0, abs=1e-12)

    # check the slope against a finite difference away from Butterworth
    for q in (0.6, 0.8):
        step = 1e-6
        numeric = (math.log(biquad.butterworth_ratio(q * (1 + step)))
                   - math.log(biquad.butterworth_ratio(q * (1 - step)))) / (2 * step)
        assert biquad.q_slope(q) == pytest.approx(numeric, rel=1e-6)


def test_all_resistors_up_ten_percent():
    base = biquad.response(NOMINAL)
    shifted = biquad.response(NOMINAL.scaled(resistors=1.1))
    print(f"R +10 %: f0 {percent(shifted.f0, base.f0):+.3f} %, Q {percent(shifted.q, base.q):+.3f} %")
    assert percent(shifted.f0, base.f0) == pytest.approx(-9.091, abs=0.002)
    assert percent(shifted.q, base.q) == pytest.approx(0.0, abs=1e-9)
    assert percent(shifted.f3db, base.f3db) == pytest.approx(-9.091, abs=0.002)


def test_c2_up_ten_percent():
    base = biquad.response(NOMINAL)
    shifted = biquad.response(NOMINAL.scaled(c2=1.1))
    print(f"C2 +10 %: f0 {percent(shifted.f0, base.f0):+.3f} %, Q {percent(shifted.q, base.q):+.3f} %")
    assert percent(shifted.f0, base.f0) == pytest.approx(-4.654, abs=0.002)
    assert percent(shifted.q, base.q) == pytest.approx(-4.654, abs=0.002)


def test_c1_and_rq_move_q_only_as_theory_says():
    base = biquad.response(NOMINAL)

    # C1 +10 %: f0 -4.65 %, Q +4.88 %
    shifted = biquad.response(NOMINAL.scaled(c1=1.1))
    assert percent(shifted.f0, base.f0) == pytest.approx(-4.654, abs=0.002)
    assert percent(shifted.q, base.q) == pytest.approx(4.881, abs=0.002)

    # the closed form agrees with the poles when C1 and C2 differ
    assert biquad.quality_factor(NOMINAL.scaled(c1=1.1)) == pytest.approx(shifted.q, rel=1e-9)
    assert biquad.natural_frequency(NOMINAL.scaled(c1=1.1)) == pytest.approx(shifted.f0, rel=1e-9)

    # RQ +10 %: Q +10 %, f0 unchanged
    shifted = biquad.response(NOMINAL.scaled(rq=1.1))
    assert percent(shifted.f0, base.f0) == pytest.approx(0.0, abs=1e-9)
    assert percent(shifted.q, base.q) == pytest.approx(10.0, abs=1e-6)


# op-amp terms

def test_transfer_function_matches_nodal_solution():
    passives = NOMINAL.scaled(r12=1.07, rq=0.95, c1=1.03, c2=0.92, rin=1.1)
    first, second = Opamp(3e3, 40e6, 25e6), Opamp(1e5, 15e6)
    for frequency in (1e4, 3e5, 1e6, 2.2e6, 8e6):
        expected = nodal_gain(passives, first, second, frequency)
        found = transfer(passives, first, second, frequency)
        assert abs(found - expected) <= 1e-9 * abs(expected)

    # swapped op-amps give a different answer, so the order is checked too
    swapped = transfer(passives, second, first, 1e6)
    assert abs(swapped - nodal_gain(passives, first, second, 1e6)) > 1e-3


def test_finite_gbw_matches_first_order():
    base = biquad.response(NOMINAL)
    opamp = Opamp(gbw_hz=1e9)
    exact = biquad.response(NOMINAL, opamp)
    _, first = biquad.first_order(NOMINAL, opamp)
    print(f"GBW 1 GHz: f0 {percent(exact.f0, base.f0):+.4f} % (first order {first.w0 * 100:+.4f} %), "
          f"Q {percent(exact.q, base.q):+.4f} % ({first.q * 100:+.4f} %), "
          f"f3db {percent(exact.f3db, base.f3db):+.4f} % ({first.f3db * 100:+.4f} %)")

    # the pair slows down, its Q rises and the -3 dB point rises
    assert exact.f0 < base.f0 and exact.q > base.q and exact.f3db > base.f3db
    assert percent(exact.f0, base.f0) == pytest.approx(first.w0 * 100, rel=0.02)
    assert percent(exact.q, base.q) == pytest.approx(first.q * 100, rel=0.02)
    assert percent(exact.f3db, base.f3db) == pytest.approx(first.f3db * 100, rel=0.03)

    # at Butterworth the corner moves by (Q w0/wt1 + (Q - 1) w0/wt2)
    butterworth = Passives(16e3, 16e3, 16e3, 16e3 / math.sqrt(2), 9.9e-12, 9.9e-12)
    _, first = biquad.first_order(butterworth, opamp)
    ratio = biquad.natural_frequency(butterworth) / 1e9
    assert first.f3db == pytest.approx((math.sqrt(2) - 1) * ratio, rel=1e-9)


def test_each_integrator_gbw_moves_the_corner_its_own_way():
    base = biquad.response(NOMINAL)
    slow = Opamp(gbw_hz=1e9)

    # the lossy integrator's lag raises the corner, the plain one's lowers it
    lossy = biquad.response(NOMINAL, slow, biquad.IDEAL)
    plain = biquad.response(NOMINAL, biquad.IDEAL, slow)
    _, first_lossy = biquad.first_order(NOMINAL, slow, biquad.IDEAL)
    _, first_plain = biquad.first_order(NOMINAL, biquad.IDEAL, slow)
    print(f"lossy {percent(lossy.f3db, base.f3db):+.4f} %, plain {percent(plain.f3db, base.f3db):+.4f} %")
    assert lossy.f3db > base.f3db > plain.f3db
    assert percent(lossy.f3db, base.f3db) == pytest.approx(first_lossy.f3db * 100, rel=0.03)
    assert percent(plain.f3db, base.f3db) == pytest.approx(first_plain.f3db * 100, rel=0.03)
    assert percent(lossy.q, base.q) == pytest.approx(first_lossy.q * 100, rel=0.02)
    assert percent(plain.q, base.q) == pytest.approx(first_plain.q * 100, rel=0.02)


def test_finite_a0_matches_first_order():
    base = biquad.response(NOMINAL)
    opamp = Opamp(a0=1e3)
    exact = biquad.response(NOMINAL, opamp)
    first, _ = biquad.first_order(NOMINAL, opamp)
    print(f"A0 60 dB: f0 {percent(exact.f0, base.f0):+.4f} % (first order {first.w0 * 100:+.4f} %), "
          f"Q {percent(exact.q, base.q):+.4f} % ({first.q * 100:+.4f} %)")

    # lossy integrators damp the pair
    assert exact.q < base.q and exact.f3db < base.f3db
    assert percent(exact.f0, base.f0) == pytest.approx(first.w0 * 100, rel=0.02)
    assert percent(exact.q, base.q) == pytest.approx(first.q * 100, rel=0.02)

    # the loop gain at DC is (R21/RQ + R21 G1/A0)/A0
    r = NOMINAL.r21 / NOMINAL.rq
    g = NOMINAL.r21 * (1 / NOMINAL.rin + 1 / NOMINAL.rq + 1 / NOMINAL.r21)
    assert exact.dc_gain == pytest.approx(base.dc_gain / (1 + (r + g / 1e3) / 1e3), rel=1e-12)


def test_second_pole_adds_lag():
    base = biquad.response(NOMINAL, Opamp(gbw_hz=100e6))
    lagging = biquad.response(NOMINAL, Opamp(gbw_hz=100e6, pole2_hz=50e6))
    print(f"second pole at 50 MHz: f3db {percent(lagging.f3db, base.f3db):+.3f} %")
    assert lagging.f3db > base.f3db

    # the same corner read off the node-by-node solution
    frequency = np.logspace(3, 6.5, 7001)
    gain = np.abs([nodal_gain(NOMINAL, Opamp(gbw_hz=100e6, pole2_hz=50e6), Opamp(gbw_hz=100e6, pole2_hz=50e6), f)
                   for f in frequency])
    assert trim.corner_frequency(frequency, 20 * np.log10(gain)) == pytest.approx(lagging.f3db, rel=1e-5)

    # a pole far beyond the band changes nothing
    far = biquad.response(NOMINAL, Opamp(gbw_hz=100e6, pole2_hz=1e15))
    assert far.f3db == pytest.approx(base.f3db, rel=1e-9)


def test_dominant_pair_in_either_order():
    pair = [complex(-0.7, 0.7), complex(-0.7, -0.7)]
    far = complex(-30, 0)
    for roots in (pair + [far], [far] + pair, [pair[1], far, pair[0]]):
        w0, q = biquad.dominant_pair(roots)
        assert w0 == pytest.approx(math.hypot(0.7, 0.7))
        assert q == pytest.approx(math.hypot(0.7, 0.7) / 1.4)
    with pytest.raises(BudgetError, match="right half-plane"):
        biquad.dominant_pair([complex(0.1, 1), complex(0.1, -1)])


# kit values

def test_kit_values_match_ngspice():
    kit = kit_values.Kit()

    # printed by ngspice 45 for the same instances under the three corner headers
    cases = [
        ("tt", "nom", 27, 48.09, 16000.6), ("tt", "nom", 27, 47.47, 15799.3),
        ("tt", "nom", 27, 33.62, 11300.4), ("tt", "nom", -40, 48.09, 15552.9),
        ("ss", "high", -40, 48.09, 17510.1), ("ss", "high", 27, 48.09, 18014.2),
        ("ff", "low", 85, 48.09, 14249.7), ("ff", "low", 27, 33.62, 9745.12),
    ]
    for process, res, temperature, length, expected in cases:
        found = kit.resistance(1, length, process, res, temperature)
        print(f"{process} {res} {temperature} C, l = {length}: {found:.1f} ohm (ngspice {expected})")
        assert found == pytest.approx(expected, rel=2e-5)

    for cap, fixed, unit in (("nom", 7.50313e-12, 0.400445e-12), ("high", 8.39196e-12, 0.452512e-12),
                             ("low", 6.65708e-12, 0.351627e-12)):
        assert kit.capacitance(61.1, 61.1, cap) == pytest.approx(fixed, rel=2e-5, abs=0)
        assert kit.capacitance(14, 14, cap) == pytest.approx(unit, rel=2e-5, abs=0)


def test_kit_missing_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(BudgetError, match="PDK_ROOT"):
        kit_values.Kit()
    with pytest.raises(BudgetError, match="missing"):
        kit_values.Kit(tmp_path)


def test_design_read_from_netlists():
    design = kit_values.Design.read()
    assert design.bit_units == (1, 2, 4, 8)
    assert design.units(trim.DEFAULT_CODE) == 6
    assert design.source_ohm == 200
    passives = design.passives(kit_values.Kit(), temperature=27)
    print(f"typical passives at 27 C: {passives}")
    # the filter's comments: every resistor 15.7 kohm (Rin with the 200 ohm source), RQ at 0.66 R
    assert passives.r12 == pytest.approx(15.7e3, rel=5e-3)
    assert passives.rin == pytest.approx(passives.r12, rel=1e-3)
    assert passives.rq == pytest.approx(0.66 * passives.r12, rel=5e-3)
    assert passives.c1 == pytest.approx(trim.capacitance_pf(trim.DEFAULT_CODE) * 1e-12, rel=2e-3, abs=0)


def test_corner_budget_shares_add_up():
    kit, design = kit_values.Kit(), kit_values.Design.read()
    corner = signoff_figures.Corner("slow_cold", "ss", -40, "high", "high")
    result = budget.corner_budget(design, kit, corner, Opamp.from_figures(120, 30))
    print({cause: round(share, 3) for cause, share in result.shares.items()})
    assert sum(result.shares.values()) == pytest.approx(result.error_pct, abs=1e-9)

    # high resistors and capacitors slow the filter, the cold resistors speed it up
    assert result.shares["resistors"] < -5 and result.shares["capacitors"] < -5
    assert result.shares["temperature"] > 0 and result.shares["finite GBW"] > 0
    assert result.code == trim.pick_code(result.response.f3db)


# worst picks

def fake_budget(name, error):
    frequency = trim.TARGET_HZ * (1 + error / 100)
    response = biquad.Response(frequency, frequency, 0.7, 1.0)
    corner = signoff_figures.Corner(name, "tt", 27)
    return budget.Budget(corner, 27, NOMINAL, {cause: response for cause in budget.CAUSES}, {}, ())


def test_widest_in_either_order():
    low, high = fake_budget("slow_cold", -20.0), fake_budget("fast_hot", 30.0)
    assert budget.widest([low, high]) is high
    assert budget.widest([high, low]) is high
    low, high = fake_budget("slow_cold", -31.0), fake_budget("fast_hot", 30.0)
    assert budget.widest([low, high]) is low
    assert budget.widest([high, low]) is low


def test_worst_disagreement_in_either_order():
    near, far = (fake_budget("tt", 1.0), 1.5), (fake_budget("fast_hot", 30.0), 34.0)
    assert budget.worst_disagreement([near, far]) is far
    assert budget.worst_disagreement([far, near]) is far
    near, far = (fake_budget("tt", 1.0), -4.0), (fake_budget("fast_hot", 30.0), 34.0)
    assert budget.worst_disagreement([near, far]) is near
    assert budget.worst_disagreement([far, near]) is near


# inputs

def test_values_lookup_by_figure():
    corners, rows = signoff_figures.read_config(CONFIG)
    assert [corner.name for corner in corners] == ["tt", "slow_cold", "fast_hot"]
    assert "opamp_gain.gain_db" not in rows
    values = signoff_figures.read_values(VALUES)
    assert signoff_figures.figure_value(values, rows, "trim.untrimmed_pct", "tt") == 1.7948
    assert signoff_figures.figure_value(values, rows, "trim.untrimmed_pct", "fast_hot") == 34.398
    assert signoff_figures.figure_value(values, rows, "model.model_gbw_mhz", "slow_cold") == 35.0


def test_main_prints_the_table(capsys):
    assert budget.main(["--config", str(CONFIG), "--values", str(VALUES)]) == 0
    output = capsys.readouterr().out
    print(output)
    for corner in ("tt", "slow_cold", "fast_hot"):
        assert corner in output
    assert "+34.40" in output and "finite GBW" in output


def test_options_override_values(capsys):
    arguments = ["--config", str(CONFIG), "--values", str(VALUES), "--opamp", str(OPAMP),
                 "--gbw-mhz", "tt=20"]
    assert budget.main(arguments) == 0
    captured = capsys.readouterr()
    assert "GBW 20 MHz from --gbw-mhz" in captured.err
    assert "A0 120 dB from" in captured.err and "GBW 50 MHz from" in captured.err


def write(path, text):
    path.write_text(text)
    return path


def run_main(arguments):
    with pytest.raises(BudgetError) as failure:
        budget.main(["--config", str(CONFIG)] + arguments)
    print(f"failed as expected: {failure.value}")
    return str(failure.value)


def test_missing_values_file_fails(tmp_path):
    assert "values file missing" in run_main(["--values", str(tmp_path / "values.csv")])


def test_garbled_values_fail(tmp_path):
    good = VALUES.read_text()
    header = "row,where,value,unit,netlist\n"
    cases = {
        "header": (good.replace("netlist", "kind", 1), "header"),
        "number": (good.replace("34.398", "34.3x8"), "not a number"),
        "fields": (good.replace("model_gbw,tt,28.0,MHz,schematic", "model_gbw,tt,28.0"), "fields"),
        "empty": (header, "no values"),
        "nan": (good.replace("34.398", "nan"), "not finite"),
    }
    for name, (text, message) in cases.items():
        path = write(tmp_path / f"{name}.csv", text)
        assert message in run_main(["--values", str(path)])


def test_missing_figure_fails(tmp_path):
    path = write(tmp_path / "values.csv", VALUES.read_text().replace(
        "f3db_untrimmed_spread,fast_hot,34.398,%,schematic\n", ""))
    assert "has no value at fast_hot" in run_main(["--values", str(path)])

    path = write(tmp_path / "gbw.csv", VALUES.read_text().replace("model_gbw,slow_cold,35.0,MHz,schematic\n", ""))
    assert "no gbw_mhz for corner slow_cold" in run_main(["--values", str(path)])


def test_disagreeing_rows_fail(tmp_path):
    path = write(tmp_path / "values.csv", VALUES.read_text().replace(
        "f3db_default_tt,tt,1.7948", "f3db_default_tt,tt,1.9"))
    assert "disagree" in run_main(["--values", str(path)])


def test_two_netlists_need_a_choice(tmp_path):
    path = write(tmp_path / "values.csv", VALUES.read_text() + "f3db_untrimmed_spread,tt,2.5,%,extracted\n")
    assert "--netlist" in run_main(["--values", str(path)])
    with pytest.raises(BudgetError, match="has no value at tt"):
        budget.main(["--config", str(CONFIG), "--values", str(path), "--netlist", "extracted"])


def test_single_pole_must_be_asked_for(tmp_path, capsys):
    single = write(tmp_path / "opamp.toml", "".join(
        line for line in OPAMP.read_text().splitlines(keepends=True) if not line.startswith("fp2_mhz")))
    assert "--single-pole" in run_main(["--opamp", str(single)])

    assert budget.main(["--config", str(CONFIG), "--opamp", str(single), "--single-pole"]) == 0
    captured = capsys.readouterr()
    assert "second pole inf MHz from --single-pole" in captured.err
    assert "transistors" not in captured.out


def test_missing_or_bad_options_fail(tmp_path):
    assert "no a0_db for corner tt" in run_main([])
    assert "expected CORNER=VALUE" in run_main(["--a0-db", "150"])
    assert "is not a number" in run_main(["--a0-db", "tt=high"])
    assert "unknown corner" in run_main(["--a0-db", "typical=150", "--opamp", str(OPAMP)])

    # a figure that no row judges cannot come from values.csv
    message = run_main(["--values", str(VALUES), "--a0-figure", "model.a0_typo_db"])
    assert "no [[spec]] row judges figure model.a0_typo_db" in message

    partial = write(tmp_path / "opamp.toml", OPAMP.read_text().replace("gbw_mhz = 30.0", ""))
    assert "no gbw_mhz for corner fast_hot" in run_main(["--opamp", str(partial)])
    garbled = write(tmp_path / "garbled.toml", "[tt]\na0_db = 'high'\n")
    assert "not a number" in run_main(["--opamp", str(garbled)])
    assert "op-amp file missing" in run_main(["--opamp", str(tmp_path / "none.toml")])


def test_bad_config_fails(tmp_path):
    with pytest.raises(BudgetError, match="configuration missing"):
        signoff_figures.read_config(tmp_path / "none.toml")
    with pytest.raises(BudgetError, match="no corners"):
        signoff_figures.read_config(write(tmp_path / "empty.toml", "name = 'x'\n"))


def test_command_line_exits_non_zero(tmp_path):
    result = subprocess.run([sys.executable, "-m", "estra.budget", "--config", str(CONFIG),
                             "--values", str(tmp_path / "none.csv")],
                            cwd=ROOT, capture_output=True, text=True)
    print(result.stderr)
    assert result.returncode == 1
    assert "FAILED" in result.stderr and "values file missing" in result.stderr


def write_model_logs(folder, corners, values, skip=None, garble=None):
    for corner in corners:
        run = folder / corner.name
        run.mkdir(parents=True)
        lines = ["progress without figures"]
        for name, value in values[corner.name].items():
            if name == skip:
                continue
            text = "oops" if name == garble else f"{value}"
            lines.append(f"{name} = {text}")
        (run / "command.log").write_text("\n".join(lines) + "\n")


def test_model_logs_give_each_corner_its_own_figures(tmp_path):
    corners, _ = signoff_figures.read_config(CONFIG)
    values = {corner.name: {"model_a0_db": 100.0 + index, "model_gbw_mhz": 30.0 + index,
                            "model_fp2_mhz": 10.0 + 2 * index}
              for index, corner in enumerate(corners)}
    write_model_logs(tmp_path, corners, values)
    figures = signoff_figures.read_model_logs(tmp_path, corners)
    for index, corner in enumerate(corners):
        assert figures["a0_db"][corner.name] == 100.0 + index
        assert figures["gbw_mhz"][corner.name] == 30.0 + index
        assert figures["fp2_mhz"][corner.name] == 10.0 + 2 * index


def test_model_logs_missing_or_garbled_fail(tmp_path):
    corners, _ = signoff_figures.read_config(CONFIG)
    values = {corner.name: {"model_a0_db": 120.0, "model_gbw_mhz": 32.0, "model_fp2_mhz": 15.0}
              for corner in corners}
    with pytest.raises(BudgetError, match="log missing"):
        signoff_figures.read_model_logs(tmp_path / "absent", corners)
    write_model_logs(tmp_path / "short", corners, values, skip="model_gbw_mhz")
    with pytest.raises(BudgetError, match="no model_gbw_mhz"):
        signoff_figures.read_model_logs(tmp_path / "short", corners)
    write_model_logs(tmp_path / "garbled", corners, values, garble="model_fp2_mhz")
    with pytest.raises(BudgetError, match="not a number"):
        signoff_figures.read_model_logs(tmp_path / "garbled", corners)
