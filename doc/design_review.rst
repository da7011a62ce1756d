ALFIT design review
===================

The plan was reviewed before any circuit was designed, by reviewers who had only the specification and the plan. A second reading of the plan added two cases (R10 and R11). Each line gives the failing case, its severity, what was done, and the bench, run or pending row that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Ref
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - PMOS diode load at ss, 1.62 V, -20 C and 27 C: Vsg near 1.2 V puts the diode-side input device in triode at the planned 0.9 V drain.
     - High
     - The pair now runs at a Vgs near 0.75 V. The planned level-shifting follower oscillated at 20 MHz in the filter, so the load is a plain diode of two short, wide units a side (W/L = 32), and the tail and vcm are sized so that every OTA device keeps at least 53 mV at the signal peak.
     - ``make headroom`` (recorded in the design notes); every signal row at ss.
   * - R2
     - Trim exponent: alpha of 0.45 to 0.49 leaves the span short of 1.353 or the step over 1.5 %.
     - High
     - alpha measured on the degenerated OTA before N_base was set. It is not constant over the codes, so the pair was widened to five units a side (moderate inversion) and the base set to 45 units, with the bias resistor centring the range.
     - ota bench (alpha at codes 0 and 31, every corner); trim_step, trim_range_low, trim_range_high.
   * - R3
     - Tail and vcm headroom fall as the code rises when vcm is fixed.
     - High
     - vcm comes from a DAC leg at the same code (one pair side over a resistor), and a replica tail holds the DAC diode's drain at the tails' voltage.
     - trim_sweep at every corner; ``make headroom``.
   * - R4
     - Noise budget broken by flicker noise of 2 um devices and an unfiltered vcm.
     - High
     - Input pair at L = 4 um, vcm filtered by 500 kOhm and 5 MIM units. The noise bench prints the parts of the OTAs, vcm, DAC, bias and buffer.
     - noise (67.4 uVrms at tt, 78.3 uVrms at ff).
   * - R5
     - The follower's phase margin read inside the running filter crosses unity twice.
     - Medium
     - OTA1's inn gates are broken out in a copy of the core (scripts/open_loop.py) and the margin is taken at the highest unity crossing, folded into -180 to 180 degrees.
     - stability bench; tests of loop_margin.inc on a known two-crossing loop.
   * - R6
     - 4 pF MIM units are larger than the generator draws (30 um).
     - High
     - C1 and C2 are 16 and 4 separate units of 22 um (0.98 pF).
     - LVS of the drawn core (pending row ``layout``).
   * - R7
     - No binding row catches a C1 built with the wrong number of units.
     - Medium
     - The model takes the unit capacitance times the design counts, so a wrong count misses model_agreement.
     - Pending rows ``model`` and ``fault_model_count``.
   * - R8
     - A plain beta multiplier needs 1.40 to 1.45 V and fails slow ramps counted from 90 %.
     - Medium
     - PMOS diode on the resistor branch, low-voltage cascodes with their own bias branch, a start-up branch that pulls both the mirror and the cascode gates. Settling is counted from the end of 10 us and 1 ms ramps.
     - bias_startup at every corner; the planted fault tests/faults/no_startup_branch.patch.
   * - R9
     - CPU time: every trimmed bench repeats the search.
     - Low
     - Stated; the search is a short transient, and no planted fault aims at the 40-sample row.
     - Wall time of ``.ci/run`` in the design notes.
   * - R10
     - The start-up row passes when the bias never starts: settling to a leakage-level final value takes no time.
     - High
     - The startup bench compares the final idac after each ramp with the working operating point and prints no settling time when they differ by more than 5 %.
     - bias_startup; the planted fault, which removes the start-up branch and fails the row.
   * - R11
     - No port carries the trimmed current to a vcm generator in the bias block, so a fixed vcm would be built.
     - Medium
     - The vcm generator and its filter are in alfit_trim_dac, which has a vcm port; alfit_bias has none.
     - trim_sweep and ``make headroom`` (vcm follows the code).
