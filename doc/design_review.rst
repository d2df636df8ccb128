Design review
=============

The plan was reviewed twice before design work began, its changed parts
once more before the oscillator's layout, once more after a mismatch draw
at the fastest corner, and once more after the oscillator's leaf cells were
extracted. The first review had
three reviewers, who hunted faults of ordinary operation, of limits and mode
changes, and of budgets. Their findings are R1 to R11, and R12 was found
afterwards by a trial extraction. The second review read the plan and the
specification only, and found S1 and S2 in the count logic. No requirement was
eased for any finding.

Each row below names the test or run that must show the fix, and where that
test stands. A test that is not built yet is named with the row of
``signoff/pending`` that holds it open, so no finding is closed by this table
alone.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 25 34

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and its state
   * - R1
     - The loop delay t_d acts at both thresholds, so a half period is
       C · (V2 - V1) / I_B + 2 · t_d. With t_d at 5 % of the ramp time the
       ratio error at k = 0.742 is 3.2 %, not the 1.7 % of the first formula.
       A 10 µA-tail comparator gave 16 ns to 19 ns of delay at
       ff_hot_3v0_low, a 6.7 % error before parasitics.
     - high
     - Period and error formulas carry 2 · t_d. The loop delay is held to
       1.25 ns per threshold at the fastest corner, and the ratio-error budget
       sums delay, MOS window drift, parasitics, mismatch, quantization and
       offset to 4.5 %.
     - Built: the period with 2 · t_d and the delay's ratio error in
       ``jelcal.calibration``, held to an ngspice transient of an ideal
       current and delay line (calibration arithmetic, Period and loop delay).
       Run on the schematic: the loop delay at the MIM and the MOS slope
       (``blocks/calosc/study/loop.py delay``) is 2.28 ns per threshold at
       fs_hot_3v6_low, the fastest point, and 2.1 ns to 2.4 ns at the other
       hot low-capacitance corners, over the 1.25 ns budget; alone it gives
       2.94 % of ratio error at k = 0.742 (run of 7ebdb1e). At the tenth
       corner, ss_hot_3v0_low, it was 2.75 ns and 4.39 % (CI run of
       5e8ebb7). With one switched-reference comparator (finding U2) it is
       1.53 ns at ss_hot_3v0_low and 1.49 ns at fs_hot_3v0_low, 1.78 % and
       1.88 % of ratio error alone, and row ratio_error reads 2.82 % at worst
       over the 33 points (signoff run of ca3dd69; oscillator design
       document, Loop delay and Results). The extracted ``jc_comparator``
       decides 3.5 ns to 3.7 ns later than its schematic at both fast
       corners (commit 222240e, oscillator design document, Extracted leaf
       cells). Open: ``jelcal:loop_delay``, ``jelcal:comparator_wiring`` and
       the rows after layout (``calosc:spec:ratio_error``).
   * - R2
     - Doubling the charging mirror halves the ramp time but not the loop
       delay. A design whose fastest point is 8.5 MHz faults only to 15.5 MHz,
       under the 16 MHz bar, so the fault escapes the frequency row.
     - high
     - The fastest point is placed at 11 MHz to 14 MHz, and the doubled-mirror
       frequency must reach at least 17.6 MHz with the measured delay. Corner
       ff_cold_3v0_low is added.
     - The doubled-mirror patch (XCM0 in ``jc_pump`` at twice its width) run
       with ``signoff sim`` on the schematic at every corner, then its
       ``[[fault]]`` entry against spec:max_frequency.
       Run: the first design's fastest point (10.95 MHz) faulted to
       19.74 MHz in the trial with ``signoff sim``; over the ten locked
       corners the present design's fastest point is 14.71 MHz
       (ss_hot_3v0_low) and its entry catches the fault at 25.37 MHz there,
       over 16 MHz at 13 of 30 points (CI run of 5e8ebb7). With one
       comparator the fastest point is 11.91 MHz (fs_hot_3v0_low), and the
       fault reads 22.41 MHz there (signoff run of ca3dd69; oscillator design
       document, Planted faults).
   * - R3
     - Holding the idle capacitor at the comparators' V1 dumps about 2 pC onto
       V1 at a mode change. V1 rises above V2, both comparators assert, and a
       NAND latch sits in its forbidden state for 0.7 µs to 2.8 µs.
     - medium
     - A separate hold tap of V1 that no comparator uses, break-before-make
       select gates, a reset-dominant latch, and a 64-cycle wait in the count
       logic after every change of ``sel_mim`` or ``en``.
     - The ``osc`` bench changes mode just after an upper crossing at every
       point, and a count-logic test checks the wait. Run on the schematic
       (CI of 5e8ebb7, idle reference starting at the hold tap): V1 moves by
       0.61 mV and V2 by 0.46 mV at most up to the end of the MOS periods,
       and the comparators are asserted together for 1.45 ns at most, far
       less than a period. With one comparator (ca3dd69) there is no second
       comparator to assert; ``hi`` and its inverse overlap for 0.24 ns at
       most, and a ±45 mV offset of the comparator against the hold level
       lengthens the first half period by up to 22 % and never stops the
       oscillator (``loop.py offset``; oscillator design document, Mode
       change). Not built: ``jelcal:count_logic``.
   * - R4
     - The ratio figure was taken from three analog periods and could not see
       count quantization, which reaches 2.7 % at 2.3 MHz with a 1,024-cycle
       window.
     - medium
     - An 8,192-cycle window in each mode, and ratio_error_pct includes
       100 · (1 / N_MIM + 1 / N_MOS).
     - Built: the 8,192-cycle window and the quantization term in
       ``jelcal.calibration``, with test_quantization_by_hand, and the same
       term inside the ``osc`` bench's ratio_error_pct, held to a hand
       calculation in tests/test_oscbench.py. Not built: Icarus vectors at
       each threshold ± one count (``jelcal:count_logic``).
   * - R5
     - Under a layout fault signoff probes only nets labelled in the top cell,
       so a bench that probes an inner capacitor node crashes, and a crash is
       no catch.
     - medium
     - The pump and Kelvin sense nodes are labelled in the oscillator's top
       cell, and every bench exits non-zero naming a missing net.
     - Both oscillator ``[[fault]]`` entries run in CI and must fail a row,
       not crash. Run on the schematic: both are caught by their rows, and the
       ``osc`` bench exits 2 naming a missing net (tests/test_oscbench.py).
       Under a layout fault the nets must be labelled in the top cell, which
       waits for the layout (``calosc:spec:*``).
   * - R6
     - The centroid and dummy-ring checks as first written passed when they
       found no units, for example with devices in instances or capm on the
       wrong datatype, and a single-group array always passed the centroid
       rule.
     - medium
     - The checks flatten the whole hierarchy, fail unless the unit and dummy
       counts equal cells.toml, fail on a unit terminal that reaches no port,
       hold every group, a single one too, to the grid centre, and count
       diagonal neighbours. The off-centroid fault goes into a multi-group
       array.
     - Built: ``python3 -m jelcal check`` runs on every built cell in
       ``make test``. tests/test_check.py holds the empty layout, capm, poly,
       label and tap on wrong datatypes, a missing and a garbled file, a
       single-group MIM and MOS array each with one unit moved 1 nm, and a
       missing corner dummy. The ``off_centroid`` ``[[fault]]`` of the
       primitives configuration moves one unit of
       jc_mimarray_u5x5_r4c4_cc_a4b12 and is caught (run listed in the
       primitive library document, Layout checks).
   * - R7
     - Three thresholds of equation (3) cannot drive a 3-bit bank. At
       k = 1.00 the code picks C2 alone and leaves a 3.9 % error, and C1 + C2
       is never reached. RTL and vectors written from the same equation would
       share the mistake.
     - medium
     - Seven thresholds k = (1 - ε) / T(s - 1), checked against the bank error
       abs(k · T(s) - 1) ≤ ε and saturating outside the range.
     - Built: the seven thresholds, test_bank_error_over_the_range over
       30,001 values of k, the integer compare at each threshold ± one count
       and the codes at k = 0.742 and 1.306 in Python, and the generated
       header rtl/cal_thresholds.vh. Not built: the Icarus vectors
       (``jelcal:count_logic``).
   * - R8
     - An inverter-type DAC driver always has one device on, so while ``vin``
       samples at 1.0 V the bottom plate settles near 2.15 V, an error of
       22 LSB.
     - medium
     - Separately gated PMOS and NMOS reference devices, both off while
       sampling, break-before-make against the ``vin`` gate.
     - The DAC's major-carry transistor-level bench, which samples before it
       drives. Not built: ``sardac:*``.
   * - R9
     - The supply budget scaled every branch by 1.4. An inverter second stage
       resting at the first stage's level draws 2 µA at tt but 31 µA at ff,
       125 °C and 3.6 V, which brings the total to about 262 µA.
     - high
     - A current-bounded comparator second stage, and a branch-by-branch
       budget of 220 µA at ff_hot_3v6_high.
     - Row supply_current at every point, and the branch table with simulated
       values in the oscillator's design document. Run on the schematic:
       194.6 µA at worst over the 30 points (CI of 5e8ebb7), and, by branch
       in the run of 7ebdb1e, 197.6 µA in all at ff_hot_3v6_high and
       145.3 µA at ss_cold_3v0_high; the charging mirror and pump
       draw 80.6 µA against their 60 µA and the comparators 71.9 µA against
       70 µA. With one comparator (signoff run of ca3dd69): 182.7 µA at worst
       over the 33 points, and 181.9 µA by branch at ff_hot_3v6_high, with
       the comparator at 62.0 µA against 75 µA and the charging mirror and
       pump at 76.4 µA against the 50 µA of the present plan
       (``jelcal:supply_branches``).
   * - R10
     - The ratio budget left out the MOS reference's capacitance drift as the
       window follows the supply (-0.9 % to +0.7 %) and the parasitic
       capacitance on the shared pump and sense nodes (+0.35 % for each
       0.1 pF).
     - high
     - Both are lines of the ratio-error budget. The MIM top plate is the
       switched node, and the shared-node parasitics are held to 0.15 pF.
     - The ``osc`` bench's nonlinearity and ratio figures at every point, and
       the extracted shared-node capacitance in the oscillator's design
       document. Run on the schematic of ca3dd69: nonlinearity 0.0051 % at
       worst, and 0.039 pF on the pump and sense nodes from the schematic's
       devices (``loop.py nodes``). The extracted value waits for the layout
       (``calosc:spec:ratio_error``).
   * - R11
     - 112 oscillator runs of 28 s each and three extractions take about
       30 minutes on two cores, against a 25-minute slice of CI.
     - medium
     - The oscillator bench is split. ``osc`` starts inside the window and runs
       in under 8 s, and ``startup`` serves the start-up row alone, which
       brings the slice to about 18 minutes.
     - The measured time of one extracted run of each bench in the
       oscillator's design document, and CI's own duration. Run on the
       schematic (oscillator design document, Run time): one ``osc`` run
       takes 20.9 s and one ``startup`` run 37.6 s at tt on one core at
       5e8ebb7, against 20.1 s and 56.3 s before the bench changes, not the
       8 s planned. CI on a clean clone of 5e8ebb7 on two cores took
       40 min 39 s, 37 min 21 s of it the oscillator's configuration
       (``jelcal:bench_time``). With one comparator (5b55655) one ``osc``
       run takes 20.3 s to 21.5 s and one ``startup`` run 20.5 s, and CI on
       a clean clone on two cores took 34 min 47 s, 30 min 9 s of it the
       oscillator with 113 ``osc`` runs. With three skipped periods and 210
       transistors (ebca425) one ``osc`` run takes 6.3 s to 6.4 s and one
       ``startup`` run 11.9 s to 12.7 s, and CI on a clean clone on two cores
       took 17 min 23 s, 14 min 3 s of it the oscillator, so
       ``jelcal:bench_time`` is closed. No extracted run exists yet
       (``calosc:spec:*``).
   * - R12
     - Magic's extraction counts 0.084 fF/µm² of met4-over-met3 overlap inside
       the MIM area as top-to-bottom capacitance beside the device: 35.8 fF on
       a 20 µm unit (4.4 %). It does not follow the MIM point, so at
       k = 0.742 it adds 1.5 % of ratio error that the budget lacked.
     - high
     - Oscillator MIM units are drawn with 30 % top-contact coverage and a
       narrow met4 strap, and what remains is a line of the ratio budget.
       The ideal ratio stays the device capacitance.
     - Partly run: the primitives configuration extracted the oscillator's
       array at 10.267 pF against 10.047 pF on its schematic at tt, +2.2 %
       (3.7 fF a unit), above the 1.6 % first budgeted; the budget now carries
       0.75 % for it (primitive library document, Results). In the
       oscillator's ratio budget the measured 2.2 % gives 0.75 % at
       k = 0.742, on top of the schematic's 3.65 %, about 4.4 % in all,
       under the 6 % limit and the 5 % stretch row, so the layout step need
       not reduce the wiring if its own parasitics and delay add under about
       0.6 % (oscillator design document, Ratio budget). The single-unit figure and row ratio_error after extraction
       wait for the layout (``calosc:spec:ratio_error``).

Second review
-------------

Both cases concern the count logic, which is not built yet, so neither has
been simulated here. Their rules are part of the count logic's pending row
(``jelcal:count_logic``) and must be met when it is built.

.. list-table::
   :header-rows: 1

   * - Case
     - Failing case
     - Rule for the count logic
     - Test that must cover it
   * - S1
     - The count starts 64 cycles (2 µs) after ``en`` rises, but the oscillator
       may take up to 20 µs to start. Up to 18 µs of the 256 µs MIM window then
       holds no oscillation, so COUNT_MIM reads up to 7 % low and the bank code
       can be wrong, while every analog row still passes.
     - A count starts only once ``en`` has been high for 1,024 cycles (32 µs)
       and ``sel_mim`` has been stable for 64.
     - An Icarus case in which ``osc`` starts 20 µs after ``en``.
   * - S2
     - A 32 MHz synchroniser sees an ``osc`` edge only if both phases last
       longer than 31.25 ns. The frequency row allows 16 MHz, and at 15.4 MHz
       with a 47/53 duty cycle about 2 % of the MIM cycles are lost, an error
       that no row sees.
     - ``osc`` clocks a toggle flip-flop whose output is synchronised and
       counted on both edges, so each level lasts a whole ``osc`` period.
     - An Icarus case at 16 MHz with a 45/55 duty cycle, counted without loss.

Third review
------------

Before the oscillator's layout, the changed parts of the plan (leaf cells and
wiring, the CI budget and the bench changes, the oscillator faults under
layout, the Verilog-A comparison) were reviewed once more by a reviewer who
saw only the requirements, the plan, the schematic and the sign-off tool's
help pages. T5 was found by a grid of schematic runs at corners outside the
lock. No requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 25 34

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and its state
   * - T1
     - Magic's generator puts gate-contact met1 pads at both ends of every
       device, 0.05 µm from the ends of the source and drain stripes, so a
       met1 strap from a source or drain passes under the 0.14 µm met1
       spacing and fails DRC on every device.
     - high
     - Gate contacts at the channel end only, gates up on met1, sources and
       drains on met2, tracks on met3, a channel for each row, and every leaf
       cell listed alone in the oscillator's signoff configuration.
     - drc and lvs of every leaf cell in ``signoff run signoff/calosc.toml``.
       In the schematic every part of ``calosc`` but the two capacitor arrays
       is an instance of a leaf cell, the charging mirror, pump sources and
       steering in ``jc_pump``. Met: the row builder draws each gate contact
       at the top end only, and drc on both decks, lvs and pex passed on all
       seven leaf cells (``jc_inv``, ``jc_nor2``, ``jc_tgate``,
       ``jc_comparator``, ``jc_bias``, ``jc_thresholds``, ``jc_pump``) in
       ``signoff run signoff/calosc.toml --only drc,lvs,pex`` on commit
       222240e (Leaf cell layout). The extracted ``jc_comparator`` decides
       3.5 ns to 3.7 ns later than its schematic (``jelcal:comparator_wiring``,
       Extracted leaf cells).
   * - T2
     - The MOS-reference fault renames the array, which the oscillator's
       signoff cell list does not hold, so signoff would stop on a missing
       subcircuit (a crash). A patch of the schematic view alone would leave
       the extracted netlist at full length after layout.
     - high
     - The patch changes the length in cells.toml and in every place that
       names the cell, and its build redraws the array, its views and the
       block.
     - On the schematic the present patch (the view's lengths) is caught by
       spec:ratio_error, not by a crash, in the CI run of 5e8ebb7 (78.8 % to
       92.5 % at every point). The form that renames the
       cell waits for the layout (``jelcal:calosc_layout``).
   * - T3
     - Drawing parallel units as fingers saves no extracted run time, since
       Magic extracts a device for each finger and signoff merges none. At an
       extraction factor of 1.4 the runs would take about 3,800 s of one
       core, past the oscillator's share, and a clean clone of 7ebdb1e on two
       busy cores was stopped by the 60-minute limit.
     - medium
     - The finger lever is dropped. The benches take one reference deck for
       each netlist, measure the MOS periods soon after the mode change, end
       the ``startup`` run once settled and take a 2 ns step there.
     - Run (oscillator design document, Run time): the reference deck is
       kept, the ``startup`` run ends once settled (37.6 s against 56.3 s at
       tt on one core, figures unchanged), and the 2 ns step was dropped
       (0.054 µs off at tt, no time saved). The MOS periods could not follow
       the mode change after two periods (0.053 % off at the fastest point),
       and the MIM periods of the old bench were found 0.16 % short of their
       periodic state at the hot corners, so both modes are now measured ten
       periods in, and one ``osc`` run takes 20.9 s at tt, not 11 s. CI on a
       clean clone of 5e8ebb7 on two cores: 40 min 39 s in all, 37 min 21 s of
       it the oscillator, against 20 minutes planned. The bench now skips
       three periods with trtol = 3 and the oscillator's configuration took
       14 min 3 s of CI on two cores at ebca425 (row U6).
   * - T4
     - At tt with mim = 1 the two modes run at nearly the same period, so a
       Verilog-A model with ``sel_mim`` or the capacitors swapped passes a
       comparison there, and a delay fitted where it is compared makes the
       comparison circular.
     - medium
     - t_d is fitted at one point, and each mode's period is compared at tt
       with mim = 0.85 and 1.15 within 2 %.
     - A deliberate-bug patch that swaps ``sel_mim`` in the model must fail
       that comparison. Not built: ``jelcal:verilog_a``.
   * - T5
     - The nine corners first locked missed the oscillator's worst points:
       on the schematic of 7ebdb1e, ss_hot_3v0_low at mim = 0.85 read 5.19 %
       of ratio error and 14.73 MHz, against 3.65 % and 12.07 MHz at the
       locked corners.
     - high
     - ss_hot_3v0_low is a locked corner, and the design is held to 4 % at
       every locked point and at every point of the grid on the schematic.
     - The corner is locked and runs in CI (913af5a). The CI run of 5e8ebb7
       read 5.31 % there at mim = 0.85, the worst of the 30 points and the
       only one over 5 %, and 14.71 MHz. With one comparator (ca3dd69) the
       33 locked points read 2.82 % at worst, and the grid of 135 corners at
       mim = 0.85 (``blocks/calosc/study/grid.py``) reads 2.82 % at worst,
       none over 4 % (oscillator design document, Results and Corner grid).
       On the schematic of 9a13cec the 33 points read 2.83 % at worst; the
       grid reads 20.50 % at ss_room_3v0_high at mim = 0.85, where the
       comparator chatters once, and 2.88 % at worst at mim = 1.15, so the
       schematic misses 4 % at one grid point (``jelcal:schematic_chatter``).
       The leaf-extracted netlist of c78f18c reads 4.27 % at worst on both
       grids. The grid at mim = 1.0 is open (``jelcal:full_grid``).

Review of the oscillator under mismatch
---------------------------------------

A new seed draw of 40 samples at the fastest corner, run on the schematic of
0a9f216, found U1. The changed plan (one comparator, a budget for the
period's spread, the loop delay and the pump current set together, two Monte
Carlo rows at ss_hot_3v0_low, the CI budget) was reviewed once by a reviewer
who saw only the requirements, the plan, the locked limits and the measured
samples. No requirement was eased. The runs below are on the schematic of
ca3dd69, the design with one switched-reference comparator (oscillator design
document).

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 25 34

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and its state
   * - U1
     - At ss_hot_3v0_low, mim = 0.85, 40 samples of a new seed: the window's
       standard deviation was 21 mV (14.7 %), the frequency ran from 11.4 MHz
       to 19.4 MHz and the ratio error from 4.20 % to 7.01 %, while the locked
       draw at tt stayed within 1.62 %.
     - high
     - Rows ratio_error_mc_fastest and max_frequency_mc_fastest with 40
       fixed-seed samples at ss_hot_3v0_low, and one comparator.
     - Both rows are locked and run in CI. Signoff run of ca3dd69: 2.68 % to
       2.93 % and 9.81 MHz to 11.84 MHz over the locked draw; a new seed (11)
       reads 2.76 % to 2.95 % and 10.50 MHz to 11.84 MHz, every sample
       within every row. The window's spread is 0.48 %. Open until the
       layout: ``calosc:spec:ratio_error_mc_fastest``,
       ``calosc:spec:max_frequency_mc_fastest``.
   * - U2
     - At ss_hot_3v0_low the loop delay of 2.75 ns gave 4.41 % of the 5.31 %
       of ratio error, and cutting it to 1.25 ns at the same current would
       put the fastest point at 16.1 MHz.
     - high
     - The loop delay and the pump current are set together, with 1.8 % of
       delay error in the budget and the fastest point at 11 MHz to
       13.6 MHz.
     - Run: the loop delay is 1.53 ns at ss_hot_3v0_low and 1.49 ns at
       fs_hot_3v0_low, over the 1.25 ns target, with 1.78 % and 1.88 % of
       ratio error from it. The swept window widened to the ladder's own, so
       the fastest point fell to 11.91 MHz without a change of the pump
       current, and the doubled mirror reads 22.41 MHz there. Row
       ratio_error: 2.82 % at worst. With the comparator of c78f18c the fit
       gives 0.76 ns and 0.80 ns on the schematic of 9a13cec, inside 1.25 ns,
       and 2.2 ns to 2.3 ns on the leaf-extracted netlist, where the target is
       2.0 ns (W1, V1). Open: ``jelcal:loop_delay`` (oscillator design
       document, Loop delay and Loop after leaf extraction).
   * - U3
     - The pump current's spread, 3.35 %, common to both modes, was not in the
       budget; with the window at 3 % the period spread 4.5 %, and the
       largest of 40 samples at 14.7 MHz would reach 16.2 MHz.
     - high
     - The period's spread is budgeted whole at 4.5 % at the fastest corner,
       and the 40-sample frequency at 15 MHz.
     - ``loop.py spread`` on the locked draw at ss_hot_3v0_low: 4.17 % (MIM)
       and 4.21 % (MOS), of which 0.48 % is the window and 4.14 % the rest,
       taken as the pump current; the highest frequency is 11.84 MHz. With
       the pump's reference legs at half a unit (c78f18c), the schematic of
       9a13cec reads 5.07 % (MIM) and 4.89 % (MOS) at ss_hot_3v0_low and
       4.98 % and 4.99 % at fs_hot_3v0_low, over 4.5 %
       (``jelcal:period_spread``); the highest frequency over both draws is
       12.63 MHz.
   * - U4
     - V1 and V2 come from one ladder with one device between them, so the
       window's spread was the two comparators' offsets, and halving the
       delay of two comparators would take the total to about 276 µA.
     - medium
     - One comparator whose reference is switched between V1 and V2,
       budgeted at 75 µA.
     - Built in ca3dd69: the comparator draws 62.0 µA at ff_hot_3v6_high, the
       total 181.9 µA by branch and 182.7 µA at worst over the 33 points. The
       latch is the comparator with its reference switch (oscillator design
       document, Circuit). The comparator of c78f18c draws 103.2 µA there
       on the schematic of 9a13cec, over its 75 µA, with 207.9 µA in all
       (``jelcal:supply_branches``); its first inverter's current is set by
       no bias (``jelcal:comparator_bounded_current``).
   * - U5
     - One draw holds each Monte Carlo row, and fs_hot_3v0_low, then
       unlocked, could overtake ss_hot_3v0_low as the fastest corner.
     - medium
     - fs_hot_3v0_low is locked, the grid is run on each redesigned
       schematic, and a corner that overtakes gets the Monte Carlo rows.
     - The grid of ca3dd69 finds fs_hot_3v0_low the fastest point
       (11.91 MHz, 2.82 %), ahead of ss_hot_3v0_low (10.95 MHz), so the Monte
       Carlo rows belong at fs_hot_3v0_low; the lock holds them at
       ss_hot_3v0_low. The locked draw at fs_hot_3v0_low reads 2.71 % to
       2.96 % and 10.65 MHz to 12.88 MHz (``signoff sim ... --corner
       fs_hot_3v0_low --samples 40``).
   * - U6
     - At 20.9 s for an ``osc`` run and 37.6 s for a ``startup`` run, the
       113 ``osc``, 33 ``startup`` and 66 fault runs pass 70 minutes of CI.
     - medium
     - The CI table carries the counts; the next levers are a design that
       settles within three periods and fewer devices.
     - The design settles within two periods after the operating point and
       after a mode change (``loop.py settle`` and ``drift``), and the ``osc``
       bench skips three, with trtol = 3, within 0.0072 % of ratio error of
       a run that skips 30. The MOS reference is a 3 × 3 array and the
       ladders hold 31 devices, 210 transistors in all. One ``osc`` run takes
       6.3 s to 6.4 s and one ``startup`` run 11.9 s to 12.7 s of one core at
       tt on 50a4cec, and the oscillator's configuration took 14 min 3 s of
       a 17 min 23 s clean-clone CI run on two cores (ebca425; Run time).
       On the schematic of 9a13cec one ``osc`` run takes 5.3 s to 6.0 s and
       one ``startup`` run 26.0 s and 28.2 s, over its 25 s
       (``jelcal:bench_time``).

Review of the oscillator's extracted leaf cells
-----------------------------------------------

The leaf cells of f0cfec4 were extracted and put in place of their schematic
subcircuits under the schematic's top level, with both arrays extracted, and
the ``osc`` bench was run on that netlist at the fast corners (W1). The
changed plan was reviewed once by a reviewer who saw only the requirements
and the plan. No requirement was eased. The runs below are on the
leaf-extracted netlist of c78f18c, written and run by
``blocks/calosc/study/extracted.py`` (oscillator design document, Loop after
leaf extraction).

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 25 34

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and its state
   * - W1
     - At fs_hot_3v0_low, mim = 0.85, the ratio error read 1.61 % on the
       schematic, 3.60 % with both arrays extracted and 7.37 % with every
       leaf cell extracted (ss_hot_3v0_low 7.23 %); the comparator alone
       added 3.17 points and the pump 0.60, and the doubled charging mirror
       reached only 16.21 MHz.
     - high
     - The leaf-extracted netlist is the design view of the loop. The
       comparator is redesigned for its extracted form and drawn by a
       column builder; the pump is drawn by it too, with its dumped currents
       through diodes near the window.
     - Run: 4.27 % at worst over the 33 locked points (fs_hot_3v0_low,
       mim = 0.85), 4.27 % and 2.36 % at worst on the 135-corner grid at
       mim = 0.85 and 1.15, 4.41 % and 11.29 MHz at worst over the locked
       draws at both fast corners, 4.50 % and 11.36 MHz over seed 7, and
       the doubled mirror at 19.93 MHz. The comparator now adds 1.45 points
       and the pump 0.03. The loop delay stays over its target:
       ``jelcal:loop_delay``, ``jelcal:comparator_wiring``.
   * - V1
     - A 2.0 ns delay gives more ratio error at a higher frequency, so the
       fastest point must stay between 9.5 MHz and 11.5 MHz with the
       doubled mirror over 17.6 MHz.
     - medium
     - The pump current and the delay are set together on the
       leaf-extracted netlist.
     - Run: fastest point 10.60 MHz, doubled mirror 19.93 MHz
       (fs_hot_3v0_low) and 18.19 MHz (ss_hot_3v0_low). A pump 10 % weaker
       raised the ratio error (4.68 % to 4.76 %), so the current was kept
       but for the reference legs' small change.
   * - V2
     - Extracting the pump alone added 0.60 points, more than the shared
       nodes' whole 0.15 pF line.
     - medium
     - At most 50 fF of extracted wiring on the pump node inside
       ``jc_pump``; the pump and sense nodes' capacitance reported (R10).
     - Run: 2.09 fF on ``pump`` inside ``jc_pump`` (16.53 fF when drawn by
       the row builder, 7.33 fF of it to ``hi``); the pump and sense nodes
       with both arrays removed 0.0913 pF at tt and 0.0890 pF at
       fs_hot_3v0_low, against 0.15 pF. The block's wires come with its
       layout (``jelcal:calosc_layout``).
   * - V3
     - A delay fitted from the periods holds the MIM array's top-plate
       wiring, which does not follow the MIM point.
     - low
     - The loop delay is measured from the sense node's crossing to the
       turn of the pump current, and checked once against the period fit
       less the wiring.
     - Run: 2.21 ns and 2.34 ns per threshold at ss_hot_3v0_low, 3.29 ns
       and 1.24 ns at fs_hot_3v0_low (MIM, mim = 0.85). The fit gives
       3.005 ns and 2.922 ns with the wiring in and 2.402 ns and 2.350 ns
       with 0.337 pF taken out, against 2.275 ns and 2.266 ns measured
       (mean of both thresholds).
   * - V5
     - The CI table used per-run times of two designs ago and had no room
       for the 40 samples at fs_hot_3v0_low.
     - medium
     - The CI section carries the measured figures of the present benches,
       with the 40 new samples counted.
     - Run (oscillator design document, Run time): ``.ci/run`` on a clean
       clone of d4ac84a, pinned to two cores with an empty HOME, passed in
       19 min 58 s, of which the oscillator's configuration took 17 min
       (153 ``osc`` runs with the 40 new samples at fs_hot_3v0_low, 33
       ``startup`` and 66 fault runs). One ``osc`` run takes 5.3 s to 6.0 s
       and one ``startup`` run 26.0 s and 28.2 s at tt on one core, over
       its 25 s (``jelcal:bench_time``).
   * - V6
     - No document asked for one supply through both count windows; 10 mV
       between them moves the estimate by 0.27 % to 0.40 %.
     - medium
     - The vdd port row asks for it.
     - Document only.
