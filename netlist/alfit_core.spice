* ALFIT filter core: four-OTA voltage-mode biquad with grounded C1 and C2
.include alfit_ota.spice
.subckt alfit_core vdd vss in1 in2 in3 vo vbn

* integrators and damping
* OTA1 closes vo on itself (damping), OTA3 sums V1 - V2 into vo.
Xota1 vdd vss in1 vo vo vbn alfit_ota
Xota2 vdd vss in2 vo v1 vbn alfit_ota
Xota3 vdd vss v1 v2 vo vbn alfit_ota
Xota4 vdd vss in3 v1 v2 vbn alfit_ota

* C1, sixteen 22 um MIM units (15.7 pF)
* C1 = 4 C2 sets Q = 2 and the centre gain to -4.
Xc1_1 v1 vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
Xc1_2 v1 vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
Xc1_3 v1 vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
Xc1_4 v1 vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
Xc1_5 v1 vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
Xc1_6 v1 vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
Xc1_7 v1 vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
Xc1_8 v1 vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
Xc1_9 v1 vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
Xc1_10 v1 vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
Xc1_11 v1 vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
Xc1_12 v1 vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
Xc1_13 v1 vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
Xc1_14 v1 vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
Xc1_15 v1 vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
Xc1_16 v1 vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* C2, four units (3.9 pF)
Xc2_1 v2 vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
Xc2_2 v2 vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
Xc2_3 v2 vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
Xc2_4 v2 vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

.ends alfit_core
