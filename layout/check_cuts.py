#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# layout/check_cuts.py   Via cuts that do not lie wholly inside both metals
# -----------------------------------------------------------------------------
# The kit's KLayout deck takes TV2.c, TV2.d and the like as enclosure checks,
# which flag a cut that crosses a metal's edge but not one that lies wholly
# outside the metal. This check takes the cut less each of its two metals,
# merged over the whole hierarchy, and lists every part that is left. It reads
# a drawn GDS and fails on a missing or unreadable file, or one with no cuts.
#
#   check_cuts.py build/gds/band_array.gds [...]   exit 1 on any stray cut
import pathlib
import sys

import klayout.db as db

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from layers import CUTS, LAYER   # noqa: E402


class CutError(Exception):
    """The file can't be judged."""


def stray_cuts(path):
    """(cut, metal, x, y) of each part of a cut outside a metal, in um of the top cell."""
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CutError(f"{path}: not a readable layout: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CutError(f"{path}: {len(tops)} top cells, one expected")
    top = tops[0]

    def region(name):
        index = layout.find_layer(*LAYER[name])
        if index is None:
            return db.Region()
        return db.Region(top.begin_shapes_rec(index)).merged()

    found, judged = [], 0
    for name, metals in CUTS.items():
        cuts = region(name)
        judged += cuts.count()
        for metal in metals:
            for part in (cuts - region(metal)).each():
                centre = part.bbox().center()
                found.append((name, metal, round(centre.x * layout.dbu, 3),
                              round(centre.y * layout.dbu, 3)))
    if judged == 0:
        raise CutError(f"{path}: no via cuts to judge")
    return sorted(found)


def main(paths):
    if not paths:
        print("check_cuts: no layout named", file=sys.stderr)
        return 2
    status = 0
    for path in paths:
        try:
            found = stray_cuts(path)
        except CutError as error:
            print(f"check_cuts: {error}", file=sys.stderr)
            status = 2
            continue
        for name, metal, x, y in found:
            print(f"check_cuts: {path}: {name} at ({x}, {y}) not wholly inside {metal}")
        if found:
            status = max(status, 1)
        else:
            print(f"check_cuts: {path}: every cut lies inside both its metals")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
