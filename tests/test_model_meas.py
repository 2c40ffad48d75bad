from pathlib import Path

import numpy as np
import pytest

from ovarsmeas import BAND_V, LSB_V, MeasureError
from ovarsmeas.buffer import dc_offset_gain, fit_dynamics, model_settling, step_shape
from ovarsmeas.delay import enable_delay
from ovarsmeas.model import SCALARS, ramp_values, read_parameters, settle_error_pct, write_parameters

CASES = Path(__file__).parent / "cases"
VREFN = 0.3
FULL_SCALE = 255 * LSB_V
EDGE = 20e-9
HOLD = 150e-9


def model_step(time, start, stop, lag, slew_rate, v_lin, tau):
    """The model's own response: slewing from lag until v_lin from the target, then exp(-t / tau)."""
    size = abs(stop - start)
    sign = 1.0 if stop > start else -1.0
    handover = lag + (size - v_lin) / slew_rate
    after = time - EDGE
    error = np.where(after < lag, size, size - slew_rate * (after - lag))
    error = np.where(after >= handover, v_lin * np.exp(-(after - handover) / tau), error)
    return stop - sign * error


def shapes(rise_rate=100e6, fall_rate=70e6, tau=5e-9, v_lin=0.2, lag=1e-9):
    time = np.arange(0, EDGE + HOLD + 5e-9, 0.05e-9)
    up = model_step(time, VREFN, VREFN + FULL_SCALE, lag, rise_rate, v_lin, tau)
    down = model_step(time, VREFN + FULL_SCALE, VREFN, lag, fall_rate, v_lin, tau)
    return time, up, down


# BUFFER STEP

def test_known_dynamics_fitted_back():
    time, up, down = shapes()
    rise = step_shape(time, up, EDGE, HOLD, True)
    fall = step_shape(time, down, EDGE, HOLD, False)
    dynamics = fit_dynamics(rise, fall)
    assert dynamics.tau == pytest.approx(5e-9, rel=0.02)
    assert dynamics.sr_up == pytest.approx(100e6, rel=0.02)
    assert dynamics.sr_down == pytest.approx(70e6, rel=0.02)
    assert dynamics.v_lin == pytest.approx(0.2, rel=0.02)
    assert dynamics.lag == pytest.approx(1e-9, abs=0.05e-9)


def test_long_time_constant_fitted_back():
    time, up, down = shapes(tau=9e-9, v_lin=0.3)
    dynamics = fit_dynamics(step_shape(time, up, EDGE, HOLD, True), step_shape(time, down, EDGE, HOLD, False))
    assert dynamics.tau == pytest.approx(9e-9, rel=0.02)


def test_model_settling_matches_the_step():
    time, up, _ = shapes()
    rise = step_shape(time, up, EDGE, HOLD, True)
    expected = model_settling(1e-9, 100e6, 0.2, 5e-9, FULL_SCALE)
    assert rise.settling == pytest.approx(expected, abs=0.05e-9)
    assert expected == pytest.approx(1e-9 + (FULL_SCALE - 0.2) / 100e6 + 5e-9 * np.log(0.2 / BAND_V))


def test_swapped_direction_refused():
    time, up, down = shapes()
    with pytest.raises(MeasureError, match="rises where a fall"):
        step_shape(time, up, EDGE, HOLD, False)
    with pytest.raises(MeasureError, match="falls where a rise"):
        step_shape(time, down, EDGE, HOLD, True)


def test_swapped_steps_refused():
    time, up, down = shapes()
    rise = step_shape(time, up, EDGE, HOLD, True)
    fall = step_shape(time, down, EDGE, HOLD, False)
    with pytest.raises(MeasureError, match="in that order"):
        fit_dynamics(fall, rise)


def test_flat_output_refused():
    time = np.arange(0, EDGE + HOLD + 5e-9, 0.05e-9)
    with pytest.raises(MeasureError):
        step_shape(time, np.full_like(time, VREFN), EDGE, HOLD, True)


def test_cut_waveform_refused():
    time, up, _ = shapes()
    short = time < EDGE + 60e-9
    with pytest.raises(MeasureError, match="hold"):
        step_shape(time[short], up[short], EDGE, HOLD, True)


def test_unsettled_tail_refused():
    time, up, _ = shapes(tau=60e-9)
    with pytest.raises(MeasureError):
        step_shape(time, up, EDGE, HOLD, True)


# BUFFER DC SWEEP

def test_known_offset_and_gain():
    vin = np.linspace(0.3, 1.3, 201)
    vout = 2e-3 + (1 - 1.5e-3) * (vin - 0.8) + 0.8
    offset, gain_error = dc_offset_gain(vin, vout)
    assert offset == pytest.approx(2e-3, abs=1e-9)
    assert gain_error == pytest.approx(-1.5e-3, abs=1e-9)


def test_negative_offset_keeps_its_sign():
    vin = np.linspace(0.3, 1.3, 201)
    offset, _ = dc_offset_gain(vin, vin - 3e-3)
    assert offset == pytest.approx(-3e-3, abs=1e-9)


def test_buffer_that_does_not_follow_refused():
    vin = np.linspace(0.3, 1.3, 201)
    with pytest.raises(MeasureError, match="follow"):
        dc_offset_gain(vin, np.full_like(vin, 0.3))


def test_short_sweep_refused():
    vin = np.linspace(0.3, 1.0, 141)
    with pytest.raises(MeasureError, match="covers"):
        dc_offset_gain(vin, vin)


# ENABLE DELAY

def enable_waves(delay, rising=True):
    time = np.arange(200e-9, 265e-9, 0.01e-9)
    clock = np.clip((time - 249.75e-9) / 0.5e-9, 0, 1) * 1.2
    ramp = np.clip((time - 250e-9 - delay) / 1e-9 + 0.5, 0, 1)
    enable = 3.3 * (ramp if rising else 1 - ramp)
    return time, clock, enable


@pytest.mark.parametrize("delay", [1.2e-9, 2.5e-9])
def test_known_enable_delay(delay):
    time, clock, enable = enable_waves(delay)
    assert enable_delay(time, clock, enable, 250e-9, 1.2, 3.3) == pytest.approx(delay, abs=1e-12)


def test_falling_enable_refused():
    time, clock, enable = enable_waves(2.5e-9, rising=False)
    with pytest.raises(MeasureError, match="not open"):
        enable_delay(time, clock, enable, 250e-9, 1.2, 3.3)


def test_enable_that_stays_open_refused():
    time, clock, _ = enable_waves(2.5e-9)
    with pytest.raises(MeasureError, match="not closed"):
        enable_delay(time, clock, np.zeros_like(time), 250e-9, 1.2, 3.3)


def test_missing_clock_edge_refused():
    time, clock, enable = enable_waves(2.5e-9)
    with pytest.raises(MeasureError, match="clock edges"):
        enable_delay(time, clock, enable, 230e-9, 1.2, 3.3)


# PARAMETER FILE

def parameters():
    taps = VREFN + np.arange(256) * LSB_V
    scalars = {"v_os": -4e-4, "e_gain": -1e-5, "t_d": 3.2e-9, "sr_up": 97e6, "sr_down": 82e6,
               "v_lin": 0.11, "tau": 6e-9}
    return taps, scalars


def test_parameters_round_trip(tmp_path):
    taps, scalars = parameters()
    path = tmp_path / "model.params"
    write_parameters(path, taps, scalars)
    read_taps, read_scalars = read_parameters(path)
    assert np.allclose(read_taps, taps, rtol=1e-9)
    assert read_scalars == pytest.approx(scalars, rel=1e-9)
    assert list(read_scalars) == list(SCALARS)


@pytest.mark.parametrize("name, value", [("tau", -6e-9), ("sr_down", 0.0), ("t_d", -1e-9), ("v_lin", float("nan"))])
def test_bad_parameter_not_written(tmp_path, name, value):
    taps, scalars = parameters()
    scalars[name] = value
    with pytest.raises(MeasureError):
        write_parameters(tmp_path / "model.params", taps, scalars)


@pytest.mark.parametrize("change", [
    lambda lines: lines[:-1],                                # tau missing
    lambda lines: lines[:100] + lines[101:],                 # tap 100 missing
    lambda lines: lines + ["tap_3 0.31"],                    # tap given twice
    lambda lines: lines[:5] + ["tap_05 0.32"] + lines[6:],   # tap name garbled
    lambda lines: lines[:-1] + ["tau 6e-9 s"],               # third field
    lambda lines: lines[:-1] + ["tau 6e-9x"],                # not a number
    lambda lines: lines[:-1] + ["tau"],                      # cut short
    lambda lines: lines + ["gain 1.0"],                      # unknown name
])
def test_garbled_parameter_file_refused(tmp_path, change):
    taps, scalars = parameters()
    path = tmp_path / "model.params"
    write_parameters(path, taps, scalars)
    path.write_text("\n".join(change(path.read_text().splitlines())) + "\n")
    with pytest.raises(MeasureError):
        read_parameters(path)


# ICARUS RAMP OUTPUT

def test_ramp_values_read(tmp_path):
    rows = [" code v(out) error"] + [f" {k} {VREFN + k * LSB_V:.9e} 0.0" for k in range(256)]
    path = tmp_path / "ramp.dat"
    path.write_text("\n".join(rows) + "\n")
    assert np.allclose(ramp_values(path), VREFN + np.arange(256) * LSB_V)


@pytest.mark.parametrize("name, reason", [
    ("model_ramp_truncated.dat", "codes"),
    ("model_ramp_garbled.dat", "not a number"),
    ("model_ramp_unsettled.dat", "code 64"),
    ("empty.dat", "empty"),
])
def test_bad_ramp_refused(name, reason):
    with pytest.raises(MeasureError, match=reason):
        ramp_values(CASES / name)


# AGREEMENT

@pytest.mark.parametrize("model", [(44e-9, 31.5e-9), (42e-9, 33e-9)])
def test_settle_error_takes_the_worse_edge_both_orders(model):
    assert settle_error_pct(model, (40e-9, 30e-9)) == pytest.approx(10.0)


def test_settle_error_refuses_a_zero_figure():
    with pytest.raises(MeasureError):
        settle_error_pct((36e-9, 0.0), (38e-9, 36e-9))
