"""Command bench set-up."""

import math
import os
import sys
from pathlib import Path

from estra import loopgain, ngspice, trim
from estra.ngspice import TEMPERATURE_TOLERANCE, check_temperature, log  # noqa: F401 (used by the benches)

DEFAULT_PARAMS = ".param trim1=6 trim2=6 vamp=0 ftone=100k"
TRIM_SWEEP = "dec 100 10k 10meg"


class BenchError(RuntimeError):
    pass


class Setup:
    """What signoff hands a command bench, read from its environment."""

    def __init__(self, environment=None):
        environment = os.environ if environment is None else environment
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
                   if not environment.get(name)]
        if missing:
            raise BenchError(f"not started by signoff, {', '.join(missing)} unset")
        self.header = Path(environment["SIGNOFF_HEADER"]).resolve()
        self.netlist = Path(environment["SIGNOFF_NETLIST"]).resolve()
        self.folder = Path(environment["SIGNOFF_DIR"]).resolve()
        self.corner = environment.get("SIGNOFF_CORNER", "unknown")
        self.temperature = float(environment.get("SIGNOFF_TEMP") or 27)
        self.root = Path.cwd()
        self.top = self.root / "design" / "estra_lpf.spice"
        self.fixture = self.root / "benches" / "fixture.spice"
        for path in (self.header, self.netlist, self.top, self.fixture):
            if not path.is_file():
                raise BenchError(f"{path} missing")
        ngspice.prepare_folder(self.folder)

    def deck(self, name, title, netlist_lines=None, extra=(), control=None, fixture=None,
             params=DEFAULT_PARAMS):
        """Write a filter deck: header, cells, top level, supply, fixture and extras."""
        if netlist_lines is None:
            netlist_lines = [f".include {self.netlist}", f".include {self.top}"]
        fixture = self.fixture if fixture is None else Path(fixture).resolve()
        if not fixture.is_file():
            raise BenchError(f"{fixture} missing")
        lines = [title, f".include {self.header}"] + list(netlist_lines)
        lines += ["vdd vdd 0 {vdd}", params, f".include {fixture}"]
        lines += list(extra)
        if control is not None:
            lines += [".control", "set num_threads=1"] + list(control) + [".endc"]
        lines.append(".end")
        path = self.folder / name
        path.write_text("\n".join(lines) + "\n")
        return path


def figure(name, value, digits=5):
    if value is None or not math.isfinite(value):
        raise BenchError(f"figure {name} has no finite value")
    print(f"{name} = {value:.{digits}g}", flush=True)


def ac_at(session, name, code, temperature):
    """AC sweep of the filter at a code and temperature, returning its corner frequency."""
    table = response_at(session, name, code, temperature)
    corner = trim.corner_frequency(table["frequency"], trim.magnitude_db(table))
    log(f"{name}: code {code}, corner {corner / 1e6:.4f} MHz")
    return corner


def response_at(session, name, code, temperature):
    """AC sweep of the filter's differential output at a code and temperature, as a table."""
    output = f"{name}.txt"
    (session.folder / output).unlink(missing_ok=True)
    session.run([
        f"alterparam trim1={code}",
        f"alterparam trim2={code}",
        "reset",
        f"option temp={temperature}",
        f"ac {TRIM_SWEEP}",
        "let re = real(v(outp,outn))",
        "let im = imag(v(outp,outn))",
        "let tsense = real(v(tsense))",
        *ngspice.wrdata_lines(output, ["re", "im", "tsense"]),
        "destroy all",
    ], outputs=[output])

    table = ngspice.read_table(session.folder / output, ["frequency", "re", "im", "tsense"])
    check_temperature(table, temperature, name)
    return table


def trim_procedure(session):
    """The trim procedure on the biquad: one code for both integrators."""
    return trim.procedure(lambda name, code, temperature: ac_at(session, name, code, temperature))


def run(main):
    """Run a bench's main and turn a failure into a message and a non-zero exit."""
    try:
        main()
    except (BenchError, ngspice.SimulationError, ngspice.OutputError, trim.TrimError,
            loopgain.LoopError, loopgain.NetlistError) as error:
        log(f"FAILED: {error}")
        sys.exit(1)
