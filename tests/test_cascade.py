"""Cascade measurement tests."""

import importlib.util
import math

import numpy as np
import pytest

from conftest import ROOT
from estra import cascade, trim
from estra.cascade import CascadeError

FREQUENCY = np.logspace(4, 7, 301)


def section(frequency, natural, quality, gain=1.0):
    s = 1j * np.asarray(frequency) / natural
    return gain / (s * s + s / quality + 1)


def butterworth4(frequency, natural=1e6):
    first = section(frequency, natural, cascade.Q_A)
    return first, first * section(frequency, natural, cascade.Q_B)


def test_butterworth_q_values():
    assert cascade.Q_A == pytest.approx(0.5412, abs=1e-4)
    assert cascade.Q_B == pytest.approx(1.3066, abs=1e-4)


def test_stopband_of_fourth_order_butterworth():
    _, output = butterworth4(FREQUENCY)
    for at, expected in ((2e6, 10 * math.log10(1 + 2 ** 8)), (4e6, 10 * math.log10(1 + 4 ** 8))):
        found = cascade.attenuation_db(FREQUENCY, output, at)
        print(f"attenuation at {at / 1e6:g} MHz: {found:.3f} dB, expected {expected:.3f} dB")
        assert found == pytest.approx(expected, abs=0.02)


def test_stopband_follows_the_corner():
    # a corner 2 % high gives about 80 dB a decade times log10(1.02) less at 2 MHz
    _, output = butterworth4(FREQUENCY, 1.02e6)
    found = cascade.attenuation_db(FREQUENCY, output, 2e6)
    assert found == pytest.approx(10 * math.log10(1 + (2 / 1.02) ** 8), abs=0.02)


def test_stopband_relative_to_low_frequency_gain():
    _, output = butterworth4(FREQUENCY)
    assert cascade.attenuation_db(FREQUENCY, 0.5 * output, 2e6) == pytest.approx(
        cascade.attenuation_db(FREQUENCY, output, 2e6), abs=1e-9)


def test_peaking_of_known_sections():
    _, output = butterworth4(FREQUENCY)
    assert abs(cascade.peaking_db(FREQUENCY, output)) < 1e-4
    alone = section(FREQUENCY, 1e6, cascade.Q_B)
    expected = 20 * math.log10(cascade.Q_B / math.sqrt(1 - 1 / (4 * cascade.Q_B ** 2)))
    found = cascade.peaking_db(FREQUENCY, alone)
    print(f"peaking of Q {cascade.Q_B:.4f}: {found:.4f} dB, expected {expected:.4f} dB")
    assert found == pytest.approx(expected, abs=0.01)


def test_section_quality_from_each_output():
    first, output = butterworth4(FREQUENCY)
    source = np.ones_like(FREQUENCY, dtype=complex)
    quality_a, natural_a = cascade.section_quality(FREQUENCY, first, source)
    quality_b, natural_b = cascade.section_quality(FREQUENCY, output, first)
    print(f"Q {quality_a:.4f} and {quality_b:.4f} at {natural_a:.5g} and {natural_b:.5g} Hz")
    assert quality_a == pytest.approx(cascade.Q_A, rel=2e-3)
    assert quality_b == pytest.approx(cascade.Q_B, rel=2e-3)
    assert natural_a == pytest.approx(1e6, rel=1e-3)


def test_section_quality_of_inverting_sections():
    first, output = butterworth4(FREQUENCY)
    quality_b, _ = cascade.section_quality(FREQUENCY, -output, first)
    assert quality_b == pytest.approx(cascade.Q_B, rel=2e-3)


def test_section_quality_refuses_a_zero_reference():
    first, output = butterworth4(FREQUENCY)
    first[10] = 0
    with pytest.raises(CascadeError, match="zero"):
        cascade.section_quality(FREQUENCY, output, first)
    with pytest.raises(CascadeError, match="length"):
        cascade.section_quality(FREQUENCY, output, first[:-1])


def test_largest_gain_picks_the_higher_node_in_either_order():
    reference = np.full_like(FREQUENCY, 0.5)
    # band-pass nodes peaking at 0.54 and 0.76 of full scale
    low = 0.5 * 0.54 * np.abs(section(FREQUENCY, 1e6, 0.54) * (1j * FREQUENCY / 1e6 / 0.54))
    high = 0.5 * 0.76 * np.abs(section(FREQUENCY, 0.87e6, 1.31) * (1j * FREQUENCY / 0.87e6 / 1.31))
    for nodes in ({"a": low, "b": high}, {"b": high, "a": low}):
        name, gain, where = cascade.largest_gain(FREQUENCY, nodes, reference)
        assert name == "b"
        assert gain == pytest.approx(0.76, rel=2e-3)
        assert where == pytest.approx(0.87e6, rel=0.03)


def test_largest_gain_keeps_to_its_band():
    reference = np.full_like(FREQUENCY, 0.5)
    inside = np.full_like(FREQUENCY, 0.4)
    outside = np.where(FREQUENCY > 3e6, 1.0, 0.1)
    name, gain, _ = cascade.largest_gain(FREQUENCY, {"inside": inside, "outside": outside}, reference)
    assert name == "inside" and gain == pytest.approx(0.8)


def test_largest_gain_of_a_peaking_section_first():
    # section B first peaks at 1.41 of full scale near 0.84 MHz
    reference = np.full_like(FREQUENCY, 0.5)
    first = 0.5 * np.abs(section(FREQUENCY, 1e6, cascade.Q_B))
    name, gain, where = cascade.largest_gain(FREQUENCY, {"b_ota2p": first}, reference)
    print(f"section B first: {gain:.4f} at {where / 1e6:.3f} MHz")
    assert gain == pytest.approx(1.41, abs=0.01)
    assert where == pytest.approx(0.84e6, rel=0.03)


@pytest.mark.parametrize("case, message", [
    ("empty", "no nodes"),
    ("zero reference", "reference"),
    ("short node", "wrong length"),
    ("nan node", "not finite"),
    ("narrow sweep", "fewer than two"),
])
def test_largest_gain_refuses_bad_input(case, message):
    frequency = FREQUENCY
    reference = np.full_like(FREQUENCY, 0.5)
    nodes = {"a": np.full_like(FREQUENCY, 0.3)}
    if case == "empty":
        nodes = {}
    elif case == "zero reference":
        reference[50] = 0
    elif case == "short node":
        nodes["a"] = nodes["a"][:-1]
    elif case == "nan node":
        nodes["a"][3] = np.nan
    elif case == "narrow sweep":
        frequency = np.linspace(3e6, 10e6, len(FREQUENCY))
    with pytest.raises(CascadeError, match=message):
        cascade.largest_gain(frequency, nodes, reference)


def test_gain_outside_the_sweep_fails():
    _, output = butterworth4(FREQUENCY)
    with pytest.raises(CascadeError, match="outside"):
        cascade.attenuation_db(FREQUENCY, output, 20e6)


def test_garbled_response_fails():
    _, output = butterworth4(FREQUENCY)
    broken = output.copy()
    broken[7] = np.nan
    with pytest.raises(trim.TrimError):
        cascade.peaking_db(FREQUENCY, broken)
    with pytest.raises(trim.TrimError):
        cascade.attenuation_db(FREQUENCY[::-1], output, 2e6)
    zero = output.copy()
    zero[0] = 0
    with pytest.raises(CascadeError, match="zero"):
        cascade.peaking_db(FREQUENCY, zero)


def test_stability_labels_of_nested_instances():
    spec = importlib.util.spec_from_file_location("stability_bench", ROOT / "benches" / "stability.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    entry = module.read_table(module.LOOPS)[0]
    assert module.loop_label(entry, "xlpf.xota1") == "diff_ota1"
    assert module.loop_label(entry, "xlpf4.xa.xota1") == "diff_a_ota1"
    assert module.loop_label(entry, "xlpf4.xb.xota1") != module.loop_label(entry, "xlpf4.xa.xota1")
