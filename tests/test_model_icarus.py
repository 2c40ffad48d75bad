import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ovarsmeas import LSB_V, MeasureError
from ovarsmeas.buffer import model_settling
from ovarsmeas.linearity import dnl_inl, peak
from ovarsmeas.model import ramp_values, write_parameters

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from model_blocks import MODEL_STEP_FALL_S, MODEL_STEP_RISE_S, full_scale_settling  # noqa: E402

MODEL = ROOT / "model/ovars_core_model.sv"
RTL = ROOT / "rtl/ovars_logic.sv"
VREFN = 0.3

pytestmark = pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus Verilog")

SCALARS = {"v_os": 1e-3, "e_gain": -2e-3, "t_d": 3e-9, "sr_up": 100e6, "sr_down": 60e6, "v_lin": 0.12, "tau": 6e-9}


def simulate(tmp_path, testbench, taps, scalars, output):
    params = tmp_path / "model.params"
    write_parameters(params, taps, scalars)
    program = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(program), str(ROOT / testbench), str(MODEL), str(RTL)],
                   check=True, capture_output=True)
    return subprocess.run(["vvp", "-n", str(program), f"+ovars_params={params}", f"+{output}={tmp_path / 'out.dat'}"],
                          cwd=tmp_path, capture_output=True, text=True)


def ideal_taps():
    return VREFN + np.arange(256) * LSB_V


def test_ramp_finds_displaced_tap(tmp_path):
    taps = ideal_taps()
    taps[100:] += 0.6 * LSB_V
    run = simulate(tmp_path, "model/ovars_ramp_tb.sv", taps, SCALARS, "ramp_out")
    assert run.returncode == 0, run.stdout + run.stderr
    dnl, inl = dnl_inl(ramp_values(tmp_path / "out.dat"))
    assert peak(dnl) == pytest.approx(1.6 / ((255 + 0.6) / 255) - 1.0, abs=1e-4)
    assert int(np.argmax(np.abs(dnl))) == 99


def test_ramp_removes_offset_and_gain(tmp_path):
    run = simulate(tmp_path, "model/ovars_ramp_tb.sv", ideal_taps(), SCALARS, "ramp_out")
    assert run.returncode == 0, run.stdout + run.stderr
    volts = ramp_values(tmp_path / "out.dat")
    assert volts[128] == pytest.approx(1e-3 + (1 - 2e-3) * (VREFN + 128 * LSB_V - 0.8) + 0.8, abs=1e-9)
    dnl, inl = dnl_inl(volts)
    assert np.max(np.abs(dnl)) < 1e-6
    assert np.max(np.abs(inl)) < 1e-6


@pytest.mark.parametrize("sr_up, sr_down", [(100e6, 60e6), (60e6, 100e6)])
def test_step_follows_its_parameters(tmp_path, sr_up, sr_down):
    scalars = dict(SCALARS, sr_up=sr_up, sr_down=sr_down)
    run = simulate(tmp_path, "model/ovars_step_tb.sv", ideal_taps(), scalars, "step_out")
    assert run.returncode == 0, run.stdout + run.stderr
    rise, fall = full_scale_settling(tmp_path / "out.dat", MODEL_STEP_RISE_S, MODEL_STEP_FALL_S)
    size = (1 - 2e-3) * 255 * LSB_V
    expected = [model_settling(3e-9, rate, 0.12, 6e-9, size) for rate in (sr_up, sr_down)]
    assert rise == pytest.approx(expected[0], abs=0.1e-9)
    assert fall == pytest.approx(expected[1], abs=0.1e-9)


def test_garbled_parameters_stop_the_model(tmp_path):
    params = tmp_path / "model.params"
    write_parameters(params, ideal_taps(), SCALARS)
    params.write_text(params.read_text().replace("tap_77 ", "tap_77 0.6x "))
    program = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(program), str(ROOT / "model/ovars_ramp_tb.sv"), str(MODEL),
                    str(RTL)], check=True, capture_output=True)
    run = subprocess.run(["vvp", "-n", str(program), f"+ovars_params={params}", f"+ramp_out={tmp_path / 'out.dat'}"],
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "FATAL" in run.stdout + run.stderr
    with pytest.raises(MeasureError):
        ramp_values(tmp_path / "out.dat")
