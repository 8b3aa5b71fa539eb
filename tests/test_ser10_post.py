import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import ser10_post  # noqa: E402

PERIOD = 800e-12
PHASES = ["ci", "cq", "cib", "cqb"]


def _square(time, delay, vdd=1.8, edge=40e-12):
    """50% clock with linear edges, first rising edge at delay."""
    phase = np.mod(time - delay, PERIOD)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - PERIOD / 2) / edge, 0, 1)
    return vdd * (rise - fall)


def _write(path, shifts=None, drop=None, vdd=1.8):
    shifts = shifts or {}
    time = np.arange(0, 8e-9, 2e-12)
    columns = {"v(vddc)": np.full_like(time, vdd)}
    for segment in (1, 2, 3):
        for quarter, phase in enumerate(PHASES):
            name = f"{phase}{segment}"
            delay = 100e-12 + quarter * PERIOD / 4 + shifts.get(name, 0.0)
            columns[f"v({name})"] = _square(time, delay, vdd)
    if drop:
        del columns[f"v({drop})"]
    with open(path, "w") as handle:
        handle.write("time " + " ".join(columns) + "\n")
        for index, t in enumerate(time):
            handle.write(f"{t:.6e} " + " ".join(f"{values[index]:.6e}" for values in columns.values()) + "\n")
    return path


def _errors(path):
    return ser10_post.quadrature_errors_ps(ser10_post.load_waves(path))


def test_exact_quadrature_reads_zero(tmp_path):
    errors = _errors(_write(tmp_path / "w.txt"))
    assert max(errors.values()) < 0.2


def test_late_quarter_reads_its_delay(tmp_path):
    errors = _errors(_write(tmp_path / "w.txt", {"cq2": 30e-12}))
    assert errors[2] == pytest.approx(30.0, abs=0.5)
    assert errors[1] < 0.2 and errors[3] < 0.2


def test_early_quarter_reads_a_magnitude(tmp_path):
    errors = _errors(_write(tmp_path / "w.txt", {"cqb1": -12e-12}))
    assert errors[1] == pytest.approx(12.0, abs=0.5)


def test_swapped_q_and_qb_read_half_a_period(tmp_path):
    errors = _errors(_write(tmp_path / "w.txt", {"cq3": PERIOD / 2, "cqb3": -PERIOD / 2}))
    assert errors[3] == pytest.approx(400.0, abs=1.0)


@pytest.mark.parametrize("worse, better", [("cq1", "cib3"), ("cib3", "cq1")])
def test_the_figure_is_the_worst_segment(tmp_path, worse, better):
    _write(tmp_path / "ser10_phases.txt", {worse: 20e-12, better: 5e-12})
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "ser10_post.py")],
                            capture_output=True, text=True, env={"SIGNOFF_DIR": str(tmp_path), "PATH": ""})
    assert result.returncode == 0, result.stderr
    assert "quadrature_error_ps = 20.0" in result.stdout


def test_missing_phase_fails(tmp_path):
    path = _write(tmp_path / "w.txt", drop="cqb2")
    with pytest.raises(KeyError):
        _errors(path)


def test_a_phase_with_no_edges_fails(tmp_path):
    path = _write(tmp_path / "w.txt")
    text = path.read_text().splitlines()
    header = text[0].split()
    column = header.index("v(cib1)")
    rows = []
    for line in text[1:]:
        fields = line.split()
        fields[column] = "0.0"
        rows.append(" ".join(fields))
    path.write_text("\n".join([text[0]] + rows) + "\n")
    with pytest.raises(ValueError):
        _errors(path)


def test_missing_or_garbled_file_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "ser10_post.py")],
                            capture_output=True, text=True, env={"SIGNOFF_DIR": str(tmp_path), "PATH": ""})
    assert result.returncode == 1 and "ser10_post" in result.stderr
    (tmp_path / "ser10_phases.txt").write_text("time v(vddc) v(ci1)\n0 1.8 zz\n")
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "ser10_post.py")],
                            capture_output=True, text=True, env={"SIGNOFF_DIR": str(tmp_path), "PATH": ""})
    assert result.returncode == 1
