# deliberate test bug: cuts one segment out of the guard ring of a built GDS, in place.
# It is a build step of a [[fault]] entry and never runs in the product's build.
import sys

import klayout.db as db

RING_LAYERS = [(65, 44), (66, 44), (67, 20), (67, 44), (68, 20), (93, 44), (94, 20)]
SEGMENT = 2000


def main(path: str) -> int:
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    top.flatten(-1, True)
    tap = db.Region(top.begin_shapes_rec(layout.find_layer(65, 44))).merged()
    rings = [polygon for polygon in tap.each() if polygon.holes() > 0]
    if len(rings) != 1:
        print(f"{path}: expected one closed tap ring, found {len(rings)}", file=sys.stderr)
        return 2
    outer = rings[0].bbox()
    hole = db.Polygon(list(rings[0].each_point_hole(0))).bbox()
    middle = outer.center().y
    window = db.Region(db.Box(hole.right - 10, middle - SEGMENT // 2, outer.right + 10, middle + SEGMENT // 2))
    for number, datatype in RING_LAYERS:
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        kept = db.Region(top.shapes(index)) - window
        top.shapes(index).clear()
        top.shapes(index).insert(kept)
    layout.write(path)
    print(f"{path}: cut the right side of the ring from y = {(middle - SEGMENT // 2) / 1000} um "
          f"to {(middle + SEGMENT // 2) / 1000} um")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))
