Calibration oscillator
======================

``calosc`` is a charge-pump relaxation oscillator that compares the MIM
capacitor with a MOS reference capacitor. One capacitor at a time is
connected to the pump. A current I_B charges it from V1 to V2 and discharges
it back to V1. One comparator watches the capacitor against a reference that
is switched to V2 while the capacitor charges and to V1 while it discharges,
so the comparator's output reverses the current at both thresholds and
``osc`` is high while the capacitor charges. Because the same current,
thresholds and comparator serve both modes, the ratio of the two periods
estimates C_MIM / C_MOS, and the comparator's offset moves both thresholds
alike and leaves the window. The schematic is
``blocks/calosc/calosc.spice``. The block's layout is the next build step.
Figures below are schematic figures, except in Loop after leaf extraction and
Leaf cells on extracted netlists, which run the schematic's top level with
the leaf cells and arrays taken from their extracted layouts.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vdd
     - supply
     - 3.0 V to 3.6 V, held at one value through both count windows of a
       calibration: the period grows with vdd by 0.27 % to 0.40 % for each
       10 mV (fs_hot and ff_cold locked points, 3.0 V against 3.6 V, both
       modes, Results)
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
     - XBC (comparator), XBP (pump)
     - two copies of ``jc_bias``, each with its own start-up circuit (Bias
       source, below); I_REF = 10.04 µA at tt
   * - charging mirror
     - XCM0 in XPUMP
     - nfet W = 2 µm, L = 4 µm on the pump source's output diode (half of
       that unit), so it carries I_REF / 2; the one leg that sets both pump
       currents
   * - pump mirrors
     - XPD, XPC, XU0 to XU2; XND, XD0 to XD2, in XPUMP
     - pfet diode and copy W = 5 µm, L = 2 µm; three pfet units of 10 µm as
       the up source; nfet diode W = 2 µm, L = 2 µm and three units of 4 µm as
       the down sink, so I_B = 3 I_REF (27.0 µA up and 30.3 µA down at tt)
   * - pump steering
     - XSUP, XSUD (pfet W = 2 µm, L = 0.5 µm); XSDP, XSDD (nfet W = 1 µm, L = 0.5 µm); XDU, XDL, in XPUMP
     - both sources run all the time; the up current goes to ``pump`` or
       through an nfet diode (XDU, 0.42 µm by 0.9 µm) to vss, the down current
       comes from ``pump`` or through a pfet diode (XDL, 7 µm by 1 µm) from
       vdd. The switches to ``pump`` take ``hi`` and the dump switches take
       ``lo``, one inverter later
   * - capacitors
     - XCMIM, XCMOS
     - ``jc_mimarray_u9x9_r6c10_cc`` (top plate on ``cmim``, bottom plate on
       vss) and ``jc_mosarray_n_w21l18p7_r3c3`` (gate on ``cmos``), a 3 × 3
       array of W = 21 µm, L = 18.70 µm units in a ring of 16 dummies
   * - select gates
     - XTPM, XTPO (pump), XTSM, XTSO (sense), XTHM, XTHO (hold)
     - ``jc_tgate``, nfet W = 2 µm and pfet W = 4 µm, L = 0.5 µm; a
       cross-coupled NOR pair with two inverters of delay on each side makes
       the select signals break before make, and each idle capacitor is held
       at ``vhold``
   * - thresholds
     - XTH
     - ``jc_thresholds``, two split triode ladders (Threshold generator)
   * - comparator
     - XCMP (``sense`` against ``vref``, output ``hi``)
     - ``jc_comparator`` (Comparator); ``hi`` is high once ``sense`` is
       above ``vref``, and the pump then discharges
   * - reference switch
     - XRH (``v2`` to ``vref``), XRL (``v1`` to ``vref``)
     - ``jc_tgate`` driven by ``lo`` and ``lob``, so ``vref`` is V2 while the
       pump charges and V1 while it discharges
   * - output and inverters
     - XC1 (``hi`` to ``lo``), XC2 (``lo`` to ``lob``), XO1 (``lob`` to
       ``osc``)
     - ``jc_inv``; ``osc`` is high while the pump charges

Every part but the two capacitor arrays, which come from the library, is an
instance of a leaf cell of the schematic. The charging mirror, the pump
mirrors and the steering switches form ``jc_pump`` (instance XPUMP), whose
inner nets are the mirror gates ``pd`` and ``nd`` and the steering nodes
``pu`` and ``pl`` (``xpump.pd`` and so on from the top cell). The grouping
changed no device, size or connection (``tests/test_netlist_grouping.py``
compares the flattened devices with those of the schematic before it), and
``signoff run signoff/calosc.toml`` on commit 67dba6b wrote a values file
identical byte for byte to that of the run on 5866bca, before the grouping.

.. list-table:: Ports of jc_pump
   :header-rows: 1

   * - Port
     - Net in calosc
     - Description
   * - en, enb
     - en, enb
     - enable and its complement; en low pulls ``pd`` to vdd and enb high
       pulls ``nd`` to vss, which stops both pump currents
   * - nbias
     - nbp
     - gate of the charging mirror XCM0, from the pump bias source
   * - hi
     - hi
     - gates of the switches to ``pump`` (XSUP, XSDP); low charges
       ``pump``, high discharges it
   * - lo
     - lo
     - gates of the dump switches (XSUD, XSDD)
   * - pump
     - pump
     - output to the selected capacitor
   * - vdd, vss
     - vdd, vss
     - supplies and bulks

The comparator and its reference switch form the latch of the loop. When
``hi`` rises at V2, the reference drops to V1 one inverter later, so the
comparator's input swings 0.2 V the way it has just decided, and the decision
holds while ``sense`` turns. With ``en`` low the comparator holds ``hi`` low,
so the loop rests in its charging state with the reference at V2, while the
pump's sources are off. Two orderings matter in the switch. ``lo`` switches it
one inverter before ``lob``, and the charge that its gates couple into
``vref`` then pushes the reference away from ``sense`` at both thresholds.
With the switch driven from the comparator's first inverter, which reverses
that order, the loop chattered at about 1 ns after each decision in trials on
the working tree (Loop delay). The overlap of the two gates during a switch
moves a little charge between V1 and V2 at every reversal, which shows as a
ripple of up to 5.3 mV on V1 in the ``osc`` bench's disturb figures (Mode
change).

.. list-table:: Logic cells
   :header-rows: 1

   * - Cell
     - nfet W / L (µm)
     - pfet W / L (µm)
   * - jc_inv
     - 1 / 0.5
     - 2 / 0.5
   * - jc_nor2
     - 1 / 0.5, two in parallel
     - 4 / 0.5, two in series
   * - jc_tgate
     - 2 / 0.5
     - 4 / 0.5

The MOS reference is sized on extracted values, to the capacitance that the
loop charges on ``cmim``. The oscillator's MIM array extracts to 10.267 pF
between its plates (primitives run), and its top plate has another 27.5 fF to
vss in the same extraction, so the loop charges 10.2946 pF. The reference is a
3 × 3 array of W = 21 µm units with its ring of 16 dummies, 25 devices where
the earlier 5 × 7 array of W = 10 µm, L = 9.925 µm units had 63 and extracted
to 10.274 pF. W = 21 µm lies in the kit's model bin from 20 µm up and L in the
bin from 8 µm to 20.2 µm, both clear of a bin edge. At L = 18.65 µm the array
extracted to 10.265 pF, which matched the plates alone and lay 0.28 % under
what the loop charges. At L = 18.70 µm it extracts to 10.293 pF, 0.02 % under.
These values come from an AC deck at tt, 0.625 vdd (2.0625 V) and 1 MHz on the
extracted netlists of ``signoff run signoff/calosc.toml --only drc,lvs,pex``
on commit ac44591. On the schematic the two arrays are 10.047 pF and
10.173 pF, so the schematic runs of the oscillator see the reference 1.26 %
above the MIM array, which adds about 1.26 points to the ratio error where
the estimate reads low and takes as much off where it reads high (Results).
The larger units take 12,654 µm² (106.65 µm × 118.65 µm in the built GDS)
against 9,681 µm² for the 5 × 7 array, 31 % more, because the dummies grow
with them.

Every study figure below (operating point, pump currents, supply by branch,
loop delay, period equation and pump node) comes from ``python3
blocks/calosc/study/loop.py`` on the ``osc`` waveforms of the run named in
Results.

Charge pump and frequency
-------------------------

The pump current and the window set the fastest frequency, which must stay
at or under 16 MHz and must pass 16 MHz when the charging mirror is doubled.
The pump has three I_REF units in each source, set by a charging mirror of
half a unit. On the schematic the fastest point runs at 11.63 MHz
(fs_hot_3v0_low, mim = 0.85, MIM mode) and the doubled charging mirror
reaches 23.08 MHz there (Planted faults). The slowest mode runs at 5.24 MHz
(sf_cold_3v0_high, mim = 1.15, MIM mode). The pump current was set on the leaf-extracted
netlist, where the loop delay lengthens each period: 10.60 MHz at the fastest
point, inside the 9.5 MHz to 11.5 MHz of that design's targets (Loop after
leaf extraction).

.. list-table:: Operating point at tt, 3.3 V, with the sense node held at 0.625 vdd
   :header-rows: 1

   * - Net
     - Voltage (V)
   * - nbc, nbp (bias outputs)
     - 1.2482
   * - xpump.pd (pump pfet diode)
     - 1.9848
   * - xpump.nd (pump nfet diode)
     - 1.1052
   * - v1, v2
     - 1.9246, 2.1325
   * - vhold
     - 1.9232
   * - comparator tail
     - 1.0339
   * - comparator first-stage nodes a (``vref`` side), b (``sense`` side)
     - 1.8275, 1.7998
   * - pump source mirror gate (XBP)
     - 1.7824
   * - pump source start-up node (XBP)
     - 0.0000

The operating point comes from ``python3 blocks/calosc/study/loop.py
operating`` and the pump currents from its ``period`` part, which holds the
pump node at the middle of the window with the steering gates driven from
sources. The comparator's second-stage node ``y`` is left out of the table:
with the sense node held, the DC solution of the loop puts it at its balance
point (1.52 V), which the running oscillator only passes through.

.. list-table:: Supply current by branch, MIM mode, mim = 1.0 (µA)
   :header-rows: 1

   * - Branch
     - Budget
     - tt
     - ff_hot_3v6_high
     - ss_cold_3v0_high
   * - pump bias source and its start-up
     - 30
     - 14.02
     - 15.82
     - 12.28
   * - charging mirror and pump
     - 50
     - 52.70
     - 61.26
     - 44.90
   * - comparator bias source
     - 20
     - 14.02
     - 15.82
     - 12.28
   * - comparator
     - 75
     - 76.39
     - 103.23
     - 59.29
   * - threshold generator with hold ladder
     - 20
     - 10.94
     - 10.96
     - 9.72
   * - reference switch, select gates and output
     - 20
     - 0.66
     - 0.77
     - 0.52
   * - total
     - 215
     - 168.73
     - 207.86
     - 138.99

Each branch has its own 0 V source in a copy of the top cell made by
``python3 blocks/calosc/study/loop.py supply``, and its current is averaged
over three whole periods after 1 µs, on the headers of the run named in
Results and in its compatibility mode. Two branches draw more than the
plan's table gives them at ff_hot_3v6_high (``jelcal:supply_branches``). The
charging mirror and pump draw 61.3 µA against 50 µA, because both pump
currents run all the time and one of them is dumped through its diode. The
comparator draws 103.2 µA against 75 µA, and 76.4 µA at tt: its first
inverter sits at its trip point and draws a current that no bias sets
(Comparator), so the architecture's bounded current for every stage does not
hold there. That branch grows by 1.35 times from tt to ff_hot_3v6_high, far
from the fifteenfold of an inverter at a first stage's resting level, because
the feedback gate sets the inverter's input at the inverter's own trip point
and not at another stage's level. The
total, 207.9 µA, is under the 215 µA budget, and the supply_current row (at
most 250 µA) reads 208.8 µA at worst over the eleven locked corners
(Results); on the leaf-extracted netlist it reads 211.5 µA (Loop after leaf
extraction).

Loop delay
----------

The ratio error from the loop delay comes from the part of the delay that
does not scale with the capacitor. The oscillator's own periods give it: at
one corner, T_MIM = 2 (mim · τ + 2 t_d) is a straight line in mim, and its
intercept is four loop delays. The waveforms also give, for each reversal,
the time from the sense node's crossing of the threshold, at the threshold's
level at that moment, to the turn of the selected capacitor's voltage, where
lines fitted to the ramps each side of it meet. That time includes the
comparator's trip offset, which is the same in both modes and cancels in the
ratio, so only its change with the slope counts. Both figures come from
``python3 blocks/calosc/study/loop.py --corner CORNER delay`` on the ``osc``
waveforms of the run named in Results.

.. list-table:: Loop delay per threshold from T_MIM at the three MIM points, schematic
   :header-rows: 1

   * - Corner
     - t_d (ns)
     - MOS half period without delay (ns)
     - Ratio error from the delay alone at k = 0.742 (%)
   * - ss_hot_3v0_low
     - 0.758
     - 62.09
     - 0.83
   * - fs_hot_3v0_low
     - 0.797
     - 56.11
     - 0.96

.. list-table:: Delay from the sense node's crossing to the turn of the capacitor's voltage, schematic (ns)
   :header-rows: 1

   * - Point
     - Mode
     - ss_hot_3v0_low, upper and lower
     - fs_hot_3v0_low, upper and lower
   * - mim 0.85
     - MIM
     - 1.133, 1.165
     - 1.711, 0.118
   * - mim 0.85
     - MOS
     - 1.370, 1.200
     - 2.037, -0.153
   * - mim 1.15
     - MIM
     - 1.350, 1.223
     - 2.020, -0.132

At fs_hot_3v0_low the comparator trips about 3 mV above both thresholds,
which adds about 1.1 ns at the upper threshold and takes about 1 ns from the
lower one; the offset moves both alike and cancels in the ratio. The delays of the two
modes differ by at most 0.33 ns, and from them alone the study puts the ratio
error at mim = 0.85 at 0.97 % (ss_hot_3v0_low) and 1.12 % (fs_hot_3v0_low).

On the schematic the fitted delay is 0.76 ns to 0.80 ns, inside the 1.25 ns
budget of findings R1 and U2. After leaf extraction it is 2.2 ns to 2.3 ns,
over the 2.0 ns target of that netlist (Loop after leaf extraction), so
``jelcal:loop_delay`` stays open. The comparator's output stage drives the
reference switch from ``lo``, one inverter after ``hi``: driven from the
comparator's first inverter, which reverses the order in which the switch's
gates turn, the loop chattered at about 1 ns after each decision in an
earlier trial of two inverters. Earlier loops and their delays are in the
repository's history.

Loop after leaf extraction
--------------------------

The block's layout adds only the top-level wires to the leaf cells, so the
loop is designed on the leaf-extracted netlist: the schematic's top level
with every leaf cell and both arrays taken from ``signoff extract
signoff/calosc.toml``. ``python3 blocks/calosc/study/extracted.py run``
writes it into ``build/leafext`` and runs the benches on it with ``signoff
sim --schematic`` (README). Every figure of this section comes from that
command on commit c78f18c unless a row names another run:

.. list-table:: Runs on the leaf-extracted netlist, commit c78f18c
   :header-rows: 1

   * - Run
     - Command
   * - locked points and samples
     - ``extracted.py run -j 3 osc startup`` (33 points, 40 samples at tt,
       ss_hot_3v0_low and fs_hot_3v0_low with the lock's seed)
   * - second draw
     - ``extracted.py run --build build/leafext_seed --corner
       ss_hot_3v0_low,fs_hot_3v0_low --seed 7 -j 2 osc``
   * - doubled mirror
     - ``extracted.py run --build build/leafext_dm --patch
       tests/faults/doubled_mirror.patch --corner
       fs_hot_3v0_low,ss_hot_3v0_low --samples 0 --at mim=0.85 -j 2 osc``
   * - corner grid
     - ``grid.py run --config build/leafext/calosc.toml --mim 0.85`` and
       ``--mim 1.15``, each ``-j 3``
   * - each cell alone
     - ``extracted.py run --schematic-cells CELLS --corner fs_hot_3v0_low
       --samples 0 --at mim=0.85 -j 1 osc``, one run for each row below
   * - loop delay and shared nodes
     - ``loop.py --run build/leafext/run --corner CORNER delay nodes``, and
       ``delay --fixed-pf 0.337``

.. list-table:: Targets on the leaf-extracted netlist
   :header-rows: 1

   * - Target
     - Found
   * - loop delay ≤ 2.0 ns per threshold at ss_hot_3v0_low and
       fs_hot_3v0_low
     - missed: 2.21 ns and 2.34 ns at ss_hot_3v0_low, 3.29 ns and 1.24 ns
       at fs_hot_3v0_low (MIM mode, mim = 0.85; upper and lower threshold)
   * - fastest point between 9.5 MHz and 11.5 MHz
     - 10.60 MHz (fs_hot_3v0_low, mim = 0.85)
   * - doubled charging mirror ≥ 17.6 MHz at the fastest point
     - 19.93 MHz (18.19 MHz at ss_hot_3v0_low)
   * - ratio error ≤ 4.5 % at the 33 locked points
     - 4.27 % (fs_hot_3v0_low, mim = 0.85); 4.11 % at ss_hot_3v0_low
   * - ratio error ≤ 4.5 % on the 135-corner grid at mim = 0.85 and 1.15
     - 4.27 % at mim = 0.85 (fs_hot_3v0_low; 2 of 135 over 4 %);
       2.36 % at mim = 1.15 (ss_cold_3v6_high; none over 4 %)
   * - 40 samples at each fast corner, lock's seed: ratio error ≤ 5 %,
       frequency ≤ 15 MHz
     - 4.41 % and 11.29 MHz (fs_hot_3v0_low; 80 samples 3.99 % to 4.41 %)
   * - the same with seed 7
     - 4.50 % and 11.36 MHz (80 samples 3.91 % to 4.50 %)
   * - supply current ≤ 215 µA
     - 211.5 µA (ff_hot_3v6_high, mim = 0.85); 213.1 µA at worst on the
       grid (ff_hot_3v6_low)
   * - start-up ≤ 10 µs
     - 4.44 µs (fs_hot_3v0_low, mim = 1.15)

Every row of the specification is met on this netlist as well: mos_nonlinearity
0.0053 %, ratio_error_mc 1.37 % at tt, ratio_error_5pct_yield 40 of 40. All
but the loop delay meet their targets. The loop delay's figures carry the
comparator's offset, which moves the upper and lower threshold's times in
opposite directions by the same voltage and so leaves the window; their mean
is 2.28 ns at ss_hot_3v0_low and 2.27 ns at fs_hot_3v0_low. That stays open
as ``jelcal:loop_delay``.

.. list-table:: Ratio error at fs_hot_3v0_low, mim = 0.85, with each cell extracted
   :header-rows: 1

   * - Netlist
     - Ratio error (%)
     - MIM period (ns)
   * - schematic
     - 0.68
     - 86.02
   * - both arrays extracted
     - 2.71
     - 88.78
   * - arrays and comparator extracted
     - 4.16
     - 94.32
   * - arrays and pump extracted
     - 2.74
     - 88.79
   * - arrays and transmission gate extracted
     - 2.87
     - 89.25
   * - arrays and inverter extracted
     - 2.72
     - 88.77
   * - arrays and bias source, threshold generator and nor2 extracted
     - 2.73
     - 88.39
   * - every leaf cell and both arrays extracted
     - 4.27 (ss_hot_3v0_low 4.11)
     - 94.33

On f0cfec4 the same rows read 1.61 %, 3.60 %, 6.77 %, 4.20 %, 3.72 % and
3.65 % to 3.60 %, and 7.37 % with everything extracted. The comparator now
adds 1.45 points to the arrays, against 3.17 before, and the pump 0.03,
against 0.60. The schematic reads lower than before (0.68 % against 1.61 %)
because its comparator is faster on the schematic too. The arrays add about
2 points, through the MIM array's top-plate wiring (0.248 pF on ``cmim``,
which does not follow the MIM point) and the MOS array's (0.119 pF on
``cmos``); that is the R12 term of the ratio budget.

Pump
~~~~

The pump's changes come from the leaf-extracted netlist. Its dumped currents
went to the rails, so each reversal swung the steering nodes ``pu`` and
``pl`` by over a volt, and their junctions and wiring took that charge from
the pump node. They now run through an nfet diode (0.42 µm by 0.9 µm) and a
pfet diode (7 µm by 1 µm), which sit near the window, and the ratio error at
fs_hot_3v0_low fell by 0.30 points. Both reference legs run at half a unit
(XCM0 2 µm by 4 µm, XPD and XPC 5 µm, XND 2 µm), each output unit twice
their width, which saves one I_REF unit of supply. The row builder had put
the track of ``hi`` beside the pump node's, 7.33 fF between them, and ``hi``
swings the full supply at each reversal: taking that capacitance out of the
netlist lowered the ratio error by 0.41 points. The pump is now drawn by the
column builder with the steering switches in the last column next to the
right edge.

.. list-table:: Pump and shared nodes on the leaf-extracted netlist
   :header-rows: 1

   * - Figure
     - Value
     - Target
   * - wiring on ``pump`` inside ``jc_pump``
     - 2.09 fF (16.53 fF drawn by the row builder)
     - ≤ 50 fF (V2)
   * - ``hi`` to ``pump``, ``lo`` to ``pump``
     - 0.36 fF, 0.36 fF
     -
   * - pump and sense nodes with both arrays removed, tt and
       fs_hot_3v0_low
     - 0.0913 pF, 0.0890 pF (either mode)
     - ≤ 0.15 pF (R10)
   * - top-plate wiring of the MIM array on ``cmim``
     - 0.248 pF
     -

The shared-node figure is ``loop.py nodes`` on the run's own netlist: an AC
source at 0.625 vdd on the pump node of a copy of the top cell without its
arrays, which sees the sense node through the selected gates. A second
figure comes from the loop itself: the period fit and the overshoot times
(below) agree when 0.373 pF is taken as fixed, against 0.248 pF + 0.089 pF
= 0.337 pF summed here, 0.036 pF apart.

Loop delay and pump current
~~~~~~~~~~~~~~~~~~~~~~~~~~~

``loop.py delay`` measures each threshold's delay from the sense node's
crossing of the threshold, at its level at that moment, to the turn of the
selected capacitor's voltage, where lines fitted to the ramps on each side
meet; the turn of that voltage is the reversal of the pump current.

.. list-table:: Loop delay per threshold on the leaf-extracted netlist, mim = 0.85 (ns)
   :header-rows: 1

   * - Corner
     - Mode
     - Upper
     - Lower
     - Crossing to ``hi``, upper and lower
   * - ss_hot_3v0_low
     - MIM
     - 2.214
     - 2.336
     - 1.956, 2.664
   * - ss_hot_3v0_low
     - MOS
     - 2.226
     - 2.414
     - 1.934, 2.788
   * - fs_hot_3v0_low
     - MIM
     - 3.291
     - 1.241
     - 3.007, 1.582
   * - fs_hot_3v0_low
     - MOS
     - 3.592
     - 1.031
     - 3.273, 1.416

From these delays alone the ratio error at mim = 0.85 would be 2.27 % at
ss_hot_3v0_low and 2.42 % at fs_hot_3v0_low. The fit of T_MIM against the
MIM point gives 3.005 ns and 2.922 ns per threshold, because the top-plate
wiring and the shared nodes do not follow the MIM point. With those
0.337 pF taken out (``--fixed-pf 0.337``) and the window's growth with the
MIM point counted, the fit gives 2.402 ns and 2.350 ns, against 2.299 ns and
2.252 ns from the overshoot times and 2.275 ns and 2.266 ns as the mean of
the measured upper and lower delays: the two methods agree within 0.13 ns
once the wiring term is out (V3).

The pump current and the delay were set together (V1). With the first
comparator drawing, a pump 10 % weaker (XCM0 3.6 µm wide) moved the fastest
point from 11.06 MHz to 9.85 MHz but raised the ratio error at
fs_hot_3v0_low from 4.68 % to 4.76 % and at ss_hot_3v0_low from 4.53 % to
4.60 %: the slower ramps lengthen the comparator's decision by more than the
longer period hides. The present pump's reference legs run a little weaker
than before (10.60 MHz against 11.10 MHz with the same comparator), which
keeps the fastest point inside 9.5 MHz to 11.5 MHz and the doubled mirror at
19.93 MHz.

.. list-table:: Design steps on the leaf-extracted netlist, mim = 0.85
   :header-rows: 1

   * - Loop
     - Ratio error, fs_hot_3v0_low (%)
     - Supply, ff_hot_3v6_high (µA)
     - Fastest point (MHz)
   * - f0cfec4: the first comparator, drawn by the row builder
     - 7.37
     - not read
     - 9.60
   * - c7bbfe0: transimpedance first inverter (0.84 µm, feedback gate
       4 µm), drawn by the column builder
     - 4.68 (ss_hot_3v0_low 4.53)
     - 252.2, over the limit
     - 11.06
   * - the same with the pump 10 % weaker
     - 4.76 (4.60)
     -
     - 9.85
   * - feedback gate 6 µm
     - 4.77 (4.58)
     - 233.5
     - 11.10
   * - feedback gate 7 µm
     - 4.98
     - 227.9
     - 11.10
   * - feedback gate 6 µm, reference legs at half a unit
     - 4.58
     - 218.5
     - 10.47
   * - and the dumped currents through diodes
     - 4.28 (4.09)
     - 218.2
     - 10.59
   * - and a first inverter of 0.66 µm
     - 4.38
     - 212.6
     - 10.55
   * - drawn, with the pump from the row builder
     - 4.70 (4.53)
     - 212.3
     - 10.41
   * - c78f18c: drawn, the pump by the column builder
     - 4.27 (4.11)
     - 211.5
     - 10.60

The rows between the drawn ones are copies of the extracted netlist with
their sizes edited in the copy, run through the ``osc`` bench with scripts
outside the repository; they are not rerun.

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
     - 1.9246 V, 2.1325 V
   * - mean C over the window
     - 10.1689 pF
   * - I_up, I_down
     - 27.004 µA, 30.279 µA
   * - t_upper, t_lower
     - 2.695 ns, -0.999 ns
   * - period from the equation
     - 151.50 ns
   * - period from the transient
     - 152.12 ns (equation -0.41 %)

The delays here run from the sense node's crossing of each threshold to the
turn of ``cmos``, the comparator's trip offset included, so they move the
window alike in both modes. The equation leaves out the 0.041 pF on the pump
and sense nodes (0.41 %) and the charge that the steering switches move at
each reversal. With the overshoots past each threshold over the slopes each
side of the turn in place of 2 (t_upper + t_lower), it gives 151.26 ns
(-0.57 %).

Ratio budget
------------

.. list-table:: Parts of the ratio error at k = 0.742
   :header-rows: 1

   * - Part
     - Budget (%)
     - Found (%)
     - Source
   * - loop delay, both thresholds
     - 1.8
     - 0.96 at fs_hot_3v0_low (0.83 at ss_hot_3v0_low) on the schematic;
       about 2.8 after leaf extraction, scaled from its fitted 2.35 ns
     - Loop delay; Loop after leaf extraction
   * - MOS reference over the window
     - 0.9
     - -0.87 to +0.68
     - calibration arithmetic, window drift over the ten corners first
       locked; inside the schematic figures
   * - parasitic on the shared nodes
     - 0.5
     - 0.14 (0.041 pF) on the schematic, 0.31 (0.091 pF) with the leaf
       cells extracted
     - ``loop.py nodes``
   * - mismatch, 40 samples at the fastest corners
     - 1.0
     - 0.69 (3 sigma of 0.23 at ss_hot_3v0_low; 0.03 at fs_hot_3v0_low)
     - ratio_error_mc_fastest, mim = 0.85
   * - count quantization
     - 0.3
     - 0.079 at the fastest point, 0.133 at the slowest
     - ratio_error_pct
   * - residual offset at tt
     - 0.3
     - 1.16 on the schematic, of which 1.26 is the reference's sizing on
       extracted values (-0.02 extracted, Circuit)
     - tt, mim = 1.0, less its quantization term
   * - top-plate wiring of the MIM array
     - 0.75
     - 0.75 (2.2 % of the device)
     - primitives run; not in the schematic
   * - total
     - 5.55
     - 2.83 on the schematic (ss_cold_3v0_high, mim = 1.15); 4.27 with the
       leaf cells and arrays extracted (fs_hot_3v0_low, mim = 0.85)
     - ratio_error

The shared-node capacitance is measured with both arrays taken out of a copy
of the top cell, by an AC source on the pump node at 0.625 vdd. On the
leaf-extracted netlist it is checked against the loop itself (Pump). Its
share of the ratio error is C_p (1 / k - 1) / C_MOS, with C_MOS = 10.17 pF.

The mismatch part counts the fast corners of the budget. At tt the 40 locked
samples spread more: 0.23 % to 2.26 %, with a standard deviation of 0.59 %
(Mismatch at the fastest corner).

The wiring term of finding R12 is 2.2 % of the MIM device in the extracted
array, against 1.6 % estimated. Because the reference is sized to the
extracted array at tt, it adds w (1 - k) / (k (1 + w)) with w = 0.022, that
is 0.75 % at k = 0.742, in the same direction as the delay term. On the
schematic fs_hot_3v0_low at mim = 0.85 reads 0.68 %, because the reference's
sizing offset of 1.26 % lowers the estimate there, which reads high. The
leaf-extracted netlist holds the extracted arrays, so it has neither that
offset nor a missing wiring term, and the same point reads 4.27 % there
before the block's own wires, which leaves 1.7 points of the 6 % limit for
them. The plan holds the schematic to 4 % at every locked point and at every
point of the grid (finding T5). It reads 2.83 % at worst at the locked
points and 20.50 % at one point of the grid (Results, Corner grid).

Mode change
-----------

The ``osc`` bench changes ``sel_mim`` within 5 ns after an upper crossing at
every point. The idle capacitor sits on the hold ladder, at the level of V1,
so the newly selected one starts at the lower threshold, and the loop, which
has just turned to discharge, turns back to charge within a few
nanoseconds. Over the run named in Results, ``hi`` and ``lo`` are never high
together for more than 0.14 ns, the crossover of one inverter. The bench's
disturb figures read up to 5.4 mV on V1 and 4.0 mV on V2 (ff_hot_3v6_high);
they are now the ripple that the reference switch leaves on the two taps at
every reversal (Circuit), about 5 mV from peak to peak and the same in
every period, not a disturbance of the mode change.

The comparator's offset moves the effective thresholds, and with it the
distance between the hold level and the effective lower threshold. A 3-sigma
offset is about 45 mV, so ``python3 blocks/calosc/study/loop.py offset``
puts an ideal source of +45 mV and of -45 mV in series with the comparator's
reference input of a copy of the run's netlist and runs both benches on it.
At +45 mV the capacitor starts 45 mV below the effective lower threshold, and
at -45 mV inside the window. The oscillator runs on in every case; only the
first half period after the change is longer or shorter.

.. list-table:: Comparator offset at the mode change (study, ``osc`` bench with ten periods skipped)
   :header-rows: 1

   * - Point
     - Offset
     - First MOS charging half period against the settled one
     - Ratio error (%)
     - Start-up (µs)
   * - ss_hot_3v0_low, mim 0.85
     - none
     - 69.01 ns against 67.73 ns (+1.9 %)
     - 0.57
     - 3.38
   * - ss_hot_3v0_low, mim 0.85
     - +45 mV
     - 83.95 ns against 67.98 ns (+23.5 %)
     - 0.53
     - 3.46
   * - ss_hot_3v0_low, mim 0.85
     - -45 mV
     - 67.15 ns against 67.49 ns (-0.5 %), after a 15.5 ns discharge
     - 0.50
     - 3.45
   * - tt, mim 1.0
     - none
     - 83.88 ns against 80.85 ns (+3.7 %)
     - 1.25
     - 1.78
   * - tt, mim 1.0
     - +45 mV
     - 100.60 ns against 81.08 ns (+24.1 %)
     - 1.22
     - 1.82
   * - tt, mim 1.0
     - -45 mV
     - 80.27 ns against 80.65 ns (-0.5 %), after a 14.1 ns discharge
     - 1.18
     - 1.73

The study runs the ``osc`` bench with ten periods skipped in each mode, since
its half periods after the mode change need more than the bench's three, on
copies of the netlist with a source of 0 V, +45 mV and -45 mV, on the
headers and netlist of the run named in Results. The second half period
after the change is within 0.2 % of the settled one in every case.

Settling
~~~~~~~~

``python3 blocks/calosc/study/loop.py drift`` runs the ``osc`` deck with 20
periods skipped in each mode at tt (mim 1.0) and at ss_hot_3v0_low (mim 0.85)
and takes the mean of every bias, pump and threshold net over each period,
and of the idle capacitor, which the select gates hold at ``vhold``. The
table gives each mean's departure from the mean of the mode's last five
periods after the first, second and third period. The MIM mode starts from
the operating point and the MOS mode from the mode change. Both parts of this
section ran on the headers and netlist of the run named in Results.

.. list-table:: Departure of each net's mean over periods 1, 2 and 3 from its settled level (mV; period in %)
   :header-rows: 1

   * - Net
     - tt, MIM
     - tt, MOS
     - ss_hot_3v0_low, MIM
     - ss_hot_3v0_low, MOS
   * - period
     - -0.0202, -0.0982, -0.0681
     - +2.0190, -0.0585, +0.0408
     - +0.3912, +0.1149, -0.0108
     - +0.8815, -0.0669, -0.0267
   * - ``nbc``
     - +0.006, +0.004, +0.003
     - -0.053, -0.001, -0.001
     - +0.007, +0.006, +0.005
     - -0.086, -0.001, -0.001
   * - ``nbp``
     - 0.000, 0.000, 0.000
     - 0.000, 0.000, 0.000
     - 0.000, 0.000, 0.000
     - 0.000, 0.000, 0.000
   * - ``xbc.pg``
     - -0.007, -0.005, -0.003
     - +0.003, +0.001, +0.001
     - -0.007, -0.006, -0.005
     - 0.000, +0.001, +0.001
   * - ``xbc.na``
     - +0.001, +0.001, +0.001
     - +0.001, 0.000, 0.000
     - +0.001, +0.001, +0.001
     - +0.002, 0.000, 0.000
   * - ``xbp.pg``
     - 0.000, 0.000, 0.000
     - 0.000, 0.000, 0.000
     - 0.000, 0.000, 0.000
     - 0.000, 0.000, 0.000
   * - ``xbp.na``
     - 0.000, 0.000, 0.000
     - 0.000, 0.000, 0.000
     - 0.000, 0.000, 0.000
     - 0.000, 0.000, 0.000
   * - ``xpump.pd``
     - 0.000, 0.000, 0.000
     - -0.282, 0.000, 0.000
     - -0.001, 0.000, 0.000
     - +0.210, 0.000, 0.000
   * - ``xpump.nd``
     - -0.001, 0.000, 0.000
     - +0.314, 0.000, 0.000
     - -0.001, 0.000, 0.000
     - -0.333, 0.000, 0.000
   * - ``xpump.pu``
     - -0.058, -0.068, -0.045
     - +0.205, -0.033, +0.028
     - -0.215, -0.013, +0.001
     - -2.501, -0.014, -0.025
   * - ``xpump.pl``
     - +0.032, -0.012, -0.010
     - -0.834, 0.000, +0.007
     - +0.091, +0.019, -0.008
     - +0.469, -0.018, -0.015
   * - ``xcmp.tail``
     - -0.040, -0.066, -0.042
     - +0.300, -0.021, +0.024
     - +0.177, +0.067, +0.002
     - -0.184, -0.089, -0.054
   * - ``v1``
     - -0.066, -0.021, -0.012
     - +0.182, +0.009, +0.004
     - -0.269, -0.026, +0.001
     - +0.285, -0.059, -0.061
   * - ``v2``
     - -0.010, -0.021, -0.013
     - -0.148, +0.005, +0.004
     - +0.394, +0.101, +0.033
     - -0.520, -0.125, -0.069
   * - ``vhold``
     - 0.000, 0.000, 0.000
     - +177.984, +152.261, +130.731
     - 0.000, 0.000, 0.000
     - +124.339, +112.813, +103.149
   * - ``vref``
     - +0.027, -0.018, -0.010
     - +1.676, +0.006, +0.002
     - +0.350, +0.082, +0.021
     - +0.600, -0.123, -0.066
   * - idle capacitor (``cmos``, then ``cmim``)
     - 0.000, 0.000, 0.000
     - +185.479, +157.670, +135.325
     - 0.000, 0.000, 0.000
     - +129.196, +115.310, +105.097

The bias nets of both bias sources (``nbc``, ``nbp``, and ``pg`` and ``na``
inside each) and the pump mirror's gates ``pd`` and ``nd`` in ``jc_pump``
move by less than 0.34 mV at the mode change and are within 2 µV from the
second period on. V1, V2 and ``vref`` take up to 0.52 mV from the reference
switch's first reversals and are within 0.07 mV after three periods. The
steering nodes ``pu`` and ``pl`` and the comparator's ``tail`` do not settle
to a level: their means move by up to 0.09 mV from one period to the next,
and the period with them.

``python3 blocks/calosc/study/loop.py settle`` runs the ``osc`` deck with
40 periods skipped in each mode at the same two points and compares each
period with the mean of the mode's last five.

.. list-table:: Periods of the settle run against the mean of the last five
   :header-rows: 1

   * - Point
     - Mode
     - First period off by
     - Largest deviation over the second half
   * - tt, mim 1.0
     - MIM, from the operating point
     - -0.081 %
     - 0.164 %
   * - tt, mim 1.0
     - MOS, after the mode change
     - +2.00 %
     - 0.197 %
   * - ss_hot_3v0_low, mim 0.85
     - MIM, from the operating point
     - +0.36 %
     - 0.072 %
   * - ss_hot_3v0_low, mim 0.85
     - MOS, after the mode change
     - +0.95 %
     - 0.023 %

The first period after the operating point or the mode change is off by up
to 2 %, and from the second on the periods scatter about their mean by up
to 0.2 % at tt, where the design of 50a4cec stayed within 0.01 %. The
scatter came with the changes of c7bbfe0 and c78f18c. In the waveform of a tt
sample (a 30-period copy of the ``osc`` deck of sample 2, run outside the
repository's commands; Mismatch at the fastest corner) the sense node lies
3.8 mV past the line of its earlier ramp 0.6 ns after ``hi`` rises and
6.3 mV after it falls, towards the new ramp, which includes the turn
itself. The study of Corner grid, which held the steering nodes' dump paths
at the pump node with ideal sources, changed the spread of the MOS periods
at tt from 0.18 ns to 0.03 ns over six periods, so the dump path takes part
in the scatter. The ``osc`` bench's three measured periods are therefore a
sample of a scattered period: ``loop.py skips`` puts its ratio error 0.077
points under that of a run that skips 30 periods at tt and 0.029 points over
it at ss_hot_3v0_low, against a bar of 0.02 points (Run time;
``jelcal:schematic_chatter``).

Results
-------

Every figure of this section comes from ``signoff run signoff/calosc.toml``
on the schematic of commit 9a13cec, whose design is that of c78f18c (the ten
locked corners and fs_hot_3v0_low, MIM points 0.85, 1.0 and 1.15, 40
mismatch samples at tt, ss_hot_3v0_low and fs_hot_3v0_low, and both faults),
with the comparator of the column builder and the pump with half-unit
reference legs. The MOS window drift is the only figure taken from another
run (calibration arithmetic). The tables of the 33 points and of the
doubled-mirror fault are written by ``python3 blocks/calosc/study/points.py
points`` and ``points.py fault`` from that run's folder.

.. list-table:: Rows on the schematic
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
   * - ratio_error
     - ≤ 6 %
     - 2.83 %
     - ss_cold_3v0_high, mim = 1.15
   * - ratio_error_mc (40 samples)
     - ≤ 6 %
     - 2.26 % (0.23 % to 2.26 %)
     - tt, mim = 0.85
   * - ratio_error_mc_fastest (40 samples at each corner)
     - ≤ 6 %
     - 0.92 % (0.16 % to 0.92 % at ss_hot_3v0_low, 0.61 % to 0.75 % at
       fs_hot_3v0_low)
     - ss_hot_3v0_low, mim = 0.85
   * - max_frequency_mc_fastest (40 samples at each corner)
     - ≤ 16 MHz
     - 12.63 MHz (10.14 MHz to 12.63 MHz at fs_hot_3v0_low, 9.22 MHz to
       11.50 MHz at ss_hot_3v0_low)
     - fs_hot_3v0_low, mim = 0.85
   * - mos_nonlinearity
     - ≤ 1 %
     - 0.0049 %
     - ss_hot_3v0_low, mim = 1.15
   * - max_frequency
     - ≤ 16 MHz
     - 11.63 MHz
     - fs_hot_3v0_low, mim = 0.85
   * - startup
     - ≤ 20 µs
     - 4.31 µs
     - fs_hot_3v0_low, mim = 0.85
   * - supply_current
     - ≤ 250 µA
     - 208.8 µA
     - ff_hot_3v6_high, mim = 0.85
   * - ratio_error_5pct (stretch)
     - ≤ 5 %
     - 2.83 %
     - ss_cold_3v0_high, mim = 1.15
   * - ratio_error_5pct_yield (stretch)
     - ≥ 0.96
     - 1.00 (40 of 40)
     - tt, mim = 0.85
   * - area
     - ≤ 100,000 µm²
     - no layout
     -

Every row is met on the schematic, the stretch rows too, and both faults are
caught (Planted faults). The worst point is ss_cold_3v0_high at mim = 1.15,
where the estimate reads low: the 3 × 3 MOS reference is sized on extracted
values and so stands 1.26 % above the MIM array on the schematic, which
lowers every estimate by about that much (Circuit). The design's targets were
set on the leaf-extracted netlist, where they are judged (Loop after leaf
extraction); on the schematic the run reads:

.. list-table:: Targets of the present design, on the schematic
   :header-rows: 1

   * - Target
     - Found
   * - ratio error ≤ 4.0 % at the 33 locked points and the 135 grid corners
       (mim = 0.85 and 1.15)
     - 2.83 % (ss_cold_3v0_high, mim = 1.15); grid 20.50 % at mim = 0.85
       (ss_room_3v0_high, a chatter), missed, and 3.37 % next; 2.88 % at
       mim = 1.15 (Corner grid)
   * - loop delay ≤ 1.25 ns at ss_hot_3v0_low and fs_hot_3v0_low (findings
       R1 and U2)
     - 0.76 ns and 0.80 ns
   * - charging mirror doubled ≥ 17.6 MHz at the fastest point
     - 23.08 MHz
   * - period's standard deviation ≤ 4.5 % over the 40 samples at
       ss_hot_3v0_low (finding U3)
     - 5.07 % (MIM) and 4.89 % (MOS), missed (Mismatch at the fastest
       corner)
   * - frequency ≤ 15 MHz over the samples at both fast corners
     - 12.63 MHz
   * - ratio error ≤ 4.5 % over those samples
     - 0.92 %
   * - ratio error ≤ 3 % over the 40 samples at tt
     - 2.26 %
   * - supply current ≤ 215 µA
     - 208.8 µA
   * - start-up ≤ 10 µs
     - 4.31 µs

.. list-table:: The 33 locked points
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
     - 7.76
     - 6.57
     - 0.8475
     - 0.8500
     - 0.40
     - 1.927 to 2.140
     - 169.0
     - 1.76
   * - tt
     - 1.0
     - 6.65
     - 6.57
     - 0.9884
     - 1.0000
     - 1.28
     - 1.927 to 2.139
     - 168.7
     - 1.78
   * - tt
     - 1.15
     - 5.74
     - 6.57
     - 1.1459
     - 1.1500
     - 0.48
     - 1.927 to 2.140
     - 169.3
     - 1.78
   * - ss_cold_3v0_high
     - 0.85
     - 7.14
     - 6.82
     - 0.9553
     - 0.9675
     - 1.37
     - 1.902 to 2.074
     - 139.3
     - 1.56
   * - ss_cold_3v0_high
     - 1.0
     - 6.10
     - 6.82
     - 1.1169
     - 1.1383
     - 2.00
     - 1.902 to 2.074
     - 139.0
     - 1.64
   * - ss_cold_3v0_high
     - 1.15
     - 5.35
     - 6.82
     - 1.2737
     - 1.3090
     - 2.83
     - 1.902 to 2.074
     - 139.0
     - 1.52
   * - ss_hot_3v6_low
     - 0.85
     - 9.19
     - 6.83
     - 0.7430
     - 0.7409
     - 0.38
     - 2.039 to 2.277
     - 190.3
     - 3.12
   * - ss_hot_3v6_low
     - 1.0
     - 7.86
     - 6.83
     - 0.8686
     - 0.8716
     - 0.46
     - 2.039 to 2.277
     - 189.8
     - 3.06
   * - ss_hot_3v6_low
     - 1.15
     - 6.87
     - 6.83
     - 0.9944
     - 1.0024
     - 0.91
     - 2.039 to 2.277
     - 189.4
     - 3.05
   * - ff_hot_3v0_low
     - 0.85
     - 10.84
     - 8.09
     - 0.7461
     - 0.7409
     - 0.79
     - 1.730 to 1.926
     - 180.6
     - 3.61
   * - ff_hot_3v0_low
     - 1.0
     - 9.27
     - 8.09
     - 0.8719
     - 0.8716
     - 0.13
     - 1.730 to 1.926
     - 180.0
     - 3.63
   * - ff_hot_3v0_low
     - 1.15
     - 8.11
     - 8.09
     - 0.9975
     - 1.0024
     - 0.58
     - 1.730 to 1.926
     - 179.6
     - 3.68
   * - ff_cold_3v0_low
     - 0.85
     - 9.04
     - 6.69
     - 0.7397
     - 0.7409
     - 0.26
     - 1.856 to 2.032
     - 148.6
     - 1.60
   * - ff_cold_3v0_low
     - 1.0
     - 7.74
     - 6.68
     - 0.8631
     - 0.8716
     - 1.08
     - 1.856 to 2.032
     - 148.2
     - 1.66
   * - ff_cold_3v0_low
     - 1.15
     - 6.77
     - 6.68
     - 0.9871
     - 1.0024
     - 1.64
     - 1.856 to 2.032
     - 148.0
     - 1.65
   * - ff_cold_3v6_low
     - 0.85
     - 7.18
     - 5.27
     - 0.7332
     - 0.7409
     - 1.16
     - 2.094 to 2.324
     - 191.8
     - 1.60
   * - ff_cold_3v6_low
     - 1.0
     - 6.13
     - 5.27
     - 0.8591
     - 0.8716
     - 1.57
     - 2.094 to 2.324
     - 191.3
     - 1.63
   * - ff_cold_3v6_low
     - 1.15
     - 5.35
     - 5.27
     - 0.9845
     - 1.0024
     - 1.93
     - 2.094 to 2.324
     - 190.8
     - 1.53
   * - ff_hot_3v6_high
     - 0.85
     - 7.26
     - 6.97
     - 0.9594
     - 0.9675
     - 0.95
     - 2.046 to 2.280
     - 208.8
     - 3.05
   * - ff_hot_3v6_high
     - 1.0
     - 6.20
     - 6.97
     - 1.1239
     - 1.1383
     - 1.38
     - 2.046 to 2.280
     - 208.2
     - 3.03
   * - ff_hot_3v6_high
     - 1.15
     - 5.41
     - 6.97
     - 1.2882
     - 1.3090
     - 1.71
     - 2.046 to 2.280
     - 208.2
     - 3.00
   * - sf_cold_3v0_high
     - 0.85
     - 7.03
     - 6.70
     - 0.9534
     - 0.9675
     - 1.58
     - 1.928 to 2.097
     - 143.1
     - 1.67
   * - sf_cold_3v0_high
     - 1.0
     - 6.00
     - 6.70
     - 1.1160
     - 1.1383
     - 2.08
     - 1.928 to 2.097
     - 142.8
     - 1.70
   * - sf_cold_3v0_high
     - 1.15
     - 5.24
     - 6.70
     - 1.2787
     - 1.3090
     - 2.45
     - 1.928 to 2.097
     - 142.8
     - 1.70
   * - ss_hot_3v0_low
     - 0.85
     - 10.56
     - 7.86
     - 0.7445
     - 0.7409
     - 0.57
     - 1.737 to 1.936
     - 169.9
     - 3.45
   * - ss_hot_3v0_low
     - 1.0
     - 9.01
     - 7.86
     - 0.8727
     - 0.8716
     - 0.21
     - 1.737 to 1.936
     - 169.3
     - 3.47
   * - ss_hot_3v0_low
     - 1.15
     - 7.87
     - 7.86
     - 0.9989
     - 1.0024
     - 0.45
     - 1.737 to 1.936
     - 168.9
     - 3.47
   * - fs_hot_3v0_low
     - 0.85
     - 11.62
     - 8.66
     - 0.7453
     - 0.7409
     - 0.68
     - 1.767 to 1.950
     - 172.9
     - 4.31
   * - fs_hot_3v0_low
     - 1.0
     - 9.93
     - 8.66
     - 0.8722
     - 0.8716
     - 0.15
     - 1.767 to 1.950
     - 172.4
     - 4.30
   * - fs_hot_3v0_low
     - 1.15
     - 8.68
     - 8.66
     - 0.9986
     - 1.0024
     - 0.46
     - 1.767 to 1.950
     - 172.1
     - 4.30
   * - fs_hot_3v6_low
     - 0.85
     - 9.91
     - 7.33
     - 0.7400
     - 0.7409
     - 0.21
     - 2.086 to 2.308
     - 197.1
     - 3.28
   * - fs_hot_3v6_low
     - 1.0
     - 8.46
     - 7.33
     - 0.8673
     - 0.8716
     - 0.59
     - 2.086 to 2.308
     - 196.4
     - 3.26
   * - fs_hot_3v6_low
     - 1.15
     - 7.38
     - 7.33
     - 0.9939
     - 1.0024
     - 0.95
     - 2.086 to 2.308
     - 195.8
     - 3.29

The start-up time is the time from ``en`` rising to the first edge after
which every period lies within 2 % of the settled period. The threshold
ladders settle slowest at 125 °C, which gives the 3.0 µs to 4.3 µs of the hot
corners, against 1.5 µs to 1.8 µs elsewhere.

Mismatch at the fastest corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With one comparator the window comes from the ladder alone, and ``python3
blocks/calosc/study/loop.py --corner CORNER spread`` on the 40 locked samples
of the run named in Results gives:

.. list-table:: Spread over the 40 locked samples, mim = 0.85 (standard deviation, % of the mean)
   :header-rows: 1

   * - Figure
     - ss_hot_3v0_low
     - fs_hot_3v0_low
   * - MIM period
     - 5.07
     - 4.98
   * - MOS period
     - 4.89
     - 4.99
   * - window on ``cmos`` (high less low)
     - 0.37
     - 0.31
   * - the rest, sqrt(sd_T² - sd_window²), taken as the pump current's share
     - 5.06 (MIM), 4.87 (MOS)
     - 4.97 (MIM), 4.98 (MOS)

The period's spread is almost all pump current, which is common to both
modes and leaves the ratio. It is over the 4.5 % of finding U3
(``jelcal:period_spread``): the pump's reference legs run at half a unit
(Pump), which saves an I_REF unit of supply and raises the mirrors' share of
the spread. The frequency it guards stays far from its limit, 12.63 MHz at
most over the 40 samples at fs_hot_3v0_low against the 15 MHz target and the
16 MHz row.

.. list-table:: 40-sample draws at mim = 0.85, schematic
   :header-rows: 1

   * - Draw
     - Ratio error (%)
     - freq_max_mhz
   * - locked, ss_hot_3v0_low
     - 0.16 to 0.92
     - 9.22 to 11.50
   * - locked, fs_hot_3v0_low
     - 0.61 to 0.75
     - 10.14 to 12.63
   * - locked, tt
     - 0.23 to 2.26
     - 6.45 to 8.67

At tt the ratio error spreads more than at the fast corners, with a standard
deviation of 0.59 %, and six samples read 1.5 % to 2.26 % where the rest read
0.23 % to 0.94 %. The spread is not the bench's three-period sample: a copy
of the ``osc`` deck of samples 2 and 7 with 30 periods in each mode, run by
ngspice outside the repository's commands with signoff's compatibility mode
(``ngbehavior=hsa``), repeats the
bench's periods and gives R_est 0.8331 and 0.8483 over the last 15 periods
of each mode (about 2.0 % and 0.2 % of error). In sample 2 one MOS period of
the 30 reads 1.5 % short of the others. The cause is not found. In the study
of Corner grid, samples 1 to 12 of the same draw read 0.23 % to 2.26 % on
the present schematic, 0.29 % to 2.06 % with the dump paths held at the pump
node by ideal sources, 0.33 % to 2.11 % with a dump diode XDU four times
larger in area, and 0.28 % to 0.89 % with the down current's dump switch
XSDD a pfet on ``lob``. So neither the dump diodes' levels nor XDU's
mismatch sets the spread, while the kind of dump switch does. The
comparator before c7bbfe0 and the pump before c78f18c gave 0.45 % to 0.61 %
on the 40 samples. Draws on the leaf-extracted netlist are in Loop after leaf extraction.

Corner grid
~~~~~~~~~~~

``python3 blocks/calosc/study/grid.py -j 6 --mim MIM --build FOLDER run``
writes a signoff configuration of 135 corners (five processes, three passive
corners, 3.0 V, 3.3 V and 3.6 V, -40 °C, 27 °C and 125 °C), runs the ``osc``
bench at one MIM point on each with ``signoff sim``, and prints each point
sorted by ratio error with the worst, fastest and slowest points. It is run
outside CI. On the schematic of 9a13cec each MIM point took about 4 min on
six cores.

.. list-table:: Grid on the schematic of 9a13cec
   :header-rows: 1

   * - Figure
     - mim = 0.85
     - mim = 1.15
   * - worst ratio error
     - 20.50 % (ss_room_3v0_high)
     - 2.88 % (tt_cold_3v0_high)
   * - next
     - 3.37 % (ss_cold_3v0_low), 2.76 % (ss_cold_3v6_typ), 2.72 %
       (ss_room_3v0_typ)
     - 2.83 % (ss_cold_3v0_high), 2.78 % (ss_cold_3v6_high), 2.68 %
       (ss_cold_3v3_high)
   * - points over 4 %
     - 1 of 135
     - none
   * - points within 5 %
     - 134 of 135
     - 135 of 135
   * - fastest point
     - 11.62 MHz (fs_hot_3v0_low)
     - 8.68 MHz (fs_hot_3v0_low)
   * - slowest point
     - 5.54 MHz (ff_cold_3v6_high)
     - 5.27 MHz (ff_cold_3v6_typ)

The schematic misses the plan's 4 % (finding T5) at one point of the grid
at mim = 0.85 (``jelcal:schematic_chatter``); the leaf-extracted netlist
holds 4.5 % at every grid point at both MIM points (Loop after leaf
extraction). At ss_room_3v0_high the comparator chatters at one upper
reversal in MIM mode: ``hi`` rises 1 mV past V2, and before ``lo`` has moved
the reference to V1 the sense node falls 7 mV in 0.2 ns, below V2, so ``hi``
falls back and the loop turns twice more within 2 ns. The extra edges
shorten the measured MIM period by a fifth.

A study on copies of the schematic, run with ``grid.py --corner`` and
``signoff sim`` by scripts outside the repository on the tree of c9c702a,
looked for the cause in the pump's dump path. Each entry is the ratio error
at mim = 0.85.

.. list-table:: Dump path of jc_pump on copies of the schematic, mim = 0.85 (ratio error, %)
   :header-rows: 1

   * - Copy
     - ss_room_3v0_high
     - ss_cold_3v0_low
     - fs_hot_3v0_low
     - ss_hot_3v0_low
     - tt
   * - present
     - 20.50 (chatters)
     - 3.37
     - 0.68
     - 0.57
     - 0.40
   * - dump nodes ``du`` and ``dl`` held at ``pump`` by ideal sources
     - 2.08 (chatters three times outside the measured periods)
     - 3.30
     - 0.78
     - not run
     - 0.39
   * - ``dl`` alone held at ``pump``
     - 49.37 (chatters)
     - 3.31
     - 0.68
     - not run
     - 0.50
   * - comparator input fed from ``sense`` by an ideal unity buffer
     - 3.11 (chatters three times)
     - 3.40
     - 0.63
     - not run
     - 0.40
   * - XDU 2 µm by 4.3 µm
     - 2.54
     - 3.39
     - 0.65
     - 0.48
     - 0.51
   * - XSDD a pfet (2 µm by 0.5 µm) on ``lob``
     - 1.84
     - 4.09
     - 0.70
     - 0.12
     - 0.42

With ideal dump levels the chatter stays, so it is a marginal decision of
the comparator and the reference switch at slow corners at 3.0 V, which the
pump only moves in time; the larger XDU removes it at ss_room_3v0_high and
brings one at ss_cold_3v6_high (52.41 % on its grid). ss_cold_3v0_low reads
3.3 % with ideal dump levels as well, so its error does not come from the
dump path. The pfet dump switch on ``lob`` showed no chatter at any of the
135 points at mim = 0.85 and cut the spread of the tt samples (Mismatch at
the fastest corner), but reads 4.09 % at ss_cold_3v0_low, over 4 %, and was
not run at mim = 1.15 or on the leaf-extracted netlist, so it is not built.
The supply at ff_hot_3v6_high stayed within 0.2 µA of 208.8 µA in every
copy. A margin for the comparator's decision, for example by moving the
reference before the pump turns, is the next design step.

The fastest point of the grid is the locked corner fs_hot_3v0_low at both
MIM points. Finding U5 gives the Monte Carlo rows to the fastest corner, and
the lock holds them at ss_hot_3v0_low and fs_hot_3v0_low.

Planted faults
--------------

Both oscillator faults are ``[[fault]]`` entries of ``signoff/calosc.toml``
and were caught in the run named in Results, each by a figure and not by a
crash.

.. list-table:: Oscillator faults
   :header-rows: 1

   * - Fault
     - Patch
     - Row
     - Faulted figure
   * - charging mirror doubled
     - ``tests/faults/doubled_mirror.patch`` (XCM0 in ``jc_pump`` at W = 4 µm)
     - max_frequency
     - 23.08 MHz at fs_hot_3v0_low, mim = 0.85, over 16 MHz at 13 of 33
       points
   * - MOS reference length halved
     - ``tests/faults/short_mos_reference.patch`` (every unit L = 9.35 µm)
     - ratio_error
     - 88.8 % to 98.4 % at every point

The doubled mirror reaches 23.08 MHz at the fastest point on the schematic,
above the 17.6 MHz that findings R2 and U2 ask for, and 19.93 MHz on the
leaf-extracted netlist (Loop after leaf extraction).

.. list-table:: Highest frequency with the charging mirror doubled (MHz)
   :header-rows: 1

   * - Corner
     - mim 0.85
     - mim 1.0
     - mim 1.15
   * - tt
     - 15.73
     - 13.50
     - 13.34
   * - ss_cold_3v0_high
     - 15.23
     - 14.57
     - 14.57
   * - ss_hot_3v6_low
     - 19.16
     - 16.22
     - 13.96
   * - ff_hot_3v0_low
     - 22.00
     - 18.66
     - 16.05
   * - ff_cold_3v0_low
     - 18.03
     - 15.47
     - 13.56
   * - ff_cold_3v6_low
     - 14.69
     - 12.49
     - 10.89
   * - ff_hot_3v6_high
     - 14.62
     - 14.04
     - 14.04
   * - sf_cold_3v0_high
     - 14.38
     - 13.71
     - 13.71
   * - ss_hot_3v0_low
     - 21.04
     - 18.09
     - 15.84
   * - fs_hot_3v0_low
     - 23.08
     - 19.87
     - 17.43
   * - fs_hot_3v6_low
     - 20.61
     - 17.62
     - 15.37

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
       MOS periods, which with one comparator is the reference switch's
       ripple (Mode change), and the longest time with ``hi`` and ``lo``
       both above vdd / 2; ``lo`` is the inverse of ``hi``, so this is one
       inverter's crossover unless the loop stalls between its states

The ``osc`` deck starts from the operating point with ``cmim`` and ``sense``
held at the middle of the window and the idle MOS reference at the hold tap,
where the operating point puts it. It runs three MIM periods after the first
rising edge of ``osc``, measures the next three, sets ``sel_mim`` low within
5 ns after the next falling edge of ``osc`` (the upper crossing), and in the
MOS mode again lets three periods pass after the first rising edge and measures
three. The first period after the operating point or the mode change is
off by up to 2 %, and the later ones scatter by up to 0.2 % at tt
(Settling). Both
decks take steps of at most 1 ns with reltol = 1e-4, and the ``osc`` deck also
takes trtol = 3 in place of the default 7 (Run time). The ``startup`` deck
starts from an operating point with ``en`` low and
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

The ``osc`` deck skips three periods in each mode and measures three, with
steps of at most 1 ns, reltol = 1e-4 and trtol = 3. With the default trtol
of 7 the periods at ss_hot_3v0_low wandered by about ±0.025 % over ten to
twenty periods on the schematic of aec0980, because the threshold crossing
slid along the 1 ns grid of steps; trtol = 3 held that wander to 0.0014 %
there at the fewest time points of the settings tried, and trtol = 1 stopped
on a time step too small at the mode change. ``python3
blocks/calosc/study/loop.py skips`` holds the three skipped periods to a run
that skips 30, on the headers of the run named in Results:

.. list-table:: osc bench against a run that skips 30 periods (ratio error in points, frequency in %)
   :header-rows: 1

   * - Point
     - 1 skipped
     - 2 skipped
     - 3 skipped (the bench)
     - 10 skipped
   * - tt, mim 1.0
     - -0.081, -0.048
     - -0.061, -0.053
     - -0.077, -0.091
     - -0.079, -0.050
   * - ss_hot_3v0_low, mim 0.85
     - +0.035, -0.022
     - +0.009, -0.008
     - +0.029, -0.034
     - -0.002, +0.009
   * - sf_cold_3v0_high, mim 1.15
     - +0.004, +0.002
     - +0.003, +0.000
     - +0.001, +0.001
     - +0.000, -0.000

At tt every number of skipped periods reads about 0.08 points under the run
that skips 30, so the difference is the period's scatter (Settling) and not
a slow settle; more skipped periods do not mend it. The bar of 0.02 points
is met at sf_cold_3v0_high only.

One run at tt (mim 1.0) on one core, ``taskset -c 7 signoff sim
signoff/calosc.toml BENCH --corner tt --samples 0 --at mim=1.0 -j 1``, with
signoff's own time included and a CI run on two other cores at the same
time, took 5.3 s, 5.8 s and 6.0 s for ``osc`` and 26.0 s and 28.2 s for
``startup``, against at most 10 s and 25 s (finding U6). The ``startup`` run
took 11.9 s to 12.7 s on 50a4cec; why it doubled with the present
comparator and pump was not studied (``jelcal:bench_time``).

``.ci/run`` on a clean clone of commit d4ac84a, with an empty HOME and pinned
to cores 0 and 1 (``taskset -c 0,1``), passed in 19 min 58 s. The
oscillator's configuration ran 153 ``osc`` runs (33 points and 40 samples at
each of tt, ss_hot_3v0_low and fs_hot_3v0_low, the last 40 new with the
lock), 33 ``startup`` runs and 66 fault runs: 13 min 15 s of spec, 2 min
40 s of faults and 65 s of drc, lvs and pex of its nine cells, against 60
minutes for the whole run.

.. list-table:: CI of commit d4ac84a on two cores
   :header-rows: 1

   * - Stage
     - Time
   * - system packages, tools
     - 0 s
   * - build (``make -j2``, with the venv)
     - 1 min 3 s
   * - test: layout checks, calibration arithmetic, pytest (981 tests,
       99 s) and ``signoff run signoff/primitives.toml``
     - about 1 min 55 s
   * - test: ``signoff run signoff/calosc.toml``, drc, lvs and pex
     - 1 min 5 s
   * - test: ``signoff run signoff/calosc.toml``, spec
     - 13 min 15 s
   * - test: ``signoff run signoff/calosc.toml``, faults
     - 2 min 40 s
   * - whole run
     - 19 min 58 s

Bias source
-----------

``jc_bias en vdd vss nbias`` in ``blocks/calosc/calosc.spice`` is the
self-biased current source of MOS devices alone. Two copies serve the
oscillator, one for the comparator and one for the charge pump. Its output
is the diode-connected nfet W = 4 µm, L = 4 µm on ``nbias``, which carries
I_REF; every consumer mirrors it with the same unit.

``python3 -m jelcal.characterise`` runs the bias source's benches under
``blocks/calosc/benches`` at every corner of the oscillator's locked limits,
one ngspice thread and one folder under ``build/characterise`` for each run,
and prints their figures. The decks run in signoff's compatibility mode
(``ngbehavior=hsa``) with the kit's section cards. The command exits 2 when a
run fails, when a figure is missing or garbled, and when I_REF reads under
1 µA, which is the source resting in its state without current. The table
below comes from ``python3 -m jelcal.characterise -j 2`` on commit 567fcd0,
which took 10 s. The compatibility mode puts I_REF 0.2 % to 0.6 % under the
run on commit 0f31393, which lacked it (10.04 µA against 10.08 µA at tt).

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
     - Injector (fA)
     - Supply, en low (nA)
     - Consumer, en low (pA)
     - Start-up (µs)
   * - tt
     - 10.04
     - 14.02
     - 0.65
     - 0.053
     - 1.51
     - 1.72
   * - ss_cold_3v0_high
     - 8.791
     - 12.28
     - 5.2e-5
     - 0.040
     - 1.51
     - 1.61
   * - ss_hot_3v6_low
     - 11.29
     - 15.77
     - 276
     - 0.425
     - 3.16
     - 1.83
   * - ff_hot_3v0_low
     - 11.28
     - 15.75
     - 1354
     - 1.76
     - 6.71
     - 1.80
   * - ff_cold_3v0_low
     - 8.610
     - 12.02
     - 8.7e-4
     - 0.040
     - 1.51
     - 1.63
   * - ff_cold_3v6_low
     - 8.667
     - 12.09
     - 8.8e-4
     - 0.048
     - 1.51
     - 1.59
   * - ff_hot_3v6_high
     - 11.33
     - 15.82
     - 1381
     - 2.09
     - 6.71
     - 1.79
   * - sf_cold_3v0_high
     - 8.370
     - 11.68
     - 6.2e-3
     - 0.041
     - 1.51
     - 1.72
   * - ss_hot_3v0_low
     - 11.24
     - 15.71
     - 274
     - 0.362
     - 3.16
     - 1.85
   * - fs_hot_3v0_low
     - 11.39
     - 15.92
     - 87.7
     - 0.193
     - 2.34
     - 1.81
   * - fs_hot_3v6_low
     - 11.44
     - 15.98
     - 88.7
     - 0.227
     - 2.34
     - 1.78

I_REF is the current of one W = 4 µm, L = 4 µm consumer with its drain at
1.5 V (``bias_dc``). The injector figure is the channel current of the
start-up injection device XNS once the loop runs. Start-up (``bias_startup``)
runs from ``en`` rising, with every node at 0 V, to the last moment I_REF lies
outside 2 % of its value at 12 µs. The supply is 1.40 times I_REF at every
corner, the ratio of the mirror's branches, and the supply budget of 30 µA for
the pump's source and 20 µA for the comparator's source holds with 16.0 µA at
worst. The injector carries at most 1.4 pA, and a consumer draws under 7 pA
with ``en`` low (``bias_off``).

Each figure but one was checked a second way. The operating point's I_REF
equals the start-up transient's at 12 µs within 0.05 % at every corner. At
tt a lone nfet of W = 0.42 µm, L = 4 µm with the injector's gate and drain
voltages (3.3 µV and 1.781 V) carries the same 0.649 fA in its channel, while
its drain terminal draws 1.79 pA of junction leakage, which the figure leaves
out. A lone consumer nfet with its gate at 0 V and its drain at 1.5 V draws
the 1.512 pA of the table. The supply with ``en`` low was not checked a second
way.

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
between vdd and vss. Each ladder is a column of pfets with their gates on vss
and each well on its own source, above six long nfets with their gates on
``en``. The nfets cut the ladder when ``en`` is low, so the generator then
draws no current and every tap rises to vdd. V2 and V1 are the two ends of the
fifth pfet of the first ladder, which sets the window. The second ladder, at
three quarters of the width, gives ``vhold`` at the level of V1 and shares
only the supplies and ``en`` with the first, so the charge that a mode change
puts on ``vhold`` does not reach the comparator. Two nfet gate capacitors of W
= 20 µm, L = 18 µm (about 2 pF) sit on each of V1 and V2.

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
     - 9.62
     - 4
   * - window, V2 to V1
     - pfet
     - 4
     - 4.555
     - 1
   * - under V1
     - pfet
     - 4
     - 4.455
     - 2
   * - enable and lower ladder
     - nfet
     - 4
     - 18.02
     - 6
   * - hold ladder, vdd to vhold
     - pfet
     - 3
     - 8.17, 4.09
     - 5, 1
   * - hold ladder, under vhold
     - pfet
     - 3
     - 4.65
     - 2
   * - hold ladder, enable and lower part
     - nfet
     - 3
     - 18.705
     - 6
   * - decoupling on V1 and on V2
     - nfet
     - 20
     - 18
     - 2 each

The generator holds 31 devices. The second pfet under V1 runs close to
saturation (at tt its source sits at 1.67 V and its drain at 0.88 V), so it
sets the ladder's current, and the two pfets under V1 carry almost all of the
mismatch of the taps. In the former ladders of 48 devices the sigma of V1 at
tt is 2.14 mV, and 0.30 mV with the mismatch of the pfets under V1 and
``vhold`` switched off, 2.11 mV without that of the upper pfets and 2.14 mV
without that of the nfets. The nfets and the upper pfets therefore only need
their squares and their gate area, and fewer, longer devices serve there. Each
former ladder had eight upper pfets of L = 5 µm and eleven nfets of L = 10 µm
at its own width. The nfets became six of the same width and about the same
total length, in the same model bin. The upper pfets became four, and five in
the hold ladder, of about the same total gate area. Every length was trimmed
again, because a long pfet in one well sees more body effect than a stack of
short ones, and the bins of the kit's 5 V models end at L = 20.2 µm.

The lengths come from ``python3 blocks/calosc/study/threshold_trim.py
--reference BEFORE --top 4 --hold-top 5 --current ceiling``, where BEFORE is
``blocks/calosc/calosc.spice`` of commit 3cb6c94, the ladders of 48 devices.
It searches the lengths of the upper pfets, the window pfet, the pfets under
the lower tap and the nfets of each ladder on the 5 nm grid for the smallest
largest error over the eleven locked corners and tt at 3.0 V and 3.6 V. Each
tap's change counts against 2 mV and ``vhold`` - V1 against 2.3 mV. Any rise
of the current counts against 0.1 %, because the supply current is a row of
the specification, and any rise of the small-signal resistance at V1 and at V2
against 0.4 %, because that resistance and the decoupling set the settling.
The search on the other structures below, with the same options, leaves a
larger error on a tap or between ``vhold`` and V1.

.. list-table:: Structures of jc_thresholds trimmed by threshold_trim.py
   :header-rows: 1

   * - Structure (options)
     - Devices
     - Largest change of a tap (mV)
     - vhold - V1 (mV)
     - Change of current; of resistance at V1 and V2 (%)
   * - this generator (``--top 4 --hold-top 5``)
     - 31
     - 2.18
     - -2.10 to +2.11
     - -0.8 to +0.1; -2.1 to +0.4
   * - four upper pfets in both ladders (``--top 4``)
     - 30
     - 2.15
     - -2.53 to +2.42
     - -0.9 to +0.1; -2.1 to +0.4
   * - three upper pfets, five in the hold ladder (``--top 3 --hold-top 5``)
     - 30
     - 2.28
     - -2.31 to +2.39
     - -1.0 to +0.1; -3.5 to +0.4
   * - one pfet under each lower tap (``--under 1``)
     - 29
     - 10.73
     - -3.03 to +9.94
     - -3.4 to -1.7; -5.7 to +2.1
   * - three nfets of half the width (``--nfets 3 --nfet-share 0.5``)
     - 25
     - 10.82
     - -12.52 to +9.92
     - -1.3 to -0.2; -5.6 to +2.1

Three upper pfets in the comparator ladder would save one more device, but
they leave 2.28 mV on a tap and 2.39 mV between ``vhold`` and V1, against the
2.4 mV that ``vhold`` must keep, so four were kept.

The figures below come from ``python3 blocks/calosc/study/thresholds.py
--netlist BEFORE --netlist blocks/calosc/calosc.spice --seeds 40`` on the tree
of commit 6d84b7d. The study simulates the generator alone at the eleven locked
corners and at tt with 3.0 V and 3.6 V, in the compatibility mode of the
benches. Its mismatch part runs 40 seeds with ten copies of the cell each (400
samples at tt). The sigmas of the former ladders above come from its
``spread`` part on BEFORE with ``--quiet XMPB --quiet XHPB``, with ``--quiet``
for each of XMP1 to XMP8 and XHP1 to XHP8, and with ``--quiet XMN --quiet
XHN``.

.. list-table:: Taps of jc_thresholds and their change against the ladders of 48 devices
   :header-rows: 1

   * - Corner
     - V1 (V)
     - V2 (V)
     - vhold - V1 (mV), former value in parentheses
     - Change of V1, V2, vhold (mV)
     - Current (µA), change in parentheses
   * - tt
     - 1.9246
     - 2.1325
     - -1.43 (-1.44)
     - +0.29, +0.55, +0.31
     - 11.01 (-0.4 %)
   * - ss_cold_3v0_high
     - 1.9038
     - 2.0700
     - -1.59 (-2.29)
     - -0.90, -0.94, -0.19
     - 9.70 (-0.6 %)
   * - ss_hot_3v6_low
     - 2.0356
     - 2.2672
     - +1.97 (+1.54)
     - +1.03, +2.18, +1.46
     - 10.38 (+0.1 %)
   * - ff_hot_3v0_low
     - 1.7259
     - 1.9156
     - +0.10 (+0.29)
     - -0.02, +0.71, -0.21
     - 7.42 (-0.2 %)
   * - ff_cold_3v0_low
     - 1.8535
     - 2.0263
     - -0.60 (-1.66)
     - -1.88, -2.14, -0.82
     - 11.03 (-0.8 %)
   * - ff_cold_3v6_low
     - 2.0861
     - 2.3115
     - +0.55 (-0.37)
     - -1.67, -1.82, -0.75
     - 17.96 (-0.7 %)
   * - ff_hot_3v6_high
     - 2.0350
     - 2.2614
     - +1.81 (+1.05)
     - -0.01, +0.99, +0.76
     - 11.22 (-0.1 %)
   * - sf_cold_3v0_high
     - 1.9282
     - 2.0908
     - -1.66 (-2.36)
     - -1.06, -1.15, -0.36
     - 9.36 (-0.7 %)
   * - ss_hot_3v0_low
     - 1.7416
     - 1.9330
     - -1.05 (-0.62)
     - +1.30, +2.05, +0.87
     - 6.73 (-0.0 %)
   * - fs_hot_3v0_low
     - 1.7666
     - 1.9448
     - +1.08 (+1.56)
     - -1.67, -0.34, -2.15
     - 7.38 (+0.1 %)
   * - fs_hot_3v6_low
     - 2.0794
     - 2.2943
     - +2.11 (+1.58)
     - -0.74, +0.69, -0.21
     - 11.11 (+0.1 %)
   * - tt, 3.0 V
     - 1.8060
     - 1.9876
     - -2.10 (-2.17)
     - +0.09, +0.27, +0.17
     - 8.55 (-0.4 %)
   * - tt, 3.6 V
     - 2.0427
     - 2.2768
     - -0.82 (-0.74)
     - +0.46, +0.80, +0.38
     - 13.71 (-0.4 %)

Every tap stays within 2.18 mV of its former value, and ``vhold`` within 2.11
mV of V1 (2.36 mV before). The current of both ladders changes by -0.8 % to
+0.1 % and lies between 6.73 µA and 17.96 µA. With ``en`` low the generator
draws under 10 pA and every tap sits within 1 µV of vdd, as before.

.. list-table:: Mismatch, settling and kicks of jc_thresholds
   :header-rows: 1

   * - Figure
     - 48 devices
     - 31 devices
   * - V2 - V1 at tt, mean and sigma over 400 samples
     - 207.72 mV, 0.802 mV
     - 207.88 mV, 0.786 mV
   * - V1 - vhold at tt, mean and sigma over 400 samples
     - 1.23 mV, 3.115 mV
     - 1.80 mV, 2.932 mV
   * - V1 at tt, sigma over 400 samples
     - 2.139 mV
     - 2.052 mV
   * - V1 and V2 within 2 mV after ``en`` rises
     - 1.41 µs to 6.83 µs
     - 1.38 µs to 6.68 µs, a change of -0.15 µs to -0.02 µs
   * - ``vhold`` within 2 mV after ``en`` rises
     - 0.20 µs to 1.22 µs
     - 0.20 µs to 1.26 µs
   * - largest move of V1 or V2 after a 2 V step through 20 fF
     - 18.19 mV to 18.74 mV
     - 18.09 mV to 18.75 mV
   * - V1 or V2 back within 1 mV of its level
     - 0.38 µs to 2.16 µs
     - 0.38 µs to 2.12 µs, a change of -0.04 µs to +0.00 µs

The spreads of the window and of V1 - ``vhold`` are no larger, to within the
sampling error of 400 samples (about 3.5 % of a sigma). V1 and V2 settle after
``en`` rises and return after a kick no later than before at any of the
thirteen points. ``vhold`` settles up to 0.04 µs later, in 1.26 µs at most,
and the kick's largest move is the same within 0.01 mV. The figures differ
from those of the first sizing study, which ran outside the repository and
whose decks were not kept (1.5 µs to 4.9 µs of settling and a window sigma of
0.6 mV over 20 seeds). More decoupling would reduce the step but delays the
settling after ``en`` beyond 10 µs. In the oscillator, V1 moves by 0.64 mV at
most after a mode change (Mode change).

The thresholds follow vdd roughly, not in proportion: at tt V1 is 1.925 V,
0.583 vdd. The ratio does not need them to be exact, because a threshold only
moves the window, and the MOS reference's nonlinearity over every swept window
is under 0.006 %. The ``osc`` bench was run with ``signoff sim
signoff/calosc.toml osc --samples 0 -j 2`` at the eleven locked corners with
mim = 0.85 and at tt with mim = 1.0, on the tree of commit 6d84b7d (with
the 5 × 7 reference and the bench of 3cb6c94) and on a copy of commit 3cb6c94. The swept window on ``cmos`` now runs from 1.728 V to 1.928
V at ff_hot_3v0_low and from 2.092 V to 2.326 V at ff_cold_3v6_low, and its
width stays between 0.171 V and 0.244 V. Each cell of the table gives the
figure with 48 devices first and with 31 devices second, and every point is at
mim = 0.85 but the last.

.. list-table:: The osc bench with 48 and with 31 devices in jc_thresholds
   :header-rows: 1

   * - Point
     - Ratio error (%)
     - freq_max_mhz
     - Swept window (V)
     - Supply (µA)
   * - tt
     - 0.9121, 0.9256
     - 8.095, 8.085
     - 1.9249 to 2.1425; 1.9251 to 2.1431
     - 157.62, 157.55
   * - ss_cold_3v0_high
     - 0.1705, 0.1681
     - 7.626, 7.628
     - 1.9005 to 2.0761; 1.8996 to 2.0751
     - 136.07, 136.01
   * - ss_hot_3v6_low
     - 2.1529, 2.1563
     - 9.600, 9.553
     - 2.0352 to 2.2776; 2.0362 to 2.2798
     - 182.49, 182.43
   * - ff_hot_3v0_low
     - 2.4044, 2.3920
     - 11.216, 11.175
     - 1.7276 to 1.9269; 1.7275 to 1.9276
     - 173.91, 173.86
   * - ff_cold_3v0_low
     - 1.2525, 1.2684
     - 9.379, 9.392
     - 1.8560 to 2.0375; 1.8541 to 2.0353
     - 134.55, 134.45
   * - ff_cold_3v6_low
     - 0.7525, 0.7575
     - 7.547, 7.552
     - 2.0937 to 2.3275; 2.0920 to 2.3256
     - 145.59, 145.48
   * - ff_hot_3v6_high
     - 0.5153, 0.5159
     - 7.560, 7.528
     - 2.0440 to 2.2801; 2.0440 to 2.2811
     - 182.55, 182.48
   * - sf_cold_3v0_high
     - 0.2557, 0.2562
     - 7.430, 7.434
     - 1.9280 to 2.0993; 1.9269 to 2.0981
     - 131.38, 131.32
   * - ss_hot_3v0_low
     - 2.8024, 2.8282
     - 10.953, 10.908
     - 1.7332 to 1.9358; 1.7344 to 1.9378
     - 172.49, 172.45
   * - fs_hot_3v0_low
     - 2.8209, 2.8307
     - 11.914, 11.828
     - 1.7656 to 1.9540; 1.7639 to 1.9536
     - 173.64, 173.55
   * - fs_hot_3v6_low
     - 2.1276, 2.1234
     - 10.282, 10.216
     - 2.0845 to 2.3095; 2.0837 to 2.3102
     - 182.74, 182.65
   * - tt, mim 1.0
     - 0.1941, 0.1882
     - 6.937, 6.928
     - 1.9249 to 2.1425; 1.9251 to 2.1431
     - 157.38, 157.32

The largest ratio error goes from 2.8209 % to 2.8307 %, the highest frequency
from 11.914 MHz to 11.828 MHz and the largest supply current from 182.74 µA to
182.65 µA. The changes of the ratio error, -0.0124 % to +0.0258 %, are noise
of the bench. With only the first upper pfet of the former ladders made 1 nm
longer (a copy of commit 3cb6c94), which moves the taps by microvolts, the
same runs give ratio errors +0.0094 % to +0.0272 % from those of the table at
tt, ss_hot_3v0_low and fs_hot_3v0_low. The locked 40-sample draws (``--samples
40``) were run the same way with both netlists.

.. list-table:: 40-sample draws at mim = 0.85 with 48 and with 31 devices in jc_thresholds
   :header-rows: 1

   * - Draw
     - Ratio error (%)
     - freq_max_mhz
   * - tt, 48 devices
     - 0.8607 to 0.9908
     - 6.9473 to 9.0652
   * - tt, 31 devices
     - 0.8726 to 0.9996
     - 6.9832 to 9.0688
   * - ss_hot_3v0_low, 48 devices
     - 2.6803 to 2.9289
     - 9.8068 to 11.837
   * - ss_hot_3v0_low, 31 devices
     - 2.7319 to 2.9375
     - 9.8558 to 11.824

Every sample of both draws meets every row. The kit draws the mismatch of
every device in the order of the flat netlist, so with fewer devices the
comparator, the reference switch and the logic after ``XTH`` take other draws
in each sample, while the bias sources and the pump keep theirs (a correlation
of 0.99 or more of the MIM period between the two draws of a sample). Over the
40 samples the mean ratio error moves by +0.0057 % at tt and by +0.0048 % at
ss_hot_3v0_low. ``signoff sim signoff/calosc.toml startup`` was run on both
trees at five corners with mim = 1.0.

.. list-table:: Start-up at mim = 1.0 with 48 and with 31 devices in jc_thresholds
   :header-rows: 1

   * - Corner
     - 48 devices (µs)
     - 31 devices (µs)
   * - tt
     - 1.828
     - 1.830
   * - ss_hot_3v0_low
     - 3.517
     - 3.343
   * - fs_hot_3v0_low
     - 4.392
     - 4.226
   * - ff_hot_3v0_low
     - 3.730
     - 3.615
   * - ss_cold_3v0_high
     - 1.573
     - 1.633

The slowest start-up, at fs_hot_3v0_low, is 0.17 µs shorter. It is longer at
tt (+0.002 µs) and ss_cold_3v0_high (+0.060 µs), both far under the 20 µs of
the row.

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
gate within the 20 µs start-up limit, nor hold them against the comparator's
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

Comparator
----------

``jc_comparator inp inn out en enb vdd vss nbias`` is an nfet input pair
with diode-connected pfet loads, a second stage that mirrors both load
currents twofold onto one node ``y``, a first inverter held at its trip
point by a long-channel gate between ``y`` and its output ``z``, and three
restoring inverters. The pfet on the ``inp`` side drives current into ``y``
and the pfet on the ``inn`` side draws it out through an nfet mirror. The
feedback gate (an nfet and a pfet, 0.42 µm by 6 µm, on ``en`` and ``enb``)
makes the first inverter a transimpedance stage: near the decision ``y``
moves only a few tens of millivolts, the difference current turns into a
swing of ``z``, and the wiring on ``y`` costs little (Comparator wiring).
The three inverters after ``z``, each about twice the last, restore the edge
and drive ``hi`` with its wiring; four inversions keep the sense. With ``en``
low the tail is cut, both loads are pulled to vdd, the feedback gate opens
and ``y`` is pulled to vss, so ``out`` (``hi`` in the oscillator) is low and
nothing draws current.

.. list-table:: Devices of jc_comparator
   :header-rows: 1

   * - Devices
     - Type
     - W (µm)
     - L (µm)
     - Count
   * - input pair
     - nfet
     - 4
     - 0.5
     - 2
   * - diode loads
     - pfet
     - 0.5
     - 0.5
     - 2
   * - tail, two I_REF units
     - nfet
     - 4
     - 4
     - 2
   * - tail enable
     - nfet
     - 6
     - 0.5
     - 1
   * - second-stage mirrors
     - pfet
     - 1
     - 0.5
     - 2
   * - second-stage nfet mirror
     - nfet
     - 0.5
     - 0.5
     - 2
   * - off-state pull-ups and pull-down
     - pfet, nfet
     - 0.42
     - 0.5
     - 3
   * - first inverter
     - nfet, pfet
     - 0.66 and 1.32
     - 0.5
     - 2
   * - feedback gate
     - nfet, pfet
     - 0.42
     - 6
     - 2
   * - restoring inverters
     - nfet, pfet
     - 0.84 and 1.68, 1.68 and 3.36, 3 and 6
     - 0.5
     - 6

The first inverter draws its trip-point current for as long as ``en`` is
high, and that current grows with the supply: with its first sizes (0.84 µm
and 1.68 µm, feedback gate 4 µm long) the oscillator drew 252.2 µA at
ff_hot_3v6_high on the leaf-extracted netlist, over the 250 µA limit. The
longer feedback gate lets ``y`` swing further from the trip point once the
decision is made, which turns the inverter off sooner, and the smaller
inverter draws less; together they bring that point to 211.5 µA (Loop after
leaf extraction). The comparator's share of the supply by branch is in
Charge pump and frequency. Its offset is the same at both thresholds but for
the change of its common mode by the window, so it moves the window little;
its effect on each threshold's delay is in Loop after leaf extraction.

Comparator wiring
~~~~~~~~~~~~~~~~~

The comparator is drawn by the column builder (Leaf cell layout) in the
order of its signal: the tail, the input pair with its loads and off-state
pull-ups, the second stage, then the first inverter, the feedback gate and
the three inverters, so that ``y``, ``z`` and the inverters' nets stay
inside the last six columns. ``out`` leaves at the right edge, the inputs
and bias at the left. The wiring of the built cell comes from ``signoff
extract signoff/calosc.toml`` on commit c78f18c (the extraction of
``python3 blocks/calosc/study/extracted.py run`` in Loop after leaf
extraction). The cost of each part was measured on the ``comparator_delay``
bench at both ramps and at half their slope, whose delays give the part of
the delay that does not follow the slope (lag = 2 d(s) − d(s / 2)), with
capacitors added to or taken from a copy of the extracted netlist; that
study ran with scripts outside the repository.

.. list-table:: Wiring on the comparator's inner nodes, commit c78f18c
   :header-rows: 1

   * - Net
     - Wiring (fF)
     - Cost (ns per fF, ss_hot_3v0_low and fs_hot_3v0_low)
   * - ``y``, to every net but ``z``
     - 5.45
     - 0.063 and 0.055
   * - ``z``, to every net but ``y``
     - 3.73
     - 0.052 and 0.037
   * - between ``y`` and ``z``
     - 0.67
     - 0.61 and 0.45
   * - ``a``, ``b``, ``c``
     - 6.24, 4.74, 2.41
     -

Both nodes cost under 0.1 ns a femtofarad to ground, but ``y`` carries
6.12 fF of wiring in all and ``z`` 4.40 fF, over the 4 fF that the
architecture sets (Calibration oscillator, Loop delay after extraction), and the capacitance between them is multiplied by the first
inverter's gain, so it costs 0.45 ns to 0.61 ns a femtofarad. Most of
``y``'s wiring goes to ``vss``, ``en`` and ``enb``, whose tracks and the
feedback gates' poly run beside it. This stays open as
``jelcal:comparator_wiring``.

The drawings tried on the way, each extracted and measured the same way,
gave these lags on the bench (mean of both ramps):

.. list-table:: Comparator drawings and their lag at ss_hot_3v0_low and fs_hot_3v0_low (ns)
   :header-rows: 1

   * - Drawing
     - Lag
     - ``y``, ``z``, ``y`` to ``z`` (fF)
   * - schematic of the first sizes (first inverter 0.84 µm, feedback gate
       4 µm), no wiring
     - 1.14, 0.91
     -
   * - the row builder's comparator of commit f0cfec4 (two inverters)
     - 4.94, 4.74
     - 11.8, not read, 4 to 9
   * - column builder, nfets standing on their strip, ports at the left
     - 2.68, 2.58
     - 8.62, 6.80, 1.79
   * - nfets hanging from the channel, vias at the channel end
     - 2.37, 2.29
     - 6.62, 5.35, 1.44
   * - ports at the nearer edge
     - 2.26, 2.20
     - 6.17, 4.88, 1.35
   * - each pfet above its own tracks
     - 2.16, 2.10
     - 5.61, 4.32, 1.21
   * - tail and pair first, second stage before the inverters
     - 1.99, 1.95
     - 5.79, 4.24, 0.66
   * - present sizes (first inverter 0.66 µm, feedback gate 6 µm)
     - 2.12, 2.12
     - 6.12, 4.40, 0.67

A feedback gate 1 µm to 3 µm long, a tail of four units and a class-A first
stage from a local pfet bias were slower or drew more at 3.6 V, and a first
inverter starved to two I_REF units with a 1 pF bypass gate on its source
drew 15 µA less but gave the comparator 6 mV to 25 mV of offset; none is
built.

Comparator delay
~~~~~~~~~~~~~~~~

The ``comparator_delay`` bench of ``python3 -m jelcal.characterise``
(``blocks/calosc/benches/comparator_delay.sp``) drives the comparator alone as
the loop drives it in its fastest mode, MIM at mim = 0.85. A ``jc_bias``
biases it with ``en`` high, and ``out`` carries the load of ``hi`` in the
oscillator: XC1 and the gates of XSUP and XSDP, whose channels are held at
the middle of the window. ``inn`` holds V1, V2 and V1 again, and ``inp`` ramps
down through V1, up through V2 at the rising slope and down through V1 at the
falling slope. Each ramp turns 50 mV past its threshold, where ``inn``
switches to the other threshold in 0.5 ns. The first ramp brings ``out`` low,
so both measured ramps follow a decision, as in the loop. A delay runs from
``inp`` crossing ``inn`` to ``out`` crossing vdd / 2 the same way, and is
negative for a comparator that trips early. The bench fails when ``out`` has
not switched by the turn of the ramp, some 11 ns after the crossing, or has
not returned from the previous decision when a ramp begins.

.. list-table:: Ramps of the comparator_delay bench
   :header-rows: 1

   * - Corner
     - V1 (V)
     - V2 (V)
     - Rising slope (mV/ns)
     - Falling slope (mV/ns)
   * - ss_hot_3v0_low
     - 1.7416
     - 1.9330
     - 4.37
     - 4.69
   * - fs_hot_3v0_low (fastest point)
     - 1.7666
     - 1.9448
     - 4.48
     - 4.69

The thresholds are the taps of ``jc_thresholds`` (Threshold generator). The
slopes are those of the ``sense`` node that ``loop.py delay`` reads off the
``osc`` waveforms of the run of commit 567fcd0, in MIM mode at
mim = 0.85, and the bench keeps them. By hand, I_B / C
is 3 I_REF over the MIM array at mim = 0.85 plus the 0.039 pF of the shared
nodes. These corners take the kit's low passive corner, where the osc deck
reads 0.14595 pF for each of the 60 units, so C = 0.85 · 8.757 pF + 0.039 pF
= 7.482 pF. With I_REF = 11.24 µA that gives 4.51 mV/ns at ss_hot_3v0_low,
and with 11.39 µA 4.57 mV/ns at fs_hot_3v0_low. The measured slopes lie 3 %
below and 4 % above that at ss_hot_3v0_low, as the pump's up and down
currents lie 0.8 % below and 4.2 % above 3 I_REF at tt (Period equation).

.. list-table:: Comparator delay from the threshold crossing to out (ns)
   :header-rows: 1

   * - Corner
     - Rising, at V2
     - Falling, at V1
     - In the loop, to hi, at V2 and V1
   * - ss_hot_3v0_low
     - 0.798
     - 1.317
     - 0.972, 1.364
   * - fs_hot_3v0_low
     - 1.433
     - 0.293
     - 1.526, 0.320

The bench figures come from ``python3 -m jelcal.characterise
comparator_delay -j 2`` on commit 9a13cec, at a step of 20 ps; on the bench
of commit 567fcd0 steps of 5 ps and 10 ps agreed within 0.5 ps, and 80 mV past
each threshold in place of 50 mV moved a delay by 1 ps at most. The figures
in the loop come from ``loop.py delay`` on the run named in Results, in MIM
mode at mim = 0.85, from the crossing of ``sense`` through the threshold at
that moment to the edge of ``hi``. The loop reads 0.03 ns to 0.17 ns more
than the bench. Its ramps are 3 % to 11 % slower than the bench's (3.94 and
4.54 mV/ns at ss_hot_3v0_low, 4.04 and 4.55 mV/ns at fs_hot_3v0_low),
because the present pump's up current lies 10 % under 3 I_REF at tt (Period
equation), and the reference reaches the comparator through the reference
switch with the ripple of the previous reversal, where the bench's ``inn`` is
a source. To the edge of ``osc`` the loop adds the three inverters XC1, XC2
and XO1, 0.31 ns to 0.35 ns.

Leaf cell layout
----------------

Every subcircuit of ``blocks/calosc/calosc.spice`` but the two capacitor
arrays is a leaf cell, drawn from the schematic file by the row builder of
the library (``jelcal/layout/rows.py``). A leaf cell is named in cells.toml
with ``primitive = "leaf"``, the schematic file and the subcircuit, so a
change to the schematic redraws the cell at the next ``make``, and LVS then
holds the drawing to the subcircuit. The builder reads the subcircuit through
``jelcal/netlist.py`` and refuses, with exit status 2 and nothing written, a
subcircuit that the file does not hold, an instance of anything but the two
thick-oxide MOS devices, an element that is no subcircuit instance, a W under
the kit's 0.42 µm, a W or L off the 5 nm grid, more than one finger at
L = 0.5 µm with fingers of 5 µm or less, a parameter other than W, L and nf
(``m`` among them), an nfet whose bulk is not ``vss``, a port that reaches no
device and a line it cannot read. A message about one line names its file and line number.

.. list-table:: Layout of a leaf cell
   :header-rows: 1

   * - Part
     - Drawing
   * - devices
     - each distinct size drawn once by Magic's generator with its own guard
       ring off and its gate contact at the top end only; parallel devices
       of one size stay separate devices side by side
   * - nfet rows
     - on a ptap strip below the row, whose metal runs into the cell's ring;
       a source or drain on ``vss`` goes down to the strip in met1
   * - pfet rows
     - one nwell for each bulk net with an ntap strip below its devices; a
       source or drain on the bulk net goes down to the strip, and the strip
       is strapped up to the bulk net's track
   * - tall devices
     - a tap column on either side of every device whose diffusion reaches
       more than 13 µm above its strip, so that no diffusion lies 15 µm or
       more from a tap (LU.2, LU.3)
   * - tracks
     - a channel above each row with one met3 track, 0.35 µm wide on a
       0.75 µm pitch, for each net that the row's gates, sources, drains and
       well straps need; gates go up on met1
       and sources and drains up on met2 from a via on their stripes, each to
       its own track only
   * - spines
     - a met2 spine for each net with tracks in more than one channel, in the
       gap between devices, free through every row and channel that it
       crosses, that adds the least track length, or else left of the rows;
       tracks on ``vss`` drop onto the ring instead
   * - ports
     - the end of the net's lowest track at the cell's left edge, a met3 pin;
       ``vss`` without a track takes its pin at the ring's lower left corner
   * - ring
     - one ptap ring on ``vss`` around all rows, and a thick-oxide marker
       over the whole cell

The generator centres each device on its origin and rounds half the gate
length to its 10 nm grid, so a length on the 5 nm grid alone (4.555, 4.455
and 18.705 µm in ``jc_thresholds``) came out 5 nm long. The builder trims
those 5 nm off the gate poly's right edge, and the extraction of
``jc_thresholds`` gives the schematic's lengths exactly.

The select logic uses ``jc_nor2``; the architecture's list of leaf cells
holds no NAND gate.

.. list-table:: Leaf cells
   :header-rows: 1

   * - Cell
     - Ports
     - Devices
     - Area (µm²)
     - Wiring (fF)
   * - ``jc_inv``
     - a, y, vdd, vss
     - 2
     - 143.9
     - 8.5
   * - ``jc_nor2``
     - a, b, y, vdd, vss
     - 4
     - 231.8
     - 19.3
   * - ``jc_tgate``
     - a, b, on, onb, vdd, vss
     - 2
     - 182.2
     - 14.7
   * - ``jc_comparator``
     - inp, inn, out, en, enb, vdd, vss, nbias
     - 24
     - 1,208.4
     - 106.7
   * - ``jc_bias``
     - en, vdd, vss, nbias
     - 41
     - 10,815
     - 905.3
   * - ``jc_thresholds``
     - vdd, vss, en, v1, v2, vhold
     - 31
     - 9,246.7
     - 465.5
   * - ``jc_pump``
     - en, enb, nbias, hi, lo, pump, vdd, vss
     - 18
     - 1,012.7
     - 97.3

Area and wiring are signoff's figures ``CELL.area_um2`` (the ring's outline)
and ``CELL.wiring_fF`` (the extracted capacitance of the wires) from
``signoff run signoff/calosc.toml`` on commit 9a13cec, whose cells are
those of c78f18c; it passed drc on both decks, lvs and pex on all seven
cells and both arrays. ``jc_comparator`` and ``jc_pump`` are drawn by the
column builder (below), the rest by the row builder. ``python3 -m
jelcal check`` passes the guard-ring rule on each of them. The oscillator
holds two ``jc_bias``, ten ``jc_tgate``, eleven ``jc_inv`` and two
``jc_nor2``, so its leaf cells take 37,000 µm² before the wiring between them,
and with both arrays 64,300 µm² against the 100,000 µm² limit. ``jc_bias`` is
the largest, because all fourteen of its pfets share the one ``vdd`` well and
so lie in one row about 115 µm long.

Column builder
~~~~~~~~~~~~~~

``jc_comparator`` and ``jc_pump`` carry a ``columns`` plan in cells.toml and
are drawn by the column builder (``jelcal/layout/columns.py``) instead,
because the row builder's track for every net across its row lengthens the
nets that must stay short. The plan lists each column as a pfet above an
nfet (either may be empty) and places every device once; a plan that names
a device twice, leaves one out, names one that the subcircuit lacks or puts a
device in the other kind's row is refused.

.. list-table:: Layout of a leaf cell by the column builder
   :header-rows: 1

   * - Part
     - Drawing
   * - devices
     - as in the row builder, one column each, left to right in the plan's
       order, 1 µm apart
   * - nfets
     - hanging from one line under the channel, their gate pads up; a source
       or drain on ``vss`` goes down to the ptap strip in met1
   * - pfets
     - mirrored, their gate pads down, each just above the highest track
       that runs under it and at least 2.6 µm above the nfets' diffusion; a
       source or drain on the bulk net goes up to the ntap strip above, in
       one nwell
   * - channel
     - one channel of met3 tracks between the rows, 0.35 µm on a 0.75 µm
       pitch, packed by the left-edge rule under the order that facing
       terminals set; a net whose only two terminals face each other in one
       column is joined straight across without a track
   * - verticals
     - gates on met1 and sources and drains on met2 from a via at the
       stripe's channel end, each to its net's track
   * - ports
     - at the edge nearer the middle of the net's terminals, a met3 pin; the
       pfet bulk net from the left end of its strip and ``vss`` at the ring's
       lower left corner
   * - ring
     - one ptap ring around the cell and a thick-oxide marker over it

Leaf cells on extracted netlists
--------------------------------

The benches of ``python3 -m jelcal.characterise`` run on an extracted netlist
of a leaf cell as they run on the schematic. ``--netlist FILE``, which may be
given more than once, takes every subcircuit that FILE defines and the
schematic also defines in place of the schematic's, in a copy of
``blocks/calosc/calosc.spice`` under ``build/characterise/netlist``, where
those runs also go. Each such subcircuit must have the schematic's ports in
the schematic's order and at least one device, and every cell it uses must
be defined in the files, in the schematic or in the kit. Otherwise, and for a
file that is missing, unreadable or holds no subcircuit of the schematic, the
command exits 2 before any run. Without named benches it runs those whose
cell the files hold, and a named bench whose cell they lack fails.
``--compare`` runs the schematic as well and prints each corner and figure
with both values, the difference (netlist less schematic) and the change in
percent. The two cells are extracted and compared with these commands::

    signoff extract signoff/calosc.toml jc_bias
    signoff extract signoff/calosc.toml jc_comparator
    python3 -m jelcal.characterise --netlist build/extracted/jc_bias.spice --compare
    python3 -m jelcal.characterise --netlist build/extracted/jc_comparator.spice --compare
    python3 -m jelcal.characterise comparator_delay --netlist build/extracted/jc_bias.spice \
        --netlist build/extracted/jc_comparator.spice --compare

The fourth command biases the extracted comparator from the schematic's
source, which isolates the comparator, and the fifth from the extracted one.

.. list-table:: Figures of the leaf cell benches
   :header-rows: 1

   * - Figure
     - Bench
     - Read at
   * - iref_ua, isupply_ua
     - bias_dc
     - the consumer's and the supply's sources
   * - istart_na
     - bias_dc
     - the injector XNS inside ``jc_bias``
   * - isupply_na, iload_na
     - bias_off
     - the supply's and the consumer's sources
   * - startup_us, iref_final_ua
     - bias_startup
     - the consumer's source
   * - delay_rise_ns, delay_fall_ns
     - comparator_delay
     - ``inp``, ``inn`` and ``out``

Every figure but one is read at ports. The injector's current names a device
inside the cell, and an extraction renames devices, so on a netlist the
device is found by its model, its gate (``z``), its drain and source (``pg``
and ``s``, either way round), its bulk, and W and L within 1 %, since the
extraction keeps the schematic's net names. When not exactly one device
matches, as when the extraction splits it or leaves ``z`` or ``s`` without a
label, the table prints ``not read`` for istart_na with a note that gives the
reason, never a number. The injector carries 1.4 pA at most, so the figure
only shows that it stays off.

The decks of ``bias_dc`` and ``comparator_delay`` point the operating point
at the source's running state with a .nodeset on its inner nets ``pg``,
``na``, ``x`` and ``z``, because the state without current also solves the DC
equations. A net that the netlist lacks is left out with a note, and a source
that then rests without current fails the run (I_REF under 1 µA in
``bias_dc``, no edge of ``out`` in ``comparator_delay``). In a trial on the
schematic without the compatibility mode, the operating point found the
running state without any .nodeset at tt, ss_hot_3v0_low and ff_cold_3v0_low.

The options were run on ``tests/cases/characterise_bias_renamed.spice``,
``jc_bias`` rewritten in the form that a flat extraction gives, with the devices
renamed and reordered, some drains and sources swapped and 85 fF of wiring
capacitance. At tt it gives the schematic's I_REF, supply, injector current
and consumer current with ``en`` low, the supply with ``en`` low 0.32 % lower
(the drain and source areas that it gives) and a start-up 2.4 % shorter. The
comparison with the extracted netlists follows.

Extracted leaf cells
~~~~~~~~~~~~~~~~~~~~

The tables below hold the schematic's figure first and the extracted
netlist's second, from ``signoff extract signoff/calosc.toml jc_bias
jc_comparator`` and the ``--compare`` commands above on commit 222240e. Every
run exited 0, and the injector current read on the extracted ``jc_bias`` at
every corner.

.. list-table:: Bias source, schematic against the extracted jc_bias
   :header-rows: 1

   * - Corner
     - I_REF (µA)
     - Start-up (µs)
     - Supply, en low (nA)
   * - tt
     - 10.04, 10.04
     - 1.717, 1.973
     - 0.05266, 0.0525
   * - ss_cold_3v0_high
     - 8.791, 8.791
     - 1.609, 1.908
     - 0.03991, 0.03977
   * - ss_hot_3v6_low
     - 11.29, 11.35
     - 1.826, 2.121
     - 0.4248, 0.6972
   * - ff_hot_3v0_low
     - 11.28, 11.33
     - 1.8, 2.109
     - 1.762, 2.229
   * - ff_cold_3v0_low
     - 8.61, 8.61
     - 1.626, 1.843
     - 0.04013, 0.03999
   * - ff_cold_3v6_low
     - 8.667, 8.667
     - 1.593, 1.786
     - 0.04836, 0.04822
   * - ff_hot_3v6_high
     - 11.33, 11.38
     - 1.789, 2.043
     - 2.089, 2.565
   * - sf_cold_3v0_high
     - 8.37, 8.37
     - 1.717, 1.954
     - 0.04058, 0.04044
   * - ss_hot_3v0_low
     - 11.24, 11.29
     - 1.849, 2.232
     - 0.3624, 0.6314
   * - fs_hot_3v0_low
     - 11.39, 11.44
     - 1.814, 2.174
     - 0.1928, 0.4214
   * - fs_hot_3v6_low
     - 11.44, 11.49
     - 1.784, 2.067
     - 0.2266, 0.4575

The extracted source gives the same I_REF at the cold corners and at tt, and
0.45 % to 0.5 % more at 125 °C, where the drain and source areas that the
extraction adds bring junction leakage that the schematic's devices, which
have none, lack. The supply with ``en`` low rises by 0.2 nA to 0.5 nA at
125 °C for the same reason. The start-up takes 12 % to 21 % longer (1.79 µs to
2.23 µs), because the cell's wires add 905 fF to the source's nets. Both stay
far inside the oscillator's limits (20 µs to start, 250 µA of supply).

.. list-table:: Comparator delay, schematic against the extracted jc_comparator of c78f18c (ns)
   :header-rows: 1

   * - Corner
     - Rising, at V2
     - Falling, at V1
     - Both cells extracted, rising and falling
   * - ss_hot_3v0_low
     - 0.798, 1.971
     - 1.317, 2.572
     - 1.954, 2.584
   * - fs_hot_3v0_low
     - 1.433, 2.886
     - 0.293, 1.555
     - 2.872, 1.565

These come from ``python3 -m jelcal.characterise comparator_delay
--netlist build/leafext/extracted/jc_comparator.spice --compare`` and the
same with ``jc_bias`` added, on the extraction of Loop after leaf
extraction. The extracted comparator decides 1.17 ns to 1.45 ns later than
its schematic, against 3.5 ns to 3.7 ns for the comparator of commit 222240e
(5.42 ns and 5.63 ns at ss_hot_3v0_low, 5.96 ns and 4.62 ns at
fs_hot_3v0_low). Most of the rest is the capacitance between ``y`` and
``z`` and the wiring of the first stage's nodes (Comparator wiring). The
bench's ramps are the slopes of the schematic run of Comparator delay; in the
leaf-extracted loop the ramps are 7 % to 13 % slower, and the crossing to
``hi`` reads 1.956 ns and 2.664 ns at ss_hot_3v0_low and 3.007 ns and
1.582 ns at fs_hot_3v0_low (Loop after leaf extraction).
