#!/usr/bin/env python3
# Runs a bench at the least-current case of the plan, which has no corner in the sign-off
# configuration: ff, -20 C, vdda 3.0 V, vddl 1.08 V, wcs resistors and capacitors.
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CELLS = ["ovars_matrix", "ovars_tgate", "ovars_level_shifter", "ovars_buffer", "ovars_bias"]
POST = {"step": ["-m", "ovarsmeas.step", "--rise", "350n", "--fall", "650n", "--hold", "300n"]}


def deck(bench, pdk):
    models = pdk / "libs.tech/ngspice/models"
    lines = [
        f"{bench} at ff, -20 C, vdda 3.0 V, vddl 1.08 V, wcs passives",
        f".lib {models}/cornerMOSlv.lib mos_ff",
        f".lib {models}/cornerMOShv.lib mos_ff",
        f".lib {models}/cornerRES.lib res_wcs",
        f".lib {models}/cornerCAP.lib cap_wcs",
        ".temp -20",
        ".param vdd=3.0 vddl=1.08",
        ".option method=gear",
    ]
    lines += [f".include {ROOT}/circuits/{cell}.spice" for cell in CELLS]
    body = (ROOT / "benches" / f"{bench}.sp").read_text().splitlines()[1:]
    for line in body:
        line = line.replace("$ROOT", str(ROOT)).replace("$PDK_ROOT", str(pdk.parent))
        lines.append(line)
    return "\n".join(lines) + "\n"


def main():
    bench = sys.argv[1]
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    folder = ROOT / "build" / "least" / bench
    folder.mkdir(parents=True, exist_ok=True)
    init = (pdk / "libs.tech/ngspice/.spiceinit").read_text()
    (folder / ".spiceinit").write_text(re.sub(r"\$PDK_ROOT/\$PDK", str(pdk), init).replace("$PDK_ROOT", str(pdk.parent)))
    (folder / "run.sp").write_text(deck(bench, pdk))

    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.exit(f"ngspice failed, see {folder / 'run.log'}")
    for line in result.stdout.splitlines():
        if re.match(r"^\s*\w+ = [-+0-9.eE]+\s*$", line):
            print(line.strip())
    if bench in POST:
        measured = subprocess.run([sys.executable, *POST[bench], str(folder / f"{bench}.dat")], cwd=ROOT)
        sys.exit(measured.returncode)


if __name__ == "__main__":
    main()
