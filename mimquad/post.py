"""Post scripts for the mimquad benches."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

# keep BLAS to one thread, because its start-up spins every core of the
# shared machine for most of a second in each run
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

from mimquad import RecordError, measure  # noqa: E402
from mimquad.raw import gather, read_raw, select  # noqa: E402


class Parser(argparse.ArgumentParser):
    """Argument parser that fails the way every other failure here does."""

    def error(self, message):
        print(f"Error: {self.prog}: {message}")
        sys.exit(1)


def progress(text):
    print(f"post: {text}", file=sys.stderr, flush=True)


def locate(name):
    """Resolve a file name against $SIGNOFF_DIR unless it is absolute."""
    path = Path(name)
    if path.is_absolute():
        return path
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise RecordError(f"SIGNOFF_DIR is not set, so '{name}' has no folder")
    return Path(folder) / path


def read_log(name):
    path = locate(name)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise RecordError(f"{path}: cannot be read ({error.strerror})") from None
    measure.check_log(text)
    progress(f"log {path} shows no failed analysis")
    return text


def log_figure(text, name):
    """Last value that the deck printed as a line 'name = number'."""
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$",
                         re.MULTILINE | re.IGNORECASE)
    found = pattern.findall(text)
    if not found:
        raise RecordError(f"log has no line '{name} = NUMBER'")
    try:
        value = float(found[-1])
    except ValueError:
        raise RecordError(f"log line '{name} = {found[-1]}' is not a number") \
            from None
    if not (math.isfinite(value) and value > 0):
        raise RecordError(f"log value {name} = {found[-1]} is not a positive "
                          "finite number")
    return value


def load(name):
    path = locate(name)
    plots = read_raw(path)
    summary = ", ".join(
        f"{plot.plotname} ({plot.points} point{'s' * (plot.points != 1)})"
        for plot in plots)
    progress(f"read {path}: {summary}")
    return plots


def scale_of(plot, kind):
    if plot.types[0].lower() != kind or plot.is_complex:
        raise RecordError(f"{plot.source}: plot '{plot.plotname}' is swept "
                          f"over {plot.scale}, not a real {kind}")
    return plot.vector(plot.scale).real


def run_thd(args):
    read_log(args.log)
    plot = select(load(args.raw), args.signal)
    time = scale_of(plot, "time")
    signal = plot.vector(args.signal).real
    value = measure.thd_db(time, signal, args.freq, args.start, args.stop,
                           args.harmonics)
    return [("thd_db", value)], []


def run_noise(args):
    text = read_log(args.log)
    plots = load(args.raw)
    spectra = [plot for plot in plots if plot.has(args.density)]

    # let select raise its usual error for a missing vector
    if not spectra:
        select(plots, args.density)
    if args.spectra is not None and len(spectra) != args.spectra:
        raise RecordError(f"{plots[0].source} holds {len(spectra)} plot(s) "
                          f"of {args.density}, not {args.spectra}")
    transimpedance = log_figure(text, args.scale)
    progress(f"{args.scale} is {transimpedance:.6g} ohm")

    # integrate every spectrum in file order
    totals = []
    for number, plot in enumerate(spectra, 1):
        freq = scale_of(plot, "frequency")
        density = plot.vector(args.density).real
        totals.append(measure.integrated_noise(freq, density, args.fmin,
                                               args.fmax))
        progress(f"spectrum {number} of {len(spectra)} integrates to "
                 f"{totals[-1] * 1e6:.6g} uV")

    # report the worst, then each spectrum when there are several
    worst = max(totals)
    figures = [("inoise_na", worst / transimpedance * 1e9),
               ("onoise_uv", worst * 1e6)]
    if len(totals) > 1:
        figures += [(f"inoise_{number}_na", total / transimpedance * 1e9)
                    for number, total in enumerate(totals, 1)]
    return figures, []


def run_settle(args):
    read_log(args.log)
    plot = select(load(args.raw), args.signal, args.reference, args.enable)
    time = scale_of(plot, "time")
    output = plot.vector(args.signal).real
    reference = plot.vector(args.reference).real
    enable = plot.vector(args.enable).real

    # check the record length
    step = args.step if args.step is not None else float(np.max(np.diff(time)))
    measure.check_span(time, args.stop, step)

    # find the enable edge
    threshold = args.threshold
    if threshold is None:
        supply = os.environ.get("SIGNOFF_VDD")
        if not supply:
            raise RecordError("SIGNOFF_VDD is not set and no --threshold given")
        threshold = float(supply) / 2
    edge = measure.edge_time(time, enable, threshold, rising=True)
    progress(f"{args.enable} rises through {threshold:.6g} V "
             f"at {edge * 1e6:.6g} us")

    # average the final window
    window = time >= time[-1] - args.final_window
    if np.count_nonzero(window) < 2 or edge > time[-1] - args.final_window:
        raise RecordError(f"final window of {args.final_window:.3g} s does "
                          "not lie after the enable edge")
    final = window_mean(time[window], output[window])
    centre = window_mean(time[window], reference[window])
    band = args.band * abs(final - centre)
    if band == 0:
        raise RecordError(f"{args.signal} ends on {args.reference}, so there "
                          "is no swing to settle to")

    settle = measure.settle_time(time, output, edge, final, band, args.hold)
    notes = []
    if math.isnan(settle):
        notes.append(f"{args.signal} did not settle: it did not stay within "
                     f"{band * 1e3:.4g} mV of {final:.6g} V for "
                     f"{args.hold * 1e6:.4g} us before the record ends "
                     f"at {time[-1] * 1e6:.6g} us")
    return [("settle_us", settle * 1e6)], notes


def run_wake(args):
    read_log(args.log)
    if args.window < args.final_window + args.hold:
        raise ValueError(f"window of {args.window:.3g} s is shorter than "
                         "the final window and the hold together")
    supply = float(environment_value("SIGNOFF_VDD"))
    threshold = args.threshold if args.threshold is not None else supply / 2

    powered = ramp_powered(args.supply_on, supply)
    wakes = case_wakes(args, args.full_scale + args.zero_sum, args.tracks,
                       args.states,
                       lambda case, track: args.raw.format(case=case,
                                                           track=track),
                       supply, threshold, powered)
    for wake in wakes:
        wake["full_scale"] = wake["case"] in args.full_scale

    # measure each wake
    for wake in wakes:
        measure_wake(args, wake)
        text = (f"{wake['case']} {wake['state']}: "
                f"peak {wake['peak'] * 1e3:.4g} mV")
        if wake["full_scale"]:
            text += (f", final {wake['swing'] * 1e3:.4g} mV, settled in "
                     f"{wake['settle'] * 1e6:.4g} us")
        progress(text)
    return wake_figures(args.states, wakes)


def environment_value(name):
    value = os.environ.get(name)
    if not value:
        raise RecordError(f"{name} is not set")
    return value


def ramp_powered(supply_on, supply):
    """Supply at which a ramp's wake starts.

    It is the low end of the supply range, and 0.1 % lower at a corner
    that sits there, so that it lies on the ramp.
    """
    return min(supply_on, supply * (1 - 1e-3))


def case_wakes(args, cases, tracks, states, record, supply, threshold,
               powered):
    """Every wake of each case, from the records that record(case, track)
    names, refusing a case whose start states are not the expected ones."""
    wakes = []
    for case in cases:
        found = []
        for track in tracks:
            for wake in read_wakes(args, record(case, track), supply,
                                   threshold, powered):
                wake["case"] = case
                wakes.append(wake)
                found.append(wake["state"])
        if sorted(found) != sorted(states):
            raise RecordError(f"{case} wakes from {', '.join(found)}, not "
                              f"from {', '.join(states)}")
    return wakes


def wake_window(wake):
    """Samples of a wake's record that lie in its window."""
    return (wake["time"] >= wake["start"]) & (wake["time"] <= wake["end"])


def wake_peak(wake, swing, inside):
    """OUT - VREF at the start of a wake, and its largest magnitude over the
    window."""
    start = float(np.interp(wake["start"], wake["time"], swing))
    return start, float(max(abs(start), np.max(np.abs(swing[inside]))))


def read_wakes(args, name, supply, threshold, powered):
    """Wake windows of one record, each named by its start state.

    A record begins with a supply ramp with the enable high, and may then
    hold the enable low for a while any number of times. Each wake runs
    from VDD reaching `powered` or from an enable edge to the next falling
    enable edge or the end of the record.
    """
    plot = select(load(name), args.signal, args.reference, args.enable,
                  args.supply)
    time = scale_of(plot, "time")
    record = {key: plot.vector(vector).real for key, vector in
              (("output", args.signal), ("reference", args.reference),
               ("enable", args.enable), ("supply", args.supply))}

    # find the ramp and name it by its 10 to 90 % rise time
    vdd = record["supply"]
    if vdd[0] >= 0.1 * supply:
        raise RecordError(f"{name}: {args.supply} starts at {vdd[0]:.4g} V, "
                          "not from 0 V")
    ramp = measure.edge_times(time, vdd, powered, rising=True)
    if ramp.size != 1:
        raise RecordError(f"{name}: {args.supply} rises through "
                          f"{powered:.4g} V {ramp.size} times, not once")
    low = measure.edge_time(time, vdd, 0.1 * supply)
    high = measure.edge_time(time, vdd, 0.9 * supply)
    starts = [(ramp[0], "ramp_" + duration_name((high - low) / 0.8))]
    if np.interp(ramp[0], time, record["enable"]) < threshold:
        raise RecordError(f"{name}: {args.enable} is low when "
                          f"{args.supply} reaches {powered:.4g} V")

    # pair each enable fall after the ramp with the next rise
    falls = measure.edge_times(time, record["enable"], threshold, False)
    rises = measure.edge_times(time, record["enable"], threshold, True)
    falls, rises = falls[falls > ramp[0]], rises[rises > ramp[0]]
    if falls.size != rises.size or np.any(rises <= falls) \
            or np.any(falls[1:] <= rises[:-1]):
        raise RecordError(f"{name}: {falls.size} enable falls and "
                          f"{rises.size} rises after the ramp do not pair "
                          "into sleeps")
    starts += [(rise, "sleep_" + duration_name(rise - fall))
               for fall, rise in zip(falls, rises)]

    # close each window at the next fall
    ends = list(falls) + [time[-1]]
    return [dict(record, time=time, start=start, end=end, state=state,
                 source=name)
            for (start, state), end in zip(starts, ends)]


def duration_name(seconds):
    """A duration to two significant digits, such as 20ns or 2us."""
    if seconds >= 1e-6:
        value, unit = seconds * 1e6, "us"
    else:
        value, unit = seconds * 1e9, "ns"
    return f"{float(f'{value:.2g}'):g}".replace(".", "p") + unit


def measure_wake(args, wake):
    time = wake["time"]
    inside = wake_window(wake)
    length = wake["end"] - wake["start"]
    if length < args.window * (1 - 1e-3) or np.count_nonzero(inside) < 2:
        raise RecordError(f"{wake['source']}: the window after "
                          f"{wake['state']} lasts {length * 1e6:.4g} us, "
                          f"not {args.window * 1e6:.4g} us")
    _, wake["peak"] = wake_peak(wake, wake["output"] - wake["reference"],
                                inside)
    if not wake["full_scale"]:
        return

    # average the end of the window for the final value
    tail = inside & (time >= wake["end"] - args.final_window)
    final = window_mean(time[tail], wake["output"][tail])
    wake["swing"] = final - window_mean(time[tail], wake["reference"][tail])
    band = args.band * abs(wake["swing"])
    if band == 0:
        raise RecordError(f"{wake['source']}: {args.signal} ends on "
                          f"{args.reference}, so there is no swing to "
                          "settle to")

    # a wake that does not settle within its window is an error, not a
    # figure, because the window is shorter than the wakeup row's limit
    upto = time <= wake["end"]
    settle = measure.settle_time(time[upto], wake["output"][upto],
                                 wake["start"], final, band, args.hold,
                                 require_step=False)
    if math.isnan(settle):
        raise RecordError(f"{wake['source']}: {args.signal} did not settle "
                          f"after {wake['state']}; it did not stay within "
                          f"{band * 1e3:.4g} mV of {final:.6g} V for "
                          f"{args.hold * 1e6:.4g} us before the window ends "
                          f"at {wake['end'] * 1e6:.6g} us")
    wake["settle"] = settle
    wake["overshoot"] = wake["peak"] - abs(wake["swing"])


def wake_figures(states, wakes):
    """Worst figures over the wakes, then the worst of each start state."""
    full = [wake for wake in wakes if wake["full_scale"]]
    zero = [wake for wake in wakes if not wake["full_scale"]]
    figures, notes = [], []
    for name, group, key, scale in (("excursion_v", full, "peak", 1),
                                    ("glitch_v", zero, "peak", 1),
                                    ("settle_us", full, "settle", 1e6),
                                    ("overshoot_v", full, "overshoot", 1)):
        if not group:
            continue
        worst = max(group, key=lambda wake: wake[key])
        figures.append((name, worst[key] * scale))
        notes.append(f"worst {name}: {worst['state']}, {worst['case']}")

    # worst of each start state
    for state in dict.fromkeys(states):
        for name, group, key, scale in (("excursion_v", full, "peak", 1),
                                        ("settle_us", full, "settle", 1e6),
                                        ("glitch_v", zero, "peak", 1)):
            values = [wake[key] for wake in group if wake["state"] == state]
            if values:
                figures.append((f"{state}_{name}", max(values) * scale))
    return figures, notes


def window_mean(time, values):
    time = measure.finite_samples("time", time)
    values = measure.finite_samples("signal", values)
    return float(np.trapezoid(values, time) / (time[-1] - time[0]))


def run_fullscale(args):
    read_log(args.log)
    plots = load(args.raw)
    if any(plot.is_complex for plot in plots if plot.has(args.current)):
        raise RecordError(f"{args.current} is complex, not a DC record")
    values = gather(plots, args.current).real
    if values.size != len(args.expected):
        raise RecordError(f"{args.current} has {values.size} points, "
                          f"against {len(args.expected)} expected values")
    value = measure.worst_deviation_pct(values, args.expected, args.full_scale)
    return [("error_pct", value)], []


def number_list(text):
    try:
        return [float(item) for item in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a list of numbers") \
            from None


def name_list(text):
    names = [name.strip() for name in text.split(",") if name.strip()]
    if not names:
        raise argparse.ArgumentTypeError(f"'{text}' names nothing")
    return names


def add_wake_vectors(kind):
    kind.add_argument("--signal", default="v(out)")
    kind.add_argument("--reference", default="v(vref)")
    kind.add_argument("--enable", default="v(en)")
    kind.add_argument("--threshold", type=float,
                      help="enable threshold in V, else SIGNOFF_VDD / 2")


def build_parser():
    parser = Parser(prog="mimquad.post",
                    description="Measure one signoff run and print figures.")
    kinds = parser.add_subparsers(dest="kind", required=True)

    thd = kinds.add_parser("thd", help="harmonic distortion by FFT")
    thd.add_argument("--raw", default="thd.raw")
    thd.add_argument("--signal", default="v(out)")
    thd.add_argument("--freq", type=float, required=True)
    thd.add_argument("--start", type=float, required=True)
    thd.add_argument("--stop", type=float, required=True)
    thd.add_argument("--harmonics", type=int, default=10)
    thd.set_defaults(handler=run_thd)

    noise = kinds.add_parser("noise", help="integrated output noise")
    noise.add_argument("--raw", default="noise.raw")
    noise.add_argument("--density", default="onoise_spectrum")
    noise.add_argument("--fmin", type=float, default=1.0)
    noise.add_argument("--fmax", type=float, default=20e3)
    noise.add_argument("--scale", default="rt",
                       help="log figure holding the transimpedance in ohm")
    noise.add_argument("--spectra", type=int,
                       help="number of plots of the density that the file "
                            "must hold, else any number")
    noise.set_defaults(handler=run_noise)

    settle = kinds.add_parser("settle", help="settling after the enable edge")
    settle.add_argument("--raw", default="wakeup.raw")
    add_wake_vectors(settle)
    settle.add_argument("--band", type=float, default=0.01)
    settle.add_argument("--hold", type=float, default=20e-6)
    settle.add_argument("--stop", type=float, required=True)
    settle.add_argument("--step", type=float,
                        help="allowed shortfall at stop, else the record's "
                             "largest time step")
    settle.add_argument("--final-window", type=float, default=2e-6)
    settle.set_defaults(handler=run_settle)

    wake = kinds.add_parser("wake", help="wake-up from every start state")
    wake.add_argument("--raw", default="excursion_{case}_{track}.raw",
                      help="record name with {case} and {track}")
    wake.add_argument("--full-scale", type=name_list, required=True,
                      help="cases with every synapse at full scale")
    wake.add_argument("--zero-sum", type=name_list, default=[],
                      help="cases whose sum is zero, judged for glitch only")
    wake.add_argument("--tracks", type=name_list, required=True,
                      help="records of each case, each from a supply ramp")
    wake.add_argument("--states", type=name_list, required=True,
                      help="start states that every case must wake from")
    add_wake_vectors(wake)
    wake.add_argument("--supply", default="v(vddr)")
    wake.add_argument("--supply-on", type=float, default=1.14,
                      help="supply in V at which a ramp's wake starts")
    wake.add_argument("--window", type=float, required=True,
                      help="least time awake after each wake, in s")
    wake.add_argument("--band", type=float, default=0.01)
    wake.add_argument("--hold", type=float, default=2e-6)
    wake.add_argument("--final-window", type=float, default=1e-6)
    wake.set_defaults(handler=run_wake)

    fullscale = kinds.add_parser("fullscale", help="quadrant current error")
    fullscale.add_argument("--raw", default="fullscale.raw")
    fullscale.add_argument("--current", default="i_out")
    fullscale.add_argument("--expected", type=number_list,
                           default=[1e-6, -1e-6, -1e-6, 1e-6])
    fullscale.add_argument("--full-scale", type=float, default=1e-6)
    fullscale.set_defaults(handler=run_fullscale)

    for kind in (thd, noise, settle, wake, fullscale):
        kind.add_argument("--log", default="run.log")
    return parser


def main(argv=None):
    args = build_parser().parse_args(argv)
    progress(f"measuring {args.kind}")
    try:
        figures, notes = args.handler(args)
    except (RecordError, ValueError) as error:
        print(f"Error: {error}")
        return 1
    except Exception as error:
        print(f"Error: {type(error).__name__}: {error}")
        return 1

    for note in notes:
        print(note)
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
