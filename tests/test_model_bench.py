import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from model_blocks import BenchError, deck_text, run_deck  # noqa: E402

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")

DIVIDER = """divider for the bench runner
V1 top 0 1
R1 top mid 1k
R2 mid 0 1k
{extra}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let code = vector(1)
setscale code
{write}
.endc
.end
"""


class FakeCorner:
    def __init__(self, folder):
        self.folder = folder
        self.header = folder / "header.spice"
        self.netlist = folder / "cells.spice"
        self.kit = "/kit"
        self.header.write_text("* corner\n")
        self.netlist.write_text("* cells\n")


def write_deck(folder, extra="", write="wrdata divider.dat v(mid)"):
    (folder / "source").mkdir(exist_ok=True)
    deck = folder / "source" / "divider_bench.sp"
    deck.write_text(DIVIDER.format(extra=extra, write=write))
    return deck


def test_deck_gets_header_and_cells_after_its_title(tmp_path):
    corner = FakeCorner(tmp_path)
    lines = deck_text(write_deck(tmp_path, extra="* $ROOT $PDK_ROOT"), corner).splitlines()
    assert lines[0] == "divider for the bench runner"
    assert lines[1] == f".include {corner.header}"
    assert lines[2] == f".include {corner.netlist}"
    assert f"* {ROOT} /kit" in lines


def test_clean_run_gives_its_data(tmp_path):
    corner = FakeCorner(tmp_path)
    assert run_deck(write_deck(tmp_path), corner, "divider.dat").is_file()


def test_unknown_cell_fails(tmp_path):
    corner = FakeCorner(tmp_path)
    with pytest.raises(BenchError):
        run_deck(write_deck(tmp_path, extra="X1 mid 0 no_such_cell"), corner, "divider.dat")


def test_run_without_its_data_fails(tmp_path):
    corner = FakeCorner(tmp_path)
    with pytest.raises(BenchError, match="wrote no"):
        run_deck(write_deck(tmp_path, write=""), corner, "divider.dat")
