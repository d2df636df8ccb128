Design review
=============

The table of findings R1 to R12 from the first review of the plan is not
written yet and stands in signoff/pending (jelcal:design_review). The cases
below came from a second review of the plan, which read the plan and the
specification and simulated nothing. Both concern the count logic, which is
not built yet, so neither has been simulated here. Their rules are part of the
count logic's pending row (jelcal:count_logic) and must be met when it is built.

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
