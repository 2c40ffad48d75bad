import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ovarsmeas import LSB_V
from ovarsmeas.devices import device_nodes, read_listing, write_node_script

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"


def measure(listing, data, *options):
    return subprocess.run([sys.executable, "-m", "ovarsmeas.devices", "measure", str(listing), str(data), *options],
                          cwd=ROOT, capture_output=True, text=True)


def figures(output):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in output.splitlines() if " = " in line}


def save(path, table):
    names = list(table)
    lines = [" ".join(names)]
    for index in range(len(table["time"])):
        lines.append(" ".join(f"{table[name][index]:.12e}" for name in names))
    path.write_text("\n".join(lines) + "\n")
    return path


def listing(path, count):
    """count hv NMOS in a chain, device k with drain d(k), gate g(k) and source d(k+1)."""
    cards = ["\t* chain", ""]
    for index in range(count):
        cards.append(f"  {index + 1:4d} : n.x{index}.nsg13_hv_nmos d{index} g{index} d{index + 1} 0 "
                     f"x{index}:sg13g2_hv_nmos_psp w=    3.0e-06     l=    6.0e-07")
    cards.append(f"  {count + 1:4d} : .end")
    path.write_text("\n".join(cards) + "\n")
    return path


def chain_table(count, rows=9):
    """Every node at 1 V and the output stepping 0.3 V to 1.3 V and back."""
    table = {"time": np.arange(rows) * 1e-9, "out": np.full(rows, 0.3)}
    table["out"][2:5] = 1.3
    for index in range(count + 1):
        table[f"d{index}"] = np.full(rows, 1.0)
        table[f"g{index}"] = np.full(rows, 1.0)
    return table


# KNOWN DEVICES
# Worst |VGS| is the PMOS (gate 0 V, source at vdda) at 0 ns, worst |VGD| the first NMOS with its
# gate at 0.2 V and drain at 3.45 V at 3 ns, and worst |VDS| the PMOS (drain 0.1 V) at 0 ns. Each is
# a negative difference, and the lv device with 5 V on its drain must be left out.

def test_three_devices_give_the_hand_worked_figures():
    result = measure(CASES / "devices_three.lis", CASES / "devices_three.dat")
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["device_count"] == 3
    assert abs(found["device_vgs_max_v"] - 3.6) < 1e-6
    assert abs(found["device_vgd_max_v"] - 3.25) < 1e-6
    assert abs(found["device_vds_max_v"] - 3.5) < 1e-6
    assert "|VGS|: n.x1.xb.nsg13_hv_pmos at 0.000 ns" in result.stdout
    assert "|VGD|: n.x1.xa.nsg13_hv_nmos at 3.000 ns" in result.stdout
    assert "|VDS|: n.x1.xb.nsg13_hv_pmos at 0.000 ns" in result.stdout


def test_listing_gives_terminals_in_order():
    devices = read_listing(CASES / "devices_three.lis")
    assert [(device.name, device.drain, device.gate, device.source) for device in devices] == [
        ("n.x1.xa.nsg13_hv_nmos", "a", "g1", "0"),
        ("n.x1.xb.nsg13_hv_pmos", "b", "g1", "vdda"),
        ("n.x1.xc.nsg13_hv_nmos", "c", "a", "b"),
    ]
    assert device_nodes(devices) == ["a", "g1", "b", "vdda", "c"]


def test_node_script_lists_every_node_but_ground(tmp_path):
    devices = read_listing(listing(tmp_path / "chain.lis", 20))
    script = tmp_path / "nodes.cir"
    assert write_node_script(devices, script) == 41
    lines = script.read_text().splitlines()
    assert lines[0] == "*ng_script"
    named = [word for line in lines[3:-1] for word in line.split("(")[1].split(")")[0].split()[1:]]
    assert named == device_nodes(devices)
    assert "0" not in named


# WORST OF MANY, BOTH ORDERS

@pytest.mark.parametrize("device, row", [(0, 1), (0, 7), (11, 1), (11, 7)],
                         ids=["first_early", "first_late", "last_early", "last_late"])
def test_worst_is_found_wherever_it_lies(tmp_path, device, row):
    table = chain_table(12)
    table[f"g{device}"][row] = 3.4  # vgs and vgd of 2.4 V

    # vds of 2.1 V late or early in the device at the other end, on a node no other device shares
    table["d12" if device == 0 else "d0"][8 - row] = -1.1
    result = measure(listing(tmp_path / "chain.lis", 12), save(tmp_path / "chain.dat", table))
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert abs(found["device_vgs_max_v"] - 2.4) < 1e-6
    assert abs(found["device_vds_max_v"] - 2.1) < 1e-6
    assert f"|VGS|: n.x{device}.nsg13_hv_nmos at {row:.3f} ns" in result.stdout
    assert f"|VDS|: n.x{11 - device}.nsg13_hv_nmos at {8 - row:.3f} ns" in result.stdout


# STEP CHECK

@pytest.mark.parametrize("lsb, passes", [(249, False), (251, True)])
def test_step_must_reach_250_lsb_each_way(tmp_path, lsb, passes):
    table = chain_table(2)
    table["out"][2:5] = 0.3 + lsb * LSB_V
    result = measure(listing(tmp_path / "chain.lis", 2), save(tmp_path / "chain.dat", table))
    assert (result.returncode == 0) == passes
    assert ("device_vgs_max_v" in result.stdout) == passes


def hold_out(table):
    table["out"][:] = 0.3


def step_up_only(table):
    table["out"][2:] = 1.3


def step_down_first(table):
    table["out"][:] = 1.3
    table["out"][2:5] = 0.3


@pytest.mark.parametrize("spoil", [hold_out, step_up_only, step_down_first])
def test_output_that_never_steps_gives_no_figure(tmp_path, spoil):
    table = chain_table(2)
    spoil(table)
    result = measure(listing(tmp_path / "chain.lis", 2), save(tmp_path / "chain.dat", table))
    assert result.returncode != 0
    assert "device_" not in result.stdout


def test_fine_window_must_keep_10_ps_steps(tmp_path):
    table = chain_table(2, rows=9)
    table["time"] = np.array([0, 1, 2, 3, 4, 5, 5.01, 5.02, 5.04]) * 1e-9
    path = save(tmp_path / "chain.dat", table)
    netlist = listing(tmp_path / "chain.lis", 2)
    fine = measure(netlist, path, "--fine", "5n:5.03n")
    assert fine.returncode == 0, fine.stderr
    assert "10.000 to 10.000 ps" in fine.stdout
    coarse = measure(netlist, path, "--fine", "5n:5.05n")
    assert coarse.returncode != 0
    assert "device_vgs_max_v" not in coarse.stdout


# SPOILT INPUTS

@pytest.mark.parametrize("netlist, data", [
    ("devices_truncated.lis", "devices_three.dat"),
    ("devices_garbled.lis", "devices_three.dat"),
    ("devices_no_hv.lis", "devices_three.dat"),
    ("devices_three.lis", "devices_truncated.dat"),
    ("devices_three.lis", "devices_garbled.dat"),
    ("devices_three.lis", "missing.dat"),
], ids=["listing_truncated", "listing_garbled", "no_hv_device", "data_truncated", "data_garbled", "data_missing"])
def test_spoilt_input_gives_no_figure(netlist, data):
    result = measure(CASES / netlist, CASES / data)
    assert result.returncode != 0
    assert "device_" not in result.stdout


def test_node_without_waveform_gives_no_figure(tmp_path):
    table = chain_table(3)
    del table["g2"]
    result = measure(listing(tmp_path / "chain.lis", 3), save(tmp_path / "chain.dat", table))
    assert result.returncode != 0
    assert "g2" in result.stderr
    assert "device_" not in result.stdout


# STEADY STATE OF A FEW DEVICES

def hold(folder, *options):
    return subprocess.run([sys.executable, "-m", "ovarsmeas.devices", "hold", "chain", "--folder", str(folder),
                           *options], cwd=ROOT, capture_output=True, text=True)


def hold_chain(tmp_path, table):
    """Devices x0 and x1 of the chain are chosen; x2 is left out."""
    listing(tmp_path / "chain.lis", 3)
    save(tmp_path / "chain.dat", table)
    return hold(tmp_path, "--only", "x1.", "--during", "2n:6n", "--figure", "held_max_v")


def test_hold_reads_only_the_chosen_devices_inside_the_state(tmp_path):
    table = chain_table(3)
    table["d1"][3] = 3.0      # x1 |VGD| 2.0 V inside the state
    table["g1"][7] = 4.5      # x1 |VGS| 3.5 V after the state ends
    table["g2"][4] = 5.0      # x2 is not chosen
    result = hold_chain(tmp_path, table)
    assert result.returncode == 0, result.stderr
    assert abs(figures(result.stdout)["held_max_v"] - 2.0) < 1e-9


@pytest.mark.parametrize("early", [True, False], ids=["worst_early", "worst_late"])
def test_hold_finds_the_worst_in_either_order(tmp_path, early):
    table = chain_table(3)
    first, second = (2, 6) if early else (6, 2)
    table["g1"][first] = 3.2   # |VGS| 2.2 V
    table["g1"][second] = 2.5  # |VGS| 1.5 V
    result = hold_chain(tmp_path, table)
    assert result.returncode == 0, result.stderr
    assert abs(figures(result.stdout)["held_max_v"] - 2.2) < 1e-9


def test_hold_refuses_a_run_that_ends_before_the_state(tmp_path):
    table = {name: values[:5] for name, values in chain_table(3).items()}
    result = hold_chain(tmp_path, table)
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_hold_refuses_a_prefix_that_names_no_device(tmp_path):
    listing(tmp_path / "chain.lis", 3)
    save(tmp_path / "chain.dat", chain_table(3))
    result = hold(tmp_path, "--only", "xreg.", "--during", "2n:6n", "--figure", "held_max_v")
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_hold_refuses_a_missing_node(tmp_path):
    table = chain_table(3)
    del table["g1"]
    result = hold_chain(tmp_path, table)
    assert result.returncode != 0
    assert " = " not in result.stdout


@pytest.mark.parametrize("largest, passes", [("1n", True), ("0.9n", False)])
def test_hold_refuses_a_written_step_above_the_largest(tmp_path, largest, passes):
    listing(tmp_path / "chain.lis", 3)
    save(tmp_path / "chain.dat", chain_table(3))
    result = hold(tmp_path, "--only", "x", "--during", "0:8n", "--largest-step", largest, "--figure", "held_max_v")
    assert (result.returncode == 0) == passes
    assert ("held_max_v" in result.stdout) == passes
