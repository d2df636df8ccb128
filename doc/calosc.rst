Calibration oscillator
======================

``calosc`` is a charge-pump relaxation oscillator that compares the MIM
capacitor with a MOS reference capacitor. One capacitor at a time is
connected to the pump. A current I_B charges it from V1 to V2 and discharges
it back to V1, two comparators and a latch reverse the current at the
thresholds, and ``osc`` is high while the capacitor charges. Because the same
current, thresholds and comparators serve both modes, the ratio of the two
periods estimates C_MIM / C_MOS. The schematic is
``blocks/calosc/calosc.spice``. The layout is the next build step, so the
figures below are schematic figures.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vdd
     - supply
     - 3.0 V to 3.6 V
   * - vss
     - supply
     - ground and substrate
   * - en
     - input
     - enable, active high; low stops both bias sources, cuts the threshold
       ladders and resets the latch
   * - sel_mim
     - input
     - 1 selects the MIM capacitor, 0 the MOS reference
   * - osc
     - output
     - high while the selected capacitor charges

The inner nets ``pump``, ``sense``, ``cmim``, ``cmos``, ``v1``, ``v2``, ``hi``
and ``lo`` are probed by the benches and must be labelled in the top cell of
the layout.

Circuit
-------

.. list-table:: Parts of calosc
   :header-rows: 1

   * - Part
     - Instances
     - Design
   * - bias sources
     - XBC (comparators), XBP (pump)
     - two copies of ``jc_bias``, each with its own start-up circuit (Bias
       source, below); I_REF = 10.08 µA at tt
   * - charging mirror
     - XCM0
     - nfet W = 4 µm, L = 4 µm on the pump source's output diode (the same
       unit), so it carries I_REF; the one leg that sets both pump currents
   * - pump mirrors
     - XPD, XPC, XU0 to XU2; XND, XD0 to XD2
     - pfet diode and copy W = 10 µm, L = 2 µm; three pfet units as the up
       source; nfet diode W = 4 µm, L = 2 µm and three units as the down sink,
       so I_B = 3 I_REF (30.0 µA up and 31.5 µA down at tt)
   * - pump steering
     - XSUP, XSUD (pfet W = 2 µm, L = 0.5 µm); XSDP, XSDD (nfet W = 1 µm, L = 0.5 µm)
     - both sources run all the time; the up current goes to ``pump`` or to
       vss, the down current comes from ``pump`` or from vdd
   * - capacitors
     - XCMIM, XCMOS
     - ``jc_mimarray_u9x9_r6c10_cc`` (top plate on ``cmim``, bottom plate on
       vss) and ``jc_mosarray_n_w10l9p925_r5c7`` (gate on ``cmos``)
   * - select gates
     - XTPM, XTPO (pump), XTSM, XTSO (sense), XTHM, XTHO (hold)
     - ``jc_tgate``, nfet W = 2 µm and pfet W = 4 µm, L = 0.5 µm; a
       cross-coupled NOR pair with two inverters of delay on each side makes
       the select signals break before make, and each idle capacitor is held
       at ``vhold``
   * - thresholds
     - XTH
     - ``jc_thresholds``, two split triode ladders (Threshold generator)
   * - comparators
     - XCH (``sense`` against ``v2``, output ``hi``), XCL (``v1`` against
       ``sense``, output ``lo``)
     - ``jc_comparator`` (Comparator)
   * - latch and output
     - XR, XS, XQ, XQB, XC1, XC2, XO1
     - reset-dominant NAND latch: ``hi`` or ``en`` low resets it, ``lo`` sets it
       only while no reset is asserted; ``chg`` and ``chgb`` drive the
       steering switches and ``osc`` is an inverter on ``chgb``

.. list-table:: Logic cells
   :header-rows: 1

   * - Cell
     - nfet W / L (µm)
     - pfet W / L (µm)
   * - jc_inv
     - 1 / 0.5
     - 2 / 0.5
   * - jc_nand2
     - 2 / 0.5, two in series
     - 2 / 0.5, two in parallel
   * - jc_nor2
     - 1 / 0.5, two in parallel
     - 4 / 0.5, two in series
   * - jc_tgate
     - 2 / 0.5
     - 4 / 0.5

The MOS reference is sized on extracted values. The oscillator's MIM array
extracts to 10.267 pF (primitives run), and the first reference,
``jc_mosarray_n_w10l10_r5c7``, to 10.345 pF at tt and 0.625 vdd. At
L = 9.95 µm the extracted value was 10.294 pF, and at L = 9.925 µm it is
10.274 pF, 0.07 % above the MIM array. These three values come from an AC
deck at 0.625 vdd on the extracted netlists of ``signoff sim`` at tt, run on
the working tree of this change. On the schematic the two arrays are 10.047 pF
and 10.038 pF.

Every study figure below (operating point, pump currents, supply by branch,
loop delay, period equation and pump node) comes from ``python3
blocks/calosc/study/loop.py`` on the ``osc`` waveforms of the run named in
Results.

Charge pump and frequency
-------------------------

The pump current sets the fastest frequency, which must stay at or under
16 MHz and must pass 16 MHz when the charging mirror is doubled. In trial
runs outside the repository, with the thresholds from ideal sources, an
output leg of one whole I_REF unit and the comparator studied first put the
fastest point at 20.6 MHz, and a leg of about half a unit (L = 8 µm) with a
later comparator at 6.9 MHz. With the comparator of this design, whose trip
point lies closer to its threshold and so widens the swing, a whole unit puts
the fastest point at 12.07 MHz (fs_hot_3v6_low, mim = 0.85, MIM mode), and
the doubled leg at 22.41 MHz, over the nine corners first locked (run of
commit 7ebdb1e). The tenth corner, ss_hot_3v0_low, is the fastest point now,
at 14.71 MHz with mim = 0.85 in the MIM mode and 25.37 MHz with the mirror
doubled (Results and Planted faults). The slowest mode runs at 3.97 MHz
(sf_cold_3v0_high, mim = 1.15, MIM mode).

.. list-table:: Operating point at tt, 3.3 V, with the sense node held at 0.625 vdd
   :header-rows: 1

   * - Net
     - Voltage (V)
   * - nbc, nbp (bias outputs)
     - 1.2492
   * - pd (pump pfet diode)
     - 1.9675
   * - nd (pump nfet diode)
     - 1.1123
   * - v1, v2
     - 1.9244, 2.1320
   * - vhold
     - 1.9228
   * - comparator tail (XCH)
     - 0.9182
   * - comparator first-stage output (XCH)
     - 2.4705
   * - pump source mirror gate (XBP)
     - 1.7814
   * - pump source start-up node (XBP)
     - 0.0000

The operating point comes from ``python3 blocks/calosc/study/loop.py
operating`` and the pump currents from its ``period`` part, which holds the
pump node at the middle of the window with the steering gates driven from
sources.

.. list-table:: Supply current by branch, MIM mode, mim = 1.0 (µA)
   :header-rows: 1

   * - Branch
     - Budget
     - tt
     - ff_hot_3v6_high
     - ss_cold_3v0_high
   * - pump bias source and its start-up
     - 30
     - 14.07
     - 15.87
     - 12.34
   * - charging mirror and pump
     - 60
     - 66.98
     - 80.56
     - 57.70
   * - comparator bias source
     - 20
     - 14.07
     - 15.87
     - 12.33
   * - two comparators
     - 70
     - 60.38
     - 71.88
     - 51.59
   * - threshold generator with hold ladder
     - 20
     - 10.97
     - 10.97
     - 9.78
   * - latch, select gates and output
     - 20
     - 1.93
     - 2.40
     - 1.56
   * - total
     - 220
     - 168.40
     - 197.55
     - 145.30

Each branch has its own 0 V source in a copy of the top cell made by
``python3 blocks/calosc/study/loop.py supply``, and its current is averaged
over three whole periods after 1 µs. Two branches are over their budgets at
ff_hot_3v6_high. The charging mirror and pump draw 80.6 µA against 60 µA,
because both pump currents run all the time and one of them is dumped to a
rail. The comparators draw 71.9 µA against 70 µA, because each spends most of
a period armed with three tail units. The total is under the 220 µA budget at
both corners, and the supply_current row (at most 250 µA) reads 194.6 µA at
worst over the ten locked corners (Results). The totals agree with the ``osc`` bench's supply_ua at the same points
(193.3 µA at ff_hot_3v6_high, 145.3 µA at ss_cold_3v0_high, mim = 1.0) within
2.2 %.

Loop delay
----------

The ratio error from the loop delay comes from the part of the delay that
does not scale with the capacitor. The oscillator's own periods give it: at
one corner, T_MIM = 2 (mim · τ + 2 t_d) is a straight line in mim, and its
intercept is four loop delays. The waveforms also give, for each reversal,
the time from the sense node crossing the threshold to the edge of ``osc``.
That time includes the comparators' trip offset, which is the same in both
modes and cancels in the ratio, so only its change with the slope counts.
Both figures come from ``python3 blocks/calosc/study/loop.py delay`` on the
``osc`` bench's waveforms. Over the nine corners first locked, the fastest
point of this design is at fs_hot_3v6_low and the largest ratio error at
ss_hot_3v6_low, and the table below is from the run of commit 7ebdb1e. The
tenth corner, ss_hot_3v0_low, is faster and worse: in the CI run of commit
5e8ebb7 the fit gives 2.75 ns per threshold there, a MOS half period of
38.11 ns without delay, and 4.39 % of ratio error from the delay alone at
k = 0.742, while fs_hot_3v6_low reads 2.27 ns and 2.92 % in the same run
(``loop.py --run`` on that run's folder).

.. list-table:: Loop delay at fs_hot_3v6_low
   :header-rows: 1

   * - Point
     - Mode
     - Slope (mV/ns)
     - Upper threshold (ns)
     - Lower threshold (ns)
   * - mim 0.85
     - MIM
     - 4.57 to 4.84
     - -2.30
     - -1.99
   * - mim 0.85
     - MOS
     - 3.41 to 3.61
     - -3.84
     - -3.33
   * - mim 1.15
     - MIM
     - 3.39 to 3.58
     - -3.86
     - -3.34

.. list-table:: Loop delay per threshold from T_MIM at the three MIM points
   :header-rows: 1

   * - Corner
     - t_d (ns)
     - MOS half period without delay (ns)
     - Ratio error from the delay alone at k = 0.742 (%)
   * - fs_hot_3v6_low
     - 2.28
     - 49.48
     - 2.94
   * - ss_hot_3v6_low
     - 2.39
     - 51.79
     - 2.94
   * - ff_hot_3v0_low
     - 2.13
     - 55.74
     - 2.46

At fs_hot_3v6_low the upper trip point moves by 2.6 mV for 1.16 mV/ns of
slope, an effective delay of 2.2 ns, against 2.28 ns from the fit. The delay
is 1.8 to 1.9 times the 1.25 ns budget of finding R1, and alone gives 2.9 % of
ratio error at k = 0.742, against 1.5 % budgeted. At ss_hot_3v0_low the delay
is 2.2 times the budget and gives 4.4 %.

The comparator was changed twice for it, each time with ramp benches and
oscillator runs outside the repository. The first input stage (pfet load
W = 0.6 µm, L = 1 µm) had 2.2 ns of slope-dependent delay on its own and a
trip offset that grew from 21 mV at tt to 50 mV at ff_hot_3v0_low, which
narrowed the window and raised the fastest frequency to 20.6 MHz. A load of
W = 0.42 µm, L = 0.5 µm held the offset to 5 mV to 11 mV, and that design
went through a whole configuration run and CI (commit 0d82724): 3.24 ns of
delay at ff_hot_3v0_low, 4.61 % of ratio error at worst, 10.95 MHz at the
fastest point and 161.6 µA at worst. The present comparator, with a smaller
pair and armed current (Comparator, below), cut the delay to 2.1 ns to 2.4 ns.
A cross-coupled load with positive feedback was slower (3.4 ns to 4.0 ns in
the oscillator at tt).

The first run of the present comparator used a 2 ns largest time step in the
benches and missed the startup row at the ff_cold corners (21 µs to 29 µs),
with settled periods that seemed to wander by 2.3 %. With a 0.5 ns step the
same point starts in 1.5 µs with a steady period. The wander was a step
artefact, so the benches now use 1 ns, which agrees with 0.5 ns within 0.01 %
of ratio error and 0.002 µs of start-up at both ff_cold corners. With 2 ns the
design of commit 0d82724 also gave MOS periods that differed by 0.75 % between
MIM points at ff_cold_3v6_low, where they must be equal, and its ratio error
there read 2.42 % at mim = 0.85 against 1.66 % with 0.5 ns. Its worst point
moved by under 0.01 %.

Period equation
---------------

The transient period is compared at tt, mim = 1.0, MOS mode, with the period
equation written for unequal up and down currents and with the measured loop
delays, T = Q / I_up + Q / I_down + 2 (t_upper + t_lower), where Q is the
integral of the MOS reference's C(v) from V1 to V2. ``python3
blocks/calosc/study/loop.py period`` takes V1 and V2 from the threshold
generator's operating point, I_up and I_down from the pump at the middle of
the window, C(v) from an AC sweep of the reference and the delays from the
``osc`` waveform.

.. list-table:: Period at tt, mim = 1.0, MOS mode
   :header-rows: 1

   * - Quantity
     - Value
   * - V1, V2
     - 1.9243 V, 2.1320 V
   * - mean C over the window
     - 10.0378 pF
   * - I_up, I_down
     - 29.997 µA, 31.509 µA
   * - t_upper, t_lower
     - 0.68 ns, 0.75 ns
   * - period from the equation
     - 138.50 ns
   * - period from the transient
     - 140.86 ns (-1.68 %)

The equation leaves out the 0.045 pF on the pump and sense nodes (0.45 %) and
the charge that the steering switches move at each reversal.

Ratio budget
------------

.. list-table:: Parts of the ratio error at k = 0.742
   :header-rows: 1

   * - Part
     - Budget (%)
     - Found (%)
     - Source
   * - loop delay, both thresholds
     - 1.5
     - 4.39 at ss_hot_3v0_low (2.94 at ss_hot_3v6_low)
     - loop delay above
   * - MOS reference over the window
     - 0.9
     - -0.87 to +0.68
     - calibration arithmetic, window drift over the ten locked corners;
       inside the schematic figures
   * - parasitic on the shared nodes
     - 0.5
     - 0.16 (0.045 pF)
     - ``loop.py nodes``, schematic devices only
   * - mismatch, 40 samples
     - 1.0
     - 0.30 (3 sigma of 0.098)
     - ratio_error_mc at tt, mim = 0.85
   * - count quantization
     - 0.3
     - 0.075 at the fastest point, 0.17 at the slowest
     - ratio_error_pct
   * - residual offset at tt
     - 0.3
     - 0.08 (schematic)
     - tt, mim = 1.0, less its quantization term
   * - top-plate wiring of the MIM array
     - 0.75
     - 0.75 (2.2 % of the device)
     - primitives run; not in the schematic
   * - total
     - 5.25
     - 5.31 simulated, about 6.1 with the wiring term
     - ratio_error at ss_hot_3v0_low, mim = 0.85

The shared-node capacitance is measured with both arrays taken out of a copy
of the top cell, by an AC source on the pump node at 0.625 vdd. It has not been
compared with a second simulation or a hand sum of the devices on those
nodes. The extracted value follows with the layout.

The wiring term of finding R12 is 2.2 % of the MIM device in the extracted
array, against 1.6 % estimated. Because the reference is sized to the
extracted array at tt, it adds w (1 - k) / (k (1 + w)) with w = 0.022, that
is 0.75 % at k = 0.742, in the same direction as the delay term. Over the
nine corners first locked, the worst schematic point (3.65 %) would then reach
about 4.4 %. At the tenth corner, ss_hot_3v0_low, the schematic reads 5.31 %,
which would reach about 6.1 %, over the 6 % limit, before the layout's
shared-node capacitance and extra loop delay. The design therefore needs
margin at that corner before layout (``jelcal:ratio_margin``).

Mode change
-----------

The ``osc`` bench changes ``sel_mim`` within 5 ns after an upper crossing at
every point. In the run of commit 7ebdb1e, whose bench waited 2 µs after the
change, V1 moved by 0.64 mV at most (sf_cold_3v0_high, mim = 0.85) and V2 by
0.51 mV over those 2 µs, and the two comparator outputs were high together
for 1.6 ns at most (ss_cold_3v0_high, mim = 0.85), far less than one period.
The present bench watches from the change to the end of the MOS periods and
starts the idle reference at the hold tap (Results). The reset-dominant latch
holds a defined direction meanwhile. The idle capacitor sits
on the hold ladder, so the newly selected one starts inside the window.

Results
-------

Every figure of this section comes from the CI run of commit 5e8ebb7:
``.ci/run`` on a clean clone with an empty HOME, pinned to two cores, which
ran ``signoff run signoff/calosc.toml`` (schematic, the ten locked corners,
MIM points 0.85, 1.0 and 1.15, 40 mismatch samples and both faults). The MOS
window drift is the only figure taken from another run (calibration
arithmetic). The same design read 5.19 % of ratio error at ss_hot_3v0_low,
mim = 0.85, with the bench before 5e8ebb7, whose MIM periods had not settled
(Run time).

.. list-table:: Rows on the schematic
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
   * - ratio_error
     - ≤ 6 %
     - 5.31 %
     - ss_hot_3v0_low, mim = 0.85
   * - ratio_error_mc (40 samples)
     - ≤ 6 %
     - 1.62 % (1.01 % to 1.62 %)
     - tt, mim = 0.85
   * - mos_nonlinearity
     - ≤ 1 %
     - 0.0049 %
     - ff_hot_3v0_low
   * - max_frequency
     - ≤ 16 MHz
     - 14.71 MHz
     - ss_hot_3v0_low, mim = 0.85
   * - startup
     - ≤ 20 µs
     - 4.03 µs
     - ss_hot_3v0_low, mim = 1.15
   * - supply_current
     - ≤ 250 µA
     - 194.6 µA
     - fs_hot_3v6_low, mim = 0.85
   * - ratio_error_5pct (stretch)
     - ≤ 5 %
     - 5.31 %, missed
     - ss_hot_3v0_low, mim = 0.85
   * - ratio_error_5pct_yield (stretch)
     - ≥ 0.96
     - 1.00 (40 of 40)
     - tt, mim = 0.85
   * - area
     - ≤ 100,000 µm²
     - no layout
     -

The worst point, ss_hot_3v0_low at mim = 0.85, misses the 5 % stretch row on
the schematic and is the only point of the 30 over 5 %. With the 0.75 % of
the MIM array's top-plate wiring (Ratio budget) it would reach about 6.1 %,
over the 6 % limit, before the layout's own parasitics, so the design needs
margin there before layout (``jelcal:ratio_margin``).

.. list-table:: The 30 points on the schematic
   :header-rows: 1

   * - Corner
     - mim
     - f MIM (MHz)
     - f MOS (MHz)
     - R_est
     - R_ideal
     - Ratio error (%)
     - Swept window (V)
     - Supply (µA)
     - Start-up (µs)
   * - tt
     - 0.85
     - 8.26
     - 7.10
     - 0.8594
     - 0.8500
     - 1.21
     - 1.921 to 2.134
     - 168.4
     - 1.83
   * - tt
     - 1.0
     - 7.09
     - 7.10
     - 1.0008
     - 1.0000
     - 0.19
     - 1.921 to 2.134
     - 167.9
     - 1.87
   * - tt
     - 1.15
     - 6.21
     - 7.10
     - 1.1425
     - 1.1500
     - 0.77
     - 1.921 to 2.134
     - 167.8
     - 1.80
   * - ss_cold_3v0_high
     - 0.85
     - 8.26
     - 8.01
     - 0.9687
     - 0.9675
     - 0.22
     - 1.906 to 2.068
     - 145.4
     - 1.72
   * - ss_cold_3v0_high
     - 1.0
     - 7.10
     - 8.00
     - 1.1276
     - 1.1383
     - 1.04
     - 1.906 to 2.068
     - 145.3
     - 1.66
   * - ss_cold_3v0_high
     - 1.15
     - 6.22
     - 8.00
     - 1.2861
     - 1.3090
     - 1.86
     - 1.906 to 2.068
     - 145.2
     - 1.71
   * - ss_hot_3v6_low
     - 0.85
     - 11.53
     - 8.84
     - 0.7663
     - 0.7409
     - 3.51
     - 2.049 to 2.248
     - 191.9
     - 3.37
   * - ss_hot_3v6_low
     - 1.0
     - 9.96
     - 8.84
     - 0.8868
     - 0.8716
     - 1.83
     - 2.049 to 2.248
     - 191.2
     - 3.38
   * - ss_hot_3v6_low
     - 1.15
     - 8.77
     - 8.84
     - 1.0071
     - 1.0024
     - 0.56
     - 2.049 to 2.248
     - 190.8
     - 3.33
   * - ff_hot_3v0_low
     - 0.85
     - 10.91
     - 8.34
     - 0.7643
     - 0.7409
     - 3.24
     - 1.719 to 1.922
     - 187.1
     - 3.66
   * - ff_hot_3v0_low
     - 1.0
     - 9.40
     - 8.34
     - 0.8867
     - 0.8716
     - 1.82
     - 1.719 to 1.922
     - 186.6
     - 3.67
   * - ff_hot_3v0_low
     - 1.15
     - 8.26
     - 8.34
     - 1.0091
     - 1.0024
     - 0.77
     - 1.719 to 1.922
     - 186.3
     - 3.73
   * - ff_cold_3v0_low
     - 0.85
     - 8.53
     - 6.40
     - 0.7509
     - 0.7409
     - 1.46
     - 1.843 to 2.042
     - 146.7
     - 1.59
   * - ff_cold_3v0_low
     - 1.0
     - 7.31
     - 6.40
     - 0.8753
     - 0.8716
     - 0.53
     - 1.843 to 2.042
     - 146.2
     - 1.67
   * - ff_cold_3v0_low
     - 1.15
     - 6.41
     - 6.40
     - 0.9993
     - 1.0024
     - 0.42
     - 1.843 to 2.042
     - 145.9
     - 1.57
   * - ff_cold_3v6_low
     - 0.85
     - 7.10
     - 5.30
     - 0.7469
     - 0.7409
     - 0.94
     - 2.077 to 2.325
     - 156.4
     - 1.58
   * - ff_cold_3v6_low
     - 1.0
     - 6.08
     - 5.30
     - 0.8718
     - 0.8716
     - 0.16
     - 2.077 to 2.325
     - 155.9
     - 1.53
   * - ff_cold_3v6_low
     - 1.15
     - 5.32
     - 5.30
     - 0.9967
     - 1.0024
     - 0.71
     - 2.077 to 2.325
     - 155.5
     - 1.59
   * - ff_hot_3v6_high
     - 0.85
     - 7.47
     - 7.26
     - 0.9721
     - 0.9675
     - 0.58
     - 2.028 to 2.267
     - 193.6
     - 3.12
   * - ff_hot_3v6_high
     - 1.0
     - 6.41
     - 7.26
     - 1.1332
     - 1.1383
     - 0.56
     - 2.028 to 2.267
     - 193.3
     - 3.17
   * - ff_hot_3v6_high
     - 1.15
     - 5.61
     - 7.26
     - 1.2942
     - 1.3090
     - 1.25
     - 2.028 to 2.267
     - 193.3
     - 3.08
   * - sf_cold_3v0_high
     - 0.85
     - 5.30
     - 5.12
     - 0.9660
     - 0.9675
     - 0.31
     - 1.910 to 2.150
     - 144.1
     - 1.34
   * - sf_cold_3v0_high
     - 1.0
     - 4.54
     - 5.12
     - 1.1279
     - 1.1383
     - 1.07
     - 1.910 to 2.150
     - 144.0
     - 1.43
   * - sf_cold_3v0_high
     - 1.15
     - 3.97
     - 5.12
     - 1.2896
     - 1.3090
     - 1.66
     - 1.910 to 2.150
     - 144.0
     - 1.26
   * - ss_hot_3v0_low
     - 0.85
     - 14.71
     - 11.47
     - 0.7798
     - 0.7409
     - 5.31
     - 1.758 to 1.906
     - 184.0
     - 3.98
   * - ss_hot_3v0_low
     - 1.0
     - 12.80
     - 11.47
     - 0.8959
     - 0.8716
     - 2.85
     - 1.758 to 1.906
     - 183.5
     - 3.98
   * - ss_hot_3v0_low
     - 1.15
     - 11.35
     - 11.47
     - 1.0107
     - 1.0024
     - 0.90
     - 1.758 to 1.906
     - 183.1
     - 4.03
   * - fs_hot_3v6_low
     - 0.85
     - 12.09
     - 9.25
     - 0.7656
     - 0.7409
     - 3.41
     - 2.092 to 2.281
     - 194.6
     - 3.50
   * - fs_hot_3v6_low
     - 1.0
     - 10.44
     - 9.25
     - 0.8860
     - 0.8716
     - 1.73
     - 2.092 to 2.281
     - 193.9
     - 3.50
   * - fs_hot_3v6_low
     - 1.15
     - 9.20
     - 9.25
     - 1.0062
     - 1.0024
     - 0.46
     - 2.092 to 2.281
     - 193.4
     - 3.55

The start-up time is the time from ``en`` rising to the first edge after
which every period lies within 2 % of the settled period. The threshold
ladders settle slowest at 125 °C, which gives the 3.1 µs to 4.0 µs of the hot
corners. After the mode change V1 moves by 0.61 mV at most (ff_cold_3v6_low,
mim = 0.85) and V2 by 0.46 mV (ff_hot_3v6_high, mim = 0.85) until the end of
the MOS periods, and ``hi`` and ``lo`` are high together for 1.45 ns at most
(ss_hot_3v6_low, mim = 0.85).

Planted faults
--------------

Both oscillator faults are ``[[fault]]`` entries of ``signoff/calosc.toml``
and were caught in the run above, each by a figure and not by a crash.

.. list-table:: Oscillator faults
   :header-rows: 1

   * - Fault
     - Patch
     - Row
     - Faulted figure
   * - charging mirror doubled
     - ``tests/faults/doubled_mirror.patch`` (XCM0 W = 8 µm)
     - max_frequency
     - 25.37 MHz at ss_hot_3v0_low, mim = 0.85, over 16 MHz at 13 of 30
       points
   * - MOS reference length halved
     - ``tests/faults/short_mos_reference.patch`` (every unit L = 4.9625 µm)
     - ratio_error
     - 78.8 % to 92.5 % at every point

The doubled-mirror patch was first run with ``signoff sim signoff/calosc.toml
osc --schematic --samples 0`` on a patched copy of the design of commit
0d82724, before its entry was added: 19.74 MHz at the fastest point, above the
17.6 MHz that finding R2 asks for. The table below is the fault's own run on
the present design, 25.37 MHz at the fastest point, so the design did not
have to move for it.

.. list-table:: Highest frequency with the charging mirror doubled (MHz)
   :header-rows: 1

   * - Corner
     - mim 0.85
     - mim 1.0
     - mim 1.15
   * - tt
     - 15.92
     - 13.78
     - 13.78
   * - ss_cold_3v0_high
     - 16.00
     - 15.53
     - 15.54
   * - ss_hot_3v6_low
     - 21.24
     - 18.54
     - 16.57
   * - ff_hot_3v0_low
     - 20.09
     - 17.46
     - 15.58
   * - ff_cold_3v0_low
     - 16.48
     - 14.23
     - 12.52
   * - ff_cold_3v6_low
     - 13.86
     - 11.93
     - 10.48
   * - ff_hot_3v6_high
     - 14.28
     - 13.90
     - 13.90
   * - sf_cold_3v0_high
     - 10.35
     - 10.00
     - 10.00
   * - ss_hot_3v0_low
     - 25.37
     - 22.33
     - 20.16
   * - fs_hot_3v6_low
     - 22.44
     - 19.59
     - 17.49

Benches
-------

Both benches are ``python3 -m jelcal.oscbench``, which signoff runs once for
each corner, MIM point and sample. Each writes its decks into the run folder,
includes signoff's header and netlist, runs ngspice with one thread, and exits
2 with a one-line reason when a variable, file, probed net or figure is
missing, when ngspice fails, or when the waveform has too few edges.

After setting up the circuit, each deck reads the capacitance of every MIM
unit and multiplies it by the point's ``mim`` value with ``alter``. The units
and the MOS reference are found by walking the netlist's hierarchy from
``calosc``, so a flat extracted netlist is read the same way. R_ideal is the
scaled capacitance of the units on ``cmim`` divided by the same sum from a
reference deck at tt, 27 °C, 3.3 V, mim = 1 and no mismatch. That sum depends
on the netlist alone, so the first run of a netlist runs the reference deck
under ``build/oscbench/reference/``, in a folder named by a hash of the
netlist's cards and the deck, and every later run reads its result.

.. list-table:: Figures of the osc bench
   :header-rows: 1

   * - Figure
     - Definition
   * - t_mim_ns, t_mos_ns
     - mean of three whole periods between rising edges of ``osc``
   * - freq_max_mhz
     - the higher of the two modes' frequencies
   * - ratio_error_pct
     - 100 · abs(R_est / R_ideal - 1) + 100 · (1 / N_MIM + 1 / N_MOS), with
       N the count of the 8,192-cycle window at 32 MHz
   * - within_5pct
     - 1 where ratio_error_pct ≤ 5, else 0
   * - supply_ua
     - mean supply current over each mode's three whole periods, the higher
       of the two
   * - window_low_v, window_high_v
     - lowest and highest voltage on ``cmos`` over the MOS periods
   * - nonlinearity_pct
     - the error of equations (24) to (26) of the reference paper, from the
       reference's C(v) at 21 biases over that window (a third deck)
   * - disturb_v1_mv, disturb_v2_mv, both_asserted_ns
     - the largest change of V1 and V2 from the mode change to the end of the
       MOS periods, and the longest time with ``hi`` and ``lo`` both high

The ``osc`` deck starts from the operating point with ``cmim`` and ``sense``
held at the middle of the window and the idle MOS reference at the hold tap,
where the operating point puts it. It runs ten MIM periods after the first
rising edge of ``osc``, measures the next three, sets ``sel_mim`` low within
5 ns after the next falling edge of ``osc`` (the upper crossing), and in the
MOS mode again lets ten periods pass after the first rising edge and measures
three. The ``startup`` deck starts from an operating point with ``en`` low and
raises ``en`` at 100 ns. It keeps the interpolated time of every rising edge
of ``osc`` and ends the run at the first edge where the settle is clear: at
least ten periods follow the settle edge, they last at least as long as the
start-up itself, and their mean period is at least one period of the count
logic's 32 MHz clock. startup_us is the time from ``en`` rising to the first
rising edge after which every period lies within 2 % of the mean of the last
three. A run that shows no clear settle by 30 µs fails.

While the bias comes up, ``osc`` chatters at about 110 MHz (9 ns periods) for
some 0.4 µs at tt, regularly enough to pass for settled, which is why a settle
at a period under one count clock is not taken.

Run time
~~~~~~~~

The benches were made cheaper by four changes of the oscillator's CI plan,
and one correction was found on the way. Each was timed alone, one run at tt
(mim = 1.0) on one core with nothing else running (``taskset -c 5``), with the
header and netlist of the point from ``signoff run signoff/calosc.toml`` on
the tree of 913af5a, and each figure was compared with the present bench of
913af5a at tt, at the fastest point (ss_hot_3v0_low, mim = 0.85) and at the
slowest point (sf_cold_3v0_high, mim = 1.15). The bar of the plan is 0.02 %
of ratio error (absolute), 0.05 % of freq_max_mhz and 0.05 µs of startup_us.
Repeated runs of one bench on one core differ by about 10 % in time
(20.1 s and 18.1 s for the present ``osc`` bench).

.. list-table:: Bench changes, one run at tt on one core
   :header-rows: 1

   * - Change
     - Time (s)
     - Change of figure against the present bench (tt, fastest, slowest)
     - Kept
   * - present ``osc`` bench (913af5a)
     - 20.1
     -
     -
   * - one reference deck for each netlist
     - 19.7
     - none: every figure equal at the three points
     - yes; the deck costs 0.6 s
   * - MOS periods two periods after the mode change
     - 8.6 (busy)
     - ratio error +0.0045, +0.053, -0.0069 %
     - no: over 0.02 % at the fastest point
   * - MOS periods six periods after the mode change
     - 12.6
     - ratio error +0.0009, +0.032, -0.0002 %; frequency +0.0008, 0,
       +0.0002 %
     - no: over 0.02 % at the fastest point
   * - MOS periods ten and fourteen periods after the change
     - 14.4 and 17.1 (busy)
     - ratio error +0.023 and +0.015 % at the fastest point
     - as part of the next row
   * - both modes measured ten periods into their periodic state, idle
       reference at the hold tap
     - 20.9
     - ratio error +0.0001, +0.123, -0.137 %; frequency -0.003, -0.144,
       -0.002 %
     - yes: a correction, below
   * - present ``startup`` bench (913af5a)
     - 56.3
     -
     -
   * - run ends at ten settled periods lasting half the start-up
     - 34.5
     - startup_us 0, -0.067, 0 µs; -0.119 µs at ff_hot_3v0_low, mim = 1.15
     - no: over 0.05 µs at the hot corners
   * - the same without the half share
     - 33.7 (busy)
     - startup_us 0, -0.331, 0 µs
     - no
   * - run ends at ten settled periods lasting the whole start-up
     - 37.6
     - startup_us 0, 0, 0 µs; also 0 at ss_hot_3v0_low and ff_hot_3v0_low,
       mim = 1.15
     - yes
   * - 2 ns largest step, alone
     - 57.2
     - startup_us -0.054, -0.005, +0.0001 µs
     - no: over 0.05 µs at tt and no time saved
   * - 2 ns largest step with the half-share settle rule
     - 37.4
     - startup_us -0.054 µs at tt
     - no

The rows marked busy ran beside other simulations and are only a guide. The
MOS-period changes were held to the present bench, whose MOS periods follow a
2 µs wait. The two-period and six-period versions read the fastest point's
MOS period 0.03 % to 0.05 % short, because the disturbance of the mode change
decays over about ten periods at the hot corners, so the wait could not be
replaced by two periods as planned.

The correction concerns the MIM mode. The present bench measured the three
MIM periods right after the first rising edge from the operating point. A run
of 40 MIM periods at eight points shows that the periods then still move by
up to 0.16 % at ss_hot_3v0_low, mim = 0.85 (the first reads 0.32 % short) and
0.11 % at ss_hot_3v6_low, and settle over about ten periods at the hot
corners, while tt moves by about 0.01 %. The count logic counts only after
1,024 cycles of ``en`` and over 8,192 cycles, so it sees the settled periods.
A second sign of the same fault: moving the starting voltage of ``cmim`` and
``sense`` by 0.02 % moved the fastest point's ratio error from 5.19 % to
5.67 % and its frequency by -0.45 %. With ten periods skipped in each mode
the bench agrees with a run that skips 30 within 0.003 % of ratio error at
tt, 0.043 % at ss_hot_3v0_low, 0.022 % at ss_hot_3v6_low and 0.008 % at
fs_hot_3v6_low (mim = 0.85), and with one that skips fourteen within 0.002 %
at sf_cold_3v0_high, mim = 1.15. At the fastest point one period already
scatters by about ±0.05 % from the next with the 1 ns step, so a 3-period
mean is not repeatable much below 0.02 % there. The old start also put the
idle MOS reference at the middle of the window rather than at the hold tap,
and it had drifted only from 1.87 V to 1.80 V towards its 1.74 V hold level
after some 35 periods at ss_hot_3v0_low, so the mode change began from a state
that the oscillator never reaches in use.

With the correction the ``osc`` bench costs about what it did, and only the
``startup`` bench is cheaper, by a third. Neither meets the plan's 11 s and
25 s at tt. The next lever is the design's own: the MOS reference holds 63 of
the 309 transistors (28 of them dummies), and fewer, larger units cut every
time point's cost (architecture, CI).

``.ci/run`` on a clean clone of commit 5e8ebb7, with an empty HOME and pinned
to cores 0 and 1 (``taskset -c 0,1``) of a machine with nothing else running,
passed in 40 min 39 s: 36 s of build and 40 min 03 s of test, of which the
oscillator's configuration took 26 min 55 s of spec (30 points of each
bench and 40 samples) and 10 min 26 s of faults (60 ``osc`` runs), 37 min 21 s
in all, against 40 min for 27 points at 7ebdb1e and the 20 minutes that the
plan asks for on the schematic.

.. list-table:: CI of commit 5e8ebb7 on two cores
   :header-rows: 1

   * - Stage
     - Time
   * - system packages, tools
     - 0 s
   * - build (``make -j2``, with the venv)
     - 36 s
   * - test: layout checks, calibration arithmetic, pytest (614 tests, 73 s)
       and ``signoff run signoff/primitives.toml`` (its checks 83 s)
     - 2 min 42 s
   * - test: ``signoff run signoff/calosc.toml``, spec
     - 26 min 55 s
   * - test: ``signoff run signoff/calosc.toml``, faults
     - 10 min 26 s
   * - whole run
     - 40 min 39 s

Bias source
-----------

``jc_bias en vdd vss nbias`` in ``blocks/calosc/calosc.spice`` is the
self-biased current source of MOS devices alone. Two copies serve the
oscillator, one for the comparators and one for the charge pump. Its output
is the diode-connected nfet W = 4 µm, L = 4 µm on ``nbias``, which carries
I_REF; every consumer mirrors it with the same unit.

``python3 -m jelcal.characterise`` runs the bias source's benches under
``blocks/calosc/benches`` at every corner of the oscillator's locked limits,
one ngspice thread and one folder under ``build/characterise`` for each run,
and prints their figures. It exits 2 when a run fails or a figure is missing
or garbled. The table below comes from that command on commit 0f31393, when
the source sat in a file of its own. Its devices have not changed since.

The core is a beta multiplier without a resistor. A 1:8 pair of nfets in weak
to moderate inversion puts 60 mV to 100 mV across an nfet in triode whose gate
sits on ``nbias``, so the loop settles at a fixed inversion level and I_REF
follows mobility times the square of the thermal voltage, which rises with
temperature, as the pump's source should. A pmos mirror of self-cascoded units
(a long source-side half under a wide drain-side half) feeds the two pair
branches with I_REF / 5 each and the output diode with I_REF, so the source
draws 1.4 I_REF in all. With ``en`` low the mirror's gate is held at ``vdd``
and the pair and the output at ``vss``. The start-up node is charged high
while ``en`` is low, and also through a weak branch whenever the loop is dead
with ``en`` high. It pulls the mirror's gate down until the slow node of the
loop reaches its running level, and then an nfet holds it at 0 V, so no
start-up branch carries more than leakage while the loop runs.

The design was found by a study with its own benches, outside the
repository. Its loop-gain check (0.71 to 0.75 at low frequency, largest at DC,
at every corner), the restart after a short ``en`` pulse, the supply ramp
with ``en`` tied high and 60 mismatch samples (4.1 % sigma of I_REF at tt) were
not rerun here and are not repeated as results. The benches below were.

.. list-table:: Devices of jc_bias
   :header-rows: 1

   * - Devices
     - Type
     - W (µm)
     - L (µm)
     - Count
   * - enable inverter
     - pfet, nfet
     - 1
     - 0.5
     - 1 each
   * - mirror, source halves
     - pfet
     - 4
     - 8
     - 7
   * - mirror, drain halves
     - pfet
     - 20
     - 1
     - 7
   * - pair (diode side, eight-fold side)
     - nfet
     - 40
     - 2
     - 1 and 8
   * - cascode
     - nfet
     - 10
     - 1
     - 1
   * - triode device
     - nfet
     - 4.65
     - 8
     - 1
   * - output diode
     - nfet
     - 4
     - 4
     - 1
   * - off-state pull-up and pull-downs
     - pfet, nfet
     - 1
     - 0.5
     - 1 and 2
   * - start-up (charge, sense, hold, inject, gate)
     - pfet, nfet
     - 0.42 to 2
     - 0.5 to 4
     - 6

.. list-table:: jc_bias at the oscillator's corners
   :header-rows: 1

   * - Corner
     - I_REF (µA)
     - Supply (µA)
     - Supply, en low (nA)
     - Start-up (µs)
   * - tt
     - 10.08
     - 14.08
     - 0.053
     - 1.71
   * - ss_cold_3v0_high
     - 8.834
     - 12.34
     - 0.040
     - 1.60
   * - ss_hot_3v6_low
     - 11.31
     - 15.80
     - 0.415
     - 1.82
   * - ff_hot_3v0_low
     - 11.32
     - 15.80
     - 1.80
     - 1.80
   * - ff_cold_3v0_low
     - 8.662
     - 12.09
     - 0.040
     - 1.61
   * - ff_cold_3v6_low
     - 8.723
     - 12.17
     - 0.048
     - 1.58
   * - ff_hot_3v6_high
     - 11.37
     - 15.88
     - 2.13
     - 1.78
   * - sf_cold_3v0_high
     - 8.418
     - 11.75
     - 0.041
     - 1.71
   * - fs_hot_3v6_low
     - 11.47
     - 16.03
     - 0.227
     - 1.78

I_REF is the current of one W = 4 µm, L = 4 µm consumer with its drain at
1.5 V (``bias_dc``). Start-up (``bias_startup``) runs from ``en`` rising, with
every node at 0 V, to the last moment I_REF lies outside 2 % of its value at
12 µs. The start-up injection device carries under 1.4 pA once the loop runs at
every corner. The supply is 1.40 times I_REF at every corner, the ratio of the
mirror's branches, and the supply budget of 30 µA for the pump's source and
20 µA for the comparators' source holds with 16.0 µA at worst. A consumer draws
under 7 pA with ``en`` low (``bias_off``).

Open points of the bias source, from the study and not rerun here: I_REF
overshoots to about four times its final value for a few hundred nanoseconds
after ``en`` rises, which the pump must tolerate, and it goes as roughly the
cube of the triode device's width, so the extracted width matters. Benches
that mirror ``nbias`` use ngspice's gear integration, because the study saw
trapezoidal integration show a false drift of a few percent in the mirrored
current.

Threshold generator
-------------------

``jc_thresholds vdd vss en v1 v2 vhold`` holds two split triode ladders
between vdd and vss. Each has eleven pfets at the top, with their gates on vss
and each well on its own source, and eleven long nfets below, with their gates
on ``en``. The nfets cut the ladder when ``en`` is low, so the generator then
draws no current and every tap rises to vdd. V2 and V1 are the two ends of the
ninth pfet of the first ladder, which sets the window. The second ladder, at
three quarters of the width, gives ``vhold`` at the level of V1 and shares only
the supplies and ``en`` with the first, so the charge that a mode change puts
on ``vhold`` does not reach the comparators. Two nfet gate capacitors of
W = 20 µm, L = 18 µm (about 2 pF) sit on each of V1 and V2.

.. list-table:: Devices of jc_thresholds
   :header-rows: 1

   * - Devices
     - Type
     - W (µm)
     - L (µm)
     - Count
   * - upper ladder, vdd to V2
     - pfet
     - 4
     - 5
     - 8
   * - window, V2 to V1
     - pfet
     - 4
     - 4.6
     - 1
   * - under V1
     - pfet
     - 4
     - 4.5
     - 2
   * - enable and lower ladder
     - nfet
     - 4
     - 10
     - 11
   * - hold ladder, vdd to its window
     - pfet
     - 3
     - 5, 4.6
     - 8, 1
   * - hold ladder, under vhold
     - pfet
     - 3
     - 4.54
     - 2
   * - hold ladder, enable and lower part
     - nfet
     - 3
     - 10
     - 11
   * - decoupling on V1 and on V2
     - nfet
     - 20
     - 18
     - 2 each

The window that the oscillator actually swept on ``cmos`` runs from 1.719 V to
1.922 V at ff_hot_3v0_low and from 2.077 V to 2.325 V at ff_cold_3v6_low, and
its width stays between 0.162 V and 0.249 V at every point (Results). The
thresholds follow vdd roughly, not in proportion: at tt V1 is 1.924 V, 0.583
vdd. The ratio does not need them to be exact, because a threshold only moves
the window, and the MOS reference's nonlinearity over every swept window is
under 0.005 %.

The ladder was sized in a study outside the repository, on the schematic at
the nine corners and at tt with 3.0 V and 3.6 V. Those figures were not rerun
here. They were: V1 within -0.107 V to +0.144 V of 0.595 vdd, the window
0.163 V to 0.234 V, 7.4 µA to 18.1 µA for both ladders, under 10 nA with
``en`` low, settling within 2 mV in 1.5 µs to 4.9 µs after ``en`` rises,
``vhold`` within 2.4 mV of V1, and a window sigma of 0.6 mV over 20 mismatch
seeds at tt. A 2 V step through 20 fF into V1 or V2 moves it by about 18 mV
and takes 0.4 µs to 1.7 µs to return within 1 mV. More decoupling would
reduce the step but delays the settling after ``en`` beyond 10 µs. In the
oscillator, V1 moves by 0.64 mV at most after a mode change (Mode change).

Ladders studied first
~~~~~~~~~~~~~~~~~~~~~

The plan asks for thresholds V1 and V2 that track vdd, at 0.595 · vdd and
(0.595 + 0.2 / 3.3) · vdd (calibration arithmetic, Window), built of
nfet_g5v0d10v5 and pfet_g5v0d10v5 alone. Four MOS-only ladders between vdd
and vss were simulated at five corners and at tt with 3.0 V and 3.6 V by
``python3 blocks/calosc/study/threshold_ladders.py`` (commit 0f31393).

.. list-table:: MOS-only ladders
   :header-rows: 1

   * - Ladder
     - Division
     - Current
   * - 16 transmission gates (nfet 0.42/20 µm on vdd, pfet 1.2/20 µm on vss, wells on vdd)
     - the tap nearest 0.6 vdd moves from 0.588 vdd (sf, 3.0 V, -40 °C) to
       0.696 vdd (ss, 3.0 V, -40 °C); the middle of the ladder has a dead zone
       where both devices are weak
     - 0.43 µA to 0.68 µA
   * - 12 pfet in triode (1/20 µm, gates on vss, each well on its own source)
     - the third tap moves from 0.590 vdd (fs, 3.6 V, 125 °C) to 0.687 vdd
       (sf, 3.0 V, -40 °C)
     - 0.28 µA to 0.44 µA
   * - 3 diode-connected pfet (1/4 µm, each well on its own source)
     - exactly 1/3 and 2/3 of vdd at every corner
     - 0.51 nA (sf, 3.0 V, -40 °C) to 0.84 µA
   * - 5 diode-connected pfet (1/4 µm, each well on its own source)
     - exactly 1/5 to 4/5 of vdd at every corner
     - 0.6 pA (ss and sf, 3.0 V, -40 °C) to 20 nA

Identical diode-connected devices, each in its own well, divide vdd exactly at
any inversion level, because they carry one current at one operating point.
With thick-oxide devices at 3.0 V and -40 °C each device of a five-step ladder
sits 0.6 V from a threshold near 1.1 V, so the ladder carries under a
picoampere. It could not charge the comparator inputs and the hold tap's
gate within the 20 µs start-up limit, nor hold them against the comparators'
kickback. Ladders that carry a useful current (transmission gates, triode
devices) divide vdd by a ratio that moves by about 0.1 vdd over the corners,
because each device's resistance follows its own gate voltage and body bias.

The thresholds therefore cannot follow vdd in proportion with the allowed
devices at a useful current. Two ways remain, and the choice is open:

* Thresholds at a fixed distance under vdd, for example V2 one diode drop of a
  biased pfet under vdd and V1 a further fixed step below. They follow vdd one
  to one, and the window stays near 0.2 V at every supply, which narrows the
  frequency spread. The calibration arithmetic's window model (fractions of
  vdd) and the ``moscap`` bench would then follow the same form.
* A divider of the kit's poly resistors, which the issue for the oscillator
  does not allow inside the block, buffered for the hold tap.

Whichever is taken, the error of equations (24) to (26) stays negligible
anywhere in the allowed span of V1 (calibration arithmetic, Window), because
the MOS reference is in strong inversion there. A threshold that does not
follow vdd exactly only moves the window, which the ratio cancels, and the
frequency, which the max_frequency row holds.

Comparator study

Comparator
----------

``jc_comparator inp inn out en enb vdd vss nbias`` is an nfet input pair with
a pfet mirror load, a pfet common-source second stage against a bias sink, and
two inverters. While ``out`` is low (the comparator waits for its crossing) an
inverter of ``out`` switches in a third tail unit and two short sinks on the
second stage. The second stage is then off, so those sinks conduct only during
the crossing and speed up the falling edge of its node. Once ``out`` is high,
the static current falls back to two tail units and the long sink. Every
current is a mirror of I_REF, so none grows with the first stage's resting
level. With ``en`` low the tail and the sinks are cut, the first stage's
output is pulled to vdd and the second stage's output to vss.

.. list-table:: Devices of jc_comparator
   :header-rows: 1

   * - Devices
     - Type
     - W (µm)
     - L (µm)
     - Count
   * - input pair, two units for each side
     - nfet
     - 1
     - 0.5
     - 4
   * - mirror load
     - pfet
     - 0.42
     - 0.5
     - 2
   * - tail, two units always and one while armed
     - nfet
     - 4
     - 4
     - 3
   * - tail enable, armed tail switch
     - nfet
     - 4, 2
     - 0.5
     - 1 each
   * - second stage
     - pfet
     - 1
     - 0.5
     - 1
   * - second-stage sink, always on
     - nfet
     - 0.42
     - 2
     - 1
   * - second-stage sinks while armed, and their switch
     - nfet
     - 0.42, 1.5
     - 0.5
     - 2 and 1
   * - sink enable
     - nfet
     - 1
     - 0.5
     - 1
   * - armed inverter, off-state pull-up and pull-down
     - nfet, pfet
     - 0.42
     - 0.5
     - 4
   * - output inverters
     - nfet, pfet
     - 0.42; 0.42 and 0.84
     - 0.5
     - 4

The comparator was chosen in a helper's study on a ramp bench outside the
repository: ``inn`` at 0.65 vdd, ``inp`` ramped at 2.8 mV/ns and 3.9 mV/ns
(the MOS and MIM slopes at the fastest corner of the design before it), and
the effective delay taken as the change of the trip point over the change of
slope. Those figures were not rerun here. Over the nine corners the effective
delay is 1.11 ns to 1.50 ns, against 1.94 ns to 2.42 ns for the comparator
that the oscillator used before (input pair of W = 3 µm, load of
W = 0.42 µm, L = 0.5 µm, one W = 4 µm, L = 4 µm sink and no armed current).
The trip point lies between -23 mV and +21 mV of balance over the corners,
the comparator releases 25 mV to 59 mV below its trip point, and it draws
23.7 µA to 34.0 µA while armed, 18.3 µA to 24.4 µA once tripped and under
2.1 nA with ``en`` low. The offset is the same in both modes and cancels in
the ratio. Cross-coupled loads with hysteresis, a current-starved latch and
positive feedback from the first inverter were all slower on the same bench
(1.6 ns to 3.9 ns), because they raise the impedance of the node that must
move first. In the oscillator the loop delay is 2.1 ns to 2.4 ns (Loop delay),
above the 1.25 ns budget; the study found no sizing of this structure below
about 1.2 ns on the ramp bench within 35 µA.

Comparator studied first
~~~~~~~~~~~~~~~~~~~~~~~~

A comparator of the planned topology was sized in a study outside the
repository, on the schematic only: an NMOS input pair from the pair primitive
(four units of 3 µm × 0.5 µm in ABBA) with a PMOS mirror load, a PMOS
common-source second stage against one ``nbias`` unit, and two inverters,
about 2 I_REF of supply. None of it is in the repository, and its figures were
not rerun here. They bear on the loop-delay budget, so they are recorded.

* At I_REF = 10 µA the delay from the input crossing to the output at vdd / 2
  meets 1.25 ns at 5.8 mV/ns at most corners, but only because the second
  stage trips 9 mV to 20 mV before balance.
* That offset shifts the trip point equally in both modes and cancels in the
  ratio. The part of the delay that grows with the ramp slope does not cancel,
  and the study found it at 2.3 ns to 3.1 ns on the schematic and 3.0 ns to
  4.4 ns with estimated junction and wiring capacitance.
* At 0.6 I_REF the measured delay misses 1.25 ns at every corner. Offset
  sigma over 30 mismatch copies at tt is 7 mV to 8 mV.
* Minimum-size devices gave about 2.0 ns and four times the current about
  1.8 ns of slope-dependent delay.

The budget of finding R1 (1.25 ns per threshold) should therefore be read as a
budget on the slope-dependent delay, and this topology misses it by about a
factor of two. A faster structure (positive feedback or hysteresis in the
first stage, or fewer high-gain nodes) is needed. The choice is open, like the
threshold generator's, and the oscillator's design must take both.
