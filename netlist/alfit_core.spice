* ALFIT filter core: four-OTA voltage-mode biquad with grounded C1 and C2
* With lowpass low the core is the Q = 2 bandpass on vo; with lowpass high
* the arrays are rebuilt for a Q = 0.707 lowpass on v1, with its cutoff
* about half the bandpass centre at the same code.
.include alfit_ota.spice
.subckt alfit_core vdd vss in1 in2 in3 vo vbn v1 lowpass

* integrators and damping
* OTA1 closes vo on itself (damping), OTA3 sums V1 - V2 into vo.
Xota1 vdd vss in1 vo vo vbn alfit_ota
Xota2 vdd vss in2 vo v1 vbn alfit_ota
Xota3 vdd vss v1 v2 vo vbn alfit_ota
Xota4 vdd vss in3 v1 v2 vbn alfit_ota

* complement of lowpass for the C1 switch
* Minimum length; the switch gate (about 25 fF) is its only load and the pin is static.
Xinv_p lowpass_b lowpass vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xinv_n lowpass_b lowpass vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* C1, 21.2 um MIM units: eleven fixed, five on the bottom plate b1
* Bandpass uses all sixteen (14.6 pF, C1 = 4 C2 sets Q = 2); lowpass drops
* the five. With the node loads of the extracted core, twelve and twenty-four
* units gave Q = 0.732 and a cutoff 0.484 of the bandpass centre at tt;
* eleven give 0.704 and 0.504.
* The unit was 22 um. The idle plates and the balancing load below raised
* sqrt(C1 C2) by 7 %, and the current that brought the centre back lowered
* the pair's alpha, so the tt span fell from 1.358 to 1.346. At 21.2 um the
* currents and the span are those of the 22 um core without the lowpass
* units.
Xc1_1 v1 vss sky130_fd_pr__cap_mim_m3_1 w=21.2 l=21.2
Xc1_2 v1 vss sky130_fd_pr__cap_mim_m3_1 w=21.2 l=21.2
Xc1_3 v1 vss sky130_fd_pr__cap_mim_m3_1 w=21.2 l=21.2
Xc1_4 v1 vss sky130_fd_pr__cap_mim_m3_1 w=21.2 l=21.2
Xc1_5 v1 vss sky130_fd_pr__cap_mim_m3_1 w=21.2 l=21.2
Xc1_6 v1 vss sky130_fd_pr__cap_mim_m3_1 w=21.2 l=21.2
Xc1_7 v1 vss sky130_fd_pr__cap_mim_m3_1 w=21.2 l=21.2
Xc1_8 v1 vss sky130_fd_pr__cap_mim_m3_1 w=21.2 l=21.2
Xc1_9 v1 vss sky130_fd_pr__cap_mim_m3_1 w=21.2 l=21.2
Xc1_10 v1 vss sky130_fd_pr__cap_mim_m3_1 w=21.2 l=21.2
Xc1_11 v1 vss sky130_fd_pr__cap_mim_m3_1 w=21.2 l=21.2
Xc1s_1 v1 b1 sky130_fd_pr__cap_mim_m3_1 w=21.2 l=21.2
Xc1s_2 v1 b1 sky130_fd_pr__cap_mim_m3_1 w=21.2 l=21.2
Xc1s_3 v1 b1 sky130_fd_pr__cap_mim_m3_1 w=21.2 l=21.2
Xc1s_4 v1 b1 sky130_fd_pr__cap_mim_m3_1 w=21.2 l=21.2
Xc1s_5 v1 b1 sky130_fd_pr__cap_mim_m3_1 w=21.2 l=21.2

* balancing load on v1, two 14 um units
* The twenty idle plates add about 0.29 pF to v2 in bandpass, which lowered
* Q after trim by 3.2 % at tt. About 0.8 pF on v1 in both modes brings Q
* back to within 0.5 % at tt and the mode ratio to 0.500, at 3.5 % over
* 0.707 in lowpass.
Xbalance_1 v1 vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14
Xbalance_2 v1 vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* C1 switch, on in bandpass
* 20 um at minimum length, about 30 ohm at ss and 1.62 V: with the five
* units (4.5 pF) its loss at 1 MHz is under 30 nS, against 0.6 uS of the
* OTAs at v1. The switch sits at vss, so its resistance does not follow
* the signal.
Xsw1_1 b1 lowpass_b vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xsw1_2 b1 lowpass_b vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xsw1_3 b1 lowpass_b vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xsw1_4 b1 lowpass_b vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* C2, four fixed units and twenty on the bottom plate b2
* Bandpass uses the four (3.6 pF); lowpass all twenty-four, so that
* sqrt(C1 C2) grows from about 8 to 17 units and the cutoff is about half
* the bandpass centre at the same code.
Xc2_1 v2 vss sky130_fd_pr__cap_mim_m3_1 w=21.2 l=21.2
Xc2_2 v2 vss sky130_fd_pr__cap_mim_m3_1 w=21.2 l=21.2
Xc2_3 v2 vss sky130_fd_pr__cap_mim_m3_1 w=21.2 l=21.2
Xc2_4 v2 vss sky130_fd_pr__cap_mim_m3_1 w=21.2 l=21.2
Xc2s_1 v2 b2 sky130_fd_pr__cap_mim_m3_1 w=21.2 l=21.2
Xc2s_2 v2 b2 sky130_fd_pr__cap_mim_m3_1 w=21.2 l=21.2
Xc2s_3 v2 b2 sky130_fd_pr__cap_mim_m3_1 w=21.2 l=21.2
Xc2s_4 v2 b2 sky130_fd_pr__cap_mim_m3_1 w=21.2 l=21.2
Xc2s_5 v2 b2 sky130_fd_pr__cap_mim_m3_1 w=21.2 l=21.2
Xc2s_6 v2 b2 sky130_fd_pr__cap_mim_m3_1 w=21.2 l=21.2
Xc2s_7 v2 b2 sky130_fd_pr__cap_mim_m3_1 w=21.2 l=21.2
Xc2s_8 v2 b2 sky130_fd_pr__cap_mim_m3_1 w=21.2 l=21.2
Xc2s_9 v2 b2 sky130_fd_pr__cap_mim_m3_1 w=21.2 l=21.2
Xc2s_10 v2 b2 sky130_fd_pr__cap_mim_m3_1 w=21.2 l=21.2
Xc2s_11 v2 b2 sky130_fd_pr__cap_mim_m3_1 w=21.2 l=21.2
Xc2s_12 v2 b2 sky130_fd_pr__cap_mim_m3_1 w=21.2 l=21.2
Xc2s_13 v2 b2 sky130_fd_pr__cap_mim_m3_1 w=21.2 l=21.2
Xc2s_14 v2 b2 sky130_fd_pr__cap_mim_m3_1 w=21.2 l=21.2
Xc2s_15 v2 b2 sky130_fd_pr__cap_mim_m3_1 w=21.2 l=21.2
Xc2s_16 v2 b2 sky130_fd_pr__cap_mim_m3_1 w=21.2 l=21.2
Xc2s_17 v2 b2 sky130_fd_pr__cap_mim_m3_1 w=21.2 l=21.2
Xc2s_18 v2 b2 sky130_fd_pr__cap_mim_m3_1 w=21.2 l=21.2
Xc2s_19 v2 b2 sky130_fd_pr__cap_mim_m3_1 w=21.2 l=21.2
Xc2s_20 v2 b2 sky130_fd_pr__cap_mim_m3_1 w=21.2 l=21.2

* C2 switch, on in lowpass
* 40 um at minimum length, about 15 ohm at ss and 1.62 V: with the twenty
* units (18 pF) its loss at 500 kHz is under 0.1 uS, against 0.6 uS of
* the OTAs at v2.
* Off, each switch is also the weak path that takes its idle plates back to
* vss: 13 to 60 pA at 0.9 V and 27 C, about a second for the twenty units,
* and about 20 pS of load. A path that drains the plates within the
* tester's 50 us after power-up loads v2 while it does so (design notes,
* idle bottom plates), so the plates keep their ramp level until then.
Xsw2_1 b2 lowpass vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xsw2_2 b2 lowpass vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xsw2_3 b2 lowpass vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xsw2_4 b2 lowpass vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xsw2_5 b2 lowpass vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xsw2_6 b2 lowpass vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xsw2_7 b2 lowpass vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xsw2_8 b2 lowpass vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* estimated wiring and idle plate loads, defined in alfit_core_loads.spice
Xloads vdd vss v1 v2 vo b1 b2 alfit_core_loads

.ends alfit_core
