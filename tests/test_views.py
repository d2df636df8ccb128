import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from jelcal.cells import MIM, Group, MosArray, load_cells, make_cell
from jelcal.kit import find_kit
from jelcal.netlist import read_netlist
from jelcal.spice import subckt, write_spice
from jelcal.symbol import SymbolError, read_pins, symbol_text, write_symbol

ROOT = Path(__file__).resolve().parent.parent
CELLS_FILE = ROOT / "cells.toml"
CELLS = load_cells(CELLS_FILE)
RAW = {make_cell(raw).name: raw for raw in tomllib.loads(CELLS_FILE.read_text())["cell"]}
XSCHEM_TIMEOUT = 60


class ViewError(Exception):
    pass


def subckt_ports(text: str, name: str) -> list[str]:
    joined = re.sub(r"\n\+", " ", text)
    found = [line.split() for line in joined.splitlines() if line.lower().startswith(".subckt ")]
    found = [words for words in found if words[1] == name]
    if len(found) != 1:
        raise ViewError(f"{len(found)} .subckt lines for {name}")
    return found[0][2:]


def instance_line(netlist: str, instance: str) -> list[str]:
    joined = re.sub(r"\n\+", " ", netlist)
    found = [line.split() for line in joined.splitlines() if line.split()[:1] == [instance]]
    if len(found) != 1:
        raise ViewError(f"{len(found)} lines for instance {instance} in the netlist")
    return found[0]


def check_instance(netlist: str, instance: str, cell_name: str, nets: list[str]) -> None:
    words = instance_line(netlist, instance)
    if words[-1] != cell_name:
        raise ViewError(f"{instance} is a {words[-1]}, not a {cell_name}")
    if words[1:-1] != nets:
        raise ViewError(f"{instance} connects {' '.join(words[1:-1])}, expected {' '.join(nets)}")


def _environment(home: Path) -> dict:
    # xschem can exit 1 without a netlist when HOME has no .xschem folder
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    return {**os.environ, "HOME": str(home)}


def run_xschem(arguments: list[str], home: Path, cwd: Path) -> subprocess.CompletedProcess:
    program = shutil.which("xschem")
    if program is None:
        raise ViewError("xschem is not on PATH")
    try:
        result = subprocess.run([program, *arguments], cwd=cwd, env=_environment(home), capture_output=True,
                                text=True, timeout=XSCHEM_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise ViewError(f"xschem ran over {XSCHEM_TIMEOUT} s") from None
    if result.returncode != 0:
        raise ViewError(f"xschem exited {result.returncode}: {result.stderr.strip()[-500:]}")
    return result


def netlist(schematic: Path, rcfile: Path, home: Path) -> str:
    if not rcfile.is_file():
        raise ViewError(f"no xschem rc file {rcfile}")
    out = schematic.parent / "netlist"
    out.mkdir(exist_ok=True)
    target = out / f"{schematic.stem}.spice"
    target.unlink(missing_ok=True)
    run_xschem(["-n", "-s", "-q", "-x", "--rcfile", str(rcfile), "--tcl", "set undo_type memory",
                "-o", str(out), str(schematic)], home, schematic.parent)
    if not target.is_file() or not target.read_text().strip():
        raise ViewError(f"xschem wrote no netlist {target.name}")
    text = target.read_text()
    missing = [line for line in text.splitlines() if "IS MISSING" in line]
    if missing:
        raise ViewError(f"xschem found no symbol for: {missing[0]}")
    return text


def place_cells(folder: Path, cells: list, include_spice: bool) -> tuple[Path, Path]:
    library = folder / "lib"
    library.mkdir(parents=True)
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    for index, cell in enumerate(cells):
        text = symbol_text(cell)
        if not include_spice:
            text = re.sub(r'^spice_sym_def=".*"\n', "", text, flags=re.M)
        (library / f"{cell.name}.sym").write_text(text)
        write_spice(cell, library / f"{cell.name}.spice")

        x, y = 0, 300 * index
        lines.append(f"C {{{cell.name}.sym}} {x} {y} 0 0 {{name=x{index}}}")
        for port, pin_x, pin_y in read_pins(text):
            lines.append(f"C {{lab_pin.sym}} {x + pin_x:g} {y + pin_y:g} 0 0 {{name=l{index}_{port} lab=n{index}_{port}}}")
    schematic = folder / "top.sch"
    schematic.write_text("\n".join(lines) + "\n")

    rcfile = folder / "xschemrc"
    rcfile.write_text(f"source {{{find_kit().xschemrc}}}\nappend XSCHEM_LIBRARY_PATH {{:{library}}}\n")
    return schematic, rcfile


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    found = {}
    for include_spice in (True, False):
        folder = tmp_path_factory.mktemp("include" if include_spice else "pins")
        schematic, rcfile = place_cells(folder, list(CELLS.values()), include_spice)
        found[include_spice] = (netlist(schematic, rcfile, folder / "home"), folder / "lib")
    return found


# symbol against spice view

@pytest.mark.parametrize("index, name", list(enumerate(CELLS)))
def test_symbol_pins_follow_subckt(index, name):
    cell = CELLS[name]
    ports = subckt_ports(subckt(cell), name)
    assert ports == cell.ports
    pins = read_pins(symbol_text(cell))
    assert [pin[0] for pin in pins] == ports
    assert all(x % 10 == 0 and y % 10 == 0 for _, x, y in pins)
    assert symbol_text(cell).count("dir=inout}") == len(ports)


@pytest.mark.parametrize("include_spice", [True, False], ids=["as-built", "symbol-order"])
@pytest.mark.parametrize("index, name", list(enumerate(CELLS)))
def test_xschem_instance_matches_subckt(netlists, include_spice, index, name):
    text, _ = netlists[include_spice]
    cell = CELLS[name]
    ports = subckt_ports(subckt(cell), name)
    check_instance(text, f"x{index}", name, [f"n{index}_{port}" for port in ports])


@pytest.mark.parametrize("name", list(CELLS))
def test_xschem_includes_spice_view(netlists, name):
    text, library = netlists[True]
    includes = [line.split(None, 1)[1] for line in text.splitlines() if line.lower().startswith(".include ")]
    assert includes.count(str(library / f"{name}.spice")) == 1
    assert not any(line.lower().startswith(f".subckt {name} ") for line in text.splitlines())


def test_symbols_are_as_xschem_saves(tmp_path):
    names = list(CELLS)
    for name in names:
        write_symbol(CELLS[name], tmp_path / "built" / f"{name}.sym")
    (tmp_path / "saved").mkdir()
    script = tmp_path / "save.tcl"
    script.write_text("".join(f"xschem load {{{tmp_path / 'built' / name}.sym}}\n"
                              f"xschem saveas {{{tmp_path / 'saved' / name}.sym}} symbol\n" for name in names))
    run_xschem(["-s", "-q", "-x", "--rcfile", str(find_kit().xschemrc), "--tcl", "set undo_type memory",
                "--script", str(script)],
               tmp_path / "home", tmp_path)
    for name in names:
        saved = tmp_path / "saved" / f"{name}.sym"
        assert saved.is_file(), f"xschem saved no {saved.name}"
        assert saved.read_bytes() == (tmp_path / "built" / f"{name}.sym").read_bytes()


@pytest.mark.parametrize("name", list(CELLS))
def test_symbol_text(name, tmp_path):
    cell = CELLS[name]
    text = symbol_text(cell)
    assert text.startswith("v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {type=subcircuit\n")
    assert 'format="@name @pinlist @symname"\ntemplate="name=x1"\n' in text
    assert "jelcal.symbol from cells.toml" in text
    assert "B 4 " in text and "T {@symname}" in text and "T {@name}" in text
    first = write_symbol(cell, tmp_path / "a" / f"{name}.sym").read_bytes()
    second = write_symbol(load_cells(CELLS_FILE)[name], tmp_path / "b" / f"{name}.sym").read_bytes()
    assert first == second == text.encode()


# the checks themselves

def test_netlist_fails_without_xschem(tmp_path, monkeypatch):
    schematic, rcfile = place_cells(tmp_path, [CELLS[next(iter(CELLS))]], True)
    (tmp_path / "empty").mkdir()
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(ViewError, match="not on PATH"):
        netlist(schematic, rcfile, tmp_path / "home")


@pytest.mark.parametrize("status, message", [(0, "wrote no netlist"), (1, "exited 1")])
def test_netlist_fails_on_silent_xschem(tmp_path, monkeypatch, status, message):
    schematic, rcfile = place_cells(tmp_path, [CELLS[next(iter(CELLS))]], True)
    fake = tmp_path / "bin" / "xschem"
    fake.parent.mkdir()
    fake.write_text(f"#!/bin/sh\nexit {status}\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", str(fake.parent))
    with pytest.raises(ViewError, match=message):
        netlist(schematic, rcfile, tmp_path / "home")


def test_netlist_fails_on_missing_symbol(tmp_path):
    cell = CELLS[next(iter(CELLS))]
    schematic, rcfile = place_cells(tmp_path, [cell], True)
    (tmp_path / "lib" / f"{cell.name}.sym").unlink()
    with pytest.raises(ViewError, match="exited|no symbol"):
        netlist(schematic, rcfile, tmp_path / "home")


def test_netlist_fails_without_rcfile(tmp_path):
    schematic, _ = place_cells(tmp_path, [CELLS[next(iter(CELLS))]], True)
    with pytest.raises(ViewError, match="no xschem rc file"):
        netlist(schematic, tmp_path / "missing", tmp_path / "home")


SAMPLE = "** sch_path: top.sch\nx0 n0_top n0_a\n+ n0_b n0_vss cell\n.end\n"


def test_check_instance_reads_continuation():
    check_instance(SAMPLE, "x0", "cell", ["n0_top", "n0_a", "n0_b", "n0_vss"])


@pytest.mark.parametrize("nets", [
    ["n0_top", "n0_b", "n0_a", "n0_vss"],
    ["n0_vss", "n0_a", "n0_b", "n0_top"],
    ["n0_top", "n0_a", "n0_b"],
    ["n0_top", "n0_a", "n0_b", "n0_vss", "n0_top"],
])
def test_check_instance_rejects_other_order(nets):
    with pytest.raises(ViewError, match="expected"):
        check_instance(SAMPLE, "x0", "cell", nets)


@pytest.mark.parametrize("netlist_text, message", [
    ("** empty\n.end\n", "0 lines"),
    (SAMPLE + "x0 a b cell\n", "2 lines"),
    (SAMPLE.replace(" cell\n", " other\n"), "not a cell"),
])
def test_check_instance_rejects_garbled(netlist_text, message):
    with pytest.raises(ViewError, match=message):
        check_instance(netlist_text, "x0", "cell", ["n0_top", "n0_a", "n0_b", "n0_vss"])


@pytest.mark.parametrize("text, message", [
    ("v {xschem version=3.4.7 file_version=1.2}\nB 4 0 0 10 10 {}\n", "no pins"),
    ("B 5 -152.5 -2.5 -147.5 {name=top dir=inout}\n", "unreadable"),
    ("", "no pins"),
])
def test_read_pins_rejects_garbled(text, message):
    with pytest.raises(SymbolError, match=message):
        read_pins(text)


def test_subckt_ports_rejects_missing():
    with pytest.raises(ViewError, match="0 .subckt"):
        subckt_ports("* nothing\n", "jc_none")


def test_writers_reject_unknown_kind():
    with pytest.raises(TypeError):
        symbol_text(Group("a", 1))
    with pytest.raises(TypeError):
        subckt(Group("a", 1))


# spice view

def _devices(text: str) -> list[list[str]]:
    return [line.split() for line in text.splitlines() if line[:1] in ("X", "x")]


@pytest.mark.parametrize("name", list(CELLS))
def test_spice_device_counts(name):
    cell = CELLS[name]
    raw = RAW[name]
    devices = _devices(subckt(cell))
    arrays = raw["primitive"] in ("mimarray", "mosarray")
    dummies = 2 * (raw["rows"] + raw["columns"]) + 4 if arrays else 0
    if raw["primitive"] == "mimarray":
        size = [f"W={raw['unit'][0]:g}", f"L={raw['unit'][1]:g}"]
        for group in raw["groups"]:
            members = [d for d in devices if re.fullmatch(rf"XC{group['name']}_\d+", d[0])]
            assert len(members) == group["units"]
            assert all(d[1:] == ["top", group["name"], MIM, *size] for d in members)
        spare = [d for d in devices if d[0].startswith("XD")]
        assert len(spare) == dummies
        assert all(d[1:] == ["vss", "vss", MIM, *size] for d in spare)
        assert len(devices) == raw["rows"] * raw["columns"] + dummies
    elif raw["primitive"] == "mosarray":
        model = "sky130_fd_pr__nfet_g5v0d10v5"
        size = [f"W={raw['w']:g}", f"L={raw['l']:g}", "nf=1"]
        active = [d for d in devices if re.fullmatch(r"XM\d+", d[0])]
        spare = [d for d in devices if re.fullmatch(r"XD\d+", d[0])]
        assert len(active) == raw["rows"] * raw["columns"]
        assert all(d[1:] == ["bot", "gate", "bot", "bot", model, *size] for d in active)
        assert len(spare) == dummies
        assert all(d[1:] == ["bot", "bot", "bot", "bot", model, *size] for d in spare)
        assert len(devices) == len(active) + len(spare)
    elif raw["primitive"] in ("mirror", "pair"):
        model = f"sky130_fd_pr__{raw['device']}_g5v0d10v5"
        size = [f"W={raw['w'] * raw['fingers']:g}", f"L={raw['l']:g}", f"nf={raw['fingers']}"]
        if raw["primitive"] == "mirror":
            ref, out = raw["units"]
            rows = raw.get("rows", 1)
            dummies = 2 * (rows + (ref + out) // rows) + 4
            expected = {"XR": (ref, ["in", "in", "s", "b"]), "XO": (out, ["out", "in", "s", "b"])}
        else:
            rows = 1 if raw["pattern"] == "abba" else 2
            dummies = 2 * (rows + 4 // rows) + 4
            expected = {"XA": (2, ["da", "ga", "s", "b"]), "XB": (2, ["db", "gb", "s", "b"])}
        expected["XD"] = (dummies, ["s", "s", "s", "b"])
        for prefix, (count, nets) in expected.items():
            members = [d for d in devices if re.fullmatch(rf"{prefix}\d+", d[0])]
            assert len(members) == count
            assert all(d[1:] == [*nets, model, *size] for d in members)
        assert len(devices) == sum(count for count, _ in expected.values())
    elif raw["primitive"] == "capswitch":
        pull_w, pull_l = raw["pull_up"]
        assert devices == [
            ["XN", "d", "ctl", "s", "vss", "sky130_fd_pr__nfet_g5v0d10v5", f"W={raw['w'] * raw['fingers']:g}",
             f"L={raw['l']:g}", f"nf={raw['fingers']}"],
            ["XP", "d", "ctl", "vdd", "vdd", "sky130_fd_pr__pfet_g5v0d10v5", f"W={pull_w:g}", f"L={pull_l:g}", "nf=1"]]
    elif raw["primitive"] == "leaf":
        found = read_netlist(ROOT / raw["schematic"])[name]
        assert [[d[0].lower(), *d[1:5]] for d in devices] == [[i.name, *i.nodes] for i in found.instances]
        assert [[d[5], *(word.lower() for word in d[6:])] for d in devices] == \
            [[i.cell, *i.parameters.lower().split()] for i in found.instances]
    else:
        assert devices == []
    assert len({d[0] for d in devices}) == len(devices)


def test_spice_counts_of_oscillator_capacitor():
    text = subckt(CELLS["jc_mimarray_u9x9_r6c10_cc"])
    assert len(re.findall(r"^XCbot_\d+ top bot ", text, re.M)) == 60
    assert len(re.findall(r"^XD\d+ vss vss ", text, re.M)) == 36


@pytest.mark.parametrize("name", list(CELLS))
def test_spice_ports(name):
    raw = RAW[name]
    if raw["primitive"] == "mimarray":
        expected = ["top", *(group["name"] for group in raw["groups"]), "vss"]
    elif raw["primitive"] == "mosarray":
        expected = ["gate", "bot"]
    elif raw["primitive"] == "mirror":
        expected = ["in", "out", "s", "b"]
    elif raw["primitive"] == "pair":
        expected = ["da", "db", "ga", "gb", "s", "b"]
    elif raw["primitive"] == "capswitch":
        expected = ["d", "s", "ctl", "vdd", "vss"]
    elif raw["primitive"] == "leaf":
        expected = list(read_netlist(ROOT / raw["schematic"])[name].ports)
    else:
        expected = ["vss" if raw["type"] == "ptap" else "vdd"]
    text = subckt(CELLS[name])
    assert subckt_ports(text, name) == expected
    assert text.splitlines()[-1] == f".ends {name}"
    assert f"from {raw['schematic'] if raw['primitive'] == 'leaf' else 'cells.toml'}" in text.splitlines()[0]


@pytest.mark.parametrize("name", list(CELLS))
def test_spice_deterministic(name, tmp_path):
    first = write_spice(CELLS[name], tmp_path / "a.spice").read_bytes()
    second = write_spice(load_cells(CELLS_FILE)[name], tmp_path / "b.spice").read_bytes()
    assert first == second == subckt(CELLS[name]).encode()


def test_spice_mosarray_uses_kit_model():
    cell = next(cell for cell in CELLS.values() if isinstance(cell, MosArray))
    assert cell.model == "sky130_fd_pr__nfet_g5v0d10v5"
