# ALFIT crossings

Made by `make crossings`, which runs crossings.toml through `signoff sim` and scripts/crossing_table.py. Figures are from the extracted alfit_core with alfit_bias as a schematic. The trim bench holds no extracted cell, so those figures are from schematics only.

Each crossing pairs a transistor corner with a supply, a temperature and a passive corner that the specification's ranges allow. We take the trim_sweep and trim figures at 27 C, and all others at the crossing's own temperature. Limits are the rows of limits.toml that hold at the crossing, and targets are the design targets of the crossing configuration.

| Crossing | Transistors | Supply | Temperature | Passives |
|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | typical |
| cold | ss | 1.62 V | -20 C | res low, cap high |

## Limits missed

No limit is missed.

## Targets missed

- Largest trim step, at most 1.4 %: cold 1.45 %

## Spread

| Bench | Figure | Least | Greatest |
|---|---|---|---|
| trim_sweep | Centre at code 0 | 833.1 kHz at tt | 861.2 kHz at cold |
| trim_sweep | Largest trim step | 1.32 % at tt | 1.45 % at cold |
| bandpass | Rejection | 13.1 dB at cold | 17.44 dB at tt |
| trim | Trim code | 5 at cold | 16 at tt |

## Record

| Crossing | Bench | Figure | Value | Limit | Limit met | Target | Target met |
|---|---|---|---|---|---|---|---|
| tt | trim_sweep | Centre at code 0 | 833.1 kHz | at most 850 kHz | met | at most 845 kHz | met |
| tt | trim_sweep | Largest trim step | 1.32 % | at most 1.5 % | met | at most 1.4 % | met |
| tt | bandpass | Rejection | 17.44 dB | at least 12 dB | met |  |  |
| tt | trim | Trim code | 16 | at least 8 and at most 23 (stretch) | met |  |  |
| cold | trim_sweep | Centre at code 0 | 861.2 kHz |  |  |  |  |
| cold | trim_sweep | Largest trim step | 1.45 % | at most 1.5 % | met | at most 1.4 % | **missed** |
| cold | bandpass | Rejection | 13.1 dB | at least 12 dB | met |  |  |
| cold | trim | Trim code | 5 |  |  |  |  |

The whole run took 2 min 5 s.
