"""Datasheet plots."""

import argparse
import os
import re
import sys
import tomllib
from itertools import count, cycle
from pathlib import Path
from types import SimpleNamespace

# keep BLAS to one thread on the shared machine
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import matplotlib  # noqa: E402

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from mimquad import RecordError, measure  # noqa: E402
from mimquad.post import (case_wakes, log_figure, ramp_powered,  # noqa: E402
                          scale_of, wake_peak, wake_window)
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

# Wake-up records of the wakeup bench
CASE_LOADS = {"positive_100k": "100 kOhm", "positive_2p": "2 pF",
              "negative_100k": "100 kOhm", "negative_2p": "2 pF",
              "zero_2p": "2 pF"}
ZERO_CASE = "zero_2p"
TRACKS = ("ramp2", "ramp4", "ramp20")
WAKE_STATES = ("ramp_2us", "ramp_4us", "ramp_20us", "sleep_20ns",
               "sleep_60ns", "sleep_400ns", "sleep_2us", "sleep_200us")
PLAIN_STATE = "ramp_2us"
SUPPLY_ON = 1.14
WAKE_VECTORS = SimpleNamespace(signal="v(out)", reference="v(vref)",
                               enable="v(en)", supply="v(vddr)")
WAKE_TOLERANCE = 1e-3
WAKEUP_TICKS = (0, 0.01, 0.1, 1, 10)
LOAD_DASHES = {"100 kOhm": "-", "2 pF": "--"}
CONFIG = ROOT / "signoff" / "mimquad.toml"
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


def supply_of(path):
    """Final VDD of a record, which the deck ramps to the corner's supply."""
    plot = select(read_raw(path), WAKE_VECTORS.supply)
    return float(plot.vector(WAKE_VECTORS.supply).real[-1])


def read_wakeup(spec, corner):
    """Every wake of every case at one corner, with its peak |OUT - VREF|.

    Each wake is a dict with the case, the start state, the peak and OUT -
    VREF against the time after the wake over the plotted span.
    """
    # The post step's reader takes a relative name as one in $SIGNOFF_DIR,
    # so every record is named by its absolute path.
    folder = run_folder(spec, "wakeup", corner).resolve()
    supply = supply_of(folder / f"excursion_{ZERO_CASE}_{TRACKS[0]}.raw")

    # find each wake as the post step does, with the supply of the record
    try:
        found = case_wakes(WAKE_VECTORS, CASE_LOADS, TRACKS, WAKE_STATES,
                           lambda case, track:
                           folder / f"excursion_{case}_{track}.raw",
                           supply, supply / 2,
                           ramp_powered(SUPPLY_ON, supply))
    except RecordError as error:
        raise RecordError(f"{folder}: {error}") from None
    wakes = [measure_wake(wake) for wake in found]
    say(f"read {shown(folder)}: {len(wakes)} wakes, VDD {supply:.4g} V")
    return wakes


def measure_wake(wake):
    time = wake["time"]
    swing = measure.finite_samples("OUT - VREF",
                                   wake["output"] - wake["reference"])

    # take the peak over the window as the post step does
    inside = wake_window(wake)
    if np.count_nonzero(inside) < 2:
        raise RecordError(f"{wake['source']}: no samples after "
                          f"{wake['state']}")
    start, peak = wake_peak(wake, swing, inside)

    # Keep the window from the wake on only. Before it, as VDD ramps or in
    # a sleep, OUT can stray further than the rows count.
    return {"case": wake["case"], "state": wake["state"], "peak": peak,
            "full_scale": wake["case"] != ZERO_CASE,
            "time": np.concatenate([[0], time[inside] - wake["start"]]),
            "swing": np.concatenate([[start], swing[inside]])}


def row_limit(name):
    """Upper limit of a spec row of the sign-off configuration."""
    paths, rows = [CONFIG], []
    while paths:
        path = paths.pop()
        try:
            config = tomllib.loads(read_text(path))
        except tomllib.TOMLDecodeError as error:
            raise RecordError(f"{path}: {error}") from None
        rows += config.get("spec", [])
        include = config.get("include", [])
        if isinstance(include, str):
            include = [include]
        paths += [ROOT / included for included in include]
    limits = [row["max"] for row in rows
              if row.get("name") == name and "max" in row]
    if len(limits) != 1:
        raise RecordError(f"{CONFIG} and its includes give {name} "
                          f"{len(limits)} upper limits, not one")
    return float(limits[0])


def worst_state(wakeups, full_scale):
    """Start state of the largest peak at any corner, beside the plain ramp."""
    wakes = [wake for wakes in wakeups.values() for wake in wakes
             if wake["full_scale"] == full_scale
             and wake["state"] != PLAIN_STATE]
    return max(wakes, key=lambda wake: wake["peak"])["state"]


def check_wakeup(spec, wakeups):
    """Hold the records to the rows that judged them."""
    for row, full_scale in (("wakeup_excursion", True),
                            ("wakeup_glitch", False)):
        judged = row_values(spec, row, "V")
        unmatched = sorted(set(judged) ^ set(wakeups))
        if unmatched:
            raise RecordError(f"the wakeup bench and the {row} row of "
                              f"values.csv do not cover the same corners "
                              f"({', '.join(unmatched)} in one only)")
        for corner, wakes in wakeups.items():
            worst = max(wake["peak"] for wake in wakes
                        if wake["full_scale"] == full_scale)
            if abs(worst - judged[corner]) > WAKE_TOLERANCE:
                raise RecordError(f"wakeup records at {corner} reach "
                                  f"{worst:.4g} V, but the {row} row reads "
                                  f"{judged[corner]:.4g} V")


def describe(state):
    kind, duration = state.split("_", 1)
    duration = re.sub(r"(\d)(\D+)$", r"\1 \2", duration.replace("p", "."))
    return f"{duration} VDD ramp" if kind == "ramp" else f"EN low {duration}"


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


def draw_wakeup(wakeups, limits):
    figure, panels = plt.subplots(2, 2, figsize=SIZE, sharex=True,
                                  sharey="row")
    states = [worst_state(wakeups, True), worst_state(wakeups, False)]
    for (row, full_scale), limit, state in zip(enumerate((True, False)),
                                               limits, states):
        for column, shown_state in enumerate((PLAIN_STATE, state)):
            axes = panels[row][column]
            for colour, wakes in zip(cycle(COLOURS), wakeups.values()):
                for wake in wakes:
                    if wake["full_scale"] != full_scale \
                            or wake["state"] != shown_state:
                        continue
                    dash = LOAD_DASHES[CASE_LOADS[wake["case"]]]
                    axes.plot(wake["time"] * 1e6, wake["swing"] * 1e3,
                              color=colour, linestyle=dash, linewidth=0.9)

            # mark the row limit either side of VREF
            for sign in (1, -1):
                axes.axhline(sign * limit * 1e3, color="black",
                             linestyle=":", linewidth=1)
            axes.axhline(0, color="black", linewidth=0.5)
            axes.set_title(describe(shown_state), fontsize="small")
            axes.tick_params(labelsize="small")
            axes.grid(True, alpha=0.3)
    panels[0][0].set_ylabel("Full scale\nOUT - VREF (mV)", fontsize="small")
    panels[1][0].set_ylabel("Zero sum\nOUT - VREF (mV)", fontsize="small")
    for axes in panels[1]:
        axes.set_xlabel("Time after the wake (us)", fontsize="small")

    # spread the first 10 ns linearly and the rest of the window by decades
    panels[1][0].set_xscale("symlog", linthresh=WAKEUP_TICKS[1],
                            linscale=0.5)
    panels[1][0].set_xlim(0, WAKEUP_TICKS[-1])
    panels[1][0].set_xticks(WAKEUP_TICKS, [f"{tick:g}"
                                           for tick in WAKEUP_TICKS])

    # show the limit and every peak, also one beyond the limit
    for axes, limit, full_scale in zip(panels[:, 0], limits, (True, False)):
        peak = max(wake["peak"] for wakes in wakeups.values()
                   for wake in wakes if wake["full_scale"] == full_scale)
        reach = 1.15 * max(limit, peak) * 1e3
        axes.set_ylim(-reach, reach)

    # name the corners, the loads and the limit once for the figure
    handles = [plt.Line2D([], [], color=colour, linewidth=1.5)
               for colour, _ in zip(cycle(COLOURS), wakeups)]
    labels = list(wakeups)
    for load, dash in LOAD_DASHES.items():
        handles.append(plt.Line2D([], [], color="black", linestyle=dash,
                                  linewidth=0.9))
        labels.append(load)
    handles.append(plt.Line2D([], [], color="black", linestyle=":",
                              linewidth=1))
    labels.append("row limit")
    figure.legend(handles, labels, loc="center right", fontsize="small")
    figure.suptitle("Wake-up of four synapses, 2 us ramp and worst start "
                    "state", fontsize="medium")
    figure.tight_layout(rect=(0, 0, 0.82, 1))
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
    wake_corners = bench_corners(spec, "wakeup")
    wakeups = {corner: read_wakeup(spec, corner) for corner in wake_corners}

    # check the records against the wake-up rows, so that the plot shows
    # the runs that the rows judged, and take the rows' limits
    check_wakeup(spec, wakeups)
    limits = (row_limit("wakeup_excursion"), row_limit("wakeup_glitch"))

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
    save(draw_wakeup(wakeups, limits), out / "wakeup.png",
         f"{shown(spec)}/wakeup/*/excursion_*.raw at {', '.join(wakeups)} "
         f"and the wakeup_excursion and wakeup_glitch rows of "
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
