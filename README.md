# ALFIT

ALFIT is a hard macro for SKY130 (sky130A): a 1.000 MHz, Q = 2 bandpass gm-C channel filter for the low-IF receiver of a short-range radio. It is a four-OTA voltage-mode universal biquad with two grounded MIM capacitors (C1 = 4 C2, which sets Q = 2 and a centre gain of -4), and its centre is trimmed at final test by a 5-bit word on pins. A constant-gm bias makes the OTAs' transconductance follow 1/R, so the centre follows 1/(RC), and the trim DAC scales all four OTA currents together to take out the rest.

```
                    trim4..trim0
                         |
 +------+  idac   +----------+  vbn   +------------------------+  vo   +--------+
 | bias |-------->| trim DAC |------->| core: OTA1-4, C1, C2   |------>| buffer |---> out (2 pF)
 +------+         +----------+        +------------------------+       +--------+
    |                  | vcm              ^ in3 = in   ^ in1 = in2 = vcm     ^
    |                  +------------------+------------+----> vcm pin        |
    +------- ibuf -----------------------------------------------------------+
```

Everything here is on transistors. The core (four OTAs with common-centroid input pairs, C1 and C2) is drawn from the kit's generators by one Magic script, and every macro row runs on its extracted netlist, with the bias, the trim DAC and the buffer as schematics with estimated wire loads. A SystemVerilog real-number model (model/alfit.sv) takes its parameters from block benches of the same corner, for radio simulations and for records too long for ngspice. There is no on-chip logic: the trim word comes in on pins and the search runs on the tester, so there is no OpenROAD flow and no logic fault.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, -20 to 85 C |
| in | input | IF input about vcm, driven from a 1 kOhm source |
| out | output | filter output, about 0.2 to 0.45 V DC, drives a 2 pF sampling load |
| vcm | output | common-mode reference for the driver of `in` (gates only, 500 kOhm source) |
| trim4 to trim0 | input | trim code, trim4 is the MSB, static CMOS levels |

## Results

RESULTS

## Using it

The tester trims each die at 27 C. It sets trim4 to trim0 one bit at a time, from the MSB, drives a 1 MHz tone of 12.5 mV into `in`, and keeps the bit if the phase of `out` against the tone is below the reference of 173.15 degrees, which means that the centre is still below 1 MHz plus half a step. The datasheet (doc/datasheet.md) gives the procedure, the figures and their sources.

## Running it

The project needs `signoff` (the sign-off command installed on the machine), ngspice, Magic, Icarus Verilog, Verilator, GNU make, Python 3 and the sky130A PDK under `$PDK_ROOT`. `signoff` is the sign-off: its last line is the verdict, and only `SIGNOFF PASS` is signed off.

The main job and the tests are two commands:

    make build      # draws the core into build/layout/alfit_core.gds
    make test       # tests of the measurements and the model, make model, then signoff run on every configuration

| Command | Does |
|---|---|
| `make layout` | draws the core with Magic from layout/alfit_core.tcl into build/layout/alfit_core.gds |
| `make layout-png` | draws doc/layout.png from that GDS (needs KLayout's Python module, outside CI) |
| `make model` | builds the SystemVerilog model in Icarus and Verilator, runs its known-answer check in both, and fails unless their centres at codes 0, 14 and 31 agree within 0.1 % |
| `make demo` | runs the tester's trim search on the typical die and prints the code, the centre (centre_khz) and Q (q_trimmed) |
| `make test` | runs the short tests, `make model`, then `signoff run` on every configuration in `signoff/` |
| `make headroom` | least Vds - Vdsat of every MOS device of every block at ss (1.62 V, -20 C and 27 C) and ff (1.62 V), codes 0 and 31 (outside CI) |
| `make records` | the model's trim yield over 10,000 dies and its distortion from 20 to 400 mVpp, with two transistor points, into doc/records.md (outside CI, about 7 minutes) |
| `make plots` | draws doc/response.png, doc/centre.png and doc/distortion.png (needs matplotlib and `make records` first, outside CI) |
| `make crossings` | runs every block's shortest bench at the crossings of benches/crossings.toml and writes doc/crossings.md (outside CI, `CROSSING_JOBS` runs at once) |

CITIME

## Layout of the repository

| Folder | Contents |
|---|---|
| netlist/ | one hand-written SPICE subcircuit for each block, and the top cell `alfit` |
| benches/ | ngspice decks of the sign-off benches and their shared includes, and the configurations of the crossings and records |
| layout/ | the Magic script that draws the core |
| model/ | the SystemVerilog model and its self-checking testbench |
| scripts/ | `stability.py` and `core_nodes.py`, which run their decks on copies of the cells that signoff hands over (a loop broken at its gates, inner nets made ports, with `open_loop.py` and `command_bench.py`), `model_bench.py`, which runs the block benches of a corner, writes the model's parameters and runs the model, `model_compare.py` for `make model`, `crossing_table.py` and `record_table.py`, which write the crossing record and the records, and the plot scripts |
| signoff/ | the configuration, the locked limits (a copy, never edited) and the pending list |
| tests/ | the tests of the measurements, their cases and the planted faults |
| doc/ | datasheet, design notes and the design review table |

## Open items

`signoff/pending` holds one row: the trimmed centre at both passive extremes at once (signoff/alfit_crossings.toml), which analysis and three recorded attempts show out of reach of a 5-bit trim at the 1.5 % step limit (design notes, Passive extremes); its best figure is 10.8 %. The design targets that are not met (largest step 1.40 %, range 845 / 1155 kHz, THD -40 dBc and HD3 -45 dBc at every crossing, trimmed centre 1.0 %, untrimmed sigma from mismatch 2 %) are in the design notes with their best figures. The bias, the trim DAC and the buffer are not drawn yet.
