"""Datasheet plot tests."""

import subprocess
import sys

import numpy as np
import pytest
from PIL import Image

from conftest import ROOT, write_raw
from mimquad.model import Synapse

PNGS = ("transfer.png", "thd.png", "noise.png", "wakeup.png")
MODEL_CORNERS = ("tt", "ss_cold")
WAKEUP_CORNERS = ("ss_cold", "ff_hot")
EXCURSION_RUNS = ("positive_100k", "positive_2p", "negative_100k",
                  "negative_2p")
SYNAPSE = Synapse(g=100e-6, a2=0.0, a3=-2.0, b2=0.0, b3=-0.8, ioff=3e-9,
                  sw=8e-24, sf=7.5e-20, rt=53e3)


def wake_record(final, edges=((5e-6, 25e-6), (27e-6, 50e-6))):
    """OUT rising to VREF + final after each enable edge, VREF between."""
    time = np.linspace(0, 50e-6, 5001)
    enable = np.zeros_like(time)
    out = np.full_like(time, 0.6)
    for start, end in edges:
        awake = (time >= start) & (time < end)
        enable[awake] = 1.2
        out[awake] -= final * np.expm1(-(time[awake] - start) / 0.4e-6)
    return {"time": ("time", time), "v(out)": ("voltage", out),
            "v(vref)": ("voltage", np.full_like(time, 0.6)),
            "v(en)": ("voltage", enable)}


def make_records(base):
    spec, transfer = base / "spec", base / "transfer"

    # write the model figures and a noise spectrum at each corner
    freq = np.logspace(0, 5, 251)
    for corner in MODEL_CORNERS:
        lines = [f"{name} = {value:.6g}"
                 for name, value in SYNAPSE.figures().items()]
        folder = spec / "model" / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text("\n".join(lines) + "\n")

        density = np.sqrt(SYNAPSE.noise_density(freq)) * SYNAPSE.rt
        write_raw(spec / "noise" / corner / "noise.raw",
                  {"frequency": ("frequency", freq),
                   "onoise_spectrum": ("voltage-density", density)},
                  "Noise Spectral Density Curves")
        (spec / "noise" / corner / "run.log").write_text(
            f"rt = {SYNAPSE.rt:g}\nnoise plot noise1 at w0 = 0 V\n"
            "No. of Data Rows : 251\n")

    # write first-order wake-ups after edges at 5 us and 27 us
    for final, corner in zip((0.22, 0.16), WAKEUP_CORNERS):
        for sign, run in zip((1, 1, -1, -1), EXCURSION_RUNS):
            write_raw(spec / "excursion" / corner / f"excursion_{run}.raw",
                      wake_record(sign * final), "Transient")

    # write the thd and wakeup rows
    rows = ["row,where,value,unit,netlist"]
    rows += [f"thd,{corner},-48.5,dB,extracted" for corner in MODEL_CORNERS]
    rows += [f"wakeup_excursion,{corner},{final},V,extracted"
             for final, corner in zip((0.22, 0.16), WAKEUP_CORNERS)]
    (spec / "values.csv").write_text("\n".join(rows) + "\n")

    # write the model's own transfer curves
    inputs, weights = np.meshgrid(np.linspace(-0.1, 0.1, 21),
                                  [-0.1, -0.05, 0, 0.05, 0.1])
    currents = SYNAPSE.current(inputs, weights)
    write_raw(transfer / "transfer" / "tt" / "transfer.raw",
              {"yes": np.ones(inputs.size), "input": inputs.ravel(),
               "weight": weights.ravel(), "current": currents.ravel()})
    return spec, transfer


def draw(spec, transfer, out):
    result = subprocess.run(
        [sys.executable, str(ROOT / "doc" / "plots.py"), str(spec),
         str(transfer), "--out", str(out)],
        capture_output=True, text=True, timeout=120)
    print(result.stderr, end="")
    return result


def test_plots(tmp_path):
    spec, transfer = make_records(tmp_path)
    result = draw(spec, transfer, tmp_path / "png")
    assert result.returncode == 0, result.stderr
    for name in PNGS:
        path = tmp_path / "png" / name
        assert 10_000 < path.stat().st_size < 150_000, name
        with Image.open(path) as image:
            assert image.size == (640, 400)
            assert image.text["Software"] == "doc/plots.py"
            assert str(spec) in image.text["Source"]


def drop_model_gain(spec, transfer):
    path = spec / "model" / "ss_cold" / "command.log"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(line for line in lines
                              if not line.startswith("g_ua_v2")))
    return spec, transfer, "model figure 'g_ua_v2' is missing"


def drop_wakeup_corner(spec, transfer):
    (spec / "excursion" / "ff_hot" / "excursion_negative_2p.raw").unlink()
    return spec, transfer, "ff_hot/excursion_negative_2p.raw: cannot be read"


def skip_sleep(spec, transfer):
    write_raw(spec / "excursion" / "ss_cold" / "excursion_positive_2p.raw",
              wake_record(0.22, edges=((5e-6, 50e-6),)), "Transient")
    return spec, transfer, "1 rising enable edges, not 2"


def change_excursion_row(spec, transfer):
    path = spec / "values.csv"
    path.write_text(path.read_text().replace("wakeup_excursion,ff_hot,0.16",
                                             "wakeup_excursion,ff_hot,0.19"))
    return spec, transfer, "but the wakeup_excursion row reads 0.19 V"


def drop_thd_row(spec, transfer):
    path = spec / "values.csv"
    path.write_text(path.read_text().replace("thd,ss_cold", "thd_x,ss_cold"))
    return spec, transfer, "do not cover the same corners (ss_cold"


def drop_transfer_folder(spec, transfer):
    return spec, transfer.parent / "missing", "missing does not exist"


@pytest.mark.parametrize("breakage", [drop_model_gain, drop_wakeup_corner,
                                      skip_sleep, change_excursion_row,
                                      drop_thd_row, drop_transfer_folder])
def test_missing_record_fails(tmp_path, breakage):
    spec, transfer, reason = breakage(*make_records(tmp_path))
    result = draw(spec, transfer, tmp_path / "png")
    assert result.returncode == 1
    errors = [line for line in result.stderr.splitlines()
              if line.startswith("Error:")]
    assert len(errors) == 1 and reason in errors[0], result.stderr
    assert not (tmp_path / "png").exists()


def test_tables_without_a_run_fail(tmp_path):
    result = subprocess.run(
        [sys.executable, str(ROOT / "doc/tables.py"), "--run",
         str(tmp_path / "none"), "--array", str(tmp_path / "none"),
         "--out", str(tmp_path / "characteristics.rst")],
        capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert result.stdout.startswith("Error:")
    assert not (tmp_path / "characteristics.rst").exists()


@pytest.mark.parametrize("value", ["", "n/a", "nan", "inf"])
def test_tables_refuse_unparsed_values(tmp_path, value):
    spec = tmp_path / "run" / "spec"
    spec.mkdir(parents=True)
    (spec / "values.csv").write_text(
        "row,where,value,unit,netlist\n"
        "thd,tt,-48.0,dB,extracted\n"
        f"thd,ss_hot,{value},dB,extracted\n")
    result = subprocess.run(
        [sys.executable, str(ROOT / "doc/tables.py"), "--run",
         str(tmp_path / "run"), "--array", str(tmp_path / "none"),
         "--out", str(tmp_path / "characteristics.rst")],
        capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert result.stdout.startswith("Error:")
    assert "thd at ss_hot" in result.stdout and "not a number" in result.stdout
    assert not (tmp_path / "characteristics.rst").exists()
