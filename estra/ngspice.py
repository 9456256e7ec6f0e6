"""ngspice runner and output reader."""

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
    """Run ngspice -b on a deck in a folder and check its log."""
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
        self.run(["set num_threads=1"])

    def run(self, commands, outputs=()):
        """Send control lines, wait for their marker and check what they printed."""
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
        for name in outputs:
            if not (self.folder / name).is_file():
                raise SimulationError(f"{self.deck.name}: output {name} missing, see {self.log_path}")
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
