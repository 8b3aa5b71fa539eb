"""Interpolator phase against code, read from the waveforms of the pi bench."""

import numpy as np

from model.piphase import (CODES, CONTROL_PINS, PERIOD_PS, circular_mean_ps, code_from_levels, crossings,
                           missed_edges, periods_off_window, wrap_ps)
from sim import farend

# The first edges after a code change are dropped, because the mixing node
# still carries the previous code's waveform for about one period.
SETTLE_EDGES = 2

# mixing nodes of the two cores, as the pi bench names them
MIX_NODES = ["xpi.xcorea.mix", "xpi.xcoreb.mix"]

# summing nodes of the current-mode cell, as the pi_cm bench names them
SUM_NODES = ["xpi.sump", "xpi.sumn"]


def read_wave(path, extra=()):
    """Columns of a wrdata file, with v(...) names taken down to the node name."""
    waves = farend.load_waves(path)
    columns = {name.lower()[2:-1] if name.lower().startswith("v(") and name.endswith(")")
               else name.lower(): values for name, values in waves.items()}
    needed = ["time", "ci", "ckpi"] + CONTROL_PINS + list(extra)

    # inner nets of an extracted cell are flat, as in xpi.xcorea_mix
    for name in needed:
        top, _, inner = name.partition(".")
        flat = f"{top}.{inner.replace('.', '_')}"
        if inner and name not in columns and flat in columns:
            columns[name] = columns[flat]
    missing = [name for name in needed if name not in columns]
    if missing:
        raise ValueError(f"{path}: missing columns {', '.join(missing)}")
    if np.any(np.diff(columns["time"]) <= 0):
        raise ValueError(f"{path}: time is not increasing")
    return columns


def transition_ps(time, values, vdd, rising=True):
    """Median 20 to 80% transition time in ps of the rising or falling edges."""
    return float(np.median(transition_widths_ps(time, values, vdd, rising)))


def transition_widths_ps(time, values, vdd, rising=True):
    """20 to 80% transition time in ps of each whole rising or falling edge."""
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
    return [float(width * 1e12) for width in widths]


def mix_swing(time, waves, windows, supply):
    """Lowest top and highest bottom of the waves over the windows, as fractions of
    the supply.

    Each window should span one clock period, so that it holds a whole cycle of
    every wave.
    """
    time = np.asarray(time, dtype=float)
    if not supply > 0:
        raise ValueError(f"supply must be positive, not {supply!r}")
    if not windows:
        raise ValueError("no window to take the mix swing over")
    tops, bottoms = [], []
    for wave in waves:
        wave = np.asarray(wave, dtype=float)
        if wave.shape != time.shape or not np.all(np.isfinite(wave)):
            raise ValueError("a mix wave does not match the time column")
        for begin, end in windows:
            inside = (time > begin) & (time <= end)
            if np.count_nonzero(inside) < 2:
                raise ValueError(f"no samples of a mix wave between {begin:.1f} and {end:.1f}")
            tops.append(np.max(wave[inside]))
            bottoms.append(np.min(wave[inside]))
    if not tops:
        raise ValueError("no mix wave")
    return float(min(tops) / supply), float(max(bottoms) / supply)


def _edge_codes(time, columns, edges, supply):
    """Code at each edge, None while a control pin is between levels."""
    codes = []
    for edge in edges:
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
    return codes


def _first_runs(codes):
    """First and one past the last index of the first run of each code.

    Edges taken while the controls move belong to no code.
    """
    runs = {}
    start = 0
    while start < len(codes):
        code = codes[start]
        stop = start
        while stop < len(codes) and codes[stop] == code:
            stop += 1
        if code is not None and code not in runs:
            runs[code] = (start, stop)
        start = stop
    return runs


def _first_settled(codes):
    """Indices of the settled edges of the first run of each code.

    The first SETTLE_EDGES edges of a run are dropped even when an edge that
    belongs to no code comes before them, because that edge was launched on the
    previous code.
    """
    return {code: list(range(start + SETTLE_EDGES, stop)) for code, (start, stop) in _first_runs(codes).items()}


def _pulse_fall(rises, falls, fall_codes, index, code):
    """Falling edge (ps) of the pulse that rises at rises[index], if it falls
    before the next rising edge and while code still holds, else None."""
    after = np.nonzero(falls > rises[index])[0]
    if len(after) == 0:
        return None
    fall = after[0]
    next_rise = rises[index + 1] if index + 1 < len(rises) else np.inf
    if falls[fall] < next_rise and fall_codes[fall] == code:
        return falls[fall]
    return None


def _edges(columns, path):
    """Time in ps, supply, and the ci rising edges and ckpi rising and falling edges in ps."""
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
    return time, supply, ci_rises, rises, falls


def _sweep(columns, path, begin=-np.inf):
    """Edges, and phase and duty cycle of each code's first visit, from the edges
    after begin (ps)."""
    time, supply, ci_rises, rises, falls = _edges(columns, path)
    rises = rises[rises >= begin]
    falls = falls[falls >= begin]

    # Each settled rising edge is measured from the ci rising edge before it, and
    # its high time runs to the next falling edge if the code still holds there.
    # The clock period is exact, so the high time is taken over 800 ps.
    rise_codes = _edge_codes(time, columns, rises, supply)
    fall_codes = _edge_codes(time, columns, falls, supply)
    phases, duties, windows = {}, {}, {}
    for code, kept in _first_settled(rise_codes).items():
        phase_list, duty_list = [], []
        for index in kept:
            earlier = ci_rises[ci_rises <= rises[index]]
            if len(earlier) == 0:
                continue
            phase_list.append(rises[index] - earlier[-1])
            fall = _pulse_fall(rises, falls, fall_codes, index, code)
            if fall is not None:
                duty_list.append(100.0 * (fall - rises[index]) / PERIOD_PS)
        if phase_list:
            phases[code] = circular_mean_ps(phase_list)
            duties[code] = float(np.mean(duty_list)) if duty_list else None
            windows[code] = [(rises[index] - PERIOD_PS, rises[index]) for index in kept]

    missing = [code for code in range(CODES) if code not in phases]
    if missing:
        raise ValueError(f"{path}: no settled ckpi edge for codes {missing}")
    return {"time": time, "supply": supply, "rises": rises,
            "phases": [phases[code] for code in range(CODES)],
            "duties": [duties[code] for code in range(CODES)],
            "windows": [windows[code] for code in range(CODES)]}


def measure_wave(path):
    """Phase in ps (0 to 800) and ckpi duty cycle in % for each of the 32 codes,
    and the number of ckpi edges missed anywhere in the record.

    A code visited more than once is measured on its first visit.
    """
    sweep = _sweep(read_wave(path), path)
    return sweep["phases"], sweep["duties"], missed_edges(sweep["rises"])


def _sweep_start(columns, path):
    """Time in ps at which the sweep marker rises."""
    time = columns["time"] * 1e12
    marker = columns["sweep"]
    supply = np.max(columns["ci"])
    if marker[0] > 0.5 * supply or np.max(marker) < 0.5 * supply:
        raise ValueError(f"{path}: the sweep marker does not rise")
    return float(crossings(time, marker, 0.5 * supply)[0])


def missed_edges_from_wave(path):
    """ckpi periods off the window from the sweep marker on."""
    columns = read_wave(path, ["sweep"])
    begin = _sweep_start(columns, path)
    time = columns["time"] * 1e12
    ckpi = columns["ckpi"]
    if np.max(ckpi) - np.min(ckpi) < 0.5 * np.max(columns["ci"]):
        raise ValueError(f"{path}: ckpi does not swing")
    rises = crossings(time, ckpi, (np.max(ckpi) + np.min(ckpi)) / 2)
    return periods_off_window(rises[rises >= begin])


def measure_sweep(path, mix=True):
    """Figures of the pi bench from the sweep marker on: phase and duty cycle of
    each code's first visit, ckpi periods off the window and, with mix, the mix swing."""
    columns = read_wave(path, ["sweep", "vddc"] + (MIX_NODES if mix else []))
    sweep = _sweep(columns, path, _sweep_start(columns, path))
    figures = {"phases": sweep["phases"], "duties": sweep["duties"],
               "missed_edges": periods_off_window(sweep["rises"])}
    if mix:
        supply = float(np.median(columns["vddc"]))
        windows = [window for code_windows in sweep["windows"] for window in code_windows]
        high, low = mix_swing(sweep["time"], [columns[node] for node in MIX_NODES], windows, supply)
        figures.update(mix_high_frac=high, mix_low_frac=low)
    return figures


def pair_crossings_v(time, ckpi, ckpib, supply):
    """Voltage at every crossing of CKPI with CKPIB, interpolated linearly between samples."""
    time, ckpi, ckpib = (np.asarray(values, dtype=float) for values in (time, ckpi, ckpib))
    if not (np.isfinite(supply) and supply > 0):
        raise ValueError(f"supply must be positive, not {supply!r}")
    if time.ndim != 1 or len(time) < 2 or ckpi.shape != time.shape or ckpib.shape != time.shape:
        raise ValueError("ckpi and ckpib need one sample for each time")
    if not (np.all(np.isfinite(ckpi)) and np.all(np.isfinite(ckpib)) and np.all(np.diff(time) > 0)):
        raise ValueError("ckpi and ckpib must be finite on a rising time grid")
    for name, wave in (("ckpi", ckpi), ("ckpib", ckpib)):
        if np.max(wave) - np.min(wave) < 0.5 * supply:
            raise ValueError(f"{name} does not swing")

    # A sample where the two meet ends the crossing, so that a crossing landing
    # on a sample is counted once.
    difference = ckpi - ckpib
    before, after = difference[:-1], difference[1:]
    index = np.nonzero(((before < 0) & (after >= 0)) | ((before > 0) & (after <= 0)))[0]
    if len(index) == 0:
        raise ValueError("ckpi and ckpib never cross")
    fraction = difference[index] / (difference[index] - difference[index + 1])
    return ckpi[index] + fraction * (ckpi[index + 1] - ckpi[index])


def pair_cross_pct(path):
    """Largest distance of a CKPI and CKPIB crossing from half the supply, in % of
    the supply, from the sweep marker on."""
    columns = read_wave(path, ["ckpib", "sweep", "vddc"])
    begin = _sweep_start(columns, path)
    supply = float(np.median(columns["vddc"]))
    kept = columns["time"] * 1e12 >= begin
    try:
        levels = pair_crossings_v(columns["time"][kept], columns["ckpi"][kept], columns["ckpib"][kept], supply)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from error
    return float(np.max(np.abs(levels - supply / 2)) / supply * 100.0)


def supply_power_mw(path, skip_fraction=0.1, supply="vddc"):
    """Mean power drawn from a supply's source, the first part of the record left out.

    The source's current is negative while it delivers power, as ngspice writes it.
    """
    waves = {name.lower(): values for name, values in farend.load_waves(path).items()}
    voltage, current = f"v({supply})", f"i({supply})"
    missing = [name for name in ("time", voltage, current) if name not in waves]
    if missing:
        raise ValueError(f"{path}: missing columns {', '.join(missing)}")
    time = waves["time"]
    kept = time >= time[0] + skip_fraction * (time[-1] - time[0])
    if np.count_nonzero(kept) < 2:
        raise ValueError(f"{path}: too short a record for the supply power")
    power = -waves[voltage][kept] * waves[current][kept]
    time = time[kept]
    mean = float(np.sum((power[1:] + power[:-1]) / 2 * np.diff(time)) / (time[-1] - time[0]))
    if mean <= 0:
        raise ValueError(f"{path}: {supply} delivers no power ({mean:.3e} W)")
    return mean * 1e3


# CQ, CIB and CQB each follow CI by this many quarters of a period.
QUARTERS = {"cq": 1, "cib": 2, "cqb": 3}

# Edges before this are dropped, while the clock input settles.
QUADRATURE_SETTLE_S = 2e-9


def quadrature_errors_ps(waves, segments=(1, 2, 3), settle=QUADRATURE_SETTLE_S):
    """Per segment, the largest distance in ps of a CQ, CIB or CQB rising edge from
    its place one, two or three quarters of a period after the CI rising edge before it.

    The phases of segment k are the columns v(cik), v(cqk), v(cibk) and v(cqbk).
    """
    time = waves["time"]
    vdd = float(np.max(waves["v(vddc)"]))
    errors = {}
    for segment in segments:
        reference = crossings(time, waves[f"v(ci{segment})"], vdd / 2)
        reference = reference[reference > settle]
        if len(reference) < 3:
            raise ValueError(f"ci{segment} has fewer than three rising edges after {settle * 1e9:.1f} ns")
        period = float(np.median(np.diff(reference)))
        worst = 0.0
        for phase, quarters in QUARTERS.items():
            edges = crossings(time, waves[f"v({phase}{segment})"], vdd / 2)
            for start in reference[:-1]:
                after = edges[(edges > start) & (edges <= start + period)]
                if len(after) != 1:
                    raise ValueError(f"{phase}{segment} has {len(after)} rising edges in the period "
                                     f"after the ci{segment} edge at {start * 1e9:.3f} ns")
                worst = max(worst, abs(after[0] - start - quarters * period / 4) * 1e12)
        errors[segment] = worst
    return errors


def phases_from_wave(path):
    """The 32 phases in ps of the ckpi rising edge after the ci rising edge."""
    return measure_wave(path)[0]


# current-mode cell

def _check_wave(time, wave):
    time, wave = np.asarray(time, dtype=float), np.asarray(wave, dtype=float)
    if time.ndim != 1 or len(time) < 2 or wave.shape != time.shape:
        raise ValueError("a wave needs one sample for each time")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(wave)) and np.all(np.diff(time) > 0)):
        raise ValueError("a wave must be finite on a rising time grid")
    return time, wave


def half_swing(time, wave, windows):
    """Half the peak-to-peak swing of a wave in the window where it is smallest."""
    time, wave = _check_wave(time, wave)
    if not windows:
        raise ValueError("no window to take the swing over")
    swings = []
    for begin, end in windows:
        inside = (time > begin) & (time <= end)
        if np.count_nonzero(inside) < 2:
            raise ValueError(f"no samples between {begin:.1f} and {end:.1f}")
        swings.append((np.max(wave[inside]) - np.min(wave[inside])) / 2)
    return float(min(swings))


def zero_crossings(time, wave):
    """Time and slope of each zero crossing of a wave, interpolated linearly
    between the two samples around it."""
    time, wave = _check_wave(time, wave)
    before, after = wave[:-1], wave[1:]
    index = np.nonzero(((before < 0) & (after >= 0)) | ((before > 0) & (after <= 0)))[0]
    step = time[index + 1] - time[index]
    slopes = (wave[index + 1] - wave[index]) / step
    return time[index] + wave[index] / (wave[index] - wave[index + 1]) * step, slopes


def crossing_slope(time, wave, windows):
    """Smaller of the mean rising and the mean falling slope magnitude of a wave
    at its zero crossings inside the windows."""
    times, slopes = zero_crossings(time, wave)
    if not windows:
        raise ValueError("no window to take the crossings in")
    inside = np.zeros(len(times), dtype=bool)
    for begin, end in windows:
        inside |= (times > begin) & (times <= end)
    rising, falling = slopes[inside & (slopes > 0)], slopes[inside & (slopes < 0)]
    if len(rising) == 0 or len(falling) == 0:
        raise ValueError("no rising or no falling zero crossing inside the windows")
    return float(min(np.mean(rising), -np.mean(falling)))


def measure_summing(path):
    """Amplitude in mV and crossing slope in mV/ps of sump less sumn for each code,
    over the settled windows of its first visit from the sweep marker on.

    A code's amplitude is that of its smallest window, so that a single short
    cycle is not averaged away.
    """
    columns = read_wave(path, ["sweep"] + SUM_NODES)
    sweep = _sweep(columns, path, _sweep_start(columns, path))
    difference = columns[SUM_NODES[0]] - columns[SUM_NODES[1]]
    amplitudes, slopes = [], []
    for code, windows in enumerate(sweep["windows"]):
        # The summing nodes cross up to half a period ahead of ckpi in the cold,
        # so the slopes are taken over windows that start half a period earlier.
        early = [(begin - PERIOD_PS / 2, end) for begin, end in windows]
        try:
            amplitudes.append(1e3 * half_swing(sweep["time"], difference, windows))
            slopes.append(1e3 * crossing_slope(sweep["time"], difference, early))
        except ValueError as error:
            raise ValueError(f"{path}: sump less sumn at code {code}: {error}") from error
    return amplitudes, slopes


def enable_duty_pct(time, enable, ckpi, controls, supply, begin=None, skip=0):
    """Duty cycle in % of the period of the first whole ckpi pulse after the enable
    rises through half the supply, and of the last whole one before a control pin
    first moves after it. Time is in ps. With begin (ps), the first pulse is taken
    from then on instead, and skip rising edges are passed over before it.

    A control pin moves once it is a tenth of the supply off its level at the
    enable, so that a pulse during its ramp is not taken as one of the old code.
    """
    time, enable = _check_wave(time, enable)
    ckpi = _check_wave(time, ckpi)[1]
    if not (np.isfinite(supply) and supply > 0):
        raise ValueError(f"supply must be positive, not {supply!r}")
    enabled = crossings(time, enable, supply / 2)
    if len(enabled) == 0:
        raise ValueError("the enable does not rise through half the supply")
    start = enabled[0]

    # first move of a control pin
    change = np.inf
    for pin in controls:
        pin = _check_wave(time, pin)[1]
        level = np.interp(start, time, pin)
        if level < 0.2 * supply:
            moves = crossings(time, pin, 0.1 * supply)
        elif level > 0.8 * supply:
            moves = crossings(time, pin, 0.9 * supply, rising=False)
        else:
            raise ValueError("a control pin is between levels at the enable")
        moves = moves[moves > start]
        if len(moves):
            change = min(change, moves[0])
    if not np.isfinite(change):
        raise ValueError("no control pin moves after the enable")

    # whole pulses in between
    enabled_ckpi = ckpi[time >= start]
    if len(enabled_ckpi) < 2 or np.max(enabled_ckpi) - np.min(enabled_ckpi) < 0.5 * supply:
        raise ValueError("ckpi does not swing after the enable")
    level = (np.max(enabled_ckpi) + np.min(enabled_ckpi)) / 2
    rises = crossings(time, ckpi, level)
    falls = crossings(time, ckpi, level, rising=False)
    if skip < 0:
        raise ValueError(f"cannot pass over {skip} edges")
    first_from = start if begin is None else max(start, begin)
    pulses = []
    for rise in rises[(rises > first_from) & (rises < change)][skip:]:
        following = falls[falls > rise]
        if len(following) and following[0] < change:
            pulses.append(following[0] - rise)
    if not pulses:
        raise ValueError("no whole ckpi pulse between the enable and the first control change")
    return 100.0 * pulses[0] / PERIOD_PS, 100.0 * pulses[-1] / PERIOD_PS


def enable_duty_from_wave(path):
    """ckpi duty cycle in % of three whole pulses of code 0: the first after the
    enable, the first that the sweep measures (its first settled edge from the
    sweep marker on) and the last before the code first changes."""
    columns = read_wave(path, ["en", "vddc", "sweep"])
    supply = float(np.median(columns["vddc"]))
    time = columns["time"] * 1e12
    controls = [columns[pin] for pin in CONTROL_PINS]
    try:
        first, last = enable_duty_pct(time, columns["en"], columns["ckpi"], controls, supply)
        measured, _ = enable_duty_pct(time, columns["en"], columns["ckpi"], controls, supply,
                                      begin=_sweep_start(columns, path), skip=SETTLE_EDGES)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from error
    return first, measured, last


def last_edges_ps(ci_rises, rises, rise_codes, falls, fall_codes):
    """Phase of the last ckpi rising edge of each code's first run, and time of the
    falling edge of the run's last whole pulse, both in ps after the ci rising edge
    before that pulse.

    The last rising edge's own pulse often ends under the next code, because the
    controls change within its high time, so the falling edge is taken from the
    last pulse that the code holds to its end.
    """
    ci_rises, rises, falls = (np.asarray(values, dtype=float) for values in (ci_rises, rises, falls))
    if len(rise_codes) != len(rises) or len(fall_codes) != len(falls):
        raise ValueError("one code is needed for each ckpi edge")
    phases, fall_times = {}, {}
    for code, (start, stop) in _first_runs(rise_codes).items():
        for index in range(stop - 1, start - 1, -1):
            earlier = ci_rises[ci_rises <= rises[index]]
            if len(earlier) == 0:
                break
            if code not in phases:
                phases[code] = float(rises[index] - earlier[-1])
            fall = _pulse_fall(rises, falls, fall_codes, index, code)
            if fall is not None:
                fall_times[code] = float(fall - earlier[-1])
                break
    missing = [code for code in range(CODES) if code not in phases or code not in fall_times]
    if missing:
        raise ValueError(f"no last ckpi rising or falling edge for codes {missing}")
    return [phases[code] for code in range(CODES)], [fall_times[code] for code in range(CODES)]


def hold_edges_from_wave(path):
    """Last ckpi rising and falling edges of each code's first run, as last_edges_ps."""
    columns = read_wave(path)
    time, supply, ci_rises, rises, falls = _edges(columns, path)
    rise_codes = _edge_codes(time, columns, rises, supply)
    fall_codes = _edge_codes(time, columns, falls, supply)
    try:
        return last_edges_ps(ci_rises, rises, rise_codes, falls, fall_codes)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from error


def _code_times(values, name):
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} are not numbers") from None
    if values.shape != (CODES,) or not np.all(np.isfinite(values)):
        raise ValueError(f"{name} must be {CODES} finite times")
    return values


def hold_difference_ps(first, second):
    """Largest difference between two sets of 32 edge times, each wrapped into half
    a period either side, as a magnitude."""
    first, second = _code_times(first, "first edges"), _code_times(second, "second edges")
    return float(np.max(np.abs(wrap_ps(second - first))))


def supply_shift_ps_per_mv(low, high, step_mv):
    """Mean and largest magnitude over the codes of the phase shift from the phases
    at one supply to those at a supply step_mv higher, in ps per mV."""
    low, high = _code_times(low, "low supply phases"), _code_times(high, "high supply phases")
    if not (np.isfinite(step_mv) and step_mv > 0):
        raise ValueError(f"supply step must be positive, not {step_mv!r}")
    shift = wrap_ps(high - low) / step_mv
    return float(np.mean(shift)), float(np.max(np.abs(shift)))
