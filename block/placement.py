"""Write the placed instances of an ODB as JSON; run under `openroad -python`."""

import json
import sys
from pathlib import Path

import odb

source, target = Path(sys.argv[1]), Path(sys.argv[2])
if not source.is_file():
    sys.exit(f"no database at {source}")

database = odb.dbDatabase.create()
odb.read_db(database, str(source))
chip = database.getChip()
if chip is None or chip.getBlock() is None:
    sys.exit(f"{source} holds no block")
block = chip.getBlock()

site_width = None
rows = list(block.getRows())
if rows:
    site_width = rows[0].getSite().getWidth()

instances = []
for inst in block.getInsts():
    master = inst.getMaster()
    box = inst.getBBox()
    instances.append({
        "name": inst.getName(),
        "master": master.getName(),
        "type": master.getType(),
        "status": inst.getPlacementStatus(),
        "box": [box.xMin(), box.yMin(), box.xMax(), box.yMax()],
    })

target.write_text(json.dumps({
    "design": block.getName(),
    "dbu": block.getDbUnitsPerMicron(),
    "site_width": site_width,
    "instances": instances,
}, indent=1))
