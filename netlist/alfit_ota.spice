* ALFIT transconductor: degenerated NMOS pair, PMOS mirror load
.subckt alfit_ota vdd vss inp inn out vbn

* input pair, five W = 2 / L = 4 units a side
* About 3.5 uA a side at the nominal code, in moderate inversion. The
* trim steps need the pair's exponent alpha = dln(g)/dln(I) to vary little
* over the code range, and this width gave the least largest step for a
* +-15 % range (1.37 % against 1.48 % with three units a side).
* L = 4 keeps flicker noise down.
Xin_p1 d1 inp sp vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xin_p2 d1 inp sp vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xin_p3 d1 inp sp vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xin_p4 d1 inp sp vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xin_p5 d1 inp sp vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xin_n1 out inn sn vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xin_n2 out inn sn vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xin_n3 out inn sn vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xin_n4 out inn sn vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xin_n5 out inn sn vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* degeneration, g Rs about 0.1
Xrs_p sp tail vss sky130_fd_pr__res_high_po w=1.41 l=6.4
Xrs_n sn tail vss sky130_fd_pr__res_high_po w=1.41 l=6.4

* tail, eight W = 12 / L = 8 units mirrored from vbn
* The first W = 5 / L = 1 units gave 0.75 % of untrimmed sigma, and their
* output conductance let the tail current follow OTA3's input common mode,
* the main source of the core's second harmonic. W/L = 1.5 keeps vbn high
* enough for the replica pair at ff and code 31 (W = 20 / L = 4 was too low).
* L = 8 against L = 4 took the THD at ss, 1.62 V, -20 C, high R and low C
* from -35.0 to -35.7 dBc. The replica tail in alfit_trim_dac keeps this unit.
Xtail1 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xtail2 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xtail3 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xtail4 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xtail5 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xtail6 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xtail7 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xtail8 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58

* PMOS mirror load, four W = 8 / L = 0.5 units a side
* A plain diode. The pair runs at a Vgs near 0.75 V, so the low Vsg of
* this short, wide load leaves the diode-side pair 50 mV at the signal peak
* at ss, 1.62 V and code 31. The level-shifting follower of the plan rang at
* 20 MHz in the filter.
* The mirror's ratio error moves g by about half of it: two units a side
* gave 2.2 % of untrimmed sigma, four 1.5 % and eight 1.4 %. Their gate area
* lowers the mirror pole and raises Q, and with eight units Q after trim
* was 2.13 at ff (6.4 % over). Four units give 2.05.
Xload_d1 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xload_d2 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xload_d3 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xload_d4 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xload_o1 out d1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xload_o2 out d1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xload_o3 out d1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xload_o4 out d1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

.ends alfit_ota
