"""ngspice runner and output reader."""

import argparse
import os
import re
import select
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

GUARD_SECONDS = 900
TEMPERATURE_TOLERANCE = 0.05

ERROR_PATTERNS = [
    re.compile(r"\berror\b", re.IGNORECASE),
    re.compile(r"aborted", re.IGNORECASE),
    re.compile(r"no such command", re.IGNORECASE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"singular matrix", re.IGNORECASE),
    re.compile(r"no such vector", re.IGNORECASE),
    re.compile(r"is not available", re.IGNORECASE),
    re.compile(r"unknown subckt", re.IGNORECASE),
    re.compile(r"could not find", re.IGNORECASE),
    re.compile(r"\bfailed!", re.IGNORECASE),
]

# When dynamic gmin, true gmin and source stepping all fail, ngspice takes the end of a short
# transient as its operating point. That state need not be a DC solution (one bank's floating unit
# nodes once sat 0.58 V off their summing node), so an analysis that met it is solved again by
# Newton alone from a .nodeset of every node of that state, and fails if Newton does not converge.
FALLBACK = re.compile(r"transient op started", re.IGNORECASE)
ANALYSIS = re.compile(r"Doing analysis at TEMP")
NEWTON_ALONE = ".options gminsteps=0 srcsteps=0"
# control commands that set the circuit's state for the analyses after them
STATE_COMMANDS = ("alter", "altermod", "alterparam", "option", "options", "reset")
STATE_BEGIN, STATE_END = "estra-state-begin", "estra-state-end"


class SimulationError(RuntimeError):
    pass


class OutputError(ValueError):
    pass


def log(message):
    # signoff reads figures from stderr as well, so no progress line may look like one
    print(str(message).replace("=", ":"), file=sys.stderr, flush=True)


def find_errors(text):
    return [line.strip() for line in text.splitlines()
            if any(pattern.search(line) for pattern in ERROR_PATTERNS)]


def check_log(text, source):
    errors = find_errors(text)
    if errors:
        shown = "\n  ".join(errors[:10])
        raise SimulationError(f"{source}: ngspice reported {len(errors)} error line(s):\n  {shown}")


def fell_back(text):
    """Whether an ngspice log shows an operating point taken from the transient fallback."""
    return bool(FALLBACK.search(text))


def check_operating_points(path):
    """Refuse a deck run's ngspice log that is missing, ran no analysis or took an operating point
    from the transient fallback, and return its number of analyses."""
    path = Path(path)
    if not path.is_file():
        raise OutputError(f"{path}: ngspice log missing")
    text = path.read_text(errors="replace")
    analyses = len(ANALYSIS.findall(text))
    if not analyses:
        raise OutputError(f"{path}: no analysis in the log, so it cannot tell how the operating point was found")
    if fell_back(text):
        raise OutputError(f"{path}: an operating point came from ngspice's transient fallback after gmin "
                          f"and source stepping failed, and it need not be a DC solution")
    log(f"{path.name}: {analyses} analyses, no operating point from the transient fallback")
    return analyses


def edit_deck(text, include=None, control=None):
    """A deck's text with an .include after its title line and, given control lines, its own
    control section replaced by them."""
    lines = text.splitlines()
    if control is not None:
        kept, inside = [], False
        for line in lines:
            word = line.strip().lower()
            if word == ".control":
                inside = True
            elif word == ".endc":
                inside = False
            elif not inside:
                kept.append(line)
        ends = [index for index, line in enumerate(kept) if line.strip().lower() == ".end"]
        end = ends[-1] if ends else len(kept)
        lines = kept[:end] + [".control", *control, ".endc", ".end"]
    if include is not None:
        lines.insert(1, f".include {include}")
    return "\n".join(lines) + "\n"


def node_voltages(text, source):
    """{node: volts} that 'print all' wrote between the state markers, without branch currents
    and devices' internal nodes, whose names hold #."""
    if STATE_BEGIN not in text or STATE_END not in text:
        raise SimulationError(f"{source}: the operating point's node voltages were not printed")
    block = text.split(STATE_BEGIN, 1)[1].split(STATE_END, 1)[0]
    state = {}
    for line in block.splitlines():
        match = re.fullmatch(r"\s*(\S+)\s*=\s*(\S+)\s*", line)
        if match and "#" not in match[1]:
            if not _is_number(match[2]):
                raise SimulationError(f"{source}: node {match[1]} reads '{match[2]}'")
            state[match[1]] = float(match[2])
    if not state:
        raise SimulationError(f"{source}: the operating point holds no node voltage")
    return state


def resolve(deck, folder, setup=(), commands=None, outputs=(), name=None, guard_seconds=GUARD_SECONDS):
    """Run an analysis whose operating point came from the transient fallback again, on a DC
    solution that Newton alone finds from that state, or fail.

    The state is the operating point of the deck after the control lines in setup (parameters,
    temperature, options), which falls back the same way. Every node of it becomes a .nodeset,
    gmin and source stepping are turned off, and the control lines in commands (or, without them,
    the deck's own control section) run on that deck.
    """
    folder = Path(folder)
    deck = Path(deck) if Path(deck).is_absolute() else folder / deck
    name = name or deck.stem
    text = deck.read_text()
    log(f"{deck.name}: the operating point came from ngspice's transient fallback, "
        f"so it is solved again by Newton alone from that state")

    state_deck = folder / f"{name}_fallback.sp"
    state_deck.write_text(edit_deck(text, control=["set num_threads=1", *setup, "op", f"echo {STATE_BEGIN}",
                                                   "print all", f"echo {STATE_END}"]))
    state = node_voltages(_batch(state_deck, folder, guard_seconds=guard_seconds), state_deck.name)

    nodesets = folder / f"{name}_nodeset.spice"
    nodesets.write_text("\n".join(["* every node of the transient fallback's state, and Newton alone", NEWTON_ALONE]
                                  + [f".nodeset v({node})={volts:.10g}" for node, volts in state.items()]) + "\n")
    newton = folder / f"{name}_newton.sp"
    control = None if commands is None else ["set num_threads=1", *commands]
    newton.write_text(edit_deck(text, include=nodesets, control=control))
    try:
        output = _batch(newton, folder, outputs, guard_seconds)
    except SimulationError as error:
        raise SimulationError(f"{deck.name}: Newton from the transient fallback's state failed: {error}") from None
    if fell_back(output):
        raise SimulationError(f"{deck.name}: Newton from the transient fallback's state did not converge "
                              f"and ngspice fell back again, see {newton.with_suffix('.log')}")
    log(f"{deck.name}: Newton from the fallback's state converged ({len(state)} nodes set), "
        f"and the analysis ran again on that DC solution in {newton.name}")
    return output


def read_table(path, columns=None):
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise OutputError(f"{path}: output file missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise OutputError(f"{path}: output file empty")

    names = lines[0].split()
    if any(_is_number(name) for name in names):
        raise OutputError(f"{path}: first line holds no column names (set wr_vecnames)")
    if len(set(names)) != len(names):
        raise OutputError(f"{path}: repeated column names {names} (set wr_singlescale)")
    if len(lines) < 2:
        raise OutputError(f"{path}: no data rows")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise OutputError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise OutputError(f"{path}:{number}: non-numeric field in '{line.strip()}'") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        row = int(np.argwhere(~np.isfinite(data))[0][0]) + 2
        raise OutputError(f"{path}:{row}: NaN or infinite value")

    table = {name.lower(): data[:, index] for index, name in enumerate(names)}
    for name in columns or []:
        if name.lower() not in table:
            raise OutputError(f"{path}: column '{name}' missing (has {', '.join(names)})")
    return table


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def prepare_folder(folder):
    """Create the run folder and give it the kit's .spiceinit."""
    # signoff writes no .spiceinit for a command bench, and the kit needs ngbehavior=hsa
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
             "set ngbehavior=hsa"]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    return folder


def run_batch(deck, folder, outputs=(), guard_seconds=GUARD_SECONDS):
    """Run ngspice -b on a deck in a folder and check its log, solving a transient-fallback
    operating point again by Newton."""
    text = _batch(deck, folder, outputs, guard_seconds)
    if fell_back(text):
        text = resolve(deck, folder, outputs=outputs, guard_seconds=guard_seconds)
    return text


def _batch(deck, folder, outputs=(), guard_seconds=GUARD_SECONDS):
    folder = Path(folder)
    deck = Path(deck)
    log_path = folder / (deck.stem + ".log")
    log(f"ngspice: running {deck.name} in {folder}")
    with open(log_path, "w") as log_file:
        try:
            result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=log_file,
                                    stderr=subprocess.STDOUT, timeout=guard_seconds)
        except subprocess.TimeoutExpired:
            raise SimulationError(f"{deck.name}: still running after {guard_seconds} s") from None
    text = log_path.read_text()
    if result.returncode != 0:
        raise SimulationError(f"{deck.name}: ngspice exited with {result.returncode}, see {log_path}")
    check_log(text, deck.name)
    for name in outputs:
        if not (folder / name).is_file():
            raise SimulationError(f"{deck.name}: output {name} missing, see {log_path}")
    return text


class Session:
    """One ngspice process in pipe mode, driven a step at a time."""

    def __init__(self, deck, folder, guard_seconds=GUARD_SECONDS):
        self.folder = Path(folder)
        self.deck = Path(deck)
        self.guard_seconds = guard_seconds
        self.count = 0
        self.log_path = self.folder / (self.deck.stem + ".log")
        self.log_file = open(self.log_path, "w")
        log(f"ngspice: loading {self.deck.name} in {self.folder}")
        self.process = subprocess.Popen(["ngspice", "-p", str(self.deck)], cwd=self.folder,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT)
        # the deck loaded last and the state commands sent since, which a re-solve repeats
        self.current = self.deck
        self.setup = []
        self._send(["set num_threads=1"])

    def run(self, commands, outputs=()):
        """Send control lines, wait for their marker and check what they printed; an analysis on a
        transient-fallback operating point is solved again by Newton, outside this session."""
        output = self._send(commands)
        if fell_back(output):
            state = [line for line in commands if _is_state(line)]
            output = resolve(self.current, self.folder, self.setup + state, self.setup + list(commands),
                             outputs, f"{self.current.stem}_step{self.count}", self.guard_seconds)
            self.log_file.write(f"* step {self.count} solved again by Newton from the transient fallback's state\n")
        for line in commands:
            words = line.split()
            if words and words[0].lower() == "source":
                self.current, self.setup = Path(line.split(None, 1)[1].strip()), []
            elif _is_state(line):
                self.setup.append(line)
        for name in outputs:
            if not (self.folder / name).is_file():
                raise SimulationError(f"{self.deck.name}: output {name} missing, see {self.log_path}")
        return output

    def _send(self, commands):
        self.count += 1
        marker = f"estra-step-{self.count}-done"
        text = "\n".join(list(commands) + [f"echo {marker}"]) + "\n"
        try:
            self.process.stdin.write(text.encode())
            self.process.stdin.flush()
        except BrokenPipeError:
            raise SimulationError(f"{self.deck.name}: ngspice has exited, see {self.log_path}") from None

        # read the raw pipe, because select() cannot see text already held in a Python buffer
        received = ""
        deadline = time.monotonic() + self.guard_seconds
        while f"\n{marker}\n" not in "\n" + received:
            remaining = deadline - time.monotonic()
            ready, _, _ = select.select([self.process.stdout], [], [], max(remaining, 0))
            if not ready:
                self.log_file.write(received)
                self.kill()
                raise SimulationError(f"{self.deck.name}: no answer after {self.guard_seconds} s")
            chunk = os.read(self.process.stdout.fileno(), 65536)
            if not chunk:
                self.log_file.write(received)
                self.log_file.flush()
                raise SimulationError(f"{self.deck.name}: ngspice stopped, see {self.log_path}")
            received += chunk.decode(errors="replace")
        lines = [line + "\n" for line in received.split("\n") if line.strip() != marker]

        output = "".join(lines)
        self.log_file.write(output)
        self.log_file.flush()
        check_log(output, self.deck.name)
        return output

    def close(self):
        try:
            self.process.stdin.write(b"quit\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            pass
        rest, _ = self.process.communicate(timeout=60)
        rest = rest.decode(errors="replace")
        self.log_file.write(rest)
        self.log_file.close()
        check_log(rest, self.deck.name)
        if self.process.returncode != 0:
            raise SimulationError(f"{self.deck.name}: ngspice exited with {self.process.returncode}")

    def kill(self):
        if self.process.poll() is None:
            self.process.kill()
            self.process.wait()

    def __enter__(self):
        return self

    def __exit__(self, kind, value, traceback):
        if kind is None:
            self.close()
        else:
            self.kill()
            self.log_file.close()


def _is_state(line):
    words = line.split()
    return bool(words) and words[0].lower() in STATE_COMMANDS


def wrdata_lines(path, vectors):
    """Control lines that write named vectors with one scale column and a header."""
    return ["set wr_singlescale", "set wr_vecnames", "unset appendwrite",
            f"wrdata {path} {' '.join(vectors)}"]


def temperature_probe():
    """Netlist lines of a sensor whose AC voltage gives the analysis temperature."""
    return ["* temperature sensor, isolated from the filter",
            "itsense 0 tsense dc 0 ac 1",
            "rtsense tsense 0 1k tc1=0.01"]


def sensed_temperature(table, column="tsense"):
    value = table[column][0]
    return 27.0 + (value / 1000.0 - 1.0) / 0.01


def check_temperature(table, temperature, name):
    """Refuse an analysis that ran at another temperature than the one asked for."""
    sensed = sensed_temperature(table)
    log(f"{name}: analysis ran at {sensed:.2f} C (asked for {temperature:g} C)")
    if abs(sensed - temperature) > TEMPERATURE_TOLERANCE:
        raise OutputError(f"{name}: ran at {sensed:.2f} C, not {temperature:g} C")


def run_file(name):
    """A post script's input, a bare name taken from the run folder, since post scripts start in the project root."""
    path = Path(name)
    if not path.exists() and not path.is_absolute() and os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"]) / path
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description="refuse a deck run whose ngspice log shows an operating point "
                                                 "from the transient fallback")
    parser.add_argument("log", help="the deck's ngspice log, run.log in the run folder")
    args = parser.parse_args(argv)
    try:
        check_operating_points(run_file(args.log))
    except OutputError as error:
        log(f"FAILED: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
