* loop with two unity crossings: up through 0 dB near 1.6 kHz, down through it near 39 MHz
* T(s) = K s / ((1 + s/w1)(1 + s/w2)(1 + s/w3)), each stage an ideal buffered RC or CR section.
.param loop_k=1e-4 loop_f1=100k loop_f2=1meg loop_f3=30meg loop_sign=1
Vinject drive 0 dc 0 ac 1
* differentiator K s: a capacitor into a virtual ground read as a current
Cdiff drive sense 1
Vsense sense 0 0
Hdiff stage1 0 Vsense {loop_k}
Rpole1 stage1 node1 1k
Cpole1 node1 0 {1/(6.283185307179586*loop_f1*1000)}
Ebuffer1 buffered1 0 node1 0 1
Rpole2 buffered1 node2 1k
Cpole2 node2 0 {1/(6.283185307179586*loop_f2*1000)}
Ebuffer2 buffered2 0 node2 0 1
Rpole3 buffered2 node3 1k
Cpole3 node3 0 {1/(6.283185307179586*loop_f3*1000)}
Ereturn return 0 node3 0 {-loop_sign}
.control
ac dec 200 100 10g
let loop_gain = -v(return)/v(drive)
.include ../../benches/loop_margin.inc
print phase_margin
.endc
.end
