"""Behavioural model of the synapse row."""

import math
import re
from dataclasses import dataclass, fields

import numpy as np

from mimquad import RecordError
from mimquad.measure import finite_samples, finite_values

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")

# Units of the parameters, as the model bench prints them
SCALES = {
    "g": ("g_ua_v2", 1e-6),
    "a2": ("a2_per_v", 1.0),
    "a3": ("a3_per_v2", 1.0),
    "b2": ("b2_per_v", 1.0),
    "b3": ("b3_per_v2", 1.0),
    "ioff": ("ioff_na", 1e-9),
    "sw": ("sw_pa2_hz", 1e-24),
    "sf": ("sf_pa2", 1e-24),
    "rt": ("rt_kohm", 1e3),
}


def plan_gain(kprime, gx, ratio):
    """Gain G in A/V^2 of the quad with its weight followers.

    kprime is the quad's K' in A/V^2, gx the input's gain to the gates, and
    ratio the follower's gm over the gm of the two quad devices on its node.
    """
    return 2 * kprime * gx * ratio / (1 + ratio)


@dataclass(frozen=True)
class Synapse:
    """One synapse and the transimpedance that reads it.

    I = G x w (1 + a2 x + a3 x^2 + b2 w + b3 w^2) + Ioff, with x the input
    and w the weight in V, and I the current into the summing node in A,
    positive where it raises OUT. The output noise current density is
    Sw + Sf / f in A^2/Hz.
    """

    g: float            # A/V^2
    a2: float           # 1/V
    a3: float           # 1/V^2
    b2: float           # 1/V
    b3: float           # 1/V^2
    ioff: float         # A
    sw: float = 0.0     # A^2/Hz
    sf: float = 0.0     # A^2
    rt: float = 55e3    # ohm

    def current(self, x, w):
        x = np.asarray(x, dtype=float)
        w = np.asarray(w, dtype=float)
        shape = 1 + self.a2 * x + self.a3 * x**2 + self.b2 * w + self.b3 * w**2
        return self.g * x * w * shape + self.ioff

    def noise_density(self, freq):
        return self.sw + self.sf / np.asarray(freq, dtype=float)

    def noise_rms(self, fmin=1.0, fmax=20e3):
        """Integrated output noise current in A rms from fmin to fmax."""
        return math.sqrt(self.sw * (fmax - fmin)
                         + self.sf * math.log(fmax / fmin))

    def row_output(self, x, w):
        """OUT - VREF in V of a row of such synapses.

        The TIA is taken as ideal, with SUM at VREF. The transistors' SUM
        sits about 0.5 mV below VREF and moves against OUT by 0.5 % of
        its swing, which the weighted-sum record shows beside this model.
        x and w hold one input and one weight for each synapse, along
        the last axis.
        """
        return self.rt * np.sum(self.current(x, w), axis=-1)

    def ideal_output(self, x, w):
        """RT G sum(x w) in V, the row without error or offset."""
        x = np.asarray(x, dtype=float)
        w = np.asarray(w, dtype=float)
        return self.rt * self.g * np.sum(x * w, axis=-1)

    def figures(self):
        """Parameters under the names and units that the bench prints."""
        return {name: getattr(self, key) / scale
                for key, (name, scale) in SCALES.items()}

    @classmethod
    def from_figures(cls, figures):
        """Build the model from printed figures; a missing one fails."""
        values = {}
        for field in fields(cls):
            name, scale = SCALES[field.name]
            if name not in figures:
                raise RecordError(f"model figure '{name}' is missing")
            value = figures[name]
            if not math.isfinite(value):
                raise RecordError(f"model figure '{name}' is {value}")
            values[field.name] = value * scale
        return cls(**values)


def read_figures(text):
    """Figures printed as 'name = number' lines; a garbled value fails."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            figures[name] = float(value)
        except ValueError:
            raise RecordError(f"figure line '{line.strip()}' holds no "
                              "number") from None
    return figures


def fit_product(x, w, current, ioff):
    """Fit G, a2, a3, b2 and b3 to DC currents, with Ioff held.

    The model is linear in G, G a2, G a3, G b2 and G b3, so one least-squares
    solve gives them. Returns the parameters and the rms residual in A.
    """
    x = finite_samples("input", x)
    w = finite_samples("weight", w)
    current = finite_samples("current", current)
    finite_values(ioff=ioff)
    if not x.shape == w.shape == current.shape:
        raise RecordError(f"{x.size} inputs, {w.size} weights and "
                          f"{current.size} currents do not match")

    # Need both signs and three levels of each, or the cubic terms are loose
    product = x * w
    used = product != 0
    for name, values in (("input", x[used]), ("weight", w[used])):
        if np.unique(np.abs(values)).size < 2 or not (
                np.any(values > 0) and np.any(values < 0)):
            raise RecordError(f"the sweep of the {name} has too few levels "
                              "to fit the model")

    basis = np.column_stack([product, product * x, product * x**2,
                             product * w, product * w**2])
    target = current - ioff
    solution, *_ = np.linalg.lstsq(basis, target, rcond=None)
    g = solution[0]
    if not g > 0:
        raise RecordError(f"fitted gain {g:.4g} A/V^2 is not positive")
    residual = float(np.sqrt(np.mean((basis @ solution - target) ** 2)))
    a2, a3, b2, b3 = solution[1:] / g
    return dict(g=g, a2=a2, a3=a3, b2=b2, b3=b3), residual


def fit_noise(freq, density):
    """Fit Sw + Sf / f to a current noise power density in A^2/Hz.

    The fit weighs each point by its own level, so the flicker region and
    the white floor count alike.
    """
    freq = finite_samples("frequency", freq)
    density = finite_samples("noise density", density)
    if freq.size < 3 or freq.shape != density.shape:
        raise RecordError("noise record needs three or more matching points")
    if np.any(freq <= 0) or np.any(density <= 0):
        raise RecordError("noise record has a frequency or density that is "
                          "not positive")
    basis = np.column_stack([1 / density, 1 / (freq * density)])
    (sw, sf), *_ = np.linalg.lstsq(basis, np.ones_like(freq), rcond=None)
    if sw < 0 or sf < 0:
        raise RecordError(f"noise fit has a negative term (Sw {sw:.3g}, "
                          f"Sf {sf:.3g})")
    fitted = sw + sf / freq
    error = float(np.max(np.abs(fitted / density - 1)) * 100)
    return dict(sw=sw, sf=sf), error


def worst_error_pct(predicted, measured):
    """Largest |predicted - measured| / |measured| in %, over the points."""
    predicted = finite_samples("predicted values", predicted)
    measured = finite_samples("measured values", measured)
    if predicted.size == 0 or predicted.shape != measured.shape:
        raise ValueError(f"{predicted.size} predicted values against "
                         f"{measured.size} measured")
    if np.any(measured == 0):
        raise RecordError("a measured value is zero, so its error has no "
                          "scale")
    return float(np.max(np.abs(predicted - measured) / np.abs(measured))
                 * 100)
