# ALFIT datasheet

ALFIT is a 1.000 MHz, Q = 2 bandpass gm-C filter for the low-IF channel of a short-range receiver, built as a hard macro on SKY130 (sky130A) with one supply of 1.62 to 1.98 V, from -20 to 85 C. Its centre is trimmed at final test to within 2 % by a 5-bit word on pins. With the pin `lowpass` high the same OTAs give a 500 kHz second-order lowpass close to Butterworth (Q of 0.735 to 0.743 against 0.707) for the zero-IF channel, trimmed with its own code. There is no logic on the chip, and the trim search runs on the tester.

All four blocks are transistors. The core (four OTAs, C1 and C2) is drawn, and every figure below that names the extracted core was simulated on its extracted netlist, with the bias, the trim DAC and the buffer as schematics with junction areas and estimated wire loads between the blocks. The core's schematic carries estimated loads of its drawn wiring and idle bottom plates, typed from the extraction, so the macro built wholly from schematics centres within 0.1 % of the one with the extracted core at every code (trim_sweep at tt, ss and ff at 27 C, with and without `--schematic`). Figures that name the model come from the SystemVerilog real-number model with the parameters of the same corner.

## Function

```
                    trim4..trim0                                   lowpass
                         |                                            |
 +------+  idac   +----------+  vbn   +-----------------------------+  vo   +--------+
 | bias |-------->| trim DAC |------->| core: OTA1-4                |------>| buffer |---> out (2 pF)
 +------+         +----------+        | C1: 11 + 5 switched units   |  v1   | vo/v1  |
    |                  | vcm          | C2: 4 + 20 switched units   |------>| switch |
    |                  |              +-----------------------------+       +--------+
    |                  |                 ^ in3 = in   ^ in1 = in2 = vcm         ^
    |                  +-----------------+------------+----> vcm pin            |
    +------- ibuf --------------------------------------------------------------+
```

The core is the four-OTA voltage-mode universal biquad with two grounded capacitors (Raj, *Implementation of Analog Signal Processing/Generation Circuits Using Modern Active Building Blocks*, section 2.3). With all four OTAs at the same transconductance g, the response from `in` to the core output is

    H(s) = -(g/C2) s / (s^2 + (g/C1) s + g^2/(C1 C2))

so f0 = g / (2 pi sqrt(C1 C2)) and Q = sqrt(C1/C2). C1 is 16 MIM units and C2 is 4 (14.6 and 3.6 pF at tt), which gives Q = 2 and a centre gain of -4; the 20 idle lowpass units on C2 and a balancing pair of small units on C1 (about 0.8 pF) keep that ratio with the loads of the array. A constant-gm bias makes g follow 1/R, so the centre follows 1/(RC), and the trim DAC scales the four OTA tails together by (45 + code) units. The output buffer is a flipped voltage follower with a gain of about 0.83, so the gain from `in` to `out` at the centre is about 10.5 dB.

![Gain from the source to out in both modes at codes 0, 14 and 31](response.png)

The response in bandpass (left) and lowpass (right) at codes 0, 14 and 31, from the response bench at tt on the extracted core (`signoff sim signoff/alfit.toml response --corner tt` on the sources of 00d6287, drawn by scripts/plot_response.py as `make plots` does). In lowpass the gain is flat at about -1.75 dB, the buffer's gain times a core gain of about 0.99, and falls through -3 dB near 447, 525 and 603 kHz at the three codes; at code 14 the cutoff (90 degrees of lag) is 499.5 kHz.

![Centre against the trim code at tt, ss and ff, transistors and model](centre.png)

The centre at every code, at 27 C, from the trim_sweep bench on the extracted core (points) and from the model's sweep with the parameters of the same corner (dashed), both from `make plots`.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, -20 to 85 C |
| in | input | IF input from a 1 kOhm source. The source must follow the vcm pin at the signal frequency as well as at DC (`in` = vcm + signal, as the benches and the model's testbench drive it), because vcm carries part of the bandpass damping. A driver that follows vcm only at DC, such as an AC-coupled source biased to vcm through a resistor or a common-mode loop slower than 1 MHz, raises Q well above 2. |
| out | output | filter output at about 0.2 to 0.45 V DC (0.29 V at tt, code 14), drives a 2 pF sampling load |
| vcm | output | common-mode reference for the driver of `in`, 0.85 to 1.16 V depending on code and corner, through two filter sections of 500 kOhm, so it must see gates only, at most 1 pF. It carries about 2.6 % of the core output at 1 MHz, which sets part of the bandpass damping: 5 pF on the pin raises Q by 5.7 % at tt. |
| trim4 to trim0 | input | trim code, trim4 is the MSB, static CMOS levels (0 V or vdd) |
| lowpass | input | mode, static CMOS level (0 V or vdd): low gives the 1 MHz bandpass, high the 500 kHz lowpass. The trim pins carry the code of the active mode. |

## Trim procedure

The tester trims each die at 27 C, at the die's own supply.

1. Apply vdd, set every trim pin low and `lowpass` low, and wait 100 us.
2. For each bit from trim4 down to trim0: set the bit high, drive `in` with a 1 MHz tone of 12.5 mV peak about vcm, wait 40 us, and take the phase of `out` against the tone over the next four periods, after removing the mean of `out` over that window.
3. Keep the bit high if the phase of `out` against the tone is below the reference of 172.75 degrees. The centre is then still below 1 MHz plus half a step. Otherwise set the bit low again.
4. Store the five bits. The code runs from 0 (about 848 kHz at tt) to 31 (about 1152 kHz), in steps of 1.0 to 1.5 %, and the typical die stores 14.

The lowpass code is found by the same search with `lowpass` high and a 500 kHz tone (Lowpass mode, below).

The timed_trim bench runs this procedure on transistors from the supply ramp, with the trim pins' edges 10 ns long and no operating point between steps. After the 40 us wait each step's phase is within 0.25 degrees of a settled tone's at the same code (about 0.06 % of centre) at tt, ss and ff, and no decision differs from a settled search, so the wait is long enough for the bias, vbn and vcm to follow each code (clean-clone CI run of 914c8e9).

The reference is the phase at the centre as the tone reads it (171.6 degrees) plus 1.15 degrees, which is half of the 1 % step near the nominal code at Q = 2, so the trimmed centre lands within about half a step of 1 MHz. The phase at the centre is short of 180 degrees because each OTA's current lags by about 1 degree and the core output carries its own gate and wire load. The 12.5 mV tone reads a further 2.7 degrees less than a small-signal measurement, because the OTAs compress slightly at that level, so a tester with another amplitude needs its own constant. Both constants come from the trim bench at tt on the extracted core.

## Characteristics

Each figure is from the clean-clone CI run of commit 914c8e9 (`bash .ci/run`, which calls `signoff run signoff/alfit.toml`; the run of 00d6287 gave the same figures for every row that it had, but for the bias start-up and the buffer loop margins, whose measurements were mended since), at the tt (1.8 V, 27 C), ss (1.62 V, -20 C, low resistance, high MIM capacitance) and ff (1.98 V, 85 C, high resistance, low capacitance) corners. Rows marked 27 C run each corner's process and supply at 27 C, where the tester trims. "Extracted core" means the core's extracted netlist with the bias, the trim DAC and the buffer as schematics; "model" means the model with the parameters that its bench wrote from the block benches of that corner.

Bandpass (`lowpass` low):

| Parameter | Condition | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|---|
| Centre after the five-step trim, from 1.000 MHz | 27 C | at most 2 % | 0.10 % | 0.34 % | 0.53 % | extracted core, trim bench |
| Trimmed code | 27 C | 8 to 23 at tt | 14 | 10 | 15 | extracted core, trim bench |
| Centre after the search in the tester's timing, from 1.000 MHz | 27 C, 40 us wait | at most 2 % (the project's own row) | 0.10 % (code 14) | 0.34 % (code 10) | 0.53 % (code 15) | extracted core, timed_trim bench |
| Largest phase error of a step after the 40 us wait | 27 C, against a settled tone | reported | 0.245 deg | 0.249 deg | 0.227 deg | extracted core, timed_trim bench |
| Centre after trim, 40 mismatch samples | 27 C, worst sample | at most 3 % | | 1.02 % | | extracted core, trim bench |
| Largest trim step | 27 C | at most 1.5 % | 1.40 % | 1.30 % | 1.48 % | extracted core, trim_sweep bench |
| Centre at code 0 and code 31 | 27 C | at most 850, at least 1150 kHz | 848.7, 1151.6 kHz | 888.9 (missed), 1173.5 kHz | 835.7, 1155.5 kHz | extracted core, trim_sweep bench |
| Untrimmed centre at code 14 | 27 C | reported | +0.10 % | +3.51 % | -0.50 % | extracted core, trim bench |
| Drift from the trimmed 27 C centre | -20 to 85 C | at most 12 % | 1.84 % | 2.03 % | 1.67 % | extracted core, drift bench |
| Drift at -40 C | | at most 12 % (stretch) | 1.07 % | 1.33 % | 1.33 % | extracted core, drift bench |
| Q after trim, from 2 | 27 C | at most 5 % (stretch) | 0.73 % | 0.41 % | 1.73 % | extracted core, trim bench |
| HD3 | 100 mVpp at out, tone at the centre | at most -40 dBc | -46.9 dBc | -45.5 dBc | -47.7 dBc | extracted core, hd3 bench |
| THD to the fifth harmonic | 100 mVpp at out | at most -35 dBc | -41.9 dBc | -37.8 dBc | -43.8 dBc | extracted core, bandpass bench |
| Rejection at f0/4 and 4 f0 | | at least 12 dB | 17.64 dB | 17.58 dB | 17.68 dB | extracted core, bandpass bench |
| Input-referred noise | 0.5 to 1.5 MHz, from .noise | at most 120 uVrms | 64.8 uVrms | 56.4 uVrms | 76.1 uVrms | extracted core, noise bench |
| Supply current | trimmed, idle | at most 500 uA | 117.5 uA | | | extracted core, supply bench |
| Buffer loop phase margin | 2 pF load, worst of codes 0, 14 and 31 | at least 45 deg | 80.4 deg | 73.9 deg (code 0) | 79.9 deg | extracted core, stability bench |
| OTA1 follower phase margin | in-filter load, highest crossing | at least 45 deg | 71.0 deg | 72.0 deg | 70.4 deg | extracted core, stability bench |
| Replica-tail loop phase margin | vbn, nominal code | at least 45 deg | 83.7 deg | 83.5 deg | 83.9 deg | extracted core, stability bench |
| Bias start-up, within 1 % of the final current | ramps of 10 us and 1 ms from 0 V, from the ramp's end | at most 50 us | 9.62 us | 9.47 us | 9.58 us | extracted core, startup bench |
| Model centre against the macro with the extracted core | 27 C, worst of codes 0, 14 and 31 | at most 2 % | 0.21 % | 0.36 % | 0.23 % | model and extracted core, model bench |
| Model centre against the macro built from schematics | 27 C, worst of codes 0, 14 and 31 | at most 2 % (the project's own row) | 0.22 % | 0.42 % | 0.24 % | model and schematics, model bench |
| Centre after the five-step search on the model | 27 C | at most 2 % | 0.15 % (code 14) | 0.39 % (code 10) | 0.61 % (code 15) | model, model bench |

The start-up figure is the 10 us ramp's: the bias comes within 1 % of its final current about 9.5 us after that ramp ends, while it follows the 1 ms ramp and is settled when that ramp ends. The buffer's margin is taken with its loop broken at the shunt device's gate and a copy of that gate left on x, and is lowest at code 0 at ss, in lowpass (61.7 deg) more than in bandpass (73.9 deg). It holds for the 2 pF load; a heavier load on `out` was not run. At the 17 crossings of the crossing record the start-up takes 7.4 to 12.3 us, and the bandpass buffer margin is 69.0 deg at worst (ss, 1.62 V, -20 C, high resistance and low capacitance); the record holds no lowpass buffer margin. At tt the bandpass noise splits into the OTAs (63.3 uVrms), the buffer (10.7), the vcm generator and filter (5.2), the bias (5.0), the 1 kOhm source (4.1) and the trim DAC (3.3), from the noise bench's parts. The crossing record (doc/crossings.md) gives every block's figures in both modes at the 17 crossings of supply, temperature and passives; its worst THD is -35.8 dBc and its worst HD3 -42.5 dBc, both at ss, 1.62 V and -20 C with high resistance and low capacitance.

Supply rejection, the gain from vdd to out with the filter trimmed, is a reported row of the project's own, with no limit. Each corner runs at its own supply and temperature:

| Parameter | Condition | tt | ss | ff | Source |
|---|---|---|---|---|---|
| Gain from vdd to out, bandpass | 100 kHz | -41.7 dB | -41.1 dB | -41.6 dB | extracted core, supply_rejection bench |
| Gain from vdd to out, bandpass | 1 MHz | -26.3 dB | -25.8 dB | -26.0 dB | extracted core, supply_rejection bench |
| Gain from vdd to out, lowpass | 100 kHz | -40.6 dB | -39.7 dB | -40.7 dB | extracted core, supply_rejection bench |
| Gain from vdd to out, lowpass | 1 MHz | -38.4 dB | -37.1 dB | -38.5 dB | extracted core, supply_rejection bench |

The bench puts 1 V of AC on vdd alone. The trim and `lowpass` pins stay quiet, as if driven from a clean supply, while the source of `in`, referred to the vcm pin, follows whatever ripple the macro puts on vcm. In bandpass the rejection is about 15 dB worse at 1 MHz, where the filter has its peak gain of about 10.5 dB; the path by which the ripple enters the core was not traced. A radio that needs more than about 26 dB at the channel centre should filter vdd.


## Lowpass mode

With `lowpass` high the filter is a second-order lowpass for the zero-IF channel, taken from the biquad's V1 node:

    V1/in = (g^2/(C1 C2)) / (s^2 + (g/C1) s + g^2/(C1 C2))

Bottom-plate switches take C1 from 16 MIM units to 11 and C2 from 4 to 24, and two transmission gates move the buffer's input from vo to V1. The OTA currents, the trim DAC and the bias stay as in bandpass, so the supply current (117.5 uA at tt) and the trim step are those of bandpass, and the cutoff is 0.498 to 0.500 of the bandpass centre at the same code at every corner. With the node loads C1 is about 11.9 pF and C2 about 22.5 pF at tt, which gives Q = sqrt(C1/C2) = 0.73; measured after trim it is 0.735 to 0.743. The gain from `in` to V1 at DC is about 0.99, and from `in` to `out` about -1.75 dB.

The cutoff is the pole frequency f0, where `out` lags its DC phase by 90 degrees. The -3 dB frequency lies about 4 % above it (521.5 kHz at the trimmed code at tt), because Q is a little over 0.707. The response of both modes is the plot under Function above.

### Lowpass trim procedure

The tester trims the lowpass mode after the bandpass mode, at 27 C, and stores a second code.

1. Set `lowpass` high and every trim pin low, and wait 100 us.
2. For each bit from trim4 down to trim0: set the bit high, drive `in` with a 500 kHz tone of 12.5 mV peak about vcm, wait 40 us, and take the phase of `out` against the tone over the next four periods, after removing the mean of `out` over that window.
3. Keep the bit high if the phase of `out` against the tone is below the reference of 270.32 degrees, which means that `out` lags by more than 89.68 degrees and the cutoff is still below 500 kHz plus half a step. Otherwise set the bit low again.
4. Store the five bits as the lowpass code. It runs from 0 (about 423 kHz at tt) to 31 (about 575 kHz), and the typical die stores 14.

The reference is the phase at the cutoff as the tone reads it (269.9 degrees, 0.1 degrees short of the small-signal 270) plus 0.42 degrees, which is half of the 1 % step near the nominal code at Q = 0.74. Both constants come from the lowpass_trim bench at tt on the extracted core.

In the tester's timing, with the 40 us wait, this search fails at tt and ff: it keeps trim4 and ends two codes above the nearest code. The trim4 edge moves vcm, which is still settling 40 us later, and in lowpass `out` follows vcm at DC, so its slow ramp over the window reads as phase. Near the cutoff the lowpass phase moves only 0.84 degrees per 1 % of frequency, against 2.3 degrees in bandpass, which makes the search sensitive to such an error. The lowpass trim figures under Characteristics in lowpass are from settled tones (lowpass_trim bench), not from the search in the tester's timing. A longer wait after the high bits, or a fitted slope removed before the phase, has not been run in that timing.

The chip stores neither code. The radio's controller keeps both and drives trim4 to trim0 with the code of the mode that it selects, at the same time as it changes `lowpass`. `out` is then within 10 mV of its settled level after 2.45 to 2.95 us in either direction (mode_change bench, below). A change of the code alone also moves vcm, by about 7 mV a code with a time constant of about 12 us.

### Characteristics in lowpass

These are the project's own rows, with the limits of the plan, from the same clean-clone CI run of 914c8e9 and at the same corners as the bandpass table.

| Parameter | Condition | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|---|
| Cutoff after the five-step trim, from 500 kHz | 27 C | at most 2 % | 0.09 % | 0.33 % | 0.52 % | extracted core, lowpass_trim bench |
| Trimmed lowpass code | 27 C | 8 to 23 at tt | 14 | 11 | 14 | extracted core, lowpass_trim bench |
| -3 dB frequency at the trimmed code | 27 C | reported | 521.5 kHz | 521.2 kHz | 522.5 kHz | extracted core, lowpass_trim bench |
| Q after trim, from 0.707 | 27 C | at most 5 % (stretch) | 4.39 % | 3.90 % | 5.04 % (missed) | extracted core, lowpass_trim bench |
| Cutoff after trim, 40 mismatch samples | 27 C, worst sample | at most 3 % | | 0.51 % | | extracted core, lowpass_trim bench |
| Largest trim step | 27 C | at most 1.5 % | 1.41 % | 1.31 % | 1.49 % | extracted core, lowpass_sweep bench |
| Cutoff at code 0 and code 31 | 27 C | at most 425, at least 575 kHz | 423.1, 575.2 kHz | 442.6 (missed), 585.3 kHz | 417.3, 578.0 kHz | extracted core, lowpass_sweep bench |
| Untrimmed cutoff at code 14 | 27 C | reported | -0.09 % | +3.20 % | -0.52 % | extracted core, lowpass_trim bench |
| Peaking over the DC gain | trimmed | at most 0.5 dB | 0.019 dB | 0.017 dB | 0.022 dB | extracted core, lowpass bench |
| Stopband, DC gain over the gain at 2 MHz | trimmed | at least 20 dB | 24.50 dB | 24.40 dB | 24.53 dB | extracted core, lowpass bench |
| Drift of the cutoff from its trimmed 27 C value | -20 to 85 C | at most 12 % | 1.76 % | 2.01 % | 1.60 % | extracted core, lowpass_drift bench |
| HD3 | 100 mVpp at out, 167 kHz | at most -40 dBc | -63.7 dBc | -63.1 dBc | -65.8 dBc | extracted core, lowpass_hd3 bench |
| THD to the fifth harmonic | 100 mVpp at out, 167 kHz | at most -35 dBc | -62.4 dBc | -60.2 dBc | -63.4 dBc | extracted core, lowpass bench |
| Input-referred noise | 10 to 500 kHz, from .noise | at most 120 uVrms | 91.5 uVrms | 82.6 uVrms | 102.7 uVrms | extracted core, lowpass_noise bench |
| Supply current | trimmed, idle | at most 500 uA | 117.5 uA | | | extracted core, supply bench |
| Buffer loop phase margin | 2 pF load, worst of codes 0, 14 and 31 | at least 45 deg | 79.3 deg | 61.7 deg (code 0) | 80.3 deg | extracted core, stability bench |
| OTA1 follower phase margin | in-filter load, highest crossing | at least 45 deg | 66.8 deg | 67.8 deg | 66.0 deg | extracted core, stability bench |
| Replica-tail loop phase margin | vbn, nominal code | at least 45 deg | 83.7 deg | 83.6 deg | 83.9 deg | extracted core, stability bench |
| Mode change, out within 10 mV | from a supply ramp, pin and code together, worse of both ways | at most 50 us | 2.70 us | 2.95 us | 2.45 us | extracted core, mode_change bench |
| Model cutoff against the macro with the extracted core | 27 C, worst of codes 0, 14 and 31 | at most 2 % | 0.62 % | 1.08 % | 0.63 % | model and extracted core, model bench |
| Cutoff after the five-step search on the model | 27 C | at most 2 % | 0.41 % (code 15) | 0.18 % (code 11) | 0.03 % (code 15) | model, model bench |

The lowpass noise at tt splits into the OTAs and switches (58.6 uVrms), the bias (55.7), the buffer (26.7), the vcm generator and filter (26.0), the trim DAC (20.8) and the source (2.9), from the noise bench's parts. Below the cutoff the bias and DAC current noise reaches `out` through vcm, which the driver of `in` follows. The mode-change bench starts from a supply ramp, waits 100 us, then changes `lowpass` and the code together (from the die's bandpass code to its lowpass code, and back 100 us later), with the idle bottom plates at the level that the ramp left them, which is the largest kick that a first change can see. The model's cutoff lies 0.3 to 1.1 % below the macro's, most at code 31 and at ss (578.95 against 585.26 kHz).

## Trim coverage

The trim range is about -15 % to +15 % about the typical centre. It covers the centre's spread over the corners, mismatch and the kit's process spread of the RC product, but not both passive extremes at once.

| Case | Untrimmed centre at code 14 | Trimmed centre | Source |
|---|---|---|---|
| tt, ss, ff at 27 C | +0.10, +3.51, -0.50 % | 0.10, 0.34, 0.53 % from 1 MHz | extracted core, trim bench, CI run of 914c8e9 |
| Mismatch, 40 samples at ss, 27 C | sigma 2.18 % (codes 6 to 14) | at most 1.02 % | extracted core, trim bench, CI run of 914c8e9 |
| Mismatch in lowpass, 40 samples at ss, 27 C | sigma 2.09 % (codes 7 to 15) | at most 0.51 % from 500 kHz | extracted core, lowpass_trim bench, CI run of 914c8e9 |
| Resistance and capacitance both high, tt transistors | -19.9 % | 927.4 kHz at code 31, -7.3 % | extracted core, crossing record |
| Resistance and capacitance both low, tt transistors | +28.9 % | 1101.8 kHz at code 0, +10.2 % | extracted core, crossing record |

The combined passive extremes each lie about four sigma out in the kit's process spread, and no 5-bit trim at the 1.5 % step limit can span both (design notes, Passive extremes). A die whose untrimmed centre lies outside about -15 to +15 % saturates at code 31 or 0 and misses the 2 % of the trimmed centre.

The sigmas are the population sigmas of the 40 samples. The model's trim yield over 10,000 dies (`make records` with the Makefile of this datasheet's commit, on the model of 00d6287, doc/records.md) draws each die's spread from the measured untrimmed sigma under mismatch (2.18 % in bandpass, 2.09 % in lowpass) and the kit's process sigma of sheet resistance (3.5 %) and MIM density (2.7 %), and runs the tester's five-step search of each mode on the model at tt.

| Mode | Untrimmed sigma | Trimmed within 2 % | Worst trimmed error of those | Dies stuck at code 0 or 31 |
|---|---|---|---|---|
| Bandpass, 1 MHz | 4.95 % | 99.95 % | 1.75 % | 5 |
| Lowpass, 500 kHz | 4.91 % | 99.94 % | 1.23 % | 6 |

Every die that misses 2 % saturates at code 0 or 31.

## Distortion against amplitude

![HD3 and THD against output amplitude](distortion.png)

HD3 and THD of `out` with the tone at the centre of code 14 at tt, sized by the small-signal gain, from the model (line, `make records`) and from benches/distortion.sp on the extracted core at two amplitudes (points). The tables are in doc/records.md.

| Out, nominal | Model HD3 | Model THD | Extracted core HD3 | Extracted core THD |
|---|---|---|---|---|
| 20 mVpp | -75.9 dBc | -67.2 dBc | | |
| 50 mVpp | -59.9 dBc | -56.8 dBc | -59.1 dBc | -49.6 dBc |
| 100 mVpp | -47.6 dBc | -46.5 dBc | -46.9 dBc (hd3 bench) | -41.9 dBc (bandpass bench) |
| 200 mVpp | -34.9 dBc | -34.4 dBc | | |
| 400 mVpp (out reaches 307 and 328 mVpp) | -22.5 dBc | -21.7 dBc | -23.8 dBc | -21.9 dBc |

The model follows HD3 within 1.5 dB. Its THD is low by 5 to 7 dB at small amplitudes, because the second harmonic comes from the tails (design review F11), which the model does not carry. On the model, the HD3 limit of -40 dBc holds up to about 150 mVpp at out.

## The model

`model/alfit.sv` is a real-number model of the macro for radio simulations, with the macro's pins: `in`, `out` and `vcm` as real voltages, `vdd` and `vss` as reals, and trim4 to trim0 and `lowpass` as logic. It steps itself every 1 ns (parameter `step_ns`) and integrates the node equations of the core by RK4:

    C1 dv1/dt = i2 - G1 (v1 - vcm)         i1 = g f(vcm - vo)          f(x) = x + a2 x^2 + a3 x^3
    C2 dv2/dt = i4 - G2 (v2 - vcm)         i2 = s2 g f(vcm - vo), through a lag of tau2
    Co dvo/dt = i1 + i3 - Go (vo - vcm)    i3 = s3 g f(v1 - v2),  through a lag of tau3
                                           i4 = s4 g f(in - v1),  through a lag of tau4

In bandpass C1 = 16 c_unit + c_v1_extra and C2 = 4 c_unit + c_v2_extra, and `out` follows buffer_gain vo + buffer_offset through one pole. With `lowpass` high C1 = 11 c_unit + lowpass_c_v1_extra and C2 = 24 c_unit + lowpass_c_v2_extra, every node figure takes its lowpass value, and `out` follows V1. The node voltages carry over a change of mode. vcm is the DAC's level at the code plus a share of vo through a high-pass. Outside the cubic's turning points the OTA current is held, so large signals compress rather than fold back. An unknown trim bit or `lowpass` holds `out` and `vcm` at vss with a warning.

Its parameters are read at time 0 from the file named by `+alfit_params=PATH`: a line `KEY VALUE` for vdd, c_unit and each node figure, the node figures again as `lowpass_KEY`, and a line `ota CODE G A2 A3 VCM` for each code. A missing, repeated, unknown or garbled entry stops the simulation with the file's name and line. The model bench writes the file of a corner from block benches of that corner, the core-node and buffer benches once in each mode:

| Parameter | From | tt | ss | ff |
|---|---|---|---|---|
| g at codes 0, 14, 31 (uS) | OTA bench, every code | 43.85, 51.75, 59.57 | 51.25, 59.69, 67.39 | 38.45, 45.81, 53.22 |
| a3 at code 14 (1/V^2) | OTA bench, 40 and 80 mV | -8.68 | -6.69 | -10.49 |
| c_unit (pF) | MIM unit bench, one 21.2 um unit | 0.912 | 1.026 | 0.804 |
| c_v1_extra, c_v2_extra, c_vo (pF) | core-node bench, bandpass MIM units taken out | 1.498, 0.685, 0.443 | 1.608, 0.691, 0.448 | 1.396, 0.678, 0.433 |
| the same in lowpass (pF) | core-node bench with `lowpass` high, lowpass MIM units taken out | 1.838, 0.578, 0.297 | 1.943, 0.581, 0.310 | 1.737, 0.575, 0.285 |
| G1, G2, Go (uS) | core-node bench | 0.63, 0.64, 1.27 | 0.84, 0.84, 1.79 | 0.51, 0.52, 1.02 |
| tau2, tau3, tau4 (ns) | core-node bench, OTA transadmittance at 1 MHz | 3.04, 2.65, 3.64 | 2.53, 2.22, 3.09 | 3.54, 3.12, 4.21 |
| vcm share of vo, its pole | core-node bench | 2.62 %, 30.4 kHz | 2.42 %, 38.2 kHz | 2.90 %, 25.9 kHz |
| buffer gain, offset | buffer bench, +-20 mV about vcm | 0.826, -0.525 V | 0.828, -0.551 V | 0.824, -0.503 V |

In bandpass c_v1_extra holds the balancing pair on v1 (about 0.8 pF) and c_v2_extra the 20 idle lowpass units, which hang from v2 through their bottom plates. In lowpass c_v1_extra also holds the five idle C1 units and the buffer's gate (0.34 pF more in all at tt), and c_vo loses the gate (0.15 pF less). The other lowpass figures (G, the lags, the vcm share and the buffer) are within 0.5 % of the bandpass ones. The core-node bench counts the units that it takes out, 16 and 4 in bandpass and 11 and 24 in lowpass, and the model takes its counts from its own parameters, so a core with a wrong count makes the model disagree with the macro.

These come from the model bench of the clean-clone CI run of commit 914c8e9 (`signoff sim signoff/alfit.toml model --corner CORNER` runs the same bench alone; extracted core, 27 C). To regenerate a corner's file, run that command and take `alfit.params` from the run folder (`spec/model/CORNER_temp_27/`). `make model` builds the model in Icarus Verilog and Verilator, checks both on the known answer of each mode, and compares their centres and cutoffs at codes 0, 14 and 31 (they agree to the hertz).

The block benches run on the extracted core, so the model follows the chip. The same bench takes the centre of the macro at codes 0, 14 and 31 twice, once with the extracted core and once with every block from its schematic, the core's with its estimated loads, and the model rows hold the model within 2 % of each.

In a radio simulation, compile model/alfit.sv with the radio's testbench (Icarus `-g2012`, or Verilator with `--timing`), drive `in` from the `vcm` pin plus the IF signal, drive `lowpass` and the trim pins with the mode and its stored code, and give the simulator `+alfit_params=PATH`. The model warns once if the supply is outside 1.62 to 1.98 V or differs from the file's by more than 10 mV. Its own testbench, model/alfit_tb.sv, shows the use: `+mode=centre` prints the centre, or with `+lowpass` the cutoff, at `+code=N`, and `+mode=search +reference_deg=172.75` runs the tester's search (with `+lowpass +reference_deg=270.32` the lowpass one). The variables `g_scale` and `c_scale` inside the model scale every g and every capacitance, for die spreads.

The model does not carry the tail's second-order distortion (design review F11), so its THD at small amplitudes is low by about 7 dB, and it holds vcm's DC level at each code at once where the DAC's filter takes a few microseconds. It does not model the charge that the switches move on a change of mode. Its lowpass cutoff lies 0.3 to 1.1 % below the macro's (Characteristics in lowpass).

## Area

The drawn core is 346.47 x 138.4 um (47,951 um², the figure alfit_core.area_um2 of `signoff run signoff/alfit_core.toml`), four OTAs in a column beside the 5 x 8 array of 21.2 um MIM units, with the two balancing units at the ends of its middle row and the bottom-plate switches and their inverter in a column on the right. The array is in common centroid for both modes: the C2 groups and bandpass C1 are point-symmetric about its centre, and the eleven fixed C1 units sit 2.5 um off it. The bias, the trim DAC and the buffer are not drawn yet. An estimate, made from their schematics as the core's OTA column came out (about 3.5 times the gate area) plus their 27 MIM units at a 24.8 um pitch, gives about 37,000 um² for them and 0.085 mm² for the macro. This is an estimate, not a drawn figure.

![Drawn core, from make layout-png](layout.png)

## Known limits

- The trim range misses at ss: code 0 gives 888.9 kHz at ss and 27 C, against at most 850 kHz, so at the slow corner a die whose centre lies more than 14.8 % above the corner's own (1020 / 888.9 kHz) saturates at code 0 and misses 2 %, where the limit allows 20 % (1020 / 850 kHz). tt and ff hold (848.7 and 835.7 kHz at code 0), and code 31 holds at every corner. The pair's exponent alpha differs by corner (0.52 mean at ss against 0.67 at ff and code 0), and with the binary-weighted DAC and the 1.5 % step limit no base count gives the range at every corner; the row is pending as out of reach after analysis and three recorded attempts (design notes, range at every corner). The largest step is 0.02 % inside its limit (1.48 % at ff).
- The lowpass range is the bandpass range times about 0.5, so it misses in the same place: code 0 gives 442.6 kHz at ss and 27 C, against at most 425 kHz. Its largest step is 1.49 % at ff, and its Q after trim is 5.04 % over 0.707 at ff, 0.04 % past the stretch limit of 5 % (the row gates nothing).
- Supply rejection in bandpass is about 26 dB at 1 MHz (Characteristics).
- In the tester's timing with the 40 us wait, the lowpass search fails at tt and ff: it keeps trim4 and ends two codes above the nearest code, because vcm is still settling after the trim4 edge and `out` follows it in lowpass. The table's lowpass trim figures are from settled tones (Lowpass trim procedure).
- The output sits about 0.7 V below vcm. At ss, -20 C and code 0 the buffer's shunt device keeps 41.5 mV beyond the signal peak in bandpass and 36.5 mV in lowpass (headroom run), less than the 50 mV of the plan.
- vcm settles behind its two-section filter with a time constant of about 12 us and moves about 7 mV a code, so the tester waits 100 us after power-up and 40 us after each trim edge (Trim procedure). A controller that changes the code by many steps at once should allow out a few tens of microseconds to follow vcm.
- Both passive extremes at once are outside the trim (Trim coverage above).
