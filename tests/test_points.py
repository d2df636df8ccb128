import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("points", ROOT / "blocks/calosc/study/points.py")
points = importlib.util.module_from_spec(spec)
spec.loader.exec_module(points)

OSC = {"freq_mim_mhz": 7.5, "freq_mos_mhz": 6.5, "r_est": 0.8475, "r_ideal": 0.85, "ratio_error_pct": 0.4,
       "window_low_v": 1.927, "window_high_v": 2.14, "supply_ua": 169.0}


def write(path: Path, figures: dict) -> None:
    path.mkdir(parents=True, exist_ok=True)
    (path / "command.log").write_text("ngspice ran\n" + "".join(f"{name} = {value}\n" for name, value in figures.items()))


def fake_run(tmp_path: Path, corners: list[str]) -> Path:
    run = tmp_path / "run"
    for corner in corners:
        for index, mim in enumerate(points.MIM_POINTS):
            folder = f"{corner}_mim_{mim}"
            write(run / "spec/osc" / folder, OSC | {"ratio_error_pct": 0.4 + index})
            write(run / "spec/startup" / folder, {"startup_us": 1.8})
            write(run / "faults/doubled_mirror/run/spec/osc" / folder, {"freq_max_mhz": 20.0 + index})
    return run


def test_points_table_holds_every_point_in_order(tmp_path):
    run = fake_run(tmp_path, ["tt", "fs_hot_3v0_low"])
    lines = points.points_table(run, ["tt", "fs_hot_3v0_low"])
    assert lines[0] == ".. list-table:: The 6 locked points"
    starts = [line for line in lines if line.startswith("   * - ")]
    assert starts[1:] == ["   * - tt"] * 3 + ["   * - fs_hot_3v0_low"] * 3
    assert "     - 1.927 to 2.140" in lines
    assert "     - 2.40" in lines


def test_fault_table_reads_each_mim_point(tmp_path):
    run = fake_run(tmp_path, ["tt"])
    lines = points.fault_table(run, ["tt"])
    assert lines[-4:] == ["   * - tt", "     - 20.00", "     - 21.00", "     - 22.00"]


def test_locked_corners_are_the_limits_files():
    corners = points.locked_corners()
    assert corners[0] == "tt" and len(corners) == 11


def test_missing_startup_fails(tmp_path):
    run = fake_run(tmp_path, ["tt"])
    (run / "spec/startup/tt_mim_1.0/command.log").unlink()
    with pytest.raises(points.PointsError, match="missing"):
        points.points_table(run, ["tt"])


@pytest.mark.parametrize("value", ["garbled", "nan", "inf"])
def test_garbled_figure_fails(tmp_path, value):
    run = fake_run(tmp_path, ["tt"])
    write(run / "spec/osc/tt_mim_1.15", OSC | {"r_est": value})
    with pytest.raises(points.PointsError, match="r_est"):
        points.points_table(run, ["tt"])


def test_missing_figure_fails(tmp_path):
    run = fake_run(tmp_path, ["tt"])
    figures = dict(OSC)
    del figures["supply_ua"]
    (run / "spec/osc/tt_mim_0.85/command.log").write_text("".join(f"{k} = {v}\n" for k, v in figures.items()))
    with pytest.raises(points.PointsError, match="holds no supply_ua"):
        points.points_table(run, ["tt"])


def test_command_exits_2_without_a_run(tmp_path, capsys):
    assert points.main(["points", "--run", str(tmp_path / "none")]) == 2
    assert capsys.readouterr().err.startswith("points: ")


def test_bad_limits_file_fails(tmp_path):
    bad = tmp_path / "limits.toml"
    bad.write_text("[[corner]\n")
    with pytest.raises(points.PointsError):
        points.locked_corners(bad)
