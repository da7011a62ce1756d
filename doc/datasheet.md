# ALFIT datasheet

ALFIT is a 1.000 MHz, Q = 2 bandpass gm-C filter for the low-IF channel of a short-range receiver, on SKY130 (sky130A) with one 1.8 V supply. Its centre is trimmed at final test to within 2 % by a 5-bit word on pins. There is no logic on the chip, and the trim search runs on the tester.

All four blocks are transistors. The core (four OTAs, C1 and C2) is drawn, and every figure below that names the extracted core was simulated on its extracted netlist, with the bias, the trim DAC and the buffer as schematics with junction areas and estimated wire loads between the blocks. The real-number model is not written yet.

## Function

The core is the four-OTA voltage-mode universal biquad with two grounded capacitors (Raj, *Implementation of Analog Signal Processing/Generation Circuits Using Modern Active Building Blocks*, section 2.3). With all four OTAs at the same transconductance g, the response from `in` to the core output is

    H(s) = -(g/C2) s / (s^2 + (g/C1) s + g^2/(C1 C2))

so f0 = g / (2 pi sqrt(C1 C2)) and Q = sqrt(C1/C2). C1 is 16 MIM units and C2 is 4 (15.7 and 3.9 pF at tt), which gives Q = 2 and a centre gain of -4. The output buffer has a gain of about 0.83, so the gain from `in` to `out` at the centre is about 10.7 dB.

![Gain from the source to out at codes 0, 14 and 31](response.png)

The response at codes 0, 14 and 31, from the response bench at tt on the extracted core (`make plots`, which needs matplotlib).

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| in | input | IF input, biased at vcm by the driver, from a 1 kOhm source |
| out | output | about vcm minus 0.65 V, drives a 2 pF sampling load |
| vcm | output | common-mode reference for the driver of `in`, 0.86 to 1.08 V depending on code and corner, through 500 kOhm, so it must see gates only |
| trim4 to trim0 | input | trim code, trim4 is the MSB, static CMOS levels (0 V or vdd) |

## Trim procedure

The tester trims each die at 27 C, at the die's own supply.

1. Apply vdd, set every trim pin low and wait 50 us.
2. For each bit from trim4 down to trim0: set the bit high, drive `in` with a 1 MHz tone of 12.5 mV peak about vcm, wait at least 8 us, and compare the phase of `out` with the tone over a whole number of periods (4 us or more).
3. Keep the bit high if the phase of `out` against the tone is below the reference phase of 173.15 degrees. The centre is then still below 1 MHz plus half a step. Otherwise set the bit low again.
4. Store the five bits. The trimmed centre then lies within about half a step of 1 MHz (0.77 % at worst in the crossing record, away from the two passive extremes).

The reference is the phase at the centre as the tone reads it (172.0 degrees) plus 1.15 degrees, which is half of the 1 % step near the nominal code at Q = 2. The phase at the centre is short of 180 degrees because of the gate and wire load on the core output, and the 12.5 mV tone reads a further 2.8 degrees less than a small-signal measurement, so a tester with another amplitude needs its own constant. Both constants come from the trim bench at tt on the extracted core; over the tt, ss and ff corners the tone reads 170.6 to 172.1 degrees there.

## Trim coverage

The trim range covers the centre's spread over process, supply, temperature and mismatch, and the three-sigma spread of the RC product (13 %). It does not cover both passive extremes at once, which lie about four sigma out each. From the crossing record (extracted core, typical transistors, 27 C):

| Passives | Code 0 | Code 31 | Untrimmed centre | Trimmed centre |
|---|---|---|---|---|
| typical | 848.3 kHz | 1152.3 kHz | +0.10 % (code 14) | 1.001 MHz |
| res and cap both high | 671.5 kHz | 923.5 kHz | -20.3 % | 923.5 kHz (code 31), -7.7 % |
| res and cap both low | 1107.6 kHz | 1480.3 kHz | +29.6 % | 1107.6 kHz (code 0), +10.8 % |

A die whose untrimmed centre lies outside about -15 to +15 % saturates at code 31 or 0 and misses the 2 % of the trimmed centre.

## Characteristics

Over 1.62 to 1.98 V and -20 to 85 C, unless a 27 C trim condition is given. Worst values over the tt, ss and ff corners of the clean-clone run of `signoff run signoff/alfit.toml` (commit 49d332d), on the extracted core with the bias, the trim DAC and the buffer as schematics.

| Parameter | Condition | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| Centre frequency after trim | 27 C, every corner | 0.992 | 1.001 | 1.010 | MHz | extracted core, trim bench |
| Centre after trim, 40 mismatch samples | ss, 1.62 V, 27 C | | | 0.95 | % from 1 MHz | extracted core, trim bench |
| Trim range | tt, codes 0 and 31 | 848.3 | | 1152.3 | kHz | extracted core, trim_sweep bench |
| Largest trim step | 27 C, every corner | | 1.41 | 1.48 | % | extracted core, trim_sweep bench |
| Nominal code | tt | | 14 | | | extracted core, trim bench |
| Untrimmed centre at code 14 | 27 C | 0.00 | | +3.08 | % | extracted core, trim bench |
| Untrimmed spread from mismatch, sigma | ss, 1.62 V, 27 C, 40 samples, CI seed (2.15 with seed 2) | | | 2.35 | % | extracted core, trim bench, 40-sample runs by hand |
| Drift from the trimmed 27 C centre | -20 to 85 C | | | 2.0 | % | extracted core, drift bench |
| Drift at -40 C | | | | 1.6 | % | extracted core, drift bench |
| Q after trim | 27 C, every corner | 2.00 | 2.03 | 2.05 | | extracted core, trim bench |
| HD3 | 100 mVpp at out, tone at the centre | | -47.3 | -46.5 | dBc | extracted core, hd3 bench |
| THD to the fifth harmonic | 100 mVpp at out | | -42.0 | -38.3 | dBc | extracted core, bandpass bench |
| Rejection at f0/4 and 4 f0 | | 17.60 | 17.68 | | dB | extracted core, bandpass bench |
| Input-referred noise | 0.5 to 1.5 MHz, from .noise | | 64.7 | 75.6 | uVrms | extracted core, noise bench |
| Supply current | tt, 1.8 V, trimmed, idle | | 116.3 | | uA | extracted core, supply bench |
| Buffer loop phase margin | 2 pF load | 86.7 | | | deg | extracted core, stability bench |
| OTA1 follower phase margin | in-filter load | 66.4 | | | deg | extracted core, stability bench |
| Replica-tail loop phase margin | vbn, nominal code | 83.5 | | | deg | extracted core, stability bench |
| Bias start-up | ramps of 10 us and 1 ms from 0 V | | 0 | | us after the ramp | extracted core, startup bench |

The trimmed codes are 14 (tt), 10 (ss) and 15 (ff). At tt the noise splits into the OTAs (62.5 uVrms), the buffer (10.4), the trim DAC (8.1), the bias (6.8), the vcm generator and filter (6.6) and the 1 kOhm source (4.1), from the noise bench's parts. The crossing record (doc/crossings.md) gives every figure at the 17 crossings of supply, temperature and passives; its worst THD is -36.1 dBc and its worst HD3 -43.3 dBc, both at ss, 1.62 V and -20 C with high resistance and low capacitance.

## Area

The drawn core is 200.31 x 138.4 um (27,723 um², from `make layout`), four OTAs in a column beside the 4 x 5 array of MIM units. The bias, the trim DAC and the buffer are not drawn yet, so the macro's area is not known. They hold 12 more MIM units.

![Drawn core, from make layout-png](layout.png)

## Known limits

- The trim range and the largest step are within 0.2 % and 0.02 % of their limits (848.3 / 1152.3 kHz at tt, 1.48 % at ff). The pair's moderate inversion makes alpha fall with the code, and no base count meets both with more room.
- Mismatch spends a large part of the trim range: the untrimmed sigma is 2.2 to 2.4 % at ss. Three sigma of it (7.1 %) and of the RC product (13 %) add in root-sum-square to 14.8 %, at the edge of the ±15 % range.
- The output sits at vcm less about 0.65 V. At ss, -20 C and code 0 the buffer's shunt device keeps 39.9 mV beyond the signal peak (headroom run), less than the 50 mV of the plan.
- Both passive extremes at once are outside the trim (Trim coverage above).
