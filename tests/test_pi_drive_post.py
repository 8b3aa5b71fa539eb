import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import pi_drive_post  # noqa: E402

VDD = 1.8
PERIOD = 800.0
STEP = 1.0


def pulse_train(time, edges, high_ps, rising=True):
    """Square wave with 10 ps ramps that rises at each edge and falls high_ps later,
    or the complement."""
    wave = np.zeros_like(time)
    for edge in edges:
        wave += np.clip((time - edge + 5.0) / 10.0, 0, 1) - np.clip((time - edge - high_ps + 5.0) / 10.0, 0, 1)
    return VDD * (wave if rising else 1.0 - wave)


def write_case(path, phase_of_code, drop=None):
    """Every traced node of both drives crosses at the phase of the code under way
    (ps after the CKI source edge), ckpi one period later than the mix node."""
    stop = pi_drive_post.FIRST_CHANGE * 1e12 + 9 * pi_drive_post.HOLD * PERIOD
    time = np.arange(0.0, stop, STEP)
    start = pi_drive_post.START * 1e12
    periods = np.arange(start, stop, PERIOD)
    changes = [pi_drive_post.FIRST_CHANGE * 1e12 + c * pi_drive_post.HOLD * PERIOD for c in range(9)]

    def edges(offset):
        found = []
        for source in periods:
            code = int(np.searchsorted(changes, source, side="right"))
            found.append(source + phase_of_code(min(code, 8)) + offset)
        return found

    columns = {"time": time * 1e-12, "v(ci)": pulse_train(time, periods, PERIOD / 2)}
    for drive, (instance, suffix) in pi_drive_post.DRIVES.items():
        shift = 0.0 if drive == "ckin" else -150.0
        inputs = ("ci1", "cq1") if drive == "ckin" else ("dci", "dcq")
        columns[f"v({inputs[0]})"] = pulse_train(time, [p + 180 + shift for p in periods], PERIOD / 2)
        columns[f"v({inputs[1]})"] = pulse_train(time, [p + 380 + shift for p in periods], PERIOD / 2)
        for node, offset, rising in (("x_select", 300, False), ("y_select", 500, False), ("x", 480, True),
                                     ("y", 700, True), ("mix", 100, False)):
            name = f"v({instance}.xcorea.{node})"
            columns[name] = pulse_train(time, edges(offset + shift), PERIOD / 2, rising)
        columns[f"v(ckpi{suffix})"] = pulse_train(time, edges(300 + shift), PERIOD / 2)
    if drop:
        del columns[drop]
    with open(path, "w") as handle:
        handle.write(" ".join(columns) + "\n")
        for row in zip(*columns.values()):
            handle.write(" ".join(f"{value:.6e}" for value in row) + "\n")


def test_steps_follow_the_codes(tmp_path, monkeypatch, capsys):
    steps = [30.0, 28.0, 26.0, 25.0, 24.0, 22.0, 20.0, 25.0]
    write_case(tmp_path / "pi_drive.txt", lambda code: float(np.sum(steps[:code])))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert pi_drive_post.main() == 0
    out = capsys.readouterr().out
    read = [float(value) for value in out.split("steps_ckin_ps:")[1].splitlines()[0].split()]
    assert read == pytest.approx(steps, abs=0.2)
    assert f"span8_ckin_ps = {sum(steps):.1f}" in out
    assert f"span8_direct_ps = {sum(steps):.1f}" in out


def test_a_missing_node_fails(tmp_path, monkeypatch, capsys):
    write_case(tmp_path / "pi_drive.txt", lambda code: 25.0 * code, drop="v(xpi2.xcorea.mix)")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert pi_drive_post.main() == 1
    assert "xpi2.xcorea.mix" in capsys.readouterr().err


def test_no_record_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert pi_drive_post.main() == 1
    assert capsys.readouterr().err.startswith("pi_drive_post:")
