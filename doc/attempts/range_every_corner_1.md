# Range at every corner, attempt 1: one base count and the bias resistor

Row: trim_range_low (signoff/alfit.toml, locked), the centre at trim code 0 at most 850 kHz at tt, ss and ff at 27 C, together with trim_range_high (at least 1150 kHz at code 31) and trim_step (at most 1.5 %).

Change: the trim DAC's base count N_base from 39 to 48 units in a copy of netlist/alfit_trim_dac.spice, with the bias resistor to centre the range.

Runs: `signoff sim signoff/alfit.toml trim_sweep --corner C --at temp=27` for C in tt, ss and ff in that copy, extracted core, bias, DAC and buffer as schematics.

| N_base | tt code 0 / 31, step | ss code 0 / 31, step | ff code 0 / 31, step | Span at every corner | Largest step |
|---|---|---|---|---|---|
| 39 | 772.8 / 1102.5 kHz, 1.69 % | 811.0 / 1125.1 kHz, 1.58 % | 761.3 / 1108.3 kHz, 1.77 % | 1.359 | 1.77 % |
| 42 | 811.4 / 1127.8 kHz, 1.54 % | 848.8 / 1148.0 kHz, 1.43 % | 801.3 / 1135.5 kHz, 1.62 % | 1.329 | 1.62 % |
| 45 | 848.3 / 1152.3 kHz, 1.407 % | 884.7 / 1169.7 kHz, 1.307 % | 839.6 / 1161.9 kHz, 1.482 % | 1.302 | 1.482 % |
| 48 | 883.6 / 1175.9 kHz, 1.29 % | 918.9 / 1190.1 kHz, 1.20 % | 876.5 / 1187.5 kHz, 1.36 % | 1.280 | 1.36 % |

The span at every corner is the lowest centre at code 31 over the highest at code 0, against 1150 / 850 = 1.353 for the locked ends.

Result: missed. Only N_base of about 39 or less gives the span, and it takes the step at ff to 1.77 %. The step limit needs N_base of at least about 44.5 at ff, where the span is 1.30, 3.7 % short. Best with the step met: N_base 45, as built, code 0 at 884.7 kHz at ss (888.9 kHz with the core of the lowpass mode).
