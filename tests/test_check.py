import os
import subprocess
import sys
import tomllib
from fractions import Fraction
from pathlib import Path

import pytest

from jelcal.cells import GuardRing, load_cells
from jelcal.check import (CheckError, Offset, Unit, centroid_offsets, lattice, rules_for, run_checks, side_gaps,
                          worst)
from jelcal.kit import find_kit
from jelcal.layout import build_gds
from layouts import draw_ring, edit

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CELLS = load_cells(CASES / "check_cells.toml")
EDITS = tomllib.loads((CASES / "check_edits.toml").read_text())["case"]
RINGS = tomllib.loads((CASES / "check_rings.toml").read_text())["ring"]
RING = GuardRing("ptap", 20.0, 10.0, 0.5)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    build = tmp_path_factory.mktemp("build")
    kit = find_kit("sky130A")
    return {name: build_gds(cell, kit, build) for name, cell in CELLS.items()}


def judge(cell, path, rules, case):
    if "error" in case:
        with pytest.raises(CheckError, match=case["error"]):
            run_checks(cell, path, rules)
        return
    misses, lines = run_checks(cell, path, rules)
    found = [f"{miss.rule}: {miss.detail}" for miss in misses]
    left = list(found)
    for expected in case["misses"]:
        words, times = (expected["holds"], expected["times"]) if isinstance(expected, dict) else (expected, 1)
        for _ in range(times):
            match = next((text for text in left if words in text), None)
            assert match is not None, f"no miss holds {words!r}; misses: {found}"
            left.remove(match)
    assert not left, f"unexpected misses: {left}"
    for words in case.get("summary", []):
        assert any(words in line for line in lines), f"no summary holds {words!r}: {lines}"


@pytest.mark.parametrize("case", EDITS, ids=[case["name"] for case in EDITS])
def test_edited_cell(built, tmp_path, case):
    cell = CELLS[case["cell"]]
    target = tmp_path / f"{cell.name}.gds"
    edit(built[cell.name], target, cell, case)
    rules = tuple(case.get("rules", rules_for(cell)))
    judge(cell, target, rules, case)


@pytest.mark.parametrize("ring", RINGS, ids=[ring["name"] for ring in RINGS])
def test_drawn_ring(tmp_path, ring):
    path = tmp_path / f"{RING.name}.gds"
    draw_ring(path, RING.name, ring)
    judge(RING, path, ("guard_ring",), ring)


def test_deleted_ring_segment_is_caught(built, tmp_path):
    name = "jc_guardring_ptap_w6h4_r0p5"
    target = tmp_path / f"{name}.gds"
    target.write_bytes(built[name].read_bytes())
    script = ROOT / "tests" / "faults" / "delete_ring_segment.py"
    subprocess.run([sys.executable, str(script), str(target)], check=True, capture_output=True)
    misses, _ = run_checks(CELLS[name], target, ("guard_ring",))
    # the ring's outer right edge is at 6.5 um and its middle at 2.0 um; the break is found on a 0.1 um outline
    assert [(miss.detail, miss.place) for miss in misses] == [("no closed tap ring", (6.45, 2.0))]


def test_top_cell_of_another_name_fails(built):
    other = built["jc_mimarray_u2x2_r2c2_cc"]
    with pytest.raises(CheckError, match="top cell"):
        run_checks(CELLS["jc_mimarray_u5x5_r4c4_cc_a4b12"], other, ("centroid",))


def test_centroid_by_hand():
    # four units of a on a 3 x 3 grid of pitch 10 nm; one is 6 nm right, so the mean is 1.5 nm right
    grid = [Unit((2 * 10 * i, 2 * 10 * j), ("x",)) for i in range(3) for j in range(3)]
    group = [Unit((0, 0), ()), Unit((40, 0), ()), Unit((0, 40), ()), Unit((52, 40), ())]
    (offset,) = centroid_offsets({"a": group}, grid)
    assert (offset.dx, offset.dy) == (Fraction(3, 2), Fraction(0))


def test_centroid_sees_an_axis_swap():
    grid = [Unit((2 * 10 * i, 2 * 10 * j), ("x",)) for i in range(3) for j in range(3)]
    group = [Unit((0, 0), ()), Unit((40, 0), ()), Unit((0, 40), ()), Unit((40, 52), ())]
    (offset,) = centroid_offsets({"a": group}, grid)
    assert (offset.dx, offset.dy) == (Fraction(0), Fraction(3, 2))


@pytest.mark.parametrize("first, second", [((1, 0), (0, 2)), ((0, 2), (1, 0))])
def test_worst_group_in_both_orders(first, second):
    offsets = [Offset("p", Fraction(first[0]), Fraction(first[1])),
               Offset("q", Fraction(second[0]), Fraction(second[1]))]
    expected = "q" if second == (0, 2) else "p"
    assert worst(offsets).group == expected
    assert worst([]) is None


def test_negative_offset_counts_by_size():
    assert worst([Offset("p", Fraction(-3), Fraction(0)), Offset("q", Fraction(2), Fraction(0))]).group == "p"


@pytest.mark.parametrize("spans, end, expected", [
    ([(0, 10), (2010, 2020)], 2020, [(2000, 10)]),
    ([(0, 10), (2015, 2020)], 2020, [(2005, 10)]),
    ([(2015, 2020), (0, 10)], 2020, [(2005, 10)]),
    ([(0, 10), (5, 3000)], 3000, []),
    ([], 3000, [(3000, 0)]),
])
def test_side_gaps(spans, end, expected):
    assert side_gaps(spans, 0, end) == expected


def test_side_gaps_at_both_ends():
    assert side_gaps([(100, 200)], 0, 2500) == [(100, 0), (2300, 200)]


def test_lattice_ignores_one_moved_unit():
    values = [0, 0, 100, 100, 201, 200, 300, 300]
    assert lattice(values) == (100, 0)


def test_lattice_needs_two_places():
    with pytest.raises(CheckError, match="two grid positions"):
        lattice([50, 50, 50])


def jelcal(args, cwd=ROOT):
    env = dict(os.environ)
    env["PYTHONPATH"] = os.pathsep.join(filter(None, [str(ROOT), env.get("PYTHONPATH")]))
    return subprocess.run([sys.executable, "-m", "jelcal", "--cells", str(CASES / "check_cells.toml"), *args],
                          cwd=cwd, env=env, capture_output=True, text=True, timeout=120)


def test_command_passes_clean_cells(built):
    result = jelcal(["--build", str(built["jc_mimarray_u2x2_r2c2_cc"].parents[1]), "check"])
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.count(": pass") == sum(len(rules_for(cell)) for cell in CELLS.values())
    assert result.stdout.count(": pass") == 3 * 5 + 2 + 1 + 1


def test_command_exits_1_on_a_miss(built, tmp_path):
    name = "jc_mimarray_u5x5_r4c4_cc_a4b12"
    target = tmp_path / "moved.gds"
    edit(built[name], target, CELLS[name], {"move": [{"unit": "a", "nth": 0, "by": [0, 1]}]})
    result = jelcal(["check", "--gds", str(target), name])
    assert result.returncode == 1
    assert f"{name} centroid: miss at" in result.stdout
    assert "group a is off the grid centre by (0.000, 0.250) nm" in result.stdout


@pytest.mark.parametrize("args, words", [
    (["check", "--rules", "centroid,nosuchrule"], "unknown rule nosuchrule"),
    (["check", "--rules", ","], "unknown rule (none)"),
    (["check", "jc_nosuchcell"], "not in"),
    (["check", "--gds", "x.gds", "jc_mimarray_u2x2_r2c2_cc", "jc_mosarray_n_w1l0p5_r2c2"], "one cell"),
    (["check", "--gds", "/nonexistent/x.gds", "jc_mimarray_u2x2_r2c2_cc"], "no layout at"),
])
def test_command_exits_2_when_it_cannot_run(args, words):
    result = jelcal(args)
    assert result.returncode == 2
    assert words in result.stderr
