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

- Centre at code 0, at most 850 kHz: ss_cold_1v62 857.5 kHz, ss_cold_1v98 879.2 kHz, ss_hot_1v62 857.5 kHz, ss_hot_1v98 879.2 kHz, ss_cold_1v62_res_high_cap_low 853.5 kHz, ss_cold_1v62_res_low_cap_high 889.5 kHz, tt_res_low_cap_low 1102.7 kHz
- Lowpass cutoff at code 0, at most 425 kHz: ss_cold_1v62 427.8 kHz, ss_cold_1v98 438.5 kHz, ss_hot_1v62 427.8 kHz, ss_hot_1v98 438.5 kHz, ss_cold_1v62_res_high_cap_low 426.8 kHz, ss_cold_1v62_res_low_cap_high 442.9 kHz, tt_res_low_cap_low 551.3 kHz
- Centre at code 31, at least 1150 kHz: ff_hot_1v62 1114.5 kHz, ff_hot_1v98 1148.4 kHz, ff_cold_1v62 1114.5 kHz, ff_cold_1v98 1148.4 kHz, sf_cold_1v62 1135.4 kHz, fs_cold_1v62 1132.1 kHz, ff_hot_1v62_res_high_cap_low 1122.4 kHz, ff_hot_1v62_res_low_cap_high 1138.3 kHz, tt_res_high_cap_high 928 kHz
- Lowpass cutoff at code 31, at least 575 kHz: ff_hot_1v62 556.5 kHz, ff_hot_1v98 573 kHz, ff_cold_1v62 556.5 kHz, ff_cold_1v98 573 kHz, sf_cold_1v62 566.7 kHz, fs_cold_1v62 566 kHz, ff_hot_1v62_res_high_cap_low 561.8 kHz, ff_hot_1v62_res_low_cap_high 567.2 kHz, tt_res_high_cap_high 462.2 kHz
- Trimmed centre from 1.000 MHz, at most 2 %: tt_res_high_cap_high 7.197 %, tt_res_low_cap_low 10.27 %

## Targets missed

- Centre at code 0, at most 845 kHz: tt 849.3 kHz
- Centre at code 31, at least 1155 kHz: tt 1152.4 kHz
- Largest trim step, at most 1.4 %: tt 1.404 %, ff_hot_1v62 1.436 %, ff_hot_1v98 1.431 %, ff_cold_1v62 1.436 %, ff_cold_1v98 1.431 %, sf_cold_1v62 1.402 %, ss_cold_1v62_res_high_cap_low 1.425 %, ff_hot_1v62_res_high_cap_low 1.475 %, tt_res_high_cap_high 1.455 %
- Largest lowpass trim step, at most 1.4 %: tt 1.413 %, ff_hot_1v62 1.435 %, ff_hot_1v98 1.44 %, ff_cold_1v62 1.435 %, ff_cold_1v98 1.44 %, sf_cold_1v62 1.408 %, fs_cold_1v62 1.408 %, ss_cold_1v62_res_high_cap_low 1.434 %, ff_hot_1v62_res_high_cap_low 1.485 %, tt_res_high_cap_high 1.463 %
- THD of the 100 mVpp tone, at most -40 dBc: ss_cold_1v62 -37.18 dBc, ff_cold_1v62 -37.21 dBc, sf_cold_1v62 -37.21 dBc, fs_cold_1v62 -37.35 dBc, ss_cold_1v62_res_high_cap_low -36.26 dBc, ss_cold_1v62_res_low_cap_high -38.1 dBc
- HD3 at 100 mVpp out, at most -45 dBc: ss_cold_1v62 -44.5 dBc, ss_cold_1v98 -44.38 dBc, ff_cold_1v62 -43.84 dBc, ff_cold_1v98 -43.67 dBc, sf_cold_1v62 -44.16 dBc, fs_cold_1v62 -44.2 dBc, ss_cold_1v62_res_high_cap_low -43.04 dBc
- Trimmed centre from 1.000 MHz, at most 1 %: tt_res_high_cap_high 7.197 %, tt_res_low_cap_low 10.27 %

## Spread

| Bench | Figure | Least | Greatest |
|---|---|---|---|
| core | Core rejection at a quarter and four times the centre | 17.44 dB at ff_hot_1v62_res_low_cap_high | 17.69 dB at ss_cold_1v62_res_high_cap_low |
| ota | OTA g at code 0 | 36.96 uS at ff_hot_1v62_res_high_cap_low | 51.57 uS at ss_cold_1v62_res_low_cap_high |
| ota | OTA g at code 31 | 50.8 uS at ff_hot_1v62_res_high_cap_low | 68.64 uS at ss_cold_1v62_res_low_cap_high |
| startup | Bias settling after the supply ramps | 0 us at tt | 0 us at tt |
| stability | Buffer phase margin | 82.37 deg at ss_cold_1v62_res_high_cap_low | 89.89 deg at tt_res_high_cap_high |
| stability | OTA1 follower phase margin | 69.92 deg at ff_cold_1v98 | 71.71 deg at ss_hot_1v62 |
| stability | Replica-tail loop phase margin | 83.53 deg at ss_cold_1v98 | 83.89 deg at ff_hot_1v62_res_high_cap_low |
| trim_sweep | Centre at code 0 | 675.5 kHz at tt_res_high_cap_high | 1102.7 kHz at tt_res_low_cap_low |
| trim_sweep | Centre at code 31 | 928 kHz at tt_res_high_cap_high | 1472.1 kHz at tt_res_low_cap_low |
| trim_sweep | Largest trim step | 1.303 % at ss_cold_1v62_res_low_cap_high | 1.475 % at ff_hot_1v62_res_high_cap_low |
| trim | Centre at the nominal code against 1.000 MHz | -19.82 % at tt_res_high_cap_high | 28.97 % at tt_res_low_cap_low |
| trim | Trim code | 0 at tt_res_low_cap_low | 31 at tt_res_high_cap_high |
| trim | Trimmed centre from 1.000 MHz | 0.1124 % at ss_cold_1v62_res_high_cap_low | 10.27 % at tt_res_low_cap_low |
| trim | Trimmed Q from 2 | 0.05198 % at sf_cold_1v62 | 0.9377 % at tt_res_low_cap_low |
| bandpass | Rejection at a quarter and four times the centre | 17.44 dB at ff_hot_1v62_res_low_cap_high | 17.66 dB at ss_cold_1v62_res_high_cap_low |
| bandpass | THD of the 100 mVpp tone | -46.28 dBc at ss_hot_1v98 | -36.26 dBc at ss_cold_1v62_res_high_cap_low |
| hd3 | HD3 at 100 mVpp out | -51 dBc at ff_hot_1v62_res_low_cap_high | -43.04 dBc at ss_cold_1v62_res_high_cap_low |
| lowpass_sweep | Lowpass cutoff at code 0 | 336 kHz at tt_res_high_cap_high | 551.3 kHz at tt_res_low_cap_low |
| lowpass_sweep | Lowpass cutoff at code 31 | 462.2 kHz at tt_res_high_cap_high | 737.3 kHz at tt_res_low_cap_low |
| lowpass_sweep | Largest lowpass trim step | 1.311 % at ss_cold_1v62_res_low_cap_high | 1.485 % at ff_hot_1v62_res_high_cap_low |
| lowpass | Lowpass peaking over the DC gain, trimmed | 0.01404 dB at tt_res_high_cap_high | 0.0244 dB at tt_res_low_cap_low |
| lowpass | Lowpass DC gain over the gain at 2 MHz | 22.67 dB at tt_res_low_cap_low | 25.97 dB at tt_res_high_cap_high |
| lowpass | Lowpass THD of the 100 mVpp tone at 167 kHz | -67.33 dBc at ss_hot_1v98 | -58.56 dBc at ff_cold_1v98 |

## Record

| Crossing | Bench | Figure | Value | Limit | Limit met | Target | Target met |
|---|---|---|---|---|---|---|---|
| tt | core | Core rejection at a quarter and four times the centre | 17.62 dB | at least 12 dB | met |  |  |
| tt | ota | OTA g at code 0 | 43.85 uS |  |  |  |  |
| tt | ota | OTA g at code 31 | 59.57 uS |  |  |  |  |
| tt | startup | Bias settling after the supply ramps | 0 us | at most 50 us | met |  |  |
| tt | stability | Buffer phase margin | 87.74 deg | at least 45 deg | met |  |  |
| tt | stability | OTA1 follower phase margin | 70.73 deg | at least 45 deg | met |  |  |
| tt | stability | Replica-tail loop phase margin | 83.67 deg | at least 45 deg | met |  |  |
| tt | trim_sweep | Centre at code 0 | 849.3 kHz | at most 850 kHz | met | at most 845 kHz | **missed** |
| tt | trim_sweep | Centre at code 31 | 1152.4 kHz | at least 1150 kHz | met | at least 1155 kHz | **missed** |
| tt | trim_sweep | Largest trim step | 1.404 % | at most 1.5 % | met | at most 1.4 % | **missed** |
| tt | trim | Centre at the nominal code against 1.000 MHz | 0.1668 % |  |  |  |  |
| tt | trim | Trim code | 14 | at least 8 and at most 23 | met |  |  |
| tt | trim | Trimmed centre from 1.000 MHz | 0.1668 % | at most 2 % | met | at most 1 % | met |
| tt | trim | Trimmed Q from 2 | 0.3034 % | at most 5 % (stretch) | met |  |  |
| tt | bandpass | Rejection at a quarter and four times the centre | 17.61 dB | at least 12 dB | met |  |  |
| tt | bandpass | THD of the 100 mVpp tone | -41.95 dBc | at most -35 dBc | met | at most -40 dBc | met |
| tt | hd3 | HD3 at 100 mVpp out | -46.85 dBc | at most -40 dBc | met | at most -45 dBc | met |
| tt | lowpass_sweep | Lowpass cutoff at code 0 | 423.4 kHz | at most 425 kHz | met |  |  |
| tt | lowpass_sweep | Lowpass cutoff at code 31 | 575.4 kHz | at least 575 kHz | met |  |  |
| tt | lowpass_sweep | Largest lowpass trim step | 1.413 % | at most 1.5 % | met | at most 1.4 % | **missed** |
| tt | lowpass | Lowpass peaking over the DC gain, trimmed | 0.01844 dB | at most 0.5 dB | met | at most 0.1 dB | met |
| tt | lowpass | Lowpass DC gain over the gain at 2 MHz | 24.51 dB | at least 20 dB | met |  |  |
| tt | lowpass | Lowpass THD of the 100 mVpp tone at 167 kHz | -62.44 dBc | at most -35 dBc | met | at most -40 dBc | met |
| ss_cold_1v62 | core | Core rejection at a quarter and four times the centre | 17.63 dB | at least 12 dB | met |  |  |
| ss_cold_1v62 | ota | OTA g at code 0 | 44.47 uS |  |  |  |  |
| ss_cold_1v62 | ota | OTA g at code 31 | 60.29 uS |  |  |  |  |
| ss_cold_1v62 | startup | Bias settling after the supply ramps | 0 us | at most 50 us | met |  |  |
| ss_cold_1v62 | stability | Buffer phase margin | 84.55 deg | at least 45 deg | met |  |  |
| ss_cold_1v62 | stability | OTA1 follower phase margin | 71.25 deg | at least 45 deg | met |  |  |
| ss_cold_1v62 | stability | Replica-tail loop phase margin | 83.54 deg | at least 45 deg | met |  |  |
| ss_cold_1v62 | trim_sweep | Centre at code 0 | 857.5 kHz | at most 850 kHz | **missed** |  |  |
| ss_cold_1v62 | trim_sweep | Centre at code 31 | 1152.7 kHz | at least 1150 kHz | met |  |  |
| ss_cold_1v62 | trim_sweep | Largest trim step | 1.373 % | at most 1.5 % | met | at most 1.4 % | met |
| ss_cold_1v62 | trim | Centre at the nominal code against 1.000 MHz | 0.7155 % |  |  |  |  |
| ss_cold_1v62 | trim | Trim code | 13 |  |  |  |  |
| ss_cold_1v62 | trim | Trimmed centre from 1.000 MHz | 0.255 % | at most 2 % | met | at most 1 % | met |
| ss_cold_1v62 | trim | Trimmed Q from 2 | 0.1102 % | at most 5 % (stretch) | met |  |  |
| ss_cold_1v62 | bandpass | Rejection at a quarter and four times the centre | 17.6 dB | at least 12 dB | met |  |  |
| ss_cold_1v62 | bandpass | THD of the 100 mVpp tone | -37.18 dBc | at most -35 dBc | met | at most -40 dBc | **missed** |
| ss_cold_1v62 | hd3 | HD3 at 100 mVpp out | -44.5 dBc | at most -40 dBc | met | at most -45 dBc | **missed** |
| ss_cold_1v62 | lowpass_sweep | Lowpass cutoff at code 0 | 427.8 kHz | at most 425 kHz | **missed** |  |  |
| ss_cold_1v62 | lowpass_sweep | Lowpass cutoff at code 31 | 576.1 kHz | at least 575 kHz | met |  |  |
| ss_cold_1v62 | lowpass_sweep | Largest lowpass trim step | 1.381 % | at most 1.5 % | met | at most 1.4 % | met |
| ss_cold_1v62 | lowpass | Lowpass peaking over the DC gain, trimmed | 0.01955 dB | at most 0.5 dB | met | at most 0.1 dB | met |
| ss_cold_1v62 | lowpass | Lowpass DC gain over the gain at 2 MHz | 24.44 dB | at least 20 dB | met |  |  |
| ss_cold_1v62 | lowpass | Lowpass THD of the 100 mVpp tone at 167 kHz | -59.56 dBc | at most -35 dBc | met | at most -40 dBc | met |
| ss_cold_1v98 | core | Core rejection at a quarter and four times the centre | 17.62 dB | at least 12 dB | met |  |  |
| ss_cold_1v98 | ota | OTA g at code 0 | 45.7 uS |  |  |  |  |
| ss_cold_1v98 | ota | OTA g at code 31 | 62.27 uS |  |  |  |  |
| ss_cold_1v98 | startup | Bias settling after the supply ramps | 0 us | at most 50 us | met |  |  |
| ss_cold_1v98 | stability | Buffer phase margin | 87.77 deg | at least 45 deg | met |  |  |
| ss_cold_1v98 | stability | OTA1 follower phase margin | 70.35 deg | at least 45 deg | met |  |  |
| ss_cold_1v98 | stability | Replica-tail loop phase margin | 83.53 deg | at least 45 deg | met |  |  |
| ss_cold_1v98 | trim_sweep | Centre at code 0 | 879.2 kHz | at most 850 kHz | **missed** |  |  |
| ss_cold_1v98 | trim_sweep | Centre at code 31 | 1186.6 kHz | at least 1150 kHz | met |  |  |
| ss_cold_1v98 | trim_sweep | Largest trim step | 1.379 % | at most 1.5 % | met | at most 1.4 % | met |
| ss_cold_1v98 | trim | Centre at the nominal code against 1.000 MHz | 3.393 % |  |  |  |  |
| ss_cold_1v98 | trim | Trim code | 11 |  |  |  |  |
| ss_cold_1v98 | trim | Trimmed centre from 1.000 MHz | 0.3299 % | at most 2 % | met | at most 1 % | met |
| ss_cold_1v98 | trim | Trimmed Q from 2 | 0.5879 % | at most 5 % (stretch) | met |  |  |
| ss_cold_1v98 | bandpass | Rejection at a quarter and four times the centre | 17.65 dB | at least 12 dB | met |  |  |
| ss_cold_1v98 | bandpass | THD of the 100 mVpp tone | -40.56 dBc | at most -35 dBc | met | at most -40 dBc | met |
| ss_cold_1v98 | hd3 | HD3 at 100 mVpp out | -44.38 dBc | at most -40 dBc | met | at most -45 dBc | **missed** |
| ss_cold_1v98 | lowpass_sweep | Lowpass cutoff at code 0 | 438.5 kHz | at most 425 kHz | **missed** |  |  |
| ss_cold_1v98 | lowpass_sweep | Lowpass cutoff at code 31 | 592.5 kHz | at least 575 kHz | met |  |  |
| ss_cold_1v98 | lowpass_sweep | Largest lowpass trim step | 1.387 % | at most 1.5 % | met | at most 1.4 % | met |
| ss_cold_1v98 | lowpass | Lowpass peaking over the DC gain, trimmed | 0.01939 dB | at most 0.5 dB | met | at most 0.1 dB | met |
| ss_cold_1v98 | lowpass | Lowpass DC gain over the gain at 2 MHz | 24.5 dB | at least 20 dB | met |  |  |
| ss_cold_1v98 | lowpass | Lowpass THD of the 100 mVpp tone at 167 kHz | -58.65 dBc | at most -35 dBc | met | at most -40 dBc | met |
| ss_hot_1v62 | core | Core rejection at a quarter and four times the centre | 17.5 dB | at least 12 dB | met |  |  |
| ss_hot_1v62 | ota | OTA g at code 0 | 43.64 uS |  |  |  |  |
| ss_hot_1v62 | ota | OTA g at code 31 | 58.14 uS |  |  |  |  |
| ss_hot_1v62 | startup | Bias settling after the supply ramps | 0 us | at most 50 us | met |  |  |
| ss_hot_1v62 | stability | Buffer phase margin | 85.71 deg | at least 45 deg | met |  |  |
| ss_hot_1v62 | stability | OTA1 follower phase margin | 71.71 deg | at least 45 deg | met |  |  |
| ss_hot_1v62 | stability | Replica-tail loop phase margin | 83.72 deg | at least 45 deg | met |  |  |
| ss_hot_1v62 | trim_sweep | Centre at code 0 | 857.5 kHz | at most 850 kHz | **missed** |  |  |
| ss_hot_1v62 | trim_sweep | Centre at code 31 | 1152.7 kHz | at least 1150 kHz | met |  |  |
| ss_hot_1v62 | trim_sweep | Largest trim step | 1.373 % | at most 1.5 % | met | at most 1.4 % | met |
| ss_hot_1v62 | trim | Centre at the nominal code against 1.000 MHz | 0.7155 % |  |  |  |  |
| ss_hot_1v62 | trim | Trim code | 13 |  |  |  |  |
| ss_hot_1v62 | trim | Trimmed centre from 1.000 MHz | 0.255 % | at most 2 % | met | at most 1 % | met |
| ss_hot_1v62 | trim | Trimmed Q from 2 | 0.1102 % | at most 5 % (stretch) | met |  |  |
| ss_hot_1v62 | bandpass | Rejection at a quarter and four times the centre | 17.5 dB | at least 12 dB | met |  |  |
| ss_hot_1v62 | bandpass | THD of the 100 mVpp tone | -43.4 dBc | at most -35 dBc | met | at most -40 dBc | met |
| ss_hot_1v62 | hd3 | HD3 at 100 mVpp out | -50.37 dBc | at most -40 dBc | met | at most -45 dBc | met |
| ss_hot_1v62 | lowpass_sweep | Lowpass cutoff at code 0 | 427.8 kHz | at most 425 kHz | **missed** |  |  |
| ss_hot_1v62 | lowpass_sweep | Lowpass cutoff at code 31 | 576.1 kHz | at least 575 kHz | met |  |  |
| ss_hot_1v62 | lowpass_sweep | Largest lowpass trim step | 1.381 % | at most 1.5 % | met | at most 1.4 % | met |
| ss_hot_1v62 | lowpass | Lowpass peaking over the DC gain, trimmed | 0.01783 dB | at most 0.5 dB | met | at most 0.1 dB | met |
| ss_hot_1v62 | lowpass | Lowpass DC gain over the gain at 2 MHz | 24.58 dB | at least 20 dB | met |  |  |
| ss_hot_1v62 | lowpass | Lowpass THD of the 100 mVpp tone at 167 kHz | -65.32 dBc | at most -35 dBc | met | at most -40 dBc | met |
| ss_hot_1v98 | core | Core rejection at a quarter and four times the centre | 17.59 dB | at least 12 dB | met |  |  |
| ss_hot_1v98 | ota | OTA g at code 0 | 44.65 uS |  |  |  |  |
| ss_hot_1v98 | ota | OTA g at code 31 | 59.93 uS |  |  |  |  |
| ss_hot_1v98 | startup | Bias settling after the supply ramps | 0 us | at most 50 us | met |  |  |
| ss_hot_1v98 | stability | Buffer phase margin | 87.58 deg | at least 45 deg | met |  |  |
| ss_hot_1v98 | stability | OTA1 follower phase margin | 70.92 deg | at least 45 deg | met |  |  |
| ss_hot_1v98 | stability | Replica-tail loop phase margin | 83.71 deg | at least 45 deg | met |  |  |
| ss_hot_1v98 | trim_sweep | Centre at code 0 | 879.2 kHz | at most 850 kHz | **missed** |  |  |
| ss_hot_1v98 | trim_sweep | Centre at code 31 | 1186.6 kHz | at least 1150 kHz | met |  |  |
| ss_hot_1v98 | trim_sweep | Largest trim step | 1.379 % | at most 1.5 % | met | at most 1.4 % | met |
| ss_hot_1v98 | trim | Centre at the nominal code against 1.000 MHz | 3.393 % |  |  |  |  |
| ss_hot_1v98 | trim | Trim code | 11 |  |  |  |  |
| ss_hot_1v98 | trim | Trimmed centre from 1.000 MHz | 0.3299 % | at most 2 % | met | at most 1 % | met |
| ss_hot_1v98 | trim | Trimmed Q from 2 | 0.5879 % | at most 5 % (stretch) | met |  |  |
| ss_hot_1v98 | bandpass | Rejection at a quarter and four times the centre | 17.58 dB | at least 12 dB | met |  |  |
| ss_hot_1v98 | bandpass | THD of the 100 mVpp tone | -46.28 dBc | at most -35 dBc | met | at most -40 dBc | met |
| ss_hot_1v98 | hd3 | HD3 at 100 mVpp out | -50.27 dBc | at most -40 dBc | met | at most -45 dBc | met |
| ss_hot_1v98 | lowpass_sweep | Lowpass cutoff at code 0 | 438.5 kHz | at most 425 kHz | **missed** |  |  |
| ss_hot_1v98 | lowpass_sweep | Lowpass cutoff at code 31 | 592.5 kHz | at least 575 kHz | met |  |  |
| ss_hot_1v98 | lowpass_sweep | Largest lowpass trim step | 1.387 % | at most 1.5 % | met | at most 1.4 % | met |
| ss_hot_1v98 | lowpass | Lowpass peaking over the DC gain, trimmed | 0.01788 dB | at most 0.5 dB | met | at most 0.1 dB | met |
| ss_hot_1v98 | lowpass | Lowpass DC gain over the gain at 2 MHz | 24.46 dB | at least 20 dB | met |  |  |
| ss_hot_1v98 | lowpass | Lowpass THD of the 100 mVpp tone at 167 kHz | -67.33 dBc | at most -35 dBc | met | at most -40 dBc | met |
| ff_hot_1v62 | core | Core rejection at a quarter and four times the centre | 17.47 dB | at least 12 dB | met |  |  |
| ff_hot_1v62 | ota | OTA g at code 0 | 41.65 uS |  |  |  |  |
| ff_hot_1v62 | ota | OTA g at code 31 | 56.45 uS |  |  |  |  |
| ff_hot_1v62 | startup | Bias settling after the supply ramps | 0 us | at most 50 us | met |  |  |
| ff_hot_1v62 | stability | Buffer phase margin | 87.56 deg | at least 45 deg | met |  |  |
| ff_hot_1v62 | stability | OTA1 follower phase margin | 71.24 deg | at least 45 deg | met |  |  |
| ff_hot_1v62 | stability | Replica-tail loop phase margin | 83.88 deg | at least 45 deg | met |  |  |
| ff_hot_1v62 | trim_sweep | Centre at code 0 | 817.6 kHz | at most 850 kHz | met |  |  |
| ff_hot_1v62 | trim_sweep | Centre at code 31 | 1114.5 kHz | at least 1150 kHz | **missed** |  |  |
| ff_hot_1v62 | trim_sweep | Largest trim step | 1.436 % | at most 1.5 % | met | at most 1.4 % | **missed** |
| ff_hot_1v62 | trim | Centre at the nominal code against 1.000 MHz | -3.312 % |  |  |  |  |
| ff_hot_1v62 | trim | Trim code | 18 |  |  |  |  |
| ff_hot_1v62 | trim | Trimmed centre from 1.000 MHz | 0.4664 % | at most 2 % | met | at most 1 % | met |
| ff_hot_1v62 | trim | Trimmed Q from 2 | 0.203 % | at most 5 % (stretch) | met |  |  |
| ff_hot_1v62 | bandpass | Rejection at a quarter and four times the centre | 17.49 dB | at least 12 dB | met |  |  |
| ff_hot_1v62 | bandpass | THD of the 100 mVpp tone | -43.22 dBc | at most -35 dBc | met | at most -40 dBc | met |
| ff_hot_1v62 | hd3 | HD3 at 100 mVpp out | -49.56 dBc | at most -40 dBc | met | at most -45 dBc | met |
| ff_hot_1v62 | lowpass_sweep | Lowpass cutoff at code 0 | 407.6 kHz | at most 425 kHz | met |  |  |
| ff_hot_1v62 | lowpass_sweep | Lowpass cutoff at code 31 | 556.5 kHz | at least 575 kHz | **missed** |  |  |
| ff_hot_1v62 | lowpass_sweep | Largest lowpass trim step | 1.435 % | at most 1.5 % | met | at most 1.4 % | **missed** |
| ff_hot_1v62 | lowpass | Lowpass peaking over the DC gain, trimmed | 0.01684 dB | at most 0.5 dB | met | at most 0.1 dB | met |
| ff_hot_1v62 | lowpass | Lowpass DC gain over the gain at 2 MHz | 24.46 dB | at least 20 dB | met |  |  |
| ff_hot_1v62 | lowpass | Lowpass THD of the 100 mVpp tone at 167 kHz | -63.46 dBc | at most -35 dBc | met | at most -40 dBc | met |
| ff_hot_1v98 | core | Core rejection at a quarter and four times the centre | 17.57 dB | at least 12 dB | met |  |  |
| ff_hot_1v98 | ota | OTA g at code 0 | 42.7 uS |  |  |  |  |
| ff_hot_1v98 | ota | OTA g at code 31 | 58.1 uS |  |  |  |  |
| ff_hot_1v98 | startup | Bias settling after the supply ramps | 0 us | at most 50 us | met |  |  |
| ff_hot_1v98 | stability | Buffer phase margin | 88.8 deg | at least 45 deg | met |  |  |
| ff_hot_1v98 | stability | OTA1 follower phase margin | 70.41 deg | at least 45 deg | met |  |  |
| ff_hot_1v98 | stability | Replica-tail loop phase margin | 83.87 deg | at least 45 deg | met |  |  |
| ff_hot_1v98 | trim_sweep | Centre at code 0 | 840.4 kHz | at most 850 kHz | met |  |  |
| ff_hot_1v98 | trim_sweep | Centre at code 31 | 1148.4 kHz | at least 1150 kHz | **missed** |  |  |
| ff_hot_1v98 | trim_sweep | Largest trim step | 1.431 % | at most 1.5 % | met | at most 1.4 % | **missed** |
| ff_hot_1v98 | trim | Centre at the nominal code against 1.000 MHz | -0.5437 % |  |  |  |  |
| ff_hot_1v98 | trim | Trim code | 15 |  |  |  |  |
| ff_hot_1v98 | trim | Trimmed centre from 1.000 MHz | 0.4525 % | at most 2 % | met | at most 1 % | met |
| ff_hot_1v98 | trim | Trimmed Q from 2 | 0.482 % | at most 5 % (stretch) | met |  |  |
| ff_hot_1v98 | bandpass | Rejection at a quarter and four times the centre | 17.58 dB | at least 12 dB | met |  |  |
| ff_hot_1v98 | bandpass | THD of the 100 mVpp tone | -45.62 dBc | at most -35 dBc | met | at most -40 dBc | met |
| ff_hot_1v98 | hd3 | HD3 at 100 mVpp out | -49.27 dBc | at most -40 dBc | met | at most -45 dBc | met |
| ff_hot_1v98 | lowpass_sweep | Lowpass cutoff at code 0 | 418.7 kHz | at most 425 kHz | met |  |  |
| ff_hot_1v98 | lowpass_sweep | Lowpass cutoff at code 31 | 573 kHz | at least 575 kHz | **missed** |  |  |
| ff_hot_1v98 | lowpass_sweep | Largest lowpass trim step | 1.44 % | at most 1.5 % | met | at most 1.4 % | **missed** |
| ff_hot_1v98 | lowpass | Lowpass peaking over the DC gain, trimmed | 0.01705 dB | at most 0.5 dB | met | at most 0.1 dB | met |
| ff_hot_1v98 | lowpass | Lowpass DC gain over the gain at 2 MHz | 24.45 dB | at least 20 dB | met |  |  |
| ff_hot_1v98 | lowpass | Lowpass THD of the 100 mVpp tone at 167 kHz | -65.84 dBc | at most -35 dBc | met | at most -40 dBc | met |
| ff_cold_1v62 | core | Core rejection at a quarter and four times the centre | 17.56 dB | at least 12 dB | met |  |  |
| ff_cold_1v62 | ota | OTA g at code 0 | 42.3 uS |  |  |  |  |
| ff_cold_1v62 | ota | OTA g at code 31 | 58.15 uS |  |  |  |  |
| ff_cold_1v62 | startup | Bias settling after the supply ramps | 0 us | at most 50 us | met |  |  |
| ff_cold_1v62 | stability | Buffer phase margin | 87.46 deg | at least 45 deg | met |  |  |
| ff_cold_1v62 | stability | OTA1 follower phase margin | 70.8 deg | at least 45 deg | met |  |  |
| ff_cold_1v62 | stability | Replica-tail loop phase margin | 83.66 deg | at least 45 deg | met |  |  |
| ff_cold_1v62 | trim_sweep | Centre at code 0 | 817.6 kHz | at most 850 kHz | met |  |  |
| ff_cold_1v62 | trim_sweep | Centre at code 31 | 1114.5 kHz | at least 1150 kHz | **missed** |  |  |
| ff_cold_1v62 | trim_sweep | Largest trim step | 1.436 % | at most 1.5 % | met | at most 1.4 % | **missed** |
| ff_cold_1v62 | trim | Centre at the nominal code against 1.000 MHz | -3.312 % |  |  |  |  |
| ff_cold_1v62 | trim | Trim code | 18 |  |  |  |  |
| ff_cold_1v62 | trim | Trimmed centre from 1.000 MHz | 0.4664 % | at most 2 % | met | at most 1 % | met |
| ff_cold_1v62 | trim | Trimmed Q from 2 | 0.203 % | at most 5 % (stretch) | met |  |  |
| ff_cold_1v62 | bandpass | Rejection at a quarter and four times the centre | 17.6 dB | at least 12 dB | met |  |  |
| ff_cold_1v62 | bandpass | THD of the 100 mVpp tone | -37.21 dBc | at most -35 dBc | met | at most -40 dBc | **missed** |
| ff_cold_1v62 | hd3 | HD3 at 100 mVpp out | -43.84 dBc | at most -40 dBc | met | at most -45 dBc | **missed** |
| ff_cold_1v62 | lowpass_sweep | Lowpass cutoff at code 0 | 407.6 kHz | at most 425 kHz | met |  |  |
| ff_cold_1v62 | lowpass_sweep | Lowpass cutoff at code 31 | 556.5 kHz | at least 575 kHz | **missed** |  |  |
| ff_cold_1v62 | lowpass_sweep | Largest lowpass trim step | 1.435 % | at most 1.5 % | met | at most 1.4 % | **missed** |
| ff_cold_1v62 | lowpass | Lowpass peaking over the DC gain, trimmed | 0.01887 dB | at most 0.5 dB | met | at most 0.1 dB | met |
| ff_cold_1v62 | lowpass | Lowpass DC gain over the gain at 2 MHz | 24.52 dB | at least 20 dB | met |  |  |
| ff_cold_1v62 | lowpass | Lowpass THD of the 100 mVpp tone at 167 kHz | -58.97 dBc | at most -35 dBc | met | at most -40 dBc | met |
| ff_cold_1v98 | core | Core rejection at a quarter and four times the centre | 17.67 dB | at least 12 dB | met |  |  |
| ff_cold_1v98 | ota | OTA g at code 0 | 43.6 uS |  |  |  |  |
| ff_cold_1v98 | ota | OTA g at code 31 | 60.08 uS |  |  |  |  |
| ff_cold_1v98 | startup | Bias settling after the supply ramps | 0 us | at most 50 us | met |  |  |
| ff_cold_1v98 | stability | Buffer phase margin | 88.88 deg | at least 45 deg | met |  |  |
| ff_cold_1v98 | stability | OTA1 follower phase margin | 69.92 deg | at least 45 deg | met |  |  |
| ff_cold_1v98 | stability | Replica-tail loop phase margin | 83.65 deg | at least 45 deg | met |  |  |
| ff_cold_1v98 | trim_sweep | Centre at code 0 | 840.4 kHz | at most 850 kHz | met |  |  |
| ff_cold_1v98 | trim_sweep | Centre at code 31 | 1148.4 kHz | at least 1150 kHz | **missed** |  |  |
| ff_cold_1v98 | trim_sweep | Largest trim step | 1.431 % | at most 1.5 % | met | at most 1.4 % | **missed** |
| ff_cold_1v98 | trim | Centre at the nominal code against 1.000 MHz | -0.5437 % |  |  |  |  |
| ff_cold_1v98 | trim | Trim code | 15 |  |  |  |  |
| ff_cold_1v98 | trim | Trimmed centre from 1.000 MHz | 0.4525 % | at most 2 % | met | at most 1 % | met |
| ff_cold_1v98 | trim | Trimmed Q from 2 | 0.482 % | at most 5 % (stretch) | met |  |  |
| ff_cold_1v98 | bandpass | Rejection at a quarter and four times the centre | 17.65 dB | at least 12 dB | met |  |  |
| ff_cold_1v98 | bandpass | THD of the 100 mVpp tone | -40.29 dBc | at most -35 dBc | met | at most -40 dBc | met |
| ff_cold_1v98 | hd3 | HD3 at 100 mVpp out | -43.67 dBc | at most -40 dBc | met | at most -45 dBc | **missed** |
| ff_cold_1v98 | lowpass_sweep | Lowpass cutoff at code 0 | 418.7 kHz | at most 425 kHz | met |  |  |
| ff_cold_1v98 | lowpass_sweep | Lowpass cutoff at code 31 | 573 kHz | at least 575 kHz | **missed** |  |  |
| ff_cold_1v98 | lowpass_sweep | Largest lowpass trim step | 1.44 % | at most 1.5 % | met | at most 1.4 % | **missed** |
| ff_cold_1v98 | lowpass | Lowpass peaking over the DC gain, trimmed | 0.01884 dB | at most 0.5 dB | met | at most 0.1 dB | met |
| ff_cold_1v98 | lowpass | Lowpass DC gain over the gain at 2 MHz | 24.49 dB | at least 20 dB | met |  |  |
| ff_cold_1v98 | lowpass | Lowpass THD of the 100 mVpp tone at 167 kHz | -58.56 dBc | at most -35 dBc | met | at most -40 dBc | met |
| sf_cold_1v62 | core | Core rejection at a quarter and four times the centre | 17.55 dB | at least 12 dB | met |  |  |
| sf_cold_1v62 | ota | OTA g at code 0 | 43.42 uS |  |  |  |  |
| sf_cold_1v62 | ota | OTA g at code 31 | 59.14 uS |  |  |  |  |
| sf_cold_1v62 | startup | Bias settling after the supply ramps | 0 us | at most 50 us | met |  |  |
| sf_cold_1v62 | stability | Buffer phase margin | 86.01 deg | at least 45 deg | met |  |  |
| sf_cold_1v62 | stability | OTA1 follower phase margin | 70.79 deg | at least 45 deg | met |  |  |
| sf_cold_1v62 | stability | Replica-tail loop phase margin | 83.66 deg | at least 45 deg | met |  |  |
| sf_cold_1v62 | trim_sweep | Centre at code 0 | 838.6 kHz | at most 850 kHz | met |  |  |
| sf_cold_1v62 | trim_sweep | Centre at code 31 | 1135.4 kHz | at least 1150 kHz | **missed** |  |  |
| sf_cold_1v62 | trim_sweep | Largest trim step | 1.402 % | at most 1.5 % | met | at most 1.4 % | **missed** |
| sf_cold_1v62 | trim | Centre at the nominal code against 1.000 MHz | -1.134 % |  |  |  |  |
| sf_cold_1v62 | trim | Trim code | 15 |  |  |  |  |
| sf_cold_1v62 | trim | Trimmed centre from 1.000 MHz | 0.1713 % | at most 2 % | met | at most 1 % | met |
| sf_cold_1v62 | trim | Trimmed Q from 2 | 0.05198 % | at most 5 % (stretch) | met |  |  |
| sf_cold_1v62 | bandpass | Rejection at a quarter and four times the centre | 17.6 dB | at least 12 dB | met |  |  |
| sf_cold_1v62 | bandpass | THD of the 100 mVpp tone | -37.21 dBc | at most -35 dBc | met | at most -40 dBc | **missed** |
| sf_cold_1v62 | hd3 | HD3 at 100 mVpp out | -44.16 dBc | at most -40 dBc | met | at most -45 dBc | **missed** |
| sf_cold_1v62 | lowpass_sweep | Lowpass cutoff at code 0 | 418.2 kHz | at most 425 kHz | met |  |  |
| sf_cold_1v62 | lowpass_sweep | Lowpass cutoff at code 31 | 566.7 kHz | at least 575 kHz | **missed** |  |  |
| sf_cold_1v62 | lowpass_sweep | Largest lowpass trim step | 1.408 % | at most 1.5 % | met | at most 1.4 % | **missed** |
| sf_cold_1v62 | lowpass | Lowpass peaking over the DC gain, trimmed | 0.01942 dB | at most 0.5 dB | met | at most 0.1 dB | met |
| sf_cold_1v62 | lowpass | Lowpass DC gain over the gain at 2 MHz | 24.45 dB | at least 20 dB | met |  |  |
| sf_cold_1v62 | lowpass | Lowpass THD of the 100 mVpp tone at 167 kHz | -59.14 dBc | at most -35 dBc | met | at most -40 dBc | met |
| fs_cold_1v62 | core | Core rejection at a quarter and four times the centre | 17.63 dB | at least 12 dB | met |  |  |
| fs_cold_1v62 | ota | OTA g at code 0 | 43.35 uS |  |  |  |  |
| fs_cold_1v62 | ota | OTA g at code 31 | 59.25 uS |  |  |  |  |
| fs_cold_1v62 | startup | Bias settling after the supply ramps | 0 us | at most 50 us | met |  |  |
| fs_cold_1v62 | stability | Buffer phase margin | 86.59 deg | at least 45 deg | met |  |  |
| fs_cold_1v62 | stability | OTA1 follower phase margin | 70.94 deg | at least 45 deg | met |  |  |
| fs_cold_1v62 | stability | Replica-tail loop phase margin | 83.54 deg | at least 45 deg | met |  |  |
| fs_cold_1v62 | trim_sweep | Centre at code 0 | 836.6 kHz | at most 850 kHz | met |  |  |
| fs_cold_1v62 | trim_sweep | Centre at code 31 | 1132.1 kHz | at least 1150 kHz | **missed** |  |  |
| fs_cold_1v62 | trim_sweep | Largest trim step | 1.398 % | at most 1.5 % | met | at most 1.4 % | met |
| fs_cold_1v62 | trim | Centre at the nominal code against 1.000 MHz | -1.429 % |  |  |  |  |
| fs_cold_1v62 | trim | Trim code | 15 |  |  |  |  |
| fs_cold_1v62 | trim | Trimmed centre from 1.000 MHz | 0.4717 % | at most 2 % | met | at most 1 % | met |
| fs_cold_1v62 | trim | Trimmed Q from 2 | 0.2731 % | at most 5 % (stretch) | met |  |  |
| fs_cold_1v62 | bandpass | Rejection at a quarter and four times the centre | 17.59 dB | at least 12 dB | met |  |  |
| fs_cold_1v62 | bandpass | THD of the 100 mVpp tone | -37.35 dBc | at most -35 dBc | met | at most -40 dBc | **missed** |
| fs_cold_1v62 | hd3 | HD3 at 100 mVpp out | -44.2 dBc | at most -40 dBc | met | at most -45 dBc | **missed** |
| fs_cold_1v62 | lowpass_sweep | Lowpass cutoff at code 0 | 417.3 kHz | at most 425 kHz | met |  |  |
| fs_cold_1v62 | lowpass_sweep | Lowpass cutoff at code 31 | 566 kHz | at least 575 kHz | **missed** |  |  |
| fs_cold_1v62 | lowpass_sweep | Largest lowpass trim step | 1.408 % | at most 1.5 % | met | at most 1.4 % | **missed** |
| fs_cold_1v62 | lowpass | Lowpass peaking over the DC gain, trimmed | 0.01897 dB | at most 0.5 dB | met | at most 0.1 dB | met |
| fs_cold_1v62 | lowpass | Lowpass DC gain over the gain at 2 MHz | 24.5 dB | at least 20 dB | met |  |  |
| fs_cold_1v62 | lowpass | Lowpass THD of the 100 mVpp tone at 167 kHz | -59.44 dBc | at most -35 dBc | met | at most -40 dBc | met |
| ss_cold_1v62_res_high_cap_low | core | Core rejection at a quarter and four times the centre | 17.69 dB | at least 12 dB | met |  |  |
| ss_cold_1v62_res_high_cap_low | ota | OTA g at code 0 | 39.38 uS |  |  |  |  |
| ss_cold_1v62_res_high_cap_low | ota | OTA g at code 31 | 54.06 uS |  |  |  |  |
| ss_cold_1v62_res_high_cap_low | startup | Bias settling after the supply ramps | 0 us | at most 50 us | met |  |  |
| ss_cold_1v62_res_high_cap_low | stability | Buffer phase margin | 82.37 deg | at least 45 deg | met |  |  |
| ss_cold_1v62_res_high_cap_low | stability | OTA1 follower phase margin | 70.96 deg | at least 45 deg | met |  |  |
| ss_cold_1v62_res_high_cap_low | stability | Replica-tail loop phase margin | 83.56 deg | at least 45 deg | met |  |  |
| ss_cold_1v62_res_high_cap_low | trim_sweep | Centre at code 0 | 853.5 kHz | at most 850 kHz | **missed** |  |  |
| ss_cold_1v62_res_high_cap_low | trim_sweep | Centre at code 31 | 1162.6 kHz | at least 1150 kHz | met |  |  |
| ss_cold_1v62_res_high_cap_low | trim_sweep | Largest trim step | 1.425 % | at most 1.5 % | met | at most 1.4 % | **missed** |
| ss_cold_1v62_res_high_cap_low | trim | Centre at the nominal code against 1.000 MHz | 0.9022 % |  |  |  |  |
| ss_cold_1v62_res_high_cap_low | trim | Trim code | 13 |  |  |  |  |
| ss_cold_1v62_res_high_cap_low | trim | Trimmed centre from 1.000 MHz | 0.1124 % | at most 2 % | met | at most 1 % | met |
| ss_cold_1v62_res_high_cap_low | trim | Trimmed Q from 2 | 0.6973 % | at most 5 % (stretch) | met |  |  |
| ss_cold_1v62_res_high_cap_low | bandpass | Rejection at a quarter and four times the centre | 17.66 dB | at least 12 dB | met |  |  |
| ss_cold_1v62_res_high_cap_low | bandpass | THD of the 100 mVpp tone | -36.26 dBc | at most -35 dBc | met | at most -40 dBc | **missed** |
| ss_cold_1v62_res_high_cap_low | hd3 | HD3 at 100 mVpp out | -43.04 dBc | at most -40 dBc | met | at most -45 dBc | **missed** |
| ss_cold_1v62_res_high_cap_low | lowpass_sweep | Lowpass cutoff at code 0 | 426.8 kHz | at most 425 kHz | **missed** |  |  |
| ss_cold_1v62_res_high_cap_low | lowpass_sweep | Lowpass cutoff at code 31 | 582.5 kHz | at least 575 kHz | met |  |  |
| ss_cold_1v62_res_high_cap_low | lowpass_sweep | Largest lowpass trim step | 1.434 % | at most 1.5 % | met | at most 1.4 % | **missed** |
| ss_cold_1v62_res_high_cap_low | lowpass | Lowpass peaking over the DC gain, trimmed | 0.02362 dB | at most 0.5 dB | met | at most 0.1 dB | met |
| ss_cold_1v62_res_high_cap_low | lowpass | Lowpass DC gain over the gain at 2 MHz | 24.66 dB | at least 20 dB | met |  |  |
| ss_cold_1v62_res_high_cap_low | lowpass | Lowpass THD of the 100 mVpp tone at 167 kHz | -58.63 dBc | at most -35 dBc | met | at most -40 dBc | met |
| ss_cold_1v62_res_low_cap_high | core | Core rejection at a quarter and four times the centre | 17.54 dB | at least 12 dB | met |  |  |
| ss_cold_1v62_res_low_cap_high | ota | OTA g at code 0 | 51.57 uS |  |  |  |  |
| ss_cold_1v62_res_low_cap_high | ota | OTA g at code 31 | 68.64 uS |  |  |  |  |
| ss_cold_1v62_res_low_cap_high | startup | Bias settling after the supply ramps | 0 us | at most 50 us | met |  |  |
| ss_cold_1v62_res_low_cap_high | stability | Buffer phase margin | 86.38 deg | at least 45 deg | met |  |  |
| ss_cold_1v62_res_low_cap_high | stability | OTA1 follower phase margin | 71.57 deg | at least 45 deg | met |  |  |
| ss_cold_1v62_res_low_cap_high | stability | Replica-tail loop phase margin | 83.54 deg | at least 45 deg | met |  |  |
| ss_cold_1v62_res_low_cap_high | trim_sweep | Centre at code 0 | 889.5 kHz | at most 850 kHz | **missed** |  |  |
| ss_cold_1v62_res_low_cap_high | trim_sweep | Centre at code 31 | 1174.2 kHz | at least 1150 kHz | met |  |  |
| ss_cold_1v62_res_low_cap_high | trim_sweep | Largest trim step | 1.303 % | at most 1.5 % | met | at most 1.4 % | met |
| ss_cold_1v62_res_low_cap_high | trim | Centre at the nominal code against 1.000 MHz | 3.571 % |  |  |  |  |
| ss_cold_1v62_res_low_cap_high | trim | Trim code | 10 |  |  |  |  |
| ss_cold_1v62_res_low_cap_high | trim | Trimmed centre from 1.000 MHz | 0.2771 % | at most 2 % | met | at most 1 % | met |
| ss_cold_1v62_res_low_cap_high | trim | Trimmed Q from 2 | 0.7594 % | at most 5 % (stretch) | met |  |  |
| ss_cold_1v62_res_low_cap_high | bandpass | Rejection at a quarter and four times the centre | 17.55 dB | at least 12 dB | met |  |  |
| ss_cold_1v62_res_low_cap_high | bandpass | THD of the 100 mVpp tone | -38.1 dBc | at most -35 dBc | met | at most -40 dBc | **missed** |
| ss_cold_1v62_res_low_cap_high | hd3 | HD3 at 100 mVpp out | -46.01 dBc | at most -40 dBc | met | at most -45 dBc | met |
| ss_cold_1v62_res_low_cap_high | lowpass_sweep | Lowpass cutoff at code 0 | 442.9 kHz | at most 425 kHz | **missed** |  |  |
| ss_cold_1v62_res_low_cap_high | lowpass_sweep | Lowpass cutoff at code 31 | 585.5 kHz | at least 575 kHz | met |  |  |
| ss_cold_1v62_res_low_cap_high | lowpass_sweep | Largest lowpass trim step | 1.311 % | at most 1.5 % | met | at most 1.4 % | met |
| ss_cold_1v62_res_low_cap_high | lowpass | Lowpass peaking over the DC gain, trimmed | 0.01666 dB | at most 0.5 dB | met | at most 0.1 dB | met |
| ss_cold_1v62_res_low_cap_high | lowpass | Lowpass DC gain over the gain at 2 MHz | 24.42 dB | at least 20 dB | met |  |  |
| ss_cold_1v62_res_low_cap_high | lowpass | Lowpass THD of the 100 mVpp tone at 167 kHz | -60.1 dBc | at most -35 dBc | met | at most -40 dBc | met |
| ff_hot_1v62_res_high_cap_low | core | Core rejection at a quarter and four times the centre | 17.57 dB | at least 12 dB | met |  |  |
| ff_hot_1v62_res_high_cap_low | ota | OTA g at code 0 | 36.96 uS |  |  |  |  |
| ff_hot_1v62_res_high_cap_low | ota | OTA g at code 31 | 50.8 uS |  |  |  |  |
| ff_hot_1v62_res_high_cap_low | startup | Bias settling after the supply ramps | 0 us | at most 50 us | met |  |  |
| ff_hot_1v62_res_high_cap_low | stability | Buffer phase margin | 85.5 deg | at least 45 deg | met |  |  |
| ff_hot_1v62_res_high_cap_low | stability | OTA1 follower phase margin | 70.95 deg | at least 45 deg | met |  |  |
| ff_hot_1v62_res_high_cap_low | stability | Replica-tail loop phase margin | 83.89 deg | at least 45 deg | met |  |  |
| ff_hot_1v62_res_high_cap_low | trim_sweep | Centre at code 0 | 813.5 kHz | at most 850 kHz | met |  |  |
| ff_hot_1v62_res_high_cap_low | trim_sweep | Centre at code 31 | 1122.4 kHz | at least 1150 kHz | **missed** |  |  |
| ff_hot_1v62_res_high_cap_low | trim_sweep | Largest trim step | 1.475 % | at most 1.5 % | met | at most 1.4 % | **missed** |
| ff_hot_1v62_res_high_cap_low | trim | Centre at the nominal code against 1.000 MHz | -3.211 % |  |  |  |  |
| ff_hot_1v62_res_high_cap_low | trim | Trim code | 18 |  |  |  |  |
| ff_hot_1v62_res_high_cap_low | trim | Trimmed centre from 1.000 MHz | 0.7144 % | at most 2 % | met | at most 1 % | met |
| ff_hot_1v62_res_high_cap_low | trim | Trimmed Q from 2 | 0.5828 % | at most 5 % (stretch) | met |  |  |
| ff_hot_1v62_res_high_cap_low | bandpass | Rejection at a quarter and four times the centre | 17.57 dB | at least 12 dB | met |  |  |
| ff_hot_1v62_res_high_cap_low | bandpass | THD of the 100 mVpp tone | -42.07 dBc | at most -35 dBc | met | at most -40 dBc | met |
| ff_hot_1v62_res_high_cap_low | hd3 | HD3 at 100 mVpp out | -47.85 dBc | at most -40 dBc | met | at most -45 dBc | met |
| ff_hot_1v62_res_high_cap_low | lowpass_sweep | Lowpass cutoff at code 0 | 406.5 kHz | at most 425 kHz | met |  |  |
| ff_hot_1v62_res_high_cap_low | lowpass_sweep | Lowpass cutoff at code 31 | 561.8 kHz | at least 575 kHz | **missed** |  |  |
| ff_hot_1v62_res_high_cap_low | lowpass_sweep | Largest lowpass trim step | 1.485 % | at most 1.5 % | met | at most 1.4 % | **missed** |
| ff_hot_1v62_res_high_cap_low | lowpass | Lowpass peaking over the DC gain, trimmed | 0.02053 dB | at most 0.5 dB | met | at most 0.1 dB | met |
| ff_hot_1v62_res_high_cap_low | lowpass | Lowpass DC gain over the gain at 2 MHz | 24.52 dB | at least 20 dB | met |  |  |
| ff_hot_1v62_res_high_cap_low | lowpass | Lowpass THD of the 100 mVpp tone at 167 kHz | -65.29 dBc | at most -35 dBc | met | at most -40 dBc | met |
| ff_hot_1v62_res_low_cap_high | core | Core rejection at a quarter and four times the centre | 17.44 dB | at least 12 dB | met |  |  |
| ff_hot_1v62_res_low_cap_high | ota | OTA g at code 0 | 48.15 uS |  |  |  |  |
| ff_hot_1v62_res_low_cap_high | ota | OTA g at code 31 | 64 uS |  |  |  |  |
| ff_hot_1v62_res_low_cap_high | startup | Bias settling after the supply ramps | 0 us | at most 50 us | met |  |  |
| ff_hot_1v62_res_low_cap_high | stability | Buffer phase margin | 89.27 deg | at least 45 deg | met |  |  |
| ff_hot_1v62_res_low_cap_high | stability | OTA1 follower phase margin | 71.61 deg | at least 45 deg | met |  |  |
| ff_hot_1v62_res_low_cap_high | stability | Replica-tail loop phase margin | 83.88 deg | at least 45 deg | met |  |  |
| ff_hot_1v62_res_low_cap_high | trim_sweep | Centre at code 0 | 848.7 kHz | at most 850 kHz | met |  |  |
| ff_hot_1v62_res_low_cap_high | trim_sweep | Centre at code 31 | 1138.3 kHz | at least 1150 kHz | **missed** |  |  |
| ff_hot_1v62_res_low_cap_high | trim_sweep | Largest trim step | 1.361 % | at most 1.5 % | met | at most 1.4 % | met |
| ff_hot_1v62_res_low_cap_high | trim | Centre at the nominal code against 1.000 MHz | -0.4445 % |  |  |  |  |
| ff_hot_1v62_res_low_cap_high | trim | Trim code | 14 |  |  |  |  |
| ff_hot_1v62_res_low_cap_high | trim | Trimmed centre from 1.000 MHz | 0.4445 % | at most 2 % | met | at most 1 % | met |
| ff_hot_1v62_res_low_cap_high | trim | Trimmed Q from 2 | 0.806 % | at most 5 % (stretch) | met |  |  |
| ff_hot_1v62_res_low_cap_high | bandpass | Rejection at a quarter and four times the centre | 17.44 dB | at least 12 dB | met |  |  |
| ff_hot_1v62_res_low_cap_high | bandpass | THD of the 100 mVpp tone | -44.4 dBc | at most -35 dBc | met | at most -40 dBc | met |
| ff_hot_1v62_res_low_cap_high | hd3 | HD3 at 100 mVpp out | -51 dBc | at most -40 dBc | met | at most -45 dBc | met |
| ff_hot_1v62_res_low_cap_high | lowpass_sweep | Lowpass cutoff at code 0 | 422.2 kHz | at most 425 kHz | met |  |  |
| ff_hot_1v62_res_low_cap_high | lowpass_sweep | Lowpass cutoff at code 31 | 567.2 kHz | at least 575 kHz | **missed** |  |  |
| ff_hot_1v62_res_low_cap_high | lowpass_sweep | Largest lowpass trim step | 1.37 % | at most 1.5 % | met | at most 1.4 % | met |
| ff_hot_1v62_res_low_cap_high | lowpass | Lowpass peaking over the DC gain, trimmed | 0.01426 dB | at most 0.5 dB | met | at most 0.1 dB | met |
| ff_hot_1v62_res_low_cap_high | lowpass | Lowpass DC gain over the gain at 2 MHz | 24.5 dB | at least 20 dB | met |  |  |
| ff_hot_1v62_res_low_cap_high | lowpass | Lowpass THD of the 100 mVpp tone at 167 kHz | -63.01 dBc | at most -35 dBc | met | at most -40 dBc | met |
| tt_res_high_cap_high | core | Core rejection at a quarter and four times the centre | 17.58 dB | at least 12 dB | met |  |  |
| tt_res_high_cap_high | ota | OTA g at code 0 | 38.88 uS |  |  |  |  |
| tt_res_high_cap_high | ota | OTA g at code 31 | 53.47 uS |  |  |  |  |
| tt_res_high_cap_high | startup | Bias settling after the supply ramps | 0 us | at most 50 us | met |  |  |
| tt_res_high_cap_high | stability | Buffer phase margin | 89.89 deg | at least 45 deg | met |  |  |
| tt_res_high_cap_high | stability | OTA1 follower phase margin | 70.65 deg | at least 45 deg | met |  |  |
| tt_res_high_cap_high | stability | Replica-tail loop phase margin | 83.75 deg | at least 45 deg | met |  |  |
| tt_res_high_cap_high | trim_sweep | Centre at code 0 | 675.5 kHz | at most 850 kHz | met |  |  |
| tt_res_high_cap_high | trim_sweep | Centre at code 31 | 928 kHz | at least 1150 kHz | **missed** |  |  |
| tt_res_high_cap_high | trim_sweep | Largest trim step | 1.455 % | at most 1.5 % | met | at most 1.4 % | **missed** |
| tt_res_high_cap_high | trim | Centre at the nominal code against 1.000 MHz | -19.82 % |  |  |  |  |
| tt_res_high_cap_high | trim | Trim code | 31 |  |  |  |  |
| tt_res_high_cap_high | trim | Trimmed centre from 1.000 MHz | 7.197 % | at most 2 % | **missed** | at most 1 % | **missed** |
| tt_res_high_cap_high | trim | Trimmed Q from 2 | 0.3272 % | at most 5 % (stretch) | met |  |  |
| tt_res_high_cap_high | bandpass | Rejection at a quarter and four times the centre | 17.55 dB | at least 12 dB | met |  |  |
| tt_res_high_cap_high | bandpass | THD of the 100 mVpp tone | -42.99 dBc | at most -35 dBc | met | at most -40 dBc | met |
| tt_res_high_cap_high | hd3 | HD3 at 100 mVpp out | -48.42 dBc | at most -40 dBc | met | at most -45 dBc | met |
| tt_res_high_cap_high | lowpass_sweep | Lowpass cutoff at code 0 | 336 kHz | at most 425 kHz | met |  |  |
| tt_res_high_cap_high | lowpass_sweep | Lowpass cutoff at code 31 | 462.2 kHz | at least 575 kHz | **missed** |  |  |
| tt_res_high_cap_high | lowpass_sweep | Largest lowpass trim step | 1.463 % | at most 1.5 % | met | at most 1.4 % | **missed** |
| tt_res_high_cap_high | lowpass | Lowpass peaking over the DC gain, trimmed | 0.01404 dB | at most 0.5 dB | met | at most 0.1 dB | met |
| tt_res_high_cap_high | lowpass | Lowpass DC gain over the gain at 2 MHz | 25.97 dB | at least 20 dB | met |  |  |
| tt_res_high_cap_high | lowpass | Lowpass THD of the 100 mVpp tone at 167 kHz | -62.28 dBc | at most -35 dBc | met | at most -40 dBc | met |
| tt_res_low_cap_low | core | Core rejection at a quarter and four times the centre | 17.6 dB | at least 12 dB | met |  |  |
| tt_res_low_cap_low | ota | OTA g at code 0 | 50.76 uS |  |  |  |  |
| tt_res_low_cap_low | ota | OTA g at code 31 | 67.86 uS |  |  |  |  |
| tt_res_low_cap_low | startup | Bias settling after the supply ramps | 0 us | at most 50 us | met |  |  |
| tt_res_low_cap_low | stability | Buffer phase margin | 85.09 deg | at least 45 deg | met |  |  |
| tt_res_low_cap_low | stability | OTA1 follower phase margin | 70.89 deg | at least 45 deg | met |  |  |
| tt_res_low_cap_low | stability | Replica-tail loop phase margin | 83.59 deg | at least 45 deg | met |  |  |
| tt_res_low_cap_low | trim_sweep | Centre at code 0 | 1102.7 kHz | at most 850 kHz | **missed** |  |  |
| tt_res_low_cap_low | trim_sweep | Centre at code 31 | 1472.1 kHz | at least 1150 kHz | met |  |  |
| tt_res_low_cap_low | trim_sweep | Largest trim step | 1.335 % | at most 1.5 % | met | at most 1.4 % | met |
| tt_res_low_cap_low | trim | Centre at the nominal code against 1.000 MHz | 28.97 % |  |  |  |  |
| tt_res_low_cap_low | trim | Trim code | 0 |  |  |  |  |
| tt_res_low_cap_low | trim | Trimmed centre from 1.000 MHz | 10.27 % | at most 2 % | **missed** | at most 1 % | **missed** |
| tt_res_low_cap_low | trim | Trimmed Q from 2 | 0.9377 % | at most 5 % (stretch) | met |  |  |
| tt_res_low_cap_low | bandpass | Rejection at a quarter and four times the centre | 17.66 dB | at least 12 dB | met |  |  |
| tt_res_low_cap_low | bandpass | THD of the 100 mVpp tone | -40.55 dBc | at most -35 dBc | met | at most -40 dBc | met |
| tt_res_low_cap_low | hd3 | HD3 at 100 mVpp out | -45.68 dBc | at most -40 dBc | met | at most -45 dBc | met |
| tt_res_low_cap_low | lowpass_sweep | Lowpass cutoff at code 0 | 551.3 kHz | at most 425 kHz | **missed** |  |  |
| tt_res_low_cap_low | lowpass_sweep | Lowpass cutoff at code 31 | 737.3 kHz | at least 575 kHz | met |  |  |
| tt_res_low_cap_low | lowpass_sweep | Largest lowpass trim step | 1.346 % | at most 1.5 % | met | at most 1.4 % | met |
| tt_res_low_cap_low | lowpass | Lowpass peaking over the DC gain, trimmed | 0.0244 dB | at most 0.5 dB | met | at most 0.1 dB | met |
| tt_res_low_cap_low | lowpass | Lowpass DC gain over the gain at 2 MHz | 22.67 dB | at least 20 dB | met |  |  |
| tt_res_low_cap_low | lowpass | Lowpass THD of the 100 mVpp tone at 167 kHz | -60.38 dBc | at most -35 dBc | met | at most -40 dBc | met |

The whole run took 14 min 34 s.
