import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "check_rules.py"
GENERATOR = Path(__file__).parent / "cases" / "make_rule_layouts.py"
TOP = "rule_case"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
LAYER_PROPERTIES = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

FIGURES = ["lu_b_violations", "m1_e_violations", "m1_f_violations", "mn_e_violations", "mn_f_violations",
           "tm2_br_violations"]
METALS = ["metal2", "metal3", "metal4", "metal5"]

# case: violations expected, by figure; every figure not named must read 0
EXPECTED = {
    "lu_b_far_end": {"lu_b_violations": 1},
    "lu_b_within": {},
    "lu_b_two_ties": {},
    "lu_b_tie_without_contact": {"lu_b_violations": 1},
    "lu_b_in_nwell": {},
    "lu_b_covered_by_psd": {},
    "lu_b_diagonal_far": {"lu_b_violations": 1},
    "lu_b_diagonal_near": {},
    "lu_b_slant_far": {"lu_b_violations": 1},
    "lu_b_slant_near": {},
    "lu_b_ring_centre": {"lu_b_violations": 1},
    "lu_b_ring_edge": {},
    "tm2_close": {"tm2_br_violations": 1},
    "tm2_apart": {},
    "tm2_short_run": {},
    "tm2_not_wide": {},
}
for rule, layers in (("m1", ["metal1"]), ("mn", METALS)):
    for layer in layers:
        for name, count in (("close", 1), ("apart", 0), ("short_run", 0), ("run_over", 1), ("not_wide", 0),
                            ("both_wide", 1), ("jog", 1), ("close_r90", 1), ("apart_r90", 0), ("close_r45", 1),
                            ("stub", 1), ("bridge", 0)):
            EXPECTED[f"{rule}_e_{layer}_{name}"] = {f"{rule}_e_violations": count} if count else {}
        for name, count in (("close", 1), ("apart", 0), ("short_run", 0), ("not_wide", 0)):
            EXPECTED[f"{rule}_f_{layer}_{name}"] = {f"{rule}_f_violations": count} if count else {}


def check(gds, top=TOP, env=None, gate=False):
    command = [sys.executable, str(SCRIPT)] + (["--gate"] if gate else []) + [str(gds), top]
    return subprocess.run(command, capture_output=True, text=True, env=env)


def figures(output):
    found = {}
    for line in output.splitlines():
        match = re.fullmatch(r"(\w+) = (-?\d+)", line.strip())
        if match:
            found[match.group(1)] = int(match.group(2))
    return found


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rule_cases")
    subprocess.run([sys.executable, str(GENERATOR), str(folder)], check=True)
    return folder


# RULE CASES

def test_every_case_is_built(cases):
    assert sorted(path.stem for path in cases.glob("*.gds")) == sorted(EXPECTED)


@pytest.mark.parametrize("name", ["lu_b_far_end", "lu_b_within", "m1_e_metal1_close", "m1_e_metal1_apart"])
def test_gate(cases, name):
    broken = any(EXPECTED[name].values())
    assert check(cases / f"{name}.gds", gate=True).returncode == (1 if broken else 0)


@pytest.mark.parametrize("name", sorted(EXPECTED))
def test_case(cases, name):
    result = check(cases / f"{name}.gds")
    assert result.returncode == 0, result.stderr
    measured = figures(result.stdout)
    expected = {figure: EXPECTED[name].get(figure, 0) for figure in FIGURES}
    assert {figure: measured.get(figure) for figure in FIGURES} == expected
    wide_total = sum(count for figure, count in expected.items() if figure != "lu_b_violations")
    assert measured["metal_wide_spacing_violations"] == wide_total
    violations = [line for line in result.stdout.splitlines() if line.startswith("violation ")]
    assert len(violations) == sum(expected.values())


def test_far_end_is_located(cases):
    result = check(cases / "lu_b_far_end.gds")
    assert "violation LU.b" in result.stdout
    assert "(21.000, 0.250; 26.000, 0.750) um" in result.stdout


def test_jog_is_one_run(cases):
    result = check(cases / "m1_e_metal1_jog.gds")
    assert "space 0.200 um over a run of 1.600 um" in result.stdout


def test_ties_are_counted(cases):
    measured = figures(check(cases / "lu_b_two_ties.gds").stdout)
    assert measured["lu_b_ties"] == 2
    assert measured["lu_b_nplus_areas"] == 2


# FAILURES TO RUN

def test_missing_file(tmp_path):
    result = check(tmp_path / "nothing.gds")
    assert result.returncode != 0
    assert "lu_b_violations" not in result.stdout


def test_missing_cell(cases):
    result = check(cases / "lu_b_within.gds", top="nocell")
    assert result.returncode != 0
    assert "lu_b_violations" not in result.stdout


def test_unreadable_file(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a stream file\n")
    assert check(garbled).returncode != 0


def test_kit_not_found(cases, tmp_path):
    env = dict(os.environ, PDK_ROOT=str(tmp_path / "nokit"))
    result = check(cases / "lu_b_within.gds", env=env)
    assert result.returncode != 0
    assert "lu_b_violations" not in result.stdout


def test_layer_not_in_kit(cases, tmp_path):
    source = (PDK_ROOT / LAYER_PROPERTIES).read_text()
    entry = re.compile(r"<properties>(?:(?!</properties>).)*<name>TopMetal2\.drawing</name>.*?</properties>", re.S)
    trimmed, removed = entry.subn("", source)
    assert removed == 1
    target = tmp_path / LAYER_PROPERTIES
    target.parent.mkdir(parents=True)
    target.write_text(trimmed)
    result = check(cases / "tm2_close.gds", env=dict(os.environ, PDK_ROOT=str(tmp_path)))
    assert result.returncode != 0
    assert "TopMetal2.drawing" in result.stderr
