from pathlib import Path

import klayout.db as db

from jelcal.cells import centroid_pattern
from jelcal.layout.common import LAYERS

CUT = 170
PITCH = 340


def nm(value: float) -> int:
    return int(round(value * 1000))


def unit_places(layout: db.Layout, top: db.Cell, cell) -> dict[tuple[int, int], db.Instance]:
    """The unit instances of a built array by grid place, dummies included."""
    unit = layout.cell(f"{cell.name}_unit")
    instances = [instance for instance in top.each_inst() if instance.cell_index == unit.cell_index()]
    xs = sorted({instance.trans.disp.x for instance in instances})
    ys = sorted({instance.trans.disp.y for instance in instances})
    assert len(instances) == len(xs) * len(ys) == (cell.rows + 2) * (cell.columns + 2)
    return {(xs.index(instance.trans.disp.x), ys.index(instance.trans.disp.y)): instance for instance in instances}


def owner(cell, place: tuple[int, int]) -> str:
    i, j = place
    if 1 <= i <= cell.columns and 1 <= j <= cell.rows:
        if cell.primitive == "mosarray":
            return "gate"
        if hasattr(cell, "placement"):
            return cell.placement()[(i - 1, j - 1)]
        return centroid_pattern(cell.rows, cell.columns, cell.groups)[(i - 1, j - 1)]
    return "corner" if (i, j) == (0, 0) else "dummy"


def pick(places: dict, cell, group: str, nth: int) -> tuple[int, int]:
    chosen = [place for place in sorted(places) if owner(cell, place) == group
              or (group == "dummy" and owner(cell, place) == "corner")]
    return chosen[nth]


def edit(source: Path, target: Path, cell, case: dict) -> None:
    """Write target as the built layout source with the case's edits applied."""
    if case.get("missing"):
        return
    if "garble" in case:
        target.write_text(case["garble"])
        return
    layout = db.Layout()
    layout.read(str(source))
    top = layout.top_cell()
    if case.get("empty"):
        empty = db.Layout()
        empty.create_cell(top.name)
        empty.write(str(target))
        return
    if "retype" in case:
        index = layout.find_layer(*case["retype"]["from"])
        assert index is not None, f"{source} has no layer {case['retype']['from']}"
        layout.set_info(index, db.LayerInfo(*case["retype"]["to"]))
    places = unit_places(layout, top, cell) if hasattr(cell, "unit_groups") else {}
    xs = sorted({instance.trans.disp.x for instance in places.values()})
    ys = sorted({instance.trans.disp.y for instance in places.values()})
    for step in case.get("clear", []):
        instance = places[pick(places, cell, step["unit"], step["nth"])]
        box = instance.bbox()
        if "below" in step:
            window = db.Region(db.Box(box.left, box.bottom - nm(step["below"]), box.right, box.bottom))
        else:
            window = db.Region(db.Box(box.left, box.bottom, box.left + xs[1] - xs[0], box.bottom + ys[1] - ys[0]))
        top.flatten(-1, True)
        index = layout.find_layer(*LAYERS[step["layer"]])
        kept = db.Region(top.shapes(index)) - window
        top.shapes(index).clear()
        top.shapes(index).insert(kept)
        places = {}
    for step in case.get("draw", []):
        top.shapes(layout.layer(*LAYERS[step["layer"]])).insert(db.Box(*(nm(value) for value in step["box"])))
    for step in case.get("move", []):
        instance = places[pick(places, cell, step["unit"], step["nth"])]
        dx, dy = step["by"]
        instance.transform(db.Trans(db.Vector(dx, dy)))
    for step in case.get("delete", []):
        places[pick(places, cell, step["unit"], step["nth"])].delete()
    layout.write(str(target))


def contact_runs(start: int, end: int, gaps: list[tuple[int, int]]) -> list[tuple[int, int]]:
    """Cuts along one side from start to end, leaving each gap (at, length) exactly open."""
    runs, low = [], start
    for at, length in sorted(gaps):
        runs.append((low, at))
        low = at + length
    runs.append((low, end))
    cuts = []
    for low, high in runs:
        if high - low < CUT:
            continue
        position = low
        while position + CUT <= high:
            cuts.append((position, position + CUT))
            position += PITCH
        cuts.append((high - CUT, high))
    return cuts


def draw_ring(path: Path, name: str, ring: dict) -> None:
    """A tap ring drawn straight in klayout.db, with its hole's lower left corner at the origin."""
    inner_w, inner_h = (nm(value) for value in ring.get("inner", [20, 10]))
    width = nm(ring.get("width", 0.5))
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    hole = db.Box(0, 0, inner_w, inner_h)
    outer = hole.enlarged(width, width)

    def layer(key: str) -> db.Shapes:
        return top.shapes(layout.layer(*LAYERS[key]))

    def along(side: str, low: int, high: int, inset: int) -> db.Box:
        if side == "bottom":
            return db.Box(low, outer.bottom + inset, high, hole.bottom - inset)
        if side == "top":
            return db.Box(low, hole.top + inset, high, outer.top - inset)
        if side == "left":
            return db.Box(outer.left + inset, low, hole.left - inset, high)
        return db.Box(hole.right + inset, low, outer.right - inset, high)

    spans = {"bottom": (hole.left, hole.right), "top": (hole.left, hole.right),
             "left": (hole.bottom, hole.top), "right": (hole.bottom, hole.top)}
    inset = (width - CUT) // 2
    for copy in range(ring.get("rings", 1)):
        shift = db.Trans(db.Vector(copy * (outer.width() + 5000), 0))
        loop = db.Region(outer) - db.Region(hole)
        for key in ("tap", "li1", "met1"):
            region = loop.dup()
            for cut in ring.get("cuts", []):
                if cut["layer"] == key:
                    start = spans[cut["side"]][0] + nm(cut["at"])
                    region -= db.Region(along(cut["side"], start, start + nm(cut["length"]), -10))
            layer(key).insert(region.transformed(shift))
        for contact in ("licon", "mcon"):
            for side, (start, end) in spans.items():
                gaps = [(start + nm(gap["at"]), nm(gap["length"])) for gap in ring.get("gaps", [])
                        if gap["contact"] == contact and gap["side"] == side]
                for low, high in contact_runs(start, end, gaps):
                    layer(contact).insert(along(side, low, high, inset).transformed(shift))
    for device in ring.get("devices", []):
        layer(device["layer"]).insert(db.Box(*(nm(value) for value in device["box"])))
    layout.write(str(path))
