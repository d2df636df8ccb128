import os
import re
import subprocess
from pathlib import Path

# lines of an ngspice log that void a run
ERROR = re.compile(
    r"^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|interrupted due to error|timestep too small|"
    r"no such (vector|command)|cannot open|unable to open|is not a valid .* line|^undefined parameter|"
    r"^too (few|many) parameters", re.I | re.M)

# first control lines of every deck: one thread, wrdata tables that read_table takes
CONTROL = """set num_threads=1
set wr_vecnames
set wr_singlescale"""


class NgspiceError(Exception):
    pass


def kit_library() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NgspiceError("PDK_ROOT is not set")
    library = Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not library.is_file():
        raise NgspiceError(f"{library} is missing")
    return library


def kit_section(process: str) -> list[str]:
    """The cards of a section of the kit's library, with nested sections written out and whole paths.
    ngspice reads the whole library for a .lib card, which costs several seconds, and these cards do not."""
    library = kit_library()

    def section(path: Path, name: str, depth: int) -> list[str]:
        if depth > 10:
            raise NgspiceError(f"{library}: sections nest too deep")
        text = path.read_text()
        match = re.search(rf"^\.lib\s+{re.escape(name)}\s*$(.*?)^\.endl", text, re.S | re.M | re.I)
        if not match:
            raise NgspiceError(f"{path} has no section {name}")
        lines = []
        for line in match.group(1).splitlines():
            words = [word.strip("\"'") for word in line.split()]
            if not words or line.startswith("*"):
                continue
            if words[0].lower() == ".lib":
                lines += section(path.parent / words[1], words[2], depth + 1)
            elif words[0].lower() == ".include":
                lines.append(f".include {path.parent / words[1]}")
            else:
                lines.append(line.strip())
        return lines

    return section(library, process, 0)


def run_deck(deck: str, folder: Path, stale: str = "") -> str:
    """Run deck in folder after removing the files that match stale, and return the log. A non-zero exit
    or an error line in the log fails the run."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck)
    for old in folder.glob(stale) if stale else ():
        old.unlink()
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0:
        raise NgspiceError(f"ngspice failed in {folder} (exit {result.returncode}); see run.log")
    match = ERROR.search(log)
    if match:
        line = log[log.rfind("\n", 0, match.start()) + 1:].split("\n", 1)[0].strip()
        raise NgspiceError(f"ngspice reported '{line[:160]}' in {folder}; see run.log")
    return log


def sweep_control(points: int, volts: str) -> str:
    """Control lines that step vgate over points biases (volts is an ngspice expression in k) and write
    the small-signal gate capacitance at each into cv.dat."""
    return f"""{CONTROL}
setplot new
set table = $curplot
let bias = vector({points})
let cap = vector({points})
let k = 0
while k < {points}
  let volts = {volts}
  alter vgate dc = $&volts
  ac lin 1 1meg 1meg
  let farads = -imag(i(vgate))/(2*pi*real(frequency))
  set sweep = $curplot
  setplot $table
  let bias[k] = volts
  let cap[k] = {{$sweep}}.farads
  destroy $sweep
  let k = k + 1
end
wrdata cv.dat cap"""
