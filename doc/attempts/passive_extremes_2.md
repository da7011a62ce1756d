# Passive extremes, attempt 2: N_base 39

Row: centre_after_trim_passive_extremes (signoff/alfit_crossings.toml), the trimmed centre within 2 % of 1.000 MHz with resistance and capacitance both high or both low, at tt and 27 C.

Change: the trim DAC's base count from 45 to 39 units in a copy of netlist/alfit_trim_dac.spice, so that code 0 reaches down to the both-low centre.

Runs: `signoff sim benches/crossings.toml trim_sweep --corner tt_res_high_cap_high` and `--corner tt_res_low_cap_low` in that copy, extracted core, bias, DAC and buffer as schematics.

| Both high, code 31 | Both low, code 0 | Largest step | Worst trimmed centre |
|---|---|---|---|
| 881.8 kHz (-11.8 %) | 1013.4 kHz (+1.3 %) | 1.75 % | 11.8 % |

Result: missed. The low extreme comes within reach, the high one moves further out, and the largest step breaks the 1.5 % limit.
