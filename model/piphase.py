"""Interpolator phase against code, read from the waveforms of the pi bench."""

import numpy as np

from model import farend

PERIOD_PS = 800.0
CODES = 32
STEP_PS = PERIOD_PS / CODES
QUADRANT_CODES = 8

# The first edges after a code change are dropped, because the mixing node
# still carries the previous code's waveform for about one period.
SETTLE_EDGES = 2

# A gap this long between ckpi rising edges counts as missed edges.
MISSED_GAP_PS = 1.5 * PERIOD_PS

QUADRANT_PINS = [f"piq{index}" for index in range(4)]
WEIGHT_PINS = [f"pit{index}" for index in range(QUADRANT_CODES - 1)]
CONTROL_PINS = QUADRANT_PINS + WEIGHT_PINS


def code_levels(code):
    """Levels (0 or 1) of piq0..3 and pit0..6 for a code from 0 to 31."""
    if not isinstance(code, (int, np.integer)) or not 0 <= code < CODES:
        raise ValueError(f"code must be an integer from 0 to {CODES - 1}, not {code!r}")
    quadrant, weight = divmod(int(code), QUADRANT_CODES)
    levels = {pin: int(index == quadrant) for index, pin in enumerate(QUADRANT_PINS)}
    levels.update({pin: int(index < weight) for index, pin in enumerate(WEIGHT_PINS)})
    return levels


def code_from_levels(levels):
    """Code for a set of pin levels, or None when they are not one-hot and thermometer."""
    quadrant = [levels[pin] for pin in QUADRANT_PINS]
    weight = [levels[pin] for pin in WEIGHT_PINS]
    if sum(quadrant) != 1:
        return None
    count = sum(weight)
    if weight != [1] * count + [0] * (len(weight) - count):
        return None
    return QUADRANT_CODES * quadrant.index(1) + count


def wrap_ps(value, centre=0.0):
    """Wrap a time in ps into one period centred on centre."""
    return (np.asarray(value, dtype=float) - centre + PERIOD_PS / 2) % PERIOD_PS \
        - PERIOD_PS / 2 + centre


def read_wave(path):
    """Columns of a wrdata file, with v(...) names taken down to the node name."""
    waves = farend.load_waves(path)
    columns = {name.lower()[2:-1] if name.lower().startswith("v(") and name.endswith(")")
               else name.lower(): values for name, values in waves.items()}
    needed = ["time", "ci", "ckpi"] + CONTROL_PINS
    missing = [name for name in needed if name not in columns]
    if missing:
        raise ValueError(f"{path}: missing columns {', '.join(missing)}")
    if np.any(np.diff(columns["time"]) <= 0):
        raise ValueError(f"{path}: time is not increasing")
    return columns


def crossings(time, values, level, rising=True):
    """Times at which values cross level, linearly interpolated."""
    above = values >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def transition_ps(time, values, vdd, rising=True):
    """Median 20 to 80% transition time in ps of the rising or falling edges."""
    low, high = 0.2 * vdd, 0.8 * vdd
    if rising:
        starts, ends = crossings(time, values, low), crossings(time, values, high)
    else:
        starts, ends = crossings(time, values, high, rising=False), crossings(time, values, low, rising=False)

    # each edge ends before the next one starts
    widths = []
    for index, start in enumerate(starts):
        following = ends[ends > start]
        limit = starts[index + 1] if index + 1 < len(starts) else np.inf
        if len(following) and following[0] < limit:
            widths.append(following[0] - start)
    if not widths:
        raise ValueError("no whole transition between 20 and 80% of the supply")
    return float(np.median(widths) * 1e12)


def circular_mean_ps(values):
    values = np.asarray(values, dtype=float)
    return float(np.mean(wrap_ps(values, values[0])) % PERIOD_PS)


def missed_edges(rises):
    """Number of ckpi rising edges missing between the first and the last one."""
    gaps = np.diff(np.asarray(rises, dtype=float))
    long_gaps = gaps[gaps > MISSED_GAP_PS]
    return int(np.sum(np.round(long_gaps / PERIOD_PS) - 1))


def measure_wave(path):
    """Phase in ps (0 to 800) and ckpi duty cycle in % for each of the 32 codes,
    and the number of ckpi edges missed anywhere in the record."""
    columns = read_wave(path)
    time = columns["time"] * 1e12
    supply = np.max(columns["ci"])
    if supply - np.min(columns["ci"]) < 0.5 * supply:
        raise ValueError(f"{path}: ci does not swing")

    ci_rises = crossings(time, columns["ci"], supply / 2)
    ckpi = columns["ckpi"]
    ckpi_level = (np.max(ckpi) + np.min(ckpi)) / 2
    rises = crossings(time, ckpi, ckpi_level)
    falls = crossings(time, ckpi, ckpi_level, rising=False)
    if len(ci_rises) < 2 or len(rises) < 2 or np.max(ckpi) - np.min(ckpi) < 0.5 * supply:
        raise ValueError(f"{path}: ckpi or ci has no edges")

    # code at each ckpi rising edge, None while a control pin is between levels
    codes = []
    for edge in rises:
        levels = {}
        for pin in CONTROL_PINS:
            value = np.interp(edge, time, columns[pin])
            if value > 0.8 * supply:
                levels[pin] = 1
            elif value < 0.2 * supply:
                levels[pin] = 0
            else:
                break
        codes.append(code_from_levels(levels) if len(levels) == len(CONTROL_PINS) else None)

    # runs of edges with one code, the settling edges dropped
    phases, duties = {}, {}
    start = 0
    while start < len(rises):
        stop = start
        while stop < len(rises) and codes[stop] == codes[start]:
            stop += 1
        code = codes[start]
        if code is not None and stop - start > SETTLE_EDGES:
            kept = range(start + SETTLE_EDGES, stop)
            phase_list, duty_list = [], []
            for index in kept:
                earlier = ci_rises[ci_rises <= rises[index]]
                if len(earlier) == 0:
                    continue
                phase_list.append(rises[index] - earlier[-1])
                fall = falls[falls > rises[index]]
                if index + 1 < stop and len(fall) and fall[0] < rises[index + 1] \
                        and rises[index + 1] - rises[index] < MISSED_GAP_PS:
                    period = rises[index + 1] - rises[index]
                    duty_list.append(100.0 * (fall[0] - rises[index]) / period)
            if phase_list:
                phases[code] = circular_mean_ps(phase_list)
                duties[code] = float(np.mean(duty_list)) if duty_list else None
        start = stop

    missing = [code for code in range(CODES) if code not in phases]
    if missing:
        raise ValueError(f"{path}: no settled ckpi edge for codes {missing}")
    return ([phases[code] for code in range(CODES)], [duties[code] for code in range(CODES)],
            missed_edges(rises))


def duty_range_pct(duties):
    """Spread of the ckpi duty cycle over the codes, highest less lowest, in %."""
    duties = np.asarray(duties, dtype=float)
    if duties.shape != (CODES,) or not np.all(np.isfinite(duties)):
        raise ValueError(f"expected {CODES} finite duty cycles")
    return float(np.max(duties) - np.min(duties))


def supply_power_mw(path, skip_fraction=0.1):
    """Mean power drawn from the vddc source, the first part of the record left out.

    The source's current is negative while it delivers power, as ngspice writes it.
    """
    waves = {name.lower(): values for name, values in farend.load_waves(path).items()}
    missing = [name for name in ("time", "v(vddc)", "i(vddc)") if name not in waves]
    if missing:
        raise ValueError(f"{path}: missing columns {', '.join(missing)}")
    time = waves["time"]
    kept = time >= time[0] + skip_fraction * (time[-1] - time[0])
    if np.count_nonzero(kept) < 2:
        raise ValueError(f"{path}: too short a record for the supply power")
    power = -waves["v(vddc)"][kept] * waves["i(vddc)"][kept]
    time = time[kept]
    mean = float(np.sum((power[1:] + power[:-1]) / 2 * np.diff(time)) / (time[-1] - time[0]))
    if mean <= 0:
        raise ValueError(f"{path}: vddc delivers no power ({mean:.3e} W)")
    return mean * 1e3


def phases_from_wave(path):
    """The 32 phases in ps of the ckpi rising edge after the ci rising edge."""
    return measure_wave(path)[0]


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
