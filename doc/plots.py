"""Datasheet plots.

doc/plots.py draws doc/transfer.png, doc/thd.png, doc/noise.png and
doc/wakeup.png from two runs: the spec folder of a sign-off run of
signoff/mimquad.toml (the model, noise and excursion benches per corner, and
values.csv) and the spec folder of a run of the transfer bench of
benches/records.toml. Each PNG names this script and the runs in its
metadata.
"""

import argparse
import os
import re
import sys
from itertools import count, cycle
from pathlib import Path

# keep BLAS to one thread on the shared machine
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import matplotlib  # noqa: E402

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from mimquad import RecordError, measure  # noqa: E402
from mimquad.post import log_figure, scale_of  # noqa: E402
from mimquad.raw import read_raw, select  # noqa: E402
from mimquad.records import (SINE_FREQ, corner_model, model_thd,  # noqa: E402
                             read_text, row_values)

SCRIPT = "doc/plots.py"
SIZE = (6.4, 4.0)
DPI = 100
MAX_BYTES = 150_000
CORNER_ORDER = ("tt", "ss_cold", "ss_hot", "ff_hot", "ff_cold_wcs")
COLOURS = ("#1f4e9c", "#c0392b", "#e08a1e", "#2e8b57", "#7b4fa0", "#555555")
DASHES = ("-", "--", ":", "-.", (0, (5, 1, 1, 1)), (0, (1, 2)))
MARKERS = ("o", "s", "^", "D", "v", "x")

# THD of the model, on the sine of the records
THD_WEIGHT = 0.1
THD_AMPLITUDES = np.arange(2, 21) * 0.005
THD_SPEC_AMPLITUDE = 0.08
THD_LIMIT_DB = -30

# Wake-up records of the excursion bench and the limit of its row
EXCURSION_RUNS = {"positive_100k": "+, 100 kOhm", "positive_2p": "+, 2 pF",
                  "negative_100k": "-, 100 kOhm", "negative_2p": "-, 2 pF"}
EXCURSION_LIMIT = 0.3
EXCURSION_TOLERANCE = 1e-3
WAKE_NAMES = ("first wake", "after sleep")
WAKEUP_SPAN = (-0.5, 4)
NOISE_LINE = re.compile(r"^noise plot \S+ at w0 = (\S+) V", re.MULTILINE)


def say(text):
    print(f"plots: {text}", file=sys.stderr, flush=True)


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) \
        else str(path)


def run_folder(spec, bench, corner):
    folder = Path(spec) / bench / corner
    if not folder.is_dir():
        raise RecordError(f"{folder} does not exist, so there is no {bench} "
                          f"run at {corner}")
    return folder


def ordered(corners):
    return sorted(corners, key=lambda corner: (
        CORNER_ORDER.index(corner) if corner in CORNER_ORDER
        else len(CORNER_ORDER), corner))


def bench_corners(spec, bench):
    folder = Path(spec) / bench
    corners = [path.name for path in folder.glob("*") if path.is_dir()] \
        if folder.is_dir() else []
    if not corners:
        raise RecordError(f"{folder} holds no corner of the {bench} bench")
    return ordered(corners)


# Read the records

def read_transfer(spec):
    """Input and current of the transfer bench at tt, for each weight."""
    path = run_folder(spec, "transfer", "tt") / "transfer.raw"
    plot = select(read_raw(path), "input", "weight", "current")
    if plot.is_complex:
        raise RecordError(f"{path}: the transfer record is complex")
    inputs = plot.vector("input").real
    weights = plot.vector("weight").real
    currents = plot.vector("current").real
    curves = {}
    for weight in np.unique(weights):
        chosen = weights == weight
        if np.count_nonzero(chosen) < 2:
            raise RecordError(f"{path}: one point at w = {weight:g} V")
        order = np.argsort(inputs[chosen])
        curves[float(weight)] = (inputs[chosen][order],
                                 currents[chosen][order])
    say(f"read {shown(path)}: {len(curves)} weights, "
        f"{inputs.size} points")
    return curves


def read_noise(spec, corner):
    """Frequency and output noise current density at w0 = 0."""
    folder = run_folder(spec, "noise", corner)
    text = read_text(folder / "run.log")
    measure.check_log(text)
    rt = log_figure(text, "rt")

    # the deck names the weight of each spectrum in the order it writes them
    weights = NOISE_LINE.findall(text)
    if not weights or float(weights[0]) != 0:
        raise RecordError(f"{folder / 'run.log'}: the first noise spectrum "
                          "is not named as the one at w0 = 0")
    path = folder / "noise.raw"
    plot = next((plot for plot in read_raw(path)
                 if plot.has("onoise_spectrum")), None)
    if plot is None:
        raise RecordError(f"{path}: no plot holds onoise_spectrum")
    freq = scale_of(plot, "frequency")
    density = np.abs(plot.vector("onoise_spectrum")) / rt
    say(f"read {shown(path)}: {freq.size} points, RT {rt / 1e3:.4g} kOhm")
    return freq, density


def crossings(time, signal, level):
    """Times where signal crosses level, rising and falling, in order."""
    above = signal >= level
    edges = []
    for index in np.flatnonzero(above[:-1] != above[1:]):
        fraction = ((level - signal[index])
                    / (signal[index + 1] - signal[index]))
        edges.append((time[index] + fraction * (time[index + 1]
                                                  - time[index]),
                      bool(above[index + 1])))
    return edges


def wake_windows(path, time, enable):
    """Start and end of each stretch with the enable high."""
    edges = crossings(time, enable, (enable.min() + enable.max()) / 2)
    windows = []
    for number, (start, rising) in enumerate(edges):
        if not rising:
            continue
        ends = [when for when, up in edges[number + 1:] if not up]
        windows.append((start, ends[0] if ends else time[-1]))
    if len(windows) != len(WAKE_NAMES):
        raise RecordError(f"{path}: {len(windows)} rising enable edges, "
                          f"not {len(WAKE_NAMES)}")
    return windows


def read_excursion(spec, corner):
    """Worst rise and worst dip of OUT - VREF after an enable edge.

    Each is a dict with the time after its edge, OUT - VREF, its extreme
    and a label naming the run and the wake.
    """
    folder = run_folder(spec, "excursion", corner)
    rise = dip = None
    for run, label in EXCURSION_RUNS.items():
        path = folder / f"excursion_{run}.raw"
        plot = select(read_raw(path), "v(out)", "v(vref)", "v(en)")
        time = scale_of(plot, "time")
        swing = measure.finite_samples(
            "OUT - VREF", plot.vector("v(out)").real
            - plot.vector("v(vref)").real)
        enable = plot.vector("v(en)").real
        for name, (start, end) in zip(WAKE_NAMES,
                                      wake_windows(path, time, enable)):
            inside = (time >= start) & (time <= end)
            if np.count_nonzero(inside) < 2:
                raise RecordError(f"{path}: no samples after the edge at "
                                  f"{start * 1e6:.4g} us")
            record = {"time": time[inside] - start, "swing": swing[inside],
                      "label": f"{corner}, {label}, {name}"}
            high, low = swing[inside].max(), swing[inside].min()
            if rise is None or high > rise["extreme"]:
                rise = dict(record, extreme=high)
            if dip is None or low < dip["extreme"]:
                dip = dict(record, extreme=low)
        say(f"read {shown(path)}: {len(WAKE_NAMES)} wakes")
    return rise, dip


# Draw the figures

def save(figure, path, source):
    figure.savefig(path, dpi=DPI,
                   metadata={"Software": SCRIPT, "Source": source})
    plt.close(figure)
    size = path.stat().st_size
    if size >= MAX_BYTES:
        raise RecordError(f"{path} is {size} bytes, over {MAX_BYTES}")
    say(f"wrote {shown(path)} ({size / 1e3:.1f} kB)")


def draw_transfer(curves, synapse):
    figure, (upper, lower) = plt.subplots(2, 1, figsize=SIZE, sharex=True,
                                          height_ratios=(3, 1))
    colours = plt.get_cmap("plasma")(np.linspace(0, 0.85, len(curves)))
    for colour, (weight, (inputs, currents)) in zip(colours, curves.items()):
        upper.plot(inputs * 1e3, currents * 1e6, color=colour, linewidth=4,
                   alpha=0.35)
        grid = np.linspace(inputs[0], inputs[-1], 201)
        upper.plot(grid * 1e3, synapse.current(grid, weight) * 1e6,
                   color=colour, linestyle="--", linewidth=1.2,
                   label=f"w = {weight * 1e3:+.0f} mV")
        error = synapse.current(inputs, weight) - currents
        lower.plot(inputs * 1e3, error * 1e9, color=colour, linewidth=1.2)

    # add the line styles to the legend
    upper.plot([], [], color="black", linewidth=4, alpha=0.35,
               label="transistors")
    upper.plot([], [], color="black", linestyle="--", linewidth=1.2,
               label="model")
    upper.set_ylabel("Output current (uA)")
    upper.set_title("One synapse at tt, extracted array")
    upper.legend(fontsize="small", loc="center left",
                 bbox_to_anchor=(1.01, 0.5))
    lower.set_ylabel("Model error\n(nA)")
    lower.set_xlabel("Input x (mV)")
    for axes in (upper, lower):
        axes.grid(True, alpha=0.3)
    figure.tight_layout()
    return figure


def draw_thd(models, measured):
    figure, axes = plt.subplots(figsize=SIZE)
    # Corners with the same MOS models give curves that lie on each other,
    # so each corner gets its own dash pattern and a thinner line than the last.
    styles = zip(cycle(COLOURS), cycle(DASHES), count())
    for (colour, dash, index), (corner, synapse) in zip(styles,
                                                         models.items()):
        curve = [model_thd(synapse, amplitude, THD_WEIGHT)[2]
                 for amplitude in THD_AMPLITUDES]
        axes.plot(THD_AMPLITUDES * 1e3, curve, color=colour, label=corner,
                  linestyle=dash, linewidth=max(3.0 - 0.4 * index, 0.8))
        axes.plot(THD_SPEC_AMPLITUDE * 1e3, measured[corner], color=colour,
                  marker=MARKERS[index % len(MARKERS)], linestyle="none",
                  markerfacecolor="none", markersize=max(9 - index, 4))

    axes.plot([], [], color="black", marker="o", linestyle="none",
              label="transistors, thd row")
    axes.axhline(THD_LIMIT_DB, color="black", linestyle="--", linewidth=1,
                 label=f"limit, {THD_LIMIT_DB} dB")
    axes.set_xlabel("Input amplitude (mV)")
    axes.set_ylabel("THD (dB)")
    axes.set_title(f"THD of one synapse at w = {THD_WEIGHT * 1e3:+.0f} mV, "
                   f"{SINE_FREQ / 1e3:g} kHz, model lines")
    axes.set_xlim(THD_AMPLITUDES[0] * 1e3, THD_AMPLITUDES[-1] * 1e3)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize="small", ncol=2)
    figure.tight_layout()
    return figure


def draw_noise(spectra, models):
    figure, axes = plt.subplots(figsize=SIZE)
    for colour, (corner, (freq, density)) in zip(cycle(COLOURS),
                                                 spectra.items()):
        axes.loglog(freq, density * 1e12, color=colour, linewidth=4,
                    alpha=0.35)
        model = np.sqrt(models[corner].noise_density(freq))
        axes.loglog(freq, model * 1e12, color=colour, linestyle="--",
                    linewidth=1.2, label=corner)

    axes.plot([], [], color="black", linewidth=4, alpha=0.35,
              label="transistors, .noise")
    axes.plot([], [], color="black", linestyle="--", linewidth=1.2,
              label="model, sqrt(Sw + Sf / f)")
    axes.set_xlim(1, 100e3)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Output noise current (pA/sqrt(Hz))")
    axes.set_title("Output noise of one synapse, inputs at zero")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize="small")
    figure.tight_layout()
    return figure


def draw_wakeup(records):
    figure, (upper, lower) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    for colour, (corner, (rise, dip)) in zip(cycle(COLOURS),
                                             records.items()):
        for axes, worst in ((upper, rise), (lower, dip)):
            axes.plot(worst["time"] * 1e6, worst["swing"] * 1e3,
                      color=colour, label=worst["label"])

    # mark the limit of the excursion row on both panels
    for axes, sign, title in ((upper, 1, "Worst rise"),
                              (lower, -1, "Worst dip")):
        axes.axhline(sign * EXCURSION_LIMIT * 1e3, color="black",
                     linestyle="--", linewidth=1)
        axes.axhline(0, color="black", linewidth=0.5)
        axes.set_ylim(-1.1 * EXCURSION_LIMIT * 1e3,
                      1.1 * EXCURSION_LIMIT * 1e3)
        axes.set_ylabel(f"{title}\nOUT - VREF (mV)")
        axes.grid(True, alpha=0.3)
        axes.legend(fontsize=5.5,
                    loc="lower right" if sign > 0 else "upper right")
    lower.set_xlim(*WAKEUP_SPAN)
    lower.set_xlabel("Time after the enable edge (us)")
    upper.set_title("Wake-up, four synapses at full scale, worst run per "
                    "corner")
    figure.tight_layout()
    return figure


def draw(spec, transfer, out):
    """Read every record first, so that a missing one leaves doc/ as it is."""
    say(f"reading the sign-off run {shown(spec)} and the transfer run "
        f"{shown(transfer)}")
    for folder in (spec, transfer):
        if not Path(folder).is_dir():
            raise RecordError(f"{folder} does not exist")

    # read the models and the THD row at each corner
    corners = bench_corners(spec, "model")
    models = {corner: corner_model(spec, corner) for corner in corners}
    say(f"read the model at {', '.join(corners)}")
    measured = row_values(spec, "thd", "dB")
    unmatched = sorted(set(measured) ^ set(models))
    if unmatched:
        raise RecordError(f"the model bench and the thd row of values.csv "
                          f"do not cover the same corners "
                          f"({', '.join(unmatched)} in one only)")
    if "tt" not in models:
        raise RecordError(f"{Path(spec) / 'model'} holds no tt run")

    # read the transfer, noise and wake-up records
    curves = read_transfer(transfer)
    noise_corners = bench_corners(spec, "noise")
    if "tt" not in noise_corners:
        raise RecordError(f"{Path(spec) / 'noise'} holds no tt run")
    lacking = [corner for corner in noise_corners if corner not in models]
    if lacking:
        raise RecordError(f"no model run at {', '.join(lacking)}, where "
                          "the noise bench ran")
    spectra = {corner: read_noise(spec, corner) for corner in noise_corners}
    wake_corners = bench_corners(spec, "excursion")
    wakeups = {corner: read_excursion(spec, corner)
               for corner in wake_corners}

    # check the records against the excursion row, so that the plot
    # shows the runs that the row judged
    judged = row_values(spec, "wakeup_excursion", "V")
    for corner, (rise, dip) in wakeups.items():
        if corner not in judged:
            raise RecordError(f"values.csv has no wakeup_excursion value "
                              f"at {corner}")
        worst = max(rise["extreme"], -dip["extreme"])
        if abs(worst - judged[corner]) > EXCURSION_TOLERANCE:
            raise RecordError(f"excursion records at {corner} reach "
                              f"{worst:.4g} V, but the wakeup_excursion row "
                              f"reads {judged[corner]:.4g} V")

    # draw and write the pictures
    out.mkdir(parents=True, exist_ok=True)
    model_source = f"{shown(spec)}/model/*/command.log"
    save(draw_transfer(curves, models["tt"]), out / "transfer.png",
         f"{shown(transfer)}/transfer/tt/transfer.raw (transfer bench, "
         f"extracted array at tt) and {shown(spec)}/model/tt/command.log")
    save(draw_thd(models, measured), out / "thd.png",
         f"{model_source} at {', '.join(models)} and the thd row of "
         f"{shown(spec)}/values.csv")
    save(draw_noise(spectra, models), out / "noise.png",
         f"{shown(spec)}/noise/*/noise.raw at {', '.join(spectra)} and "
         f"{model_source}")
    save(draw_wakeup(wakeups), out / "wakeup.png",
         f"{shown(spec)}/excursion/*/excursion_*.raw at "
         f"{', '.join(wakeups)} and the wakeup_excursion row of "
         f"{shown(spec)}/values.csv")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet plots.")
    parser.add_argument("signoff", type=Path,
                        help="spec folder of the sign-off run, such as "
                        "build/signoff/mimquad/spec")
    parser.add_argument("transfer", type=Path,
                        help="spec folder of the transfer run, such as "
                        "build/signoff/records.sim.transfer/spec")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    args = parser.parse_args(argv)
    try:
        draw(args.signoff, args.transfer, args.out)
    except (RecordError, ValueError, OSError) as error:
        print(f"Error: plots.py: {error}", file=sys.stderr)
        return 1
    say("done")
    return 0


if __name__ == "__main__":
    sys.exit(main())
