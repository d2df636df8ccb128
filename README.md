# Jelcal

Jelcal is a Python library of SKY130 thick-oxide layout primitives (5 V devices, sky130A). A primitive is named in `cells.toml` with its parameters, and make turns it into a layout, a SPICE subcircuit, an xschem symbol and an extracted netlist. Two blocks are built from the library: a MIM calibration oscillator, which measures the MIM capacitance against a MOS reference capacitor, and the capacitor DAC of a 6-bit SAR converter.

Every layout is judged by `signoff` against the specification tables in `signoff/*.limits.toml`.

## Primitives

Every primitive exists. Both blocks are planned.

| Primitive | Parameters | Ports | State |
|---|---|---|---|
| mirror | device (nfet or pfet), w (a finger), l, fingers, units (reference, output), pattern (interdigitated or common-centroid), rows | in, out, s, b | in cells.toml |
| pair | device, w (a finger), l, fingers, pattern (abba or cross-quad) | da, db, ga, gb, s, b | in cells.toml |
| mimarray | unit (w, l), rows, columns, groups (name, units), top_coverage | top, one port for each group, vss | in cells.toml |
| mosarray | device (nfet), w, l, rows, columns | gate, bot | in cells.toml |
| capswitch | w (a finger), l, fingers, pull_up (w, l) | d, s, ctl, vdd, vss | in cells.toml |
| guardring | type (ptap or ntap), inner (width, height), ring_width | vss (ptap) or vdd (ntap) | in cells.toml |
| leaf | schematic (a SPICE file), subcircuit; columns (optional) | the subcircuit's ports | the oscillator's seven leaf cells in cells.toml |

| Block | Content | State |
|---|---|---|
| calosc | MIM calibration oscillator | schematic held to every row; leaf cells drawn, the block's layout planned |
| sardac | 6-bit SAR capacitor DAC | planned |

The devices are sky130_fd_pr__nfet_g5v0d10v5, sky130_fd_pr__pfet_g5v0d10v5 and sky130_fd_pr__cap_mim_m3_1. Each array is surrounded by a ring of dummy units one unit wide, so an array of R rows and C columns has 2 (R + C) + 4 dummies. MIM dummies have both plates on `vss`, MOS capacitor dummies have every terminal on `bot`, and mirror and pair dummies every terminal on `s`. A pfet mirror sits in an ntap ring over one nwell, and every other array in a ptap ring.

### Parameter limits

A cell outside these limits is refused.

| Parameter | Minimum | Maximum |
|---|---|---|
| mosarray w | 0.42 µm | 100 µm |
| mosarray l | 0.5 µm | 20 µm |
| mimarray unit side | 2 µm | 30 µm |
| guardring ring_width | 0.41 µm | |
| mimarray top_coverage | 10 % | 100 % |
| finger w with more than one finger at l under 1 µm | over 5 µm | |

The finger limit is no drawing rule: the kit's model of nfet_g5v0d10v5 stops ngspice with a negative Pclm for more than one finger at l = 0.5 µm with fingers of 5 µm or less.

A leaf cell is drawn by the row builder from the devices that its subcircuit lists, and its SPICE view is that subcircuit as the builder read it. The subcircuit may hold only nfet_g5v0d10v5 and pfet_g5v0d10v5 instances with W, L and nf, every nfet's bulk on `vss` (the cell's ring), and the finger limit above. With `columns`, a list of `[pfet, nfet]` instance names (`""` for none) that places every device once, the column builder draws the cell instead: each column a pfet above an nfet, the nfets hanging from one line with their `vss` rails down to the tap strip, each pfet just above the highest met3 track that runs under it, one channel of tracks between the rows, and each port led out at the edge nearer its terminals. A plan that names a device twice, leaves one out, names one the subcircuit lacks or puts a device in the other kind's row is refused. The builders, their layouts and the leaf cells' figures are described in the oscillator's design document (Leaf cell layout).

The units of every group of a mimarray fill the grid exactly and are placed common-centroid. A group with an odd unit count needs the centre position, so at most one group may be odd, and only on a grid whose rows and columns are both odd.

### Cell names

A cell name encodes the primitive and its parameters. A decimal point is written as `p`, so 0.5 µm becomes `0p5`.

| Primitive | Pattern | Example |
|---|---|---|
| mimarray | jc_mimarray_uWxL_rRcC_cc[_GROUPUNITS...][_cvN] | jc_mimarray_u5x5_r4c4_cc_a4b12 |
| mosarray | jc_mosarray_n_wWlL_rRcC | jc_mosarray_n_w10l10_r5c7 |
| guardring | jc_guardring_TYPE_wWhH_rWIDTH | jc_guardring_ptap_w20h10_r0p5 |
| mirror | jc_mirror_D_wWlL_fF_REFtoOUT_id, or _cc[_rROWS] | jc_mirror_n_w4l4_f4_1to4_id |
| pair | jc_pair_D_wWlL_fF_abba or _xq | jc_pair_n_w4l5_f4_abba |
| capswitch | jc_capswitch_wWlL_fF_pWlL | jc_capswitch_w6l0p5_f8_p0p42l4 |
| leaf | the subcircuit's name | jc_comparator |

The group suffix appears only for more than one group, and `_cvN` only when top_coverage is not 30.

## Requirements

| Requirement | Use | Package |
|---|---|---|
| Python 3.11 or newer with its venv module | the library | python3, python3-venv (Debian) |
| sky130A under `$PDK_ROOT` | device models, Magic and xschem set-up | open_pdks, installed under `$PDK_ROOT`; not served by PyPI or Debian |
| Magic 8.3 | device generation, extraction | not packaged in Debian 13 or PyPI |
| KLayout Python module `klayout` | placement and layout checks | klayout (PyPI), installed with Jelcal unless the machine's Python has it |
| NumPy | calibration arithmetic | numpy (PyPI), installed with Jelcal unless the machine's Python has it |
| Matplotlib | the calibration document's figure only | matplotlib (PyPI), the `doc` extra |
| ngspice | simulation | ngspice (Debian) |
| xschem | symbols and schematics | xschem (Debian) |
| netgen | LVS | netgen-lvs (Debian); Debian's netgen is a mesh generator |
| signoff | sign-off against signoff/*.limits.toml | the project's sign-off tool, on PATH |
| GNU make | builds | make (Debian) |
| pytest | tests | pytest (PyPI), the `test` extra |

`PDK_ROOT` must be set. The kit is taken from `--kit`, else from `kit` in cells.toml, else from `$PDK`.

## Set-up

Two commands build and test everything:

    make
    make test

When no virtual environment is active, `make` first creates one in `.venv/` with `python3 -m venv --system-site-packages` and installs Jelcal into it with its test extra (`pip install -e '.[test]'`). The system site packages stay visible, so a KLayout module that the machine already has is used. The environment is made again from scratch when pyproject.toml changes. Every recipe, and every bench that `signoff` starts, runs with `.venv/bin` first on PATH, so nothing is installed or activated by hand. `signoff` and the commands of this manual, run outside make, need the same PATH (after `. .venv/bin/activate`, for example). `.venv/` is not committed, and `make clean` removes `build/` only.

`make` builds every view of every cell in cells.toml (`make -j2` runs two jobs). `make test` runs the layout checks on every built cell (`make check`), the calibration arithmetic at every oscillator corner (`make calibration`), then `python3 -m pytest -q`, then `signoff run signoff/primitives.toml` and `signoff run signoff/calosc.toml`.

The last line that `signoff` prints is its verdict. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` also exits 0, and means that everything that failed is listed in `signoff/pending`, a row for each open item with its reason.

A virtual environment that is already active is used instead. make then runs the `python3` of `$VIRTUAL_ENV` and creates nothing, so Jelcal must be installed there first:

    pip install -e '.[test]'
    make
    make test

`pip install -e .` alone installs the library without pytest, which is enough for `make` but not for `make test`.

## Views

| View | File | Written by |
|---|---|---|
| layout | build/gds/CELL.gds | Magic device generators, placed with klayout.db |
| schematic | build/spice/CELL.spice | jelcal.spice, from the cell parameters alone |
| symbol | build/sym/CELL.sym | jelcal |
| extracted netlist | build/ext/CELL.spice | Magic extraction of build/gds/CELL.gds |
| committed copies | views/CELL.spice, views/CELL.sym | `make views` |

Files under `build/` are never committed. The copies under `views/` are held equal to the built ones by signoff's rebuilt check, so `make views` must be run and its result committed after a change to a cell.

## Command line

    python3 -m jelcal [--cells FILE] [--kit NAME] [--build DIR] COMMAND [CELL ...]

| Command | Result |
|---|---|
| list | prints the name of every cell |
| gds, spice, sym, ext | builds that view of the named cells, or of every cell, and prints each file written |
| check | runs the layout checks on the built layouts of the named cells, or of every cell |

| check option | Default |
|---|---|
| --rules | centroid,dummy_ring,guard_ring |
| --gds | build/gds/CELL.gds (one cell only) |

| Option | Default |
|---|---|
| --cells | cells.toml |
| --kit | `kit` in cells.toml |
| --build | build |

A missing or unreadable cells.toml, an unknown primitive, device or cell, a parameter outside its limits, a group count that cannot be placed common-centroid and a kit that is not installed all stop the command with exit status 2 and a one-line message on stderr. Every cell and the kit are checked before any file is written.

## Calibration arithmetic

`jelcal.calibration` holds the oscillator's period with its loop delay, the count ratio and its quantization, the ACM fit of the MOS reference's C-V curve, the window error of the reference paper's equations (24) to (26), the compensation bank with its seven thresholds, and the switch sizing. `jelcal.calibration_report` runs the ngspice sweeps behind them.

    python3 -m jelcal.calibration_report run [-j JOBS] [--out FILE] [--plot PNG]
    python3 -m jelcal.calibration_report header rtl/cal_thresholds.vh

`run` simulates the MOS reference and a switch device at every corner of `signoff/calosc.limits.toml`, one ngspice thread for each run and one folder for each run under `build/calibration/`, prints every table of the calibration document, and exits 2 if a run fails, an output is missing or garbled, or the window it chooses differs from `jelcal.calibration.WINDOW`. The MOS reference is the cell of instance XCMOS in `blocks/calosc/calosc.spice`, swept on its view under `views/` (`--view` names another). `header` writes the thresholds and the window length as Verilog localparams; the committed header is held equal to a fresh one by the tests. `--plot` needs the `doc` extra.

## Calibration oscillator

The oscillator's schematic is `blocks/calosc/calosc.spice` (subcircuit `calosc vdd vss en sel_mim osc` and the cells it uses). Every instance in `calosc` but the two capacitor arrays is a leaf cell of that file. The charging mirror, pump sources and steering switches are `jc_pump` (instance XPUMP), so their nets are `xpump.pd`, `xpump.nd`, `xpump.pu` and `xpump.pl` from the top cell. Its leaf cells and both arrays are built by make and judged alone by drc, lvs and pex in `signoff run signoff/calosc.toml`. Until the block's layout is drawn, the same run holds the schematic to every row of the oscillator's specification at the eleven locked corners and the three MIM points, runs 40 mismatch samples at tt and 40 at each fast corner, ss_hot_3v0_low and fs_hot_3v0_low, and plants both oscillator faults. Its two benches are commands:

    python3 -m jelcal.oscbench osc [--cache DIR]
    python3 -m jelcal.oscbench startup

Each reads the variables that signoff sets for a run (`SIGNOFF_HEADER`, `SIGNOFF_NETLIST`, `SIGNOFF_DIR`, `SIGNOFF_VDD`, `SIGNOFF_MIM`), writes its decks into the run folder, prints its figures as `name = number`, and exits 2 with a one-line reason when a variable, file, probed net or figure is missing or a simulation fails. The `osc` bench keeps the nominal MIM capacitance of each netlist under `--cache` (default `build/oscbench`), so its reference deck runs once for each netlist; a cached result that cannot be read fails the run.

    python3 -m jelcal.characterise [BENCH ...] [--netlist FILE ...] [--compare] [-j JOBS]

runs the bias source's benches (`bias_dc`, `bias_off`, `bias_startup`) under `blocks/calosc/benches` at every corner of `signoff/calosc.limits.toml` and the comparator's `comparator_delay` at ss_hot_3v0_low and fs_hot_3v0_low. `--netlist` takes every subcircuit of FILE that the schematic also defines (an extracted `jc_bias` or `jc_comparator`, for example) in place of the schematic's, runs the benches whose cell it holds unless benches are named, and prints `not read` with a note for a figure whose inner device or net it cannot find. `--compare` runs the schematic as well and prints both figures with their difference. A netlist that is missing, unreadable or lacks the cell, a failed run, a missing or garbled figure and a second run on the same `--build` (default `build/characterise`) at once exit 2. The benches on extracted netlists are described in the design document (Leaf cells on extracted netlists), and

    python3 blocks/calosc/study/loop.py [--run DIR] [--corner CORNER] [-j JOBS] [operating delay period supply nodes spread settle offset]

reads the waveforms of a finished `signoff run` or `signoff sim` of the `osc` bench (default `build/signoff/calosc`) and prints the operating point, the loop delay (at `--corner`, by default the corner of the run's highest freq_max_mhz), the period equation against the transient, the supply by branch, the capacitance of the pump and sense nodes with both arrays removed, on the run's own netlist, and the spread of the periods over the run's mismatch samples (at `--corner`, by default ss_hot_3v0_low) of the design document. `settle`, `drift`, `skips` and `offset` simulate for a minute or more and are left out unless named. `settle` runs the `osc` deck with 40 periods skipped in each mode and prints how many periods each mode needs to settle. `drift` runs it with 20 skipped at tt and ss_hot_3v0_low and prints each bias, pump and threshold net's mean over each period against its settled level, and how fast `vhold` returns after the mode change. `skips` runs the `osc` bench at tt, ss_hot_3v0_low (mim 0.85) and sf_cold_3v0_high (mim 1.15) with 1, 2, 3, 5 and 10 periods skipped and prints each run's ratio error and frequency against a run that skips 30, with its time. `offset` runs both benches on copies of the netlist with a ±45 mV source in series with the comparator's reference input.

    python3 blocks/calosc/study/grid.py [run | report] [--build DIR] [--config FILE] [--mim 0.85 | 1.0 | 1.15] [--corner CORNERS] [-j JOBS]

runs the `osc` bench at one MIM point (`--mim`, default 0.85) on a grid of 135 corners (five processes, three passive corners, three supplies and three temperatures) through `signoff sim`, from a configuration that it writes into `--build` (default `build/grid`) with the `osc` bench and `calosc` cell of `--config` (default `signoff/calosc.toml`; the leaf-extracted one that `extracted.py` writes runs the grid after extraction), and prints every point sorted by ratio error with the worst, fastest and slowest points; `report` reads a finished run again. It runs outside CI and takes about 6 minutes on seven cores.

    python3 blocks/calosc/study/points.py points | fault [--run DIR]

prints, as reStructuredText tables for the design document, each locked point's frequencies, ratio estimate, ratio error, swept window, supply and start-up, or the highest frequency of the doubled-mirror fault at each locked point, read from the command logs of a finished `signoff run` (default `build/signoff/calosc`). A missing log or a missing, garbled or non-finite figure exits 2.

    python3 blocks/calosc/study/extracted.py netlist [--build DIR] [--patch FILE] [--schematic-cells CELLS] [-j JOBS]
    python3 blocks/calosc/study/extracted.py run [--build DIR] [--out DIR] [--patch FILE] [--schematic-cells CELLS] [--corner CORNERS] [--samples N] [--seed S] [--at NAME=VALUES] [-j JOBS] [BENCH ...]

`netlist` writes the oscillator's leaf-extracted netlist, `calosc.spice` in `--build` (default `build/leafext`). It is the top level of `blocks/calosc/calosc.spice`, with every other subcircuit of that file and both capacitor arrays taken from the netlists that `signoff extract signoff/calosc.toml` writes into `extracted` under `--build`. The file defines every cell itself, because `signoff sim --schematic` takes a subcircuit from the block's own schematic before the library's views. Beside it the command writes `calosc.toml`, a copy of `signoff/calosc.toml` whose `calosc` cell takes that netlist as its schematic, with the locked limits included and the `[[fault]]` entries left out. `run` writes both and runs the benches (default `osc`) with `signoff sim --schematic` into `--out` (default `run` under `--build`), passes `--corner`, `--samples`, `--seed`, `--at` and `-j` (default 2) on, prints signoff's output and exits with its status. `loop.py --run` reads that folder. `--patch` plants a fault. `--schematic-cells` keeps the named cells, with commas between them, in their schematic form (a leaf cell from the block's schematic, an array from its view), to see what each extracted cell adds; the wiring check then leaves them out, and a name that is no cell of the configuration exits 2. The tracked files and `build/gds`, `build/spice`, `build/ext` and `build/sym` are copied with their times into `tree` under `--build`, the patch is applied there with `patch -p1`, make rebuilds the layouts and SPICE views that it touched, and the cells are extracted from that copy. A layout that make would rebuild, a failed extraction, an extracted netlist that is missing, older than its layout, without its subcircuit, with other ports or another port order than the schematic's or without a device, and a run whose netlists lack the `Cw` wiring lines in an extracted cell exit 2. A run of the `osc` bench at one corner and one MIM point takes about 15 seconds on two cores, and about 35 seconds with `--patch`.

## Layout checks

Three invariants of the library are outside what `signoff` judges, so `python3 -m jelcal check` reads each built GDS with klayout.db, flattened through the whole hierarchy, and holds it to them. Array cells take all three rules and a guardring cell takes the guard-ring rule.

| Rule | A cell passes when |
|---|---|
| centroid | every group's mean unit centre equals the centre of the whole unit grid, dummies included, exactly in 1 nm database units, and every group holds the unit count of cells.toml |
| dummy_ring | every grid place beside an active unit, diagonals included, that is not itself active holds a dummy, no dummy stands elsewhere, and the dummy count is 2 (R + C) + 4 |
| guard_ring | the tap shapes hold exactly one closed loop with one hole, every diffusion, gate and capm shape lies in the hole, licon and mcon cuts run along each side of the ring with no gap over 2 µm, and li1 and met1 also close a loop over it |

A unit is a merged capm shape (MIM) or a merged poly-over-diffusion shape (MOS). Its group is the port that its terminals reach through the extracted connectivity: the bottom plate for MIM units, the gate for MOS units. A dummy has every terminal on `vss` (MIM) or `bot` (MOS). A unit terminal that reaches no labelled port, or reaches two, and a group whose unit count differs from cells.toml are misses of both array rules.

Each miss is printed as `CELL RULE: miss at (X, Y) um: WHAT`, after one summary line for each cell and rule, and the command exits 1. A layout that is missing or cannot be read, that holds no units or no tap shapes, or whose top cell has another name stops the command with exit status 2, so a wrong input is never a pass.

## CI

`.ci/run` installs the Debian packages that it uses (make, python3-venv), checks that every tool is on PATH, and runs `make -j2` and `make test` with no virtual environment active, so CI uses the `.venv/` that make creates. It prints the time of each stage and, at the end, `signoff/pending`, and it fails when any stage fails or when the whole run passes 60 minutes.
