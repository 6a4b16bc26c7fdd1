"""Long-record command line tests."""

import csv
import math
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT, write_raw
from mimquad import RecordError
from mimquad.model import Synapse
from mimquad.modelbench import CELLS
from mimquad.records import (AMPLITUDES, CORNERS, WEIGHTS, distribution,
                             main, millivolts, model_thd, read_sum,
                             read_vectors, sum_errors_pct, transistor_section,
                             worst, worst_cell)

GENERATOR = ROOT / "tests" / "cases" / "make_ecg.py"

TYPICAL = Synapse(g=104.7e-6, a2=0.0, a3=-2.16, b2=0.0, b3=-0.80,
                  ioff=3.6e-9, sw=7.8e-24, sf=7.5e-20, rt=52.95e3)

VECTORS = [
    ([0.05, -0.02, 0.01, 0.0], [0.1, 0.03, -0.05, 0.02]),
    ([-0.04, 0.06, 0.0, 0.09], [-0.1, -0.1, 0.0, 0.07]),
    ([0.1, 0.1, -0.1, -0.1], [0.1, -0.1, 0.1, -0.1]),
]


def closed_form_thd(synapse, amplitude, weight):
    gain = synapse.g * weight
    shape = 1 + synapse.b2 * weight + synapse.b3 * weight**2
    first = gain * shape * amplitude + 0.75 * gain * synapse.a3 * amplitude**3
    second = gain * synapse.a2 * amplitude**2 / 2
    third = gain * synapse.a3 * amplitude**3 / 4
    return 10 * math.log10((second**2 + third**2) / first**2)


def model_with(**terms):
    values = dict(g=100e-6, a2=0.0, a3=0.0, b2=0.25, b3=-0.6, ioff=5e-9,
                  rt=55e3)
    values.update(terms)
    return Synapse(**values)


# model THD

@pytest.mark.parametrize("weight", [0.1, -0.06])
@pytest.mark.parametrize("amplitude", [0.02, 0.08])
def test_thd_second_order_only(amplitude, weight):
    synapse = model_with(a2=1.5)
    _, _, thd = model_thd(synapse, amplitude, weight)
    assert thd == pytest.approx(closed_form_thd(synapse, amplitude, weight),
                                abs=0.01)


@pytest.mark.parametrize("weight", [0.1, -0.06])
@pytest.mark.parametrize("amplitude", [0.02, 0.08])
def test_thd_third_order_only(amplitude, weight):
    synapse = model_with(a3=-2.2)
    _, _, thd = model_thd(synapse, amplitude, weight)
    assert thd == pytest.approx(closed_form_thd(synapse, amplitude, weight),
                                abs=0.01)


def test_thd_waveform_covers_whole_periods():
    time, current, _ = model_thd(TYPICAL, 0.08, 0.1)
    assert time[-1] * 1e3 == pytest.approx(64)
    assert current.shape == time.shape
    assert np.max(current) == pytest.approx(
        TYPICAL.current(0.08, 0.1), rel=1e-6)


def test_thd_refuses_zero_weight():
    with pytest.raises(ValueError, match="no fundamental"):
        model_thd(TYPICAL, 0.08, 0.0)


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_worst_cell_is_the_highest_thd(order):
    # unequal cells, all negative as THD in dB is
    values = -40.0 - 0.25 * np.arange(AMPLITUDES.size * WEIGHTS.size)
    if order == "rising":
        values = values[::-1]
    table = values.reshape(AMPLITUDES.size, WEIGHTS.size)
    corner = (-1, -1) if order == "rising" else (0, 0)
    value, amplitude, weight = worst_cell(table)
    assert value == -40.0
    assert amplitude == AMPLITUDES[corner[0]]
    assert weight == WEIGHTS[corner[1]]


@pytest.mark.parametrize("row, column", [(2, 7), (7, 2), (0, 9)])
def test_worst_cell_off_the_diagonal(row, column):
    # the mirrored cell is the second highest, so a swap reads it or its
    # amplitude and weight
    table = np.full((AMPLITUDES.size, WEIGHTS.size), -60.0)
    table[row, column] = -45.0
    table[column, row] = -50.0
    value, amplitude, weight = worst_cell(table)
    assert value == -45.0
    assert amplitude == AMPLITUDES[row]
    assert weight == WEIGHTS[column]


# weighted sum of the model

def test_sum_without_error_terms_is_exact():
    synapse = model_with(b2=0.0, b3=0.0, ioff=0.0)
    inputs = np.array([x for x, _ in VECTORS])
    weights = np.array([w for _, w in VECTORS])
    errors = sum_errors_pct(synapse, inputs, weights)
    assert np.max(np.abs(errors)) < 1e-9
    stats = distribution(errors)
    assert all(abs(value) < 1e-9 for value in stats.values())


def test_sum_offset_error():
    synapse = model_with(b2=0.0, b3=0.0, ioff=10e-9)
    errors = sum_errors_pct(synapse, np.zeros((2, 4)), np.zeros((2, 4)))
    full = 4 * synapse.rt * synapse.g * 0.01
    assert errors == pytest.approx(4 * 10e-9 * synapse.rt / full * 100)


@pytest.mark.parametrize("values", [[-3.0, 2.0], [2.0, -3.0],
                                    [0.5, -1.5, 1.0], [1.0, -1.5, 0.5]])
def test_worst_keeps_sign_in_either_order(values):
    expected = -3.0 if len(values) == 2 else -1.5
    assert worst(values) == expected
    assert distribution(values)["worst"] == expected


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_95th_percentile_is_of_magnitudes(sign):
    errors = sign * np.arange(101) * 0.01
    assert distribution(errors)["p95"] == pytest.approx(0.95)
    assert distribution(errors[::-1])["p95"] == pytest.approx(0.95)


# feature table

def write_vectors(path, vectors=VECTORS):
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["beat", "label", "weights", "x0", "x1", "x2", "x3",
                         "w0", "w1", "w2", "w3"])
        for beat, (x, w) in enumerate(vectors):
            writer.writerow([beat, "normal", "pvc", *x, *w])
    return path


def test_read_vectors(tmp_path):
    inputs, weights, tags = read_vectors(write_vectors(tmp_path / "v.csv"),
                                         2)
    assert inputs.shape == weights.shape == (2, 4)
    assert weights[1, 3] == 0.07
    assert tags[0] == "beat 0 (normal), pvc weights"


@pytest.mark.parametrize("vectors, count, reason", [
    (VECTORS, 4, "fewer than"),
    ([([0.05, 0.0, 0.0, 0.0], [0.2, 0.0, 0.0, 0.0])], None, "outside"),
    ([([0.05, "abc", 0.0, 0.0], [0.1, 0.0, 0.0, 0.0])], None, "not a number"),
    ([], None, "no vectors"),
])
def test_read_vectors_refuses(tmp_path, vectors, count, reason):
    path = write_vectors(tmp_path / "v.csv", vectors)
    with pytest.raises(RecordError, match=reason):
        read_vectors(path, count)


# weighted-sum record

def record(vectors=VECTORS, out=None, drift=0.0):
    count = len(vectors)
    columns = {"row_out": out if out is not None else
               [0.01 * (index + 1) for index in range(count)],
               "row_sum": [-5e-4] * count}
    for synapse in range(4):
        columns[f"drive_x{synapse}"] = [x[synapse] + drift
                                        for x, _ in vectors]
        columns[f"drive_w{synapse}"] = [w[synapse] for _, w in vectors]
    return columns


def arrays(vectors=VECTORS):
    return (np.array([x for x, _ in vectors]),
            np.array([w for _, w in vectors]))


def test_read_sum(tmp_path):
    path = write_raw(tmp_path / "weighted_sum.raw", record())
    out, summing = read_sum(path, *arrays())
    assert out == pytest.approx([0.01, 0.02, 0.03])
    assert summing == pytest.approx([-5e-4] * 3)


def test_read_sum_refuses_short_record(tmp_path):
    path = write_raw(tmp_path / "weighted_sum.raw", record(VECTORS[:2]))
    with pytest.raises(RecordError, match="2 values, against 3"):
        read_sum(path, *arrays())


def test_read_sum_refuses_truncated_raw(tmp_path):
    path = write_raw(tmp_path / "weighted_sum.raw", record())
    path.write_bytes(path.read_bytes()[:-5])
    with pytest.raises(RecordError, match="truncated"):
        read_sum(path, *arrays())


@pytest.mark.parametrize("drift", [1e-4, -1e-4], ids=["high", "low"])
def test_read_sum_refuses_other_drives(tmp_path, drift):
    path = write_raw(tmp_path / "weighted_sum.raw", record(drift=drift))
    with pytest.raises(RecordError, match="vector 0 ran with drive_x0"):
        read_sum(path, *arrays())


# weighted-sum bench with a stand-in for ngspice

@pytest.fixture
def bench(tmp_path, monkeypatch, capsys):
    """Run the bench in-process against a stand-in ngspice script."""
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(f".subckt {cell} a b\n.ends {cell}\n"
                               for cell in CELLS))
    header = tmp_path / "header.spice"
    header.write_text("* corner\n")
    folder = tmp_path / "run"
    folder.mkdir()
    tools = tmp_path / "bin"
    tools.mkdir()
    vectors = write_vectors(tmp_path / "features.csv")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("PATH", f"{tools}:/usr/bin:/bin")

    def run(log, raw=None, status=0):
        script = tools / "ngspice"
        copy = f"cp {raw} weighted_sum.raw\n" if raw else ""
        script.write_text(f"#!/bin/sh\necho '{log}'\n{copy}exit {status}\n")
        script.chmod(0o755)
        code = main(["weighted-sum-bench", "--vectors", str(vectors),
                     "--count", "3"])
        captured = capsys.readouterr()
        return code, captured.out, folder

    return run


def test_bench_prints_sums(bench, tmp_path):
    raw = write_raw(tmp_path / "good.raw", record())
    code, out, folder = bench("No. of Data Rows : 1", raw)
    assert code == 0, out
    assert "out_v_2 = 0.03" in out.splitlines()
    assert "sum_v_0 = -0.0005" in out.splitlines()
    deck = (folder / "weighted_sum.sp").read_text()
    assert ".subckt mimquad" in deck and ".subckt tia " in deck
    for cell in CELLS:
        assert f".subckt {cell}" not in deck
    assert "$ROOT" not in deck and deck.count("\nop\n") == 3


@pytest.mark.parametrize("log, status, short, reason", [
    ("No. of Data Rows : 1", 1, False, "ngspice exited with 1"),
    ("Error: unknown subckt", 0, False, "log reports a failure"),
    ("No. of Data Rows : 1", 0, True, "2 values, against 3"),
])
def test_bench_fails(bench, tmp_path, log, status, short, reason):
    raw = write_raw(tmp_path / "bad.raw",
                    record(VECTORS[:2] if short else VECTORS))
    code, out, _ = bench(log, raw, status)
    assert code == 1
    assert out.startswith("Error:") and reason in out, out
    assert "out_v_" not in out


def test_bench_needs_signoff(monkeypatch, capsys, tmp_path):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    code = main(["weighted-sum-bench", "--vectors",
                 str(write_vectors(tmp_path / "v.csv")), "--count", "1"])
    assert code == 1
    assert "SIGNOFF_HEADER is not set" in capsys.readouterr().out


# report from sim folders

def model_log(synapse):
    lines = ["model: fitting the model"]
    lines += [f"{name} = {value:.6g}"
              for name, value in synapse.figures().items()]
    return "\n".join(lines) + "\n"


@pytest.fixture
def sims(tmp_path):
    """Sim folders of the model and thd benches and of the weighted sum."""
    model = tmp_path / "model"
    rows = ["row,where,value,unit,netlist"]
    for corner in CORNERS:
        folder = model / "spec" / "model" / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(model_log(TYPICAL))
        rows.append(f"thd,{corner},-48.0,dB,schematic")
    (model / "spec" / "values.csv").write_text("\n".join(rows) + "\n")

    # transistor sums 1 mV above the model
    weighted = tmp_path / "weighted"
    folder = weighted / "spec" / "weighted_sum" / "tt"
    folder.mkdir(parents=True)
    inputs, weights = arrays(VECTORS[:2])
    out = TYPICAL.row_output(inputs, weights) + 1e-3
    lines = [f"records: vector {index} of 2: beat {index}, "
             f"x = {millivolts(x)} mV, w = {millivolts(w)} mV"
             for index, (x, w) in enumerate(zip(inputs, weights))]
    lines += [f"out_v_{index} = {value:.9g}" for index, value in
              enumerate(out)]
    lines += [f"sum_v_{index} = -0.0005" for index in range(2)]
    (folder / "command.log").write_text("\n".join(lines) + "\n")

    vectors = write_vectors(tmp_path / "features.csv")
    return model, weighted, vectors


def report(sims, tmp_path, capsys, corners="tt"):
    model, weighted, vectors = sims
    code = main(["report", "--sim", str(model), "--vectors", str(vectors),
                 "--weighted", str(weighted), "--corners", corners,
                 "--out", str(tmp_path / "records")])
    return code, capsys.readouterr().out


def test_report(sims, tmp_path, capsys):
    code, out = report(sims, tmp_path, capsys)
    assert code == 0, out
    assert (tmp_path / "records" / "records.txt").read_text() == out
    assert "w = 0 is left out" in out
    assert "The worst difference is +1.000 mV" in out
    spec_row = next(line for line in out.splitlines()
                    if line.split()[:1] == ["tt"] and "-48.00" in line)
    model = model_thd(TYPICAL, 0.08, 0.1)[2]
    assert spec_row.split()[1:] == [f"{model:.2f}", "-48.00",
                                    f"{model + 48:+.2f}"]


def test_transistor_section_takes_sum_less_vref_off_the_difference():
    inputs, weights = arrays(VECTORS[:2])
    model = TYPICAL.row_output(inputs, weights)
    # differences +1.0 and -0.8 mV, SUM - VREF +0.3 and +0.6 mV, so
    # +0.7 and -1.4 mV without SUM - VREF
    measured = model + np.array([1.0e-3, -0.8e-3])
    summing = np.array([0.3e-3, 0.6e-3])
    lines = transistor_section(TYPICAL, inputs, weights, measured, summing)
    # full scale 4 RT G (100 mV)^2 = 221.75 mV, so 1 mV is 0.451 %
    assert lines[-2] == ("The worst difference is +1.000 mV (+0.451 % of "
                         "the full-scale sum 221.8 mV), and -1.400 mV "
                         "without SUM - VREF.")
    assert [line.split()[-1] for line in lines[-4:-2]] == ["+0.700",
                                                          "-1.400"]


def damage_model(sims, corner, text):
    path = sims[0] / "spec" / "model" / corner / "command.log"
    if text is None:
        path.unlink()
    else:
        path.write_text(text)


@pytest.mark.parametrize("damage, reason", [
    (None, "ss_hot/command.log: cannot be read"),
    (model_log(TYPICAL).replace("a3_per_v2", "a3"),
     "model figure 'a3_per_v2' is missing"),
    (model_log(TYPICAL).replace("g_ua_v2 = 104.7", "g_ua_v2 = 1o4.7"),
     "holds no number"),
    ("Error: ngspice exited with 1\n", "Error: ngspice exited"),
])
def test_report_refuses_model(sims, tmp_path, capsys, damage, reason):
    damage_model(sims, "ss_hot", damage)
    (tmp_path / "records").mkdir()
    (tmp_path / "records" / "records.txt").write_text("old\n")
    code, out = report(sims, tmp_path, capsys, ",".join(CORNERS))
    assert code == 1
    assert out.startswith("Error:") and reason in out, out
    assert not (tmp_path / "records" / "records.txt").exists()


def test_report_refuses_missing_thd(sims, tmp_path, capsys):
    values = sims[0] / "spec" / "values.csv"
    values.write_text("".join(line + "\n" for line in
                              values.read_text().splitlines()
                              if ",ff_hot," not in line))
    code, out = report(sims, tmp_path, capsys, ",".join(CORNERS))
    assert code == 1 and "no thd value at ff_hot" in out, out


@pytest.mark.parametrize("value", ["", "n/a", "-48.0 dB", "nan"])
def test_report_refuses_unparsed_thd(sims, tmp_path, capsys, value):
    values = sims[0] / "spec" / "values.csv"
    text = values.read_text()
    assert "thd,ss_hot,-48.0," in text
    values.write_text(text.replace("thd,ss_hot,-48.0,",
                                   f"thd,ss_hot,{value},"))
    code, out = report(sims, tmp_path, capsys, ",".join(CORNERS))
    assert code == 1, out
    assert f"thd at ss_hot is '{value}', not a number" in out, out
    assert not (tmp_path / "records" / "records.txt").exists()


@pytest.mark.parametrize("old, new, reason", [
    ("sum_v_1 = -0.0005", "", "no figure sum_v_1"),
    ("out_v_0", "out_v_5", "not numbered"),
    ("records: vector 1 of 2", "records: vector 9 of 2",
     "no drive line for vector 1"),
    ("w = +100.000", "w = +90.000", "vector 0 ran with other inputs"),
    ("x = +50.000", "x = +50.100", "vector 0 ran with other inputs"),
    ("out_v_1 = ", "out_v_1 = x", "holds no number"),
])
def test_report_refuses_transistor_sums(sims, tmp_path, capsys, old, new,
                                        reason):
    path = sims[1] / "spec" / "weighted_sum" / "tt" / "command.log"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    code, out = report(sims, tmp_path, capsys)
    assert code == 1 and reason in out, out


# generator

def generate(folder):
    result = subprocess.run([sys.executable, str(GENERATOR), str(folder)],
                            capture_output=True, text=True, timeout=60)
    print(result.stdout, end="")
    assert result.returncode == 0, result.stdout + result.stderr
    return folder / "ecg" / "features.csv"


def test_generator_shape_range_and_seed(tmp_path):
    first = generate(tmp_path / "first")
    second = generate(tmp_path / "second")
    assert first.read_bytes() == second.read_bytes()

    rows = list(csv.DictReader(first.read_text().splitlines()))
    assert 200 <= len(rows) <= 500
    inputs, weights, _ = read_vectors(first)
    assert inputs.shape == weights.shape == (len(rows), 4)
    assert np.max(np.abs(inputs)) <= 0.1 and np.max(np.abs(weights)) <= 0.1
    assert np.all(np.ptp(inputs, axis=0) > 0.05)

    labels = {row["label"] for row in rows}
    assert {"normal", "pvc", "af", "motion"} <= labels
    sets = {tuple(w) for w in weights}
    assert 3 <= len(sets) <= 8
    assert any(min(w) < 0 < max(w) for w in sets)
