* alfit_buffer: NMOS flipped-voltage-follower output buffer
* Its gate follows in (vo, bandpass) with lowpass low and in_lowpass (v1)
* with lowpass high.
.subckt alfit_buffer vdd vss in out ibuf in_lowpass lowpass

* input select: two transmission gates onto the follower's gate
* The gate draws no current, but the switch's resistance makes a pole with
* the gate, and where that resistance follows the signal it distorts. At ss,
* 1.62 V and -20 C the NMOS is off with both sides near 1 V, and the PMOS,
* with its well at vdd, was barely on: at W = 4 the THD at out was -31.5 dBc
* against -38 dBc on vo. Each PMOS sits in its own well, tied to its input,
* which takes the body effect off it; at W = 16 HD2 and HD3 at out are within
* 1 dB of a gate wired to vo.
Xinv_p lowpass_b lowpass vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ complement of the static pin
Xinv_n lowpass_b lowpass vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xpass_bp_n in lowpass_b gate vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xpass_bp_p in lowpass gate in sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xpass_lp_n in_lowpass lowpass gate vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xpass_lp_p in_lowpass lowpass_b gate in_lowpass sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

* ibuf sink and pmos gate
Xbias_diode ibuf ibuf vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 uA, pin at 0.67 to 0.80 V over corners
Xbias_sink pgate ibuf vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1, keeps 0.2 V to spare at ss 1.62 V
Xpmos_diode pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit cell, Vsg 1.21 V at ss -20 C and 6.5 uA

* 40 uA into x, eight units
Xsource1 x pgate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xsource2 x pgate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xsource3 x pgate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xsource4 x pgate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xsource5 x pgate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xsource6 x pgate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xsource7 x pgate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xsource8 x pgate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* follower and shunt
Xfollow x gate out vss sky130_fd_pr__nfet_01v8 w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ wide for a small Vdsat, gate near 0.1 pF bootstrapped
Xshunt out x vss vss sky130_fd_pr__nfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ sets x; at w = 16 it lost 6 mV to triode at the out trough (ss, -20 C, code 0)

* estimated wire load, 100 um of metal 2 from the sources to the shunt gate
Cwire_x x vss 10f

* loop compensation at x
* The series resistor puts a zero near the output pole (gm of Xfollow over
* 2 pF), so two MIM units hold about 60 degrees where four would be needed alone.
Xzero x xz vss sky130_fd_pr__res_high_po w=0.35 l=2
Xcomp1 xz vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
Xcomp2 xz vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
.ends
