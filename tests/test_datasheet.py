import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import datasheet  # noqa: E402


@pytest.fixture(scope="module")
def sources():
    return datasheet.bench_sources(datasheet.load_config(datasheet.CONFIG))


def test_dac_benches_carry_the_extracted_matrix(sources):
    for bench in ("step", "walk", "switches", "supply_order", "mid", "noise"):
        assert sources[bench] == "schematic with extracted matrix"


def test_block_benches_stay_schematic(sources):
    for bench in ("loop", "startup", "tgate", "level_shifter"):
        assert sources[bench] == "schematic"


def test_model_benches_are_marked_model(sources):
    assert sources["model"] == "model"
    assert sources["agreement"].startswith("model against")


def test_drawn_cell_without_layout_key_is_schematic():
    config = datasheet.load_config(datasheet.CONFIG)
    for cell in config["cell"]:
        cell.pop("layout", None)
    assert datasheet.bench_sources(config)["step"] == "schematic"


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(SystemExit):
        datasheet.read_values(tmp_path)
