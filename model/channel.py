"""Electrode channel of one segment, fitted in scikit-rf."""

import argparse
import functools
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import skrf

# DELAY is the lossless delay. The extra phase that comes with the skin
# loss brings the group delay at 1.25 GHz to about 152 ps.
Z0 = 50.0
DELAY = 100e-12
LOSS_FREQ = 1.25e9
LOSS_DB = 4.0

# Most of the loss is in the conductor. Even 0.5 dB of dielectric loss on a
# 100 ps line needs a loss tangent near 0.15.
DIELECTRIC_DB = 0.5
SKIN_ONSET = 50e6
DIELECTRIC_BAND = (100e6, 100e9)

BOND_L = 1e-9
PAD_C = 200e-15
SOURCE_R = 50.0
TERMINATION_R = 50.0
CENTRE_C = 10e-12

F_MAX = 20e9
F_STEP = 10e6
REAL_POLES = 4
COMPLEX_PAIRS = 1
MAX_RMS_ERROR = 5e-3

COMMAND = "python3 -m model.channel --write benches/channel.sp"
NEPER_DB = 20.0 / np.log(10.0)


def frequencies():
    return np.arange(0.0, F_MAX + F_STEP / 2, F_STEP)


# causal loss terms

def _skin(s):
    # Internal impedance of a conductor goes as sqrt(s) above the onset, and
    # the sqrt of (1 + s/w) keeps the loss and its extra phase causal down to DC.
    return np.sqrt(1.0 + s / (2 * np.pi * SKIN_ONSET)) - 1.0


def _dielectric(s):
    # Wideband Debye (Djordjevic-Svensson) form. It loses nearly in proportion
    # to f inside the band and adds no delay at high frequency, so the T line
    # can carry the whole lossless delay.
    low, high = (2 * np.pi * f for f in DIELECTRIC_BAND)
    return s * np.log((high + s) / (low + s)) / (2 * np.pi * LOSS_FREQ)


def _scale(term, loss_db):
    return (loss_db / NEPER_DB) / np.real(term(2j * np.pi * LOSS_FREQ))


SKIN_DB = LOSS_DB - DIELECTRIC_DB
_SKIN_SCALE = _scale(_skin, SKIN_DB)
_DIELECTRIC_SCALE = _scale(_dielectric, DIELECTRIC_DB)


def loss_exponent(f):
    """Loss part of gamma*length of the whole line, in nepers and radians."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    return _SKIN_SCALE * _skin(s) + _DIELECTRIC_SCALE * _dielectric(s)


# line and its fit

def line(f=None):
    """Two-port of one side of the electrode line, 50 ohm ports."""
    f = frequencies() if f is None else np.asarray(f, dtype=float)
    frequency = skrf.Frequency.from_f(f, unit="hz")
    gamma = loss_exponent(f) + 2j * np.pi * f * DELAY
    # gamma is that of the whole electrode, so the line is one metre long
    medium = skrf.media.DefinedGammaZ0(frequency, z0_port=Z0, z0=Z0, gamma=gamma)
    return medium.line(1.0, "m", name="electrode")


def line_s21(f=None):
    return line(f).s[:, 1, 0]


def loss_s21(f=None):
    """Line S21 with the delay taken out."""
    f = frequencies() if f is None else np.asarray(f, dtype=float)
    return line_s21(f) * np.exp(2j * np.pi * f * DELAY)


@dataclass(frozen=True)
class Fit:
    poles: np.ndarray
    residues: np.ndarray
    constant: float
    rms_error: float
    max_error: float
    max_gain: float

    @property
    def order(self):
        return int(sum(1 if p.imag == 0 else 2 for p in self.poles))

    def response(self, f):
        s = 2j * np.pi * np.asarray(f, dtype=float)
        h = np.full(s.shape, self.constant, dtype=complex)
        for pole, residue in zip(self.poles, self.residues):
            h += residue / (s - pole)
            if pole.imag != 0:
                h += np.conj(residue) / (s - np.conj(pole))
        return h

    def step(self, t):
        """Step response of the loss network alone, closed form."""
        t = np.asarray(t, dtype=float)
        after = t >= 0
        tp = np.where(after, t, 0.0)
        y = np.full(t.shape, self.constant, dtype=complex)
        for pole, residue in zip(self.poles, self.residues):
            term = residue / pole * np.expm1(pole * tp)
            y += 2 * term if pole.imag != 0 else term
        return np.where(after, y.real, 0.0)

    def pulse(self, t, width):
        return self.step(t) - self.step(np.asarray(t) - width)


def _fit_errors(poles, residues, constant):
    f = frequencies()
    candidate = Fit(poles, residues, constant, 0.0, 0.0, 0.0)
    error = np.abs(candidate.response(f) - loss_s21(f))
    wide = np.concatenate(([0.0], np.logspace(3, 13, 4001)))
    gain = np.abs(candidate.response(wide)).max()
    return float(np.sqrt(np.mean(error ** 2))), float(error.max()), float(gain)


@functools.lru_cache(maxsize=None)
def fit():
    """Vector fit of the line with its delay taken out."""
    f = frequencies()
    network = skrf.Network(frequency=skrf.Frequency.from_f(f, unit="hz"),
                           s=loss_s21(f).reshape(-1, 1, 1), z0=Z0)
    fitter = skrf.vectorFitting.VectorFitting(network)
    fitter.vector_fit(n_poles_real=REAL_POLES, n_poles_cmplx=COMPLEX_PAIRS,
                      init_pole_spacing="lin", fit_constant=True)
    by_size = np.argsort(np.abs(fitter.poles))
    poles = np.array(fitter.poles, dtype=complex)[by_size]
    residues = np.array(fitter.residues[0], dtype=complex)[by_size]
    constant = float(np.real(fitter.constant_coeff[0]))
    if np.any(poles.real >= 0):
        raise RuntimeError(f"vector fit left an unstable pole: {poles}")

    # A gain a hair above one near DC would make the netlist active, so the
    # whole fit is scaled down to a peak gain of exactly one.
    gain = _fit_errors(poles, residues, constant)[2]
    if gain > 1.0:
        residues, constant = residues / gain, constant / gain

    rms, worst, gain = _fit_errors(poles, residues, constant)
    if rms > MAX_RMS_ERROR:
        raise RuntimeError(f"vector fit rms error {rms:.2e} above {MAX_RMS_ERROR:.0e}")
    return Fit(poles, residues, constant, rms, worst, gain)


# transfers and pulse responses

def transfer(f, node="electrode", model="fit"):
    """Voltage at the electrode input or far end for 1 V open circuit at the source.

    One side of the channel is taken as the half circuit of a differential
    drive, so the termination returns to AC ground. The line and its fit
    are both matched to 50 ohm, so the electrode node sees exactly 50 ohm.
    """
    if node not in ("electrode", "far"):
        raise ValueError(f"unknown node {node!r}, use 'electrode' or 'far'")
    if model not in ("line", "fit"):
        raise ValueError(f"unknown model {model!r}, use 'line' or 'fit'")
    f = np.asarray(f, dtype=float)
    s = 2j * np.pi * f
    beyond_bond = s * BOND_L + TERMINATION_R
    pad = 1.0 / (s * PAD_C + 1.0 / beyond_bond)
    electrode = pad / (pad + SOURCE_R) * TERMINATION_R / beyond_bond
    if node == "electrode":
        return electrode
    return electrode * line_transfer(f, model)


def line_transfer(f, model="fit"):
    """S21 of the line alone, delay included."""
    f = np.asarray(f, dtype=float)
    if model == "line":
        return line_s21(f)
    if model == "fit":
        return fit().response(f) * np.exp(-2j * np.pi * f * DELAY)
    raise ValueError(f"unknown model {model!r}, use 'line' or 'fit'")


def _pulse_from_transfer(response, ui, dt, span, rise):
    # Take the FFT window far longer than the span, because the skin-effect
    # tail decays slowly and would otherwise wrap round onto the cursor.
    count = int(2 ** np.ceil(np.log2(max(64 * span, 200e-9) / dt)))
    f = np.fft.rfftfreq(count, dt)
    w = 2 * np.pi * f
    with np.errstate(divide="ignore", invalid="ignore"):
        spectrum = np.where(w > 0, (1 - np.exp(-1j * w * ui)) / (1j * w), ui)
        if rise > 0:
            spectrum = spectrum * np.where(w > 0, (1 - np.exp(-1j * w * rise)) / (1j * w * rise), 1.0)
    v = np.fft.irfft(response(f) * spectrum, count) / dt
    samples = int(round(span / dt))
    return np.arange(samples) * dt, v[:samples]


def pulse_response(ui=400e-12, dt=1e-12, node="electrode", model="fit", span_ui=32, rise=0.0):
    """Response to a one-UI pulse of 1 V open circuit from the 50 ohm source.

    The pulse starts at t = 0 and has width ui at half height, with linear
    edges of `rise` (0 to 100 %). For a differential source of +-V per side
    the differential response is 2 V times this one.
    """
    if ui <= 0 or dt <= 0 or span_ui <= 0 or rise < 0:
        raise ValueError("ui, dt and span_ui must be positive and rise not negative")
    return _pulse_from_transfer(lambda f: transfer(f, node, model), ui, dt, span_ui * ui, rise)


def line_pulse(ui=400e-12, dt=1e-12, model="line", span_ui=8):
    """Pulse of the line alone between matched ports, by inverse FFT of its S21."""
    return _pulse_from_transfer(lambda f: line_transfer(f, model), ui, dt, span_ui * ui, 0.0)


def loss_db(f=LOSS_FREQ, model="line"):
    return -20 * np.log10(np.abs(line_transfer(np.atleast_1d(f), model)))


# netlist

def _number(value):
    return f"{value:.8g}"


def _loss_network(fitted, name="channel_loss"):
    # Both ports are 50 ohm Norton sources carrying the outgoing wave, and
    # every pole is a state node of 1 pF. States are scaled by 1e10 so that
    # node voltages stay near the port voltages.
    cap, scale = 1e-12, 1e10
    lines = [f".subckt {name} pa pb"]
    ports = {"a": "b", "b": "a"}
    for port, other in ports.items():
        lines += ["", f"* port {port}",
                  f"vs{port} p{port} s{port} 0",
                  f"r{port} s{port} 0 {_number(Z0)}",
                  f"gd{port} 0 s{port} p{other} 0 {_number(fitted.constant / Z0)}",
                  f"fd{port} 0 s{port} vs{other} {_number(fitted.constant)}"]
        for k, (pole, residue) in enumerate(zip(fitted.poles, fitted.residues), 1):
            if pole.imag == 0:
                lines.append(f"gr{k}{port} 0 s{port} x{k}{other} 0 "
                             f"{_number(2 * residue.real / (Z0 * scale))}")
            else:
                lines.append(f"gr{k}{port} 0 s{port} x{k}{other} 0 "
                             f"{_number(4 * residue.real / (Z0 * scale))}")
                lines.append(f"gi{k}{port} 0 s{port} y{k}{other} 0 "
                             f"{_number(-4 * residue.imag / (Z0 * scale))}")

    for port in ports:
        lines += ["", f"* states driven by port {port}"]
        for k, pole in enumerate(fitted.poles, 1):
            resistor = _number(1 / (-pole.real * cap))
            lines += [f"c{k}{port} x{k}{port} 0 {_number(cap)}",
                      f"r{k}{port} x{k}{port} 0 {resistor}",
                      f"g{k}{port} 0 x{k}{port} p{port} 0 {_number(scale * cap / 2)}",
                      f"f{k}{port} 0 x{k}{port} vs{port} {_number(scale * cap * Z0 / 2)}"]
            if pole.imag != 0:
                coupling = pole.imag * cap
                lines += [f"gx{k}{port} 0 x{k}{port} y{k}{port} 0 {_number(-coupling)}",
                          f"cy{k}{port} y{k}{port} 0 {_number(cap)}",
                          f"ry{k}{port} y{k}{port} 0 {resistor}",
                          f"gy{k}{port} 0 y{k}{port} x{k}{port} 0 {_number(coupling)}"]
    lines += [f".ends {name}", ""]
    return lines


def netlist():
    fitted = fit()
    td = f"{DELAY * 1e12:g}p"
    lines = [
        f"* Generated by `{COMMAND}` from model/channel.py. Do not edit by hand.",
        f"* Electrode line of {Z0:g} ohm per side, {DELAY * 1e12:g} ps, {LOSS_DB:g} dB at {LOSS_FREQ / 1e9:g} GHz,"
        f" vector fit of order {fitted.order} with rms error {fitted.rms_error:.1e} up to {F_MAX / 1e9:g} GHz",
        "",
    ]
    lines += _loss_network(fitted)
    lines += [
        "* Channel of one segment, from its pads to the centre node",
        ".subckt channel padp padn ep en",
        "",
        "* bond wires",
        f"lbondp padp ep {_number(BOND_L)}",
        f"lbondn padn en {_number(BOND_L)}",
        "",
        "* electrode loss",
        "xlossp ep lossp channel_loss",
        "xlossn en lossn channel_loss",
        "",
        "* electrode delay",
        f"tdelayp lossp 0 farp 0 z0={Z0:g} td={td} rel=10",
        f"tdelayn lossn 0 farn 0 z0={Z0:g} td={td} rel=10",
        "",
        "* termination",
        f"rtermp farp centre {TERMINATION_R:g}",
        f"rtermn farn centre {TERMINATION_R:g}",
        f"ccentre centre 0 {_number(CENTRE_C)}",
        ".ends channel",
    ]
    return "\n".join(lines) + "\n"


def write_netlist(path):
    Path(path).write_text(netlist())


# Rounding of the fit moves the last digits between numpy and scipy releases.
MATCH_TOLERANCE = 1e-4


def _number(token):
    try:
        return float(token)
    except ValueError:
        return None


def netlist_differences(made, committed, tolerance=MATCH_TOLERANCE):
    """Lines where two netlists differ in a word or by more than tolerance in a value."""
    made_lines, committed_lines = made.splitlines(), committed.splitlines()
    if len(made_lines) != len(committed_lines):
        return [f"{len(made_lines)} lines against {len(committed_lines)}"]
    differences = []
    for number, (left, right) in enumerate(zip(made_lines, committed_lines), start=1):
        if left.startswith("*") and right.startswith("*"):
            same = left == right
        else:
            left_words, right_words = left.split(), right.split()
            same = len(left_words) == len(right_words)
            for a, b in zip(left_words, right_words):
                x, y = _number(a), _number(b)
                if x is None or y is None:
                    same = same and a == b
                else:
                    same = same and abs(x - y) <= tolerance * max(abs(x), abs(y))
        if not same:
            differences.append(f"line {number}: {left!r} against {right!r}")
    return differences


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fit the electrode line and write its netlist.")
    parser.add_argument("--write", metavar="PATH", help="netlist to write, e.g. benches/channel.sp")
    parser.add_argument("--compare", metavar="PATH",
                        help="committed netlist that the fit must give again, value by value")
    args = parser.parse_args(argv)
    fitted = fit()
    print(f"fit order {fitted.order}, rms error {fitted.rms_error:.2e}, "
          f"max error {fitted.max_error:.2e}, peak gain {fitted.max_gain:.6f}")
    print(f"loss at {LOSS_FREQ / 1e9:g} GHz: line {loss_db()[0]:.3f} dB, fit {loss_db(model='fit')[0]:.3f} dB")
    if args.write:
        write_netlist(args.write)
        print(f"wrote {args.write}")
    if args.compare:
        differences = netlist_differences(netlist(), Path(args.compare).read_text())
        for line in differences:
            print(line)
        if differences:
            raise SystemExit(f"{args.compare} differs from the fit in {len(differences)} places")
        print(f"{args.compare} matches the fit within {MATCH_TOLERANCE:g}")


if __name__ == "__main__":
    main()
