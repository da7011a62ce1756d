# ALFIT

ALFIT is a hard macro for SKY130 (sky130A): a 1.000 MHz, Q = 2 bandpass gm-C channel filter for the low-IF receiver of a short-range radio. It is a four-OTA voltage-mode universal biquad with two grounded MIM capacitors (C1 = 4 C2, which sets Q = 2 and a centre gain of -4), and its centre is trimmed at final test by a 5-bit word on pins. A constant-gm bias makes the OTAs' transconductance follow 1/R, so the centre follows 1/(RC), and the trim DAC scales all four OTA currents together to take out the rest.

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

With `lowpass` high the same biquad gives a second-order Butterworth lowpass on its V1 node: bottom-plate NMOS switches take C1 from 16 to 11 MIM units and C2 from 4 to 24, which sets Q near 0.707 and a cutoff of half the bandpass centre at the same code (about 500 kHz trimmed), and two transmission gates move the buffer's input from vo to V1. The OTA currents, the trim DAC and the bias are the same in both modes. The tester trims each mode with its own five-step search and stores two codes, and the radio's controller drives the trim pins with the code of the active mode.

Everything here is on transistors. The core (four OTAs with common-centroid input pairs, the switched C1 and C2 arrays in common centroid) is drawn from the kit's generators by one Magic script, and every macro row runs on its extracted netlist, with the bias, the trim DAC and the buffer as schematics with estimated wire loads. The core's schematic carries estimated loads of its drawn wiring and idle bottom plates (netlist/alfit_core_loads.spice), which LVS leaves out, so the macro built wholly from schematics centres within 0.1 % of the one with the extracted core. A SystemVerilog real-number model (model/alfit.sv) takes its parameters from block benches of the same corner, for radio simulations and for records too long for ngspice. There is no on-chip logic: the trim word comes in on pins and the search runs on the tester, so there is no OpenROAD flow and no logic fault.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, -20 to 85 C |
| in | input | IF input from a 1 kOhm source, which must follow the vcm pin at the signal frequency as well as at DC (`in` = vcm + signal), because vcm carries part of the bandpass damping; a driver that follows vcm only at DC raises Q well above 2 |
| out | output | filter output, about 0.2 to 0.45 V DC, drives a 2 pF sampling load |
| vcm | output | common-mode reference for the driver of `in` (gates only, at most 1 pF, 1 MOhm source through a two-section filter) |
| trim4 to trim0 | input | trim code, trim4 is the MSB, static CMOS levels |
| lowpass | input | mode, static CMOS level: low gives the 1 MHz, Q = 2 bandpass, high a 500 kHz Butterworth lowpass from the same OTAs |

## Results

From the clean-clone run of `bash .ci/run` of commit 914c8e9. Every row that the run of 00d6287 had gave the same figure, but for the bias settling and the buffer's loop margins, whose measurements were mended, and the model row against the macro built from schematics is new. Every transistor row ran on the extracted core, with the bias, the trim DAC and the buffer as schematics with estimated wire loads; signoff's status column calls that mix "schematic" because three of the four cells are. The model rows compare the model, with the parameters that its bench wrote from block benches of the same corner, with that macro in each mode, and in bandpass also with the macro built wholly from schematics (the core's with its estimated loads). Corners: tt (1.8 V, 27 C), ss (1.62 V, -20 C, low resistance, high MIM capacitance) and ff (1.98 V, 85 C, high resistance, low capacitance). Rows marked at 27 C run each corner's process and supply at 27 C, where the tester trims.

Bandpass (`lowpass` low), the specification's rows:

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| Centre after the five-step trim, distance from 1.000 MHz | at most 2 % | 0.53 % | ff, 27 C | extracted core |
| Centre after trim, 40 mismatch samples | at most 3 % | 1.02 % | ss, 27 C | extracted core |
| Largest trim step | at most 1.5 % | 1.48 % | ff, 27 C | extracted core |
| Centre at code 0, at tt, ss and ff | at most 850 kHz | 888.9 kHz, missed (pending, out of reach) | ss, 27 C | extracted core |
| Centre at code 31, at tt, ss and ff | at least 1150 kHz | 1151.6 kHz | tt, 27 C | extracted core |
| Nominal trim code | 8 to 23 | 14 | tt | extracted core |
| Drift from the trimmed 27 C centre, -20 to 85 C | at most 12 % | 2.03 % | ss | extracted core |
| Drift at -40 C (stretch) | at most 12 % | 1.33 % | ss | extracted core |
| Q after trim, distance from 2 (stretch) | at most 5 % | 1.73 % | ff | extracted core |
| Untrimmed centre at the nominal code (reported) | none | +0.10 % (tt), +3.51 % (ss), -0.50 % (ff) | 27 C | extracted core |
| HD3 at 100 mVpp out | at most -40 dBc | -45.5 dBc | ss | extracted core |
| Input-referred noise, 0.5 to 1.5 MHz | at most 120 uVrms | 76.1 uVrms | ff | extracted core |
| Supply current | at most 500 uA | 117.5 uA | tt | extracted core |
| Bandpass rejection at f0/4 and 4 f0 | at least 12 dB | 17.58 dB | ss | extracted core |
| THD of a 100 mVpp tone | at most -35 dBc | -37.8 dBc | ss | extracted core |
| Buffer loop phase margin, 2 pF, worst of codes 0, 14 and 31 | at least 45 deg | 73.85 deg | ss, code 0 | extracted core |
| OTA1 follower phase margin, highest crossing | at least 45 deg | 70.38 deg | ff | extracted core |
| Replica-tail loop phase margin on vbn, highest crossing | at least 45 deg | 83.54 deg | ss | extracted core |
| Bias settling within 1 % after 10 us and 1 ms ramps, from the ramp's end | at most 50 us | 9.62 us | tt, 10 us ramp | extracted core |
| Model centre against the macro with the extracted core, codes 0, 14 and 31 | at most 2 % | 0.36 % | ss, 27 C | model and extracted core |
| Model centre against the macro built from schematics, codes 0, 14 and 31 (the project's own row) | at most 2 % | 0.42 % | ss, 27 C | model and schematics |
| Centre after the trim search on the model | at most 2 % | 0.61 % | ff, 27 C | model |
| Centre after the search in the tester's own timing (the project's own row) | at most 2 % | 0.53 % | ff, 27 C | extracted core |

Lowpass (`lowpass` high), the project's own rows, with the limits of the plan:

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| Cutoff after the five-step trim at 500 kHz, distance from 500 kHz | at most 2 % | 0.52 % | ff, 27 C | extracted core |
| Cutoff after trim, 40 mismatch samples | at most 3 % | 0.51 % | ss, 27 C | extracted core |
| Largest trim step | at most 1.5 % | 1.49 % | ff, 27 C | extracted core |
| Cutoff at code 0, at tt, ss and ff | at most 425 kHz | 442.6 kHz, missed (pending, out of reach) | ss, 27 C | extracted core |
| Cutoff at code 31, at tt, ss and ff | at least 575 kHz | 575.2 kHz | tt, 27 C | extracted core |
| Nominal lowpass code | 8 to 23 | 14 | tt | extracted core |
| Peaking, largest gain over the DC gain, trimmed | at most 0.5 dB | 0.022 dB | ff | extracted core |
| Stopband, DC gain over the gain at 2 MHz | at least 20 dB | 24.40 dB | ss | extracted core |
| Drift of the cutoff from its trimmed 27 C value, -20 to 85 C | at most 12 % | 2.01 % | ss | extracted core |
| HD3 at 100 mVpp out, tone at 167 kHz | at most -40 dBc | -63.1 dBc | ss | extracted core |
| THD of a 100 mVpp tone at 167 kHz | at most -35 dBc | -60.2 dBc | ss | extracted core |
| Input-referred noise, 10 to 500 kHz | at most 120 uVrms | 102.7 uVrms | ff | extracted core |
| Supply current | at most 500 uA | 117.5 uA | tt | extracted core |
| Buffer loop phase margin, 2 pF, worst of codes 0, 14 and 31 | at least 45 deg | 61.69 deg | ss, code 0 | extracted core |
| OTA1 follower phase margin, highest crossing | at least 45 deg | 66.00 deg | ff | extracted core |
| Replica-tail loop phase margin on vbn | at least 45 deg | 83.58 deg | ss | extracted core |
| Mode change, out within 10 mV after `lowpass` and the code change together, both ways | at most 50 us | 2.95 us | ss | extracted core |
| Model cutoff against the macro with the extracted core, codes 0, 14 and 31 | at most 2 % | 1.08 % | ss, 27 C | model and extracted core |
| Cutoff after the trim search at 500 kHz on the model | at most 2 % | 0.41 % | tt, 27 C | model |
| Q after trim, distance from 0.707 (stretch) | at most 5 % | 5.04 %, missed (pending) | ff, 27 C | extracted core |
| Untrimmed cutoff at the nominal code (reported) | none | -0.09 % (tt), +3.20 % (ss), -0.52 % (ff) | 27 C | extracted core |

Supply rejection, the gain from vdd to out of the trimmed filter, is reported with no limit (rows of the project's own), each corner at its own supply and temperature:

| Mode | 100 kHz, worst | 1 MHz, worst | Source |
|---|---|---|---|
| Bandpass | -41.1 dB (ss) | -25.8 dB (ss) | extracted core |
| Lowpass | -39.7 dB (ss) | -37.1 dB (ss) | extracted core |

signoff/alfit.toml ended with SIGNOFF OPEN: every row is met, the model rows at tt, ss and ff among them, but trim_range_low and lowpass_range_low, which are on the pending list (below), and the stretch row of the lowpass Q after trim, 5.04 % at ff against 5 %, which gates nothing and stands on the pending list as a row of the project's own; the three planted circuit faults were caught: the missing start-up branch fails bias_startup, C1 built from 15 MIM units fails model_agreement, and the C2 switches on the wrong phase of `lowpass` fail lowpass_peaking. The drawn core (`signoff run signoff/alfit_core.toml`, same run) has zero DRC errors, an LVS match and its core row (rejection 17.56 dB or more at every corner), its planted layout fault is caught by LVS, and it ended with SIGNOFF PASS. It measures 346.47 x 138.4 um (47,951 um²). signoff/alfit_crossings.toml holds three crossings where a locked row was once missed; two pass (THD -35.79 dBc, largest step 1.475 %), and the third (both passive extremes, trimmed centre 7.3 and 10.2 %) is on the pending list as out of reach. The whole crossing record, in both modes, is doc/crossings.md, and the model's long records (trim yield over 10,000 dies, 99.95 % in bandpass and 99.94 % in lowpass, and distortion against amplitude) are in doc/records.md.

Every figure is printed by `signoff` into `build/signoff/alfit/spec/table.md`.

`signoff run --release` was last run on commit 9bd91fc, before the lowpass mode, and not on this one. It ended with alfit FAIL (trim_range_low, a locked row that then had no `out_of_reach` records), alfit_core PASS and alfit_crossings OPEN (the passive extremes, standing on their three records). The lock now gives trim_range_low its three records; lowpass_range_low has none, and the rows of the blocks still to be drawn stand open.

## Using it

The tester trims each die at 27 C, once in each mode, and stores two codes. In bandpass (`lowpass` low) it sets trim4 to trim0 one bit at a time, from the MSB, drives a 1 MHz tone of 12.5 mV into `in`, and keeps the bit if the phase of `out` against the tone is below the reference of 172.75 degrees, which means that the centre is still below 1 MHz plus half a step. It waits 100 us after power-up and 40 us after each bit's edge, then takes the phase over four periods; the timed_trim bench runs the search in that timing from the supply ramp on transistors (figures in the datasheet). In lowpass (`lowpass` high) the same search runs with a 500 kHz tone, and the bit is kept if the phase is below 270.32 degrees, which means that out lags more than 89.68 degrees and the cutoff is still below 500 kHz plus half a step. In the tester's timing with the 40 us wait this lowpass search fails at tt and ff: it keeps trim4 and ends two codes above the nearest code, because vcm is still settling after the trim4 edge and `out` follows it in lowpass; the lowpass trim figures are from settled tones. The radio's controller then drives the trim pins with the code of the mode that it selects, together with `lowpass`. The datasheet (doc/datasheet.md) gives the procedure, the figures and their sources.

For radio simulations, model/alfit.sv has the macro's pins, `lowpass` among them, and reads the parameter file that the model bench writes for a corner (`+alfit_params=PATH`); the datasheet's section on the model gives the equations, the parameters of tt, ss and ff and the use in both modes.

## Running it

The project needs `signoff` (the sign-off command installed on the machine), ngspice, Magic, Icarus Verilog, Verilator, GNU make, Python 3 and the sky130A PDK under `$PDK_ROOT`. `signoff` is the sign-off: its last line is the verdict, and only `SIGNOFF PASS` is signed off.

The main job and the tests are two commands:

    make build      # draws the core into build/layout/alfit_core.gds
    make test       # tests of the measurements and the model, make model, then signoff run on every configuration

| Command | Does |
|---|---|
| `make layout` | draws the core with Magic from layout/alfit_core.tcl into build/layout/alfit_core.gds |
| `make layout-png` | draws doc/layout.png from that GDS (needs KLayout's Python module, outside CI) |
| `make model` | builds the SystemVerilog model in Icarus and Verilator, runs its known-answer check of each mode in both, and fails unless their centres and lowpass cutoffs at codes 0, 14 and 31 agree within 0.1 % |
| `make demo` | runs the tester's trim search on the typical die and prints the code, the centre (centre_khz) and Q (q_trimmed) |
| `make test` | runs the short tests, `make model`, then `signoff run` on every configuration in `signoff/` |
| `make headroom` | least Vds - Vdsat of every MOS device of every block at ss (1.62 V, -20 C and 27 C) and ff (1.62 V), codes 0 and 31, in both modes (outside CI) |
| `make records` | the model's trim yield over 10,000 dies in each mode and its distortion from 20 to 400 mVpp, with two transistor points, into doc/records.md (outside CI, about 14 minutes) |
| `make plots` | draws doc/response.png (both modes), doc/centre.png and doc/distortion.png (needs matplotlib and `make records` first, outside CI) |
| `make crossings` | runs every block's shortest bench at the crossings of benches/crossings.toml and writes doc/crossings.md (outside CI, `CROSSING_JOBS` runs at once) |

`bash .ci/run` is what CI runs: it installs what is missing (iverilog, verilator and the tests' matplotlib among them), draws the core and calls `make test`. On a clean clone of commit 914c8e9 with an empty HOME and 8 cores it took 46 min 28 s (21 min 28 s for 00d6287 on an earlier machine, where the Verilator build took 74 s against 129 s here and the crossing record 13 min 54 s against 27 min 30 s). The tests printed 75 passed, 0 failed, and `make model` passed (Icarus and Verilator agree on the known answer of each mode and on the centres and cutoffs at codes 0, 14 and 31). signoff/alfit.toml ended with SIGNOFF OPEN (trim_range_low and lowpass_range_low, below), signoff/alfit_core.toml with SIGNOFF PASS, signoff/alfit_crossings.toml with SIGNOFF OPEN (the passive extremes, below), and the configurations of the bias, the trim DAC, the buffer and the macro drawn whole with SIGNOFF OPEN (their rows wait for the layouts, below). That clone had no shared lock beside it, so signoff's lock item read N/A there; `signoff lock` in the working copy passes. The commits after 914c8e9 change the documents and set the stability bench's three breaks from one include (benches/loop_break.inc), which gave the same figures at tt, ss and ff.

## Layout of the repository

| Folder | Contents |
|---|---|
| netlist/ | one hand-written SPICE subcircuit for each block, the core's estimated loads, and the top cell `alfit` |
| benches/ | ngspice decks of the sign-off benches and their shared includes, and the configurations of the crossings and records |
| layout/ | the Magic script that draws the core, and the empty cell that LVS takes for the core's estimated loads |
| model/ | the SystemVerilog model and its self-checking testbench |
| scripts/ | `stability.py` and `core_nodes.py`, which run their decks on copies of the cells that signoff hands over (a loop broken at its gates, inner nets made ports, with `open_loop.py` and `command_bench.py`), `model_bench.py`, which runs the block benches of a corner, writes the model's parameters and runs the model, `model_compare.py` for `make model`, `crossing_table.py` and `record_table.py`, which write the crossing record and the records, and the plot scripts |
| signoff/ | the configurations (the macro on transistors, the drawn core, the crossings, and one for each block that is still to be drawn and for the macro drawn whole), the locked limits (a copy, never edited) and the pending list |
| tests/ | the tests of the measurements, their cases and the planted faults |
| doc/ | datasheet, design notes and the design review table |

## Open items

`signoff/pending` holds eight rows. The lowpass Q after trim is 5.04 % over 0.707 at ff against its stretch limit of 5 % (a row with no colon, the project's own). Three rows are each out of reach after analysis and three recorded attempts. The centre at code 0 at every corner (trim_range_low, a locked row, which the lock now gives the records of doc/attempts/range_every_corner_*.md) misses at ss and 27 C with 888.9 kHz against 850 kHz: with the binary-weighted DAC and the 1.5 % step limit, the pair's exponent differs too much between ss and ff for one base count to give the span at every corner (design notes, range at every corner). The lowpass cutoff at code 0 (lowpass_range_low) is that range times the capacitor ratio of about 0.5, so it misses at ss in the same way, with 442.6 kHz against 425 kHz. The trimmed centre at both passive extremes at once (signoff/alfit_crossings.toml) is out of reach of a 5-bit trim at the 1.5 % step limit (design notes, Passive extremes); its best figure is 10.2 %, and its row carries the three attempts' records (doc/attempts/). The last four rows are the locked rows of the bias, the trim DAC and the buffer alone and of the whole drawn macro (signoff/alfit_bias.toml, alfit_trim_dac.toml, alfit_buffer.toml and alfit_macro.toml): those blocks are not drawn yet, and the benches of those rows are not written. The design targets that are not met (largest step 1.40 %, range 845 / 1155 kHz, THD -40 dBc and HD3 -45 dBc at every crossing, trimmed centre 1.0 %, untrimmed sigma from mismatch 2 %) are in the design notes with their best figures. The lowpass search fails in the tester's timing with the 40 us wait (datasheet, lowpass trim procedure).
