# Passive extremes, attempt 1: N_base 45, as built

Row: centre_after_trim_passive_extremes (signoff/alfit_crossings.toml), the trimmed centre within 2 % of 1.000 MHz with resistance and capacitance both high or both low, at tt and 27 C.

Change: none; the trim DAC's base count is 45 units.

Runs: `signoff sim benches/crossings.toml trim_sweep --corner tt_res_high_cap_high` and `--corner tt_res_low_cap_low`, extracted core, bias, DAC and buffer as schematics.

| Both high, code 31 | Both low, code 0 | Largest step | Worst trimmed centre |
|---|---|---|---|
| 923.5 kHz (-7.7 %) | 1107.6 kHz (+10.8 %) | 1.48 % (crossing record) | 10.8 % |

Result: missed. Neither extreme is reached by the 31 codes. This is the best figure, and the macro is built this way.
