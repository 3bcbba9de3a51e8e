import copy
import json
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "odds.toml"
BLOCK = ROOT / "build" / "block" / "6_final.odb"
READER = ROOT / "block" / "placement.py"
CASES = ROOT / "tests" / "cases" / "block"
PLACED = {"PLACED", "FIRM", "LOCKED", "FIXED", "COVER"}
KEYS = ("design", "dbu", "site_width", "instances", "nets")


def row_cells():
    config = tomllib.loads(CONFIG.read_text())
    rows = {name: True for name in config.get("library", {}).get("cells", [])}
    for entry in config.get("cell", []):
        rows[entry["name"]] = entry.get("row", rows.get(entry["name"], True))
    return sorted(name for name, row in rows.items() if row)


def load_placement(path):
    block = json.loads(path.read_text())
    missing = [key for key in KEYS if key not in block]
    if missing:
        raise ValueError(f"{path} has no {', '.join(missing)}")
    return block


def read_placement(odb, folder):
    if not odb.is_file():
        raise FileNotFoundError(f"{odb} is missing, so run `make block` first")
    target = folder / "placement.json"
    command = ["openroad", "-python", "-no_init", "-exit", str(READER), str(odb), str(target)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not target.is_file():
        raise RuntimeError(f"reading {odb} failed ({result.returncode}): {(result.stderr or result.stdout)[-2000:]}")
    return load_placement(target)


@pytest.fixture(scope="module")
def block(tmp_path_factory):
    return read_placement(BLOCK, tmp_path_factory.mktemp("block"))


@pytest.fixture
def case():
    return load_placement(CASES / "placement.json")


def placed(block):
    return [inst for inst in block["instances"] if inst["status"] in PLACED]


def joined(block, left, right):
    """True if right abuts left in the same row and the pins meeting at that side agree in net, a signal among them."""
    if left["box"][2] != right["box"][0] or left["box"][1] != right["box"][1] or left["box"][3] != right["box"][3]:
        return False
    side = left["box"][2]
    left_pins = [pin for pin in left["pins"] if pin["box"] and pin["box"][2] == side]
    right_pins = [pin for pin in right["pins"] if pin["box"] and pin["box"][0] == side]
    signal = False
    for first in left_pins:
        for second in right_pins:
            if first["box"][1] >= second["box"][3] or second["box"][1] >= first["box"][3]:
                continue
            if first["net"] is None or first["net"] != second["net"]:
                return False
            signal |= block["nets"][first["net"]]["type"] == "SIGNAL"
    return signal


def crowded(block, slices):
    site = block["site_width"]
    instances = [inst for inst in placed(block) if inst["type"] != "CORE_SPACER"]
    pairs = []
    for inst in (inst for inst in instances if inst["master"] in slices):
        left, bottom, right, top = inst["box"]
        for other in instances:
            if other is inst or other["box"][1] >= top or other["box"][3] <= bottom:
                continue
            if other["box"][0] < right + site and other["box"][2] > left - site:
                if joined(block, inst, other) or joined(block, other, inst):
                    continue
                pairs.append(f"{inst['name']} and {other['name']}")
    return pairs


def vddt_instances(block):
    return [inst for inst in block["instances"] if any(pin["name"] == "VDDT" for pin in inst["pins"])]


def vddt_faults(block):
    faults = []
    instances = vddt_instances(block)
    if not instances:
        faults.append(f"{block['design']} has no instance with a VDDT pin")
    for inst in instances:
        for pin in inst["pins"]:
            if pin["name"] == "VDDT" and pin["net"] != "VDDT":
                faults.append(f"{inst['name']}/VDDT is on {pin['net']}")
    if "VDDT" not in block["nets"].get("VDDT", {}).get("ports", []):
        faults.append(f"{block['design']} has no VDDT block pin")
    return faults


def unfixed(block):
    return [inst["name"] for inst in vddt_instances(block) if not inst["fixed"]]


def moved(block, name, dx):
    inst = next(inst for inst in block["instances"] if inst["name"] == name)
    inst["box"] = [inst["box"][0] + dx, inst["box"][1], inst["box"][2] + dx, inst["box"][3]]
    for pin in inst["pins"]:
        pin["box"] = [pin["box"][0] + dx, pin["box"][1], pin["box"][2] + dx, pin["box"][3]]
    return block


def pin(block, name, pin_name):
    inst = next(inst for inst in block["instances"] if inst["name"] == name)
    return next(pin for pin in inst["pins"] if pin["name"] == pin_name)


# the routed block

def test_library_lists_row_cells():
    assert row_cells()


def test_block_uses_every_row_cell(block):
    masters = {inst["master"] for inst in placed(block)}
    missing = [cell for cell in row_cells() if cell not in masters]
    assert not missing, f"{block['design']} places no instance of {', '.join(missing)}"


def test_slices_keep_a_site_free_on_each_side(block):
    assert block["site_width"]
    pairs = crowded(block, set(row_cells()))
    assert not pairs, "closer than one site and not joined by abutment: " + "; ".join(pairs)


def test_every_vddt_pin_is_on_vddt(block):
    faults = vddt_faults(block)
    assert not faults, "; ".join(faults)


def test_test_supply_slices_are_fixed(block):
    loose = unfixed(block)
    assert not loose, "test-supply slices not FIXED: " + ", ".join(loose)


# the checks on a small block of our own

def test_case_passes(case):
    assert not crowded(case, {"odds_delay_1", "odds_tdelay_1"})
    assert not vddt_faults(case)
    assert not unfixed(case)


def test_one_site_less_one_unit_is_crowded(case):
    slices = {"odds_delay_1", "odds_tdelay_1"}
    crowd = moved(case, "delay_0", -1)
    assert crowded(crowd, slices) == ["test_delay_1 and delay_0", "delay_0 and test_delay_1"]
    crowd["instances"].reverse()
    assert crowded(crowd, slices) == ["delay_0 and test_delay_1", "test_delay_1 and delay_0"]


def test_abutment_of_other_nets_is_crowded(case):
    pin(case, "test_delay_1", "A")["net"] = "line_0"
    assert crowded(case, {"odds_tdelay_1"}) == ["test_delay_0 and test_delay_1", "test_delay_1 and test_delay_0"]


def test_abutment_of_supplies_alone_is_crowded(case):
    for inst in case["instances"][:2]:
        inst["pins"] = [pin for pin in inst["pins"] if pin["name"] not in ("A", "Y")]
    assert crowded(case, {"odds_tdelay_1"}) == ["test_delay_0 and test_delay_1", "test_delay_1 and test_delay_0"]


def test_vddt_pin_on_vdd_is_a_fault(case):
    pin(case, "test_delay_1", "VDDT")["net"] = "VDD"
    assert vddt_faults(case) == ["test_delay_1/VDDT is on VDD"]


def test_unconnected_vddt_pin_is_a_fault(case):
    pin(case, "test_delay_0", "VDDT")["net"] = None
    assert vddt_faults(case) == ["test_delay_0/VDDT is on None"]


def test_block_without_test_supply_is_a_fault(case):
    case["instances"] = case["instances"][2:]
    assert vddt_faults(case) == ["case_block has no instance with a VDDT pin"]


def test_vddt_without_block_pin_is_a_fault(case):
    lost = copy.deepcopy(case)
    lost["nets"]["VDDT"]["ports"] = []
    assert vddt_faults(lost) == ["case_block has no VDDT block pin"]
    del lost["nets"]["VDDT"]
    assert vddt_faults(lost) == ["case_block has no VDDT block pin"]


def test_placed_test_supply_slice_is_a_fault(case):
    loose = case["instances"][1]
    loose["status"], loose["fixed"] = "PLACED", False
    assert unfixed(case) == ["test_delay_1"]


def test_missing_block_is_an_error(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_placement(tmp_path / "6_final.odb", tmp_path)


def test_unreadable_block_is_an_error(tmp_path):
    broken = tmp_path / "6_final.odb"
    broken.write_text("not a database\n")
    with pytest.raises(RuntimeError):
        read_placement(broken, tmp_path)


def test_garbled_placement_is_an_error():
    with pytest.raises(ValueError):
        load_placement(CASES / "garbled.json")


def test_placement_without_nets_is_an_error(case, tmp_path):
    del case["nets"]
    partial = tmp_path / "placement.json"
    partial.write_text(json.dumps(case))
    with pytest.raises(ValueError):
        load_placement(partial)
