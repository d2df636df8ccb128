from pathlib import Path

import klayout.db as db

from ..cells import MimArray, centroid_pattern
from ..kit import Kit
from .common import Canvas, bbox_of, grid, make_device, make_ring, shapes_of

LINE = 400
SPACE = 400
CLEAR = 300
GAP_X = 1400
GAP_Y = 2000
BUS_CLEAR = 1600
STRAP = 1000
BUS = 1000
RING = 500
RING_CLEAR = 1000


def build(cell: MimArray, kit: Kit, run: Path, out: Path) -> Path:
    canvas = Canvas.new(cell.name)
    unit = make_device(kit, run, canvas, f"{cell.name}_unit", "sky130_fd_pr__cap_mim_m3_1", {
        "w": cell.unit_w, "l": cell.unit_l, "nx": 1, "ny": 1, "ccov": cell.top_coverage,
        "bconnect": 0, "tconnect": 0})
    layout = canvas.layout
    plate = bbox_of(unit, layout, "met3")
    capm = bbox_of(unit, layout, "capm")
    m4 = shapes_of(unit, layout, "met4")
    contact = next(box for box in m4 if box.overlaps(capm))
    pad = next(box for box in m4 if not box.overlaps(capm))

    nets = [g.name for g in cell.groups] + ["vss"]
    line_offset = {net: capm.right + CLEAR + k * (LINE + SPACE) - plate.left for k, net in enumerate(nets)}
    plate_w = max(plate.width(), line_offset["vss"] + LINE + CLEAR)
    pitch_x = grid(plate_w + GAP_X)
    pitch_y = grid(plate.height() + GAP_Y)
    columns, rows = cell.columns + 2, cell.rows + 2
    pattern = centroid_pattern(cell.rows, cell.columns, cell.groups)

    def origin(i: int, j: int) -> tuple[int, int]:
        return i * pitch_x - plate.left, j * pitch_y - plate.bottom

    def shifted(box: db.Box, i: int, j: int) -> db.Box:
        return box.moved(db.Vector(*origin(i, j)))

    array_w = (columns - 1) * pitch_x + plate_w
    array_h = (rows - 1) * pitch_y + plate.height()

    # units, each plate widened over its lines
    owner = {}
    for i in range(columns):
        for j in range(rows):
            canvas.place(unit, *origin(i, j))
            inside = 1 <= i <= cell.columns and 1 <= j <= cell.rows
            owner[(i, j)] = pattern[(i - 1, j - 1)] if inside else "vss"
            x0, y0 = i * pitch_x, j * pitch_y
            canvas.box("met3", x0 + plate.width() - 10, y0, x0 + plate_w, y0 + plate.height())

    # dummies: top plate tied to the bottom plate
    for (i, j), net in owner.items():
        if net == "vss":
            top, side = shifted(contact, i, j), shifted(pad, i, j)
            canvas.box("met4", top.right - 10, top.center().y - STRAP // 2, side.right, top.center().y + STRAP // 2)

    # lines in met2 under each column, via2 from each plate to its own line
    bus_top = -BUS_CLEAR
    bus_y = {net: bus_top - (k + 1) * BUS - k * SPACE for k, net in enumerate(nets)}
    reach = {}
    for (i, j), net in owner.items():
        reach[(i, net)] = max(reach.get((i, net), 0), j)
    for (i, net), j in reach.items():
        x0 = i * pitch_x + line_offset[net]
        y1 = array_h if net == "vss" else j * pitch_y + plate.height() // 2 + LINE
        canvas.box("met2", x0, bus_y[net], x0 + LINE, y1)
    for (i, j), net in owner.items():
        x0 = i * pitch_x + line_offset[net]
        y_mid = j * pitch_y + plate.height() // 2
        canvas.via("via2", db.Box(x0, y_mid - LINE, x0 + LINE, y_mid + LINE))

    # buses in met3 under the array, out to the left edge
    left_edge = -RING_CLEAR - RING - BUS
    right_end = (columns - 1) * pitch_x + line_offset["vss"] + LINE
    for net in nets:
        y0 = bus_y[net]
        canvas.box("met3", left_edge, y0, right_end, y0 + BUS)
        for (i, line_net) in reach:
            if line_net == net:
                x0 = i * pitch_x + line_offset[net]
                canvas.via("via2", db.Box(x0, y0, x0 + LINE, y0 + BUS))
        if net != "vss":
            canvas.pin("met3", net, db.Box(left_edge, y0, left_edge + BUS, y0 + BUS))

    # top plates: met4 straps up each active column to a bus in the last gap row, clear of the group lines
    bus_low = (cell.rows + 1) * pitch_y - GAP_Y // 2 - BUS // 2
    for i in range(1, cell.columns + 1):
        x_mid = shifted(contact, i, 1).center().x
        canvas.box("met4", x_mid - STRAP // 2, shifted(contact, i, 1).center().y, x_mid + STRAP // 2, bus_low + BUS)
    last = shifted(contact, cell.columns, 1).center().x + STRAP // 2
    canvas.box("met4", left_edge, bus_low, last, bus_low + BUS)
    canvas.pin("met4", "top", db.Box(left_edge, bus_low, left_edge + BUS, bus_low + BUS))

    # guard ring, joined to the vss bus on its left side
    inner = db.Box(-RING_CLEAR, min(bus_y.values()) - RING_CLEAR, array_w + RING_CLEAR, array_h + RING_CLEAR)
    _, outer = make_ring(kit, run, canvas, f"{cell.name}_ring", "ptap", inner, RING)
    y0 = bus_y["vss"]
    tie = db.Box(outer.left, y0, outer.left + RING, y0 + BUS)
    canvas.via("via2", tie)
    canvas.via("via1", tie)
    canvas.pin("met1", "vss", db.Box(outer.left, outer.bottom, outer.left + RING, outer.bottom + RING))
    return canvas.write(out)
