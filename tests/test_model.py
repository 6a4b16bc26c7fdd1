"""Tests of the synapse model and its bench."""

import itertools
import os
import subprocess
import sys
import tomllib

import numpy as np
import pytest

from conftest import ROOT, CommandRun, write_raw
from mimquad import RecordError
from mimquad import modelbench
from mimquad.model import (Synapse, fit_noise, fit_product, plan_gain,
                           read_figures, worst_error_pct)

KNOWN = Synapse(g=104e-6, a2=0.8, a3=-2.2, b2=-0.5, b3=-0.8, ioff=3.6e-9,
                sw=7.8e-24, sf=7.5e-20, rt=53e3)
LEVELS = (-0.06, -0.04, -0.02, 0.0, 0.02, 0.04, 0.06)


def grid():
    points = np.array(list(itertools.product(LEVELS, LEVELS)))
    return points[:, 0], points[:, 1]


# Model equations

def test_current_follows_the_equation():
    x, w = 0.05, -0.03
    shape = 1 + 0.8 * x - 2.2 * x**2 - 0.5 * w - 0.8 * w**2
    assert KNOWN.current(x, w) == pytest.approx(104e-6 * x * w * shape + 3.6e-9)


def test_plan_gain_at_equal_transconductance():
    assert plan_gain(105e-6, 0.95, 1.0) == pytest.approx(99.75e-6)


def test_noise_rms_integrates_white_and_flicker():
    expected = np.sqrt(7.8e-24 * (20e3 - 1) + 7.5e-20 * np.log(20e3))
    assert KNOWN.noise_rms(1, 20e3) == pytest.approx(expected)


def test_row_adds_four_synapses_into_rt():
    x = np.array([0.1, -0.1, 0.05, 0.0])
    w = np.array([0.1, 0.1, -0.1, 0.1])
    expected = 53e3 * sum(KNOWN.current(a, b) for a, b in zip(x, w))
    assert KNOWN.row_output(x, w) == pytest.approx(expected)
    assert KNOWN.ideal_output(x, w) == pytest.approx(
        53e3 * 104e-6 * np.sum(x * w))


# Fits

def test_product_fit_returns_known_parameters():
    x, w = grid()
    fitted, residual = fit_product(x, w, KNOWN.current(x, w), KNOWN.ioff)
    for name in ("g", "a2", "a3", "b2", "b3"):
        assert fitted[name] == pytest.approx(getattr(KNOWN, name), rel=1e-3)
    assert residual < 1e-15


@pytest.mark.parametrize("name, factor", [("g", 2.0), ("a3", -1.0),
                                          ("b3", -1.0), ("a2", -1.0)])
def test_product_fit_tells_a_wrong_parameter(name, factor):
    changed = Synapse(**{**KNOWN.__dict__,
                         name: getattr(KNOWN, name) * factor})
    x, w = grid()
    fitted, _ = fit_product(x, w, changed.current(x, w), KNOWN.ioff)
    assert fitted[name] != pytest.approx(getattr(KNOWN, name), rel=0.2)
    assert fitted[name] == pytest.approx(getattr(changed, name), rel=1e-3)


def test_product_fit_needs_both_signs():
    x, w = grid()
    keep = x >= 0
    with pytest.raises(RecordError, match="too few levels"):
        fit_product(x[keep], w[keep], KNOWN.current(x[keep], w[keep]), 0)


def test_product_fit_refuses_non_finite_current():
    x, w = grid()
    current = KNOWN.current(x, w)
    current[5] = np.nan
    with pytest.raises(RecordError, match="non-finite"):
        fit_product(x, w, current, KNOWN.ioff)


def test_noise_fit_returns_known_terms():
    freq = np.logspace(0, np.log10(20e3), 200)
    fitted, error = fit_noise(freq, KNOWN.noise_density(freq))
    assert fitted["sw"] == pytest.approx(KNOWN.sw, rel=1e-6)
    assert fitted["sf"] == pytest.approx(KNOWN.sf, rel=1e-6)
    assert error < 1e-6


def test_noise_fit_refuses_an_empty_density():
    freq = np.logspace(0, 4, 20)
    with pytest.raises(RecordError, match="not positive"):
        fit_noise(freq, np.zeros_like(freq))


# Worst error

def test_worst_error_is_found_in_both_orders():
    measured = np.array([1.0, -1.0, -1.0, 1.0])
    predicted = np.array([1.01, -1.03, -0.98, 1.0])
    forward = worst_error_pct(predicted, measured)
    backward = worst_error_pct(predicted[::-1], measured[::-1])
    assert forward == pytest.approx(3.0)
    assert backward == pytest.approx(3.0)


def test_worst_error_refuses_mismatched_records():
    with pytest.raises(ValueError):
        worst_error_pct([1.0, 2.0], [1.0])


# Printed figures

def test_figures_round_trip():
    text = "\n".join(f"{name} = {value:.12g}"
                     for name, value in KNOWN.figures().items())
    rebuilt = Synapse.from_figures(read_figures(text))
    for name, value in KNOWN.__dict__.items():
        assert getattr(rebuilt, name) == pytest.approx(value, rel=1e-9)


def test_figures_are_printed_in_their_units():
    printed = dict(g_ua_v2=104.0, a2_per_v=0.8, a3_per_v2=-2.2, b2_per_v=-0.5,
                   b3_per_v2=-0.8, ioff_na=3.6, sw_pa2_hz=7.8, sf_pa2=7.5e4,
                   rt_kohm=53.0)
    assert KNOWN.figures() == pytest.approx(printed, rel=1e-12)
    rebuilt = Synapse.from_figures(printed)
    for name, value in KNOWN.__dict__.items():
        assert getattr(rebuilt, name) == pytest.approx(value, rel=1e-12)


def test_missing_figure_fails():
    figures = KNOWN.figures()
    del figures["a3_per_v2"]
    with pytest.raises(RecordError, match="a3_per_v2"):
        Synapse.from_figures(figures)


def test_garbled_figure_fails():
    with pytest.raises(RecordError, match="no number"):
        read_figures("g_ua_v2 = 104.7\nioff_na = 3.6x\n")


# Bench records

def test_dc_record_is_read(tmp_path):
    current = np.linspace(-1e-6, 1e-6, 5)
    write_raw(tmp_path / "dc.raw",
              {"current": current, "rt": np.full(5, 53e3)})
    read, rt = modelbench.read_dc(tmp_path / "dc.raw", 5)
    assert read == pytest.approx(current)
    assert rt == pytest.approx(53e3)


def test_short_dc_record_fails(tmp_path):
    write_raw(tmp_path / "dc.raw",
              {"current": np.zeros(4), "rt": np.full(4, 53e3)})
    with pytest.raises(RecordError, match="4 currents, against 5 runs"):
        modelbench.read_dc(tmp_path / "dc.raw", 5)


def test_truncated_dc_record_fails(tmp_path):
    write_raw(tmp_path / "dc.raw",
              {"current": np.zeros(4), "rt": np.full(4, 53e3)},
              points=5)
    with pytest.raises(RecordError, match="truncated"):
        modelbench.read_dc(tmp_path / "dc.raw", 5)


def test_missing_dc_record_fails(tmp_path):
    with pytest.raises(RecordError, match="cannot be read"):
        modelbench.read_dc(tmp_path / "dc.raw", 5)


def test_noise_record_must_cover_the_band(tmp_path):
    freq = np.logspace(0, 3, 31)
    write_raw(tmp_path / "noise.raw",
              {"frequency": freq, "onoise_spectrum": np.full(31, 1e-7)})
    with pytest.raises(RecordError, match="short of the stop"):
        modelbench.read_noise(tmp_path / "noise.raw", 53e3)


def test_noise_record_is_cut_to_the_band(tmp_path):
    # sweep as the deck does, from below the band, and roll off outside it
    freq = 10 ** (np.arange(-15, 251) / 50)
    current = KNOWN.noise_density(freq)
    outside = (freq < modelbench.NOISE_BAND[0]) | (
        freq > modelbench.NOISE_BAND[1])
    current[outside] /= 100
    write_raw(tmp_path / "noise.raw",
              {"frequency": ("frequency", freq),
               "onoise_spectrum": ("voltage-density",
                                   np.sqrt(current) * 53e3)},
              "Noise Spectral Density Curves")

    band, density = modelbench.read_noise(tmp_path / "noise.raw", 53e3)
    assert band.size == 216
    assert band[0] == 1.0 and band[-1] == pytest.approx(19952.62, rel=1e-6)
    assert density == pytest.approx(KNOWN.noise_density(band), rel=1e-9)
    fitted, error = fit_noise(band, density)
    assert fitted["sw"] == pytest.approx(KNOWN.sw, rel=1e-6)
    assert fitted["sf"] == pytest.approx(KNOWN.sf, rel=1e-6)
    assert error < 1e-6


def test_deck_keeps_only_the_parent_of_the_tia():
    kept = modelbench.parents((ROOT / "spice/tia.spice").read_text(),
                              {"tia_ota", "tia_feedback"})
    assert modelbench.subcircuits(kept) == {"tia"}


def test_netlist_without_the_array_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt bias a b\n.ends\n")
    with pytest.raises(RecordError, match="no subcircuit synapse_array"):
        modelbench.write_deck(tmp_path, tmp_path / "header.spice", netlist)


def test_failed_simulation_fails(tmp_path):
    deck = tmp_path / "model.sp"
    deck.write_text("* broken deck\nr1 a 0 1k\nxmissing a b nosuchcell\n"
                    ".control\nop\n.endc\n.end\n")
    with pytest.raises(RecordError):
        modelbench.simulate(deck)


def test_bench_outside_signoff_fails():
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith("SIGNOFF_")}
    result = CommandRun(subprocess.run(
        [sys.executable, "-m", "mimquad.modelbench"], cwd=ROOT,
        env=environment, capture_output=True, text=True, timeout=60))
    assert result.returncode == 1
    assert result.errors == ["Error: SIGNOFF_HEADER is not set; run this "
                             "bench from signoff"]


def bench_records(synapse):
    runs = modelbench.points()
    x = np.array([point[0] for point in runs])
    w = np.array([point[1] for point in runs])
    freq = np.logspace(0, np.log10(20e3), 100)
    return runs, synapse.current(x, w), freq, synapse.noise_density(freq)


def test_bench_fit_agrees_with_a_known_synapse():
    runs, current, freq, density = bench_records(KNOWN)
    synapse, checks = modelbench.fit(runs, current, 53e3, freq, density)
    assert synapse.g == pytest.approx(KNOWN.g, rel=1e-6)
    assert synapse.ioff == pytest.approx(KNOWN.ioff)
    assert checks["error_pct"] < 1e-6
    assert checks["i_pn_ua"] == pytest.approx(
        KNOWN.current(0.1, -0.1) * 1e6)


def test_bench_fit_reports_a_full_scale_miss():
    runs, current, freq, density = bench_records(KNOWN)
    current[-3] *= 1.03
    _, checks = modelbench.fit(runs, current, 53e3, freq, density)
    assert checks["error_pct"] == pytest.approx(100 * 0.03 / 1.03, rel=1e-3)


def test_bench_fit_judges_full_scale_outside_the_fit():
    # x^3 w^3 lies outside the model, so the fit leaves a miss at full
    # scale (1.73 %) as long as the full-scale points stay out of the fit
    runs, current, freq, density = bench_records(KNOWN)
    x = np.array([point[0] for point in runs])
    w = np.array([point[1] for point in runs])
    current += 0.03 * x**3 * w**3
    _, checks = modelbench.fit(runs, current, 53e3, freq, density)

    # the same fit by hand, on the 7 x 7 grid alone
    x, w = grid()
    basis = np.column_stack([x * w, x**2 * w, x**3 * w, x * w**2,
                             x * w**3])
    target = KNOWN.current(x, w) + 0.03 * x**3 * w**3 - KNOWN.ioff
    solution, *_ = np.linalg.lstsq(basis, target, rcond=None)
    x = np.array([0.1, 0.1, -0.1, -0.1])
    w = np.array([0.1, -0.1, 0.1, -0.1])
    basis = np.column_stack([x * w, x**2 * w, x**3 * w, x * w**2,
                             x * w**3])
    measured = KNOWN.current(x, w) + 0.03 * x**3 * w**3
    predicted = basis @ solution + KNOWN.ioff
    expected = 100 * np.max(np.abs(predicted / measured - 1))
    assert expected > 1.0
    assert checks["error_pct"] == pytest.approx(expected, rel=1e-6)


def test_model_offset_row_sees_the_fitted_offset():
    rows = tomllib.loads((ROOT / "signoff/mimquad.toml").read_text())["spec"]
    row = next(row for row in rows if row["name"] == "model_offset")
    assert row["figure"] == "model.ioff_na" and row["unit"] == "nA"

    # fit a synapse whose offset is twice the row's bound
    offset = Synapse(**{**KNOWN.__dict__, "ioff": 2 * row["max"] * 1e-9})
    runs, current, freq, density = bench_records(offset)
    synapse, _ = modelbench.fit(runs, current, 53e3, freq, density)
    printed = synapse.figures()["ioff_na"]
    assert printed == pytest.approx(2 * row["max"], rel=1e-9)
    assert not row["min"] <= printed <= row["max"]
