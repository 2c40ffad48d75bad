import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from ovarsmeas import LSB_V, MeasureError  # noqa: E402
from ovarsmeas.buffer import dc_offset_gain, fit_dynamics, step_shape  # noqa: E402
from ovarsmeas.delay import enable_delay  # noqa: E402
from ovarsmeas.matrix import tap_voltages  # noqa: E402
from ovarsmeas.settle import settling_time  # noqa: E402
from ovarsmeas.step import code_edge  # noqa: E402
from ovarsmeas.wave import read_wrdata  # noqa: E402

MATRIX_DECK = ROOT / "benches/matrix.sp"
BUFFER_DC_DECK = ROOT / "benches/model_buffer_dc.sp"
BUFFER_STEP_DECK = ROOT / "benches/buffer_step.sp"
DELAY_DECK = ROOT / "benches/model_delay.sp"
MODEL = ROOT / "model/ovars_core_model.sv"
RTL = ROOT / "rtl/ovars_logic.sv"

VREFN = 0.3
VREFP = 1.3

# BUFFER STEP TIMING
# as written in benches/buffer_step.sp: the sources step at 20 ns and the run ends at 175 ns
BUFFER_EDGE_S = 20.05e-9
BUFFER_HOLD_S = 150e-9

# DELAY BENCH TIMING
# the edge of benches/model_delay.sp that takes code 255
DELAY_EDGE_S = 250e-9

# FULL-SCALE STEP TIMING
# the edges that take 255 and 0 in benches/step.sp and in model/ovars_step_tb.sv, and the hold
STEP_RISE_S = 50e-9
STEP_FALL_S = 250e-9
MODEL_STEP_RISE_S = 250e-9
MODEL_STEP_FALL_S = 450e-9
STEP_HOLD_S = 200e-9

ERROR_LINE = re.compile(r"\berror\b|\bfatal\b|timestep too small|simulation interrupted", re.IGNORECASE)


class BenchError(Exception):
    pass


class Corner:
    """What signoff hands a command bench: its folder, the corner's header and the cells' netlist."""

    def __init__(self):
        names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VDDL")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise BenchError(f"{', '.join(missing)} not set; run this through signoff")
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.header = Path(os.environ["SIGNOFF_HEADER"])
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.vddl = float(os.environ["SIGNOFF_VDDL"])
        self.name = os.environ.get("SIGNOFF_CORNER", "")
        self.seed = os.environ.get("SIGNOFF_SEED", "")
        self.kit = os.environ.get("PDK_ROOT")
        if not self.kit:
            raise BenchError("PDK_ROOT is not set, so the standard cells cannot be found")
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BenchError(f"{path} is missing")


class Timer:
    def __init__(self):
        self.parts = []

    def part(self, name, started):
        seconds = time.monotonic() - started
        self.parts.append((name, seconds))
        print(f"{name} took {seconds:.1f} s", flush=True)


def deck_text(deck, corner):
    """A plain deck as signoff would run it: the corner's header and the cells after the title line."""
    if not deck.is_file():
        raise BenchError(f"{deck} is missing")
    lines = deck.read_text().splitlines()
    body = "\n".join(lines[1:]).replace("$ROOT", str(ROOT)).replace("$PDK_ROOT", corner.kit)
    return f"{lines[0]}\n.include {corner.header}\n.include {corner.netlist}\n{body}\n"


def run_deck(deck, corner, data_name):
    """Run one deck in the corner's folder and return the path of the data file it must write."""
    name = deck.stem
    deck_path = corner.folder / f"{name}.sp"
    log_path = corner.folder / f"{name}.log"
    data_path = corner.folder / data_name
    deck_path.write_text(deck_text(deck, corner))
    data_path.unlink(missing_ok=True)

    run = subprocess.run(["ngspice", "-b", deck_path.name], cwd=corner.folder, capture_output=True, text=True)
    log_path.write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"ngspice stopped with exit {run.returncode} on {deck.name}, see {log_path}")
    bad = [line.strip() for line in (run.stdout + run.stderr).splitlines() if ERROR_LINE.search(line)]
    if bad:
        raise BenchError(f"ngspice reported '{bad[0]}' on {deck.name}, see {log_path}")
    if not data_path.is_file():
        raise BenchError(f"{deck.name} wrote no {data_name}, see {log_path}")
    return data_path


# BLOCK SIMULATIONS

def matrix_taps(corner, timer):
    started = time.monotonic()
    taps = tap_voltages(run_deck(MATRIX_DECK, corner, "matrix.dat"))
    if np.any(np.diff(taps) <= 0):
        raise BenchError("the tap voltages do not rise with the code")
    timer.part("matrix .op", started)
    return taps


def buffer_static(corner, timer):
    started = time.monotonic()
    table = read_wrdata(run_deck(BUFFER_DC_DECK, corner, "buffer_dc.dat"), ["v-sweep", "vout"])
    offset, gain_error = dc_offset_gain(table["v-sweep"], table["vout"])
    timer.part("buffer DC sweep", started)
    return offset, gain_error


def buffer_dynamics(corner, timer):
    started = time.monotonic()
    names = ["time", "v(rise_out)", "v(fall_out)"]
    table = read_wrdata(run_deck(BUFFER_STEP_DECK, corner, "buffer_step.dat"), names)
    rise = step_shape(table["time"], table["v(rise_out)"], BUFFER_EDGE_S, BUFFER_HOLD_S, True)
    fall = step_shape(table["time"], table["v(fall_out)"], BUFFER_EDGE_S, BUFFER_HOLD_S, False)
    dynamics = fit_dynamics(rise, fall)
    timer.part("buffer step", started)
    print(f"buffer step: rise {rise.slew_rate / 1e6:.1f} V/us from {rise.lag * 1e9:.2f} ns, "
          f"slewing ends at {dynamics.v_lin_rise * 1e3:.1f} mV, settles in {rise.settling * 1e9:.2f} ns")
    print(f"buffer step: fall {fall.slew_rate / 1e6:.1f} V/us from {fall.lag * 1e9:.2f} ns, "
          f"slewing ends at {dynamics.v_lin_fall * 1e3:.1f} mV, settles in {fall.settling * 1e9:.2f} ns")
    return dynamics, rise, fall


def enable_delay_time(corner, timer):
    started = time.monotonic()
    table = read_wrdata(run_deck(DELAY_DECK, corner, "model_delay.dat"), ["time", "v(clk)", "v(sel)", "v(vcore)"])
    # The enable swings to the core rail, so its half-swing level is taken from vcore at the edge.
    rail = float(np.interp(DELAY_EDGE_S, table["time"], table["v(vcore)"]))
    delay = enable_delay(table["time"], table["v(clk)"], table["v(sel)"], DELAY_EDGE_S, corner.vddl, rail)
    timer.part("logic and level shifter", started)
    print(f"clk edge to the closing enable at half vcore ({rail:.3f} V): {delay * 1e9:.3f} ns")
    return delay


# ICARUS

def run_icarus(corner, testbench, parameters, plusarg, timer):
    started = time.monotonic()
    name = Path(testbench).stem
    program = corner.folder / f"{name}.vvp"
    for path in (testbench, MODEL, RTL):
        if not Path(path).is_file():
            raise BenchError(f"{path} is missing")
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-o", str(program), str(testbench), str(MODEL), str(RTL)],
        capture_output=True, text=True)
    (corner.folder / f"{name}_compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed on {testbench} (exit {compiled.returncode}), see {name}_compile.log")

    run = subprocess.run(["vvp", "-n", str(program), f"+ovars_params={parameters}", plusarg],
                         cwd=corner.folder, capture_output=True, text=True)
    (corner.folder / f"{name}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"vvp failed on {testbench} (exit {run.returncode}), see {name}.log")
    if "FATAL" in run.stdout + run.stderr or "written to" not in run.stdout:
        raise BenchError(f"{testbench} did not finish, see {name}.log")
    timer.part(f"Icarus {name}", started)


def full_scale_settling(path, rise_edge=STEP_RISE_S, fall_edge=STEP_FALL_S):
    """Rising and falling settling times of a full-scale step up and down, by default that of benches/step.sp."""
    table = read_wrdata(path, ["time", "v(clk)", "v(out)"])
    time_axis, clock, out = table["time"], table["v(clk)"], table["v(out)"]
    lsb = (VREFP - VREFN) * LSB_V
    rise = settling_time(time_axis, out, code_edge(time_axis, clock, rise_edge), STEP_HOLD_S,
                         VREFN + 255 * lsb, lsb=lsb)
    fall = settling_time(time_axis, out, code_edge(time_axis, clock, fall_edge), STEP_HOLD_S,
                         VREFN, lsb=lsb)
    return rise, fall


def print_parameters(taps, scalars):
    print(f"model taps: {taps[0]:.6f} V to {taps[-1]:.6f} V")
    units = {"v_os": "V", "e_gain": "", "t_d": "s", "sr_up": "V/s", "sr_down": "V/s", "v_lin": "V", "tau": "s"}
    for name, unit in units.items():
        print(f"model {name}: {scalars[name]:.5g} {unit}".rstrip())


def guarded(main):
    """Run a bench's main, turning every refusal into a message and a non-zero exit."""
    try:
        main()
    except (BenchError, MeasureError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        sys.exit(1)
