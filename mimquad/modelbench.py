"""Model bench: fit the synapse model at one corner and check it."""

import itertools
import os
import re
import subprocess
import sys
from pathlib import Path

# keep BLAS to one thread on the shared machine
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

from mimquad import RecordError, measure  # noqa: E402
from mimquad.model import (Synapse, fit_noise, fit_product,  # noqa: E402
                           worst_error_pct)
from mimquad.raw import gather, read_raw  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

# Fit grid up to 60 mV, and the four full-scale quadrants
FIT_LEVELS = (-0.06, -0.04, -0.02, 0.0, 0.02, 0.04, 0.06)
FULL_SCALE = ((0.1, 0.1), (0.1, -0.1), (-0.1, 0.1), (-0.1, -0.1))
QUADRANT_NAMES = ("i_pp_ua", "i_pn_ua", "i_np_ua", "i_nn_ua")
NOISE_BAND = (1.0, 20e3)

# Common modes of the input and the weight in the one-synapse fixture
INPUT_COMMON = 0.3
WEIGHT_COMMON = 0.8
RT_PROBE = "@n.xtia.xfb.xrt.nr1[r_dc]"

# Leaf cells that signoff supplies in $SIGNOFF_NETLIST
CELLS = ("synapse_array", "bias", "tia_ota", "tia_feedback")


def progress(text):
    print(f"model: {text}", file=sys.stderr, flush=True)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise RecordError(f"{name} is not set; run this bench from signoff")
    return value


def subcircuits(text):
    """Names of the subcircuits that a netlist defines, in lower case."""
    return {match.lower() for match in
            re.findall(r"^\s*\.subckt\s+(\S+)", text,
                       re.MULTILINE | re.IGNORECASE)}


def parents(text, defined):
    """The subcircuits of text that defined does not hold, as text."""
    kept, keep = [], False
    for line in text.splitlines():
        opening = re.match(r"\s*\.subckt\s+(\S+)", line, re.IGNORECASE)
        if opening:
            keep = opening.group(1).lower() not in defined
        if keep:
            kept.append(line)
        if re.match(r"\s*\.ends\b", line, re.IGNORECASE):
            keep = False
    return "\n".join(kept)


def deck_cells(netlist, sources):
    """The parents that an own deck adds above the netlist's leaf cells.

    sources pairs a project file with the parent that it must give. The
    project's copies of the leaf cells are left out, so that the extracted
    array of the netlist is the one simulated.
    """
    defined = subcircuits(Path(netlist).read_text())
    missing = [cell for cell in CELLS if cell not in defined]
    if missing:
        raise RecordError(f"{netlist} has no subcircuit {', '.join(missing)}")
    kept = []
    for source, parent in sources:
        text = parents((ROOT / source).read_text(), defined)
        if parent not in subcircuits(text):
            raise RecordError(f"{source} has no subcircuit {parent}")
        kept.append(text)
    return "\n".join(kept)


def fixture(name):
    """A fixture of benches/ with $ROOT written out, as signoff does."""
    return (ROOT / "benches" / name).read_text().replace("$ROOT", str(ROOT))


def points():
    """Input and weight of every DC run, the zero-input run first."""
    grid = [(x, w) for x, w in itertools.product(FIT_LEVELS, FIT_LEVELS)
            if (x, w) != (0.0, 0.0)]
    return [(0.0, 0.0)] + grid + list(FULL_SCALE)


def write_deck(folder, header, netlist):
    cells = deck_cells(netlist, [("spice/tia.spice", "tia")])

    runs = points()
    control = [f"let current = vector({len(runs)})",
               f"let rt = vector({len(runs)})"]
    for index, (x, w) in enumerate(runs):
        control += [
            f"* run {index}: x = {x:g} V, w = {w:g} V",
            f"alter vinp0 dc = {INPUT_COMMON + x / 2:.6g}",
            f"alter vinn0 dc = {INPUT_COMMON - x / 2:.6g}",
            f"alter vwp0 dc = {WEIGHT_COMMON + w / 2:.6g}",
            f"alter vwn0 dc = {WEIGHT_COMMON - w / 2:.6g}",
            "op",
            f"let current[{index}] = (v(out) - v(sum)) / {RT_PROBE}",
            f"let rt[{index}] = {RT_PROBE}",
        ]
    control += [
        "write model_dc.raw current rt",
        "* Noise at zero input and weight",
        f"alter vinp0 dc = {INPUT_COMMON}",
        f"alter vinn0 dc = {INPUT_COMMON}",
        f"alter vwp0 dc = {WEIGHT_COMMON}",
        f"alter vwn0 dc = {WEIGHT_COMMON}",
        "noise v(out) vinp0 dec 50 1 100k",
        "setplot previous",
        "write model_noise.raw onoise_spectrum",
    ]
    deck = "\n".join([
        "* Model parameters of synapse 0 in the row",
        f".include {header}",
        f".include {netlist}",
        cells,
        fixture("single.inc"),
        ".control",
        *control,
        ".endc",
        ".end",
        "",
    ])
    path = Path(folder) / "model.sp"
    path.write_text(deck)
    return path, runs


def simulate(deck, say=progress):
    log = deck.with_suffix(".log")
    say(f"running ngspice on {deck}")
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent,
                                stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise RecordError(f"ngspice exited with {result.returncode}; "
                          f"see {log}")
    measure.check_log(text)
    say(f"log {log} shows no failed analysis")


def read_dc(path, count):
    plots = read_raw(path)
    current = gather(plots, "current")
    rt = gather(plots, "rt")
    if np.iscomplexobj(current) and np.any(current.imag):
        raise RecordError(f"{path}: current is complex, not a DC record")
    current = measure.finite_samples("current", current.real)
    if current.size != count:
        raise RecordError(f"{path}: {current.size} currents, against "
                          f"{count} runs")
    # RT moves by parts per billion with its voltage, no more
    rt = measure.finite_samples("transimpedance", rt.real)
    if rt.size != count or not np.all(rt > 0) or np.ptp(rt) > 1e-6 * rt[0]:
        raise RecordError(f"{path}: the transimpedance is not one positive "
                          "value in every run")
    return current, float(np.mean(rt))


def read_noise(path, rt):
    plots = read_raw(path)
    plot = next((plot for plot in plots if plot.has("onoise_spectrum")), None)
    if plot is None:
        raise RecordError(f"{path}: no onoise_spectrum")
    freq = plot.vector(plot.scale).real
    density = np.abs(plot.vector("onoise_spectrum"))
    measure.check_span(freq, NOISE_BAND[1], 0, start=NOISE_BAND[0])
    inside = (freq >= NOISE_BAND[0]) & (freq <= NOISE_BAND[1])
    return freq[inside], (density[inside] / rt) ** 2


def fit(runs, current, rt, freq, density):
    """Model of the corner, its agreement and the fit's quality."""
    inputs = np.array([x for x, _ in runs])
    weights = np.array([w for _, w in runs])
    grid = slice(0, len(runs) - len(FULL_SCALE))
    ioff = current[0]
    product, residual = fit_product(inputs[grid], weights[grid],
                                    current[grid], ioff)
    noise, noise_error = fit_noise(freq, density)
    synapse = Synapse(ioff=ioff, rt=rt, **product, **noise)

    full = slice(len(runs) - len(FULL_SCALE), None)
    predicted = synapse.current(inputs[full], weights[full])
    error = worst_error_pct(predicted, current[full])
    quadrants = dict(zip(QUADRANT_NAMES, current[full] * 1e6))
    return synapse, dict(error_pct=error, **quadrants,
                         fit_residual_na=residual * 1e9,
                         noise_fit_error_pct=noise_error,
                         noise_na=synapse.noise_rms(*NOISE_BAND) * 1e9)


def main():
    try:
        header = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")
        folder = Path(environment("SIGNOFF_DIR"))
        corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
        progress(f"fitting the model at {corner}")
        deck, runs = write_deck(folder, header, netlist)
        simulate(deck)
        current, rt = read_dc(folder / "model_dc.raw", len(runs))
        freq, density = read_noise(folder / "model_noise.raw", rt)
        synapse, checks = fit(runs, current, rt, freq, density)
    except (RecordError, ValueError, OSError) as error:
        print(f"Error: {error}")
        return 1

    for name, value in {**synapse.figures(), **checks}.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
