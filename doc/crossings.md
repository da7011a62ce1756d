# ALFIT crossings

Made by `make crossings CROSSING_JOBS=4`, which runs benches/crossings.toml through `signoff sim` and scripts/crossing_table.py. Figures are from the extracted alfit_core with alfit_bias, alfit_trim_dac and alfit_buffer as schematics. The ota bench holds no extracted cell, so those figures are from schematics only.

Each crossing pairs a transistor corner with a supply, a temperature and a passive corner that the specification's ranges allow. We take the trim_sweep and trim figures at 27 C, and all others at the crossing's own temperature. Limits are the locked rows of signoff/alfit.limits.toml and signoff/alfit_core.limits.toml that hold at the crossing, and targets are the design targets of the crossing configuration.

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

- Centre at code 0, at most 850 kHz: ss_cold_1v62 856.8 kHz, ss_cold_1v98 878.4 kHz, ss_hot_1v62 856.8 kHz, ss_hot_1v98 878.4 kHz, ss_cold_1v62_res_high_cap_low 857.5 kHz, ss_cold_1v62_res_low_cap_high 884.7 kHz, tt_res_low_cap_low 1107.6 kHz
- Centre at code 31, at least 1150 kHz: ff_hot_1v62 1114.2 kHz, ff_hot_1v98 1147.7 kHz, ff_cold_1v62 1114.2 kHz, ff_cold_1v98 1147.7 kHz, sf_cold_1v62 1135.1 kHz, fs_cold_1v62 1132.8 kHz, ff_hot_1v62_res_high_cap_low 1128.1 kHz, ff_hot_1v62_res_low_cap_high 1132.9 kHz, tt_res_high_cap_high 923.5 kHz
- Trimmed centre from 1.000 MHz, at most 2 %: tt_res_high_cap_high 7.655 %, tt_res_low_cap_low 10.76 %

## Targets missed

- Centre at code 0, at most 845 kHz: tt 848.3 kHz
- Centre at code 31, at least 1155 kHz: tt 1152.3 kHz
- Largest trim step, at most 1.4 %: tt 1.407 %, ff_hot_1v62 1.43 %, ff_hot_1v98 1.434 %, ff_cold_1v62 1.43 %, ff_cold_1v98 1.434 %, sf_cold_1v62 1.405 %, fs_cold_1v62 1.402 %, ss_cold_1v62_res_high_cap_low 1.428 %, ff_hot_1v62_res_high_cap_low 1.478 %, tt_res_high_cap_high 1.459 %
- THD of the 100 mVpp tone, at most -40 dBc: ss_cold_1v62 -37.35 dBc, ff_cold_1v62 -37.27 dBc, sf_cold_1v62 -37.18 dBc, fs_cold_1v62 -37.47 dBc, ss_cold_1v62_res_high_cap_low -36.14 dBc, ss_cold_1v62_res_low_cap_high -38.3 dBc
- HD3 at 100 mVpp out, at most -45 dBc: ss_cold_1v98 -44.82 dBc, ff_cold_1v62 -44.25 dBc, ff_cold_1v98 -44.18 dBc, sf_cold_1v62 -44.62 dBc, fs_cold_1v62 -44.67 dBc, ss_cold_1v62_res_high_cap_low -43.28 dBc
- Trimmed centre from 1.000 MHz, at most 1 %: tt_res_high_cap_high 7.655 %, tt_res_low_cap_low 10.76 %

## Spread

| Bench | Figure | Least | Greatest |
|---|---|---|---|
| core | Core rejection at a quarter and four times the centre | 17.44 dB at ff_hot_1v62_res_low_cap_high | 17.75 dB at ss_cold_1v62_res_high_cap_low |
| ota | OTA g at code 0 | 36.73 uS at ff_hot_1v62_res_high_cap_low | 51.25 uS at ss_cold_1v62_res_low_cap_high |
| ota | OTA g at code 31 | 50.54 uS at ff_hot_1v62_res_high_cap_low | 68.33 uS at ss_cold_1v62_res_low_cap_high |
| startup | Bias settling after the supply ramps | 0 us at tt | 0 us at tt |
| stability | Buffer phase margin | 85.57 deg at ss_cold_1v62_res_high_cap_low | 91.15 deg at ff_hot_1v62_res_low_cap_high |
| stability | OTA1 follower phase margin | 66.21 deg at ff_cold_1v98 | 67.95 deg at ss_hot_1v62 |
| stability | Replica-tail loop phase margin | 83.52 deg at ss_cold_1v98 | 83.89 deg at ff_hot_1v62_res_high_cap_low |
| trim_sweep | Centre at code 0 | 671.5 kHz at tt_res_high_cap_high | 1107.6 kHz at tt_res_low_cap_low |
| trim_sweep | Centre at code 31 | 923.5 kHz at tt_res_high_cap_high | 1480.3 kHz at tt_res_low_cap_low |
| trim_sweep | Largest trim step | 1.307 % at ss_cold_1v62_res_low_cap_high | 1.478 % at ff_hot_1v62_res_high_cap_low |
| trim | Centre at the nominal code against 1.000 MHz | -20.26 % at tt_res_high_cap_high | 29.61 % at tt_res_low_cap_low |
| trim | Trim code | 0 at tt_res_low_cap_low | 31 at tt_res_high_cap_high |
| trim | Trimmed centre from 1.000 MHz | 0.04877 % at ff_hot_1v62_res_low_cap_high | 10.76 % at tt_res_low_cap_low |
| trim | Trimmed Q from 2 | 0.07846 % at ss_cold_1v62_res_low_cap_high | 2.376 % at tt_res_low_cap_low |
| bandpass | Rejection at a quarter and four times the centre | 17.49 dB at ff_hot_1v62_res_low_cap_high | 17.79 dB at ss_cold_1v62_res_high_cap_low |
| bandpass | THD of the 100 mVpp tone | -46.4 dBc at ss_hot_1v98 | -36.14 dBc at ss_cold_1v62_res_high_cap_low |
| hd3 | HD3 at 100 mVpp out | -51.57 dBc at ff_hot_1v62_res_low_cap_high | -43.28 dBc at ss_cold_1v62_res_high_cap_low |

## Record

| Crossing | Bench | Figure | Value | Limit | Limit met | Target | Target met |
|---|---|---|---|---|---|---|---|
| tt | core | Core rejection at a quarter and four times the centre | 17.69 dB | at least 12 dB | met |  |  |
| tt | ota | OTA g at code 0 | 43.58 uS |  |  |  |  |
| tt | ota | OTA g at code 31 | 59.26 uS |  |  |  |  |
| tt | startup | Bias settling after the supply ramps | 0 us | at most 50 us | met |  |  |
| tt | stability | Buffer phase margin | 88.61 deg | at least 45 deg | met |  |  |
| tt | stability | OTA1 follower phase margin | 66.95 deg | at least 45 deg | met |  |  |
| tt | stability | Replica-tail loop phase margin | 83.67 deg | at least 45 deg | met |  |  |
| tt | trim_sweep | Centre at code 0 | 848.3 kHz | at most 850 kHz | met | at most 845 kHz | **missed** |
| tt | trim_sweep | Centre at code 31 | 1152.3 kHz | at least 1150 kHz | met | at least 1155 kHz | **missed** |
| tt | trim_sweep | Largest trim step | 1.407 % | at most 1.5 % | met | at most 1.4 % | **missed** |
| tt | trim | Centre at the nominal code against 1.000 MHz | 0.09596 % |  |  |  |  |
| tt | trim | Trim code | 14 | at least 8 and at most 23 | met |  |  |
| tt | trim | Trimmed centre from 1.000 MHz | 0.09596 % | at most 2 % | met | at most 1 % | met |
| tt | trim | Trimmed Q from 2 | 1.255 % | at most 5 % (stretch) | met |  |  |
| tt | bandpass | Rejection at a quarter and four times the centre | 17.68 dB | at least 12 dB | met |  |  |
| tt | bandpass | THD of the 100 mVpp tone | -42.05 dBc | at most -35 dBc | met | at most -40 dBc | met |
| tt | hd3 | HD3 at 100 mVpp out | -47.35 dBc | at most -40 dBc | met | at most -45 dBc | met |
| ss_cold_1v62 | core | Core rejection at a quarter and four times the centre | 17.71 dB | at least 12 dB | met |  |  |
| ss_cold_1v62 | ota | OTA g at code 0 | 44.19 uS |  |  |  |  |
| ss_cold_1v62 | ota | OTA g at code 31 | 59.98 uS |  |  |  |  |
| ss_cold_1v62 | startup | Bias settling after the supply ramps | 0 us | at most 50 us | met |  |  |
| ss_cold_1v62 | stability | Buffer phase margin | 88.15 deg | at least 45 deg | met |  |  |
| ss_cold_1v62 | stability | OTA1 follower phase margin | 67.57 deg | at least 45 deg | met |  |  |
| ss_cold_1v62 | stability | Replica-tail loop phase margin | 83.54 deg | at least 45 deg | met |  |  |
| ss_cold_1v62 | trim_sweep | Centre at code 0 | 856.8 kHz | at most 850 kHz | **missed** |  |  |
| ss_cold_1v62 | trim_sweep | Centre at code 31 | 1153.3 kHz | at least 1150 kHz | met |  |  |
| ss_cold_1v62 | trim_sweep | Largest trim step | 1.377 % | at most 1.5 % | met | at most 1.4 % | met |
| ss_cold_1v62 | trim | Centre at the nominal code against 1.000 MHz | 0.6958 % |  |  |  |  |
| ss_cold_1v62 | trim | Trim code | 13 |  |  |  |  |
| ss_cold_1v62 | trim | Trimmed centre from 1.000 MHz | 0.2785 % | at most 2 % | met | at most 1 % | met |
| ss_cold_1v62 | trim | Trimmed Q from 2 | 0.9672 % | at most 5 % (stretch) | met |  |  |
| ss_cold_1v62 | bandpass | Rejection at a quarter and four times the centre | 17.69 dB | at least 12 dB | met |  |  |
| ss_cold_1v62 | bandpass | THD of the 100 mVpp tone | -37.35 dBc | at most -35 dBc | met | at most -40 dBc | **missed** |
| ss_cold_1v62 | hd3 | HD3 at 100 mVpp out | -45.02 dBc | at most -40 dBc | met | at most -45 dBc | met |
| ss_cold_1v98 | core | Core rejection at a quarter and four times the centre | 17.69 dB | at least 12 dB | met |  |  |
| ss_cold_1v98 | ota | OTA g at code 0 | 45.42 uS |  |  |  |  |
| ss_cold_1v98 | ota | OTA g at code 31 | 61.94 uS |  |  |  |  |
| ss_cold_1v98 | startup | Bias settling after the supply ramps | 0 us | at most 50 us | met |  |  |
| ss_cold_1v98 | stability | Buffer phase margin | 88.19 deg | at least 45 deg | met |  |  |
| ss_cold_1v98 | stability | OTA1 follower phase margin | 66.71 deg | at least 45 deg | met |  |  |
| ss_cold_1v98 | stability | Replica-tail loop phase margin | 83.52 deg | at least 45 deg | met |  |  |
| ss_cold_1v98 | trim_sweep | Centre at code 0 | 878.4 kHz | at most 850 kHz | **missed** |  |  |
| ss_cold_1v98 | trim_sweep | Centre at code 31 | 1186.7 kHz | at least 1150 kHz | met |  |  |
| ss_cold_1v98 | trim_sweep | Largest trim step | 1.382 % | at most 1.5 % | met | at most 1.4 % | met |
| ss_cold_1v98 | trim | Centre at the nominal code against 1.000 MHz | 3.348 % |  |  |  |  |
| ss_cold_1v98 | trim | Trim code | 11 |  |  |  |  |
| ss_cold_1v98 | trim | Trimmed centre from 1.000 MHz | 0.2768 % | at most 2 % | met | at most 1 % | met |
| ss_cold_1v98 | trim | Trimmed Q from 2 | 1.555 % | at most 5 % (stretch) | met |  |  |
| ss_cold_1v98 | bandpass | Rejection at a quarter and four times the centre | 17.73 dB | at least 12 dB | met |  |  |
| ss_cold_1v98 | bandpass | THD of the 100 mVpp tone | -40.48 dBc | at most -35 dBc | met | at most -40 dBc | met |
| ss_cold_1v98 | hd3 | HD3 at 100 mVpp out | -44.82 dBc | at most -40 dBc | met | at most -45 dBc | **missed** |
| ss_hot_1v62 | core | Core rejection at a quarter and four times the centre | 17.59 dB | at least 12 dB | met |  |  |
| ss_hot_1v62 | ota | OTA g at code 0 | 43.38 uS |  |  |  |  |
| ss_hot_1v62 | ota | OTA g at code 31 | 57.88 uS |  |  |  |  |
| ss_hot_1v62 | startup | Bias settling after the supply ramps | 0 us | at most 50 us | met |  |  |
| ss_hot_1v62 | stability | Buffer phase margin | 88.35 deg | at least 45 deg | met |  |  |
| ss_hot_1v62 | stability | OTA1 follower phase margin | 67.95 deg | at least 45 deg | met |  |  |
| ss_hot_1v62 | stability | Replica-tail loop phase margin | 83.71 deg | at least 45 deg | met |  |  |
| ss_hot_1v62 | trim_sweep | Centre at code 0 | 856.8 kHz | at most 850 kHz | **missed** |  |  |
| ss_hot_1v62 | trim_sweep | Centre at code 31 | 1153.3 kHz | at least 1150 kHz | met |  |  |
| ss_hot_1v62 | trim_sweep | Largest trim step | 1.377 % | at most 1.5 % | met | at most 1.4 % | met |
| ss_hot_1v62 | trim | Centre at the nominal code against 1.000 MHz | 0.6958 % |  |  |  |  |
| ss_hot_1v62 | trim | Trim code | 13 |  |  |  |  |
| ss_hot_1v62 | trim | Trimmed centre from 1.000 MHz | 0.2785 % | at most 2 % | met | at most 1 % | met |
| ss_hot_1v62 | trim | Trimmed Q from 2 | 0.9672 % | at most 5 % (stretch) | met |  |  |
| ss_hot_1v62 | bandpass | Rejection at a quarter and four times the centre | 17.59 dB | at least 12 dB | met |  |  |
| ss_hot_1v62 | bandpass | THD of the 100 mVpp tone | -43.62 dBc | at most -35 dBc | met | at most -40 dBc | met |
| ss_hot_1v62 | hd3 | HD3 at 100 mVpp out | -50.83 dBc | at most -40 dBc | met | at most -45 dBc | met |
| ss_hot_1v98 | core | Core rejection at a quarter and four times the centre | 17.67 dB | at least 12 dB | met |  |  |
| ss_hot_1v98 | ota | OTA g at code 0 | 44.38 uS |  |  |  |  |
| ss_hot_1v98 | ota | OTA g at code 31 | 59.63 uS |  |  |  |  |
| ss_hot_1v98 | startup | Bias settling after the supply ramps | 0 us | at most 50 us | met |  |  |
| ss_hot_1v98 | stability | Buffer phase margin | 88.38 deg | at least 45 deg | met |  |  |
| ss_hot_1v98 | stability | OTA1 follower phase margin | 67.02 deg | at least 45 deg | met |  |  |
| ss_hot_1v98 | stability | Replica-tail loop phase margin | 83.71 deg | at least 45 deg | met |  |  |
| ss_hot_1v98 | trim_sweep | Centre at code 0 | 878.4 kHz | at most 850 kHz | **missed** |  |  |
| ss_hot_1v98 | trim_sweep | Centre at code 31 | 1186.7 kHz | at least 1150 kHz | met |  |  |
| ss_hot_1v98 | trim_sweep | Largest trim step | 1.382 % | at most 1.5 % | met | at most 1.4 % | met |
| ss_hot_1v98 | trim | Centre at the nominal code against 1.000 MHz | 3.348 % |  |  |  |  |
| ss_hot_1v98 | trim | Trim code | 11 |  |  |  |  |
| ss_hot_1v98 | trim | Trimmed centre from 1.000 MHz | 0.2768 % | at most 2 % | met | at most 1 % | met |
| ss_hot_1v98 | trim | Trimmed Q from 2 | 1.555 % | at most 5 % (stretch) | met |  |  |
| ss_hot_1v98 | bandpass | Rejection at a quarter and four times the centre | 17.66 dB | at least 12 dB | met |  |  |
| ss_hot_1v98 | bandpass | THD of the 100 mVpp tone | -46.4 dBc | at most -35 dBc | met | at most -40 dBc | met |
| ss_hot_1v98 | hd3 | HD3 at 100 mVpp out | -50.76 dBc | at most -40 dBc | met | at most -45 dBc | met |
| ff_hot_1v62 | core | Core rejection at a quarter and four times the centre | 17.55 dB | at least 12 dB | met |  |  |
| ff_hot_1v62 | ota | OTA g at code 0 | 41.39 uS |  |  |  |  |
| ff_hot_1v62 | ota | OTA g at code 31 | 56.17 uS |  |  |  |  |
| ff_hot_1v62 | startup | Bias settling after the supply ramps | 0 us | at most 50 us | met |  |  |
| ff_hot_1v62 | stability | Buffer phase margin | 89 deg | at least 45 deg | met |  |  |
| ff_hot_1v62 | stability | OTA1 follower phase margin | 67.49 deg | at least 45 deg | met |  |  |
| ff_hot_1v62 | stability | Replica-tail loop phase margin | 83.87 deg | at least 45 deg | met |  |  |
| ff_hot_1v62 | trim_sweep | Centre at code 0 | 816.4 kHz | at most 850 kHz | met |  |  |
| ff_hot_1v62 | trim_sweep | Centre at code 31 | 1114.2 kHz | at least 1150 kHz | **missed** |  |  |
| ff_hot_1v62 | trim_sweep | Largest trim step | 1.43 % | at most 1.5 % | met | at most 1.4 % | **missed** |
| ff_hot_1v62 | trim | Centre at the nominal code against 1.000 MHz | -3.403 % |  |  |  |  |
| ff_hot_1v62 | trim | Trim code | 18 |  |  |  |  |
| ff_hot_1v62 | trim | Trimmed centre from 1.000 MHz | 0.3766 % | at most 2 % | met | at most 1 % | met |
| ff_hot_1v62 | trim | Trimmed Q from 2 | 0.7809 % | at most 5 % (stretch) | met |  |  |
| ff_hot_1v62 | bandpass | Rejection at a quarter and four times the centre | 17.58 dB | at least 12 dB | met |  |  |
| ff_hot_1v62 | bandpass | THD of the 100 mVpp tone | -43.4 dBc | at most -35 dBc | met | at most -40 dBc | met |
| ff_hot_1v62 | hd3 | HD3 at 100 mVpp out | -49.99 dBc | at most -40 dBc | met | at most -45 dBc | met |
| ff_hot_1v98 | core | Core rejection at a quarter and four times the centre | 17.64 dB | at least 12 dB | met |  |  |
| ff_hot_1v98 | ota | OTA g at code 0 | 42.43 uS |  |  |  |  |
| ff_hot_1v98 | ota | OTA g at code 31 | 57.81 uS |  |  |  |  |
| ff_hot_1v98 | startup | Bias settling after the supply ramps | 0 us | at most 50 us | met |  |  |
| ff_hot_1v98 | stability | Buffer phase margin | 89.04 deg | at least 45 deg | met |  |  |
| ff_hot_1v98 | stability | OTA1 follower phase margin | 66.54 deg | at least 45 deg | met |  |  |
| ff_hot_1v98 | stability | Replica-tail loop phase margin | 83.87 deg | at least 45 deg | met |  |  |
| ff_hot_1v98 | trim_sweep | Centre at code 0 | 839.1 kHz | at most 850 kHz | met |  |  |
| ff_hot_1v98 | trim_sweep | Centre at code 31 | 1147.7 kHz | at least 1150 kHz | **missed** |  |  |
| ff_hot_1v98 | trim_sweep | Largest trim step | 1.434 % | at most 1.5 % | met | at most 1.4 % | **missed** |
| ff_hot_1v98 | trim | Centre at the nominal code against 1.000 MHz | -0.6519 % |  |  |  |  |
| ff_hot_1v98 | trim | Trim code | 15 |  |  |  |  |
| ff_hot_1v98 | trim | Trimmed centre from 1.000 MHz | 0.3465 % | at most 2 % | met | at most 1 % | met |
| ff_hot_1v98 | trim | Trimmed Q from 2 | 1.403 % | at most 5 % (stretch) | met |  |  |
| ff_hot_1v98 | bandpass | Rejection at a quarter and four times the centre | 17.65 dB | at least 12 dB | met |  |  |
| ff_hot_1v98 | bandpass | THD of the 100 mVpp tone | -45.93 dBc | at most -35 dBc | met | at most -40 dBc | met |
| ff_hot_1v98 | hd3 | HD3 at 100 mVpp out | -49.92 dBc | at most -40 dBc | met | at most -45 dBc | met |
| ff_cold_1v62 | core | Core rejection at a quarter and four times the centre | 17.73 dB | at least 12 dB | met |  |  |
| ff_cold_1v62 | ota | OTA g at code 0 | 42.03 uS |  |  |  |  |
| ff_cold_1v62 | ota | OTA g at code 31 | 57.84 uS |  |  |  |  |
| ff_cold_1v62 | startup | Bias settling after the supply ramps | 0 us | at most 50 us | met |  |  |
| ff_cold_1v62 | stability | Buffer phase margin | 88.76 deg | at least 45 deg | met |  |  |
| ff_cold_1v62 | stability | OTA1 follower phase margin | 67.12 deg | at least 45 deg | met |  |  |
| ff_cold_1v62 | stability | Replica-tail loop phase margin | 83.66 deg | at least 45 deg | met |  |  |
| ff_cold_1v62 | trim_sweep | Centre at code 0 | 816.4 kHz | at most 850 kHz | met |  |  |
| ff_cold_1v62 | trim_sweep | Centre at code 31 | 1114.2 kHz | at least 1150 kHz | **missed** |  |  |
| ff_cold_1v62 | trim_sweep | Largest trim step | 1.43 % | at most 1.5 % | met | at most 1.4 % | **missed** |
| ff_cold_1v62 | trim | Centre at the nominal code against 1.000 MHz | -3.403 % |  |  |  |  |
| ff_cold_1v62 | trim | Trim code | 18 |  |  |  |  |
| ff_cold_1v62 | trim | Trimmed centre from 1.000 MHz | 0.3766 % | at most 2 % | met | at most 1 % | met |
| ff_cold_1v62 | trim | Trimmed Q from 2 | 0.7809 % | at most 5 % (stretch) | met |  |  |
| ff_cold_1v62 | bandpass | Rejection at a quarter and four times the centre | 17.67 dB | at least 12 dB | met |  |  |
| ff_cold_1v62 | bandpass | THD of the 100 mVpp tone | -37.27 dBc | at most -35 dBc | met | at most -40 dBc | **missed** |
| ff_cold_1v62 | hd3 | HD3 at 100 mVpp out | -44.25 dBc | at most -40 dBc | met | at most -45 dBc | **missed** |
| ff_cold_1v98 | core | Core rejection at a quarter and four times the centre | 17.73 dB | at least 12 dB | met |  |  |
| ff_cold_1v98 | ota | OTA g at code 0 | 43.33 uS |  |  |  |  |
| ff_cold_1v98 | ota | OTA g at code 31 | 59.75 uS |  |  |  |  |
| ff_cold_1v98 | startup | Bias settling after the supply ramps | 0 us | at most 50 us | met |  |  |
| ff_cold_1v98 | stability | Buffer phase margin | 88.82 deg | at least 45 deg | met |  |  |
| ff_cold_1v98 | stability | OTA1 follower phase margin | 66.21 deg | at least 45 deg | met |  |  |
| ff_cold_1v98 | stability | Replica-tail loop phase margin | 83.65 deg | at least 45 deg | met |  |  |
| ff_cold_1v98 | trim_sweep | Centre at code 0 | 839.1 kHz | at most 850 kHz | met |  |  |
| ff_cold_1v98 | trim_sweep | Centre at code 31 | 1147.7 kHz | at least 1150 kHz | **missed** |  |  |
| ff_cold_1v98 | trim_sweep | Largest trim step | 1.434 % | at most 1.5 % | met | at most 1.4 % | **missed** |
| ff_cold_1v98 | trim | Centre at the nominal code against 1.000 MHz | -0.6519 % |  |  |  |  |
| ff_cold_1v98 | trim | Trim code | 15 |  |  |  |  |
| ff_cold_1v98 | trim | Trimmed centre from 1.000 MHz | 0.3465 % | at most 2 % | met | at most 1 % | met |
| ff_cold_1v98 | trim | Trimmed Q from 2 | 1.403 % | at most 5 % (stretch) | met |  |  |
| ff_cold_1v98 | bandpass | Rejection at a quarter and four times the centre | 17.72 dB | at least 12 dB | met |  |  |
| ff_cold_1v98 | bandpass | THD of the 100 mVpp tone | -40.42 dBc | at most -35 dBc | met | at most -40 dBc | met |
| ff_cold_1v98 | hd3 | HD3 at 100 mVpp out | -44.18 dBc | at most -40 dBc | met | at most -45 dBc | **missed** |
| sf_cold_1v62 | core | Core rejection at a quarter and four times the centre | 17.63 dB | at least 12 dB | met |  |  |
| sf_cold_1v62 | ota | OTA g at code 0 | 43.15 uS |  |  |  |  |
| sf_cold_1v62 | ota | OTA g at code 31 | 58.85 uS |  |  |  |  |
| sf_cold_1v62 | startup | Bias settling after the supply ramps | 0 us | at most 50 us | met |  |  |
| sf_cold_1v62 | stability | Buffer phase margin | 88.67 deg | at least 45 deg | met |  |  |
| sf_cold_1v62 | stability | OTA1 follower phase margin | 67.31 deg | at least 45 deg | met |  |  |
| sf_cold_1v62 | stability | Replica-tail loop phase margin | 83.66 deg | at least 45 deg | met |  |  |
| sf_cold_1v62 | trim_sweep | Centre at code 0 | 837.4 kHz | at most 850 kHz | met |  |  |
| sf_cold_1v62 | trim_sweep | Centre at code 31 | 1135.1 kHz | at least 1150 kHz | **missed** |  |  |
| sf_cold_1v62 | trim_sweep | Largest trim step | 1.405 % | at most 1.5 % | met | at most 1.4 % | **missed** |
| sf_cold_1v62 | trim | Centre at the nominal code against 1.000 MHz | -1.231 % |  |  |  |  |
| sf_cold_1v62 | trim | Trim code | 15 |  |  |  |  |
| sf_cold_1v62 | trim | Trimmed centre from 1.000 MHz | 0.2658 % | at most 2 % | met | at most 1 % | met |
| sf_cold_1v62 | trim | Trimmed Q from 2 | 0.9675 % | at most 5 % (stretch) | met |  |  |
| sf_cold_1v62 | bandpass | Rejection at a quarter and four times the centre | 17.68 dB | at least 12 dB | met |  |  |
| sf_cold_1v62 | bandpass | THD of the 100 mVpp tone | -37.18 dBc | at most -35 dBc | met | at most -40 dBc | **missed** |
| sf_cold_1v62 | hd3 | HD3 at 100 mVpp out | -44.62 dBc | at most -40 dBc | met | at most -45 dBc | **missed** |
| fs_cold_1v62 | core | Core rejection at a quarter and four times the centre | 17.71 dB | at least 12 dB | met |  |  |
| fs_cold_1v62 | ota | OTA g at code 0 | 43.08 uS |  |  |  |  |
| fs_cold_1v62 | ota | OTA g at code 31 | 58.94 uS |  |  |  |  |
| fs_cold_1v62 | startup | Bias settling after the supply ramps | 0 us | at most 50 us | met |  |  |
| fs_cold_1v62 | stability | Buffer phase margin | 88.25 deg | at least 45 deg | met |  |  |
| fs_cold_1v62 | stability | OTA1 follower phase margin | 67.37 deg | at least 45 deg | met |  |  |
| fs_cold_1v62 | stability | Replica-tail loop phase margin | 83.54 deg | at least 45 deg | met |  |  |
| fs_cold_1v62 | trim_sweep | Centre at code 0 | 836 kHz | at most 850 kHz | met |  |  |
| fs_cold_1v62 | trim_sweep | Centre at code 31 | 1132.8 kHz | at least 1150 kHz | **missed** |  |  |
| fs_cold_1v62 | trim_sweep | Largest trim step | 1.402 % | at most 1.5 % | met | at most 1.4 % | **missed** |
| fs_cold_1v62 | trim | Centre at the nominal code against 1.000 MHz | -1.439 % |  |  |  |  |
| fs_cold_1v62 | trim | Trim code | 15 |  |  |  |  |
| fs_cold_1v62 | trim | Trimmed centre from 1.000 MHz | 0.4778 % | at most 2 % | met | at most 1 % | met |
| fs_cold_1v62 | trim | Trimmed Q from 2 | 0.8303 % | at most 5 % (stretch) | met |  |  |
| fs_cold_1v62 | bandpass | Rejection at a quarter and four times the centre | 17.68 dB | at least 12 dB | met |  |  |
| fs_cold_1v62 | bandpass | THD of the 100 mVpp tone | -37.47 dBc | at most -35 dBc | met | at most -40 dBc | **missed** |
| fs_cold_1v62 | hd3 | HD3 at 100 mVpp out | -44.67 dBc | at most -40 dBc | met | at most -45 dBc | **missed** |
| ss_cold_1v62_res_high_cap_low | core | Core rejection at a quarter and four times the centre | 17.75 dB | at least 12 dB | met |  |  |
| ss_cold_1v62_res_high_cap_low | ota | OTA g at code 0 | 39.13 uS |  |  |  |  |
| ss_cold_1v62_res_high_cap_low | ota | OTA g at code 31 | 53.78 uS |  |  |  |  |
| ss_cold_1v62_res_high_cap_low | startup | Bias settling after the supply ramps | 0 us | at most 50 us | met |  |  |
| ss_cold_1v62_res_high_cap_low | stability | Buffer phase margin | 85.57 deg | at least 45 deg | met |  |  |
| ss_cold_1v62_res_high_cap_low | stability | OTA1 follower phase margin | 67.37 deg | at least 45 deg | met |  |  |
| ss_cold_1v62_res_high_cap_low | stability | Replica-tail loop phase margin | 83.56 deg | at least 45 deg | met |  |  |
| ss_cold_1v62_res_high_cap_low | trim_sweep | Centre at code 0 | 857.5 kHz | at most 850 kHz | **missed** |  |  |
| ss_cold_1v62_res_high_cap_low | trim_sweep | Centre at code 31 | 1169.5 kHz | at least 1150 kHz | met |  |  |
| ss_cold_1v62_res_high_cap_low | trim_sweep | Largest trim step | 1.428 % | at most 1.5 % | met | at most 1.4 % | **missed** |
| ss_cold_1v62_res_high_cap_low | trim | Centre at the nominal code against 1.000 MHz | 1.433 % |  |  |  |  |
| ss_cold_1v62_res_high_cap_low | trim | Trim code | 13 |  |  |  |  |
| ss_cold_1v62_res_high_cap_low | trim | Trimmed centre from 1.000 MHz | 0.4095 % | at most 2 % | met | at most 1 % | met |
| ss_cold_1v62_res_high_cap_low | trim | Trimmed Q from 2 | 2.27 % | at most 5 % (stretch) | met |  |  |
| ss_cold_1v62_res_high_cap_low | bandpass | Rejection at a quarter and four times the centre | 17.79 dB | at least 12 dB | met |  |  |
| ss_cold_1v62_res_high_cap_low | bandpass | THD of the 100 mVpp tone | -36.14 dBc | at most -35 dBc | met | at most -40 dBc | **missed** |
| ss_cold_1v62_res_high_cap_low | hd3 | HD3 at 100 mVpp out | -43.28 dBc | at most -40 dBc | met | at most -45 dBc | **missed** |
| ss_cold_1v62_res_low_cap_high | core | Core rejection at a quarter and four times the centre | 17.54 dB | at least 12 dB | met |  |  |
| ss_cold_1v62_res_low_cap_high | ota | OTA g at code 0 | 51.25 uS |  |  |  |  |
| ss_cold_1v62_res_low_cap_high | ota | OTA g at code 31 | 68.33 uS |  |  |  |  |
| ss_cold_1v62_res_low_cap_high | startup | Bias settling after the supply ramps | 0 us | at most 50 us | met |  |  |
| ss_cold_1v62_res_low_cap_high | stability | Buffer phase margin | 90.42 deg | at least 45 deg | met |  |  |
| ss_cold_1v62_res_low_cap_high | stability | OTA1 follower phase margin | 67.83 deg | at least 45 deg | met |  |  |
| ss_cold_1v62_res_low_cap_high | stability | Replica-tail loop phase margin | 83.53 deg | at least 45 deg | met |  |  |
| ss_cold_1v62_res_low_cap_high | trim_sweep | Centre at code 0 | 884.7 kHz | at most 850 kHz | **missed** |  |  |
| ss_cold_1v62_res_low_cap_high | trim_sweep | Centre at code 31 | 1169.7 kHz | at least 1150 kHz | met |  |  |
| ss_cold_1v62_res_low_cap_high | trim_sweep | Largest trim step | 1.307 % | at most 1.5 % | met | at most 1.4 % | met |
| ss_cold_1v62_res_low_cap_high | trim | Centre at the nominal code against 1.000 MHz | 3.083 % |  |  |  |  |
| ss_cold_1v62_res_low_cap_high | trim | Trim code | 10 |  |  |  |  |
| ss_cold_1v62_res_low_cap_high | trim | Trimmed centre from 1.000 MHz | 0.7651 % | at most 2 % | met | at most 1 % | met |
| ss_cold_1v62_res_low_cap_high | trim | Trimmed Q from 2 | 0.07846 % | at most 5 % (stretch) | met |  |  |
| ss_cold_1v62_res_low_cap_high | bandpass | Rejection at a quarter and four times the centre | 17.6 dB | at least 12 dB | met |  |  |
| ss_cold_1v62_res_low_cap_high | bandpass | THD of the 100 mVpp tone | -38.3 dBc | at most -35 dBc | met | at most -40 dBc | **missed** |
| ss_cold_1v62_res_low_cap_high | hd3 | HD3 at 100 mVpp out | -46.52 dBc | at most -40 dBc | met | at most -45 dBc | met |
| ff_hot_1v62_res_high_cap_low | core | Core rejection at a quarter and four times the centre | 17.73 dB | at least 12 dB | met |  |  |
| ff_hot_1v62_res_high_cap_low | ota | OTA g at code 0 | 36.73 uS |  |  |  |  |
| ff_hot_1v62_res_high_cap_low | ota | OTA g at code 31 | 50.54 uS |  |  |  |  |
| ff_hot_1v62_res_high_cap_low | startup | Bias settling after the supply ramps | 0 us | at most 50 us | met |  |  |
| ff_hot_1v62_res_high_cap_low | stability | Buffer phase margin | 86.59 deg | at least 45 deg | met |  |  |
| ff_hot_1v62_res_high_cap_low | stability | OTA1 follower phase margin | 67.26 deg | at least 45 deg | met |  |  |
| ff_hot_1v62_res_high_cap_low | stability | Replica-tail loop phase margin | 83.89 deg | at least 45 deg | met |  |  |
| ff_hot_1v62_res_high_cap_low | trim_sweep | Centre at code 0 | 816.8 kHz | at most 850 kHz | met |  |  |
| ff_hot_1v62_res_high_cap_low | trim_sweep | Centre at code 31 | 1128.1 kHz | at least 1150 kHz | **missed** |  |  |
| ff_hot_1v62_res_high_cap_low | trim_sweep | Largest trim step | 1.478 % | at most 1.5 % | met | at most 1.4 % | **missed** |
| ff_hot_1v62_res_high_cap_low | trim | Centre at the nominal code against 1.000 MHz | -2.78 % |  |  |  |  |
| ff_hot_1v62_res_high_cap_low | trim | Trim code | 17 |  |  |  |  |
| ff_hot_1v62_res_high_cap_low | trim | Trimmed centre from 1.000 MHz | 0.2057 % | at most 2 % | met | at most 1 % | met |
| ff_hot_1v62_res_high_cap_low | trim | Trimmed Q from 2 | 2.105 % | at most 5 % (stretch) | met |  |  |
| ff_hot_1v62_res_high_cap_low | bandpass | Rejection at a quarter and four times the centre | 17.69 dB | at least 12 dB | met |  |  |
| ff_hot_1v62_res_high_cap_low | bandpass | THD of the 100 mVpp tone | -42.23 dBc | at most -35 dBc | met | at most -40 dBc | met |
| ff_hot_1v62_res_high_cap_low | hd3 | HD3 at 100 mVpp out | -48.37 dBc | at most -40 dBc | met | at most -45 dBc | met |
| ff_hot_1v62_res_low_cap_high | core | Core rejection at a quarter and four times the centre | 17.44 dB | at least 12 dB | met |  |  |
| ff_hot_1v62_res_low_cap_high | ota | OTA g at code 0 | 47.86 uS |  |  |  |  |
| ff_hot_1v62_res_low_cap_high | ota | OTA g at code 31 | 63.71 uS |  |  |  |  |
| ff_hot_1v62_res_low_cap_high | startup | Bias settling after the supply ramps | 0 us | at most 50 us | met |  |  |
| ff_hot_1v62_res_low_cap_high | stability | Buffer phase margin | 91.15 deg | at least 45 deg | met |  |  |
| ff_hot_1v62_res_low_cap_high | stability | OTA1 follower phase margin | 67.8 deg | at least 45 deg | met |  |  |
| ff_hot_1v62_res_low_cap_high | stability | Replica-tail loop phase margin | 83.87 deg | at least 45 deg | met |  |  |
| ff_hot_1v62_res_low_cap_high | trim_sweep | Centre at code 0 | 843.6 kHz | at most 850 kHz | met |  |  |
| ff_hot_1v62_res_low_cap_high | trim_sweep | Centre at code 31 | 1132.9 kHz | at least 1150 kHz | **missed** |  |  |
| ff_hot_1v62_res_low_cap_high | trim_sweep | Largest trim step | 1.366 % | at most 1.5 % | met | at most 1.4 % | met |
| ff_hot_1v62_res_low_cap_high | trim | Centre at the nominal code against 1.000 MHz | -0.9856 % |  |  |  |  |
| ff_hot_1v62_res_low_cap_high | trim | Trim code | 15 |  |  |  |  |
| ff_hot_1v62_res_low_cap_high | trim | Trimmed centre from 1.000 MHz | 0.04877 % | at most 2 % | met | at most 1 % | met |
| ff_hot_1v62_res_low_cap_high | trim | Trimmed Q from 2 | 0.2512 % | at most 5 % (stretch) | met |  |  |
| ff_hot_1v62_res_low_cap_high | bandpass | Rejection at a quarter and four times the centre | 17.49 dB | at least 12 dB | met |  |  |
| ff_hot_1v62_res_low_cap_high | bandpass | THD of the 100 mVpp tone | -44.62 dBc | at most -35 dBc | met | at most -40 dBc | met |
| ff_hot_1v62_res_low_cap_high | hd3 | HD3 at 100 mVpp out | -51.57 dBc | at most -40 dBc | met | at most -45 dBc | met |
| tt_res_high_cap_high | core | Core rejection at a quarter and four times the centre | 17.68 dB | at least 12 dB | met |  |  |
| tt_res_high_cap_high | ota | OTA g at code 0 | 38.64 uS |  |  |  |  |
| tt_res_high_cap_high | ota | OTA g at code 31 | 53.19 uS |  |  |  |  |
| tt_res_high_cap_high | startup | Bias settling after the supply ramps | 0 us | at most 50 us | met |  |  |
| tt_res_high_cap_high | stability | Buffer phase margin | 90.58 deg | at least 45 deg | met |  |  |
| tt_res_high_cap_high | stability | OTA1 follower phase margin | 66.86 deg | at least 45 deg | met |  |  |
| tt_res_high_cap_high | stability | Replica-tail loop phase margin | 83.75 deg | at least 45 deg | met |  |  |
| tt_res_high_cap_high | trim_sweep | Centre at code 0 | 671.5 kHz | at most 850 kHz | met |  |  |
| tt_res_high_cap_high | trim_sweep | Centre at code 31 | 923.5 kHz | at least 1150 kHz | **missed** |  |  |
| tt_res_high_cap_high | trim_sweep | Largest trim step | 1.459 % | at most 1.5 % | met | at most 1.4 % | **missed** |
| tt_res_high_cap_high | trim | Centre at the nominal code against 1.000 MHz | -20.26 % |  |  |  |  |
| tt_res_high_cap_high | trim | Trim code | 31 |  |  |  |  |
| tt_res_high_cap_high | trim | Trimmed centre from 1.000 MHz | 7.655 % | at most 2 % | **missed** | at most 1 % | **missed** |
| tt_res_high_cap_high | trim | Trimmed Q from 2 | 0.2609 % | at most 5 % (stretch) | met |  |  |
| tt_res_high_cap_high | bandpass | Rejection at a quarter and four times the centre | 17.6 dB | at least 12 dB | met |  |  |
| tt_res_high_cap_high | bandpass | THD of the 100 mVpp tone | -43.13 dBc | at most -35 dBc | met | at most -40 dBc | met |
| tt_res_high_cap_high | hd3 | HD3 at 100 mVpp out | -48.84 dBc | at most -40 dBc | met | at most -45 dBc | met |
| tt_res_low_cap_low | core | Core rejection at a quarter and four times the centre | 17.65 dB | at least 12 dB | met |  |  |
| tt_res_low_cap_low | ota | OTA g at code 0 | 50.45 uS |  |  |  |  |
| tt_res_low_cap_low | ota | OTA g at code 31 | 67.52 uS |  |  |  |  |
| tt_res_low_cap_low | startup | Bias settling after the supply ramps | 0 us | at most 50 us | met |  |  |
| tt_res_low_cap_low | stability | Buffer phase margin | 86.31 deg | at least 45 deg | met |  |  |
| tt_res_low_cap_low | stability | OTA1 follower phase margin | 67.11 deg | at least 45 deg | met |  |  |
| tt_res_low_cap_low | stability | Replica-tail loop phase margin | 83.58 deg | at least 45 deg | met |  |  |
| tt_res_low_cap_low | trim_sweep | Centre at code 0 | 1107.6 kHz | at most 850 kHz | **missed** |  |  |
| tt_res_low_cap_low | trim_sweep | Centre at code 31 | 1480.3 kHz | at least 1150 kHz | met |  |  |
| tt_res_low_cap_low | trim_sweep | Largest trim step | 1.339 % | at most 1.5 % | met | at most 1.4 % | met |
| tt_res_low_cap_low | trim | Centre at the nominal code against 1.000 MHz | 29.61 % |  |  |  |  |
| tt_res_low_cap_low | trim | Trim code | 0 |  |  |  |  |
| tt_res_low_cap_low | trim | Trimmed centre from 1.000 MHz | 10.76 % | at most 2 % | **missed** | at most 1 % | **missed** |
| tt_res_low_cap_low | trim | Trimmed Q from 2 | 2.376 % | at most 5 % (stretch) | met |  |  |
| tt_res_low_cap_low | bandpass | Rejection at a quarter and four times the centre | 17.77 dB | at least 12 dB | met |  |  |
| tt_res_low_cap_low | bandpass | THD of the 100 mVpp tone | -40.59 dBc | at most -35 dBc | met | at most -40 dBc | met |
| tt_res_low_cap_low | hd3 | HD3 at 100 mVpp out | -46.22 dBc | at most -40 dBc | met | at most -45 dBc | met |

The whole run took 13 min 17 s.
