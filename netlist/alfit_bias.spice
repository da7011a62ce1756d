* ALFIT bias: constant-gm beta multiplier with cascoded current outputs

.subckt alfit_bias vdd vss idac ibuf

* reference diode, seven OTA input units
* At 0.7 uA a unit they sit at the pair's own density, so g follows 1/R
* over the corners. One unit at 4.8 uA left the untrimmed centre +15 % at ss.
xn1_1 ngate ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1_2 ngate ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1_3 ngate ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1_4 ngate ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1_5 ngate ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1_6 ngate ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1_7 ngate ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* K = 4 side, 28 units
xn2_1 kdrain ngate kdegen vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2_2 kdrain ngate kdegen vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2_3 kdrain ngate kdegen vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2_4 kdrain ngate kdegen vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2_5 kdrain ngate kdegen vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2_6 kdrain ngate kdegen vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2_7 kdrain ngate kdegen vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2_8 kdrain ngate kdegen vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2_9 kdrain ngate kdegen vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2_10 kdrain ngate kdegen vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2_11 kdrain ngate kdegen vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2_12 kdrain ngate kdegen vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2_13 kdrain ngate kdegen vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2_14 kdrain ngate kdegen vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2_15 kdrain ngate kdegen vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2_16 kdrain ngate kdegen vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2_17 kdrain ngate kdegen vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2_18 kdrain ngate kdegen vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2_19 kdrain ngate kdegen vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2_20 kdrain ngate kdegen vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2_21 kdrain ngate kdegen vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2_22 kdrain ngate kdegen vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2_23 kdrain ngate kdegen vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2_24 kdrain ngate kdegen vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2_25 kdrain ngate kdegen vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2_26 kdrain ngate kdegen vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2_27 kdrain ngate kdegen vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2_28 kdrain ngate kdegen vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* R, four strings of four segments, centres the trim range on the extracted core
* l = 10.59 puts codes 0 and 31 at 848.7 and 1151.6 kHz at tt, and the
* lowpass cutoffs at 423.1 and 575.2 kHz.
* A single w = 0.35 strip gave 1.0 % of untrimmed sigma. Sixteen segments of
* that strip keep its resistance and its corners and quarter the sigma. One
* wide strip of the same area moved the untrimmed centre at ss by -1.8 %, and
* vcm with it, as it stopped tracking Xrvcm and xrtop.
xrdegen_1_1 kdegen degen_1_1 vss sky130_fd_pr__res_high_po w=0.35 l=10.59
xrdegen_1_2 degen_1_1 degen_1_2 vss sky130_fd_pr__res_high_po w=0.35 l=10.59
xrdegen_1_3 degen_1_2 degen_1_3 vss sky130_fd_pr__res_high_po w=0.35 l=10.59
xrdegen_1_4 degen_1_3 vss vss sky130_fd_pr__res_high_po w=0.35 l=10.59
xrdegen_2_1 kdegen degen_2_1 vss sky130_fd_pr__res_high_po w=0.35 l=10.59
xrdegen_2_2 degen_2_1 degen_2_2 vss sky130_fd_pr__res_high_po w=0.35 l=10.59
xrdegen_2_3 degen_2_2 degen_2_3 vss sky130_fd_pr__res_high_po w=0.35 l=10.59
xrdegen_2_4 degen_2_3 vss vss sky130_fd_pr__res_high_po w=0.35 l=10.59
xrdegen_3_1 kdegen degen_3_1 vss sky130_fd_pr__res_high_po w=0.35 l=10.59
xrdegen_3_2 degen_3_1 degen_3_2 vss sky130_fd_pr__res_high_po w=0.35 l=10.59
xrdegen_3_3 degen_3_2 degen_3_3 vss sky130_fd_pr__res_high_po w=0.35 l=10.59
xrdegen_3_4 degen_3_3 vss vss sky130_fd_pr__res_high_po w=0.35 l=10.59
xrdegen_4_1 kdegen degen_4_1 vss sky130_fd_pr__res_high_po w=0.35 l=10.59
xrdegen_4_2 degen_4_1 degen_4_2 vss sky130_fd_pr__res_high_po w=0.35 l=10.59
xrdegen_4_3 degen_4_2 degen_4_3 vss sky130_fd_pr__res_high_po w=0.35 l=10.59
xrdegen_4_4 degen_4_3 vss vss sky130_fd_pr__res_high_po w=0.35 l=10.59

* K side cascode
* Without it the DIBL of the L = 4 units moves the current by 2 % from 1.62 to
* 1.98 V. Wide and short so that its own Vgs costs little headroom.
xn2cas pgate ntop kdrain vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* cascode gate, four times xrdegen (the length of one of its strings)
* With xrtop equal to xrdegen the two drops cancelled and the K side sat in
* triode (Vds 43 to 59 mV). Now the K side gets 3 I R more than the gap
* between Vgs(xn1) and Vgs(xn2cas).
xrtop ntop ngate vss sky130_fd_pr__res_high_po w=0.35 l=43.5

* pmos mirror, diode on the resistor branch
* W/L = 30 keeps Vsg near 1.16 V at ss and -20 C, so the resistor branch
* regulates from about 1.5 V there. The ratio of xp3 to xp4 sets the current
* through the log of K, and at W = 60 / L = 2 the pair gave 1.3 % of
* untrimmed sigma. L = 4 at the same W/L gives 0.65 %.
xp3 left_src pgate vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=4 ad=34.8 as=34.8 pd=240.58 ps=240.58
xp3cas ntop pcasc left_src vdd sky130_fd_pr__pfet_01v8 w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
xp4 right_src pgate vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=4 ad=34.8 as=34.8 pd=240.58 ps=240.58
xp4cas pgate pcasc right_src vdd sky130_fd_pr__pfet_01v8 w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58

* low-voltage cascode bias
* A weak diode at about a quarter of the reference current puts pcasc about
* 0.15 V below the mirror gates, which leaves 80 mV or more of Vsd - Vdsat on
* the mirror devices. Two units at the reference density carry it.
xpcas pcasc pcasc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xncas1 pcasc ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xncas2 pcasc ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* gate filter for the outputs
* The loop's own noise (mostly the degeneration resistor, raised by the loop
* gain) is 4.6 nA rms at the outputs from 0.5 to 1.5 MHz without it. About
* 190 kOhm and 4 pF put the pole near 200 kHz.
xrfilt1 pgate filt_mid vss sky130_fd_pr__res_high_po w=0.35 l=100
xrfilt2 filt_mid pfilt vss sky130_fd_pr__res_high_po w=0.35 l=100
xcfilt1 pfilt vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcfilt2 pfilt vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcfilt3 pfilt vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcfilt4 pfilt vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* idac output
xp5 dac_src pfilt vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=4 ad=34.8 as=34.8 pd=240.58 ps=240.58
xp5cas idac pcasc dac_src vdd sky130_fd_pr__pfet_01v8 w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58

* ibuf output
xp6 buf_src pfilt vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=4 ad=34.8 as=34.8 pd=240.58 ps=240.58
xp6cas ibuf pcasc buf_src vdd sky130_fd_pr__pfet_01v8 w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58

* start-up
* The long pull-up draws well under 1 uA. While ngate is low it turns on both
* injectors. The cascode gate must be pulled down as well, because its bias
* branch is dead too and the loop stays off with only pgate pulled. Once ngate
* is up the sense device holds start_sense near vss and both are off.
xsu_pull1 start_mid vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsu_pull2 start_sense vss start_mid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsu_sense start_sense ngate vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsu_inject pgate start_sense vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsu_inject_casc pcasc start_sense vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends alfit_bias
