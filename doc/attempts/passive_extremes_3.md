# Passive extremes, attempt 3: N_base 30

Row: centre_after_trim_passive_extremes (signoff/alfit_crossings.toml), the trimmed centre within 2 % of 1.000 MHz with resistance and capacitance both high or both low, at tt and 27 C.

Change: the trim DAC's base count from 45 to 30 units in a copy of netlist/alfit_trim_dac.spice, the widest span that the 31 codes give.

Runs: `signoff sim benches/crossings.toml trim_sweep --corner tt_res_high_cap_high` and `--corner tt_res_low_cap_low` in that copy, extracted core, bias, DAC and buffer as schematics.

| Both high, code 31 | Both low, code 0 | Largest step | Worst trimmed centre |
|---|---|---|---|
| 813.6 kHz (-18.6 %) | 852.6 kHz (within reach) | 2.42 % | 18.6 % |

Result: missed. The centre goes with N_base + code alone, so a lower base slides the whole range down: both extremes together need units 39 to about 85, 46 codes, and the largest step grows to 2.42 %.
