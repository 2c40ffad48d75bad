import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ovarsmeas import LSB_V, MeasureError
from ovarsmeas.matrix import tap_voltages

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"


def write_taps(path, volts):
    lines = [" code            tap_v"]
    lines += [f" {code:.8e}  {volt:.8e}" for code, volt in enumerate(volts)]
    path.write_text("\n".join(lines) + "\n")
    return path


def measure(path):
    return subprocess.run(
        [sys.executable, "-m", "ovarsmeas.matrix", str(path)], cwd=ROOT, capture_output=True, text=True
    )


def figures(stdout):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in stdout.splitlines())}


def ladder(shunts, units_per_row=16):
    """Tap voltages of a Kelvin divider, 0.3 V to 1.3 V, with ideal sources and 1 kOhm units."""
    segment = 1.0 / (1.0 / np.asarray(shunts) + 1.0 / units_per_row)
    nodes = 0.3 + np.concatenate([[0.0], np.cumsum(segment)]) / segment.sum()
    fine = np.arange(units_per_row) / units_per_row
    return np.concatenate([nodes[row] + fine * (nodes[row + 1] - nodes[row]) for row in range(len(shunts))])


# KNOWN LADDERS

def test_even_ladder_is_linear(tmp_path):
    result = measure(write_taps(tmp_path / "matrix.dat", ladder([1.0] * 16)))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["dnl_peak_lsb"] < 0.01
    assert values["inl_peak_lsb"] < 0.01


def test_one_tap_displaced(tmp_path):
    volts = 0.3 + np.arange(256) * LSB_V
    volts[100] += 0.3 * LSB_V
    values = figures(measure(write_taps(tmp_path / "matrix.dat", volts)).stdout)
    # the endpoints stay put, so the LSB is exact and tap 100 moves one step up and the next down
    assert values["dnl_peak_lsb"] == pytest.approx(0.3, abs=1e-3)
    assert values["inl_peak_lsb"] == pytest.approx(0.3, abs=1e-3)


def test_doubled_shunt_shows_in_dnl(tmp_path):
    shunts = [1.0] * 16
    shunts[7] = 2.0
    values = figures(measure(write_taps(tmp_path / "matrix.dat", ladder(shunts))).stdout)
    assert values["dnl_peak_lsb"] > 0.5


# FILES THAT MUST GIVE NO FIGURE

def test_truncated_file_fails(tmp_path):
    text = write_taps(tmp_path / "full.dat", ladder([1.0] * 16)).read_text()
    cut = tmp_path / "matrix.dat"
    cut.write_text(text[: len(text) // 2])
    result = measure(cut)
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_missing_file_fails(tmp_path):
    result = measure(tmp_path / "absent.dat")
    assert result.returncode != 0
    assert result.stdout == ""


@pytest.mark.parametrize("name", ["garbled.dat", "empty.dat", "header_only.dat", "no_header.dat"])
def test_foreign_or_damaged_file_fails(name):
    with pytest.raises(MeasureError):
        tap_voltages(CASES / name)


def test_flat_matrix_fails(tmp_path):
    result = measure(write_taps(tmp_path / "matrix.dat", np.full(256, 0.3)))
    assert result.returncode != 0
    assert result.stdout == ""
