from pathlib import Path

import klayout.db as db

from ..kit import Kit
from .common import Canvas, grid, make_device, make_ring, make_tap, shapes_of, straps

GAP_X = 1000
PAD = 400
BUS = 500
BUS_SPACE = 400
SPINE = 600
SPINE_SPACE = 600
RING = 500
RING_CLEAR = 1000
TAP = 500
TAP_SPACE = 600
TAP_GAP = 700
IMPLANTS = ("nsdm", "psdm", "hvntm")


def build(cell, kit: Kit, run: Path, out: Path) -> Path:
    """A mirror or a pair: a grid of multi-finger units in a ring of dummies, each row with its source and
    drain buses below it and its gate buses above it, all in met2, joined by met3 spines on the left."""
    canvas = Canvas.new(cell.name)
    unit = make_device(kit, run, canvas, f"{cell.name}_unit", cell.model, {
        "w": cell.w, "l": cell.l, "nf": cell.fingers, "guard": 0, "topc": 1, "botc": 0})
    layout = canvas.layout
    frame = unit.bbox()
    _, stripes, bar = straps(unit, layout, cell.fingers)

    placement = cell.placement()
    columns, rows = cell.columns + 2, cell.rows + 2
    gate_of = {"in": "in", "out": "in", "da": "ga", "db": "gb"}

    def owner(i: int, j: int) -> str:
        return placement.get((i - 1, j - 1), "dummy")

    # nets of each row's buses, source first
    drains, gates = [], []
    for j in range(rows):
        present = sorted({owner(i, j) for i in range(columns)} - {"dummy"})
        drains.append(["s"] + present)
        gates.append(sorted({gate_of[name] for name in present}))
    nets = ["s"] + sorted({name for row in drains for name in row} - {"s"}) + \
        sorted({name for row in gates for name in row} - {name for row in drains for name in row})

    pitch_x = grid(frame.width() + GAP_X)
    top_reach = max(frame.top, bar.top + PAD)
    # every row gets the bands of the fullest row, so that the rows lie on one pitch
    drain_band = BUS_SPACE + max(map(len, drains)) * (BUS + BUS_SPACE)
    gate_band = BUS_SPACE + max(map(len, gates)) * (BUS + BUS_SPACE)
    pitch_y = grid(2 * TAP_SPACE + TAP + drain_band + top_reach - frame.bottom + gate_band)
    bus_y, origin_y, tap_y = {}, [], []
    for j in range(rows):
        cursor = j * pitch_y
        tap_y.append(cursor + TAP_SPACE)
        cursor += 2 * TAP_SPACE + TAP
        for k, net in enumerate(drains[j]):
            bus_y[(j, "drain", net)] = cursor + BUS_SPACE + k * (BUS + BUS_SPACE)
        origin_y.append(cursor + drain_band - frame.bottom)
        cursor = origin_y[j] + top_reach
        for k, net in enumerate(gates[j]):
            bus_y[(j, "gate", net)] = cursor + BUS_SPACE + k * (BUS + BUS_SPACE)
    cursor = rows * pitch_y

    spine_x = {net: -(len(nets) - k) * (SPINE + SPINE_SPACE) for k, net in enumerate(nets)}
    left = min(spine_x.values())
    right = (columns - 1) * pitch_x + frame.width()

    def origin(i: int, j: int) -> db.Vector:
        return db.Vector(i * pitch_x - frame.left, origin_y[j])

    def pad_on(x_mid: int, y: int) -> db.Box:
        return db.Box(x_mid - PAD // 2, y, x_mid + PAD // 2, y + BUS)

    # units and their straps
    for j in range(rows):
        for i in range(columns):
            shift = origin(i, j)
            canvas.place(unit, shift.x, shift.y)
            name = owner(i, j)
            here = [box.moved(shift) for box in stripes]
            joined = bar.moved(shift)
            canvas.box("met1", joined.left, joined.bottom, joined.right, joined.top)
            if name == "dummy":
                canvas.box("met1", here[0].left, here[0].top - 10, here[-1].right, joined.top)
            for index, strap in enumerate(here):
                net = "s" if name == "dummy" or index % 2 == 0 else name
                y = bus_y[(j, "drain", net)]
                x_mid = strap.center().x
                canvas.box("met1", strap.left, y, strap.right, strap.bottom + 10)
                canvas.via("via1", pad_on(x_mid, y))
            if name != "dummy":
                y = bus_y[(j, "gate", gate_of[name])]
                x_mid = joined.center().x
                canvas.box("met1", x_mid - PAD // 2, joined.bottom, x_mid + PAD // 2, y + BUS)
                canvas.via("via1", pad_on(x_mid, y))

    # implants and markers, one piece for each row
    for j in range(rows):
        first, last = frame.moved(origin(0, j)), frame.moved(origin(columns - 1, j))
        for layer in IMPLANTS:
            for reach in shapes_of(unit, layout, layer):
                canvas.box(layer, first.left + reach.left - frame.left, first.bottom + reach.bottom - frame.bottom,
                           last.right + reach.right - frame.right, first.top + reach.top - frame.top)

    # buses out to the spines, and the spines
    for (j, _, net), y in bus_y.items():
        canvas.box("met2", spine_x[net] - 10, y, right, y + BUS)
        canvas.via("via2", db.Box(spine_x[net], y, spine_x[net] + SPINE, y + BUS))
    low, high = min(bus_y.values()), max(bus_y.values()) + BUS
    for net, x in spine_x.items():
        ys = [y for (_, _, name), y in bus_y.items() if name == net]
        canvas.box("met3", x, min(ys), x + SPINE, max(ys) + BUS)
        canvas.pin("met3", net, db.Box(x, min(ys), x + SPINE, min(ys) + BUS))

    # ring, and a tap strip under every row that keeps each diffusion near a tap; a strip's diffusion
    # stops short of the ring so that the ring stays one tap loop with one hole
    inner = db.Box(left - RING_CLEAR, min(low, min(tap_y)) - RING_CLEAR, right + RING_CLEAR,
                   max(high, cursor) + RING_CLEAR)
    kind = "ptap" if cell.device == "nfet" else "ntap"
    strip = make_tap(kit, run, canvas, f"{cell.name}_tap", kind, inner.width() + 20, TAP, TAP_GAP + 10)
    for y in tap_y:
        canvas.place(strip, inner.left - 10, y)
    _, outer = make_ring(kit, run, canvas, f"{cell.name}_ring", kind, inner, RING)
    if cell.device == "pfet":
        well = outer.enlarged(600, 600)
        canvas.box("nwell", well.left, well.bottom, well.right, well.top)
    canvas.box("hvi", outer.left - 200, outer.bottom - 200, outer.right + 200, outer.top + 200)
    canvas.pin("met1", "b", db.Box(outer.left, outer.bottom, outer.left + RING, outer.bottom + RING))
    return canvas.write(out)
