import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
VIEWS = ["gds", "spice", "sym", "ext"]

MOS = 'primitive = "mosarray"\ndevice = "nfet"\nrows = 4\ncolumns = 4\n'
MIM = 'primitive = "mimarray"\nrows = 4\ncolumns = 4\n'
GOOD = '[[cell]]\n' + MOS + 'w = 5\nl = 4\n'

# cells.toml text (None: no file), extra arguments, words the error must hold
CASES = {
    "unknown_primitive": ('[[cell]]\nprimitive = "flux"\n', [], ["unknown primitive", "flux"]),
    "unknown_device": ('[[cell]]\n' + MOS.replace("nfet", "zfet") + 'w = 5\nl = 4\n', [],
                       ["unknown device", "zfet"]),
    "w_under_minimum": ('[[cell]]\n' + MOS + 'w = 0.41\nl = 4\n', [], ["w = 0.41", "minimum of 0.42"]),
    "l_under_minimum": ('[[cell]]\n' + MOS + 'w = 5\nl = 0.49\n', [], ["l = 0.49", "minimum of 0.5"]),
    "mim_side_under_minimum": ('[[cell]]\n' + MIM + 'unit = [1.99, 5]\ngroups = [{name = "bot", units = 16}]\n',
                               [], ["unit w = 1.99", "minimum of 2"]),
    "odd_groups_on_even_grid": ('[[cell]]\n' + MIM + 'unit = [5, 5]\n'
                                'groups = [{name = "a", units = 5}, {name = "b", units = 11}]\n',
                                [], ["a, b", "odd", "common-centroid"]),
    "kit_option": (GOOD, ["--kit", "nokit"], ["nokit", "not supported"]),
    "kit_in_cells": ('kit = "nokit"\n' + GOOD, [], ["nokit", "not supported"]),
    "cells_missing": (None, [], ["cells.toml", "no such file"]),
    "cells_garbled": ('[[cell]\nprimitive = mosarray\n', [], ["cells.toml", "line 1"]),
    "cells_empty": ('kit = "sky130A"\n', [], ["no [[cell]] entries"]),
    "second_cell_bad": (GOOD + '[[cell]]\n' + MOS + 'w = 5\nl = 0.49\n', [], ["l = 0.49"]),
    "unknown_cell": (GOOD, ["NAME:jc_nosuchcell"], ["not in", "jc_nosuchcell"]),
}


def jelcal(args, cwd, env=None):
    env = dict(os.environ if env is None else env)
    env["PYTHONPATH"] = os.pathsep.join(filter(None, [str(ROOT), env.get("PYTHONPATH")]))
    return subprocess.run([sys.executable, "-m", "jelcal", *args], cwd=cwd, env=env,
                          capture_output=True, text=True, timeout=120)


def run_case(tmp_path, view, text, extra, env=None):
    cells = tmp_path / "cells.toml"
    if text is not None:
        cells.write_text(text)
    build = tmp_path / "build"
    names = [arg[5:] for arg in extra if arg.startswith("NAME:")]
    options = [arg for arg in extra if not arg.startswith("NAME:")]
    result = jelcal(["--cells", str(cells), "--build", str(build), *options, view, *names], tmp_path, env)
    return result, build


def assert_refused(result, build, tmp_path, text, words):
    lines = result.stderr.strip().splitlines()
    assert result.returncode == 2, result.stderr
    assert len(lines) == 1, result.stderr
    assert lines[0].startswith("jelcal: ")
    for word in words:
        assert word in lines[0]
    assert result.stdout == ""
    assert not build.exists()
    assert sorted(path.name for path in tmp_path.iterdir()) == ([] if text is None else ["cells.toml"])


@pytest.mark.parametrize("case", sorted(CASES))
@pytest.mark.parametrize("view", VIEWS)
def test_refused(tmp_path, view, case):
    text, extra, words = CASES[case]
    result, build = run_case(tmp_path, view, text, extra)
    assert_refused(result, build, tmp_path, text, words)


@pytest.mark.parametrize("case", ["unknown_primitive", "w_under_minimum", "cells_missing", "cells_garbled"])
def test_list_refused(tmp_path, case):
    text, extra, words = CASES[case]
    result, build = run_case(tmp_path, "list", text, extra)
    assert_refused(result, build, tmp_path, text, words)


@pytest.mark.parametrize("view", VIEWS)
def test_kit_not_under_pdk_root(tmp_path, view):
    pdk_root = tmp_path / "pdk"
    pdk_root.mkdir()
    env = dict(os.environ, PDK_ROOT=str(pdk_root))
    result, build = run_case(tmp_path, view, GOOD, [], env)
    assert result.returncode == 2, result.stderr
    assert result.stderr.strip().splitlines() == [
        f"jelcal: kit 'sky130A' is not installed under {pdk_root} (no sky130A.magicrc)"]
    assert not build.exists()


@pytest.mark.parametrize("view", VIEWS)
def test_pdk_root_unset(tmp_path, view):
    env = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    result, build = run_case(tmp_path, view, GOOD, [], env)
    assert result.returncode == 2, result.stderr
    assert result.stderr.strip().splitlines() == ["jelcal: PDK_ROOT is not set"]
    assert not build.exists()


def test_good_input_builds(tmp_path):
    result, build = run_case(tmp_path, "spice", GOOD, [])
    assert result.returncode == 0, result.stderr
    assert (build / "spice" / "jc_mosarray_n_w5l4_r4c4.spice").is_file()


def test_make_stops_on_garbled_cells(tmp_path):
    # make reads the cell list through $(shell), which drops the exit status
    if shutil.which("make") is None:
        pytest.fail("make is not on PATH")
    shutil.copy(ROOT / "Makefile", tmp_path / "Makefile")
    (tmp_path / "cells.toml").write_text(CASES["cells_garbled"][0])
    env = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    env["PYTHONPATH"] = os.pathsep.join(filter(None, [str(ROOT), env.get("PYTHONPATH")]))
    # a set VIRTUAL_ENV keeps make from building its own venv in tmp_path
    env["VIRTUAL_ENV"] = sys.prefix
    result = subprocess.run(["make", "-n", f"PYTHON={sys.executable}"], cwd=tmp_path, env=env,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode != 0, result.stdout + result.stderr
    assert "jelcal list failed" in result.stderr
    assert not (tmp_path / "build").exists()
