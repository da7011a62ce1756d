* unstable three-pole loop: T(s) = A0 / (1 + s/w1)^3
.param loop_a0=100 loop_f1=1meg
Vinject drive 0 dc 0 ac 1
Egain stage1 0 drive 0 {loop_a0}
Rpole1 stage1 node1 1k
Cpole1 node1 0 {1/(6.283185307179586*loop_f1*1000)}
Ebuffer1 buffered1 0 node1 0 1
Rpole2 buffered1 node2 1k
Cpole2 node2 0 {1/(6.283185307179586*loop_f1*1000)}
Ebuffer2 buffered2 0 node2 0 1
Rpole3 buffered2 node3 1k
Cpole3 node3 0 {1/(6.283185307179586*loop_f1*1000)}
Ereturn return 0 node3 0 -1
.control
ac dec 200 100 10g
let loop_gain = -v(return)/v(drive)
.include ../../benches/loop_margin.inc
print phase_margin
.endc
.end
