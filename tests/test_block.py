import json
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "odds.toml"
BLOCK = ROOT / "build" / "block" / "6_final.odb"
READER = ROOT / "block" / "placement.py"
PLACED = {"PLACED", "FIRM", "LOCKED", "FIXED", "COVER"}


def row_cells():
    config = tomllib.loads(CONFIG.read_text())
    rows = {name: True for name in config.get("library", {}).get("cells", [])}
    for entry in config.get("cell", []):
        rows[entry["name"]] = entry.get("row", rows.get(entry["name"], True))
    return sorted(name for name, row in rows.items() if row)


def read_placement(odb, folder):
    if not odb.is_file():
        raise FileNotFoundError(f"{odb} is missing, so run `make block` first")
    target = folder / "placement.json"
    command = ["openroad", "-python", "-no_init", "-exit", str(READER), str(odb), str(target)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not target.is_file():
        raise RuntimeError(f"reading {odb} failed ({result.returncode}): {(result.stderr or result.stdout)[-2000:]}")
    return json.loads(target.read_text())


@pytest.fixture(scope="module")
def block(tmp_path_factory):
    return read_placement(BLOCK, tmp_path_factory.mktemp("block"))


def placed(block):
    return [inst for inst in block["instances"] if inst["status"] in PLACED]


def test_library_lists_row_cells():
    assert row_cells()


def test_block_uses_every_row_cell(block):
    masters = {inst["master"] for inst in placed(block)}
    missing = [cell for cell in row_cells() if cell not in masters]
    assert not missing, f"{block['design']} places no instance of {', '.join(missing)}"


def test_slices_keep_a_site_free_on_each_side(block):
    site = block["site_width"]
    assert site
    slices = set(row_cells())
    instances = [inst for inst in placed(block) if inst["type"] != "CORE_SPACER"]
    crowded = []
    for inst in (inst for inst in instances if inst["master"] in slices):
        left, bottom, right, top = inst["box"]
        for other in instances:
            if other is inst or other["box"][1] >= top or other["box"][3] <= bottom:
                continue
            if other["box"][0] < right + site and other["box"][2] > left - site:
                crowded.append(f"{inst['name']} and {other['name']}")
    assert not crowded, "closer than one site: " + "; ".join(crowded)


def test_missing_block_is_an_error(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_placement(tmp_path / "6_final.odb", tmp_path)


def test_unreadable_block_is_an_error(tmp_path):
    broken = tmp_path / "6_final.odb"
    broken.write_text("not a database\n")
    with pytest.raises(RuntimeError):
        read_placement(broken, tmp_path)
