"""Bang-bang flop of one segment, which samples its local CKI on CKPI's rising edge."""

import math

import numpy as np

from model import piphase

PERIOD_PS = piphase.PERIOD_PS
HALF_PS = PERIOD_PS / 2
CODES = piphase.CODES

# Periods of wrap either side of the mean, enough for any jitter under 200 ps rms
WRAPS = 2


class PinError(ValueError):
    """Pin levels that are not one-hot quadrant and thermometer weight."""


def make_segment(rise_ps, ci_ps, offset_ps=0.0, jitter_ps=0.0, stuck=None):
    """A segment as a plain dict that JSON can carry."""
    return check_segment({
        "rise_ps": [float(value) for value in rise_ps],
        "ci_ps": float(ci_ps),
        "offset_ps": float(offset_ps),
        "jitter_ps": float(jitter_ps),
        "stuck": stuck,
    })


def check_segment(segment):
    """The segment itself, or ValueError for a missing or impossible field."""
    for key in ("rise_ps", "ci_ps", "offset_ps", "jitter_ps"):
        if key not in segment:
            raise ValueError(f"segment has no {key}")
    rise = np.asarray(segment["rise_ps"], dtype=float)
    if rise.shape != (CODES,) or not np.all(np.isfinite(rise)):
        raise ValueError(f"rise_ps must hold {CODES} finite times")
    if np.any(rise < 0) or np.any(rise > PERIOD_PS):
        raise ValueError(f"rise_ps must lie from 0 to {PERIOD_PS:g} ps")
    for key in ("ci_ps", "offset_ps", "jitter_ps"):
        if not math.isfinite(float(segment[key])):
            raise ValueError(f"{key} must be finite")
    if not 0 <= float(segment["jitter_ps"]) < 200:
        raise ValueError("jitter_ps must lie from 0 to 200 ps rms")
    if segment.get("stuck") not in (None, 0, 1):
        raise ValueError(f"stuck must be null, 0 or 1, not {segment.get('stuck')!r}")
    return segment


def mean_position_ps(segment, code):
    """CKPI's rise after the flop's threshold, without jitter, wrapped into [-400, 400)."""
    x = segment["rise_ps"][code] - segment["ci_ps"] - segment["offset_ps"]
    return float(piphase.wrap_ps(x))


def _normal_cdf(x):
    return 0.5 * (1.0 + math.erf(x / math.sqrt(2.0)))


def probability_one(segment, code):
    """Probability that the flop reads 1 at this code.

    With x0 the mean position and sigma the jitter, x0 + n lies in [0, 400)
    modulo 800 ps, so P = sum over m of Phi((800 m + 400 - x0) / sigma)
    - Phi((800 m - x0) / sigma).
    """
    if segment.get("stuck") is not None:
        return float(segment["stuck"])
    x0 = mean_position_ps(segment, code)
    sigma = float(segment["jitter_ps"])
    if sigma == 0:
        return 1.0 if 0 <= x0 < HALF_PS else 0.0
    total = 0.0
    for m in range(-WRAPS, WRAPS + 1):
        low = m * PERIOD_PS - x0
        total += _normal_cdf((low + HALF_PS) / sigma) - _normal_cdf(low / sigma)
    return min(max(total, 0.0), 1.0)


def majority_probability(segment, code, votes):
    """Probability that more than half of `votes` samples read 1."""
    p = probability_one(segment, code)
    return float(sum(math.comb(votes, ones) * p ** ones * (1 - p) ** (votes - ones)
                     for ones in range(votes // 2 + 1, votes + 1)))


def sample(segment, code, rng):
    """One read of the flop at this code, drawn from a numpy Generator."""
    noise = rng.normal(0.0, float(segment["jitter_ps"]))
    if segment.get("stuck") is not None:
        return int(segment["stuck"])
    x = piphase.wrap_ps(segment["rise_ps"][code] - segment["ci_ps"] - segment["offset_ps"] + noise)
    return int(0 <= x < HALF_PS)


def read_code(levels):
    """Code from the interpolator pin levels, or PinError for any other pattern."""
    missing = [pin for pin in piphase.CONTROL_PINS if pin not in levels]
    if missing:
        raise PinError(f"no level for {', '.join(missing)}")
    bad = {pin: levels[pin] for pin in piphase.CONTROL_PINS if levels[pin] not in (0, 1)}
    if bad:
        raise PinError(f"levels are not 0 or 1: {bad}")
    code = piphase.code_from_levels(levels)
    if code is None:
        pattern = " ".join(f"{pin}={levels[pin]}" for pin in piphase.CONTROL_PINS)
        raise PinError(f"pins are not one-hot and thermometer: {pattern}")
    return code


def sample_pins(segment, levels, rng):
    """One read of the flop with the code taken back from the pins."""
    return sample(segment, read_code(levels), rng)
