"""ESTRA loop stability bench."""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, os.getcwd())

from estra import bench, loopgain, ngspice
from estra.loopgain import LoopError, NetlistError
from estra.ngspice import log

INSTANCES = ["xlpf.xota1", "xlpf.xota2"]

# One loop a line. "inside" is the instance path below the op-amp ("." for the op-amp itself)
# and its nets take the flat names that extraction gives (net shunt of xauxp is xauxp_shunt).
# Nets are comma-separated. "gates" breaks every MOS gate on the net whose drain is on another
# net, so the same table breaks the schematic and the extracted netlist; "outside" breaks an
# op-amp port from the network around it.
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
            raise LoopError(f"loop {label}: no MOS gate with its drain elsewhere on net '{net}'")
        loads.append(gates)
    if entry.mode == "single":
        if len(entry.nets) != 1:
            raise LoopError(f"loop {label}: a single break takes one net")
        return loopgain.single_loop(netlist, label, instance, entry.nets[0], loads[0], top)
    if len(entry.nets) != 2:
        raise LoopError(f"loop {label}: a pair break takes two nets")
    return loopgain.pair_loop(netlist, label, instance, entry.nets, loads, entry.mode, top)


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
    args = parser.parse_args()
    instances = [name for name in args.instances.split(",") if name]

    setup = bench.Setup()
    log(f"stability: corner {setup.corner}, run folder {setup.folder}")
    entries = read_table(Path(args.loops).read_text() if args.loops else LOOPS)

    # break every loop at once, since an idle probe is transparent
    designs = [setup.top]
    if args.top != "estra_lpf":
        designs.append(setup.root / "design" / f"{args.top}.spice")
    for path in designs:
        if not path.is_file():
            raise bench.BenchError(f"{path} missing")
    source = "\n".join([setup.netlist.read_text()] + [path.read_text() for path in designs])
    netlist = loopgain.Netlist(source, "cells and top level", setup.root)
    loops, failed = [], {}
    for instance in instances:
        for entry in entries:
            try:
                loop = build(netlist, entry, instance, args.top)
            except (LoopError, NetlistError) as error:
                log(f"stability: {error}")
                failed[loop_label(entry, instance)] = entry.group
                continue
            loop.group = entry.group
            loops.append(loop)
            log(f"stability: loop {loop.name} broken with {len(loop.probes)} probe(s) "
                f"on {sum(len(probe.loads) for probe in loop.probes)} load terminal(s)")

    control = ["alter @vsrcp[acmag]=0", "alter @vsrcn[acmag]=0"]
    for loop in loops:
        control += loopgain.control_lines(loop, SWEEP, f"loop_{loop.name}")
    netlist_path = setup.folder / "stability_netlist.spice"
    netlist_path.write_text(netlist.text())
    options = {}
    if args.fixture:
        options["fixture"] = setup.root / args.fixture
    if args.params:
        options["params"] = ".param " + " ".join(args.params.split(","))
    if args.options:
        options["extra"] = [".option " + " ".join(args.options.split(","))]
    deck = setup.deck("stability.sp", "* ESTRA loop stability", [f".include {netlist_path}"],
                      control=control, **options)
    outputs = [f"loop_{loop.name}_{run}.txt" for loop in loops for run in "vi"]
    log(f"stability: {len(loops)} loops, {2 * len(loops)} AC runs in one ngspice process")
    ngspice.run_batch(deck, setup.folder, outputs)

    results = {group: {} for group in GROUPS}
    for name, group in failed.items():
        results[group][name] = None
    for loop in loops:
        voltage = ngspice.read_table(setup.folder / f"loop_{loop.name}_v.txt")
        current = ngspice.read_table(setup.folder / f"loop_{loop.name}_i.txt")
        try:
            margin = loopgain.margins(*loopgain.return_ratio(loop, voltage, current))
        except LoopError as error:
            log(f"stability: loop {loop.name}: {error}")
            results[loop.group][loop.name] = None
            continue
        results[loop.group][loop.name] = margin
        if margin.inverted:
            log(f"stability: loop {loop.name} starts near -180 deg, another loop runs around its break")
        bench.figure(f"gain_{loop.name}_db", margin.gain_db)
        if margin.crosses:
            log(f"stability: loop {loop.name} crosses 0 dB at {margin.unity_hz / 1e6:.3f} MHz")
            bench.figure(f"pm_{loop.name}_deg", margin.phase_margin)
        else:
            log(f"stability: loop {loop.name} never crosses 0 dB in the sweep, so it has no margin")

    # a group with a dead, missing or unmeasured loop prints nothing, so its row fails
    for group, figure in GROUPS.items():
        lowest = loopgain.worst(results[group])
        if lowest is None:
            log(f"stability: {figure} withheld, group {group} has no loop or one without a margin")
            continue
        name, margin = lowest
        log(f"stability: {figure} from loop {name}")
        bench.figure(figure, margin.phase_margin)


if __name__ == "__main__":
    bench.run(main)
