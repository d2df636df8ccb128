import shutil
from pathlib import Path

import numpy as np
import pytest

from jelcal import characterise as ch
from jelcal.characterise import CharacteriseError

ROOT = Path(__file__).resolve().parents[1]
BLOCK = ROOT / "blocks" / "calosc"
CASES = ROOT / "tests" / "cases"
RENAMED = CASES / "characterise_bias_renamed.spice"
TT = ch.Corner("tt", "tt", 3.3, 27.0)


def test_figures_are_read():
    text = "noise\niref_ua = 10.5\nisupply_ua = 14\nother = 3\n"
    assert ch.figures_of(text, ("iref_ua", "isupply_ua"), "here") == {"iref_ua": 10.5, "isupply_ua": 14.0}


@pytest.mark.parametrize("text, words", [
    ("iref_ua = 10.5\n", "printed no isupply_ua"),
    ("iref_ua = 10.5\nisupply_ua = ten\n", "not a number"),
    ("iref_ua = 10.5\nisupply_ua = inf\n", "not finite"),
    ("", "printed no iref_ua, isupply_ua"),
])
def test_bad_figures_fail(text, words):
    with pytest.raises(CharacteriseError, match=words):
        ch.figures_of(text, ("iref_ua", "isupply_ua"), "here")


def test_settle_time_by_hand():
    # en rises at 1 us; the current overshoots to 2, is 1.5 % high at 2 us and settles at 1
    times = [0.0, 1e-6, 1.5e-6, 2e-6, 3e-6, 4e-6]
    values = [0.0, 0.0, 2.0, 1.015, 1.0, 1.0]
    assert ch.settle_time(times, values, 1e-6) == pytest.approx(0.5e-6)
    assert ch.settle_time(times, values, 1e-6, hold=2.4e-6) == pytest.approx(0.5e-6)
    with pytest.raises(CharacteriseError, match="not stayed inside"):
        ch.settle_time(times, values, 1e-6, hold=2.6e-6)


@pytest.mark.parametrize("late, inside", [(1.0201, False), (1.0199, True)])
def test_settle_band_edges(late, inside):
    times = [0.0, 1e-6, 2e-6, 3e-6, 4e-6, 5e-6]
    values = [0.0, 0.0, late, 1.0, 1.0, 1.0]
    expected = 0.0 if inside else 1e-6
    assert ch.settle_time(times, values, 1e-6) == pytest.approx(expected, abs=1e-15)


@pytest.mark.parametrize("times, values, words", [
    ([0.0], [1.0], "two points"),
    ([0.0, 1e-6], [1.0], "two points"),
    ([0.0, 0.5e-6], [0.0, 1.0], "before"),
    ([0.0, 2e-6], [0.0, 0.0], "zero"),
    ([0.0, 2e-6, 3e-6, 4e-6], [0.0, 1.0, 1.5, 2.0], "not stayed inside"),
])
def test_bad_waveforms_fail(times, values, words):
    with pytest.raises(CharacteriseError, match=words):
        ch.settle_time(times, values, 1e-6)


def test_unknown_bench_fails(capsys):
    assert ch.main(["nosuchbench"]) == 2
    assert "unknown bench" in capsys.readouterr().err


def block_copy(folder: Path) -> Path:
    (folder / "benches").mkdir(parents=True)
    shutil.copy(BLOCK / "calosc.spice", folder)
    return folder


def test_missing_bench_file_fails(tmp_path, capsys):
    assert ch.main(["bias_off", "--block", str(block_copy(tmp_path)), "--build", str(tmp_path / "build"),
                    "--limits", str(ROOT / "signoff" / "calosc.limits.toml")]) == 2
    assert "bias_off.sp" in capsys.readouterr().err


def test_missing_schematic_fails(tmp_path, capsys):
    assert ch.main(["bias_off", "--block", str(tmp_path), "--build", str(tmp_path / "build")]) == 2
    assert "calosc.spice: no such file" in capsys.readouterr().err


def test_failing_ngspice_fails(tmp_path, capsys):
    benches = block_copy(tmp_path) / "benches"
    (benches / "bias_off.sp").write_text("broken\nx1 a b nosuchsubckt\n.control\nop\n.endc\n.end\n")
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 3.3\ntemp = 27\n')
    assert ch.main(["bias_off", "--block", str(tmp_path), "--build", str(tmp_path / "build"),
                    "--limits", str(limits)]) == 2
    assert "characterise:" in capsys.readouterr().err


def test_bias_source_at_tt(tmp_path):
    figures = ch.run("bias_dc", TT, BLOCK, ch.schematic_source(BLOCK), tmp_path).figures
    assert 8 < figures["iref_ua"] < 12
    # seven mirror units of I_REF / 5: one into each pair branch and five into the output diode
    assert figures["isupply_ua"] == pytest.approx(figures["iref_ua"] * 1.4, rel=0.05)


# dead state

@pytest.mark.parametrize("value, fails", [(1.01, False), (0.99, True), (1e-6, True)])
def test_a_source_without_current_fails(value, fails):
    if fails:
        with pytest.raises(CharacteriseError, match="without current"):
            ch.alive("iref_ua", value, "here")
    else:
        assert ch.alive("iref_ua", value, "here") == value


# comparator ramps

RAMP = ch.Ramp(1.0, 1.2, 4e6, 5e6)


def test_schedule_by_hand():
    # 20 ns hold, 0.1 V down at 5 mV/ns, 0.3 V up at 4 mV/ns, 0.3 V down at 5 mV/ns, 20 ns hold
    inp, inn, rising, falling, stop = ch.schedule(RAMP)
    assert rising == pytest.approx((40e-9, 115e-9))
    assert falling == pytest.approx((115e-9, 175e-9))
    assert stop == pytest.approx(195e-9)
    times, volts = zip(*inp)
    assert np.interp(102.5e-9, times, volts) == pytest.approx(1.2)
    assert np.interp(165e-9, times, volts) == pytest.approx(1.0)
    times, volts = zip(*inn)
    assert np.interp([39e-9, 41e-9, 114e-9, 116e-9], times, volts) == pytest.approx([1.0, 1.2, 1.2, 1.0])


@pytest.mark.parametrize("ramp", [ch.Ramp(1.2, 1.0, 4e6, 5e6), ch.Ramp(1.0, 1.2, 0.0, 5e6),
                                  ch.Ramp(1.0, 1.2, 4e6, -5e6)])
def test_ramps_that_cannot_be_drawn_fail(ramp):
    with pytest.raises(CharacteriseError, match="no ramp"):
        ch.schedule(ramp)


def comparator_wave(rise_delay: float, fall_delay: float, vdd: float = 3.0):
    """The bench's inp and inn, and an out that switches the given delays after each crossing."""
    inp, inn, rising, falling, stop = ch.schedule(RAMP)
    time = np.arange(0.0, stop, 10e-12)
    inp_v = np.interp(time, *zip(*inp))
    inn_v = np.interp(time, *zip(*inn))
    # out is low from the first crossing of V1, high from the V2 crossing, low again from the last
    first = 20e-9 + 0.05 / 5e6
    upper = 40e-9 + 0.25 / 4e6
    lower = 115e-9 + 0.25 / 5e6
    out = np.where(time < first, vdd, 0.0)
    out = np.where((time >= upper + rise_delay) & (time < lower + fall_delay), vdd, out)
    return time, inp_v, inn_v, out, rising, falling


@pytest.mark.parametrize("rise_delay, fall_delay", [(1.5e-9, 2.5e-9), (2.5e-9, 1.5e-9), (-0.3e-9, 0.7e-9)])
def test_ramp_delays_on_a_built_waveform(rise_delay, fall_delay):
    time, inp, inn, out, rising, falling = comparator_wave(rise_delay, fall_delay)
    # out steps from one 10 ps sample to the next, so its crossing is known to half a sample
    assert ch.ramp_delay(time, inp, inn, out, 3.0, rising, True) == pytest.approx(rise_delay, abs=6e-12)
    assert ch.ramp_delay(time, inp, inn, out, 3.0, falling, False) == pytest.approx(fall_delay, abs=6e-12)


@pytest.mark.parametrize("delay, fails", [(12.5e-9 - 0.1e-9, False), (12.5e-9 + 0.1e-9, True)])
def test_out_must_switch_before_the_ramp_turns(delay, fails):
    # the rising ramp crosses V2 12.5 ns before it turns at 115 ns
    time, inp, inn, out, rising, falling = comparator_wave(delay, 1e-9)
    if fails:
        with pytest.raises(CharacteriseError, match="does not rise before the ramp towards V2 turns"):
            ch.ramp_delay(time, inp, inn, out, 3.0, rising, True)
    else:
        assert ch.ramp_delay(time, inp, inn, out, 3.0, rising, True) == pytest.approx(delay, abs=20e-12)


def test_out_stuck_high_fails():
    time, inp, inn, out, rising, falling = comparator_wave(1e-9, 1e-9)
    with pytest.raises(CharacteriseError, match="has not come back"):
        ch.ramp_delay(time, inp, inn, np.full_like(out, 3.0), 3.0, rising, True)


def test_inp_that_misses_the_threshold_fails():
    time, inp, inn, out, rising, falling = comparator_wave(1e-9, 1e-9)
    with pytest.raises(CharacteriseError, match="0 times"):
        ch.ramp_delay(time, inp, inn + 1.0, out, 3.0, rising, True)


def write_wave(path: Path, columns) -> Path:
    names = ["time", "v(inp)", "v(inn)", "v(out)"]
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row)
                                                       for row in zip(*columns)) + "\n")
    return path


def test_comparator_table_is_read(tmp_path):
    time, inp, inn, out, rising, falling = comparator_wave(1.5e-9, 2.5e-9)
    figures = ch.comparator_figures(write_wave(tmp_path / "comparator.dat", (time, inp, inn, out)), 3.0,
                                    rising, falling)
    assert figures["delay_rise_ns"] == pytest.approx(1.5, abs=0.006)
    assert figures["delay_fall_ns"] == pytest.approx(2.5, abs=0.006)


@pytest.mark.parametrize("case, words", [
    ("characterise_comparator_garbled.dat", "not a number"),
    ("characterise_comparator_columns.dat", "not time v(inp) v(inn) v(out)"),
    ("characterise_no_such.dat", "no such file"),
])
def test_bad_comparator_tables_fail(case, words):
    with pytest.raises(CharacteriseError, match=words.replace("(", r"\(").replace(")", r"\)")):
        ch.comparator_figures(CASES / case, 3.0, (0.0, 1e-9), (1e-9, 2e-9))


# netlists

@pytest.mark.parametrize("text, value", [("0.42", 0.42), ("4", 4.0), ("420n", 420e-9), ("2.5u", 2.5e-6),
                                         ("1meg", 1e6), ("1e-3", 1e-3), ("wide", None)])
def test_spice_numbers(text, value):
    assert ch.spice_number(text) == (None if value is None else pytest.approx(value))


def device(nodes: str, parameters: str, cell: str = "sky130_fd_pr__nfet_g5v0d10v5") -> ch.Instance:
    return ch.Instance("x0", tuple(nodes.split()), cell, parameters)


@pytest.mark.parametrize("other, same", [
    (device("pg z s vss", "w=0.42 l=4"), True),
    (device("s z pg vss", "ad=0.1 w=0.42 l=4"), True),
    (device("pg z s vss", "w=0.4243 l=4"), False),
    (device("pg z s vss", "w=0.4238 l=4"), True),
    (device("pg z s vss", "w=0.42 l=4.05"), False),
    (device("pg z s vss", "w=0.42 l=4 m=2"), False),
    (device("pg s z vss", "w=0.42 l=4"), False),
    (device("pg z s vdd", "w=0.42 l=4"), False),
    (device("pg z s vss", "w=0.42 l=4", "sky130_fd_pr__pfet_g5v0d10v5"), False),
    (device("pg z s vss", "l=4"), False),
])
def test_devices_are_matched_by_model_nets_and_size(other, same):
    assert ch.same_device(device("pg z s vss", "W=0.42 L=4 nf=1"), other) is same


def test_subcircuits_are_taken_out():
    text = ".subckt a x\nr1 x 0 1\n.ends\n.SUBCKT jc_bias en\n+ vdd\nm1 en vdd 0 0 n\n.ends jc_bias\n.end\n"
    assert ch.without(text, {"jc_bias"}) == ".subckt a x\nr1 x 0 1\n.ends\n.end\n"
    with pytest.raises(CharacteriseError, match="no .ends"):
        ch.without(".subckt jc_bias en\nr1 en 0 1\n", {"jc_bias"})


def test_schematic_deck_is_left_alone():
    text, _ = ch.deck("bias_dc", TT, BLOCK, ch.schematic_source(BLOCK))
    assert ch.localise(text, ch.schematic_source(BLOCK)) == (text, {}, [])


def test_renamed_netlist_is_mapped(tmp_path):
    source = ch.netlist_source([RENAMED], BLOCK, tmp_path)
    text, lost, notes = ch.localise(ch.deck("bias_dc", TT, BLOCK, source)[0], source)
    assert "@m.xbias.x14.msky130_fd_pr__nfet_g5v0d10v5[id]" in text
    assert "v(xbias.z)=0" in text
    assert (lost, notes) == ({}, [])
    cells = (tmp_path / "cells.spice").read_text()
    assert ".subckt jc_bias" not in cells.lower() and f".include {RENAMED}" in cells
    assert ".subckt jc_comparator" in cells


def renamed_with(tmp_path: Path, old: str, new: str) -> Path:
    path = tmp_path / "edited.spice"
    path.write_text(RENAMED.read_text().replace(old, new))
    return path


def test_missing_nets_and_devices_are_left_out_with_a_note(tmp_path):
    # z renamed as an extraction names an unlabelled net: the injector cannot be found
    source = ch.netlist_source([renamed_with(tmp_path, " z ", " a_n32_118 ")], BLOCK, tmp_path)
    text, lost, notes = ch.localise(ch.deck("bias_dc", TT, BLOCK, source)[0], source)
    assert "xbias.z" not in text and "v(xbias.pg)" in text
    assert "istart" not in text and "iref_ua" in text
    assert list(lost) == ["istart_na"] and "0 devices like xns" in lost["istart_na"]
    assert notes == [f"nodeset v(xbias.z) left out: jc_bias of {tmp_path / 'edited.spice'} has no net z"]


def test_ambiguous_device_is_left_out(tmp_path):
    doubled = renamed_with(tmp_path, "X15 vss", "X37 s z pg vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4\nX15 vss")
    source = ch.netlist_source([doubled], BLOCK, tmp_path)
    _, lost, _ = ch.localise(ch.deck("bias_dc", TT, BLOCK, source)[0], source)
    assert "2 devices like xns" in lost["istart_na"]


@pytest.mark.parametrize("case, words", [
    ("characterise_no_such.spice", "no such file"),
    ("characterise_bias_ports.spice", "has ports en vss vdd nbias, not the schematic's en vdd vss nbias"),
    ("characterise_bias_empty.spice", "holds no device"),
    ("characterise_bias_garbled.spice", "uses en, pg, which neither"),
    ("characterise_bias_unended.spice", "holds no subcircuit of the schematic"),
    ("characterise_other.spice", "holds no subcircuit of the schematic (it defines jc_other)"),
])
def test_bad_netlists_fail(case, words, tmp_path, capsys):
    assert ch.main(["--netlist", str(CASES / case), "--build", str(tmp_path)]) == 2
    assert words in capsys.readouterr().err
    assert not (tmp_path / "netlist" / "bias_dc").exists()


def test_binary_netlist_fails(tmp_path, capsys):
    path = tmp_path / "binary.spice"
    path.write_bytes(b".subckt jc_bias en vdd vss nbias\n\xff\xfe\x00\n.ends\n")
    assert ch.main(["--netlist", str(path), "--build", str(tmp_path)]) == 2
    assert "binary.spice" in capsys.readouterr().err


def test_netlist_given_twice_fails(tmp_path, capsys):
    assert ch.main(["--netlist", str(RENAMED), "--netlist", str(RENAMED), "--build", str(tmp_path)]) == 2
    assert "given twice" in capsys.readouterr().err


# options

def test_compare_needs_a_netlist(capsys):
    assert ch.main(["--compare"]) == 2
    assert "--compare needs --netlist" in capsys.readouterr().err


def test_benches_follow_the_netlist(tmp_path):
    source = ch.netlist_source([RENAMED], BLOCK, tmp_path)
    assert ch.chosen([], source) == ["bias_dc", "bias_off", "bias_startup"]
    assert ch.chosen([], None) == list(ch.BENCHES)
    assert ch.chosen(["bias_off"], source) == ["bias_off"]
    with pytest.raises(CharacteriseError, match="holds no .subckt jc_comparator, which bench comparator_delay tests"):
        ch.chosen(["comparator_delay"], source)


def test_comparator_corners_must_be_locked(tmp_path):
    with pytest.raises(CharacteriseError, match="ss_hot_3v0_low, fs_hot_3v0_low, which the limits do not lock"):
        ch.corners_of("comparator_delay", [TT])
    assert ch.corners_of("bias_dc", [TT]) == [TT]


def test_comparison_table():
    source = ch.Source("x.spice", Path("x"), {}, {"jc_bias": None})
    schematic = [ch.Result({"iref_ua": 10.0, "isupply_ua": 11.0, "istart_na": 0.0}, [])]
    netlist = [ch.Result({"iref_ua": 11.0, "isupply_ua": 10.0, "istart_na": None}, ["istart_na not read: why"])]
    lines = ch.comparison("bias_dc", [TT], schematic, netlist, source)
    assert lines[0] == "bias_dc, schematic against jc_bias of x.spice"
    assert lines[2].split() == ["tt", "iref_ua", "10", "11", "+1", "+10.00", "%"]
    assert lines[3].split() == ["tt", "isupply_ua", "11", "10", "-1", "-9.09", "%"]
    assert lines[4].split() == ["tt", "istart_na", "0", "not", "read"]
    assert lines[5] == "note: istart_na not read: why"


def test_table_marks_what_was_not_read():
    source = ch.Source("x.spice", Path("x"), {}, {"jc_bias": None})
    lines = ch.table("bias_dc", [TT], [ch.Result({"iref_ua": 10.0, "isupply_ua": 14.0, "istart_na": None},
                                                 ["istart_na not read: why"])], source)
    assert lines[0] == "bias_dc, jc_bias of x.spice"
    assert lines[2].split() == ["tt", "10", "14", "not", "read"]
    assert lines[3] == "note: istart_na not read: why"


# runs on a netlist

@pytest.fixture(scope="module")
def schematic_dc(tmp_path_factory):
    return ch.run("bias_dc", TT, BLOCK, ch.schematic_source(BLOCK), tmp_path_factory.mktemp("schematic")).figures


def test_renamed_netlist_gives_the_schematic_figures(schematic_dc, tmp_path):
    source = ch.netlist_source([RENAMED], BLOCK, tmp_path)
    figures = ch.run("bias_dc", TT, BLOCK, source, tmp_path).figures
    for name, value in schematic_dc.items():
        assert figures[name] == pytest.approx(value, rel=1e-4)


def test_figure_that_cannot_be_found_is_not_read(schematic_dc, tmp_path):
    source = ch.netlist_source([renamed_with(tmp_path, " z ", " a_n32_118 ")], BLOCK, tmp_path)
    result = ch.run("bias_dc", TT, BLOCK, source, tmp_path)
    assert result.figures["istart_na"] is None
    assert result.figures["iref_ua"] == pytest.approx(schematic_dc["iref_ua"], rel=1e-4)
    assert any(note.startswith("istart_na not read") for note in result.notes)


def test_second_run_on_one_build_fails(tmp_path, capsys):
    held = ch.hold_build(tmp_path)
    with pytest.raises(CharacteriseError, match="another run is using"):
        ch.hold_build(tmp_path)
    assert ch.main(["bias_dc", "--build", str(tmp_path)]) == 2
    assert "another run is using" in capsys.readouterr().err
    held.close()
    ch.hold_build(tmp_path).close()
