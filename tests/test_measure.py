"""Measurement function tests."""

import math
import re

import numpy as np
import pytest

from mimquad import RecordError
from mimquad.measure import (check_log, check_span, edge_time, edge_times,
                             integrated_noise, settle_time, thd_db,
                             worst_deviation_pct)
from mimquad.raw import read_raw, select

BOLTZMANN = 1.380649e-23
ROOM = 300.15

CLEAN_LOG = """Circuit: rc step

Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

No. of Data Rows : 1528
binary raw file "wakeup.raw"
"""


# log check

def test_clean_logs_pass(cases):
    check_log(CLEAN_LOG)
    for name in ("wakeup", "harmonics", "noise", "quadrants", "quadvector",
                 "harmonics_high", "noise_three"):
        check_log((cases / name / "run.log").read_text())


def test_gmin_stepping_that_completes_passes():
    check_log(CLEAN_LOG + "Note: Starting dynamic gmin stepping\n"
              "Note: Dynamic gmin stepping completed\n"
              "Note: Starting source stepping\n"
              "Note: Source stepping completed\n")


def test_aborted_log_refused(cases):
    text = (cases / "abort" / "run.log").read_text()
    assert "simulation(s) aborted" in text
    with pytest.raises(RecordError, match="Timestep too small"):
        check_log(text)


@pytest.mark.parametrize("line", [
    "doAnalyses: TRAN:  Timestep too small; time = 1.8e-06",
    "tran simulation(s) aborted",
    "run simulation(s) aborted",
    "doAnalyses: iteration limit reached",
    "Error: no such vector v(sum)",
    "Error on line 12 : x1 sum out tia",
    "Note: cannot open file thd.raw",
    "Warning: spice3 gmin stepping failed",
    "Warning, ngspice assumes default parameter(s) for ac simulation",
])
def test_failure_lines_refused(line):
    with pytest.raises(RecordError, match="reports a failure"):
        check_log(CLEAN_LOG + line + "\n")


@pytest.mark.parametrize("line", [
    "Warning: Dynamic gmin stepping failed",
    "Warning: True gmin stepping failed",
    "Warning: source stepping failed",
    "Note: Transient op started",
])
def test_operating_point_fallback_refused(cases, line):
    text = (cases / "opfallback" / "run.log").read_text()

    # the run ends normally, so only these lines show the failed op
    assert "Transient op finished successfully" in text
    assert "No. of Data Rows" in text
    assert line in text.splitlines()
    with pytest.raises(RecordError, match="reports a failure"):
        check_log(text)
    with pytest.raises(RecordError, match=re.escape(line)):
        check_log(CLEAN_LOG + line + "\n")


def test_default_parameters_refused(cases):
    text = (cases / "defaults" / "run.log").read_text()
    assert "No. of Data Rows" in text
    with pytest.raises(RecordError, match=r"assumes default parameter\(s\)"):
        check_log(text)


def test_error_inside_a_line_passes():
    check_log(CLEAN_LOG + "Note: the model carries no Error term\n")


def test_log_without_data_rows_refused():
    with pytest.raises(RecordError, match="No. of Data Rows"):
        check_log(CLEAN_LOG.replace("No. of Data Rows : 1528\n", ""))


# span check

def test_span_within_one_step():
    x = np.linspace(0, 100e-6, 1001)
    check_span(x, 100e-6, 0.1e-6)
    check_span(x[:-1], 100e-6, 0.1e-6, start=0)


def test_span_short_by_more_than_a_step():
    x = np.linspace(0, 100e-6, 1001)
    with pytest.raises(RecordError, match="short of the stop"):
        check_span(x[:-2], 100e-6, 0.1e-6)


def test_span_starting_late():
    x = np.linspace(10e-6, 100e-6, 901)
    check_span(x, 100e-6, 0.1e-6, start=10e-6)
    with pytest.raises(RecordError, match="after the window start"):
        check_span(x, 100e-6, 0.1e-6, start=5e-6)


@pytest.mark.parametrize("bad", [math.nan, math.inf])
def test_span_refuses_non_finite_sweep(bad):
    x = np.linspace(0, 100e-6, 1001)
    x[-1] = bad
    with pytest.raises(RecordError, match="non-finite"):
        check_span(x, 100e-6, 0.1e-6)


@pytest.mark.parametrize("setting", ["stop", "step", "start"])
@pytest.mark.parametrize("bad", [math.nan, math.inf, -math.inf])
def test_span_refuses_non_finite_setting(setting, bad):
    arguments = {"stop": 100e-6, "step": 0.1e-6, "start": 0.0}
    arguments[setting] = bad
    with pytest.raises(ValueError, match="not a finite number"):
        check_span(np.linspace(0, 100e-6, 1001), **arguments)


def test_aborted_record_ends_short(cases):
    plot = read_raw(cases / "abort" / "abort.raw")[0]
    time = plot.vector("time")
    assert time[-1] < 2e-6
    with pytest.raises(RecordError, match="short of the stop"):
        check_span(time, 5e-6, float(np.max(np.diff(time))))


def test_cut_record_ends_short(cases):
    time = read_raw(cases / "damaged" / "short.raw")[0].vector("time")
    with pytest.raises(RecordError, match="short of the stop"):
        check_span(time, 150e-6, float(np.max(np.diff(time))))


# harmonic distortion

def harmonic_record(a1, amplitudes, jitter=0.0, offset=0.6, seed=1):
    generator = np.random.default_rng(seed)
    time = np.linspace(0, 6e-3, 6001)
    time[1:-1] += jitter * 1e-6 * generator.uniform(-1, 1, time.size - 2)
    phase = 2 * np.pi * 1e3 * time
    signal = offset + a1 * np.sin(phase)
    for order, amplitude in amplitudes.items():
        signal += amplitude * np.sin(order * phase + 0.3 * order)
    return time, signal


def expected_thd(a1, amplitudes):
    return 20 * math.log10(math.hypot(*amplitudes) / a1)


@pytest.mark.parametrize("a2, a3", [(2e-3, 1e-3), (4e-3, 1e-3),
                                    (1e-3, 2e-3)])
def test_thd_known_answer(a2, a3):
    time, signal = harmonic_record(0.08, {2: a2, 3: a3})
    value = thd_db(time, signal, 1e3, 1e-3, 5e-3)
    assert value == pytest.approx(expected_thd(0.08, [a2, a3]), abs=0.01)


@pytest.mark.parametrize("amplitudes, expected", [
    ({2: 1.6e-3, 5: 1.6e-3}, -30.9691),
    ({5: 1.6e-3}, -33.9794),
    ({2: 0.8e-3, 10: 1.6e-3}, -33.0103),
    ({10: 1.6e-3}, -33.9794),
    ({2: 1.6e-3, 5: 1.6e-3, 10: 1.6e-3}, -29.2082),
])
def test_thd_high_harmonics(amplitudes, expected):
    time, signal = harmonic_record(0.08, amplitudes)
    value = thd_db(time, signal, 1e3, 1e-3, 5e-3)
    assert value == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("harmonics, expected", [(4, -33.9794),
                                                 (5, -30.9691),
                                                 (9, -30.9691),
                                                 (10, -29.2082)])
def test_thd_stops_at_asked_harmonic(harmonics, expected):
    time, signal = harmonic_record(0.08, {2: 1.6e-3, 5: 1.6e-3, 10: 1.6e-3})
    value = thd_db(time, signal, 1e3, 1e-3, 5e-3, harmonics=harmonics)
    assert value == pytest.approx(expected, abs=0.01)


def test_thd_uneven_time_steps():
    time, signal = harmonic_record(0.08, {2: 1.6e-3, 3: 0.8e-3}, jitter=0.4)
    value = thd_db(time, signal, 1e3, 2e-3, 6e-3)
    assert value == pytest.approx(-33.0103, abs=0.01)


def test_thd_counts_only_asked_harmonics():
    time, signal = harmonic_record(0.08, {2: 1.6e-3, 3: 0.8e-3})
    value = thd_db(time, signal, 1e3, 1e-3, 5e-3, harmonics=2)
    assert value == pytest.approx(20 * math.log10(1.6e-3 / 0.08), abs=0.01)


def test_thd_refuses_no_harmonic():
    time, signal = harmonic_record(0.08, {2: 1.6e-3})
    with pytest.raises(ValueError, match="2 or more"):
        thd_db(time, signal, 1e3, 1e-3, 5e-3, harmonics=1)


def test_thd_refuses_fractional_periods():
    time, signal = harmonic_record(0.08, {2: 1.6e-3, 3: 0.8e-3})
    with pytest.raises(ValueError, match="not a whole number"):
        thd_db(time, signal, 1e3, 1e-3, 4.5e-3)


def test_thd_refuses_uncovered_window():
    time, signal = harmonic_record(0.08, {2: 1.6e-3, 3: 0.8e-3})
    with pytest.raises(RecordError, match="short of the stop"):
        thd_db(time, signal, 1e3, 3e-3, 7e-3)


@pytest.mark.parametrize("deck, harmonics, expected", [
    ("harmonics", 10, -33.0103),
    ("harmonics_high", 10, -29.2082),
    ("harmonics_high", 4, -33.9794),
])
def test_thd_of_simulated_record(cases, deck, harmonics, expected):
    plot = read_raw(cases / deck / "thd.raw")[0]
    value = thd_db(plot.vector("time"), plot.vector("v(out)"), 1e3,
                   1e-3, 5e-3, harmonics)
    assert value == pytest.approx(expected, abs=0.01)


# noise integration

WHITE = 1e-16
FLICKER = 1e-14


def flicker_record(points_per_decade):
    freq = np.logspace(0, 5, 5 * points_per_decade + 1)
    return freq, np.sqrt(WHITE + FLICKER / freq)


@pytest.mark.parametrize("points_per_decade", [10, 50])
def test_noise_white_and_flicker(points_per_decade):
    freq, density = flicker_record(points_per_decade)
    expected = math.sqrt(WHITE * (20e3 - 1) + FLICKER * math.log(20e3))
    value = integrated_noise(freq, density, 1, 20e3)
    assert value == pytest.approx(expected, rel=2e-3)


def test_noise_power_laws_exact_on_coarse_grid():
    freq = np.logspace(0, 5, 11)
    white = integrated_noise(freq, np.full(freq.size, 1e-8), 3, 20e3)
    assert white == pytest.approx(1e-8 * math.sqrt(20e3 - 3), rel=1e-9)
    flicker = integrated_noise(freq, 1e-7 / np.sqrt(freq), 3, 20e3)
    assert flicker == pytest.approx(1e-7 * math.sqrt(math.log(20e3 / 3)),
                                    rel=1e-9)


@pytest.mark.parametrize("low, high", [(1, 20e3), (10, 10e3)])
def test_noise_flicker_dominated(low, high):
    freq = np.logspace(0, 5, 101)
    density = np.sqrt(1e-12 / freq + 1e-18)
    expected = math.sqrt(1e-12 * math.log(high / low) + 1e-18 * (high - low))
    assert integrated_noise(freq, density, low, high) == pytest.approx(
        expected, rel=1e-5)


def test_noise_density_scales_result():
    freq, density = flicker_record(10)
    single = integrated_noise(freq, density)
    assert integrated_noise(freq, 2 * density) == pytest.approx(2 * single)


@pytest.mark.parametrize("low, high", [(0.5, 20e3), (1, 200e3)])
def test_noise_refuses_uncovered_band(low, high):
    freq, density = flicker_record(10)
    with pytest.raises(RecordError, match="covers"):
        integrated_noise(freq, density, low, high)


def test_noise_of_simulated_rc(cases):
    plots = read_raw(cases / "noise" / "noise.raw")
    spectrum = select(plots, "onoise_spectrum")
    freq = spectrum.vector("frequency")
    density = spectrum.vector("onoise_spectrum")

    # compare with kT/C over the band
    resistance, capacitance = 100e3, 318.31e-12
    tau = resistance * capacitance
    power = (4 * BOLTZMANN * ROOM * resistance / (2 * np.pi * tau)
             * (math.atan(2 * np.pi * 20e3 * tau) - math.atan(2 * np.pi * tau)))
    value = integrated_noise(freq, density, 1, 20e3)
    assert value == pytest.approx(math.sqrt(power), rel=2e-3)

    # compare with the total that ngspice integrated over its own sweep
    total = select(plots, "onoise_total").vector("onoise_total")[0]
    assert integrated_noise(freq, density, 1, 100e3) == pytest.approx(
        total, rel=2e-3)


# settling and edges

EDGE = 37e-6
TAU = 4e-6
BAND = 2e-3


def enable_and_output(step=10e-9, stop=200e-6, start=0.6, swing=0.2):
    time = np.arange(0, stop + step / 2, step)

    # fall through 0.6 V at 10.01 us and rise through it at EDGE
    fall = 1.2 * np.clip(1 - (time - 10e-6) / 20e-9, 0, 1)
    rise = 1.2 * np.clip((time - EDGE + 10e-9) / 20e-9, 0, 1)
    enable = np.where(time < 20e-6, fall, rise)

    rise = np.clip(time - EDGE, 0, None)
    output = start + swing * -np.expm1(-rise / TAU)
    return time, enable, output


def test_edge_direction():
    time, enable, _ = enable_and_output()
    assert edge_time(time, enable, 0.6, rising=True) == pytest.approx(
        EDGE, abs=1e-12)
    assert edge_time(time, enable, 0.6, rising=False) == pytest.approx(
        10.01e-6, abs=1e-12)


def test_edge_missing():
    time = np.linspace(0, 1e-3, 101)
    with pytest.raises(RecordError, match="no rising crossing"):
        edge_time(time, np.full(time.size, 0.2), 0.6)


@pytest.mark.parametrize("swing", [0.2, -0.2])
def test_settle_exponential(swing):
    time, enable, output = enable_and_output(swing=swing)
    edge = edge_time(time, enable, 0.6)
    value = settle_time(time, output, edge, 0.6 + swing, abs(swing) * 0.01,
                        20e-6)
    assert value == pytest.approx(TAU * math.log(100), rel=1e-4)


def test_settle_not_held_is_nan():
    time, enable, output = enable_and_output(stop=EDGE + 30e-6)
    assert time[-1] - EDGE - TAU * math.log(100) < 20e-6
    assert math.isnan(settle_time(time, output, EDGE, 0.8, BAND, 20e-6))
    assert not math.isnan(settle_time(time, output, EDGE, 0.8, BAND, 10e-6))


def test_settle_ending_outside_band_is_nan():
    time, _, output = enable_and_output()
    output[-1] += 3 * BAND
    assert math.isnan(settle_time(time, output, EDGE, 0.8, BAND, 0.0))


def bump(time, centre, height):
    return height * np.clip(1 - np.abs(time - centre) / 1e-6, 0, None)


@pytest.mark.parametrize("first, second", [(5 * BAND, 2 * BAND),
                                           (2 * BAND, 5 * BAND)])
def test_settle_takes_last_excursion(first, second):
    time, _, output = enable_and_output()
    output = output + bump(time, 100e-6, first) + bump(time, 150e-6, second)

    # leave the band on the falling side of the later bump
    exit_time = 150e-6 + 1e-6 * (1 - BAND / second)
    value = settle_time(time, output, EDGE, 0.8, BAND, 20e-6)
    assert value == pytest.approx(exit_time - EDGE, rel=1e-6)


@pytest.mark.parametrize("swing", [0.2, -0.2])
def test_settle_refuses_output_already_settled(swing):
    time = enable_and_output()[0]
    output = np.full(time.size, 0.6 + swing)
    with pytest.raises(RecordError, match="no step to settle"):
        settle_time(time, output, EDGE, 0.6 + swing, BAND, 20e-6)


@pytest.mark.parametrize("swing", [0.2, -0.2])
def test_settle_without_step_reads_zero(swing):
    time = enable_and_output()[0]
    output = np.full(time.size, 0.6 + swing)
    assert settle_time(time, output, EDGE, 0.6 + swing, BAND, 20e-6,
                       require_step=False) == 0.0
    assert math.isnan(settle_time(time, output, time[-1] - 10e-6,
                                  0.6 + swing, BAND, 20e-6,
                                  require_step=False))


def test_settle_without_step_takes_later_exit():
    # start within the band, then leave it on a bump
    time, _, output = enable_and_output()
    output = np.full(time.size, 0.8) + bump(time, 100e-6, 5 * BAND)
    value = settle_time(time, output, EDGE, 0.8, BAND, 20e-6,
                        require_step=False)
    assert value == pytest.approx(100e-6 + 0.8e-6 - EDGE, rel=1e-6)


def test_settle_refuses_output_that_moved_before_the_edge():
    # step the output 20 us early, so that it is settled at the edge
    time, _, output = enable_and_output()
    early = np.interp(time + 20e-6, time, output)
    with pytest.raises(RecordError, match="no step to settle"):
        settle_time(time, early, EDGE, 0.8, BAND, 20e-6)


def test_settle_ignores_samples_before_the_edge():
    time, _, output = enable_and_output()
    clean = settle_time(time, output, EDGE, 0.8, BAND, 20e-6)
    output = output + bump(time, 20e-6, 0.3) + bump(time, 30e-6, -0.5)
    value = settle_time(time, output, EDGE, 0.8, BAND, 20e-6)
    assert value == pytest.approx(clean, rel=1e-12)
    assert value == pytest.approx(TAU * math.log(100), rel=1e-4)


def test_settle_entering_band_before_next_sample():
    # enter the band between the edge and the first sample after it
    time = np.arange(0, 51) * 1e-6
    output = np.clip(time - 1e-6, 0, 1e-6) * 1e6
    value = settle_time(time, output, 1.5e-6, 1.0, 0.1, 10e-6)
    assert value == pytest.approx(0.4e-6, rel=1e-9)


def test_settle_keeps_later_of_equal_time_points():
    # jump into the band at a repeated time point of 2 us
    time = np.concatenate(([0, 1, 2], np.arange(2, 51))) * 1e-6
    output = np.where(np.arange(time.size) < 3, 0.0, 1.0)
    value = settle_time(time, output, 0.5e-6, 1.0, 0.1, 10e-6)
    assert value == pytest.approx(1.4e-6, rel=1e-9)


def test_edges_in_time_order():
    time = np.linspace(0, 100e-6, 10001)
    high = (((time > 20.005e-6) & (time < 39.995e-6))
            | (time > 60.005e-6))
    enable = np.where(high, 1.2, 0.0)
    assert edge_times(time, enable, 0.6) == pytest.approx(
        [20.005e-6, 60.005e-6], abs=1e-12)
    assert edge_times(time, enable, 0.6, rising=False) == pytest.approx(
        [39.995e-6], abs=1e-12)
    assert edge_times(time, np.zeros(time.size), 0.6).size == 0


@pytest.mark.parametrize("bad", [math.nan, math.inf])
def test_edges_refuse_non_finite(bad):
    time, enable, _ = enable_and_output()
    enable[len(enable) // 2] = bad
    with pytest.raises(RecordError, match="finite"):
        edge_times(time, enable, 0.6)
    with pytest.raises(ValueError, match="finite"):
        edge_times(time, np.zeros(time.size), bad)


def test_edge_takes_first_of_two():
    time = np.linspace(0, 100e-6, 10001)
    high = (((time > 20.005e-6) & (time < 39.995e-6))
            | (time > 60.005e-6))
    enable = np.where(high, 1.2, 0.0)
    assert edge_time(time, enable, 0.6) == pytest.approx(20.005e-6,
                                                         abs=1e-12)
    assert edge_time(time, enable, 0.6, rising=False) == pytest.approx(
        39.995e-6, abs=1e-12)
    assert edge_time(time, 1.2 - enable, 0.6) == pytest.approx(
        39.995e-6, abs=1e-12)


def test_edge_keeps_later_of_equal_time_points():
    time = np.array([0, 1, 1, 2]) * 1e-6
    enable = np.array([0, 0, 1.2, 1.2])
    assert edge_time(time, enable, 0.6) == pytest.approx(0.5e-6, abs=1e-15)


# full-scale deviation

MEASURED = [1.02e-6, -0.97e-6, -1.01e-6, 1.04e-6]
EXPECTED = [1e-6, -1e-6, -1e-6, 1e-6]


def test_deviation_known_answer():
    assert worst_deviation_pct(MEASURED, EXPECTED, 1e-6) == pytest.approx(4.0)
    assert worst_deviation_pct(MEASURED, EXPECTED, 2e-6) == pytest.approx(2.0)


def test_deviation_in_both_orders():
    assert worst_deviation_pct(MEASURED[::-1], EXPECTED[::-1],
                               1e-6) == pytest.approx(4.0)
    first = [1.06e-6, -0.99e-6, -1.01e-6, 1.02e-6]
    assert worst_deviation_pct(first, EXPECTED, 1e-6) == pytest.approx(6.0)
    assert worst_deviation_pct(first[::-1], EXPECTED[::-1],
                               1e-6) == pytest.approx(6.0)


def test_deviation_catches_swapped_sign():
    swapped = [1e-6, 1e-6, -1e-6, 1e-6]
    assert worst_deviation_pct(MEASURED, swapped, 1e-6) == pytest.approx(197.0)


@pytest.mark.parametrize("bad", [math.nan, math.inf])
def test_deviation_refuses_non_finite_expected(bad):
    for index in (0, 3):
        expected = list(EXPECTED)
        expected[index] = bad
        with pytest.raises(ValueError, match="expected values are not all "
                                             "finite"):
            worst_deviation_pct(MEASURED, expected, 1e-6)


@pytest.mark.parametrize("bad", [math.nan, math.inf])
def test_deviation_refuses_non_finite_full_scale(bad):
    with pytest.raises(ValueError, match="not a finite number"):
        worst_deviation_pct(MEASURED, EXPECTED, bad)


def test_deviation_refuses_unpaired_lists():
    with pytest.raises(ValueError, match="against"):
        worst_deviation_pct(MEASURED[:3], EXPECTED, 1e-6)
    with pytest.raises(ValueError, match="against"):
        worst_deviation_pct([], [], 1e-6)


# non-finite input to every measurement

def good_calls():
    time, enable, output = enable_and_output()
    thd_time, thd_signal = harmonic_record(0.08, {2: 1.6e-3, 3: 0.8e-3})
    freq, density = flicker_record(10)
    return {
        "check_span": (check_span, {
            "x": np.linspace(0, 100e-6, 1001), "stop": 100e-6,
            "step": 0.1e-6, "start": 0.0}),
        "thd_db": (thd_db, {
            "time": thd_time, "signal": thd_signal, "freq": 1e3,
            "start": 1e-3, "stop": 5e-3}),
        "integrated_noise": (integrated_noise, {
            "freq": freq, "density": density, "fmin": 1.0, "fmax": 20e3}),
        "settle_time": (settle_time, {
            "time": time, "signal": output, "edge_time": EDGE,
            "final": 0.8, "band": BAND, "hold": 20e-6}),
        "edge_time": (edge_time, {
            "time": time, "signal": enable, "threshold": 0.6}),
        "worst_deviation_pct": (worst_deviation_pct, {
            "measured": MEASURED, "expected": EXPECTED, "full_scale": 1e-6}),
    }


NON_FINITE_CASES = [(function, argument)
                    for function, (_, arguments) in good_calls().items()
                    for argument in arguments]


@pytest.mark.parametrize("function", list(good_calls()))
def test_good_calls_measure(function):
    call, arguments = good_calls()[function]
    value = call(**arguments)
    assert value is None or math.isfinite(value)


@pytest.mark.parametrize("bad", [math.nan, math.inf, -math.inf])
@pytest.mark.parametrize("function, argument", NON_FINITE_CASES)
def test_non_finite_input_refused(function, argument, bad):
    call, arguments = good_calls()[function]
    value = arguments[argument]
    if np.ndim(value):
        for index in (-1, len(value) // 2):
            poisoned = np.array(value, dtype=float)
            poisoned[index] = bad
            with pytest.raises((RecordError, ValueError), match="finite"):
                call(**dict(arguments, **{argument: poisoned}))
    else:
        with pytest.raises((RecordError, ValueError), match="finite"):
            call(**dict(arguments, **{argument: bad}))
