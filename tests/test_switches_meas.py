import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ovarsmeas.switches import needed_columns

ROOT = Path(__file__).resolve().parents[1]


def write_table(columns, rows=5):
    """A DAC with vdda at 3.6 V stepping from code 0 to 255 and back, every tap on the ladder."""
    table = {}
    for name in columns:
        if name == "time":
            table[name] = np.linspace(0, 40e-12, rows)
        elif name in ("vdda", "xdut.xcore.vcore"):
            table[name] = np.full(rows, 3.6)
        elif "sel_b" in name:
            table[name] = np.full(rows, 3.6)
        elif "sel" in name:
            table[name] = np.zeros(rows)
        elif name == "vrefn":
            table[name] = np.full(rows, 0.3)
        elif ".t" in name:
            code = int(name.rsplit(".t", 1)[1])
            table[name] = np.full(rows, 0.3 + code / 256)
        else:
            table[name] = np.full(rows, 0.8)

    # one full-scale step up and down: row 0 closed first, then row 15
    table["xdut.xcore.vtap"] = np.where(np.arange(rows) == 2, 1.3, 0.3)
    table["out"] = np.where((np.arange(rows) >= 1) & (np.arange(rows) <= 2), 1.3, 0.3)
    table["xdut.xcore.rsel0"][0] = 3.6
    table["xdut.xcore.rsel15"][2] = 3.6
    return table


# the NMOS and PMOS of the switch at row 0, column 0
LISTING = """\t* switches
   101 : n.xdut.xcore.xrows.xs0.xn.nsg13_hv_nmos vrefn xdut.xcore.rsel0 xdut.xcore.bus0 0 xs0.xn:sg13g2_hv_nmos_psp w= 3e-06
   102 : n.xdut.xcore.xrows.xs0.xp.nsg13_hv_pmos vrefn xdut.xcore.rsel_b0 xdut.xcore.bus0 vdda xs0.xp:sg13g2_hv_pmos_psp w= 1e-06
   200 : .end
"""


def save(path, table):
    names = list(table)
    lines = [" ".join(names)]
    for index in range(len(table["time"])):
        lines.append(" ".join(f"{table[name][index]:.6e}" for name in names))
    path.write_text("\n".join(lines) + "\n")
    path.with_name("switches.lis").write_text(LISTING)


def measure(path):
    return subprocess.run([sys.executable, "-m", "ovarsmeas.switches", str(path), "--fine", "0:40p"], cwd=ROOT,
                          capture_output=True, text=True)


def figures(output):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in output.splitlines() if " = " in line}


def test_clean_step_reads_vdda_minus_lowest_tap(tmp_path):
    path = tmp_path / "switches.dat"
    save(path, write_table(needed_columns()))
    result = measure(path)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert abs(found["switch_vgs_max_v"] - 3.3) < 1e-6
    assert abs(found["enable_above_vdda_mv"]) < 1e-6
    assert found["device_count"] == 2
    assert abs(found["device_vgs_max_v"] - 2.8) < 1e-6
    assert abs(found["device_vgd_max_v"] - 3.3) < 1e-6
    assert abs(found["device_vds_max_v"] - 0.5) < 1e-6


def test_dip_on_a_bus_and_overshoot_on_an_enable_are_found(tmp_path):
    path = tmp_path / "switches.dat"
    table = write_table(needed_columns())
    table["xdut.xcore.bus7"][2] = 0.1
    table["xdut.xcore.csel_b3"][3] = 3.64
    save(path, table)
    found = figures(measure(path).stdout)
    assert abs(found["switch_vgs_max_v"] - 3.5) < 1e-6
    assert abs(found["enable_above_vdda_mv"] - 40.0) < 1e-3


def test_overshoot_is_read_against_the_core_rail(tmp_path):
    path = tmp_path / "switches.dat"
    table = write_table(needed_columns())
    table["xdut.xcore.vcore"][:] = 3.0
    for name in table:
        if "sel_b" in name:
            table[name][:] = 3.0
    table["xdut.xcore.rsel0"][0] = 3.0
    table["xdut.xcore.rsel15"][2] = 3.0
    table["xdut.xcore.csel_b3"][3] = 3.04
    save(path, table)
    result = measure(path)
    assert result.returncode == 0, result.stderr
    assert abs(figures(result.stdout)["enable_above_vdda_mv"] - 40.0) < 1e-3


def test_truncated_file_fails(tmp_path):
    path = tmp_path / "switches.dat"
    save(path, write_table(needed_columns()))
    text = path.read_text().splitlines()
    path.write_text("\n".join(text[:-1] + [text[-1][: len(text[-1]) // 2]]) + "\n")
    assert measure(path).returncode != 0


def drop_enable(table):
    del table["xdut.xcore.rsel_b9"]


def hold_vtap(table):
    table["xdut.xcore.vtap"] = np.full(len(table["time"]), 0.3)


def keep_row_open(table):
    table["xdut.xcore.rsel15"][:] = 0.0


def hold_out(table):
    table["out"][:] = 0.3


@pytest.mark.parametrize("spoil", [drop_enable, hold_vtap, keep_row_open, hold_out],
                         ids=["missing_enable", "array_never_stepped", "row_never_closed", "out_never_stepped"])
def test_spoilt_run_gives_no_figure(tmp_path, spoil):
    path = tmp_path / "switches.dat"
    table = write_table(needed_columns())
    spoil(table)
    save(path, table)
    result = measure(path)
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_run_without_listing_gives_no_figure(tmp_path):
    path = tmp_path / "switches.dat"
    save(path, write_table(needed_columns()))
    (tmp_path / "switches.lis").unlink()
    result = measure(path)
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_coarse_step_after_an_edge_gives_no_figure(tmp_path):
    path = tmp_path / "switches.dat"
    table = write_table(needed_columns())
    table["time"][-1] = 60e-12
    save(path, table)
    result = subprocess.run([sys.executable, "-m", "ovarsmeas.switches", str(path), "--fine", "0:70p"], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert " = " not in result.stdout
