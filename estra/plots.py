"""Datasheet curves."""

import argparse
import csv
import math
import sys
from pathlib import Path

import numpy as np

from estra import loopgain, ngspice, spectrum, trim
from estra.netlist import Probe
from estra.ngspice import log

WIDTH_IN, HEIGHT_IN, DPI = 8.0, 5.0, 100
CORNERS = ["tt", "slow_cold", "fast_hot"]
COLOURS = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
TONE_HZ = 100e3
TONE_PERIODS = 5
SPECTRUM_ORDERS = 12
NOISE_BAND = (1e3, 2e6)

# Each plotted loop is one row of the stability bench's table, probed the same way: the
# differential loop is broken outside the op-amp at its outputs (probe measured on its
# driver side, drives +1 and -1), the common-mode loop at the gates of cmfb (measured on
# its load side, one drive).
LOOPS = {"diff": ("driver", [1, -1]), "cmfb": ("load", [1])}
OPAMPS = ["ota1", "ota2"]


class PlotError(ValueError):
    pass


# Readers

def _table(path, columns):
    try:
        return ngspice.read_table(path, columns)
    except ngspice.OutputError as error:
        raise PlotError(str(error)) from None


def read_response(path):
    """Frequency and complex response of an AC table with columns frequency, re and im."""
    table = _table(path, ["frequency", "re", "im"])
    try:
        frequency, response = trim.checked_sweep(table["frequency"], table["re"] + 1j * table["im"],
                                                 "response")
    except trim.TrimError as error:
        raise PlotError(f"{path}: {error}") from None
    if np.any(response == 0):
        raise PlotError(f"{path}: response is zero at some frequency")
    return frequency, response


def read_trim_sweep(path, corners=CORNERS, codes=trim.CODES):
    """-3 dB frequency in Hz of every code at every corner, from make trim-sweep's table."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: trim sweep missing, run make trim-sweep first")
    with open(path, newline="") as file:
        rows = list(csv.reader(file))
    if not rows or rows[0] != ["corner", "code", "f3db_mhz"]:
        raise PlotError(f"{path}: header must be corner,code,f3db_mhz")

    found = {}
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != 3:
            raise PlotError(f"{path}:{number}: {len(row)} fields, expected 3")
        try:
            code, value = int(row[1]), float(row[2])
        except ValueError:
            raise PlotError(f"{path}:{number}: unreadable line {','.join(row)}") from None
        if not (math.isfinite(value) and value > 0):
            raise PlotError(f"{path}:{number}: bad frequency {row[2]}")
        if (row[0], code) in found:
            raise PlotError(f"{path}:{number}: {row[0]} code {code} appears twice")
        found[(row[0], code)] = value * 1e6

    sweep = {}
    for corner in corners:
        missing = [code for code in range(codes) if (corner, code) not in found]
        if missing:
            raise PlotError(f"{path}: {corner} lacks codes {', '.join(map(str, missing))}")
        sweep[corner] = np.array([found[(corner, code)] for code in range(codes)])
    return sweep


def read_spectrum(path, tone=TONE_HZ, periods=TONE_PERIODS, orders=SPECTRUM_ORDERS):
    """Frequency and level in dBc of every bin up to a harmonic order, over whole periods."""
    table = _table(path, ["time", "vout"])
    try:
        _, samples = spectrum.last_periods(table["time"], table["vout"], tone, periods)
    except spectrum.SpectrumError as error:
        raise PlotError(f"{path}: {error}") from None
    lines = np.abs(np.fft.rfft(samples - np.mean(samples))) * 2 / len(samples)
    fundamental = lines[periods]
    if fundamental == 0:
        raise PlotError(f"{path}: no tone at {tone:g} Hz")
    count = min(orders * periods + 1, len(lines))
    frequency = np.arange(count) * tone / periods
    level = 20 * np.log10(np.maximum(lines[:count], 1e-300) / fundamental)
    return frequency[1:], level[1:]


def read_noise(path, band=NOISE_BAND):
    """Frequency, output noise density in V/rtHz, and its integral over the sweep in Vrms."""
    table = _table(path, ["frequency", "onoise_spectrum"])
    frequency, density = table["frequency"], table["onoise_spectrum"]
    if np.any(np.diff(frequency) <= 0) or np.any(density < 0):
        raise PlotError(f"{path}: frequencies must rise and densities be positive")

    # a decade sweep stops one step short of its stop frequency, so the top end gets 5 %
    if abs(frequency[0] / band[0] - 1) > 1e-6 or not band[1] * 0.95 <= frequency[-1] <= band[1] * 1.000001:
        raise PlotError(f"{path}: sweep from {frequency[0]:g} to {frequency[-1]:g} Hz is not the "
                        f"{band[0]:g} to {band[1]:g} Hz band")
    return frequency, density, math.sqrt(np.trapezoid(density ** 2, frequency))


def plotted_loop(name, opamp):
    """A loop object shaped like the stability bench's, for estra.loopgain.return_ratio."""
    if name not in LOOPS:
        raise PlotError(f"no plotted loop {name}")
    side, signs = LOOPS[name]
    probes = []
    for index in range(len(signs)):
        measured = "a" if side == "driver" else "b"
        probes.append(Probe(f"{name}_{opamp}{index}", "xlpf", "a", "b", measured))
    return loopgain.Loop(f"{name}_{opamp}", probes, signs)


def read_loop(folder, name, opamp):
    """Frequency and return ratio of one loop from its two injection runs in a run folder."""
    loop = plotted_loop(name, opamp)
    voltage = _table(Path(folder) / f"loop_{loop.name}_v.txt", ["frequency"])
    current = _table(Path(folder) / f"loop_{loop.name}_i.txt", ["frequency"])
    columns = [f"{label}{side}_{part}" for label in ("vm", "ib")
               for side in range(len(loop.signs)) for part in ("re", "im")]
    for table, what in ((voltage, "voltage"), (current, "current")):
        missing = [column for column in columns if column not in table]
        if missing:
            raise PlotError(f"loop {loop.name}: {what} run lacks {', '.join(missing)}")
    try:
        frequency, ratio = loopgain.return_ratio(loop, voltage, current)
        margin = loopgain.margins(frequency, ratio)
    except loopgain.LoopError as error:
        raise PlotError(f"loop {loop.name}: {error}") from None
    return frequency, ratio, margin


def loop_phase(frequency, ratio, margin):
    """Unwrapped phase in deg, shifted by whole turns to read as the margin does at crossover."""
    phase = np.degrees(np.unwrap(np.angle(ratio)))
    if margin.crosses:
        at = np.interp(math.log10(margin.unity_hz), np.log10(frequency), phase)
        phase = phase - 360 * math.ceil(at / 360)
    return phase


def butterworth(frequency, corner=trim.TARGET_HZ):
    return 1 / np.sqrt(1 + (np.asarray(frequency) / corner) ** 4)


def decibels(response):
    return 20 * np.log10(np.abs(response))


# Figures

def _figure(rows=1):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    figure, axes = pyplot.subplots(rows, 1, figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI, sharex=True,
                                   squeeze=False)
    return figure, [row[0] for row in axes]


def _save(figure, path):
    from matplotlib import pyplot
    for axes in figure.axes:
        axes.grid(True, which="both", linewidth=0.4, alpha=0.5)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    pyplot.close(figure)
    log(f"plots: wrote {path} ({Path(path).stat().st_size // 1024} kB)")


def response_figure(responses, path):
    figure, (axes,) = _figure()
    for corner, (frequency, response) in responses.items():
        axes.semilogx(frequency, decibels(response), color=COLOURS.get(corner), label=f"{corner}, trimmed")
    frequency = next(iter(responses.values()))[0]
    axes.semilogx(frequency, decibels(butterworth(frequency)), "k--", linewidth=1,
                  label="ideal Butterworth, 1.00 MHz")
    axes.set_ylim(-60, 5)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("differential gain (dB)")
    axes.set_title("Magnitude response after trim at 27 C (extracted op-amps)")
    axes.legend(loc="lower left")
    _save(figure, path)


def trim_figure(sweep, path):
    figure, (axes,) = _figure()
    for corner, values in sweep.items():
        axes.plot(range(len(values)), values / 1e6, "o-", color=COLOURS.get(corner), label=corner)
    axes.axhspan(0.97, 1.03, color="grey", alpha=0.2, label="1.00 MHz +-3 %")
    axes.set_xticks(range(trim.CODES))
    axes.set_xlabel("trim code (both integrators)")
    axes.set_ylabel("-3 dB frequency (MHz)")
    axes.set_title("-3 dB frequency against trim code (model, parameters from the extracted op-amp)")
    axes.legend(loc="upper right")
    _save(figure, path)


def spectrum_figure(frequency, level, path):
    figure, (axes,) = _figure()
    axes.vlines(frequency / 1e3, -200, level, color="tab:blue", linewidth=2)
    axes.plot(frequency / 1e3, level, "o", color="tab:blue", markersize=3)
    hd3 = level[np.argmin(np.abs(frequency - 3 * TONE_HZ))]
    axes.annotate(f"HD3 {hd3:.1f} dBc", (3 * TONE_HZ / 1e3, hd3), textcoords="offset points",
                  xytext=(10, 10))
    axes.set_ylim(max(-180, float(np.min(level)) - 10), 10)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("level (dBc)")
    axes.set_title("Output spectrum, 100 kHz at 1.2 Vpp differential, tt (extracted op-amps)")
    _save(figure, path)


def noise_figure(frequency, density, total, path):
    figure, (axes,) = _figure()
    axes.loglog(frequency, density * 1e9, color="tab:blue",
                label=f"{total * 1e6:.1f} uVrms from 1 kHz to 2 MHz")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("output noise (nV/rtHz)")
    axes.set_title("Differential output noise density after trim, tt (extracted op-amps)")
    axes.legend(loc="lower left")
    _save(figure, path)


def loop_figure(loops, path):
    figure, (magnitude, phase) = _figure(rows=2)
    for label, (frequency, ratio, margin) in loops.items():
        text = f"{label}, {margin.phase_margin:.1f} deg" if margin.crosses else f"{label}, no crossing"
        line, = magnitude.semilogx(frequency, decibels(ratio), label=text)
        phase.semilogx(frequency, loop_phase(frequency, ratio, margin), color=line.get_color())
    magnitude.axhline(0, color="k", linewidth=0.8)
    phase.axhline(-180, color="k", linewidth=0.8)
    magnitude.set_ylabel("loop gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    magnitude.set_title("Return ratio of the differential and common-mode loops, tt (extracted op-amp)")
    magnitude.legend(loc="lower left", fontsize="small")
    _save(figure, path)


def cascade_figure(cascade, biquad, path):
    figure, (axes,) = _figure()
    axes.semilogx(cascade[0], decibels(cascade[1]), color="tab:red", label="fourth-order cascade")
    axes.semilogx(biquad[0], decibels(biquad[1]), color="tab:blue", label="biquad")
    axes.set_ylim(-80, 5)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("differential gain (dB)")
    axes.set_title("Cascade and biquad after trim at 27 C, tt (extracted op-amps)")
    axes.legend(loc="lower left")
    _save(figure, path)


# Datasheet set

def bench_folder(runs, bench, corner="tt"):
    return Path(runs) / bench / "spec" / bench / corner


def draw_all(runs, sweep_path, out):
    """Every curve that its runs allow, and the list of those that failed."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    steps = {
        "response": lambda: response_figure(
            {corner: read_response(bench_folder(runs, "trim", corner) / "ac_trimmed_27c.txt")
             for corner in CORNERS}, out / "plot_response.png"),
        "trim codes": lambda: trim_figure(read_trim_sweep(sweep_path), out / "plot_trim_codes.png"),
        "spectrum": lambda: spectrum_figure(*read_spectrum(bench_folder(runs, "hd3") / "hd3.dat"),
                                            out / "plot_hd3_spectrum.png"),
        "noise": lambda: noise_figure(*read_noise(bench_folder(runs, "noise") / "noise_output.txt"),
                                      out / "plot_noise.png"),
        "loops": lambda: loop_figure(
            {f"{name} {opamp}": read_loop(bench_folder(runs, "stability"), name, opamp)
             for name in LOOPS for opamp in OPAMPS}, out / "plot_loop_gain.png"),
        "cascade": lambda: cascade_figure(
            read_response(bench_folder(runs, "cascade_ac") / "cascade_response.txt"),
            read_response(bench_folder(runs, "trim") / "ac_trimmed_27c.txt"), out / "plot_cascade.png"),
    }
    failed = []
    for name, step in steps.items():
        log(f"plots: {name}")
        try:
            step()
        except PlotError as error:
            log(f"plots: {name} FAILED: {error}")
            failed.append(name)
    return failed


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet curves from the plot runs")
    parser.add_argument("--runs", default="build/plots", help="folder holding one signoff sim run per bench")
    parser.add_argument("--trim-sweep", default="build/model/trim_sweep.csv", help="make trim-sweep's table")
    parser.add_argument("--out", default="doc", help="folder for the PNGs")
    args = parser.parse_args(argv)
    failed = draw_all(args.runs, args.trim_sweep, args.out)
    if failed:
        log(f"plots: {len(failed)} curve(s) not drawn: {', '.join(failed)}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
