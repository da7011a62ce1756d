* ALFIT macro top: wiring only
.include alfit_core.spice
.include alfit_core_loads.spice
.include alfit_bias.spice
.include alfit_trim_dac.spice
.include alfit_buffer.spice
.include alfit_wires.spice
.subckt alfit vdd vss in out vcm trim0 trim1 trim2 trim3 trim4 lowpass
Xbias vdd vss idac ibuf alfit_bias
Xdac vdd vss idac trim0 trim1 trim2 trim3 trim4 vbn vcm alfit_trim_dac
Xcore vdd vss vcm vcm in vo vbn v1 lowpass alfit_core
Xbuffer vdd vss vo out ibuf v1 lowpass alfit_buffer
Xwires vss vbn vcm vo v1 alfit_wires
.ends alfit
