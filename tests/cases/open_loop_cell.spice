* small follower cell for the open_loop tests
.subckt follower vdd vss in out
* bias
Xsource x bias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1
Xdiode bias bias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1
Rbias bias vss 100k
* loop
Xfollow x in out vss sky130_fd_pr__nfet_01v8 w=60 l=1 $ gate x here is a comment
Xshunt out x vss vss sky130_fd_pr__nfet_01v8 w=16
+ l=1
Xzero x xz vss sky130_fd_pr__res_high_po w=0.35 l=2
Cxz xz vss 1p
.ends follower
