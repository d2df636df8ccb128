from pathlib import Path

import klayout.db as db
import pytest

from jelcal.cells import ParameterError, make_cell
from jelcal.kit import find_kit
from jelcal.layout import columns as col

CASES = Path(__file__).resolve().parent / "cases"
LEAVES = CASES / "leaf_cells.spice"
CHAIN = [["xp1", "xn1"], ["xp2", "xn2"], ["xp3", "xn3"]]


def chain(plan) -> object:
    return make_cell({"primitive": "leaf", "schematic": str(LEAVES), "subcircuit": "leaf_chain", "columns": plan})


def test_plan_kept_in_order():
    assert chain(CHAIN).columns == (("xp1", "xn1"), ("xp2", "xn2"), ("xp3", "xn3"))
    assert chain([["xp1", "xn1"], ["", "xn2"], ["xp2", ""], ["XP3", "XN3"]]).columns[1:] == (
        ("", "xn2"), ("xp2", ""), ("xp3", "xn3"))


@pytest.mark.parametrize("plan, words", [
    ("xp1", "columns must be a list"),
    ([], "columns must be a list"),
    ([["xp1"]] + CHAIN[1:], "column 1 must be [pfet, nfet]"),
    ([["xp1", "xn1", "xn2"]] + CHAIN[1:], "column 1 must be [pfet, nfet]"),
    (CHAIN + [["", ""]], "column 4 must be [pfet, nfet]"),
    ([["xp1", 3]] + CHAIN[1:], "column 1 must be [pfet, nfet]"),
    (CHAIN + [["xp9", ""]], "column 4 names xp9, which the subcircuit lacks"),
    ([["xn1", "xp1"]] + CHAIN[1:], "column 1 puts nfet xn1 in the pfet row"),
    ([["xp1", "xp2"], ["", "xn1"], ["", "xn2"], ["xp3", "xn3"]], "column 1 puts pfet xp2 in the nfet row"),
    (CHAIN + [["xp1", ""]], "xp1 is placed in more than one column"),
    (CHAIN[:2], "the columns leave out xn3, xp3"),
])
def test_bad_plan_refused(plan, words):
    with pytest.raises(ParameterError, match=words.replace("[", r"\[").replace("]", r"\]")):
        chain(plan)


def drawn(tmp_path: Path, plan):
    builder = col.ColumnBuilder(chain(plan), find_kit("sky130A"), tmp_path / "run")
    canvas = builder.draw()
    return builder, canvas


def test_ports_leave_by_the_nearer_edge(tmp_path):
    builder, canvas = drawn(tmp_path, CHAIN)
    assert builder.right_ports == {"y"}
    middle = (builder.columns[0].x + builder.columns[-1].x) / 2
    assert builder.spans["y"][1] > builder.columns[-1].x
    assert builder.spans["a"][0] < builder.columns[0].x
    assert builder.spans["a"][1] < middle


def test_ports_follow_the_plan_reversed(tmp_path):
    builder, _ = drawn(tmp_path, CHAIN[::-1])
    assert builder.right_ports == {"a"}


def test_nfets_hang_from_one_line(tmp_path):
    builder, _ = drawn(tmp_path, CHAIN)
    tops = {builder.box(column, "bottom", col.max_of(builder.drawn[column.bottom.name])).top
            for column in builder.columns}
    assert len(tops) == 1


def test_each_pfet_hangs_above_its_own_tracks(tmp_path):
    builder, _ = drawn(tmp_path, CHAIN)
    bottoms = [builder.box(column, "top", col.max_of(builder.drawn[column.top.name])).bottom
               for column in builder.columns]
    for column, bottom in zip(builder.columns, bottoms):
        half = builder.drawn[column.top.name].frame.width() // 2
        under = [builder.track_y[net] for net, (low, high) in builder.spans.items()
                 if low < column.x + half and high > column.x - half]
        assert bottom >= max(under) + col.TRACK + col.CHANNEL_CLEAR - 5
    # the first column has fewer tracks under it than the middle one
    assert bottoms[0] <= bottoms[1]


def test_gds_written(tmp_path):
    out = col.build(chain(CHAIN), find_kit("sky130A"), tmp_path / "run", tmp_path / "leaf_chain.gds")
    layout = db.Layout()
    layout.read(str(out))
    assert layout.top_cell().name == "leaf_chain"
