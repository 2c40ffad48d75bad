import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

TESTBENCH = Path("benches/logic_tb.sv")
RTL = Path("rtl/ovars_logic.sv")
GATE_NETLIST = Path("build/logic/ovars_logic.v")
MODEL = Path("model/ovars_core_model.sv")
CELL_MODELS = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog")

VREFN = 0.3
LSB = 1.0 / 256

# MODEL PARAMETERS
# The logic bench has no corner, so the model gets ideal taps and hand-picked buffer figures, none
# of them from a simulation. The offset and gain error are nonzero so that the bench must add the
# model's static error. The dynamics are rounded from the typical full-scale settling in the
# README (38.2 ns rising, 36.7 ns falling) and a tau of about 1 / (2 pi 36 MHz).
BUFFER = {
    "v_os": 1.5e-3,
    "e_gain": -1.0e-3,
    "t_d": 3.0e-9,
    "sr_up": 50.0e6,
    "sr_down": 55.0e6,
    "v_lin": 0.1,
    "tau": 4.4e-9,
}

FIGURE = re.compile(r"logic_tb (failures|codes_checked) (\d+)")


class BenchError(Exception):
    pass


def write_parameters(path):
    lines = [f"tap_{code} {VREFN + code * LSB:.9e}" for code in range(256)]
    lines += [f"{name} {value:.9e}" for name, value in BUFFER.items()]
    path.write_text("\n".join(lines) + "\n")


def parse_log(text):
    """Return (failures, codes_checked) from the testbench's output, or raise BenchError."""
    figures = {}
    failed_lines = 0
    ended = False

    for line in text.splitlines():
        line = line.strip()
        if line.startswith(("FATAL", "ERROR")):
            raise BenchError(f"the simulation stopped: {line}")
        if not line.startswith("logic_tb"):
            continue
        if ended:
            raise BenchError(f"output after the end line: {line}")
        if line.startswith("logic_tb FAIL "):
            failed_lines += 1
        elif line == "logic_tb end":
            ended = True
        else:
            match = FIGURE.fullmatch(line)
            if not match:
                raise BenchError(f"unreadable line: {line}")
            if match.group(1) in figures:
                raise BenchError(f"{match.group(1)} printed twice")
            figures[match.group(1)] = int(match.group(2))

    if not ended:
        raise BenchError("the log has no end line, so the run stopped early")
    for name in ("failures", "codes_checked"):
        if name not in figures:
            raise BenchError(f"the log gives no {name}")
    if figures["failures"] != failed_lines:
        raise BenchError(f"failures = {figures['failures']} but {failed_lines} FAIL lines")
    return figures["failures"], figures["codes_checked"]


def simulate(name, design, folder, parameters):
    program = folder / f"{name}.vvp"
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-gspecify", "-o", str(program), str(TESTBENCH), str(MODEL), *map(str, design)],
        capture_output=True, text=True)
    (folder / f"{name}_compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed on the {name} run (exit {compiled.returncode}), see {name}_compile.log")

    run = subprocess.run(["vvp", "-n", str(program), f"+ovars_params={parameters}"],
                         capture_output=True, text=True)
    (folder / f"{name}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"vvp failed on the {name} run (exit {run.returncode}), see {name}.log")
    try:
        return parse_log(run.stdout)
    except BenchError as error:
        raise BenchError(f"{name} run: {error}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description="Icarus reset test and 256-code test of ovars_logic, RTL and gates")
    parser.add_argument("--out", help="working folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)

    try:
        folder = args.out or os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise BenchError("no --out given and SIGNOFF_DIR is not set")
        folder = Path(folder).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        for path in (TESTBENCH, RTL, MODEL, GATE_NETLIST):
            if not path.is_file():
                raise BenchError(f"{path} is missing (make logic writes the gate netlist)")
        kit = os.environ.get("PDK_ROOT")
        if not kit:
            raise BenchError("PDK_ROOT is not set, so the cell models cannot be found")
        cells = Path(kit) / CELL_MODELS
        for path in (cells / "sg13g2_stdcell.v", cells / "sg13g2_udp.v"):
            if not path.is_file():
                raise BenchError(f"{path} is missing")

        parameters = folder / "logic_model.params"
        write_parameters(parameters)
        results = {
            "rtl": simulate("rtl", [RTL], folder, parameters),
            "gate": simulate("gate", [GATE_NETLIST, cells / "sg13g2_stdcell.v", cells / "sg13g2_udp.v"],
                             folder, parameters),
        }
    except BenchError as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1

    for name, (failures, codes) in results.items():
        print(f"{name}: {failures} failures, {codes} codes checked")
    print(f"failures = {sum(failures for failures, _ in results.values())}")
    print(f"codes_checked = {min(codes for _, codes in results.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
