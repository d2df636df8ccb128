import math
import os
import re
import shlex
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from jelcal import measure
from jelcal.measure import MeasureError, nonlinearity_pct, ratio_error_pct, simpson

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CELLS = CASES / "measure_cells.toml"

SMALL = "jc_mimarray_u5x5_r4c4_cc_a4b12"
LARGE = "jc_mimarray_u4x4_r4c8_cc_a8b24"
OSC = "jc_mimarray_u9x9_r6c10_cc"
BIG = "jc_mosarray_n_w10l10_r5c7"
LITTLE = "jc_mosarray_n_w5l4_r4c4"
RING = "jc_guardring_ptap_w20h10_r0p5"

MIM_ARGS = ["mimarray", SMALL, LARGE, "--osc", OSC]
POINTS = 41
VDD = 3.3
MOS_ARGS = ["moscap", BIG, LITTLE, "--points", str(POINTS), "--vdd", str(VDD)]

# kit MIM model at tt: 2.0 fF/um2 with 0.15 um edge growth
MIM_AREA_CAP = 2.0e-15
MIM_GROWTH = 0.15
# thick gate oxide of nfet_g5v0d10v5 (toxe = 11.6 nm, epsrox = 3.9)
COX = 3.9 * 8.854e-12 / 11.6e-9 * 1e-12


def figure_lines(text):
    return [(name, float(value)) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)]


def run(capsys, folder, args):
    code = measure.main(["--cells", str(CELLS), "--dir", str(folder), *args])
    out, err = capsys.readouterr()
    return code, out, err


def write_table(path, names, rows):
    lines = [" ".join(names)] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def mim_table(folder, small_ratio=3.0, large_ratio=3.0, **changes):
    values = {f"{SMALL}_a": 212.18e-15, f"{SMALL}_b": 212.18e-15 * small_ratio,
              f"{LARGE}_a": 275.56e-15, f"{LARGE}_b": 275.56e-15 * large_ratio, f"{OSC}_bot": 10.0467e-12}
    values.update(changes)
    values = {name: value for name, value in values.items() if value is not None}
    return write_table(folder / "mimarray.dat", ["frequency", *values], [[1e6, *values.values()]])


def bias_points(vdd=VDD, points=POINTS):
    v1, v2 = measure.window(vdd)
    return [v1 + (v2 - v1) * k / (points - 1) for k in range(points)]


def quadratic(c0, curvature, vdd=VDD):
    """C0 (1 + a (v - vm)^2) over the window, and its closed-form error of eq. (24) to (26)."""
    v1, v2 = measure.window(vdd)
    middle, half = (v1 + v2) / 2, (v2 - v1) / 2
    x = curvature * half ** 2
    expected = 100 * abs((1 + x) / (1 + x / 3) - 1)
    return (lambda v: c0 * (1 + curvature * (v - middle) ** 2)), expected


def curvature_for(error_pct, vdd=VDD):
    half = (measure.window(vdd)[1] - measure.window(vdd)[0]) / 2
    e = error_pct / 100
    return e / (2 / 3 - e / 3) / half ** 2


def mos_table(folder, shapes, bias=None):
    bias = bias_points() if bias is None else bias
    rows = [[v, *(shape(v) for shape in shapes.values())] for v in bias]
    return write_table(folder / "moscap.dat", ["bias", *shapes], rows)


# ratio error

def test_ratio_error_hand_values():
    assert ratio_error_pct(1.0, 3.3, 4, 12) == pytest.approx(10.0, abs=1e-9)
    assert ratio_error_pct(1.0, 2.7, 4, 12) == pytest.approx(10.0, abs=1e-9)
    assert ratio_error_pct(2.0, 6.6, 8, 24) == pytest.approx(10.0, abs=1e-9)
    # the sense is b over a: a over b gives 9.0909, and b over a against 1/3 gives 890
    assert ratio_error_pct(3.3, 1.0, 12, 4) == pytest.approx(100 / 11, abs=1e-9)
    assert ratio_error_pct(1.0, 3.0, 4, 12) == 0


@pytest.mark.parametrize("error, over", [(0.501, True), (0.499, False)])
def test_ratio_error_near_limit(capsys, tmp_path, error, over):
    mim_table(tmp_path, small_ratio=3 * (1 + error / 100))
    code, out, err = run(capsys, tmp_path, MIM_ARGS)
    assert code == 0, err
    figures = figure_lines(out)
    assert figures[0] == ("ratio_error_pct", pytest.approx(error, abs=1e-6))
    assert (figures[0][1] > 0.5) == over


@pytest.mark.parametrize("small, large", [(0.2, 0.6), (0.6, 0.2)])
def test_mimarray_prints_every_array_in_order(capsys, tmp_path, small, large):
    mim_table(tmp_path, small_ratio=3 * (1 + small / 100), large_ratio=3 * (1 - large / 100))
    code, out, err = run(capsys, tmp_path, MIM_ARGS)
    assert code == 0, err
    assert figure_lines(out) == [("ratio_error_pct", pytest.approx(small, abs=1e-6)),
                                 ("ratio_error_pct", pytest.approx(large, abs=1e-6)),
                                 ("osc_cap_pf", pytest.approx(10.0467, abs=1e-6))]
    notes = [line for line in out.splitlines() if line.startswith("* ")]
    assert notes[0].startswith(f"* {SMALL}: b/a") and notes[1].startswith(f"* {LARGE}: b/a")


def test_osc_cap_sums_its_groups(capsys, tmp_path):
    mim_table(tmp_path, **{f"{OSC}_bot": 9.5e-12})
    code, out, err = run(capsys, tmp_path, MIM_ARGS)
    assert code == 0, err
    assert figure_lines(out)[-1] == ("osc_cap_pf", pytest.approx(9.5, abs=1e-9))


@pytest.mark.parametrize("case, args, words", [
    ("missing", MIM_ARGS, ["no such file"]),
    ("measure_mimarray_complex.dat", ["mimarray", SMALL], ["repeated column"]),
    ("measure_mimarray_garbled.dat", MIM_ARGS, ["5 values under 6 names"]),
    ("measure_mimarray_nan.dat", MIM_ARGS, ["not finite"]),
    ("measure_mimarray_text.dat", MIM_ARGS, ["not a number", "Error:"]),
    ("zero", MIM_ARGS, ["not positive"]),
    ("negative", MIM_ARGS, ["not positive"]),
    ("column_missing", MIM_ARGS, [f"missing: {LARGE}_b"]),
    ("column_extra", ["mimarray", SMALL, "--osc", OSC], [f"not asked for: {LARGE}_a, {LARGE}_b"]),
    ("two_rows", MIM_ARGS, ["2 rows"]),
    ("good", ["mimarray", SMALL, LARGE, OSC], ["one group"]),
    ("good", ["mimarray", SMALL, LARGE, "--osc", BIG], [BIG, "mosarray"]),
    ("good", ["mimarray", SMALL, RING], [RING, "guardring"]),
    ("good", ["mimarray", SMALL, "jc_mimarray_u1x1_r1c1_cc"], ["not in cells.toml"]),
])
def test_mimarray_refuses(capsys, tmp_path, case, args, words):
    if case.endswith(".dat"):
        shutil.copy(CASES / case, tmp_path / "mimarray.dat")
    elif case == "zero":
        mim_table(tmp_path, **{f"{LARGE}_a": 0.0})
    elif case == "negative":
        mim_table(tmp_path, **{f"{SMALL}_b": -636.54e-15})
    elif case == "column_missing":
        mim_table(tmp_path, **{f"{LARGE}_b": None})
    elif case == "two_rows":
        path = mim_table(tmp_path)
        path.write_text(path.read_text() + path.read_text().splitlines()[1] + "\n")
    elif case in ("good", "column_extra"):
        mim_table(tmp_path)
    code, out, err = run(capsys, tmp_path, args)
    assert code == 1
    assert figure_lines(out) == []
    assert err.startswith("jelcal.measure: ")
    for word in words:
        assert word in err


# nonlinearity

@pytest.mark.parametrize("curvature", [0.05, -0.05, 2.0, 30.0])
def test_nonlinearity_closed_form(curvature):
    shape, expected = quadratic(10e-12, curvature)
    bias = bias_points()
    assert nonlinearity_pct(bias, [shape(v) for v in bias]) == pytest.approx(expected, rel=1e-9)


def test_nonlinearity_large_curvature_sense():
    # x = a h^2 = 0.3: 18.18 %, where a swapped sense gives 15.38 % and a mid-point C_MIM 11.1 %
    half = (measure.window(VDD)[1] - measure.window(VDD)[0]) / 2
    shape, expected = quadratic(1e-12, 0.3 / half ** 2)
    bias = bias_points()
    assert expected == pytest.approx(100 * 0.2 / 1.1, rel=1e-12)
    assert nonlinearity_pct(bias, [shape(v) for v in bias]) == pytest.approx(18.1818182, abs=1e-6)


def test_nonlinearity_of_a_straight_line_is_zero():
    bias = bias_points()
    assert nonlinearity_pct(bias, [1e-11 * (1 + 0.05 * (v - bias[0])) for v in bias]) == pytest.approx(0, abs=1e-10)


def test_simpson_accuracy_at_41_points():
    # exponential C(v): exact integral known; 41 points must hold the figure to well under 0.01 %
    v1, v2 = measure.window(VDD)
    slope = 3.0
    bias = bias_points()
    cap = [1e-11 * math.exp(slope * (v - v1)) for v in bias]
    integral = 1e-11 * (math.exp(slope * (v2 - v1)) - 1) / slope
    assert simpson(bias, cap) == pytest.approx(integral, rel=1e-7)
    exact = 100 * abs((cap[0] + cap[-1]) / 2 * (v2 - v1) / integral - 1)
    assert nonlinearity_pct(bias, cap) == pytest.approx(exact, abs=1e-5)


def test_simpson_refuses_even_points_and_uneven_steps():
    with pytest.raises(MeasureError, match="odd number"):
        simpson([0, 1, 2, 3], [1, 1, 1, 1])
    with pytest.raises(MeasureError, match="step"):
        simpson([0, 1, 2.5, 3, 4], [1, 1, 1, 1, 1])


@pytest.mark.parametrize("error, over", [(1.01, True), (0.99, False)])
def test_nonlinearity_near_limit(capsys, tmp_path, error, over):
    shape, expected = quadratic(10e-12, curvature_for(error))
    mos_table(tmp_path, {BIG: shape, LITTLE: quadratic(1e-12, 0.0)[0]})
    code, out, err = run(capsys, tmp_path, MOS_ARGS)
    assert code == 0, err
    figures = figure_lines(out)
    assert figures[0] == ("nonlinearity_pct", pytest.approx(error, abs=1e-6))
    assert (figures[0][1] > 1) == over


@pytest.mark.parametrize("big, little", [(0.3, 0.05), (0.05, 0.3)])
def test_moscap_prints_every_array_in_order(capsys, tmp_path, big, little):
    big_shape, _ = quadratic(10e-12, curvature_for(big))
    little_shape, _ = quadratic(0.9e-12, curvature_for(little))
    mos_table(tmp_path, {BIG: big_shape, LITTLE: little_shape})
    code, out, err = run(capsys, tmp_path, MOS_ARGS)
    assert code == 0, err
    assert figure_lines(out) == [("nonlinearity_pct", pytest.approx(big, abs=1e-6)),
                                 ("cap_pf", pytest.approx(10.0, abs=1e-6)),
                                 ("nonlinearity_pct", pytest.approx(little, abs=1e-6)),
                                 ("cap_pf", pytest.approx(0.9, abs=1e-6))]
    notes = [line for line in out.splitlines() if line.startswith("* ")]
    assert notes[0].startswith(f"* {BIG}: ") and notes[2].startswith(f"* {LITTLE}: ")


def flat(value):
    return lambda v: value


@pytest.mark.parametrize("case, args, words", [
    ("missing", MOS_ARGS, ["no such file"]),
    ("measure_moscap_header_only.dat", MOS_ARGS, ["no data"]),
    ("short", MOS_ARGS, ["40 bias points, not 41"]),
    ("long", MOS_ARGS, ["42 bias points, not 41"]),
    ("good", MOS_ARGS[:-3] + ["40", "--vdd", "3.3"], ["odd"]),
    ("zero", MOS_ARGS, ["not positive"]),
    ("negative", MOS_ARGS, ["not positive"]),
    ("good", MOS_ARGS[:-1] + ["3.0"], ["not over the window", "vdd = 3"]),
    ("uneven", MOS_ARGS, ["step"]),
    ("good", ["moscap", BIG, "--points", "41", "--vdd", "3.3"], [f"not asked for: {LITTLE}"]),
    ("good", ["moscap", BIG, LITTLE, SMALL, "--points", "41", "--vdd", "3.3"], [SMALL, "mimarray"]),
    ("good", ["moscap", BIG, LITTLE, "--points", "41"], ["SIGNOFF_VDD"]),
])
def test_moscap_refuses(capsys, tmp_path, monkeypatch, case, args, words):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    shapes = {BIG: flat(10e-12), LITTLE: flat(0.9e-12)}
    bias = bias_points()
    if case.endswith(".dat"):
        shutil.copy(CASES / case, tmp_path / "moscap.dat")
    elif case == "short":
        mos_table(tmp_path, shapes, bias[:-1])
    elif case == "long":
        mos_table(tmp_path, shapes, bias + [bias[-1] + 0.005])
    elif case == "zero":
        mos_table(tmp_path, {BIG: flat(10e-12), LITTLE: lambda v: 0.0 if v == bias[7] else 0.9e-12})
    elif case == "negative":
        mos_table(tmp_path, {BIG: lambda v: -10e-12 if v == bias[-1] else 10e-12, LITTLE: flat(0.9e-12)})
    elif case == "uneven":
        bias[10] += 0.001
        mos_table(tmp_path, shapes, bias)
    elif case == "good":
        mos_table(tmp_path, shapes)
    code, out, err = run(capsys, tmp_path, args)
    assert code == 1
    assert figure_lines(out) == []
    assert err.startswith("jelcal.measure: ")
    for word in words:
        assert word in err


def post(args, folder, vdd=None):
    env = dict(os.environ)
    env["PYTHONPATH"] = os.pathsep.join(filter(None, [str(ROOT), env.get("PYTHONPATH")]))
    env.pop("SIGNOFF_DIR", None)
    env.pop("SIGNOFF_VDD", None)
    if folder is not None:
        env["SIGNOFF_DIR"] = str(folder)
    if vdd is not None:
        env["SIGNOFF_VDD"] = str(vdd)
    return subprocess.run([sys.executable, "-m", "jelcal.measure", *args], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)


def test_post_reads_signoff_environment(tmp_path):
    mos_table(tmp_path, {BIG: flat(10e-12), LITTLE: flat(0.9e-12)})
    args = ["--cells", str(CELLS), "moscap", BIG, LITTLE, "--points", "41"]
    result = post(args, tmp_path, VDD)
    assert result.returncode == 0, result.stderr
    assert figure_lines(result.stdout)[0] == ("nonlinearity_pct", 0.0)
    result = post(args, None, VDD)
    assert result.returncode == 1 and "SIGNOFF_DIR" in result.stderr
    result = post(["--cells", str(CELLS), *MIM_ARGS], tmp_path)
    assert result.returncode == 1 and "mimarray.dat: no such file" in result.stderr


# the benches on the schematic views, with the kit's tt models

def bench_post(name):
    config = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())
    bench = next(bench for bench in config["bench"] if bench["name"] == name)
    words = shlex.split(bench["post"])
    assert words[:3] == ["python3", "-m", "jelcal.measure"]
    return ROOT / bench["deck"], words[3:]


def run_bench(name, folder, cells):
    """Run a bench deck as signoff would at tt: kit models, vdd and the cells in front of its body."""
    deck, args = bench_post(name)
    title, *body = deck.read_text().splitlines()
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    header = [title, f".lib {kit} tt", ".temp 27", f".param vdd={VDD}"]
    header += [f".include {ROOT / 'views' / cell}.spice" for cell in cells]
    (folder / "run.sp").write_text("\n".join(header + body) + "\n")
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    ran = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=60)
    assert ran.returncode == 0, ran.stdout[-2000:] + ran.stderr[-2000:]
    assert "error" not in (ran.stdout + ran.stderr).lower()
    result = post(args, folder, VDD)
    assert result.returncode == 0, result.stderr
    return result.stdout


def test_benches_on_schematic(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not installed"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    cells = measure.load_cells(ROOT / "cells.toml")

    mim_dir = tmp_path / "mimarray"
    mim_dir.mkdir()
    out = run_bench("mimarray", mim_dir, [SMALL, LARGE, OSC])
    names, rows = measure.read_table(mim_dir / "mimarray.dat")
    for column, value in zip(names[1:], rows[0][1:]):
        cell_name, group_name = column.rsplit("_", 1)
        cell = cells[cell_name]
        units = next(group.units for group in cell.groups if group.name == group_name)
        unit = MIM_AREA_CAP * (cell.unit_w + MIM_GROWTH) * (cell.unit_l + MIM_GROWTH)
        assert value == pytest.approx(units * unit, rel=1e-6), column
    assert figure_lines(out) == [("ratio_error_pct", pytest.approx(0, abs=1e-6)),
                                 ("ratio_error_pct", pytest.approx(0, abs=1e-6)),
                                 ("osc_cap_pf", pytest.approx(60 * 2.0e-3 * 9.15 ** 2, rel=1e-6))]

    mos_dir = tmp_path / "moscap"
    mos_dir.mkdir()
    figures = figure_lines(run_bench("moscap", mos_dir, [BIG, LITTLE]))
    assert [name for name, _ in figures] == ["nonlinearity_pct", "cap_pf"] * 2
    for (_, error), (_, cap), name in zip(figures[0::2], figures[1::2], [BIG, LITTLE]):
        cell = cells[name]
        # inversion capacitance lies a few percent under the oxide's, overlap aside
        oxide = COX * cell.w * cell.l * cell.rows * cell.columns * 1e12
        assert 0.9 < cap / oxide < 1.02, name
        assert 0 < error < 0.1, name
