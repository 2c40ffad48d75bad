import subprocess
import sys
from pathlib import Path

import pytest

from ovarsmeas import MeasureError
from ovarsmeas.area import areas, read_subcircuit, value

ROOT = Path(__file__).resolve().parents[1]
SMALL = Path(__file__).parent / "cases" / "area_small.spice"


def measure(netlist, subcircuit="small"):
    return subprocess.run([sys.executable, "-m", "ovarsmeas.area", str(netlist), subcircuit, "--prefix", "small"],
                          cwd=ROOT, capture_output=True, text=True)


def figures(output):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in output.splitlines() if " = " in line}


# HAND-WORKED AREAS
# MOS 4 x 0.6 + 3 x 0.5 + 1 x 0.13 = 4.03 um2, with w the total over the fingers. Capacitors
# 20 x 5 (drain and source on one node) + 10 x 10 = 200 um2. rppd 0.5 x 40 = 20 um2.

def test_small_subcircuit_gives_the_hand_worked_areas():
    result = measure(SMALL)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found == pytest.approx({"small_mos_area_um2": 4.03, "small_cap_area_um2": 200.0,
                                   "small_rppd_area_um2": 20.0, "small_total_area_um2": 224.03}, abs=0.051)


def test_each_device_gets_its_kind():
    devices = read_subcircuit(SMALL, "small")
    assert [(device.name, device.kind) for device in devices] == [
        ("xn", "mos"), ("xp", "mos"), ("xlv", "mos"), ("xgate_c", "mos_cap"), ("xcc", "cap_cmim"), ("xr", "rppd")]
    assert areas(devices)["cap_area_um2"] == pytest.approx(200.0)


@pytest.mark.parametrize("text, expected", [("1320u", 1.32e-3), ("0.5u", 0.5e-6), ("2e-6", 2e-6), ("1meg", 1e6)])
def test_spice_numbers(text, expected):
    assert value(text, "here") == pytest.approx(expected)


# SPOILT NETLISTS

def spoil(tmp_path, old, new):
    text = SMALL.read_text()
    assert old in text
    path = tmp_path / "spoilt.spice"
    path.write_text(text.replace(old, new))
    return path


@pytest.mark.parametrize("old, new", [
    ("xr in vss vss rppd", "xr in vss vss rsil"),
    ("xcc in out cap_cmim", "xcc in out vss cap_cmim"),
    ("xcc in out cap_cmim w=10u l=10u", "xcc in out cap_cmim w=10u"),
    ("w=4u l=0.6u", "w=4q l=0.6u"),
    ("xcc in out", "rcc in out"),
    (".ends small", ""),
], ids=["unknown_device", "terminals", "no_length", "bad_number", "bare_element", "cut_short"])
def test_unparsed_device_gives_no_figure(tmp_path, old, new):
    result = measure(spoil(tmp_path, old, new))
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_missing_subcircuit_gives_no_figure():
    result = measure(SMALL, "absent")
    assert result.returncode != 0
    assert " = " not in result.stdout
    with pytest.raises(MeasureError):
        read_subcircuit(SMALL, "absent")
