from pathlib import Path

import pytest

from jelcal.cells import (GuardRing, MimArray, MosArray, ParameterError, load_cells, make_cell,
                          number_tag)
from jelcal.spice import subckt

CELLS_TOML = Path(__file__).resolve().parents[1] / "cells.toml"

LIBRARY = {
    "jc_mimarray_u9x9_r6c10_cc": ["top", "bot", "vss"],
    "jc_mimarray_u5x5_r4c4_cc_a4b12": ["top", "a", "b", "vss"],
    "jc_mimarray_u4x4_r4c8_cc_a8b24": ["top", "a", "b", "vss"],
    "jc_mosarray_n_w10l10_r5c7": ["gate", "bot"],
    "jc_mosarray_n_w21l18p7_r3c3": ["gate", "bot"],
    "jc_mosarray_n_w5l4_r4c4": ["gate", "bot"],
    "jc_guardring_ptap_w20h10_r0p5": ["vss"],
    "jc_guardring_ntap_w20h10_r0p5": ["vdd"],
    "jc_mirror_n_w4l4_f4_1to4_id": ["in", "out", "s", "b"],
    "jc_mirror_n_w4l4_f4_2to2_cc_r2": ["in", "out", "s", "b"],
    "jc_mirror_p_w6l4_f4_1to2_id": ["in", "out", "s", "b"],
    "jc_mirror_p_w6l4_f4_2to4_cc_r2": ["in", "out", "s", "b"],
    "jc_pair_n_w4l5_f4_abba": ["da", "db", "ga", "gb", "s", "b"],
    "jc_pair_n_w5l4_f4_xq": ["da", "db", "ga", "gb", "s", "b"],
    "jc_capswitch_w6l0p5_f8_p0p42l4": ["d", "s", "ctl", "vdd", "vss"],
    "jc_capswitch_w6l0p5_f16_p0p42l4": ["d", "s", "ctl", "vdd", "vss"],
    "jc_capswitch_w6l0p5_f32_p0p42l4": ["d", "s", "ctl", "vdd", "vss"],
    "jc_inv": ["a", "y", "vdd", "vss"],
    "jc_nor2": ["a", "b", "y", "vdd", "vss"],
    "jc_tgate": ["a", "b", "on", "onb", "vdd", "vss"],
    "jc_comparator": ["inp", "inn", "out", "en", "enb", "vdd", "vss", "nbias"],
    "jc_bias": ["en", "vdd", "vss", "nbias"],
    "jc_thresholds": ["vdd", "vss", "en", "v1", "v2", "vhold"],
    "jc_pump": ["en", "enb", "nbias", "hi", "lo", "pump", "vdd", "vss"],
}


def mim(unit=(5, 5), rows=4, columns=4, groups=(("a", 4), ("b", 12)), **extra):
    return make_cell({"primitive": "mimarray", "unit": list(unit), "rows": rows, "columns": columns,
                      "groups": [{"name": name, "units": units} for name, units in groups], **extra})


def mos(w=5, l=4, rows=4, columns=4, **extra):
    return make_cell({"primitive": "mosarray", "device": "nfet", "w": w, "l": l,
                      "rows": rows, "columns": columns, **extra})


def ring(kind="ptap", inner=(20, 10), width=0.5):
    return make_cell({"primitive": "guardring", "type": kind, "inner": list(inner), "ring_width": width})


def ring_of_dummies(rows, columns):
    return (rows + 2) * (columns + 2) - rows * columns


@pytest.fixture(scope="module")
def library():
    return load_cells(CELLS_TOML)


# cells.toml

def test_library_names(library):
    assert sorted(library) == sorted(LIBRARY)


@pytest.mark.parametrize("name", sorted(LIBRARY))
def test_library_ports(library, name):
    assert library[name].ports == LIBRARY[name]


@pytest.mark.parametrize("name", [name for name in sorted(LIBRARY) if "array" in name or "mirror" in name or "pair" in name])
def test_library_dummies(library, name):
    cell = library[name]
    assert cell.dummies == ring_of_dummies(cell.rows, cell.columns)
    assert subckt(cell).count("\nXD") == cell.dummies


def test_library_dummy_figures(library):
    counts = {name: cell.dummies for name, cell in library.items() if hasattr(cell, "dummies")}
    assert counts == {
        "jc_mimarray_u9x9_r6c10_cc": 36,
        "jc_mimarray_u5x5_r4c4_cc_a4b12": 20,
        "jc_mimarray_u4x4_r4c8_cc_a8b24": 28,
        "jc_mosarray_n_w10l10_r5c7": 28,
        "jc_mosarray_n_w21l18p7_r3c3": 16,
        "jc_mosarray_n_w5l4_r4c4": 20,
        "jc_mirror_n_w4l4_f4_1to4_id": 16,
        "jc_mirror_n_w4l4_f4_2to2_cc_r2": 12,
        "jc_mirror_p_w6l4_f4_1to2_id": 12,
        "jc_mirror_p_w6l4_f4_2to4_cc_r2": 14,
        "jc_pair_n_w4l5_f4_abba": 14,
        "jc_pair_n_w5l4_f4_xq": 12,
    }


def test_library_active_units(library):
    for cell in library.values():
        if isinstance(cell, MimArray):
            assert sum(group.units for group in cell.groups) == cell.rows * cell.columns
            assert subckt(cell).count("\nXC") == cell.rows * cell.columns
        elif isinstance(cell, MosArray):
            assert subckt(cell).count("\nXM") == cell.rows * cell.columns


# names

@pytest.mark.parametrize("cell, name", [
    (lambda: mim(unit=(9, 9), rows=6, columns=10, groups=(("bot", 60),)), "jc_mimarray_u9x9_r6c10_cc"),
    (lambda: mim(unit=(2, 2.5), rows=3, columns=3, groups=(("bot", 9),)), "jc_mimarray_u2x2p5_r3c3_cc"),
    (lambda: mim(groups=(("b", 12), ("a", 4))), "jc_mimarray_u5x5_r4c4_cc_b12a4"),
    (lambda: mim(top_coverage=50), "jc_mimarray_u5x5_r4c4_cc_a4b12_cv50"),
    (lambda: mos(w=0.42, l=0.5, rows=1, columns=1), "jc_mosarray_n_w0p42l0p5_r1c1"),
    (lambda: ring("ntap", (3.25, 7), 0.41), "jc_guardring_ntap_w3p25h7_r0p41"),
])
def test_name(cell, name):
    assert cell().name == name


@pytest.mark.parametrize("value, tag", [
    (10, "10"), (10.0, "10"), (100, "100"), (20.0, "20"), (0.5, "0p5"), (0.42, "0p42"),
    (2.25, "2p25"), (0.125, "0p125"), (3.05, "3p05"), (1.001, "1p001"),
])
def test_number_tag(value, tag):
    assert number_tag(value) == tag


def test_number_tag_no_trailing_separator():
    for value in (1, 2.0, 30.000):
        assert "p" not in number_tag(value)


def test_size_off_grid_is_refused():
    # a size that the 1 nm name tag rounds would give a cell whose name and netlist differ from its layout
    assert mos(w=10.005).w == 10.005
    for value in (10.0004, 10.002):
        with pytest.raises(ParameterError, match="5 nm grid"):
            mos(w=value)


def test_same_name_twice(tmp_path):
    cells = tmp_path / "cells.toml"
    entry = '[[cell]]\nprimitive = "mosarray"\ndevice = "nfet"\nw = 5\nl = 4\nrows = 4\ncolumns = 4\n'
    cells.write_text(entry + entry)
    with pytest.raises(ParameterError, match="listed twice"):
        load_cells(cells)


# ports

def test_ports_follow_group_order():
    assert mim(groups=(("b", 12), ("a", 4))).ports == ["top", "b", "a", "vss"]


@pytest.mark.parametrize("taken", ["top", "vss"])
def test_group_name_taken(taken):
    with pytest.raises(ParameterError, match="taken"):
        mim(groups=((taken, 4), ("b", 12)))


def test_group_name_twice():
    with pytest.raises(ParameterError, match="taken"):
        mim(groups=(("a", 4), ("a", 12)))


@pytest.mark.parametrize("name", ["A", "1a", "a-b", ""])
def test_group_name_form(name):
    with pytest.raises(ParameterError, match="group name"):
        mim(groups=((name, 4), ("b", 12)))


# dummy ring

@pytest.mark.parametrize("rows, columns", [(1, 1), (1, 7), (7, 1), (4, 4), (6, 10), (10, 6)])
def test_dummy_ring(rows, columns):
    assert mos(rows=rows, columns=columns).dummies == ring_of_dummies(rows, columns)
    assert mim(rows=rows, columns=columns, groups=(("bot", rows * columns),)).dummies == \
        ring_of_dummies(rows, columns)


# limits, just inside and just outside

@pytest.mark.parametrize("key, inside, outside", [
    ("w", 0.42, 0.41), ("w", 0.42, 0.415), ("w", 100, 100.01),
    ("l", 0.5, 0.49), ("l", 0.5, 0.495), ("l", 20, 20.01),
])
def test_mos_limits(key, inside, outside):
    assert getattr(mos(**{key: inside}), key) == inside
    with pytest.raises(ParameterError, match=f"{key} = {outside:g} um is (under|over) the kit's"):
        mos(**{key: outside})


@pytest.mark.parametrize("inside, outside", [(2.0, 1.99), (2.0, 1.995), (30, 30.01)])
@pytest.mark.parametrize("side", [0, 1])
def test_mim_limits(side, inside, outside):
    unit = [5, 5]
    unit[side] = inside
    mim(unit=unit)
    unit[side] = outside
    with pytest.raises(ParameterError, match=f"unit {'wl'[side]} = {outside:g} um is (under|over) the kit's"):
        mim(unit=unit)


def test_ring_width_limit():
    assert ring(width=0.41).ring_w == 0.41
    with pytest.raises(ParameterError, match="ring_width"):
        ring(width=0.40)


@pytest.mark.parametrize("inner", [(0, 10), (20, 0), (-1, 10)])
def test_ring_inner_positive(inner):
    with pytest.raises(ParameterError, match="inner"):
        ring(inner=inner)


@pytest.mark.parametrize("key", ["rows", "columns"])
@pytest.mark.parametrize("value", [0, -1, 2.5, True, "4"])
def test_counts_are_whole(key, value):
    with pytest.raises(ParameterError, match=key):
        mos(**{key: value})


@pytest.mark.parametrize("value", [True, "5", None])
def test_sizes_are_numbers(value):
    with pytest.raises(ParameterError):
        mos(w=value)


def test_coverage_limits():
    assert mim(top_coverage=10).top_coverage == 10
    assert mim(top_coverage=100).top_coverage == 100
    for outside in (9, 101, 30.0, True):
        with pytest.raises(ParameterError, match="top_coverage"):
            mim(top_coverage=outside)


# odd counts and common centroid

@pytest.mark.parametrize("groups", [(("a", 4), ("b", 5)), (("a", 5), ("b", 4))])
def test_one_odd_group_on_odd_grid(groups):
    assert mim(rows=3, columns=3, groups=groups).ports == ["top", groups[0][0], groups[1][0], "vss"]


def test_single_odd_group_on_odd_grid():
    assert mim(rows=5, columns=7, groups=(("bot", 35),)).dummies == ring_of_dummies(5, 7)


@pytest.mark.parametrize("groups", [(("a", 3), ("b", 5), ("c", 7)), (("a", 7), ("b", 5), ("c", 3))])
def test_three_odd_groups_on_odd_grid(groups):
    with pytest.raises(ParameterError, match="a, b, c have odd unit counts"):
        mim(rows=3, columns=5, groups=groups)


@pytest.mark.parametrize("groups", [(("a", 5), ("b", 11)), (("a", 11), ("b", 5))])
def test_two_odd_groups_on_even_grid(groups):
    with pytest.raises(ParameterError, match="groups a, b have odd unit counts and cannot be placed common-centroid"):
        mim(rows=4, columns=4, groups=groups)


@pytest.mark.parametrize("rows, columns", [(3, 4), (4, 3)])
def test_two_odd_groups_on_mixed_grid(rows, columns):
    with pytest.raises(ParameterError, match="common-centroid"):
        mim(rows=rows, columns=columns, groups=(("a", 3), ("b", 9)))


@pytest.mark.parametrize("groups", [(("a", 4), ("b", 12)), (("a", 12), ("b", 4)), (("a", 2), ("b", 14))])
def test_even_groups_on_even_grid(groups):
    assert mim(groups=groups).groups[0].units == groups[0][1]


@pytest.mark.parametrize("groups", [(("a", 4), ("b", 11)), (("a", 5), ("b", 12)), (("a", 12), ("b", 5))])
def test_units_must_fill_grid(groups):
    with pytest.raises(ParameterError, match="grid has 4 x 4 = 16"):
        mim(groups=groups)


def test_other_pattern_refused():
    with pytest.raises(ParameterError, match="pattern"):
        mim(pattern="interdigitated")


# unknown keys and values

def test_unknown_parameter():
    with pytest.raises(ParameterError, match="unknown parameter fingers"):
        mos(fingers=2)


def test_pfet_capacitor_refused():
    with pytest.raises(ParameterError, match="pfet"):
        make_cell({"primitive": "mosarray", "device": "pfet", "w": 5, "l": 4, "rows": 4, "columns": 4})


def test_nfet_array_takes_ptap():
    assert mos(ring="ptap").name == "jc_mosarray_n_w5l4_r4c4"
    with pytest.raises(ParameterError, match="ptap"):
        mos(ring="ntap")


def test_ring_type():
    with pytest.raises(ParameterError, match="unknown type"):
        ring(kind="nwell")


# mirror, pair and capacitor switch

def mirror(**extra):
    params = {"primitive": "mirror", "device": "nfet", "w": 4, "l": 4, "fingers": 4, "units": [1, 4],
              "pattern": "interdigitated"}
    params.update(extra)
    return make_cell(params)


def pair(**extra):
    params = {"primitive": "pair", "device": "nfet", "w": 4, "l": 5, "fingers": 4, "pattern": "abba"}
    params.update(extra)
    return make_cell(params)


def capswitch(**extra):
    params = {"primitive": "capswitch", "w": 6, "l": 0.5, "fingers": 8, "pull_up": [0.42, 4]}
    params.update(extra)
    return make_cell(params)


@pytest.mark.parametrize("cell, name", [
    (lambda: mirror(), "jc_mirror_n_w4l4_f4_1to4_id"),
    (lambda: mirror(device="pfet", units=[2, 4], pattern="common-centroid", rows=2), "jc_mirror_p_w4l4_f4_2to4_cc_r2"),
    (lambda: mirror(units=[1, 2], pattern="common-centroid"), "jc_mirror_n_w4l4_f4_1to2_cc"),
    (lambda: pair(pattern="cross-quad", w=0.5, l=1, fingers=1), "jc_pair_n_w0p5l1_f1_xq"),
    (lambda: capswitch(), "jc_capswitch_w6l0p5_f8_p0p42l4"),
])
def test_new_names(cell, name):
    assert cell().name == name


def test_interdigitated_order():
    assert [mirror().placement()[(i, 0)] for i in range(5)] == ["out", "out", "in", "out", "out"]
    assert [mirror(units=[2, 2]).placement()[(i, 0)] for i in range(4)] == ["in", "out", "in", "out"]


def test_common_centroid_mirror_is_point_symmetric():
    cell = mirror(units=[2, 4], pattern="common-centroid", rows=2)
    placement = cell.placement()
    for (i, j), name in placement.items():
        assert placement[(cell.columns - 1 - i, cell.rows - 1 - j)] == name


@pytest.mark.parametrize("pattern, places", [
    ("abba", {(0, 0): "da", (1, 0): "db", (2, 0): "db", (3, 0): "da"}),
    ("cross-quad", {(0, 0): "da", (1, 0): "db", (0, 1): "db", (1, 1): "da"}),
])
def test_pair_patterns(pattern, places):
    assert pair(pattern=pattern).placement() == places


def test_mirror_netlist():
    text = subckt(mirror())
    assert text.count("\nXR") == 1 and text.count("\nXO") == 4 and text.count("\nXD") == 16
    assert "XO0 out in s b sky130_fd_pr__nfet_g5v0d10v5 W=16 L=4 nf=4" in text


def test_capswitch_netlist():
    text = subckt(capswitch())
    assert "XN d ctl s vss sky130_fd_pr__nfet_g5v0d10v5 W=48 L=0.5 nf=8" in text
    assert "XP d ctl vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=4 nf=1" in text


@pytest.mark.parametrize("make, words", [
    (lambda: mirror(pattern="spiral"), "pattern"),
    (lambda: mirror(rows=2), "one row"),
    (lambda: mirror(units=[1, 4], pattern="common-centroid", rows=2), "do not fill"),
    (lambda: mirror(units=[1, 3], pattern="common-centroid", rows=2), "odd"),
    (lambda: mirror(units=[1]), "units"),
    (lambda: mirror(units=[0, 4]), "units"),
    (lambda: mirror(device="zfet"), "unknown device"),
    (lambda: pair(pattern="abab"), "pattern"),
    (lambda: capswitch(pull_up=[0.42]), "pull_up"),
    (lambda: capswitch(pull_up=[0.41, 4]), "minimum"),
    (lambda: capswitch(w=5, fingers=2), "stop the kit's model"),
    (lambda: mirror(w=5, l=0.995, fingers=2), "stop the kit's model"),
])
def test_new_cells_refused(make, words):
    with pytest.raises(ParameterError, match=words):
        make()


@pytest.mark.parametrize("make", [
    lambda: capswitch(w=5.005, fingers=2),
    lambda: mirror(w=5, l=1, fingers=2),
    lambda: capswitch(w=1, fingers=1),
])
def test_finger_model_limit_just_inside(make):
    make()
