import importlib.util
import os
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"

spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)


def case(name):
    return (CASES / name).read_text()


# LOG PARSING

def test_passing_log():
    assert logic.parse_log(case("logic_pass.log")) == (0, 256)


def test_failing_log_counts_every_failure():
    assert logic.parse_log(case("logic_fault.log")) == (64, 256)


@pytest.mark.parametrize("name", ["logic_truncated.log", "logic_garbled.log"])
def test_spoilt_logs_fail(name):
    with pytest.raises(logic.BenchError):
        logic.parse_log(case(name))


@pytest.mark.parametrize("text", [
    "",
    "logic_tb failures 0\nlogic_tb end\n",
    "logic_tb codes_checked 256\nlogic_tb end\n",
    "logic_tb failures 0\nlogic_tb failures 0\nlogic_tb codes_checked 256\nlogic_tb end\n",
    "logic_tb failures 0\nlogic_tb codes_checked 256\nlogic_tb end\nlogic_tb failures 1\n",
    "logic_tb failures -1\nlogic_tb codes_checked 256\nlogic_tb end\n",
    "FATAL: benches/logic_tb.sv:190: logic_tb: no end\nlogic_tb failures 0\nlogic_tb codes_checked 256\nlogic_tb end\n",
])
def test_incomplete_logs_fail(text):
    with pytest.raises(logic.BenchError):
        logic.parse_log(text)


def test_summary_must_agree_with_failure_lines():
    text = "logic_tb FAIL 10.001 ns: code 3 gave row 1 col 1\n" + case("logic_pass.log")
    with pytest.raises(logic.BenchError):
        logic.parse_log(text)


# MODEL PARAMETERS

def test_parameter_file(tmp_path):
    path = tmp_path / "model.params"
    logic.write_parameters(path)
    values = dict(line.split() for line in path.read_text().splitlines())
    assert len(values) == 263
    assert float(values["tap_0"]) == pytest.approx(0.3, abs=1e-9)
    assert float(values["tap_255"]) == pytest.approx(1.3 - 1 / 256, abs=1e-9)
    assert float(values["v_os"]) != 0 and float(values["e_gain"]) != 0


# COMMAND

def test_missing_gate_netlist_fails(tmp_path, monkeypatch, capsys):
    for path in (logic.TESTBENCH, logic.RTL, logic.MODEL):
        (tmp_path / path).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / path).write_text((ROOT / path).read_text())
    monkeypatch.chdir(tmp_path)
    assert logic.main(["--out", str(tmp_path / "run")]) != 0
    printed = capsys.readouterr()
    assert "=" not in printed.out
    assert "ovars_logic.v is missing" in printed.err


def test_compile_error_fails(tmp_path, monkeypatch, capsys):
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set, so this test would fail for another reason")
    for path in (logic.RTL, logic.MODEL):
        (tmp_path / path).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / path).write_text((ROOT / path).read_text())
    (tmp_path / logic.GATE_NETLIST).parent.mkdir(parents=True)
    (tmp_path / logic.GATE_NETLIST).write_text("")
    (tmp_path / logic.TESTBENCH).parent.mkdir(parents=True)
    (tmp_path / logic.TESTBENCH).write_text("module logic_tb;\n  initial begin\nendmodule\n")
    monkeypatch.chdir(tmp_path)
    assert logic.main(["--out", str(tmp_path / "run")]) != 0
    printed = capsys.readouterr()
    assert "=" not in printed.out
    assert "iverilog failed" in printed.err
