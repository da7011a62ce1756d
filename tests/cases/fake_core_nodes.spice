* Stand-in blocks for the core-node and model benches, with known node loads, OTAs, vcm and buffer
.subckt alfit_bias vdd vss idac ibuf
Ridac idac vss 100k
Ribuf ibuf vss 100k
.ends alfit_bias

* vcm: 0.9 V behind 100 kOhm, with 5 pF; vbn rises 10 mV a code
.subckt alfit_trim_dac vdd vss idac trim0 trim1 trim2 trim3 trim4 vbn vcm
Bvbn vbn vss v = 0.6 + 0.01*(v(trim0) + 2*v(trim1) + 4*v(trim2) + 8*v(trim3) + 16*v(trim4))/1.8
Vsource source vss 0.9
Rvcm source vcm 100k
Cvcm vcm vss 5p
.ends alfit_trim_dac

* gain 0.8, -0.5 V offset, one pole at 10 MHz, from in in both modes
.subckt alfit_buffer vdd vss in out ibuf in_lowpass lowpass
Egain scaled vss in vss 0.8
Rpole scaled late 1k
Cpole late vss 15.9155p
Vshift shifted vss -0.5
Eout out shifted late vss 1
.ends alfit_buffer

* the kit's MIM unit, as 2 fF/um2
.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 w=1 l=1
Cunit c0 c1 {w*l*2f}
.ends sky130_fd_pr__cap_mim_m3_1

* v1: 16 units, 0.5 pF and 20 MOhm; v2: 4 units, 0.2 pF and 1 MOhm; vo: 0.35 pF and 20 kOhm, 0.1 pF to vcm
* v1 also holds a 14 um balancing unit, and 5 of its units sit on the bottom plate b1, with 10 fF to vss,
* which a 1 Ohm switch takes to vss in bandpass; v2 holds 20 units on the bottom plate b2, with 10 fF to vss,
* which a 1 Ohm switch takes to vss in lowpass.
* OTA2, OTA3 and OTA4 as 40, 50 and 60 uS behind lags of 1, 2 and 3 ns; OTA1 is left out.
.subckt alfit_core vdd vss in1 in2 in3 vo vbn v1 lowpass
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
Xc1_12 v1 b1 sky130_fd_pr__cap_mim_m3_1 w=21.2 l=21.2
Xc1_13 v1 b1 sky130_fd_pr__cap_mim_m3_1 w=21.2 l=21.2
Xc1_14 v1 b1 sky130_fd_pr__cap_mim_m3_1 w=21.2 l=21.2
Xc1_15 v1 b1 sky130_fd_pr__cap_mim_m3_1 w=21.2 l=21.2
Xc1_16 v1 b1 sky130_fd_pr__cap_mim_m3_1 w=21.2 l=21.2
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
Xbalance v1 vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14
Cb1 b1 vss 10f
Bswitch1 b1 vss i='v(b1)*(v(lowpass) > 0.9 ? 1e-15 : 1)'
Cb2 b2 vss 10f
Bswitch b2 vss i='v(b2)*(v(lowpass) > 0.9 ? 1 : 1e-15)'
Cv1 v1 vss 0.5p
Rv1 v1 vss 20meg
Cv2 v2 vss 0.2p
Rv2 v2 vss 1meg
Cvo vo vss 0.35p
Rvo vo vss 20k
Ccouple vo in1 0.1p

E2 in2_diff vss in2 vo 1
R2 in2_diff in2_late 1k
C2 in2_late vss 1p
G2 vss v1 in2_late vss 40u
E3 in3_diff vss v1 v2 1
R3 in3_diff in3_late 1k
C3 in3_late vss 2p
G3 vss vo in3_late vss 50u
E4 in4_diff vss in3 v1 1
R4 in4_diff in4_late 1k
C4 in4_late vss 3p
G4 vss v2 in4_late vss 60u
.ends alfit_core

* OTA for the OTA bench: 40 uS, a2 = 0.5 /V, a3 = -6 /V2, and a tail device for the bench's tail current
.model stand_in_nmos nmos level=1 vto=0.4 kp=100u
.subckt sky130_fd_pr__nfet_01v8 d g s b
Msky130_fd_pr__nfet_01v8 d g s b stand_in_nmos w=10u l=1u
.ends sky130_fd_pr__nfet_01v8
.subckt alfit_ota vdd vss inp inn out vbn
Xtail1 tail vbn vss vss sky130_fd_pr__nfet_01v8
Rtail vdd tail 10k
Bout vss out i = 40u*(v(inp,inn) + 0.5*v(inp,inn)^2 - 6*v(inp,inn)^3)
.ends alfit_ota
