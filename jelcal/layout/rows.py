import math
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from ..cells import LEAF_RING, Leaf, LeafDevice, number_tag
from ..kit import Kit
from ..magic import MagicError
from .common import LAYERS, Canvas, bbox_of, grid, make_device, make_ring, make_tap, nm, straps

GAP_X = 1000
TAP = 500
TAP_CLEAR = 600
CHANNEL_CLEAR = 500
TRACK = 350
TRACK_SPACE = 400
ROW_SPACE = 600
SPINE = 500
SPINE_SPACE = 500
SPINE_CLEAR = 1000
# a spine's least distance from a device's frame
SPINE_MARGIN = 250
STRAP = 180
WELL_ENCLOSURE = 600
WELL_SPACE = 2500
RING = 500
RING_CLEAR = 1500
EDGE = 200
ROW_ASPECT = 3.0
# diffusion further above its strip than this gets tap columns on both sides (latch-up, 15 um to a tap)
LATCH_REACH = 13000
COLUMN_GAP = 700
VIA2_PITCH = 420

# pads around a via cut, nm: half widths in x and y
VIA1_CUT = 75
VIA1_PAD = (130, 165)
VIA2_CUT = 100
VIA2_PAD = (140, 185)
PAD_BRIDGE = 300
TRACK_END = 250


@dataclass
class Drawn:
    """One distinct device as Magic drew it, in its own coordinates."""
    cell: db.Cell
    frame: db.Box
    diff: db.Box
    stripes: list[db.Box]
    bar: db.Box
    well: db.Box | None


@dataclass
class Placed:
    device: LeafDevice
    drawn: Drawn
    at: db.Vector

    def box(self, box: db.Box) -> db.Box:
        return box.moved(self.at)

    @property
    def frame(self) -> db.Box:
        return self.box(self.drawn.frame)

    @property
    def top(self) -> int:
        return max(self.frame.top, self.box(self.drawn.bar).top)

    def terminals(self) -> list[tuple[str, str, db.Box]]:
        """(net, kind, shape) of every stripe and the gate bar; stripes alternate source and drain."""
        found = []
        for index, stripe in enumerate(self.drawn.stripes):
            found.append((self.device.s if index % 2 == 0 else self.device.d, "stripe", self.box(stripe)))
        found.append((self.device.g, "gate", self.box(self.drawn.bar)))
        return found


@dataclass
class Group:
    """Devices that share one strip: a pfet well for one bulk net, or a run of nfets."""
    net: str
    devices: list[LeafDevice]
    width: int = 0


@dataclass
class Row:
    kind: str
    groups: list[Group]
    placed: list[Placed] = field(default_factory=list)
    strips: list[tuple[str, db.Box]] = field(default_factory=list)
    wells: list[db.Box] = field(default_factory=list)
    tracks: dict[str, int] = field(default_factory=dict)
    columns: list[tuple[str, db.Box]] = field(default_factory=list)


def device_name(cell: Leaf, device: LeafDevice) -> str:
    return f"{cell.name}_{device.device[0]}_w{number_tag(device.w)}l{number_tag(device.l)}_f{device.fingers}"


def draw_device(kit: Kit, run: Path, canvas: Canvas, name: str, device: LeafDevice) -> Drawn:
    cell = make_device(kit, run, canvas, name, device.model, {
        "w": device.w / device.fingers, "l": device.l, "nf": device.fingers, "guard": 0, "topc": 1, "botc": 0})
    layout = canvas.layout
    trim_length(cell, layout, device)
    diff, stripes, bar = straps(cell, layout, device.fingers)
    well = bbox_of(cell, layout, "nwell") if device.device == "pfet" else None
    return Drawn(cell, cell.bbox(), diff, stripes, bar, well)


def trim_length(cell: db.Cell, layout: db.Layout, device: LeafDevice) -> None:
    """Magic's generator centres the gate on its origin and rounds half the length to its 10 nm grid, so
    a length that lies on the 5 nm grid only comes out 5 nm long; the poly loses those 5 nm on its right."""
    index = layout.find_layer(*LAYERS["poly"])
    want = nm(device.l)
    gates = [shape for shape in cell.shapes(index).each() if shape.is_box()]
    lengths = {shape.box.width() for shape in gates}
    if lengths == {want}:
        return
    if lengths != {want + 5}:
        raise MagicError(f"{cell.name}: gate poly {sorted(lengths)} nm wide, expected {want} nm")
    for shape in gates:
        box = shape.box
        shape.box = db.Box(box.left, box.bottom, box.right - 5, box.top)


def split_rows(groups: list[Group], target: int) -> list[list[Group]]:
    rows, width = [[]], 0
    for group in groups:
        if rows[-1] and width + group.width > target:
            rows.append([])
            width = 0
        rows[-1].append(group)
        width += group.width
    return rows


def channel_nets(row: Row) -> list[str]:
    """Nets that need a track above the row, in the order their terminals meet it from the left."""
    nets = []
    for placed in row.placed:
        for net, kind, _ in placed.terminals():
            if kind == "stripe" and net == strip_net(row, placed):
                continue
            if net not in nets:
                nets.append(net)
    for net, _ in row.strips:
        if row.kind == "pfet" and net not in nets:
            nets.append(net)
    return nets


def strip_net(row: Row, placed: Placed) -> str:
    return LEAF_RING if row.kind == "nfet" else placed.device.b


def assign_tracks(nets: list[str], bottom: int) -> dict[str, int]:
    return {net: bottom + index * (TRACK + TRACK_SPACE) for index, net in enumerate(nets)}


def plan_groups(devices: list[LeafDevice], drawn: dict, kind: str) -> list[Group]:
    """nfets one by one, pfets in one group for each bulk net; taller devices first within each."""
    def height(device: LeafDevice) -> int:
        return -drawn[device].frame.height()

    if kind == "nfet":
        groups = [Group(LEAF_RING, [device]) for device in sorted(devices, key=height)]
        for group in groups:
            group.width = drawn[group.devices[0]].frame.width() + GAP_X
        return groups
    order = []
    for device in devices:
        if device.b not in order:
            order.append(device.b)
    groups = [Group(net, sorted((d for d in devices if d.b == net), key=height)) for net in order]
    for group in groups:
        group.width = (2 * WELL_ENCLOSURE + sum(drawn[d].frame.width() + GAP_X for d in group.devices)
                       + 2 * SPINE + WELL_SPACE)
    return groups


class Builder:
    def __init__(self, cell: Leaf, kit: Kit, run: Path):
        self.cell, self.kit, self.run = cell, kit, run
        self.canvas = Canvas.new(cell.name)
        self.met2_pads: dict[tuple[str, int], list[db.Box]] = {}
        self.track_reach: dict[tuple[str, int], list[int]] = {}
        self.taps = 0

    def draw(self) -> Canvas:
        cell, canvas = self.cell, self.canvas
        drawn = {}
        by_name = {}
        for device in cell.devices:
            name = device_name(cell, device)
            if name not in by_name:
                by_name[name] = draw_device(self.kit, self.run, canvas, name, device)
            drawn[device] = by_name[name]

        groups = {}
        for kind in ("nfet", "pfet"):
            devices = [device for device in cell.devices if device.device == kind]
            if devices:
                groups[kind] = plan_groups(devices, drawn, kind)
        area = sum(drawn[d].frame.width() * drawn[d].frame.height() for d in cell.devices)
        widest = max(group.width for kind in groups for group in groups[kind])
        target = max(widest, int(math.sqrt(ROW_ASPECT * area)))
        rows = [Row(kind, part) for kind in groups for part in split_rows(groups[kind], target)]

        # rows bottom up, each with its strip below and its channel above
        y = 0
        well_top = None
        for row in rows:
            if row.kind == "pfet" and well_top is not None:
                y = max(y, well_top + WELL_SPACE + WELL_ENCLOSURE)
            self.place_row(row, drawn, y)
            top = max(placed.top for placed in row.placed)
            nets = channel_nets(row)
            row.tracks = assign_tracks(nets, grid(top + CHANNEL_CLEAR))
            y = max(row.tracks.values()) + TRACK + ROW_SPACE
            if row.wells:
                well_top = max(well.top for well in row.wells)
        self.rows = rows

        for row in rows:
            self.wire_row(row)
        self.finish(rows)
        return canvas

    def place_row(self, row: Row, drawn: dict, y: int) -> None:
        canvas = self.canvas
        strip_top = y + TAP
        x = 0
        column_before = False

        def column(left: int, net: str, top: int) -> int:
            row.columns.append((net, db.Box(left, strip_top + COLUMN_GAP, left + TAP, top)))
            return left + TAP + TAP_CLEAR

        for group in row.groups:
            start = x + (WELL_ENCLOSURE if row.kind == "pfet" else 0)
            cursor = start
            members = []
            if row.kind == "pfet":
                column_before = False
            for device in group.devices:
                shape = drawn[device]
                lift = grid(strip_top + TAP_CLEAR - shape.frame.bottom)
                tall = shape.diff.top + lift - strip_top > LATCH_REACH
                if tall and not column_before:
                    cursor = column(cursor, group.net, shape.diff.top + lift)
                at = db.Vector(grid(cursor - shape.frame.left), lift)
                canvas.place(shape.cell, at.x, at.y)
                placed = Placed(device, shape, at)
                row.placed.append(placed)
                members.append(placed)
                cursor = placed.frame.right + GAP_X
                if tall:
                    cursor = column(placed.frame.right + TAP_CLEAR, group.net, placed.box(shape.diff).top)
                column_before = tall
            if row.kind == "pfet":
                # well tap strip under the group, reaching past it to a strap column on the right
                strap_right = cursor + 2 * SPINE
                strip = db.Box(start, y, strap_right, strip_top)
                row.strips.append((group.net, strip))
                diffs = [placed.box(placed.drawn.diff) for placed in members]
                body = strip
                for box in diffs + [box for net, box in row.columns if net == group.net]:
                    body += box
                well = body.enlarged(WELL_ENCLOSURE, WELL_ENCLOSURE)
                for placed in members:
                    well += placed.box(placed.drawn.well)
                canvas.box("nwell", well.left, well.bottom, well.right, well.top)
                row.wells.append(well)
                x = well.right + WELL_SPACE
            else:
                x = cursor
        if row.kind == "nfet":
            right = max(placed.frame.right for placed in row.placed)
            row.strips.append((LEAF_RING, db.Box(0, y, right, strip_top)))

    def via_stack(self, net: str, x: int, track: int, from_met1: bool) -> None:
        """via1 (when the strap is met1) and via2 at the centre of a track."""
        canvas = self.canvas
        cy = track + TRACK // 2
        if from_met1:
            canvas.square("via1", x, cy, VIA1_CUT)
            canvas.box("met1", x - VIA1_PAD[0], cy - VIA1_PAD[1], x + VIA1_PAD[0], cy + VIA1_PAD[1])
        cuts = self.track_reach.setdefault((net, track), [])
        if all(abs(x - other) >= VIA2_PITCH for other in cuts):
            canvas.square("via2", x, cy, VIA2_CUT)
        pad = db.Box(x - VIA2_PAD[0], cy - VIA2_PAD[1], x + VIA2_PAD[0], cy + VIA2_PAD[1])
        self.met2_pads.setdefault((net, track), []).append(pad)
        cuts.append(x)


    def strap_up(self, net: str, x: int, y: int, track: int) -> None:
        """via1 onto met1 at (x, y) and a met2 strap from there to the net's track."""
        canvas = self.canvas
        self.canvas.square("via1", x, y, VIA1_CUT)
        for layer in ("met1", "met2"):
            canvas.box(layer, x - VIA1_PAD[0], y - VIA1_PAD[1], x + VIA1_PAD[0], y + VIA1_PAD[1])
        canvas.box("met2", x - STRAP // 2, y, x + STRAP // 2, track + TRACK // 2)
        self.via_stack(net, x, track, from_met1=False)

    def wire_row(self, row: Row) -> None:
        canvas = self.canvas
        kind = "ptap" if row.kind == "nfet" else "ntap"
        strips = dict(row.strips)
        for placed in row.placed:
            own = strip_net(row, placed)
            for net, terminal, shape in placed.terminals():
                x = shape.center().x
                if terminal == "gate":
                    track = row.tracks[net]
                    canvas.box("met1", x - VIA1_PAD[0], shape.bottom, x + VIA1_PAD[0],
                               track + TRACK // 2 + VIA1_PAD[1])
                    self.via_stack(net, x, track, from_met1=True)
                elif net == own:
                    canvas.box("met1", shape.left, strips[own].top - 10, shape.right, shape.bottom + 10)
                else:
                    self.strap_up(net, x, shape.bottom + VIA1_PAD[1], row.tracks[net])

        # tap columns, joined to their strip in met1
        for net, box in row.columns:
            self.place_tap(f"column_{self.taps}", kind, box)
            canvas.box("met1", box.left, strips[net].top - 10, box.right, box.bottom + 10)

        # well taps, each strapped up to its bulk net's track; the nfet strips are drawn with the ring
        if row.kind == "pfet":
            for net, strip in row.strips:
                self.place_tap(f"welltap_{self.taps}", kind, strip)
                self.strap_up(net, strip.right - SPINE, strip.center().y, row.tracks[net])

    def place_spines(self, rows: list[Row], channels: dict[str, list[int]], spined: list[str]) -> dict[str, int]:
        """Left edge of each spine: in a gap that is free through every row the spine passes, where it
        adds the least track length, or else left of all rows."""
        row_of = {track: index for index, row in enumerate(rows) for track in row.tracks.values()}
        pitch = SPINE + SPINE_SPACE
        frames, pads = [], []
        for row in rows:
            spans = [(placed.frame.left, placed.frame.right) for placed in row.placed]
            if row.kind == "pfet":
                spans += [(strip.right - SPINE - VIA2_PAD[0], strip.right - SPINE + VIA2_PAD[0])
                          for _, strip in row.strips]
            frames.append(sorted(spans))
            pads.append(sorted((box.left, box.right) for (_, track), boxes in self.met2_pads.items()
                               if track in row.tracks.values() for box in boxes))
        placed: list[tuple[int, int, int]] = []
        found = {}
        for net in spined:
            tracks = sorted(channels[net])
            first, last = row_of[tracks[0]], row_of[tracks[-1]]
            crossed = [pads[first]] + [spans for index in range(first + 1, last + 1)
                                       for spans in (frames[index], pads[index])]
            candidates = [-SPINE_CLEAR - (index + 1) * pitch for index in range(len(spined))]
            for spans in crossed:
                if not spans:
                    continue
                edges = [spans[0][0] - SPINE_MARGIN - SPINE] + [right + SPINE_MARGIN for _, right in spans]
                candidates += edges
                for (_, right), (left, _) in zip(spans, spans[1:]):
                    candidates.append((right + left - SPINE) // 2)

            def free(x: int) -> bool:
                for spans in crossed:
                    if any(x - SPINE_MARGIN < right and left < x + SPINE + SPINE_MARGIN for left, right in spans):
                        return False
                return all(abs(x - other) >= pitch or high < tracks[0] or low > tracks[-1]
                           for other, low, high in placed)

            def cost(x: int) -> int:
                extra = 0
                for track in tracks:
                    reach = self.track_reach[(net, track)]
                    extra += max(0, min(reach) - x) + max(0, x + SPINE - max(reach))
                return extra

            x = min((grid(x) for x in candidates if free(grid(x))), key=lambda x: (cost(x), x))
            found[net] = x
            placed.append((x, tracks[0], tracks[-1]))
        return found

    def place_tap(self, name: str, kind: str, box: db.Box) -> None:
        tap = make_tap(self.kit, self.run, self.canvas, f"{self.cell.name}_{name}", kind, box.width(), box.height())
        self.taps += 1
        self.canvas.place(tap, box.left, box.bottom)

    def finish(self, rows: list[Row]) -> None:
        canvas, cell = self.canvas, self.cell
        channels: dict[str, list[int]] = {}
        for row in rows:
            for net, track in row.tracks.items():
                channels.setdefault(net, []).append(track)
        spined = [net for net, tracks in channels.items() if len(tracks) > 1 and net != LEAF_RING]
        spine_x = self.place_spines(rows, channels, spined)
        content_right = max(max(placed.frame.right for placed in row.placed) for row in rows)
        content_right = max([content_right] + [strip.right for row in rows for _, strip in row.strips]
                            + [well.right for row in rows for well in row.wells])
        content_left = min([0] + [x for x in spine_x.values()] + [well.left for row in rows for well in row.wells])
        low = min(min(strip.bottom for _, strip in row.strips) for row in rows)
        low = min([low] + [well.bottom for row in rows for well in row.wells])
        high = max(max(row.tracks.values()) + TRACK for row in rows)
        high = max([high] + [well.top for row in rows for well in row.wells])
        inner = db.Box(content_left - RING_CLEAR, low - RING_CLEAR, content_right + RING_CLEAR, high + RING_CLEAR)
        outer = inner.enlarged(RING, RING)
        edge = outer.left - EDGE

        # nfet strips reach into the ring on both sides, with their diffusion stopping short of it
        for row in rows:
            if row.kind != "nfet":
                continue
            _, strip = row.strips[0]
            tap = make_tap(self.kit, self.run, canvas, f"{cell.name}_tap_{rows.index(row)}", "ptap",
                           inner.width() + 20, TAP, RING_CLEAR - 300)
            canvas.place(tap, inner.left - 10, strip.bottom)
        make_ring(self.kit, self.run, canvas, f"{cell.name}_ring", "ptap", inner, RING)

        # same-track pads close together become one piece
        for pads in self.met2_pads.values():
            pads.sort(key=lambda box: box.left)
            for box in pads:
                canvas.box("met2", box.left, box.bottom, box.right, box.top)
            for first, second in zip(pads, pads[1:]):
                if second.left - first.right < PAD_BRIDGE:
                    canvas.box("met2", first.left, first.bottom, second.right, first.top)

        # spines, tracks and ports
        labelled = set()
        for net, tracks in channels.items():
            for track in sorted(tracks):
                reach = self.track_reach[(net, track)]
                left = min(reach) - TRACK_END
                right = max(reach) + TRACK_END
                if net in spine_x:
                    left = min(left, spine_x[net])
                    right = max(right, spine_x[net] + SPINE)
                    self.canvas.square("via2", spine_x[net] + SPINE // 2, track + TRACK // 2, VIA2_CUT)
                if net == LEAF_RING:
                    left = min(left, outer.left)
                    x = outer.left + RING // 2
                    self.canvas.square("via1", x, track + TRACK // 2, VIA1_CUT)
                    self.canvas.square("via2", x, track + TRACK // 2, VIA2_CUT)
                    canvas.box("met1", outer.left, track, inner.left, track + TRACK)
                    canvas.box("met2", outer.left, track, inner.left, track + TRACK)
                if net in cell.ports and net not in labelled:
                    canvas.pin("met3", net, db.Box(edge, track, edge + TRACK, track + TRACK))
                    left = edge
                    labelled.add(net)
                canvas.box("met3", left, track, right, track + TRACK)
            if net in spine_x:
                canvas.box("met2", spine_x[net], min(tracks), spine_x[net] + SPINE, max(tracks) + TRACK)

        # the ring's net takes its port at the lower left corner when no track carries it
        if LEAF_RING in cell.ports and LEAF_RING not in labelled:
            x, y = outer.left + RING // 2, outer.bottom + RING // 2
            self.canvas.square("via1", x, y, VIA1_CUT)
            self.canvas.square("via2", x, y, VIA2_CUT)
            canvas.box("met2", outer.left, outer.bottom, outer.left + RING, outer.bottom + RING)
            canvas.pin("met3", LEAF_RING, db.Box(edge, outer.bottom, outer.left + RING, outer.bottom + RING))

        canvas.box("hvi", outer.left - EDGE, outer.bottom - EDGE, outer.right + EDGE, outer.top + EDGE)


def build(cell: Leaf, kit: Kit, run: Path, out: Path) -> Path:
    builder = Builder(cell, kit, run)
    return builder.draw().write(out)
