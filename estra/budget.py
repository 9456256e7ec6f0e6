"""Corner frequency and Q error budget."""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from estra import trim
from estra.biquad import IDEAL, BudgetError, Opamp, Passives, Shift, first_order, natural_frequency, response
from estra.signoff_figures import (CONFIG, OPAMP_FIGURES, Corner, figure_value, opamp_figures, read_config,
                                   read_values)
from estra.kit_values import Design, Kit

# The trim bench takes its default-code sweep at 27 C at every corner, and the resistors are
# drawn for their values at 27 C, so the temperature share is counted from there.
TRIM_TEMPERATURE = 27.0

MEASURED_FIGURE = "trim.untrimmed_pct"
CAUSES = ["design", "resistors", "capacitors", "temperature", "finite A0", "finite GBW", "second pole"]


def log(message):
    print(f"budget: {message}", file=sys.stderr, flush=True)


# corner budget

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
