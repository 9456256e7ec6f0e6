"""Fourth-order cascade measurements."""

import math

import numpy as np

from estra import ngspice, trim
from estra.ngspice import log

PARAMS = ".param trim=6 vamp=0 ftone=100k"
SWEEP = "dec 100 10k 10meg"
Q_A = 1 / (2 * math.cos(math.pi / 8))
Q_B = 1 / (2 * math.cos(3 * math.pi / 8))
NODE_BAND = (10e3, 2e6)

# every op-amp output, by section and op-amp, with its node in the bench
NODES = {
    "a_ota1p": "xlpf4.xa.v1p",
    "a_ota1n": "xlpf4.xa.v1n",
    "a_ota2p": "xlpf4.midp",
    "a_ota2n": "xlpf4.midn",
    "b_ota1p": "xlpf4.xb.v1p",
    "b_ota1n": "xlpf4.xb.v1n",
    "b_ota2p": "outp",
    "b_ota2n": "outn",
}
OUTPUTS = ("b_ota2p", "b_ota2n")


# a trim error, so that bench.run reports it and exits non-zero
class CascadeError(trim.TrimError):
    pass


# measurements on a swept response

def complex_column(table, name):
    return table[f"{name}_re"] + 1j * table[f"{name}_im"]


def gain_db(response):
    magnitude = np.abs(np.asarray(response))
    if magnitude.size == 0 or np.any(~np.isfinite(magnitude)) or np.any(magnitude <= 0):
        raise CascadeError("response is empty, zero or not finite")
    return 20 * np.log10(magnitude)


def gain_at(frequency, response, at):
    """Gain in dB at a frequency inside the sweep, interpolated on a log axis."""
    frequency, response = trim.checked_sweep(frequency, np.asarray(response), "response")
    if not frequency[0] <= at <= frequency[-1]:
        raise CascadeError(f"{at:g} Hz lies outside the sweep {frequency[0]:g} to {frequency[-1]:g} Hz")
    return float(np.interp(math.log10(at), np.log10(frequency), gain_db(response)))


def attenuation_db(frequency, response, at):
    """How far the gain at a frequency lies below the gain at the first point."""
    frequency, response = trim.checked_sweep(frequency, np.asarray(response), "response")
    return float(gain_db(response)[0] - gain_at(frequency, response, at))


def peaking_db(frequency, response):
    """Largest gain of the sweep above its first point."""
    frequency, response = trim.checked_sweep(frequency, np.asarray(response), "response")
    gain = gain_db(response)
    return float(np.max(gain) - gain[0])


def section_quality(frequency, output, reference):
    """Q and natural frequency of one section, from its output over its input."""
    output = np.asarray(output, dtype=complex)
    reference = np.asarray(reference, dtype=complex)
    if output.shape != reference.shape:
        raise CascadeError("section output and reference differ in length")
    if np.any(np.abs(reference) == 0):
        raise CascadeError("section reference is zero at some frequency")
    ratio = output / reference
    return trim.quality_factor(frequency, ratio.real, ratio.imag)


def largest_gain(frequency, nodes, reference, band=NODE_BAND):
    """Node, gain and frequency of the largest node amplitude over the reference within the band."""
    frequency = np.asarray(frequency, dtype=float)
    reference = np.abs(np.asarray(reference, dtype=complex))
    if not nodes:
        raise CascadeError("no nodes given")
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if np.count_nonzero(inside) < 2:
        raise CascadeError(f"sweep holds fewer than two points in {band[0]:g} to {band[1]:g} Hz")
    if reference.shape != frequency.shape or np.any(reference[inside] <= 0):
        raise CascadeError("reference is missing, of the wrong length or zero")
    worst = None
    for name, values in nodes.items():
        magnitude = np.abs(np.asarray(values, dtype=complex))
        if magnitude.shape != frequency.shape or not np.all(np.isfinite(magnitude)):
            raise CascadeError(f"node {name}: wrong length or not finite")
        gain = magnitude[inside] / reference[inside]
        index = int(np.argmax(gain))
        if worst is None or gain[index] > worst[1]:
            worst = (name, float(gain[index]), float(frequency[inside][index]))
    return worst


# simulation steps

def response_at(session, name, code, temperature, nodes=False, extra_outputs=()):
    """AC sweep of the cascade at a code and temperature, as a table.

    With nodes, the table also holds section A's output and every op-amp output, each against
    the source's one-side amplitude.
    """
    output = f"{name}.txt"
    (session.folder / output).unlink(missing_ok=True)
    vectors = ["re", "im"]
    lines = [
        f"alterparam trim={code}",
        "reset",
        f"option temp={temperature}",
        f"ac {SWEEP}",
        "let re = real(v(outp,outn))",
        "let im = imag(v(outp,outn))",
        "let tsense = real(v(tsense))",
    ]
    if nodes:
        lines += ["let mid_re = real(v(xlpf4.midp,xlpf4.midn))",
                  "let mid_im = imag(v(xlpf4.midp,xlpf4.midn))",
                  "let side = mag(v(srcp,srcn))/2"]
        vectors += ["mid_re", "mid_im", "side"]
        for label, node in NODES.items():
            lines.append(f"let {label} = mag(v({node}))")
            vectors.append(label)
    lines += ngspice.wrdata_lines(output, vectors + ["tsense"])
    for path, columns in extra_outputs:
        lines += ngspice.wrdata_lines(path, columns)
    lines.append("destroy all")
    session.run(lines, outputs=[output] + [path for path, _ in extra_outputs])

    table = ngspice.read_table(session.folder / output, ["frequency", "tsense"] + vectors)
    ngspice.check_temperature(table, temperature, name)
    return table


def corner_at(session, name, code, temperature, nodes=False, extra_outputs=()):
    """The table of an AC sweep and the cascade's -3 dB frequency."""
    table = response_at(session, name, code, temperature, nodes, extra_outputs)
    response = table["re"] + 1j * table["im"]
    corner = trim.corner_frequency(table["frequency"], gain_db(response))
    log(f"{name}: code {code}, corner {corner / 1e6:.4f} MHz")
    return table, corner


def trim_procedure(session):
    """The trim procedure on the whole cascade: one code for every bank."""
    return trim.procedure(lambda name, code, temperature: corner_at(session, name, code, temperature)[1],
                          "every bank")
