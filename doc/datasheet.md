# ALFIT datasheet

ALFIT is a 1.000 MHz, Q = 2 bandpass gm-C filter for the low-IF channel of a short-range receiver, on SKY130 (sky130A) with one 1.8 V supply. Its centre is trimmed at final test to within 2 % by a 5-bit word on pins. There is no logic on the chip, and the trim search runs on the tester.

The status of every figure below is the schematic: all four blocks are transistors and were simulated with junction areas and estimated wire loads on the core nodes. No figure comes from an extracted layout yet, and the real-number model is not written yet.

## Function

The core is the four-OTA voltage-mode universal biquad with two grounded capacitors (Raj, *Implementation of Analog Signal Processing/Generation Circuits Using Modern Active Building Blocks*, section 2.3). With all four OTAs at the same transconductance g, the response from `in` to the core output is

    H(s) = -(g/C2) s / (s^2 + (g/C1) s + g^2/(C1 C2))

so f0 = g / (2 pi sqrt(C1 C2)) and Q = sqrt(C1/C2). C1 is 16 MIM units and C2 is 4 (15.7 and 3.9 pF at tt), which gives Q = 2 and a centre gain of -4. The output buffer has a gain of about 0.83, so the gain from `in` to `out` at the centre is about 10.7 dB.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| in | input | IF input, biased at vcm by the driver, from a 1 kOhm source |
| out | output | about vcm minus 0.65 V, drives a 2 pF sampling load |
| vcm | output | common-mode reference for the driver of `in`, 0.78 to 1.18 V depending on code and corner, through 500 kOhm, so it must see gates only |
| trim4 to trim0 | input | trim code, trim4 is the MSB, static CMOS levels (0 V or vdd) |

## Trim procedure

The tester trims each die at 27 C, at the die's own supply.

1. Apply vdd, set every trim pin low and wait 50 us.
2. For each bit from trim4 down to trim0: set the bit high, drive `in` with a 1 MHz tone of about 12.5 mV peak about vcm, wait at least 8 us, and compare the phase of `out` with the tone over a whole number of periods (4 us or more).
3. Keep the bit high if the phase of `out` against the tone is greater than the centre phase (175.5 degrees), that is, if the output lags the inverted input by less than 4.5 degrees. The centre is then still below 1 MHz. Otherwise set the bit low again.
4. Store the five bits. The result is the largest code whose centre is not above 1 MHz, within one step.

The centre phase is 175.5 degrees rather than 180 because the gate load on the core output adds a lag of about 4.5 degrees at the centre. This constant comes from the schematic at tt and will be taken again from the extracted core.

## Characteristics

Over 1.62 to 1.98 V and -20 to 85 C, unless a 27 C trim condition is given. Worst values over the tt, ss and ff corners of `signoff run signoff/alfit.toml`, schematic.

| Parameter | Condition | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| Centre frequency after trim | 27 C, every corner | 1.004 | 1.009 | 1.015 | MHz | schematic, trim bench |
| Centre after trim, 40 mismatch samples | ss, 1.62 V, 27 C | | | 0.8 | % from 1 MHz | schematic, trim bench |
| Trim range | tt, codes 0 and 31 | 847.9 | | 1152.0 | kHz | schematic, trim_sweep bench |
| Largest trim step | 27 C, every corner | | 1.38 | 1.44 | % | schematic, trim_sweep bench |
| Nominal code | tt | | 15 | | | schematic, trim bench |
| Untrimmed centre at code 15 | 27 C | +0.87 | | +3.21 | % | schematic, trim bench |
| Drift from the trimmed 27 C centre | -20 to 85 C | | | 3.5 | % | schematic, drift bench |
| Drift at -40 C | | | | 7.9 | % | schematic, drift bench |
| Q after trim | 27 C, every corner | 2.03 | 2.05 | 2.07 | | schematic, trim bench |
| HD3 | 100 mVpp at out, tone at the centre | | | -46.6 | dBc | schematic, hd3 bench |
| THD to the fifth harmonic | 100 mVpp at out | | | -36.9 | dBc | schematic, bandpass bench |
| Rejection at f0/4 and 4 f0 | | 17.76 | 17.8 | | dB | schematic, bandpass bench |
| Input-referred noise | 0.5 to 1.5 MHz, from .noise | | 67.3 | 85.1 | uVrms | schematic, noise bench |
| Supply current | tt, 1.8 V, trimmed, idle | | 107.6 | | uA | schematic, supply bench |
| Buffer loop phase margin | 2 pF load | 97.8 | | | deg | schematic, stability bench |
| OTA1 follower phase margin | in-filter load | 55.6 | | | deg | schematic, stability bench |
| Bias start-up | ramps of 10 us and 1 ms from 0 V | | 0 | | us after the ramp | schematic, startup bench |

The trimmed codes are 15 (tt), 12 (ss) and 15 (ff). The noise splits at tt into the OTAs (64.5 uVrms), the bias (10.3), the trim DAC (10.1), the buffer (10.6), the vcm generator and filter (6.5) and the 1 kOhm source (4.1), from the noise bench's parts.

## Area

About 0.04 mm². This is an estimate from the netlists, not from a layout: 32 MIM units (20 in the core, 12 in the bias, DAC and buffer) at a 25 um pitch make 0.02 mm², and the transistors and resistors take about four times their 3,500 um² of gate and body area. The drawn core will replace this figure.

## Known limits

- The mismatch row is met at ss at 27 C. The range at ss runs from 878 kHz (code 0), so a slow die whose centre sits more than 12 % high cannot be trimmed.
- At ss, 1.62 V, code 31, the diode-side input devices of OTA1 keep less than 50 mV of Vds - Vdsat at the signal peak (make headroom, design notes). A trimmed slow die sits near code 0, where the margin is 49 to 79 mV.
