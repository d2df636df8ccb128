import re

import pytest

from jelcal.cells import load_cells
from jelcal.extract import extract
from jelcal.kit import find_kit
from jelcal.layout import build_gds
from jelcal.magic import MagicError

RINGS = [name for name, cell in load_cells().items() if cell.primitive == "guardring"]


def subckt_ports(text: str) -> list[str]:
    match = re.search(r"^\.subckt\s+(\S+)\s+(.*)$", text, re.MULTILINE)
    assert match, "no .subckt line"
    return match.group(2).split()


def devices(text: str) -> list[str]:
    return [line for line in text.splitlines() if line[:1].upper() in ("X", "M", "D", "Q", "R")]


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    build = tmp_path_factory.mktemp("build")
    kit = find_kit("sky130A")
    cells = load_cells()
    netlists = {}
    for name in RINGS:
        build_gds(cells[name], kit, build)
        netlists[name] = extract(cells[name], kit, build).read_text()
    return netlists


@pytest.mark.parametrize("name", RINGS)
def test_ring_extracts_to_its_port_alone(built, name):
    # stands in for lvs, which refuses a schematic with no device
    cell = load_cells()[name]
    text = built[name]
    assert subckt_ports(text) == cell.ports
    assert devices(text) == []


def test_extraction_needs_the_layout(tmp_path):
    cell = load_cells()[RINGS[0]]
    with pytest.raises(MagicError, match="missing"):
        extract(cell, find_kit("sky130A"), tmp_path)


def test_ports_of_a_netlist_with_no_subckt_fail():
    with pytest.raises(AssertionError):
        subckt_ports("* empty\nX0 a b c\n")
