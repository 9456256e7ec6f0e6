"""Loop break, Tian probe and margins."""

import math

import numpy as np

from estra.netlist import Netlist, NetlistError, Probe  # noqa: F401 (re-exported for the benches)

OUTSIDE = "outside"


class LoopError(ValueError):
    pass


class Loop:
    """Probes broken together and the sign that each one is driven with."""

    def __init__(self, name, probes, signs):
        if len(probes) != len(signs) or not probes:
            raise LoopError(f"loop {name}: probes and signs differ in number")
        self.name = name
        self.probes = probes
        self.signs = signs


def single_loop(netlist, name, path, net, loads, top="estra_lpf"):
    probe = netlist.break_net(path, net, loads, name, top)
    return Loop(name, [probe], [1])


def pair_loop(netlist, name, path, nets, loads, mode, top="estra_lpf"):
    """Differential (mode dm) or common-mode (cm) loop through two nets broken together."""
    if mode not in ("dm", "cm") or len(nets) != 2:
        raise LoopError(f"loop {name}: a pair loop needs two nets and mode dm or cm")
    probes = []
    for side, net in enumerate(nets):
        tag = f"{name}{side}"
        if loads == OUTSIDE:
            probes.append(netlist.break_port(path, net, tag, top))
        else:
            probes.append(netlist.break_net(path, net, loads[side], tag, top))
    return Loop(name, probes, [1, -1] if mode == "dm" else [1, 1])


# Simulation steps

def control_lines(loop, sweep, folder_prefix):
    """ngspice control lines for the voltage and current injection runs of a loop."""
    lines = []
    for run, source in (("v", "vsource"), ("i", "isource")):
        for probe, sign in zip(loop.probes, loop.signs):
            lines.append(f"alter @{getattr(probe, source)}[acmag]={sign}")
        lines.append(f"ac {sweep}")
        vectors = []
        for side, probe in enumerate(loop.probes):
            for label, expression in (("vm", f"v({probe.node(probe.measured)})"),
                                      ("ib", f"-i({probe.vsource})")):
                lines.append(f"let {label}{side}_re = real({expression})")
                lines.append(f"let {label}{side}_im = imag({expression})")
                vectors += [f"{label}{side}_re", f"{label}{side}_im"]
        lines += ["set wr_singlescale", "set wr_vecnames",
                  f"wrdata {folder_prefix}_{run}.txt {' '.join(vectors)}"]
        for probe in loop.probes:
            lines.append(f"alter @{getattr(probe, source)}[acmag]=0")
        lines.append("destroy all")
    return lines


def _column(table, label, side):
    return table[f"{label}{side}_re"] + 1j * table[f"{label}{side}_im"]


def return_ratio(loop, voltage_run, current_run):
    """Tian's return ratio from the voltage and current injection runs."""
    signs = loop.signs
    frequency = voltage_run["frequency"]
    if len(frequency) != len(current_run["frequency"]) or \
            not np.allclose(frequency, current_run["frequency"], rtol=1e-9):
        raise LoopError("voltage and current runs have different frequency points")

    # the series source holds the load side exactly its drive above the driver side
    driver, load = 0, 0
    for side, (probe, sign) in enumerate(zip(loop.probes, signs)):
        measured = _column(voltage_run, "vm", side)
        if probe.measured == probe.load:
            driver, load = driver + sign * (measured - sign), load + sign * measured
        else:
            driver, load = driver + sign * measured, load + sign * (measured + sign)
    into_load = sum(sign * _column(current_run, "ib", side) for side, sign in enumerate(signs))
    into_driver = sum(sign * (sign - _column(current_run, "ib", side)) for side, sign in enumerate(signs))

    with np.errstate(divide="ignore", invalid="ignore"):
        # (Tv Ti - 1) / (Tv + Ti + 2) with Tv = -Va/Vb and Ti = Ia/Ib, cleared of fractions
        # so that an ideal driver (Ib = 0) gives T = Tv instead of a division by zero
        ratio = -(driver * into_driver + load * into_load) / \
            (2 * load * into_load - driver * into_load + into_driver * load)
    if not np.all(np.isfinite(ratio)):
        raise LoopError("return ratio is NaN or infinite at some frequency (probe not in a loop?)")
    return frequency, ratio


# Margins

class Margin:
    def __init__(self, gain_db, unity_hz, phase_margin, inverted=False):
        self.gain_db = gain_db
        self.unity_hz = unity_hz
        self.phase_margin = phase_margin
        self.inverted = inverted

    @property
    def crosses(self):
        return self.phase_margin is not None

    def __repr__(self):
        return f"Margin(gain_db={self.gain_db:.2f}, unity_hz={self.unity_hz}, phase_margin={self.phase_margin})"


def margins(frequency, ratio):
    """Low-frequency gain, unity-gain frequency and phase margin of a return ratio."""
    frequency = np.asarray(frequency, dtype=float)
    ratio = np.asarray(ratio, dtype=complex)
    if frequency.shape != ratio.shape or len(frequency) < 2:
        raise LoopError("frequency and return ratio must be equal-length vectors")
    if not (np.all(np.isfinite(ratio)) and np.all(np.isfinite(frequency))):
        raise LoopError("return ratio holds NaN")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise LoopError("frequencies must be positive and rising")

    magnitude_db = 20 * np.log10(np.maximum(np.abs(ratio), 1e-300))
    gain_db = float(magnitude_db[0])
    phase = np.degrees(np.unwrap(np.angle(ratio)))

    # A return ratio near -180 deg at low frequency means the broken circuit is itself
    # unstable (another loop runs around the break), so the margin is read at crossover alone.
    inverted = bool(magnitude_db[0] > 0 and np.cos(np.radians(phase[0])) < 0)

    crossings = np.nonzero(np.diff(np.sign(magnitude_db)) != 0)[0]
    if len(crossings) == 0:
        return Margin(gain_db, None, None, inverted)

    worst_margin, worst_frequency = None, None
    for index in crossings:
        x0, x1 = math.log10(frequency[index]), math.log10(frequency[index + 1])
        y0, y1 = magnitude_db[index], magnitude_db[index + 1]
        share = -y0 / (y1 - y0)
        unity = 10 ** (x0 + share * (x1 - x0))
        angle = phase[index] + share * (phase[index + 1] - phase[index])

        # wrap into (-360, 0] so that a loop past -180 deg reads as a negative margin
        angle = (angle % 360.0) - 360.0 if angle % 360.0 else 0.0
        margin = 180 + angle
        if worst_margin is None or margin < worst_margin:
            worst_margin, worst_frequency = float(margin), unity
    return Margin(gain_db, worst_frequency, worst_margin, inverted)


def worst(results):
    """Lowest phase margin of a group, or None when any loop has none or the group is empty."""
    results = dict(results)
    if not results:
        return None
    if any(margin is None or not margin.crosses for margin in results.values()):
        return None
    name = min(results, key=lambda key: results[key].phase_margin)
    return name, results[name]
