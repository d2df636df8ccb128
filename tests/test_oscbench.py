import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from jelcal import netlist, ngspice, oscbench
from jelcal.oscbench import BenchError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
STANDIN = CASES / "osc_standin.spice"
VDD = 3.3

# stand-in: 40 uA pump, window (0.6556 - 0.595) vdd, 60 MIM units of 2.0 fF/um2 on 9.15 um x 9.15 um
STANDIN_CURRENT = 40e-6
STANDIN_WINDOW = (0.6556 - 0.595) * VDD
STANDIN_MIM = 60 * 2.0e-15 * 9.15 ** 2


def square_wave(edges, high=VDD, rise=1e-9):
    """osc as a square wave that rises at each edge and falls half way to the next."""
    points = [(edges[0] - 10e-9, 0.0)]
    for start, end in zip(edges[:-1], edges[1:]):
        middle = (start + end) / 2
        points += [(start - rise / 2, 0.0), (start + rise / 2, high), (middle - rise / 2, high), (middle + rise / 2, 0.0)]
    points += [(edges[-1] - rise / 2, 0.0), (edges[-1] + rise / 2, high), (edges[-1] + 10e-9, high)]
    time, values = zip(*points)
    return np.array(time), np.array(values)


# figures from hand-built values

def test_within_5pct_at_the_limit_and_just_past_it():
    assert oscbench.within(5.0) == 1
    assert oscbench.within(5.0 + 1e-9) == 0


@pytest.mark.parametrize("t_mim, t_mos, supply_mim, supply_mos", [
    (100e-9, 80e-9, 90e-6, 110e-6),
    (80e-9, 100e-9, 110e-6, 90e-6),
])
def test_the_higher_mode_is_taken_either_way_round(t_mim, t_mos, supply_mim, supply_mos):
    figures = oscbench.mode_figures(t_mim, t_mos, supply_mim, supply_mos)
    assert figures["freq_max_mhz"] == pytest.approx(12.5)
    assert figures["supply_ua"] == pytest.approx(110)


def test_quantization_term_by_hand():
    # 10 MHz and 10.5 MHz over 256 us count 2,560 and 2,688
    figures = oscbench.ratio_figures(100e-9, 1 / 10.5e6, 1.05)
    assert (figures["n_mim"], figures["n_mos"]) == (2560, 2688)
    assert figures["ratio_error_pct"] == pytest.approx(100 * (1 / 2560 + 1 / 2688), rel=1e-9)
    assert figures["within_5pct"] == 1

    # the same counts against R_ideal = 1 put the error just past 5 %
    figures = oscbench.ratio_figures(100e-9, 1 / 10.5e6, 1.0)
    assert figures["ratio_error_pct"] == pytest.approx(5 + 100 * (1 / 2560 + 1 / 2688), rel=1e-9)
    assert figures["within_5pct"] == 0


def test_supply_mean_over_whole_periods():
    # 100 uA for 40 ns and 50 uA for 60 ns of each 100 ns period average 70 uA
    time = np.array([0, 40, 40.001, 100, 100.001, 140, 140.001, 200, 200.001, 240]) * 1e-9
    current = np.array([100, 100, 50, 50, 100, 100, 50, 50, 100, 100]) * 1e-6
    assert oscbench.mean_between(time, current, 0, 200e-9) == pytest.approx(70e-6, rel=1e-4)


def test_periods_from_rising_edges():
    edges = [20e-9, 120e-9, 221e-9, 323e-9, 426e-9]
    time, osc = square_wave(edges)
    found = oscbench.crossings(time, osc, VDD / 2)
    assert found == pytest.approx(edges, abs=1e-15)
    assert oscbench.mean_period(oscbench.whole_periods(found, after=50e-9)) == pytest.approx(102e-9)
    with pytest.raises(BenchError, match="too few"):
        oscbench.whole_periods(found, after=150e-9)


def test_disturbance_and_both_asserted():
    time = np.array([0, 1.0, 1.1, 1.2, 1.5, 2.9, 3.0, 3.5, 3.6, 4.0]) * 1e-6
    v1 = 1.9635 + np.array([0, 0, 3, -1, 0, 0, 0, 0, 9, 0]) * 1e-3
    # the 9 mV step lies past the 2 us after the switch at 1 us
    assert oscbench.largest_change(time, v1, 1e-6, 3e-6) == pytest.approx(3e-3)

    time = np.arange(0, 31) * 1e-9
    hi = np.where((time > 9.5e-9) & (time < 13.5e-9) | (time > 19.5e-9) & (time < 25.5e-9), VDD, 0.0)
    lo = np.where(time < 24.5e-9, VDD, 0.0)
    # hi is high on the samples at 10 ns to 13 ns and 20 ns to 25 ns, lo up to 24 ns, and each crossing lies
    # half way between samples, so the longest stretch runs from 19.5 ns to 24.5 ns
    assert oscbench.longest_interval(time, hi, lo, VDD / 2, 0.0) == pytest.approx(5e-9)
    assert oscbench.longest_interval(time, hi, lo, VDD / 2, 26e-9) == 0


# en rises at 100 ns and the settled period is 100 ns (the mean of the last three). With the first edge at
# 300 ns, 102.1 ns lies just past 2 % and every later period within it, so the settle edge is 300 + 130 + 120
# + 110 + 102.1 = 762.1 ns, 662.1 ns after en, and the tenth settled period makes the settle clear at the
# fourteenth edge
SETTLING = [130, 120, 110, 102.1, 101.9, 100, 100.5, 99.5, 100, 100, 100, 100, 100, 100]
# from a first edge at 1000 ns, a start-up of 1000 + 2710 - 100 = 3610 ns wants settled periods over
# 3610 ns, which the thirty-seventh period of 100 ns gives, at the forty-sixth edge
SLOW = [500, 450, 400, 350, 300, 250, 200, 150, 110] + [100] * 37
# 150 periods of chatter at 9.1 ns look settled for longer than the 0.9 us before them, but are too short to
# count; after a 60 ns period the start-up is 1000 + 1365 + 60 - 100 = 2325 ns, and 24 periods of 100 ns
# make it clear at the 175th edge
CHATTER = [9.1] * 150 + [60] + [100] * 24


def edges_of(periods, first=1000e-9):
    return [float(edge) for edge in first + np.concatenate([[0], np.cumsum(periods)]) * 1e-9]


@pytest.mark.parametrize("periods, first, startup_us, clear", [
    (SETTLING[:13], 300e-9, 0.6621, False), (SETTLING, 300e-9, 0.6621, True), (SLOW[:-1], 1000e-9, 3.61, False),
    (SLOW, 1000e-9, 3.61, True), (CHATTER[:-1], 1000e-9, 2.325, False), (CHATTER, 1000e-9, 2.325, True)])
def test_startup_by_hand(periods, first, startup_us, clear):
    time, osc = square_wave(edges_of(periods, first))
    figures, shown = oscbench.startup_figures(time, osc, VDD)
    assert figures["startup_us"] == pytest.approx(startup_us, abs=1e-9)
    assert figures["settled_period_ns"] == pytest.approx(100)
    assert shown == clear


@pytest.mark.parametrize("period_ns, clear", [(31.3, True), (31.2, False)])
def test_startup_settles_only_at_a_countable_period(period_ns, clear):
    time, osc = square_wave(edges_of([200] + [period_ns] * 40))
    figures, shown = oscbench.startup_figures(time, osc, VDD)
    assert figures["settled_period_ns"] == pytest.approx(period_ns)
    assert shown == clear


def test_startup_that_never_settles():
    edges = 200e-9 + np.concatenate([[0], np.cumsum(100e-9 * 1.03 ** np.arange(8))])
    time, osc = square_wave(list(edges))
    with pytest.raises(BenchError, match="never settles"):
        oscbench.startup_figures(time, osc, VDD)


def test_osc_deck_waits_for_the_periods_asked():
    units = oscbench.mim_devices(netlist.leaves(netlist.read_netlist(STANDIN), "calosc", "xdut"))[0]
    point = oscbench.Point(STANDIN, STANDIN, CASES, VDD, 1.0, "tt")
    default = oscbench.osc_deck(point, units)
    assert default == oscbench.osc_deck(point, units, oscbench.SKIPPED)
    assert "tran 1e-09 1.2e-05 0 1e-09" in default and "while stops lt 100" in default
    # 43 periods in place of 6 stretch the horizon and the stops alike
    longer = oscbench.osc_deck(point, units, 40)
    assert longer.count("rises gt 43") == 2
    assert f"tran 1e-09 {12e-6 * (43 / 6)!r} 0 1e-09" in longer and "while stops lt 717" in longer


def test_hierarchy_walk_of_a_flat_netlist():
    found = netlist.leaves(netlist.read_netlist(CASES / "osc_flat.spice"), "calosc", "xdut")
    units, under_test = oscbench.mim_devices(found)
    assert [(unit.path, test) for unit, test in zip(units, under_test)] == [
        ("xdut.x0", True), ("xdut.x1", False), ("xdut.x5.x0", True), ("xdut.x5.x1", False),
        ("xdut.x6.x0", False), ("xdut.x6.x1", False)]
    assert oscbench.capacitance_vector(units[2]) == "@c.xdut.x5.x0.c1[capacitance]"
    reference = oscbench.mos_reference(found)
    assert [device.path for device in reference] == ["xdut.x2"]
    assert reference[0].parameters == "ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=10"


# the command, as signoff calls it

@pytest.fixture
def point(tmp_path):
    """Run folder, header and ngspice start-up file like signoff's, at tt."""
    assert shutil.which("ngspice"), "ngspice is not installed"
    init = tmp_path / "init"
    init.mkdir()
    (init / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")

    def make(name, netlist=STANDIN, mim=1.0):
        folder = tmp_path / name
        folder.mkdir()
        header = folder / "header.spice"
        header.write_text("\n".join(ngspice.kit_section("tt") + [
            ".option seed=1", ".temp 27", f".param vdd={VDD}", f".param mim={mim}"]) + "\n")
        return os.environ | {
            "SPICE_USERINIT_DIR": str(init), "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
            "SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": str(VDD), "SIGNOFF_TEMP": "27", "SIGNOFF_MIM": str(mim),
            "SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_SEED": ""}

    return make


def bench(name, environment):
    cache = Path(environment["SIGNOFF_DIR"]).parent / "cache"
    return subprocess.run([sys.executable, "-m", "jelcal.oscbench", name, "--cache", str(cache)], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=120)


def figures(result):
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)}


def refused(result, reason):
    assert result.returncode == 2
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1
    assert re.search(reason, result.stderr), result.stderr


def test_missing_variable(point):
    environment = point("run")
    del environment["SIGNOFF_MIM"]
    refused(bench("osc", environment), "SIGNOFF_MIM not set")


def test_missing_net(point):
    refused(bench("osc", point("run", CASES / "osc_missing_net.spice")), "no net hi")


def test_failed_simulation(point):
    refused(bench("osc", point("run", CASES / "osc_unknown_model.spice")), "ngspice")


def test_garbled_output(point, tmp_path, monkeypatch, capsys):
    def garbled(deck, folder, stale=""):
        if folder.name != "osc":
            return ngspice.run_deck(deck, folder, stale)
        folder.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / "osc_garbled.dat", folder / "osc.dat")
        return ""

    for name, value in point("run").items():
        monkeypatch.setenv(name, value)
    monkeypatch.setattr(oscbench, "run_deck", garbled)
    assert oscbench.main(["osc", "--cache", str(tmp_path / "cache")]) == 2
    assert "osc.dat line 4" in capsys.readouterr().err


@pytest.mark.slow
def test_osc_on_the_standin(point):
    nominal = figures(bench("osc", point("nominal")))
    high = figures(bench("osc", point("high", mim=1.15)))
    assert set(nominal) == set(oscbench.FORMATS) - {"startup_us", "settled_period_ns"}

    # the MIM point acts on the units, and the loop delay cancels in the change of the MIM period
    assert nominal["r_ideal"] == pytest.approx(1, abs=1e-6)
    assert high["r_ideal"] == pytest.approx(1.15, abs=1e-6)
    change = 2 * 0.15 * STANDIN_MIM * STANDIN_WINDOW / STANDIN_CURRENT
    assert (high["t_mim_ns"] - nominal["t_mim_ns"]) * 1e-9 == pytest.approx(change, rel=0.01)
    assert high["t_mos_ns"] == pytest.approx(nominal["t_mos_ns"], rel=1e-3)

    for result in (nominal, high):
        assert result["freq_max_mhz"] == max(result["freq_mim_mhz"], result["freq_mos_mhz"])
        assert result["r_est"] == pytest.approx(result["t_mim_ns"] / result["t_mos_ns"], rel=1e-5)
        assert result["within_5pct"] == (result["ratio_error_pct"] <= 5)
        # 40 uA of pump for half of each period on top of 60 uA of bias
        assert result["supply_ua"] == pytest.approx(80, rel=0.01)
        assert result["window_low_v"] == pytest.approx(0.595 * VDD, abs=0.01)
        assert result["window_high_v"] == pytest.approx(0.6556 * VDD, abs=0.01)
        assert 0 < result["nonlinearity_pct"] < 0.05
        assert result["disturb_v1_mv"] == result["disturb_v2_mv"] == result["both_asserted_ns"] == 0


@pytest.mark.slow
def test_startup_on_the_standin(point):
    result = figures(bench("startup", point("run")))
    # the stand-in's pump current follows 1 - exp(-t / 1 us) after en, and the ramps are 97.4 % of the
    # period, so the period comes within 2 % once 0.974 exp(-t / 1 us) / (1 - exp(-t / 1 us)) < 0.02, at
    # t = 1 us ln(1 + 0.974 / 0.02) = 3.91 us, less half a period
    assert result["startup_us"] == pytest.approx(3.86, abs=0.25)
    assert result["settled_period_ns"] == pytest.approx(103.3, rel=0.01)


def test_netlist_digest_follows_content_and_includes(tmp_path):
    first, second = tmp_path / "a", tmp_path / "b"
    for folder in (first, second):
        folder.mkdir()
        (folder / "cells.spice").write_text(".subckt inner a b\nr1 a b 1k\n.ends inner\n")
        (folder / "top.spice").write_text("* top\n.include cells.spice\n.subckt top a\nx1 a 0 inner\n.ends top\n")
    assert netlist.digest(first / "top.spice") == netlist.digest(second / "top.spice")
    (second / "cells.spice").write_text(".subckt inner a b\nr1 a b 2k\n.ends inner\n")
    assert netlist.digest(first / "top.spice") != netlist.digest(second / "top.spice")


def standin_units(path=STANDIN):
    return oscbench.mim_devices(netlist.leaves(netlist.read_netlist(path), "calosc", "xdut"))[0]


def test_reference_deck_runs_once_for_each_netlist(tmp_path, monkeypatch):
    decks = []

    def counted(deck, folder, stale=""):
        decks.append(folder)
        return ngspice.run_deck(deck, folder, stale)

    monkeypatch.setattr(oscbench, "run_deck", counted)
    cache = tmp_path / "cache"
    units = standin_units()
    first = oscbench.nominal_farads(STANDIN, units, cache)

    # the same cards under another file are read from the first run
    copy = tmp_path / "copy.spice"
    copy.write_text(f"* copy\n.include {STANDIN}\n")
    assert np.array_equal(oscbench.nominal_farads(copy, units, cache), first)
    assert len(decks) == 1

    # another netlist runs its own deck
    other = tmp_path / "other.spice"
    other.write_text(f"* other\n.include {STANDIN}\n.subckt unused a\nr1 a 0 1k\n.ends unused\n")
    assert np.array_equal(oscbench.nominal_farads(other, units, cache), first)
    assert len(decks) == 2 and decks[1] != decks[0]
    # 60 units on cmim and a ring of 36 dummies, each 2.0 fF/um2 on 9.15 um x 9.15 um
    on_cmim = np.array(oscbench.mim_devices(netlist.leaves(netlist.read_netlist(STANDIN), "calosc", "xdut"))[1])
    assert first[on_cmim].sum() == pytest.approx(STANDIN_MIM, rel=1e-3)
    assert first[~on_cmim].sum() == pytest.approx(STANDIN_MIM * 36 / 60, rel=1e-3)


def test_garbled_reference_file(point, tmp_path, capsys, monkeypatch):
    for name, value in point("run").items():
        monkeypatch.setenv(name, value)
    cache = tmp_path / "cache"
    folder = oscbench.reference_folder(STANDIN, standin_units(), cache)
    folder.mkdir(parents=True)
    (folder / "mim.dat").write_text("farads\n2.1e-13\nx\n")
    assert oscbench.main(["osc", "--cache", str(cache)]) == 2
    assert "mim.dat line 3" in capsys.readouterr().err


def test_missing_reference_file(point, tmp_path, capsys, monkeypatch):
    for name, value in point("run").items():
        monkeypatch.setenv(name, value)
    monkeypatch.setattr(oscbench, "run_deck", lambda deck, folder, stale="": "")
    assert oscbench.main(["osc", "--cache", str(tmp_path / "cache")]) == 2
    assert "mim.dat: no such file" in capsys.readouterr().err


def pwl_oscillator(path, edges, rise=1e-9):
    """A calosc whose osc is a square wave rising at each edge, with two MIM units on cmim and every probed net."""
    points = ["0 0"]
    for start, end in zip(edges[:-1], edges[1:]):
        middle = (start + end) / 2
        points += [f"{start - rise / 2!r} 0", f"{start + rise / 2!r} 1", f"{middle - rise / 2!r} 1",
                   f"{middle + rise / 2!r} 0"]
    probes = "\n".join(f"r{net} {net} vss 1meg" for net in oscbench.PROBES if net != "cmim")
    path.write_text(f"""* osc from a table of edges
.subckt calosc vdd vss en sel_mim osc
xunit0 cmim vss sky130_fd_pr__cap_mim_m3_1 w=9 l=9
xunit1 cmim vss sky130_fd_pr__cap_mim_m3_1 w=9 l=9
rcmim cmim vss 1meg
{probes}
vtable table vss pwl({" ".join(points)})
bosc osc vss v=v(vdd,vss)*v(table,vss)
.ends calosc
""")
    return path


@pytest.mark.parametrize("periods, first, startup_us, stop", [
    (SETTLING, 300e-9, 0.6621, 14), (SLOW, 1000e-9, 3.61, 46), (CHATTER, 1000e-9, 2.325, 175)])
def test_startup_run_ends_once_settled(point, tmp_path, periods, first, startup_us, stop):
    # 30 more periods of 100 ns follow, which the run must not reach
    edges = edges_of(periods + [100] * 30, first)
    environment = point("run", pwl_oscillator(tmp_path / "table.spice", edges))
    result = figures(bench("startup", environment))
    assert result["startup_us"] == pytest.approx(startup_us, abs=1e-6)
    assert result["settled_period_ns"] == pytest.approx(100, abs=1e-3)

    # the last sample lies on the first step past the edge that makes the settle clear, not one before
    names, rows = oscbench.read_table(Path(environment["SIGNOFF_DIR"]) / "startup" / "startup.dat")
    last = rows[-1][names.index("time")]
    assert edges[stop] < last <= edges[stop] + oscbench.MAX_STEP
