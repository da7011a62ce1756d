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

* tail, eight W = 6 / L = 4 units mirrored from vbn
* About five times the area of the first W = 5 / L = 1 units, which gave
* 0.75 % of untrimmed sigma. W = 20 / L = 4 cut that to 0.18 %, but long units
* have a lower Vt, and vbn fell so far that the replica pair went into triode
* at ff and code 31. At W/L = 1.5 vbn stays up, and the tail keeps 52 mV at
* code 0, ss, -20 C. The replica tail in alfit_trim_dac must keep this unit.
Xtail1 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xtail2 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xtail3 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xtail4 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xtail5 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xtail6 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xtail7 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xtail8 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58

* PMOS mirror load, eight W = 8 / L = 0.5 units a side
* A plain diode. The pair runs at a Vgs near 0.75 V, so the low Vsg of
* this short, wide load leaves the diode-side pair 50 mV at the signal peak
* at ss, 1.62 V and code 31. The level-shifting follower of the plan rang at
* 20 MHz in the filter.
* The mirror's ratio error moves g by about half of it, and with two units a
* side the loads gave 2.0 % of untrimmed sigma, the largest part. Eight units
* give 1.4 % and raise Q at the nominal code from 1.96 to 2.04 (tt), as their
* gate area lowers the mirror pole. Sixteen units gave 0.9 % and Q 2.11 at ss.
Xload_d1 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xload_d2 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xload_d3 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xload_d4 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xload_d5 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xload_d6 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xload_d7 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xload_d8 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xload_o1 out d1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xload_o2 out d1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xload_o3 out d1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xload_o4 out d1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xload_o5 out d1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xload_o6 out d1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xload_o7 out d1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xload_o8 out d1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

.ends alfit_ota
