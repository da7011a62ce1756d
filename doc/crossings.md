# ALFIT crossings

Made by `make crossings CROSSING_JOBS=6`, which runs benches/crossings.toml through `signoff sim` and scripts/crossing_table.py. Figures are from the extracted alfit_core with alfit_bias, alfit_trim_dac and alfit_buffer as schematics. The ota bench holds no extracted cell, so those figures are from schematics only.

Each crossing pairs a transistor corner with a supply, a temperature and a passive corner that the specification's ranges allow. We take the trim_sweep, trim and lowpass_sweep figures at 27 C, and all others at the crossing's own temperature. Limits are the rows of signoff/alfit.limits.toml, signoff/alfit_core.limits.toml and signoff/alfit.toml that hold at the crossing, and targets are the design targets of the crossing configuration.

| Crossing | Transistors | Supply | Temperature | Passives |
|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | typical |
| ss_cold_1v62 | ss | 1.62 V | -20 C | typical |
| ss_cold_1v98 | ss | 1.98 V | -20 C | typical |
| ss_hot_1v62 | ss | 1.62 V | 85 C | typical |
| ss_hot_1v98 | ss | 1.98 V | 85 C | typical |
| ff_hot_1v62 | ff | 1.62 V | 85 C | typical |
| ff_hot_1v98 | ff | 1.98 V | 85 C | typical |
| ff_cold_1v62 | ff | 1.62 V | -20 C | typical |
| ff_cold_1v98 | ff | 1.98 V | -20 C | typical |
| sf_cold_1v62 | sf | 1.62 V | -20 C | typical |
| fs_cold_1v62 | fs | 1.62 V | -20 C | typical |
| ss_cold_1v62_res_high_cap_low | ss | 1.62 V | -20 C | res high, cap low |
| ss_cold_1v62_res_low_cap_high | ss | 1.62 V | -20 C | res low, cap high |
| ff_hot_1v62_res_high_cap_low | ff | 1.62 V | 85 C | res high, cap low |
| ff_hot_1v62_res_low_cap_high | ff | 1.62 V | 85 C | res low, cap high |
| tt_res_high_cap_high | tt | 1.8 V | 27 C | res high, cap high |
| tt_res_low_cap_low | tt | 1.8 V | 27 C | res low, cap low |

## Limits missed

- Centre at code 0, at most 850 kHz: ss_cold_1v62 856.8 kHz, ss_cold_1v98 878.6 kHz, ss_hot_1v62 856.8 kHz, ss_hot_1v98 878.6 kHz, ss_cold_1v62_res_high_cap_low 852.8 kHz, ss_cold_1v62_res_low_cap_high 888.9 kHz, tt_res_low_cap_low 1101.8 kHz
- Lowpass cutoff at code 0, at most 425 kHz: ss_cold_1v62 427.4 kHz, ss_cold_1v98 438.1 kHz, ss_hot_1v62 427.4 kHz, ss_hot_1v98 438.1 kHz, ss_cold_1v62_res_high_cap_low 426.4 kHz, ss_cold_1v62_res_low_cap_high 442.6 kHz, tt_res_low_cap_low 550.9 kHz
- Centre at code 31, at least 1150 kHz: ff_hot_1v62 1113.7 kHz, ff_hot_1v98 1147.6 kHz, ff_cold_1v62 1113.7 kHz, ff_cold_1v98 1147.6 kHz, sf_cold_1v62 1134.5 kHz, fs_cold_1v62 1131.5 kHz, ff_hot_1v62_res_high_cap_low 1121.5 kHz, ff_hot_1v62_res_low_cap_high 1137.6 kHz, tt_res_high_cap_high 927.4 kHz
- Lowpass cutoff at code 31, at least 575 kHz: ff_hot_1v62 556.3 kHz, ff_hot_1v98 572.7 kHz, ff_cold_1v62 556.3 kHz, ff_cold_1v98 572.7 kHz, sf_cold_1v62 566.6 kHz, fs_cold_1v62 565.7 kHz, ff_hot_1v62_res_high_cap_low 561.6 kHz, ff_hot_1v62_res_low_cap_high 567 kHz, tt_res_high_cap_high 462 kHz
- Trimmed centre from 1.000 MHz, at most 2 %: tt_res_high_cap_high 7.256 %, tt_res_low_cap_low 10.18 %

## Targets missed

- Centre at code 0, at most 845 kHz: tt 848.7 kHz
- Centre at code 31, at least 1155 kHz: tt 1151.6 kHz
- Largest trim step, at most 1.4 %: tt 1.404 %, ff_hot_1v62 1.426 %, ff_hot_1v98 1.431 %, ff_cold_1v62 1.426 %, ff_cold_1v98 1.431 %, sf_cold_1v62 1.401 %, ss_cold_1v62_res_high_cap_low 1.424 %, ff_hot_1v62_res_high_cap_low 1.475 %, tt_res_high_cap_high 1.455 %
- Largest lowpass trim step, at most 1.4 %: tt 1.413 %, ff_hot_1v62 1.436 %, ff_hot_1v98 1.44 %, ff_cold_1v62 1.436 %, ff_cold_1v98 1.44 %, sf_cold_1v62 1.409 %, fs_cold_1v62 1.409 %, ss_cold_1v62_res_high_cap_low 1.438 %, ff_hot_1v62_res_high_cap_low 1.485 %, tt_res_high_cap_high 1.463 %
- THD of the 100 mVpp tone, at most -40 dBc: ss_cold_1v62 -36.96 dBc, ff_cold_1v62 -37.08 dBc, sf_cold_1v62 -37.28 dBc, fs_cold_1v62 -37.33 dBc, ss_cold_1v62_res_high_cap_low -35.79 dBc, ss_cold_1v62_res_low_cap_high -37.78 dBc
- HD3 at 100 mVpp out, at most -45 dBc: ss_cold_1v62 -44.12 dBc, ss_cold_1v98 -44.25 dBc, ff_cold_1v62 -43.78 dBc, ff_cold_1v98 -43.63 dBc, fs_cold_1v62 -44.09 dBc, ss_cold_1v62_res_high_cap_low -42.51 dBc
- Trimmed centre from 1.000 MHz, at most 1 %: tt_res_high_cap_high 7.256 %, tt_res_low_cap_low 10.18 %

## Spread

| Bench | Figure | Least | Greatest |
|---|---|---|---|
| core | Core rejection at a quarter and four times the centre | 17.46 dB at ff_hot_1v62_res_low_cap_high | 17.72 dB at ss_cold_1v62_res_high_cap_low |
| ota | OTA g at code 0 | 36.96 uS at ff_hot_1v62_res_high_cap_low | 51.57 uS at ss_cold_1v62_res_low_cap_high |
| ota | OTA g at code 31 | 50.8 uS at ff_hot_1v62_res_high_cap_low | 68.64 uS at ss_cold_1v62_res_low_cap_high |
| startup | Bias settling after the supply ramps | 7.433 us at tt_res_low_cap_low | 12.26 us at tt_res_high_cap_high |
| stability | Buffer phase margin, worst of codes 0, nominal and 31 | 68.96 deg at ss_cold_1v62_res_high_cap_low | 83.78 deg at ff_hot_1v62_res_low_cap_high |
| stability | OTA1 follower phase margin | 70.15 deg at ff_cold_1v98 | 72.18 deg at sf_cold_1v62 |
| stability | Replica-tail loop phase margin | 83.52 deg at ss_cold_1v98 | 83.89 deg at ff_hot_1v62_res_high_cap_low |
| trim_sweep | Centre at code 0 | 675.1 kHz at tt_res_high_cap_high | 1101.8 kHz at tt_res_low_cap_low |
| trim_sweep | Centre at code 31 | 927.4 kHz at tt_res_high_cap_high | 1470.8 kHz at tt_res_low_cap_low |
| trim_sweep | Largest trim step | 1.303 % at ss_cold_1v62_res_low_cap_high | 1.475 % at ff_hot_1v62_res_high_cap_low |
| trim | Centre at the nominal code against 1.000 MHz | -19.87 % at tt_res_high_cap_high | 28.86 % at tt_res_low_cap_low |
| trim | Trim code | 0 at tt_res_low_cap_low | 31 at tt_res_high_cap_high |
| trim | Trimmed centre from 1.000 MHz | 0.09736 % at tt | 10.18 % at tt_res_low_cap_low |
| trim | Trimmed Q from 2 | 0.00519 % at tt_res_high_cap_high | 1.471 % at tt_res_low_cap_low |
| bandpass | Rejection at a quarter and four times the centre | 17.46 dB at ff_hot_1v62_res_low_cap_high | 17.7 dB at ss_cold_1v98 |
| bandpass | THD of the 100 mVpp tone | -46.17 dBc at ss_hot_1v98 | -35.79 dBc at ss_cold_1v62_res_high_cap_low |
| hd3 | HD3 at 100 mVpp out | -51.05 dBc at ff_hot_1v62_res_low_cap_high | -42.51 dBc at ss_cold_1v62_res_high_cap_low |
| lowpass_sweep | Lowpass cutoff at code 0 | 335.8 kHz at tt_res_high_cap_high | 550.9 kHz at tt_res_low_cap_low |
| lowpass_sweep | Lowpass cutoff at code 31 | 462 kHz at tt_res_high_cap_high | 737 kHz at tt_res_low_cap_low |
| lowpass_sweep | Largest lowpass trim step | 1.314 % at ss_cold_1v62_res_low_cap_high | 1.485 % at ff_hot_1v62_res_high_cap_low |
| lowpass | Lowpass peaking over the DC gain, trimmed | 0.01442 dB at tt_res_high_cap_high | 0.02522 dB at tt_res_low_cap_low |
| lowpass | Lowpass DC gain over the gain at 2 MHz | 22.66 dB at tt_res_low_cap_low | 25.96 dB at tt_res_high_cap_high |
| lowpass | Lowpass THD of the 100 mVpp tone at 167 kHz | -67.3 dBc at ss_hot_1v98 | -58.55 dBc at ff_cold_1v98 |

## Record

| Crossing | Bench | Figure | Value | Limit | Limit met | Target | Target met |
|---|---|---|---|---|---|---|---|
| tt | core | Core rejection at a quarter and four times the centre | 17.65 dB | at least 12 dB | met |  |  |
| tt | ota | OTA g at code 0 | 43.85 uS |  |  |  |  |
| tt | ota | OTA g at code 31 | 59.57 uS |  |  |  |  |
| tt | startup | Bias settling after the supply ramps | 9.623 us | at most 50 us | met |  |  |
| tt | stability | Buffer phase margin, worst of codes 0, nominal and 31 | 80.41 deg | at least 45 deg | met |  |  |
| tt | stability | OTA1 follower phase margin | 70.99 deg | at least 45 deg | met |  |  |
| tt | stability | Replica-tail loop phase margin | 83.67 deg | at least 45 deg | met |  |  |
| tt | trim_sweep | Centre at code 0 | 848.7 kHz | at most 850 kHz | met | at most 845 kHz | **missed** |
| tt | trim_sweep | Centre at code 31 | 1151.6 kHz | at least 1150 kHz | met | at least 1155 kHz | **missed** |
| tt | trim_sweep | Largest trim step | 1.404 % | at most 1.5 % | met | at most 1.4 % | **missed** |
| tt | trim | Centre at the nominal code against 1.000 MHz | 0.09736 % |  |  |  |  |
| tt | trim | Trim code | 14 | at least 8 and at most 23 | met |  |  |
| tt | trim | Trimmed centre from 1.000 MHz | 0.09736 % | at most 2 % | met | at most 1 % | met |
| tt | trim | Trimmed Q from 2 | 0.7292 % | at most 5 % (stretch) | met |  |  |
| tt | bandpass | Rejection at a quarter and four times the centre | 17.64 dB | at least 12 dB | met |  |  |
| tt | bandpass | THD of the 100 mVpp tone | -41.86 dBc | at most -35 dBc | met | at most -40 dBc | met |
| tt | hd3 | HD3 at 100 mVpp out | -46.85 dBc | at most -40 dBc | met | at most -45 dBc | met |
| tt | lowpass_sweep | Lowpass cutoff at code 0 | 423.1 kHz | at most 425 kHz | met |  |  |
| tt | lowpass_sweep | Lowpass cutoff at code 31 | 575.2 kHz | at least 575 kHz | met |  |  |
| tt | lowpass_sweep | Largest lowpass trim step | 1.413 % | at most 1.5 % | met | at most 1.4 % | **missed** |
| tt | lowpass | Lowpass peaking over the DC gain, trimmed | 0.01901 dB | at most 0.5 dB | met | at most 0.1 dB | met |
| tt | lowpass | Lowpass DC gain over the gain at 2 MHz | 24.5 dB | at least 20 dB | met |  |  |
| tt | lowpass | Lowpass THD of the 100 mVpp tone at 167 kHz | -62.41 dBc | at most -35 dBc | met | at most -40 dBc | met |
| ss_cold_1v62 | core | Core rejection at a quarter and four times the centre | 17.66 dB | at least 12 dB | met |  |  |
| ss_cold_1v62 | ota | OTA g at code 0 | 44.47 uS |  |  |  |  |
| ss_cold_1v62 | ota | OTA g at code 31 | 60.29 uS |  |  |  |  |
| ss_cold_1v62 | startup | Bias settling after the supply ramps | 10.54 us | at most 50 us | met |  |  |
| ss_cold_1v62 | stability | Buffer phase margin, worst of codes 0, nominal and 31 | 71.27 deg | at least 45 deg | met |  |  |
| ss_cold_1v62 | stability | OTA1 follower phase margin | 71.76 deg | at least 45 deg | met |  |  |
| ss_cold_1v62 | stability | Replica-tail loop phase margin | 83.54 deg | at least 45 deg | met |  |  |
| ss_cold_1v62 | trim_sweep | Centre at code 0 | 856.8 kHz | at most 850 kHz | **missed** |  |  |
| ss_cold_1v62 | trim_sweep | Centre at code 31 | 1151.9 kHz | at least 1150 kHz | met |  |  |
| ss_cold_1v62 | trim_sweep | Largest trim step | 1.373 % | at most 1.5 % | met | at most 1.4 % | met |
| ss_cold_1v62 | trim | Centre at the nominal code against 1.000 MHz | 0.6433 % |  |  |  |  |
| ss_cold_1v62 | trim | Trim code | 13 |  |  |  |  |
| ss_cold_1v62 | trim | Trimmed centre from 1.000 MHz | 0.3267 % | at most 2 % | met | at most 1 % | met |
| ss_cold_1v62 | trim | Trimmed Q from 2 | 0.291 % | at most 5 % (stretch) | met |  |  |
| ss_cold_1v62 | bandpass | Rejection at a quarter and four times the centre | 17.63 dB | at least 12 dB | met |  |  |
| ss_cold_1v62 | bandpass | THD of the 100 mVpp tone | -36.96 dBc | at most -35 dBc | met | at most -40 dBc | **missed** |
| ss_cold_1v62 | hd3 | HD3 at 100 mVpp out | -44.12 dBc | at most -40 dBc | met | at most -45 dBc | **missed** |
| ss_cold_1v62 | lowpass_sweep | Lowpass cutoff at code 0 | 427.4 kHz | at most 425 kHz | **missed** |  |  |
| ss_cold_1v62 | lowpass_sweep | Lowpass cutoff at code 31 | 575.8 kHz | at least 575 kHz | met |  |  |
| ss_cold_1v62 | lowpass_sweep | Largest lowpass trim step | 1.385 % | at most 1.5 % | met | at most 1.4 % | met |
| ss_cold_1v62 | lowpass | Lowpass peaking over the DC gain, trimmed | 0.02011 dB | at most 0.5 dB | met | at most 0.1 dB | met |
| ss_cold_1v62 | lowpass | Lowpass DC gain over the gain at 2 MHz | 24.42 dB | at least 20 dB | met |  |  |
| ss_cold_1v62 | lowpass | Lowpass THD of the 100 mVpp tone at 167 kHz | -59.64 dBc | at most -35 dBc | met | at most -40 dBc | met |
| ss_cold_1v98 | core | Core rejection at a quarter and four times the centre | 17.66 dB | at least 12 dB | met |  |  |
| ss_cold_1v98 | ota | OTA g at code 0 | 45.7 uS |  |  |  |  |
| ss_cold_1v98 | ota | OTA g at code 31 | 62.27 uS |  |  |  |  |
| ss_cold_1v98 | startup | Bias settling after the supply ramps | 9.175 us | at most 50 us | met |  |  |
| ss_cold_1v98 | stability | Buffer phase margin, worst of codes 0, nominal and 31 | 79.76 deg | at least 45 deg | met |  |  |
| ss_cold_1v98 | stability | OTA1 follower phase margin | 70.82 deg | at least 45 deg | met |  |  |
| ss_cold_1v98 | stability | Replica-tail loop phase margin | 83.52 deg | at least 45 deg | met |  |  |
| ss_cold_1v98 | trim_sweep | Centre at code 0 | 878.6 kHz | at most 850 kHz | **missed** |  |  |
| ss_cold_1v98 | trim_sweep | Centre at code 31 | 1185.7 kHz | at least 1150 kHz | met |  |  |
| ss_cold_1v98 | trim_sweep | Largest trim step | 1.379 % | at most 1.5 % | met | at most 1.4 % | met |
| ss_cold_1v98 | trim | Centre at the nominal code against 1.000 MHz | 3.321 % |  |  |  |  |
| ss_cold_1v98 | trim | Trim code | 11 |  |  |  |  |
| ss_cold_1v98 | trim | Trimmed centre from 1.000 MHz | 0.2606 % | at most 2 % | met | at most 1 % | met |
| ss_cold_1v98 | trim | Trimmed Q from 2 | 1.156 % | at most 5 % (stretch) | met |  |  |
| ss_cold_1v98 | bandpass | Rejection at a quarter and four times the centre | 17.7 dB | at least 12 dB | met |  |  |
| ss_cold_1v98 | bandpass | THD of the 100 mVpp tone | -40.36 dBc | at most -35 dBc | met | at most -40 dBc | met |
| ss_cold_1v98 | hd3 | HD3 at 100 mVpp out | -44.25 dBc | at most -40 dBc | met | at most -45 dBc | **missed** |
| ss_cold_1v98 | lowpass_sweep | Lowpass cutoff at code 0 | 438.1 kHz | at most 425 kHz | **missed** |  |  |
| ss_cold_1v98 | lowpass_sweep | Lowpass cutoff at code 31 | 592.1 kHz | at least 575 kHz | met |  |  |
| ss_cold_1v98 | lowpass_sweep | Largest lowpass trim step | 1.388 % | at most 1.5 % | met | at most 1.4 % | met |
| ss_cold_1v98 | lowpass | Lowpass peaking over the DC gain, trimmed | 0.02022 dB | at most 0.5 dB | met | at most 0.1 dB | met |
| ss_cold_1v98 | lowpass | Lowpass DC gain over the gain at 2 MHz | 24.49 dB | at least 20 dB | met |  |  |
| ss_cold_1v98 | lowpass | Lowpass THD of the 100 mVpp tone at 167 kHz | -58.61 dBc | at most -35 dBc | met | at most -40 dBc | met |
| ss_hot_1v62 | core | Core rejection at a quarter and four times the centre | 17.53 dB | at least 12 dB | met |  |  |
| ss_hot_1v62 | ota | OTA g at code 0 | 43.64 uS |  |  |  |  |
| ss_hot_1v62 | ota | OTA g at code 31 | 58.14 uS |  |  |  |  |
| ss_hot_1v62 | startup | Bias settling after the supply ramps | 9.623 us | at most 50 us | met |  |  |
| ss_hot_1v62 | stability | Buffer phase margin, worst of codes 0, nominal and 31 | 80.94 deg | at least 45 deg | met |  |  |
| ss_hot_1v62 | stability | OTA1 follower phase margin | 71.76 deg | at least 45 deg | met |  |  |
| ss_hot_1v62 | stability | Replica-tail loop phase margin | 83.72 deg | at least 45 deg | met |  |  |
| ss_hot_1v62 | trim_sweep | Centre at code 0 | 856.8 kHz | at most 850 kHz | **missed** |  |  |
| ss_hot_1v62 | trim_sweep | Centre at code 31 | 1151.9 kHz | at least 1150 kHz | met |  |  |
| ss_hot_1v62 | trim_sweep | Largest trim step | 1.373 % | at most 1.5 % | met | at most 1.4 % | met |
| ss_hot_1v62 | trim | Centre at the nominal code against 1.000 MHz | 0.6433 % |  |  |  |  |
| ss_hot_1v62 | trim | Trim code | 13 |  |  |  |  |
| ss_hot_1v62 | trim | Trimmed centre from 1.000 MHz | 0.3267 % | at most 2 % | met | at most 1 % | met |
| ss_hot_1v62 | trim | Trimmed Q from 2 | 0.291 % | at most 5 % (stretch) | met |  |  |
| ss_hot_1v62 | bandpass | Rejection at a quarter and four times the centre | 17.54 dB | at least 12 dB | met |  |  |
| ss_hot_1v62 | bandpass | THD of the 100 mVpp tone | -43.38 dBc | at most -35 dBc | met | at most -40 dBc | met |
| ss_hot_1v62 | hd3 | HD3 at 100 mVpp out | -50.31 dBc | at most -40 dBc | met | at most -45 dBc | met |
| ss_hot_1v62 | lowpass_sweep | Lowpass cutoff at code 0 | 427.4 kHz | at most 425 kHz | **missed** |  |  |
| ss_hot_1v62 | lowpass_sweep | Lowpass cutoff at code 31 | 575.8 kHz | at least 575 kHz | met |  |  |
| ss_hot_1v62 | lowpass_sweep | Largest lowpass trim step | 1.385 % | at most 1.5 % | met | at most 1.4 % | met |
| ss_hot_1v62 | lowpass | Lowpass peaking over the DC gain, trimmed | 0.0184 dB | at most 0.5 dB | met | at most 0.1 dB | met |
| ss_hot_1v62 | lowpass | Lowpass DC gain over the gain at 2 MHz | 24.57 dB | at least 20 dB | met |  |  |
| ss_hot_1v62 | lowpass | Lowpass THD of the 100 mVpp tone at 167 kHz | -65.27 dBc | at most -35 dBc | met | at most -40 dBc | met |
| ss_hot_1v98 | core | Core rejection at a quarter and four times the centre | 17.63 dB | at least 12 dB | met |  |  |
| ss_hot_1v98 | ota | OTA g at code 0 | 44.65 uS |  |  |  |  |
| ss_hot_1v98 | ota | OTA g at code 31 | 59.93 uS |  |  |  |  |
| ss_hot_1v98 | startup | Bias settling after the supply ramps | 8.428 us | at most 50 us | met |  |  |
| ss_hot_1v98 | stability | Buffer phase margin, worst of codes 0, nominal and 31 | 81.41 deg | at least 45 deg | met |  |  |
| ss_hot_1v98 | stability | OTA1 follower phase margin | 71.25 deg | at least 45 deg | met |  |  |
| ss_hot_1v98 | stability | Replica-tail loop phase margin | 83.71 deg | at least 45 deg | met |  |  |
| ss_hot_1v98 | trim_sweep | Centre at code 0 | 878.6 kHz | at most 850 kHz | **missed** |  |  |
| ss_hot_1v98 | trim_sweep | Centre at code 31 | 1185.7 kHz | at least 1150 kHz | met |  |  |
| ss_hot_1v98 | trim_sweep | Largest trim step | 1.379 % | at most 1.5 % | met | at most 1.4 % | met |
| ss_hot_1v98 | trim | Centre at the nominal code against 1.000 MHz | 3.321 % |  |  |  |  |
| ss_hot_1v98 | trim | Trim code | 11 |  |  |  |  |
| ss_hot_1v98 | trim | Trimmed centre from 1.000 MHz | 0.2606 % | at most 2 % | met | at most 1 % | met |
| ss_hot_1v98 | trim | Trimmed Q from 2 | 1.156 % | at most 5 % (stretch) | met |  |  |
| ss_hot_1v98 | bandpass | Rejection at a quarter and four times the centre | 17.63 dB | at least 12 dB | met |  |  |
| ss_hot_1v98 | bandpass | THD of the 100 mVpp tone | -46.17 dBc | at most -35 dBc | met | at most -40 dBc | met |
| ss_hot_1v98 | hd3 | HD3 at 100 mVpp out | -50.23 dBc | at most -40 dBc | met | at most -45 dBc | met |
| ss_hot_1v98 | lowpass_sweep | Lowpass cutoff at code 0 | 438.1 kHz | at most 425 kHz | **missed** |  |  |
| ss_hot_1v98 | lowpass_sweep | Lowpass cutoff at code 31 | 592.1 kHz | at least 575 kHz | met |  |  |
| ss_hot_1v98 | lowpass_sweep | Largest lowpass trim step | 1.388 % | at most 1.5 % | met | at most 1.4 % | met |
| ss_hot_1v98 | lowpass | Lowpass peaking over the DC gain, trimmed | 0.01859 dB | at most 0.5 dB | met | at most 0.1 dB | met |
| ss_hot_1v98 | lowpass | Lowpass DC gain over the gain at 2 MHz | 24.45 dB | at least 20 dB | met |  |  |
| ss_hot_1v98 | lowpass | Lowpass THD of the 100 mVpp tone at 167 kHz | -67.3 dBc | at most -35 dBc | met | at most -40 dBc | met |
| ff_hot_1v62 | core | Core rejection at a quarter and four times the centre | 17.49 dB | at least 12 dB | met |  |  |
| ff_hot_1v62 | ota | OTA g at code 0 | 41.65 uS |  |  |  |  |
| ff_hot_1v62 | ota | OTA g at code 31 | 56.45 uS |  |  |  |  |
| ff_hot_1v62 | startup | Bias settling after the supply ramps | 10.03 us | at most 50 us | met |  |  |
| ff_hot_1v62 | stability | Buffer phase margin, worst of codes 0, nominal and 31 | 81.73 deg | at least 45 deg | met |  |  |
| ff_hot_1v62 | stability | OTA1 follower phase margin | 71.22 deg | at least 45 deg | met |  |  |
| ff_hot_1v62 | stability | Replica-tail loop phase margin | 83.88 deg | at least 45 deg | met |  |  |
| ff_hot_1v62 | trim_sweep | Centre at code 0 | 817.1 kHz | at most 850 kHz | met |  |  |
| ff_hot_1v62 | trim_sweep | Centre at code 31 | 1113.7 kHz | at least 1150 kHz | **missed** |  |  |
| ff_hot_1v62 | trim_sweep | Largest trim step | 1.426 % | at most 1.5 % | met | at most 1.4 % | **missed** |
| ff_hot_1v62 | trim | Centre at the nominal code against 1.000 MHz | -3.382 % |  |  |  |  |
| ff_hot_1v62 | trim | Trim code | 18 |  |  |  |  |
| ff_hot_1v62 | trim | Trimmed centre from 1.000 MHz | 0.3838 % | at most 2 % | met | at most 1 % | met |
| ff_hot_1v62 | trim | Trimmed Q from 2 | 0.06659 % | at most 5 % (stretch) | met |  |  |
| ff_hot_1v62 | bandpass | Rejection at a quarter and four times the centre | 17.52 dB | at least 12 dB | met |  |  |
| ff_hot_1v62 | bandpass | THD of the 100 mVpp tone | -43.14 dBc | at most -35 dBc | met | at most -40 dBc | met |
| ff_hot_1v62 | hd3 | HD3 at 100 mVpp out | -49.49 dBc | at most -40 dBc | met | at most -45 dBc | met |
| ff_hot_1v62 | lowpass_sweep | Lowpass cutoff at code 0 | 407.3 kHz | at most 425 kHz | met |  |  |
| ff_hot_1v62 | lowpass_sweep | Lowpass cutoff at code 31 | 556.3 kHz | at least 575 kHz | **missed** |  |  |
| ff_hot_1v62 | lowpass_sweep | Largest lowpass trim step | 1.436 % | at most 1.5 % | met | at most 1.4 % | **missed** |
| ff_hot_1v62 | lowpass | Lowpass peaking over the DC gain, trimmed | 0.01722 dB | at most 0.5 dB | met | at most 0.1 dB | met |
| ff_hot_1v62 | lowpass | Lowpass DC gain over the gain at 2 MHz | 24.45 dB | at least 20 dB | met |  |  |
| ff_hot_1v62 | lowpass | Lowpass THD of the 100 mVpp tone at 167 kHz | -63.53 dBc | at most -35 dBc | met | at most -40 dBc | met |
| ff_hot_1v98 | core | Core rejection at a quarter and four times the centre | 17.6 dB | at least 12 dB | met |  |  |
| ff_hot_1v98 | ota | OTA g at code 0 | 42.7 uS |  |  |  |  |
| ff_hot_1v98 | ota | OTA g at code 31 | 58.1 uS |  |  |  |  |
| ff_hot_1v98 | startup | Bias settling after the supply ramps | 8.893 us | at most 50 us | met |  |  |
| ff_hot_1v98 | stability | Buffer phase margin, worst of codes 0, nominal and 31 | 82.19 deg | at least 45 deg | met |  |  |
| ff_hot_1v98 | stability | OTA1 follower phase margin | 70.65 deg | at least 45 deg | met |  |  |
| ff_hot_1v98 | stability | Replica-tail loop phase margin | 83.87 deg | at least 45 deg | met |  |  |
| ff_hot_1v98 | trim_sweep | Centre at code 0 | 839.8 kHz | at most 850 kHz | met |  |  |
| ff_hot_1v98 | trim_sweep | Centre at code 31 | 1147.6 kHz | at least 1150 kHz | **missed** |  |  |
| ff_hot_1v98 | trim_sweep | Largest trim step | 1.431 % | at most 1.5 % | met | at most 1.4 % | **missed** |
| ff_hot_1v98 | trim | Centre at the nominal code against 1.000 MHz | -0.6098 % |  |  |  |  |
| ff_hot_1v98 | trim | Trim code | 15 |  |  |  |  |
| ff_hot_1v98 | trim | Trimmed centre from 1.000 MHz | 0.3859 % | at most 2 % | met | at most 1 % | met |
| ff_hot_1v98 | trim | Trimmed Q from 2 | 0.913 % | at most 5 % (stretch) | met |  |  |
| ff_hot_1v98 | bandpass | Rejection at a quarter and four times the centre | 17.61 dB | at least 12 dB | met |  |  |
| ff_hot_1v98 | bandpass | THD of the 100 mVpp tone | -45.73 dBc | at most -35 dBc | met | at most -40 dBc | met |
| ff_hot_1v98 | hd3 | HD3 at 100 mVpp out | -49.36 dBc | at most -40 dBc | met | at most -45 dBc | met |
| ff_hot_1v98 | lowpass_sweep | Lowpass cutoff at code 0 | 418.4 kHz | at most 425 kHz | met |  |  |
| ff_hot_1v98 | lowpass_sweep | Lowpass cutoff at code 31 | 572.7 kHz | at least 575 kHz | **missed** |  |  |
| ff_hot_1v98 | lowpass_sweep | Largest lowpass trim step | 1.44 % | at most 1.5 % | met | at most 1.4 % | **missed** |
| ff_hot_1v98 | lowpass | Lowpass peaking over the DC gain, trimmed | 0.01759 dB | at most 0.5 dB | met | at most 0.1 dB | met |
| ff_hot_1v98 | lowpass | Lowpass DC gain over the gain at 2 MHz | 24.44 dB | at least 20 dB | met |  |  |
| ff_hot_1v98 | lowpass | Lowpass THD of the 100 mVpp tone at 167 kHz | -65.84 dBc | at most -35 dBc | met | at most -40 dBc | met |
| ff_cold_1v62 | core | Core rejection at a quarter and four times the centre | 17.57 dB | at least 12 dB | met |  |  |
| ff_cold_1v62 | ota | OTA g at code 0 | 42.3 uS |  |  |  |  |
| ff_cold_1v62 | ota | OTA g at code 31 | 58.15 uS |  |  |  |  |
| ff_cold_1v62 | startup | Bias settling after the supply ramps | 11.3 us | at most 50 us | met |  |  |
| ff_cold_1v62 | stability | Buffer phase margin, worst of codes 0, nominal and 31 | 79.45 deg | at least 45 deg | met |  |  |
| ff_cold_1v62 | stability | OTA1 follower phase margin | 71.03 deg | at least 45 deg | met |  |  |
| ff_cold_1v62 | stability | Replica-tail loop phase margin | 83.66 deg | at least 45 deg | met |  |  |
| ff_cold_1v62 | trim_sweep | Centre at code 0 | 817.1 kHz | at most 850 kHz | met |  |  |
| ff_cold_1v62 | trim_sweep | Centre at code 31 | 1113.7 kHz | at least 1150 kHz | **missed** |  |  |
| ff_cold_1v62 | trim_sweep | Largest trim step | 1.426 % | at most 1.5 % | met | at most 1.4 % | **missed** |
| ff_cold_1v62 | trim | Centre at the nominal code against 1.000 MHz | -3.382 % |  |  |  |  |
| ff_cold_1v62 | trim | Trim code | 18 |  |  |  |  |
| ff_cold_1v62 | trim | Trimmed centre from 1.000 MHz | 0.3838 % | at most 2 % | met | at most 1 % | met |
| ff_cold_1v62 | trim | Trimmed Q from 2 | 0.06659 % | at most 5 % (stretch) | met |  |  |
| ff_cold_1v62 | bandpass | Rejection at a quarter and four times the centre | 17.62 dB | at least 12 dB | met |  |  |
| ff_cold_1v62 | bandpass | THD of the 100 mVpp tone | -37.08 dBc | at most -35 dBc | met | at most -40 dBc | **missed** |
| ff_cold_1v62 | hd3 | HD3 at 100 mVpp out | -43.78 dBc | at most -40 dBc | met | at most -45 dBc | **missed** |
| ff_cold_1v62 | lowpass_sweep | Lowpass cutoff at code 0 | 407.3 kHz | at most 425 kHz | met |  |  |
| ff_cold_1v62 | lowpass_sweep | Lowpass cutoff at code 31 | 556.3 kHz | at least 575 kHz | **missed** |  |  |
| ff_cold_1v62 | lowpass_sweep | Largest lowpass trim step | 1.436 % | at most 1.5 % | met | at most 1.4 % | **missed** |
| ff_cold_1v62 | lowpass | Lowpass peaking over the DC gain, trimmed | 0.01921 dB | at most 0.5 dB | met | at most 0.1 dB | met |
| ff_cold_1v62 | lowpass | Lowpass DC gain over the gain at 2 MHz | 24.51 dB | at least 20 dB | met |  |  |
| ff_cold_1v62 | lowpass | Lowpass THD of the 100 mVpp tone at 167 kHz | -59.02 dBc | at most -35 dBc | met | at most -40 dBc | met |
| ff_cold_1v98 | core | Core rejection at a quarter and four times the centre | 17.7 dB | at least 12 dB | met |  |  |
| ff_cold_1v98 | ota | OTA g at code 0 | 43.6 uS |  |  |  |  |
| ff_cold_1v98 | ota | OTA g at code 31 | 60.08 uS |  |  |  |  |
| ff_cold_1v98 | startup | Bias settling after the supply ramps | 9.893 us | at most 50 us | met |  |  |
| ff_cold_1v98 | stability | Buffer phase margin, worst of codes 0, nominal and 31 | 81.07 deg | at least 45 deg | met |  |  |
| ff_cold_1v98 | stability | OTA1 follower phase margin | 70.15 deg | at least 45 deg | met |  |  |
| ff_cold_1v98 | stability | Replica-tail loop phase margin | 83.65 deg | at least 45 deg | met |  |  |
| ff_cold_1v98 | trim_sweep | Centre at code 0 | 839.8 kHz | at most 850 kHz | met |  |  |
| ff_cold_1v98 | trim_sweep | Centre at code 31 | 1147.6 kHz | at least 1150 kHz | **missed** |  |  |
| ff_cold_1v98 | trim_sweep | Largest trim step | 1.431 % | at most 1.5 % | met | at most 1.4 % | **missed** |
| ff_cold_1v98 | trim | Centre at the nominal code against 1.000 MHz | -0.6098 % |  |  |  |  |
| ff_cold_1v98 | trim | Trim code | 15 |  |  |  |  |
| ff_cold_1v98 | trim | Trimmed centre from 1.000 MHz | 0.3859 % | at most 2 % | met | at most 1 % | met |
| ff_cold_1v98 | trim | Trimmed Q from 2 | 0.913 % | at most 5 % (stretch) | met |  |  |
| ff_cold_1v98 | bandpass | Rejection at a quarter and four times the centre | 17.68 dB | at least 12 dB | met |  |  |
| ff_cold_1v98 | bandpass | THD of the 100 mVpp tone | -40.28 dBc | at most -35 dBc | met | at most -40 dBc | met |
| ff_cold_1v98 | hd3 | HD3 at 100 mVpp out | -43.63 dBc | at most -40 dBc | met | at most -45 dBc | **missed** |
| ff_cold_1v98 | lowpass_sweep | Lowpass cutoff at code 0 | 418.4 kHz | at most 425 kHz | met |  |  |
| ff_cold_1v98 | lowpass_sweep | Lowpass cutoff at code 31 | 572.7 kHz | at least 575 kHz | **missed** |  |  |
| ff_cold_1v98 | lowpass_sweep | Largest lowpass trim step | 1.44 % | at most 1.5 % | met | at most 1.4 % | **missed** |
| ff_cold_1v98 | lowpass | Lowpass peaking over the DC gain, trimmed | 0.01938 dB | at most 0.5 dB | met | at most 0.1 dB | met |
| ff_cold_1v98 | lowpass | Lowpass DC gain over the gain at 2 MHz | 24.48 dB | at least 20 dB | met |  |  |
| ff_cold_1v98 | lowpass | Lowpass THD of the 100 mVpp tone at 167 kHz | -58.55 dBc | at most -35 dBc | met | at most -40 dBc | met |
| sf_cold_1v62 | core | Core rejection at a quarter and four times the centre | 17.58 dB | at least 12 dB | met |  |  |
| sf_cold_1v62 | ota | OTA g at code 0 | 43.42 uS |  |  |  |  |
| sf_cold_1v62 | ota | OTA g at code 31 | 59.14 uS |  |  |  |  |
| sf_cold_1v62 | startup | Bias settling after the supply ramps | 11.54 us | at most 50 us | met |  |  |
| sf_cold_1v62 | stability | Buffer phase margin, worst of codes 0, nominal and 31 | 72.93 deg | at least 45 deg | met |  |  |
| sf_cold_1v62 | stability | OTA1 follower phase margin | 72.18 deg | at least 45 deg | met |  |  |
| sf_cold_1v62 | stability | Replica-tail loop phase margin | 83.66 deg | at least 45 deg | met |  |  |
| sf_cold_1v62 | trim_sweep | Centre at code 0 | 838.1 kHz | at most 850 kHz | met |  |  |
| sf_cold_1v62 | trim_sweep | Centre at code 31 | 1134.5 kHz | at least 1150 kHz | **missed** |  |  |
| sf_cold_1v62 | trim_sweep | Largest trim step | 1.401 % | at most 1.5 % | met | at most 1.4 % | **missed** |
| sf_cold_1v62 | trim | Centre at the nominal code against 1.000 MHz | -1.209 % |  |  |  |  |
| sf_cold_1v62 | trim | Trim code | 15 |  |  |  |  |
| sf_cold_1v62 | trim | Trimmed centre from 1.000 MHz | 0.2477 % | at most 2 % | met | at most 1 % | met |
| sf_cold_1v62 | trim | Trimmed Q from 2 | 0.2931 % | at most 5 % (stretch) | met |  |  |
| sf_cold_1v62 | bandpass | Rejection at a quarter and four times the centre | 17.63 dB | at least 12 dB | met |  |  |
| sf_cold_1v62 | bandpass | THD of the 100 mVpp tone | -37.28 dBc | at most -35 dBc | met | at most -40 dBc | **missed** |
| sf_cold_1v62 | hd3 | HD3 at 100 mVpp out | -45.03 dBc | at most -40 dBc | met | at most -45 dBc | met |
| sf_cold_1v62 | lowpass_sweep | Lowpass cutoff at code 0 | 417.9 kHz | at most 425 kHz | met |  |  |
| sf_cold_1v62 | lowpass_sweep | Lowpass cutoff at code 31 | 566.6 kHz | at least 575 kHz | **missed** |  |  |
| sf_cold_1v62 | lowpass_sweep | Largest lowpass trim step | 1.409 % | at most 1.5 % | met | at most 1.4 % | **missed** |
| sf_cold_1v62 | lowpass | Lowpass peaking over the DC gain, trimmed | 0.02001 dB | at most 0.5 dB | met | at most 0.1 dB | met |
| sf_cold_1v62 | lowpass | Lowpass DC gain over the gain at 2 MHz | 24.42 dB | at least 20 dB | met |  |  |
| sf_cold_1v62 | lowpass | Lowpass THD of the 100 mVpp tone at 167 kHz | -58.93 dBc | at most -35 dBc | met | at most -40 dBc | met |
| fs_cold_1v62 | core | Core rejection at a quarter and four times the centre | 17.66 dB | at least 12 dB | met |  |  |
| fs_cold_1v62 | ota | OTA g at code 0 | 43.35 uS |  |  |  |  |
| fs_cold_1v62 | ota | OTA g at code 31 | 59.25 uS |  |  |  |  |
| fs_cold_1v62 | startup | Bias settling after the supply ramps | 10.53 us | at most 50 us | met |  |  |
| fs_cold_1v62 | stability | Buffer phase margin, worst of codes 0, nominal and 31 | 79.54 deg | at least 45 deg | met |  |  |
| fs_cold_1v62 | stability | OTA1 follower phase margin | 71.15 deg | at least 45 deg | met |  |  |
| fs_cold_1v62 | stability | Replica-tail loop phase margin | 83.54 deg | at least 45 deg | met |  |  |
| fs_cold_1v62 | trim_sweep | Centre at code 0 | 836 kHz | at most 850 kHz | met |  |  |
| fs_cold_1v62 | trim_sweep | Centre at code 31 | 1131.5 kHz | at least 1150 kHz | **missed** |  |  |
| fs_cold_1v62 | trim_sweep | Largest trim step | 1.398 % | at most 1.5 % | met | at most 1.4 % | met |
| fs_cold_1v62 | trim | Centre at the nominal code against 1.000 MHz | -1.492 % |  |  |  |  |
| fs_cold_1v62 | trim | Trim code | 16 |  |  |  |  |
| fs_cold_1v62 | trim | Trimmed centre from 1.000 MHz | 0.405 % | at most 2 % | met | at most 1 % | met |
| fs_cold_1v62 | trim | Trimmed Q from 2 | 0.05468 % | at most 5 % (stretch) | met |  |  |
| fs_cold_1v62 | bandpass | Rejection at a quarter and four times the centre | 17.62 dB | at least 12 dB | met |  |  |
| fs_cold_1v62 | bandpass | THD of the 100 mVpp tone | -37.33 dBc | at most -35 dBc | met | at most -40 dBc | **missed** |
| fs_cold_1v62 | hd3 | HD3 at 100 mVpp out | -44.09 dBc | at most -40 dBc | met | at most -45 dBc | **missed** |
| fs_cold_1v62 | lowpass_sweep | Lowpass cutoff at code 0 | 417.1 kHz | at most 425 kHz | met |  |  |
| fs_cold_1v62 | lowpass_sweep | Lowpass cutoff at code 31 | 565.7 kHz | at least 575 kHz | **missed** |  |  |
| fs_cold_1v62 | lowpass_sweep | Largest lowpass trim step | 1.409 % | at most 1.5 % | met | at most 1.4 % | **missed** |
| fs_cold_1v62 | lowpass | Lowpass peaking over the DC gain, trimmed | 0.01947 dB | at most 0.5 dB | met | at most 0.1 dB | met |
| fs_cold_1v62 | lowpass | Lowpass DC gain over the gain at 2 MHz | 24.48 dB | at least 20 dB | met |  |  |
| fs_cold_1v62 | lowpass | Lowpass THD of the 100 mVpp tone at 167 kHz | -59.43 dBc | at most -35 dBc | met | at most -40 dBc | met |
| ss_cold_1v62_res_high_cap_low | core | Core rejection at a quarter and four times the centre | 17.72 dB | at least 12 dB | met |  |  |
| ss_cold_1v62_res_high_cap_low | ota | OTA g at code 0 | 39.38 uS |  |  |  |  |
| ss_cold_1v62_res_high_cap_low | ota | OTA g at code 31 | 54.06 uS |  |  |  |  |
| ss_cold_1v62_res_high_cap_low | startup | Bias settling after the supply ramps | 11.3 us | at most 50 us | met |  |  |
| ss_cold_1v62_res_high_cap_low | stability | Buffer phase margin, worst of codes 0, nominal and 31 | 68.96 deg | at least 45 deg | met |  |  |
| ss_cold_1v62_res_high_cap_low | stability | OTA1 follower phase margin | 71.6 deg | at least 45 deg | met |  |  |
| ss_cold_1v62_res_high_cap_low | stability | Replica-tail loop phase margin | 83.56 deg | at least 45 deg | met |  |  |
| ss_cold_1v62_res_high_cap_low | trim_sweep | Centre at code 0 | 852.8 kHz | at most 850 kHz | **missed** |  |  |
| ss_cold_1v62_res_high_cap_low | trim_sweep | Centre at code 31 | 1161.7 kHz | at least 1150 kHz | met |  |  |
| ss_cold_1v62_res_high_cap_low | trim_sweep | Largest trim step | 1.424 % | at most 1.5 % | met | at most 1.4 % | **missed** |
| ss_cold_1v62_res_high_cap_low | trim | Centre at the nominal code against 1.000 MHz | 0.8185 % |  |  |  |  |
| ss_cold_1v62_res_high_cap_low | trim | Trim code | 14 |  |  |  |  |
| ss_cold_1v62_res_high_cap_low | trim | Trimmed centre from 1.000 MHz | 0.8185 % | at most 2 % | met | at most 1 % | met |
| ss_cold_1v62_res_high_cap_low | trim | Trimmed Q from 2 | 1.107 % | at most 5 % (stretch) | met |  |  |
| ss_cold_1v62_res_high_cap_low | bandpass | Rejection at a quarter and four times the centre | 17.7 dB | at least 12 dB | met |  |  |
| ss_cold_1v62_res_high_cap_low | bandpass | THD of the 100 mVpp tone | -35.79 dBc | at most -35 dBc | met | at most -40 dBc | **missed** |
| ss_cold_1v62_res_high_cap_low | hd3 | HD3 at 100 mVpp out | -42.51 dBc | at most -40 dBc | met | at most -45 dBc | **missed** |
| ss_cold_1v62_res_high_cap_low | lowpass_sweep | Lowpass cutoff at code 0 | 426.4 kHz | at most 425 kHz | **missed** |  |  |
| ss_cold_1v62_res_high_cap_low | lowpass_sweep | Lowpass cutoff at code 31 | 582.2 kHz | at least 575 kHz | met |  |  |
| ss_cold_1v62_res_high_cap_low | lowpass_sweep | Largest lowpass trim step | 1.438 % | at most 1.5 % | met | at most 1.4 % | **missed** |
| ss_cold_1v62_res_high_cap_low | lowpass | Lowpass peaking over the DC gain, trimmed | 0.02423 dB | at most 0.5 dB | met | at most 0.1 dB | met |
| ss_cold_1v62_res_high_cap_low | lowpass | Lowpass DC gain over the gain at 2 MHz | 24.43 dB | at least 20 dB | met |  |  |
| ss_cold_1v62_res_high_cap_low | lowpass | Lowpass THD of the 100 mVpp tone at 167 kHz | -58.65 dBc | at most -35 dBc | met | at most -40 dBc | met |
| ss_cold_1v62_res_low_cap_high | core | Core rejection at a quarter and four times the centre | 17.56 dB | at least 12 dB | met |  |  |
| ss_cold_1v62_res_low_cap_high | ota | OTA g at code 0 | 51.57 uS |  |  |  |  |
| ss_cold_1v62_res_low_cap_high | ota | OTA g at code 31 | 68.64 uS |  |  |  |  |
| ss_cold_1v62_res_low_cap_high | startup | Bias settling after the supply ramps | 9.473 us | at most 50 us | met |  |  |
| ss_cold_1v62_res_low_cap_high | stability | Buffer phase margin, worst of codes 0, nominal and 31 | 73.85 deg | at least 45 deg | met |  |  |
| ss_cold_1v62_res_low_cap_high | stability | OTA1 follower phase margin | 71.95 deg | at least 45 deg | met |  |  |
| ss_cold_1v62_res_low_cap_high | stability | Replica-tail loop phase margin | 83.54 deg | at least 45 deg | met |  |  |
| ss_cold_1v62_res_low_cap_high | trim_sweep | Centre at code 0 | 888.9 kHz | at most 850 kHz | **missed** |  |  |
| ss_cold_1v62_res_low_cap_high | trim_sweep | Centre at code 31 | 1173.5 kHz | at least 1150 kHz | met |  |  |
| ss_cold_1v62_res_low_cap_high | trim_sweep | Largest trim step | 1.303 % | at most 1.5 % | met | at most 1.4 % | met |
| ss_cold_1v62_res_low_cap_high | trim | Centre at the nominal code against 1.000 MHz | 3.507 % |  |  |  |  |
| ss_cold_1v62_res_low_cap_high | trim | Trim code | 10 |  |  |  |  |
| ss_cold_1v62_res_low_cap_high | trim | Trimmed centre from 1.000 MHz | 0.3397 % | at most 2 % | met | at most 1 % | met |
| ss_cold_1v62_res_low_cap_high | trim | Trimmed Q from 2 | 0.406 % | at most 5 % (stretch) | met |  |  |
| ss_cold_1v62_res_low_cap_high | bandpass | Rejection at a quarter and four times the centre | 17.58 dB | at least 12 dB | met |  |  |
| ss_cold_1v62_res_low_cap_high | bandpass | THD of the 100 mVpp tone | -37.78 dBc | at most -35 dBc | met | at most -40 dBc | **missed** |
| ss_cold_1v62_res_low_cap_high | hd3 | HD3 at 100 mVpp out | -45.45 dBc | at most -40 dBc | met | at most -45 dBc | met |
| ss_cold_1v62_res_low_cap_high | lowpass_sweep | Lowpass cutoff at code 0 | 442.6 kHz | at most 425 kHz | **missed** |  |  |
| ss_cold_1v62_res_low_cap_high | lowpass_sweep | Lowpass cutoff at code 31 | 585.3 kHz | at least 575 kHz | met |  |  |
| ss_cold_1v62_res_low_cap_high | lowpass_sweep | Largest lowpass trim step | 1.314 % | at most 1.5 % | met | at most 1.4 % | met |
| ss_cold_1v62_res_low_cap_high | lowpass | Lowpass peaking over the DC gain, trimmed | 0.01712 dB | at most 0.5 dB | met | at most 0.1 dB | met |
| ss_cold_1v62_res_low_cap_high | lowpass | Lowpass DC gain over the gain at 2 MHz | 24.4 dB | at least 20 dB | met |  |  |
| ss_cold_1v62_res_low_cap_high | lowpass | Lowpass THD of the 100 mVpp tone at 167 kHz | -60.25 dBc | at most -35 dBc | met | at most -40 dBc | met |
| ff_hot_1v62_res_high_cap_low | core | Core rejection at a quarter and four times the centre | 17.59 dB | at least 12 dB | met |  |  |
| ff_hot_1v62_res_high_cap_low | ota | OTA g at code 0 | 36.96 uS |  |  |  |  |
| ff_hot_1v62_res_high_cap_low | ota | OTA g at code 31 | 50.8 uS |  |  |  |  |
| ff_hot_1v62_res_high_cap_low | startup | Bias settling after the supply ramps | 10.71 us | at most 50 us | met |  |  |
| ff_hot_1v62_res_high_cap_low | stability | Buffer phase margin, worst of codes 0, nominal and 31 | 79.42 deg | at least 45 deg | met |  |  |
| ff_hot_1v62_res_high_cap_low | stability | OTA1 follower phase margin | 70.97 deg | at least 45 deg | met |  |  |
| ff_hot_1v62_res_high_cap_low | stability | Replica-tail loop phase margin | 83.89 deg | at least 45 deg | met |  |  |
| ff_hot_1v62_res_high_cap_low | trim_sweep | Centre at code 0 | 812.9 kHz | at most 850 kHz | met |  |  |
| ff_hot_1v62_res_high_cap_low | trim_sweep | Centre at code 31 | 1121.5 kHz | at least 1150 kHz | **missed** |  |  |
| ff_hot_1v62_res_high_cap_low | trim_sweep | Largest trim step | 1.475 % | at most 1.5 % | met | at most 1.4 % | **missed** |
| ff_hot_1v62_res_high_cap_low | trim | Centre at the nominal code against 1.000 MHz | -3.291 % |  |  |  |  |
| ff_hot_1v62_res_high_cap_low | trim | Trim code | 18 |  |  |  |  |
| ff_hot_1v62_res_high_cap_low | trim | Trimmed centre from 1.000 MHz | 0.631 % | at most 2 % | met | at most 1 % | met |
| ff_hot_1v62_res_high_cap_low | trim | Trimmed Q from 2 | 0.9131 % | at most 5 % (stretch) | met |  |  |
| ff_hot_1v62_res_high_cap_low | bandpass | Rejection at a quarter and four times the centre | 17.59 dB | at least 12 dB | met |  |  |
| ff_hot_1v62_res_high_cap_low | bandpass | THD of the 100 mVpp tone | -41.96 dBc | at most -35 dBc | met | at most -40 dBc | met |
| ff_hot_1v62_res_high_cap_low | hd3 | HD3 at 100 mVpp out | -47.8 dBc | at most -40 dBc | met | at most -45 dBc | met |
| ff_hot_1v62_res_high_cap_low | lowpass_sweep | Lowpass cutoff at code 0 | 406.2 kHz | at most 425 kHz | met |  |  |
| ff_hot_1v62_res_high_cap_low | lowpass_sweep | Lowpass cutoff at code 31 | 561.6 kHz | at least 575 kHz | **missed** |  |  |
| ff_hot_1v62_res_high_cap_low | lowpass_sweep | Largest lowpass trim step | 1.485 % | at most 1.5 % | met | at most 1.4 % | **missed** |
| ff_hot_1v62_res_high_cap_low | lowpass | Lowpass peaking over the DC gain, trimmed | 0.02102 dB | at most 0.5 dB | met | at most 0.1 dB | met |
| ff_hot_1v62_res_high_cap_low | lowpass | Lowpass DC gain over the gain at 2 MHz | 24.5 dB | at least 20 dB | met |  |  |
| ff_hot_1v62_res_high_cap_low | lowpass | Lowpass THD of the 100 mVpp tone at 167 kHz | -65.39 dBc | at most -35 dBc | met | at most -40 dBc | met |
| ff_hot_1v62_res_low_cap_high | core | Core rejection at a quarter and four times the centre | 17.46 dB | at least 12 dB | met |  |  |
| ff_hot_1v62_res_low_cap_high | ota | OTA g at code 0 | 48.15 uS |  |  |  |  |
| ff_hot_1v62_res_low_cap_high | ota | OTA g at code 31 | 64 uS |  |  |  |  |
| ff_hot_1v62_res_low_cap_high | startup | Bias settling after the supply ramps | 9.033 us | at most 50 us | met |  |  |
| ff_hot_1v62_res_low_cap_high | stability | Buffer phase margin, worst of codes 0, nominal and 31 | 83.78 deg | at least 45 deg | met |  |  |
| ff_hot_1v62_res_low_cap_high | stability | OTA1 follower phase margin | 71.53 deg | at least 45 deg | met |  |  |
| ff_hot_1v62_res_low_cap_high | stability | Replica-tail loop phase margin | 83.88 deg | at least 45 deg | met |  |  |
| ff_hot_1v62_res_low_cap_high | trim_sweep | Centre at code 0 | 848.2 kHz | at most 850 kHz | met |  |  |
| ff_hot_1v62_res_low_cap_high | trim_sweep | Centre at code 31 | 1137.6 kHz | at least 1150 kHz | **missed** |  |  |
| ff_hot_1v62_res_low_cap_high | trim_sweep | Largest trim step | 1.361 % | at most 1.5 % | met | at most 1.4 % | met |
| ff_hot_1v62_res_low_cap_high | trim | Centre at the nominal code against 1.000 MHz | -0.5085 % |  |  |  |  |
| ff_hot_1v62_res_low_cap_high | trim | Trim code | 14 |  |  |  |  |
| ff_hot_1v62_res_low_cap_high | trim | Trimmed centre from 1.000 MHz | 0.5085 % | at most 2 % | met | at most 1 % | met |
| ff_hot_1v62_res_low_cap_high | trim | Trimmed Q from 2 | 0.558 % | at most 5 % (stretch) | met |  |  |
| ff_hot_1v62_res_low_cap_high | bandpass | Rejection at a quarter and four times the centre | 17.46 dB | at least 12 dB | met |  |  |
| ff_hot_1v62_res_low_cap_high | bandpass | THD of the 100 mVpp tone | -44.37 dBc | at most -35 dBc | met | at most -40 dBc | met |
| ff_hot_1v62_res_low_cap_high | hd3 | HD3 at 100 mVpp out | -51.05 dBc | at most -40 dBc | met | at most -45 dBc | met |
| ff_hot_1v62_res_low_cap_high | lowpass_sweep | Lowpass cutoff at code 0 | 422 kHz | at most 425 kHz | met |  |  |
| ff_hot_1v62_res_low_cap_high | lowpass_sweep | Lowpass cutoff at code 31 | 567 kHz | at least 575 kHz | **missed** |  |  |
| ff_hot_1v62_res_low_cap_high | lowpass_sweep | Largest lowpass trim step | 1.371 % | at most 1.5 % | met | at most 1.4 % | met |
| ff_hot_1v62_res_low_cap_high | lowpass | Lowpass peaking over the DC gain, trimmed | 0.01457 dB | at most 0.5 dB | met | at most 0.1 dB | met |
| ff_hot_1v62_res_low_cap_high | lowpass | Lowpass DC gain over the gain at 2 MHz | 24.49 dB | at least 20 dB | met |  |  |
| ff_hot_1v62_res_low_cap_high | lowpass | Lowpass THD of the 100 mVpp tone at 167 kHz | -63.06 dBc | at most -35 dBc | met | at most -40 dBc | met |
| tt_res_high_cap_high | core | Core rejection at a quarter and four times the centre | 17.61 dB | at least 12 dB | met |  |  |
| tt_res_high_cap_high | ota | OTA g at code 0 | 38.88 uS |  |  |  |  |
| tt_res_high_cap_high | ota | OTA g at code 31 | 53.47 uS |  |  |  |  |
| tt_res_high_cap_high | startup | Bias settling after the supply ramps | 12.26 us | at most 50 us | met |  |  |
| tt_res_high_cap_high | stability | Buffer phase margin, worst of codes 0, nominal and 31 | 82.3 deg | at least 45 deg | met |  |  |
| tt_res_high_cap_high | stability | OTA1 follower phase margin | 70.92 deg | at least 45 deg | met |  |  |
| tt_res_high_cap_high | stability | Replica-tail loop phase margin | 83.75 deg | at least 45 deg | met |  |  |
| tt_res_high_cap_high | trim_sweep | Centre at code 0 | 675.1 kHz | at most 850 kHz | met |  |  |
| tt_res_high_cap_high | trim_sweep | Centre at code 31 | 927.4 kHz | at least 1150 kHz | **missed** |  |  |
| tt_res_high_cap_high | trim_sweep | Largest trim step | 1.455 % | at most 1.5 % | met | at most 1.4 % | **missed** |
| tt_res_high_cap_high | trim | Centre at the nominal code against 1.000 MHz | -19.87 % |  |  |  |  |
| tt_res_high_cap_high | trim | Trim code | 31 |  |  |  |  |
| tt_res_high_cap_high | trim | Trimmed centre from 1.000 MHz | 7.256 % | at most 2 % | **missed** | at most 1 % | **missed** |
| tt_res_high_cap_high | trim | Trimmed Q from 2 | 0.00519 % | at most 5 % (stretch) | met |  |  |
| tt_res_high_cap_high | bandpass | Rejection at a quarter and four times the centre | 17.58 dB | at least 12 dB | met |  |  |
| tt_res_high_cap_high | bandpass | THD of the 100 mVpp tone | -42.85 dBc | at most -35 dBc | met | at most -40 dBc | met |
| tt_res_high_cap_high | hd3 | HD3 at 100 mVpp out | -48.38 dBc | at most -40 dBc | met | at most -45 dBc | met |
| tt_res_high_cap_high | lowpass_sweep | Lowpass cutoff at code 0 | 335.8 kHz | at most 425 kHz | met |  |  |
| tt_res_high_cap_high | lowpass_sweep | Lowpass cutoff at code 31 | 462 kHz | at least 575 kHz | **missed** |  |  |
| tt_res_high_cap_high | lowpass_sweep | Largest lowpass trim step | 1.463 % | at most 1.5 % | met | at most 1.4 % | **missed** |
| tt_res_high_cap_high | lowpass | Lowpass peaking over the DC gain, trimmed | 0.01442 dB | at most 0.5 dB | met | at most 0.1 dB | met |
| tt_res_high_cap_high | lowpass | Lowpass DC gain over the gain at 2 MHz | 25.96 dB | at least 20 dB | met |  |  |
| tt_res_high_cap_high | lowpass | Lowpass THD of the 100 mVpp tone at 167 kHz | -62.38 dBc | at most -35 dBc | met | at most -40 dBc | met |
| tt_res_low_cap_low | core | Core rejection at a quarter and four times the centre | 17.63 dB | at least 12 dB | met |  |  |
| tt_res_low_cap_low | ota | OTA g at code 0 | 50.76 uS |  |  |  |  |
| tt_res_low_cap_low | ota | OTA g at code 31 | 67.86 uS |  |  |  |  |
| tt_res_low_cap_low | startup | Bias settling after the supply ramps | 7.433 us | at most 50 us | met |  |  |
| tt_res_low_cap_low | stability | Buffer phase margin, worst of codes 0, nominal and 31 | 78.2 deg | at least 45 deg | met |  |  |
| tt_res_low_cap_low | stability | OTA1 follower phase margin | 71.1 deg | at least 45 deg | met |  |  |
| tt_res_low_cap_low | stability | Replica-tail loop phase margin | 83.59 deg | at least 45 deg | met |  |  |
| tt_res_low_cap_low | trim_sweep | Centre at code 0 | 1101.8 kHz | at most 850 kHz | **missed** |  |  |
| tt_res_low_cap_low | trim_sweep | Centre at code 31 | 1470.8 kHz | at least 1150 kHz | met |  |  |
| tt_res_low_cap_low | trim_sweep | Largest trim step | 1.335 % | at most 1.5 % | met | at most 1.4 % | met |
| tt_res_low_cap_low | trim | Centre at the nominal code against 1.000 MHz | 28.86 % |  |  |  |  |
| tt_res_low_cap_low | trim | Trim code | 0 |  |  |  |  |
| tt_res_low_cap_low | trim | Trimmed centre from 1.000 MHz | 10.18 % | at most 2 % | **missed** | at most 1 % | **missed** |
| tt_res_low_cap_low | trim | Trimmed Q from 2 | 1.471 % | at most 5 % (stretch) | met |  |  |
| tt_res_low_cap_low | bandpass | Rejection at a quarter and four times the centre | 17.7 dB | at least 12 dB | met |  |  |
| tt_res_low_cap_low | bandpass | THD of the 100 mVpp tone | -40.48 dBc | at most -35 dBc | met | at most -40 dBc | met |
| tt_res_low_cap_low | hd3 | HD3 at 100 mVpp out | -45.63 dBc | at most -40 dBc | met | at most -45 dBc | met |
| tt_res_low_cap_low | lowpass_sweep | Lowpass cutoff at code 0 | 550.9 kHz | at most 425 kHz | **missed** |  |  |
| tt_res_low_cap_low | lowpass_sweep | Lowpass cutoff at code 31 | 737 kHz | at least 575 kHz | met |  |  |
| tt_res_low_cap_low | lowpass_sweep | Largest lowpass trim step | 1.346 % | at most 1.5 % | met | at most 1.4 % | met |
| tt_res_low_cap_low | lowpass | Lowpass peaking over the DC gain, trimmed | 0.02522 dB | at most 0.5 dB | met | at most 0.1 dB | met |
| tt_res_low_cap_low | lowpass | Lowpass DC gain over the gain at 2 MHz | 22.66 dB | at least 20 dB | met |  |  |
| tt_res_low_cap_low | lowpass | Lowpass THD of the 100 mVpp tone at 167 kHz | -60.39 dBc | at most -35 dBc | met | at most -40 dBc | met |

The whole run took 27 min 30 s.
