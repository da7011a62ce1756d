# ALFIT crossings

Made by `make crossings CROSSING_JOBS=3`, which runs benches/crossings.toml through `signoff sim` and scripts/crossing_table.py. Figures are from the extracted alfit_core with alfit_bias, alfit_trim_dac and alfit_buffer as schematics. The ota and stability benches hold no extracted cell, so those figures are from schematics only.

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

- Centre at code 31, at least 1150 kHz: tt 1137.4 kHz
- THD of the 100 mVpp tone, at most -35 dBc: ss_cold_1v62_res_high_cap_low -34.56 dBc
- Largest trim step, at most 1.5 %: ff_hot_1v62_res_high_cap_low 1.501 %
- Trimmed centre from 1.000 MHz, at most 2 %: tt_res_high_cap_high 8.903 %, tt_res_low_cap_low 8.801 %

## Targets missed

- Centre at code 31, at least 1155 kHz: tt 1137.4 kHz
- Largest trim step, at most 1.4 %: tt 1.428 %, ss_cold_1v62 1.401 %, ss_cold_1v98 1.402 %, ss_hot_1v62 1.401 %, ss_hot_1v98 1.402 %, ff_hot_1v62 1.453 %, ff_hot_1v98 1.452 %, ff_cold_1v62 1.453 %, ff_cold_1v98 1.452 %, sf_cold_1v62 1.429 %, fs_cold_1v62 1.425 %, ss_cold_1v62_res_high_cap_low 1.452 %, ff_hot_1v62_res_high_cap_low 1.501 %, tt_res_high_cap_high 1.477 %
- THD of the 100 mVpp tone, at most -40 dBc: tt -39.62 dBc, ss_cold_1v62 -35.71 dBc, ss_cold_1v98 -38.04 dBc, ff_cold_1v62 -35.54 dBc, ff_cold_1v98 -38.15 dBc, sf_cold_1v62 -35.54 dBc, fs_cold_1v62 -35.75 dBc, ss_cold_1v62_res_high_cap_low -34.56 dBc, ss_cold_1v62_res_low_cap_high -36.6 dBc, ff_hot_1v62_res_high_cap_low -39.99 dBc, tt_res_low_cap_low -37.91 dBc
- Trimmed centre from 1.000 MHz, at most 1 %: ss_cold_1v62 1.052 %, ss_hot_1v62 1.052 %, sf_cold_1v62 1.007 %, ff_hot_1v62_res_high_cap_low 1.517 %, tt_res_high_cap_high 8.903 %, tt_res_low_cap_low 8.801 %
- HD3 at 100 mVpp out, at most -45 dBc: ss_cold_1v62 -44.99 dBc, ss_cold_1v98 -44.87 dBc, ff_cold_1v62 -44.29 dBc, ff_cold_1v98 -44.27 dBc, sf_cold_1v62 -44.62 dBc, fs_cold_1v62 -44.66 dBc, ss_cold_1v62_res_high_cap_low -43.23 dBc

## Spread

| Bench | Figure | Least | Greatest |
|---|---|---|---|
| core | Core rejection at a quarter and four times the centre | 17.4 dB at ff_hot_1v62_res_low_cap_high | 17.62 dB at ss_cold_1v62_res_high_cap_low |
| ota | OTA g at code 0 | 36.05 uS at ff_hot_1v62_res_high_cap_low | 50.29 uS at ss_cold_1v62_res_low_cap_high |
| ota | OTA g at code 31 | 49.8 uS at ff_hot_1v62_res_high_cap_low | 67.31 uS at ss_cold_1v62_res_low_cap_high |
| startup | Bias settling after the supply ramps | 0 us at tt | 0 us at tt |
| stability | Buffer phase margin | 81.01 deg at ss_cold_1v62_res_high_cap_low | 86.68 deg at ff_hot_1v62_res_low_cap_high |
| stability | OTA1 follower phase margin | 57.08 deg at ff_cold_1v98 | 58.96 deg at ss_hot_1v62 |
| stability | Replica-tail loop phase margin | 70.14 deg at tt_res_low_cap_low | 73.67 deg at tt_res_high_cap_high |
| trim_sweep | Centre at code 0 | 659.4 kHz at tt_res_high_cap_high | 1088.0 kHz at tt_res_low_cap_low |
| trim_sweep | Centre at code 31 | 911 kHz at tt_res_high_cap_high | 1462.4 kHz at tt_res_low_cap_low |
| trim_sweep | Largest trim step | 1.332 % at ss_cold_1v62_res_low_cap_high | 1.501 % at ff_hot_1v62_res_high_cap_low |
| trim | Centre at the nominal code against 1.000 MHz | -21.52 % at tt_res_high_cap_high | 27.69 % at tt_res_low_cap_low |
| trim | Trim code | 0 at tt_res_low_cap_low | 31 at tt_res_high_cap_high |
| trim | Trimmed centre from 1.000 MHz | 0.2723 % at ff_hot_1v62_res_low_cap_high | 8.903 % at tt_res_high_cap_high |
| trim | Trimmed Q from 2 | 0.142 % at tt_res_low_cap_low | 1.949 % at ff_hot_1v62_res_low_cap_high |
| bandpass | Rejection at a quarter and four times the centre | 17.36 dB at ff_hot_1v62_res_low_cap_high | 17.6 dB at ss_cold_1v62_res_high_cap_low |
| bandpass | THD of the 100 mVpp tone | -43.57 dBc at ss_hot_1v98 | -34.56 dBc at ss_cold_1v62_res_high_cap_low |
| hd3 | HD3 at 100 mVpp out | -51.85 dBc at ff_hot_1v62_res_low_cap_high | -43.23 dBc at ss_cold_1v62_res_high_cap_low |

## Record

| Crossing | Bench | Figure | Value | Limit | Limit met | Target | Target met |
|---|---|---|---|---|---|---|---|
| tt | core | Core rejection at a quarter and four times the centre | 17.48 dB | at least 12 dB | met |  |  |
| tt | ota | OTA g at code 0 | 42.78 uS |  |  |  |  |
| tt | ota | OTA g at code 31 | 58.4 uS |  |  |  |  |
| tt | startup | Bias settling after the supply ramps | 0 us | at most 50 us | met |  |  |
| tt | stability | Buffer phase margin | 84.18 deg | at least 45 deg | met |  |  |
| tt | stability | OTA1 follower phase margin | 57.97 deg | at least 45 deg | met |  |  |
| tt | stability | Replica-tail loop phase margin | 72.08 deg | at least 45 deg | met |  |  |
| tt | trim_sweep | Centre at code 0 | 833.1 kHz | at most 850 kHz | met | at most 845 kHz | met |
| tt | trim_sweep | Centre at code 31 | 1137.4 kHz | at least 1150 kHz | **missed** | at least 1155 kHz | **missed** |
| tt | trim_sweep | Largest trim step | 1.428 % | at most 1.5 % | met | at most 1.4 % | **missed** |
| tt | trim | Centre at the nominal code against 1.000 MHz | -1.446 % |  |  |  |  |
| tt | trim | Trim code | 16 | at least 8 and at most 23 | met |  |  |
| tt | trim | Trimmed centre from 1.000 MHz | 0.5074 % | at most 2 % | met | at most 1 % | met |
| tt | trim | Trimmed Q from 2 | 0.8976 % | at most 5 % (stretch) | met |  |  |
| tt | bandpass | Rejection at a quarter and four times the centre | 17.51 dB | at least 12 dB | met |  |  |
| tt | bandpass | THD of the 100 mVpp tone | -39.62 dBc | at most -35 dBc | met | at most -40 dBc | **missed** |
| tt | hd3 | HD3 at 100 mVpp out | -47.48 dBc | at most -40 dBc | met | at most -45 dBc | met |
| ss_cold_1v62 | core | Core rejection at a quarter and four times the centre | 17.51 dB | at least 12 dB | met |  |  |
| ss_cold_1v62 | ota | OTA g at code 0 | 43.35 uS |  |  |  |  |
| ss_cold_1v62 | ota | OTA g at code 31 | 59.07 uS |  |  |  |  |
| ss_cold_1v62 | startup | Bias settling after the supply ramps | 0 us | at most 50 us | met |  |  |
| ss_cold_1v62 | stability | Buffer phase margin | 83.72 deg | at least 45 deg | met |  |  |
| ss_cold_1v62 | stability | OTA1 follower phase margin | 58.6 deg | at least 45 deg | met |  |  |
| ss_cold_1v62 | stability | Replica-tail loop phase margin | 71.77 deg | at least 45 deg | met |  |  |
| ss_cold_1v62 | trim_sweep | Centre at code 0 | 841.1 kHz |  |  |  |  |
| ss_cold_1v62 | trim_sweep | Centre at code 31 | 1138.6 kHz |  |  |  |  |
| ss_cold_1v62 | trim_sweep | Largest trim step | 1.401 % | at most 1.5 % | met | at most 1.4 % | **missed** |
| ss_cold_1v62 | trim | Centre at the nominal code against 1.000 MHz | -0.8599 % |  |  |  |  |
| ss_cold_1v62 | trim | Trim code | 16 |  |  |  |  |
| ss_cold_1v62 | trim | Trimmed centre from 1.000 MHz | 1.052 % | at most 2 % | met | at most 1 % | **missed** |
| ss_cold_1v62 | trim | Trimmed Q from 2 | 1.129 % | at most 5 % (stretch) | met |  |  |
| ss_cold_1v62 | bandpass | Rejection at a quarter and four times the centre | 17.52 dB | at least 12 dB | met |  |  |
| ss_cold_1v62 | bandpass | THD of the 100 mVpp tone | -35.71 dBc | at most -35 dBc | met | at most -40 dBc | **missed** |
| ss_cold_1v62 | hd3 | HD3 at 100 mVpp out | -44.99 dBc | at most -40 dBc | met | at most -45 dBc | **missed** |
| ss_cold_1v98 | core | Core rejection at a quarter and four times the centre | 17.59 dB | at least 12 dB | met |  |  |
| ss_cold_1v98 | ota | OTA g at code 0 | 44.59 uS |  |  |  |  |
| ss_cold_1v98 | ota | OTA g at code 31 | 61.02 uS |  |  |  |  |
| ss_cold_1v98 | startup | Bias settling after the supply ramps | 0 us | at most 50 us | met |  |  |
| ss_cold_1v98 | stability | Buffer phase margin | 83.83 deg | at least 45 deg | met |  |  |
| ss_cold_1v98 | stability | OTA1 follower phase margin | 57.69 deg | at least 45 deg | met |  |  |
| ss_cold_1v98 | stability | Replica-tail loop phase margin | 71.66 deg | at least 45 deg | met |  |  |
| ss_cold_1v98 | trim_sweep | Centre at code 0 | 863.1 kHz |  |  |  |  |
| ss_cold_1v98 | trim_sweep | Centre at code 31 | 1171.5 kHz |  |  |  |  |
| ss_cold_1v98 | trim_sweep | Largest trim step | 1.402 % | at most 1.5 % | met | at most 1.4 % | **missed** |
| ss_cold_1v98 | trim | Centre at the nominal code against 1.000 MHz | 1.787 % |  |  |  |  |
| ss_cold_1v98 | trim | Trim code | 13 |  |  |  |  |
| ss_cold_1v98 | trim | Trimmed centre from 1.000 MHz | 0.7774 % | at most 2 % | met | at most 1 % | met |
| ss_cold_1v98 | trim | Trimmed Q from 2 | 0.6494 % | at most 5 % (stretch) | met |  |  |
| ss_cold_1v98 | bandpass | Rejection at a quarter and four times the centre | 17.55 dB | at least 12 dB | met |  |  |
| ss_cold_1v98 | bandpass | THD of the 100 mVpp tone | -38.04 dBc | at most -35 dBc | met | at most -40 dBc | **missed** |
| ss_cold_1v98 | hd3 | HD3 at 100 mVpp out | -44.87 dBc | at most -40 dBc | met | at most -45 dBc | **missed** |
| ss_hot_1v62 | core | Core rejection at a quarter and four times the centre | 17.4 dB | at least 12 dB | met |  |  |
| ss_hot_1v62 | ota | OTA g at code 0 | 42.58 uS |  |  |  |  |
| ss_hot_1v62 | ota | OTA g at code 31 | 57.06 uS |  |  |  |  |
| ss_hot_1v62 | startup | Bias settling after the supply ramps | 0 us | at most 50 us | met |  |  |
| ss_hot_1v62 | stability | Buffer phase margin | 84.18 deg | at least 45 deg | met |  |  |
| ss_hot_1v62 | stability | OTA1 follower phase margin | 58.96 deg | at least 45 deg | met |  |  |
| ss_hot_1v62 | stability | Replica-tail loop phase margin | 71.97 deg | at least 45 deg | met |  |  |
| ss_hot_1v62 | trim_sweep | Centre at code 0 | 841.1 kHz |  |  |  |  |
| ss_hot_1v62 | trim_sweep | Centre at code 31 | 1138.6 kHz |  |  |  |  |
| ss_hot_1v62 | trim_sweep | Largest trim step | 1.401 % | at most 1.5 % | met | at most 1.4 % | **missed** |
| ss_hot_1v62 | trim | Centre at the nominal code against 1.000 MHz | -0.8599 % |  |  |  |  |
| ss_hot_1v62 | trim | Trim code | 16 |  |  |  |  |
| ss_hot_1v62 | trim | Trimmed centre from 1.000 MHz | 1.052 % | at most 2 % | met | at most 1 % | **missed** |
| ss_hot_1v62 | trim | Trimmed Q from 2 | 1.129 % | at most 5 % (stretch) | met |  |  |
| ss_hot_1v62 | bandpass | Rejection at a quarter and four times the centre | 17.43 dB | at least 12 dB | met |  |  |
| ss_hot_1v62 | bandpass | THD of the 100 mVpp tone | -41.26 dBc | at most -35 dBc | met | at most -40 dBc | met |
| ss_hot_1v62 | hd3 | HD3 at 100 mVpp out | -51.03 dBc | at most -40 dBc | met | at most -45 dBc | met |
| ss_hot_1v98 | core | Core rejection at a quarter and four times the centre | 17.47 dB | at least 12 dB | met |  |  |
| ss_hot_1v98 | ota | OTA g at code 0 | 43.6 uS |  |  |  |  |
| ss_hot_1v98 | ota | OTA g at code 31 | 58.81 uS |  |  |  |  |
| ss_hot_1v98 | startup | Bias settling after the supply ramps | 0 us | at most 50 us | met |  |  |
| ss_hot_1v98 | stability | Buffer phase margin | 84.25 deg | at least 45 deg | met |  |  |
| ss_hot_1v98 | stability | OTA1 follower phase margin | 57.93 deg | at least 45 deg | met |  |  |
| ss_hot_1v98 | stability | Replica-tail loop phase margin | 71.91 deg | at least 45 deg | met |  |  |
| ss_hot_1v98 | trim_sweep | Centre at code 0 | 863.1 kHz |  |  |  |  |
| ss_hot_1v98 | trim_sweep | Centre at code 31 | 1171.5 kHz |  |  |  |  |
| ss_hot_1v98 | trim_sweep | Largest trim step | 1.402 % | at most 1.5 % | met | at most 1.4 % | **missed** |
| ss_hot_1v98 | trim | Centre at the nominal code against 1.000 MHz | 1.787 % |  |  |  |  |
| ss_hot_1v98 | trim | Trim code | 13 |  |  |  |  |
| ss_hot_1v98 | trim | Trimmed centre from 1.000 MHz | 0.7774 % | at most 2 % | met | at most 1 % | met |
| ss_hot_1v98 | trim | Trimmed Q from 2 | 0.6494 % | at most 5 % (stretch) | met |  |  |
| ss_hot_1v98 | bandpass | Rejection at a quarter and four times the centre | 17.49 dB | at least 12 dB | met |  |  |
| ss_hot_1v98 | bandpass | THD of the 100 mVpp tone | -43.57 dBc | at most -35 dBc | met | at most -40 dBc | met |
| ss_hot_1v98 | hd3 | HD3 at 100 mVpp out | -51.01 dBc | at most -40 dBc | met | at most -45 dBc | met |
| ff_hot_1v62 | core | Core rejection at a quarter and four times the centre | 17.47 dB | at least 12 dB | met |  |  |
| ff_hot_1v62 | ota | OTA g at code 0 | 40.63 uS |  |  |  |  |
| ff_hot_1v62 | ota | OTA g at code 31 | 55.37 uS |  |  |  |  |
| ff_hot_1v62 | startup | Bias settling after the supply ramps | 0 us | at most 50 us | met |  |  |
| ff_hot_1v62 | stability | Buffer phase margin | 84.43 deg | at least 45 deg | met |  |  |
| ff_hot_1v62 | stability | OTA1 follower phase margin | 58.49 deg | at least 45 deg | met |  |  |
| ff_hot_1v62 | stability | Replica-tail loop phase margin | 73.32 deg | at least 45 deg | met |  |  |
| ff_hot_1v62 | trim_sweep | Centre at code 0 | 801.3 kHz |  |  |  |  |
| ff_hot_1v62 | trim_sweep | Centre at code 31 | 1099.5 kHz |  |  |  |  |
| ff_hot_1v62 | trim_sweep | Largest trim step | 1.453 % | at most 1.5 % | met | at most 1.4 % | **missed** |
| ff_hot_1v62 | trim | Centre at the nominal code against 1.000 MHz | -4.937 % |  |  |  |  |
| ff_hot_1v62 | trim | Trim code | 20 |  |  |  |  |
| ff_hot_1v62 | trim | Trimmed centre from 1.000 MHz | 0.6741 % | at most 2 % | met | at most 1 % | met |
| ff_hot_1v62 | trim | Trimmed Q from 2 | 1.294 % | at most 5 % (stretch) | met |  |  |
| ff_hot_1v62 | bandpass | Rejection at a quarter and four times the centre | 17.42 dB | at least 12 dB | met |  |  |
| ff_hot_1v62 | bandpass | THD of the 100 mVpp tone | -41.09 dBc | at most -35 dBc | met | at most -40 dBc | met |
| ff_hot_1v62 | hd3 | HD3 at 100 mVpp out | -50.32 dBc | at most -40 dBc | met | at most -45 dBc | met |
| ff_hot_1v98 | core | Core rejection at a quarter and four times the centre | 17.43 dB | at least 12 dB | met |  |  |
| ff_hot_1v98 | ota | OTA g at code 0 | 41.68 uS |  |  |  |  |
| ff_hot_1v98 | ota | OTA g at code 31 | 57 uS |  |  |  |  |
| ff_hot_1v98 | startup | Bias settling after the supply ramps | 0 us | at most 50 us | met |  |  |
| ff_hot_1v98 | stability | Buffer phase margin | 84.49 deg | at least 45 deg | met |  |  |
| ff_hot_1v98 | stability | OTA1 follower phase margin | 57.43 deg | at least 45 deg | met |  |  |
| ff_hot_1v98 | stability | Replica-tail loop phase margin | 73.29 deg | at least 45 deg | met |  |  |
| ff_hot_1v98 | trim_sweep | Centre at code 0 | 824.5 kHz |  |  |  |  |
| ff_hot_1v98 | trim_sweep | Centre at code 31 | 1132.6 kHz |  |  |  |  |
| ff_hot_1v98 | trim_sweep | Largest trim step | 1.452 % | at most 1.5 % | met | at most 1.4 % | **missed** |
| ff_hot_1v98 | trim | Centre at the nominal code against 1.000 MHz | -2.171 % |  |  |  |  |
| ff_hot_1v98 | trim | Trim code | 17 |  |  |  |  |
| ff_hot_1v98 | trim | Trimmed centre from 1.000 MHz | 0.779 % | at most 2 % | met | at most 1 % | met |
| ff_hot_1v98 | trim | Trimmed Q from 2 | 0.8398 % | at most 5 % (stretch) | met |  |  |
| ff_hot_1v98 | bandpass | Rejection at a quarter and four times the centre | 17.47 dB | at least 12 dB | met |  |  |
| ff_hot_1v98 | bandpass | THD of the 100 mVpp tone | -43.53 dBc | at most -35 dBc | met | at most -40 dBc | met |
| ff_hot_1v98 | hd3 | HD3 at 100 mVpp out | -50.19 dBc | at most -40 dBc | met | at most -45 dBc | met |
| ff_cold_1v62 | core | Core rejection at a quarter and four times the centre | 17.52 dB | at least 12 dB | met |  |  |
| ff_cold_1v62 | ota | OTA g at code 0 | 41.22 uS |  |  |  |  |
| ff_cold_1v62 | ota | OTA g at code 31 | 56.95 uS |  |  |  |  |
| ff_cold_1v62 | startup | Bias settling after the supply ramps | 0 us | at most 50 us | met |  |  |
| ff_cold_1v62 | stability | Buffer phase margin | 83.89 deg | at least 45 deg | met |  |  |
| ff_cold_1v62 | stability | OTA1 follower phase margin | 58.11 deg | at least 45 deg | met |  |  |
| ff_cold_1v62 | stability | Replica-tail loop phase margin | 72.78 deg | at least 45 deg | met |  |  |
| ff_cold_1v62 | trim_sweep | Centre at code 0 | 801.3 kHz |  |  |  |  |
| ff_cold_1v62 | trim_sweep | Centre at code 31 | 1099.5 kHz |  |  |  |  |
| ff_cold_1v62 | trim_sweep | Largest trim step | 1.453 % | at most 1.5 % | met | at most 1.4 % | **missed** |
| ff_cold_1v62 | trim | Centre at the nominal code against 1.000 MHz | -4.937 % |  |  |  |  |
| ff_cold_1v62 | trim | Trim code | 20 |  |  |  |  |
| ff_cold_1v62 | trim | Trimmed centre from 1.000 MHz | 0.6741 % | at most 2 % | met | at most 1 % | met |
| ff_cold_1v62 | trim | Trimmed Q from 2 | 1.294 % | at most 5 % (stretch) | met |  |  |
| ff_cold_1v62 | bandpass | Rejection at a quarter and four times the centre | 17.51 dB | at least 12 dB | met |  |  |
| ff_cold_1v62 | bandpass | THD of the 100 mVpp tone | -35.54 dBc | at most -35 dBc | met | at most -40 dBc | **missed** |
| ff_cold_1v62 | hd3 | HD3 at 100 mVpp out | -44.29 dBc | at most -40 dBc | met | at most -45 dBc | **missed** |
| ff_cold_1v98 | core | Core rejection at a quarter and four times the centre | 17.51 dB | at least 12 dB | met |  |  |
| ff_cold_1v98 | ota | OTA g at code 0 | 42.54 uS |  |  |  |  |
| ff_cold_1v98 | ota | OTA g at code 31 | 58.85 uS |  |  |  |  |
| ff_cold_1v98 | startup | Bias settling after the supply ramps | 0 us | at most 50 us | met |  |  |
| ff_cold_1v98 | stability | Buffer phase margin | 84.01 deg | at least 45 deg | met |  |  |
| ff_cold_1v98 | stability | OTA1 follower phase margin | 57.08 deg | at least 45 deg | met |  |  |
| ff_cold_1v98 | stability | Replica-tail loop phase margin | 72.67 deg | at least 45 deg | met |  |  |
| ff_cold_1v98 | trim_sweep | Centre at code 0 | 824.5 kHz |  |  |  |  |
| ff_cold_1v98 | trim_sweep | Centre at code 31 | 1132.6 kHz |  |  |  |  |
| ff_cold_1v98 | trim_sweep | Largest trim step | 1.452 % | at most 1.5 % | met | at most 1.4 % | **missed** |
| ff_cold_1v98 | trim | Centre at the nominal code against 1.000 MHz | -2.171 % |  |  |  |  |
| ff_cold_1v98 | trim | Trim code | 17 |  |  |  |  |
| ff_cold_1v98 | trim | Trimmed centre from 1.000 MHz | 0.779 % | at most 2 % | met | at most 1 % | met |
| ff_cold_1v98 | trim | Trimmed Q from 2 | 0.8398 % | at most 5 % (stretch) | met |  |  |
| ff_cold_1v98 | bandpass | Rejection at a quarter and four times the centre | 17.53 dB | at least 12 dB | met |  |  |
| ff_cold_1v98 | bandpass | THD of the 100 mVpp tone | -38.15 dBc | at most -35 dBc | met | at most -40 dBc | **missed** |
| ff_cold_1v98 | hd3 | HD3 at 100 mVpp out | -44.27 dBc | at most -40 dBc | met | at most -45 dBc | **missed** |
| sf_cold_1v62 | core | Core rejection at a quarter and four times the centre | 17.53 dB | at least 12 dB | met |  |  |
| sf_cold_1v62 | ota | OTA g at code 0 | 42.32 uS |  |  |  |  |
| sf_cold_1v62 | ota | OTA g at code 31 | 57.92 uS |  |  |  |  |
| sf_cold_1v62 | startup | Bias settling after the supply ramps | 0 us | at most 50 us | met |  |  |
| sf_cold_1v62 | stability | Buffer phase margin | 83.87 deg | at least 45 deg | met |  |  |
| sf_cold_1v62 | stability | OTA1 follower phase margin | 58.26 deg | at least 45 deg | met |  |  |
| sf_cold_1v62 | stability | Replica-tail loop phase margin | 72.59 deg | at least 45 deg | met |  |  |
| sf_cold_1v62 | trim_sweep | Centre at code 0 | 822 kHz |  |  |  |  |
| sf_cold_1v62 | trim_sweep | Centre at code 31 | 1120.2 kHz |  |  |  |  |
| sf_cold_1v62 | trim_sweep | Largest trim step | 1.429 % | at most 1.5 % | met | at most 1.4 % | **missed** |
| sf_cold_1v62 | trim | Centre at the nominal code against 1.000 MHz | -2.782 % |  |  |  |  |
| sf_cold_1v62 | trim | Trim code | 18 |  |  |  |  |
| sf_cold_1v62 | trim | Trimmed centre from 1.000 MHz | 1.007 % | at most 2 % | met | at most 1 % | **missed** |
| sf_cold_1v62 | trim | Trimmed Q from 2 | 1.162 % | at most 5 % (stretch) | met |  |  |
| sf_cold_1v62 | bandpass | Rejection at a quarter and four times the centre | 17.52 dB | at least 12 dB | met |  |  |
| sf_cold_1v62 | bandpass | THD of the 100 mVpp tone | -35.54 dBc | at most -35 dBc | met | at most -40 dBc | **missed** |
| sf_cold_1v62 | hd3 | HD3 at 100 mVpp out | -44.62 dBc | at most -40 dBc | met | at most -45 dBc | **missed** |
| fs_cold_1v62 | core | Core rejection at a quarter and four times the centre | 17.51 dB | at least 12 dB | met |  |  |
| fs_cold_1v62 | ota | OTA g at code 0 | 42.26 uS |  |  |  |  |
| fs_cold_1v62 | ota | OTA g at code 31 | 58.05 uS |  |  |  |  |
| fs_cold_1v62 | startup | Bias settling after the supply ramps | 0 us | at most 50 us | met |  |  |
| fs_cold_1v62 | stability | Buffer phase margin | 83.74 deg | at least 45 deg | met |  |  |
| fs_cold_1v62 | stability | OTA1 follower phase margin | 58.42 deg | at least 45 deg | met |  |  |
| fs_cold_1v62 | stability | Replica-tail loop phase margin | 71.99 deg | at least 45 deg | met |  |  |
| fs_cold_1v62 | trim_sweep | Centre at code 0 | 820.6 kHz |  |  |  |  |
| fs_cold_1v62 | trim_sweep | Centre at code 31 | 1118.2 kHz |  |  |  |  |
| fs_cold_1v62 | trim_sweep | Largest trim step | 1.425 % | at most 1.5 % | met | at most 1.4 % | **missed** |
| fs_cold_1v62 | trim | Centre at the nominal code against 1.000 MHz | -2.982 % |  |  |  |  |
| fs_cold_1v62 | trim | Trim code | 18 |  |  |  |  |
| fs_cold_1v62 | trim | Trimmed centre from 1.000 MHz | 0.7941 % | at most 2 % | met | at most 1 % | met |
| fs_cold_1v62 | trim | Trimmed Q from 2 | 1.259 % | at most 5 % (stretch) | met |  |  |
| fs_cold_1v62 | bandpass | Rejection at a quarter and four times the centre | 17.51 dB | at least 12 dB | met |  |  |
| fs_cold_1v62 | bandpass | THD of the 100 mVpp tone | -35.75 dBc | at most -35 dBc | met | at most -40 dBc | **missed** |
| fs_cold_1v62 | hd3 | HD3 at 100 mVpp out | -44.66 dBc | at most -40 dBc | met | at most -45 dBc | **missed** |
| ss_cold_1v62_res_high_cap_low | core | Core rejection at a quarter and four times the centre | 17.62 dB | at least 12 dB | met |  |  |
| ss_cold_1v62_res_high_cap_low | ota | OTA g at code 0 | 38.37 uS |  |  |  |  |
| ss_cold_1v62_res_high_cap_low | ota | OTA g at code 31 | 52.94 uS |  |  |  |  |
| ss_cold_1v62_res_high_cap_low | startup | Bias settling after the supply ramps | 0 us | at most 50 us | met |  |  |
| ss_cold_1v62_res_high_cap_low | stability | Buffer phase margin | 81.01 deg | at least 45 deg | met |  |  |
| ss_cold_1v62_res_high_cap_low | stability | OTA1 follower phase margin | 58.4 deg | at least 45 deg | met |  |  |
| ss_cold_1v62_res_high_cap_low | stability | Replica-tail loop phase margin | 71.3 deg | at least 45 deg | met |  |  |
| ss_cold_1v62_res_high_cap_low | trim_sweep | Centre at code 0 | 841.5 kHz |  |  |  |  |
| ss_cold_1v62_res_high_cap_low | trim_sweep | Centre at code 31 | 1154.1 kHz |  |  |  |  |
| ss_cold_1v62_res_high_cap_low | trim_sweep | Largest trim step | 1.452 % | at most 1.5 % | met | at most 1.4 % | **missed** |
| ss_cold_1v62_res_high_cap_low | trim | Centre at the nominal code against 1.000 MHz | -0.1726 % |  |  |  |  |
| ss_cold_1v62_res_high_cap_low | trim | Trim code | 15 |  |  |  |  |
| ss_cold_1v62_res_high_cap_low | trim | Trimmed centre from 1.000 MHz | 0.8396 % | at most 2 % | met | at most 1 % | met |
| ss_cold_1v62_res_high_cap_low | trim | Trimmed Q from 2 | 0.2682 % | at most 5 % (stretch) | met |  |  |
| ss_cold_1v62_res_high_cap_low | bandpass | Rejection at a quarter and four times the centre | 17.6 dB | at least 12 dB | met |  |  |
| ss_cold_1v62_res_high_cap_low | bandpass | THD of the 100 mVpp tone | -34.56 dBc | at most -35 dBc | **missed** | at most -40 dBc | **missed** |
| ss_cold_1v62_res_high_cap_low | hd3 | HD3 at 100 mVpp out | -43.23 dBc | at most -40 dBc | met | at most -45 dBc | **missed** |
| ss_cold_1v62_res_low_cap_high | core | Core rejection at a quarter and four times the centre | 17.49 dB | at least 12 dB | met |  |  |
| ss_cold_1v62_res_low_cap_high | ota | OTA g at code 0 | 50.29 uS |  |  |  |  |
| ss_cold_1v62_res_low_cap_high | ota | OTA g at code 31 | 67.31 uS |  |  |  |  |
| ss_cold_1v62_res_low_cap_high | startup | Bias settling after the supply ramps | 0 us | at most 50 us | met |  |  |
| ss_cold_1v62_res_low_cap_high | stability | Buffer phase margin | 86.16 deg | at least 45 deg | met |  |  |
| ss_cold_1v62_res_low_cap_high | stability | OTA1 follower phase margin | 58.87 deg | at least 45 deg | met |  |  |
| ss_cold_1v62_res_low_cap_high | stability | Replica-tail loop phase margin | 72.01 deg | at least 45 deg | met |  |  |
| ss_cold_1v62_res_low_cap_high | trim_sweep | Centre at code 0 | 869 kHz |  |  |  |  |
| ss_cold_1v62_res_low_cap_high | trim_sweep | Centre at code 31 | 1155.5 kHz |  |  |  |  |
| ss_cold_1v62_res_low_cap_high | trim_sweep | Largest trim step | 1.332 % | at most 1.5 % | met | at most 1.4 % | met |
| ss_cold_1v62_res_low_cap_high | trim | Centre at the nominal code against 1.000 MHz | 1.551 % |  |  |  |  |
| ss_cold_1v62_res_low_cap_high | trim | Trim code | 13 |  |  |  |  |
| ss_cold_1v62_res_low_cap_high | trim | Trimmed centre from 1.000 MHz | 0.6062 % | at most 2 % | met | at most 1 % | met |
| ss_cold_1v62_res_low_cap_high | trim | Trimmed Q from 2 | 1.796 % | at most 5 % (stretch) | met |  |  |
| ss_cold_1v62_res_low_cap_high | bandpass | Rejection at a quarter and four times the centre | 17.47 dB | at least 12 dB | met |  |  |
| ss_cold_1v62_res_low_cap_high | bandpass | THD of the 100 mVpp tone | -36.6 dBc | at most -35 dBc | met | at most -40 dBc | **missed** |
| ss_cold_1v62_res_low_cap_high | hd3 | HD3 at 100 mVpp out | -46.48 dBc | at most -40 dBc | met | at most -45 dBc | met |
| ff_hot_1v62_res_high_cap_low | core | Core rejection at a quarter and four times the centre | 17.5 dB | at least 12 dB | met |  |  |
| ff_hot_1v62_res_high_cap_low | ota | OTA g at code 0 | 36.05 uS |  |  |  |  |
| ff_hot_1v62_res_high_cap_low | ota | OTA g at code 31 | 49.8 uS |  |  |  |  |
| ff_hot_1v62_res_high_cap_low | startup | Bias settling after the supply ramps | 0 us | at most 50 us | met |  |  |
| ff_hot_1v62_res_high_cap_low | stability | Buffer phase margin | 81.94 deg | at least 45 deg | met |  |  |
| ff_hot_1v62_res_high_cap_low | stability | OTA1 follower phase margin | 58.26 deg | at least 45 deg | met |  |  |
| ff_hot_1v62_res_high_cap_low | stability | Replica-tail loop phase margin | 72.86 deg | at least 45 deg | met |  |  |
| ff_hot_1v62_res_high_cap_low | trim_sweep | Centre at code 0 | 801.4 kHz |  |  |  |  |
| ff_hot_1v62_res_high_cap_low | trim_sweep | Centre at code 31 | 1112.8 kHz |  |  |  |  |
| ff_hot_1v62_res_high_cap_low | trim_sweep | Largest trim step | 1.501 % | at most 1.5 % | **missed** | at most 1.4 % | **missed** |
| ff_hot_1v62_res_high_cap_low | trim | Centre at the nominal code against 1.000 MHz | -4.354 % |  |  |  |  |
| ff_hot_1v62_res_high_cap_low | trim | Trim code | 20 |  |  |  |  |
| ff_hot_1v62_res_high_cap_low | trim | Trimmed centre from 1.000 MHz | 1.517 % | at most 2 % | met | at most 1 % | **missed** |
| ff_hot_1v62_res_high_cap_low | trim | Trimmed Q from 2 | 0.4943 % | at most 5 % (stretch) | met |  |  |
| ff_hot_1v62_res_high_cap_low | bandpass | Rejection at a quarter and four times the centre | 17.49 dB | at least 12 dB | met |  |  |
| ff_hot_1v62_res_high_cap_low | bandpass | THD of the 100 mVpp tone | -39.99 dBc | at most -35 dBc | met | at most -40 dBc | **missed** |
| ff_hot_1v62_res_high_cap_low | hd3 | HD3 at 100 mVpp out | -48.63 dBc | at most -40 dBc | met | at most -45 dBc | met |
| ff_hot_1v62_res_low_cap_high | core | Core rejection at a quarter and four times the centre | 17.4 dB | at least 12 dB | met |  |  |
| ff_hot_1v62_res_low_cap_high | ota | OTA g at code 0 | 46.99 uS |  |  |  |  |
| ff_hot_1v62_res_low_cap_high | ota | OTA g at code 31 | 62.85 uS |  |  |  |  |
| ff_hot_1v62_res_low_cap_high | startup | Bias settling after the supply ramps | 0 us | at most 50 us | met |  |  |
| ff_hot_1v62_res_low_cap_high | stability | Buffer phase margin | 86.68 deg | at least 45 deg | met |  |  |
| ff_hot_1v62_res_low_cap_high | stability | OTA1 follower phase margin | 58.81 deg | at least 45 deg | met |  |  |
| ff_hot_1v62_res_low_cap_high | stability | Replica-tail loop phase margin | 73.63 deg | at least 45 deg | met |  |  |
| ff_hot_1v62_res_low_cap_high | trim_sweep | Centre at code 0 | 828.3 kHz |  |  |  |  |
| ff_hot_1v62_res_low_cap_high | trim_sweep | Centre at code 31 | 1118.7 kHz |  |  |  |  |
| ff_hot_1v62_res_low_cap_high | trim_sweep | Largest trim step | 1.389 % | at most 1.5 % | met | at most 1.4 % | met |
| ff_hot_1v62_res_low_cap_high | trim | Centre at the nominal code against 1.000 MHz | -2.507 % |  |  |  |  |
| ff_hot_1v62_res_low_cap_high | trim | Trim code | 17 |  |  |  |  |
| ff_hot_1v62_res_low_cap_high | trim | Trimmed centre from 1.000 MHz | 0.2723 % | at most 2 % | met | at most 1 % | met |
| ff_hot_1v62_res_low_cap_high | trim | Trimmed Q from 2 | 1.949 % | at most 5 % (stretch) | met |  |  |
| ff_hot_1v62_res_low_cap_high | bandpass | Rejection at a quarter and four times the centre | 17.36 dB | at least 12 dB | met |  |  |
| ff_hot_1v62_res_low_cap_high | bandpass | THD of the 100 mVpp tone | -42.13 dBc | at most -35 dBc | met | at most -40 dBc | met |
| ff_hot_1v62_res_low_cap_high | hd3 | HD3 at 100 mVpp out | -51.85 dBc | at most -40 dBc | met | at most -45 dBc | met |
| tt_res_high_cap_high | core | Core rejection at a quarter and four times the centre | 17.49 dB | at least 12 dB | met |  |  |
| tt_res_high_cap_high | ota | OTA g at code 0 | 37.93 uS |  |  |  |  |
| tt_res_high_cap_high | ota | OTA g at code 31 | 52.4 uS |  |  |  |  |
| tt_res_high_cap_high | startup | Bias settling after the supply ramps | 0 us | at most 50 us | met |  |  |
| tt_res_high_cap_high | stability | Buffer phase margin | 86.31 deg | at least 45 deg | met |  |  |
| tt_res_high_cap_high | stability | OTA1 follower phase margin | 58.07 deg | at least 45 deg | met |  |  |
| tt_res_high_cap_high | stability | Replica-tail loop phase margin | 73.67 deg | at least 45 deg | met |  |  |
| tt_res_high_cap_high | trim_sweep | Centre at code 0 | 659.4 kHz |  |  |  |  |
| tt_res_high_cap_high | trim_sweep | Centre at code 31 | 911 kHz |  |  |  |  |
| tt_res_high_cap_high | trim_sweep | Largest trim step | 1.477 % | at most 1.5 % | met | at most 1.4 % | **missed** |
| tt_res_high_cap_high | trim | Centre at the nominal code against 1.000 MHz | -21.52 % |  |  |  |  |
| tt_res_high_cap_high | trim | Trim code | 31 |  |  |  |  |
| tt_res_high_cap_high | trim | Trimmed centre from 1.000 MHz | 8.903 % | at most 2 % | **missed** | at most 1 % | **missed** |
| tt_res_high_cap_high | trim | Trimmed Q from 2 | 1.476 % | at most 5 % (stretch) | met |  |  |
| tt_res_high_cap_high | bandpass | Rejection at a quarter and four times the centre | 17.45 dB | at least 12 dB | met |  |  |
| tt_res_high_cap_high | bandpass | THD of the 100 mVpp tone | -40.69 dBc | at most -35 dBc | met | at most -40 dBc | met |
| tt_res_high_cap_high | hd3 | HD3 at 100 mVpp out | -48.88 dBc | at most -40 dBc | met | at most -45 dBc | met |
| tt_res_low_cap_low | core | Core rejection at a quarter and four times the centre | 17.55 dB | at least 12 dB | met |  |  |
| tt_res_low_cap_low | ota | OTA g at code 0 | 49.54 uS |  |  |  |  |
| tt_res_low_cap_low | ota | OTA g at code 31 | 66.58 uS |  |  |  |  |
| tt_res_low_cap_low | startup | Bias settling after the supply ramps | 0 us | at most 50 us | met |  |  |
| tt_res_low_cap_low | stability | Buffer phase margin | 81.74 deg | at least 45 deg | met |  |  |
| tt_res_low_cap_low | stability | OTA1 follower phase margin | 57.97 deg | at least 45 deg | met |  |  |
| tt_res_low_cap_low | stability | Replica-tail loop phase margin | 70.14 deg | at least 45 deg | met |  |  |
| tt_res_low_cap_low | trim_sweep | Centre at code 0 | 1088.0 kHz |  |  |  |  |
| tt_res_low_cap_low | trim_sweep | Centre at code 31 | 1462.4 kHz |  |  |  |  |
| tt_res_low_cap_low | trim_sweep | Largest trim step | 1.363 % | at most 1.5 % | met | at most 1.4 % | met |
| tt_res_low_cap_low | trim | Centre at the nominal code against 1.000 MHz | 27.69 % |  |  |  |  |
| tt_res_low_cap_low | trim | Trim code | 0 |  |  |  |  |
| tt_res_low_cap_low | trim | Trimmed centre from 1.000 MHz | 8.801 % | at most 2 % | **missed** | at most 1 % | **missed** |
| tt_res_low_cap_low | trim | Trimmed Q from 2 | 0.142 % | at most 5 % (stretch) | met |  |  |
| tt_res_low_cap_low | bandpass | Rejection at a quarter and four times the centre | 17.57 dB | at least 12 dB | met |  |  |
| tt_res_low_cap_low | bandpass | THD of the 100 mVpp tone | -37.91 dBc | at most -35 dBc | met | at most -40 dBc | **missed** |
| tt_res_low_cap_low | hd3 | HD3 at 100 mVpp out | -45.95 dBc | at most -40 dBc | met | at most -45 dBc | met |

The whole run took 12 min 26 s.
