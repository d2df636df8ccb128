from collections import Counter
from pathlib import Path

import pytest

from jelcal import netlist
from jelcal.netlist import NetlistError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCHEMATIC = ROOT / "blocks/calosc/calosc.spice"
BEFORE = CASES / "calosc_before_pump.spice"
VIEWS = (ROOT / "views/jc_mimarray_u9x9_r6c10_cc.spice", ROOT / "views/jc_mosarray_n_w21l18p7_r3c3.spice")
ARRAYS = ("xcmim", "xcmos")


def flat(path: Path, merged: tuple[str, ...] = ()) -> list[tuple]:
    cells = {}
    for view in VIEWS:
        cells.update(netlist.read_netlist(view))
    cells.update(netlist.read_netlist(path))
    return netlist.devices(cells, "calosc", merged)


def differences(path: Path) -> tuple[list, list]:
    """Rows of the case that the netlist before jc_pump lacks, and rows that it holds and the case lacks."""
    case, before = Counter(flat(path, ("XPUMP",))), Counter(flat(BEFORE))
    return sorted((case - before).elements()), sorted((before - case).elements())


# the schematic against its copy before jc_pump

def test_pump_grouping_keeps_the_flat_netlist():
    before = flat(BEFORE)
    assert len(before) == 314
    assert flat(SCHEMATIC, ("XPUMP",)) == before


def test_pump_nets_keep_their_names_inside_jc_pump():
    rows = flat(SCHEMATIC)
    inner = {node for *_, nodes in rows for node in nodes if node.startswith("xpump.")}
    assert inner == {"xpump.pd", "xpump.nd", "xpump.pu", "xpump.pl", "xpump.du", "xpump.dl"}


def test_calosc_holds_only_cells_and_the_arrays():
    cells = netlist.read_netlist(SCHEMATIC)
    assert cells["jc_pump"].ports == ("en", "enb", "nbias", "hi", "lo", "pump", "vdd", "vss")
    loose = [instance.name for instance in cells["calosc"].instances if instance.cell not in cells]
    assert loose == list(ARRAYS)
    pump = [instance for instance in cells["calosc"].instances if instance.name == "xpump"]
    assert [(instance.nodes, instance.cell) for instance in pump] == [
        (("en", "enb", "nbp", "hi", "lo", "pump", "vdd", "vss"), "jc_pump")]


# the comparison itself

def test_a_changed_width_is_found():
    added, removed = differences(CASES / "calosc_pump_wide.spice")
    assert added == [("sky130_fd_pr__nfet_g5v0d10v5", "4", "4", "1", ("pd", "nbp", "vss", "vss"))]
    assert removed == [("sky130_fd_pr__nfet_g5v0d10v5", "2", "4", "1", ("pd", "nbp", "vss", "vss"))]


def test_swapped_nets_are_found():
    added, removed = differences(CASES / "calosc_pump_swapped.spice")
    assert added == [("sky130_fd_pr__pfet_g5v0d10v5", "5", "2", "1", ("pd", "nd", "vdd", "vdd"))]
    assert removed == [("sky130_fd_pr__pfet_g5v0d10v5", "5", "2", "1", ("nd", "pd", "vdd", "vdd"))]


def test_without_merging_the_pump_nets_differ():
    assert flat(SCHEMATIC) != flat(BEFORE)


@pytest.mark.parametrize("name, reason", [("calosc_pump_missing.spice", "No such file"),
                                          ("calosc_pump_truncated.spice", "has no W or no L"),
                                          ("calosc_pump_short_instance.spice", "has 7 nodes, but jc_pump has 8")])
def test_a_missing_or_garbled_netlist_fails(name, reason):
    assert not (CASES / "calosc_pump_missing.spice").exists()
    with pytest.raises(NetlistError, match=reason):
        flat(CASES / name, ("XPUMP",))


def test_a_merged_net_named_like_a_top_net_fails(tmp_path):
    path = tmp_path / "clash.spice"
    path.write_text(SCHEMATIC.read_text().replace("XENI en enb vdd vss jc_inv", "XENI en pd vdd vss jc_inv"))
    with pytest.raises(NetlistError, match="inner net pd has the name of a net of calosc"):
        flat(path, ("XPUMP",))
