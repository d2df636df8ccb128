from pathlib import Path

import klayout.db as db

from ..cells import DEVICES, CapSwitch
from ..kit import Kit
from .common import Canvas, bbox_of, grid, make_device, make_ring, make_tap, straps

PAD = 400
BUS = 500
BUS_SPACE = 400
SPINE = 600
SPINE_SPACE = 600
WELL_GAP = 2500
TAP = 500
TAP_GAP = 1000
WELL_ENCLOSURE = 600
RING = 500
RING_CLEAR = 2000


def build(cell: CapSwitch, kit: Kit, run: Path, out: Path) -> Path:
    """The multi-finger nfet between d and s, and to its right the pfet that pulls d to vdd, in its own well
    with an ntap strip; buses in met2 below (s, d, vdd) and above (ctl), met3 spines on the left."""
    canvas = Canvas.new(cell.name)
    layout = canvas.layout
    switch = make_device(kit, run, canvas, f"{cell.name}_switch", DEVICES["nfet"], {
        "w": cell.w, "l": cell.l, "nf": cell.fingers, "guard": 0, "topc": 1, "botc": 0})
    pull = make_device(kit, run, canvas, f"{cell.name}_pull", DEVICES["pfet"], {
        "w": cell.pull_w, "l": cell.pull_l, "nf": 1, "guard": 0, "topc": 1, "botc": 0})
    _, switch_stripes, switch_bar = straps(switch, layout, cell.fingers)
    _, pull_stripes, pull_bar = straps(pull, layout, 1)
    switch_frame, pull_frame = switch.bbox(), pull.bbox()
    pull_well = bbox_of(pull, layout, "nwell")

    nets = ["s", "d", "vdd"]
    bus_y = {net: BUS_SPACE + k * (BUS + BUS_SPACE) for k, net in enumerate(nets)}
    base = BUS_SPACE + len(nets) * (BUS + BUS_SPACE)
    height = max(switch_frame.height(), pull_frame.height())
    switch_at = db.Vector(-switch_frame.left, grid(base - switch_frame.bottom))
    pull_x = grid(switch_frame.width() + WELL_GAP)
    pull_at = db.Vector(pull_x - pull_frame.left, grid(base - pull_frame.bottom))
    canvas.place(switch, switch_at.x, switch_at.y)
    canvas.place(pull, pull_at.x, pull_at.y)
    top = base + height + PAD
    bus_y["ctl"] = grid(max(switch_bar.moved(switch_at).top, pull_bar.moved(pull_at).top) + PAD + BUS_SPACE)

    def pad_on(x_mid: int, y: int) -> db.Box:
        return db.Box(x_mid - PAD // 2, y, x_mid + PAD // 2, y + BUS)

    def strap_down(strap: db.Box, net: str) -> None:
        y = bus_y[net]
        canvas.box("met1", strap.left, y, strap.right, strap.bottom + 10)
        canvas.via("via1", pad_on(strap.center().x, y))

    def gate_up(bar: db.Box) -> None:
        canvas.box("met1", bar.left, bar.bottom, bar.right, bar.top)
        x_mid = bar.center().x
        canvas.box("met1", x_mid - PAD // 2, bar.bottom, x_mid + PAD // 2, bus_y["ctl"] + BUS)
        canvas.via("via1", pad_on(x_mid, bus_y["ctl"]))

    for index, strap in enumerate(switch_stripes):
        strap_down(strap.moved(switch_at), "s" if index % 2 == 0 else "d")
    for index, strap in enumerate(pull_stripes):
        strap_down(strap.moved(pull_at), "vdd" if index == 0 else "d")
    gate_up(switch_bar.moved(switch_at))
    gate_up(pull_bar.moved(pull_at))

    # well contact right of the pfet, and one well over both
    diff = bbox_of(pull, layout, "diff").moved(pull_at)
    well = pull_well.moved(pull_at)
    tap_x = grid(max(diff.right, pull_frame.moved(pull_at).right) + TAP_GAP)
    tap = make_tap(kit, run, canvas, f"{cell.name}_welltap", "ntap", TAP, diff.height())
    canvas.place(tap, tap_x, diff.bottom)
    tap_box = db.Box(tap_x, diff.bottom, tap_x + TAP, diff.top)
    strap_down(tap_box, "vdd")
    whole = diff.enlarged(WELL_ENCLOSURE, WELL_ENCLOSURE) + tap_box.enlarged(WELL_ENCLOSURE, WELL_ENCLOSURE) + well
    canvas.box("nwell", whole.left, whole.bottom, whole.right, whole.top)

    # buses to the spines on the left
    right = tap_box.right
    spine_x = {net: -(len(bus_y) - k) * (SPINE + SPINE_SPACE) for k, net in enumerate(bus_y)}
    for net, y in bus_y.items():
        canvas.box("met2", spine_x[net] - 10, y, right, y + BUS)
        canvas.via("via2", db.Box(spine_x[net], y, spine_x[net] + SPINE, y + BUS))
        canvas.box("met3", spine_x[net], bus_y["s"], spine_x[net] + SPINE, y + BUS)
        canvas.pin("met3", net, db.Box(spine_x[net], bus_y["s"], spine_x[net] + SPINE, bus_y["s"] + BUS))

    inner = db.Box(min(spine_x.values()) - RING_CLEAR, 0 - RING_CLEAR,
                   max(right, whole.right) + RING_CLEAR, max(top, bus_y["ctl"] + BUS, whole.top) + RING_CLEAR)
    _, outer = make_ring(kit, run, canvas, f"{cell.name}_ring", "ptap", inner, RING)
    canvas.box("hvi", outer.left - 200, outer.bottom - 200, outer.right + 200, outer.top + 200)
    canvas.pin("met1", "vss", db.Box(outer.left, outer.bottom, outer.left + RING, outer.bottom + RING))
    return canvas.write(out)
