"""Writer of generated ECG-like feature vectors and weights.

The data are synthetic, drawn from a fixed seed, and written to
tests/cases/generated/ecg/features.csv, or under the folder given as the
first argument.
"""

import csv
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
SEED = 20240611
BEATS = 300
FULL_SCALE = 0.1

# Episodes in order, with their nominal length in beats
EPISODES = [("normal", 60), ("bigeminy", 36), ("normal", 30), ("af", 44),
            ("normal", 20), ("motion", 40), ("tachycardia", 34),
            ("normal", 36)]

# Feature ranges that map onto -100 to +100 mV
FEATURES = [("r_amplitude_mv", 0.0, 2.4), ("qrs_width_ms", 40.0, 200.0),
            ("rr_interval_s", 0.3, 1.3), ("motion_g", 0.01, 1.0)]
LOGARITHMIC = [False, False, False, True]

# Classes that the trained weight sets detect, one set each
CLASSES = ["pvc", "af", "motion", "tachycardia"]
WEIGHT_STEP = 1e-3

COLUMNS = (["beat", "episode", "label", "weights"]
           + [name for name, _, _ in FEATURES]
           + [f"x{index}" for index in range(4)]
           + [f"w{index}" for index in range(4)])


def say(text):
    print(f"make_ecg: {text}", flush=True)


def fail(text):
    raise SystemExit(f"make_ecg: {text}")


def rhythm_plan(rng):
    """Episode of every beat, with seeded episode lengths."""
    plan = []
    for rhythm, length in EPISODES:
        plan += [rhythm] * max(4, length + int(rng.integers(-4, 5)))
    plan += ["normal"] * max(0, BEATS - len(plan))
    return plan[:BEATS]


def motion_level(rng, typical, spread=0.4):
    return float(np.clip(rng.lognormal(np.log(typical), spread), 0.0, 1.0))


def draw_beats(rng, plan):
    """Raw features and class label of every beat."""
    beats = []
    base_rr = 0.85
    premature = False
    for index, rhythm in enumerate(plan):

        # drift the sinus rate slowly
        base_rr = float(np.clip(base_rr + rng.normal(0, 0.015), 0.72, 1.05))
        amplitude = rng.normal(1.1, 0.1)
        width = rng.normal(90, 6)
        interval = base_rr + rng.normal(0, 0.02)
        motion = motion_level(rng, 0.04)
        label = "normal"

        # every second beat of a bigeminy is a PVC, then a compensatory pause
        if rhythm == "bigeminy":
            if index % 2:
                amplitude = rng.normal(1.9, 0.25)
                width = rng.normal(150, 12)
                interval = 0.6 * base_rr + rng.normal(0, 0.02)
                label = "pvc"
            elif premature:
                interval = 1.4 * base_rr + rng.normal(0, 0.03)
            premature = label == "pvc"

        elif rhythm == "af":
            amplitude = rng.normal(1.0, 0.15)
            width = rng.normal(88, 6)
            interval = rng.uniform(0.4, 1.15)
            label = "af"

        # motion scatters the detected amplitude and width
        elif rhythm == "motion":
            amplitude = rng.normal(1.1, 0.35)
            width = rng.normal(95, 18)
            interval = 0.85 * base_rr + rng.normal(0, 0.04)
            motion = motion_level(rng, 0.45, 0.3)
            label = "motion"

        elif rhythm == "tachycardia":
            amplitude = rng.normal(0.95, 0.1)
            width = rng.normal(84, 5)
            interval = rng.normal(0.45, 0.03)
            motion = motion_level(rng, 0.12)
            label = "tachycardia"

        beats.append((rhythm, label, [amplitude, width, interval, motion]))
    return beats


def scale(raw):
    """Map raw features onto -100 to +100 mV, clipped at the ends.

    The motion level spans two decades, so it is scaled on log10 g.
    """
    raw = np.array(raw, dtype=float)
    low = np.array([low for _, low, _ in FEATURES])
    high = np.array([high for _, _, high in FEATURES])
    logarithmic = np.array(LOGARITHMIC)
    raw[:, logarithmic] = np.log10(np.maximum(raw[:, logarithmic],
                                              low[logarithmic]))
    low[logarithmic] = np.log10(low[logarithmic])
    high[logarithmic] = np.log10(high[logarithmic])
    inputs = 2 * FULL_SCALE * (raw - low) / (high - low) - FULL_SCALE
    return np.round(np.clip(inputs, -FULL_SCALE, FULL_SCALE), 6)


def train_weights(inputs, labels):
    """One least-squares linear classifier per class, one against the rest.

    The bias column is fitted and dropped, because the row only sums x w.
    Each set is scaled to a largest weight of 100 mV and rounded to 1 mV.
    """
    design = np.column_stack([inputs, np.ones(len(inputs))])
    sets = {}
    for name in CLASSES:
        target = np.where(np.array(labels) == name, 1.0, -1.0)
        solution, *_ = np.linalg.lstsq(design, target, rcond=None)
        weights = solution[:4]
        largest = np.max(np.abs(weights))
        if not np.isfinite(largest) or largest == 0:
            fail(f"the classifier of {name} has no usable weights")
        weights = FULL_SCALE * weights / largest
        sets[name] = np.round(weights / WEIGHT_STEP) * WEIGHT_STEP
    return sets


def check(rows):
    if len(rows) != BEATS:
        fail(f"{len(rows)} rows, not {BEATS}")
    values = np.array([row[-8:] for row in rows], dtype=float)
    if not np.all(np.isfinite(values)):
        fail("a scaled input or weight is not finite")
    if np.max(np.abs(values)) > FULL_SCALE + 1e-12:
        fail("a scaled input or weight lies outside +-100 mV")


def mixed_signs(sets):
    return any(np.any(weights > 0) and np.any(weights < 0)
               for weights in sets.values())


def main():
    folder = (Path(sys.argv[1]) if len(sys.argv) > 1
              else HERE / "generated") / "ecg"
    rng = np.random.default_rng(SEED)

    # draw the beats
    plan = rhythm_plan(rng)
    beats = draw_beats(rng, plan)
    counts = {rhythm: plan.count(rhythm) for rhythm in dict.fromkeys(plan)}
    say(f"{len(beats)} beats drawn from seed {SEED}: "
        + ", ".join(f"{count} {rhythm}" for rhythm, count in counts.items()))

    # scale the features and train the weight sets
    inputs = scale([raw for _, _, raw in beats])
    sets = train_weights(inputs, [label for _, label, _ in beats])
    for name, weights in sets.items():
        say(f"weights of {name}: "
            + " ".join(f"{value * 1e3:+.0f}" for value in weights) + " mV")
    if not mixed_signs(sets):
        fail("no weight set has mixed signs")

    # shuffle the beats as a test set, and pair row k with weight set k mod 4
    order = rng.permutation(len(beats))
    rows = []
    for position, index in enumerate(order):
        rhythm, label, raw = beats[index]
        scaled = inputs[index]
        name = CLASSES[position % len(CLASSES)]
        rows.append([int(index), rhythm, label, name]
                    + [f"{value:.4f}" for value in raw]
                    + [f"{value:.6f}" for value in scaled]
                    + [f"{value:.3f}" for value in sets[name]])
    check([row[:4] + [float(value) for value in row[4:]] for row in rows])

    # write the table
    path = folder / "features.csv"
    try:
        folder.mkdir(parents=True, exist_ok=True)
        with open(path, "w", newline="") as stream:
            writer = csv.writer(stream, lineterminator="\n")
            writer.writerow(COLUMNS)
            writer.writerows(rows)
    except OSError as error:
        fail(f"cannot write {path} ({error.strerror})")
    say(f"wrote {len(rows)} vectors to {path}")


if __name__ == "__main__":
    main()
