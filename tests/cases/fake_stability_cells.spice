* Behavioural stand-ins of the open cells that scripts/stability.py hands the stability bench
* The buffer's broken loop is T(s) = A / ((1 + s/w1)(1 + s/w2)) with A = fake_gain
* (1 + fake_gain_slope (code - 14)), w1 = 1/(R1 C1) and w2 = 1/(R2 C), where C on x
* is Cx alone, or Cx + Ccopy with the copy's gate tied to x. The DAC sets vbn to
* 0.5 V + 10 mV a code and the core passes it to v1, where the buffer reads the code.
* The follower and replica-tail loops have one pole each.
.param fake_gain=1000 fake_gain_slope=0 fake_copy=4p

.subckt alfit_bias vdd vss idac ibuf
Ridac idac vss 100k
Ribuf ibuf vss 100k
.ends alfit_bias

.subckt alfit_trim_dac_open vdd vss idac trim0 trim1 trim2 trim3 trim4 vbn vcm loop_gate
Vvcm vcm vss 0.9
Blevel level vss v='0.5 + 0.01*((v(trim0)>0.9) + 2*(v(trim1)>0.9) + 4*(v(trim2)>0.9) + 8*(v(trim3)>0.9) + 16*(v(trim4)>0.9))'
Rlevel level vss 1meg
Breplica drive vss v='v(level) - 100*(v(loop_gate) - v(level))'
Rreplica drive vbn 1k
Creplica vbn vss 1.59n
.ends alfit_trim_dac_open

.subckt alfit_core_open vdd vss in1 in2 in3 vo vbn v1 lowpass loop_gate
Bfollower drive vss v='0.9 - 100*(v(loop_gate) - 0.9)'
Rfollower drive vo 1k
Cfollower vo vss 1.59n
Ev1 v1 vss vbn vss 1
.ends alfit_core_open

.subckt alfit_buffer_open vdd vss in out ibuf in_lowpass lowpass loop_drive loop_gate loop_copy loop_load
Bgain first vss v='0.5 - fake_gain*(1 + fake_gain_slope*((v(in_lowpass) - 0.5)/0.01 - 14))*(v(loop_gate) - 0.5)'
R1 first pole 1k
C1 pole vss 15.9n
Ebuffer second vss pole vss 1
R2 second loop_drive 1k
Cx loop_drive vss 4p
Ccopy loop_copy vss {fake_copy}
Rload loop_load vss 1meg
Rout out vss 1meg
.ends alfit_buffer_open
