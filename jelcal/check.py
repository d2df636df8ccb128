from collections import Counter
from dataclasses import dataclass
from fractions import Fraction
from pathlib import Path

import klayout.db as db

from .layout.common import DBU, LAYERS

RULES = ("centroid", "dummy_ring", "guard_ring")
CONTACT_GAP = 2000
OUTLINE = 100
TEXT_PURPOSES = (5, 16, 20)
METALS = ("li1", "met1", "met2", "met3", "met4", "met5")
STACK = [("li1", "mcon", "met1"), ("met1", "via1", "met2"), ("met2", "via2", "met3"),
         ("met3", "via3_m3", "met4"), ("capm", "via3_capm", "met4"), ("met4", "via4", "met5"),
         ("li1", "licon", "poly"), ("li1", "licon", "sd"), ("li1", "licon", "tap")]


class CheckError(Exception):
    """The check cannot run on this input, which is never a pass."""


@dataclass(frozen=True)
class Miss:
    cell: str
    rule: str
    place: tuple[float, float]
    detail: str

    def __str__(self) -> str:
        x, y = self.place
        return f"{self.cell} {self.rule}: miss at ({x:.3f}, {y:.3f}) um: {self.detail}"


@dataclass(frozen=True)
class Unit:
    centre: tuple[int, int]
    terminals: tuple[str, ...]
    deciding: tuple[str, ...] = ()

    @property
    def place(self) -> tuple[float, float]:
        return self.centre[0] * DBU / 2, self.centre[1] * DBU / 2


def um(point: db.Point) -> tuple[float, float]:
    return point.x * DBU, point.y * DBU


class Layout:
    """A built cell read from its GDS, flattened, with its connectivity extracted."""

    def __init__(self, path: Path, name: str):
        path = Path(path)
        if not path.is_file():
            raise CheckError(f"{name}: no layout at {path}")
        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise CheckError(f"{name}: {path} cannot be read: {error}") from None
        tops = self.layout.top_cells()
        if len(tops) != 1:
            raise CheckError(f"{name}: {path} holds {len(tops)} top cells, not one")
        self.name = name
        self.top = tops[0]
        if self.top.name != name:
            raise CheckError(f"{name}: the top cell of {path} is {self.top.name}")
        self.top.flatten(-1, True)
        self.regions = {layer: self._region(layer) for layer in LAYERS}
        self.regions["gate"] = (self.regions["poly"] & self.regions["diff"]).merged()
        self._netlist = None

    def _region(self, layer: str) -> db.Region:
        number, datatype = LAYERS[layer]
        index = self.layout.find_layer(number, datatype)
        if index is None:
            return db.Region()
        return db.Region(self.top.begin_shapes_rec(index))

    def connectivity(self) -> db.LayoutToNetlist:
        if self._netlist is None:
            l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, self.top, []))
            layers = {}
            for name, (number, datatype) in LAYERS.items():
                index = self.layout.find_layer(number, datatype)
                if index is None:
                    index = self.layout.layer(number, datatype)
                layers[name] = l2n.make_layer(index, name)
            derived = {"sd": layers["diff"] - layers["poly"], "via3_capm": layers["via3"] & layers["capm"],
                       "via3_m3": layers["via3"] - layers["capm"]}
            for name, region in derived.items():
                l2n.register(region, name)
                layers[name] = region
            for name in {layer for chain in STACK for layer in chain}:
                l2n.connect(layers[name])
            for lower, cut, upper in STACK:
                l2n.connect(layers[lower], layers[cut])
                l2n.connect(layers[cut], layers[upper])
            for metal in METALS:
                number, _ = LAYERS[metal]
                for purpose in TEXT_PURPOSES:
                    index = self.layout.find_layer(number, purpose)
                    if index is None:
                        continue
                    texts = l2n.make_text_layer(index, f"{metal}_text_{purpose}")
                    l2n.connect(layers[metal], texts)
            l2n.extract_netlist()
            self._netlist = (l2n, layers)
        return self._netlist[0]

    def net_at(self, layer: str, point: db.Point) -> str | None:
        """The port name of the net of layer at point: '' for a net with no label, None for no shape there."""
        l2n = self.connectivity()
        net = l2n.probe_net(self._netlist[1][layer], db.DPoint(point.x * DBU, point.y * DBU))
        if net is None:
            return None
        return net.name or ""


def inside_point(polygon: db.Polygon) -> db.Point:
    centre = polygon.bbox().center()
    if polygon.inside(centre):
        return centre
    region = db.Region(polygon)
    for box in region.decompose_trapezoids_to_region().each():
        return box.bbox().center()
    raise CheckError(f"no point inside {polygon}")


def find_units(layout: Layout, cell) -> list[Unit]:
    """Units with their terminals; deciding holds the ports of the terminals that decide the group."""
    units = []
    if cell.primitive == "mimarray":
        for polygon in layout.regions["capm"].merged().each():
            point = inside_point(polygon)
            top, bottom = layout.net_at("capm", point), layout.net_at("met3", point)
            units.append(Unit(_doubled(polygon.bbox()), (top, bottom), (bottom,)))
    else:
        # a MOS unit is one diffusion with all its fingers
        gates = layout.regions["gate"]
        for polygon in layout.regions["diff"].merged().each():
            fingers = [gate.bbox() for gate in gates.interacting(db.Region(polygon)).each()]
            if not fingers:
                continue
            poly, diffusion = [], []
            for box in fingers:
                middle = box.center().y
                poly.append(layout.net_at("poly", box.center()))
                diffusion += [layout.net_at("sd", db.Point(box.left - 1, middle)),
                              layout.net_at("sd", db.Point(box.right + 1, middle))]
            deciding = poly if cell.group_terminal == "gate" else diffusion
            units.append(Unit(_doubled(polygon.bbox()), tuple(poly + diffusion), tuple(deciding)))
    if not units:
        device = "capm" if cell.primitive == "mimarray" else "poly over diffusion"
        raise CheckError(f"{cell.name}: no units found ({device} is empty)")
    return units


def _doubled(box: db.Box) -> tuple[int, int]:
    return box.left + box.right, box.bottom + box.top


def classify(cell, units: list[Unit], rule: str) -> tuple[dict[str, list[Unit]], list[Unit], list[Miss]]:
    """Sort units into their groups and the dummies by the ports that their terminals reach."""
    expected = cell.unit_groups
    groups = {name: [] for name in expected}
    dummies, misses = [], []
    for unit in units:
        names = set(unit.terminals)
        if None in names or "" in names:
            misses.append(Miss(cell.name, rule, unit.place, "a unit terminal reaches no port"))
            continue
        joined = {part for name in names for part in name.split(",")}
        if any("," in name for name in names):
            misses.append(Miss(cell.name, rule, unit.place,
                               f"a unit terminal reaches several ports ({', '.join(sorted(names))})"))
            continue
        owners = set(unit.deciding or unit.terminals) & set(expected)
        if len(owners) == 1:
            groups[owners.pop()].append(unit)
        elif joined == {cell.dummy_net}:
            dummies.append(unit)
        else:
            misses.append(Miss(cell.name, rule, unit.place,
                               f"a unit belongs to no one group (its terminals reach {', '.join(sorted(joined))})"))
    for name, count in expected.items():
        if len(groups[name]) != count:
            misses.append(Miss(cell.name, rule, (0.0, 0.0),
                               f"group {name} has {len(groups[name])} units, cells.toml gives {count}"))
    return groups, dummies, misses


@dataclass(frozen=True)
class Offset:
    group: str
    dx: Fraction
    dy: Fraction

    @property
    def size(self) -> Fraction:
        return max(abs(self.dx), abs(self.dy))


def centroid_offsets(groups: dict[str, list[Unit]], every: list[Unit]) -> list[Offset]:
    """Each group's mean unit centre less the centre of the whole unit grid, in nm."""
    xs = [unit.centre[0] for unit in every]
    ys = [unit.centre[1] for unit in every]
    centre = Fraction(min(xs) + max(xs), 4), Fraction(min(ys) + max(ys), 4)
    offsets = []
    for name, members in groups.items():
        if not members:
            continue
        mean_x = Fraction(sum(unit.centre[0] for unit in members), 2 * len(members))
        mean_y = Fraction(sum(unit.centre[1] for unit in members), 2 * len(members))
        offsets.append(Offset(name, mean_x - centre[0], mean_y - centre[1]))
    return offsets


def worst(offsets: list[Offset]) -> Offset | None:
    return max(offsets, key=lambda offset: offset.size, default=None)


def check_centroid(layout: Layout, cell) -> tuple[list[Miss], str]:
    units = find_units(layout, cell)
    groups, dummies, misses = classify(cell, units, "centroid")
    offsets = centroid_offsets(groups, units)
    for offset in offsets:
        if offset.dx or offset.dy:
            members = groups[offset.group]
            place = (sum(unit.place[0] for unit in members) / len(members),
                     sum(unit.place[1] for unit in members) / len(members))
            misses.append(Miss(cell.name, "centroid", place,
                               f"group {offset.group} is off the grid centre by "
                               f"({float(offset.dx):.3f}, {float(offset.dy):.3f}) nm"))
    top = worst(offsets)
    plural = "group" if len(groups) == 1 else "groups"
    summary = f"{len(groups)} {plural}, {sum(map(len, groups.values()))} units"
    if top is not None:
        summary += f", worst offset {float(top.size):.3f} nm (group {top.group})"
    return misses, summary


def lattice(values: list[int]) -> tuple[int, int]:
    """The pitch and origin that most units share along one axis, in doubled nm."""
    unique = sorted(set(values))
    if len(unique) < 2:
        raise CheckError("the units do not span two grid positions")
    steps = Counter(b - a for a, b in zip(unique, unique[1:]))
    pitch = max(steps, key=lambda step: (steps[step], step))
    origins = Counter(value % pitch for value in values)
    origin = max(origins, key=lambda residue: (origins[residue], -residue))
    return pitch, origin


def check_dummy_ring(layout: Layout, cell) -> tuple[list[Miss], str]:
    units = find_units(layout, cell)
    groups, dummies, misses = classify(cell, units, "dummy_ring")
    active_units = [unit for members in groups.values() for unit in members]
    if not active_units:
        raise CheckError(f"{cell.name}: no unit reaches a group port")
    pitch_x, origin_x = lattice([unit.centre[0] for unit in units])
    pitch_y, origin_y = lattice([unit.centre[1] for unit in units])

    def index(unit: Unit) -> tuple[int, int] | None:
        dx, dy = unit.centre[0] - origin_x, unit.centre[1] - origin_y
        if dx % pitch_x or dy % pitch_y:
            misses.append(Miss(cell.name, "dummy_ring", unit.place, "a unit is off the array grid"))
            return None
        return dx // pitch_x, dy // pitch_y

    def place(i: int, j: int) -> tuple[float, float]:
        return (origin_x + i * pitch_x) * DBU / 2, (origin_y + j * pitch_y) * DBU / 2

    active = {index(unit) for unit in active_units} - {None}
    dummy = {index(unit) for unit in dummies} - {None}
    ring = set()
    for i, j in active:
        for di in (-1, 0, 1):
            for dj in (-1, 0, 1):
                if (i + di, j + dj) not in active:
                    ring.add((i + di, j + dj))
    for position in sorted(ring - dummy):
        misses.append(Miss(cell.name, "dummy_ring", place(*position), "no dummy beside an active unit"))
    for position in sorted(dummy - ring):
        misses.append(Miss(cell.name, "dummy_ring", place(*position), "a dummy is not beside any active unit"))
    if len(dummies) != cell.dummies:
        misses.append(Miss(cell.name, "dummy_ring", (0.0, 0.0),
                           f"{len(dummies)} dummies, cells.toml implies {cell.dummies}"))
    return misses, f"{len(dummies)} dummies around {len(active_units)} active units"


def side_gaps(cuts: list[tuple[int, int]], start: int, end: int) -> list[tuple[int, int]]:
    """Gaps (length, position) between the cuts projected on one side, from start to end."""
    gaps = []
    reach = start
    for low, high in sorted(cuts):
        if low > reach:
            gaps.append((low - reach, reach))
        reach = max(reach, high)
    if end > reach:
        gaps.append((end - reach, reach))
    return gaps


def check_guard_ring(layout: Layout, cell) -> tuple[list[Miss], str]:
    name = cell.name
    tap = layout.regions["tap"].merged()
    if tap.is_empty():
        raise CheckError(f"{name}: no tap shapes")
    rings = [polygon for polygon in tap.each() if polygon.holes() > 0]
    if not rings:
        # the break shows as a part of the outline of the largest tap shape that no tap covers
        frame = max(tap.each(), key=lambda polygon: polygon.area()).bbox()
        edge = db.Region(frame) - db.Region(frame.enlarged(-OUTLINE, -OUTLINE))
        breaks = [polygon.bbox().center() for polygon in (edge - tap).merged().each()] or [frame.center()]
        return [Miss(name, "guard_ring", um(point), "no closed tap ring") for point in breaks], "no ring"
    if len(rings) > 1:
        return [Miss(name, "guard_ring", um(polygon.bbox().center()), "one of several closed tap rings")
                for polygon in rings], f"{len(rings)} rings"
    ring = rings[0]
    misses = []
    if ring.holes() != 1:
        misses.append(Miss(name, "guard_ring", um(ring.bbox().p1), f"the ring has {ring.holes()} holes, not one"))
        return misses, "ring with several holes"
    outer = ring.bbox()
    hole_polygon = db.Polygon(list(ring.each_point_hole(0)))
    hole = hole_polygon.bbox()
    if not (db.Polygon(list(ring.each_point_hull())).is_box() and hole_polygon.is_box()):
        misses.append(Miss(name, "guard_ring", um(outer.p1), "the ring is not rectangular"))
        return misses, "ring not rectangular"

    # devices inside the hole
    inside = db.Region(hole_polygon)
    for layer in ("diff", "capm", "gate"):
        for polygon in (layout.regions[layer] - inside).merged().each():
            misses.append(Miss(name, "guard_ring", um(polygon.bbox().center()), f"{layer} outside the ring's hole"))

    # contacts along every side
    sides = {
        "bottom": (db.Box(outer.left, outer.bottom, outer.right, hole.bottom), "x", hole.left, hole.right),
        "top": (db.Box(outer.left, hole.top, outer.right, outer.top), "x", hole.left, hole.right),
        "left": (db.Box(outer.left, outer.bottom, hole.left, outer.top), "y", hole.bottom, hole.top),
        "right": (db.Box(hole.right, outer.bottom, outer.right, outer.top), "y", hole.bottom, hole.top),
    }
    largest = 0
    for contact in ("licon", "mcon"):
        for side, (band, axis, start, end) in sides.items():
            cuts = (layout.regions[contact] & db.Region(band) & db.Region(ring)).merged()
            spans = [(box.left, box.right) if axis == "x" else (box.bottom, box.top)
                     for box in (polygon.bbox() for polygon in cuts.each())]
            for length, position in side_gaps(spans, start, end):
                largest = max(largest, length)
                if length > CONTACT_GAP:
                    where = (position, band.center().y) if axis == "x" else (band.center().x, position)
                    misses.append(Miss(name, "guard_ring", um(db.Point(*where)),
                                       f"{contact} gap of {length * DBU:.3f} um on the {side} side"))

    # li1 and met1 loops over the ring
    for metal in ("li1", "met1"):
        over = (layout.regions[metal] & db.Region(ring)).merged()
        if not any(polygon.holes() for polygon in over.each()):
            misses.append(Miss(name, "guard_ring", um(outer.center()), f"{metal} does not close a loop over the ring"))
    return misses, f"ring {outer.width() * DBU:.3f} x {outer.height() * DBU:.3f} um, largest contact gap {largest * DBU:.3f} um"


CHECKS = {"centroid": check_centroid, "dummy_ring": check_dummy_ring, "guard_ring": check_guard_ring}


def rules_for(cell) -> tuple[str, ...]:
    if not hasattr(cell, "unit_groups"):
        return ("guard_ring",)
    if not cell.common_centroid:
        return ("dummy_ring", "guard_ring")
    return RULES


def run_checks(cell, path: Path, rules: tuple[str, ...]) -> tuple[list[Miss], list[str]]:
    layout = Layout(path, cell.name)
    misses, lines = [], []
    for rule in rules:
        found, summary = CHECKS[rule](layout, cell)
        misses += found
        verdict = f"{len(found)} misses" if found else "pass"
        lines.append(f"{cell.name} {rule}: {verdict}, {summary}")
    return misses, lines
