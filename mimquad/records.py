"""Long records of the synapse row."""

import csv
import math
import os
import re
import sys
from pathlib import Path

# keep BLAS to one thread on the shared machine
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

from mimquad import RecordError, measure  # noqa: E402
from mimquad.model import Synapse, read_figures  # noqa: E402
from mimquad.modelbench import (deck_cells, environment, fixture,  # noqa: E402
                                simulate)
from mimquad.post import Parser  # noqa: E402
from mimquad.raw import gather, read_raw  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot", "ff_cold_wcs")
SYNAPSES = 4
FULL_SCALE = 0.1

# Common modes of the inputs and weights in benches/row.inc
INPUT_COMMON = 0.3
WEIGHT_COMMON = 0.8
DRIVE_TOLERANCE = 1e-6

# Sine of the THD tables, sampled on the grid that thd_db resamples to
SINE_FREQ = 1e3
SINE_PERIODS = 64
AMPLITUDES = np.arange(1, 11) * 0.01
WEIGHTS = np.array([-0.1, -0.08, -0.06, -0.04, -0.02,
                    0.02, 0.04, 0.06, 0.08, 0.1])
SPEC_AMPLITUDE = 0.08
SPEC_WEIGHT = 0.1

INPUT_COLUMNS = tuple(f"x{index}" for index in range(SYNAPSES))
WEIGHT_COLUMNS = tuple(f"w{index}" for index in range(SYNAPSES))
OUT_FIGURE = re.compile(r"^out_v_(\d+)$")
DRIVE_LINE = re.compile(r"vector (\d+) of \d+: .*x = ([-+\d. ]+) mV, "
                        r"w = ([-+\d. ]+) mV")


def progress(text):
    print(f"records: {text}", file=sys.stderr, flush=True)


def millivolts(values, decimals=3):
    return " ".join(f"{value * 1e3:+.{decimals}f}" for value in values)


# Feature vectors

def read_vectors(path, count=None):
    """Inputs, weights and a tag of each row of the vector table, in V."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise RecordError(f"{path}: cannot be read ({error.strerror})") \
            from None
    reader = csv.DictReader(text.splitlines())
    missing = [name for name in INPUT_COLUMNS + WEIGHT_COLUMNS
               if name not in (reader.fieldnames or [])]
    if missing:
        raise RecordError(f"{path}: no column {', '.join(missing)}")

    inputs, weights, tags = [], [], []
    for number, row in enumerate(reader):
        try:
            inputs.append([float(row[name]) for name in INPUT_COLUMNS])
            weights.append([float(row[name]) for name in WEIGHT_COLUMNS])
        except (TypeError, ValueError):
            raise RecordError(f"{path}: row {number} holds a value that is "
                              "not a number") from None
        tags.append(f"beat {row.get('beat', '?')} ({row.get('label', '?')}), "
                    f"{row.get('weights', '?')} weights")

    if count is not None:
        if count < 1:
            raise ValueError(f"count {count} must be 1 or more")
        if len(inputs) < count:
            raise RecordError(f"{path}: {len(inputs)} vectors, fewer than "
                              f"the {count} asked for")
        inputs, weights, tags = inputs[:count], weights[:count], tags[:count]
    if not inputs:
        raise RecordError(f"{path}: no vectors")

    inputs = measure.finite_samples("inputs", inputs)
    weights = measure.finite_samples("weights", weights)
    if max(np.max(np.abs(inputs)), np.max(np.abs(weights))) > FULL_SCALE:
        raise RecordError(f"{path}: an input or weight lies outside "
                          f"+-{FULL_SCALE * 1e3:g} mV")
    return inputs, weights, tags


# Weighted-sum bench

def drive_lines(x, w):
    """alter lines that set the four synapses to inputs x and weights w."""
    lines = []
    for index in range(SYNAPSES):
        lines += [
            f"alter vinp{index} dc = {INPUT_COMMON + x[index] / 2:.9g}",
            f"alter vinn{index} dc = {INPUT_COMMON - x[index] / 2:.9g}",
            f"alter vwp{index} dc = {WEIGHT_COMMON + w[index] / 2:.9g}",
            f"alter vwn{index} dc = {WEIGHT_COMMON - w[index] / 2:.9g}",
        ]
    return lines


def drive_names():
    return [f"drive_{name}" for name in INPUT_COLUMNS + WEIGHT_COLUMNS]


def write_sum_deck(folder, header, netlist, inputs, weights):
    cells = deck_cells(netlist, [("spice/mimquad.spice", "mimquad"),
                                 ("spice/tia.spice", "tia")])

    # run one op per vector and read the drives back
    count = len(inputs)
    control = [f"let row_out = vector({count})",
               f"let row_sum = vector({count})"]
    control += [f"let {name} = vector({count})" for name in drive_names()]
    for index, (x, w) in enumerate(zip(inputs, weights)):
        control += [f"* vector {index}", *drive_lines(x, w), "op",
                    f"let row_out[{index}] = v(out) - v(vref)",
                    f"let row_sum[{index}] = v(xrow.sum) - v(vref)"]
        for synapse in range(SYNAPSES):
            control += [
                f"let drive_x{synapse}[{index}] = "
                f"v(inp{synapse}_s) - v(inn{synapse}_s)",
                f"let drive_w{synapse}[{index}] = "
                f"v(wp{synapse}_s) - v(wn{synapse}_s)",
            ]
    control.append("write weighted_sum.raw row_out row_sum "
                   + " ".join(drive_names()))

    deck = "\n".join([
        "* Weighted sum of feature vectors through the row",
        f".include {header}",
        f".include {netlist}",
        cells,
        fixture("row.inc"),
        "xrow vdd 0 en inp0 inn0 wp0 wn0 inp1 inn1 wp1 wn1 inp2 inn2 wp2 wn2 "
        "inp3 inn3 wp3 wn3 vref out mimquad",
        ".control",
        *control,
        ".endc",
        ".end",
        "",
    ])
    path = Path(folder) / "weighted_sum.sp"
    path.write_text(deck)
    return path


def real_record(plots, name, count):
    values = gather(plots, name)
    if np.iscomplexobj(values) and np.any(values.imag):
        raise RecordError(f"{name} is complex, not a DC record")
    values = measure.finite_samples(name, np.real(values))
    if values.size != count:
        raise RecordError(f"{name} holds {values.size} values, against "
                          f"{count} vectors")
    return values


def read_sum(path, inputs, weights):
    """OUT - VREF and SUM - VREF of each vector.

    The drives that each op ran with are checked against the table first.
    """
    plots = read_raw(path)
    count = len(inputs)
    out = real_record(plots, "row_out", count)
    summing = real_record(plots, "row_sum", count)
    drives = np.column_stack([real_record(plots, name, count)
                              for name in drive_names()])
    intended = np.column_stack([inputs, weights])
    wrong = np.argwhere(np.abs(drives - intended) > DRIVE_TOLERANCE)
    if wrong.size:
        index, column = wrong[0]
        raise RecordError(f"{path}: vector {index} ran with "
                          f"{drive_names()[column]} = "
                          f"{drives[index, column]:.6g} V, not "
                          f"{intended[index, column]:.6g} V")
    return out, summing


def run_bench(args):
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    folder = Path(environment("SIGNOFF_DIR"))
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
    inputs, weights, tags = read_vectors(args.vectors, args.count)
    progress(f"summing {len(inputs)} vectors at {corner}")
    for index, (x, w, tag) in enumerate(zip(inputs, weights, tags)):
        progress(f"vector {index} of {len(inputs)}: {tag}, "
                 f"x = {millivolts(x)} mV, w = {millivolts(w)} mV")

    deck = write_sum_deck(folder, header, netlist, inputs, weights)
    simulate(deck, say=progress)
    out, summing = read_sum(folder / "weighted_sum.raw", inputs, weights)
    figures = [(f"out_v_{index}", value) for index, value in enumerate(out)]
    figures += [(f"sum_v_{index}", value)
                for index, value in enumerate(summing)]
    return figures


# Model THD

def sine_record(synapse, amplitude, weight, freq=SINE_FREQ,
                periods=SINE_PERIODS):
    """Time and output current of one synapse with a sine on its input."""
    samples = measure.SAMPLES_PER_PERIOD
    time = np.arange(periods * samples + 1) / (samples * freq)
    x = amplitude * np.sin(2 * np.pi * freq * time)
    return time, synapse.current(x, weight)


def model_thd(synapse, amplitude, weight, freq=SINE_FREQ,
              periods=SINE_PERIODS):
    """Waveform of the model and its THD in dB over whole periods."""
    if weight == 0:
        raise ValueError("at w = 0 the output has no fundamental")
    time, current = sine_record(synapse, amplitude, weight, freq, periods)
    thd = measure.thd_db(time, current, freq, 0.0, periods / freq)
    return time, current, thd


def thd_table(synapse):
    """THD in dB over AMPLITUDES (rows) and WEIGHTS (columns)."""
    return np.array([[model_thd(synapse, amplitude, weight)[2]
                      for weight in WEIGHTS] for amplitude in AMPLITUDES])


def worst_cell(table):
    row, column = np.unravel_index(np.argmax(table), table.shape)
    return table[row, column], AMPLITUDES[row], WEIGHTS[column]


# Weighted sum of the model

def full_scale_sum(synapse):
    """RT G sum(x w) with every synapse at full scale, in V."""
    return float(synapse.ideal_output(np.full(SYNAPSES, FULL_SCALE),
                                      np.full(SYNAPSES, FULL_SCALE)))


def sum_errors_pct(synapse, inputs, weights):
    """Row output less RT G sum(x w), in % of the full-scale sum."""
    error = (synapse.row_output(inputs, weights)
             - synapse.ideal_output(inputs, weights))
    return error / full_scale_sum(synapse) * 100


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = measure.finite_samples("values", values).ravel()
    if values.size == 0:
        raise ValueError("no values")
    return float(values[np.argmax(np.abs(values))])


def distribution(errors):
    errors = measure.finite_samples("errors", errors)
    return dict(mean=float(np.mean(errors)), std=float(np.std(errors)),
                worst=worst(errors),
                p95=float(np.percentile(np.abs(errors), 95)))


# Sim folders

def read_text(path):
    try:
        return Path(path).read_text(errors="replace")
    except OSError as error:
        raise RecordError(f"{path}: cannot be read ({error.strerror})") \
            from None


def bench_figures(spec, bench, corner):
    """Figures that a command bench printed at one corner of a spec folder."""
    path = Path(spec) / bench / corner / "command.log"
    text = read_text(path)
    errors = [line for line in text.splitlines() if line.startswith("Error")]
    if errors:
        raise RecordError(f"{path}: {errors[0]}")
    return read_figures(text), text


def corner_model(spec, corner):
    figures, _ = bench_figures(spec, "model", corner)
    try:
        return Synapse.from_figures(figures)
    except RecordError as error:
        raise RecordError(f"{corner}: {error}") from None


def row_values(spec, row, unit):
    """Value of one row of the spec folder's values.csv at each corner."""
    path = Path(spec) / "values.csv"
    values = {}
    for line in csv.DictReader(read_text(path).splitlines()):
        if line.get("row") != row:
            continue
        corner = line.get("where")
        if corner in values:
            raise RecordError(f"{path}: two {row} values at {corner}")
        if line.get("unit") != unit:
            raise RecordError(f"{path}: {row} at {corner} is in "
                              f"'{line.get('unit')}', not {unit}")
        try:
            values[corner] = float(line.get("value"))
        except (TypeError, ValueError):
            values[corner] = math.nan
        if not math.isfinite(values[corner]):
            raise RecordError(f"{path}: {row} at {corner} is "
                              f"'{line.get('value')}', not a number")
    if not values:
        raise RecordError(f"{path}: no line of row {row}")
    return values


def transistor_thd(spec, corners):
    """THD row value in dB at each corner, from values.csv."""
    values = row_values(spec, "thd", "dB")
    missing = [corner for corner in corners if corner not in values]
    if missing:
        raise RecordError(f"{Path(spec) / 'values.csv'}: no thd value at "
                          f"{', '.join(missing)}")
    return {corner: values[corner] for corner in corners}


def transistor_sums(spec, inputs, weights):
    """OUT - VREF and SUM - VREF per vector, from the weighted_sum bench.

    The bench's own progress lines name the drives, which must match the
    first rows of the vector table.
    """
    figures, text = bench_figures(spec, "weighted_sum", "tt")
    numbers = sorted(int(match.group(1)) for match in
                     map(OUT_FIGURE.match, figures) if match)
    if not numbers:
        raise RecordError(f"{spec}: the weighted_sum bench printed no "
                          "out_v figures")
    if numbers != list(range(len(numbers))):
        raise RecordError(f"{spec}: out_v figures are not numbered "
                          f"0 to {len(numbers) - 1}")
    count = len(numbers)
    if count > len(inputs):
        raise RecordError(f"{count} transistor vectors, more than the "
                          f"{len(inputs)} in the table")
    missing = [f"sum_v_{index}" for index in range(count)
               if f"sum_v_{index}" not in figures]
    if missing:
        raise RecordError(f"{spec}: no figure {missing[0]}")

    # compare the logged drives with the table
    logged = {int(match.group(1)): match.groups()[1:]
              for match in DRIVE_LINE.finditer(text)}
    for index in range(count):
        if index not in logged:
            raise RecordError(f"{spec}: no drive line for vector {index}")
        try:
            ran = np.array(" ".join(logged[index]).split(), dtype=float)
        except ValueError:
            raise RecordError(f"{spec}: the drive line of vector {index} "
                              "holds a value that is not a number") from None
        expected = np.concatenate([inputs[index], weights[index]])
        if ran.size != expected.size or np.any(
                np.abs(ran * 1e-3 - expected) > DRIVE_TOLERANCE):
            raise RecordError(f"vector {index} ran with other inputs or "
                              "weights than the table holds")

    out = np.array([figures[f"out_v_{index}"] for index in range(count)])
    summing = np.array([figures[f"sum_v_{index}"] for index in range(count)])
    return out, summing


# Text output

def table(headings, rows):
    cells = [headings] + [[str(cell) for cell in row] for row in rows]
    widths = [max(len(row[column]) for row in cells)
              for column in range(len(headings))]
    lines = ["  ".join(cell.rjust(width) for cell, width in zip(row, widths))
             for row in cells]
    lines.insert(1, "  ".join("-" * width for width in widths))
    return lines


def describe(synapse):
    return (f"G {synapse.g * 1e6:.2f} uA/V^2, a2 {synapse.a2:.3g} /V, "
            f"a3 {synapse.a3:.4g} /V^2, b2 {synapse.b2:.3g} /V, "
            f"b3 {synapse.b3:.4g} /V^2, Ioff {synapse.ioff * 1e9:.3g} nA, "
            f"RT {synapse.rt / 1e3:.3f} kOhm")


def thd_section(models, tables):
    lines = ["Model THD of one synapse",
             "",
             f"The input is a {SINE_FREQ / 1e3:g} kHz sine over "
             f"{SINE_PERIODS} periods, and THD in dB counts harmonics "
             "2 to 10 of the output current. The weight w = 0 is left out "
             "because the output then has no fundamental.",
             ""]
    headings = ["A \\ w (mV)"] + [f"{weight * 1e3:+.0f}" for weight in WEIGHTS]
    for corner, synapse in models.items():
        rows = [[f"{amplitude * 1e3:.0f}"] + [f"{value:.1f}" for value in row]
                for amplitude, row in zip(AMPLITUDES, tables[corner])]
        value, amplitude, weight = worst_cell(tables[corner])
        lines += [f"{corner}: {describe(synapse)}", *table(headings, rows),
                  f"Worst {value:.1f} dB at A = {amplitude * 1e3:.0f} mV, "
                  f"w = {weight * 1e3:+.0f} mV", ""]
    return lines


def spec_point_section(models, transistors):
    rows = []
    for corner, synapse in models.items():
        model = model_thd(synapse, SPEC_AMPLITUDE, SPEC_WEIGHT)[2]
        rows.append([corner, f"{model:.2f}", f"{transistors[corner]:.2f}",
                     f"{model - transistors[corner]:+.2f}"])
    return [f"THD at the specification's point (A = "
            f"{SPEC_AMPLITUDE * 1e3:.0f} mV, w = {SPEC_WEIGHT * 1e3:+.0f} mV)",
            "",
            *table(["Corner", "Model (dB)", "Transistors (dB)",
                    "Model - transistors (dB)"], rows),
            ""]


def sum_section(models, inputs, weights):
    rows = []
    for corner, synapse in models.items():
        stats = distribution(sum_errors_pct(synapse, inputs, weights))
        rows.append([corner, f"{full_scale_sum(synapse) * 1e3:.1f}",
                     f"{stats['mean']:+.3f}", f"{stats['std']:.3f}",
                     f"{stats['worst']:+.3f}", f"{stats['p95']:.3f}"])
    return [f"Model row output against RT G sum(x w) over {len(inputs)} "
            "feature vectors",
            "",
            "Errors are in % of the full-scale sum 4 RT G (100 mV)^2 of the "
            "same corner, and the 95th percentile is of their magnitude.",
            "",
            *table(["Corner", "Full scale (mV)", "Mean (%)", "Std (%)",
                    "Worst (%)", "95th pct (%)"], rows),
            ""]


def transistor_section(synapse, inputs, weights, measured, summing):
    count = len(measured)
    model = synapse.row_output(inputs[:count], weights[:count])
    ideal = synapse.ideal_output(inputs[:count], weights[:count])
    full = full_scale_sum(synapse)
    difference = measured - model
    rows = [[index, f"{measured[index] * 1e3:+.3f}",
             f"{model[index] * 1e3:+.3f}", f"{ideal[index] * 1e3:+.3f}",
             f"{difference[index] * 1e3:+.3f}",
             f"{difference[index] / full * 100:+.3f}",
             f"{summing[index] * 1e3:+.3f}",
             f"{(difference[index] - summing[index]) * 1e3:+.3f}"]
            for index in range(count)]
    return [f"Transistors against the model at tt, first {count} vectors",
            "",
            "The model gives RT times the synapse currents, so it leaves out "
            "the TIA's input offset (SUM - VREF), which is listed with the "
            "difference that remains without it.",
            "",
            *table(["Vector", "Transistors (mV)", "Model (mV)", "Ideal (mV)",
                    "Difference (mV)", "Difference (%)", "SUM - VREF (mV)",
                    "Less SUM - VREF (mV)"], rows),
            f"The worst difference is {worst(difference) * 1e3:+.3f} mV "
            f"({worst(difference) / full * 100:+.3f} % of the full-scale "
            f"sum {full * 1e3:.1f} mV), and "
            f"{worst(difference - summing) * 1e3:+.3f} mV without "
            "SUM - VREF.",
            ""]


def run_report(args):
    output = Path(args.out) / "records.txt"
    output.unlink(missing_ok=True)
    corners = [corner.strip() for corner in args.corners.split(",")
               if corner.strip()]
    if not corners:
        raise ValueError("no corners given")

    # read every input before the long tables
    spec = Path(args.sim) / "spec"
    progress(f"reading the model at {', '.join(corners)} from {args.sim}")
    models = {corner: corner_model(spec, corner) for corner in corners}
    transistors = transistor_thd(spec, corners)
    inputs, weights, _ = read_vectors(args.vectors)
    progress(f"read {len(inputs)} vectors from {args.vectors}")
    measured = summing = None
    if args.weighted:
        if "tt" not in models:
            raise RecordError("the transistor sums need the model at tt")
        measured, summing = transistor_sums(Path(args.weighted) / "spec",
                                            inputs, weights)
        progress(f"read {len(measured)} transistor sums from {args.weighted}")

    # tabulate the model THD
    tables = {}
    for corner, synapse in models.items():
        progress(f"THD table at {corner}")
        tables[corner] = thd_table(synapse)

    lines = thd_section(models, tables)
    lines += spec_point_section(models, transistors)
    lines += sum_section(models, inputs, weights)
    if measured is not None:
        lines += transistor_section(models["tt"], inputs, weights, measured,
                                    summing)

    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text("\n".join(lines) + "\n")
    progress(f"wrote {output}")
    return lines


def parser():
    top = Parser(prog="python -m mimquad.records")
    commands = top.add_subparsers(dest="command", required=True,
                                  parser_class=Parser)

    bench = commands.add_parser("weighted-sum-bench")
    bench.add_argument("--vectors", required=True)
    bench.add_argument("--count", type=int, required=True)

    report = commands.add_parser("report")
    report.add_argument("--sim", required=True,
                        help="sim folder of the model and thd benches")
    report.add_argument("--vectors", required=True)
    report.add_argument("--weighted",
                        help="sim folder of the weighted_sum bench at tt")
    report.add_argument("--corners", default=",".join(CORNERS))
    report.add_argument("--out", default="build/records")
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        if args.command == "weighted-sum-bench":
            figures = run_bench(args)
        else:
            lines = run_report(args)
    except (RecordError, ValueError, OSError) as error:
        print(f"Error: {error}")
        return 1

    if args.command == "weighted-sum-bench":
        for name, value in figures:
            print(f"{name} = {value:.6g}")
    else:
        print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
