* ALFIT core bench: the core alone at the nominal code, AC from in3 to vo
.include ../netlist/alfit_bias.spice
.include ../netlist/alfit_trim_dac.spice
.include ../netlist/alfit_buffer.spice
.include ../netlist/alfit_wires.spice

Vsupply vdd 0 {vdd}
.include trim_pins.inc

* bias and DAC as in the macro
Xbias vdd 0 idac ibuf alfit_bias
Xdac vdd 0 idac trim0 trim1 trim2 trim3 trim4 vbn vcm alfit_trim_dac

* in1 and in2 on vcm, in3 from a 1 kOhm source about vcm
Ereference reference 0 vcm 0 1
Vtone source reference dc 0 ac 1
Rsource source in 1k
Xdut vdd 0 vcm vcm in vo vbn v1 lowpass alfit_core

* vo loaded by the buffer and its sampling load
Xbuffer vdd 0 vo out ibuf v1 lowpass alfit_buffer
Cload out 0 2p
Xwires 0 vbn vcm vo v1 alfit_wires

.control
.include nominal.inc
set trial = $code_nominal
.include set_code.inc

ac dec 200 10k 100meg
let gain_db = vdb(vo) - vdb(source, reference)
meas ac centre_db max gain_db
meas ac centre_hz max_at gain_db
let quarter = centre_hz/4
let four = 4*centre_hz
meas ac quarter_db find gain_db at=$&quarter
meas ac four_db find gain_db at=$&four
let rejection_db = centre_db - max(quarter_db, four_db)
let centre_khz = centre_hz/1e3
print centre_khz centre_db rejection_db
.endc
.end
