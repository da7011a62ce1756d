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
     - OTA1's inn gates are broken out in a copy of the core (scripts/open_loop.py) and the margin is taken at the highest unity crossing. The phase is folded into -360 to 0 degrees (F10).
     - stability bench; tests of loop_margin.inc on a known two-crossing loop.
   * - R6
     - 4 pF MIM units are larger than the generator draws (30 um).
     - High
     - C1 and C2 are 16 and 4 separate units of 22 um (0.98 pF).
     - LVS of the drawn core (signoff/alfit_core.toml).
   * - R7
     - No binding row catches a C1 built with the wrong number of units.
     - Medium
     - The model takes the unit capacitance times the design counts, and the core-node bench measures the rest of each node's capacitance with the MIM units taken out of the core, so a wrong count in the drawn core does not reach the model. The planted fault lists one C1 position of the array as C2 (C1 of 15 units, C2 of 5): the macro's centre at code 14 falls from 1001.0 to 929.8 kHz (-7.1 %) at tt and model_agreement reads 7.72 % (model bench run on the patched copy, extracted core).
     - model_agreement at every corner; the planted fault tests/faults/c1_count.patch, listed in signoff/alfit.toml.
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

Review of the first transistor cut
----------------------------------

The first transistor cut was reviewed against the specification and the plan, with its bench results. Its findings are F10 to F20. The fixes changed sizes, unit counts and the split of the bias resistor, but neither the OTA's nor the bias's architecture, so no new review of the plan was made for them. Figures are from the schematic unless they say extracted, and each names the run that made it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Ref
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - F10
     - The stability rows could not fail: the margin was folded into 0 to 360 degrees, so a three-pole loop with a true margin of -52.7 degrees read 307.3.
     - High
     - ``loop_margin.inc`` folds the phase of the negative-feedback return ratio into -360 to 0 degrees. The three-pole loop reads -52.7 degrees and the sign-swapped two-crossing loop -140.5.
     - Tests on tests/cases/loop_three_pole.sp and a sign-swapped tests/cases/loop_two_crossings.sp, both below the 45 degree limit; buffer_stability, follower_stability and replica_stability.
   * - F11
     - Tone THD -34.6 dBc at ss, 1.62 V, -20 C, high-R and low-C passives, made as HD2 in the core.
     - High
     - The source is the tail current following the input common mode of OTA3 (inputs v1 and v2) through the tail's output conductance: with the tail current held fixed, HD2 at out fell from -35.0 to -40.1 dBc at that crossing. A cascode tail has no room at ss, 1.62 V, -20 C. The tails are now W = 12 / L = 8, which gives -36.1 dBc THD there on the extracted core (HD2 -37.1 dBc at out, -36.5 dBc at vo), meeting -35. The design target of -40 dBc is missed at six cold crossings after four recorded attempts (design notes).
     - main_tone and hd3 at every corner, with HD2 and HD3 printed at out and at vo (bandpass and hd3 benches); the crossing record (``make crossings``, doc/crossings.md); the row main_tone_cold_fast_passives of signoff/alfit_crossings.toml.
   * - F12
     - Largest trim step 1.49 % at ff (1.507 % at a crossing) and the typical range 0.3 % from each end; the local alpha falls from 0.64 to 0.54 over the codes at tt.
     - High
     - Not met as asked. alpha still falls with the code (0.65 to 0.54 at tt) because the pair runs in moderate inversion, though the reference, the K side and the bias resistor now track it. The range was centred again on the extracted core: 848.3 / 1152.3 kHz at tt, largest step 1.407 % at tt and 1.478 % at the worst crossing (ff, 1.62 V, 85 C, high R, low C). The 1.40 % and 845 / 1155 kHz targets are missed, with the analysis and attempts in the design notes.
     - trim_step, trim_range_low and trim_range_high; the row trim_step_hot_fast_passives of signoff/alfit_crossings.toml; the ota bench printing g and the local alpha at every code; the crossing record.
   * - F13
     - 40 mismatch samples at ss give an untrimmed centre from -10.2 to +13.0 % (sigma 4.6 %).
     - Medium
     - The loads, the bias PMOS mirror, xrdegen, the tails and the DAC's summing mirror dominate (one group at a time with mismatch, design notes). Loads four units a side, tails W = 12 / L = 8, bias and DAC mirrors at L = 4, xrdegen as sixteen strips. Untrimmed sigma at ss, 40 samples: 2.35 % (CI seed) and 2.15 % (seed 2), from 4.6 %. Eight load units gave 1.54 and 1.78 % but Q after trim 2.13 at ff, so the 2 % target is missed with this best figure.
     - The untrimmed_spread and mismatch_yield rows over the 40 samples (CI seed); the run with seed 2, made by hand and recorded in the design notes.
   * - F14
     - The bias K side (xn2) in triode, with 43 to 59 mV of Vds against a Vdsat of 69 to 86 mV.
     - Medium
     - xrtop is now about four times xrdegen (l = 43.5 um against strips of 10.675 um at w = 0.35; xrdegen is sixteen strips, four in series by four in parallel, so it has the resistance of one), so the K side has a real Vds; its least margin is 124.8 mV (ss, 27 C), and the bias block's least device is 106.1 mV (xp3, ss, -20 C). The headroom run now lists every MOS of every block from ngspice's own device listing, so no device name is typed by hand, and it fails when a block has no device in it.
     - ``make headroom`` at ss (-20 C and 27 C) and ff at 1.62 V, every device (design notes, headroom run).
   * - F15
     - The OTA's and the replica's res_high_po were 1 um wide, a width the kit's generator does not draw.
     - High
     - Both are 1.41 um wide and 6.4 um long, which keeps R. N_base and the bias resistor were set again.
     - LVS of the drawn core (signoff/alfit_core.toml, 116 devices).
   * - F16
     - The model's g / (2 pi 8 C_unit) is 1.4 to 2.3 % above the centre, since no bench measures the OTAs' loading of v1, v2 and vo or their output conductance.
     - High
     - The core-node bench (benches/core_nodes.sp) gives the capacitance and conductance at v1, v2 and vo with the OTAs biased, on the extracted core, each OTA's transadmittance from each input at 1 MHz, and the share of vo that reaches vcm. The model bench runs it on a copy of the core with the MIM units taken out, so the model adds 16 and 4 units of the MIM unit bench. The ota bench prints g, a2, a3 and vcm at every code. Two effects that no planned bench saw were needed as well: each OTA lags by about 1 degree at 1 MHz, and vcm carries 2.6 % of vo (design notes). Model against the macro's centre at codes 0, 14 and 31: 0.17, 0.34 and 0.21 % at tt, ss and ff, and the search on the model 0.12, 0.84 and 0.04 % from 1 MHz (clean-clone CI run of commit a3a8718, extracted core).
     - model_agreement and model_trim at tt, ss and ff (model bench, extracted core); tests of the model bench's decks and parameter file on stand-in blocks with known answers.
   * - F17
     - The replica-tail loop had no bench, and the start-up bench checked only the bias current.
     - Medium
     - The stability bench breaks the replica loop at its eight tail gates and prints replica_pm_deg. The start-up bench holds idac to 5 % and vbn, vcm and out to 10 mV of the working point after each ramp.
     - replica_stability and bias_startup at every corner; the planted fault tests/faults/no_startup_branch.patch.
   * - F18
     - vbn, vcm, vo into the buffer and the buffer's node x carried no wire load.
     - Low
     - netlist/alfit_wires.spice puts 25 fF on vbn and vcm and 15 fF on vo (metal 2 at 0.1 fF/um over the routes beside the core), and the buffer has 10 fF on x. The core's own wiring comes from its extraction.
     - Every row of signoff/alfit.toml; the stability and core benches instantiate the same cell.
   * - F19
     - The search's error was up to one whole step, and its centre phase came from the schematic.
     - Medium
     - The trim bench prints the phase at the trimmed centre both from AC and from a tone at the search's amplitude, which reads 2.8 degrees less at tt on the extracted core. The tone search compares against the tone's constant (172.0 degrees), the AC search against the AC constant (174.8 degrees), each plus 1.15 degrees, half a 1 % step at Q = 2. Trimmed centre on the extracted core: 0.10, 0.77 and 1.05 % at tt, ss and ff (clean-clone CI run), against the design target of 1.0 %.
     - centre_after_trim on the extracted core at every corner; tests of the search on the behavioural stand-in (reference half a step up, phase printed at the centre).
   * - F20
     - Both passives high give an untrimmed centre of -20.6 % and both low +30.5 %, beyond the trim range.
     - None for the rows, high for the datasheet
     - No circuit change. Both passives high give 671.5 to 923.5 kHz over the codes (untrimmed -20.3 %) and both low 1107.6 to 1480.3 kHz (+29.6 %), so the trimmed centre stays 7.7 and 10.8 % away (crossing record). The case is kept as a row of signoff/alfit_crossings.toml and listed in signoff/pending, and the datasheet states the coverage.
     - The crossing record (tt_res_high_cap_high, tt_res_low_cap_low); the datasheet's trim coverage.

Review of the signed-off macro
------------------------------

The signed-off macro was reviewed on its netlists, benches, layout script, model and documents, with a clean-clone CI run. Findings F21 to F24 are on the trim range and the tester's search; F25 to F28, on the lowpass mode, are taken up with that mode. F29 and F30, on the core's schematic and on two measurements, were found later. None of the fixes below changed the OTA's, the bias's or the DAC's architecture: the one change of architecture that the analysis points to, a base leg whose share follows the corner, was tried as per-corner base counts in copies of the DAC and not built.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Ref
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - F21
     - The trim range was judged at tt alone: at ss and 27 C code 0 gives 884.7 kHz, and ss's own span of 1.322 is short of 1.353.
     - High
     - The locked rows trim_range_low and trim_range_high now hold at tt, ss and ff at 27 C. trim_range_low misses at ss, and after the analysis and three attempts of F24 it is on the pending list as out of reach, with its best figure of 884.7 kHz, 888.9 kHz since the core of the lowpass mode (trim_sweep at ss, extracted core). trim_range_high holds at every corner (1151.6, 1173.5 and 1155.5 kHz at tt, ss and ff, clean-clone CI run of 5137fb6).
     - trim_range_low and trim_range_high at tt, ss and ff; signoff/pending.
   * - F22
     - The tester's 8 us wait after each trim edge had never been simulated: the trim bench takes an operating point at every step, while vcm, vbn and the bias settle behind the code.
     - Medium
     - The timed_trim bench runs the five-step search in the datasheet's timing from a supply ramp, each step one transient from time zero with the decisions so far as pin edges, and compares each step's phase with a settled tone at that code. The largest timing error is 0.17 degrees (about 0.04 % of centre) and the centre error 0.096, 0.765 and 0.005 % at tt, ss and ff (extracted core, design notes, tester timing), so the 8 us wait stands.
     - The project's row timed_trim_centre at tt, ss and ff at 27 C; tests of the bench on the behavioural stand-in, settled and with a code that settles in 5 us.
   * - F23
     - ``signoff run --release signoff/alfit_crossings.toml`` failed on centre_after_trim_passive_extremes, analysed but without ``out_of_reach`` records.
     - Low
     - The row has ``out_of_reach`` with the records of its three attempts (doc/attempts/passive_extremes_1.md to 3), which repeat the figures of the design notes (passive extremes).
     - ``signoff run --release`` on each configuration, with its last line in the README.
   * - F24
     - A linear DAC cannot give the range at every corner with the present alpha spread: alpha at ff and code 0 over ss's mean is 0.674 / 0.520 = 1.30 (ota bench at 27 C), against at most 1.067 at N_base 45.
     - High
     - Not met. The ota bench printed alpha at every code at tt, ss and ff, and three attempts were run at the three corners (design notes, range at every corner): one base count from 39 to 48 (span at every corner 1.302 at the 1.5 % step, against 1.353), a wider pair of seven and ten units (about 1.303 and 1.284), and a base share that follows the corner (1.358 with ideal shares, 1.3530 with the nearest measured current, no margin and not built). trim_range_low is listed as out of reach with its best figure; the step and every other row are as before.
     - trim_range_low, trim_range_high and trim_step at every corner; the ota bench's alpha at every code and corner; signoff/pending.
   * - F25
     - A current-scaled second range leaves the tails and the buffer in triode: at 0.56 of the current vcm and the tails fall by about 84 mV, and at ss, 1.62 V, -20 C OTA3's tail and the buffer's shunt device lose their margin at lowpass code 0.
     - High
     - The second range comes from the capacitors alone: C1 from 16 to 11 units, C2 from 4 to 24, at the bandpass currents. The OTAs, the trim DAC and the bias are those of bandpass.
     - ``make headroom``, which takes lowpass codes 0 and 31 at ss (-20 C and 27 C) and at ff at 1.62 V (design notes, headroom run).
   * - F26
     - A current-scaled lowpass range moves with each corner's alpha, about 3.5 % up at ss and 2.3 % down at ff, and the lowpass step at code 0 rises to about 1.71 %.
     - High
     - The capacitor-only range of F25. Its mode ratio, the lowpass cutoff over the bandpass centre at the same code, is 0.498 to 0.500 at codes 0 and 31 at tt, ss and ff (clean-clone CI run of 5137fb6), and the lowpass step is that of bandpass within 0.05 %. The lowpass range misses where the bandpass range misses (code 0 at ss), and lowpass_range_low is listed as out of reach with the bandpass row.
     - lowpass_sweep rows lowpass_trim_step, lowpass_range_low and lowpass_range_high at tt, ss and ff; signoff/pending.
   * - F27
     - The lowpass noise budget was 1.5 times low: the OTAs weigh like 1.49 MHz of band with heavier flicker, and vcm's filter and the buffer reach the input undivided.
     - Medium
     - The lowpass noise bench prints its OTA, vcm, DAC, bias, buffer and source parts. The first run gave 140 uVrms at tt and 159 at ff, mostly bias and DAC current noise passing vcm's filter, which the budget had left out. vcm's filter now has a first section of 500 kOhm and 15 pF ahead of the 500 kOhm and 5 pF that faces vo (design notes, lowpass noise and the vcm filter), and the lowpass noise is 91.5, 82.6 and 102.7 uVrms at tt, ss and ff (clean-clone CI run of 5137fb6).
     - lowpass_noise at tt, ss and ff, with its parts.
   * - F28
     - An idle unit's floating bottom plate is carried up by the supply ramp and kicks v2 at the first change to lowpass, which a mode-change bench that starts from an operating point never sees.
     - Medium
     - The mode-change bench starts from a supply ramp, in bandpass, and changes the pin and the code together 100 us later and back. The weak path to vss is the off switch itself (13 to 60 pA at 0.9 V, 27 C, about 20 pS of load). Two dedicated pull-downs were tried and removed, because any path that drains the plate before the tester's wait loads v2 while it does (design notes, idle bottom plates): a diode-connected device moved a trim decision in the tester's timing, and a long current-limited one lowered the bandpass Q by 2.3 %.
     - lowpass_mode_change at tt, ss and ff, from the supply ramp, both ways (2.70, 2.95 and 2.45 us in the clean-clone CI run of 5137fb6); timed_trim_centre.
   * - F29
     - The core's schematic carries none of the drawn core's wiring or idle plates, so the macro on schematics centres 7 % above the chip.
     - High
     - Estimated loads from the extraction, left out of LVS.
     - model_schematic_agreement, every corner.
   * - F30
     - Start-up settling read 0 us (a ``>`` in a let redirects), and the buffer's break dropped the shunt's gate from x, 6 degrees too high.
     - Medium
     - Comparison with gt, tested; a copy of the gate kept on x, codes 0, 14 and 31.
     - bias_startup; buffer_stability.

Review of the changed lowpass plan
----------------------------------

The lowpass mode departed from the plan while it was built: C1 split 11 and 5 with a balancing pair on v1, 21.2 um units, no dedicated pull-down for the idle bottom plates, the buffer's switch devices, a two-section vcm filter and the tester's longer waits. The changed plan was reviewed after it was built, not before, by a reviewer who had only the specification and the changed plan. Its findings:

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Ref
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - L1
     - The idle plates sit at their ramp level while the tester trims and drift to vss later, so the die is trimmed in one state and used in another.
     - High
     - None. The timed_trim bench runs the search from a supply ramp, with the plates at their ramp level, and the trim bench takes the same search from an operating point, with the plates at vss: the codes are the same at tt, ss and ff and each step reads within 0.25 degrees (about 0.06 % of centre) of the settled tone. The plates drain through the off switch in about a second (about 18 pF of units on b2 against 13 to 60 pA). Not run: the centre and Q with the plates at their ramp level at -20 and 85 C.
     - timed_trim_centre and centre_after_trim at tt, ss and ff.
   * - L2
     - The lowpass Q is 4 to 5 % over 0.707, and the -3 dB frequency lies about 4 % above the cutoff; the reviewer took the mode ratio to be free, since each mode has its own code.
     - Medium
     - None. The ratio sets the lowpass range rows (425 and 575 kHz at codes 0 and 31), which one code cannot move apart from the bandpass range. The cutoff is the pole frequency, as the plan defines it, with the -3 dB frequency printed beside it (521.2 to 522.5 kHz). The Q is 5.04 % at ff, past its stretch limit, and stands on the pending list.
     - lowpass_q_after_trim and lowpass_trim's f3db_khz at tt, ss and ff; lowpass_range_low and lowpass_range_high.
   * - L3
     - The low-Vt devices of the buffer's switch are not among the devices that the specification names.
     - Medium
     - Mended: regular devices of W = 16 / L = 0.15, each PMOS in its own well tied to its input. HD3 at ss is -45.5 dBc and THD -37.8 dBc, and the crossing row's THD at ss, 1.62 V, -20 C with high R and low C is -35.79 dBc (clean-clone CI run of 5137fb6).
     - hd3, main_tone and the lowpass rows at every corner; the THD row of signoff/alfit_crossings.toml.
   * - L4
     - The bandpass Q depends on the load on the vcm pin: vo couples into vcm through OTA1's and OTA2's gates, and the share lowers the damping.
     - Medium
     - Not mended; the pin was the node that the OTAs take before the lowpass mode too. AC runs by hand at tt (extracted core, code 14) give Q 2.015 with nothing on the pin, 2.129 with 5 pF and 2.171 with 10 pF. The datasheet and the README now limit the pin to 1 pF of gate load. A separate branch of the filter for the pin would remove the dependence.
     - The runs in the design notes (what the benches do not cover); no row.
   * - L5
     - Lowpass search untested in the tester's timing, at 2.7 times less phase slope.
     - Medium
     - Not mended: the 40 us wait keeps trim4 at tt and ff while vcm settles; the datasheet says so.
     - Settled-tone lowpass_cutoff_after_trim.
   * - L6
     - The lowpass noise figure might be referred to out rather than the input, and the hot case was not run.
     - Low
     - None. The lowpass noise is referred to the input over 10 to 500 kHz, as the plan's row asks, and the ff corner runs at 85 C (102.7 uVrms).
     - lowpass_noise at tt, ss and ff.
   * - L7
     - The mode change might be slow at the cold corner, where the kick takes v2 near the lower end of OTA3's input range.
     - Low
     - None. The bench runs at ss (1.62 V, -20 C) as well, where out settles in 2.95 us, and the row's limit is 50 us.
     - lowpass_mode_change at tt, ss and ff.
   * - L8
     - The longer waits lengthen the transient searches, which might push CI past its 30 minutes.
     - Low
     - None. CI took 18 min 9 s on a clean clone of 5137fb6.
     - The README's CI record.
