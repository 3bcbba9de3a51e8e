import re
import tomllib
from pathlib import Path

import pytest

from odds import lef
from odds import template as t

ROOT = Path(__file__).resolve().parent.parent
README = ROOT / "README.md"
CONFIG = ROOT / "signoff" / "odds.toml"
CASES = ROOT / "tests" / "cases" / "readme"
HEADER = ("Cell", "Function", "Size", "Pins")
SIZE = re.compile(r"(\d+) sites?, (\d+\.\d\d) x (\d+\.\d\d) um")


class ReadmeError(ValueError):
    pass


def cell_table(path):
    """{cell: (sites, width, height)} from the README's table headed Cell | Function | Size | Pins."""
    lines = Path(path).read_text().splitlines()
    starts = [k for k, line in enumerate(lines) if tuple(cells(line)) == HEADER]
    if len(starts) != 1:
        raise ReadmeError(f"{path} has {len(starts)} tables headed {' | '.join(HEADER)}, not one")
    table = {}
    for number, line in enumerate(lines[starts[0] + 2:], start=starts[0] + 3):
        if not line.startswith("|"):
            break
        row = cells(line)
        if len(row) != len(HEADER):
            raise ReadmeError(f"{path}:{number}: {len(row)} columns where the table has {len(HEADER)}")
        size = SIZE.fullmatch(row[2])
        if not size:
            raise ReadmeError(f"{path}:{number}: size {row[2]!r} is not 'N sites, W x H um'")
        if row[0] in table:
            raise ReadmeError(f"{path}:{number}: {row[0]} is listed twice")
        table[row[0]] = (int(size[1]), float(size[2]), float(size[3]))
    if not table:
        raise ReadmeError(f"{path}: the cell table has no rows")
    return table


def cells(line):
    return [cell.strip() for cell in line.strip().strip("|").split("|")] if line.startswith("|") else []


def library_cells(config):
    return tomllib.loads(Path(config).read_text())["library"]["cells"]


def disagreements(table, names, lef_folder):
    """What the table misses or gives wrong for each cell in names, against its LEF."""
    found = []
    for name in names:
        if name not in table:
            found.append(f"{name} is missing from the cell table")
            continue
        sites, width, height = table[name]
        size = lef.read_macro(str(Path(lef_folder) / f"{name}.lef"), name)["size"]
        if (round(width, 2), round(height, 2)) != (round(size[0], 2), round(size[1], 2)):
            found.append(f"{name} is {width} x {height} um in the table and {size[0]} x {size[1]} um in its LEF")
        if round(sites * t.SITE_WIDTH, 2) != round(size[0], 2):
            found.append(f"{name} is {sites} sites in the table, which is not its LEF width of {size[0]} um")
    return found


def test_readme_lists_every_library_cell():
    names = library_cells(CONFIG)
    assert len(names) >= 5
    assert disagreements(cell_table(README), names, ROOT / "lef") == []


def test_missing_cell_is_reported():
    names = library_cells(CONFIG)
    table = cell_table(CASES / "missing_cell.md")
    assert disagreements(table, names, ROOT / "lef") == ["odds_tff_1 is missing from the cell table"]


def test_wrong_size_is_reported():
    table = cell_table(CASES / "wrong_size.md")
    assert disagreements(table, ["odds_delay_1", "odds_sample_1"], ROOT / "lef") == [
        "odds_delay_1 is 2.88 x 3.78 um in the table and 2.4 x 3.78 um in its LEF",
        "odds_delay_1 is 6 sites in the table, which is not its LEF width of 2.4 um",
        "odds_sample_1 is 23 sites in the table, which is not its LEF width of 11.52 um",
    ]


@pytest.mark.parametrize("case, message", [
    ("no_table.md", "0 tables"),
    ("two_tables.md", "2 tables"),
    ("empty_table.md", "no rows"),
    ("garbled_size.md", "is not 'N sites"),
    ("short_row.md", "3 columns"),
    ("twice.md", "listed twice"),
])
def test_garbled_readme_fails(case, message):
    with pytest.raises(ReadmeError, match=message):
        cell_table(CASES / case)


def test_missing_lef_fails(tmp_path):
    with pytest.raises(lef.LefError):
        disagreements({"odds_delay_1": (5, 2.4, 3.78)}, ["odds_delay_1"], tmp_path)
