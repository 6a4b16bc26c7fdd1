"""Waveform measurements."""

import math
import re

import numpy as np

from mimquad import RecordError

ABORT_PATTERNS = (
    re.compile(r"Timestep too small"),
    re.compile(r"simulation\(s\) aborted"),
    re.compile(r"doAnalyses"),
    re.compile(r"^Error", re.MULTILINE),
    re.compile(r"cannot open"),
    re.compile(r"gmin stepping failed", re.IGNORECASE),
    re.compile(r"source stepping failed", re.IGNORECASE),
    re.compile(r"Transient op started"),
    re.compile(r"assumes default parameter\(s\)"),
)
DATA_ROWS = re.compile(r"No\. of Data Rows")

SAMPLES_PER_PERIOD = 256
PERIOD_TOLERANCE = 1e-6


def check_log(text):
    """Raise RecordError when an ngspice log shows a failed analysis."""
    for pattern in ABORT_PATTERNS:
        match = pattern.search(text)
        if match:
            start = text.rfind("\n", 0, match.start()) + 1
            end = text.find("\n", match.end())
            line = text[start:end if end >= 0 else len(text)].strip()
            raise RecordError(f"simulation log reports a failure: '{line}'")
    if not DATA_ROWS.search(text):
        raise RecordError("simulation log has no 'No. of Data Rows' line, "
                          "so no analysis finished")


def check_span(x, stop, step, start=None):
    """Raise RecordError unless the sweep x reaches stop and starts by start.

    The record may end at most one step short of stop, and must begin at
    or before start when start is given.
    """
    x = finite_samples("sweep", x)
    finite_values(stop=stop, step=step)
    if start is not None:
        finite_values(start=start)
    if step < 0:
        raise ValueError(f"step {step:.6g} is negative")
    if x.size < 2:
        raise RecordError(f"record has {x.size} point(s)")
    if np.any(np.diff(x) < 0):
        raise RecordError("record sweep is not monotonic")
    if x[-1] < stop - step:
        raise RecordError(f"record ends at {x[-1]:.6g}, short of the stop "
                          f"value {stop:.6g} by more than one step "
                          f"({step:.3g})")
    if start is not None and x[0] > start:
        raise RecordError(f"record starts at {x[0]:.6g}, after the window "
                          f"start {start:.6g}")


def thd_db(time, signal, freq, start, stop, harmonics=10):
    """Total harmonic distortion in dB over an integer number of periods.

    The signal is resampled by a cubic spline onto a uniform grid from
    start to stop, and the powers of harmonics 2 to `harmonics` are summed
    against the fundamental.
    """
    time, signal = _strictly_increasing(time, signal)
    finite_values(freq=freq, start=start, stop=stop)
    if harmonics < 2:
        raise ValueError(f"harmonics {harmonics} must be 2 or more")
    cycles = (stop - start) * freq
    periods = round(cycles)
    if periods < 1 or abs(cycles - periods) > PERIOD_TOLERANCE:
        raise ValueError(f"window {start:.6g} to {stop:.6g} holds {cycles:.6g} "
                         f"periods of {freq:.6g} Hz, not a whole number")
    check_span(time, stop, (stop - start) * 1e-9, start=start)

    count = periods * SAMPLES_PER_PERIOD
    if harmonics * periods >= count // 2:
        raise ValueError(f"harmonic {harmonics} lies above the Nyquist limit")

    # import scipy here only, because it adds most of a second to every run
    from scipy.interpolate import CubicSpline

    # resample the window with a margin of record points
    first = max(np.searchsorted(time, start, side="right") - 3, 0)
    last = min(np.searchsorted(time, stop, side="left") + 3, time.size)
    spline = CubicSpline(time[first:last], signal[first:last])
    grid = start + (stop - start) * np.arange(count) / count
    spectrum = np.fft.rfft(spline(grid)) / count

    power = np.abs(spectrum) ** 2
    fundamental = power[periods]
    if fundamental <= 0:
        raise RecordError("signal has no fundamental")
    distortion = power[periods * np.arange(2, harmonics + 1)].sum()
    return 10 * math.log10(distortion / fundamental)


def integrated_noise(freq, density, fmin=1.0, fmax=20e3):
    """Rms value of a noise density (per root hertz) from fmin to fmax.

    The power density is taken as a power law between neighbouring points
    (a straight line in log-log) and each segment is integrated exactly,
    so a coarse logarithmic sweep loses no accuracy on white or 1/f noise.
    """
    freq = np.real(finite_samples("frequency", freq, complex))
    power = np.real(finite_samples("noise density", density, complex)) ** 2
    finite_values(fmin=fmin, fmax=fmax)
    if freq.size < 2 or freq.shape != power.shape:
        raise RecordError("noise record needs two or more matching points")
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise RecordError("noise frequencies are not positive and increasing")
    if not 0 < fmin < fmax:
        raise ValueError(f"bad band {fmin:.6g} to {fmax:.6g} Hz")
    slack = 1e-9
    if freq[0] > fmin * (1 + slack) or freq[-1] < fmax * (1 - slack):
        raise RecordError(f"noise record covers {freq[0]:.6g} to "
                          f"{freq[-1]:.6g} Hz, not {fmin:.6g} to {fmax:.6g} Hz")

    # clip the sweep to the band
    edges = (max(fmin, freq[0]), min(fmax, freq[-1]))
    inside = (freq > edges[0]) & (freq < edges[1])
    band_freq = np.concatenate(([edges[0]], freq[inside], [edges[1]]))
    band_power = np.concatenate(([_power_at(freq, power, edges[0])],
                                 power[inside],
                                 [_power_at(freq, power, edges[1])]))

    # integrate each segment as a power law
    f1, f2 = band_freq[:-1], band_freq[1:]
    p1, p2 = band_power[:-1], band_power[1:]
    trapezoid = 0.5 * (p1 + p2) * (f2 - f1)
    positive = (p1 > 0) & (p2 > 0)
    span = np.log(f2 / f1)
    with np.errstate(divide="ignore", invalid="ignore"):
        slope = np.where(positive, np.log(p2 / p1) / span, 0.0)

    # expm1 keeps the 1/f segments, where slope is -1, exact
    growth = (slope + 1) * span
    nonzero = np.abs(growth) > 1e-12
    ratio = np.ones_like(growth)
    ratio[nonzero] = np.expm1(growth[nonzero]) / growth[nonzero]
    power_law = p1 * f1 * span * ratio
    total = np.where(positive, power_law, trapezoid).sum()
    return math.sqrt(total)


def _power_at(freq, power, target):
    index = int(np.clip(np.searchsorted(freq, target), 1, freq.size - 1))
    f1, f2 = freq[index - 1], freq[index]
    p1, p2 = power[index - 1], power[index]
    if p1 > 0 and p2 > 0:
        fraction = math.log(target / f1) / math.log(f2 / f1)
        return p1 * (p2 / p1) ** fraction
    return p1 + (p2 - p1) * (target - f1) / (f2 - f1)


def settle_time(time, signal, edge_time, final, band, hold,
                require_step=True):
    """Time from edge_time until the signal stays within final +- band.

    The answer is taken at the last exit from the band after the edge, by
    linear interpolation to the band limit. Returns nan when the signal has
    not stayed within the band for at least `hold` seconds before the record
    ends, so that a slow output reads as a measured miss. An output that is
    already within the band at the edge raises RecordError, because an edge
    that moves nothing would otherwise read as settled at once. With
    require_step false such an output reads 0 if it never leaves the band,
    for a wake whose start state can leave the output where it belongs.
    """
    time, signal = _strictly_increasing(time, signal)
    finite_values(edge_time=edge_time, final=final, band=band, hold=hold)
    if band <= 0:
        raise ValueError(f"band {band:.6g} must be positive")
    if hold < 0:
        raise ValueError(f"hold {hold:.6g} is negative")
    if not time[0] <= edge_time <= time[-1]:
        raise RecordError(f"edge at {edge_time:.6g} lies outside the record "
                          f"({time[0]:.6g} to {time[-1]:.6g})")

    # refuse an output that the edge did not move out of the band
    start = float(np.interp(edge_time, time, signal))
    if require_step and abs(start - final) <= band:
        raise RecordError(f"output is {start:.6g} at the edge, already within "
                          f"{band:.3g} of its final value {final:.6g}, so "
                          "there is no step to settle")

    # keep the edge and the samples after it
    later = time > edge_time
    time = np.concatenate(([edge_time], time[later]))
    signal = np.concatenate(([start], signal[later]))

    # find the last exit from the band
    outside = np.flatnonzero(np.abs(signal - final) > band)
    if outside.size == 0:
        return 0.0 if time[-1] - edge_time >= hold else math.nan
    last = outside[-1]
    if last == time.size - 1:
        return math.nan

    # interpolate to the limit that was crossed last
    limit = final + band if signal[last] > final else final - band
    fraction = (limit - signal[last]) / (signal[last + 1] - signal[last])
    entered = time[last] + fraction * (time[last + 1] - time[last])

    if time[-1] - entered < hold:
        return math.nan
    return entered - edge_time


def edge_time(time, signal, threshold, rising=True):
    """First crossing of threshold in the given direction."""
    crossings = edge_times(time, signal, threshold, rising)
    if crossings.size == 0:
        direction = "rising" if rising else "falling"
        raise RecordError(f"no {direction} crossing of {threshold:.6g}")
    return float(crossings[0])


def edge_times(time, signal, threshold, rising=True):
    """Every crossing of threshold in the given direction, in time order."""
    time, signal = _strictly_increasing(time, signal)
    finite_values(threshold=threshold)
    below = signal < threshold
    if rising:
        index = np.flatnonzero(below[:-1] & ~below[1:])
    else:
        index = np.flatnonzero(~below[:-1] & below[1:])

    # interpolate each crossing
    fraction = ((threshold - signal[index])
                / (signal[index + 1] - signal[index]))
    return time[index] + fraction * (time[index + 1] - time[index])


def worst_deviation_pct(measured, expected, full_scale):
    """Largest |measured - expected| over the pairs, in % of full_scale."""
    measured = finite_samples("measured values", measured)
    expected = np.asarray(expected, dtype=float)
    if measured.size == 0 or measured.shape != expected.shape:
        raise ValueError(f"{measured.size} measured values against "
                         f"{expected.size} expected")
    if not np.all(np.isfinite(expected)):
        raise ValueError("expected values are not all finite")
    finite_values(full_scale=full_scale)
    if not full_scale > 0:
        raise ValueError(f"full scale {full_scale:.6g} must be positive")
    return float(np.max(np.abs(measured - expected)) / full_scale * 100)


def finite_samples(name, values, kind=float):
    """Return values as an array, raising RecordError on NaN or inf."""
    values = np.asarray(values, dtype=kind)
    if not np.all(np.isfinite(values)):
        raise RecordError(f"{name} holds non-finite samples")
    return values


def finite_values(**values):
    """Raise ValueError when a named setting is NaN or inf."""
    for name, value in values.items():
        if not math.isfinite(value):
            raise ValueError(f"{name} is {value}, not a finite number")


def _strictly_increasing(time, signal):
    time = finite_samples("time", time)
    signal = finite_samples("signal", signal)
    if time.size < 2 or time.shape != signal.shape:
        raise RecordError("record needs two or more matching points")
    step = np.diff(time)
    if np.any(step < 0):
        raise RecordError("record time is not monotonic")

    # keep the later of two samples at one time point
    keep = np.append(step > 0, True)
    return time[keep], signal[keep]
