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
import sys

import klayout.db as db

# cut: (layer, metal below, metal above), GDS layer/datatype of IHP SG13G2
CUTS = {
    "Via1":    ((19, 0), (8, 0), (10, 0)),
    "Via2":    ((29, 0), (10, 0), (30, 0)),
    "Via3":    ((49, 0), (30, 0), (50, 0)),
    "Via4":    ((66, 0), (50, 0), (67, 0)),
    "TopVia1": ((125, 0), (67, 0), (126, 0)),
    "TopVia2": ((133, 0), (126, 0), (134, 0)),
}
METAL = {(8, 0): "Metal1", (10, 0): "Metal2", (30, 0): "Metal3", (50, 0): "Metal4",
         (67, 0): "Metal5", (126, 0): "TopMetal1", (134, 0): "TopMetal2"}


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

    def region(spec):
        index = layout.find_layer(*spec)
        if index is None:
            return db.Region()
        return db.Region(top.begin_shapes_rec(index)).merged()

    found, judged = [], 0
    for name, (cut, below, above) in CUTS.items():
        cuts = region(cut)
        judged += cuts.count()
        for metal in (below, above):
            for part in (cuts - region(metal)).each():
                centre = part.bbox().center()
                found.append((name, METAL[metal], round(centre.x * layout.dbu, 3),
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
