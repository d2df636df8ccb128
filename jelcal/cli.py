import argparse
import sys
import tomllib
from pathlib import Path

from .cells import ParameterError, load_cells
from .check import RULES, CheckError, rules_for, run_checks
from .kit import KitError, find_kit
from .magic import MagicError

VIEWS = ("gds", "spice", "sym", "ext")


def _kit_name(cells_file: Path, override: str | None) -> str | None:
    if override:
        return override
    try:
        return tomllib.loads(cells_file.read_text()).get("kit")
    except (OSError, tomllib.TOMLDecodeError):
        return None


def _build(view: str, cell, kit, build: Path) -> Path:
    if view == "gds":
        from .layout import build_gds
        return build_gds(cell, kit, build)
    if view == "spice":
        from .spice import write_spice
        return write_spice(cell, build / "spice" / f"{cell.name}.spice")
    if view == "sym":
        from .symbol import write_symbol
        return write_symbol(cell, build / "sym" / f"{cell.name}.sym")
    from .extract import extract
    return extract(cell, kit, build)


def _check(args, cells: dict) -> int:
    rules = tuple(rule for rule in args.rules.split(",") if rule)
    wrong = [rule for rule in rules if rule not in RULES]
    if wrong or not rules:
        raise ParameterError(f"unknown rule {', '.join(wrong) or '(none)'}; known: {', '.join(RULES)}")
    names = args.names or list(cells)
    unknown = [name for name in names if name not in cells]
    if unknown:
        raise ParameterError(f"not in {args.cells}: {', '.join(unknown)}")
    if args.gds and len(names) != 1:
        raise ParameterError("--gds takes one cell")
    failed = 0
    for name in names:
        cell = cells[name]
        path = args.gds or args.build / "gds" / f"{name}.gds"
        applied = tuple(rule for rule in rules if rule in rules_for(cell))
        misses, lines = run_checks(cell, path, applied)
        print("\n".join(lines))
        for miss in misses:
            print(miss)
        failed += bool(misses)
    if failed:
        print(f"jelcal check: {failed} of {len(names)} cells miss a rule", file=sys.stderr)
        return 1
    return 0


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="jelcal")
    parser.add_argument("--cells", default="cells.toml", type=Path)
    parser.add_argument("--kit", help="kit name (default: the one cells.toml names)")
    parser.add_argument("--build", default="build", type=Path)
    sub = parser.add_subparsers(dest="command", required=True)
    listing = sub.add_parser("list", help="print the name of every cell")
    listing.add_argument("--primitive", help="only cells of this primitive")
    check = sub.add_parser("check", help="run the layout checks on built cells")
    check.add_argument("--rules", default=",".join(RULES),
                       help=f"comma-separated rules (default: all of {', '.join(RULES)})")
    check.add_argument("--gds", type=Path, help="layout to read (one cell only; default: BUILD/gds/CELL.gds)")
    check.add_argument("names", nargs="*", help="cells (default: all)")
    for view in VIEWS:
        one = sub.add_parser(view, help=f"build the {view} view of cells")
        one.add_argument("names", nargs="*", help="cells (default: all)")
    args = parser.parse_args(argv)

    try:
        cells = load_cells(args.cells)
        if args.command == "list":
            print("\n".join(name for name, cell in cells.items()
                            if args.primitive is None or cell.primitive == args.primitive))
            return 0
        if args.command == "check":
            return _check(args, cells)
        kit = find_kit(_kit_name(args.cells, args.kit))
        unknown = [name for name in args.names if name not in cells]
        if unknown:
            raise ParameterError(f"not in {args.cells}: {', '.join(unknown)}")
        for name in args.names or list(cells):
            print(_build(args.command, cells[name], kit, args.build))
    except (ParameterError, KitError, MagicError, CheckError) as error:
        print(f"jelcal: {error}", file=sys.stderr)
        return 2
    return 0
