"""Straight-line fit of a transfer ladder: sensitivity, offset and nonlinearity."""

from dataclasses import dataclass

import numpy as np


@dataclass
class LadderFit:
    sensitivity: float    # V/F
    offset: float         # V at zero input, measured
    intercept: float      # V, of the fitted line
    nonlinearity: float   # largest deviation from the line as a share of the fitted span


def fit_ladder(points):
    """points maps input capacitance (F) to output (V, relative to vcom); input zero must be present.

    The span is the fitted line's swing over the inputs, and the offset is the point measured at
    zero input, not the intercept.
    """
    if len(points) < 3:
        raise ValueError("a ladder needs at least three points")
    inputs = np.array(sorted(points), dtype=float)
    outputs = np.array([points[x] for x in sorted(points)], dtype=float)
    if not np.all(np.isfinite(outputs)) or not np.all(np.isfinite(inputs)):
        raise ValueError("ladder point is not finite")
    if 0.0 not in points:
        raise ValueError("ladder has no point at zero input")
    slope, intercept = np.polyfit(inputs, outputs, 1)
    span = abs(slope) * (inputs[-1] - inputs[0])
    if span < 1e-6:
        raise ValueError("ladder output does not move")
    deviation = np.max(np.abs(outputs - (slope * inputs + intercept)))
    return LadderFit(float(slope), float(points[0.0]), float(intercept), float(deviation / span))


def step_memory(rungs, order):
    """Largest share of a step still missing (or overshot) in the first sample after it.

    rungs maps each input to (first sample, last sample) of its dwell; order is the sequence in
    which the inputs were applied. For every step after the first the share is
    (first - last) / (last - last of the rung before), signed; the one of largest magnitude is
    returned.
    """
    if len(order) < 2:
        raise ValueError("memory needs at least two rungs")
    missing = [x for x in order if x not in rungs]
    if missing:
        raise ValueError(f"no samples for inputs {missing}")
    shares = []
    for before, after in zip(order, order[1:]):
        first, last = rungs[after]
        step = last - rungs[before][1]
        if not all(np.isfinite(value) for value in (first, last, step)) or abs(step) < 1e-6:
            raise ValueError(f"step to {after} is not finite or does not move")
        shares.append((first - last) / step)
    return float(max(shares, key=abs))
