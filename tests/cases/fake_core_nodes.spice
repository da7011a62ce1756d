* Stand-in blocks for the core-node bench, with known capacitance and conductance on v1, v2 and vo
.subckt alfit_bias vdd vss idac ibuf
Ridac idac vss 100k
Ribuf ibuf vss 100k
.ends alfit_bias

.subckt alfit_trim_dac vdd vss idac trim0 trim1 trim2 trim3 trim4 vbn vcm
Vvbn vbn vss 0.6
Vvcm vcm vss 0.9
.ends alfit_trim_dac

.subckt alfit_buffer vdd vss in out ibuf
Eout out vss in vss 1
.ends alfit_buffer

* v1: 16 pF and 20 MOhm, v2: 4 pF and 1 MOhm, vo: 0.35 pF and 20 kOhm to vcm
.subckt alfit_core vdd vss in1 in2 in3 vo vbn
Cv1 v1 vss 16p
Rv1 v1 in1 20meg
Cv2 v2 vss 4p
Rv2 v2 in2 1meg
Cvo vo vss 0.35p
Rvo vo in3 20k
.ends alfit_core
