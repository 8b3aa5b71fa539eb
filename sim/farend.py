"""Far-end sampler and lane measurements on ngspice waveforms."""

import math
import warnings

import numpy as np

from model import optical

# search settings
COARSE_STEPS = 16
FINE_STEPS = 100
MATCH_RATE = 0.25
LOCAL_SEARCH_UI = 16

# Launch classes in the order of launch_by_class_ui, which repeats them for
# segment 2, then 3. Odd bits leave on CKPI's rising edge and even bits on
# its falling edge, so the interpolator's duty error moves the even classes.
LAUNCH_CLASSES = (("odd", "rising"), ("odd", "falling"), ("even", "rising"), ("even", "falling"))

# pad figures
ZERO_BAND = 0.1
DIRECTIONS = ((True, "rising"), (False, "falling"))

# A pad that carries under a fifth of its pair's swing is refused as stuck,
# because its crossings of its own mid level would be noise.
STUCK_PAD_SHARE = 0.2


# waveform files

def load_waves(path):
    """Read an ngspice `wrdata` file written with wr_singlescale and wr_vecnames.

    Returns a dict of column name to numpy array, the scale (time) first.
    """
    try:
        with open(path) as handle:
            header_line = 0
            for line in handle:
                header_line += 1
                names = line.split()
                if names:
                    break
            else:
                raise ValueError(f"{path}: empty waveform file")
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"cannot read waveform file {path}: {error}") from error

    if any(_is_number(name) for name in names):
        raise ValueError(f"{path}: first line is not a header of vector names")
    if len(set(names)) != len(names):
        raise ValueError(f"{path}: repeated column name in header")

    with warnings.catch_warnings():
        warnings.simplefilter("ignore", UserWarning)
        try:
            data = np.loadtxt(path, skiprows=header_line, comments=None, ndmin=2)
        except ValueError as error:
            raise ValueError(f"{path}: {error}") from error
    if data.shape[0] == 0:
        raise ValueError(f"{path}: header but no data")
    if data.shape[1] != len(names):
        raise ValueError(f"{path}: {data.shape[1]} values a row for {len(names)} names")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite value")
    if np.any(np.diff(data[:, 0]) < 0):
        raise ValueError(f"{path}: scale column {names[0]} decreases")
    return {name: data[:, column].copy() for column, name in enumerate(names)}


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


# input checks

def _column(waves, name):
    if name not in waves:
        raise ValueError(f"no column {name!r} in waveforms")
    return np.asarray(waves[name], dtype=float)


def _field(record, key):
    try:
        return record[key]
    except (KeyError, TypeError) as error:
        raise ValueError(f"missing {key!r}") from error


def _number(record, key, positive=False):
    try:
        value = float(_field(record, key))
    except (TypeError, ValueError) as error:
        raise ValueError(f"{key!r} is not a number") from error
    if not math.isfinite(value) or (positive and value <= 0):
        raise ValueError(f"{key!r} out of range: {value}")
    return value


def _bits(values):
    bits = np.asarray(values)
    if bits.ndim != 1 or bits.size == 0 or not np.all((bits == 0) | (bits == 1)):
        raise ValueError("bits must be a non-empty list of 0 and 1")
    return bits.astype(bool)


def _windows(parts, name, required=True):
    windows = []
    for part in parts:
        if _field(part, "name") not in ("main", "post"):
            raise ValueError(f"unknown part {part['name']!r}")
        if part["name"] == name:
            t0, t1 = _number(part, "t0"), _number(part, "t1")
            if not t0 < t1:
                raise ValueError(f"part {name} ends before it starts")
            windows.append((t0, t1))
    if required and not windows:
        raise ValueError(f"no {name} part")
    return windows


# sampling

def _inside(instants, ui, windows, time):
    """True where the whole UI around an instant lies in a window and in the record."""
    low, high = instants - ui / 2, instants + ui / 2
    inside = np.zeros(instants.shape, dtype=bool)
    for t0, t1 in windows:
        inside |= (low >= t0) & (high <= t1)
    return inside & (low >= time[0]) & (high <= time[-1])


def _compared(reference, ui, count, windows, time, start_bits):
    instants = reference + np.arange(count) * ui
    mask = _inside(instants, ui, windows, time)
    mask[:start_bits] = False
    return instants, mask


def _openings(samples, bits):
    """Errors and inner opening over the correctly decided bits, row by row."""
    right = (samples > 0) == bits
    errors = np.count_nonzero(~right, axis=-1)
    low = np.where(right & bits, samples, np.inf).min(axis=-1)
    high = np.where(right & ~bits, samples, -np.inf).max(axis=-1)
    return errors, low - high


def _centre_shift(time, v, instants, bits, ui):
    """Shift, searched over +-ui, that puts the instants in the middle of the eye."""
    shifts = np.linspace(-ui, ui, 2 * FINE_STEPS + 1)
    samples = np.interp(instants[None, :] + shifts[:, None], time, v)
    errors, opening = _openings(samples, bits[None, :])
    fewest = errors == errors.min()
    best = int(np.argmax(np.where(fewest, opening, -np.inf)))
    if not np.isfinite(opening[best]):
        raise ValueError("no open eye: every sample of one level is in error")

    # Take the middle of the error-free phase range, not the peak of the
    # inner opening. With a post tap of either sign the opening can peak
    # near the end of the bit, on the next edge.
    first = last = best
    while first > 0 and fewest[first - 1]:
        first -= 1
    while last < len(shifts) - 1 and fewest[last + 1]:
        last += 1
    return (shifts[first] + shifts[last]) / 2


def _align(time, v, sent, ui, windows, start_bits, near=None):
    """Sampling instant of sent[0] on v, so that sent[j] sits at that plus j UI.

    Without `near` every latency is tried, and of equal matches the earliest
    is taken. With `near`, only latencies within LOCAL_SEARCH_UI of it, and
    the closest of equal matches.
    """
    origin = time[0]
    grid_count = int((time[-1] - origin) / ui) + 1
    count = len(sent)
    winners = []

    for step in range(COARSE_STEPS):
        phase = origin + step * ui / COARSE_STEPS
        grid = phase + np.arange(grid_count) * ui
        index = np.flatnonzero(_inside(grid, ui, windows, time))
        if index.size == 0:
            continue
        samples = np.interp(grid[index], time, v)

        if near is None:
            offsets = np.arange(grid_count)
        else:
            centre = int(round((near - phase) / ui))
            offsets = np.arange(centre - LOCAL_SEARCH_UI, centre + LOCAL_SEARCH_UI + 1)

        bit_index = index[None, :] - offsets[:, None]
        valid = (bit_index >= start_bits) & (bit_index < count)
        expected = sent[np.clip(bit_index, 0, count - 1)]
        right = valid & ((samples[None, :] > 0) == expected)
        compared = np.count_nonzero(valid, axis=1)
        errors = compared - np.count_nonzero(right, axis=1)
        low = np.where(right & expected, samples[None, :], np.inf).min(axis=1)
        high = np.where(right & ~expected, samples[None, :], -np.inf).max(axis=1)
        references = phase + offsets * ui
        preference = references if near is None else np.abs(references - near)
        candidates = [(compared[row], errors[row], low[row] - high[row], preference[row],
                       references[row]) for row in np.flatnonzero(compared)]
        if not candidates:
            continue

        # A wrong offset gets about half the bits wrong, so every offset under
        # a quarter wrong is a match, and the match comparing most bits wins.
        # Going by rate alone would let a latency one pattern period late hide
        # an error by pushing it into the start bits. Offsets comparing under
        # half the bits are dropped, because a few bits can match by chance.
        most = max(candidate[0] for candidate in candidates)
        candidates = [c for c in candidates if 2 * c[0] >= most]
        matches = [c for c in candidates if c[1] < MATCH_RATE * c[0]]
        if matches:
            winners.append(min(matches, key=lambda c: (-c[0], c[1], -c[2], c[3])))
        else:
            winners.append(min(candidates, key=lambda c: (c[1] / c[0], -c[2], c[3])))

    if not winners:
        raise ValueError("no bit falls inside the part windows")
    reference = min(winners, key=lambda c: (c[1] / c[0], -c[2], c[3]))[4]

    instants, mask = _compared(reference, ui, count, windows, time, start_bits)
    shift = _centre_shift(time, v, instants[mask], sent[mask], ui)
    return reference + shift


def _segment(time, v, low, high):
    """Samples of v from one instant to another, with v interpolated at both."""
    first, last = np.searchsorted(time, [low, high], side="right")
    t = np.concatenate(([low], time[first:last], [high]))
    y = np.concatenate(([np.interp(low, time, v)], v[first:last], [np.interp(high, time, v)]))
    return t, y


def _crossing(time, v, low, high, rising):
    """Zero crossing of v between two instants in one direction, nearest their middle."""
    t, y = _segment(time, v, low, high)
    above = y > 0
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    if index.size == 0:
        return None
    t0, t1, y0, y1 = t[index], t[index + 1], y[index], y[index + 1]
    crossings = t0 - y0 * (t1 - t0) / (y1 - y0)
    return crossings[np.argmin(np.abs(crossings - (low + high) / 2))]


def _dwell(time, v, low, high, limit):
    """Time between two instants that v spends within +-limit, taking v as linear between samples."""
    t, y = _segment(time, v, low, high)
    bottom, top = np.minimum(y[:-1], y[1:]), np.maximum(y[:-1], y[1:])
    inside = np.clip(np.minimum(top, limit) - np.maximum(bottom, -limit), 0, None)
    span = top - bottom
    flat = span == 0
    share = np.where(flat, np.abs(y[:-1]) < limit, inside / np.where(flat, 1, span))
    return float(np.sum(share * np.diff(t)))


def _transitions(sent, mask):
    """Bits j that differ from bit j - 1, where both bits are compared."""
    after = np.arange(1, len(sent))
    return after[(sent[1:] != sent[:-1]) & mask[1:] & mask[:-1]].tolist()


def _levels(time, v, instants, bits):
    """Medians of v at the instants of the ones and of the zeros."""
    samples = np.interp(instants, time, v)
    return float(np.median(samples[bits])), float(np.median(samples[~bits]))


def _runs(bits):
    """Maximal runs of like bits as (start, length)."""
    edges = np.flatnonzero(bits[1:] != bits[:-1]) + 1
    starts = np.concatenate(([0], edges))
    ends = np.concatenate((edges, [len(bits)]))
    return list(zip(starts.tolist(), (ends - starts).tolist()))


# figures

def level_mismatches(waves, checks, threshold):
    """Count of logic levels that differ from the expected ones.

    Each check names a column, a time and the expected level (0 or 1); a
    sample above threshold reads 1.
    """
    time = _column(waves, "time")
    if not checks:
        raise ValueError("no level checks listed")
    mismatches = 0
    for check in checks:
        values = _column(waves, _field(check, "column"))
        instant = _number(check, "time")
        if not time[0] <= instant <= time[-1]:
            raise ValueError(f"level check at {instant:g} s is outside the record")
        expected = _field(check, "level")
        if expected not in (0, 1):
            raise ValueError(f"expected level must be 0 or 1, not {expected!r}")
        mismatches += int((np.interp(instant, time, values) > threshold) != bool(expected))
    return mismatches


def mean_power_mw(waves, supplies, windows):
    """Time-averaged power delivered by the supplies over the windows, in mW.

    ngspice gives a source's current as flowing into its positive node, so a
    supply that delivers power shows a negative current.
    """
    time = _column(waves, "time")
    if not supplies:
        raise ValueError("no supplies listed")
    power = np.zeros_like(time)
    for supply in supplies:
        current = _column(waves, _field(supply, "current"))
        power += _number(supply, "volts") * -current

    energy = duration = 0.0
    for t0, t1 in windows:
        if t0 < time[0] or t1 > time[-1]:
            raise ValueError(f"power window {t0:g} to {t1:g} s is outside the record")
        inside = (time > t0) & (time < t1)
        if not ((time >= t0) & (time <= t1)).any():
            raise ValueError(f"no samples in power window {t0:g} to {t1:g} s")
        t = np.concatenate(([t0], time[inside], [t1]))
        p = np.interp(t, time, power)
        energy += np.sum((p[1:] + p[:-1]) * np.diff(t)) / 2
        duration += t1 - t0
    return energy / duration * 1e3


def group_power_mw(waves, supplies, windows, rails):
    """Mean power of each supply group and of each rail over the windows, in mW.

    Every supply names its group, and no group or current may be listed
    twice. rails maps each rail to a list of groups, and every group must be
    on exactly one rail. Returns (by group, by rail), in the order listed.
    """
    if not supplies:
        raise ValueError("no supplies listed")
    groups = [_field(supply, "group") for supply in supplies]
    if not all(isinstance(group, str) and group for group in groups):
        raise ValueError("a supply group must be a non-empty name")
    for name, values in (("group", groups), ("current", [_field(supply, "current") for supply in supplies])):
        twice = sorted({value for value in values if values.count(value) > 1})
        if twice:
            raise ValueError(f"{name} listed twice: {', '.join(map(str, twice))}")
    by_group = {group: mean_power_mw(waves, [supply], windows) for group, supply in zip(groups, supplies)}

    if not isinstance(rails, dict) or not rails:
        raise ValueError("no rails listed")
    on_rails = []
    for rail, members in rails.items():
        if not isinstance(members, list) or not members or not all(isinstance(group, str) for group in members):
            raise ValueError(f"rail {rail!r} needs a list of group names")
        on_rails += members
    twice = sorted({group for group in on_rails if on_rails.count(group) > 1})
    if twice:
        raise ValueError(f"group on more than one rail or listed twice: {', '.join(twice)}")
    unknown = [group for group in on_rails if group not in by_group]
    if unknown:
        raise ValueError(f"rail lists a group with no supply: {', '.join(unknown)}")
    missing = [group for group in groups if group not in on_rails]
    if missing:
        raise ValueError(f"group on no rail: {', '.join(missing)}")
    by_rail = {rail: sum(by_group[group] for group in members) for rail, members in rails.items()}
    return by_group, by_rail


def _lane_inputs(waves, meta):
    ui = _number(meta, "ui", positive=True)
    optical_delay = _number(meta, "optical_delay")
    sent = _bits(_field(meta, "sent"))
    start_bits = int(_number(meta, "start_bits"))
    if start_bits < 0:
        raise ValueError("start_bits must not be negative")
    parts = _field(meta, "parts")
    main = _windows(parts, "main", required=False)
    post = _windows(parts, "post", required=False)
    if not (main or post):
        raise ValueError("no main or post part")

    time = _column(waves, "time")
    if time.size < 2 or time[-1] <= time[0] or np.any(np.diff(time) < 0):
        raise ValueError("time column must rise over the record")
    pairs = _field(meta, "electrodes")
    if len(pairs) < 2:
        raise ValueError("need at least two electrodes")
    electrodes = [_column(waves, p) - _column(waves, n) for p, n in pairs]
    return ui, optical_delay, sent, start_bits, main, post, time, electrodes


def _own_references(time, electrodes, sent, ui, windows, start_bits, reference, optical_delay):
    # Launch, swing and eye need each electrode on its own eye. Electrodes 2
    # and 3 are aligned near their nominal delay, because a PRBS repeats and a
    # free search could lock them a whole pattern period away.
    own = [reference]
    for k in range(1, len(electrodes)):
        own.append(_align(time, electrodes[k], sent, ui, windows, start_bits,
                          near=reference + k * optical_delay))
    return own


def eye_references(waves, meta):
    """Differential waveform of each electrode and the instant of sent[0] on its own eye.

    Bit j of electrode k sits at references[k] + j * ui, on the same alignment
    that analyse_lane uses for swing, launch and eye height.
    """
    ui, optical_delay, sent, start_bits, main, post, time, electrodes = _lane_inputs(waves, meta)
    reference = _align(time, electrodes[0], sent, ui, main + post, start_bits)
    own = _own_references(time, electrodes, sent, ui, main + post, start_bits, reference,
                          optical_delay)
    return time, electrodes, own


def analyse_lane(waves, meta):
    """Bit check, swing, launch error, power and eye height of a lane run.

    Every part present has its bits checked. Swing, launch error and eye
    height need a main part and are left out of the result without one;
    power needs a post part likewise. Power comes as the total over every
    supply (`power_mw`) and by group and by rail, from group_power_mw.

    Launch error of segment k is the crossing of a bit on electrode k less
    the crossing of the same bit on electrode 1 less (k - 1) optical delays,
    averaged within each class of LAUNCH_CLASSES. `launch_by_class_ui` holds
    the class means of segment 2, then of segment 3, in that order, and
    `launch_error_ui` is the largest magnitude among them.
    """
    ui, optical_delay, sent, start_bits, main, post, time, electrodes = _lane_inputs(waves, meta)
    every = main + post
    count = len(sent)

    # bit check
    reference = _align(time, electrodes[0], sent, ui, every, start_bits)
    errors, bits, decisions = [], [], []
    for k, v in enumerate(electrodes):
        delay = k * optical_delay
        instants, mask = _compared(reference + delay, ui, count, every, time, start_bits)
        for name, windows in (("main", main), ("post", post)):
            if windows and not _compared(reference + delay, ui, count, windows, time, start_bits)[1].any():
                raise ValueError(f"electrode {k + 1} has no bit to compare in the {name} part")
        decided = np.interp(instants[mask], time, v) > 0
        errors.append(int(np.count_nonzero(decided != sent[mask])))
        bits.append(int(np.count_nonzero(mask)))
        decisions.append({"index": np.flatnonzero(mask).tolist(), "bits": decided.astype(int).tolist()})

    figures = {
        "bits": min(bits),
        "bits_by_electrode": bits,
        "errors": sum(errors),
        "errors_by_electrode": errors,
        "decided_by_electrode": decisions,
    }
    if post:
        supplies = _field(meta, "supplies")
        figures["power_mw"] = float(mean_power_mw(waves, supplies, post))
        by_group, by_rail = group_power_mw(waves, supplies, post, _field(meta, "rails"))
        figures["power_by_group_mw"] = {group: float(value) for group, value in by_group.items()}
        figures["power_by_rail_mw"] = {rail: float(value) for rail, value in by_rail.items()}
    if not main:
        return figures

    own = _own_references(time, electrodes, sent, ui, every, start_bits, reference, optical_delay)
    main_sets = [_compared(own[k], ui, count, main, time, start_bits)
                 for k in range(len(electrodes))]

    # swing
    swings = []
    for k, v in enumerate(electrodes):
        instants, mask = main_sets[k]
        ones_low, zeros_high = np.inf, -np.inf
        for start, length in _runs(sent):
            if length < 4 or not mask[start:start + length].all():
                continue
            level = np.interp(instants[start + length - 1], time, v)
            if sent[start]:
                ones_low = min(ones_low, level)
            else:
                zeros_high = max(zeros_high, level)
        if not (np.isfinite(ones_low) and np.isfinite(zeros_high)):
            raise ValueError(f"electrode {k + 1} has no run of four ones and four zeros in the main part")
        swings.append(ones_low - zeros_high)

    # Crossings of every sent transition inside the main part, once for each
    # electrode, for launch error and odd-even skew alike.
    crossings = []
    for k, v in enumerate(electrodes):
        instants, mask = main_sets[k]
        found = {}
        for j in _transitions(sent, mask):
            crossing = _crossing(time, v, instants[j - 1], instants[j], bool(sent[j]))
            if crossing is not None:
                found[j] = crossing
        crossings.append(found)

    # launch error
    launch = []
    for k in range(1, len(electrodes)):
        delays = {launch_class: [] for launch_class in LAUNCH_CLASSES}
        for j, other in crossings[k].items():
            if j in crossings[0]:
                launch_class = ("odd" if j % 2 else "even", "rising" if sent[j] else "falling")
                delays[launch_class].append(other - crossings[0][j] - k * optical_delay)
        for parity, direction in LAUNCH_CLASSES:
            if not delays[(parity, direction)]:
                raise ValueError(f"electrode {k + 1} has no {parity} {direction} crossing "
                                 "in the main part shared with electrode 1")
            launch.append(float(np.mean(delays[(parity, direction)])) / ui)

    # Odd bits leave on the other edge of the half-rate clock, so a duty error
    # shows as odd-bit crossings shifted against even-bit ones. Rising and
    # falling edges are compared apart, so that a rise-fall offset does not
    # leak in through the pattern's unequal counts.
    skews = []
    for k in range(len(electrodes)):
        instants = main_sets[k][0]
        shifts_by = {(parity, rising): [] for parity in (0, 1) for rising in (False, True)}
        for j, crossing in crossings[k].items():
            shifts_by[(j % 2, bool(sent[j]))].append(crossing - (instants[j - 1] + instants[j]) / 2)
        if not all(shifts_by.values()):
            raise ValueError(f"electrode {k + 1} lacks odd or even transitions of one direction")
        skews.append(float(np.mean([np.mean(shifts_by[(1, rising)]) - np.mean(shifts_by[(0, rising)])
                                    for rising in (False, True)])))

    # eye height
    shifts = np.linspace(-ui / 2, ui / 2, FINE_STEPS + 1)
    eyes = []
    for k, v in enumerate(electrodes):
        instants, mask = main_sets[k]
        samples = np.interp(instants[mask][None, :] + shifts[:, None], time, v)
        expected = sent[mask][None, :]
        opening = (np.where(expected, samples, np.inf).min(axis=1)
                   - np.where(~expected, samples, -np.inf).max(axis=1))
        eyes.append(float(opening.max()))
        if not np.isfinite(eyes[-1]):
            raise ValueError(f"electrode {k + 1} lacks ones or zeros in the main part")

    figures.update({
        "swing_vppd": float(min(swings)),
        "launch_error_ui": max(abs(value) for value in launch),
        "launch_by_class_ui": launch,
        "odd_even_skew_s": skews,
        "eye_height_v": eyes,
    })
    return figures


def pad_figures(time, positive, negative, instants, bits, mask):
    """Skew of one pad pair by data direction, and the median dwell of its difference near zero.

    instants are the bit centres of bits, and mask marks those compared. A
    pad's mid level lies half-way between its medians at the centres of
    ones and of zeros. A transition's skew is where the falling pad crosses
    its mid level less where the rising pad crosses its own, so a rising pad
    ahead reads positive, and each direction of the data gets its mean. The
    dwell is the time between a transition's two bit centres that the
    difference spends within ZERO_BAND of its amplitude of zero.
    """
    edges = _transitions(bits, mask)
    for rising, direction in DIRECTIONS:
        if not any(bits[j] == rising for j in edges):
            raise ValueError(f"no {direction} transition")

    # levels
    v = positive - negative
    one, zero = _levels(time, v, instants[mask], bits[mask])
    amplitude = (one - zero) / 2
    if not amplitude > 0:
        raise ValueError("the pair has no two levels")
    pads = []
    for pad, sign, name in ((positive, 1, "positive"), (negative, -1, "negative")):
        pad_one, pad_zero = _levels(time, pad, instants[mask], bits[mask])
        if sign * (pad_one - pad_zero) < STUCK_PAD_SHARE * 2 * amplitude:
            raise ValueError(f"the {name} pad has no two levels")
        pads.append(pad - (pad_one + pad_zero) / 2)

    # crossings and dwell
    by_direction = {direction: [] for _, direction in DIRECTIONS}
    dwell = []
    for j in edges:
        low, high = instants[j - 1], instants[j]
        rising = bool(bits[j])
        ahead = _crossing(time, pads[0], low, high, rising)
        behind = _crossing(time, pads[1], low, high, not rising)
        if ahead is not None and behind is not None:
            by_direction["rising" if rising else "falling"].append(behind - ahead if rising else ahead - behind)
        dwell.append(_dwell(time, v, low, high, ZERO_BAND * amplitude))

    for direction, values in by_direction.items():
        if not values:
            raise ValueError(f"the pads cross on no {direction} transition")
    skews = {direction: float(np.mean(values)) * 1e12 for direction, values in by_direction.items()}
    return skews, float(np.median(dwell)) * 1e12


def analyse_pads(waves, meta):
    """Pad skew and zero dwell of each electrode over the main part, from pad_figures.

    Transitions, alignment and bit instants are those of analyse_lane's
    launch crossings. `pad_skew_by_direction_ps` holds each electrode's mean
    skew over rising and over falling data, `pad_skew_by_electrode_ps` the
    one of the two with the larger magnitude, and `pad_skew_ps` the largest
    magnitude of them all. `zero_dwell_ps` is the largest of the electrodes'
    median dwells.
    """
    ui, optical_delay, sent, start_bits, main, post, time, electrodes = _lane_inputs(waves, meta)
    if not main:
        raise ValueError("no main part")
    reference = _align(time, electrodes[0], sent, ui, main + post, start_bits)
    own = _own_references(time, electrodes, sent, ui, main + post, start_bits, reference, optical_delay)

    skews, dwells = [], []
    for k, (positive, negative) in enumerate(_field(meta, "electrodes")):
        instants, mask = _compared(own[k], ui, len(sent), main, time, start_bits)
        try:
            skew, dwell = pad_figures(time, _column(waves, positive), _column(waves, negative),
                                      instants, sent, mask)
        except ValueError as error:
            raise ValueError(f"electrode {k + 1}, main part: {error}") from error
        skews.append(skew)
        dwells.append(dwell)

    by_electrode = [max(means.values(), key=abs) for means in skews]
    return {
        "pad_skew_ps": max(abs(value) for value in by_electrode),
        "pad_skew_by_direction_ps": skews,
        "pad_skew_by_electrode_ps": by_electrode,
        "zero_dwell_ps": max(dwells),
        "zero_dwell_by_electrode_ps": dwells,
    }


# optical sum

def _optical_inputs(waves, meta):
    inputs = _lane_inputs(waves, meta)
    main, electrodes = inputs[4], inputs[7]
    if len(electrodes) != optical.SEGMENTS:
        raise ValueError(f"the optical sum needs {optical.SEGMENTS} electrodes, not {len(electrodes)}")
    if not main:
        raise ValueError("no main part")
    return inputs


def _contiguous(mask, what):
    index = np.flatnonzero(mask)
    if index.size == 0:
        raise ValueError(f"no {what} of the main part lies in the optical sum's record")
    if index[-1] - index[0] + 1 != index.size:
        raise ValueError(f"the compared {what}s of the main part must be contiguous")
    return index


def optical_references(waves, meta):
    """Optical sum of a lane part and the instant of sent[0] on it.

    The instant is the one the sampler takes for electrode 1, so bit j of
    the light sits at reference + j * ui. Returns the sum's time grid, the
    sum, the reference and the bits of the main part it compares.
    """
    ui, optical_delay, sent, start_bits, main, post, time, electrodes = _optical_inputs(waves, meta)
    reference = _align(time, electrodes[0], sent, ui, main + post, start_bits)
    grid, total = optical.optical_sum(time, electrodes, optical_delay)
    _, mask = _compared(reference, ui, len(sent), main, grid, start_bits)
    return grid, total, reference, _contiguous(mask, "bit")


def analyse_optical(waves, meta):
    """NRZ eye height and width of the three electrodes summed along the light, over the main part.

    Every segment carries the sent bits. Returns `optical_eye_v`,
    `optical_width_s`, the count of bits judged, `optical_bits`, and for
    the first of them the best sampling instant, `first_sample_s`, and the
    middle of the open phases, `first_middle_s`.
    """
    ui = _number(meta, "ui", positive=True)
    sent = _bits(_field(meta, "sent"))
    grid, total, reference, index = optical_references(waves, meta)
    found = optical.nrz_eye(grid, total, sent[index], reference + index[0] * ui, ui, ui / 400)
    return {"optical_eye_v": found["height"], "optical_width_s": found["width"], "optical_bits": int(index.size),
            "first_sample_s": found["best"], "first_middle_s": found["middle"]}


def pam4_references(waves, meta):
    """Optical sum of a PAM4 lane part, the instant of symbol 0 on it and the symbols it compares.

    sent holds the PRBS bits, two a symbol, MSB first. Segments 1 and 2
    carry the MSB stream A and segment 3 the Gray-coded stream B, so the
    alignment is taken on electrode 1 against stream A, as the NRZ sampler
    takes it, and symbol j of the light sits at reference + j * ui.
    Returns the grid, the sum, the reference, the compared symbols and the
    level of every sent symbol.
    """
    ui, optical_delay, sent, start_bits, main, post, time, electrodes = _optical_inputs(waves, meta)
    if sent.size % 2:
        raise ValueError("the sent bits must be whole symbols of two bits")
    msb, lsb = sent[0::2], sent[1::2]
    levels = optical.gray_levels(msb, lsb)
    reference = _align(time, electrodes[0], msb, ui, main + post, start_bits)
    grid, total = optical.optical_sum(time, electrodes, optical_delay)
    _, mask = _compared(reference, ui, len(levels), main, grid, start_bits)
    return grid, total, reference, _contiguous(mask, "symbol"), levels


def analyse_pam4(waves, meta):
    """Symbol and bit errors, eyes, level means and RLM of a PAM4 lane part, from the optical sum.

    Three slicers sit at the midpoints between adjacent level means, at the
    one sampling phase that maximises the smallest of the three eyes. Each
    symbol is decided there and decoded to (MSB, LSB), with MSB = A and
    LSB = A xor B. start_bits counts the leading symbols left out.
    `decided` holds the decided bits in order with their places in sent,
    as the RTL checker takes them.
    """
    ui = _number(meta, "ui", positive=True)
    sent = _bits(_field(meta, "sent")).astype(int)
    grid, total, reference, index, levels = pam4_references(waves, meta)
    found = optical.pam4_eye(grid, total, levels[index], reference + index[0] * ui, ui, ui / 400)

    decided = np.asarray(found["decided"])
    msb, lsb = optical.level_bits(decided)
    bits = np.stack((msb, lsb), axis=1).ravel()
    places = np.stack((2 * index, 2 * index + 1), axis=1).ravel()
    return {
        "symbols": int(index.size),
        "symbol_errors": int(np.count_nonzero(decided != levels[index])),
        "bits": int(bits.size),
        "bit_errors": int(np.count_nonzero(bits != sent[places])),
        "decided": {"index": places.tolist(), "bits": bits.tolist()},
        "pam4_eyes_v": [float(value) for value in found["eyes"]],
        "pam4_eye_v": float(min(found["eyes"])),
        "level_means_v": [float(value) for value in found["means"]],
        "slicers_v": [float(value) for value in found["slicers"]],
        "pam4_rlm": optical.rlm(found["means"]),
        "first_sample_s": float(found["first_sample"]),
    }


def deemphasis_db(t, v, bits, ui, t_first):
    """De-emphasis of each run of three or more like bits on a differential waveform.

    Returns (ones_db, zeros_db), each 20 log10 of the first bit of a run over
    its second, sampled at bit centres. Runs that do not follow a transition
    inside `bits` are left out.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    bits = _bits(bits)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise ValueError("t and v must be equal one-dimensional arrays")
    if not ui > 0:
        raise ValueError(f"ui must be positive, got {ui}")
    instants = t_first + np.arange(len(bits)) * ui
    if instants[0] - ui / 2 < t[0] or instants[-1] + ui / 2 > t[-1]:
        raise ValueError("bits run outside the waveform")

    instants = instants + _centre_shift(t, v, instants, bits, ui)
    levels = np.interp(instants, t, v)

    ones_db, zeros_db = [], []
    for start, length in _runs(bits)[1:]:
        if length < 3:
            continue
        sign = 1.0 if bits[start] else -1.0
        first, second = sign * levels[start], sign * levels[start + 1]
        if first <= 0 or second <= 0:
            raise ValueError(f"bit {start} or {start + 1} sampled on the wrong side of zero")
        (ones_db if bits[start] else zeros_db).append(20 * math.log10(first / second))
    if not ones_db or not zeros_db:
        raise ValueError("need a run of three ones and a run of three zeros after a transition")
    return ones_db, zeros_db
