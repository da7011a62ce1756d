* ALFIT trim DAC: steered 5-bit current DAC, vbn replica diode, vcm generator
.subckt alfit_trim_dac vdd vss idac trim0 trim1 trim2 trim3 trim4 vbn vcm

* Tail current is I_u (n_base + code). The base count is set from the OTA's
* measured alpha: 44 leaves the largest step at ff over 1.5 %, and 46 leaves
* the typical range 0.1 % wide.
.param n_base=45

* DAC unit W = 0.42 / L = 16 at idac/80 (62.5 nA at tt)
* Long narrow units keep the Vt sigma near 2 mV, so the code 16 carry stays
* monotonic under mismatch.
* Note that mult= alone does not multiply this kit device in ngspice. We give
* m= for the count and mult= so the kit scales its mismatch to the full area.
Xref idac idac vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=80 mult=80

* base leg, always on
Xbase sum idac vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42 m={n_base} mult={n_base}

* Each leg is steered by its own pin: NMOS to sum when high, PMOS dump to vdd
* when low. The legs never turn off, so a code change leaves the idac gate line
* undisturbed.

* bit 0, 1 unit
Xleg0_1 leg0 idac vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xon0 sum trim0 leg0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xdump0 vdd trim0 leg0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bit 1, 2 units
Xleg1_1 leg1 idac vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xleg1_2 leg1 idac vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xon1 sum trim1 leg1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xdump1 vdd trim1 leg1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bit 2, 4 units
Xleg2_1 leg2 idac vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xleg2_2 leg2 idac vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xleg2_3 leg2 idac vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xleg2_4 leg2 idac vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xon2 sum trim2 leg2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xdump2 vdd trim2 leg2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bit 3, 8 units
Xleg3_1 leg3 idac vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xleg3_2 leg3 idac vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xleg3_3 leg3 idac vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xleg3_4 leg3 idac vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xleg3_5 leg3 idac vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xleg3_6 leg3 idac vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xleg3_7 leg3 idac vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xleg3_8 leg3 idac vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xon3 sum trim3 leg3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xdump3 vdd trim3 leg3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bit 4, 16 units
Xleg4_1 leg4 idac vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xleg4_2 leg4 idac vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xleg4_3 leg4 idac vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xleg4_4 leg4 idac vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xleg4_5 leg4 idac vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xleg4_6 leg4 idac vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xleg4_7 leg4 idac vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xleg4_8 leg4 idac vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xleg4_9 leg4 idac vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xleg4_10 leg4 idac vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xleg4_11 leg4 idac vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xleg4_12 leg4 idac vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xleg4_13 leg4 idac vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xleg4_14 leg4 idac vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xleg4_15 leg4 idac vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xleg4_16 leg4 idac vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xon4 sum trim4 leg4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xdump4 vdd trim4 leg4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* summing mirror, W = 16 / L = 4 units
* Wide units keep Vsg near 1.15 V at ss, -20 C, so sum stays above 0.44 V
* at 1.62 V and the legs stay saturated. The tails get twice the summed
* current (I_u = 0.13 uA at tt), the vcm diode half of the tail current.
* Xsum against Xfeed gave 0.68 % of untrimmed sigma at W = 8 / L = 2, and
* four times the area at the same W/L halves it.
Xsum sum sum vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=4 mult=4
Xfeed vbn sum vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=8 mult=8
Xvcm_feed vcm_raw sum vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=4 mult=4

* replica tail, the OTA's eight W = 12 / L = 8 units
Xrtail1 rtail vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xrtail2 rtail vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xrtail3 rtail vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xrtail4 rtail vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xrtail5 rtail vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xrtail6 rtail vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xrtail7 rtail vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xrtail8 rtail vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58

* vbn compensation
* One MIM unit halves the loop's unity-gain frequency (about 25 MHz) and
* lifts the phase margin from 56 to 74 degrees.
Xcvbn vbn vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* replica input pair and source resistors, both sides of one OTA in parallel
* These must follow alfit_ota (units a side and Rs) so rtail sits at the OTA
* tail-node voltage. The drain on vbn closes the cascoded diode.
Xrin1 vbn vcm rsource vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xrin2 vbn vcm rsource vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xrin3 vbn vcm rsource vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xrin4 vbn vcm rsource vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xrin5 vbn vcm rsource vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xrin6 vbn vcm rsource vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xrin7 vbn vcm rsource vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xrin8 vbn vcm rsource vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xrin9 vbn vcm rsource vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xrin10 vbn vcm rsource vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xrs1 rsource rtail vss sky130_fd_pr__res_high_po w=1.41 l=6.4
Xrs2 rsource rtail vss sky130_fd_pr__res_high_po w=1.41 l=6.4

* vcm generator
* One pair side (five W = 2 / L = 4 units) at half the tail current sits at
* the pair's own density, so vcm = Vgs(pair) + I R and the tail keeps
* I R less the Rs drop. R balances the headroom of the tail at code 0 against
* that of the replica pair at code 31. The eight-unit loads left the pair's
* diode side over 100 mV, so R went from l = 66 to 70 um (about 69 kOhm) to carry
* the W = 6 / L = 4 tail, which also lifts the buffer's shunt device.
Xvgen1 vcm_raw vcm_raw vcm_bottom vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xvgen2 vcm_raw vcm_raw vcm_bottom vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xvgen3 vcm_raw vcm_raw vcm_bottom vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xvgen4 vcm_raw vcm_raw vcm_bottom vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xvgen5 vcm_raw vcm_raw vcm_bottom vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xrvcm vcm_bottom vss vss sky130_fd_pr__res_high_po w=0.35 l=70

* vcm filter, two sections of 500 kOhm: 15 pF (pole near 21 kHz), then 5 pF
* In lowpass, vcm reaches out at unity gain below the cutoff, through the
* driver of in, which follows the vcm pin. With the second section alone
* (pole near 64 kHz) the bias and DAC current noise on vcm_raw gave 140
* uVrms of lowpass noise at tt; the first section takes it to 92.
* The second section alone faces vo's coupling into vcm through the gates
* of OTA1 and OTA2 at 1 MHz, so the bandpass Q stays as tuned. With all 20
* pF on vcm the share of vo fell from 2.6 to 0.7 % and Q rose 8.6 %.
* vcm now settles with a time constant of about 10 us, so the tester waits
* 40 us after each trim edge.
Xfilter1 vcm_raw filter1 vss sky130_fd_pr__res_high_po w=0.35 l=99.5
Xfilter2 filter1 filter2 vss sky130_fd_pr__res_high_po w=0.35 l=99.5
Xfilter3 filter2 filter3 vss sky130_fd_pr__res_high_po w=0.35 l=99.5
Xfilter4 filter3 filter4 vss sky130_fd_pr__res_high_po w=0.35 l=99.5
Xfilter5 filter4 vcm_quiet vss sky130_fd_pr__res_high_po w=0.35 l=99.5
Xcfilter1 vcm_quiet vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
Xcfilter2 vcm_quiet vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
Xcfilter3 vcm_quiet vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
Xcfilter4 vcm_quiet vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
Xcfilter5 vcm_quiet vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
Xcfilter6 vcm_quiet vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
Xcfilter7 vcm_quiet vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
Xcfilter8 vcm_quiet vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
Xcfilter9 vcm_quiet vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
Xcfilter10 vcm_quiet vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
Xcfilter11 vcm_quiet vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
Xcfilter12 vcm_quiet vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
Xcfilter13 vcm_quiet vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
Xcfilter14 vcm_quiet vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
Xcfilter15 vcm_quiet vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
Xfilter6 vcm_quiet filter6 vss sky130_fd_pr__res_high_po w=0.35 l=99.5
Xfilter7 filter6 filter7 vss sky130_fd_pr__res_high_po w=0.35 l=99.5
Xfilter8 filter7 filter8 vss sky130_fd_pr__res_high_po w=0.35 l=99.5
Xfilter9 filter8 filter9 vss sky130_fd_pr__res_high_po w=0.35 l=99.5
Xfilter10 filter9 vcm vss sky130_fd_pr__res_high_po w=0.35 l=99.5
Xcfilter16 vcm vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
Xcfilter17 vcm vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
Xcfilter18 vcm vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
Xcfilter19 vcm vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
Xcfilter20 vcm vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

.ends alfit_trim_dac
