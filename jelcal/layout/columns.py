from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from ..cells import LEAF_RING, Leaf, LeafDevice
from ..kit import Kit
from ..magic import MagicError
from .common import Canvas, grid, make_ring, make_tap
from .rows import (CHANNEL_CLEAR, EDGE, RING, RING_CLEAR, STRAP, TAP, TAP_CLEAR, TRACK, TRACK_END, TRACK_SPACE,
                   VIA1_CUT, VIA1_PAD, VIA2_CUT, VIA2_PAD, WELL_ENCLOSURE, Drawn, device_name, draw_device)

COLUMN_GAP = 1000
PITCH = TRACK + TRACK_SPACE
# two verticals of different nets, one from each row, closer than this must not overlap in the channel:
# met2 straps with their via pads, met1 gates with theirs, and a gate's met2 pad beside a met2 strap
CLASH = {("stripe", "stripe"): 2 * VIA2_PAD[0] + 140, ("gate", "gate"): 2 * VIA1_PAD[0] + 140,
         ("gate", "stripe"): VIA2_PAD[0] + STRAP // 2 + 140, ("stripe", "gate"): VIA2_PAD[0] + STRAP // 2 + 140}
# the nwell keeps this far from the nfets' diffusion below it
WELL_CLEAR = 2000
VIA2_PITCH = 420
BRIDGE = 1000


@dataclass
class Terminal:
    net: str
    x: int
    end: int
    kind: str
    row: str


@dataclass
class Column:
    top: LeafDevice | None
    bottom: LeafDevice | None
    x: int = 0
    at: dict[str, db.Trans] = field(default_factory=dict)


def stripe_nets(device: LeafDevice) -> list[str]:
    return [device.s if index % 2 == 0 else device.d for index in range(device.fingers + 1)]


class ColumnBuilder:
    """A leaf cell as columns of a pfet above an nfet, with one shared channel of met3 tracks between the
    rows. A net whose only terminals in the channel face each other in one column is joined straight
    across, and tracks are packed by the left-edge rule under the constraints of facing verticals."""

    def __init__(self, cell: Leaf, kit: Kit, run: Path):
        self.cell, self.kit, self.run = cell, kit, run
        self.canvas = Canvas.new(cell.name)
        self.drawn: dict[str, Drawn] = {}
        self.stacks: dict[tuple[str, int], list[int]] = {}
        self.taps = 0

    def device(self, name: str) -> LeafDevice:
        return next(device for device in self.cell.devices if device.name == name)

    def draw(self) -> Canvas:
        cell, canvas = self.cell, self.canvas
        by_name = {}
        for device in cell.devices:
            key = device_name(cell, device)
            if key not in by_name:
                by_name[key] = draw_device(self.kit, self.run, canvas, key, device)
            self.drawn[device.name] = by_name[key]
        columns = [Column(self.device(top) if top else None, self.device(bottom) if bottom else None)
                   for top, bottom in cell.columns]

        # columns left to right
        x = 0
        for column in columns:
            widths = [self.drawn[device.name].frame.width() for device in (column.top, column.bottom) if device]
            column.x = grid(x + max(widths) // 2)
            x = column.x + max(widths) // 2 + COLUMN_GAP
        self.columns = columns

        # nfets hang from the channel with their rails down to the strip, so that the channel's verticals
        # are short on every column; pfets hang mirrored above the channel, rails up to their strip
        strip_top = TAP
        bottoms = [column.bottom for column in columns if column.bottom]
        line = max((strip_top + TAP_CLEAR + max_of(self.drawn[device.name]).height() for device in bottoms),
                   default=strip_top)
        for column in columns:
            if column.bottom:
                lift = grid(line - max_of(self.drawn[column.bottom.name]).top)
                column.at["bottom"] = db.Trans(db.Vector(column.x, lift))
        self.nfet_top = max(self.box(column, "bottom", max_of(self.drawn[column.bottom.name])).top
                            for column in columns if column.bottom) if bottoms else strip_top
        nfet_diff_top = max((self.box(column, "bottom", self.drawn[column.bottom.name].diff).top
                             for column in columns if column.bottom), default=strip_top)

        terminals = self.terminals_below(columns)
        channel = grid(self.nfet_top + CHANNEL_CLEAR)
        # tracks need the pfets' terminals too, which hang at a height the track count sets; their x do not
        # depend on it, so the plan is made first with the pfets at a trial height
        self.place_pfets(columns, {id(column): channel for column in columns})
        terminals += self.terminals_above(columns)
        tracks, joined = self.plan_tracks(terminals)
        # each pfet hangs just above the highest track under it
        lowest = nfet_diff_top + WELL_CLEAR + WELL_ENCLOSURE
        bottoms = {}
        for column in columns:
            if column.top:
                half = self.drawn[column.top.name].frame.width() // 2 + TRACK_SPACE
                under = [index for net, index in tracks.items()
                         if self.spans[net][0] < column.x + half and self.spans[net][1] > column.x - half]
                count = max(under, default=-1) + 1
                bottoms[id(column)] = max(channel + max(count, 1) * PITCH - TRACK_SPACE + CHANNEL_CLEAR, lowest)
        self.place_pfets(columns, bottoms)
        terminals = [t for t in terminals if t.row == "bottom"] + self.terminals_above(columns)
        self.track_y = {net: channel + index * PITCH for net, index in tracks.items()}
        for column in columns:
            for row, device in (("bottom", column.bottom), ("top", column.top)):
                if device:
                    index = self.drawn[device.name].cell.cell_index()
                    canvas.top.insert(db.CellInstArray(index, column.at[row]))
        self.wire(columns, terminals, joined)
        self.finish(columns, terminals)
        return canvas

    def box(self, column: Column, row: str, box: db.Box) -> db.Box:
        return box.transformed(column.at[row])

    def place_pfets(self, columns: list[Column], bottoms: dict[int, int]) -> None:
        # mirrored about the x axis, the gate pad faces the channel
        for column in columns:
            if column.top is None:
                continue
            drawn = self.drawn[column.top.name]
            frame = drawn.frame.transformed(db.Trans(db.Trans.M0))
            lift = grid(bottoms[id(column)] - frame.bottom)
            column.at["top"] = db.Trans(db.Trans.M0, db.Vector(column.x, lift))

    def terminals_of(self, column: Column, row: str) -> list[Terminal]:
        device = column.top if row == "top" else column.bottom
        drawn = self.drawn[device.name]
        rail = LEAF_RING if row == "bottom" else device.b
        found = []
        for net, stripe in zip(stripe_nets(device), drawn.stripes):
            if net == rail:
                continue
            box = self.box(column, row, stripe)
            end = box.top - VIA1_PAD[1] if row == "bottom" else box.bottom + VIA1_PAD[1]
            found.append(Terminal(net, box.center().x, end, "stripe", row))
        bar = self.box(column, row, drawn.bar)
        found.append(Terminal(device.g, bar.center().x, bar.bottom if row == "bottom" else bar.top, "gate", row))
        return found

    def terminals_below(self, columns: list[Column]) -> list[Terminal]:
        return [t for column in columns if column.bottom for t in self.terminals_of(column, "bottom")]

    def terminals_above(self, columns: list[Column]) -> list[Terminal]:
        return [t for column in columns if column.top for t in self.terminals_of(column, "top")]

    def plan_tracks(self, terminals: list[Terminal]) -> tuple[dict[str, int], list[tuple[Terminal, Terminal]]]:
        below = [t for t in terminals if t.row == "bottom"]
        above = [t for t in terminals if t.row == "top"]
        joined, constraints = [], set()
        for low in below:
            for high in above:
                if abs(low.x - high.x) >= CLASH[low.kind, high.kind]:
                    continue
                if low.net == high.net and low.kind == high.kind and low.x == high.x:
                    joined.append((low, high))
                elif low.net != high.net:
                    constraints.add((low.net, high.net))

        # a net needs a track unless one straight join carries all of its channel terminals
        needs = {}
        for terminal in terminals:
            needs.setdefault(terminal.net, []).append(terminal)
        # a port leaves by the nearer edge of the cell, judged by the middle of its terminals
        ports = set(self.cell.ports) - {LEAF_RING, self.pfet_rail()}
        middle = (self.columns[0].x + self.columns[-1].x) / 2
        self.right_ports = set()
        on_track = {}
        for net, found in needs.items():
            alone = len(found) == 2 and any(set(map(id, pair)) == set(map(id, found)) for pair in joined)
            if net in ports or not alone:
                xs = [t.x for t in found]
                low, high = min(xs) - TRACK_END, max(xs) + TRACK_END
                if net in ports and sum(xs) / len(xs) > middle:
                    self.right_ports.add(net)
                    high = self.far_x()
                elif net in ports:
                    low = self.edge_x()
                on_track[net] = (low, high)

        # left-edge packing, bottom up; a net waits until every net that must lie below it has a track
        tracks: dict[str, int] = {}
        index = 0
        while len(tracks) < len(on_track):
            ready = sorted((net for net in on_track if net not in tracks
                            and all(low in tracks and tracks[low] < index for low, high in constraints
                                    if high == net and low in on_track)),
                           key=lambda net: on_track[net][0])
            if not ready:
                stuck = ", ".join(sorted(net for net in on_track if net not in tracks))
                raise MagicError(f"{self.cell.name}: the column plan leaves no track order for {stuck}; "
                                 "facing terminals of these nets must swap rows or columns")
            reach = None
            for net in ready:
                low, high = on_track[net]
                if reach is None or low >= reach + TRACK_SPACE:
                    tracks[net] = index
                    reach = high
            index += 1
        self.spans = on_track
        return tracks, joined

    def pfet_rail(self) -> str:
        rails = {column.top.b for column in self.columns if column.top}
        if len(rails) > 1:
            raise MagicError(f"{self.cell.name}: the pfet row has more than one bulk net ({', '.join(sorted(rails))})")
        return rails.pop() if rails else "vdd"

    def edge_x(self) -> int:
        return -RING_CLEAR - RING - EDGE - COLUMN_GAP

    def far_x(self) -> int:
        """Beyond every track that ends inside the cell; a port to the right edge reaches this far."""
        right = max(self.drawn[device.name].frame.width() // 2 + column.x for column in self.columns
                    for device in (column.top, column.bottom) if device)
        return right + RING_CLEAR + RING + EDGE + COLUMN_GAP

    def via_stack(self, net: str, x: int, y: int, from_met1: bool) -> None:
        canvas = self.canvas
        if from_met1:
            canvas.square("via1", x, y, VIA1_CUT)
            canvas.box("met1", x - VIA1_PAD[0], y - VIA1_PAD[1], x + VIA1_PAD[0], y + VIA1_PAD[1])
        # one via2 where stacks of a net crowd on a track, their met2 pads bridged
        others = self.stacks.setdefault((net, y), [])
        if all(abs(x - other) >= VIA2_PITCH for other in others):
            canvas.square("via2", x, y, VIA2_CUT)
        canvas.box("met2", x - VIA2_PAD[0], y - VIA2_PAD[1], x + VIA2_PAD[0], y + VIA2_PAD[1])
        for other in others:
            if abs(x - other) < BRIDGE:
                canvas.box("met2", min(x, other), y - VIA2_PAD[1], max(x, other), y + VIA2_PAD[1])
        others.append(x)


    def stripe_via(self, terminal: Terminal) -> None:
        canvas = self.canvas
        self.canvas.square("via1", terminal.x, terminal.end, VIA1_CUT)
        for layer in ("met1", "met2"):
            canvas.box(layer, terminal.x - VIA1_PAD[0], terminal.end - VIA1_PAD[1], terminal.x + VIA1_PAD[0],
                       terminal.end + VIA1_PAD[1])

    def vertical(self, terminal: Terminal, y: int) -> None:
        """The terminal's strap from its device to height y: met2 from a stripe, met1 from a gate."""
        if terminal.kind == "stripe":
            self.canvas.box("met2", terminal.x - STRAP // 2, terminal.end, terminal.x + STRAP // 2, y)
        else:
            self.canvas.box("met1", terminal.x - VIA1_PAD[0], terminal.end, terminal.x + VIA1_PAD[0], y)

    def wire(self, columns: list[Column], terminals: list[Terminal], joined: list) -> None:
        canvas = self.canvas
        for terminal in terminals:
            if terminal.kind == "stripe":
                self.stripe_via(terminal)

        # straight joins across the channel, matched again on the final pfet height
        done = set()
        for low, high in joined:
            partner = next(t for t in terminals if t.row == "top" and t.net == high.net and t.kind == high.kind
                           and t.x == high.x)
            self.vertical(low, partner.end)
            done.update({id(low), id(partner)})
            if low.net in self.track_y:
                self.via_stack(low.net, low.x, self.track_y[low.net] + TRACK // 2, low.kind == "gate")

        for terminal in terminals:
            if id(terminal) in done:
                continue
            y = self.track_y[terminal.net] + TRACK // 2
            reach = y + (VIA1_PAD[1] if terminal.row == "bottom" else -VIA1_PAD[1])
            self.vertical(terminal, reach)
            self.via_stack(terminal.net, terminal.x, y, terminal.kind == "gate")

        # nfet sources and drains on the ring's net down to the strip
        for column in columns:
            if column.bottom is None:
                continue
            drawn = self.drawn[column.bottom.name]
            for net, stripe in zip(stripe_nets(column.bottom), drawn.stripes):
                if net == LEAF_RING:
                    box = self.box(column, "bottom", stripe)
                    canvas.box("met1", box.left, TAP - 10, box.right, box.bottom + 10)

    def place_tap(self, name: str, kind: str, box: db.Box, reach: int = 0) -> None:
        tap = make_tap(self.kit, self.run, self.canvas, f"{self.cell.name}_{name}", kind, box.width(), box.height(),
                       reach)
        self.taps += 1
        self.canvas.place(tap, box.left, box.bottom)

    def finish(self, columns: list[Column], terminals: list[Terminal]) -> None:
        canvas, cell = self.canvas, self.cell
        frames = [self.box(column, row, max_of(self.drawn[device.name]))
                  for column in columns for row, device in (("bottom", column.bottom), ("top", column.top)) if device]
        left = min(frame.left for frame in frames)
        right = max(frame.right for frame in frames)
        tops = [column for column in columns if column.top]

        # pfet well and its tap strip above the row
        well = None
        if tops:
            pfet_top = max(self.box(column, "top", max_of(self.drawn[column.top.name])).top for column in tops)
            strip = db.Box(left, pfet_top + TAP_CLEAR, right, pfet_top + TAP_CLEAR + TAP)
            self.pfet_strip = strip
            self.place_tap("welltap", "ntap", strip)
            body = strip
            for column in tops:
                body += self.box(column, "top", self.drawn[column.top.name].diff)
            well = body.enlarged(WELL_ENCLOSURE, WELL_ENCLOSURE)
            for column in tops:
                drawn = self.drawn[column.top.name]
                if drawn.well is not None:
                    well += self.box(column, "top", drawn.well)
            canvas.box("nwell", well.left, well.bottom, well.right, well.top)
            self.rails_up(columns)

        # tracks, with port nets running out to the cell's edge
        spans = {net: (low, high) for net, (low, high) in self.spans.items()}
        high_y = max([self.track_y[net] + TRACK for net in self.track_y] + [self.nfet_top]
                     + ([well.top] if well else []))
        content_left = min([left] + ([well.left] if well else []))
        content_right = max([right] + ([well.right] if well else [])
                            + [high for net, (_, high) in spans.items() if net not in self.right_ports])
        inner = db.Box(content_left - RING_CLEAR, -RING_CLEAR, content_right + RING_CLEAR, high_y + RING_CLEAR)
        outer = inner.enlarged(RING, RING)
        edge, far = outer.left - EDGE, outer.right + EDGE
        for net, y in self.track_y.items():
            low, high = spans[net]
            if net in self.right_ports:
                high = far
                canvas.pin("met3", net, db.Box(far - TRACK, y, far, y + TRACK))
            elif net in cell.ports:
                low = edge
                canvas.pin("met3", net, db.Box(edge, y, edge + TRACK, y + TRACK))
            canvas.box("met3", low, y, high, y + TRACK)

        # nfet strip into the ring on both sides
        tap = make_tap(self.kit, self.run, canvas, f"{cell.name}_tap", "ptap", inner.width() + 20, TAP,
                       RING_CLEAR - 300)
        canvas.place(tap, inner.left - 10, 0)
        make_ring(self.kit, self.run, canvas, f"{cell.name}_ring", "ptap", inner, RING)

        # the pfet rail's port from the left end of its strip
        rail = self.pfet_rail()
        if tops and rail in cell.ports:
            strip = self.pfet_strip
            x, y = strip.left + VIA2_PAD[0], strip.center().y
            self.canvas.square("via1", x, y, VIA1_CUT)
            self.canvas.square("via2", x, y, VIA2_CUT)
            canvas.box("met2", x - VIA2_PAD[0], y - VIA2_PAD[1], x + VIA2_PAD[0], y + VIA2_PAD[1])
            canvas.box("met3", edge, y - TRACK // 2, x + VIA2_PAD[0] + 40, y + TRACK // 2)
            canvas.pin("met3", rail, db.Box(edge, y - TRACK // 2, edge + TRACK, y + TRACK // 2))

        # the ring's port at its lower left corner
        if LEAF_RING in cell.ports:
            x, y = outer.left + RING // 2, outer.bottom + RING // 2
            self.canvas.square("via1", x, y, VIA1_CUT)
            self.canvas.square("via2", x, y, VIA2_CUT)
            canvas.box("met2", outer.left, outer.bottom, outer.left + RING, outer.bottom + RING)
            canvas.pin("met3", LEAF_RING, db.Box(edge, outer.bottom, outer.left + RING, outer.bottom + RING))

        canvas.box("hvi", outer.left - EDGE, outer.bottom - EDGE, outer.right + EDGE, outer.top + EDGE)

    def rails_up(self, columns: list[Column]) -> None:
        canvas = self.canvas
        for column in columns:
            device = column.top
            if device is None:
                continue
            drawn = self.drawn[device.name]
            for net, stripe in zip(stripe_nets(device), drawn.stripes):
                if net == device.b:
                    box = self.box(column, "top", stripe)
                    canvas.box("met1", box.left, box.top - 10, box.right, self.pfet_strip.bottom + 10)


def max_of(drawn: Drawn) -> db.Box:
    return drawn.frame + drawn.bar


def build(cell: Leaf, kit: Kit, run: Path, out: Path) -> Path:
    builder = ColumnBuilder(cell, kit, run)
    return builder.draw().write(out)
