import math
import os
import re
import statistics
import subprocess
from pathlib import Path

import pytest

from jelcal.cells import load_cells

ROOT = Path(__file__).resolve().parents[1]
CELLS = load_cells(ROOT / "cells.toml")
SAMPLES = 30
SEED = 12


def kit_file(*parts: str) -> Path:
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    path = Path(root, "sky130A", "libs.tech", "combined", *parts)
    assert path.is_file(), f"{path} is missing"
    return path


def ngspice(deck: str, folder: Path) -> str:
    (folder / "run.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return result.stdout


def values(text: str, name: str) -> list[float]:
    found = [float(value) for value in re.findall(rf"^{name} = (\S+)$", text, re.M)]
    assert found, f"ngspice printed no {name}"
    return found


def kit_parameter(name: str) -> float:
    text = kit_file("continuous", "models_global.spice").read_text()
    match = re.search(rf"\b{re.escape(name)}\s*=\s*(\S+)", text)
    assert match, f"the kit holds no {name}"
    return float(match.group(1))


@pytest.mark.parametrize("name, current, supply", [
    ("jc_mirror_n_w4l4_f4_1to4_id", 20e-6, "0"),
    ("jc_mirror_p_w6l4_f4_1to2_id", 10e-6, "vdd"),
])
def test_mirror_ratio_is_the_unit_count_ratio(tmp_path, name, current, supply):
    cell = CELLS[name]
    nfet = cell.device == "nfet"
    source = f"iref vdd in dc {current}" if nfet else f"iref in 0 dc {current}"
    deck = f"""mirror ratio at tt on the schematic
.lib {kit_file('sky130.lib.spice')} tt
.include {ROOT / 'views' / f'{name}.spice'}
vsupply vdd 0 dc 3.3
{source}
xmirror in out {supply} {supply} {name}
ecopy out 0 in 0 1
.control
op
let ratio = abs(i(ecopy))/{current}
echo "ratio = $&ratio"
.endc
.end
"""
    (ratio,) = values(ngspice(deck, tmp_path), "ratio")
    assert ratio == pytest.approx(cell.out / cell.ref, rel=0.01)


def test_pair_offset_sigma_against_pelgrom(tmp_path):
    # thirty copies of the pair in one netlist draw thirty mismatch samples, each with its own balancing loop
    name = "jc_pair_n_w4l5_f4_abba"
    cell = CELLS[name]
    lines = [f"pair offset over {SAMPLES} copies", f".lib {kit_file('sky130.lib.spice')} tt_mm",
             f".include {ROOT / 'views' / f'{name}.spice'}", f".option seed={SEED}"]
    for index in range(SAMPLES):
        lines += [f"itail{index} s{index} 0 dc 20u",
                  f"xpair{index} da{index} db{index} ga gb{index} s{index} 0 {name}",
                  f"vda{index} da{index} 0 dc 2.5", f"vdb{index} db{index} 0 dc 2.5",
                  f"bgb{index} gb{index} 0 v = 1.65 + 1e7*(i(vdb{index}) - i(vda{index}))"]
    lines += ["vga ga 0 dc 1.65", ".control", "op"]
    for index in range(SAMPLES):
        lines += [f"let offset = 1000*(v(gb{index}) - v(ga))", 'echo "offset_mv = $&offset"']
    lines += [".endc", ".end", ""]
    offsets = values(ngspice("\n".join(lines), tmp_path), "offset_mv")
    assert len(offsets) == SAMPLES
    assert len(set(offsets)) == SAMPLES

    # the kit's threshold mismatch is A / sqrt(W L) a device; each side is two units in parallel
    area = cell.w * cell.fingers * cell.l
    device = 1000 * kit_parameter("sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5") / math.sqrt(area)
    estimate = math.sqrt(2) * device / math.sqrt(2)
    sigma = statistics.stdev(offsets)
    assert 0.5 < sigma / estimate < 2, f"sigma {sigma:.3f} mV against the estimate {estimate:.3f} mV"


def test_kit_parameter_must_exist():
    with pytest.raises(AssertionError, match="holds no"):
        kit_parameter("sw_mm_vth0_sky130_fd_pr__missing_device")
