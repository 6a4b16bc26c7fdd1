"""Post command line tests."""

import math
import shutil

import numpy as np
import pytest

from conftest import write_raw
from mimquad import RecordError
from mimquad.post import log_figure, window_mean

SETTLE_US = 5 * math.log(100)
RC_NOISE_UV = 3.31463
BOLTZMANN = 1.380649e-23
ROOM = 300.15
RT = 1e5

# flicker spectra of make_cases.py, density squared = FLICKER / f + WHITE
FLICKER = 1e-12
WHITE = 1e-18

SETTLE = ["settle", "--stop", "150e-6"]
THD = ["thd", "--freq", "1e3", "--start", "1e-3", "--stop", "5e-3"]


def assert_failed(run, reason):
    assert run.returncode == 1, run.stdout + run.stderr
    assert len(run.errors) == 1 and reason in run.errors[0], run.stdout
    assert run.figures == {}, run.stdout


# figures from good records

def test_thd(cases, post):
    run = post(cases / "harmonics", "thd", "--raw", "thd.raw",
               "--signal", "v(out)", "--freq", "1e3",
               "--start", "1e-3", "--stop", "5e-3")
    assert run.returncode == 0, run.stdout
    assert run.figures["thd_db"] == pytest.approx(-33.0103, abs=0.01)


def test_noise(cases, post):
    run = post(cases / "noise", "noise", "--raw", "noise.raw",
               "--density", "onoise_spectrum", "--fmin", "1",
               "--fmax", "20e3", "--scale", "rt")
    assert run.returncode == 0, run.stdout
    assert run.figures["onoise_uv"] == pytest.approx(RC_NOISE_UV, rel=2e-3)
    assert run.figures["inoise_na"] == pytest.approx(RC_NOISE_UV / 100,
                                                     rel=2e-3)
    assert set(run.figures) == {"inoise_na", "onoise_uv"}


def flicker_uv(low, high, scale=1.0):
    return scale * 1e6 * math.sqrt(FLICKER * math.log(high / low)
                                   + WHITE * (high - low))


@pytest.mark.parametrize("low, high", [(1, 20e3), (10, 10e3)])
def test_noise_flicker_dominated(cases, post, run_folder, low, high):
    folder = run_folder(cases / "noise" / "run.log",
                        cases / "flicker" / "single.raw", "noise.raw")
    run = post(folder, "noise", "--raw", "noise.raw",
               "--density", "onoise_spectrum", "--fmin", str(low),
               "--fmax", str(high), "--scale", "rt")
    assert run.returncode == 0, run.stdout
    expected = flicker_uv(low, high)
    assert run.figures["onoise_uv"] == pytest.approx(expected, rel=1e-4)
    assert run.figures["inoise_na"] == pytest.approx(expected / RT * 1e3,
                                                     rel=1e-4)
    assert set(run.figures) == {"inoise_na", "onoise_uv"}


@pytest.mark.parametrize("raw, scales", [("falling.raw", [2.0, 1.5, 1.0]),
                                         ("rising.raw", [1.0, 1.5, 2.0])])
def test_noise_worst_of_several_spectra(cases, post, run_folder, raw,
                                        scales):
    folder = run_folder(cases / "noise" / "run.log",
                        cases / "flicker" / raw, "noise.raw")
    run = post(folder, "noise", "--raw", "noise.raw",
               "--density", "onoise_spectrum", "--fmin", "1",
               "--fmax", "20e3", "--scale", "rt")
    assert run.returncode == 0, run.stdout

    # report the largest first, then every spectrum in file order
    single = flicker_uv(1, 20e3)
    assert run.figures["onoise_uv"] == pytest.approx(2 * single, rel=1e-4)
    assert run.figures["inoise_na"] == pytest.approx(2 * single / RT * 1e3,
                                                     rel=1e-4)
    for number, scale in enumerate(scales, 1):
        assert run.figures[f"inoise_{number}_na"] == pytest.approx(
            scale * single / RT * 1e3, rel=1e-4)
    assert len(run.figures) == 5


def rc_noise_uv(resistance, capacitance=318.31e-12, low=1, high=20e3):
    tau = resistance * capacitance
    power = (4 * BOLTZMANN * ROOM * resistance / (2 * math.pi * tau)
             * (math.atan(2 * math.pi * high * tau)
                - math.atan(2 * math.pi * low * tau)))
    return math.sqrt(power) * 1e6


def test_noise_three_simulated_spectra(cases, post):
    run = post(cases / "noise_three", "noise", "--raw", "noise.raw",
               "--density", "onoise_spectrum", "--fmin", "1",
               "--fmax", "20e3", "--scale", "rt", "--spectra", "3")
    assert run.returncode == 0, run.stdout

    # the 400 kOhm run in the middle of the file is the largest
    values = [rc_noise_uv(resistance) for resistance in (100e3, 400e3, 25e3)]
    assert run.figures["onoise_uv"] == pytest.approx(values[1], rel=2e-3)
    assert run.figures["inoise_na"] == pytest.approx(values[1] / RT * 1e3,
                                                     rel=2e-3)
    for number, value in enumerate(values, 1):
        assert run.figures[f"inoise_{number}_na"] == pytest.approx(
            value / RT * 1e3, rel=2e-3)


@pytest.mark.parametrize("raw, count", [("single.raw", 3),
                                        ("rising.raw", 1)])
def test_noise_wrong_spectrum_count(cases, post, run_folder, raw, count):
    folder = run_folder(cases / "noise" / "run.log",
                        cases / "flicker" / raw, "noise.raw")
    run = post(folder, "noise", "--spectra", str(count))
    assert_failed(run, f"not {count}")


@pytest.mark.parametrize("raw", ["wakeup.raw", "wakeup_ascii.raw"])
def test_settle(cases, post, raw):
    run = post(cases / "wakeup", "settle", "--raw", raw,
               "--signal", "v(out)", "--reference", "v(vref)",
               "--enable", "v(en)", "--band", "0.01", "--hold", "20e-6",
               "--stop", "150e-6", "--final-window", "2e-6")
    assert run.returncode == 0, run.stdout
    assert run.figures["settle_us"] == pytest.approx(SETTLE_US, rel=2e-3)


def test_settle_threshold_from_supply(cases, post):
    # a 3 V supply puts the threshold above the 1.2 V enable
    run = post(cases / "wakeup", "settle", "--stop", "150e-6", vdd="3.0")
    assert_failed(run, "no rising crossing of 1.5")


def test_settle_not_held(cases, post):
    run = post(cases / "wakeup", "settle", "--stop", "150e-6",
               "--hold", "100e-6")
    assert run.returncode == 0, run.stdout
    assert math.isnan(run.figures["settle_us"])
    assert any("did not settle" in line for line in run.lines)
    assert run.errors == []


@pytest.mark.parametrize("extra, expected", [([], -29.2082),
                                             (["--harmonics", "4"], -33.9794),
                                             (["--harmonics", "5"], -30.9691)])
def test_thd_high_harmonics(cases, post, extra, expected):
    run = post(cases / "harmonics_high", *THD, *extra)
    assert run.returncode == 0, run.stdout
    assert run.figures["thd_db"] == pytest.approx(expected, abs=0.01)


def test_settle_last_of_two_plots(cases, post, run_folder):
    folder = run_folder(cases / "wakeup" / "run.log",
                        cases / "damaged" / "aborted_first.raw",
                        "wakeup.raw")
    run = post(folder, *SETTLE)
    assert run.returncode == 0, run.stdout
    assert run.figures["settle_us"] == pytest.approx(SETTLE_US, rel=2e-3)

    folder = run_folder(cases / "wakeup" / "run.log",
                        cases / "damaged" / "aborted_last.raw", "wakeup.raw")
    assert_failed(post(folder, *SETTLE), "short of the stop value")


def test_fullscale(cases, post):
    run = post(cases / "quadrants", "fullscale", "--raw", "fullscale.raw",
               "--current", "i_out", "--expected", "1e-6,-1e-6,-1e-6,1e-6",
               "--full-scale", "1e-6")
    assert run.returncode == 0, run.stdout
    assert run.figures["error_pct"] == pytest.approx(4.0, rel=1e-6)


def test_fullscale_one_vector(cases, post):
    run = post(cases / "quadvector", "fullscale", "--current", "i_out",
               "--expected=1e-6,-1e-6,-1e-6,1e-6")
    assert run.returncode == 0, run.stdout
    assert run.figures["error_pct"] == pytest.approx(4.0, rel=1e-6)


def test_fullscale_swapped_sign(cases, post):
    run = post(cases / "quadrants", "fullscale", "--current", "i(i_out)",
               "--expected", "1e-6,1e-6,-1e-6,1e-6")
    assert run.figures["error_pct"] == pytest.approx(197.0, rel=1e-6)


def test_progress_on_stderr(cases, post):
    run = post(cases / "quadrants", "fullscale")
    assert "post: read" in run.stderr
    assert all(" = " not in line for line in run.stderr.splitlines())


# records that must fail

@pytest.mark.parametrize("raw, reason", [
    ("empty.raw", "empty raw file"),
    ("truncated.raw", "truncated"),
    ("truncated_ascii.raw", "truncated"),
    ("short.raw", "short of the stop value"),
    ("garbled.raw", "bad variable or point count"),
    ("trailing.raw", "unexpected bytes"),
    ("one_short.raw", "truncated"),
    ("one_short_ascii.raw", "truncated"),
    ("flat_settle.raw", "no step to settle"),
])
def test_settle_damaged_raw(cases, post, run_folder, raw, reason):
    folder = run_folder(cases / "wakeup" / "run.log",
                        cases / "damaged" / raw, "wakeup.raw")
    run = post(folder, "settle", "--stop", "150e-6")
    assert_failed(run, reason)


@pytest.mark.parametrize("source, raw, name, arguments", [
    ("wakeup", "nan_settle.raw", "wakeup.raw", SETTLE),
    ("wakeup", "nan_settle_ascii.raw", "wakeup.raw", SETTLE),
    ("harmonics", "nan_thd.raw", "thd.raw", THD),
    ("noise", "nan_noise.raw", "noise.raw", ["noise"]),
])
def test_non_finite_record(cases, post, run_folder, source, raw, name,
                           arguments):
    folder = run_folder(cases / source / "run.log",
                        cases / "damaged" / raw, name)
    run = post(folder, *arguments)
    assert_failed(run, "non-finite")


def test_thd_truncated_raw(cases, post, run_folder):
    folder = run_folder(cases / "harmonics" / "run.log",
                        cases / "damaged" / "truncated.raw", "thd.raw")
    run = post(folder, "thd", "--freq", "1e3", "--start", "1e-3",
               "--stop", "5e-3")
    assert_failed(run, "truncated")


def test_aborted_log(cases, post, run_folder):
    folder = run_folder(cases / "abort" / "run.log",
                        cases / "wakeup" / "wakeup.raw", "wakeup.raw")
    run = post(folder, "settle", "--stop", "150e-6")
    assert_failed(run, "Timestep too small")


def test_aborted_record(cases, post, run_folder):
    folder = run_folder(cases / "wakeup" / "run.log",
                        cases / "abort" / "abort.raw", "wakeup.raw")
    run = post(folder, "settle", "--stop", "5e-6")
    assert_failed(run, "short of the stop value")


@pytest.mark.parametrize("kind", ["thd", "noise", "fullscale"])
def test_aborted_log_every_kind(cases, post, run_folder, kind):
    raws = {"thd": ("harmonics", "thd.raw"), "noise": ("noise", "noise.raw"),
            "fullscale": ("quadrants", "fullscale.raw")}
    source, name = raws[kind]
    folder = run_folder(cases / "abort" / "run.log",
                        cases / source / name, name)
    extra = {"thd": ["--freq", "1e3", "--start", "1e-3", "--stop", "5e-3"]}
    run = post(folder, kind, *extra.get(kind, []))
    assert_failed(run, "reports a failure")


def test_missing_vector(cases, post):
    run = post(cases / "harmonics", "thd", "--signal", "v(sum)",
               "--freq", "1e3", "--start", "1e-3", "--stop", "5e-3")
    assert_failed(run, "no plot holds v(sum)")


def test_missing_transimpedance(cases, post, run_folder):
    folder = run_folder(cases / "wakeup" / "run.log",
                        cases / "noise" / "noise.raw", "noise.raw")
    run = post(folder, "noise")
    assert_failed(run, "no line 'rt = NUMBER'")


def test_noise_band_not_covered(cases, post):
    run = post(cases / "noise", "noise", "--fmax", "200e3")
    assert_failed(run, "covers")


def test_fractional_thd_window(cases, post):
    run = post(cases / "harmonics", "thd", "--freq", "1e3",
               "--start", "1e-3", "--stop", "4.5e-3")
    assert_failed(run, "not a whole number")


def test_wrong_point_count(cases, post):
    run = post(cases / "quadrants", "fullscale", "--expected", "1e-6,-1e-6")
    assert_failed(run, "4 points, against 2 expected")


def test_no_signoff_dir(cases, post):
    run = post(cases / "quadrants", "fullscale", signoff_dir=False)
    assert_failed(run, "SIGNOFF_DIR is not set")


def test_bad_option(cases, post):
    run = post(cases / "quadrants", "fullscale", "--expected", "one,two")
    assert_failed(run, "not a list of numbers")


def test_window_mean_weights_time():
    assert window_mean([0.0, 1.0, 3.0], [0.0, 1.0, 3.0]) == pytest.approx(1.5)


@pytest.mark.parametrize("time, values", [([0.0, 1.0, math.nan], [1, 2, 3]),
                                          ([0.0, 1.0, 3.0], [1, math.inf, 3])])
def test_window_mean_refuses_non_finite(time, values):
    with pytest.raises(RecordError, match="non-finite"):
        window_mean(time, values)


# transimpedance from the log

def test_log_figure_takes_last_line():
    text = "rt = 1000\nsome line\nrt = 5.5e4\n"
    assert log_figure(text, "rt") == 5.5e4


@pytest.mark.parametrize("text, reason", [
    ("no figure here\n", "no line"),
    ("rt = -5e4\n", "not a positive"),
    ("rt = 0\n", "not a positive"),
    ("rt = nan\n", "not a positive"),
    ("rt = 5e4\nrt = open\n", "not a number"),
])
def test_log_figure_refused(text, reason):
    with pytest.raises(RecordError, match=reason):
        log_figure(text, "rt")


# wake-up from every start state, on first-order records

WAKE_TAU = 0.3e-6
WAKE_WINDOW = 10e-6
WAKE_SLEEPS = (20e-9, 2e-6)
WAKE_STATES = "ramp_2us,sleep_20ns,sleep_2us"
WAKE = ["wake", "--full-scale", "positive,negative", "--zero-sum", "zero",
        "--tracks", "ramp2", "--states", WAKE_STATES,
        "--window", str(WAKE_WINDOW)]


def wake_record(swing, glitch=0.0, tau=WAKE_TAU, sleeps=WAKE_SLEEPS,
                ramp=2e-6, start=0.0, end_early=0.0, glitch_at=50e-9):
    """VDD ramp with EN tied to it, then EN low for each sleep.

    OUT rests on VREF until each wake and rises to VREF + swing with time
    constant tau. A glitch with a flat top 20 ns wide is added glitch_at
    after each wake.
    """
    corners = [(0.0, 0.0), (ramp, 1.2)]
    wake = ramp * 1.14 / 1.2
    wakes = [wake]
    fall = ramp + WAKE_WINDOW
    for sleep in sleeps:
        corners += [(fall, 1.2), (fall + 1e-9, 0.0), (fall + sleep, 0.0),
                    (fall + sleep + 1e-9, 1.2)]
        wakes.append(fall + sleep + 0.5e-9)
        fall += sleep + WAKE_WINDOW
    stop = fall - end_early
    time = np.unique(np.concatenate([np.arange(0, stop, 5e-9), [stop]]
                                    + [[point] for point, _ in corners]))
    vdd = np.interp(time, [0, ramp, stop], [start, 1.2, 1.2])
    enable = np.interp(time, *zip(*corners))
    vref = vdd / 2
    out = vref.copy()
    for begin, finish in zip(wakes, wakes[1:] + [stop + 1]):
        awake = (time >= begin) & (time < finish)
        after = time[awake] - begin
        out[awake] += (-swing * np.expm1(-after / tau)
                       + glitch * np.clip(1.5 - np.abs(after - glitch_at)
                                          / 20e-9, 0, 1))
    return {"time": ("time", time), "v(out)": ("voltage", out),
            "v(vref)": ("voltage", vref), "v(en)": ("voltage", enable),
            "v(vddr)": ("voltage", vdd)}


@pytest.fixture
def wake_folder(tmp_path, cases):
    def make(**changes):
        shutil.copy(cases / "wakeup" / "run.log", tmp_path / "run.log")
        for case, swing, glitch in (("positive", 0.2, 0.0),
                                    ("negative", -0.25, 0.0),
                                    ("zero", 0.0, 0.08)):
            options = dict(swing=swing, glitch=glitch)
            options.update(changes.get(case, {}))
            write_raw(tmp_path / f"excursion_{case}_ramp2.raw",
                      wake_record(**options), "Transient Analysis")
        return tmp_path

    return make


def test_wake(post, wake_folder):
    run = post(wake_folder(), *WAKE)
    assert run.returncode == 0, run.stdout
    settle = WAKE_TAU * math.log(100) * 1e6
    assert run.figures["excursion_v"] == pytest.approx(0.25, rel=1e-6)
    assert run.figures["glitch_v"] == pytest.approx(0.08, rel=1e-3)
    assert run.figures["settle_us"] == pytest.approx(settle, rel=1e-3)
    assert run.figures["overshoot_v"] == pytest.approx(0, abs=1e-6)
    for state in WAKE_STATES.split(","):
        assert run.figures[f"{state}_excursion_v"] == pytest.approx(
            0.25, rel=1e-6)
        assert run.figures[f"{state}_settle_us"] == pytest.approx(
            settle, rel=1e-3)
        assert run.figures[f"{state}_glitch_v"] == pytest.approx(
            0.08, rel=1e-3)
    assert "worst glitch_v: ramp_2us, zero" in run.lines


def test_wake_overshoot(post, wake_folder):
    # step 0.1 V beyond the final value 3 us after every negative wake
    run = post(wake_folder(negative=dict(glitch=-0.1, glitch_at=3e-6)),
               *WAKE)
    assert run.returncode == 0, run.stdout
    assert run.figures["overshoot_v"] == pytest.approx(0.1, rel=1e-3)
    assert run.figures["excursion_v"] == pytest.approx(0.35, rel=1e-3)
    assert run.figures["settle_us"] == pytest.approx(3.03, rel=1e-2)
    assert "worst overshoot_v: ramp_2us, negative" in run.lines


def test_wake_slow_settle_refused(post, wake_folder):
    run = post(wake_folder(positive=dict(tau=4e-6)), *WAKE)
    assert_failed(run, "did not settle after ramp_2us")


@pytest.mark.parametrize("changes, reason", [
    (dict(sleeps=(20e-9,)), "not from ramp_2us, sleep_20ns, sleep_2us"),
    (dict(sleeps=(20e-9, 3e-6)), "sleep_3us"),
    (dict(end_early=1e-6), "lasts 9 us, not 10 us"),
    (dict(start=0.6), "not from 0 V"),
])
def test_wake_start_states_checked(post, wake_folder, changes, reason):
    run = post(wake_folder(negative=changes), *WAKE)
    assert_failed(run, reason)


def test_wake_missing_record(post, wake_folder):
    folder = wake_folder()
    (folder / "excursion_zero_ramp2.raw").unlink()
    assert_failed(post(folder, *WAKE), "cannot be read")


def test_wake_settles_to_reference_refused(post, wake_folder):
    run = post(wake_folder(positive=dict(swing=0.0)), *WAKE)
    assert_failed(run, "no swing to settle to")
