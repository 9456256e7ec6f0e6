"""Corner frequency and Q error budget."""

import argparse
import csv
import math
import os
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from numpy.polynomial import polynomial

from estra import trim

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "estra.toml"
TOP = ROOT / "design" / "estra_lpf.spice"
CAPBANK = ROOT / "design" / "estra_capbank.spice"
FIXTURE = ROOT / "benches" / "fixture.spice"
KIT_FOLDER = Path("sky130A") / "libs.tech" / "combined" / "continuous"

# The trim bench takes its default-code sweep at 27 C at every corner, and the resistors are
# drawn for their values at 27 C, so the temperature share is counted from there.
TRIM_TEMPERATURE = 27.0

MEASURED_FIGURE = "trim.untrimmed_pct"
OPAMP_FIGURES = {"a0_db": "model.model_a0_db", "gbw_mhz": "model.model_gbw_mhz",
                 "fp2_mhz": "model.model_fp2_mhz"}
FIGURE_OPTIONS = {"a0_db": "a0_figure", "gbw_mhz": "gbw_figure", "fp2_mhz": "fp2_figure"}
VALUES_COLUMNS = ["row", "where", "value", "unit", "netlist"]
CAUSES = ["design", "resistors", "capacitors", "temperature", "finite A0", "finite GBW", "second pole"]

SEARCH_POINTS = 4001
BISECTIONS = 60


class BudgetError(ValueError):
    pass


def log(message):
    print(f"budget: {message}", file=sys.stderr, flush=True)


# filter and op-amp

@dataclass(frozen=True)
class Passives:
    """Half-circuit values in ohm and farad, with the source resistance inside rin."""
    r12: float
    r21: float
    rin: float
    rq: float
    c1: float
    c2: float

    def scaled(self, resistors=1.0, **factors):
        values = {name: getattr(self, name) * factors.get(name, 1.0)
                  for name in ("r12", "r21", "rin", "rq", "c1", "c2")}
        for name in ("r12", "r21", "rin", "rq"):
            values[name] *= resistors
        return Passives(**values)


@dataclass(frozen=True)
class Opamp:
    """A(s) = A0 / ((1 + s A0/wt) (1 + s/wp2)), single-pole when wp2 is infinite."""
    a0: float = math.inf
    gbw_hz: float = math.inf
    pole2_hz: float = math.inf

    @classmethod
    def from_figures(cls, a0_db, gbw_mhz, fp2_mhz=math.inf):
        if not (math.isfinite(a0_db) and math.isfinite(gbw_mhz) and gbw_mhz > 0 and fp2_mhz > 0):
            raise BudgetError(f"bad op-amp figures A0 {a0_db} dB, GBW {gbw_mhz} MHz, second pole {fp2_mhz} MHz")
        return cls(10 ** (a0_db / 20), gbw_mhz * 1e6, fp2_mhz * 1e6)

    def inverse_gain(self, w0):
        """1/A(p) = (1/A0 + p w0/wt) (1 + p w0/wp2) in the normalized frequency p = s/w0."""
        return polynomial.polymul([1 / self.a0, w0 / (2 * math.pi * self.gbw_hz)],
                                  [1, w0 / (2 * math.pi * self.pole2_hz)])


IDEAL = Opamp()


@dataclass(frozen=True)
class Response:
    f3db: float
    f0: float
    q: float
    dc_gain: float


# ideal biquad

def natural_frequency(passives):
    p = passives
    return 1 / (2 * math.pi * math.sqrt(p.r12 * p.r21 * p.c1 * p.c2))


def quality_factor(passives):
    p = passives
    return p.rq * math.sqrt(p.c1 / (p.c2 * p.r12 * p.r21))


def dc_gain(passives):
    return passives.r21 / passives.rin


def butterworth_ratio(q):
    """f3db / f0 of an ideal second-order low-pass."""
    a = 1 - 1 / (2 * q * q)
    return math.sqrt(a + math.sqrt(a * a + 1))


def q_slope(q):
    """d ln(f3db) / d ln(Q) of an ideal second-order low-pass (1 at Q = 1/sqrt(2))."""
    a = 1 - 1 / (2 * q * q)
    root = math.sqrt(a * a + 1)
    return (1 + a / root) / (2 * (a + root)) / (q * q)


# transfer function with op-amps

def denominator(passives, opamp1=IDEAL, opamp2=IDEAL):
    """D(p), ascending coefficients in p = s/w0, for H = (R21/Rin) / D.

    Integrator 1 (lossy):  R21 Y1 = R21/RQ + s R21 C1 + R21 (G1 + s C1) / A1
    Integrator 2:          T2     = s R12 C2 + (1 + s R12 C2) / A2
    Loop:                  D      = 1 + R21 Y1 T2
    """
    p = passives
    w0 = 2 * math.pi * natural_frequency(p)
    g1 = 1 / p.rin + 1 / p.rq + 1 / p.r21

    lossy = polynomial.polyadd([p.r21 / p.rq, p.r21 * p.c1 * w0],
                               polynomial.polymul([p.r21 * g1, p.r21 * p.c1 * w0],
                                                  opamp1.inverse_gain(w0)))
    plain = polynomial.polyadd([0, p.r12 * p.c2 * w0],
                               polynomial.polymul([1, p.r12 * p.c2 * w0],
                                                  opamp2.inverse_gain(w0)))
    return polynomial.polytrim(polynomial.polyadd([1], polynomial.polymul(lossy, plain)), 0), w0


def dominant_pair(roots):
    """Natural frequency and Q of the two roots nearest the origin."""
    roots = sorted(np.asarray(roots, dtype=complex), key=abs)
    if len(roots) < 2:
        raise BudgetError("the filter has fewer than two poles")
    if any(root.real >= 0 for root in roots):
        raise BudgetError("the filter has a pole in the right half-plane")
    first, second = roots[:2]
    w0 = math.sqrt((first * second).real)
    return w0, w0 / -(first + second).real


def response(passives, opamp1=IDEAL, opamp2=None):
    """Corner, pole pair and DC gain of the exact transfer function."""
    opamp2 = opamp1 if opamp2 is None else opamp2
    coefficients, w0 = denominator(passives, opamp1, opamp2)
    gain = dc_gain(passives)

    def magnitude(p):
        return np.abs(gain / polynomial.polyval(p, coefficients))

    # find the first fall below the half-power level on a grid
    reference = magnitude(0)
    level = reference / math.sqrt(2)
    grid = np.logspace(-2, 2, SEARCH_POINTS)
    below = np.nonzero(magnitude(1j * grid) < level)[0]
    if len(below) == 0 or below[0] == 0:
        raise BudgetError("no -3 dB point between 0.01 and 100 times f0")

    # refine by bisection on a log axis
    low, high = math.log(grid[below[0] - 1]), math.log(grid[below[0]])
    for _ in range(BISECTIONS):
        middle = (low + high) / 2
        if magnitude(1j * math.exp(middle)) < level:
            high = middle
        else:
            low = middle
    f3db = math.exp((low + high) / 2) * w0 / (2 * math.pi)

    pole_w0, q = dominant_pair(polynomial.polyroots(coefficients) * w0)
    return Response(f3db, pole_w0 / (2 * math.pi), q, reference)


# first-order terms

@dataclass(frozen=True)
class Shift:
    """Relative shifts of w0, Q and the -3 dB frequency."""
    w0: float
    q: float
    f3db: float


def first_order(passives, opamp1=IDEAL, opamp2=None):
    """Shifts from 1/A0 and w0/wt of each op-amp, to first order, as (A0 shift, GBW shift).

    With t1 = w0 R21 C1, t2 = 1/t1, r = R21/RQ, g = R21 G1, a = 1/A0 and e = w0/wt:
      dw0/w0 = -(a1 + (1 - r) a2)/2 + (1/Q - g t2) e1/2 - t1 e2/2
      dQ/Q   = (1/2 - g/r) a1 + ((r - 1)/2 - Q t1) a2
               + (Q + g t2/2 - 1/(2Q)) e1 + (Q - t1/2) e2
    The p^3 term (e1 + e2) is split off as a far pole, which lowers the damping of the pair
    and raises its frequency. The corner then moves by df3db/f3db = dw0/w0 + S dQ/Q, where
    S = d ln(f3db) / d ln(Q).
    """
    opamp2 = opamp1 if opamp2 is None else opamp2
    p = passives
    w0 = 2 * math.pi * natural_frequency(p)
    q = quality_factor(p)
    t1 = w0 * p.r21 * p.c1
    t2 = 1 / t1
    r = p.r21 / p.rq
    g = p.r21 * (1 / p.rin + 1 / p.rq + 1 / p.r21)
    slope = q_slope(q)

    a1, a2 = 1 / opamp1.a0, 1 / opamp2.a0
    e1 = w0 / (2 * math.pi * opamp1.gbw_hz)
    e2 = w0 / (2 * math.pi * opamp2.gbw_hz)

    # add the gain terms
    w0_gain = -(a1 + (1 - r) * a2) / 2
    q_gain = (0.5 - g / r) * a1 + ((r - 1) / 2 - q * t1) * a2

    # add the bandwidth terms
    w0_bandwidth = (1 / q - g * t2) * e1 / 2 - t1 * e2 / 2
    q_bandwidth = (q + g * t2 / 2 - 1 / (2 * q)) * e1 + (q - t1 / 2) * e2

    return (Shift(w0_gain, q_gain, w0_gain + slope * q_gain),
            Shift(w0_bandwidth, q_bandwidth, w0_bandwidth + slope * q_bandwidth))


# kit values

def _number(pattern, text, source):
    match = re.search(pattern, text, re.DOTALL)
    if match is None:
        raise BudgetError(f"{source}: no match for {pattern!r}, the kit file has changed")
    return [float(group) for group in match.groups()]


class Kit:
    """res_high_po and cap_mim_m3_1 values read from the kit's continuous models."""

    def __init__(self, pdk_root=None):
        if pdk_root is None:
            pdk_root = os.environ.get("PDK_ROOT")
            if not pdk_root:
                raise BudgetError("PDK_ROOT is not set, so the kit's resistor and capacitor "
                                  "values cannot be read")
        self.folder = Path(pdk_root) / KIT_FOLDER
        self._texts = {}
        if not self.folder.is_dir():
            raise BudgetError(f"{self.folder}: kit model folder missing")

        # read the resistor geometry and temperature terms
        source = self.folder / "models_resistors.spice"
        text = self._read(source)
        model = self._subckt(text, "sky130_fd_pr__res_high_po", source)
        self.body_bias, self.polycd_factor = _number(
            r"rbody_dw\s*=\s*\{\s*([-\d.eE]+)\s*\+\s*sw_polycd\s*\*\s*([\d.eE+-]+)\s*\}", model, source)
        self.head_sheet, = _number(r"rhead_ps\s*=\s*([\d.eE+-]+)", model, source)
        self.narrow_slope, self.narrow_width = _number(
            r"weff\s*=\s*\{w\+rbody_dw-([\d.]+)\*max\(([\d.]+)-w,0\)\+2\*sw_polycd\}", model, source)
        self.length_bias, = _number(r"leff\s*=\s*\{\s*l\s*\+\s*([\d.]+)\s*\}", model, source)
        self.head_width_bias, = _number(r"rhead\s+r0\s+rb\s+rhead_model\s+w\s*=\s*\{\s*weff\s*\+\s*([\d.]+)\s*\}",
                                        model, source)
        self.tnom, = _number(r"\.model\s+rbody_model\s+r\b.*?tnom\s*=\s*([\d.]+)", model, source)
        self.tc1, = _number(r"\.param\s+tc1sky130_fd_pr__res_generic_pobody\s*=\s*([\d.eE+-]+)", text, source)
        self.tc2, = _number(r"\.param\s+tc2sky130_fd_pr__res_generic_pobody\s*=\s*([\d.eE+-]+)", text, source)

        # read the capacitor edge term
        source = self.folder / "models_capacitors.spice"
        model = self._subckt(self._read(source), "sky130_fd_pr__cap_mim_m3_1", source)
        self.cap_edge_scale, = _number(r"wc\s*=\s*\{w\+sw_cap_mim_dw\*([\d.eE+-]+)\}", model, source)

    def _read(self, path):
        if path not in self._texts:
            if not path.is_file():
                raise BudgetError(f"{path}: kit file missing")
            self._texts[path] = path.read_text()
        return self._texts[path]

    @staticmethod
    def _subckt(text, name, source):
        match = re.search(r"^\.subckt\s+" + re.escape(name) + r"\s.*?^\.ends", text, re.DOTALL | re.MULTILINE)
        if match is None:
            raise BudgetError(f"{source}: subckt {name} not found")
        return match.group(0)

    def parameter(self, file_name, name):
        """A corner parameter written as {nominal+corner_factor*delta}, at corner_factor = 1."""
        source = self.folder / file_name
        pattern = (r"\.param\s+" + re.escape(name) +
                   r"\s*=\s*\{\s*([-\d.eE+]+)\s*\+\s*corner_factor\s*\*\s*([-\d.eE+]+)\s*\}")
        nominal, delta = _number(pattern, self._read(source), source)
        return nominal + delta

    def resistance(self, width, length, process="tt", res="nom", temperature=None):
        """res_high_po between its two ends, with the temperature terms on the body only."""
        polycd = self.parameter(f"parameters_fet_{process}.spice", "sw_polycd")
        sheet = self.parameter(f"parameters_res_{res}.spice", "sw_sky130_fd_pr__res_high_po_rs")
        head_factor = self.parameter(f"parameters_res_{res}.spice", "sw_poly_head_res")

        body_width = (width + self.body_bias + polycd * self.polycd_factor
                      - self.narrow_slope * max(self.narrow_width - width, 0) + 2 * polycd)
        head = self.head_sheet * head_factor / (body_width + self.head_width_bias)
        body = sheet * (length + self.length_bias) / body_width

        delta = 0.0 if temperature is None else temperature - self.tnom
        return head + body * (1 + self.tc1 * delta + self.tc2 * delta * delta)

    def capacitance(self, width, length, cap="nom"):
        density = self.parameter(f"parameters_cap_{cap}.spice", "sw_cap_mim_ca")
        edge = self.parameter(f"parameters_cap_{cap}.spice", "sw_cap_mim_dw") * self.cap_edge_scale
        return density * (width + edge) * (length + edge)


# design values

def _instances(path):
    if not path.is_file():
        raise BudgetError(f"{path}: netlist missing")
    text = path.read_text()

    # subcircuit parameters stand in for their defaults
    defaults = {}
    for match in re.finditer(r"\bparams:(.*)$", text, re.MULTILINE | re.IGNORECASE):
        defaults.update(field.split("=", 1) for field in match.group(1).split() if "=" in field)

    found = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or not fields[0].lower().startswith(("x", "r")):
            continue
        parameters = dict(field.split("=", 1) for field in fields[1:] if "=" in field)
        for key, value in parameters.items():
            name = value.strip("{}")
            if value.startswith("{") and name in defaults:
                parameters[key] = defaults[name]
        found[fields[0].lower()] = ([field for field in fields[1:] if "=" not in field], parameters)
    return found


def _size(instances, name, path):
    if name not in instances:
        raise BudgetError(f"{path}: instance {name} not found")
    parameters = instances[name][1]
    try:
        return float(parameters["w"]), float(parameters["l"])
    except (KeyError, ValueError):
        raise BudgetError(f"{path}: instance {name} has no numeric w and l") from None


@dataclass(frozen=True)
class Design:
    """Drawn sizes in um, unit counts of the trim bits and the bench's source resistance."""
    rin: tuple
    rq: tuple
    r12: tuple
    r21: tuple
    fixed: tuple  # one (w, l) a unit
    unit: tuple
    bit_units: tuple
    source_ohm: float

    @classmethod
    def read(cls, top=TOP, capbank=CAPBANK, fixture=FIXTURE):
        filter_instances = _instances(top)
        bank_instances = _instances(capbank)
        sizes = {name: _size(filter_instances, name, top) for name in ("xrinp", "xrqp", "xr12p", "xr21p")}

        # the fixed capacitor is drawn as units
        fixed = [name for name in bank_instances if re.fullmatch(r"xcfix\d+", name)]
        if not fixed:
            raise BudgetError(f"{capbank}: no fixed capacitor units xcfix1, xcfix2, ...")

        # count units on each trim bit
        bit_units = []
        for bit in range(4):
            units = [name for name in bank_instances if re.fullmatch(rf"xc{bit}[a-z]", name)]
            if not units:
                raise BudgetError(f"{capbank}: no unit capacitors on bit {bit}")
            bit_units.append(len(units))

        fixture_instances = _instances(fixture)
        if "rsrcp" not in fixture_instances:
            raise BudgetError(f"{fixture}: source resistor rsrcp not found")
        try:
            source_ohm = float(fixture_instances["rsrcp"][0][-1])
        except ValueError:
            raise BudgetError(f"{fixture}: rsrcp has no plain value in ohm") from None

        return cls(sizes["xrinp"], sizes["xrqp"], sizes["xr12p"], sizes["xr21p"],
                   tuple(_size(bank_instances, name, capbank) for name in fixed), _size(bank_instances, "xc0a", capbank),
                   tuple(bit_units), source_ohm)

    def units(self, code):
        return sum(count for bit, count in enumerate(self.bit_units) if code >> bit & 1)

    def passives(self, kit, process="tt", res="nom", cap="nom", temperature=None,
                 code=trim.DEFAULT_CODE):
        def resistor(size):
            return kit.resistance(*size, process=process, res=res, temperature=temperature)

        capacitor = sum(kit.capacitance(*unit, cap=cap) for unit in self.fixed) + \
            self.units(code) * kit.capacitance(*self.unit, cap=cap)
        return Passives(r12=resistor(self.r12), r21=resistor(self.r21),
                        rin=resistor(self.rin) + self.source_ohm, rq=resistor(self.rq),
                        c1=capacitor, c2=capacitor)


# corner budget

@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temperature: float
    res: str = "nom"
    cap: str = "nom"


@dataclass(frozen=True)
class Budget:
    corner: Corner
    temperature: float
    passives: Passives
    steps: dict
    shares: dict
    first_order: tuple

    @property
    def response(self):
        return self.steps[CAUSES[-1]]

    def exact(self, cause):
        """Relative shifts of w0, Q and the -3 dB frequency made by one cause."""
        index = CAUSES.index(cause)
        before, after = self.steps[CAUSES[index - 1]], self.steps[cause]
        return Shift(after.f0 / before.f0 - 1, after.q / before.q - 1, after.f3db / before.f3db - 1)

    @property
    def error_pct(self):
        return trim.error_pct(self.response.f3db)

    @property
    def code(self):
        return trim.pick_code(self.response.f3db)


def corner_budget(design, kit, corner, opamp, temperature=None):
    """Add the causes one at a time, each share being the change it makes to the error in %."""
    temperature = corner.temperature if temperature is None else temperature
    nominal = design.passives(kit, temperature=TRIM_TEMPERATURE)
    resistors = design.passives(kit, process=corner.process, res=corner.res, temperature=TRIM_TEMPERATURE)
    capacitors = design.passives(kit, process=corner.process, res=corner.res, cap=corner.cap,
                                 temperature=TRIM_TEMPERATURE)
    heated = design.passives(kit, process=corner.process, res=corner.res, cap=corner.cap,
                             temperature=temperature)
    steps = [
        ("design", nominal, IDEAL),
        ("resistors", resistors, IDEAL),
        ("capacitors", capacitors, IDEAL),
        ("temperature", heated, IDEAL),
        ("finite A0", heated, Opamp(a0=opamp.a0)),
        ("finite GBW", heated, Opamp(a0=opamp.a0, gbw_hz=opamp.gbw_hz)),
        ("second pole", heated, opamp),
    ]

    responses, shares = {}, {}
    previous = 0.0
    for cause, passives, amplifier in steps:
        responses[cause] = response(passives, amplifier)
        error = trim.error_pct(responses[cause].f3db)
        shares[cause] = error - previous
        previous = error
    return Budget(corner, temperature, heated, responses, shares, first_order(heated, opamp))


def widest(budgets):
    """The budget with the largest untrimmed error either way, the first on a tie."""
    if not budgets:
        raise BudgetError("no corners to compare")
    return max(budgets, key=lambda budget: abs(budget.error_pct))


def worst_disagreement(pairs):
    """The (budget, measured %) pair whose prediction is furthest from the transistors."""
    if not pairs:
        raise BudgetError("no corners to compare")
    return max(pairs, key=lambda pair: abs(pair[0].error_pct - pair[1]))


# sign-off inputs

def read_toml(path, what):
    """A TOML file as a dict, or a BudgetError naming what is missing or garbled."""
    if not path.is_file():
        raise BudgetError(f"{path}: {what} missing")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise BudgetError(f"{path}: {error}") from None


def read_config(path=CONFIG):
    """Corners and the row names that judge each figure, from a config and its includes."""
    path = Path(path)
    corners, rows = [], {}
    pending = [path]
    while pending:
        current = pending.pop(0)
        data = read_toml(current, "sign-off configuration")
        included = data.get("include", [])
        for name in [included] if isinstance(included, str) else included:
            pending.append(ROOT / name if not Path(name).is_absolute() else Path(name))
        for entry in data.get("corner", []):
            try:
                corners.append(Corner(entry["name"], entry["process"], float(entry["temp"]),
                                      entry.get("res", "nom"), entry.get("cap", "nom")))
            except (KeyError, TypeError, ValueError):
                raise BudgetError(f"{current}: corner {entry.get('name')} needs name, process and temp") from None
        for entry in data.get("spec", []):
            # skip mismatch samples and swept rows, which hold more than one value per corner
            if "samples" in entry or "at" in entry or "figure" not in entry:
                continue
            rows.setdefault(entry["figure"], []).append(entry["name"])
    if not corners:
        raise BudgetError(f"{path}: no corners defined")
    return corners, rows


def finite_number(text, where):
    """A finite float, or a BudgetError that says where the text came from."""
    try:
        number = float(text)
    except ValueError:
        raise BudgetError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(number):
        raise BudgetError(f"{where}: {text!r} is not finite")
    return number


def read_values(path):
    """values.csv as {(row, where): [(value, netlist), ...]}."""
    path = Path(path)
    if not path.is_file():
        raise BudgetError(f"{path}: values file missing (run the sign-off first)")
    with path.open(newline="") as stream:
        reader = csv.reader(stream)
        header = next(reader, None)
        if header != VALUES_COLUMNS:
            raise BudgetError(f"{path}: header {header}, expected {VALUES_COLUMNS}")
        table = {}
        for number, fields in enumerate(reader, start=2):
            if not fields:
                continue
            if len(fields) != len(VALUES_COLUMNS):
                raise BudgetError(f"{path}:{number}: {len(fields)} fields, expected {len(VALUES_COLUMNS)}")
            row, where, value, _, netlist = fields
            if value.strip() == "":
                continue
            number_value = finite_number(value, f"{path}:{number}: value")
            table.setdefault((row, where), []).append((number_value, netlist))
    if not table:
        raise BudgetError(f"{path}: no values")
    return table


def figure_value(values, rows, figure, corner, netlist=None, source="values.csv"):
    """One figure at one corner, from every row that judges it, which must agree."""
    names = rows.get(figure)
    if not names:
        raise BudgetError(f"no [[spec]] row judges figure {figure}, so {source} cannot hold it")
    found = []
    for name in names:
        for value, kind in values.get((name, corner), []):
            if netlist is None or kind == netlist:
                found.append((value, kind, name))
    if not found:
        raise BudgetError(f"{source}: figure {figure} (row {', '.join(names)}) has no value at {corner}")
    kinds = sorted({kind for _, kind, _ in found})
    if len(kinds) > 1:
        raise BudgetError(f"{source}: figure {figure} at {corner} holds netlists {', '.join(kinds)}, "
                          f"so choose one with --netlist")
    numbers = [value for value, _, _ in found]
    if max(numbers) - min(numbers) > 1e-9 * max(1.0, max(abs(value) for value in numbers)):
        raise BudgetError(f"{source}: rows {', '.join(name for _, _, name in found)} disagree on "
                          f"figure {figure} at {corner}")
    return found[0][0]


def corner_values(text, option):
    """Parse CORNER=VALUE."""
    name, separator, value = text.partition("=")
    if not separator or not name:
        raise BudgetError(f"{option} {text!r}: expected CORNER=VALUE")
    return name, finite_number(value, f"{option} {text!r}")


def read_opamp_file(path):
    """TOML with one table per corner holding a0_db, gbw_mhz and fp2_mhz."""
    path = Path(path)
    data = read_toml(path, "op-amp file")
    figures = {key: {} for key in OPAMP_FIGURES}
    for corner, table in data.items():
        if not isinstance(table, dict):
            raise BudgetError(f"{path}: {corner} is not a table of {', '.join(OPAMP_FIGURES)}")
        for key, value in table.items():
            if key not in figures:
                raise BudgetError(f"{path}: [{corner}] has unknown key {key}")
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise BudgetError(f"{path}: [{corner}] {key} is not a number")
            figures[key][corner] = float(value)
    return figures


def read_model_logs(folder, corners):
    """Op-amp figures that the model bench printed, from its run folder of each corner."""
    folder = Path(folder)
    pattern = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
    figures = {key: {} for key in OPAMP_FIGURES}
    for corner in corners:
        path = folder / corner.name / "command.log"
        if not path.is_file():
            raise BudgetError(f"{path}: model bench log missing")
        printed = {}
        for line in path.read_text().splitlines():
            match = pattern.match(line)
            if match:
                printed[match.group(1)] = match.group(2)
        for key, figure in OPAMP_FIGURES.items():
            name = figure.split(".", 1)[1]
            if name not in printed:
                raise BudgetError(f"{path}: no {name} printed")
            figures[key][corner.name] = finite_number(printed[name], f"{path}: {name}")
    return figures


def opamp_figures(corners, options, values, rows):
    """A0 in dB, GBW and second pole in MHz per corner, with where each came from."""
    keys = [key for key in OPAMP_FIGURES if not (key == "fp2_mhz" and options.single_pole)]
    given = {key: {} for key in OPAMP_FIGURES}
    if options.opamp:
        for key, table in read_opamp_file(options.opamp).items():
            given[key].update({corner: (value, str(options.opamp)) for corner, value in table.items()})
    if options.model_logs:
        for key, table in read_model_logs(options.model_logs, corners).items():
            given[key].update({corner: (value, str(options.model_logs)) for corner, value in table.items()})
    for key in OPAMP_FIGURES:
        option = "--" + key.replace("_", "-")
        for text in getattr(options, key):
            corner, value = corner_values(text, option)
            given[key][corner] = (value, option)

    known = {corner.name for corner in corners}
    for key, table in given.items():
        unknown = sorted(set(table) - known)
        if unknown:
            raise BudgetError(f"{key} given for unknown corner(s) {', '.join(unknown)}")

    figures = {}
    for corner in corners:
        entry = {"fp2_mhz": (math.inf, "--single-pole")}
        for key in keys:
            figure = getattr(options, FIGURE_OPTIONS[key])
            advice = f"give it with --{key.replace('_', '-')} {corner.name}=VALUE or --opamp FILE"
            if key == "fp2_mhz":
                advice += ", or leave the pole out with --single-pole"
            if corner.name in given[key]:
                entry[key] = given[key][corner.name]
            elif values is None:
                raise BudgetError(f"no {key} for corner {corner.name}: {advice}, or read it with --values")
            else:
                try:
                    entry[key] = (figure_value(values, rows, figure, corner.name, options.netlist), figure)
                except BudgetError as error:
                    raise BudgetError(f"no {key} for corner {corner.name}: {error}; {advice}") from None
        figures[corner.name] = entry
    return figures


# table

def _signed(value, digits=2):
    return f"{value:+.{digits}f}"


def format_table(header, lines):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *lines)]
    rendered = ["| " + " | ".join(str(cell).rjust(width) for cell, width in zip(header, widths)) + " |",
                "|" + "|".join("-" * (width + 2) for width in widths) + "|"]
    rendered += ["| " + " | ".join(str(cell).rjust(width) for cell, width in zip(line, widths)) + " |"
                 for line in lines]
    return "\n".join(rendered)


def report(budgets, trim_budgets, figures, measured=None):
    sections = []

    # list the shares at each corner's own temperature
    header = ["corner", "temp C", "f3db MHz", "error %", "Q"] + [f"{cause} %" for cause in CAUSES]
    lines = [[budget.corner.name, f"{budget.temperature:g}", f"{budget.response.f3db / 1e6:.4f}",
              _signed(budget.error_pct), f"{budget.response.q:.4f}"]
             + [_signed(budget.shares[cause]) for cause in CAUSES]
             for budget in budgets]
    sections.append("Untrimmed -3 dB frequency at the default code, at each corner's temperature\n\n"
                    + format_table(header, lines))

    # set the first-order terms beside the exact ones
    # The first-order corner shift is a small difference of large w0 and Q terms, so it parts from
    # the exact one once w0/wt passes about 0.005. The w0 and Q columns hold much longer.
    header = ["corner", "A0 dB", "GBW MHz", "fp2 MHz", "w0/wt", "cause", "dw0 first %", "dw0 exact %",
              "dQ first %", "dQ exact %", "df3db first %", "df3db exact %"]
    lines = []
    for budget in budgets:
        a0_db, _ = figures[budget.corner.name]["a0_db"]
        gbw_mhz, _ = figures[budget.corner.name]["gbw_mhz"]
        fp2_mhz, _ = figures[budget.corner.name]["fp2_mhz"]
        ratio = natural_frequency(budget.passives) / (gbw_mhz * 1e6)
        for cause, first, style in zip(("finite A0", "finite GBW"), budget.first_order, ("+.2e", "+.3f")):
            exact = budget.exact(cause)
            lines.append([budget.corner.name, f"{a0_db:.1f}", f"{gbw_mhz:.1f}", f"{fp2_mhz:.1f}",
                          f"{ratio:.4f}", cause]
                         + [format(value * 100, style) for value in
                            (first.w0, exact.w0, first.q, exact.q, first.f3db, exact.f3db)])
    sections.append("First-order op-amp terms\n\n" + format_table(header, lines))

    # compare with the transistors at the trim temperature
    header = ["corner", "predicted %", "Q", "code"]
    if measured is not None:
        header += ["transistors %", "difference %"]
    lines = []
    for budget in trim_budgets:
        code, clipped = budget.code
        line = [budget.corner.name, _signed(budget.error_pct), f"{budget.response.q:.4f}",
                f"{code}{' (clipped)' if clipped else ''}"]
        if measured is not None:
            value = measured[budget.corner.name]
            line += [_signed(value), _signed(budget.error_pct - value)]
        lines.append(line)
    sections.append(f"Untrimmed error at {TRIM_TEMPERATURE:g} C, where the trim procedure measures\n\n"
                    + format_table(header, lines))

    # name the worst corners
    summary = []
    wide = widest(trim_budgets)
    summary.append(f"Widest predicted untrimmed error: {wide.corner.name} {_signed(wide.error_pct)} %.")
    if measured is not None:
        budget, value = worst_disagreement([(budget, measured[budget.corner.name]) for budget in trim_budgets])
        summary.append(f"Largest distance from the transistors: {budget.corner.name}, "
                       f"{_signed(budget.error_pct)} % predicted against {_signed(value)} %.")
    sections.append("\n".join(summary))
    return "\n\n".join(sections) + "\n"


# command line

def parse(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m estra.budget",
                                     description="Error budget of the ESTRA corner frequency and Q.")
    parser.add_argument("--values", type=Path,
                        help="sign-off values.csv with the transistor results (and op-amp rows, if judged)")
    parser.add_argument("--config", type=Path, default=CONFIG, help="sign-off configuration (corners and rows)")
    parser.add_argument("--opamp", type=Path,
                        help="TOML file, one table per corner with a0_db, gbw_mhz and fp2_mhz")
    parser.add_argument("--model-logs", type=Path,
                        help="the model bench's folder of a sign-off run, one command.log per corner")
    parser.add_argument("--a0-db", action="append", default=[], metavar="CORNER=DB")
    parser.add_argument("--gbw-mhz", action="append", default=[], metavar="CORNER=MHZ")
    parser.add_argument("--fp2-mhz", action="append", default=[], metavar="CORNER=MHZ")
    parser.add_argument("--single-pole", action="store_true", help="leave the op-amp's second pole out")
    parser.add_argument("--a0-figure", default=OPAMP_FIGURES["a0_db"],
                        help="figure of the op-amp DC gain in values.csv")
    parser.add_argument("--gbw-figure", default=OPAMP_FIGURES["gbw_mhz"],
                        help="figure of the op-amp gain-bandwidth in values.csv")
    parser.add_argument("--fp2-figure", default=OPAMP_FIGURES["fp2_mhz"],
                        help="figure of the op-amp second pole in values.csv")
    parser.add_argument("--measured-figure", default=MEASURED_FIGURE,
                        help="figure of the transistors' untrimmed error in values.csv")
    parser.add_argument("--netlist", help="netlist kind to read from values.csv when it holds several")
    parser.add_argument("--pdk-root", help="kit root (default $PDK_ROOT)")
    return parser.parse_args(arguments)


def main(arguments=None):
    options = parse(arguments)
    corners, rows = read_config(options.config)
    values = read_values(options.values) if options.values else None
    figures = opamp_figures(corners, options, values, rows)

    measured = None
    if values is not None:
        measured = {corner.name: figure_value(values, rows, options.measured_figure, corner.name,
                                              options.netlist, str(options.values))
                    for corner in corners}

    kit = Kit(options.pdk_root)
    log(f"kit models from {kit.folder}")
    design = Design.read()

    budgets, trim_budgets = [], []
    for corner in corners:
        entry = figures[corner.name]
        log(f"{corner.name}: A0 {entry['a0_db'][0]:g} dB from {entry['a0_db'][1]}, "
            f"GBW {entry['gbw_mhz'][0]:g} MHz from {entry['gbw_mhz'][1]}, "
            f"second pole {entry['fp2_mhz'][0]:g} MHz from {entry['fp2_mhz'][1]}")
        opamp = Opamp.from_figures(*(entry[key][0] for key in OPAMP_FIGURES))
        budgets.append(corner_budget(design, kit, corner, opamp))
        trim_budgets.append(corner_budget(design, kit, corner, opamp, TRIM_TEMPERATURE))

    print(report(budgets, trim_budgets, figures, measured), end="")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BudgetError as error:
        log(f"FAILED: {error}")
        sys.exit(1)
