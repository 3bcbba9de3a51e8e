import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
STAND_INS = ROOT / "tests" / "cases" / "hdl21_python"
MAKE = shutil.which("make")
NEEDS = "hdl21 7.0.0 needs Python 3.11 or 3.12"


def folder_of(tmp_path, interpreters):
    """A PATH folder holding only the stand-ins, each under its interpreter's name."""
    folder = tmp_path / "bin"
    folder.mkdir()
    for name, stand_in in interpreters.items():
        shutil.copy(STAND_INS / stand_in, folder / name)
    return folder


def pick(folder, *arguments, target="hdl21-python", directory=ROOT):
    # make runs by its absolute path, so PATH holds the stand-ins alone
    return subprocess.run([MAKE, "-s", "-C", str(directory), target, *arguments], env={"PATH": str(folder)},
                          capture_output=True, text=True)


@pytest.mark.parametrize("interpreters, chosen", [
    ({"python3.12": "python_3.12", "python3.11": "python_3.11", "python3": "python_3.13"}, "python3.12"),
    ({"python3.12": "python_shim", "python3.11": "python_3.11", "python3": "python_3.13"}, "python3.11"),
    ({"python3.12": "python_3.13", "python3": "python_3.11"}, "python3"),
    ({"python3.11": "python_3.10", "python3": "python_3.12"}, "python3"),
    ({"python3": "python_3.11"}, "python3"),
])
def test_first_that_fits_is_chosen(tmp_path, interpreters, chosen):
    folder = folder_of(tmp_path, interpreters)
    result = pick(folder)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == str(folder / chosen)


@pytest.mark.parametrize("interpreters, named", [
    ({"python3": "python_3.13"}, "python3 (3.13)"),
    ({"python3.11": "python_3.10"}, "python3.11 (3.10)"),
    ({"python3": "python_4.11"}, "python3 (4.11)"),
    ({"python3.12": "python_shim", "python3": "python_3.13"}, "python3.12 (did not run) python3 (3.13)"),
    ({}, "PATH gives none: no python3.12 python3.11 python3."),
])
def test_none_that_fits_stops_with_the_versions(tmp_path, interpreters, named):
    result = pick(folder_of(tmp_path, interpreters))
    assert result.returncode != 0
    assert result.stdout == ""
    assert NEEDS in result.stderr and named in result.stderr, result.stderr
    assert "HDL21_PYTHON" in result.stderr


@pytest.mark.parametrize("stand_in, printed", [("python_garbled", "3.x"), ("python_three_parts", "3.12.1")])
def test_garbled_version_fails(tmp_path, stand_in, printed):
    # a garbled first candidate stops the pick, though a later one would fit
    result = pick(folder_of(tmp_path, {"python3.12": stand_in, "python3.11": "python_3.11"}))
    assert result.returncode != 0
    assert result.stdout == ""
    assert f"printed '{printed}'" in result.stderr, result.stderr


def test_override_is_checked_too(tmp_path):
    folder = folder_of(tmp_path, {"python3.12": "python_3.12"})
    elsewhere = tmp_path / "elsewhere"
    elsewhere.mkdir()
    shutil.copy(STAND_INS / "python_3.11", elsewhere / "python")
    shutil.copy(STAND_INS / "python_3.13", elsewhere / "python3.13")

    result = pick(folder, f"HDL21_PYTHON={elsewhere / 'python'}")
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == str(elsewhere / "python")

    result = pick(folder, f"HDL21_PYTHON={elsewhere / 'python3.13'}")
    assert result.returncode != 0 and NEEDS in result.stderr and "(3.13)" in result.stderr

    result = pick(folder, f"HDL21_PYTHON={elsewhere / 'missing'}")
    assert result.returncode != 0 and "is not found" in result.stderr


def test_venv_recipe_stops_before_making_the_venv(tmp_path):
    # a copy of what the Makefile reads, so that no interpreter can touch this checkout's build/
    copy = tmp_path / "copy"
    (copy / "block").mkdir(parents=True)
    (copy / "tools").mkdir()
    shutil.copy(ROOT / "Makefile", copy)
    shutil.copy(ROOT / "block" / "block.mk", copy / "block")
    shutil.copy(ROOT / "tools" / "hdl21_python.sh", copy / "tools")

    result = pick(folder_of(tmp_path, {"python3": "python_3.13"}), target="build/hdl21/.done", directory=copy)
    assert result.returncode != 0
    assert NEEDS in result.stderr and "python3 (3.13)" in result.stderr
    assert not (copy / "build" / "hdl21").exists()
