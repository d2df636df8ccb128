Calibration arithmetic
======================

The calibration oscillator charges one capacitor at a time from V1 to V2 and
back with the same current I_B, and the count logic compares the number of
oscillator periods in a fixed window with the MIM capacitor and with the MOS
reference. ``jelcal.calibration`` holds the arithmetic that fixes the window,
the thresholds of the bank code and the switch widths before the oscillator is
designed. The equations are those of the reference paper on the UWB low-pass
filter with MIM calibration, sections 3.1 to 3.4.

``python3 -m jelcal.calibration_report run`` simulates the MOS reference and a
switch device at every corner of the oscillator's locked limits and prints
every table below. ``make calibration`` runs it in CI and fails if the window
that it chooses is not the project's.

The C-V fit, the window tables and the figure come from that command on
commit ac44591, run as ``python3 -m jelcal.calibration_report run -j 3 --out
build/calibration/report.txt --plot doc/calibration_window.png``, which fits
the oscillator's own reference at all eleven corners of the locked limits. The
PNG is written by the same command. The bank, threshold and switch tables do
not depend on the reference and come from the same command on commit 9138718
(``-j 4``), at the nine corners that the limits held then. The run on ac44591
gives the same values at those nine corners.

The tenth and eleventh corners, ss_hot_3v0_low and fs_hot_3v0_low, came after
the run on 9138718. Their K_R, 3236.4 Ω·µm and 3255.2 Ω·µm, are the highest of
all corners, as first found on commit d376e2d and on the tree of commit ca3dd69.
With 3255.2 Ω·µm the switch widths for Q = 40 become 49.02 µm, 100.03 µm and
204.15 µm, the off error 6.342 % and the Q for a 2 % off error 10.66
(``jelcal:bank_switch_widths``). The switch tables below hold the first nine
corners, and the bank switches drawn in the primitive library (48 µm, 96 µm and
192 µm) follow the first widths.

Period and loop delay
---------------------

Each half period runs from the current reversal at one threshold to the
reversal at the other, and the loop delay t_d of comparator, latch and pump
switch acts once at each threshold, so

    T = 2 · (C · (V2 - V1) / I_B + 2 · t_d)

``period`` computes T, and ``cap_from_period``, ``current_from_period``,
``window_from_period`` and ``delay_from_period`` solve it for each other
variable. With τ the MOS half period without delay and k the MIM value
relative to nominal, the delay alone makes T_MIM / T_MOS differ from k by the
relative error 2 t_d (1 - k) / (k (τ + 2 t_d)) (``delay_ratio_error``). At
k = 0.742 with t_d at 5 % of τ it is 3.16 %.

The formula was compared with an ngspice transient of an ideal 20 µA current
into 10 pF between 1.8 V and 2.0 V, reversed 10 ns after each threshold through
an ideal delay line (tests/test_calibration.py, deck in tests/cases). The
transient gives 240.4 ns against 240.0 ns from the formula, and 200 ns
without the delay term.

Counts
------

The count logic counts whole oscillator periods over 8,192 cycles of its
32 MHz clock (256 µs) in each mode. COUNT_MOS / COUNT_MIM estimates
C_MIM / C_MOS, and its quantization is 1 / N_MIM + 1 / N_MOS, which row
ratio_error_pct adds in full. At 10 MHz and 10.5 MHz the counts are 2,560 and
2,688 and the term is 0.0763 %, the value worked out in the test. At the
slowest point of the oscillator budget (2.7 MHz) each count is at least 690,
so the term stays under 0.3 %.

MOS reference C-V fit
---------------------

The MOS reference is the cell of instance XCMOS in the oscillator's
schematic, jc_mosarray_n_w21l18p7_r3c3 (9 units of nfet_g5v0d10v5,
W = 21 µm, L = 18.70 µm), with source, drain and bulk grounded. Its schematic
view is swept in ngspice from 0 V to 3.6 V in 20 mV steps, with the
small-signal gate capacitance taken at 1 MHz, at each of the eleven corners of
the oscillator's locked limits. Each corner uses the kit's combined model
library at the corner's process and temperature. The passive corner does not
change a MOS capacitance, and the supply only moves the window, so corners
that differ in supply alone give the same curve.

The ACM gate capacitance of equations (21) to (23), with V_S = V_D = 0, is
fitted by least squares in C_ox, V_T0 and n over every bias from the point
where the capacitance first reaches 75 % of its highest value to 3.6 V, which
is the inversion side on which the window lies. φ_t is kT/q at the corner's
temperature. A constant slope factor cannot follow the whole curve, so the
largest misfit, 0.8 % to 0.9 %, lies near the threshold at the low end of the
range. Inside the window the fit lies 0.13 % to 0.20 % above the simulated
capacitance.

Until commit 1131351 the fit was made to jc_mosarray_n_w10l10_r5c7 (35 units,
W = 10 µm, L = 10 µm), the library's first reference, although the oscillator
used jc_mosarray_n_w10l9p925_r5c7. The same command with ``--view
views/jc_mosarray_n_w10l10_r5c7.spice`` on 1131351 gives the former tables'
values at the nine corners. Against that cell the 3 × 3 reference fits with
V_T0 within 6 mV, n within 0.09 and C_ox 0.5 % to 0.6 % higher at every
corner, and gives the same window. In the run on 1131351 the 3 × 3 reference
had L = 18.65 µm. Its C_ox was 0.27 % lower at every corner, its V_T0, n and
window errors were the same, and its largest error at ff_cold_3v0_low and
ff_cold_3v6_low was 0.829 %.

.. list-table:: Fit at each corner
   :header-rows: 1

   * - Corner
     - C_ox (pF)
     - V_T0 (V)
     - n
     - Fit range (V)
     - rms error (%)
     - largest error (%)
   * - tt
     - 10.3675
     - 0.467
     - 1.775
     - 0.48 to 3.60
     - 0.247
     - 0.892
   * - ss_cold_3v0_high
     - 10.3635
     - 0.541
     - 1.519
     - 0.58 to 3.60
     - 0.235
     - 0.807
   * - ss_hot_3v6_low
     - 10.3577
     - 0.397
     - 1.883
     - 0.40 to 3.60
     - 0.228
     - 0.837
   * - ff_hot_3v0_low
     - 10.3671
     - 0.351
     - 1.784
     - 0.38 to 3.60
     - 0.214
     - 0.812
   * - ff_cold_3v0_low
     - 10.3753
     - 0.506
     - 1.558
     - 0.54 to 3.60
     - 0.241
     - 0.830
   * - ff_cold_3v6_low
     - 10.3753
     - 0.506
     - 1.558
     - 0.54 to 3.60
     - 0.241
     - 0.830
   * - ff_hot_3v6_high
     - 10.3671
     - 0.351
     - 1.784
     - 0.38 to 3.60
     - 0.214
     - 0.812
   * - sf_cold_3v0_high
     - 10.3699
     - 0.481
     - 1.516
     - 0.52 to 3.60
     - 0.236
     - 0.815
   * - ss_hot_3v0_low
     - 10.3577
     - 0.397
     - 1.883
     - 0.40 to 3.60
     - 0.228
     - 0.837
   * - fs_hot_3v0_low
     - 10.3605
     - 0.411
     - 1.787
     - 0.44 to 3.60
     - 0.213
     - 0.806
   * - fs_hot_3v6_low
     - 10.3605
     - 0.411
     - 1.787
     - 0.44 to 3.60
     - 0.213
     - 0.806

Window
------

The error of equations (24) to (26) is the difference between the MIM period,
taken from the mean of the MOS capacitance at V1 and V2 as in equation (26),
and the MOS period, taken from the integral of C(v) over the window. I_B
cancels. ``window_error_pct`` integrates the fitted C(v) by Simpson's rule.

.. figure:: calibration_window.png

   Error against V1 for V2 - V1 of 0.1 V, 0.2 V and 0.3 V, at tt (solid) and at
   ss_cold_3v0_high (dashed), where it is largest. The grey band is V1 of the
   chosen window as vdd runs from 3.0 V to 3.6 V.

Over V1 from 1.0 V to 2.6 V the largest error at any corner is 0.026 % for a
0.1 V window, 0.081 % for 0.2 V and 0.148 % for 0.3 V. The window is 0.2 V
wide at 3.3 V and follows the supply, because the threshold generator is a
fraction of vdd. A position is allowed when the error is under 0.05 % (a tenth
of the 0.5 % bound) at every corner at its own supply, when V1 lies at least
0.8 V above the fitted V_T0 at every corner, so that the reference stays in
inversion, and when V2 leaves at least 0.6 V under vdd at 3.0 V for the pump's
PMOS side. On a 0.005 vdd grid the allowed bottoms run from 0.450 vdd to
0.735 vdd, and the choice is the middle of that span.

.. list-table:: Chosen window
   :header-rows: 1

   * - Quantity
     - Value
   * - V1
     - 0.595 vdd (1.963 V at 3.3 V)
   * - V2
     - (0.595 + 0.2 / 3.3) vdd = 0.6556 vdd (2.163 V at 3.3 V)
   * - headroom under vdd at 3.0 V
     - 1.033 V
   * - largest error, fitted C(v)
     - 0.0064 % (fs_hot_3v0_low)
   * - largest error, simulated C(v)
     - 0.0040 % (fs_hot_3v0_low)

``jelcal.calibration.WINDOW`` holds this choice, and the ``moscap`` bench of the
primitives configuration sweeps the same window. The first moscap bench swept
0.545 vdd to 0.606 vdd. The window did not move when the oscillator's reference
became the 3 × 3 array.

.. list-table:: The window at each corner
   :header-rows: 1

   * - Corner
     - V1 (V)
     - V2 (V)
     - V1 - V_T0 (V)
     - Error, fit (%)
     - Error, simulated (%)
     - Mean C (pF)
     - From tt (%)
   * - tt
     - 1.963
     - 2.163
     - 1.497
     - 0.0046
     - 0.0032
     - 10.1732
     - 0
   * - ss_cold_3v0_high
     - 1.785
     - 1.967
     - 1.244
     - 0.0050
     - 0.0036
     - 10.1803
     - +0.070
   * - ss_hot_3v6_low
     - 2.142
     - 2.360
     - 1.745
     - 0.0046
     - 0.0032
     - 10.1407
     - -0.320
   * - ff_hot_3v0_low
     - 1.785
     - 1.967
     - 1.434
     - 0.0056
     - 0.0036
     - 10.1056
     - -0.665
   * - ff_cold_3v0_low
     - 1.785
     - 1.967
     - 1.279
     - 0.0047
     - 0.0033
     - 10.1963
     - +0.226
   * - ff_cold_3v6_low
     - 2.142
     - 2.360
     - 1.636
     - 0.0032
     - 0.0027
     - 10.2380
     - +0.636
   * - ff_hot_3v6_high
     - 2.142
     - 2.360
     - 1.791
     - 0.0043
     - 0.0030
     - 10.1559
     - -0.170
   * - sf_cold_3v0_high
     - 1.785
     - 1.967
     - 1.304
     - 0.0044
     - 0.0032
     - 10.1942
     - +0.205
   * - ss_hot_3v0_low
     - 1.785
     - 1.967
     - 1.388
     - 0.0061
     - 0.0038
     - 10.0889
     - -0.829
   * - fs_hot_3v0_low
     - 1.785
     - 1.967
     - 1.374
     - 0.0064
     - 0.0040
     - 10.0898
     - -0.820
   * - fs_hot_3v6_low
     - 2.142
     - 2.360
     - 1.731
     - 0.0047
     - 0.0033
     - 10.1427
     - -0.301

The mean capacitance over the window moves by -0.83 % to +0.64 % from tt over
the corners (schematic values). This is the MOS window drift of the ratio
budget, which carries 0.9 % for it. The fit's error stays above the simulated
one because a constant slope factor gives the fitted curve more curvature than
the model's.

Compensation bank
-----------------

Equations (1) to (3) with ε = 2 % and k_max = 1 + 3σ = 1.15, normalised to
C_nom = 1, give the base capacitor C'_nom = (1 + ε) / k_max and three binary
steps. The paper's table is printed beside them and gates nothing. C'_nom
agrees within 0.03 %, and the recomputed steps are 1.6 % to 1.7 % under the
paper's. The paper does not show the arithmetic behind its table.

.. list-table:: Bank, normalised to C_nom
   :header-rows: 1

   * - Capacitor
     - Recomputed
     - Paper
     - Difference (%)
   * - C'_nom
     - 0.88696
     - 0.8872
     - -0.03
   * - C1
     - 0.03620
     - 0.0368
     - -1.62
   * - C2
     - 0.07388
     - 0.0751
     - -1.62
   * - C3
     - 0.15078
     - 0.1534
     - -1.71

Thresholds
----------

The three steps give eight codes with normalised capacitance T(s). The code
steps from s - 1 to s at k_s = (1 - ε) / T(s - 1), so the bank error
abs(k · T(s) - 1) reaches ε exactly at each threshold. It was evaluated at
20,001 values of k from (1 - ε) / T(7) = 0.8538 to k_max = 1.15, and its
largest value is 2.0000 %. Below 0.8538 the code saturates at 7 and above
1.15 at 0, and the error then exceeds ε (k = 0.742 and 1.306 in the tests).

The count logic forms the code without a divider: it counts the thresholds for
which COUNT_MOS · 2^14 < K_s · COUNT_MIM, where K_s is k_s rounded in Q2.14.
The rounding moves a threshold by at most 2^-15 (0.003 %).
``python3 -m jelcal.calibration_report header rtl/cal_thresholds.vh`` writes the
values and the 8,192-cycle window into a Verilog header, committed with a first
line that says it is generated. A test compares the committed header with a
fresh one.

.. list-table:: Thresholds
   :header-rows: 1

   * - s
     - T(s - 1)
     - k_s
     - K_s (Q2.14)
   * - 1
     - 0.88696
     - 1.10490
     - 18103
   * - 2
     - 0.92316
     - 1.06157
     - 17393
   * - 3
     - 0.96084
     - 1.01994
     - 16711
   * - 4
     - 0.99704
     - 0.98291
     - 16104
   * - 5
     - 1.03774
     - 0.94436
     - 15472
   * - 6
     - 1.07394
     - 0.91253
     - 14951
   * - 7
     - 1.11162
     - 0.88160
     - 14444

Switch sizing
-------------

The bank replaces the filter's largest shunt capacitor. For a fifth-order
0.5 dB Chebyshev ladder that starts with a shunt capacitor, the prototype
values are 1.7058, 1.2296, 2.5408, 1.2296 and 1.7058. The paper's 4.8 GHz is
the 3 dB point, so the ripple edge is 4.8 GHz / cosh(acosh(1 / ε_r) / 5) =
4.5315 GHz, and g_3 at 50 Ω gives C_nom = 1.7848 pF. Taken at the ripple edge
instead, 4.8 GHz would give 1.685 pF.

The switch constants come from ngspice runs of nfet_g5v0d10v5 at L = 0.5 µm,
W = 20 µm, with the drain area and perimeter of ten 2 µm fingers with 0.29 µm
source and drain stripes. K_R = R_on · W with the gate at the corner's vdd and
V_DS = 0, and K_C = C_drain / W with the gate and source grounded and the drain
at vdd, as the capacitor switch holds it. The kit's model stops ngspice with a
negative Pclm for nf > 1 at L = 0.5 µm with fingers of 5 µm or less, so the
instance has nf = 1 with the multi-finger diffusion given explicitly. At tt a
second simulation (DC resistance at 1 mV and the current of a 0.1 V/µs drain
ramp) agrees within 2 %.

.. list-table:: Switch constants
   :header-rows: 1

   * - Corner
     - K_R (Ω·µm)
     - K_C (fF/µm)
   * - tt
     - 2145.1
     - 0.3808
   * - ss_cold_3v0_high
     - 1885.3
     - 0.3848
   * - ss_hot_3v6_low
     - 2840.7
     - 0.3815
   * - ff_hot_3v0_low
     - 2969.7
     - 0.3816
   * - ff_cold_3v0_low
     - 1748.1
     - 0.3793
   * - ff_cold_3v6_low
     - 1586.3
     - 0.3745
   * - ff_hot_3v6_high
     - 2639.4
     - 0.3766
   * - sf_cold_3v0_high
     - 1746.3
     - 0.3600
   * - fs_hot_3v6_low
     - 2848.9
     - 0.3996

The widths follow equation (16), r_i / W_i equal for every switch, with
equation (8) set to Q = 40 at 4.8 GHz with every switch on at k_min = 0.85 and
the highest K_R. Equation (10) then gives the off error with every switch off
at k_max = 1.15 and the highest K_C.

.. list-table:: Switch widths
   :header-rows: 1

   * - Quantity
     - Value
   * - W1, W2, W3
     - 44.72 µm, 91.26 µm, 186.24 µm
   * - Q with every switch on
     - 40.00
   * - off error with every switch off
     - 5.816 %
   * - Q for a 2 % off error
     - 11.88

With the thick-oxide device's R_on · C_drain, a Q of 40 and an off error of
2 % cannot both be met: equation (14) ties them, and 2 % allows a Q of 11.9
only. The capacitor switch's two rows (switch_q and switch_off_error) are
stretch rows, and the bench that measures them comes with the capacitor
switch itself.

Cross-checks
------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Compared with
     - Test
   * - period with delay
     - ngspice transient of an ideal current and delay line, within 0.5 %
     - test_period_against_a_transient
   * - delay ratio error
     - the 3.2 % of finding R1 at k = 0.742
     - test_delay_error_by_hand
   * - quantization term
     - a count worked out in the test
     - test_quantization_by_hand
   * - C-V fit
     - ngspice at the window's middle at tt, within 0.5 %
     - test_fit_against_ngspice_at_one_bias
   * - window error
     - the closed form for a parabolic C(v)
     - test_window_error_by_hand
   * - bank
     - the paper's table, within 2 %
     - test_bank_against_the_paper
   * - thresholds
     - k_1 = 0.98 / (1.02 / 1.15); each boundary ± one count at three
       counts
     - test_thresholds_by_hand, test_count_boundaries
   * - largest shunt capacitor
     - g_3 and the ripple edge
     - test_largest_shunt_cap_by_hand
   * - switch widths and off error
     - equation (8) solved in the test; equation (14) with equality
     - test_switch_width_by_hand, test_off_error_meets_the_bound_of_equal_ratios
   * - K_R and K_C
     - a second simulation at tt, within 2 %
     - test_switch_constants_against_a_second_simulation
