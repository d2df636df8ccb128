Primitive library
=================

Every primitive is built in three steps. Python writes a Tcl script that calls
Magic's sky130 device generators, and Magic writes one GDS for each distinct
device, tap ring and tap strip into the cell's own run folder under
``build/run/``. Python then reads those cells with ``klayout.db``, places them on
the primitive's grid, draws the wiring and pin labels and writes
``build/gds/CELL.gds``. The SPICE subcircuit (``jelcal.spice``) and the xschem
symbol (``jelcal.symbol``) are written from the cell parameters alone, apart
from the layout code, so that LVS compares two independent descriptions.
Magic's extraction of the GDS gives ``build/ext/CELL.spice``.

Only sky130A under ``$PDK_ROOT`` is used. The devices are
sky130_fd_pr__nfet_g5v0d10v5, sky130_fd_pr__pfet_g5v0d10v5 and
sky130_fd_pr__cap_mim_m3_1.

MIM array
---------

A ``mimarray`` is a grid of equal MIM units, each drawn by Magic's
sky130_fd_pr__cap_mim_m3_1 generator with its top-contact coverage reduced to
30 %, surrounded by a ring of dummy units one unit pitch wide and by a ptap
guard ring. The units of every group are placed in point-symmetric pairs about
the grid centre (``jelcal.pattern``), so every group's centroid is the grid
centre. Dummies have their top plate tied to their bottom plate in met4 and
both on ``vss``.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Layer
     - Description
   * - top
     - met4
     - common top plate of the active units
   * - one for each group
     - met3
     - bottom plate of that group's units
   * - vss
     - met1
     - guard ring, dummy plates

Design decisions:

* Bottom plates are routed in met2 under the plates. Each plate is widened in
  met3 on its right side over one met2 line for each group and one for ``vss``,
  and drops a via2 onto its own line. A met3 tab or bridge in the gap between
  plates was tried first and failed the kit's rules capm.2b_a (bottom plate to
  met3, 1.2 µm) and capm.11 (capm to unrelated met3, 1.34 µm), so no met3 lies
  between plates.
* The top plates are joined by a 1 µm met4 strap down the contact column of
  each active column and a met4 bus in the gap row above the last active row.
  With the bus in the first gap row instead, it crossed every group line and
  the extracted ratio error of jc_mimarray_u5x5_r4c4_cc_a4b12 was 0.20 % at tt;
  above the array, where only the ``vss`` lines reach, it is 0.11 %.
* Group lines stop at the highest unit of their group in each column, so no
  group line runs under the top bus.
* Plates are 1.4 µm apart in x and 2.0 µm in y, and every pitch is a multiple
  of 10 nm, which keeps every shape on the 5 nm grid and every group centroid
  on a whole nanometre.

MOS capacitor array
-------------------

A ``mosarray`` is a grid of single-finger nfet_g5v0d10v5 units with source,
drain and bulk on ``bot`` and the gate on ``gate``, drawn by Magic's generator
with a poly contact at the top only and no device ring. A ring of dummy units
one pitch wide has gate, source and drain on ``bot``. Source and drain straps
run down in met1 onto a contacted ptap strip under every row. The strips keep
every diffusion within the 15 µm of a tap that rule LU.2 asks for; without them
Magic's DRC flagged 72 places in jc_mosarray_n_w10l10_r5c7. A strip's li1 and
met1 run on into the guard ring, but its tap diffusion stops 0.7 µm short of
the ring, so that the ring stays one tap loop with one hole for the guard-ring
check. With the strips' diffusion merged into the ring, the check found 8 holes
in jc_mosarray_n_w10l10_r5c7, and with a 0.4 µm gap the implants of strip and
ring came 0.15 µm apart and KLayout's deck flagged psdm.1 (0.38 µm) 14 times. Gates are joined by met2 buses over the active rows
and a met2 spine outside the ring. The nsdm and hvntm layers are drawn as one
piece for each row and the thick-oxide marker as one piece over the whole cell.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Layer
     - Description
   * - gate
     - met2
     - top plate (gates of the active units)
   * - bot
     - met1
     - source, drain and bulk, guard ring and dummies

Guard ring
----------

A ``guardring`` is a closed loop of mvpsubdiff (ptap) or mvnsubdiff in an nwell
ring (ntap), drawn by Magic so that the medium-voltage tap layers and the
thick-oxide marker come from its own rules. li1 and met1 run the whole loop,
and licon and mcon arrays run along each side, stopping 0.3 µm short of the
corner squares so that the arrays of two sides never meet. The port is ``vss``
for a ptap ring and ``vdd`` for an ntap ring, on met1. Array primitives place
the same ring around their units.

Mirror and pair
---------------

A ``mirror`` and a ``pair`` are grids of equal units, each one multi-finger
device drawn by Magic's generator with the given finger width, length and
finger count, with its gate contacts on top and no device ring. A ring of
dummy units one pitch wide surrounds the active units, and every dummy has its
gate, source and drain on ``s``. Every row has, from the bottom, a contacted
tap strip, its source and drain buses in met2 and, above the units, its gate
buses in met2. Source and drain straps run down in met1 to a via1 on their own
bus, and a met1 bar joins the gate contacts of a unit's fingers and rises to
its gate bus. The buses of each net end on a met3 spine left of the array,
where the port is. A pfet array has one nwell under its ntap ring and all its
units.

In a mirror the even straps of a unit are its source and the odd straps its
drain, and every gate is on ``in``. A reference unit has its drain on ``in``
and an output unit on ``out``. An interdigitated mirror is one row in which
error diffusion spreads each group along the row. A common-centroid mirror
places its groups in point-symmetric pairs on the given rows, as the MIM
array does. A pair has two units on each side, ``da`` with gate ``ga`` and
``db`` with gate ``gb``, in the order A B B A on one row (ABBA) or A B over
B A (cross-quad).

.. list-table:: Ports
   :header-rows: 1

   * - Primitive
     - Port
     - Layer
     - Description
   * - mirror
     - in, out
     - met3
     - reference drain with every gate, output drain
   * - mirror
     - s
     - met3
     - sources and dummies
   * - pair
     - da, db, ga, gb
     - met3
     - drains and gates of the two sides
   * - pair
     - s
     - met3
     - sources and dummies
   * - both
     - b
     - met1
     - guard ring and tap strips (bulk)

Design decisions:

* All rows get the bus bands of the fullest row, so the rows lie on one
  pitch. With bands sized row by row, the layout checks found every unit of
  the first mirrors off the array grid and the common-centroid mirrors 450 nm
  off centre in y.
* The tap strips keep every diffusion within the 15 µm of a tap that rule LU.3
  asks for in a pfet array. Without them Magic's DRC flagged 3 places in the
  first common-centroid pfet mirror. A strip lies below its row's lowest bus,
  where no strap crosses it, and its diffusion stops 0.7 µm short of the ring.
* The kit's nfet_g5v0d10v5 model stops ngspice with a negative Pclm for
  nf > 1 at L = 0.5 µm with fingers of 5 µm or less (found in a sweep of finger
  width and count while sizing the switches, calibration arithmetic, Switch
  sizing). Magic extracts each finger as its own device, so only the schematic
  meets it. cells.toml refuses more than one finger at L under 1 µm unless the
  fingers are wider than 5 µm.
* The mirrors and pairs are sized for the mismatch rows with the kit's
  threshold mismatch of 8.2 mV·µm (nfet) and 12 mV·µm (pfet) for each device.
  A 64 µm² nfet unit at 20 µA gives about 0.6 % of ratio sigma for 1:4, and
  an 80 µm² pair unit about 0.9 mV of offset sigma.

Capacitor switch
----------------

A ``capswitch`` is the switch of the compensation bank: a multi-finger
nfet_g5v0d10v5 between ``d`` (the bank capacitor's bottom plate) and ``s``, and
a pfet_g5v0d10v5 that pulls ``d`` to ``vdd`` while ``ctl`` is low, so that the
drain junction is reverse biased and its capacitance is lowest. Both gates are
on ``ctl``. The pfet sits right of the nfet in its own nwell with an ntap
strip, and one ptap guard ring surrounds both. Buses for ``s``, ``d`` and
``vdd`` run in met2 below the devices and ``ctl`` above, each to a met3 spine
on the left.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Layer
     - Description
   * - d
     - met3
     - switched node, the capacitor's bottom plate
   * - s
     - met3
     - nfet source
   * - ctl
     - met3
     - 1 closes the switch; 0 opens it and pulls ``d`` to ``vdd``
   * - vdd
     - met3
     - pull-up source and its well
   * - vss
     - met1
     - guard ring, nfet bulk

The three cells carry the widths that the calibration arithmetic gives for a
Q of 40 (44.7 µm, 91.3 µm and 186.2 µm), rounded up to 8, 16 and 32 fingers
of 6 µm at L = 0.5 µm. The pull-up is a 0.42 µm × 4 µm pfet, which keeps its
own conductance small beside the drain capacitance it holds at ``vdd``.

Cells
-----

Areas are signoff's ``CELL.area_um2`` figures from ``signoff run
signoff/primitives.toml`` on commit 6c2c3c5 (2026-12-22), which passed drc,
pex and rebuilt on every cell, lvs on every cell but the two guard rings, every
binding row and both planted faults. The runs on a1ea107 and 264cb5e gave the
same areas for the cells that they held.

.. list-table::
   :header-rows: 1

   * - Cell
     - Content
     - Area (µm²)
   * - jc_mimarray_u9x9_r6c10_cc
     - oscillator MIM capacitor, 60 units of 9 µm × 9 µm
     - 14,639
   * - jc_mimarray_u5x5_r4c4_cc_a4b12
     - groups a and b, 1:3, 5 µm units
     - 2,967.1
   * - jc_mimarray_u4x4_r4c8_cc_a8b24
     - groups a and b, 1:3, 4 µm units
     - 3,829.7
   * - jc_mosarray_n_w10l10_r5c7
     - oscillator MOS reference, 35 units of W = 10 µm, L = 10 µm
     - 9,735.9
   * - jc_mosarray_n_w5l4_r4c4
     - 16 units of W = 5 µm, L = 4 µm
     - 1,786.9
   * - jc_guardring_ptap_w20h10_r0p5
     - ptap ring, 20 µm × 10 µm inside, 0.5 µm wide
     - 242.98
   * - jc_guardring_ntap_w20h10_r0p5
     - ntap ring, 20 µm × 10 µm inside, 0.5 µm wide
     - 270.84
   * - jc_mirror_n_w4l4_f4_1to4_id
     - nfet mirror 1:4, interdigitated, units of 4 × 4 µm, L = 4 µm
     - 4,964.1
   * - jc_mirror_n_w4l4_f4_2to2_cc_r2
     - nfet mirror 2:2, common-centroid in two rows
     - 3,829.9
   * - jc_mirror_p_w6l4_f4_1to2_id
     - pfet mirror 1:2, interdigitated, units of 4 × 6 µm, L = 4 µm
     - 4,374
   * - jc_mirror_p_w6l4_f4_2to4_cc_r2
     - pfet mirror 2:4, common-centroid in two rows
     - 5,710.9
   * - jc_pair_n_w4l5_f4_abba
     - nfet pair, ABBA, units of 4 × 4 µm, L = 5 µm
     - 5,629.7
   * - jc_pair_n_w5l4_f4_xq
     - nfet pair, cross-quad, units of 4 × 5 µm, L = 4 µm
     - 4,579
   * - jc_capswitch_w6l0p5_f8_p0p42l4
     - bank switch of C1, 8 × 6 µm
     - 451.6
   * - jc_capswitch_w6l0p5_f16_p0p42l4
     - bank switch of C2, 16 × 6 µm
     - 555.12
   * - jc_capswitch_w6l0p5_f32_p0p42l4
     - bank switch of C3, 32 × 6 µm
     - 762.16

Results
-------

The MIM figures below are from the run on 264cb5e and did not change in the
run on 9138718. The MOS figures are from the run on 9138718, after the
calibration arithmetic moved the window. All are on Magic's extracted netlists
with wiring capacitance, read from the benches' ``post.log`` files.

``mimarray`` drives each top plate at 1 MHz and takes each group's capacitance
from the current into its bottom plate. The ratio error is
100 · abs((C_b / C_a) / (n_b / n_a) - 1). Row mim_ratio allows 0.5 %.

.. list-table:: MIM group ratio error (%)
   :header-rows: 1

   * - Corner
     - u5x5 a4b12
     - u4x4 a8b24
     - oscillator array (pF)
   * - tt
     - 0.1119
     - 0.0867
     - 10.267
   * - ss_cold_3v0_high
     - 0.0971
     - 0.0747
     - 11.656
   * - ff_hot_3v6_low
     - 0.1298
     - 0.1014
     - 8.977

The error comes from wiring capacitance that does not scale with the unit
count. At tt the u5x5 array has 6.64 fF between ``top`` and ``a`` and 19.19 fF
between ``top`` and ``b`` beside 212.2 fF and 636.5 fF of devices
(``build/ext``, ``python3 -m jelcal ext``). The ratio error formula applied to those values gives 0.11 %, which
agrees with the bench.

The oscillator array's schematic value at tt is 10.047 pF (the kit's
2.0 fF/µm² with 0.15 µm edge growth, 167.4 fF a unit). Extracted it is
10.267 pF, so the wiring and the met4-over-met3 overlap inside the MIM area add
3.7 fF a unit (2.2 %), more than the 1.6 % that the plan budgets for 30 %
coverage alone, because the 1 µm strap also crosses each plate's edge.

``moscap`` sweeps the gate over 41 evenly spaced biases from 0.595 · vdd to
(0.595 + 0.2 / 3.3) · vdd, the window that the calibration arithmetic chooses,
takes the small-signal capacitance at 1 MHz at each, and reports
the error of equations (24) to (26) of the reference paper: the period from the
mean of the end-point capacitances against the integral of C(v) (Simpson's
rule). Row moscap_nonlinearity allows 1 %.

.. list-table:: MOS capacitor nonlinearity (%) and capacitance at the window's middle
   :header-rows: 1

   * - Corner
     - w10l10 r5c7
     - pF
     - w5l4 r4c4
     - pF
   * - tt
     - 0.003124
     - 10.345
     - 0.002977
     - 0.9863
   * - ss_cold_3v0_high
     - 0.003441
     - 10.347
     - 0.003299
     - 0.9852
   * - ff_hot_3v6_low
     - 0.002959
     - 10.333
     - 0.002809
     - 0.9866

The schematic of jc_mosarray_n_w10l10_r5c7 gives 10.117 pF over the same
window at tt (``python3 -m jelcal.calibration_report run --view
views/jc_mosarray_n_w10l10_r5c7.spice``, mean C of the window table), so the
extracted gate net carries 0.23 pF (2.3 %) of wiring, mostly the met2 gate
buses over the met1 source and drain straps. With the first window (0.545 · vdd to 0.606 · vdd) the figures
were 0.004058 % and 10.324 pF at tt. The oscillator's MOS reference is
sized against the extracted MIM value in the oscillator's own work.

``mirror`` feeds each mirror 20 µA (nfet) or 10 µA (pfet) for each reference
unit and holds ``out`` at the voltage of ``in`` with an ideal copy source, so
both drains sit at one voltage. The ratio error is
100 · abs((I_out / I_in) / (n_out / n_in) - 1). Row mirror_ratio allows 1 %
and mirror_ratio_mc 3 % in each of 30 mismatch samples at tt. Without
mismatch the extracted units are identical devices at identical voltages, so
the error is at the numerical floor (1.2e-9 % at most over the three corners);
the extracted netlist holds no gradient. The mismatch figures follow.

.. list-table:: Mirror ratio error over 30 mismatch samples at tt (%)
   :header-rows: 1

   * - Mirror
     - rms
     - Largest
   * - jc_mirror_n_w4l4_f4_1to4_id
     - 0.704
     - 1.599
   * - jc_mirror_n_w4l4_f4_2to2_cc_r2
     - 0.667
     - 1.865
   * - jc_mirror_p_w6l4_f4_1to2_id
     - 1.027
     - 2.418
   * - jc_mirror_p_w6l4_f4_2to4_cc_r2
     - 0.770
     - 1.648

The hand estimate for the nfet 1:4 mirror is 8.2 mV·µm / √64 µm² · √(1 + 1/4) of
threshold difference times gm/I of about 5 /V at its 0.4 V overdrive, or
0.57 %, and for the pfet 1:2 mirror 12 / √96 · √1.5 times about 6.7 /V, or
1.0 %. A test (tests/test_primitive_benches.py) runs each interdigitated
mirror's schematic at tt and finds the current ratio equal to the unit count
ratio within 1 %.

``pair`` and ``pair_cross_quad`` hold both drains at 2.5 V under a 20 µA tail,
keep ``ga`` at 1.65 V, and let an ideal high-gain loop move ``gb`` until the
drain currents are equal. The offset is v(gb) - v(ga). Row pair_offset_mc
holds the mean ± 3 sigma of 30 samples within ±5 mV. It takes one value from
each run, so the cross-quad pair has its own bench and a row of the project,
pair_cross_quad_offset_mc, with the same bounds.

.. list-table:: Pair offset over 30 mismatch samples at tt (mV)
   :header-rows: 1

   * - Pair
     - Mean
     - Sigma
     - Mean ± 3 sigma
   * - jc_pair_n_w4l5_f4_abba
     - 0.052
     - 0.719
     - -2.105 to 2.208
   * - jc_pair_n_w5l4_f4_xq
     - 0.232
     - 0.848
     - -2.311 to 2.776

The kit's mismatch of 8.2 mV·µm on an 80 µm² unit gives 0.917 mV for one
device, and each side's two units in parallel give the same figure for the
pair. A second simulation (tests/test_primitive_benches.py: thirty copies of
the ABBA pair's schematic in one ngspice run with the kit's mismatch models,
seed 12) gave 0.936 mV.

``capswitch`` builds the bank of the calibration arithmetic on the filter's
largest shunt capacitor (1.7848 pF): the fixed base and three binary steps,
each step through its own switch, with ideal capacitors. Every switch is on
with the capacitors at k_min = 0.85, and off with them at k_max = 1.15. Q is
the ratio of the node's susceptance to its conductance at 4.8 GHz, and the
off error is the node's capacitance above k_max · C'_nom, relative to C_nom.
Both rows are stretch rows.

.. list-table:: Switch bank at 4.8 GHz
   :header-rows: 1

   * - Corner
     - Q, every switch on
     - Off error (%)
   * - tt
     - 59.79
     - 8.312
   * - ss_cold_3v0_high
     - 67.26
     - 8.340
   * - ff_hot_3v6_low
     - 49.64
     - 8.284

Q meets the stretch row at every corner (at least 40), and the off error
misses its 2 % at every corner. The calibration arithmetic shows why: with
this device's R_on · C_drain the two cannot both be met, and a 2 % off error
allows a Q of about 12. The stretch row stands unmet with these figures.

A whole run of the configuration took 17 s on this machine at 5f029db, and the whole test stage of .ci/run (layout checks, calibration, pytest and this configuration) took 2 min 43 s on two cores on a clean clone of 5f029db.

Layout checks
-------------

``python3 -m jelcal check`` holds every built GDS to the three rules of the
library (centroid, dummy ring and guard ring) that ``signoff`` does not judge,
and ``make test`` runs it on every cell before pytest. The command reads the
GDS with ``klayout.db``, flattens it, and finds units as merged capm shapes
(MIM) or as merged diffusions with every poly-over-diffusion finger on them
(MOS). A unit's group is the labelled port that its bottom plate (MIM array),
its gate (MOS array) or its source and drain (mirror and pair) reach through
klayout's connectivity extraction over the whole stack from diffusion and poly
to met5. An interdigitated mirror is not common-centroid, so it takes the
dummy-ring and guard-ring rules alone, and a capacitor switch, which is no
array, takes the guard-ring rule.
In that extraction via3 over capm joins capm to met4, and via3 elsewhere joins
met3 to met4. Unit centres are held as doubled nanometres and group means as
exact fractions, so the centroid rule holds to the database unit with no
rounding.

.. list-table:: Rules
   :header-rows: 1

   * - Rule
     - A cell passes when
   * - centroid
     - every group's mean unit centre equals the centre of the whole unit grid,
       dummies included, exactly, and every group holds its unit count from
       cells.toml; a unit terminal that reaches no port, or two, is a miss
   * - dummy_ring
     - every grid place beside an active unit, diagonals included, that is not
       itself active holds a dummy, no dummy stands elsewhere, every unit lies
       on the grid, and there are 2 (R + C) + 4 dummies
   * - guard_ring
     - the tap shapes hold exactly one closed loop, with one hole, that holds
       every diffusion, gate and capm shape; licon and mcon run along each side
       with no gap over 2 µm; li1 and met1 close a loop over the ring

The array's grid is found from the unit centres themselves, as the pitch and
origin that most units share, so a moved unit is reported as off the grid
rather than shifting the grid. An empty GDS, a missing or unreadable file, a
device layer on another datatype (no units), no tap shapes, or a top cell of
another name stop the command with exit status 2.

.. list-table:: Results on the built cells (``python3 -m jelcal check``, commit 6c2c3c5)
   :header-rows: 1

   * - Cell
     - Groups and units
     - Worst centroid offset (nm)
     - Dummies
     - Largest contact gap (µm)
   * - jc_mimarray_u9x9_r6c10_cc
     - bot 60
     - 0
     - 36
     - 0.590
   * - jc_mimarray_u5x5_r4c4_cc_a4b12
     - a 4, b 12
     - 0
     - 20
     - 0.500
   * - jc_mimarray_u4x4_r4c8_cc_a8b24
     - a 8, b 24
     - 0
     - 28
     - 0.560
   * - jc_mosarray_n_w10l10_r5c7
     - gate 35
     - 0
     - 28
     - 0.595
   * - jc_mosarray_n_w5l4_r4c4
     - gate 16
     - 0
     - 20
     - 0.630
   * - jc_guardring_ptap_w20h10_r0p5
     - (ring only)
     -
     -
     - 0.580
   * - jc_guardring_ntap_w20h10_r0p5
     - (ring only)
     -
     -
     - 0.580
   * - jc_mirror_n_w4l4_f4_1to4_id
     - in 1, out 4 (interdigitated, no centroid rule)
     -
     - 16
     - 0.570
   * - jc_mirror_n_w4l4_f4_2to2_cc_r2
     - in 2, out 2
     - 0
     - 12
     - 0.620
   * - jc_mirror_p_w6l4_f4_1to2_id
     - in 1, out 2 (interdigitated, no centroid rule)
     -
     - 12
     - 0.595
   * - jc_mirror_p_w6l4_f4_2to4_cc_r2
     - in 2, out 4
     - 0
     - 14
     - 0.640
   * - jc_pair_n_w4l5_f4_abba
     - da 2, db 2
     - 0
     - 14
     - 0.570
   * - jc_pair_n_w5l4_f4_xq
     - da 2, db 2
     - 0
     - 12
     - 0.640
   * - jc_capswitch_w6l0p5_f8_p0p42l4
     - (ring only)
     -
     -
     - 0.600
   * - jc_capswitch_w6l0p5_f16_p0p42l4
     - (ring only)
     -
     -
     - 0.600
   * - jc_capswitch_w6l0p5_f32_p0p42l4
     - (ring only)
     -
     -
     - 0.600

Two faults of the specification are planted by the primitives configuration's
``[[fault]]`` entries and were caught in the run on 264cb5e.

.. list-table:: Planted faults
   :header-rows: 1

   * - Fault
     - Planted as
     - Caught by
   * - ring_segment
     - tests/faults/delete_ring_segment.py cuts 2 µm out of the right side of
       the ring of jc_mosarray_n_w10l10_r5c7 in the built GDS, in tap, contacts,
       li1, met1 and implants
     - the guard-ring rule (``no closed tap ring``). Magic's extraction of a
       cut copy (``python3 -m jelcal --build DIR ext`` on 264cb5e) still gives
       ports gate and bot with all 63 devices on the same nets as the intact
       cell, because ``bot`` stays connected around the break
   * - off_centroid
     - tests/faults/off_centroid.patch moves the unit in column 1, row 1 of
       every multi-group MIM array 1 µm to the right, and the build remakes
       jc_mimarray_u5x5_r4c4_cc_a4b12
     - the centroid rule: group b is 83.333 nm off the grid centre
       (1,000 nm / 12 units)

The centroid figure was compared with a hand calculation at two points in
tests/test_check.py: one unit of group a (4 units) moved 8 nm in x gives
(2.000, 0.000) nm, and one unit of group b (12 units) moved 36 nm in y gives
(0.000, 3.000) nm, so a factor of two or a swapped axis would fail.

Open items
----------

.. list-table::
   :header-rows: 1

   * - Item
     - State
   * - lvs of the two guard-ring cells
     - signoff refuses a schematic that holds no device. tests/test_extract.py
       stands in: Magic's extraction of each ring gives its one port and no
       device. Listed in signoff/pending with a reason that starts with
       'tool:'.
   * - switch_off_error
     - stretch row, missed at every corner (8.28 % to 8.34 % against 2 %);
       the calibration arithmetic shows that a Q of 40 and a 2 % off error
       cannot both be met with this device
   * - systematic mirror error
     - the extracted netlists hold no gradient or well-proximity effect, so
       mirror_ratio measures only the numerical floor without mismatch
