"""Kit values of the drawn resistors and capacitors."""

import os
import re
from dataclasses import dataclass
from pathlib import Path

from estra import trim
from estra.biquad import BudgetError, Passives

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "design" / "estra_lpf.spice"
CAPBANK = ROOT / "design" / "estra_capbank.spice"
FIXTURE = ROOT / "benches" / "fixture.spice"
KIT_FOLDER = Path("sky130A") / "libs.tech" / "combined" / "continuous"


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
