import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ovarsmeas import BAND_V, LSB_V, MeasureError
from ovarsmeas.linearity import dnl_inl, endpoint_fit_error, peak
from ovarsmeas.settle import settling_time
from ovarsmeas.wave import read_wrdata

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
VREFN = 0.3
FULL_SCALE = 255 * LSB_V


def exponential_step(time, edge, start, stop, tau):
    after = np.clip(time - edge, 0.0, None)
    return start + (stop - start) * (1.0 - np.exp(-after / tau))


def settle_expected(delta, tau):
    return tau * np.log(abs(delta) / BAND_V)


# SETTLING

def test_known_time_constant():
    time = np.arange(0, 400e-9, 0.1e-9)
    out = exponential_step(time, 50e-9, VREFN, VREFN + FULL_SCALE, 5e-9)
    measured = settling_time(time, out, 50e-9, 300e-9, VREFN + FULL_SCALE)
    assert measured == pytest.approx(settle_expected(FULL_SCALE, 5e-9), rel=0.01)


def test_falling_step_known_time_constant():
    time = np.arange(0, 400e-9, 0.1e-9)
    out = exponential_step(time, 50e-9, VREFN + FULL_SCALE, VREFN, 8e-9)
    measured = settling_time(time, out, 50e-9, 300e-9, VREFN)
    assert measured == pytest.approx(settle_expected(FULL_SCALE, 8e-9), rel=0.01)


def test_last_excursion_counts():
    time = np.arange(0, 400e-9, 0.1e-9)
    out = exponential_step(time, 50e-9, VREFN, VREFN + FULL_SCALE, 5e-9)
    out = out + np.where((time > 150e-9) & (time < 152e-9), 3e-3, 0.0)
    measured = settling_time(time, out, 50e-9, 300e-9, VREFN + FULL_SCALE)
    assert measured == pytest.approx(102e-9, abs=0.2e-9)


@pytest.mark.parametrize("first, second", [(4e-3, 2.5e-3), (2.5e-3, 4e-3)])
def test_unequal_excursions_both_orders(first, second):
    time = np.arange(0, 400e-9, 0.1e-9)
    out = exponential_step(time, 50e-9, VREFN, VREFN + FULL_SCALE, 5e-9)
    out = out + np.where((time > 120e-9) & (time < 121e-9), first, 0.0)
    out = out + np.where((time > 180e-9) & (time < 181e-9), second, 0.0)
    measured = settling_time(time, out, 50e-9, 300e-9, VREFN + FULL_SCALE)
    assert measured == pytest.approx(131e-9, abs=0.2e-9)


def test_flat_output_gives_no_figure():
    time = np.arange(0, 400e-9, 0.1e-9)
    out = np.full_like(time, VREFN)
    with pytest.raises(MeasureError, match="moved"):
        settling_time(time, out, 50e-9, 300e-9, VREFN + FULL_SCALE)


def test_half_height_step_gives_no_figure():
    time = np.arange(0, 400e-9, 0.1e-9)
    out = exponential_step(time, 50e-9, VREFN, VREFN + 128 * LSB_V, 5e-9)
    with pytest.raises(MeasureError):
        settling_time(time, out, 50e-9, 300e-9, VREFN + FULL_SCALE)


def test_wrong_final_value_gives_no_figure():
    time = np.arange(0, 400e-9, 0.1e-9)
    out = exponential_step(time, 50e-9, VREFN, VREFN + FULL_SCALE + 12 * LSB_V, 5e-9)
    with pytest.raises(MeasureError, match="ideal tap"):
        settling_time(time, out, 50e-9, 300e-9, VREFN + FULL_SCALE)


def test_short_waveform_gives_no_figure():
    time = np.arange(0, 200e-9, 0.1e-9)
    out = exponential_step(time, 50e-9, VREFN, VREFN + FULL_SCALE, 5e-9)
    with pytest.raises(MeasureError, match="hold"):
        settling_time(time, out, 50e-9, 300e-9, VREFN + FULL_SCALE)


# LINEARITY

def injected_ramp(step_code, error_lsb):
    codes = np.arange(256)
    return VREFN + (codes + np.where(codes >= step_code, error_lsb, 0.0)) * LSB_V


def test_ramp_with_injected_step():
    dnl, inl = dnl_inl(injected_ramp(100, 0.6))
    endpoint_lsb = (255 + 0.6) / 255
    assert dnl[99] == pytest.approx(1.6 / endpoint_lsb - 1.0, abs=1e-6)
    assert np.max(np.abs(np.delete(dnl, 99))) < 0.01
    assert peak(inl) == pytest.approx((100.6 - 100 * endpoint_lsb) / endpoint_lsb, abs=1e-6)
    assert peak(inl) > 0


def test_ramp_with_negative_step():
    dnl, _ = dnl_inl(injected_ramp(40, -0.3))
    assert peak(dnl) == pytest.approx(0.7 / ((255 - 0.3) / 255) - 1.0, abs=1e-6)
    assert peak(dnl) < 0


@pytest.mark.parametrize("errors", [(0.3, -0.7), (-0.7, 0.3)])
def test_peak_unequal_both_orders(errors):
    codes = [0, 60, 128, 200, 255]
    volts = VREFN + np.array(codes, dtype=float) * LSB_V
    volts[1] += errors[0] * LSB_V
    volts[3] += errors[1] * LSB_V
    assert peak(endpoint_fit_error(codes, volts)) == pytest.approx(-0.7, abs=1e-6)


def test_endpoint_fit_removes_gain_and_offset():
    codes = np.array([0, 17, 64, 255])
    volts = 0.31 + codes * LSB_V * 1.02
    assert np.max(np.abs(endpoint_fit_error(codes, volts))) < 1e-9


def test_falling_transfer_refused():
    with pytest.raises(MeasureError):
        endpoint_fit_error([0, 1, 2], [1.0, 0.9, 0.8])


# READING NGSPICE OUTPUT

@pytest.mark.parametrize("name", ["empty.dat", "header_only.dat", "truncated.dat", "garbled.dat", "no_header.dat"])
def test_bad_files_refused(name):
    with pytest.raises(MeasureError):
        read_wrdata(CASES / name)


def test_missing_file_refused(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        read_wrdata(tmp_path / "absent.dat")


def write_step(path, rise_tau, fall_tau):
    time = np.arange(0, 960e-9, 0.1e-9)
    clock = np.where(((time - 50e-9) % 100e-9) < 50e-9, 1.2, 0.0) * (time >= 50e-9)
    out = exponential_step(time, 350e-9, VREFN, VREFN + FULL_SCALE, rise_tau)
    out = out - (out - VREFN) * (1 - np.exp(-np.clip(time - 650e-9, 0, None) / fall_tau)) * (time >= 650e-9)
    with open(path, "w") as handle:
        handle.write(" time v(clk) v(out)\n")
        for row in zip(time, clock, out):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def run_module(module, *args):
    return subprocess.run([sys.executable, "-m", module, *args], cwd=ROOT, capture_output=True, text=True)


def test_step_command_keeps_edges_apart(tmp_path):
    path = tmp_path / "step.dat"
    write_step(path, 5e-9, 10e-9)
    result = run_module("ovarsmeas.step", str(path), "--rise", "350n", "--fall", "650n", "--hold", "300n")
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["settle_rise_ns"]) == pytest.approx(settle_expected(FULL_SCALE, 5e-9) * 1e9, rel=0.02)
    assert float(figures["settle_fall_ns"]) == pytest.approx(settle_expected(FULL_SCALE, 10e-9) * 1e9, rel=0.02)


@pytest.mark.parametrize("name", ["empty.dat", "truncated.dat", "garbled.dat"])
def test_step_command_fails_on_bad_output(name):
    result = run_module("ovarsmeas.step", str(CASES / name), "--rise", "350n", "--fall", "650n", "--hold", "300n")
    assert result.returncode != 0
    assert "measurement failed" in result.stderr
    assert "settle_rise_ns" not in result.stdout


def test_walk_command_reports_worst_code(tmp_path):
    codes = [0, 17, 34, 128, 255]
    period = 100e-9
    time = np.arange(0, 560e-9, 0.1e-9)
    out = np.full_like(time, VREFN)
    errors = {34: 0.4, 128: -0.8}
    for slot, code in enumerate(codes):
        inside = time >= 50e-9 + slot * period
        out[inside] = VREFN + (code + errors.get(code, 0.0)) * LSB_V
    path = tmp_path / "walk.dat"
    with open(path, "w") as handle:
        handle.write(" time v(out)\n")
        for row in zip(time, out):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    result = run_module("ovarsmeas.walk", str(path), "--first-edge", "50n", "--period", "100n",
                        "--codes", ",".join(map(str, codes)))
    assert result.returncode == 0, result.stderr
    assert "error_max_lsb = 0.8000" in result.stdout


def write_walk(path, codes, stop):
    time = np.linspace(0, stop, int(round(stop / 0.5e-9)) + 1)
    out = np.full_like(time, VREFN)
    for slot, code in enumerate(codes):
        out[time >= 50e-9 + slot * 100e-9] = VREFN + code * LSB_V
    with open(path, "w") as handle:
        handle.write(" time v(out)\n")
        for row in zip(time, out):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


@pytest.mark.parametrize("stop, passes", [(850e-9, True), (849e-9, False)])
def test_walk_command_needs_the_run_to_reach_the_last_edge(tmp_path, stop, passes):
    codes = [0, 63, 64, 127, 128, 191, 192, 255]
    path = tmp_path / "walk.dat"
    write_walk(path, codes, stop)
    result = run_module("ovarsmeas.walk", str(path), "--first-edge", "50n", "--period", "100n",
                        "--codes", ",".join(map(str, codes)))
    assert (result.returncode == 0) == passes, result.stderr
    assert ("error_max_lsb = 0.0000" in result.stdout) == passes


def test_ramp_command_finds_injected_step(tmp_path):
    volts = injected_ramp(100, 0.6)
    time = np.arange(0, 50e-9 + 256 * 20e-9 + 1e-9, 0.5e-9)
    slot = np.clip(((time - 50e-9) // 20e-9).astype(int), 0, 255)
    out = volts[slot]
    path = tmp_path / "ramp.dat"
    with open(path, "w") as handle:
        handle.write(" time v(out)\n")
        for row in zip(time, out):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    result = run_module("ovarsmeas.ramp", str(path), "--first-edge", "50n", "--period", "20n")
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["dnl_peak_lsb"]) == pytest.approx(1.6 / ((255 + 0.6) / 255) - 1.0, abs=1e-3)
