* flat cell as Magic extracts it: OTA1's inn units among OTA2's, drain and source either way round
.subckt core vdd vss in1 in2 vo v1
X0 xota1_sn vo vo vss sky130_fd_pr__nfet_01v8 w=2 l=4
X1 vo vo xota1_sn vss sky130_fd_pr__nfet_01v8 w=2 l=4
X2 xota2_sn vo v1 vss sky130_fd_pr__nfet_01v8 w=2 l=4
X3 xota1_sn in1 xota1_d1 vss sky130_fd_pr__nfet_01v8 w=2 l=4
C0 vo xota1_sn 1f
.ends core
