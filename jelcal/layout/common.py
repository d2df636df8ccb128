from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from ..kit import Kit
from ..magic import MagicError, device_tcl, ring_tcl, run_magic, tap_tcl

DBU = 0.001

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "via4": (71, 44),
    "met5": (72, 20), "capm": (89, 44), "hvi": (75, 20), "hvntm": (125, 20), "nsdm": (93, 44),
    "psdm": (94, 20), "boundary": (235, 4),
}
LABEL_PURPOSE = {"li1": 5, "met1": 5, "met2": 5, "met3": 5, "met4": 5, "met5": 5}
PIN_PURPOSE = 16

# via rules, nm: cut, spacing, enclosure below, enclosure above
VIAS = {
    "via1": ("met1", "met2", 150, 170, 85, 85),
    "via2": ("met2", "met3", 200, 200, 85, 65),
    "via3": ("met3", "met4", 200, 200, 90, 65),
}


def grid(value: int) -> int:
    """Round a length in nm up to a multiple of 10 nm, so that half of it stays on the 5 nm grid."""
    return -(-value // 10) * 10


def nm(value: float) -> int:
    return int(round(value / DBU))


@dataclass
class Canvas:
    layout: db.Layout
    top: db.Cell

    @classmethod
    def new(cls, name: str) -> "Canvas":
        layout = db.Layout()
        layout.dbu = DBU
        return cls(layout, layout.create_cell(name))

    def layer(self, name: str, purpose: int | None = None) -> int:
        number, datatype = LAYERS[name]
        return self.layout.layer(number, datatype if purpose is None else purpose)

    def box(self, name: str, x0: int, y0: int, x1: int, y1: int) -> db.Box:
        box = db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        self.top.shapes(self.layer(name)).insert(box)
        return box

    def square(self, name: str, x: int, y: int, half: int) -> db.Box:
        return self.box(name, x - half, y - half, x + half, y + half)

    def via(self, kind: str, box: db.Box) -> None:
        """Fill box (the overlap of the two metals) with cuts, and cover it in both metals."""
        lower, upper, cut, space, enc_low, enc_high = VIAS[kind]
        enclosure = max(enc_low, enc_high)
        inner = box.enlarged(-enclosure, -enclosure)
        if inner.width() < cut or inner.height() < cut:
            raise ValueError(f"{kind} box {box} is too small for one cut")
        columns = (inner.width() - cut) // (cut + space) + 1
        rows = (inner.height() - cut) // (cut + space) + 1
        x0 = inner.left + (inner.width() - columns * cut - (columns - 1) * space) // 2
        y0 = inner.bottom + (inner.height() - rows * cut - (rows - 1) * space) // 2
        shapes = self.top.shapes(self.layer(kind))
        for column in range(columns):
            for row in range(rows):
                x = x0 + column * (cut + space)
                y = y0 + row * (cut + space)
                shapes.insert(db.Box(x, y, x + cut, y + cut))
        self.top.shapes(self.layer(lower)).insert(box)
        self.top.shapes(self.layer(upper)).insert(box)

    def pin(self, name: str, net: str, box: db.Box) -> None:
        self.top.shapes(self.layer(name)).insert(box)
        self.top.shapes(self.layer(name, PIN_PURPOSE)).insert(box)
        self.top.shapes(self.layer(name, LABEL_PURPOSE[name])).insert(db.Text(net, db.Trans(box.center())))

    def place(self, cell: db.Cell, x: int, y: int) -> None:
        self.top.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Vector(x, y))))

    def import_gds(self, path: Path, name: str) -> db.Cell:
        source = db.Layout()
        source.read(str(path))
        tops = source.top_cells()
        if len(tops) != 1:
            raise MagicError(f"{path} holds {len(tops)} top cells, not one")
        # magic's boundary marker would clash once the cell is flattened
        boundary = source.find_layer(*LAYERS["boundary"])
        if boundary is not None:
            source.clear_layer(boundary)
        cell = self.layout.create_cell(name)
        cell.copy_tree(tops[0])
        return cell

    def write(self, path: Path) -> Path:
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))
        return path


def bbox_of(cell: db.Cell, layout: db.Layout, layer: str) -> db.Box:
    number, datatype = LAYERS[layer]
    index = layout.find_layer(number, datatype)
    if index is None:
        raise MagicError(f"{cell.name} has no {layer}")
    box = cell.bbox(index)
    if box.empty():
        raise MagicError(f"{cell.name} has no {layer}")
    return box


def shapes_of(cell: db.Cell, layout: db.Layout, layer: str) -> list[db.Box]:
    number, datatype = LAYERS[layer]
    index = layout.find_layer(number, datatype)
    if index is None:
        return []
    return [polygon.bbox() for polygon in db.Region(cell.begin_shapes_rec(index)).merged().each()]


def make_device(kit: Kit, run: Path, canvas: Canvas, name: str, generator: str, values: dict) -> db.Cell:
    run_magic(kit, run, device_tcl(name, generator, values), log_name=name)
    return canvas.import_gds(run / f"{name}.gds", name)


def make_ring(kit: Kit, run: Path, canvas: Canvas, name: str, kind: str, inner: db.Box, width: int) -> tuple[db.Cell, db.Box]:
    """Draw a tap ring whose hole is inner, and place it; returns the cell and its outer box."""
    outer = inner.enlarged(width, width)
    script = ring_tcl(name, kind, outer.width() * DBU, outer.height() * DBU, width * DBU)
    run_magic(kit, run, script, log_name=name)
    cell = canvas.import_gds(run / f"{name}.gds", name)
    canvas.place(cell, outer.left, outer.bottom)
    return cell, outer


def make_tap(kit: Kit, run: Path, canvas: Canvas, name: str, kind: str, length: int, width: int,
             reach: int = 0) -> db.Cell:
    run_magic(kit, run, tap_tcl(name, kind, length * DBU, width * DBU, reach * DBU), log_name=name)
    return canvas.import_gds(run / f"{name}.gds", name)


def straps(cell: db.Cell, layout: db.Layout, fingers: int) -> tuple[db.Box, list[db.Box], db.Box]:
    """A generated device's diffusion, its met1 source and drain stripes from the left, and the bar over
    its gate pads."""
    diff = bbox_of(cell, layout, "diff")
    metal = shapes_of(cell, layout, "met1")
    stripes = sorted((box for box in metal if box.overlaps(diff)), key=lambda box: box.left)
    pads = sorted((box for box in metal if box.bottom >= diff.top), key=lambda box: box.left)
    if len(stripes) != fingers + 1 or len(pads) != fingers:
        raise MagicError(f"{cell.name}: expected {fingers + 1} source and drain stripes and {fingers} gate pads in met1")
    return diff, stripes, db.Box(pads[0].left, pads[0].bottom, pads[-1].right, pads[0].top)
