import math
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path


class ParameterError(Exception):
    pass


DEVICES = {
    "nfet": "sky130_fd_pr__nfet_g5v0d10v5",
    "pfet": "sky130_fd_pr__pfet_g5v0d10v5",
}
MIM = "sky130_fd_pr__cap_mim_m3_1"

# kit limits, um
MOS_W = (0.42, 100.0)
MOS_L = (0.5, 20.0)
MIM_SIDE = (2.0, 30.0)
RING_WIDTH_MIN = 0.41
RESERVED_PORTS = {"top", "vss", "vdd", "gate", "bot"}


def number_tag(value: float) -> str:
    text = f"{value:.3f}".rstrip("0").rstrip(".")
    return text.replace(".", "p")


def _number(params: dict, key: str, where: str) -> float:
    if key not in params:
        raise ParameterError(f"{where}: missing parameter {key!r}")
    value = params[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParameterError(f"{where}: {key} must be a number, not {value!r}")
    return float(value)


def _count(params: dict, key: str, where: str) -> int:
    value = params.get(key)
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise ParameterError(f"{where}: {key} must be a whole number of at least 1, not {value!r}")
    return value


def _within(value: float, bounds: tuple[float, float], what: str, where: str) -> None:
    low, high = bounds
    if abs(value * 200 - round(value * 200)) > 1e-6:
        raise ParameterError(f"{where}: {what} = {value:g} um is off the kit's 5 nm grid")
    if value < low - 1e-9:
        raise ParameterError(f"{where}: {what} = {value:g} um is under the kit's minimum of {low:g} um")
    if value > high + 1e-9:
        raise ParameterError(f"{where}: {what} = {value:g} um is over the kit's maximum of {high:g} um")


def _known_keys(params: dict, allowed: set[str], where: str) -> None:
    unknown = sorted(set(params) - allowed)
    if unknown:
        raise ParameterError(f"{where}: unknown parameter {', '.join(unknown)}")


@dataclass(frozen=True)
class Group:
    name: str
    units: int


class Ringed:
    """An array inside a ring of dummy units one unit wide."""

    @property
    def dummies(self) -> int:
        return 2 * (self.rows + self.columns) + 4


class Transistors:
    @property
    def model(self) -> str:
        return DEVICES[self.device]


class Matched(Transistors):
    """Mirror and pair: units told apart by their drains, dummies on the source rail."""

    @property
    def dummy_net(self) -> str:
        return "s"

    @property
    def group_terminal(self) -> str:
        return "drain"


@dataclass(frozen=True)
class MimArray(Ringed):
    unit_w: float
    unit_l: float
    rows: int
    columns: int
    groups: tuple[Group, ...]
    top_coverage: int = 30
    primitive: str = field(default="mimarray", init=False)

    @property
    def name(self) -> str:
        tag = f"jc_mimarray_u{number_tag(self.unit_w)}x{number_tag(self.unit_l)}_r{self.rows}c{self.columns}_cc"
        if len(self.groups) > 1:
            tag += "_" + "".join(f"{g.name}{g.units}" for g in self.groups)
        if self.top_coverage != 30:
            tag += f"_cv{self.top_coverage}"
        return tag

    @property
    def ports(self) -> list[str]:
        return ["top"] + [g.name for g in self.groups] + ["vss"]

    @property
    def unit_groups(self) -> dict[str, int]:
        return {g.name: g.units for g in self.groups}

    @property
    def dummy_net(self) -> str:
        return "vss"

    @property
    def group_terminal(self) -> str:
        return "bottom"

    @property
    def common_centroid(self) -> bool:
        return True


@dataclass(frozen=True)
class MosArray(Ringed, Transistors):
    device: str
    w: float
    l: float
    rows: int
    columns: int
    primitive: str = field(default="mosarray", init=False)

    @property
    def name(self) -> str:
        return f"jc_mosarray_{self.device[0]}_w{number_tag(self.w)}l{number_tag(self.l)}_r{self.rows}c{self.columns}"

    @property
    def ports(self) -> list[str]:
        return ["gate", "bot"]

    @property
    def unit_groups(self) -> dict[str, int]:
        return {"gate": self.rows * self.columns}

    @property
    def dummy_net(self) -> str:
        return "bot"

    @property
    def group_terminal(self) -> str:
        return "gate"

    @property
    def common_centroid(self) -> bool:
        return True


def interleave(total: int, groups: tuple[Group, ...]) -> list[str]:
    """One row of units, each group spread evenly along it by error diffusion."""
    placed = {g.name: 0 for g in groups}
    order = []
    for step in range(total):
        due = {g.name: (step + 1) * g.units / total - placed[g.name] for g in groups}
        choice = max((g.name for g in groups if placed[g.name] < g.units),
                     key=lambda name: (due[name], -[g.name for g in groups].index(name)))
        order.append(choice)
        placed[choice] += 1
    return order


def centroid_pattern(rows: int, columns: int, groups: tuple[Group, ...]) -> dict[tuple[int, int], str]:
    """Assign every (column, row) of the active grid to a group, in point-symmetric pairs."""
    total = rows * columns
    if sum(g.units for g in groups) != total:
        raise ParameterError("group units do not fill the grid")
    left = {g.name: g.units for g in groups}
    placed = {g.name: 0 for g in groups}
    pattern = {}

    if total % 2:
        odd = [g.name for g in groups if g.units % 2]
        if len(odd) != 1:
            raise ParameterError("an odd grid needs exactly one group with an odd count")
        pattern[(columns // 2, rows // 2)] = odd[0]
        left[odd[0]] -= 1

    # error diffusion over the lower half, each unit paired with its mirror
    for step, index in enumerate(range(total // 2)):
        row, column = divmod(index, columns)
        due = {name: 2 * (step + 1) * units / (total - total % 2) - placed[name]
               for name, units in ((g.name, left[g.name] + placed[g.name]) for g in groups)}
        choice = max((name for name in due if left[name] >= 2), key=lambda name: (due[name], -list(due).index(name)))
        pattern[(column, row)] = choice
        pattern[(columns - 1 - column, rows - 1 - row)] = choice
        left[choice] -= 2
        placed[choice] += 2
    return pattern


@dataclass(frozen=True)
class Mirror(Ringed, Matched):
    device: str
    w: float
    l: float
    fingers: int
    ref: int
    out: int
    pattern: str
    rows: int
    primitive: str = field(default="mirror", init=False)

    @property
    def groups(self) -> tuple[Group, ...]:
        return (Group("in", self.ref), Group("out", self.out))

    @property
    def columns(self) -> int:
        return (self.ref + self.out) // self.rows

    @property
    def common_centroid(self) -> bool:
        return self.pattern == "common-centroid"

    @property
    def name(self) -> str:
        tag = "cc" if self.common_centroid else "id"
        if self.common_centroid and self.rows > 1:
            tag += f"_r{self.rows}"
        return (f"jc_mirror_{self.device[0]}_w{number_tag(self.w)}l{number_tag(self.l)}_f{self.fingers}"
                f"_{self.ref}to{self.out}_{tag}")

    @property
    def ports(self) -> list[str]:
        return ["in", "out", "s", "b"]

    @property
    def unit_groups(self) -> dict[str, int]:
        return {"in": self.ref, "out": self.out}

    def placement(self) -> dict[tuple[int, int], str]:
        """Group of every active unit by (column, row)."""
        if self.common_centroid:
            return centroid_pattern(self.rows, self.columns, self.groups)
        return {(index, 0): name for index, name in enumerate(interleave(self.columns, self.groups))}


PAIR_PATTERNS = {"abba": ((0, 0, "da"), (1, 0, "db"), (2, 0, "db"), (3, 0, "da")),
                 "cross-quad": ((0, 0, "da"), (1, 0, "db"), (0, 1, "db"), (1, 1, "da"))}


@dataclass(frozen=True)
class Pair(Ringed, Matched):
    device: str
    w: float
    l: float
    fingers: int
    pattern: str
    primitive: str = field(default="pair", init=False)

    @property
    def rows(self) -> int:
        return 1 if self.pattern == "abba" else 2

    @property
    def columns(self) -> int:
        return 4 // self.rows

    @property
    def common_centroid(self) -> bool:
        return True

    @property
    def name(self) -> str:
        tag = "abba" if self.pattern == "abba" else "xq"
        return f"jc_pair_{self.device[0]}_w{number_tag(self.w)}l{number_tag(self.l)}_f{self.fingers}_{tag}"

    @property
    def ports(self) -> list[str]:
        return ["da", "db", "ga", "gb", "s", "b"]

    @property
    def unit_groups(self) -> dict[str, int]:
        return {"da": 2, "db": 2}

    def placement(self) -> dict[tuple[int, int], str]:
        return {(column, row): name for column, row, name in PAIR_PATTERNS[self.pattern]}


@dataclass(frozen=True)
class CapSwitch:
    w: float
    l: float
    fingers: int
    pull_w: float
    pull_l: float
    primitive: str = field(default="capswitch", init=False)

    @property
    def name(self) -> str:
        return (f"jc_capswitch_w{number_tag(self.w)}l{number_tag(self.l)}_f{self.fingers}"
                f"_p{number_tag(self.pull_w)}l{number_tag(self.pull_l)}")

    @property
    def ports(self) -> list[str]:
        return ["d", "s", "ctl", "vdd", "vss"]


@dataclass(frozen=True)
class GuardRing:
    type: str
    inner_w: float
    inner_h: float
    ring_w: float
    primitive: str = field(default="guardring", init=False)

    @property
    def net(self) -> str:
        return "vss" if self.type == "ptap" else "vdd"

    @property
    def name(self) -> str:
        return (f"jc_guardring_{self.type}_w{number_tag(self.inner_w)}h{number_tag(self.inner_h)}"
                f"_r{number_tag(self.ring_w)}")

    @property
    def ports(self) -> list[str]:
        return [self.net]


def centroid_feasible(groups: tuple[Group, ...], rows: int, columns: int) -> None:
    where = "mimarray"
    total = sum(g.units for g in groups)
    if total != rows * columns:
        raise ParameterError(f"{where}: groups hold {total} units but the grid has {rows} x {columns} = {rows * columns}")
    odd = [g.name for g in groups if g.units % 2]
    allowed = (rows * columns) % 2
    if len(odd) > allowed:
        raise ParameterError(
            f"{where}: groups {', '.join(odd)} have odd unit counts and cannot be placed common-centroid "
            f"on a {rows} x {columns} grid")


def _mimarray(params: dict) -> MimArray:
    where = "mimarray"
    _known_keys(params, {"primitive", "unit", "rows", "columns", "groups", "pattern", "top_coverage", "about"}, where)
    unit = params.get("unit")
    if not (isinstance(unit, list) and len(unit) == 2):
        raise ParameterError(f"{where}: unit must be [w, l] in um")
    unit_w = _number({"w": unit[0]}, "w", where)
    unit_l = _number({"l": unit[1]}, "l", where)
    _within(unit_w, MIM_SIDE, "unit w", where)
    _within(unit_l, MIM_SIDE, "unit l", where)
    rows = _count(params, "rows", where)
    columns = _count(params, "columns", where)
    pattern = params.get("pattern", "common-centroid")
    if pattern != "common-centroid":
        raise ParameterError(f"{where}: unknown pattern {pattern!r}; mimarray draws common-centroid only")
    raw_groups = params.get("groups")
    if not isinstance(raw_groups, list) or not raw_groups:
        raise ParameterError(f"{where}: groups must list at least one {{name, units}}")
    groups = []
    for raw in raw_groups:
        name = raw.get("name") if isinstance(raw, dict) else None
        if not isinstance(name, str) or not re.fullmatch(r"[a-z][a-z0-9]*", name):
            raise ParameterError(f"{where}: group name {name!r} must be lower-case letters and digits")
        if name in {"top", "vss"} or name in {g.name for g in groups}:
            raise ParameterError(f"{where}: group name {name!r} is taken")
        groups.append(Group(name, _count(raw, "units", f"{where} group {name}")))
    groups = tuple(groups)
    centroid_feasible(groups, rows, columns)
    coverage = params.get("top_coverage", 30)
    if isinstance(coverage, bool) or not isinstance(coverage, int) or not 10 <= coverage <= 100:
        raise ParameterError(f"{where}: top_coverage must be a whole percentage from 10 to 100")
    return MimArray(unit_w, unit_l, rows, columns, groups, coverage)


def _mosarray(params: dict) -> MosArray:
    where = "mosarray"
    _known_keys(params, {"primitive", "device", "w", "l", "rows", "columns", "ring", "about"}, where)
    device = params.get("device")
    if device not in DEVICES:
        raise ParameterError(f"{where}: unknown device {device!r}; known: {', '.join(DEVICES)}")
    if device != "nfet":
        raise ParameterError(f"{where}: device {device!r} is not drawn as a capacitor; use nfet")
    if params.get("ring", "ptap") != "ptap":
        raise ParameterError(f"{where}: an nfet array takes a ptap ring")
    w = _number(params, "w", where)
    l = _number(params, "l", where)
    _within(w, MOS_W, "w", where)
    _within(l, MOS_L, "l", where)
    return MosArray(device, w, l, _count(params, "rows", where), _count(params, "columns", where))


def _guardring(params: dict) -> GuardRing:
    where = "guardring"
    _known_keys(params, {"primitive", "type", "inner", "ring_width", "about"}, where)
    kind = params.get("type")
    if kind not in ("ptap", "ntap"):
        raise ParameterError(f"{where}: unknown type {kind!r}; known: ptap, ntap")
    inner = params.get("inner")
    if not (isinstance(inner, list) and len(inner) == 2):
        raise ParameterError(f"{where}: inner must be [width, height] in um")
    inner_w = _number({"w": inner[0]}, "w", where)
    inner_h = _number({"h": inner[1]}, "h", where)
    if inner_w <= 0 or inner_h <= 0:
        raise ParameterError(f"{where}: inner width and height must be positive")
    _within(inner_w, (0.0, 1000.0), "inner width", where)
    _within(inner_h, (0.0, 1000.0), "inner height", where)
    ring_w = _number(params, "ring_width", where)
    _within(ring_w, (RING_WIDTH_MIN, 100.0), "ring_width", where)
    return GuardRing(kind, inner_w, inner_h, ring_w)


# the kit's model stops ngspice (Pclm below zero) for nf > 1 at L = 0.5 um with fingers of 5 um or less;
# nf > 1 ran at L = 1 um with 1 um fingers
FINGER_MODEL = (1.0, 5.0)


def _fingers(params: dict, w: float, l: float, where: str) -> int:
    fingers = _count(params, "fingers", where)
    if fingers > 1 and l < FINGER_MODEL[0] and w <= FINGER_MODEL[1]:
        raise ParameterError(f"{where}: {fingers} fingers of w = {w:g} um at l = {l:g} um stop the kit's model in "
                             f"ngspice; use l >= {FINGER_MODEL[0]:g} um or fingers wider than {FINGER_MODEL[1]:g} um")
    return fingers


def _device(params: dict, where: str) -> tuple[str, float, float]:
    device = params.get("device")
    if device not in DEVICES:
        raise ParameterError(f"{where}: unknown device {device!r}; known: {', '.join(DEVICES)}")
    w = _number(params, "w", where)
    l = _number(params, "l", where)
    _within(w, MOS_W, "w", where)
    _within(l, MOS_L, "l", where)
    return device, w, l


def _mirror(params: dict) -> Mirror:
    where = "mirror"
    _known_keys(params, {"primitive", "device", "w", "l", "fingers", "units", "pattern", "rows", "about"}, where)
    device, w, l = _device(params, where)
    fingers = _fingers(params, w, l, where)
    units = params.get("units")
    if not (isinstance(units, list) and len(units) == 2):
        raise ParameterError(f"{where}: units must be [reference, output] unit counts")
    ref = _count({"units": units[0]}, "units", where)
    out = _count({"units": units[1]}, "units", where)
    pattern = params.get("pattern")
    if pattern not in ("interdigitated", "common-centroid"):
        raise ParameterError(f"{where}: pattern must be interdigitated or common-centroid, not {pattern!r}")
    rows = params.get("rows", 1)
    if pattern == "interdigitated" and rows != 1:
        raise ParameterError(f"{where}: an interdigitated mirror has one row")
    rows = _count({"rows": rows}, "rows", where)
    if (ref + out) % rows:
        raise ParameterError(f"{where}: {ref + out} units do not fill {rows} rows")
    if pattern == "common-centroid":
        centroid_feasible((Group("in", ref), Group("out", out)), rows, (ref + out) // rows)
    return Mirror(device, w, l, fingers, ref, out, pattern, rows)


def _pair(params: dict) -> Pair:
    where = "pair"
    _known_keys(params, {"primitive", "device", "w", "l", "fingers", "pattern", "about"}, where)
    device, w, l = _device(params, where)
    fingers = _fingers(params, w, l, where)
    pattern = params.get("pattern")
    if pattern not in PAIR_PATTERNS:
        raise ParameterError(f"{where}: pattern must be one of {', '.join(PAIR_PATTERNS)}, not {pattern!r}")
    return Pair(device, w, l, fingers, pattern)


def _capswitch(params: dict) -> CapSwitch:
    where = "capswitch"
    _known_keys(params, {"primitive", "w", "l", "fingers", "pull_up", "about"}, where)
    w = _number(params, "w", where)
    l = _number(params, "l", where)
    _within(w, MOS_W, "w", where)
    _within(l, MOS_L, "l", where)
    fingers = _fingers(params, w, l, where)
    pull = params.get("pull_up")
    if not (isinstance(pull, list) and len(pull) == 2):
        raise ParameterError(f"{where}: pull_up must be [w, l] of the pfet in um")
    pull_w = _number({"w": pull[0]}, "w", where)
    pull_l = _number({"l": pull[1]}, "l", where)
    _within(pull_w, MOS_W, "pull-up w", where)
    _within(pull_l, MOS_L, "pull-up l", where)
    return CapSwitch(w, l, fingers, pull_w, pull_l)


@dataclass(frozen=True)
class LeafDevice:
    name: str
    device: str
    d: str
    g: str
    s: str
    b: str
    w: float
    l: float
    fingers: int

    @property
    def model(self) -> str:
        return DEVICES[self.device]

    @property
    def nets(self) -> tuple[str, str, str, str]:
        return self.d, self.g, self.s, self.b


@dataclass(frozen=True)
class Leaf:
    subcircuit: str
    schematic: str
    pins: tuple[str, ...]
    devices: tuple[LeafDevice, ...]
    # (pfet, nfet) instance names of each column, left to right; empty for the row builder
    columns: tuple[tuple[str, str], ...] = ()
    primitive: str = field(default="leaf", init=False)

    @property
    def name(self) -> str:
        return self.subcircuit

    @property
    def ports(self) -> list[str]:
        return list(self.pins)


# the ring of a leaf cell is on this net, which every nfet's bulk must be
LEAF_RING = "vss"


def _size(text: str, what: str, where: str) -> float:
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise ParameterError(f"{where}: {what} = {text} is not a number in um")
    return value


def leaf_device(instance, where: str) -> LeafDevice:
    kinds = {model: kind for kind, model in DEVICES.items()}
    if instance.cell not in kinds:
        raise ParameterError(f"{where}: {instance.name} is a {instance.cell}, an unknown device; a leaf cell draws "
                             f"{' and '.join(DEVICES.values())} only")
    if len(instance.nodes) != 4:
        raise ParameterError(f"{where}: {instance.name} has {len(instance.nodes)} nodes, and a MOS device needs "
                             "drain, gate, source and bulk")
    values = {}
    for word in instance.parameters.split():
        key, _, text = word.partition("=")
        key = key.lower()
        if key not in ("w", "l", "nf") or not text or key in values:
            raise ParameterError(f"{where}: {instance.name} has parameter {word!r}; a leaf device takes W, L and nf once each")
        values[key] = text
    for key in ("w", "l"):
        if key not in values:
            raise ParameterError(f"{where}: {instance.name} has no {key.upper()}")
    w = _size(values["w"], "W", where)
    l = _size(values["l"], "L", where)
    nf_text = values.get("nf", "1")
    if not nf_text.isdigit() or int(nf_text) < 1:
        raise ParameterError(f"{where}: {instance.name} has nf = {nf_text}, not a whole number of at least 1")
    fingers = int(nf_text)
    kind = kinds[instance.cell]
    _within(w / fingers, MOS_W, f"{instance.name} finger w", where)
    _within(l, MOS_L, f"{instance.name} l", where)
    _fingers({"fingers": fingers}, w / fingers, l, where)
    d, g, s, b = instance.nodes
    if kind == "nfet" and b != LEAF_RING:
        raise ParameterError(f"{where}: nfet {instance.name} has its bulk on {b}; every nfet of a leaf cell sits in "
                             f"the substrate, on {LEAF_RING}")
    return LeafDevice(instance.name, kind, d, g, s, b, w, l, fingers)


def _leaf(params: dict) -> Leaf:
    from .netlist import NetlistError, read_netlist
    where = "leaf"
    _known_keys(params, {"primitive", "schematic", "subcircuit", "columns", "about"}, where)
    schematic, name = params.get("schematic"), params.get("subcircuit")
    if not isinstance(schematic, str) or not schematic:
        raise ParameterError(f"{where}: schematic must name a SPICE file")
    if not isinstance(name, str) or not re.fullmatch(r"[a-z][a-z0-9_]*", name):
        raise ParameterError(f"{where}: subcircuit {name!r} must be a lower-case name")
    where = f"leaf {name}"
    if not Path(schematic).is_file():
        raise ParameterError(f"{where}: {schematic}: no such file")
    try:
        found = read_netlist(Path(schematic))
    except NetlistError as error:
        raise ParameterError(f"{where}: {error}") from None
    if name not in found:
        raise ParameterError(f"{where}: {schematic} holds no .subckt {name}")
    subcircuit = found[name]
    if subcircuit.elements:
        line, card = subcircuit.elements[0]
        raise ParameterError(f"{where}: {line}: {card!r} is not a kit MOS device")
    devices = []
    for instance in subcircuit.instances:
        devices.append(leaf_device(instance, f"{where}, {instance.where}"))
    if not devices:
        raise ParameterError(f"{where}: {schematic} lists no device in {name}")
    if LEAF_RING not in subcircuit.ports:
        raise ParameterError(f"{where}: the cell's ring needs a {LEAF_RING} port")
    used = {net for device in devices for net in device.nets} | {LEAF_RING}
    unused = [port for port in subcircuit.ports if port not in used]
    if unused:
        raise ParameterError(f"{where}: port {', '.join(unused)} reaches no device")
    columns = _columns(params.get("columns"), devices, where) if "columns" in params else ()
    return Leaf(name, schematic, subcircuit.ports, tuple(devices), columns)


def _columns(plan, devices: list[LeafDevice], where: str) -> tuple[tuple[str, str], ...]:
    """A column plan: pairs of a pfet above an nfet by instance name, either may be empty, that place every
    device exactly once."""
    kinds = {device.name: device.device for device in devices}
    if not isinstance(plan, list) or not plan:
        raise ParameterError(f"{where}: columns must be a list of [pfet, nfet] instance names")
    columns, seen = [], []
    for index, column in enumerate(plan):
        if not (isinstance(column, list) and len(column) == 2 and all(isinstance(name, str) for name in column)
                and any(column)):
            raise ParameterError(f"{where}: column {index + 1} must be [pfet, nfet], with \"\" for none")
        top, bottom = (name.lower() for name in column)
        for name, kind in ((top, "pfet"), (bottom, "nfet")):
            if not name:
                continue
            if name not in kinds:
                raise ParameterError(f"{where}: column {index + 1} names {name}, which the subcircuit lacks")
            if kinds[name] != kind:
                raise ParameterError(f"{where}: column {index + 1} puts {kinds[name]} {name} in the {kind} row")
            if name in seen:
                raise ParameterError(f"{where}: {name} is placed in more than one column")
            seen.append(name)
        columns.append((top, bottom))
    missing = [name for name in kinds if name not in seen]
    if missing:
        raise ParameterError(f"{where}: the columns leave out {', '.join(missing)}")
    return tuple(columns)


BUILDERS = {"mimarray": _mimarray, "mosarray": _mosarray, "guardring": _guardring, "mirror": _mirror,
            "pair": _pair, "capswitch": _capswitch, "leaf": _leaf}


def make_cell(params: dict):
    primitive = params.get("primitive")
    if primitive not in BUILDERS:
        raise ParameterError(f"unknown primitive {primitive!r}; known: {', '.join(BUILDERS)}")
    return BUILDERS[primitive](params)


def load_cells(path: str | Path = "cells.toml") -> dict:
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise ParameterError(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise ParameterError(f"{path}: {error}") from None
    cells = {}
    for params in data.get("cell", []):
        cell = make_cell(params)
        if cell.name in cells:
            raise ParameterError(f"{path}: cell {cell.name} is listed twice")
        cells[cell.name] = cell
    if not cells:
        raise ParameterError(f"{path}: no [[cell]] entries")
    return cells
