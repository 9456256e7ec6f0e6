"""Op-amp model parameters."""

import math
import os
import re
import tomllib
from pathlib import Path

import numpy as np

REFERENCE_HZ = 1.0e6
NO_POLE_HZ = 1e12
PLATEAU_DB = 0.1
MIN_EXCESS_DEG = 0.01
OPAMP_INSTANCE = re.compile(r"^(xota\d+\s.*\s)estra_opamp\s*$", re.MULTILINE)


class ModelError(ValueError):
    pass


def _vectors(*arrays):
    arrays = [np.asarray(array) for array in arrays]
    length = len(arrays[0])
    if length < 2 or any(array.shape != (length,) for array in arrays):
        raise ModelError("inputs must be equal-length vectors of two or more points")
    if not all(np.all(np.isfinite(array)) for array in arrays):
        raise ModelError("inputs hold NaN or infinite values")
    return arrays


def open_loop(frequency, gain):
    """A0, gain-bandwidth, second pole and unity-gain frequency of a complex open-loop gain."""
    frequency, gain = _vectors(np.asarray(frequency, dtype=float), np.asarray(gain, dtype=complex))
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise ModelError("frequencies must be positive and rising")
    magnitude = np.abs(gain)
    if np.any(magnitude == 0):
        raise ModelError("open-loop gain is zero at some frequency")

    # check the sweep starts on the DC plateau with the right sign
    gain_db = 20 * np.log10(magnitude)
    if abs(gain_db[1] - gain_db[0]) > PLATEAU_DB:
        raise ModelError(f"sweep starts above the dominant pole ({gain_db[0]:.2f} dB, then {gain_db[1]:.2f} dB)")
    if gain[0].real <= 0:
        raise ModelError("open-loop gain is inverting at DC, so the inputs are swapped")
    a0 = magnitude[0]

    # read magnitude and phase at the reference on a log axis
    if not frequency[0] < REFERENCE_HZ < frequency[-1]:
        raise ModelError(f"sweep does not span {REFERENCE_HZ:g} Hz")
    phase = np.unwrap(np.angle(gain))
    axis = np.log10(frequency)
    at = math.log10(REFERENCE_HZ)
    magnitude_ref = 10 ** (np.interp(at, axis, gain_db) / 20)
    phase_ref = math.degrees(np.interp(at, axis, phase))

    # fit the second pole to the phase beyond the dominant pole's own lag
    pole1 = magnitude_ref * REFERENCE_HZ / a0
    excess = -phase_ref - math.degrees(math.atan(REFERENCE_HZ / pole1))
    pole2 = REFERENCE_HZ / math.tan(math.radians(excess)) if excess > MIN_EXCESS_DEG else NO_POLE_HZ
    gbw = magnitude_ref * math.hypot(REFERENCE_HZ, pole1) * math.hypot(1, REFERENCE_HZ / pole2)

    # find the first unity crossing
    below = np.nonzero(magnitude < 1)[0]
    if len(below) == 0:
        raise ModelError(f"open-loop gain never falls to unity up to {frequency[-1]:.4g} Hz")
    index = below[0]
    x0, x1 = axis[index - 1], axis[index]
    y0, y1 = gain_db[index - 1], gain_db[index]
    unity = 10 ** (x0 - y0 * (x1 - x0) / (y1 - y0))

    return {"a0": a0, "gbw": gbw, "fp2": pole2, "unity": unity,
            "phase_ref_deg": phase_ref, "gain_ref": magnitude_ref}


def ramp_sweep(time, vin, vod, stop, step):
    """A slow transient ramp of the input from zero, resampled onto a rising grid of inputs."""
    time, vin, vod = (np.asarray(v, dtype=float) for v in (time, vin, vod))
    if not (len(time) == len(vin) == len(vod)) or len(time) < 2:
        raise ModelError("ramp columns differ in length or hold under two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(vin)) and np.all(np.isfinite(vod))):
        raise ModelError("ramp holds NaN")
    if np.any(np.diff(time) < 0):
        raise ModelError("ramp time is not monotonic")
    # breakpoints repeat a time point; the input itself must rise from zero to the stop
    keep = np.concatenate(([True], np.diff(time) > 0))
    vin, vod = vin[keep], vod[keep]
    if abs(vin[0]) > 1e-9 or np.any(np.diff(vin) <= 0):
        raise ModelError("ramp must start at zero and rise")
    if vin[-1] < stop - 1e-9:
        raise ModelError(f"ramp ends at {vin[-1]:g} V, short of {stop:g} V")
    grid = np.arange(0, stop + step / 2, step)
    return grid, np.interp(grid, vin, vod)


def output_limit(vin, vod):
    """Output where the closed-loop gain of a sweep of the input from zero has fallen to half."""
    vin, vod = _vectors(np.asarray(vin, dtype=float), np.asarray(vod, dtype=float))
    if np.any(np.diff(vin) <= 0) or abs(vin[0]) > 1e-9:
        raise ModelError("input sweep must start at zero and rise")
    slope = np.abs(np.diff(vod) / np.diff(vin))
    level = slope[0] / 2
    if level <= 0:
        raise ModelError("input sweep has no gain at zero")
    below = np.nonzero(slope < level)[0]
    if len(below) == 0:
        raise ModelError(f"output never limits up to {vin[-1]:g} V in")
    index = below[0]
    if index == 0:
        raise ModelError("gain falls in the first step of the sweep")

    # interpolate between the midpoints of the two steps around the drop
    middle = np.abs(vod[:-1] + vod[1:]) / 2
    s0, s1 = slope[index - 1], slope[index]
    share = (s0 - level) / (s0 - s1)
    return float(middle[index - 1] + share * (middle[index] - middle[index - 1]))


def relative_third(tones):
    """Third harmonic over the fundamental, with the fundamental's phase taken out."""
    first, third = complex(tones[1]), complex(tones[3])
    if abs(first) == 0:
        raise ModelError("no fundamental")
    return third / first ** 3 * abs(first) ** 2


def cubic_coefficient(target, without, trial, k3_trial):
    """k3 that moves the model's third harmonic from `without` to `target`, given a trial run."""
    target, without, trial = relative_third(target), relative_third(without), relative_third(trial)
    step = trial - without
    if abs(step) < 1e-3 * abs(target - without) or abs(step) == 0:
        raise ModelError("the trial k3 barely moves the model's third harmonic")
    return k3_trial * ((target - without) * step.conjugate()).real / abs(step) ** 2


def model_card(name, parameters):
    keys = ("a0", "gbw", "fp2", "vlim", "k3")
    missing = [key for key in keys if key not in parameters]
    if missing:
        raise ModelError(f"model parameters missing: {', '.join(missing)}")
    values = " ".join(f"{key}={parameters[key]:.8g}" for key in keys)
    return f".model {name} estra_opamp {values}"


def swap_opamps(text, view="estra_opamp_va", count=2):
    """The top level's text with each op-amp instance moved onto another view."""
    text, found = OPAMP_INSTANCE.subn(rf"\g<1>{view}", text)
    if found != count:
        raise ModelError(f"found {found} estra_opamp instances, expected {count}")
    return text


def corner_header(root, name, pdk_root=None):
    """Kit header for one of the locked corners, for runs outside signoff."""
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise ModelError("PDK_ROOT is not set")
    limits = tomllib.loads((Path(root) / "signoff" / "estra.limits.toml").read_text())
    corners = {corner["name"]: corner for corner in limits.get("corner", [])}
    if name not in corners:
        raise ModelError(f"no corner {name} (has {', '.join(corners)})")
    corner = corners[name]
    process = corner["process"]
    res = corner.get("res", "nom")
    cap = corner.get("cap", "nom")
    rescap = f"res_{'typical' if res == 'nom' else res}__cap_{'typical' if cap == 'nom' else cap}"

    library = Path(pdk_root) / "sky130A" / "libs.tech" / "combined"
    files = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{res}.spice",
             f"continuous/parameters_cap_{cap}.spice"]
    files += [f"continuous/models_{kind}.spice"
              for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    files += [f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
              f"rescap/{rescap}.spice", f"rescap/{rescap}__lin.spice"]
    for file in files:
        if not (library / file).is_file():
            raise ModelError(f"{library / file} missing")

    lines = [f"* {name}"]
    lines += [f".param {parameter}=0" for parameter in ("MC_MM_SWITCH", "MC_PR_SWITCH")]
    lines += [f".param {parameter}=1"
              for parameter in ("corner_factor", "process_mc_factor", "mismatch_factor")]
    lines += [f".include {library / file}" for file in files]
    lines += [".option seed=1", f".temp {corner['temp']:g}", f".param vdd={corner['vdd']:g}"]
    return "\n".join(lines) + "\n", corner


def cell_netlist(root, cells, extracted="build/extracted"):
    """The named cells from the sign-off configuration in one netlist, drawn cells as extracted."""
    config = tomllib.loads((Path(root) / "signoff" / "estra.toml").read_text())
    entries = {cell["name"]: cell for cell in config.get("cell", [])}
    text = []
    for cell in cells:
        if cell not in entries:
            raise ModelError(f"no cell {cell} in the sign-off configuration")

        # a drawn cell is simulated as extracted, never from its schematic
        if "layout" in entries[cell]:
            path = Path(root) / extracted / f"{cell}.spice"
            if not path.is_file():
                raise ModelError(f"{path} missing, run make extracted first")
            text.append(path.read_text())
            continue
        files = entries[cell]["schematic"]
        files = files if isinstance(files, list) else [files]
        text += [(Path(root) / file).read_text() for file in files]
    return "\n".join(text)
