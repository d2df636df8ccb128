import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from jelcal.cells import ParameterError, make_cell
from jelcal.kit import find_kit
from jelcal.layout.common import LAYERS
from jelcal.layout.rows import Builder
from jelcal.spice import subckt

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
LEAVES = CASES / "leaf_cells.spice"
VIEWS = ["gds", "spice", "sym", "ext"]

# subcircuit of tests/cases/leaf_cells.spice, and words the one-line error must hold
REFUSED = {
    "leaf_missing": ["holds no .subckt leaf_missing"],
    "leaf_unknown_device": ["leaf_cells.spice:9", "sky130_fd_pr__nfet_01v8", "unknown device"],
    "leaf_hierarchy": ["leaf_cells.spice:13", "leaf_good", "unknown device"],
    "leaf_resistor": ["leaf_cells.spice:18", "R1 a y 1k", "not a kit MOS device"],
    "leaf_narrow": ["leaf_cells.spice:22", "w = 0.41", "minimum of 0.42"],
    "leaf_fingers": ["leaf_cells.spice:26", "2 fingers of w = 4 um at l = 0.5 um", "stop the kit's model"],
    "leaf_garbled": ["leaf_cells.spice:30", "xn has 3 nodes"],
    "leaf_garbled_value": ["leaf_cells.spice:34", "W = 1u is not a number"],
    "leaf_multiplier": ["leaf_cells.spice:38", "'m=2'"],
    "leaf_off_grid": ["leaf_cells.spice:42", "l = 4.553", "5 nm grid"],
    "leaf_nfet_bulk": ["leaf_cells.spice:46", "bulk on vdd"],
    "leaf_unused_port": ["port z reaches no device"],
    "leaf_no_ring": ["needs a vss port"],
}


def leaf_toml(name: str, schematic: Path = LEAVES) -> str:
    return f'[[cell]]\nprimitive = "leaf"\nschematic = "{schematic}"\nsubcircuit = "{name}"\n'


def jelcal(tmp_path: Path, text: str, view: str, *names: str) -> tuple[subprocess.CompletedProcess, Path]:
    cells = tmp_path / "cells.toml"
    cells.write_text(text)
    build = tmp_path / "build"
    env = dict(os.environ)
    env["PYTHONPATH"] = os.pathsep.join(filter(None, [str(ROOT), env.get("PYTHONPATH")]))
    result = subprocess.run([sys.executable, "-m", "jelcal", "--cells", str(cells), "--build", str(build), view,
                             *names], cwd=tmp_path, env=env, capture_output=True, text=True, timeout=120)
    return result, build


@pytest.mark.parametrize("view", VIEWS)
@pytest.mark.parametrize("name", sorted(REFUSED))
def test_refused(tmp_path, name, view):
    result, build = jelcal(tmp_path, leaf_toml(name), view)
    lines = result.stderr.strip().splitlines()
    assert result.returncode == 2, result.stderr
    assert len(lines) == 1 and lines[0].startswith("jelcal: "), result.stderr
    for word in REFUSED[name]:
        assert word in lines[0], lines[0]
    assert not build.exists()
    assert [path.name for path in tmp_path.iterdir()] == ["cells.toml"]


def test_schematic_missing(tmp_path):
    result, build = jelcal(tmp_path, leaf_toml("leaf_good", tmp_path / "nothing.spice"), "gds")
    assert result.returncode == 2
    assert "nothing.spice: no such file" in result.stderr
    assert not build.exists()


def test_garbled_subckt_card(tmp_path):
    schematic = tmp_path / "bad.spice"
    schematic.write_text("* test input\n\n.subckt\n.ends\n")
    result, build = jelcal(tmp_path, leaf_toml("leaf_good", schematic), "spice")
    assert result.returncode == 2
    assert "bad.spice:3: a .subckt card without a name" in result.stderr
    assert not build.exists()


def test_spice_view_keeps_devices():
    cell = make_cell({"primitive": "leaf", "schematic": str(LEAVES), "subcircuit": "leaf_good"})
    assert cell.ports == ["a", "y", "vdd", "vss"]
    assert subckt(cell).splitlines()[1:] == [
        ".subckt leaf_good a y vdd vss",
        "XN y a vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1",
        "XP y a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 nf=1",
        ".ends leaf_good"]


def test_unknown_key_refused():
    with pytest.raises(ParameterError, match="unknown parameter rows"):
        make_cell({"primitive": "leaf", "schematic": str(LEAVES), "subcircuit": "leaf_good", "rows": 2})


def built(tmp_path: Path, name: str) -> Builder:
    cell = make_cell({"primitive": "leaf", "schematic": str(LEAVES), "subcircuit": name})
    builder = Builder(cell, find_kit("sky130A"), tmp_path / name)
    builder.draw()
    return builder


def tracks_of(builder: Builder, device: str) -> set[int]:
    found = set()
    for row in builder.rows:
        for placed in row.placed:
            if placed.device.name == device:
                found |= {row.tracks[net] for net in placed.device.nets if net in row.tracks}
    return found


@pytest.mark.parametrize("name", ["leaf_apart_ab", "leaf_apart_ba"])
def test_apart_devices_take_their_own_tracks(tmp_path, name):
    builder = built(tmp_path, name)
    first, second = tracks_of(builder, "xa"), tracks_of(builder, "xb")
    assert first and second
    assert not first & second
    for row in builder.rows:
        assert len(set(row.tracks.values())) == len(row.tracks)


def test_odd_length_drawn_exactly(tmp_path):
    builder = built(tmp_path, "leaf_odd_length")
    layout = builder.canvas.layout
    poly = db.Region(builder.canvas.top.begin_shapes_rec(layout.find_layer(*LAYERS["poly"])))
    diff = db.Region(builder.canvas.top.begin_shapes_rec(layout.find_layer(*LAYERS["diff"])))
    gates = list((poly & diff).merged().each())
    assert len(gates) == 1
    assert gates[0].bbox().width() == 4555
