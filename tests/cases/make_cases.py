"""Generator of the measurement test records."""

import shutil
import subprocess
import sys
from pathlib import Path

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
}
SHORT_END = 120e-6


def say(text):
    print(f"make_cases: {text}", flush=True)


def simulate(name, folder):
    folder.mkdir(parents=True)
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", str(HERE / f"{name}.sp")],
                                cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, timeout=120)
    text = (folder / "run.log").read_text(errors="replace")

    # the abort deck must really abort, and every other deck must not
    if name == "abort":
        if "Timestep too small" not in text:
            raise SystemExit(f"make_cases: {name}.sp did not abort")
    elif result.returncode != 0:
        raise SystemExit(f"make_cases: {name}.sp failed, see {folder}/run.log")

    for raw in DECKS[name]:
        if not (folder / raw).is_file():
            raise SystemExit(f"make_cases: {name}.sp wrote no {raw}")
    say(f"{name}.sp ran, {', '.join(DECKS[name])} written")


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
    say(f"damaged records cut, short.raw ends at {SHORT_END * 1e6:g} us "
        f"after {points} points")


def main():
    output = Path(sys.argv[1]) if len(sys.argv) > 1 else HERE / "generated"
    if shutil.which("ngspice") is None:
        raise SystemExit("make_cases: ngspice is not on PATH")

    # clear only the folders written here
    for name in [*DECKS, "damaged"]:
        if (output / name).exists():
            shutil.rmtree(output / name)

    for name in DECKS:
        simulate(name, output / name)

    cut_cases(output / "wakeup", output / "damaged")
    say(f"records are in {output}")


if __name__ == "__main__":
    main()
