"""Writer of the measurement test records in tests/cases/generated."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[1]))

from mimquad.raw import read_raw  # noqa: E402

DECKS = {
    "wakeup": ["wakeup.raw", "wakeup_ascii.raw"],
    "abort": ["abort.raw"],
    "harmonics": ["thd.raw"],
    "noise": ["noise.raw", "ac.raw", "ac_ascii.raw"],
    "quadrants": ["fullscale.raw"],
    "quadvector": ["fullscale.raw"],
    "harmonics_high": ["thd.raw"],
    "noise_three": ["noise.raw"],
    "opfallback": [],
    "defaults": [],
}
SHORT_END = 120e-6
NAN_POINTS = 20
FLAT_OUTPUT = 0.8

# flicker noise spectra, density squared = FLICKER / f + WHITE, read
# against the rt of noise.sp
FLICKER = 1e-12
WHITE = 1e-18
TRANSIMPEDANCE = 1e5
SPECTRUM_SCALES = {"single.raw": [1.0], "rising.raw": [1.0, 1.5, 2.0],
                   "falling.raw": [2.0, 1.5, 1.0]}


def say(text):
    print(f"make_cases: {text}", flush=True)


def simulate(name, folder):
    folder.mkdir(parents=True)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", str(HERE / f"{name}.sp")],
                                cwd=folder, stdout=log, env=environment,
                                stderr=subprocess.STDOUT, timeout=120)
    text = (folder / "run.log").read_text(errors="replace")

    # the abort deck must really abort, and every other deck must not
    if name == "abort":
        if "Timestep too small" not in text:
            raise SystemExit(f"make_cases: {name}.sp did not abort")
    elif result.returncode != 0:
        raise SystemExit(f"make_cases: {name}.sp failed, see {folder}/run.log")

    # the log decks must print the lines that they are kept for
    expected = {"opfallback": "Transient op finished successfully",
                "defaults": "assumes default parameter(s)"}
    if name in expected and expected[name] not in text:
        raise SystemExit(f"make_cases: {name}.sp did not print "
                         f"'{expected[name]}'")

    for raw in DECKS[name]:
        if not (folder / raw).is_file():
            raise SystemExit(f"make_cases: {name}.sp wrote no {raw}")
    say(f"{name}.sp ran, {', '.join(DECKS[name]) or 'log only'} written")


def header_size(content, marker):
    return content.index(marker) + len(marker)


def cut_cases(source, folder):
    folder.mkdir(parents=True)
    binary = (source / "wakeup.raw").read_bytes()
    ascii_text = (source / "wakeup_ascii.raw").read_bytes()

    # write an empty file
    (folder / "empty.raw").write_bytes(b"")

    # cut the binary record in the middle of a value
    start = header_size(binary, b"Binary:\n")
    middle = start + (len(binary) - start) // 2 + 3
    (folder / "truncated.raw").write_bytes(binary[:middle])

    # cut the ASCII record in the middle of a number
    middle = ascii_text.index(b"e-", len(ascii_text) // 2)
    (folder / "truncated_ascii.raw").write_bytes(ascii_text[:middle])

    # end a well-formed record early, as an aborted transient does
    plot = read_raw(source / "wakeup.raw")[0]
    points = int((plot.vector("time") <= SHORT_END).sum())
    size = points * len(plot.names) * 8
    old = f"No. Points: {plot.points}\n".encode()
    new = f"No. Points: {points}\n".encode()
    header = binary[:start]
    if header.count(old) != 1:
        raise SystemExit("make_cases: cannot find the point count to patch")
    short = header.replace(old, new) + binary[start:start + size]
    (folder / "short.raw").write_bytes(short)

    # garble the header
    garbled = header.replace(old, b"No. Points: many\n") + binary[start:]
    (folder / "garbled.raw").write_bytes(garbled)

    # append bytes that belong to no plot
    (folder / "trailing.raw").write_bytes(binary + b"\x00\x17junk" * 8)

    # end both records exactly one whole point before the header's count
    (folder / "one_short.raw").write_bytes(
        binary[:start + (plot.points - 1) * len(plot.names) * 8])
    last_point = ascii_text.index(f"\n {plot.points - 1}\t".encode()) + 1
    (folder / "one_short_ascii.raw").write_bytes(ascii_text[:last_point])
    say(f"damaged records cut, short.raw ends at {SHORT_END * 1e6:g} us "
        f"after {points} points")


def binary_table(path):
    """Split the first plot of a binary record into header, table and rest."""
    content = path.read_bytes()
    plot = read_raw(path)[0]
    start = header_size(content, b"Binary:\n")
    size = plot.points * len(plot.names) * 8
    table = np.frombuffer(content, dtype="<f8", count=size // 8,
                          offset=start).reshape(plot.points, -1).copy()
    return plot, content[:start], table, content[start + size:]


def poison_cases(source, folder):
    """Write records whose last samples of one vector are NaN."""
    cases = [("wakeup", "wakeup.raw", "v(out)", "nan_settle.raw"),
             ("harmonics", "thd.raw", "v(out)", "nan_thd.raw"),
             ("noise", "noise.raw", "onoise_spectrum", "nan_noise.raw")]
    for deck, raw, vector, name in cases:
        plot, header, table, tail = binary_table(source / deck / raw)
        table[-NAN_POINTS:, plot.names.index(vector)] = np.nan
        (folder / name).write_bytes(header + table.tobytes() + tail)

    # mark the same samples in the ASCII record, whose point lines alone
    # begin with a space
    lines = (source / "wakeup" / "wakeup_ascii.raw").read_bytes().split(b"\n")
    plot = read_raw(source / "wakeup" / "wakeup_ascii.raw")[0]
    rows = [row for row, line in enumerate(lines) if line[:1] == b" "]
    if len(rows) != plot.points:
        raise SystemExit("make_cases: cannot find the ASCII point lines")
    column = plot.names.index("v(out)")
    for row in rows[-NAN_POINTS:]:
        lines[row + column] = b"\tnan"
    (folder / "nan_settle_ascii.raw").write_bytes(b"\n".join(lines))
    say(f"NaN written into the last {NAN_POINTS} points of four records")


def flat_case(source, folder):
    """Write a wakeup record whose output rests at its final value."""
    plot, header, table, tail = binary_table(source / "wakeup" / "wakeup.raw")
    table[:, plot.names.index("v(out)")] = FLAT_OUTPUT
    (folder / "flat_settle.raw").write_bytes(header + table.tobytes() + tail)
    say(f"wakeup record with v(out) held at {FLAT_OUTPUT} V written")


def stack_cases(source, folder):
    """Join a good and an aborted transient into one file, in both orders."""
    good = (source / "wakeup" / "wakeup.raw").read_bytes()
    aborted = (source / "abort" / "abort.raw").read_bytes()
    (folder / "aborted_last.raw").write_bytes(good + aborted)
    (folder / "aborted_first.raw").write_bytes(aborted + good)
    say("two-plot transient records joined")


def write_raw(path, title, plots, claimed=None):
    """Write real plots in the binary raw format of ngspice.

    claimed, when given, is the point count that each header states in
    place of the true one.
    """
    with open(path, "wb") as stream:
        for plotname, columns in plots:
            points = len(columns[0][2]) if claimed is None else claimed
            lines = [f"Title: {title}", f"Plotname: {plotname}",
                     "Flags: real", f"No. Variables: {len(columns)}",
                     f"No. Points: {points}", "Variables:"]
            lines += [f"\t{index}\t{name}\t{kind}"
                      for index, (name, kind, _) in enumerate(columns)]
            lines.append("Binary:")
            stream.write(("\n".join(lines) + "\n").encode())
            table = np.column_stack([values for _, _, values in columns])
            stream.write(table.astype("<f8").tobytes())


def flicker_cases(folder):
    """Write flicker noise spectra, one or several to a file."""
    folder.mkdir(parents=True)
    freq = 10 ** (np.arange(101) / 20)
    base = np.sqrt(FLICKER / freq + WHITE)
    full_band = np.sqrt(FLICKER * np.log(freq[-1] / freq[0])
                        + WHITE * (freq[-1] - freq[0]))
    for name, scales in SPECTRUM_SCALES.items():
        plots = []
        for scale in scales:
            density = scale * base
            total = scale * full_band
            plots.append(("Noise Spectral Density Curves", [
                ("frequency", "frequency grid=3", freq),
                ("inoise_spectrum", "voltage-density",
                 density / TRANSIMPEDANCE),
                ("onoise_spectrum", "voltage-density", density)]))
            plots.append(("Integrated Noise", [
                ("v(onoise_total)", "voltage", [total]),
                ("v(inoise_total)", "voltage", [total / TRANSIMPEDANCE])]))
        write_raw(folder / name, "flicker noise spectra", plots)
    say(f"flicker spectra written, {', '.join(SPECTRUM_SCALES)}")


def main():
    output = Path(sys.argv[1]) if len(sys.argv) > 1 else HERE / "generated"
    if shutil.which("ngspice") is None:
        raise SystemExit("make_cases: ngspice is not on PATH")

    # clear only the folders written here
    for name in [*DECKS, "damaged", "flicker"]:
        if (output / name).exists():
            shutil.rmtree(output / name)

    for name in DECKS:
        simulate(name, output / name)

    cut_cases(output / "wakeup", output / "damaged")
    poison_cases(output, output / "damaged")
    stack_cases(output, output / "damaged")
    flat_case(output, output / "damaged")
    flicker_cases(output / "flicker")
    say(f"records are in {output}")


if __name__ == "__main__":
    main()
