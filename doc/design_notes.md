# ALFIT design notes

These notes keep what went wrong while the transistor cuts were sized and the core was drawn, why, and what was changed. Figures were simulated with ngspice on sky130A by the bench named beside each one. They are from the schematic unless they say extracted core; once the core was drawn, the macro's benches run on its extracted netlist with the other blocks as schematics. "Block bench" means a design-time deck run by hand with the corner's model files; every other bench is a sign-off bench run with `signoff sim` or `signoff run`.

## Operating point of the first cut

This table is from the first transistor cut (schematic, W = 5 / L = 1 tails and two load units a side) and was not taken again for the final cut.

| Quantity | tt | ss | ff |
|---|---|---|---|
| idac, bias output | 5.08 uA | 5.57 uA | 4.84 uA |
| OTA tail current, codes 0 / 31 | 5.7 / 9.7 uA | 6.2 / 10.5 uA | 5.5 / 9.3 uA |
| vcm, codes 0 / 31 | 0.87 / 1.06 V | 0.89 / 1.06 V | 0.86 / 1.08 V |
| Tail node, codes 0 / 31 | 0.18 / 0.31 V | 0.16 / 0.27 V | 0.22 / 0.36 V |
| g of one OTA, codes 0 / 31 (ota bench, 27 C) | 42.7 / 58.2 uS | 50.0 / 66.0 uS | 37.5 / 52.0 uS |

The three corners are at their own temperatures except the g row. The input pair runs in moderate inversion (about 0.6 uA per W = 2 / L = 4 unit at the nominal code), not in the strong inversion that the plan asked for, for the reasons in the trim notes below.

## Failures met and their fixes

### Level-shifted load rang at 20 MHz

The first OTA had the planned level-shifted PMOS load: the load gates were driven from the diode-side drain through an NMOS follower with a sink from vbn. In the filter, with an ideal bias, a 1 MHz tone gave a 20 MHz oscillation of about 1 Vpp at vo. The follower and the PMOS gate node put a second pole into the diode's local loop, whose gain is gm_p times the drain resistance, so that loop had little phase margin. The pair now runs at a Vgs near 0.75 V, and a plain diode load (two W = 8 / L = 0.5 units a side) leaves the diode-side input devices 50 mV or more at the signal peak at ss (headroom run below). The level shift was dropped. OTA1 as a follower has 62.1 to 63.1 degrees (stability bench).

### The trim exponent left no base count

The OTA bench measured alpha = dln(g)/dln(I) with the source resistors in place. With two W = 2 / L = 4 units a side, alpha was 0.41 at tt, and the two trim inequalities of the architecture (span of 1.366 at tt, largest step of 1.48 %) have no common N_base for alpha below 0.44. Three units a side gave alpha = 0.50 (tt), 0.51 (ss) and 0.50 (ff) with an ideal tail current, but in the whole macro the step at code 0 was still 1.59 %, because alpha is not constant. It is higher at low current, where the pair is nearer weak inversion, and lower at high current, where mobility degradation sets in.

The figure that matters is the largest step against the logarithmic span. It falls slowly as the pair widens: an optimisation over N_base and the unit current with the OTA bench's g(I) at tt gave a least largest step of 1.61 % (two units), 1.48 % (three), 1.42 % (four) and 1.37 % (five) for a span of at least 1.353. We took five units a side. HD3 of one OTA at 57 mV peak went from -61 dBc (two units) to about -45 dBc (four units), and the filter's HD3 is -46.5 dBc or better (hd3 bench).

Measured on the final cut at 27 C: alpha from codes 0 and 31 against the tail current that the DAC gives (ota bench) is 0.59 at tt, 0.53 at ss and 0.63 at ff. The local alpha from the trim sweep is 0.64 at code 0 and 0.54 at code 31 at tt, 0.60 and 0.46 at ss, and 0.67 and 0.57 at ff.

### Trim step against trim range

The largest step comes at code 0 at ff, where the constant-gm bias gives the least current. With the final OTA, N_base = 44 gives more than 1.5 % there, and 46 leaves a span of 1.356 at tt, a window of 0.2 % for centring. N_base = 45 gives a largest step of 1.49 % at ff and 847.3 / 1154.2 kHz at codes 0 and 31 at tt, with about 0.3 % to spare at each end. The bias resistor (xrdegen, l = 8.69 um) centres the range. This is the tightest figure of the design. Every change to the OTA or the bias so far has moved the range by 0.5 to 1 %.

The drawn core and the estimated wire loads between the blocks took the range at tt down to 833.4 / 1137.8 kHz, so code 31 missed 1150 kHz. With the final OTA the range was centred again on the extracted core by the bias resistor alone: the sixteen xrdegen strips went from l = 10.92 to 10.675 um, which gives 848.3 / 1152.3 kHz (trim_sweep at tt, extracted core), 0.2 % inside each locked end. The centre moves by about 0.8 % for each 1 % of R.

The design targets (largest step at most 1.40 % at every corner and crossing, range at most 845 and at least 1155 kHz at tt) are not met. We tried:

1. The pair's width (two to five units a side, above), which set the least largest step for the span.
2. N_base of 44, 45 and 46. With the span the targets ask for (1155 / 845 = 1.367), a linear DAC needs N_base near 44, and the step at code 0 is then alpha ln(1 + 1/44). With the local alpha of 0.65 at code 0 at tt and 0.68 at ff that is 1.46 and 1.52 %, so no N_base meets both targets, and 44 breaks the locked 1.5 % at ff.
3. Reference and pair at the same density, the K side out of triode and the bias resistor in sixteen strips, so that alpha follows the code more than the corner. The local alpha still falls from 0.65 at code 0 to 0.54 at code 31 at tt, as the pair moves from moderate toward strong inversion.

Best figures (crossing record, extracted core): largest step 1.407 % at tt and 1.478 % at ff, 1.62 V, 85 C with high R and low C; range at tt 848.3 / 1152.3 kHz, a span of 1.358. Meeting both would take an alpha that does not fall with the code, that is a pair in strong inversion as the plan first asked, which misses the span at the pair's width (design notes above).

### The phase search missed the centre by 2.9 %

At tt the tester's search chose code 17 where code 14 sat at 999.5 kHz, a centre error of 2.89 % (trim bench). The phase of out at the centre is 175.5 degrees, not 180. A negative capacitor of 0.4 pF on vo moved the centre phase to 178.8 degrees, so about 3.3 degrees come from the gate load on vo (the inn gates of OTA1 and OTA2, ten W = 2 / L = 4 units each, plus the buffer) against the 1/g output resistance of OTA1. The other 1.1 degrees are the input OTA's own phase lag at 1 MHz (about 1.1 degrees from either input, from the long-channel pair). The search now compares the phase with a centre phase of 175.5 degrees, a constant of the test program (benches/nominal.inc). The trimmed centres are 1.001 to 1.014 MHz. The centre phase measured 175.2 to 176.1 degrees over the corners, and it must be taken again from the extracted core.

### vcm too high for the pair at ss and 27 C

The first vcm generator, a stack of five input units at 7.5 times the pair density, put vcm at 1.17 to 1.36 V at ss and 27 C. At code 31 the diode-side pair devices then had 60 mV of Vds, and Q rose to 2.9. The generator is now the plan's: one pair side (five units) at half the tail current, so it sits at the pair's own density, over about 65 kOhm. The tail gets 0.16 to 0.36 V. That is more than the planned 0.10 to 0.15 V, because the output buffer needs vcm above about 0.85 V to keep its shunt device saturated. The tail is eight W = 5 / L = 1 units, so its Vdsat is near 0.05 V.

### Untrimmed centre +15 % at ss, and the mismatch row

With the bias reference as one W = 2 / L = 4 unit at 4.8 uA, the reference sat in strong inversion while the pair units run at about 0.6 uA. The gm ratio then moved with the process: the untrimmed centre was +14.9 % at ss and -7.9 % at ff, a slow die trimmed to code 0 or 1, and 4 of the 40 mismatch samples had nowhere to go (mismatch_yield 5.85 %, trim bench). The reference is now seven units and the K side 28, at the pair's density. The untrimmed centre at code 14 is +0.12 % (tt), +3.22 % (ss) and +0.31 % (ff), and the worst of the 40 samples is 0.55 %.

### Mismatch spent most of the trim range

The untrimmed centre at the nominal code had a sigma of about 3 % from device mismatch alone, so a die at three sigma of mismatch and of the RC product left the trim range. Every figure below is taken at ss, 1.62 V and 27 C. The recorded runs are the trim bench with 40 samples, `signoff sim signoff/alfit.toml trim --corner ss --samples 40 --at temp=27`, once with the seed that CI uses and once with `--seed 2`, on the macro with the extracted core unless marked schematic.

| Cut | Sigma, CI seed | Sigma, seed 2 | Range, CI seed | Range, seed 2 | Trimmed codes |
|---|---|---|---|---|---|
| First cut (extracted core) | 3.19 % | 2.87 % | -5.09 to +7.66 % | -7.09 to +6.02 % | 7 to 23 |
| First cut (schematic) | 2.50 % | 3.54 % | -1.97 to +10.01 % | -5.45 to +10.52 % | 4 to 20 |
| Attempt 1, tails W = 20 / L = 4 (schematic) | 2.48 % | 3.26 % | -2.14 to +9.31 % | -4.45 to +10.13 % | 5 to 19 |
| Attempt 3, with the load and bias changes (schematic) | 1.76 % | 1.74 % | -2.96 to +4.75 % | -2.25 to +6.28 % | 8 to 18 |
| Attempt 4, eight loads, W = 6 / L = 4 tails (extracted core) | 1.54 % | 1.78 % | -1.62 to +5.86 % | -1.17 to +5.44 % | 9 to 17 |
| Final, four loads, W = 12 / L = 8 tails (extracted core) | 2.35 % | 2.15 % | -3.08 to +8.64 % | -1.26 to +6.99 % | 5 to 17 |

To find the devices that dominate, we used a scratch deck that takes the centre at code 14 by AC, with mismatch on one group of devices only. The other devices got `mult=1e12`, which the kit uses only in its mismatch terms, so they kept their sizes and lost their spread. With seeds 1 to 30 on the schematic the whole macro gave 2.27 %, and the groups gave:

| Group | Sigma |
|---|---|
| OTA loads, two W = 8 / L = 0.5 units a side | 1.96 % |
| Bias PMOS mirror (xp3 to xp6 and their cascodes) | 1.41 % |
| Bias resistor xrdegen (20 seeds) | 0.99 % |
| OTA tails, W = 5 / L = 1 | 0.75 % |
| DAC summing mirror (Xsum, Xfeed, Xvcm_feed) | 0.68 % |
| Replica tails | 0.67 % |
| Bias NMOS (reference, K side, cascodes) | 0.54 % |
| DAC units and switches | 0.17 % |
| Everything else (pairs, Rs, replica pair, vcm generator, MIM, buffer) | 0.07 % or less |

The loads matter because a mirror ratio error moves the OTA's g by about half of it. The ratio of xp3 to xp4 sets the bias current through the log of K, and xrdegen sets it directly.

Attempt 1 took the tails of the OTAs and of the replica to W = 20 / L = 4, at the same W/L, which an earlier scratch run had also found to lower the core's second harmonic a little. Their parts fell to 0.18 and 0.16 %, but the scratch deck still gave 2.25 % and the trim bench 2.48 and 3.26 %, because the loads and the bias were left. The long units also have a Vt about 55 mV lower than L = 1, which took vbn down by 43 mV. The replica pair, whose drain is vbn, then sat 17 mV in triode at ff, 1.62 V and code 31 (headroom run, with the load and bias changes below in place), 41 mV worse than the first cut.

Attempt 2 was the loads. Two W = 16 / L = 1 units a side cut their part to 1.05 %, but the centre moved +2.0 % at ss and Q rose to 2.06, because the longer output device has less DIBL and the mirror ratio changed. Units of W = 8 / L = 0.5 keep the ratio. On the same 20 seeds the load part went from 2.24 % (two a side) to 1.54 % (four), 1.39 % (eight), 1.11 % (twelve) and 0.91 % (sixteen), while Q at the nominal code at ss went from 1.94 to 2.01 (eight), 2.06 (twelve) and 2.11 (sixteen), as the gate area lowers the mirror pole. We took eight.

Attempt 3 added the bias and the DAC: xp3 to xp6 at W = 120 / L = 4 (their part from 1.30 to 0.65 %), the DAC's summing mirror at W = 16 / L = 4 (0.68 to 0.30 %) and xrdegen as one strip 1.41 um wide (0.99 to 0.22 %). That met the target on the schematic, but the wide strip no longer tracked the narrow Xrvcm and xrtop over the resistor corners. The untrimmed centre at ss moved by -1.8 %, vcm fell by 11 mV, and the buffer's shunt device lost 7 to 8 mV of headroom.

Attempt 4 kept the bias and DAC changes and the eight-unit loads, and made two more:

- xrdegen is sixteen of its old w = 0.35 / l = 10.92 strips, four strings of four in parallel. That is the same resistance at every corner, with a quarter of the sigma.
- The tails are W = 6 / L = 4, in the OTAs and the replica alike. Nearer strong inversion their Vgs rises more than their Vdsat does, which gives back most of the replica pair's headroom, and Xrvcm went from l = 66 to 70 um to share the rest between the tail at code 0 and the replica pair at code 31. The higher vcm also helps the buffer.

Attempt 4 met the target of 2 % with both seeds, with 0.2 to 0.5 % to spare. The scratch deck on its schematic (seeds 1 to 30) gave 2.11 % for the whole macro, and the parts that are left are the loads (1.38 %), the bias PMOS mirror (0.88 %), the bias NMOS (0.53 %), the DAC's summing mirror (0.39 %), xrdegen (0.30 %), the replica and OTA tails (0.28 and 0.25 %) and the DAC units (0.26 %). More load units would cost Q, as above, so the bias mirrors are the next place to look.

Other figures of attempt 4 against the first cut, all at 27 C unless stated:

| Figure | First cut | Attempt 4 | Run |
|---|---|---|---|
| Range at tt, codes 0 and 31 (schematic) | 851.9 / 1163.0 kHz | 854.0 / 1163.7 kHz | trim_sweep, --schematic |
| Range at tt, codes 0 and 31 (extracted core) | 833.1 / 1137.4 kHz | 834.8 / 1137.6 kHz | trim_sweep |
| Largest step, tt / ss / ff (extracted core) | 1.428 / 1.332 / 1.499 % | 1.423 / 1.323 / 1.498 % | trim_sweep |
| Follower phase margin, worst | 57.2 deg (ff) | 57.8 deg (ff) | stability |
| Replica loop phase margin, worst | 72.0 deg (ss) | 80.4 deg (ss) | stability |
| Buffer phase margin, worst | 82.1 deg (ff) | 85.7 deg (ff) | stability |
| Start-up settling, every corner | 0 us, misread | 0 us, misread | startup (the start-up bench read 0 us, below) |
| Worst trimmed centre of the 40 samples | 0.73 % | 1.21 % | trim, CI seed (extracted core) |
| Core area | 162.86 x 132.8 um | 168.31 x 132.8 um | make layout |

The range hardly moved (0.2 % and less on the extracted core), and it was centred again afterwards, below.

Attempt 4 then failed two locked rows that its own runs had not covered. With eight load units Q after trim was 2.08 at tt with either tail and 2.13 at ff with the longer tails below (6.4 % over 2, against the 5 % of q_after_trim), as their gate area lowers the mirror pole, and the tone THD at ss, 1.62 V, -20 C with high R and low C was -35.0 dBc against -35. The final cut therefore goes back to four load units a side (Q after trim 2.03, 2.00 and 2.05 at tt, ss and ff) and takes the tails to W = 12 / L = 8, which cuts the second harmonic (below). That costs the mismatch target: the final sigma is 2.35 % with the CI seed and 2.15 % with seed 2, so the target of 2 % is missed after four recorded attempts, and this is the best figure that meets every locked row. The load part is the one to cut next, and it needs a load whose area does not sit on the mirror pole.

### Bias noise after the reference change

The seven-unit reference left the cascode-bias branch (a stack of four units at ngate) at a seventh of its planned current, and the bias part of the input-referred noise rose from 10.3 to 33.9 uVrms at tt (noise bench parts). Two parallel units in place of the stack restored the quarter current and 11 uVrms.

### Headroom and Q

The first plain diode load (two W = 8 / L = 1 units a side) missed the 50 mV headroom rule at code 31 by up to 64 mV. Six such units a side met it, but their gate area moved the mirror pole down, Q rose to 2.21 (10.5 % over, q_after_trim) and the THD at ss fell to -35.6 dBc. Two W = 8 / L = 0.5 units a side give the same Vsg with a quarter of the gate area. Their lower output resistance damps Q a little, so Q after trim is now 1.96 to 1.99.

### The stability rows could not fail

`benches/loop_margin.inc` folded the phase at the unity crossing into -180 to 180 degrees and then added 180, so every margin came out between 0 and 360 degrees and no stability row could fail. A three-pole loop (A0 = 100, three poles at 1 MHz) has a true margin of -52.7 degrees and read 307.3. The two-crossing test loop with its sign swapped read 219.5 degrees, and the test expected exactly that.

Every bench hands the include the return ratio of a negative-feedback loop, whose phase is 0 at DC when the loop is wired correctly. The include now folds the phase into -360 to 0 degrees before it adds 180. The three-pole loop reads -52.7 degrees and the sign-swapped loop -140.5, both far below the 45 degree limit. Note that a loop whose phase leads (above 0) at its highest crossing would read 360 degrees low. None of our loops does. The include also removes its old results before it measures, because a `meas` that finds no crossing keeps the previous loop's value in the same plot. A loop with no unity crossing now prints no margin.

The stability bench had a second fault. A break that was not being measured got 1 pH but kept its 1 F to the source, so its gates sat at AC ground above 160 kHz and that loop was open while the other one was measured. Such a break now gets 1 pH and 1 aF. With every other loop closed, the buffer's worst margin went from 97.5 to 86.9 degrees (ff) and the follower's from 60.45 to 62.1 degrees.

### The second harmonic comes from the tail

At ss, 1.62 V and -20 C with high-R and low-C passives, the tone gave THD -35.0 dBc at out, with HD2 -35.0 dBc at out and -34.6 dBc at vo but only -44.0 dBc at v1 and -47.1 dBc at v2, and HD3 -43.1 dBc (scratch copies of the bandpass bench on the schematic, HD2 and HD3 taken at each node). So the second harmonic is made in the core and reaches vo through OTA3, whose inputs are v1 and v2. Their common mode swings with the signal, the tail node follows it through the degenerated pair, and the tail current moves with the tail node (0.63 % for 20 mV, from a DC sweep of one OTA). The product of that current change and the differential input is a second-order term. One OTA's coefficient of common mode times differential input fell from -7.6 to -0.65 uA/V² when the tail current was held fixed, and the filter with such ideal tails gave HD2 -40.1 dBc at out and -39.5 dBc at vo. The mirror load and output conductance make the rest.

We tried four ways to cut it:

1. Other load sizes (W = 8 / L = 1, W = 16 / L = 1), 30 pF more on vbn and 100 pF more on vcm. None moved HD2 at vo by more than 0.7 dB, and the large capacitors made it worse.
2. Longer tail units at the same W/L: W = 10 / L = 2 gave 0.4 dB, and W = 20 / L = 4 cut the coefficient to -4.9 uA/V² and HD2 at out to -36.2 dBc (vo -35.6 dBc). A longer unit at a quarter of the W/L (W = 5 / L = 4, -4.5 uA/V²) doubles the tail's Vdsat to about 0.1 V, more than the 52 mV that the tail has to spare at code 0 and -20 C, so it was not taken further.
3. A cascode tail. It needs about 100 mV more at the tail node, and at ss, 1.62 V and -20 C the tail has 52 mV to spare at code 0 while the diode-side pair has about 50 mV at code 31, so vcm cannot move either way.
4. The ideal tail above, which marks the ceiling of any tail fix at about -40 dBc.

The tail is now W = 12 / L = 8 (eight units). Against W = 6 / L = 4 it took the THD at that crossing from -35.0 to -35.7 dBc on the schematic, and with four load units a side the extracted core gives -36.1 dBc there (HD2 -37.1 dBc at out, -36.5 dBc at vo; alfit_crossings bandpass). The target of -40 dBc at every crossing is not met, and this is the best figure; the crossing record gives the rest. A fully differential core would cancel the even order, but that is a change of architecture, not of sizing.

### HD3 at the cold crossings

HD3 at 100 mVpp out misses the target of -45 dBc at six cold crossings, worst -43.28 dBc at ss, 1.62 V, -20 C with high R and low C (crossing record, extracted core). It comes from the OTAs' input pairs: by the biquad's equations, at the centre OTA1, OTA2 and OTA3 each see the full swing of vo, 50 mV peak, since vo = v1 - v2 and OTA1 and OTA2 take vo itself, while OTA4 sees 28 mV; and HD3 at vo equals HD3 at out (-43.67 and -43.61 dBc on the schematic, below), so the buffer adds none. The pair is linearised by degeneration or by a higher overdrive, and both lower the trim exponent alpha, which the trim step and range are built on (Trim step against trim range, above). Three attempts, each on a scratch copy with the schematic core, since the drawn OTA would have to be drawn again: `signoff sim` of the hd3 bench of benches/crossings.toml at ss_cold_1v62_res_high_cap_low and of its trim_sweep bench at tt, with the layout key taken out. The schematic as built reads -43.61 dBc there (HD2 -36.94 dBc), 0.33 dB better than the extracted core, and 869.0 / 1180.5 kHz (span 1.358) with a largest step of 1.407 % at tt.

| Attempt (schematic) | HD3 | HD2 | Codes 0 / 31 at tt | Span | Step at tt |
|---|---|---|---|---|---|
| As built, N_base 45 | -43.61 dBc | -36.94 dBc | 869.0 / 1180.5 kHz | 1.358 | 1.407 % |
| 1. Source resistors doubled (l = 12.8 um in the OTA and the replica, g Rs about 0.2) | -47.35 dBc | -39.47 dBc | 805.7 / 1066.0 kHz | 1.323 | 1.302 % |
| 2. Four pair units a side (replica eight, vcm generator four) | -46.21 dBc | -38.71 dBc | 820.4 / 1097.8 kHz | 1.338 | 1.344 % |
| 3. Attempt 1 with N_base 41 and the bias resistor at l = 8.9 um | -47.27 dBc | -39.42 dBc | 868.4 / 1151.2 kHz | 1.326 | 1.361 % |
| 3, with N_base 35 and the bias resistor at l = 8.3 um | not run | not run | 833.7 / 1151.1 kHz | 1.381 | 1.635 % |

Each attempt meets the HD3 target on the schematic where HD3 was run, and each loses span: both the locked range (1.353) and the target (1.367) need a lower N_base, which raises the step at code 0. Interpolated linearly between the two base counts of attempt 3, the locked span comes at a step near 1.5 % at tt, and the largest step at ff, 1.62 V, 85 C with high R and low C runs about 5 % over the one at tt (1.478 against 1.407 % as built), so about 1.57 % against the locked 1.5 %. The heavier bias current of attempt 3 also moved the pair toward strong inversion, which took alpha down further: the span rose only from 1.323 to 1.326 when N_base fell from 45 to 41. The design stays as built, and -43.28 dBc (extracted core) is the best figure that meets every locked row. A DAC whose steps grow with the code, near exponential, would free alpha from the step and the span, and the pair could then be degenerated; that is a change of the DAC's architecture.

### The tester's tone reads a lower phase than the AC analysis

After the core was extracted, the trim bench chose code 17 (1015.1 kHz, 1.5 % high) at tt although code 16 sat at 1005.5 kHz (the cut before the final tails and loads). At code 16 the AC phase of out at 1 MHz is 176.56 degrees, but the 12.5 mV tone of the search read 173.97 degrees. With a 1 mV tone it read 176.53 degrees, so the difference is large-signal: at the search's amplitude the filter's centre sits about 1 % lower than its small-signal centre. A longer tone (12 to 16 us), a finer time step (1 ns) and a window of exactly four periods gave the same phase, so it is not the measurement. The trim bench now prints both phases at the trimmed centre (phase_at_centre_deg from AC, tone_phase_at_centre_deg from a tone at the search's amplitude), and the tone search compares against the tone's constant. The reference is also set half a step up (F19): half of the 1.0 % step near the nominal code moves the phase at 1 MHz by 2 Q 0.5 % rad, 1.15 degrees at Q = 2, so the trimmed centre lies within half a step of 1 MHz. On the final cut the constants are 174.8 degrees (AC) and 172.0 degrees (tone), from the trim bench at tt on the extracted core, and the tone reads 170.6 to 172.1 degrees over the three corners (trim bench in the clean-clone CI run). The trimmed centre is 0.10, 0.77 and 1.05 % from 1 MHz at tt, ss and ff, so the target of 1.0 % is missed at ff by 0.05 %, after three recorded attempts: the schematic's AC constant without an offset (1.36 %), the extracted core's AC constant with the offset (1.5 % at tt, since the tone reads lower than AC) and the tone's constant with the offset (1.05 %). The rest is the spread of the tone's phase over the corners.

### Stability on the extracted core

The stability bench used to break OTA1 in a copy of the schematic core made at build time, so it could not see the drawn core. It is now a command bench (scripts/stability.py): it takes the cells that signoff hands over, breaks OTA1 at its inn gates (by instance in the schematic, by net in the extracted core, where they are the five units with their gate on vo and their source on xota1_sn), the buffer at its shunt gate and the replica loop at its eight tail gates, and runs the same deck. At tt the follower's margin went from 60.1 degrees on the schematic to 66.9 degrees on the extracted core. We have not separated the cause; the drawn units share their diffusions, which leaves less junction capacitance on the tail and d1 nodes than the schematic's ad and pd give.

### Smaller items

- The trim bench's first tone phase at the centre used its own copy of the search's correlation. With a window one point longer than four periods, the DC level of out leaks into the quadrature part, and a test with 0.5 V more at out on the stand-in read 175.9 degrees against 179.9. On the macro the window happened to be exact (172.0 degrees before and after). The search and the trim bench now share benches/phase.inc, which takes the window's mean out first.
- ngspice's `mult=` does not multiply the kit's nfet, which uses it only in the mismatch term. The DAC gives `m=` for the count and `mult=` for the mismatch area.
- The kit's nfet_01v8 model has no bin above L = 20 um, so an L = 32 device stops the run.
- In a B-source, ngspice's `^` takes the magnitude of a negative base, so `x^3` is even. The behavioural stand-in of the tests writes powers as products.
- The first start-up branch pulled only the mirror gate. The DC sweeps started, but the transient from 0 V stayed dead, because the cascode bias was dead too. A second injector pulls pcasc.
- A `.param` named `ln` breaks the kit's model cards ("Undefined parameter [swx_nrds]").
- In a control block, `if $loop eq buffer` did not take the buffer branch when loop held `buffer`, so the stability bench's shared break settings left the copy of the shunt's gate off x; the stand-in test of the stability bench caught it. The include compares with `strcmp`, as the mode switch does.
- `make plots` first stopped at the ss sweep, because `signoff sim` exits 1 where a row's limit is missed (code 0 at ss and 27 C is above the tt row's 850 kHz), and then found no log, because `--at temp=27` names the run folder `ss_temp_27.0`. The sweeps are now judged by their logs.

### The first model parameters missed the centre phase and Q

The first parameter set took g from the OTA bench, the unit capacitance from the MIM unit bench, and the capacitance and conductance of v1, v2 and vo from the core-node bench with the MIM units taken out. Solved in the frequency domain at tt (model bench run, extracted core), it put the centre within 0.5 % of the macro's, but its phase at the centre was 177.5 degrees against the macro's 174.8, and its Q 2.06. The tester's search compares against the macro's phase, so a model 2.7 degrees high would trim about 0.6 % low, up to 2 % with the step. Two effects were missing. Each OTA's current lags its input by about 1 degree at 1 MHz (2.8 to 3.6 ns on the extracted core, 0.94 degrees on the schematic OTA bench), which raises Q to 2.28 and lowers the phase at the centre. And vcm moves with 2.6 % of vo at 1 MHz, because the inputs of OTA1 and OTA2 couple vo onto it against the DAC's 500 kOhm filter. With vcm held, the macro's Q is 2.28 and its phase unchanged (AC run at code 14, tt). The core-node bench now measures each OTA's transadmittance from each input, with the other nodes and vcm at AC ground, and vcm's share of vo with vcm let go. The model gives OTA2 to OTA4 a lag each and vcm a high-passed share of vo. OTA1 has no lag of its own, because its inn is its output, so its lag is already in the capacitance and conductance at vo. The frequency-domain solution then came within 0.35 % of the macro at codes 0, 14 and 31 at all three corners, with the phase at the centre 174.75 degrees at tt.

### The core-node bench read vcm's movement as OTA g

With vcm free in every measurement, the OTAs' transadmittances came out at 50.1 to 52.1 uS against the OTA bench's 51.46 uS, and g at vo 0.1 uS below the OTA's own g. vcm moved by 1.3 % of v1 (through OTA4's gates, which the bench had on vcm) and 2.6 % of vo, and OTA1 and OTA2 take vcm as an input. With vcm held at AC ground by 1 F, all five transadmittances read 51.47 uS (tt), and the share is taken in a run of its own.

### A leading OTA input passed the parameter check

The parameter file averages the phases of an OTA's two inputs into one lag. The check that refuses a lead was made on the averaged lag, so a test with one input at +0.5 degrees passed. The check now refuses any input that leads.

### The model's distortion record stopped at 400 mVpp

The model's distortion mode first raised the tone until out reached each amplitude, and stopped at 400 mVpp, which the compressed filter cannot give. The transistor benches size the tone by the small-signal gain, so at 400 mVpp the extracted core gives 330 mVpp. The model now sizes its tone the same way and prints the amplitude that out reached, so the two are compared at the same input.

### The model's centre lags the solution of its equations by 1.5e-4

On the test file with every term large (5 % vcm share, lags of 1 to 3 ns), the model's centre and Q came out 1.5e-4 from the frequency-domain solution at the 1 ns step and 0.4e-4 at 0.25 ns. The testbench drives in from the vcm pin of the step before, so the share of vo that rides on in arrives half a step late. The test allows 2.5e-4, which still fails a factor of 2 or a swapped sign on any term.

### The core's schematic sat 7 % above its layout

When the core was drawn it lost its estimated wire loads, and from then on every macro row and every block bench of the model ran on the extracted core. Nothing compared the model with the macro built from schematics, which is what the specification holds it to, and that macro sat well above the chip. Its centre at 27 C (`signoff sim signoff/alfit.toml trim_sweep --corner C --at temp=27`, with and without `--schematic`):

| Corner | Code 14, extracted core | Code 14, core's schematic | Schematic over extracted, codes 0 to 31 |
|---|---|---|---|
| tt | 1001.0 kHz | 1074.1 kHz | +7.30 to +7.31 % |
| ss | 1035.1 kHz | 1102.5 kHz | +6.52 % |
| ff | 995.0 kHz | 1076.9 kHz | +8.24 % |

The model follows the extracted core, so the row model_schematic_agreement, written first on that schematic, read 6.94, 6.45 and 7.75 % at tt, ss and ff (model bench at 27 C) against its 2 %. The cause is the drawn core's own capacitance, which the schematic did not carry. Magic's extraction gives 319 fF from b2 to vss and 255 fF from b2 to v2 (the bottom plates of the twenty idle C2 units, which hang from v2 in bandpass, about 8 % of C2), 243 fF from v1 to vss, 237 fF from b1 to vss, 123 fF from v2 to vss, 63 fF from b1 to v1, 26 fF from vo to vss and about 20 fF each from v1 to v2 and from b1 to b2.

The core's schematic now instantiates alfit_core_loads, fourteen capacitors typed from that extraction, which also include the few femtofarads from v1, v2 and vo to vdd and between v1, v2 and vo. LVS of the drawn core takes the cell from layout/alfit_core_loads.spice, where it is empty, because in the layout these loads are wiring and not devices. The layout, the device sizes and the model are as before. With the loads, the same sweeps put the schematic 0.08 % above the extracted core at every code at tt, 0.06 % at ss and 0.10 % at ff, and its peak gain 0.08 to 0.1 dB lower. The model bench then gives 0.22, 0.42 and 0.24 % for model_schematic_agreement at tt, ss and ff, beside 0.21, 0.36 and 0.23 % against the extracted core, and the lowpass cutoff of the model lies 0.82, 1.25 and 0.87 % from the schematic's (0.62, 1.08 and 0.63 % from the extracted core's). Each of these runs was made with `signoff sim` on the working copy, extracted core of the committed layout.

### The start-up bench read 0 us at every corner

The start-up bench took the settling time as the last time that idac lay outside 1 % of its final value, from `let outside = abs(idac - final) > 0.01*final`. In a `let`, ngspice takes `>` as an output redirection, so `outside` was idac itself, a file named `0.01*final` was left in the run folder, and the last time outside came out near zero. Any run that reached its working point printed 0 us, whatever its settling. The measurement is now benches/settle.inc, which compares with `gt`, refuses a current that still leaves the band in the last 50 us of the run, and prints nothing when its input is missing; the tests run it on first-order steps (9.21 and 2.30 us, in both orders), on a step that is inside the band from the start (0 us) and on a waveform that rings for ever. The start-up bench at code 14 (`signoff sim signoff/alfit.toml startup --corner tt,ss,ff`) now gives 9.62, 9.47 and 9.58 us after the 10 us ramp at tt, ss and ff, and 0 us after the 1 ms ramp, which the bias follows. No other `let` in the benches holds `<` or `>`.

### The buffer's loop margin left out the shunt's gate

The stability bench breaks the buffer's loop by moving the shunt device's gate (W = 32, L = 1) to the test source, so x lost that gate's capacitance, and it ran at code 14 alone. It read 87.9, 85.4 and 87.1 degrees in bandpass and 85.8, 74.2 and 87.7 in lowpass at tt, ss and ff. open_loop() can now keep a copy of each broken device, with its gate on a port of its own and its drain on another, and the bench ties the copy's gate to x through 1 pH while it measures the buffer's loop (1 GH, open at AC, while it measures the others, so that they see one gate on x) and holds its drain at out by a unity source. The buffer's loop is measured at codes 0, 14 and 31, and the row takes the worst. With `signoff sim signoff/alfit.toml stability --corner tt,ss,ff`:

| Mode | Code | tt | ss | ff |
|---|---|---|---|---|
| Bandpass | 0 | 82.3 deg | 73.9 deg | 80.5 deg |
| Bandpass | 14 | 81.1 deg | 79.4 deg | 79.9 deg |
| Bandpass | 31 | 80.4 deg | 81.2 deg | 80.3 deg |
| Lowpass | 0 | 81.5 deg | 61.7 deg | 80.7 deg |
| Lowpass | 14 | 79.3 deg | 69.4 deg | 80.3 deg |
| Lowpass | 31 | 79.4 deg | 77.2 deg | 80.5 deg |

The gate costs about 6 degrees at code 14 and the low codes at ss about 6 more. The follower and replica-tail margins are unchanged to 0.1 degree. A stand-in of the open cells in the tests (two poles, the copy's 4 pF on x, a gain that rises or falls with the code) checks the tie and the worst code in both orders.

The crossing record was made again with both benches (`make crossings CROSSING_JOBS=6` on the sources of 8e55952, 27 min 30 s). The start-up takes 7.43 to 12.26 us at its 17 crossings, and the bandpass buffer margin is 68.96 deg at worst (ss, 1.62 V, -20 C, high R and low C); the record has no row for the lowpass buffer margin. Every other figure of the record is as before.

## Headroom run

`make headroom` prints the least Vds - Vdsat of every MOS device of every block at 1.62 V, codes 0 and 31: ss at -20 C and 27 C, and ff at 85 C. The core and buffer devices lose a further 57 mV, the signal peak of V2 at 100 mVpp out. Least margin of each block on the final cut (W = 12 / L = 8 tails, four load units a side, extracted core), with the first cut in parentheses:

| Run | Code | Core | Buffer | Bias | DAC |
|---|---|---|---|---|---|
| ss, -20 C | 0 | 56.7 mV, OTA3 tail (58.9) | 39.9 mV, shunt (24.2) | 106.1 mV (102.7) | 118.0 mV (120.3) |
| ss, -20 C | 31 | 59.2 mV, OTA1 diode-side input (54.1) | 187.9 mV (166.5) | 106.1 mV (102.7) | 208.4 mV (228.0) |
| ss, 27 C | 0 | 72.7 mV, OTA3 tail (77.7) | 52.0 mV, shunt (33.9) | 124.8 mV (119.7) | 132.9 mV (138.1) |
| ss, 27 C | 31 | 64.0 mV, OTA1 diode-side input (58.0) | 145.0 mV (177.3) | 124.8 mV (119.7) | 108.5 mV (131.6) |
| ff, 85 C | 0 | 83.7 mV, OTA3 tail (87.8) | 56.7 mV, shunt (38.4) | 125.2 mV (122.5) | 139.8 mV (144.3) |
| ff, 85 C | 31 | 215.6 mV (205.2) | 46.0 mV, follower (78.6) | 125.2 mV (122.5) | 7.5 mV, replica pair (24.6) |

Two devices miss the 50 mV of the plan. The buffer's shunt device has 39.9 mV at code 0, ss and -20 C, better than the first cut but still short. The replica input pair, whose drain is vbn, has 7.5 mV at ff and code 31, which lies outside the plan's rule (ss only) but is the least margin of the macro. The longer tails lower their Vgs and vbn with it, and that took this pair from 29.0 mV with the W = 6 / L = 4 tails to 7.5 mV. It is still saturated, and the replica loop's margin and the range at ff are measured with it.

The first version of the bench read vgs against the device's named source. Extraction names drain and source of every input device and of half the load fingers the other way round, so the bench took them for off and left 88 of the core's 120 devices out on the extracted core. It now takes vgs and vbs against the lower terminal, and checks 104 of them. The 16 it leaves out are the pair rows' dummies.

## Replica-tail loop

The replica tail holds the DAC's vbn diode at the tails' drain voltage, and it closes a loop of its own. Xfeed drives vbn, vbn drives the eight replica tail units (Xrtail1 to Xrtail8), and the replica input pair (Xrin1 to Xrin10, gates on vcm) returns their current to vbn through its drains. The core's 32 tail units hang on vbn as load, and one MIM unit (Xcvbn) compensates the loop. The stability bench breaks it at the gates of the eight replica units in a copy of the DAC written by `scripts/open_loop.py`, with the real bias, core and buffer around it and every other loop closed. The row is taken at the nominal code. Codes 0 and 31 come from a copy of the bench with the code changed.

| Corner | Code 0 | Code 14 | Code 31 | Unity gain, code 14 |
|---|---|---|---|---|
| tt | 73.1 deg | 72.1 deg | 71.3 deg | 13.1 MHz |
| ss | 73.3 deg | 72.2 deg | 71.2 deg | 14.6 MHz |
| ff | 73.2 deg | 72.9 deg | 75.1 deg | 11.7 MHz |

The loop crosses unity once at each corner, and its gain at 10 kHz is 61 to 62 dB. With the W = 6 / L = 4 tails the margin at code 14 is 80.6 (tt), 80.4 (ss) and 80.9 degrees (ff). Codes 0 and 31 were not run again. In the broken copy the replica gates are driven by the source, not by vbn. Their capacitance is small next to the core's 32 tail gates and Xcvbn.

## Crossings

`make crossings` runs each block's shortest bench and the benches of the main rows at the 17 crossings of benches/crossings.toml and writes doc/crossings.md (extracted core, schematic bias, DAC and buffer). The first record, made before the final tails, loads and re-centring, missed four locked limits: code 31 at tt (1137.4 kHz), the tone THD at ss, 1.62 V, -20 C with high R and low C (-34.56 dBc), the largest step at ff, 1.62 V, 85 C with high R and low C (1.501 %), and the trimmed centre at both passive extremes. The first three are mended (1152.3 kHz, -36.14 dBc and 1.478 %), and the last two cases are kept as rows of signoff/alfit_crossings.toml, which CI runs. The passive extremes lie beyond the trim by design (design review F20); that row is on the pending list, and the datasheet gives the coverage.

The design targets that the final record misses are listed at its top: the largest step at ten crossings (1.478 % at worst), the THD at six cold crossings (-36.14 dBc at worst), HD3 at six cold crossings (-43.28 dBc at worst, with its attempts under HD3 at the cold crossings above) and the range at tt.

Since the locked range rows hold at every corner, the record (`make crossings CROSSING_JOBS=4`, 13 min 17 s, same circuit) judges code 0 and code 31 at every crossing as well. Code 0 misses 850 kHz at the six ss crossings (856.8 to 884.7 kHz) and code 31 misses 1150 kHz at the ff, sf and fs crossings (1114.2 to 1147.7 kHz), besides the passive extremes; the supply moves the range by 2.5 to 3 % between 1.62 and 1.98 V. That is the same shortfall of span as at the three corners (range at every corner, below), and the largest step and every other figure are as before.

The record of the lowpass mode's core (`make crossings CROSSING_JOBS=6` on the sources of 5137fb6, 13 min 54 s) adds the lowpass sweep and the lowpass AC bench at every crossing, judged against the project's own rows of signoff/alfit.toml. The lowpass range misses where the bandpass range misses: code 0 at the six ss crossings (426.4 to 442.6 kHz) and code 31 at the ff, sf and fs crossings (556.3 to 572.7 kHz), besides the passive extremes. Its largest step is 1.485 % (ff, 1.62 V, 85 C, high R and low C), its peaking at most 0.025 dB, its stopband at least 22.66 dB and its THD at most -58.6 dBc. The bandpass figures moved little: the largest step is 1.475 %, the worst THD -35.79 dBc and the worst HD3 -42.51 dBc, both at ss, 1.62 V, -20 C with high R and low C, and the passive extremes stay 7.3 and 10.2 % from 1 MHz.

Two stability runs first failed to run at fs and at ss with high R and low C. ngspice's dynamic gmin stepping failed there and true gmin stepping then found the operating point, but the command bench took the warning for a failed run. It now takes only an error line, a missing figure or the exit status as a failure.

## Range at every corner

The locked range rows hold at tt, ss and ff at 27 C. As built (N_base 45), the clean-clone CI run of 994c62f gave code 0 at 884.7 kHz at ss, against at most 850 kHz; tt and ff hold. ss's own span, 1169.7 / 884.7 = 1.322, is short of 1150 / 850 = 1.353 even about its own centre.

The OTA bench prints the local alpha (from each code to the next, against the tail current that the DAC gives) at every code. At 27 C (`signoff sim signoff/alfit.toml ota --corner tt --at temp=27 --schematic`, and ss and ff; schematic OTA, bias and DAC):

| From code | 0 | 3 | 7 | 11 | 15 | 19 | 23 | 27 | 30 | Mean | Codes 0 to 31 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.641 | 0.628 | 0.611 | 0.596 | 0.581 | 0.567 | 0.554 | 0.541 | 0.531 | 0.583 | 0.588 |
| ss | 0.594 | 0.580 | 0.562 | 0.544 | 0.525 | 0.505 | 0.482 | 0.451 | 0.419 | 0.520 | 0.527 |
| ff | 0.674 | 0.662 | 0.646 | 0.631 | 0.617 | 0.604 | 0.591 | 0.579 | 0.570 | 0.619 | 0.624 |

alpha at ff and code 0 over ss's mean is 0.674 / 0.520 = 1.30, against the at most 1.067 at N_base 45 that the condition of the design review (range at every corner) asks. At ss alpha also falls faster with the code, to 0.42 at code 30.

With one base count and the bias resistor to centre it, the range reachable at every corner is the lowest centre at code 31 over the highest at code 0 (the centre scales with the bias resistor, about 0.8 % for each 1 %), against 1.353 for the locked ends and 1.367 for the design targets (845 / 1155 kHz). Each figure is trim_sweep at 27 C on the extracted core (`signoff sim signoff/alfit.toml trim_sweep --corner C --at temp=27`, N_base set in a copy of netlist/alfit_trim_dac.spice):

| N_base | tt code 0 / 31, step | ss code 0 / 31, step | ff code 0 / 31, step | Span at every corner | Largest step |
|---|---|---|---|---|---|
| 39 | 772.8 / 1102.5 kHz, 1.69 % | 811.0 / 1125.1 kHz, 1.58 % | 761.3 / 1108.3 kHz, 1.77 % | 1.359 | 1.77 % |
| 42 | 811.4 / 1127.8 kHz, 1.54 % | 848.8 / 1148.0 kHz, 1.43 % | 801.3 / 1135.5 kHz, 1.62 % | 1.329 | 1.62 % |
| 45, as built | 848.3 / 1152.3 kHz, 1.407 % | 884.7 / 1169.7 kHz, 1.307 % | 839.6 / 1161.9 kHz, 1.482 % | 1.302 | 1.482 % |
| 48 | 883.6 / 1175.9 kHz, 1.29 % | 918.9 / 1190.1 kHz, 1.20 % | 876.5 / 1187.5 kHz, 1.36 % | 1.280 | 1.36 % |

Only N_base of about 39 or less gives the span, and it takes the step at ff to 1.77 %. The step limit needs N_base of at least about 44.5 at ff, where the span is 1.30, 3.7 % short. We made three attempts, each at tt, ss and ff at 27 C:

1. One base count and the bias resistor, N_base 39 to 48 (table above, extracted core). Best with the step met: N_base 45, span 1.302, largest step 1.482 %, code 0 at 884.7 kHz at ss.
2. A wider pair, seven and ten W = 2 / L = 4 units a side, with the replica pair and the vcm generator widened to match, on the schematic (`--schematic`, since the drawn OTA cell has five units). Five units at N_base 45 on the schematic give 869.0 / 1180.5 kHz at tt, 904.0 / 1195.2 kHz at ss and 862.9 / 1194.1 kHz at ff, span 1.306, largest step 1.481 %. Seven units: N_base 45 gives span 1.315 but 1.564 % at ff, N_base 50 span 1.277 at 1.370 %. Ten units: N_base 48 gives span 1.286 at 1.515 %, N_base 54 span 1.247 at 1.309 %. alpha rises at every corner (0.68 / 0.64 / 0.71 at codes 0 to 31 with seven units), but the step at code 0 rises with it, and at a largest step of 1.5 % the span is about 1.303 (seven units) and 1.284 (ten), below the five units' 1.306.
3. A base leg whose share of the tail current follows the corner. No circuit was drawn: the share was applied as a base count of each corner in a copy of the DAC, on the extracted core. The best shares, N_base 41 at ss, 44 at tt and 45 at ff (0.932 and 1.023 of tt's), give 836.5 / 1140.5 kHz at ss (1.480 %), 836.1 / 1144.2 kHz at tt (1.449 %) and 839.6 / 1161.9 kHz at ff (1.482 %), span 1.358. That is 0.2 % inside each locked end after re-centring with the bias resistor (a computed scale, not a run), short of the 1.367 of the design targets. The share must stay within about 0.92 to 0.95 at ss and 1.01 to 1.03 at ff, where the step limit and the ends bind. The nearest current that we measured is the source-gate voltage of a PMOS mirror diode (1.07 V at tt) over a res_high_po resistor: against the constant-gm current at code 14 it is 4.6 % lower at ss and 2.9 % higher at ff (operating points at 27 C, schematic). Applied the same way to N_base 43.5 at tt, it gives 842.7 / 1144.2 kHz at ss (41.5 units, 1.457 %), 830.0 / 1140.2 kHz at tt (1.470 %) and 837.1 / 1160.2 kHz at ff (44.8 units, 1.490 %), span 1.3530 against 1.3529: the locked ends with no margin, at 27 C only, before its temperature and supply dependence and its mismatch are known. Applied to N_base 45 (43 at ss, 46 at ff), the span is 1.338.

A pair deep in weak inversion would have alpha near 1 at every corner, where a linear DAC gives the span (N_base about 64 for a 1.4 % step, span about 1.43 at alpha 0.9), but its linear range of about 2 n UT = 72 mV against the 57 mV peak at an OTA's inputs would take one OTA's HD3 from about -45 dBc (four units a side, above) to the order of -26 dBc, far past the HD3 row; degeneration that restores it divides alpha by 1 + g Rs. This is a hand estimate, not a run.

The range at every corner is therefore out of reach of this binary-weighted DAC and this pair: a common base misses the span by 3.7 %, a wider pair does no better, and only a base share that follows the corner within about 1 % reaches the locked ends, with no margin in the one current that we found. trim_range_low stays on the pending list with its best figure as built, 884.7 kHz at ss then and 888.9 kHz with the core of the lowpass mode (trim_sweep at ss and 27 C, extracted core), and the bandpass rows are unchanged. A geometric or segmented DAC, which the design review (range at every corner) shows would meet both, is not the DAC that the specification names.

The lowpass range is the bandpass range times the mode ratio, which the capacitor arrays set to 0.498 to 0.500 at codes 0 and 31 at tt, ss and ff (trim_sweep and lowpass_sweep at 27 C, extracted core, clean-clone CI run of 5137fb6). Its step is the bandpass step within 0.05 %, and it misses where the bandpass range misses: code 0 gives 442.6 kHz at ss, against at most 425 kHz, while tt and ff hold (423.1 and 417.3 kHz). No capacitor count moves the lowpass range at one corner apart from the bandpass range there, so the analysis and the three attempts above hold for it as they stand, and lowpass_range_low is on the pending list as out of reach with that best figure.

## Tester timing

The timed_trim bench runs the tester's five-step search in the datasheet's timing: the supply ramps from 0 V in 10 us with every trim pin low and the 12.5 mV tone at 1 MHz running, the first bit rises 50 us after the ramp, and each bit's phase is taken over the four periods after an 8 us wait, with the next bit's edge (and a dropped bit's falling edge) at the end of the window. A tester decides between steps, so each step is one transient from time zero with the decisions so far in the pins' waveforms (benches/trim_pins.inc gives each pin a rising and a falling edge of 10 ns). Each step's phase is compared with the phase of a settled tone at the same code (phase.inc), and the centre at the found code is taken by AC. Runs `signoff sim signoff/alfit.toml timed_trim --corner C --at temp=27`, extracted core, about 3 min each; the clean-clone CI run of d3515c5 gave the same figures:

| Corner | Code | Centre error | Largest timing error | Decisions that differ from a settled tone |
|---|---|---|---|---|
| tt | 14 | 0.096 % | 0.165 degrees (bit 3) | 0 |
| ss | 10 | 0.765 % | 0.122 degrees (bit 3) | 0 |
| ff | 14 | 0.005 % | 0.174 degrees (bit 3) | 1 |

A timing error of 0.17 degrees is about 0.04 % of centre frequency at Q = 2, so the 8 us wait is long enough at every corner and the datasheet keeps it. At ff, the last step (code 15) read 173.153 degrees after the wait and 173.141 degrees settled, against the reference of 173.15: the two sides of a tie. The search kept code 14, 1000.05 kHz, where the settled search keeps 15.

The vcm filter of the lowpass mode (lowpass noise and the vcm filter, below) settles with a time constant of about 12 us, and each code moves vcm by about 7 mV, so a bit 4 edge would leave about 60 mV of vcm still moving after 8 us. The datasheet's timing is now 100 us after the ramp and 40 us after each edge. The clean-clone CI run of 5137fb6 gives:

| Corner | Code | Centre error | Largest timing error | Decisions that differ from a settled tone |
|---|---|---|---|---|
| tt | 14 | 0.10 % | 0.245 degrees | 0 |
| ss | 10 | 0.34 % | 0.249 degrees | 0 |
| ff | 15 | 0.53 % | 0.227 degrees | 0 |

## Passive extremes

With resistance and capacitance both high or both low, the trimmed centre stays 7.7 and 10.8 % from 1 MHz (crossing record), which the row centre_after_trim_passive_extremes of signoff/alfit_crossings.toml holds to 2 %. The centre goes with N_base + code alone: with N_base 30 the centre at code 9 equals the one with N_base 39 at code 0 (1013.4 kHz, both passives low). Both passives low need at most 39 units at code 0 to reach 1.02 MHz, and both high need about 85 units at code 31 to reach 0.98 MHz, so the two extremes together need 46 codes. A DAC whose current goes as N_base + code has its largest step at code 0, and the 1.5 % step limit with the measured exponent of about 0.58 needs N_base of at least 39, which spans at most 1.41 times over 31 codes against the 1.585 times needed. Three attempts, each trim_sweep at both extremes (`signoff sim benches/crossings.toml trim_sweep --corner tt_res_high_cap_high` and `tt_res_low_cap_low`, extracted core, N_base set in a copy of netlist/alfit_trim_dac.spice):

| N_base | Both high, code 31 | Both low, code 0 | Largest step | Worst trimmed centre |
|---|---|---|---|---|
| 45, as built | 923.5 kHz (-7.7 %) | 1107.6 kHz (+10.8 %) | 1.48 % (crossing record) | 10.8 % |
| 39 | 881.8 kHz (-11.8 %) | 1013.4 kHz (+1.3 %) | 1.75 % | 11.8 % |
| 30 | 813.6 kHz (-18.6 %) | 852.6 kHz (within reach) | 2.42 % | 18.6 % |

Re-centring with the bias resistor moves both extremes together and leaves their ratio of 1.65 at a fixed code. The row stays on the pending list with its best figure as built: 10.8 % then, and 10.2 % with the core of the lowpass mode (927.4 kHz, -7.3 %, and 1101.8 kHz, +10.2 %, in the crossing record of `make crossings CROSSING_JOBS=6` on the sources of 5137fb6).

## Lowpass mode

With `lowpass` high the biquad's V1 node is a second-order lowpass with the bandpass's own f0 and Q = sqrt(C1/C2). The mode rebuilds C1 and C2 from switched MIM units and moves the buffer's gate from vo to v1 with two transmission gates; the OTAs, the trim DAC and the bias are those of bandpass. The figures in this section come from AC decks run by hand in copies of signoff's run folders (the netlist edited in the copy), unless a bench is named.

### Unit counts and the balancing load

The plan's 12 and 24 units did not give Q near 0.707 and a mode ratio near 0.5 once the idle units' load was known. On the extracted core of the first 40-unit layout (22 um units) at tt and code 14, 12 / 24 gave Q = 0.732 and a cutoff of 0.484 of the bandpass centre; 11 / 24 gave 0.704 and 0.504. The 20 idle C2 plates add about 0.3 pF to v2 in bandpass (the extraction gives b2 320 fF to vss), which took the bandpass Q after trim from 2.03 to 1.94 at tt and 1.92 at ss. Two 14 um MIM units on v1 (about 0.8 pF in both modes) brought the bandpass Q back to 1.95 to 1.99 and the ratio to 0.500 (0.499 at ss, 0.501 at ff), at a lowpass Q of 0.725 to 0.730. So C1 is eleven fixed units and five switched, C2 four fixed and twenty switched, and the balancing pair sits at the two ends of the array.

The ratio needs to be right to about 0.3 %: at tt the bandpass span of 1.357 leaves 0.3 % between the locked ends, and the lowpass range rows (425 and 575 kHz) take the same span times the ratio.

With the final buffer switch the lowpass Q after trim is 0.738, 0.735 and 0.743 at tt, ss and ff (4.4, 3.9 and 5.04 % over 0.707, clean-clone CI run of 5137fb6), so at ff it stands 0.04 % past its stretch limit, which gates nothing; it is on the pending list as a row of the project's own. Lowering it needs less balancing load on v1: 0.24 pF less lowers the lowpass Q by about 1 %, but moves the bandpass centre up by about 0.75 % and the mode ratio up by about 0.3 %, so both ranges and the bias resistor would have to be set again (a hand estimate from the node capacitances, not a run).

### The 22 um unit cost the span

The balancing units and the idle plates raised sqrt(C1 C2) in bandpass by 7 %. Shortening the bias resistor to bring the centre back raised the OTA currents by about 7 %, and the pair's alpha fell with the higher inversion: at tt the bandpass range was 834.4 to 1123.2 kHz, a span of 1.346 against 1.358 before, short of the 1.353 that the locked ends need. The units are now 21.2 um (area 0.93 of the 22 um unit), so sqrt(C1 C2) is that of the 22 um core without the lowpass units and the currents, alpha and the span are as before. The bias resistor (l = 10.59 um a segment) then centres both ranges at tt: bandpass 848.7 / 1151.6 kHz and lowpass 423.1 / 575.2 kHz (trim_sweep and lowpass_sweep, extracted core, clean-clone CI run of 5137fb6).

### Idle bottom plates

An idle unit's bottom plate is carried up with its top plate as the supply ramps, and the first change to lowpass then kicks v2. We tried two weak pull-downs; both loaded v2 and were removed:

1. A diode-connected NMOS (W = 0.42, L = 1). It drains the plate to about 0.45 V in microseconds, but then discharges it in the log law of weak inversion, whose conductance is about C / t: near 1 uS on v2 at 50 us after power-up, beside the OTAs' 0.63 uS. In the tester's timing (timed_trim, schematic, tt) the phase errors rose from 0.17 to 2.7 degrees and one decision changed, code 11 and 1.04 % instead of code 12.
2. A current-limited path mirrored from vbn (four W = 0.42 / L = 16 devices in series, about 3 nA at every corner). It held the plate for about 6 ms, but its long channel is a distributed RC line on the plate: the bandpass Q fell by 2.3 % and the centre by 0.3 % at tt.

Any path that drains the plate within a time T has a conductance of at least about C V / (n UT T) near its end, so a path that finishes before the tester's 100 us wait loads v2 by microsiemens. The switch's own off current is the weak path: 13 to 60 pA at 0.9 V and 27 C over the corners, about 20 pS of load, and the plates reach vss in about a second. The mode_change bench starts from a supply ramp with the plates at their ramp level, so it sees the largest kick (v2 fell by about 0.75 V at tt in a transient run by hand on the schematic) on the first change, and out settles within 2.45 to 2.95 us at every corner (clean-clone CI run of 5137fb6).

### Lowpass noise and the vcm filter

The first lowpass noise run gave 140 uVrms at tt and 159 at ff (lowpass_noise, schematic), against 120. Its largest parts were the bias (106 uVrms, most of it the thermal noise of its 190 kOhm gate-filter resistor) and the DAC (54): their current noise moves vcm_raw by I R, passes vcm's 64 kHz filter, and reaches out at unity gain below the cutoff, because the driver of `in` follows the vcm pin. Putting all of the extra filter on vcm (20 pF) gave 89 / 100 uVrms, but the bandpass Q after trim rose by 8.6 %: OTA1 and OTA2 couple vo into vcm through their gates, and with four times the capacitance vcm's share of vo at 1 MHz fell from 2.6 to 0.7 %. The filter is now two sections of 500 kOhm, 15 pF and then 5 pF. The second section alone faces vo at 1 MHz, so the share and the bandpass Q stay as they were, and the noise is 92 / 103 uVrms at tt and ff (extracted core).

vcm now settles with a time constant of about 12 us, against 2.5 us, and each trim code moves it by about 7 mV. The tester's timing is therefore 100 us after power-up and 40 us after each trim edge (was 50 and 8 us). The slower vcm first failed bias_startup at tt and ff: the startup bench ended 60 us after the ramp and found vcm 14 to 18 mV from its working point, so it printed no settling time. It now runs 150 us past the ramp. The stand-in test of a late-settling code in the tester's timing assumed the 8 us wait and failed likewise; it now takes the wait from nominal.inc.

### Headroom in both modes

`make headroom` now takes codes 0 and 31 in both modes (run on the sources of 5137fb6; the run with the low-Vt buffer switch before it gave the same figures). The lowpass allowance is 62 mV, V2's peak for 100 mVpp at out at a third of the cutoff, against 57 mV in bandpass. Least margin of each block at 1.62 V (extracted core):

| Run | Code | Core, bandpass / lowpass | Buffer, bandpass / lowpass | Bias | DAC |
|---|---|---|---|---|---|
| ss, -20 C | 0 | 58.3 / 53.3 mV | 41.5 / 36.5 mV, shunt | 106.7 mV | 119.7 mV |
| ss, -20 C | 31 | 54.9 / 49.9 mV | 186.4 / 181.4 mV | 106.7 mV | 205.1 mV |
| ss, 27 C | 0 | 74.5 / 69.5 mV | 53.9 / 48.9 mV, shunt | 126.7 mV | 134.8 mV |
| ss, 27 C | 31 | 59.0 / 54.0 mV | 141.5 / 136.3 mV | 126.7 mV | 104.7 mV |
| ff, 85 C | 0 | 85.5 / 80.5 mV | 58.5 / 53.5 mV | 125.6 mV | 141.6 mV |
| ff, 85 C | 31 | 210.8 / 205.8 mV | 42.6 / 37.6 mV, follower | 125.6 mV | 3.9 mV, replica pair |

Each lowpass margin is the bandpass one less the 5 mV of larger allowance, because the switches change no bias: in lowpass the buffer follows v1, which sits at vo's DC level, and the OTAs carry the same currents. The buffer's shunt device at ss, -20 C and code 0 keeps 36.5 mV in lowpass, short of the 50 mV of the plan as in bandpass. The replica pair at ff and code 31 keeps 3.9 mV (7.5 mV before the bias resistor was shortened by 0.8 %); it is still saturated. The headroom bench leaves out 30 of the core's 134 devices, the 16 dummies of the pair rows, the 12 switch fingers and the inverter, each with its reason in the log.

### Buffer input switch

The buffer's gate is switched by two transmission gates. The first cut used regular devices of W = 4 / L = 0.15, sized for a pole near 300 MHz with the bootstrapped gate. At ss, 1.62 V and -20 C the NMOS is off with both its sides near 1 V and the PMOS, with its well at vdd, is barely on, so the switch's resistance followed the signal and the buffer added distortion: HD2 and HD3 at out were -32.2 and -39.6 dBc against -38.8 and -46.4 dBc on vo (hd3 bench, extracted core), and the bandpass THD was -31.5 dBc against the limit of -35. Regular devices of W = 16 and 40 gave -43.5 and -43.9 dBc of HD3 (hd3 bench with the sizes edited in a copy). Low-Vt devices of W = 8 / L = 0.35 gave -38.9 and -46.0 dBc, within 0.5 dB of a gate wired straight to vo, and the CI run of bb4759a used them, but they are not among the devices that the specification names, so they were taken out. Each PMOS now sits in its own n-well tied to its input (vo or v1), which takes the body effect off it: at W = 16 / L = 0.15, HD2 and HD3 at out at ss, -20 C are -38.6 and -45.5 dBc, and the THD of the crossing row at ss, 1.62 V, -20 C with high R and low C is -35.8 dBc against -35.6 at W = 8 and -36.3 with the low-Vt pair (bandpass bench at that crossing, sizes edited in a copy). The wells add a few femtofarads of junction to vo and v1, and in layout each PMOS needs a well of its own.

## The model in both modes

The model gained the `lowpass` pin. Each node figure of the parameter file now comes twice, the second time as `lowpass_KEY`, and the model bench runs the core-node deck once in each mode on a copy of the core without that mode's units: in bandpass the 16 units on v1 (eleven to vss, five on the plate b1) and the four from v2 to vss, in lowpass the eleven from v1 to vss and the 24 on v2. Which plate a mode grounds is a table in scripts/model_bench.py (b1 in bandpass, b2 in lowpass), taken from netlist/alfit_core.spice. The buffer and centre decks also run in both modes. In the clean-clone CI run of 00d6287 the model's lowpass cutoff agrees with the macro's within 0.62, 1.08 and 0.63 % at tt, ss and ff (worst of codes 0, 14 and 31), and its 500 kHz search lands 0.41, 0.18 and 0.03 % from 500 kHz (codes 15, 11 and 15, against 14, 11 and 14 on transistors).

The model's cutoff lies below the macro's at every code, by 0.3 % at code 0 and 0.6 to 1.1 % at code 31, while its bandpass centre lies within 0.36 %. The error grows with the OTA current, which points at something the model carries at 1 MHz but not at 500 kHz, such as the lags or the conductances taken from the core-node bench at 1 MHz; it was not traced, since the row holds with half its limit to spare.

The hand-written tokenizer and number parser went, and the file is read with `$fgets` and `$sscanf`. Three things differed between the simulators:

1. Icarus 13 gave 1 for `$isunknown` of the concatenation of the six pins inside the model, with every pin known, so the first build held `out` at vss. The pins now go through a vector first.
2. Verilator's `$sscanf` returns -1 when the text ends before the format, even after every field was read, where Icarus returns the count. The reader counts the non-empty words instead of trusting the return value.
3. Verilator's `%f` takes `0.0.1` as 0 and `1e`, `-` and `.` as numbers, which Icarus refuses. A word is now a number only if `%f` reads all of it and it holds a digit, one point at most, no point after its exponent and ends in a digit or a point, so both simulators refuse the garbled test file alike.

The model file went from 602 to 552 lines with the lowpass mode in it, and its equations, OTA transfer and buffer stand together ahead of the reading.

## Block benches

The bias and the buffer were sized with design-time block decks that carried the tt model files and a one-unit bias reference. They went out of date when the reference and the buffer shunt changed, and were removed; the bias is covered by the startup bench and `make headroom`, the buffer by the stability, hd3 and headroom runs. The trim DAC was sized with a deck of stand-in OTAs that no longer matched the pair, so it is not kept; the DAC is covered by the trim_sweep bench on the whole macro. `benches/ota.sp` (g, the curvature a2 and a3, vcm and alpha at every code) and `benches/mim_unit.sp` (0.981 pF at tt, 1.104 pF at ss, 0.866 pF at ff) are sign-off benches without a row.

## What the benches do not cover

- The OTA bench includes `netlist/alfit_ota.spice` itself, so its g, a2, a3 and alpha are from the schematic OTA. The model takes g from it and each OTA's scale against it from the extracted core's transadmittances, which read within 0.2 % of it at every corner.
- The model bench runs the OTA, MIM unit, core-node and buffer decks itself at each corner, in its own run folder, so no figure passes between benches. Its buffer deck drives the buffer from an ideal source at vcm, and its core-node deck takes the MIM units of one mode out of a copy of the core, once for each mode.
- The supply rejection bench puts AC on vdd alone. The trim and `lowpass` pins stay at DC, as if a controller on a clean supply drove them, and the path by which the ripple reaches out in bandpass at 1 MHz (about -26 dB) was not traced.
- signoff runs a bench only where a row reads it. The ota, mim_unit, response and headroom benches have no row and run only by hand or from make targets; the core-node bench runs in CI through its stretch rows.
- The start-up bench's settling time comes from benches/settle.inc, which the tests run on steps of known settling time and on a waveform that never settles. Its checks of vbn, vcm and out have no test of their own on the behavioural stand-in, because they read the kit device inside the bias. The planted fault that removes the start-up branch covers the dead-bias case.
- The startup bench takes the working point from an operating point without a nodeset, and after each ramp it holds idac to 5 % and vbn, vcm and out to 10 mV of it. With the start-up branch removed, that operating point still lands on the working point at tt and ff, but at ss it finds the zero-current state (about 1 pA). The bench therefore also fails a working idac under 1 uA.
- The lowpass search runs on a settled tone (lowpass_trim). No bench of the project runs it in the tester's timing, where it fails at tt and ff with the 40 us wait (datasheet, lowpass trim procedure): vcm still settles after the trim4 edge, and in lowpass out follows vcm at DC. Near the cutoff the lowpass phase moves 2 Q rad per unit of relative frequency, 0.84 degrees per 1 % against 2.3 in bandpass.
- The bandpass Q depends on the load on the vcm pin, because vo couples into vcm through OTA1's and OTA2's gates and vcm's share of vo lowers the damping. Capacitance on the pin at tt (AC runs by hand on the extracted core, code 14): none, Q 2.015; 5 pF, 2.129 (+5.7 %); 10 pF, 2.171 (+7.8 %). The datasheet limits the pin to 1 pF. This was so before the lowpass mode, since the pin has always been the node that the OTAs take.

## CI time

`bash .ci/run` on a clean clone of commit 914c8e9 with an empty HOME and 8 cores took 46 min 28 s. signoff/alfit.toml took 1305 s for its rows and 703 s for its three faults. The model bench now runs the centre deck a second time, on the macro built from schematics (about 11 s of ngspice a corner), and the stability bench takes the buffer's loop at three codes in each mode (about 25 s for the three corners), but most of the rise is the machine: the Verilator build took 129 s against 74 s, and the crossing record 27 min 30 s against 13 min 54 s with only two benches changed. The tests printed 75 passed, 0 failed. The clean-clone run of 86107a8 before it failed the test of the response plot, because that machine's python3 had no matplotlib and `.ci/run` did not install it; it now installs it for the Python that runs the tests.

`bash .ci/run` on a clean clone of commit 00d6287 with an empty HOME and 8 cores took 21 min 28 s. signoff/alfit.toml took 621 s for its rows and 330 s for its three faults: the model bench now runs the core-node deck twice and the model in both modes, about 2.5 min a corner (the model's lowpass runs in Icarus take about 38 s of it), and the c1_count fault reruns it at three corners. The supply rejection bench adds three short AC runs. The tests printed 70 passed, 0 failed, and `make model`, now with both modes and four runs at a time, took about 100 s with the Verilator build (74 s).

`bash .ci/run` on a clean clone of commit 5137fb6 with an empty HOME and 8 cores took 18 min 9 s of wall time, and 20 min 3 s for 6c42071 and 18 min 14 s for 959f9e4 with the same figures (21 min 44 s for bb4759a, with the low-Vt buffer switch). The lowpass mode adds seven benches at three corners, the 40 mismatch samples of the lowpass trim and a planted fault that draws the core again, and the tester's longer waits make the simulated time of each timed_trim run about 2.7 times longer: signoff/alfit.toml took 608 s for its rows and 230 s for its three faults (711 and 272 s for bb4759a). The tests printed 63 passed, 0 failed; signoff/alfit.toml ended with SIGNOFF OPEN (trim_range_low and lowpass_range_low, on the pending list), signoff/alfit_core.toml with SIGNOFF PASS and signoff/alfit_crossings.toml with SIGNOFF OPEN (the passive extremes, on the pending list).

`bash .ci/run` on a clean clone with an empty HOME and 8 cores took 12 min 14 s of wall time for commit b40b6ce and 12 min 18 s for d3515c5, which adds the timed_trim bench at three corners (about 3 min of one core each) and the range rows at ss and ff. Before it, 8 min 59 s for commit 994c62f (9 min 59 s for c3cb52d, 11 min 26 s for fcac0ba, 10 min 13 s for a3a8718 and 10 min 2 s for 798cd87, the same figures), against 4 min 16 s before the model. The model bench adds about 100 s a corner (46 s of ngspice, the rest Icarus), its planted fault reruns it at three corners after drawing the core again (115 s for both faults), the model's tests take about 90 s in Icarus, and `make model` builds Verilator in 51 to 54 s. For d3515c5 the tests printed 52 passed, 0 failed; signoff/alfit.toml ended with SIGNOFF OPEN (trim_range_low, on the pending list), signoff/alfit_core.toml with SIGNOFF PASS and signoff/alfit_crossings.toml with SIGNOFF OPEN (the passive extremes, on the pending list). The clone had no shared lock beside it, so the lock item read N/A; `signoff lock` in the working copy passes.
