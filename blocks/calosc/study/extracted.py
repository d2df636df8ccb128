import argparse
import os
import shutil
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))

from jelcal.netlist import NetlistError, Subcircuit, read_netlist  # noqa: E402
sys.path.insert(0, str(Path(__file__).resolve().parent))
from tomltext import TomlError, table, toml_key, toml_value  # noqa: E402

GENERATOR = "blocks/calosc/study/extracted.py"
CONFIG = "signoff/calosc.toml"
TOP = "calosc"
BUILD = ROOT / "build/leafext"
BENCHES = ["osc"]
# built views that the planted tree takes over with their times, so make rebuilds only what a patch touches
BUILT = ("build/gds", "build/spice", "build/ext", "build/sym")
# element letters that make a device; an extraction's other elements are wiring
DEVICE_LETTERS = "mdqj"
WIRE_PREFIX = "cw"
# a kit device in the top level stays as the schematic has it
KIT_PREFIX = "sky130_fd_pr__"


class StudyError(Exception):
    pass


@dataclass(frozen=True)
class Part:
    """A cell of the composed netlist: its extracted netlist, its layout and the schematic's ports."""
    name: str
    netlist: Path
    layout: Path
    ports: tuple[str, ...]


def shown(path: Path) -> str:
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def read_toml(path: Path) -> dict:
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise StudyError(f"{shown(path)}: {error}") from None


def read_cells(path: Path) -> dict[str, Subcircuit]:
    if not Path(path).is_file():
        raise StudyError(f"{shown(path)} is missing")
    try:
        return read_netlist(Path(path))
    except NetlistError as error:
        raise StudyError(str(error)) from None


def blocks(text: str, where: str) -> dict[str, str]:
    """The text of each .subckt to its .ends, by lower-case name. Only comments may stand outside them,
    since the composed file keeps nothing else."""
    found, current, lines = {}, None, []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        keyword = words[0].lower() if words else ""
        if current is None:
            if keyword == ".subckt" and len(words) > 1:
                current, lines = words[1].lower(), [line]
            elif keyword and not keyword.startswith("*") and keyword != ".end":
                raise StudyError(f"{where}:{number}: {words[0]} outside a subcircuit")
            continue
        lines.append(line)
        if keyword == ".subckt":
            raise StudyError(f"{where}:{number}: a .subckt inside .subckt {current}")
        if keyword == ".ends":
            if current in found:
                raise StudyError(f"{where}: .subckt {current} is defined twice")
            found[current] = "\n".join(lines)
            current = None
    if current is not None:
        raise StudyError(f"{where}: .subckt {current} has no .ends")
    return found


def device_count(cell: Subcircuit) -> int:
    return len(cell.instances) + sum(card.split()[0][0].lower() in DEVICE_LETTERS for _, card in cell.elements)


def checked(part: Part) -> str:
    """The extracted subcircuit's text, once it is newer than its layout, has the schematic's ports in their
    order and holds a device."""
    where = shown(part.netlist)
    if not part.netlist.is_file():
        raise StudyError(f"{where} is missing; the extraction of {part.name} wrote nothing")
    if not part.layout.is_file():
        raise StudyError(f"{shown(part.layout)} is missing; run make first")
    if part.netlist.stat().st_mtime < part.layout.stat().st_mtime:
        raise StudyError(f"{where} is older than {shown(part.layout)}")
    try:
        text = part.netlist.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise StudyError(f"{where}: {error}") from None
    texts = blocks(text, where)
    cells = read_cells(part.netlist)
    name = part.name.lower()
    if name not in cells or name not in texts:
        raise StudyError(f"{where} holds no .subckt {part.name}")
    if set(texts) != {name}:
        others = sorted(set(texts) - {name})
        raise StudyError(f"{where} holds other subcircuits than {part.name}: {', '.join(others)}")
    ports = cells[name].ports
    if ports != tuple(port.lower() for port in part.ports):
        raise StudyError(f"{where}: {part.name} has the ports {' '.join(ports)}, "
                         f"where the schematic has {' '.join(part.ports)}")
    if not device_count(cells[name]):
        raise StudyError(f"{where}: {part.name} holds no device")
    return texts[name]


def leaf_names(schematic: dict[str, Subcircuit]) -> list[str]:
    if TOP not in schematic:
        raise StudyError(f"the schematic holds no .subckt {TOP}")
    return [name for name in schematic if name != TOP]


def compose(schematic: Path, parts: list[Part], kept: dict[str, str] | None = None) -> str:
    """The schematic's top level with every cell that it uses taken from its extracted netlist, but those
    in kept, which maps a cell to its schematic text."""
    kept = {name.lower(): text for name, text in (kept or {}).items()}
    where = shown(schematic)
    try:
        texts = blocks(Path(schematic).read_text(), where)
    except (OSError, UnicodeDecodeError) as error:
        raise StudyError(f"{where}: {error}") from None
    cells = read_cells(schematic)
    leaves = leaf_names(cells)
    given = {part.name.lower(): part for part in parts}
    missing = [name for name in leaves if name not in given]
    if missing:
        raise StudyError(f"no extracted netlist for the leaf cell {', '.join(missing)} of {where}")
    unknown = sorted({instance.cell for instance in cells[TOP].instances
                      if not instance.cell.startswith(KIT_PREFIX)} - set(given))
    if unknown:
        raise StudyError(f"{TOP} uses {', '.join(unknown)}, which has no extracted netlist")
    for instance in cells[TOP].instances:
        if instance.cell.startswith(KIT_PREFIX):
            continue
        ports = given[instance.cell].ports
        if len(instance.nodes) != len(ports):
            raise StudyError(f"{instance.where}: {instance.name} has {len(instance.nodes)} nodes, "
                             f"but {instance.cell} has {len(ports)} ports")
    folders = {part.netlist.parent for part in parts}
    if len(folders) == 1:
        sources = f"the extracted netlists in {shown(folders.pop())}"
    else:
        sources = f"the extracted netlists {', '.join(shown(part.netlist) for part in parts)}"
    lines = [f"* generated by {GENERATOR} from the top level of {where} and {sources}", "", texts[TOP]]
    for part in parts:
        if part.name.lower() in kept:
            lines += ["", f"* {part.name}, its schematic", kept[part.name.lower()]]
        else:
            lines += ["", f"* {part.name}, from {shown(part.netlist)}", checked(part)]
    return "\n".join(lines) + "\n"


def check_wires(netlist: Path, names: list[str]) -> None:
    """Each named subcircuit of a run's netlist holds Cw lines, so none came from a schematic."""
    cells = read_cells(netlist)
    where = shown(netlist)
    absent = [name for name in names if name.lower() not in cells]
    if absent:
        raise StudyError(f"{where} holds no .subckt {', '.join(absent)}")
    plain = [name for name in names
             if not any(card.split()[0].lower().startswith(WIRE_PREFIX) for _, card in cells[name.lower()].elements)]
    if plain:
        raise StudyError(f"{where}: {', '.join(plain)} holds no Cw line, so the run took a schematic")


def tables(value) -> bool:
    return isinstance(value, list) and bool(value) and all(isinstance(item, dict) for item in value)


def toml_text(data: dict, title: str) -> str:
    lines = [f"# {title}"]
    lines += [f"{toml_key(key)} = {toml_value(value)}" for key, value in data.items()
              if not isinstance(value, dict) and not tables(value)]
    lines.append("")
    for key, value in data.items():
        if isinstance(value, dict):
            lines += table(f"[{toml_key(key)}]", value)
    for key, value in data.items():
        if tables(value):
            for item in value:
                lines += table(f"[[{toml_key(key)}]]", item)
    text = "\n".join(lines)
    if tomllib.loads(text) != data:
        raise StudyError("the configuration does not read back as written")
    return text


def config_text(main: dict, schematic: str, source: str) -> str:
    """The main configuration with the top cell's schematic at the composed netlist and no [[fault]] entries."""
    included = main.get("include", [])
    if not any(str(name).endswith(".limits.toml") for name in ([included] if isinstance(included, str) else included)):
        raise StudyError(f"{source} includes no locked limits file")
    data = {key: value for key, value in main.items() if key != "fault"}
    entries = [entry for entry in data.get("cell", []) if entry.get("name") == TOP]
    if len(entries) != 1:
        raise StudyError(f"{source} has {len(entries)} [[cell]] entries named {TOP}, not one")
    data["cell"] = [dict(entry, schematic=schematic) if entry.get("name") == TOP else entry for entry in data["cell"]]
    return toml_text(data, f"generated by {GENERATOR} from {source}; the oscillator on its leaf-extracted "
                           "netlist for signoff sim, without its [[fault]] entries")


def cell_view(config: dict, name: str, view: str) -> str:
    entry = next((entry for entry in config.get("cell", []) if entry.get("name") == name), {})
    pattern = entry.get(view, config.get("library", {}).get(view))
    if not isinstance(pattern, str) or not pattern:
        raise StudyError(f"{CONFIG} gives {name} no {view}")
    return pattern.replace("{cell}", name)


def venv() -> Path:
    """The virtual environment that make must use, so that it never builds its own in a copy."""
    if os.environ.get("VIRTUAL_ENV"):
        folder = Path(os.environ["VIRTUAL_ENV"])
    elif sys.prefix != sys.base_prefix:
        folder = Path(sys.prefix)
    else:
        folder = ROOT / ".venv"
    if not (folder / "bin" / "python3").is_file():
        raise StudyError(f"no virtual environment at {folder}; run from the project's .venv")
    return folder


def tool_environment(root: Path) -> dict:
    """The environment of make and signoff in root, with that tree's jelcal ahead of the editable install."""
    environment = dict(os.environ, VIRTUAL_ENV=str(venv()))
    environment.pop("PYTHONSAFEPATH", None)
    environment["PATH"] = os.pathsep.join([str(venv() / "bin"), environment.get("PATH", "")])
    environment["PYTHONPATH"] = os.pathsep.join(filter(None, [str(root), environment.get("PYTHONPATH")]))
    return environment


def call(command: list[str], root: Path, log: Path, what: str) -> None:
    try:
        result = subprocess.run(command, cwd=root, env=tool_environment(root), stdout=subprocess.PIPE,
                                stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        raise StudyError(f"{what}: {error}") from None
    log.write_text(result.stdout)
    if result.returncode != 0:
        lines = [line.strip() for line in result.stdout.splitlines() if line.strip()]
        failed = next((line for line in lines if line.startswith("FAIL")), lines[-1] if lines else "no output")
        raise StudyError(f"{what} exited {result.returncode} ({failed}); see {shown(log)}")


def check_built(root: Path, layouts: dict[str, str]) -> None:
    if not shutil.which("make"):
        raise StudyError("make is not on PATH")
    for name, layout in layouts.items():
        try:
            result = subprocess.run(["make", "-q", layout], cwd=root, env=tool_environment(root),
                                    stdout=subprocess.DEVNULL, stderr=subprocess.PIPE, text=True)
        except OSError as error:
            raise StudyError(f"make -q {layout}: {error}") from None
        if result.returncode == 1:
            raise StudyError(f"{layout} of {name} is stale; make must run first")
        if result.returncode != 0:
            last = result.stderr.strip().splitlines()[-1:] or ["no output"]
            raise StudyError(f"make -q {layout} exited {result.returncode} ({last[0]})")


def signoff() -> str:
    found = shutil.which("signoff")
    if not found:
        raise StudyError("signoff is not on PATH")
    return found


def extract(root: Path, names: list[str], build: Path, jobs: int) -> Path:
    folder = build / "extracted"
    folder.mkdir(parents=True, exist_ok=True)
    # a file that this extraction does not write must not pass for one
    for name in names:
        (folder / f"{name}.spice").unlink(missing_ok=True)
    call([signoff(), "extract", CONFIG, *names, "-j", str(jobs), "--to", str(folder), "--out", str(build / "extract")],
         root, build / "extract.log", "signoff extract")
    return folder


def planted(tree: Path, patch: Path) -> Path:
    """A copy of the tracked files and the built views, with their times, and the patch applied to it."""
    if not patch.is_file():
        raise StudyError(f"{patch} is missing")
    for tool in ("git", "patch", "make"):
        if not shutil.which(tool):
            raise StudyError(f"{tool} is not on PATH")
    listed = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, text=True)
    if listed.returncode != 0 or not listed.stdout:
        raise StudyError(f"git ls-files exited {listed.returncode} ({listed.stderr.strip() or 'no files'})")
    if tree.exists():
        shutil.rmtree(tree)
    for name in listed.stdout.split("\0"):
        source = ROOT / name
        # a tracked file deleted in the working tree stays deleted in the copy
        if not name or not source.is_file():
            continue
        (tree / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(source, tree / name)
    for name in BUILT:
        if not (ROOT / name).is_dir():
            raise StudyError(f"{name} is missing; run make first")
        shutil.copytree(ROOT / name, tree / name, copy_function=shutil.copy2)
    call(["patch", "-p1", "--batch", "--forward", "-i", str(patch)], tree, tree.parent / "patch.log", "patch")
    return tree


def rebuild(root: Path, main: dict, layouts: dict[str, str], build: Path, jobs: int) -> None:
    """Make the layouts and SPICE views of the cells in the planted tree. signoff extract matches each layout
    against its view under views/, so a view that make rebuilt is copied there, as make views would."""
    built = {name: f"build/spice/{name}.spice" for name in layouts}

    def times() -> dict[str, float | None]:
        return {name: (root / path).stat().st_mtime if (root / path).is_file() else None
                for name, path in built.items()}

    before = times()
    call(["make", "-j", str(jobs), *layouts.values(), *built.values()], root, build / "make.log",
         "make in the planted tree")
    for name, time in times().items():
        if time is None:
            raise StudyError(f"make wrote no {built[name]} in the planted tree")
        if time != before[name]:
            shutil.copy2(root / built[name], root / cell_view(main, name, "schematic"))


def schematic_texts(root: Path, main: dict, schematic: Path, names: list[str], wanted: list[str]) -> dict[str, str]:
    """The schematic text of each wanted cell: a leaf's from the block's schematic, an array's from its view."""
    spelled = {name.lower(): name for name in names}
    unknown = [name for name in wanted if name.lower() not in spelled]
    if unknown:
        raise StudyError(f"--schematic-cells names {', '.join(unknown)}, which is no cell of {CONFIG}")
    found = {}
    for name in wanted:
        cell = spelled[name.lower()]
        path = schematic if cell.lower() in read_cells(schematic) else root / cell_view(main, cell, "schematic")
        texts = blocks(path.read_text(), shown(path))
        if cell.lower() not in texts:
            raise StudyError(f"{shown(path)} holds no .subckt {cell}")
        found[cell] = texts[cell.lower()]
    return found


def prepare(build: Path, patch: Path | None, jobs: int, wanted: list[str] | None = None) -> tuple[Path, list[str]]:
    """Write the folder's calosc.spice and calosc.toml; return the configuration and the cells composed from
    their extracted netlists."""
    signoff()
    build.mkdir(parents=True, exist_ok=True)
    root = ROOT
    if patch is not None:
        root = planted(build / "tree", patch)
    main = read_toml(root / CONFIG)
    schematic = root / cell_view(main, TOP, "schematic")
    cells = read_cells(schematic)
    leaves = leaf_names(cells)
    library = main.get("library", {}).get("cells")
    if not isinstance(library, list) or not all(isinstance(name, str) for name in library):
        raise StudyError(f"{CONFIG} has no [library] cells list")
    absent = [name for name in leaves if name not in {cell.lower() for cell in library}]
    if absent:
        raise StudyError(f"the leaf cell {', '.join(absent)} is not in [library] cells of {CONFIG}")
    spelled = {cell.lower(): cell for cell in library}
    names = [spelled[name] for name in leaves] + [cell for cell in library if cell.lower() not in leaves]
    layouts = {name: cell_view(main, name, "layout") for name in names}
    if patch is not None:
        rebuild(root, main, layouts, build, jobs)
    check_built(root, layouts)

    ports = {name: cells[name.lower()].ports for name in names if name.lower() in cells}
    for name in names:
        if name not in ports:
            view = read_cells(root / cell_view(main, name, "schematic"))
            if name.lower() not in view:
                raise StudyError(f"{cell_view(main, name, 'schematic')} holds no .subckt {name}")
            ports[name] = view[name.lower()].ports
    folder = extract(root, names, build, jobs)
    parts = [Part(name, folder / f"{name}.spice", root / layouts[name], ports[name]) for name in names]

    kept = schematic_texts(root, main, schematic, names, wanted or [])
    composed, config = build / f"{TOP}.spice", build / f"{TOP}.toml"
    composed.write_text(compose(schematic, parts, kept))
    source = CONFIG if patch is None else f"{shown(root / CONFIG)}, patched with {shown(patch)}"
    config.write_text(config_text(main, shown(composed), source))
    print(f"wrote {shown(composed)}\nwrote {shown(config)}")
    if kept:
        print(f"kept the schematic of {', '.join(kept)}")
    return config, [name for name in names if name not in kept]


def run_netlists(out: Path) -> list[Path]:
    """The netlist that signoff sim wrote for the top cell, and the copy that each run simulated."""
    netlist = out / "netlists" / f"{TOP}.schematic.spice"
    if not netlist.is_file():
        raise StudyError(f"signoff wrote no {shown(netlist)}")
    copies = sorted(out.glob("spec/*/*/cells.spice"))
    if not copies:
        raise StudyError(f"signoff wrote no run's cells.spice under {shown(out / 'spec')}")
    return [netlist, *copies]


def simulate(config: Path, out: Path, args: argparse.Namespace) -> int:
    command = [signoff(), "sim", str(config), *args.benches, "--schematic", "--out", str(out), "-j", str(args.jobs)]
    for option in ("corner", "samples", "seed"):
        if getattr(args, option) is not None:
            command += [f"--{option}", str(getattr(args, option))]
    for value in args.at:
        command += ["--at", value]
    lines = []
    with subprocess.Popen(command, cwd=ROOT, env=tool_environment(ROOT), stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True) as process:
        for line in process.stdout:
            print(line, end="", flush=True)
            lines.append(line)
    log = config.parent / "signoff.log"
    log.write_text("".join(lines))
    # 1 is a missed row or a failed run, which leaves the netlists to check
    if process.returncode not in (0, 1):
        last = next((line.strip() for line in reversed(lines) if line.strip()), "no output")
        raise StudyError(f"signoff sim exited {process.returncode} ({last}); see {shown(log)}")
    return process.returncode


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="the oscillator's leaf-extracted netlist, and the oscillator "
                                                 "benches on it through signoff sim")
    modes = parser.add_subparsers(dest="mode", required=True)
    netlist = modes.add_parser("netlist", help="extract the leaf cells and arrays and write the netlist and "
                                               "configuration")
    run = modes.add_parser("run", help="write the netlist, then run the benches on it")
    for mode in (netlist, run):
        mode.add_argument("--build", type=Path, default=BUILD,
                          help="folder of the netlist, configuration and extraction (default: build/leafext)")
        mode.add_argument("--patch", type=Path, help="a planted fault, applied to a copy of the project")
        mode.add_argument("-j", dest="jobs", type=int, default=2, help="cores for signoff (default: 2)")
        mode.add_argument("--schematic-cells", metavar="CELLS",
                          help="these cells, with commas between them, from the schematic in place of their "
                               "extraction, to see what each extracted cell adds")
    run.add_argument("--out", type=Path, help="folder of signoff's runs (default: BUILD/run)")
    run.add_argument("--corner", help="these corners, with commas between them")
    run.add_argument("--samples", type=int, help="mismatch samples; 0 leaves those rows out")
    run.add_argument("--seed", type=int, help="another draw of samples")
    run.add_argument("--at", action="append", default=[], metavar="NAME=VALUES",
                     help="set vdd, temp or a parameter; commas make a sweep")
    run.add_argument("benches", nargs="*", default=BENCHES, metavar="BENCH", help="benches (default: osc)")
    args = parser.parse_args(argv)

    build = args.build.resolve()
    try:
        if args.jobs < 1:
            raise StudyError(f"-j {args.jobs} is not a number of cores")
        patch = args.patch.resolve() if args.patch else None
        wanted = [name.strip() for name in (args.schematic_cells or "").split(",") if name.strip()]
        if args.schematic_cells is not None and not wanted:
            raise StudyError(f"--schematic-cells {args.schematic_cells!r} names no cell")
        config, names = prepare(build, patch, args.jobs, wanted)
        if args.mode == "netlist":
            return 0
        out = (args.out or build / "run").resolve()
        status = simulate(config, out, args)
        netlists = run_netlists(out)
        for netlist in netlists:
            check_wires(netlist, names)
        count = len(netlists) - 1
        print(f"Cw wiring in each of the {len(names)} extracted cells of {shown(netlists[0])} and of {count} "
              f"{'run netlist' if count == 1 else 'run netlists'}")
        return status
    except (StudyError, TomlError, OSError) as error:
        print(f"extracted study: {' '.join(str(error).split())}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
