"""Datasheet plot tests."""

import shutil
import subprocess
import sys

import numpy as np
import pytest
from PIL import Image

from conftest import ROOT, write_raw
from mimquad.model import Synapse

PNGS = ("transfer.png", "thd.png", "noise.png", "wakeup.png")
MODEL_CORNERS = ("tt", "ss_cold")
# VDD of each wake-up corner
WAKEUP_CORNERS = {"ss_cold": 1.14, "ff_hot": 1.26}
FULL_SCALE_CASES = ("positive_100k", "positive_2p", "negative_100k",
                    "negative_2p")
SLEEPS = (20e-9, 60e-9, 400e-9, 2e-6, 200e-6)
WINDOW = 10e-6
# final OUT - VREF of the full-scale cases, a step beyond it after the 20 ns
# sleep, and the glitch at zero sum after the 60 ns sleep, at each corner
FINALS = {"ss_cold": 0.22, "ff_hot": 0.16}
OVERSHOOT = 0.03
GLITCH = {"ss_cold": 0.04, "ff_hot": 0.05}
SYNAPSE = Synapse(g=100e-6, a2=0.0, a3=-2.0, b2=0.0, b3=-0.8, ioff=3e-9,
                  sw=8e-24, sf=7.5e-20, rt=53e3)


def wake_record(vdd, ramp, final, sleeps=(), bumps=None, bump_at=3e-6):
    """VDD ramp with EN tied to it, then EN low for each sleep.

    OUT rests on VREF until each wake and rises to VREF + final with a time
    constant of 0.4 us. bumps adds a step with a flat top 20 ns wide,
    bump_at after the wake, to the wake of each named start state.
    """
    bumps = bumps or {}
    powered = min(1.14, vdd * (1 - 1e-3))
    corners = [(0.0, 0.0), (ramp, vdd)]
    wakes = [(ramp * powered / vdd, f"ramp_{ramp * 1e6:g}us")]
    fall = ramp + WINDOW
    for sleep in sleeps:
        corners += [(fall, vdd), (fall + 1e-9, 0.0), (fall + sleep, 0.0),
                    (fall + sleep + 1e-9, vdd)]
        name = f"{sleep * 1e9:g}ns" if sleep < 1e-6 else f"{sleep * 1e6:g}us"
        wakes.append((fall + sleep + 0.5e-9, f"sleep_{name}"))
        fall += sleep + WINDOW
    stop = fall

    # sample each window finely and each sleep coarsely
    time = np.unique(np.concatenate(
        [np.linspace(0, ramp, 201)]
        + [np.arange(start - 1e-6, start + WINDOW, 10e-9)
           for start, _ in wakes]
        + [[point] for point, _ in corners] + [[stop]]))
    time = time[(time >= 0) & (time <= stop)]
    supply = np.interp(time, [0, ramp, stop], [0, vdd, vdd])
    enable = np.interp(time, *zip(*corners))
    vref = supply / 2
    out = vref.copy()
    for (begin, state), (finish, _) in zip(wakes,
                                           wakes[1:] + [(stop + 1, "")]):
        awake = (time >= begin) & (time < finish)
        after = time[awake] - begin
        step = bumps.get(state, 0.0)
        out[awake] += (-final * np.expm1(-after / 0.4e-6)
                       + step * np.clip(1.5 - np.abs(after - bump_at)
                                        / 20e-9, 0, 1))
    return {"time": ("time", time), "v(out)": ("voltage", out),
            "v(vref)": ("voltage", vref), "v(en)": ("voltage", enable),
            "v(vddr)": ("voltage", supply)}


def write_wakeup(folder, corner, case, ramp, **changes):
    sign = {"positive": 1, "negative": -1, "zero": 0}[case.split("_")[0]]
    final = sign * FINALS[corner]
    if sign:
        bumps, bump_at = {"sleep_20ns": sign * OVERSHOOT}, 3e-6
    else:
        bumps, bump_at = {"sleep_60ns": GLITCH[corner]}, 50e-9
    options = dict(vdd=WAKEUP_CORNERS[corner], ramp=ramp * 1e-6,
                   final=final, sleeps=SLEEPS if ramp == 2 else (),
                   bumps=bumps, bump_at=bump_at)
    options.update(changes)
    write_raw(folder / f"excursion_{case}_ramp{ramp}.raw",
              wake_record(**options), "Transient Analysis")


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

    # write first-order wake-ups from each ramp and sleep
    for corner in WAKEUP_CORNERS:
        for case in FULL_SCALE_CASES + ("zero_2p",):
            for ramp in (2, 4, 20):
                write_wakeup(spec / "wakeup" / corner, corner, case, ramp)

    # write the thd and wake-up rows
    rows = ["row,where,value,unit,netlist"]
    rows += [f"thd,{corner},-48.5,dB,extracted" for corner in MODEL_CORNERS]
    rows += [f"wakeup_excursion,{corner},{FINALS[corner] + OVERSHOOT:.4f},V,"
             "extracted" for corner in WAKEUP_CORNERS]
    rows += [f"wakeup_glitch,{corner},{GLITCH[corner]:.4f},V,extracted"
             for corner in WAKEUP_CORNERS]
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
    (spec / "wakeup" / "ff_hot" / "excursion_negative_2p_ramp4.raw").unlink()
    return spec, transfer, \
        "ff_hot/excursion_negative_2p_ramp4.raw: cannot be read"


def drop_zero_sum_record(spec, transfer):
    (spec / "wakeup" / "ss_cold" / "excursion_zero_2p_ramp20.raw").unlink()
    return spec, transfer, \
        "ss_cold/excursion_zero_2p_ramp20.raw: cannot be read"


def drop_wakeup_folder(spec, transfer):
    shutil.rmtree(spec / "wakeup" / "ff_hot")
    return spec, transfer, ("the wakeup bench and the wakeup_excursion row "
                            "of values.csv do not cover the same corners "
                            "(ff_hot in one only)")


def skip_sleep(spec, transfer):
    write_wakeup(spec / "wakeup" / "ss_cold", "ss_cold", "positive_2p", 2,
                 sleeps=SLEEPS[:-1])
    return spec, transfer, ("positive_2p wakes from ramp_2us, sleep_20ns, "
                            "sleep_60ns, sleep_400ns, sleep_2us, ramp_4us, "
                            "ramp_20us, not from")


def change_excursion_row(spec, transfer):
    path = spec / "values.csv"
    path.write_text(path.read_text().replace(
        "wakeup_excursion,ff_hot,0.1900", "wakeup_excursion,ff_hot,0.2200"))
    return spec, transfer, "but the wakeup_excursion row reads 0.22 V"


def change_glitch_row(spec, transfer):
    path = spec / "values.csv"
    path.write_text(path.read_text().replace("wakeup_glitch,ss_cold,0.0400",
                                             "wakeup_glitch,ss_cold,0.0300"))
    return spec, transfer, ("wakeup records at ss_cold reach 0.04 V, but the "
                            "wakeup_glitch row reads 0.03 V")


def drop_glitch_row(spec, transfer):
    path = spec / "values.csv"
    path.write_text(path.read_text().replace("wakeup_glitch,",
                                             "wakeup_settled,"))
    return spec, transfer, "no line of row wakeup_glitch"


def drop_thd_row(spec, transfer):
    path = spec / "values.csv"
    path.write_text(path.read_text().replace("thd,ss_cold", "thd_x,ss_cold"))
    return spec, transfer, "do not cover the same corners (ss_cold"


def drop_transfer_folder(spec, transfer):
    return spec, transfer.parent / "missing", "missing does not exist"


@pytest.mark.parametrize("breakage", [drop_model_gain, drop_wakeup_corner,
                                      drop_zero_sum_record,
                                      drop_wakeup_folder, skip_sleep,
                                      change_excursion_row, change_glitch_row,
                                      drop_glitch_row, drop_thd_row,
                                      drop_transfer_folder])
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


# tables from a synthetic sign-off run

TABLE_CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot", "ff_cold_wcs")
MODEL_FIGURES = ("g_ua_v2", "rt_kohm", "i_pp_ua", "i_pn_ua", "i_np_ua",
                 "i_nn_ua", "ioff_na", "a2_per_v", "a3_per_v2", "b2_per_v",
                 "b3_per_v2", "sw_pa2_hz", "sf_pa2", "fit_residual_na")
CORNER_ROWS = {"model": "%", "thd": "dB", "bandwidth": "kHz",
               "noise": "nA rms", "wakeup": "us", "wakeup_excursion": "V",
               "wakeup_glitch": "V", "enable_vil": "VDD", "enable_vih": "VDD"}
SQUARE_ROWS = {"mac_positive": "V", "mac_negative": "V",
               "offset_nominal": "nA", "op_overdrive_low": "V",
               "op_overdrive_high": "V", "op_follower_full_scale": "uA",
               "op_quad_margin": "mV", "follower_loop": "deg"}
TABLE_PINS = ["en"] + [f"{kind}{index}" for index in range(4)
                       for kind in ("inp", "inn", "wp", "wn")]


def figure_log(path, figures):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("".join(f"{name} = {value:.10g}\n"
                            for name, value in figures.items()))


def make_run(base):
    """Spec folder with every figure that doc/tables.py reads."""
    spec = base / "run" / "spec"
    lines = ["row,where,value,unit,netlist"]
    for step, corner in enumerate(TABLE_CORNERS):
        # write a value per row that differs from corner to corner
        for name, unit in CORNER_ROWS.items():
            lines.append(f"{name},{corner},{0.4 + 0.01 * step:.4f},{unit},"
                         "schematic")
        lines += [f"stability,{corner},{value},deg,schematic"
                  for value in (98.0, 95.5, 97.0)]
        for name, unit in SQUARE_ROWS.items():
            lines += [f"{name},{corner} cmpoint={point},{1 + point:.4f},"
                      f"{unit},schematic" for point in range(5)]

        figure_log(spec / "model" / corner / "command.log",
                   {name: 1.5 for name in MODEL_FIGURES})
        figure_log(spec / "enable" / corner / "run.log",
                   {"vil_v": 0.5, "vih_v": 0.6, "itotal_en0_na": 120.0,
                    "itotal_en03_na": 180.0 + step})

    # write the single-corner rows, with the worst power-down total at
    # the third corner of the common-mode square
    lines += ["fullscale,tt,1.69,%,schematic",
              'offset,"tt, sigma of 30 samples",24.2,nA,schematic',
              'odd_input,"tt, sigma of 30 samples",3.1,nA,schematic',
              'odd_weight,"tt, sigma of 30 samples",2.9,nA,schematic',
              "power,tt,173.5,uW,schematic"]
    lines += [f"powerdown_total,ff_hot cmpoint={point},{total},nA,schematic"
              for point, total in enumerate((150.2, 151.0, 149.8, 155.4,
                                             152.7))]
    (spec / "values.csv").write_text("\n".join(lines) + "\n")

    # write the pin currents of the power and powerdown benches
    active = {f"i_{pin}_na": 0.01 * number
              for number, pin in enumerate(TABLE_PINS)}
    figure_log(spec / "power" / "tt" / "run.log",
               dict(active, power_uw=173.5, i_vref_na=-0.35))
    asleep = {f"i_{pin}_na": -0.02 * number
              for number, pin in enumerate(TABLE_PINS)}
    figure_log(spec / "powerdown" / "ff_hot" / "run.log",
               dict(asleep, idd_na=23.56, iref_na=155.51, itotal_na=212.1))

    array = base / "array"
    array.mkdir()
    (array / "report.json").write_text(
        '{"figures": {"synapse_array.area_um2": 12364.8}}\n')
    return base / "run", array


def tables(run, array, out):
    result = subprocess.run(
        [sys.executable, str(ROOT / "doc/tables.py"), "--run", str(run),
         "--array", str(array), "--out", str(out)],
        capture_output=True, text=True, timeout=60)
    print(result.stderr, end="")
    return result


def table_line(text, label):
    """Cells of the table line that begins with label."""
    found = [line for line in text.splitlines() if line.startswith(label)]
    assert len(found) == 1, label
    return [cell.strip() for cell in found[0][len(label):].split("  ")
            if cell.strip()]


def test_tables(tmp_path):
    run, array = make_run(tmp_path)
    out = tmp_path / "characteristics.rst"
    result = tables(run, array, out)
    assert result.returncode == 0, result.stdout
    text = out.read_text()

    # check the wake-up and enable rows at each corner
    spread = ["0.400", "0.410", "0.420", "0.430", "0.440"]
    assert table_line(text, "Largest deviation of OUT from VREF in wake-up, "
                      "zero sum")[-5:] == spread
    assert table_line(text, "EN, VIL as a fraction of VDD")[-5:] == spread
    assert table_line(text, "EN, VIH as a fraction of VDD")[-5:] == spread
    assert table_line(text, "Power-down current from every driven pin, "
                      "EN = 0.3 VDD")[-5:] == ["180.0", "181.0", "182.0",
                                               "183.0", "184.0"]

    # check the pin currents and the worst power-down total
    assert table_line(text, "VREF ")[-2:] == ["-0.350", "155.510"]
    assert table_line(text, "EN ")[-2:] == ["0.000", "0.000"]
    assert table_line(text, "WN3 ")[-2:] == ["0.160", "-0.320"]
    assert table_line(text, "Power-down current from every driven pin, "
                      "worst")[-1] == "155.4"


def drop_glitch_value(run, array):
    path = run / "spec" / "values.csv"
    path.write_text("".join(line for line in path.read_text().splitlines(
        keepends=True) if not line.startswith("wakeup_glitch,ss_hot")))
    return "no value of row wakeup_glitch at ss_hot"


def drop_pin_current(run, array):
    path = run / "spec" / "powerdown" / "ff_hot" / "run.log"
    path.write_text(path.read_text().replace("i_wn3_na", "i_wn9_na"))
    return "has no figure i_wn3_na"


def drop_enable_fraction(run, array):
    path = run / "spec" / "values.csv"
    path.write_text(path.read_text().replace("enable_vih,", "enable_vix,"))
    return "no value of row enable_vih at tt"


@pytest.mark.parametrize("breakage", [drop_glitch_value, drop_pin_current,
                                      drop_enable_fraction])
def test_tables_missing_figure_fails(tmp_path, breakage):
    run, array = make_run(tmp_path)
    reason = breakage(run, array)
    out = tmp_path / "characteristics.rst"
    result = tables(run, array, out)
    assert result.returncode == 1
    assert result.stdout.startswith("Error:") and reason in result.stdout, \
        result.stdout
    assert not out.exists()
