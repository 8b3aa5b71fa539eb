#!/usr/bin/env python3
"""Interpolator figures from the waveforms that benches/pi.sp and benches/pi_cm.sp write."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import piphase  # noqa: E402
from sim import farend, pisweep  # noqa: E402


def codes_line(name, values, digits):
    return f"{name}: " + " ".join(f"{value:.{digits}f}" for value in values)


def main(argv=()):
    parser = argparse.ArgumentParser(description="Interpolator figures from pi_sweep.txt in SIGNOFF_DIR.")
    parser.add_argument("--current-mode", action="store_true",
                        help="the current-mode cell: no mixing nodes, and the summing nodes and the enable instead")
    parser.add_argument("--holds", action="store_true",
                        help="the last ckpi edges of each code's first run")
    options = parser.parse_args(argv)
    wave = Path(os.environ.get("SIGNOFF_DIR", ".")) / "pi_sweep.txt"
    # Runs of two periods a code keep no settled edge, so they print their last
    # edges alone.
    sweep_figures = not options.holds
    summing_figures = options.current_mode and not options.holds

    # The quadrature and the missed edges are printed ahead of the rest, so that
    # a run whose codes lost their edges still reads them.
    try:
        quadrature = pisweep.quadrature_errors_ps(farend.load_waves(wave), segments=(1,))
        print(f"quadrature_error_ps = {quadrature[1]:.2f}")
        print(f"missed_edges = {pisweep.missed_edges_from_wave(wave)}")
        if sweep_figures:
            sweep = pisweep.measure_sweep(wave, mix=not options.current_mode)
            power = pisweep.supply_power_mw(wave, supply="vddpi")
            load_power = pisweep.supply_power_mw(wave)
            pair_cross = pisweep.pair_cross_pct(wave)
        if summing_figures:
            amplitudes, slopes = pisweep.measure_summing(wave)
            enable_first, enable_measured, enable_last = pisweep.enable_duty_from_wave(wave)
        if options.holds:
            last_phases, last_falls = pisweep.hold_edges_from_wave(wave)
    except (ValueError, KeyError) as error:
        print(f"pi_post: {error}", file=sys.stderr)
        return 1
    if sweep_figures:
        phases, duties = sweep["phases"], sweep["duties"]
        missing = [code for code, duty in enumerate(duties) if duty is None]
        if missing:
            print(f"pi_post: no settled ckpi falling edge for codes {missing}", file=sys.stderr)
            return 1

        print(codes_line("phases_ps", phases, 1))
        print(codes_line("duty_by_code_pct", duties, 1))

        # INL against a line of exactly 25 ps per code with its offset fitted,
        # circular, so that the 32 codes cover the 800 ps period
        print(f"inl_deg = {piphase.inl_deg(phases):.3f}")

        # Two segments whose CKI edges straddle a code train spans of 3 and 8 or of
        # 4 and 7 codes, so the launch budget holds all four.
        print(f"span3_ps = {np.max(np.abs(piphase.span_errors_ps(phases, 3))):.2f}")
        print(f"span4_ps = {np.max(np.abs(piphase.span_errors_ps(phases, 4))):.2f}")
        print(f"span7_ps = {np.max(np.abs(piphase.span_errors_ps(phases, 7))):.2f}")
        print(f"span8_ps = {np.max(np.abs(piphase.span_errors_ps(phases, 8))):.2f}")
        print(f"dnl_ps = {np.max(np.abs(piphase.span_errors_ps(phases, 1))):.2f}")
        print(f"duty_pct = {np.max(np.abs(np.asarray(duties) - 50.0)):.2f}")

        # the spread over the codes is what moves the even bits between segments
        print(f"duty_range_pct = {piphase.duty_range_pct(duties):.2f}")

        # crossing of ckpi with ckpib against half the supply
        print(f"pair_cross_pct = {pair_cross:.2f}")

        # worst swing of the two mixing nodes over the upward sweep
        if not options.current_mode:
            print(f"mix_high_frac = {sweep['mix_high_frac']:.3f}")
            print(f"mix_low_frac = {sweep['mix_low_frac']:.3f}")

        # interpolator and bias, then the clock input and the CKPI loads
        print(f"power_mw = {power:.2f}")
        print(f"load_power_mw = {load_power:.2f}")

    if summing_figures:
        # summing nodes, each code at its smallest settled cycle
        print(codes_line("amplitude_by_code_mv", amplitudes, 1))
        print(f"amplitude_mv = {min(amplitudes):.1f}")
        print(codes_line("slope_by_code_mv_ps", slopes, 3))
        print(f"crossing_slope_mv_ps = {min(slopes):.3f}")

        # code 0 from the enable to the first code change
        # The shift is judged from the first measured pulse, because the summing
        # nodes settle from the simulator's operating point, not from the enable.
        print(f"enable_duty_first_pct = {enable_first:.3f}")
        print(f"enable_duty_measured_pct = {enable_measured:.3f}")
        print(f"enable_duty_last_pct = {enable_last:.3f}")
        print(f"enable_duty_shift_pct = {enable_last - enable_measured:.3f}")

    if options.holds:
        print(codes_line("last_phases_ps", last_phases, 2))
        print(codes_line("last_falls_ps", last_falls, 2))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
