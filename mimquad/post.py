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
    settle.add_argument("--signal", default="v(out)")
    settle.add_argument("--reference", default="v(vref)")
    settle.add_argument("--enable", default="v(en)")
    settle.add_argument("--threshold", type=float,
                        help="enable threshold in V, else SIGNOFF_VDD / 2")
    settle.add_argument("--band", type=float, default=0.01)
    settle.add_argument("--hold", type=float, default=20e-6)
    settle.add_argument("--stop", type=float, required=True)
    settle.add_argument("--step", type=float,
                        help="allowed shortfall at stop, else the record's "
                             "largest time step")
    settle.add_argument("--final-window", type=float, default=2e-6)
    settle.set_defaults(handler=run_settle)

    fullscale = kinds.add_parser("fullscale", help="quadrant current error")
    fullscale.add_argument("--raw", default="fullscale.raw")
    fullscale.add_argument("--current", default="i_out")
    fullscale.add_argument("--expected", type=number_list,
                           default=[1e-6, -1e-6, -1e-6, 1e-6])
    fullscale.add_argument("--full-scale", type=float, default=1e-6)
    fullscale.set_defaults(handler=run_fullscale)

    for kind in (thd, noise, settle, fullscale):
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
