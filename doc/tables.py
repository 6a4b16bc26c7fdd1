"""Datasheet tables from the sign-off runs.

Generates doc/characteristics.rst from the folders that
`signoff run signoff/mimquad.toml` and `signoff run signoff/synapse_array.toml`
leave in build/signoff. A figure, corner or report that is missing fails.
"""

import argparse
import csv
import json
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from mimquad import RecordError  # noqa: E402
from mimquad.model import read_figures  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot", "ff_cold_wcs")
# Rows run over the common-mode square name each point after the corner: the centre
# and the four corners of the square
NOMINAL = "cmpoint=0"
SQUARE = [f"cmpoint={point}" for point in range(5)]
EXTRACTED = "signoff run, extracted"
MODEL = "signoff run, model fitted to the extraction"
SCHEMATIC = "signoff run, schematic bias and TIA"
SCHEMATIC_OP = "signoff run, schematic synapse"

# Full-scale currents that the model bench prints, by quadrant
QUADRANTS = (("i_pp_ua", "+100", "+100"), ("i_pn_ua", "+100", "-100"),
             ("i_np_ua", "-100", "+100"), ("i_nn_ua", "-100", "-100"))

# Pins whose current the power and powerdown benches print as i_<pin>_na
PINS = ["en"] + [f"{kind}{index}" for index in range(4)
                 for kind in ("inp", "inn", "wp", "wn")]


def say(text):
    print(f"tables: {text}", file=sys.stderr, flush=True)


class Run:
    """Figures of one signoff run of mimquad.toml."""

    def __init__(self, folder):
        self.folder = Path(folder)
        path = self.folder / "spec" / "values.csv"
        try:
            with open(path, newline="") as stream:
                lines = list(csv.DictReader(stream))
        except OSError as error:
            raise RecordError(f"{path}: cannot be read ({error.strerror})") \
                from None
        self.rows = {}
        for line in lines:
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                value = math.nan
            if not math.isfinite(value):
                raise RecordError(f"{path}: {line['row']} at {line['where']} "
                                  f"is '{line['value']}', not a number")
            self.rows.setdefault((line["row"], line["where"]), []).append(
                value)
        say(f"read {len(lines)} row values from {path}")

    def row(self, name, corner, index=0):
        values = self.rows.get((name, corner))
        if values is None:
            values = self.rows.get((name, f"{corner} {NOMINAL}"))
        if not values or index >= len(values):
            raise RecordError(f"the run has no value of row {name} at "
                              f"{corner}")
        return values[index]

    def square(self, name, corner):
        """Values of a row over the common-mode square at one corner."""
        values = [self.row(name, f"{corner} {point}") for point in SQUARE]
        return values

    def printed(self, bench, corner, name, log):
        path = self.folder / "spec" / bench / corner / log
        try:
            figures = read_figures(path.read_text(errors="replace"))
        except OSError as error:
            raise RecordError(f"{path}: cannot be read ({error.strerror})") \
                from None
        if name not in figures:
            raise RecordError(f"{path} has no figure {name}")
        return figures[name]


def area(folder):
    path = Path(folder) / "report.json"
    try:
        figures = json.loads(path.read_text())["figures"]
    except (OSError, ValueError, KeyError) as error:
        raise RecordError(f"{path}: no figures ({error})") from None
    if "synapse_array.area_um2" not in figures:
        raise RecordError(f"{path} reports no area; run the whole "
                          "configuration, not part of it")
    return figures["synapse_array.area_um2"]


def table(header, lines):
    """A grid-free RST table with the first column left as labels."""
    cells = [header] + lines
    widths = [max(len(line[column]) for line in cells)
              for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    text = [rule, "  ".join(cell.ljust(width)
                            for cell, width in zip(header, widths)).rstrip(),
            rule]
    for line in lines:
        text.append("  ".join(cell.ljust(width)
                              for cell, width in zip(line, widths)).rstrip())
    text.append(rule)
    return "\n".join(text)


def number(value, digits):
    # adding zero turns a rounded -0.0 into 0.0
    return f"{round(value, digits) + 0.0:.{digits}f}"


def per_corner(run, label, unit, source, value, digits):
    return [label, unit, source] + [number(value(corner), digits)
                                    for corner in CORNERS]


def per_corner_span(label, unit, source, values, digits):
    cells = []
    for corner in CORNERS:
        low, high = min(values(corner)), max(values(corner))
        cells.append(f"{number(low, digits)} to {number(high, digits)}")
    return [label, unit, source] + cells


def build(run, array_folder):
    header = ["Parameter", "Unit", "Source"] + list(CORNERS)
    model = lambda name: (lambda corner: run.printed(  # noqa: E731
        "model", corner, name, "command.log"))
    row = lambda name, index=0: (lambda corner: run.row(  # noqa: E731
        name, corner, index))

    transfer = [
        per_corner(run, "Gain G", "uA/V^2", MODEL, model("g_ua_v2"), 1),
        per_corner(run, "Transimpedance RT", "kOhm", SCHEMATIC,
                   model("rt_kohm"), 1),
        *[per_corner(run, f"Full scale, x = {x} mV, w = {w} mV", "uA",
                     EXTRACTED, model(name), 3)
          for name, x, w in QUADRANTS],
        per_corner(run, "Four synapses at full scale, OUT - VREF, +", "V",
                   EXTRACTED, row("mac_positive"), 3),
        per_corner(run, "Four synapses at full scale, OUT - VREF, -", "V",
                   EXTRACTED, row("mac_negative"), 3),
        per_corner(run, "Model against transistors, full scale", "%",
                   EXTRACTED, row("model"), 2),
    ]
    dynamic = [
        per_corner(run, "THD, 1 kHz, 80 mV, w = +100 mV", "dB", EXTRACTED,
                   row("thd"), 1),
        per_corner(run, "-3 dB bandwidth, input to OUT", "kHz", EXTRACTED,
                   row("bandwidth"), 0),
        per_corner(run, "Output noise current, 1 Hz to 20 kHz", "nA rms",
                   EXTRACTED, row("noise"), 2),
        per_corner(run, "Phase margin, worst of three inputs", "deg",
                   EXTRACTED, lambda corner: min(
                       run.rows[("stability", corner)]), 1),
        per_corner(run, "Wake-up to 1 %, worst start state", "us", EXTRACTED,
                   row("wakeup"), 2),
        per_corner(run, "Largest deviation of OUT from VREF in wake-up, "
                   "full scale", "V", EXTRACTED, row("wakeup_excursion"), 3),
        per_corner(run, "Largest deviation of OUT from VREF in wake-up, "
                   "zero sum", "V", EXTRACTED, row("wakeup_glitch"), 3),
        per_corner(run, "Offset current, no mismatch", "nA", EXTRACTED,
                   row("offset_nominal"), 1),
        per_corner(run, "Offset current Ioff of the model", "nA", MODEL,
                   model("ioff_na"), 1),
    ]

    def change_pct(name):
        def values(corner):
            nominal = run.row(name, corner)
            return [100 * (value / nominal - 1)
                    for value in run.square(name, corner)]
        return values

    def worst(name, pick):
        return lambda corner: pick(value for point in SQUARE for value in
                                   run.rows[(name, f"{corner} {point}")])

    square = [
        per_corner_span("Full-scale swing, +, change from nominal", "%",
                        EXTRACTED, change_pct("mac_positive"), 1),
        per_corner_span("Full-scale swing, -, change from nominal", "%",
                        EXTRACTED, change_pct("mac_negative"), 1),
        per_corner_span("Offset current, no mismatch", "nA", EXTRACTED,
                        lambda corner: run.square("offset_nominal", corner),
                        1),
        per_corner_span("Quad overdrive at zero input", "V", SCHEMATIC_OP,
                        lambda corner: run.square("op_overdrive_low", corner)
                        + run.square("op_overdrive_high", corner), 3),
        per_corner(run, "Least weight-follower current, full scale", "uA",
                   SCHEMATIC_OP, worst("op_follower_full_scale", min), 2),
        per_corner(run, "Least quad drain margin", "mV", SCHEMATIC_OP,
                   worst("op_quad_margin", min), 0),
        per_corner(run, "Follower loop phase margin, worst", "deg",
                   SCHEMATIC_OP, worst("follower_loop", min), 1),
    ]

    enable_log = lambda name: (lambda corner: run.printed(  # noqa: E731
        "enable", corner, name, "run.log"))
    enable = [
        per_corner(run, "EN, VIL", "V", SCHEMATIC, enable_log("vil_v"), 2),
        per_corner(run, "EN, VIL as a fraction of VDD", "VDD", SCHEMATIC,
                   row("enable_vil"), 3),
        per_corner(run, "EN, VIH", "V", SCHEMATIC, enable_log("vih_v"), 2),
        per_corner(run, "EN, VIH as a fraction of VDD", "VDD", SCHEMATIC,
                   row("enable_vih"), 3),
        per_corner(run, "Power-down current from every driven pin, EN = 0",
                   "nA", EXTRACTED, enable_log("itotal_en0_na"), 1),
        per_corner(run, "Power-down current from every driven pin, "
                   "EN = 0.3 VDD", "nA", EXTRACTED,
                   enable_log("itotal_en03_na"), 1),
    ]

    def pin(label, active, asleep):
        return [label, "nA", EXTRACTED,
                number(run.printed("power", "tt", active, "run.log"), 3),
                number(run.printed("powerdown", "ff_hot", asleep, "run.log"),
                       3)]

    pins = [pin("VREF", "i_vref_na", "iref_na")] + [
        pin(name.upper(), f"i_{name}_na", f"i_{name}_na") for name in PINS]

    parameters = [
        per_corner(run, "a2", "1/V", MODEL, model("a2_per_v"), 3),
        per_corner(run, "a3", "1/V^2", MODEL, model("a3_per_v2"), 2),
        per_corner(run, "b2", "1/V", MODEL, model("b2_per_v"), 3),
        per_corner(run, "b3", "1/V^2", MODEL, model("b3_per_v2"), 2),
        per_corner(run, "Sw, white noise current", "pA^2/Hz", MODEL,
                   model("sw_pa2_hz"), 2),
        per_corner(run, "Sf, flicker noise current at 1 Hz", "pA^2/Hz",
                   MODEL, model("sf_pa2"), 0),
        per_corner(run, "Rms residual of the DC fit", "nA", MODEL,
                   model("fit_residual_na"), 2),
    ]

    single = [
        ["Full scale of one synapse, worst of four quadrants against "
         "+-1 uA", "%", EXTRACTED, "tt", number(run.row("fullscale", "tt"), 2)],
        ["Offset current, sigma of 30 mismatch samples", "nA", EXTRACTED,
         "tt", number(run.row("offset", "tt, sigma of 30 samples"), 1)],
        ["Odd part at w = 0, x = +-100 mV, sigma of 30 samples", "nA",
         EXTRACTED, "tt",
         number(run.row("odd_input", "tt, sigma of 30 samples"), 1)],
        ["Odd part at x = 0, w = +-100 mV, sigma of 30 samples", "nA",
         EXTRACTED, "tt",
         number(run.row("odd_weight", "tt, sigma of 30 samples"), 1)],
        ["Supply power, four synapses active", "uW", EXTRACTED, "tt",
         number(run.row("power", "tt"), 0)],
        ["Power-down current from VDD", "nA", EXTRACTED, "ff_hot",
         number(run.printed("powerdown", "ff_hot", "idd_na", "run.log"), 1)],
        ["Power-down current from every driven pin, worst of the "
         "common-mode square", "nA", EXTRACTED, "ff_hot",
         number(max(run.square("powerdown_total", "ff_hot")), 1)],
        ["Area of the drawn array", "um^2",
         "signoff run of synapse_array, layout", "any",
         number(area(array_folder), 0)],
    ]

    return "\n\n".join([
        ".. Generated by doc/tables.py from build/signoff/mimquad and "
        "build/signoff/synapse_array; do not edit.",
        "Transfer\n--------",
        table(header, transfer),
        "Dynamics, noise and offset\n--------------------------",
        table(header, dynamic),
        "Common-mode square\n------------------",
        "Each span covers the centre and the four corners of the square of "
        "the inputs' common mode from 0.275 to 0.325 V by the weights' from "
        "0.775 to 0.825 V.",
        table(header, square),
        "Enable levels\n-------------",
        "VIL is the highest EN at which the power-down current from every "
        "driven pin stays at or under 200 nA on a 500 us ramp up. VIH is the "
        "lowest EN at which the row stays fully awake on a 500 us ramp down.",
        table(header, enable),
        "Pin currents\n------------",
        "Each current is positive into the pin, with every synapse at full "
        "scale. The power-down VREF current is that of the VREF source and "
        "includes the current of the 100 kOhm load, while the active VREF "
        "current is the pin's own. The supply figures are in the "
        "single-corner table.",
        table(["Pin", "Unit", "Source", "Active, tt", "Power-down, ff_hot"],
              pins),
        "Model parameters\n----------------",
        table(header, parameters),
        "Single-corner figures\n---------------------",
        table(["Parameter", "Unit", "Source", "Corner", "Value"], single),
    ]) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--run", type=Path, default=ROOT / "build/signoff/mimquad")
    parser.add_argument("--array", type=Path,
                        default=ROOT / "build/signoff/synapse_array")
    parser.add_argument("--out", type=Path,
                        default=ROOT / "doc/characteristics.rst")
    args = parser.parse_args()
    try:
        text = build(Run(args.run), args.array)
    except (RecordError, KeyError) as error:
        print(f"Error: {error}")
        return 1
    args.out.write_text(text)
    say(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
