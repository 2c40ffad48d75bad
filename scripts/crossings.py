#!/usr/bin/env python3
import argparse
import os
import re
import shlex
import shutil
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "ovars.toml"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})(\s.*)?$")
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such command|"
                   r"unable to open|undefined parameter|too (few|many) parameters|failed!", re.I)


@dataclass(frozen=True)
class Case:
    process: str
    temp: float
    vdd: float
    vddl: float
    passives: str = "typ"

    def __str__(self):
        text = f"{self.process}, {self.temp:g} C, vdda {self.vdd:g} V, vddl {self.vddl:g} V"
        return text + (f", {self.passives} passives" if self.passives != "typ" else "")


# CROSSING CASES
CASES = {
    "least": Case("ff", -20, 3.0, 1.08, "wcs"),
    "ss_hot_low": Case("ss", 85, 3.0, 1.08),
    "ff_hot_low": Case("ff", 85, 3.0, 1.08),
    "ss_cold_ls": Case("ss", -20, 3.6, 1.08),
    "sf_typ": Case("sf", 27, 3.3, 1.2),
    "fs_typ": Case("fs", 27, 3.3, 1.2),
    "ss_bcs": Case("ss", 27, 3.3, 1.2, "bcs"),
    "ff_wcs": Case("ff", 27, 3.3, 1.2, "wcs"),
}


def stop(message):
    print(f"ERROR: {message}", file=sys.stderr)
    sys.exit(2)


def kit():
    if "PDK_ROOT" not in os.environ:
        stop("PDK_ROOT is not set")
    return Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"


def configuration():
    config = tomllib.loads(CONFIG.read_text())
    benches = {bench["name"]: bench for bench in config["bench"]}
    return config, benches


def sections(library):
    return set(re.findall(r"(?im)^\.lib\s+(\w+)\s*$", library.read_text()))


def models(case, pdk):
    folder = pdk / "libs.tech/ngspice/models"
    diode = case.process if case.process in ("ss", "ff") else "tt"
    wanted = [("cornerMOSlv.lib", f"mos_{case.process}"), ("cornerMOShv.lib", f"mos_{case.process}"),
              ("cornerRES.lib", f"res_{case.passives}"), ("cornerCAP.lib", f"cap_{case.passives}"),
              ("cornerHBT.lib", f"hbt_{case.passives}"), ("cornerDIO.lib", f"dio_{diode}")]
    lines = []
    for library, section in wanted:
        if section.lower() not in {name.lower() for name in sections(folder / library)}:
            stop(f"{library} of the kit has no section {section}")
        lines.append(f".lib {folder / library} {section}")
    return lines + [f".include {folder / 'sg13g2_bondpad.lib'}"]


def netlists(config):
    """A drawn cell is simulated from its extracted netlist, as in sign-off, and any other from its schematic."""
    drawn = {cell["name"]: ROOT / cell["layout"] for cell in config.get("cell", []) if cell.get("layout")}
    found = []
    for cell in config["library"]["cells"]:
        if cell not in drawn:
            found.append(ROOT / config["library"]["schematic"].format(cell=cell))
            continue
        extracted = ROOT / "build" / "extracted" / f"{cell}.spice"
        if not extracted.exists() or not drawn[cell].exists() or extracted.stat().st_mtime < drawn[cell].stat().st_mtime:
            stop(f"{extracted.relative_to(ROOT)} is missing or older than its layout; "
                 f"run make all and signoff extract signoff/ovars.toml {cell} first")
        found.append(extracted)
    return found


def deck(bench, case, config, pdk):
    options = config.get("spice", {}).get("options", "")
    lines = [f"{bench['name']} at {case}", *models(case, pdk), f".option seed=1 {options}",
             f".temp {case.temp:g}", f".param vdd={case.vdd:g}", f".param vddl={case.vddl:g}"]
    lines += [f".include {path}" for path in netlists(config)]
    body = (ROOT / bench["deck"]).read_text().splitlines()[1:]
    lines += [line.replace("$ROOT", str(ROOT)).replace("$PDK_ROOT", str(pdk.parent)) for line in body]
    return "\n".join(lines) + "\n"


def start_file(pdk):
    osdi = sorted((pdk / "libs.tech/ngspice/osdi").glob("*.osdi"))
    if not osdi:
        stop(f"no OSDI models in {pdk / 'libs.tech/ngspice/osdi'}")
    lines = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi '{path}'" for path in osdi]
    return "\n".join(lines) + "\n"


def figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and "bytes" not in (match[3] or ""):
            found.setdefault(match[1].lower(), []).append(float(match[2]))
    return found


def simulate(name, case_name, config, benches, pdk):
    bench = benches[name]
    if "deck" not in bench:
        stop(f"bench {name} is a command, not a deck")
    folder = ROOT / "build" / "crossings" / case_name / name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(start_file(pdk))
    (folder / "run.sp").write_text(deck(bench, CASES[case_name], config, pdk))

    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), SIGNOFF_DIR=str(folder))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    errors = [line.strip() for line in log.splitlines() if ERROR.search(line)]
    if result.returncode != 0 or errors:
        print(f"ERROR: {name} at {case_name} failed ({errors[0] if errors else f'exit code {result.returncode}'}),"
              f" see {folder / 'run.log'}")
        return None
    found = figures(result.stdout)

    # POST-PROCESSING
    if "post" in bench:
        command = shlex.split(bench["post"])
        if command[0].startswith("python"):
            command[0] = sys.executable
        post = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
        (folder / "post.log").write_text(post.stdout + post.stderr)
        if post.returncode != 0:
            print(f"ERROR: post-processing of {name} at {case_name} failed, see {folder / 'post.log'}")
            return None
        for figure, values in figures(post.stdout).items():
            found.setdefault(figure, []).extend(values)
    if not found:
        print(f"ERROR: {name} at {case_name} printed no figure, see {folder / 'run.log'}")
        return None
    return found


def main():
    parser = argparse.ArgumentParser(description="Run benches at a crossing case of the plan's corners.")
    parser.add_argument("case", choices=sorted(CASES))
    parser.add_argument("benches", nargs="+")
    args = parser.parse_args()

    pdk = kit()
    config, benches = configuration()
    unknown = [name for name in args.benches if name not in benches]
    if unknown:
        stop(f"no such bench: {', '.join(unknown)}")

    status = 0
    for name in args.benches:
        print(f"# {name} at {args.case} ({CASES[args.case]})")
        found = simulate(name, args.case, config, benches, pdk)
        if found is None:
            status = 2
            continue
        for figure, values in found.items():
            print(f"{figure} = {', '.join(f'{value:.6g}' for value in values)}")
    sys.exit(status)


if __name__ == "__main__":
    main()
