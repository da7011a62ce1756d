# Range at every corner, attempt 2: a wider input pair

Row: trim_range_low (signoff/alfit.toml, locked), the centre at trim code 0 at most 850 kHz at tt, ss and ff at 27 C, together with trim_range_high (at least 1150 kHz at code 31) and trim_step (at most 1.5 %).

Change: seven and ten W = 2 / L = 4 units a side in each OTA's input pair, in place of five, with the replica pair and the vcm generator widened to match, and N_base set for each in a copy of netlist/alfit_trim_dac.spice.

Runs: `signoff sim signoff/alfit.toml trim_sweep --corner C --at temp=27 --schematic` for C in tt, ss and ff in those copies, on the schematic, since the drawn OTA cell has five units a side.

| Pair | N_base | Span at every corner | Largest step |
|---|---|---|---|
| 5 units, as built | 45 | 1.306 | 1.481 % |
| 7 units | 45 | 1.315 | 1.564 % |
| 7 units | 50 | 1.277 | 1.370 % |
| 10 units | 48 | 1.286 | 1.515 % |
| 10 units | 54 | 1.247 | 1.309 % |

Five units at N_base 45 on the schematic give 869.0 / 1180.5 kHz at tt, 904.0 / 1195.2 kHz at ss and 862.9 / 1194.1 kHz at ff.

Result: missed. alpha rises at every corner (0.68 / 0.64 / 0.71 at codes 0 to 31 with seven units), but the step at code 0 rises with it, and at a largest step of 1.5 % the span is about 1.303 (seven units) and 1.284 (ten), below the five units' 1.306.
