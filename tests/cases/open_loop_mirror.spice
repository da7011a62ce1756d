* two mirrors with two output units on one gate net, for the open_loop tests
.subckt mirror vdd vss in out
Xdiode in in vss vss sky130_fd_pr__nfet_01v8 w=5 l=1
Xunit1 mid in vss vss sky130_fd_pr__nfet_01v8 w=5 l=1
Xunit2 mid in vss vss sky130_fd_pr__nfet_01v8 w=5 l=1
Xpdiode mid mid vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1
Xpunit1 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1
Xpunit2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1
.ends mirror
