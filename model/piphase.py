"""Interpolator phase against code: the code pins, edge crossings, INL and span errors."""

import numpy as np

PERIOD_PS = 800.0

CODES = 32

STEP_PS = PERIOD_PS / CODES

QUADRANT_CODES = 8

# A gap this long between ckpi rising edges counts as missed edges.
MISSED_GAP_PS = 1.5 * PERIOD_PS

# A ckpi period further than two steps from the clock period counts as a missed
# edge. A good interpolator moves by one step at a one-code change.
PERIOD_WINDOW_PS = 2 * STEP_PS

QUADRANT_PINS = [f"piq{index}" for index in range(4)]

WEIGHT_PINS = [f"pit{index}" for index in range(QUADRANT_CODES - 1)]

CONTROL_PINS = QUADRANT_PINS + WEIGHT_PINS


def code_levels(code):
    """Levels (0 or 1) of piq0..3 and pit0..6 for a code from 0 to 31."""
    if not isinstance(code, (int, np.integer)) or not 0 <= code < CODES:
        raise ValueError(f"code must be an integer from 0 to {CODES - 1}, not {code!r}")
    quadrant, weight = divmod(int(code), QUADRANT_CODES)
    levels = {pin: int(index == quadrant) for index, pin in enumerate(QUADRANT_PINS)}
    if quadrant % 2 == 0:
        levels.update({pin: int(index < weight) for index, pin in enumerate(WEIGHT_PINS)})
    else:
        levels.update({pin: int(index >= weight) for index, pin in enumerate(WEIGHT_PINS)})
    return levels


def code_from_levels(levels):
    """Code for a set of pin levels, or None when they are not one-hot and thermometer."""
    quadrant = [levels[pin] for pin in QUADRANT_PINS]
    weight = [levels[pin] for pin in WEIGHT_PINS]
    if sum(quadrant) != 1:
        return None
    quadrant = quadrant.index(1)
    if quadrant % 2 == 0:
        count = sum(weight)
        pattern = [1] * count + [0] * (len(weight) - count)
    else:
        count = len(weight) - sum(weight)
        pattern = [0] * count + [1] * (len(weight) - count)
    if weight != pattern:
        return None
    return QUADRANT_CODES * quadrant + count


def wrap_ps(value, centre=0.0):
    """Wrap a time in ps into one period centred on centre."""
    return (np.asarray(value, dtype=float) - centre + PERIOD_PS / 2) % PERIOD_PS \
        - PERIOD_PS / 2 + centre


def crossings(time, values, level, rising=True):
    """Times at which values cross level, linearly interpolated."""
    above = values >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def circular_mean_ps(values):
    values = np.asarray(values, dtype=float)
    return float(np.mean(wrap_ps(values, values[0])) % PERIOD_PS)


def missed_edges(rises):
    """Number of ckpi rising edges missing between the first and the last one."""
    gaps = np.diff(np.asarray(rises, dtype=float))
    long_gaps = gaps[gaps > MISSED_GAP_PS]
    return int(np.sum(np.round(long_gaps / PERIOD_PS) - 1))


def periods_off_window(rises, window_ps=PERIOD_WINDOW_PS):
    """Number of ckpi periods, rising edge to rising edge, further than window_ps
    from the clock period.

    A lost pulse leaves one long period and a spurious one splits a period in two
    short ones, so it counts twice.
    """
    rises = np.asarray(rises, dtype=float)
    if rises.ndim != 1 or len(rises) < 2 or not np.all(np.isfinite(rises)):
        raise ValueError("need at least two finite ckpi rising edges")
    periods = np.diff(rises)
    if np.any(periods <= 0):
        raise ValueError("ckpi rising edges are not in order")
    return int(np.count_nonzero(np.abs(periods - PERIOD_PS) > window_ps))


def duty_range_pct(duties):
    """Spread of the ckpi duty cycle over the codes, highest less lowest, in %."""
    duties = np.asarray(duties, dtype=float)
    if duties.shape != (CODES,) or not np.all(np.isfinite(duties)):
        raise ValueError(f"expected {CODES} finite duty cycles")
    return float(np.max(duties) - np.min(duties))


def _check_phases(phases):
    phases = np.asarray(phases, dtype=float)
    if phases.shape != (CODES,) or not np.all(np.isfinite(phases)):
        raise ValueError(f"expected {CODES} finite phases")
    return phases


def inl_errors_ps(phases):
    """Deviation of each code's phase from a line of exactly 25 ps per code.

    The line's offset is the circular mean of the residuals, so the 32 codes
    span exactly one 800 ps period and code 31 is followed by code 0.
    """
    phases = _check_phases(phases)
    residual = wrap_ps(phases - STEP_PS * np.arange(CODES))
    residual = wrap_ps(residual, residual[0])
    return residual - np.mean(residual)


def inl_deg(phases):
    """Worst INL magnitude in degrees of the 800 ps period."""
    return float(np.max(np.abs(inl_errors_ps(phases))) * 360.0 / PERIOD_PS)


def span_errors_ps(phases, span):
    """Error of the phase step from code c to code c + span, circular, for every c."""
    phases = _check_phases(phases)
    if not isinstance(span, (int, np.integer)) or not 0 < span < CODES:
        raise ValueError(f"span must be an integer from 1 to {CODES - 1}")
    ideal = STEP_PS * span
    step = wrap_ps(np.roll(phases, -span) - phases, ideal)
    return step - ideal
