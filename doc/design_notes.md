# ALFIT design notes

These notes keep what went wrong while the first transistor cut was sized, why, and what was changed. Figures are from the schematic, run with ngspice on sky130A, by the bench named beside each one. "Block bench" means a design-time deck run by hand with the corner's model files; every other bench is a sign-off bench run with `signoff sim` or `signoff run`.

## Operating point of the cut

| Quantity | tt | ss | ff |
|---|---|---|---|
| idac (bias output) | 4.8 uA | 6.0 uA | 4.0 uA |
| OTA tail current, codes 0 / 31 | about 5.8 / 9.7 uA | about 7.2 / 12.1 uA | about 4.9 / 8.1 uA |
| vcm, codes 0 / 31 | 0.85 / 1.03 V | 0.91 / 1.09 V | 0.80 / 0.98 V |
| g of one OTA, codes 0 / 31 (ota bench, 27 C) | 42.6 / 57.8 uS | 49.5 / 64.8 uS | 37.6 / 51.8 uS |

The input pair runs in moderate inversion (about 0.7 uA per W = 2 / L = 4 unit at the nominal code), not in the strong inversion that the plan asked for. The trim section below explains why.

## Failures met and their fixes

### Level-shifted load rang at 20 MHz

The first OTA had the planned level-shifted PMOS load: the load gates driven from the diode-side drain through an NMOS follower with a sink from vbn. In the filter, with ideal bias, a 1 MHz tone gave a 20 MHz oscillation of about 1 Vpp at vo. The follower and the PMOS gate node add a second pole to the diode's local loop, whose gain is gm_p times the drain resistance, so that loop had little phase margin. Since the pair runs at a Vgs near 0.75 V, a plain diode of two W = 8 / L = 1 PMOS units (Vsg 1.16 V at ss and -20 C) leaves the diode-side input devices 0.15 to 0.35 V of Vds. The level shift was dropped. The follower bench now gives 55.6 to 56.4 degrees for OTA1 (stability bench).

### The trim exponent left no base count

The OTA block bench measured alpha = dln(g)/dln(I) with the source resistors in place. With two W = 2 / L = 4 units a side, alpha was 0.41 at tt, and the two trim inequalities of the architecture (range span of 1.366 at tt, largest step 1.48 %) have no common N_base for alpha below 0.44. Three units a side gave alpha = 0.50 (tt), 0.51 (ss) and 0.50 (ff) with an ideal tail current, but in the whole macro the step at code 0 was still 1.59 %, because alpha is not constant: it is higher at low current, where the pair is nearer weak inversion, and lower at high current, where mobility degradation sets in.

The figure that matters is the largest step against the logarithmic span, about 4.5 for every pair width we tried, and it falls slowly as the pair widens. An optimisation over N_base and the unit current with the OTA bench's g(I) gave a least largest step of 1.61 % (two units), 1.48 % (three), 1.42 % (four) and 1.37 % (five) for a span of at least 1.353. We took five units a side. HD3 of one OTA at 57 mV peak went from -61 dBc (two units) to about -45 dBc (four units), and the filter's HD3 stays at -46.6 dBc or better (hd3 bench).

Measured on the final cut (ota bench, 27 C): alpha from codes 0 and 31 is 0.61 at tt, 0.54 at ss and 0.64 at ff. The local alpha from the trim sweep is 0.66 at code 0 and 0.56 at code 31 at tt, 0.62 and 0.47 at ss, and 0.69 and 0.59 at ff.

### Trim step against trim range

With five units, N_base = 46 met the range but gave 1.535 % at ff; 47 gave 1.495 % at ff but left a span of 1.356 at tt, a window of 0.15 % for centring; 48 would leave 0.1 %. The base leg now has 47 units and a half unit (two units in series, because the kit's model stops at L = 20 um), and the bias resistor centres the range. That gives a largest step of 1.44 % at ff and 847.9 / 1152.0 kHz at codes 0 and 31 at tt, a margin of about 0.2 % at each end. This is the tightest figure of the design, and it must be centred again after layout with the bias resistor (xrdegen).

### The phase search missed the centre by 2.9 %

At tt the tester's search chose code 17 where code 14 sat at 999.5 kHz, a centre error of 2.89 % (trim bench). The phase of out at the centre is 175.5 degrees, not 180. With a negative capacitor of 0.4 pF on vo the centre phase moved to 178.8 degrees, so about 3.3 degrees come from the gate load on vo (the inn gates of OTA1 and OTA2, ten W = 2 / L = 4 units each, plus the buffer) against the 1/g output resistance of OTA1. The other 1.1 degrees are the input OTA's own phase lag at 1 MHz (ota phase run, about 1.1 degrees for either input, from the long-channel pair). The search now compares the phase with the centre phase of 175.5 degrees, a constant of the test program (benches/nominal.inc). The trimmed centres are now 1.004 to 1.015 MHz. The constant varies by about 0.2 degrees over the corners, and it must be taken again from the extracted core.

### vcm too high for the pair at ss and 27 C

The first vcm generator, a stack of five input units at 7.5 times the pair density, put vcm at 1.17 to 1.36 V at ss and 27 C. At code 31 the diode-side pair devices then had 60 mV of Vds and Q rose to 2.9. The generator is now the plan's: one pair side (five units) at half the tail current, so it sits at the pair's own density, over about 57 kOhm. vcm spans 0.78 to 1.18 V, and the tail keeps 0.14 to 0.35 V. That is more than the planned 0.10 to 0.15 V, because the output buffer needs vcm above about 0.85 V to keep its shunt device saturated, and the tail Vdsat is only 0.06 to 0.08 V at this current.

### Untrimmed centre +15 % at ss, and the mismatch row

With the bias's reference as one W = 2 / L = 4 unit at 4.8 uA, the reference sat in strong inversion while the pair units run at about 0.7 uA. The gm ratio then moved with the process: the untrimmed centre was +14.9 % at ss and -7.9 % at ff, a slow die trimmed to code 0 or 1, and 4 of the 40 mismatch samples had nowhere to go (mismatch_yield 5.85 %, trim bench). The reference is now seven units and the K side 28, which puts the reference at the pair's density. The untrimmed centre is +0.87 % (tt), +3.21 % (ss) and +1.50 % (ff), and the worst of the 40 samples is 0.80 %.

### Bias noise after the reference change

The seven-unit reference left the cascode-bias branch (a stack of four units at ngate) at a seventh of its planned current, and the bias part of the input-referred noise rose from 10.3 to 33.9 uVrms at tt (noise bench parts). Two parallel units in place of the stack restored the quarter current and 10.9 uVrms.

### Smaller items

- ngspice's `mult=` does not multiply the kit's nfet: the kit uses it only in the mismatch term. The DAC gives `m=` for the count and `mult=` for the mismatch area.
- The kit's nfet_01v8 model has no bin above L = 20 um; an L = 32 device stops the run.
- In a B-source, ngspice's `^` takes the magnitude of a negative base, so `x^3` is even. The behavioural stand-in of the tests writes powers as products.
- The first start-up branch pulled only the mirror gate. The DC sweeps started, but the transient from 0 V stayed dead, because the cascode bias was dead too. A second injector pulls pcasc.
- A `.param` named `ln` breaks the kit's model cards ("Undefined parameter [swx_nrds]").

## Headroom run

`make headroom` prints the least Vds - Vdsat of every OTA device, less the 57 mV signal peak of V2, at ss and 1.62 V. Run on this cut:

| Temperature | Code 0 | Code 31 |
|---|---|---|
| -20 C | 48.8 mV (OTA3 tail) | -14.9 mV (OTA1, diode-side input device) |
| 27 C | 78.7 mV (OTA3 tail) | -64.0 mV (OTA1, diode-side input device) |

So the 50 mV rule is missed at code 31 and just missed at code 0 and -20 C. The diode side of the pair sits at vdd - Vsg(load), about 0.45 to 0.5 V at ss, and vcm rises with the code. A trimmed slow die uses codes near 0 to 12, where the margin is positive, and every signal row is met at ss, but the rule stands unmet for this cut. The ways out are a load with a lower Vsg (a level shift that is stable, or a resistor drop with matched sinks) or a vcm that rises less with the code.

## Block benches

`benches/bias_block.sp` and `benches/buffer_block.sp` are the design-time decks with which the bias and the buffer were sized, with the tt model files written in (three lines to change for another corner). The bias figures in them were taken with a one-unit reference and are out of date for the seven-unit one. The trim DAC was sized with a deck of stand-in OTAs that no longer matched the pair, so it is not kept; the DAC is covered by the trim_sweep bench on the whole macro. `benches/ota.sp` prints g at codes 0 and 31 and alpha at every corner and is a sign-off bench without a row.

## CI time

`bash .ci/run` on a clean clone: see the last section of this file, written after the run.
