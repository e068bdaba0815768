"""Sense-amplifier aperture from a row of decisions over input-step offsets."""

import numpy as np


def first_flip(offsets, decided):
    """Offset at which the decisions first turn from high to low, going from the early side.

    OFFSETS are the input-step times in increasing order and DECIDED whether each SA resolved high.
    The earliest step must give high and the latest low. A late step that lands during
    regeneration can kick the latch back, so only the first flip counts. Returns the midpoint of
    the two offsets around it.
    """
    offsets = np.asarray(offsets, dtype=float)
    decided = np.asarray(decided)
    if offsets.ndim != 1 or offsets.shape != decided.shape or offsets.size < 2:
        raise ValueError("need equal vectors of two offsets or more")
    if decided.dtype != bool:
        raise ValueError("decisions must be booleans")
    if not np.all(np.isfinite(offsets)) or np.any(np.diff(offsets) <= 0):
        raise ValueError("offsets must be finite and increasing")
    if not decided[0] or decided[-1]:
        raise ValueError("the decision does not flip from high to low over the offsets")
    flip = np.nonzero(decided[:-1] & ~decided[1:])[0][0]
    return (offsets[flip] + offsets[flip + 1]) / 2


def aperture(early, late):
    """Width between the 10 % and 90 % points of the sampling weight."""
    width = late - early
    if not np.isfinite(width) or width <= 0:
        raise ValueError(f"the 90 % point ({late:.4g} s) is not after the 10 % point ({early:.4g} s)")
    return width


def overturn(steps, decided_high, previous_high):
    """Input that overturns the previous decision, signed like the input.

    STEPS are increasing distances of the second input towards the side opposite the previous
    decision (so the input is +step after a low decision and -step after a high one), and
    DECIDED_HIGH the second decisions. Returns the turn: positive after a low decision, negative
    after a high one.
    """
    decided_high = np.asarray(decided_high)
    if decided_high.dtype != bool:
        raise ValueError("decisions must be booleans")
    point = first_flip(steps, decided_high == bool(previous_high))
    return -point if previous_high else point
