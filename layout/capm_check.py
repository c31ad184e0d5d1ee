#!/usr/bin/env python3
"""MIM edge check (capm.10)"""

import sys
from pathlib import Path

import klayout.db as db

CAPM = (89, 44)
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "li1": (67, 20),
    "met1": (68, 20),
}


class CheckError(Exception):
    pass


def flat_region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def check(path):
    """Return the marker edges of each layer on the GDS's flattened top cell."""
    if not path.is_file():
        raise CheckError("missing")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"unreadable ({str(error).splitlines()[0]})")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CheckError(f"{len(tops)} top cells, expected one")
    top = tops[0]

    capm = flat_region(layout, top, CAPM)
    capm.merge()
    if capm.is_empty():
        return top.name, layout.dbu, None

    # Take the rule's form from the kit's full deck, which flags every edge of the layer under the
    # capm, so a device enclosed whole fails as well as one across the capm's edge
    markers = {}
    for name, layer in LAYERS.items():
        markers[name] = (capm & flat_region(layout, top, layer)).edges() - capm.edges()
    return top.name, layout.dbu, markers


def main(paths):
    if not paths:
        print("capm10: no GDS given", file=sys.stderr)
        return 2
    failed = False
    for path in map(Path, paths):
        try:
            top, dbu, markers = check(path)
        except CheckError as error:
            print(f"capm10: {path}: {error}, FAIL")
            failed = True
            continue
        if markers is None:
            print(f"capm10: {path} ({top}): no capm, pass")
            continue
        counts = {name: edges.count() for name, edges in markers.items()}
        total = sum(counts.values())
        listed = ", ".join(f"{name} {count}" for name, count in counts.items())
        print(f"capm10: {path} ({top}): {listed}, total {total}, {'FAIL' if total else 'pass'}")

        # Show one marker of each failing layer to find it in the drawing
        for name, edges in markers.items():
            if counts[name]:
                edge = next(iter(edges.each()))
                print(f"capm10:   {name} first at ({edge.p1.x * dbu:.3f}, {edge.p1.y * dbu:.3f}) "
                      f"to ({edge.p2.x * dbu:.3f}, {edge.p2.y * dbu:.3f}) um")
        failed = failed or total > 0
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
