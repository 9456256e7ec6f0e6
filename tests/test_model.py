"""Op-amp model tests."""

import math
import shutil
import subprocess

import numpy as np
import pytest

from conftest import CASES, ROOT
from estra import model, ngspice, spectrum
from estra.model import ModelError

FREQUENCY = np.logspace(-4, 9, 261)


def two_pole(a0, gbw, fp2, frequency=FREQUENCY):
    s = 1j * frequency
    return a0 / (1 + s * a0 / gbw) / (1 + s / fp2)


def test_open_loop_known_answer():
    found = model.open_loop(FREQUENCY, two_pole(1e8, 32e6, 15e6))
    print(f"a0 {found['a0']:.4g}, gbw {found['gbw'] / 1e6:.4f} MHz, fp2 {found['fp2'] / 1e6:.4f} MHz, "
          f"unity {found['unity'] / 1e6:.4f} MHz")
    assert found["a0"] == pytest.approx(1e8, rel=1e-3)
    assert found["gbw"] == pytest.approx(32e6, rel=1e-3)
    assert found["fp2"] == pytest.approx(15e6, rel=1e-3)

    # unity gain where (gbw/f)^2 = 1 + (f/fp2)^2
    ratio = (32 / 15) ** 2
    unity = 15e6 * math.sqrt((-1 + math.sqrt(1 + 4 * ratio)) / 2)
    assert found["unity"] == pytest.approx(unity, rel=1e-2)


def test_open_loop_one_pole_has_no_second_pole():
    found = model.open_loop(FREQUENCY, two_pole(1e5, 20e6, 1e15))
    assert found["gbw"] == pytest.approx(20e6, rel=1e-3)
    assert found["fp2"] >= 1e11


def test_open_loop_rejects_inverted_gain():
    with pytest.raises(ModelError, match="swapped"):
        model.open_loop(FREQUENCY, -two_pole(1e8, 32e6, 15e6))


def test_open_loop_rejects_sweep_above_dominant_pole():
    frequency = np.logspace(2, 9, 141)
    with pytest.raises(ModelError, match="dominant pole"):
        model.open_loop(frequency, two_pole(1e8, 32e6, 15e6, frequency))


def test_open_loop_rejects_garbled_input():
    gain = two_pole(1e8, 32e6, 15e6)
    gain[40] = np.nan
    with pytest.raises(ModelError):
        model.open_loop(FREQUENCY, gain)
    with pytest.raises(ModelError):
        model.open_loop(FREQUENCY[:-1], two_pole(1e8, 32e6, 15e6))
    with pytest.raises(ModelError, match="unity"):
        model.open_loop(FREQUENCY[:221], two_pole(1e8, 32e6, 15e6, FREQUENCY[:221]))


def test_output_limit_of_tanh():
    # the slope of 1.5 tanh(x / 1.5) halves where tanh = 1 / sqrt(2)
    vin = np.arange(0, 3.0, 0.001)
    limit = model.output_limit(vin, -1.5 * np.tanh(vin / 1.5))
    print(f"limit {limit:.5f} V")
    assert limit == pytest.approx(1.5 / math.sqrt(2), rel=1e-3)


def test_output_limit_needs_a_limit():
    vin = np.arange(0, 2.0, 0.01)
    with pytest.raises(ModelError, match="never limits"):
        model.output_limit(vin, -vin)
    with pytest.raises(ModelError, match="start at zero"):
        model.output_limit(vin + 0.5, -vin)
    with pytest.raises(ModelError):
        model.output_limit(vin, np.full_like(vin, np.nan))


def test_ramp_sweep_of_a_clipped_ramp():
    # a ramp of uneven time steps, with a repeated breakpoint, through 1.5 tanh(x / 1.5)
    time = np.concatenate(([0.0], np.cumsum(np.random.default_rng(3).uniform(1e-9, 4e-8, 4000))))
    time = np.insert(time, 2000, time[2000])
    vin = 2.6 * time / time[-1]
    vin_grid, vod = model.ramp_sweep(time, vin, -1.5 * np.tanh(vin / 1.5), 2.5, 0.01)
    assert vin_grid[0] == 0 and vin_grid[-1] == pytest.approx(2.5)
    assert model.output_limit(vin_grid, vod) == pytest.approx(1.5 / math.sqrt(2), rel=2e-3)


def test_ramp_sweep_refuses_a_garbled_ramp():
    time = np.linspace(0, 50e-6, 501)
    vin = 2.2 * time / time[-1]
    with pytest.raises(ModelError, match="start at zero"):
        model.ramp_sweep(time, vin[::-1], -vin, 2.2, 0.01)
    with pytest.raises(ModelError, match="short of"):
        model.ramp_sweep(time, vin / 2, -vin, 2.2, 0.01)
    with pytest.raises(ModelError, match="NaN"):
        model.ramp_sweep(time, vin, np.full_like(vin, np.nan), 2.2, 0.01)
    with pytest.raises(ModelError, match="length"):
        model.ramp_sweep(time, vin[:-1], -vin, 2.2, 0.01)


def harmonic_pair(relative, phase=0.4, amplitude=0.6):
    """Fundamental and third of a tone whose third is `relative` times it after the phase is taken out."""
    first = amplitude * np.exp(1j * phase)
    return {1: first, 3: relative * amplitude * np.exp(3j * phase)}


def test_relative_third_of_a_sampled_tone():
    time = np.linspace(0, 100e-6, 40001)
    w = 2 * math.pi * 100e3
    for delay in (0.0, 1.3e-6):
        phase = w * delay
        signal = 0.6 * np.cos(w * time + phase) + 0.6e-4 * np.cos(3 * (w * time + phase) + 0.5)
        tones = spectrum.harmonics(time, signal, 100e3, 5, (1, 3))
        relative = model.relative_third(tones)
        assert abs(relative) == pytest.approx(1e-4, rel=1e-3)
        assert np.angle(relative) == pytest.approx(0.5, abs=1e-3)


def test_cubic_coefficient_recovers_k3_and_sign():
    without = 1e-7 * np.exp(0.2j)
    slope = -5e-9 * np.exp(0.05j)
    for k3 in (-1249.0, 800.0):
        target = harmonic_pair(without + k3 * slope, phase=1.1)
        found = model.cubic_coefficient(target, harmonic_pair(without, 0.3),
                                        harmonic_pair(without + 1000 * slope, -0.7), 1000)
        print(f"k3 {k3:g}, found {found:.6g}")
        assert found == pytest.approx(k3, rel=1e-9)


def test_cubic_coefficient_needs_a_trial_that_moves():
    pair = harmonic_pair(1e-6)
    with pytest.raises(ModelError, match="barely"):
        model.cubic_coefficient(harmonic_pair(1e-5), pair, pair, 1000)
    with pytest.raises(ModelError, match="fundamental"):
        model.cubic_coefficient({1: 0, 3: 1e-6}, pair, pair, 1000)


def test_model_card_needs_every_parameter():
    card = model.model_card("m", {"a0": 1e8, "gbw": 3e7, "fp2": 1.5e7, "vlim": 1.6, "k3": -1249})
    assert card == ".model m estra_opamp a0=1e+08 gbw=30000000 fp2=15000000 vlim=1.6 k3=-1249"
    with pytest.raises(ModelError, match="k3"):
        model.model_card("m", {"a0": 1e8, "gbw": 3e7, "fp2": 1.5e7, "vlim": 1.6})


def test_swap_opamps_on_the_top_level():
    text = (ROOT / "design" / "estra_lpf.spice").read_text()
    swapped = model.swap_opamps(text)
    assert swapped.count(" estra_opamp_va") == 2
    assert " estra_opamp\n" not in swapped
    with pytest.raises(ModelError, match="found 0"):
        model.swap_opamps(swapped)


def test_corner_header_from_the_limits(tmp_path):
    with pytest.raises(ModelError, match="missing"):
        model.corner_header(ROOT, "slow_cold", pdk_root=tmp_path)
    header, corner = model.corner_header(ROOT, "slow_cold", pdk_root=_fake_kit(tmp_path))
    assert corner["vdd"] == 1.62
    assert "parameters_fet_ss.spice" in header
    assert "res_high__cap_high__lin.spice" in header
    assert ".temp -40\n" in header and ".param vdd=1.62\n" in header
    with pytest.raises(ModelError, match="no corner"):
        model.corner_header(ROOT, "slow_hot", pdk_root=tmp_path)


def _fake_kit(root):
    library = root / "sky130A" / "libs.tech" / "combined"
    names = ["continuous/parameters_fet_ss.spice", "continuous/parameters_res_high.spice",
             "continuous/parameters_cap_high.spice", "corners/ss.spice",
             "corners/ss/specialized_cells.spice", "rescap/res_high__cap_high.spice",
             "rescap/res_high__cap_high__lin.spice"]
    names += [f"continuous/models_{kind}.spice"
              for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    for name in names:
        (library / name).parent.mkdir(parents=True, exist_ok=True)
        (library / name).write_text("* empty\n")
    return root


def test_verilog_a_model_known_answer(tmp_path, needs_ngspice):
    if shutil.which("openvaf") is None:
        pytest.fail("openvaf is not on the PATH, so the model cannot be compiled")
    osdi = tmp_path / "estra_opamp.osdi"
    subprocess.run(["openvaf", str(ROOT / "model" / "estra_opamp.va"), "-o", str(osdi)], check=True)
    ngspice.prepare_folder(tmp_path)
    with open(tmp_path / ".spiceinit", "a") as init:
        init.write(f"osdi {osdi}\n")
    deck = tmp_path / "model_block.sp"
    shutil.copy(CASES / "model_block.spice", deck)
    ngspice.run_batch(deck, tmp_path, outputs=["model_ac.txt", "model_dc.txt"])

    table = ngspice.read_table(tmp_path / "model_ac.txt", ["frequency", "re", "im"])
    found = model.open_loop(table["frequency"], table["re"] + 1j * table["im"])
    print(f"a0 {found['a0']:.5g}, gbw {found['gbw'] / 1e6:.4f} MHz, fp2 {found['fp2']:.3g} Hz")
    assert found["a0"] == pytest.approx(1e5, rel=1e-3)
    assert found["gbw"] == pytest.approx(20e6, rel=1e-3)
    assert found["fp2"] > 1e10

    table = ngspice.read_table(tmp_path / "model_dc.txt", ["vin", "vod", "vcmout"])
    limit = model.output_limit(table["vin"], table["vod"])
    print(f"limit {limit:.4f} V")
    assert limit == pytest.approx(1.0, rel=0.02)
    assert np.allclose(table["vcmout"], 0.9, atol=1e-9)
