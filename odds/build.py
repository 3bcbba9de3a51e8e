"""Draw every stick diagram into build/gds and write its LEF into build/lef."""

import argparse
import os
import sys

from . import cells, compiler, lef
from . import stick as s

def directions(stick):
    """Pin directions from the cell catalog; a slice outside it counts a pin on a diffusion as driven."""
    try:
        info = cells.info(stick.name)
    except KeyError:
        driven = {net for device in stick.devices for net in (device.left, device.right)}
        return {pin.name: "OUTPUT" if pin.name in driven else "INPUT" for pin in stick.pins}

    # a transmission gate puts an input on a diffusion, so the devices cannot tell
    known = {name: "INPUT" for name in info.inputs}
    known.update({name: "OUTPUT" for name in info.outputs})
    for pin in stick.pins:
        if pin.name not in known:
            raise s.StickError(stick.path, pin.where.line, pin.where.column,
                               f"pin {pin.name} is neither an input nor an output of {stick.name} in the catalog")
    return {pin.name: known[pin.name] for pin in stick.pins}


def build(path, gds_folder, lef_folder):
    stick = s.parse(path)
    gds = os.path.join(gds_folder, stick.name + ".gds")
    compiler.write_gds(stick, gds)
    try:
        macro_class = cells.info(stick.name).macro_class
    except KeyError:
        macro_class = "CORE"
    lef.write_lef(gds, stick.name, os.path.join(lef_folder, stick.name + ".lef"),
                  directions(stick), macro_class)
    return stick.name


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("sticks", nargs="+")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--lef", default="build/lef")
    args = parser.parse_args(argv)

    os.makedirs(args.lef, exist_ok=True)
    failed = 0
    for path in args.sticks:
        try:
            print("drew", build(path, args.gds, args.lef))
        except (s.StickError, lef.LefError) as error:
            print(f"error: {error}", file=sys.stderr)
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
