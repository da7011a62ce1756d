# Range at every corner, attempt 3: a base share that follows the corner

Row: trim_range_low (signoff/alfit.toml, locked), the centre at trim code 0 at most 850 kHz at tt, ss and ff at 27 C, together with trim_range_high (at least 1150 kHz at code 31) and trim_step (at most 1.5 %).

Change: no circuit was drawn. A base leg whose share of the tail current follows the corner was applied as a base count of each corner in a copy of netlist/alfit_trim_dac.spice.

Runs: `signoff sim signoff/alfit.toml trim_sweep --corner C --at temp=27` for C in tt, ss and ff in those copies, extracted core, bias, DAC and buffer as schematics; the shares of the measured current from operating points at 27 C on the schematic.

| Base share | ss code 0 / 31, step | tt code 0 / 31, step | ff code 0 / 31, step | Span at every corner |
|---|---|---|---|---|
| Best shares, N_base 41 / 44 / 45 | 836.5 / 1140.5 kHz, 1.480 % | 836.1 / 1144.2 kHz, 1.449 % | 839.6 / 1161.9 kHz, 1.482 % | 1.358 |
| PMOS Vsg over res_high_po, N_base 41.5 / 43.5 / 44.8 | 842.7 / 1144.2 kHz, 1.457 % | 830.0 / 1140.2 kHz, 1.470 % | 837.1 / 1160.2 kHz, 1.490 % | 1.3530 |

The best shares are 0.932 (ss) and 1.023 (ff) of tt's, and must stay within about 0.92 to 0.95 at ss and 1.01 to 1.03 at ff. The nearest measured current, the source-gate voltage of a PMOS mirror diode (1.07 V at tt) over a res_high_po resistor, is 4.6 % lower at ss and 2.9 % higher at ff than the constant-gm current at code 14.

Result: missed as built. The best shares reach 0.2 % inside each locked end only after re-centring with the bias resistor, a computed scale and not a run. The measured current gives a span of 1.3530 against the 1.3529 of the locked ends, with no margin, at 27 C only, before its temperature and supply dependence and its mismatch are known. The row keeps its best figure as built, 888.9 kHz at code 0 at ss and 27 C (trim_sweep, extracted core).
