"""ESTRA loop stability bench."""

import argparse
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, os.getcwd())

from estra import bench, loopgain, ngspice
from estra.loopgain import LoopError, NetlistError
from estra.ngspice import log

INSTANCES = ["xlpf.xota1", "xlpf.xota2"]

# One loop a line. "inside" is the instance path below the op-amp ("." for the op-amp itself)
# and its nets take the flat names that extraction gives (net shunt of xauxp is xauxp_shunt).
# Nets are comma-separated. "gates" breaks the net at its MOS gate loads (Netlist.gate_loads), so
# the same table breaks the schematic and the extracted netlist; "outside" breaks an op-amp port
# from the network around it.
LOOPS = """
# name    group  break   inside  nets        loads
diff      diff   dm      .       outp,outn   outside
cmfb      cm     single  .       cmfb        gates
auxp      aux    dm      .       gcn1,gcn2   gates
auxpcm    aux    cm      .       x1,x2       gates
auxn      aux    dm      .       gcp1,gcp2   gates
auxncm    aux    cm      .       y1,y2       gates
fvfp      aux    single  xauxp   shunt       gates
fregp     aux    single  xauxp   fcas        gates
nregp1    aux    single  xauxp   ncas1       gates
nregp2    aux    single  xauxp   ncas2       gates
pregp1    aux    single  xauxp   pcas1       gates
pregp2    aux    single  xauxp   pcas2       gates
fvfn      aux    single  xauxn   shunt       gates
fregn     aux    single  xauxn   fcas        gates
nregn1    aux    single  xauxn   ncas1       gates
nregn2    aux    single  xauxn   ncas2       gates
pregn1    aux    single  xauxn   pcas1       gates
pregn2    aux    single  xauxn   pcas2       gates
"""

SWEEP = "dec 20 1 10g"
GROUPS = {"diff": "pm_diff_deg", "cm": "pm_cm_deg", "aux": "pm_aux_deg"}

# codes of both banks
# Every loop is broken at the default code, and the differential and common-mode loops again at
# both end codes. With every loop broken at 0 and 15 at fast_hot, no auxiliary loop moved by more
# than 0.45 deg from code 6, against 1.7 to 8.8 deg for the other two groups.
CODES = [6, 0, 15]
MOVED = ["diff", "cm"]
DEFAULT_CODE = 6
TRIM_SOURCES = [f"vt{bank}_{bit}" for bank in (1, 2) for bit in range(4)]


GATES = "gates"


class Entry:
    def __init__(self, line):
        fields = line.split()
        if len(fields) != 6:
            raise LoopError(f"loop table line '{line}' has {len(fields)} fields, expected 6")
        self.name, self.group, self.mode, inside, nets, self.loads = fields
        if self.group not in GROUPS:
            raise LoopError(f"loop {self.name}: unknown group '{self.group}'")
        if self.mode not in ("single", "dm", "cm"):
            raise LoopError(f"loop {self.name}: unknown break '{self.mode}'")
        if self.loads not in (GATES, loopgain.OUTSIDE):
            raise LoopError(f"loop {self.name}: loads must be '{GATES}' or '{loopgain.OUTSIDE}'")
        prefix = "" if inside == "." else inside.replace(".", "_") + "_"
        self.nets = [prefix + net for net in nets.split(",")]


def read_table(text):
    lines = [line.strip() for line in text.splitlines()]
    return [Entry(line) for line in lines if line and not line.startswith("#")]


def loop_label(entry, instance):
    # below the top instance, so xlpf.xota1 gives ota1 and xlpf4.xa.xota1 gives a_ota1
    parts = [part.removeprefix("x") for part in instance.split(".")[1:]]
    return f"{entry.name}_{'_'.join(parts)}"


def build(netlist, entry, instance, top="estra_lpf"):
    """Insert the probes of one table entry into one op-amp instance."""
    label = loop_label(entry, instance)
    if entry.loads == loopgain.OUTSIDE:
        if entry.mode == "single":
            raise LoopError(f"loop {label}: an outside break takes a pair of ports")
        return loopgain.pair_loop(netlist, label, instance, entry.nets, loopgain.OUTSIDE, entry.mode, top)

    # break on the flat op-amp, as extraction leaves it
    cell = netlist.flatten(instance, top)
    loads = []
    for net in entry.nets:
        if net not in cell.nets():
            raise LoopError(f"loop {label}: net '{net}' not found in {instance}")
        gates = netlist.gate_loads(cell, net)
        if not gates:
            raise LoopError(f"loop {label}: no MOS gate with its drain and source elsewhere on net '{net}'")
        loads.append(gates)
    if entry.mode == "single":
        if len(entry.nets) != 1:
            raise LoopError(f"loop {label}: a single break takes one net")
        return loopgain.single_loop(netlist, label, instance, entry.nets[0], loads[0], top)
    if len(entry.nets) != 2:
        raise LoopError(f"loop {label}: a pair break takes two nets")
    return loopgain.pair_loop(netlist, label, instance, entry.nets, loads, entry.mode, top)


def schedule(entries, instances, codes, moved):
    """Group of every (loop, code) pair to break: every loop at the first code, the moved groups at the rest."""
    for group in moved:
        if group not in GROUPS:
            raise LoopError(f"unknown group '{group}' among the moved groups")
    plan = {}
    for instance in instances:
        for entry in entries:
            for index, code in enumerate(codes):
                if index == 0 or entry.group in moved:
                    plan[(loop_label(entry, instance), code)] = entry.group
    return plan


def lowest(plan, measured, group, code=None):
    """Worst (loop, code) pair of a group and its margin, or None if a planned pair lacks a margin."""
    keys = [key for key, key_group in plan.items()
            if key_group == group and (code is None or key[1] == code)]
    return loopgain.worst({key: measured.get(key) for key in keys})


def suffix(code):
    return "" if code in (None, DEFAULT_CODE) else f"_code{code}"


def read_code(text):
    """Codes of both banks from the printed DC values of the fixture's trim pin sources."""
    codes = []
    for bank in (1, 2):
        code = 0
        for bit in range(4):
            source = f"vt{bank}_{bit}"
            found = re.findall(rf"^\s*@{source}\[dc\]\s*=\s*(\S+)\s*$", text, re.MULTILINE | re.IGNORECASE)
            if len(found) != 1:
                raise LoopError(f"trim pin {source}: {len(found)} printed values, expected 1")
            try:
                level = float(found[0])
            except ValueError:
                raise LoopError(f"trim pin {source}: '{found[0]}' is not a number") from None
            if abs(level) < 1e-9:
                continue
            if not 1.0 < level < 2.5:
                raise LoopError(f"trim pin {source} at {level:g} V, neither low nor high")
            code += 1 << bit
        codes.append(code)
    return tuple(codes)


def code_lines(code, first):
    """Control lines that set both banks to a code and print the pins back."""
    lines = [] if first else [f"alterparam trim1={code}", f"alterparam trim2={code}", "reset"]
    return lines + [f"print {' '.join(f'@{source}[dc]' for source in TRIM_SOURCES)}"]


def main():
    parser = argparse.ArgumentParser(description="loop gain and margins of every op-amp loop")
    parser.add_argument("--loops", help="file holding a loop table in place of the built-in one")
    parser.add_argument("--top", default="estra_lpf",
                        help="top subcircuit, read from design/TOP.spice beside the biquad")
    parser.add_argument("--instances", default=",".join(INSTANCES),
                        help="comma-separated op-amp instance paths, from the fixture's instance")
    parser.add_argument("--fixture", help="bench fixture in place of benches/fixture.spice")
    parser.add_argument("--params", help="comma-separated name=value pairs for the fixture's .param line")
    parser.add_argument("--options", help="comma-separated ngspice options for the deck's .option line")
    parser.add_argument("--codes", help="comma-separated codes of both banks of the biquad's fixture, the "
                        "first with every loop and the rest with the moved groups (default "
                        f"{','.join(map(str, CODES))}, or the fixture's own code with --fixture or --params)")
    parser.add_argument("--moved", default=",".join(MOVED),
                        help="comma-separated groups broken again at every code after the first")
    args = parser.parse_args()
    instances = [name for name in args.instances.split(",") if name]
    moved = [name for name in args.moved.split(",") if name]

    # a fixture of its own sets its own code parameters
    if args.codes and (args.fixture or args.params):
        raise LoopError("--codes sets trim1 and trim2 of the biquad's fixture, "
                        "so it takes no --fixture or --params")
    if args.fixture or args.params:
        codes = [None]
    else:
        try:
            codes = [int(code) for code in (args.codes or ",".join(map(str, CODES))).split(",")]
        except ValueError:
            raise LoopError(f"--codes '{args.codes}' is not a list of integers") from None
        if len(set(codes)) != len(codes) or any(not 0 <= code <= 15 for code in codes):
            raise LoopError(f"codes {codes} must be distinct and within 0 to 15")

    setup = bench.Setup()
    log(f"stability: corner {setup.corner}, run folder {setup.folder}")
    entries = read_table(Path(args.loops).read_text() if args.loops else LOOPS)
    plan = schedule(entries, instances, codes, moved)

    # break every loop at once, since an idle probe is transparent
    designs = [setup.top]
    if args.top != "estra_lpf":
        designs.append(setup.root / "design" / f"{args.top}.spice")
    for path in designs:
        if not path.is_file():
            raise bench.BenchError(f"{path} missing")
    source = "\n".join([setup.netlist.read_text()] + [path.read_text() for path in designs])
    netlist = loopgain.Netlist(source, "cells and top level", setup.root)
    loops = []
    for instance in instances:
        for entry in entries:
            try:
                loop = build(netlist, entry, instance, args.top)
            except (LoopError, NetlistError) as error:
                log(f"stability: {error}")
                continue
            loop.group = entry.group
            loops.append(loop)
            log(f"stability: loop {loop.name} broken with {len(loop.probes)} probe(s) "
                f"on {sum(len(probe.loads) for probe in loop.probes)} load terminal(s)")

    netlist_path = setup.folder / "stability_netlist.spice"
    netlist_path.write_text(netlist.text())
    options = {}
    if args.fixture:
        options["fixture"] = setup.root / args.fixture
    if args.params:
        options["params"] = ".param " + " ".join(args.params.split(","))
    elif codes != [None]:
        options["params"] = f".param trim1={codes[0]} trim2={codes[0]} vamp=0 ftone=100k"
    if args.options:
        options["extra"] = [".option " + " ".join(args.options.split(","))]
    deck = setup.deck("stability.sp", "* ESTRA loop stability", [f".include {netlist_path}"], **options)

    # one ngspice process, the code set by alterparam and reset between codes
    # Each loop is a step of its own, so the session's guard times one loop's two sweeps and
    # not a whole code's, which took over 900 s at fast_hot.
    measured = {}
    with ngspice.Session(deck, setup.folder) as session:
        for index, code in enumerate(codes):
            at_code = [loop for loop in loops if (loop.name, code) in plan]
            where = "at the fixture's code" if code is None else f"at code {code}"
            log(f"stability: {len(at_code)} loops {where}, {2 * len(at_code)} AC runs")
            control = [] if code is None else code_lines(code, index == 0)
            text = session.run(control + ["alter @vsrcp[acmag]=0", "alter @vsrcn[acmag]=0"])
            if code is not None and (pins := read_code(text)) != (code, code):
                raise LoopError(f"trim pins read codes {pins}, not {code}")
            for loop in at_code:
                name = f"loop_{loop.name}{suffix(code)}"
                session.run(loopgain.control_lines(loop, SWEEP, name), [f"{name}_{run}.txt" for run in "vi"])
                measured[(loop.name, code)] = measure(setup.folder, loop, code)

    # a group with a dead, missing or unmeasured loop prints nothing, so its row fails
    if codes != [None]:
        for code in codes:
            for group, figure in GROUPS.items():
                if group in moved or code == codes[0]:
                    report(plan, measured, group, figure.replace("_deg", f"_code{code}_deg"), code)
    for group, figure in GROUPS.items():
        report(plan, measured, group, figure)


def measure(folder, loop, code):
    """Margin of one loop at one code from its two injection runs, or None when it has none."""
    name = f"{loop.name}{suffix(code)}"
    voltage = ngspice.read_table(folder / f"loop_{name}_v.txt")
    current = ngspice.read_table(folder / f"loop_{name}_i.txt")
    try:
        margin = loopgain.margins(*loopgain.return_ratio(loop, voltage, current))
    except LoopError as error:
        log(f"stability: loop {name}: {error}")
        return None
    if margin.inverted:
        log(f"stability: loop {name} starts near -180 deg, another loop runs around its break")
    bench.figure(f"gain_{name}_db", margin.gain_db)
    if not margin.crosses:
        log(f"stability: loop {name} never crosses 0 dB in the sweep, so it has no margin")
        return margin
    log(f"stability: loop {name} crosses 0 dB at {margin.unity_hz / 1e6:.3f} MHz")
    bench.figure(f"pm_{name}_deg", margin.phase_margin)
    return margin


def report(plan, measured, group, figure, code=None):
    found = lowest(plan, measured, group, code)
    if found is None:
        log(f"stability: {figure} withheld, group {group} has no loop or one without a margin")
        return
    (name, at), margin = found
    where = "" if at is None else f" at code {at}"
    log(f"stability: {figure} from loop {name}{where}")
    bench.figure(figure, margin.phase_margin)


if __name__ == "__main__":
    bench.run(main)
