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

def corners(box):
    return [box.xMin(), box.yMin(), box.xMax(), box.yMax()]


instances = []
for inst in block.getInsts():
    master = inst.getMaster()
    pins = []
    for iterm in inst.getITerms():
        net = iterm.getNet()
        pin_box = iterm.getBBox()
        pins.append({
            "name": iterm.getMTerm().getName(),
            "net": net.getName() if net else None,
            "box": corners(pin_box) if pin_box else None,
        })
    instances.append({
        "name": inst.getName(),
        "master": master.getName(),
        "type": master.getType(),
        "status": inst.getPlacementStatus(),
        "fixed": inst.isFixed(),
        "box": corners(inst.getBBox()),
        "pins": pins,
    })

nets = {}
for net in block.getNets():
    nets[net.getName()] = {
        "type": net.getSigType(),
        "ports": sorted(bterm.getName() for bterm in net.getBTerms()),
    }

target.write_text(json.dumps({
    "design": block.getName(),
    "dbu": block.getDbUnitsPerMicron(),
    "site_width": site_width,
    "instances": instances,
    "nets": nets,
}, indent=1))
