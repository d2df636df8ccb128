Calibration oscillator
======================

The calibration oscillator is not built yet. Its schematic, layout, benches and
datasheet tables stand in ``signoff/pending`` (``calosc:*`` and
``jelcal:datasheets``). This document holds the design work done so far, each
result with the run that made it, so that the block can be drawn from it.

``python3 -m jelcal.characterise`` runs the sub-circuit benches under
``blocks/calosc/benches`` at every corner of the oscillator's locked limits,
one ngspice thread for each run and one folder for each run under
``build/characterise``, and prints their figures. It exits 2 when a run fails
or a figure is missing or garbled. The figures below come from that command
on commit 0f31393.

Bias source
-----------

``blocks/calosc/bias.spice`` holds ``jc_bias en vdd vss nbias``, the
self-biased current source of MOS devices alone. Two copies serve the
oscillator, one for the comparators and one for the charge pump. Its output
is the diode-connected nfet W = 4 µm, L = 4 µm on ``nbias``, which carries
I_REF; every consumer mirrors it with the same unit.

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
----------------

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
