#!/usr/bin/env python3
# Writes doc/datasheet.md and its plots from the output of one signoff run of both configurations.
import argparse
import csv
import json
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from ovarsmeas.linearity import dnl_inl  # noqa: E402
from ovarsmeas.model import ramp_values  # noqa: E402
CONFIG = ROOT / "signoff" / "ovars.toml"
MATRIX_CONFIG = ROOT / "signoff" / "ovars_matrix.toml"
CORNERS = ["typical", "slow_cold", "fast_hot"]
PLOT_SIZE = (6.0, 3.2)

COMMAND_SOURCES = {
    "model": "model",
    "agreement": "model against schematic with extracted matrix",
    "logic": "RTL and gate netlist in Icarus",
    "flow": "OpenROAD flow, slow and fast",
}


# CONFIGURATION
def load_config(path):
    """The configuration with its included files, as lists of benches, rows and layout keys."""
    data = tomllib.loads(path.read_text())
    benches, rows, cells = [], [], []
    if "include" in data:
        included = load_config(ROOT / data["include"])
        benches, rows, cells = included["bench"], included["spec"], included["cell"]
    return {
        "bench": benches + data.get("bench", []),
        "spec": rows + data.get("spec", []),
        "cell": cells + data.get("cell", []),
    }


def deck_text(path, seen=None):
    """A deck with every file that it includes from the project."""
    seen = seen if seen is not None else set()
    if path in seen or not path.is_file():
        return ""
    seen.add(path)
    text = path.read_text()
    for include in re.findall(r"^\.include\s+\$ROOT/(\S+)", text, re.MULTILINE | re.IGNORECASE):
        text += deck_text(ROOT / include, seen)
    return text


def bench_sources(config):
    """Source of each bench's figures. A deck that instantiates a drawn cell simulates its extraction."""
    drawn = [cell["name"] for cell in config["cell"] if cell.get("layout")]
    sources = {}
    for bench in config["bench"]:
        name = bench["name"]
        if "command" in bench:
            sources[name] = COMMAND_SOURCES.get(name, "command")
            continue
        text = deck_text(ROOT / bench["deck"])
        extracted = [cell for cell in drawn if re.search(rf"^X\S*\s.*\b{cell}\s*$", text, re.MULTILINE | re.IGNORECASE)]
        sources[name] = "schematic with extracted " + ", ".join(c.removeprefix("ovars_") for c in extracted) if extracted else "schematic"
    return sources


# FIGURES
def read_values(run):
    path = run / "spec" / "values.csv"
    if not path.is_file():
        raise SystemExit(f"no {path}: run signoff on the configuration first")
    values = {}
    with path.open() as handle:
        for entry in csv.DictReader(handle):
            try:
                value = float(entry["value"])
            except ValueError:
                raise SystemExit(f"{path}: unreadable value {entry['value']!r} for row {entry['row']}")
            values.setdefault(entry["row"], []).append((entry["where"], value, entry["unit"]))
    return values


def number(value):
    return "" if value is None else f"{value:.4g}"


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts)


def figure_table(config, values, sources, pending):
    lines = [
        "| Row | Limit | Min | Typical | Max | Unit | Source | Status |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for row in config["spec"]:
        name = row["name"]
        bench = row["figure"].split(".")[0]
        about = row.get("about", name.removesuffix("_stretch").replace("_", " ")).removeprefix("Project row: ").replace("|", "\\|")
        kind = "stretch" if row.get("stretch") or name.endswith("_stretch") else ("project" if row.get("about", "").startswith("Project row") else "")
        label = f"{about} ({kind})" if kind else about
        found = values.get(name, [])
        if not found:
            reason = pending.get(name, "not measured")
            lines.append(f"| {label} | {limit_text(row)} | | | | {row.get('unit', '')} | {sources.get(bench, '')} | {reason} |")
            continue
        numbers = [value for _, value, _ in found]
        typical = [value for where, value, _ in found if where.startswith("typical")]
        low, high = min(numbers), max(numbers)
        met = ("min" not in row or low >= row["min"]) and ("max" not in row or high <= row["max"])
        status = "met" if met else ("missed, listed as pending" if name in pending else "missed")
        typical_text = number(typical[0]) if len(typical) == 1 else (f"{number(min(typical))} to {number(max(typical))}" if typical else "")
        lines.append(
            f"| {label} | {limit_text(row)} | {number(low)} | {typical_text} | {number(high)} | {found[0][2]} | {sources.get(bench, '')} | {status} |"
        )
    return "\n".join(lines)


def read_pending():
    pending = {}
    for line in (ROOT / "signoff" / "pending").read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        key, _, reason = line.partition(" ")
        pending[key.split(":")[-1]] = reason.strip().split(":")[0]
    return pending


# PLOTS
def read_table(path):
    if not path.is_file():
        raise SystemExit(f"no {path}")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    data = np.loadtxt(lines[1:], ndmin=2)
    if data.shape[1] != len(names):
        raise SystemExit(f"{path}: {data.shape[1]} columns under {len(names)} names")
    return {name: data[:, index] for index, name in enumerate(names)}


def plot_corners(run, bench, x, y, labels, out):
    """One curve of a bench's written data at each corner. x and y are (column, scale)."""
    fig, axis = plt.subplots(figsize=PLOT_SIZE)
    for corner in CORNERS:
        table = read_table(run / "spec" / bench / corner / f"{bench}.dat")
        axis.plot(table[x[0]] * x[1], table[y[0]] * y[1], label=corner)
    axis.set_xlabel(labels[0])
    axis.set_ylabel(labels[1])
    axis.set_title(labels[2])
    axis.grid(True, alpha=0.3)
    axis.legend()
    fig.tight_layout()
    fig.savefig(out, dpi=80)
    plt.close(fig)


def plot_step(run, out):
    labels = ("time (ns); code edges at 50 ns and 250 ns", "out (V)", "Full-scale step, 2 pF")
    plot_corners(run, "step", ("time", 1e9), ("v(out)", 1.0), labels, out)


def plot_startup(run, out):
    labels = ("time (us); vdda ramps from 0 over the first 1 us", "bias unit current (uA)", "Bias start-up")
    plot_corners(run, "startup", ("time", 1e6), ("i(vammeter)", 1e6), labels, out)


def plot_loop(run, out):
    table = read_table(run / "spec" / "loop" / "typical" / "loop.dat")
    fig, gain = plt.subplots(figsize=PLOT_SIZE)
    gain.semilogx(table["frequency"], table["loop_db"], color="tab:blue")
    gain.set_xlabel("frequency (Hz)")
    gain.set_ylabel("loop gain (dB)", color="tab:blue")
    gain.grid(True, which="both", alpha=0.3)
    phase = gain.twinx()
    phase.semilogx(table["frequency"], np.unwrap(np.radians(table["loop_phase"])) * 180 / np.pi, color="tab:red")
    phase.set_ylabel("loop phase (deg)", color="tab:red")
    gain.set_title("Buffer loop gain, output at 0.8 V, 2 pF, typical")
    fig.tight_layout()
    fig.savefig(out, dpi=80)
    plt.close(fig)


def plot_linearity(run, out):
    files = sorted((run / "spec" / "model").glob("typical*/model_ramp.dat"))
    if not files:
        raise SystemExit(f"no model_ramp.dat of the typical corner under {run / 'spec' / 'model'}")
    fig, (dnl_axis, inl_axis) = plt.subplots(2, 1, figsize=(6.0, 4.2), sharex=True)
    dnls = []
    for path in files:
        dnl, inl = dnl_inl(ramp_values(path))
        dnls.append(dnl)
        inl_axis.plot(np.arange(256), inl, linewidth=0.6)
    dnl_axis.fill_between(np.arange(1, 256), np.min(dnls, axis=0), np.max(dnls, axis=0), step="mid", alpha=0.6)
    dnl_axis.set_ylabel("DNL span (LSB)")
    inl_axis.set_ylabel("INL (LSB)")
    inl_axis.set_xlabel("code")
    dnl_axis.set_title(f"Model with matrix mismatch, typical, {len(files)} samples")
    for axis in (dnl_axis, inl_axis):
        axis.grid(True, alpha=0.3)
    fig.tight_layout()
    fig.savefig(out, dpi=80)
    plt.close(fig)


# DOCUMENT
TEXT = """\
# Ovars datasheet

*Written by scripts/datasheet.py from {run_name}. Edit the script, not this file.*

Ovars is an 8-bit voltage DAC hard IP on IHP SG13G2. A code taken on the rising edge of clk selects one of 256 taps of an X-Y addressed Kelvin divider between Vref- and Vref+, and a two-stage Miller buffer drives the tap voltage into 2 pF. With the bench references of 0.3 V and 1.3 V the LSB is 3.90625 mV, and a full-scale step settles to half an LSB in less than 80 ns, so the DAC updates at 10 MS/s.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| clk | input | 1.2 V | update clock, 10 MHz, code taken on the rising edge |
| rst_n | input | 1.2 V | reset, active low, asserted at once and released on the second clk edge; forces code 0 |
| d0 .. d7 | input | 1.2 V | code, d7 is the MSB |
| vrefp, vrefn | input | 1.3 V, 0.3 V | divider ends |
| out | output | vrefn to vrefp | buffered output, 2 pF load |
| vdda | supply | 3.0 to 3.6 V | feeds the on-chip regulator, whose rail vcore (2.9 to 3.05 V) runs the buffer, bias, level shifters and switch enables |
| vddl | supply | 1.08 to 1.32 V | logic and level shifter inputs |
| vss | ground | 0 V | one ground for both domains |

## Operation

The output for code k is out = vrefn + k (vrefp - vrefn) / 256. After rst_n is released, the first code is taken on the third rising clk edge, because the reset is released through two flip-flops.

Every analog block runs from vcore, a rail of 2.9 to 3.05 V that an on-chip regulator makes from vdda with vrefp as its reference (vcore is about 2.3 times vrefp). No device behind the rail sees more than vcore, and at vdda of 3.0 V the regulator runs in dropout, about 50 mV below vdda. While vrefp is low, vcore holds a floor of about 0.6 V.

Power up in this order: vdda, rising from 0 V in 1 us or longer, with the references together with it or after it, and vddl at any time after vdda. Every switch enable stays open while vddl is at 0 V, and raising vddl with rst_n low selects code 0. The references must not be applied while vdda is at 0 V, because the switch PMOS then conduct and draw current from Vref+ through their wells. Power down in the reverse order: the references go down with or before vdda.

| Condition | Min | Typical | Max |
|---|---|---|---|
| vdda | 3.0 V | 3.3 V | 3.6 V |
| vdda rise time from 0 V | 1 us | | |
| vddl | 1.08 V | 1.2 V | 1.32 V |
| temperature | -20 C | 27 C | 85 C |
| load | | 2 pF | |
| clk | | 10 MHz | |

## Figures

Min and max are taken over the typical, slow_cold (ss, 3.0 V, 1.08 V, -20 C, wcs passives) and fast_hot (ff, 3.6 V, 1.32 V, 85 C, bcs passives) corners and over the sweeps and samples of each row. The source column says what was simulated. "schematic with extracted matrix" means every block from its schematic except the matrix, which comes from the extraction of its drawn layout. Figures with samples come from a fixed-seed mismatch run. Rows marked "project" are design budgets, not limits of the specification, and "stretch" rows gate nothing.

{figure_table}

The drawn matrix, from the same run of the matrix configuration:

{matrix_table}

## Curves

![Full-scale step](datasheet_step.png)

![DNL and INL from the model](datasheet_linearity.png)

![Loop gain and phase](datasheet_loop.png)

![Bias start-up](datasheet_startup.png)

![Drawn matrix](ovars_matrix.png)

The matrix picture is written by scripts/plot_matrix.py from the GDS.
"""


def matrix_table(run):
    path = run / "report.json"
    if not path.is_file():
        raise SystemExit(f"no {path}: run signoff on the matrix configuration first")
    report = json.loads(path.read_text())
    figures, checks = report["figures"], report["checks"]
    values = read_values(run)

    def check(name):
        found = checks.get(name)
        return "; ".join(item["text"] for item in found["items"]) if found and found["items"] else "not run"

    def row(name):
        found = values.get(name)
        return f"{number(found[0][1])} {found[0][2]}".strip() if found else "not measured"

    area = figures.get("ovars_matrix.area_um2")
    lines = [
        "| Figure | Value | Source |",
        "|---|---|---|",
        f"| area | {number(area) + ' um2' if area else 'not measured'} | layout |",
        f"| DRC, the kit's deck | {check('drc')} | layout |",
        f"| LVS | {check('lvs')} | layout |",
        f"| peak INL under a gradient across the strings, drawn order over plain order (project, at most 0.25) | {row('gradient_across')} | layout |",
        f"| peak INL under a gradient along the strings (project, at most 0.05 LSB) | {row('gradient_along')} | layout |",
    ]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="Datasheet tables and plots from one signoff run.")
    parser.add_argument("--run", type=Path, default=ROOT / "build" / "signoff" / "ovars")
    parser.add_argument("--matrix-run", type=Path, default=ROOT / "build" / "signoff" / "ovars_matrix")
    parser.add_argument("--run-name", required=True, help="the run that made the figures, as the datasheet names it")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    args = parser.parse_args()

    config = load_config(CONFIG)
    values = read_values(args.run)
    text = TEXT.format(
        run_name=args.run_name,
        figure_table=figure_table(config, values, bench_sources(config), read_pending()),
        matrix_table=matrix_table(args.matrix_run),
    )
    plot_step(args.run, args.out / "datasheet_step.png")
    plot_linearity(args.run, args.out / "datasheet_linearity.png")
    plot_loop(args.run, args.out / "datasheet_loop.png")
    plot_startup(args.run, args.out / "datasheet_startup.png")
    (args.out / "datasheet.md").write_text(text)


if __name__ == "__main__":
    sys.exit(main())
