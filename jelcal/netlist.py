import hashlib
import re
from dataclasses import dataclass, field
from pathlib import Path

GLOBAL = ("0", "gnd")

# node count of each element letter, where it is fixed
ELEMENT_NODES = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "b": 2, "d": 2, "f": 2, "h": 2, "w": 2,
                 "e": 4, "g": 4, "m": 4, "s": 4, "t": 4, "q": 3, "j": 3, "z": 3}


class NetlistError(Exception):
    pass


@dataclass(frozen=True)
class Instance:
    name: str
    nodes: tuple[str, ...]
    cell: str
    parameters: str
    where: str = field(default="", compare=False)


@dataclass
class Subcircuit:
    name: str
    ports: tuple[str, ...]
    instances: list[Instance]
    nets: set[str]
    elements: list[tuple[str, str]] = field(default_factory=list)


@dataclass(frozen=True)
class Leaf:
    path: str
    cell: str
    nodes: tuple[str, ...]
    parameters: str


def cards(path: Path, seen: set | None = None) -> list[tuple[str, Path, int]]:
    """Logical lines of a netlist with continuations joined and comments removed, following .include,
    each with its file and the number of its first line."""
    seen = set() if seen is None else seen
    path = Path(path).resolve()
    if path in seen:
        return []
    seen.add(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"{path}: {error}") from None
    joined = []
    for number, line in enumerate(text.splitlines(), 1):
        line = re.split(r"\s[$;]|^[$;]", line, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and joined:
            card, where, first = joined[-1]
            joined[-1] = (card + " " + line.lstrip()[1:].strip(), where, first)
        else:
            joined.append((line.strip(), path, number))
    expanded = []
    for card, where, number in joined:
        words = card.split()
        if words[0].lower() in (".include", ".inc") and len(words) > 1:
            target = Path(words[1].strip("\"'"))
            expanded += cards(target if target.is_absolute() else where.parent / target, seen)
        else:
            expanded.append((card, where, number))
    return expanded


def digest(path: Path) -> str:
    """A hash of the netlist's cards and those of every file it includes."""
    text = "\n".join(card for card, _, _ in cards(path))
    return hashlib.sha256(text.encode()).hexdigest()


def _words(card: str) -> list[str]:
    return re.sub(r"\s*=\s*", "=", card.lower()).split()


def read_netlist(path: Path) -> dict[str, Subcircuit]:
    """Every subcircuit of a netlist and the files it includes; ngspice keeps the first definition."""
    cells: dict[str, Subcircuit] = {}
    current = None
    for card, where, number in cards(Path(path)):
        words = _words(card)
        keyword = words[0]
        if keyword == ".subckt":
            if len(words) < 2:
                raise NetlistError(f"{where.name}:{number}: a .subckt card without a name")
            ports = tuple(word for word in words[2:] if "=" not in word and word != "params:")
            current = Subcircuit(words[1], ports, [], set(ports))
        elif keyword == ".ends":
            if current is not None and current.name not in cells:
                cells[current.name] = current
            current = None
        elif current is None or keyword.startswith("."):
            continue
        elif keyword.startswith("x"):
            plain = [word for word in words[1:] if "=" not in word and word != "params:"]
            if not plain:
                raise NetlistError(f"{where.name}:{number}: instance {keyword} names no subcircuit")
            nodes = tuple(plain[:-1])
            parameters = " ".join(word for word in re.sub(r"\s*=\s*", "=", card).split()[1:] if "=" in word)
            current.instances.append(Instance(keyword, nodes, plain[-1], parameters, f"{where.name}:{number}"))
            current.nets.update(nodes)
        else:
            current.elements.append((f"{where.name}:{number}", card))
            count = ELEMENT_NODES.get(keyword[0], 2)
            current.nets.update(word for word in words[1:1 + count] if "=" not in word and "(" not in word)
    return cells


def leaves(cells: dict[str, Subcircuit], top: str, prefix: str) -> list[Leaf]:
    """Every instance of a cell the netlist does not define, with its nodes named at the top cell and its
    path starting at prefix."""
    if top not in cells:
        raise NetlistError(f"the netlist holds no .subckt {top}")
    found = []

    def walk(cell: Subcircuit, path: str, names: dict[str, str], depth: int) -> None:
        if depth > 50:
            raise NetlistError(f"the hierarchy under {prefix} nests deeper than 50, or contains itself")
        for instance in cell.instances:
            nodes = tuple(names.get(node, node if node in GLOBAL else f"{path}.{node}") for node in instance.nodes)
            child = f"{path}.{instance.name}"
            inner = cells.get(instance.cell)
            if inner is None:
                found.append(Leaf(child, instance.cell, nodes, instance.parameters))
                continue
            if len(inner.ports) != len(nodes):
                raise NetlistError(f"{child} has {len(nodes)} nodes, but {inner.name} has {len(inner.ports)} ports")
            walk(inner, child, dict(zip(inner.ports, nodes)), depth + 1)

    walk(cells[top], prefix, {net: net for net in cells[top].nets}, 0)
    return found


def devices(cells: dict[str, Subcircuit], top: str, merged: tuple[str, ...] = ()) -> list[tuple]:
    """Every leaf under top as (cell, w, l, nf, nodes), sorted, with inner nets named from top down (xbp.pg).
    The inner nets of the instances of top named in merged lose that instance's name, as if its devices sat
    in top itself."""
    found = leaves(cells, top, top)
    inner = f"{top}."
    prefixes = [f"{inner}{name.lower()}." for name in merged]
    rows = []
    for leaf in found:
        values = dict(word.lower().split("=", 1) for word in leaf.parameters.split())
        if "w" not in values or "l" not in values:
            raise NetlistError(f"{leaf.path} ({leaf.cell}) has no W or no L")
        nodes = []
        for node in leaf.nodes:
            prefix = next((prefix for prefix in prefixes if node.startswith(prefix)), None)
            if prefix is not None:
                node = node[len(prefix):]
                if node in cells[top].nets:
                    raise NetlistError(f"{leaf.path}: the inner net {node} has the name of a net of {top}")
            elif node.startswith(inner):
                node = node[len(inner):]
            nodes.append(node)
        rows.append((leaf.cell, values["w"], values["l"], values.get("nf", ""), tuple(nodes)))
    return sorted(rows)
